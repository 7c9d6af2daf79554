import math
from dataclasses import dataclass

from .kit import GRID_UM, on_grid

MIN_LENGTH_UM = 0.13
MIN_WIDTH_UM = 0.15
CONTACTED_WIDTH_UM = 0.30
MIM_AREA_F_PER_UM2 = 1.5e-15
MIM_PERIMETER_F_PER_UM = 40e-18
# the kit allows 1.14 um, but the TopMetal1 plate must be 1.64 um wide and hold one Vmim
MIN_MIM_SIDE_UM = 2.0
MAX_MIM_AREA_UM2 = 5625.0


class SizeError(ValueError):
    pass


def _length(name, value, least):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise SizeError(f"{name} {value!r} is not a number") from None
    if not math.isfinite(value):
        raise SizeError(f"{name} {value!r} is not a number")
    if value < least - 1e-9:
        raise SizeError(f"{name} {value:g} um is under the least of {least:g} um")
    if not on_grid(value):
        raise SizeError(f"{name} {value:g} um is off the {GRID_UM * 1000:g} nm grid")
    return round(round(value / GRID_UM) * GRID_UM, 4)


def _count(name, value):
    if isinstance(value, bool) or not isinstance(value, int) or value < 1:
        raise SizeError(f"{name} {value!r} is not a positive whole number")
    return value


@dataclass(frozen=True)
class InvPair:
    """Two equal inverters (halves a and b) of one transconductor or control pair."""

    fingers: int
    wn: float = 0.5
    wp: float = 1.0
    length: float = MIN_LENGTH_UM

    def __post_init__(self):
        _count("finger count", self.fingers)
        for name in ("wn", "wp"):
            value = getattr(self, name)
            try:
                width = float(value)
            except (TypeError, ValueError):
                raise SizeError(f"finger width {name} {value!r} is not a number") from None
            if width < MIN_WIDTH_UM - 1e-9:
                raise SizeError(f"finger width {name} {width:g} um is under the kit minimum of {MIN_WIDTH_UM:g} um")
            # a finger narrower than this cannot hold a source or drain contact
            object.__setattr__(self, name, _length(f"finger width {name}", value, CONTACTED_WIDTH_UM))
        object.__setattr__(self, "length", _length("gate length", self.length, MIN_LENGTH_UM))


def mim_side_um(cf_farad):
    """Side of one square cap_cmim half so that both halves together give cf."""
    half = cf_farad / 2
    a, b = MIM_AREA_F_PER_UM2, 4 * MIM_PERIMETER_F_PER_UM
    side = (-b + math.sqrt(b * b + 4 * a * half)) / (2 * a)
    return round(math.ceil(side / GRID_UM - 1e-6) * GRID_UM, 4)


@dataclass(frozen=True)
class MimPair:
    """Floating capacitor of two equal cap_cmim halves with their plates swapped."""

    side: float

    def __post_init__(self):
        side = _length("MIM side", self.side, MIN_MIM_SIDE_UM)
        if side * side > MAX_MIM_AREA_UM2:
            raise SizeError(f"MIM side {side:g} um gives more than the kit maximum of {MAX_MIM_AREA_UM2:g} um2 per device")
        object.__setattr__(self, "side", side)

    @classmethod
    def for_capacitance(cls, cf_farad):
        try:
            cf = float(cf_farad)
        except (TypeError, ValueError):
            raise SizeError(f"capacitance {cf_farad!r} is not a number") from None
        if not math.isfinite(cf) or cf <= 0:
            raise SizeError(f"capacitance {cf_farad!r} is not a positive number")
        return cls(mim_side_um(cf))

    @property
    def capacitance(self):
        s = self.side
        return 2 * (MIM_AREA_F_PER_UM2 * s * s + MIM_PERIMETER_F_PER_UM * 4 * s)
