"""Hold after tuning: the knob temperature law, the model's Q and fc over the hold range, and the law's choice."""
import math
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from .corners import LIMITS, Corner, locked_corners
from .fit import DeviceTables, FitError, load_fit
from .law import TEMP_RANGE, Law, hold_points, hold_range, law_codes
from .model import biquad_point
from .rules import Q_BAND, RuleResult
from .tuning import _polynomial, tune

# temperatures of the hold fits, evenly across the range that a hold can reach
HOLD_TEMPS = tuple(float(t) for t in np.linspace(*TEMP_RANGE, 7))
BUDGET_SHARE = 0.8  # of 1/10 - 1/12, as the tool's power rule keeps 20% under the specification


class HoldError(ValueError):
    pass


# FITS BETWEEN THE CORNERS

def hold_fit_corners(limits=LIMITS):
    """Each locked corner's process and cap setting at every hold temperature, once each."""
    found, seen = [], set()
    for corner in locked_corners(limits):
        for t in HOLD_TEMPS:
            models = (corner.process, t, corner.cap, corner.res)
            if models in seen:
                continue
            seen.add(models)
            name = f"hold_{corner.process}_{corner.cap}_{'m' if t < 0 else ''}{abs(t):g}".replace(".", "p")
            found.append(replace(corner, name=name, temp=t))
    return found


class BlendedFit:
    """A fit at a temperature between two hold fits: tables, trip curves and caps interpolated linearly
    (currents and conductances as logarithms, as the tables hold them)."""

    def __init__(self, lower, upper, weight):
        self.corner = f"{lower.corner}+{upper.corner}"
        self.cap_scale = lower.cap_scale
        self.path = lower.path
        self.data = {"corner": dict(lower.data["corner"], temp=(1 - weight) * lower.data["corner"]["temp"]
                                    + weight * upper.data["corner"]["temp"])}
        self._lower, self._upper, self._weight = lower, upper, weight
        self._tables = {}

    def tables(self, wn, wp, length):
        key = (wn, wp, length)
        if key not in self._tables:
            a, b = self._lower.tables(wn, wp, length), self._upper.tables(wn, wp, length)
            blended = DeviceTables.__new__(DeviceTables)
            blended._trips = {}
            blended.arrays = {k: (1 - self._weight) * a.arrays[k] + self._weight * b.arrays[k] for k in a.arrays}
            self._tables[key] = blended
        return self._tables[key]

    def trip_table(self, wn, wp, length):
        a, b = self._lower.trip_table(wn, wp, length), self._upper.trip_table(wn, wp, length)
        return {k: list((1 - self._weight) * np.asarray(a[k]) + self._weight * np.asarray(b[k])) for k in a}

    def at_trip(self, wn, wp, length, vdd):
        entry = self.trip_table(wn, wp, length)
        return {name: float(np.interp(vdd, entry["vdd"], entry[name])) for name in entry if name != "vdd"}

    def mismatch(self, wn, wp, length):
        return (self._lower if self._weight < 0.5 else self._upper).mismatch(wn, wp, length)


class HoldFits:
    """The hold fits of one process and cap setting, read at any temperature inside their range."""

    def __init__(self, fit_dir, corner: Corner, limits=LIMITS):
        self.fits = []
        self._blended = {}
        for c in hold_fit_corners(limits):
            if (c.process, c.cap, c.res) == (corner.process, corner.cap, corner.res):
                self.fits.append((c.temp, load_fit(Path(fit_dir) / f"{c.name}.json", c)))
        if len(self.fits) < 2:
            raise FitError(f"{fit_dir}: no hold fits of {corner.process}/{corner.cap} (run rubiq fit)")

    def at(self, t):
        if t not in self._blended:
            self._blended[t] = self._blend(t)
        return self._blended[t]

    def _blend(self, t):
        temps = [temp for temp, _ in self.fits]
        if not temps[0] - 1e-9 <= t <= temps[-1] + 1e-9:
            raise HoldError(f"{t} C lies outside the hold fits ({temps[0]} to {temps[-1]} C)")
        k = min(max(int(np.searchsorted(temps, t)) - 1, 0), len(temps) - 2)
        weight = (t - temps[k]) / (temps[k + 1] - temps[k])
        return BlendedFit(self.fits[k][1], self.fits[k + 1][1], min(1.0, max(0.0, weight)))


# MODEL OVER THE HOLD RANGE

@dataclass
class HoldPoint:
    temp: float
    code_c: int
    code_q: int
    vddc: float
    vddq: float
    fc: float
    q: float


def _solve(fits, design, corner, t, vddc, vddq, wiring):
    """fc and 1/Q of the model at a temperature and knob voltages."""
    return _polynomial(biquad_point(fits.at(t), design, vddc, vddq, cap_scale=corner.cap_scale, wiring=wiring))


def _point(fits, design, corner, t, vddc, vddq, wiring):
    fc, inverse_q = _solve(fits, design, corner, t, vddc, vddq, wiring)
    return fc, (1 / inverse_q if inverse_q not in (0, math.inf) else (math.inf if inverse_q == 0 else 0.0))


def model_band(fits, design, corner, law, fc, q, wiring, hold_c, tuned=None, span=None):
    """Q and fc at every hold point of the corner, tuned on the grid at the corner temperature."""
    t0 = corner.temp
    tuned = tuned or tune(fits.at(t0), design, corner, fc, q, wiring=wiring)
    if not tuned.reached:
        raise HoldError(f"{corner.name}: the tuning at {t0:g} C did not reach its target ({tuned.note})")
    if span is None:
        points = hold_points(law, corner, tuned.code_c, tuned.code_q, t0, hold_c)
    else:
        points = [(t, *law_codes(law, corner, tuned.code_c, tuned.code_q, t0, t)) for t in span]
    found = []
    for t, code_c, code_q in points:
        vc, vq = corner.volts(code_c), corner.volts(code_q)
        f, qq = _point(fits, design, corner, t, vc, vq, wiring)
        found.append(HoldPoint(t, code_c, code_q, vc, vq, f, qq))
    return tuned, found


def band_figures(points, fc):
    qs = [p.q for p in points]
    return {"q_min": min(qs), "q_max": max(qs), "fc_error_pct": max(100 * abs(p.fc - fc) / fc for p in points)}


FC_WEIGHT = (1 / 10 - 1 / Q_BAND[1]) / 0.05  # 5% of fc, the fc_hold row, weighs as the whole Q budget
SLOPE_STEP = 1e-4  # V/C, for the law's sensitivities
NODE_SPAN = 10  # codes: corners tuned closer than this share one node of the law


def drift_errors(fits, design, corner, tuned, kc, kq, wiring, hold_c, fc):
    """Change of 1/Q and weighted log fc from the tuned point to each end of the hold range, with the
    knobs moved by (kc, kq) in V/C without codes."""
    t0 = corner.temp
    base_fc, base_q = _solve(fits, design, corner, t0, tuned.vddc, tuned.vddq, wiring)
    errors = []
    for t in hold_range(t0, hold_c):
        if t == t0:
            continue
        f, inverse_q = _solve(fits, design, corner, t, tuned.vddc + kc * (t - t0), tuned.vddq + kq * (t - t0), wiring)
        if not math.isfinite(inverse_q) or f <= 0:
            raise HoldError(f"{corner.name}: no resonance at {t:g} C on the trial law")
        errors += [inverse_q - base_q, FC_WEIGHT * math.log(f / base_fc)]
    return np.array(errors)


def choose_law(cases, design, wiring, hold_c, fc, passes=3):
    """kc and kq at node codes, chosen by Gauss-Newton least squares to hold 1/Q (and, at a small weight,
    fc) at both ends of each corner's hold range.

    The nodes are the tuned VDDC codes of the corners, with codes closer than NODE_SPAN merged into their
    mean: one die cannot tell such corners apart, so one node serves them all.
    cases: (corner, HoldFits, Tuned) of each corner, tuned at its own temperature."""
    groups = []
    for code in sorted(tuned.code_c for _, _, tuned in cases):
        if groups and code - groups[-1][-1] < NODE_SPAN:
            groups[-1].append(code)
        else:
            groups.append([code])
    nodes = tuple(int(round(float(np.mean(g)))) for g in groups)
    n = len(nodes)
    law = Law(nodes, (0.0,) * n, (0.0,) * n)
    for _ in range(passes):
        rows, values = [], []
        for corner, fits, tuned in cases:
            kc, kq = law.slopes(tuned.code_c)
            w = law.weights(tuned.code_c)
            e = drift_errors(fits, design, corner, tuned, kc, kq, wiring, hold_c, fc)
            jc = (drift_errors(fits, design, corner, tuned, kc + SLOPE_STEP, kq, wiring, hold_c, fc) - e) / SLOPE_STEP
            jq = (drift_errors(fits, design, corner, tuned, kc, kq + SLOPE_STEP, wiring, hold_c, fc) - e) / SLOPE_STEP
            for k in range(len(e)):
                rows.append([jc[k] * x for x in w] + [jq[k] * x for x in w])
                values.append(-e[k])
        step = np.linalg.lstsq(np.array(rows), np.array(values), rcond=None)[0]
        law = Law(nodes, tuple(float(a + b) for a, b in zip(law.kc, step[:n])),
                  tuple(float(a + b) for a, b in zip(law.kq, step[n:])))
    return law


def hold_budget(fits, design, corner, law, tuned, wiring, hold_c):
    """Parts of the hold budget in 1/Q: half a VDDQ code of tuning, half a code of each knob of the law's
    rounding, and the drift that the law without codes leaves over the hold range."""
    t0, step = corner.temp, corner.knob_step

    def inverse_q(t, vc, vq):
        return _solve(fits, design, corner, t, vc, vq, wiring)[1]

    base = inverse_q(t0, tuned.vddc, tuned.vddq)
    per_q = abs(inverse_q(t0, tuned.vddc, tuned.vddq + step) - inverse_q(t0, tuned.vddc, tuned.vddq - step)) / 2
    per_c = abs(inverse_q(t0, tuned.vddc + step, tuned.vddq) - inverse_q(t0, tuned.vddc - step, tuned.vddq)) / 2
    kc, kq = law.slopes(tuned.code_c)
    low, high = hold_range(t0, hold_c)
    drift = max(abs(inverse_q(t, tuned.vddc + kc * (t - t0), tuned.vddq + kq * (t - t0)) - base)
                for t in np.linspace(low, high, 11))
    parts = {"tuning": per_q / 2, "rounding": (per_q + per_c) / 2, "drift": drift}
    parts["total"] = sum(parts.values())
    parts["limit"] = BUDGET_SHARE * (1 / 10 - 1 / Q_BAND[1])
    return parts


def dq_dt(fits, design, corner, vddc, vddq, wiring, t, step=2.0):
    """dQ/dT in 1/C with both supplies held, by central difference of the model."""
    low, high = max(TEMP_RANGE[0], t - step), min(TEMP_RANGE[1], t + step)
    _, q_low = _point(fits, design, corner, low, vddc, vddq, wiring)
    _, q_high = _point(fits, design, corner, high, vddc, vddq, wiring)
    return (q_high - q_low) / (high - low)


# STUDY OF A DESIGN

@dataclass
class CornerHold:
    corner: Corner
    tuned: object
    points: list
    figures: dict
    budget: dict
    whole: dict  # band over -40 C to 125 C with the law, tuned at the corner temperature


_HOLD_FITS = {}


def hold_fits(fit_dir, corner, limits=LIMITS):
    key = (str(fit_dir), corner.process, corner.cap, corner.res)
    if key not in _HOLD_FITS:
        _HOLD_FITS[key] = HoldFits(fit_dir, corner, limits)
    return _HOLD_FITS[key]


def hold_cases(fit_dir, design, fc, q, wiring, limits=LIMITS):
    cases = []
    for corner in locked_corners(limits):
        fits = hold_fits(fit_dir, corner, limits)
        tuned = tune(fits.at(corner.temp), design, corner, fc, q, wiring=wiring)
        if not tuned.reached:
            raise HoldError(f"{corner.name}: the tuning at {corner.temp:g} C did not reach its target ({tuned.note})")
        cases.append((corner, fits, tuned))
    return cases


def study(cases, design, law, fc, q, wiring):
    found = []
    for corner, fits, tuned in cases:
        hold_c = float(corner.params["hold_c"])
        _, points = model_band(fits, design, corner, law, fc, q, wiring, hold_c, tuned=tuned)
        _, whole = model_band(fits, design, corner, law, fc, q, wiring, hold_c, tuned=tuned,
                              span=np.linspace(*TEMP_RANGE, 67))
        found.append(CornerHold(corner, tuned, points, band_figures(points, fc),
                                hold_budget(fits, design, corner, law, tuned, wiring, hold_c), band_figures(whole, fc)))
    return found


def hold_rules(held):
    results = []
    for h in held:
        b = h.budget
        results.append(RuleResult("hold_budget", h.corner.name, b["total"],
                                  f"<= {b['limit']:.4g} of 1/Q, {BUDGET_SHARE:g} of 1/10 - 1/12", b["limit"] - b["total"], ""))
        results.append(RuleResult("q_hold", h.corner.name, h.figures["q_max"] if h.figures["q_max"] - 10 >
                                  10 - h.figures["q_min"] else h.figures["q_min"], f"Q {Q_BAND[0]:g} to {Q_BAND[1]:g} over the hold range",
                                  min(h.figures["q_min"] - Q_BAND[0], Q_BAND[1] - h.figures["q_max"]), ""))
    return results


def design_hold(fit_dir, design, fc, q, wiring, law=None, limits=LIMITS):
    """The law (chosen here unless given) and the hold study of a design at every locked corner."""
    cases = hold_cases(fit_dir, design, fc, q, wiring, limits)
    if law is None:
        law = choose_law(cases, design, wiring, float(cases[0][0].params["hold_c"]), fc)
    return law, study(cases, design, law, fc, q, wiring)
