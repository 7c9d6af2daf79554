from dataclasses import dataclass, field
from pathlib import Path

from .design import DesignError, read_toml

LIMITS = Path("signoff/gmc_biquad.limits.toml")
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
CAP_SCALE = {"bcs": 0.9, "typ": 1.0, "wcs": 1.1}

# skewed process corners of cornerMOSlv that the specification does not list
SKEWED = ({"name": "sf", "process": "sf", "temp": 27}, {"name": "fs", "process": "fs", "temp": 27})


class CornerError(ValueError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    temp: float
    vdd: float = 1.32
    cap: str = "typ"
    res: str = "typ"
    params: dict = field(default_factory=dict, compare=False)

    @property
    def cap_scale(self):
        return CAP_SCALE[self.cap]

    @property
    def vknob_min(self):
        return float(self.params.get("vknob_min", 0.8))

    def model_lines(self):
        return [f".lib cornerMOSlv.lib mos_{self.process}", f".lib cornerCAP.lib cap_{self.cap}", f".temp {self.temp:g}"]


def _corner(entry, source):
    try:
        corner = Corner(str(entry["name"]), str(entry["process"]), float(entry["temp"]), float(entry.get("vdd", 1.32)),
                        str(entry.get("cap", "typ")), str(entry.get("res", "typ")), dict(entry.get("params", {})))
    except (KeyError, TypeError, ValueError) as error:
        raise CornerError(f"{source}: corner {entry!r} cannot be read ({error})") from None
    if corner.process not in PROCESSES:
        raise CornerError(f"{source}: corner {corner.name} has process {corner.process!r}, not one of {PROCESSES}")
    if corner.cap not in CAP_SCALE:
        raise CornerError(f"{source}: corner {corner.name} has cap {corner.cap!r}, not one of {tuple(CAP_SCALE)}")
    return corner


def locked_corners(limits=LIMITS):
    try:
        table = read_toml(limits)
    except DesignError as error:
        raise CornerError(str(error)) from None
    entries = table.get("corner")
    if not isinstance(entries, list) or not entries:
        raise CornerError(f"{limits}: no [[corner]] entries")
    return [_corner(entry, limits) for entry in entries]


def fit_corners(limits=LIMITS):
    """The specification's corners, then the skewed process corners at room temperature."""
    corners = locked_corners(limits)
    names = {c.name for c in corners}
    return corners + [_corner(entry, "rubiq") for entry in SKEWED if entry["name"] not in names]


def find_corner(name, limits=LIMITS):
    corners = fit_corners(limits)
    for corner in corners:
        if corner.name == name:
            return corner
    raise CornerError(f"corner {name!r} is not in {limits} (known: {', '.join(c.name for c in corners)})")
