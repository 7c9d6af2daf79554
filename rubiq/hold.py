"""Hold after tuning: the knob temperature law, the model's Q and fc over the hold range, and the law's choice."""
import math
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from .corners import LIMITS, SKEWED, Corner, fit_corners, locked_corners
from .fit import DeviceTables, FitError, load_fit
from .law import T0_NODES, TEMP_RANGE, Entry, Law, hold_range
from .model import biquad_point
from .rules import RuleResult, q_band
from .tuning import _polynomial, knob_slopes, tune

BLENDS_KEPT = 16

# temperatures of the hold fits, evenly across the range that a hold can reach
HOLD_TEMPS = tuple(float(t) for t in np.linspace(*TEMP_RANGE, 7))
BUDGET_SHARE = 0.8  # of the Q band in 1/Q above the target, as the tool's power rule keeps 20% under the specification


class HoldError(ValueError):
    pass


# FITS BETWEEN THE CORNERS

def law_processes(limits=LIMITS):
    """The process and cap settings of the law: each locked corner's, and the skewed processes at typical
    caps, as base corners named process_cap."""
    found, seen = [], set()
    skewed = [c for c in fit_corners(limits) if c.name in {entry["name"] for entry in SKEWED}]
    for corner in locked_corners(limits) + skewed:
        models = (corner.process, corner.cap, corner.res)
        if models not in seen:
            seen.add(models)
            found.append(replace(corner, name=f"{corner.process}_{corner.cap}"))
    return found


def hold_fit_corners(limits=LIMITS):
    """Each process and cap setting of the law at every hold temperature."""
    return [replace(base, name=f"hold_{base.name}_{'m' if t < 0 else ''}{abs(t):g}".replace(".", "p"), temp=t)
            for base in law_processes(limits) for t in HOLD_TEMPS]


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
        if t in self._blended:
            self._blended[t] = self._blended.pop(t)
        else:
            # a blend holds tables of every unit it was asked for; the law's points fall at many temperatures
            # over a search, so only the latest few are kept
            if len(self._blended) >= BLENDS_KEPT:
                del self._blended[next(iter(self._blended))]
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


def tuned_at(fits, design, corner, t0, fc, q, wiring):
    """The model tuned on the grid at a die temperature t0."""
    tuned = tune(fits.at(t0), design, replace(corner, temp=t0), fc, q, wiring=wiring)
    if not tuned.reached:
        raise HoldError(f"{corner.name}: the tuning at {t0:g} C did not reach its target ({tuned.note})")
    return tuned


def model_band(fits, design, corner, law, tuned, t0, wiring, hold_c=None, span=None):
    """Q and fc at every hold point of a die tuned at t0, with the controller's codes; span gives the
    temperatures instead of the hold points."""
    if span is None:
        points = law.points(corner, tuned.code_c, tuned.code_q, t0, hold_c)
    else:
        points = [(t, *law.codes(corner, tuned.code_c, tuned.code_q, t0, t)) for t in span]
    found = []
    for t, code_c, code_q in points:
        vc, vq = corner.volts(code_c), corner.volts(code_q)
        f, qq = _point(fits, design, corner, t, vc, vq, wiring)
        found.append(HoldPoint(t, code_c, code_q, vc, vq, f, qq))
    return found


def band_figures(points, fc):
    qs = [p.q for p in points]
    figures = {"q_min": min(qs), "q_max": max(qs), "fc_error_pct": max(100 * abs(p.fc - fc) / fc for p in points)}
    # the largest move of Q where the controller's codes change, between the two sides of one temperature
    figures["q_step"] = max([abs(a.q - b.q) for a, b in zip(points, points[1:]) if a.temp == b.temp] or [0.0])
    return figures


FC_HOLD = 0.05  # the fc_hold row, as a share of fc


def q_room(q):
    """1/Q from the target to the top of its band: 1/10 - 1/12 at Q 10."""
    return 1 / q - 1 / q_band(q)[1]


def fc_weight(q):
    """Weight of log fc against 1/Q in the law's fit: the whole fc_hold row weighs as the whole Q room."""
    return q_room(q) / FC_HOLD


SLOPE_STEP = 1e-4  # V/C, for the law's sensitivities
DRIFT_POINTS = 5  # temperatures of the hold range that a law entry is fitted over


def drift_errors(fits, design, corner, tuned, t0, kc, kq, wiring, hold_c, fc, q):
    """Change of 1/Q and weighted log fc from the tuned point at t0 to temperatures across the hold range,
    with the knobs moved by (kc, kq) in V/C without codes."""
    base_fc, base_q = _solve(fits, design, corner, t0, tuned.vddc, tuned.vddq, wiring)
    errors = []
    for t in np.linspace(*hold_range(t0, hold_c), DRIFT_POINTS):
        if abs(t - t0) < 1e-9:
            continue
        f, inverse_q = _solve(fits, design, corner, t, tuned.vddc + kc * (t - t0), tuned.vddq + kq * (t - t0), wiring)
        if not math.isfinite(inverse_q) or f <= 0:
            raise HoldError(f"{corner.name}: no resonance at {t:g} C on the trial law from {t0:g} C")
        errors += [inverse_q - base_q, fc_weight(q) * math.log(f / base_fc)]
    return np.array(errors)


def law_entry(fits, design, corner, t0, fc, q, wiring, hold_c, passes=3):
    """One entry of the law: the model tuned at t0 on the grid, its knob slopes, and the kc, kq that hold its
    1/Q and (at a small weight) fc across the hold range, by Gauss-Newton least squares."""
    tuned = tuned_at(fits, design, corner, t0, fc, q, wiring)
    kc = kq = 0.0
    for _ in range(passes):
        e = drift_errors(fits, design, corner, tuned, t0, kc, kq, wiring, hold_c, fc, q)
        jc = (drift_errors(fits, design, corner, tuned, t0, kc + SLOPE_STEP, kq, wiring, hold_c, fc, q) - e) / SLOPE_STEP
        jq = (drift_errors(fits, design, corner, tuned, t0, kc, kq + SLOPE_STEP, wiring, hold_c, fc, q) - e) / SLOPE_STEP
        step = np.linalg.lstsq(np.column_stack([jc, jq]), -e, rcond=None)[0]
        kc, kq = kc + float(step[0]), kq + float(step[1])
    slopes = knob_slopes(fits.at(t0), design, corner, tuned.vddc, tuned.vddq, wiring)
    return Entry(t0, corner.name, tuned.code_c, tuned.code_q, kc, kq,
                 (slopes["fc_per_code_c"], slopes["fc_per_code_q"]),
                 (slopes["inverse_q_per_code_c"], slopes["inverse_q_per_code_q"]))


def choose_law(fit_dir, design, fc, q, wiring, hold_c, limits=LIMITS):
    """An entry for every process of the law at every tuning temperature of T0_NODES."""
    entries = []
    for base in law_processes(limits):
        fits = hold_fits(fit_dir, base, limits)
        entries += [law_entry(fits, design, base, t0, fc, q, wiring, hold_c) for t0 in T0_NODES]
    return Law(tuple(entries))


def hold_budget(fits, design, corner, law, tuned, wiring, hold_c, q):
    """Parts of the hold budget in 1/Q: half a VDDQ code of tuning, half a code of each knob of the law's
    rounding, and the drift that the law without codes leaves over the hold range."""
    t0, step = corner.temp, corner.knob_step

    def inverse_q(t, vc, vq):
        return _solve(fits, design, corner, t, vc, vq, wiring)[1]

    base = inverse_q(t0, tuned.vddc, tuned.vddq)
    per_q = abs(inverse_q(t0, tuned.vddc, tuned.vddq + step) - inverse_q(t0, tuned.vddc, tuned.vddq - step)) / 2
    per_c = abs(inverse_q(t0, tuned.vddc + step, tuned.vddq) - inverse_q(t0, tuned.vddc - step, tuned.vddq)) / 2
    s = law.at(t0, tuned.code_c)
    low, high = hold_range(t0, hold_c)
    drift = max(abs(inverse_q(t, tuned.vddc + s.kc * (t - t0), tuned.vddq + s.kq * (t - t0)) - base)
                for t in np.linspace(low, high, 11))
    parts = {"tuning": per_q / 2, "rounding": (per_q + per_c) / 2, "drift": drift}
    parts["total"] = sum(parts.values())
    parts["limit"] = BUDGET_SHARE * q_room(q)
    return parts


def dq_dt(fits, design, corner, vddc, vddq, wiring, t, step=2.0):
    """dQ/dT in 1/C with both supplies held, by central difference of the model."""
    low, high = max(TEMP_RANGE[0], t - step), min(TEMP_RANGE[1], t + step)
    _, q_low = _point(fits, design, corner, low, vddc, vddq, wiring)
    _, q_high = _point(fits, design, corner, high, vddc, vddq, wiring)
    return (q_high - q_low) / (high - low)


# STUDY OF A DESIGN

STUDY_T0 = tuple(sorted({*T0_NODES, *(t + 12.5 for t in T0_NODES[:-1] if t + 12.5 < TEMP_RANGE[1])}))
AIM_SHARE = (0.85, 1.15)  # of the target Q, for the nominal die over every hold range; the rest of the band is
                          # left to mismatch


def aim(q):
    return q_band(q, AIM_SHARE)


@dataclass
class CornerHold:
    corner: Corner
    tuned: object
    points: list
    figures: dict
    budget: dict
    whole: dict  # band over -40 C to 125 C with the law, tuned at the corner temperature


@dataclass
class Band:
    process: str
    t0: float
    code_c: int
    code_q: int
    figures: dict


_HOLD_FITS = {}


def hold_fits(fit_dir, corner, limits=LIMITS):
    key = (str(fit_dir), corner.process, corner.cap, corner.res)
    if key not in _HOLD_FITS:
        _HOLD_FITS[key] = HoldFits(fit_dir, corner, limits)
    return _HOLD_FITS[key]


def study(fit_dir, design, law, fc, q, wiring, limits=LIMITS):
    """The hold of the nominal die at every locked corner, and its band at every tuning temperature of
    STUDY_T0 (the law's T0 and those half way between) for every process of the law."""
    held = []
    for corner in locked_corners(limits):
        fits = hold_fits(fit_dir, corner, limits)
        hold_c = float(corner.params["hold_c"])
        tuned = tuned_at(fits, design, corner, corner.temp, fc, q, wiring)
        points = model_band(fits, design, corner, law, tuned, corner.temp, wiring, hold_c)
        whole = model_band(fits, design, corner, law, tuned, corner.temp, wiring, span=np.linspace(*TEMP_RANGE, 67))
        held.append(CornerHold(corner, tuned, points, band_figures(points, fc),
                               hold_budget(fits, design, corner, law, tuned, wiring, hold_c, q), band_figures(whole, fc)))
    bands = []
    for base in law_processes(limits):
        fits = hold_fits(fit_dir, base, limits)
        hold_c = float(base.params["hold_c"])
        for t0 in STUDY_T0:
            tuned = tuned_at(fits, design, base, t0, fc, q, wiring)
            points = model_band(fits, design, base, law, tuned, t0, wiring, hold_c)
            bands.append(Band(base.name, t0, tuned.code_c, tuned.code_q, band_figures(points, fc)))
    return held, bands


def hold_rules(held, bands, q):
    q_low, q_high = q_band(q)
    aim_low, aim_high = aim(q)
    results = []
    for h in held:
        b = h.budget
        results.append(RuleResult("hold_budget", h.corner.name, b["total"],
                                  f"<= {b['limit']:.4g} of 1/Q, {BUDGET_SHARE:g} of 1/{q:g} - 1/{q_high:g}",
                                  b["limit"] - b["total"], ""))
        margin_low, margin_high = h.figures["q_min"] - q_low, q_high - h.figures["q_max"]
        results.append(RuleResult("q_hold", h.corner.name, h.figures["q_max"] if margin_high < margin_low else
                                  h.figures["q_min"], f"Q {q_low:g} to {q_high:g} over the hold range",
                                  min(margin_low, margin_high), ""))
    for process in dict.fromkeys(b.process for b in bands):
        mine = [b for b in bands if b.process == process]
        low = min(mine, key=lambda b: b.figures["q_min"])
        high = max(mine, key=lambda b: b.figures["q_max"])
        margin_low, margin_high = low.figures["q_min"] - aim_low, aim_high - high.figures["q_max"]
        worst, value = (low, low.figures["q_min"]) if margin_low < margin_high else (high, high.figures["q_max"])
        results.append(RuleResult("q_hold_aim", f"{process}@{worst.t0:g}", value,
                                  f"Q {aim_low:g} to {aim_high:g} over every hold range", min(margin_low, margin_high), ""))
    return results


def design_hold(fit_dir, design, fc, q, wiring, law=None, limits=LIMITS):
    """The law (chosen here unless given) and the hold study of a design."""
    if law is None:
        hold_c = float(locked_corners(limits)[0].params["hold_c"])
        law = choose_law(fit_dir, design, fc, q, wiring, hold_c, limits)
    held, bands = study(fit_dir, design, law, fc, q, wiring, limits)
    return law, held, bands
