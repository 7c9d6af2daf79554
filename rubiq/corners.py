import math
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

    @property
    def knob_step(self):
        return float(self.params["knob_step"])

    @property
    def codes(self):
        """Highest knob code inside the window; code 0 is vknob_min."""
        return int(math.floor((self.vdd - self.vknob_min) / self.knob_step + 1e-6))

    def volts(self, code):
        return round(self.vknob_min + code * self.knob_step, 6)

    def code(self, volts):
        """Nearest code to a voltage, clamped to the window."""
        return min(self.codes, max(0, int(round((volts - self.vknob_min) / self.knob_step))))

    @property
    def fixed(self):
        """A window of one point: both knobs sit at the floor and nothing can be tuned."""
        return self.codes == 0

    @property
    def models(self):
        return (self.process, self.temp, self.cap, self.res)

    def model_lines(self):
        return [f".lib cornerMOSlv.lib mos_{self.process}", f".lib cornerCAP.lib cap_{self.cap}", f".temp {self.temp:g}"]


def _corner(entry, source, defaults=None):
    try:
        corner = Corner(str(entry["name"]), str(entry["process"]), float(entry["temp"]), float(entry.get("vdd", 1.32)),
                        str(entry.get("cap", "typ")), str(entry.get("res", "typ")),
                        {**(defaults or {}), **dict(entry.get("params", {}))})
    except (KeyError, TypeError, ValueError) as error:
        raise CornerError(f"{source}: corner {entry!r} cannot be read ({error})") from None
    if corner.process not in PROCESSES:
        raise CornerError(f"{source}: corner {corner.name} has process {corner.process!r}, not one of {PROCESSES}")
    if corner.cap not in CAP_SCALE:
        raise CornerError(f"{source}: corner {corner.name} has cap {corner.cap!r}, not one of {tuple(CAP_SCALE)}")
    try:
        step = corner.knob_step
    except (KeyError, TypeError, ValueError):
        raise CornerError(f"{source}: corner {corner.name} has no knob_step parameter") from None
    if not step > 0 or corner.vdd < corner.vknob_min:
        raise CornerError(f"{source}: corner {corner.name} has an empty knob window or a knob step that is not positive")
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


def crossing_corners(limits=LIMITS):
    """Corners of the crossing runs outside CI, from crossings.toml beside the limits file. Only the biquad's
    limits file has crossings, so another file (cbpf3's) gets none from the crossings.toml beside it."""
    if Path(limits).name != LIMITS.name:
        return []
    path = Path(limits).with_name("crossings.toml")
    try:
        table = read_toml(path)
    except DesignError as error:
        raise CornerError(str(error)) from None
    defaults = locked_corners(limits)[0].params
    return [_corner(entry, path, defaults) for entry in table.get("corner", [])]


def fit_corners(limits=LIMITS):
    """The specification's corners, the skewed process corners at room temperature, then the crossings."""
    corners = locked_corners(limits)
    defaults = corners[0].params
    extra = [_corner(entry, "rubiq", defaults) for entry in SKEWED] + crossing_corners(limits)
    names = {c.name for c in corners}
    for corner in extra:
        if corner.name in names:
            raise CornerError(f"corner {corner.name} is named twice among the locked, skewed and crossing corners")
        corners.append(corner)
        names.add(corner.name)
    return corners


def find_corner(name, limits=LIMITS):
    corners = fit_corners(limits)
    for corner in corners:
        if corner.name == name:
            return corner
    raise CornerError(f"corner {name!r} is not in {limits} (known: {', '.join(c.name for c in corners)})")
