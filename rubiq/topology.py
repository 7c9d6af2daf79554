from dataclasses import dataclass


class TopologyError(ValueError):
    pass


@dataclass(frozen=True)
class Pair:
    role: str
    kind: str  # signal, cm or gen
    reads: str  # a node, or an input of the block
    drives: str
    sign: int  # +1 where the pair's a half drives the a half, -1 where it drives the b half
    supply: str
    size: str = ""  # the design's finger key; the role where empty
    cross: str = "out"  # the side whose halves a sign of -1 swaps, as drawn

    @property
    def fingers_key(self):
        return self.size or self.role


@dataclass(frozen=True)
class Topology:
    name: str
    nodes: tuple  # node names in matrix order
    inputs: tuple
    pairs: tuple
    caps: tuple  # (name, node) of each floating capacitor
    nets: dict  # node or input name to the base of its two nets

    def __post_init__(self):
        known = set(self.nodes) | set(self.inputs)
        roles = [p.role for p in self.pairs]
        if len(set(roles)) != len(roles):
            raise TopologyError(f"{self.name}: a pair role is named twice")
        for pair in self.pairs:
            if pair.reads not in known or pair.drives not in self.nodes:
                raise TopologyError(f"{self.name}: pair {pair.role} joins an unknown node")
            if pair.sign not in (1, -1) or pair.kind not in ("signal", "cm", "gen") or pair.cross not in ("in", "out"):
                raise TopologyError(f"{self.name}: pair {pair.role} has a bad sign, kind or crossing")
            if pair.kind != "signal" and pair.reads != pair.drives:
                raise TopologyError(f"{self.name}: control pair {pair.role} must read the node it drives")
        if any(node not in self.nodes for _, node in self.caps) or set(self.nets) != known:
            raise TopologyError(f"{self.name}: a capacitor or net base names an unknown node")

    def index(self, node):
        return self.nodes.index(node)

    def pair(self, role):
        for pair in self.pairs:
            if pair.role == role:
                return pair
        raise TopologyError(f"{self.name}: no pair {role}")

    def nets_of(self, pair):
        """The four nets of a pair as drawn: input a, input b, output a, output b."""
        read, drive = self.nets[pair.reads], self.nets[pair.drives]
        ina, inb, outa, outb = read + "p", read + "n", drive + "p", drive + "n"
        if pair.sign < 0:
            if pair.cross == "in":
                ina, inb = inb, ina
            else:
                outa, outb = outb, outa
        return ina, inb, outa, outb

    def cap_nets(self):
        return {name: (self.nets[node] + "p", self.nets[node] + "n") for name, node in self.caps}

    def ports(self):
        """Ports of the block with their directions: inputs, then nodes, then the supplies."""
        ports = [(self.nets[base] + half, "in") for base in self.inputs for half in "pn"]
        ports += [(self.nets[base] + half, "out") for base in self.nodes for half in "pn"]
        return ports + [("vddc", "inout"), ("vddq", "inout"), ("vss", "inout")]


# SHARED-CONTROL BIQUAD

GMC_BIQUAD = Topology(
    name="gmc_biquad",
    nodes=("1", "2"),
    inputs=("in",),
    pairs=(
        Pair("gm1", "signal", "in", "1", 1, "vddc"),
        Pair("gm3", "signal", "1", "2", -1, "vddc"),
        Pair("gm4", "signal", "2", "1", 1, "vddc"),
        Pair("cm1", "cm", "1", "1", 1, "vddc"),
        Pair("cm2", "cm", "2", "2", 1, "vddc"),
        Pair("gen1", "gen", "1", "1", -1, "vddq", cross="in"),
        Pair("gen2", "gen", "2", "2", -1, "vddq", cross="in"),
    ),
    caps=(("cf1", "1"), ("cf2", "2")),
    nets={"in": "in", "1": "out1", "2": "out2"},
)


# THIRD-ORDER COMPLEX BANDPASS

def _cbpf3_pairs(shift_signs):
    pairs = []
    for path in ("i", "q"):
        node = [f"{path}{k}" for k in (1, 2, 3)]
        pairs += [
            Pair(f"gin_{path}", "signal", f"in{path}", node[0], 1, "vddc", "gin"),
            # ladder couplings: one way inverting, the other not, so each pair of nodes resonates
            Pair(f"g1_{path}12", "signal", node[0], node[1], -1, "vddc", "g1"),
            Pair(f"g1_{path}21", "signal", node[1], node[0], 1, "vddc", "g1"),
            Pair(f"g1_{path}23", "signal", node[1], node[2], -1, "vddc", "g1"),
            Pair(f"g1_{path}32", "signal", node[2], node[1], 1, "vddc", "g1"),
        ]
    for k, sign in zip((1, 2, 3), shift_signs):
        pairs += [Pair(f"g2_q{k}i", "signal", f"q{k}", f"i{k}", sign, "vddc", f"g2_{k}"),
                  Pair(f"g2_i{k}q", "signal", f"i{k}", f"q{k}", -sign, "vddc", f"g2_{k}")]
    for path in ("i", "q"):
        for k in (1, 2, 3):
            node = f"{path}{k}"
            pairs += [Pair(f"cm_{node}", "cm", node, node, 1, "vddc", f"cm{k}"),
                      Pair(f"gen_{node}", "gen", node, node, -1, "vddq", f"gen{k}", cross="in")]
    return tuple(pairs)


def cbpf3_topology(shift_signs=(1, 1, 1)):
    nodes = ("i1", "i2", "i3", "q1", "q2", "q3")
    return Topology(
        name="cbpf3",
        nodes=nodes,
        inputs=("ini", "inq"),
        pairs=_cbpf3_pairs(shift_signs),
        caps=tuple((f"cf_{node}", node) for node in nodes),
        nets={**{node: node for node in nodes}, "ini": "ini", "inq": "inq"},
    )


CBPF3 = cbpf3_topology()
