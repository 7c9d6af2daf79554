from dataclasses import dataclass, field

from .primitives import InvPair, MimPair

PORTS = [("inp", "in"), ("inn", "in"), ("out1p", "out"), ("out1n", "out"), ("out2p", "out"), ("out2n", "out"),
         ("vddc", "inout"), ("vddq", "inout"), ("vss", "inout")]

# role: supply, ina, inb, outa, outb
PAIRS = {
    "gm1": ("vddc", "inp", "inn", "out1p", "out1n"),
    "gm3": ("vddc", "out1p", "out1n", "out2n", "out2p"),  # crossed
    "gm4": ("vddc", "out2p", "out2n", "out1p", "out1n"),
    "cm1": ("vddc", "out1p", "out1n", "out1p", "out1n"),
    "cm2": ("vddc", "out2p", "out2n", "out2p", "out2n"),
    "gen1": ("vddq", "out1n", "out1p", "out1p", "out1n"),
    "gen2": ("vddq", "out2n", "out2p", "out2p", "out2n"),
}
CORE = ("gm1", "gm3", "gm4")
CAPS = {"cf1": ("out1p", "out1n"), "cf2": ("out2p", "out2n")}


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
