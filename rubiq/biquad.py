from dataclasses import dataclass, field

from .primitives import InvPair, MimPair
from .topology import GMC_BIQUAD

PORTS = [("inp", "in"), ("inn", "in"), ("out1p", "out"), ("out1n", "out"), ("out2p", "out"), ("out2n", "out"),
         ("vddc", "inout"), ("vddq", "inout"), ("vss", "inout")]

# role: supply, ina, inb, outa, outb
PAIRS = {pair.role: (pair.supply, *GMC_BIQUAD.nets_of(pair)) for pair in GMC_BIQUAD.pairs}
CORE = tuple(pair.role for pair in GMC_BIQUAD.pairs if pair.kind == "signal")
CAPS = GMC_BIQUAD.cap_nets()


@dataclass(frozen=True)
class Biquad:
    fingers: dict
    wn: float
    wp: float
    length_core: float
    length_control: float
    cf: float
    pairs: dict = field(init=False, compare=False)
    cap: MimPair = field(init=False, compare=False)
    topology = GMC_BIQUAD

    def __post_init__(self):
        pairs = {}
        for role in PAIRS:
            length = self.length_core if role in CORE else self.length_control
            pairs[role] = InvPair(self.fingers[role], self.wn, self.wp, length)
        object.__setattr__(self, "pairs", pairs)
        object.__setattr__(self, "cap", MimPair.for_capacitance(self.cf))

    @staticmethod
    def cell(role):
        return "gmc_cf" if role in CAPS else f"gmc_{role}"

    def cells(self):
        """Sub-cell name to primitive, one cell for each pair role and one for both capacitors."""
        cells = {self.cell(role): pair for role, pair in self.pairs.items()}
        cells[self.cell("cf1")] = self.cap
        return cells
