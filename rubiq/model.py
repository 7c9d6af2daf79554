import math
from dataclasses import dataclass

from .biquad import PAIRS, Biquad
from .fit import Fit
from .topology import GMC_BIQUAD

NODES = {"out1p": 1, "out1n": 1, "out2p": 2, "out2n": 2}


class ModelError(ValueError):
    pass


def _bisect(function, low, high, steps=60):
    """Root of a decreasing function on [low, high]."""
    f_low, f_high = function(low), function(high)
    if f_low < 0 or f_high > 0:
        raise ModelError(f"no operating point between {low:.3f} V and {high:.3f} V")
    for _ in range(steps):
        mid = (low + high) / 2
        if function(mid) > 0:
            low = mid
        else:
            high = mid
    return (low + high) / 2


def crossing(xs, ys):
    """First place where ys falls through zero, by linear interpolation; None where the sweep never crosses."""
    if len(xs) != len(ys) or len(xs) < 2:
        raise ModelError("a crossing needs at least two points of equal count")
    for (x0, y0), (x1, y1) in zip(zip(xs, ys), zip(xs[1:], ys[1:])):
        if y0 > 0 >= y1:
            return x0 + (x1 - x0) * y0 / (y0 - y1)
    return None


def worst(errors):
    """Largest absolute error and its key, from a mapping of key to signed error."""
    if not errors:
        raise ModelError("no error to judge")
    key = max(errors, key=lambda k: abs(errors[k]))
    return key, abs(errors[key])


# LONE NAUTA TRANSCONDUCTOR

@dataclass
class NautaPoint:
    n_core: int
    n_cm: int
    boundary: float
    output_cm: float


def nauta_boundary(fit: Fit, n_core, n_cm, vdd, core_unit, control_unit, input_cm=None):
    """GEN finger count where the DC differential output conductance of one Nauta transconductor is zero.

    The core pair, the CM pair and the GEN pair share one supply. The core inputs sit at input_cm,
    by default the trip point of a core unit inverter, and the output common mode is solved from the
    fitted currents for each trial count, because it moves when the lengths differ.
    """
    core, control = fit.tables(*core_unit), fit.tables(*control_unit)
    vin = core.trip(vdd) if input_cm is None else input_cm
    n_gen = float(n_cm)
    for _ in range(20):
        def current(v):
            return (n_core * core.inverter(vdd, vin, v)["current"]
                    + (n_cm + n_gen) * control.inverter(vdd, v, v)["current"])
        vout = _bisect(current, 0.0, vdd)
        c, s = core.inverter(vdd, vin, vout), control.inverter(vdd, vout, vout)
        if s["gm"] <= s["go"]:
            raise ModelError("a GEN inverter with gain under one never reaches the boundary")
        updated = (n_core * c["go"] + n_cm * (s["gm"] + s["go"])) / (s["gm"] - s["go"])
        if abs(updated - n_gen) < 1e-6:
            break
        n_gen = updated
    return NautaPoint(n_core, n_cm, updated, vout)


# SHARED-CONTROL BIQUAD

MIM_AREA = 1.5e-15  # F/um2 at the typical cap corner
MIM_EDGE = 40e-18  # F/um, not scaled by the cap corner


def mim_half(side, cap_scale=1.0):
    return cap_scale * MIM_AREA * side * side + MIM_EDGE * 4 * side


@dataclass
class BiquadPoint:
    cm1: float
    cm2: float
    g: list  # half-circuit conductance matrix, current leaving node i per volt on node j
    c: list  # half-circuit capacitance matrix, same sense
    input_cm: float
    g_input: float = 0.0  # gm1, current leaving node 1 per volt of half input
    c_input: float = 0.0  # gate-drain coupling of gm1, same sense
    g_cm: tuple = (0.0, 0.0)  # common-mode conductance of each node
    currents: dict = None  # supply current drawn from each supply

    @property
    def a_cm(self):
        """DC gain of the common-mode loop through gm3 and gm4."""
        return self.gm3 * self.gm4 / (self.g_cm[0] * self.g_cm[1])

    def power(self, vddc, vddq):
        return vddc * self.currents["vddc"] + vddq * self.currents["vddq"]

    def response(self, frequency):
        """Differential gain from the input to node 1 at each frequency, from the half-circuit matrices."""
        import numpy as np

        omega = 2 * np.pi * np.atleast_1d(np.asarray(frequency, dtype=float))
        (g11, g12), (g21, g22) = self.g
        (c11, c12), (c21, c22) = self.c
        y11, y12, y21, y22 = (g + 1j * omega * c for g, c in ((g11, c11), (g12, c12), (g21, c21), (g22, c22)))
        drive = -(self.g_input - 1j * omega * self.c_input)
        return drive * y22 / (y11 * y22 - y12 * y21)

    @property
    def t1(self):
        return self.g[0][0]

    @property
    def t2(self):
        return self.g[1][1]

    @property
    def gm3(self):
        return -self.g[1][0]

    @property
    def gm4(self):
        return self.g[0][1]

    @property
    def coefficients(self):
        (g11, g12), (g21, g22) = self.g
        (c11, c12), (c21, c22) = self.c
        return (c11 * c22 - c12 * c21, g11 * c22 + g22 * c11 - g12 * c21 - g21 * c12, g11 * g22 - g12 * g21)

    @property
    def damping(self):
        """s coefficient of the characteristic polynomial; the filter is stable while it is positive."""
        return self.coefficients[1]

    @property
    def w0(self):
        """Resonance frequency; zero where the poles are real and there is none."""
        b2, _, b0 = self.coefficients
        return (b0 / b2) ** 0.5 if b0 * b2 > 0 else 0.0

    @property
    def q(self):
        b2, b1, b0 = self.coefficients
        return (b0 * b2) ** 0.5 / b1 if b0 * b2 > 0 else 0.0


def _net(name):
    """Node number and half sign of a net; the input ports have no node."""
    return (NODES[name], 1 if name.endswith("p") else -1) if name in NODES else (None, 0)


def unit_of(design: Biquad, role):
    """Finger widths and length of a pair role, the key of its fitted tables."""
    pair = design.pairs[role]
    return pair.wn, pair.wp, pair.length


def role_tables(fit: Fit, design: Biquad):
    """The fitted unit tables of each pair role, at the role's own length."""
    return {role: fit.tables(*unit_of(design, role)) for role in PAIRS}


def small_signals(fit: Fit, design: Biquad, point, vddc, vddq):
    """Supply, output node and unit-inverter small-signal values of each pair role at a solved point."""
    tables = role_tables(fit, design)
    level = {None: point.input_cm, 1: point.cm1, 2: point.cm2}
    found = {}
    for role, (supply, ina, _, outa, _) in PAIRS.items():
        vdd = vddc if supply == "vddc" else vddq
        node = _net(outa)[0]
        found[role] = (vdd, node, tables[role].inverter(vdd, level[_net(ina)[0]], level[node]))
    return found


def node_conditions(fit: Fit, design: Biquad, vddc, vddq, fingers=None):
    """Per-node stability condition in the form of equation (7), lambda Vsat (sum of W) >= W_gen - W_cm.

    Widths are counted in core-unit gm at each inverter's own bias, so lambda Vsat is the node's
    output conductance over that gm sum. The condition holds exactly where T of the node is positive.
    """
    fingers = {**design.fingers, **(fingers or {})}
    point = biquad_point(fit, design, vddc, vddq, fingers)
    unit = role_tables(fit, design)["gm1"].inverter(vddc, point.input_cm, point.input_cm)["gm"]
    signals = small_signals(fit, design, point, vddc, vddq)
    result = {}
    for node in (1, 2):
        width = go = boost = 0.0
        for role, (_, out_node, small) in signals.items():
            if out_node != node:
                continue
            width += fingers[role] * small["gm"] / unit
            go += fingers[role] * small["go"]
            if role.startswith("gen"):
                boost += fingers[role] * small["gm"] / unit
            elif role.startswith("cm"):
                boost -= fingers[role] * small["gm"] / unit
        lambda_vsat = go / (unit * width)
        result[node] = {"lambda_vsat": lambda_vsat, "sum_w": width, "w_gen_minus_w_cm": boost,
                        "margin": lambda_vsat * width - boost, "holds": lambda_vsat * width >= boost}
    return result


def net_map(topology):
    """Node index and half sign of each net of a topology's nodes; the inputs have none."""
    found = {}
    for index, node in enumerate(topology.nodes):
        found[topology.nets[node] + "p"] = (index, 1)
        found[topology.nets[node] + "n"] = (index, -1)
    return found


def wiring_matrix(wiring, topology=GMC_BIQUAD):
    """Half-circuit capacitance of extracted wiring, each cap averaged over the two halves it may not mirror."""
    nets = net_map(topology)
    size = len(topology.nodes)
    c = [[0.0] * size for _ in range(size)]
    for a, b, farad in wiring:
        for this, other in ((a, b), (b, a)):
            if this not in nets:
                continue
            x, sx = nets[this]
            c[x][x] += farad / 2
            if other in nets:
                y, sy = nets[other]
                c[x][y] -= farad / 2 * sx * sy
    return c


# NODE POINT OF ANY TOPOLOGY

@dataclass
class NodePoint:
    topology: object
    levels: list  # node common modes, in the topology's node order
    g: list  # half-circuit conductance matrix, current leaving node i per volt on node j
    c: list  # half-circuit capacitance matrix, same sense
    inputs: dict  # input: (conductance, capacitance) vectors, current leaving each node per volt of half input
    g_cm: list  # common-mode conductance of each node to ground
    cm_coupling: list  # common-mode current leaving node i per common-mode volt on node j, j != i
    currents: dict  # supply current drawn from each supply
    input_cm: float

    def cm_loop(self):
        """Common-mode loop matrix: the common mode each node takes from one volt on each other node."""
        size = len(self.levels)
        return [[-self.cm_coupling[i][j] / self.g_cm[i] if i != j else 0.0 for j in range(size)] for i in range(size)]

    @property
    def cm_radius(self):
        """Spectral radius of the common-mode loop matrix; the node common modes latch where it reaches 1."""
        import numpy as np

        # a node with no common-mode conductance of its own holds no common mode at all
        if min(self.g_cm) <= 0:
            return math.inf
        return float(max(abs(np.linalg.eigvals(np.array(self.cm_loop())))))

    def voltages(self, frequency, drive):
        """Half-circuit node phasors at each frequency for input phasors drive (input: phasor), one row a node."""
        import numpy as np

        omega = 2 * np.pi * np.atleast_1d(np.asarray(frequency, dtype=float))
        g, c = np.array(self.g), np.array(self.c)
        out = np.zeros((len(self.levels), len(omega)), dtype=complex)
        for k, w in enumerate(omega):
            source = np.zeros(len(self.levels), dtype=complex)
            for name, phasor in drive.items():
                gv, cv = self.inputs[name]
                source -= (np.array(gv) + 1j * w * np.array(cv)) * phasor
            out[:, k] = np.linalg.solve(g + 1j * w * c, source)
        return out

    def power(self, supplies):
        return sum(supplies[name] * current for name, current in self.currents.items())


def node_point(fit: Fit, design, supplies, fingers=None, input_cm=None, cap_scale=None, wiring=(), gm_scale=None,
               go_scale=1.0):
    """Node common modes and the half-circuit G and C matrices of any topology at its DC operating point.

    supplies maps each supply name to its volts, fingers overrides the design's finger counts by their key,
    and gm_scale scales the gm of single pairs by role.
    """
    topology = design.topology
    fingers = {**design.fingers, **(fingers or {})}
    size = len(topology.nodes)
    index = {node: k for k, node in enumerate(topology.nodes)}
    tables = {pair.role: fit.tables(*unit_of(design, pair.role)) for pair in topology.pairs}
    driven = [pair for pair in topology.pairs if pair.reads in topology.inputs]
    first = driven[0]
    vin = tables[first.role].trip(supplies[first.supply]) if input_cm is None else input_cm
    if cap_scale is None:
        cap_scale = fit.cap_scale
    count = {pair.role: fingers[pair.fingers_key] for pair in topology.pairs}
    feeds = [[(pair, tables[pair.role], supplies[pair.supply], index.get(pair.reads)) for pair in topology.pairs
              if pair.drives == node] for node in topology.nodes]

    def node_current(node, levels):
        total = 0.0
        for pair, table, vdd, source in feeds[node]:
            total += count[pair.role] * table.current(vdd, vin if source is None else levels[source], levels[node])
        return total

    levels = _solve_levels(node_current, size, tables[first.role].trip(supplies[first.supply]), max(supplies.values()))

    g = [[0.0] * size for _ in range(size)]
    c = [[0.0] * size for _ in range(size)]
    g_cm = [0.0] * size
    coupling = [[0.0] * size for _ in range(size)]
    currents = {name: 0.0 for name in supplies}
    inputs = {name: ([0.0] * size, [0.0] * size) for name in topology.inputs}
    for pair in topology.pairs:
        n, vdd, y = count[pair.role], supplies[pair.supply], index[pair.drives]
        x = index.get(pair.reads)
        vin_pair, vout = (vin if x is None else levels[x]), levels[y]
        small = dict(tables[pair.role].inverter(vdd, vin_pair, vout))
        small["gm"] *= (gm_scale or {}).get(pair.role, 1.0)
        small["go"] *= go_scale
        caps = tables[pair.role].capacitances(vdd, vin_pair, vout)
        # both halves draw supply current
        currents[pair.supply] += 2 * n * small["id_p"]
        g[y][y] += n * small["go"]
        g_cm[y] += n * small["go"]
        c[y][y] += n * caps["cdd"]
        if x is None:
            gv, cv = inputs[pair.reads]
            gv[y] += n * small["gm"] * pair.sign
            cv[y] -= n * caps["cdg"] * pair.sign
            continue
        if x == y:
            g_cm[y] += n * small["gm"]
        else:
            coupling[y][x] += n * small["gm"]
        g[y][x] += n * small["gm"] * pair.sign
        c[y][x] -= n * caps["cdg"] * pair.sign
        c[x][x] += n * caps["cgg"]
        c[x][y] -= n * caps["cgd"] * pair.sign

    # each floating Cf is 2 Cf on the half circuit
    extra = wiring_matrix(wiring, topology)
    held = {node for _, node in topology.caps}
    for i, node in enumerate(topology.nodes):
        if node in held:
            c[i][i] += 4 * mim_half(design.cap.side, cap_scale)
        for j in range(size):
            c[i][j] += extra[i][j]
    return NodePoint(topology, levels, g, c, inputs, g_cm, coupling, currents, vin)


def biquad_point(fit: Fit, design: Biquad, vddc, vddq, fingers=None, input_cm=None, cap_scale=None, wiring=(),
                 gm_scale=None, go_scale=1.0):
    """Node common modes and the half-circuit G and C matrices of the biquad at its DC operating point."""
    point = node_point(fit, design, {"vddc": vddc, "vddq": vddq}, fingers, input_cm, cap_scale, wiring, gm_scale,
                       go_scale)
    gv, cv = point.inputs["in"]
    return BiquadPoint(point.levels[0], point.levels[1], point.g, point.c, point.input_cm, gv[0], -cv[0],
                       tuple(point.g_cm), point.currents)


def _solve_levels(node_current, size, guess, top):
    """Every node common mode: Newton from the trip point, with nested bisection on two nodes where Newton stalls."""
    import numpy as np

    levels = [guess] * size
    step = 1e-4
    for _ in range(30):
        f = [node_current(k, levels) for k in range(size)]
        if all(abs(value) < 1e-13 for value in f):
            return levels
        jacobian = np.zeros((size, size))
        for j in range(size):
            moved = list(levels)
            moved[j] += step
            for k in range(size):
                jacobian[k, j] = (node_current(k, moved) - f[k]) / step
        try:
            delta = np.linalg.solve(jacobian, f)
        except np.linalg.LinAlgError:
            break
        levels = [v - max(-0.05, min(0.05, float(d))) for v, d in zip(levels, delta)]
        if all(abs(d) < 1e-9 for d in delta):
            return levels
    if size != 2:
        raise ModelError(f"no operating point of the {size} node common modes within 30 Newton steps")

    def node2(x):
        return _bisect(lambda y: node_current(1, [x, y]), 0.0, top)

    v1 = _bisect(lambda x: node_current(0, [x, node2(x)]), 0.0, top)
    return [v1, node2(v1)]


def biquad_boundary(fit: Fit, design: Biquad, vddc, vddq, low=0.0, limit=1000.0, cap_scale=None, wiring=()):
    """Node-1 GEN finger count (fractional) at which the damping of the biquad changes sign.

    With equal node capacitances this is T1 + T2 = 0. The GEN pair loads node 1, so the tool holds the
    general condition T1 C22 + T2 C11 = G12 C21 + G21 C12 of the half circuit.
    """
    def damping(count):
        return biquad_point(fit, design, vddc, vddq, {"gen1": count}, cap_scale=cap_scale, wiring=wiring).damping

    if damping(low) <= 0:
        raise ModelError(f"the biquad is not damped even at {low} node-1 GEN fingers")
    high = 2.0 * max(design.fingers.values()) + 8
    while damping(high) > 0:
        if high >= limit:
            raise ModelError(f"the biquad stays damped up to {limit:g} node-1 GEN fingers")
        high = min(2 * high, limit)
    return _bisect(damping, low, high, steps=40)


def ideal_point(topology, gm, node_c):
    """A topology with ideal transconductors: gm by finger key in siemens, no output conductance, no device
    capacitance, node_c farad on every half node, and no supply current."""
    size = len(topology.nodes)
    index = {node: k for k, node in enumerate(topology.nodes)}
    g = [[0.0] * size for _ in range(size)]
    c = [[node_c if i == j else 0.0 for j in range(size)] for i in range(size)]
    g_cm = [0.0] * size
    coupling = [[0.0] * size for _ in range(size)]
    inputs = {name: ([0.0] * size, [0.0] * size) for name in topology.inputs}
    for pair in topology.pairs:
        value, y = gm[pair.fingers_key], index[pair.drives]
        x = index.get(pair.reads)
        if x is None:
            inputs[pair.reads][0][y] += value * pair.sign
            continue
        g[y][x] += value * pair.sign
        if x == y:
            g_cm[y] += value
        else:
            coupling[y][x] += value
    return NodePoint(topology, [0.0] * size, g, c, inputs, g_cm, coupling, {}, 0.0)
