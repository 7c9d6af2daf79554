import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .design import DesignError, read_toml

TEMP_RANGE = (-40.0, 125.0)  # C, the die temperatures a hold can reach
EDGE = 1e-3  # C either side of a code step, only to tell the codes apart


@dataclass(frozen=True)
class Law:
    """VDDC(T) = VDDC(T0) + kc (T - T0) and VDDQ(T) likewise, in codes. kc and kq in V/C are piecewise
    linear in the VDDC code tuned at T0, through their values at the node codes, and flat beyond the
    first and the last node."""
    nodes: tuple  # VDDC codes, rising
    kc: tuple  # V/C at each node
    kq: tuple

    def weights(self, code_c):
        """Share of each node's value in the slopes at a code."""
        found = [0.0] * len(self.nodes)
        if code_c <= self.nodes[0]:
            found[0] = 1.0
        elif code_c >= self.nodes[-1]:
            found[-1] = 1.0
        else:
            k = max(i for i in range(len(self.nodes) - 1) if self.nodes[i] <= code_c)
            share = (code_c - self.nodes[k]) / (self.nodes[k + 1] - self.nodes[k])
            found[k], found[k + 1] = 1 - share, share
        return found

    def slopes(self, code_c):
        w = self.weights(code_c)
        return float(np.dot(w, self.kc)), float(np.dot(w, self.kq))


def _round(x):
    """Nearest whole number, halves away from zero, as the controller rounds."""
    return int(math.copysign(math.floor(abs(x) + 0.5), x))


def law_codes(law, corner, code_c, code_q, t0, t):
    kc, kq = law.slopes(code_c)
    step = corner.knob_step

    def move(code, k):
        return min(corner.codes, max(0, code + _round(k * (t - t0) / step)))

    return move(code_c, kc), move(code_q, kq)


def hold_range(t0, hold_c):
    return max(TEMP_RANGE[0], t0 - hold_c), min(TEMP_RANGE[1], t0 + hold_c)


def step_temperatures(law, corner, code_c, t0, low, high):
    """Temperatures inside (low, high) where the law moves either knob by one code."""
    found = set()
    for k in law.slopes(code_c):
        if k == 0:
            continue
        period = corner.knob_step / abs(k)
        m = math.ceil((low - t0) / period - 0.5)
        while t0 + (m + 0.5) * period < high:
            t = t0 + (m + 0.5) * period
            if t > low:
                found.add(round(t, 6))
            m += 1
    return sorted(found)


def hold_points(law, corner, code_c, code_q, t0, hold_c):
    """(T, VDDC code, VDDQ code) at both ends of the hold range and on both sides of every code step."""
    low, high = hold_range(t0, hold_c)
    points = [(low, *law_codes(law, corner, code_c, code_q, t0, low))]
    for t in step_temperatures(law, corner, code_c, t0, low, high):
        for side in (t - EDGE, t + EDGE):
            codes = law_codes(law, corner, code_c, code_q, t0, side)
            if (t, *codes) not in points:
                points.append((t, *codes))
    points.append((high, *law_codes(law, corner, code_c, code_q, t0, high)))
    return points


def read_law(path):
    table = read_toml(path).get("gmc_biquad", {}).get("hold")
    if not isinstance(table, dict):
        raise DesignError(f"{path}: no [gmc_biquad.hold] table (run rubiq hold --write)")
    try:
        law = Law(tuple(int(x) for x in table["nodes"]), tuple(float(x) for x in table["kc"]),
                  tuple(float(x) for x in table["kq"]))
    except (KeyError, TypeError, ValueError) as error:
        raise DesignError(f"{path}: [gmc_biquad.hold] cannot be read ({error})") from None
    if not law.nodes or not len(law.nodes) == len(law.kc) == len(law.kq):
        raise DesignError(f"{path}: [gmc_biquad.hold] needs one kc and one kq for each node")
    if any(b <= a for a, b in zip(law.nodes, law.nodes[1:])) or not all(map(math.isfinite, law.kc + law.kq)):
        raise DesignError(f"{path}: [gmc_biquad.hold] nodes must rise and kc, kq be finite numbers")
    return law


def law_lines(law):
    def row(values):
        return "[" + ", ".join(f"{v:.4e}" for v in values) + "]"

    return ["[gmc_biquad.hold]",
            "# knob temperature law, chosen by rubiq hold: kc and kq in V/C at each node, a VDDC code tuned at",
            "# T0, straight between the nodes and flat beyond them",
            "nodes = [" + ", ".join(str(n) for n in law.nodes) + "]", f"kc = {row(law.kc)}", f"kq = {row(law.kq)}"]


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
