import math
from dataclasses import dataclass
from pathlib import Path

from .design import DesignError, read_toml

TEMP_RANGE = (-40.0, 125.0)  # C, the die temperatures a hold can reach
T0_NODES = (-40.0, -15.0, 10.0, 35.0, 60.0, 85.0, 110.0, 125.0)  # every 25 C from -40 C, and the top
EDGE = 1e-3  # C either side of a code step, only to tell the codes apart
FC_SHARE = 0.01  # of fc: a pair of codes further than this from the law's point is not taken
SCAN = 0.02  # C between the temperatures where the controller's codes are looked at
FIELDS = ("t0", "process", "code_c", "code_q", "kc", "kq", "fc_per_code", "inverse_q_per_code")


@dataclass(frozen=True)
class Entry:
    """The law at one tuning temperature for one process: the tool's tuned codes there, the knob slopes
    kc and kq that hold Q and fc over hold_c either side, and the knob slopes of fc and 1/Q per code."""
    t0: float
    process: str  # process and cap setting, as ff_bcs
    code_c: int
    code_q: int
    kc: float  # V/C
    kq: float
    fc_per_code: tuple  # Hz per code of VDDC and of VDDQ
    inverse_q_per_code: tuple  # 1/Q per code of VDDC and of VDDQ

    @property
    def values(self):
        return (self.kc, self.kq, *self.fc_per_code, *self.inverse_q_per_code)


@dataclass(frozen=True)
class Slopes:
    kc: float
    kq: float
    fc_per_code: tuple
    inverse_q_per_code: tuple


def _between(points, x):
    """Linear interpolation of value tuples over rising x, flat beyond the ends; equal x are averaged."""
    merged = {}
    for key, values in points:
        merged.setdefault(key, []).append(values)
    keys = sorted(merged)
    rows = [tuple(sum(column) / len(column) for column in zip(*merged[key])) for key in keys]
    if x <= keys[0]:
        return rows[0]
    if x >= keys[-1]:
        return rows[-1]
    k = max(i for i in range(len(keys) - 1) if keys[i] <= x)
    share = (x - keys[k]) / (keys[k + 1] - keys[k])
    return tuple(a + share * (b - a) for a, b in zip(rows[k], rows[k + 1]))


def _round(x):
    """Nearest whole number, halves away from zero."""
    return int(math.copysign(math.floor(abs(x) + 0.5), x))


@dataclass(frozen=True)
class Law:
    """kc, kq and the knob slopes of a die as a table over its tuning temperature T0 and the VDDC code it
    tuned to there. At each T0 of the table the values are straight in the code between the processes and
    flat beyond the first and the last; between two T0 they are straight in T0."""
    entries: tuple

    @property
    def t0s(self):
        return tuple(sorted({e.t0 for e in self.entries}))

    def at(self, t0, code_c):
        by_t0 = [(t, _between([(e.code_c, e.values) for e in self.entries if e.t0 == t], code_c)) for t in self.t0s]
        kc, kq, fc_c, fc_q, iq_c, iq_q = _between(by_t0, t0)
        return Slopes(kc, kq, (fc_c, fc_q), (iq_c, iq_q))

    def start(self, corner, code_c, code_q, t_from, t0):
        """Codes of a die tuned to (code_c, code_q) at t_from, moved on the law to t0 without rounding
        the pair: where the search for a tuning at t0 may start."""
        s = self.at(t_from, code_c)
        step = corner.knob_step
        return (min(corner.codes, max(0, _round(code_c + s.kc * (t0 - t_from) / step))),
                min(corner.codes, max(0, _round(code_q + s.kq * (t0 - t_from) / step))))

    def codes(self, corner, code_c, code_q, t0, t):
        """The controller's codes at die temperature t for a die tuned to (code_c, code_q) at t0.

        The law's point moves each knob by its slope from the tuned codes. Of the four pairs of whole codes
        around that point, inside the window, the controller writes the one whose 1/Q lies nearest the
        point's by the knob slopes, among those whose fc lies within FC_SHARE of it. Ties go to the pair
        nearer in fc, then to the lower codes.
        """
        s = self.at(t0, code_c)
        step, fc = corner.knob_step, float(corner.params["fc_target"])
        c = code_c + s.kc * (t - t0) / step
        q = code_q + s.kq * (t - t0) / step
        pairs = {(min(corner.codes, max(0, a)), min(corner.codes, max(0, b)))
                 for a in (math.floor(c), math.ceil(c)) for b in (math.floor(q), math.ceil(q))}

        def errors(pair):
            dc, dq = pair[0] - c, pair[1] - q
            return (abs(s.inverse_q_per_code[0] * dc + s.inverse_q_per_code[1] * dq),
                    abs(s.fc_per_code[0] * dc + s.fc_per_code[1] * dq) / fc)

        near = [p for p in pairs if errors(p)[1] <= FC_SHARE] or list(pairs)
        return min(near, key=lambda p: (*errors(p), p))

    def changes(self, corner, code_c, code_q, t0, low, high):
        """Temperatures inside (low, high) where the controller's codes change, each to 1e-4 C."""
        found = []
        count = max(1, math.ceil((high - low) / SCAN))
        temps = [low + (high - low) * k / count for k in range(count + 1)]
        before = self.codes(corner, code_c, code_q, t0, temps[0])
        for a, b in zip(temps, temps[1:]):
            after = self.codes(corner, code_c, code_q, t0, b)
            if after != before:
                while b - a > 1e-4:
                    middle = (a + b) / 2
                    if self.codes(corner, code_c, code_q, t0, middle) == before:
                        a = middle
                    else:
                        b = middle
                found.append(round((a + b) / 2, 4))
            before = after
        return found

    def points(self, corner, code_c, code_q, t0, hold_c):
        """(T, VDDC code, VDDQ code) at both ends of the hold range and on both sides of every change of the
        controller's codes."""
        low, high = hold_range(t0, hold_c)
        found = [(low, *self.codes(corner, code_c, code_q, t0, low))]
        for t in self.changes(corner, code_c, code_q, t0, low, high):
            for side in (t - EDGE, t + EDGE):
                point = (t, *self.codes(corner, code_c, code_q, t0, side))
                if point not in found:
                    found.append(point)
        found.append((high, *self.codes(corner, code_c, code_q, t0, high)))
        return found


def hold_range(t0, hold_c):
    return max(TEMP_RANGE[0], t0 - hold_c), min(TEMP_RANGE[1], t0 + hold_c)


# DESIGN FILE

def _entry(item, where):
    if not isinstance(item, dict) or set(item) != set(FIELDS):
        raise DesignError(f"{where}: an entry needs exactly {', '.join(FIELDS)}")
    try:
        entry = Entry(float(item["t0"]), str(item["process"]), int(item["code_c"]), int(item["code_q"]),
                      float(item["kc"]), float(item["kq"]), tuple(float(x) for x in item["fc_per_code"]),
                      tuple(float(x) for x in item["inverse_q_per_code"]))
    except (TypeError, ValueError) as error:
        raise DesignError(f"{where}: an entry cannot be read ({error})") from None
    if len(entry.fc_per_code) != 2 or len(entry.inverse_q_per_code) != 2:
        raise DesignError(f"{where}: fc_per_code and inverse_q_per_code each hold one slope for each knob")
    if not all(map(math.isfinite, (entry.t0, *entry.values))):
        raise DesignError(f"{where}: an entry holds a value that is not a finite number")
    if isinstance(item["code_c"], float) or isinstance(item["code_q"], float) or min(entry.code_c, entry.code_q) < 0:
        raise DesignError(f"{where}: codes are whole numbers from 0")
    if not TEMP_RANGE[0] <= entry.t0 <= TEMP_RANGE[1]:
        raise DesignError(f"{where}: t0 {entry.t0:g} C lies outside the die temperatures {TEMP_RANGE[0]:g} to "
                          f"{TEMP_RANGE[1]:g} C")
    return entry


def read_law(path):
    table = read_toml(path).get("gmc_biquad", {}).get("hold")
    if not isinstance(table, dict) or not isinstance(table.get("entries"), list) or not table["entries"]:
        raise DesignError(f"{path}: no [gmc_biquad.hold] table with entries (run rubiq hold --write)")
    law = Law(tuple(_entry(item, f"{path} [gmc_biquad.hold]") for item in table["entries"]))
    if len({(e.t0, e.process) for e in law.entries}) != len(law.entries):
        raise DesignError(f"{path}: [gmc_biquad.hold] holds one process twice at one T0")
    processes = {e.process for e in law.entries}
    if any({e.process for e in law.entries if e.t0 == t} != processes for t in law.t0s):
        raise DesignError(f"{path}: [gmc_biquad.hold] needs every process at every T0")
    return law


def law_lines(law):
    def row(e):
        return (f"  {{t0 = {e.t0:g}, process = \"{e.process}\", code_c = {e.code_c}, code_q = {e.code_q}, "
                f"kc = {e.kc:.4e}, kq = {e.kq:.4e}, fc_per_code = [{e.fc_per_code[0]:.5e}, {e.fc_per_code[1]:.5e}], "
                f"inverse_q_per_code = [{e.inverse_q_per_code[0]:.5e}, {e.inverse_q_per_code[1]:.5e}]}},")

    entries = sorted(law.entries, key=lambda e: (e.t0, e.code_c, e.process))
    return ["[gmc_biquad.hold]",
            "# knob temperature law, chosen by rubiq hold: at each tuning temperature t0 (C) and process, the",
            "# tool's tuned codes, kc and kq in V/C, and fc (Hz) and 1/Q per code of VDDC and of VDDQ",
            "entries = [", *[row(e) for e in entries], "]"]


def write_law(path, law):
    """Replace or append the law's table in the design file, leaving every other line as it was."""
    lines = Path(path).read_text().splitlines()
    if "[gmc_biquad.hold]" in lines:
        start = lines.index("[gmc_biquad.hold]")
        end = next((k for k in range(start + 1, len(lines)) if lines[k].startswith("[")), len(lines))
        while end > start and not lines[end - 1].strip():
            end -= 1
        lines[start:end] = law_lines(law)
    else:
        lines += [""] + law_lines(law)
    Path(path).write_text("\n".join(lines) + "\n")
