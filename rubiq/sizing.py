import math
from dataclasses import asdict, dataclass, replace
from pathlib import Path

import numpy as np

from .biquad import PAIRS, Biquad
from .fit import FitError, load_fit
from .model import MIM_AREA, MIM_EDGE, ModelError, biquad_point, mim_half, unit_of, wiring_matrix
from .estimates import block_size, wiring_estimate
from .layout import LayoutError
from .hold import HoldError, design_hold, hold_rules
from .noise import NoiseError, model_noise
from .rules import GAIN_DB, MARGIN, q_band, rules, window_margin
from .tuning import _bisect, _polynomial, knob_slopes, measure, tune

SWEEP_STEP = 0.1
MAX_FINGERS = 64  # of one pair in the search; the sized design has 9 at most


class SizingError(ValueError):
    def __init__(self, text, failures=None):
        super().__init__(text)
        self.failures = failures or {}  # rule: (candidates that failed it, best result reached)


# PREDICTION AT ONE CORNER

def _mismatch_sigma(fit, design, vddc, vddq):
    """Relative gm sigma of one finger of each role at its own supply, from the fit's sweep over supply with
    every kit term on."""
    sigma = {}
    for role, (supply, *_) in PAIRS.items():
        unit = unit_of(design, role)
        volts = vddc if supply == "vddc" else vddq
        sweep = fit.mismatch(*unit).get("supply")
        if not isinstance(sweep, dict):
            raise FitError(f"{fit.path}: no mismatch over supply for unit {unit} (run rubiq fit)")
        try:
            grid, values = np.asarray(sweep["vdd"], dtype=float), np.asarray(sweep["gm_sigma"], dtype=float)
        except (KeyError, TypeError, ValueError):
            raise FitError(f"{fit.path}: unreadable mismatch over supply for unit {unit}") from None
        if (grid.ndim != 1 or grid.shape != values.shape or len(grid) < 2 or not np.all(np.isfinite(values))
                or not np.all(values > 0) or not np.all(np.diff(grid) > 0)):
            raise FitError(f"{fit.path}: mismatch over supply for unit {unit} is garbled")
        if not grid[0] <= volts <= grid[-1]:
            raise FitError(f"{fit.path}: {role} at {volts:.3f} V lies outside the mismatch sweep "
                           f"({grid[0]:g} to {grid[-1]:g} V)")
        sigma[role] = float(np.interp(volts, grid, values))
    return sigma


def _log_fc_and_inverse_q(fit, design, corner, vddc, vddq, wiring, gm_scale=None):
    point = biquad_point(fit, design, vddc, vddq, cap_scale=corner.cap_scale, wiring=wiring, gm_scale=gm_scale)
    fc, inverse_q = _polynomial(point)
    return np.array([math.log(fc) if fc > 0 else math.nan, inverse_q])


def _spreads(fit, design, corner, tuned, wiring):
    """Sigma of the tuned VDDC and VDDQ from finger gm mismatch.

    Each role's differential gm moves by the finger sigma at its supply over sqrt(2 n), for n independent
    fingers a half and the average of the halves. The moves of log fc and 1/Q are carried to both knobs
    through the inverse of their slopes, because the VDDC step that restores fc moves 1/Q about as much
    as a VDDQ step of the same size.
    """
    sigma = _mismatch_sigma(fit, design, tuned.vddc, tuned.vddq)

    def state(vddc, vddq, gm_scale=None):
        return _log_fc_and_inverse_q(fit, design, corner, vddc, vddq, wiring, gm_scale)

    step, nudge = 2e-3, 1e-3
    vc, vq = tuned.vddc, tuned.vddq
    knobs = [state(vc + step, vq), state(vc - step, vq), state(vc, vq + step), state(vc, vq - step)]
    roles = {role: (state(vc, vq, {role: 1 + nudge}), state(vc, vq, {role: 1 - nudge})) for role in design.fingers}
    # no resonance or a knob without effect leaves no spread to give, and the spread rules then fail
    if not all(np.all(np.isfinite(s)) for s in knobs + [s for pair in roles.values() for s in pair]):
        return math.nan, math.nan
    slopes = np.column_stack([(knobs[0] - knobs[1]) / (2 * step), (knobs[2] - knobs[3]) / (2 * step)])
    if abs(np.linalg.det(slopes)) < 1e-12:
        return math.nan, math.nan
    moves = np.zeros((2, 2))
    for role, (up, down) in roles.items():
        sensitivity = (up - down) / (2 * nudge)
        moves += sigma[role] ** 2 / (2 * design.fingers[role]) * np.outer(sensitivity, sensitivity)
    inverse = np.linalg.inv(slopes)
    spread = inverse @ moves @ inverse.T
    return math.sqrt(spread[0, 0]), math.sqrt(spread[1, 1])


def _noise(fit, design, tuned, response):
    """In-band input-referred noise and each pair's share, from the half-circuit matrices (doc/sizing.rst).

    The paper's closed form (section 3.3, with gm1 squared) holds only for equal transconductors and a
    lossless node 2, so every pair's noise current is carried to node 1 through the model itself.
    """
    try:
        band = model_noise(fit, design, tuned.point, tuned.vddc, tuned.vddq, response.fc, response.q)
    except NoiseError:
        # only a damped resonance has a -3 dB band to integrate over
        return math.nan, None
    return 1e-6 * band.input_uvrms, band.pairs


def _q_at(fit, design, corner, vddc, vddq, wiring):
    return 1.0 / _polynomial(biquad_point(fit, design, vddc, vddq, cap_scale=corner.cap_scale, wiring=wiring))[1]


def _q_budget(fit, design, corner, tuned, wiring):
    """Estimated error of the predicted Q from each model part, in percent of Q at the tuned supplies.

    fit_gm and fit_go apply the worst gap between table lookup and a direct ngspice run, over the
    fit's trip points within 50 mV of the tuned supplies, to the GEN gm and to every output
    conductance. capacitance takes the wiring estimate half as large again and the device
    capacitance 5% larger. excess_phase is 1% of the gate-drain term, the accuracy of the fitted
    capacitances at the trip points, and excess_phase_term is the whole term, which the model holds.
    """
    def q_of(**changes):
        p = biquad_point(fit, design, tuned.vddc, tuned.vddq, cap_scale=corner.cap_scale,
                         wiring=changes.pop("wiring", wiring), **changes)
        return 1.0 / _polynomial(p)[1]

    q0 = q_of()
    gap_gm = gap_go = 0.0
    for unit in {unit_of(design, role) for role in design.pairs}:
        tables, trip = fit.tables(*unit), fit.trip_table(*unit)
        for vdd, vt, gm, go in zip(trip["vdd"], trip["vtrip"], trip["gm_inv"], trip["go_inv"]):
            if min(abs(vdd - tuned.vddc), abs(vdd - tuned.vddq)) > 0.05 + 1e-9:
                continue
            small = tables.inverter(vdd, vt, vt)
            gap_gm = max(gap_gm, abs(small["gm"] / gm - 1))
            gap_go = max(gap_go, abs(small["go"] / go - 1))
    base = tuned.point
    plain = replace(base, c=[[base.c[0][0], 0.0], [0.0, base.c[1][1]]])
    term = abs(_polynomial(base)[1] / _polynomial(plain)[1] - 1)
    heavier = [(a, b, 1.5 * c) for a, b, c in wiring]
    # device capacitance is what the node holds beyond Cf and the wiring estimate
    cf_node, extra = 4 * mim_half(design.cap.side, corner.cap_scale), wiring_matrix(wiring)
    devices = replace(base, c=[[base.c[i][j] + 0.05 * (base.c[i][j] - extra[i][j] - (cf_node if i == j else 0.0))
                                for j in (0, 1)] for i in (0, 1)])
    return {
        "fit_gm": 100 * abs(q_of(gm_scale={"gen1": 1 + gap_gm, "gen2": 1 + gap_gm}) / q0 - 1),
        "fit_go": 100 * abs(q_of(go_scale=1 + gap_go) / q0 - 1),
        "capacitance": 100 * (abs(q_of(wiring=heavier) / q0 - 1) + abs(_polynomial(base)[1] / _polynomial(devices)[1] - 1)),
        "excess_phase": 100 * 0.01 * term,
        "excess_phase_term": 100 * term,
    }


@dataclass
class Prediction:
    corner: str
    vddc: float
    vddq: float
    reached: bool
    note: str
    fc: float
    q: float
    gain_db: float
    power_mw: float
    noise_uvrms: float
    a_cm: float
    a_cm_worst: float
    a_cm_worst_vddq: float
    t1: float
    t2: float
    cm1: float
    cm2: float
    dq_dvddq: float
    vddq_span_mv: float
    sigma_vddc_mv: float
    sigma_vddq_mv: float
    parasitic_ratio: float
    q_budget: dict
    stable_at_floor: bool
    vddc_code: int = None
    vddq_code: int = None
    vddq_span_codes: float = None
    fixed: bool = False  # both knobs at the floor of a one-point window; only the stability rules apply
    noise_pairs_uvrms: dict = None  # each pair's share of noise_uvrms
    knob_slopes: dict = None  # fc and 1/Q per code of each knob, where the benches' search starts


def predict_fixed(fit, design, corner, wiring):
    """A corner whose window is one point: the block at both knobs' floor, where only stability is judged."""
    volts = corner.vknob_min
    point = biquad_point(fit, design, volts, volts, cap_scale=corner.cap_scale, wiring=wiring)
    response = measure(point) if point.w0 > 0 else None
    # figures of tuning, mismatch and noise do not apply there and are written as null
    none = math.nan
    return Prediction(
        corner=corner.name, vddc=volts, vddq=volts, reached=False, note="both knobs fixed at the floor",
        fc=response.fc if response else none, q=response.q if response else none,
        gain_db=response.gain_db if response else none, power_mw=1e3 * point.power(volts, volts), noise_uvrms=none,
        a_cm=point.a_cm, a_cm_worst=point.a_cm, a_cm_worst_vddq=volts, t1=point.t1, t2=point.t2, cm1=point.cm1,
        cm2=point.cm2, dq_dvddq=none, vddq_span_mv=none, sigma_vddc_mv=none, sigma_vddq_mv=none,
        parasitic_ratio=none, q_budget={}, stable_at_floor=point.damping > 0, vddc_code=0, vddq_code=0,
        vddq_span_codes=none, fixed=True)


def worst_a_cm(a_cm_at, vddqs):
    """Greatest A_cm over the VDDQ points and the VDDQ where it lies; a point with no solution is the worst."""
    worst, where = 0.0, 0.0
    for vddq in vddqs:
        try:
            value = a_cm_at(vddq)
        except ModelError:
            value = math.inf
        if value > worst:
            worst, where = value, vddq
    return worst, where


def cf_over_parasitic(c, cf):
    """Cf over the parasitic capacitance of the more heavily loaded node; each floating Cf is 2 Cf on the half circuit."""
    return cf / max(c[i][i] - 2 * cf for i in (0, 1))


def predict_corner(fit, design, corner, fc, q, wiring):
    if corner.fixed:
        return predict_fixed(fit, design, corner, wiring)
    tuned = tune(fit, design, corner, fc, q, wiring=wiring)
    point, response = tuned.point, tuned.response

    # common-mode loop over the whole Q knob
    def a_cm_at(vddq):
        return biquad_point(fit, design, tuned.vddc, vddq, cap_scale=corner.cap_scale, wiring=wiring).a_cm

    worst, worst_vddq = worst_a_cm(a_cm_at, [float(v) for v in np.arange(0.0, corner.vdd + 1e-9, SWEEP_STEP)])

    # Q knob slope and the VDDQ span that holds Q in its band
    step = 1e-3
    slope = (_q_at(fit, design, corner, tuned.vddc, tuned.vddq + step, wiring)
             - _q_at(fit, design, corner, tuned.vddc, tuned.vddq - step, wiring)) / (2 * step)

    def inverse_q(v):
        p = biquad_point(fit, design, tuned.vddc, v, cap_scale=corner.cap_scale, wiring=wiring)
        return -_polynomial(p)[1]

    low, high = corner.vknob_min, corner.vdd
    q_low, q_high = q_band(q)
    v_low, _ = _bisect(lambda v: inverse_q(v) + 1 / q_low, low, high, 20)
    v_high, _ = _bisect(lambda v: inverse_q(v) + 1 / q_high, low, high, 20)

    sigma_vddc, sigma_vddq = _spreads(fit, design, corner, tuned, wiring)
    cf = 2 * mim_half(design.cap.side, corner.cap_scale)

    # stability with the Q knob at its floor and VDDC at its centre-frequency point
    floor = tune(fit, design, corner, fc, q, wiring=wiring, vddq=corner.vknob_min)
    noise, noise_pairs = _noise(fit, design, tuned, response)
    return Prediction(
        corner=corner.name, vddc=tuned.vddc, vddq=tuned.vddq, reached=tuned.reached, note=tuned.note,
        fc=response.fc, q=response.q, gain_db=response.gain_db, power_mw=1e3 * point.power(tuned.vddc, tuned.vddq),
        noise_uvrms=1e6 * noise, noise_pairs_uvrms=noise_pairs, a_cm=point.a_cm, a_cm_worst=worst,
        a_cm_worst_vddq=worst_vddq, t1=point.t1, t2=point.t2, cm1=point.cm1, cm2=point.cm2, dq_dvddq=slope,
        vddq_span_mv=1e3 * abs(v_high - v_low), sigma_vddc_mv=1e3 * sigma_vddc, sigma_vddq_mv=1e3 * sigma_vddq,
        parasitic_ratio=cf_over_parasitic(point.c, cf), q_budget=_q_budget(fit, design, corner, tuned, wiring),
        stable_at_floor=floor.point.damping > 0, vddc_code=tuned.code_c, vddq_code=tuned.code_q,
        vddq_span_codes=abs(v_high - v_low) / corner.knob_step,
        knob_slopes=knob_slopes(fit, design, corner, tuned.vddc, tuned.vddq, wiring))


def predict(design, corners, fit_dir, fc, q, kit=None, width_um=None):
    width = width_um if width_um is not None else block_size(design, kit)[0]
    wiring = wiring_estimate(width)
    found = {}
    for corner in corners:
        fit = load_fit(Path(fit_dir) / f"{corner.name}.json", corner)
        found[corner.name] = predict_corner(fit, design, corner, fc, q, wiring)
    return found


def _plain(value):
    """A figure that does not exist (NaN, as the noise of an undamped block) is written as null."""
    if isinstance(value, dict):
        return {key: _plain(item) for key, item in value.items()}
    if isinstance(value, float) and not math.isfinite(value):
        return None
    return value


def prediction_json(design, predictions, fc, q, area_um2):
    return {
        "target": {"fc": fc, "q": q},
        "design": {"fingers": design.fingers, "wn": design.wn, "wp": design.wp, "length_core": design.length_core,
                   "length_control": design.length_control, "cf": design.cf, "mim_side_um": design.cap.side},
        "area_um2": area_um2,
        "corners": {name: _plain(asdict(p)) for name, p in predictions.items()},
    }


# SEARCH

@dataclass
class Options:
    widths: tuple = (0.3, 0.4, 0.5)  # NMOS finger, um; the PMOS finger is twice as wide
    core_lengths: tuple = (0.13, 0.18, 0.25)
    control_lengths: tuple = (0.13, 0.18, 0.25)
    gm1_fingers: tuple = (1, 2)
    cm_above: int = 4  # CM count from 0.7 gm3 to gm3 + cm_above
    gen_span: tuple = (-1, 4)  # GEN count from the CM count plus these
    cf_range: tuple = (0.1e-12, 4e-12)


def tunable(corners):
    return [c for c in corners if not c.fixed]


def _quick(fits, design, corners, fc, q, wiring):
    """Tuned knobs off the grid at each tunable corner, from the polynomial alone."""
    return {c.name: tune(fits[c.name], design, c, fc, q, wiring=wiring, measured=False, grid=False)
            for c in tunable(corners)}


def window_balance(corners, vddc):
    """Room left above the highest tuned VDDC less the room below the lowest, over the corners."""
    top = min(c.vdd - vddc[c.name] for c in corners)
    bottom = min(vddc[c.name] - c.vknob_min for c in corners)
    return top - bottom


def _centre_cf(fits, design, corners, fc, q, wiring, cf_range):
    """Cf that leaves equal room in the VDDC window above the slowest corner and below the fastest.

    Only the corners that set the room at either end of the Cf range are tuned during the bisection, and
    every corner again at its end; where another corner then sets the room, the bisection is run again over
    every corner.
    """
    every = tunable(corners)

    def rooms(cf, among):
        quick = _quick(fits, replace_cf(design, cf), among, fc, q, wiring)
        vddc = {name: t.vddc for name, t in quick.items()}
        return window_balance(among, vddc), {min(among, key=lambda c: c.vdd - vddc[c.name]).name,
                                             min(among, key=lambda c: vddc[c.name] - c.vknob_min).name}

    def bisect(among):
        low, high = math.log(cf_range[0]), math.log(cf_range[1])
        for _ in range(11):
            mid = (low + high) / 2
            if rooms(math.exp(mid), among)[0] > 0:
                low = mid
            else:
                high = mid
        return float(f"{math.exp((low + high) / 2):.4g}")

    at_low, setting_low = rooms(cf_range[0], every)
    at_high, setting_high = rooms(cf_range[1], every)
    if at_low < 0 or at_high > 0:
        return None
    setting = setting_low | setting_high
    cf = bisect([c for c in every if c.name in setting])
    if not rooms(cf, every)[1] <= setting:
        cf = bisect(every)
    return cf


def replace_cf(design, cf):
    return Biquad(dict(design.fingers), design.wn, design.wp, design.length_core, design.length_control, cf)


def with_fingers(design, **changes):
    return Biquad({**design.fingers, **changes}, design.wn, design.wp, design.length_core, design.length_control, design.cf)


_FITS = {}


def _fits(fit_dir, corners):
    key = (str(fit_dir), tuple(c.name for c in corners))
    if key not in _FITS:
        _FITS[key] = {c.name: load_fit(Path(fit_dir) / f"{c.name}.json", c) for c in corners}
    return _FITS[key]


def _label(base):
    f = base.fingers
    return (f"W {base.wn}/{base.wp} L {base.length_core}/{base.length_control} gm1 {f['gm1']} gm {f['gm3']} "
            f"cm {f['cm1']}")


def _evaluate(task):
    """Size Cf and GEN for one candidate and hold it against every rule at every corner.

    Returns the area, the design, the failed rules (rule@corner), the worst result of each rule over the
    corners, and a line for the log. A candidate whose layout cannot be drawn fails the rule layout.
    """
    try:
        return _evaluate_drawn(task)
    except LayoutError as error:
        return None, None, ["layout"], {}, f"{_label(task[-1])}: {error}"


def _evaluate_drawn(task):
    fit_dir, corners, fc, q, options, base = task
    fits = _fits(fit_dir, corners)
    label = _label(base)
    design = _fit_gen_and_cf(fits, base, corners, fc, q, options, None)
    if design is None:
        return None, None, ["fc_window"], {}, f"{label}: no Cf centres VDDC in the window"
    width, height = block_size(design)
    wiring = wiring_estimate(width)
    results = []
    for corner in corners:
        try:
            prediction = predict_corner(fits[corner.name], design, corner, fc, q, wiring)
        except ModelError as error:
            return None, design, ["fc_window"], {}, f"{label}: {error}"
        results += rules(prediction, corner, q)
    failed = [f"{r.rule}@{r.corner}" for r in results if not r.passed]
    area = width * height
    text = (f"{label} gen {design.fingers['gen1']}/{design.fingers['gen2']} Cf {design.cf * 1e12:.3f} pF "
            f"area {area:.0f} um2: " + (", ".join(sorted(set(failed))) if failed else "meets every corner rule"))
    return area, design, failed, worst_results(results), text


def _evaluate_hold(task):
    """The hold rules of a candidate that met every corner rule: its law, the failed rules and their worst."""
    fit_dir, fc, q, design = task
    wiring = wiring_estimate(block_size(design)[0])
    try:
        law, held, bands = design_hold(fit_dir, design, fc, q, wiring)
    except HoldError as error:
        return None, ["hold_budget"], {}, f"{error}"
    results = hold_rules(held, bands, q)
    failed = [f"{r.rule}@{r.corner}" for r in results if not r.passed]
    return law, failed, worst_results(results), ", ".join(sorted(set(failed))) if failed else "meets every hold rule"


def worst_results(results):
    """The result of least margin for each rule, over corners (or candidates)."""
    found = {}
    for result in results:
        if result.rule not in found or result.margin < found[result.rule].margin:
            found[result.rule] = result
    return found


def gm3_band(gm1, q):
    """gm3 = gm4 counts whose peak gain, near Q gm1 / gm3, lies in the gain band."""
    return math.ceil(gm1 * q / 10 ** (GAIN_DB[1] / 20)), math.floor(gm1 * q / 10 ** (GAIN_DB[0] / 20))


def cm_band(gm3, options):
    """CM counts of the search; fewer than 0.7 gm3 cannot hold A_cm under one with the GEN pairs off."""
    return max(1, math.floor(0.7 * gm3)), gm3 + options.cm_above


def candidates(fc, q, options=Options(), ratio=2.0):
    """Starting points of the search: unit finger, lengths, gm1, gm3 = gm4 from the gain band and equal CM pairs."""
    found = []
    for wn in options.widths:
        for core in options.core_lengths:
            for control in options.control_lengths:
                for gm1 in options.gm1_fingers:
                    low, high = gm3_band(gm1, q)
                    for n in range(low, min(high, MAX_FINGERS) + 1):
                        first, last = cm_band(n, options)
                        for cm in range(first, last + 1):
                            found.append(Biquad({"gm1": gm1, "gm3": n, "gm4": n, "cm1": cm, "cm2": cm, "gen1": cm + 1,
                                                 "gen2": cm + 1}, wn, round(ratio * wn, 3), core, control, 1e-12))
    return found


def area_floor(base, options, cf=None):
    """Least area a candidate can reach: the least GEN count of the search and the least Cf, or the Cf given.
    A candidate whose layout cannot be drawn comes last."""
    gen = max(1, base.fingers["cm1"] + options.gen_span[0])
    try:
        width, height = block_size(replace_cf(with_fingers(base, gen1=gen, gen2=gen),
                                              options.cf_range[0] if cf is None else cf))
    except LayoutError:
        return math.inf
    return width * height


CF_FLOOR_SHARE = 0.8  # of the Cf that the bottom of the window needs, for what the bound leaves out


def cf_floor(fits, base, corners, fc, options):
    """A Cf under which no size of this base keeps VDDC above the bottom of its window at every corner.

    Tuned VDDC stays above the bottom only where fc there lies at or under the target, so Cf must load the
    nodes at least that much. The most GEN fingers of the search and the wiring of the widest block load
    them most from elsewhere. What the bound leaves out (the node conductances, the VDDQ of the sized
    design and its device capacitance there) is covered by taking CF_FLOOR_SHARE of it.
    """
    gen = base.fingers["cm1"] + options.gen_span[1]
    trial = replace_cf(with_fingers(base, gen1=gen, gen2=gen), options.cf_range[0])
    wiring = wiring_estimate(block_size(replace_cf(trial, options.cf_range[1]))[0])
    w = 2 * math.pi * fc
    need = options.cf_range[0]
    for corner in tunable(corners):
        try:
            point = biquad_point(fits[corner.name], trial, corner.vknob_min + MARGIN, corner.vknob_min + MARGIN,
                                 cap_scale=corner.cap_scale, wiring=wiring)
        except ModelError:
            continue
        (c11, c12), (c21, c22) = point.c
        (_, g12), (g21, _) = point.g
        # near the tuned Q the node conductances are small beside the loop's gm3 gm4, and they alone would
        # take the GEN pairs' VDDQ, which the bound does not know
        det_g = -g12 * g21
        if det_g <= 0:
            continue
        # added diagonal capacitance x with (c11 + x)(c22 + x) - c12 c21 = det G / w^2
        b, c = c11 + c22, c11 * c22 - c12 * c21 - det_g / (w * w)
        if c >= 0:
            continue
        x = (-b + math.sqrt(b * b - 4 * c)) / 2
        half = mim_half(trial.cap.side, corner.cap_scale) + x / 4
        area, edge = corner.cap_scale * MIM_AREA, 4 * MIM_EDGE
        side = (-edge + math.sqrt(edge * edge + 4 * area * half)) / (2 * area)
        need = max(need, 2 * mim_half(side))
    return min(max(options.cf_range[0], CF_FLOOR_SHARE * need), options.cf_range[1])


def tight_floor(fits, base, corners, fc, options):
    """Least area of a base with the least GEN count and Cf at its floor."""
    try:
        cf = cf_floor(fits, base, corners, fc, options)
    except LayoutError:
        return math.inf
    return area_floor(base, options, cf)


def by_floor(cheap, tight):
    """Candidates in order of their tight floor, given in order of a cheap floor that is never above it; a tight
    floor is found only once no cheaper candidate can come first."""
    import heapq

    waiting, position = [], 0
    while position < len(cheap) or waiting:
        while position < len(cheap) and (not waiting or cheap[position][0] < waiting[0][0]):
            floor, index, base = cheap[position]
            heapq.heappush(waiting, (max(floor, tight(base)), index, base))
            position += 1
        yield heapq.heappop(waiting)


def search(fit_dir, corners, fc, q, options=Options(), jobs=2, log=print, ratio=2.0, limit=None):
    """Least-area design that meets every rule at every corner and every hold rule, with its law;
    SizingError names every rule that failed."""
    from concurrent.futures import ProcessPoolExecutor
    from itertools import islice

    bases = candidates(fc, q, options, ratio)
    if not bases:
        raise SizingError(f"no gm3 count gives a peak gain of {GAIN_DB[0]:g} to {GAIN_DB[1]:g} dB at Q {q:g} (rule gain)")
    cheap = sorted(((area_floor(base, options), k, base) for k, base in enumerate(bases)), key=lambda item: item[:2])
    fits = _fits(fit_dir, corners)
    ordered = by_floor(cheap, lambda base: tight_floor(fits, base, corners, fc, options))
    with ProcessPoolExecutor(max_workers=max(1, jobs)) as pool:
        return least_area_search(
            islice(ordered, limit), len(bases) if limit is None else min(limit, len(bases)), lambda chunk: pool.map(_evaluate, [(fit_dir, corners, fc, q, options, base) for base in chunk]),
            lambda designs: pool.map(_evaluate_hold, [(fit_dir, fc, q, design) for design in designs]),
            batch=4 * max(1, jobs), log=log, cut=0 if limit is None else max(0, len(bases) - limit))


def least_area_search(ordered, total, evaluate, evaluate_hold, batch, log=print, cut=0):
    """The search over candidates ordered by the least area each can reach, as (floor, index, base), from
    any iterable of them; total is their count.

    The corner rules are cheap and run in batches in that order; the hold rules are dear and run only on
    a candidate that met every corner rule, smallest first, once no candidate still to run can be smaller.
    The first one that meets the hold rules is then the least area of all, so the search stops there.
    """
    import heapq
    from itertools import islice

    stream = iter(ordered)
    upcoming = list(islice(stream, batch))
    waiting, counts, closest = [], {}, {}
    done = held = 0
    while True:
        floor = upcoming[0][0] if upcoming else math.inf
        if waiting and waiting[0][0] <= floor:
            chosen = [heapq.heappop(waiting) for _ in range(min(batch // 4 or 1, len(waiting)))
                      if waiting and waiting[0][0] <= floor]
            for (area, _, design), (law, failed, worst, text) in zip(chosen, evaluate_hold([c[2] for c in chosen])):
                held += 1
                log(f"hold of {area:.0f} um2 ({held} held, {len(waiting)} waiting): {text}")
                tally(counts, closest, failed, worst)
                if not failed:
                    if upcoming or not cut:
                        log(f"least area {area:.0f} um2 after {done} of {total} candidates, "
                            f"{total - done} left out: none can be smaller")
                    else:
                        log(f"least area {area:.0f} um2 of the {done} candidates judged; {cut} beyond the limit "
                            f"were not judged and may hold a smaller one")
                    return area, design, law
            continue
        if not upcoming:
            break
        chunk, upcoming = upcoming, list(islice(stream, batch))
        for (least, index, _), (area, design, failed, worst, text) in zip(chunk, evaluate([c[2] for c in chunk])):
            done += 1
            log(f"[{done}/{total}] floor {least:.0f} um2, {text}")
            if design is not None and not failed and area < least - 1e-6:
                # the floor must never lie above a sized area, or the stop would be unsafe
                raise SizingError(f"candidate {index}: sized to {area:.0f} um2 under its floor of {least:.0f} um2")
            tally(counts, closest, failed, worst)
            if design is not None and not failed:
                heapq.heappush(waiting, (area, index, design))
    raise SizingError(f"no size meets every rule over {done} candidates, the least in area ({held} held); failed: "
                      + failure_text(counts, closest), {rule: (count, closest.get(rule)) for rule, count in counts.items()})


def tally(counts, closest, failed, worst):
    for name in {item.split("@")[0] for item in failed}:
        counts[name] = counts.get(name, 0) + 1
    keep_closest(closest, worst)


def keep_closest(closest, worst):
    """Keep, for each rule, the candidate result nearest to passing, each candidate judged at its own worst corner."""
    for name, result in worst.items():
        if name not in closest or result.margin > closest[name].margin:
            closest[name] = result


def failure_text(counts, closest=None):
    """Every failed rule with the number of candidates it failed, most frequent first, and the best figure
    that any candidate reached at its worst corner."""
    if not counts:
        raise SizingError("no failed rule to report")
    parts = []
    for rule, count in sorted(counts.items(), key=lambda item: (-item[1], item[0])):
        best = (closest or {}).get(rule)
        reached = f", best {best.value:.4g} {best.unit} at {best.corner} against {best.limit}".replace("  ", " ") if best else ""
        parts.append(f"{rule} ({count} candidates{reached})")
    return "; ".join(parts)


def range_edges(design, options, q):
    """Search variables of a design that sit on an edge of their search range."""
    from .primitives import CONTACTED_WIDTH_UM, MIN_LENGTH_UM

    f = design.fingers
    low_gm3, high_gm3 = gm3_band(f["gm1"], q)
    cm_low, cm_high = cm_band(f["gm3"], options)
    gen = min(f["gen1"], f["gen2"])
    variables = [
        ("NMOS finger width", design.wn, min(options.widths), max(options.widths), CONTACTED_WIDTH_UM, "um"),
        ("core length", design.length_core, min(options.core_lengths), max(options.core_lengths), MIN_LENGTH_UM, "um"),
        ("control length", design.length_control, min(options.control_lengths), max(options.control_lengths),
         MIN_LENGTH_UM, "um"),
        ("gm1 fingers", f["gm1"], min(options.gm1_fingers), max(options.gm1_fingers), 1, ""),
        ("CM fingers", f["cm1"], cm_low, cm_high, None, ""),
        ("GEN fingers", gen, max(1, f["cm1"] + options.gen_span[0]), f["cm1"] + options.gen_span[1], 1, ""),
    ]
    found = []
    for name, value, low, high, least, unit in variables:
        for edge, side in ((low, "lower"), (high, "upper")):
            if abs(value - edge) < 1e-9:
                limit = " (the least the kit or a count allows)" if side == "lower" and abs(edge - (least or -1)) < 1e-9 else ""
                found.append(f"{name} {value:g}{unit and ' ' + unit} is on the {side} edge of {low:g} to {high:g}{limit}")
    if f["gm3"] in (low_gm3, high_gm3):
        found.append(f"gm3 fingers {f['gm3']} is on an edge of {low_gm3} to {high_gm3}, which the gain rule sets")
    return found


def screen_target(fit_dir, corners, fc, q, options=Options()):
    """Refuse, before any search, a target that no size of the topology can hold with the units the fit
    holds: a Q whose gain rule needs more gm3 fingers than a pair may have, or an fc out of reach."""
    for name, value in (("fc", fc), ("Q", q)):
        if not (math.isfinite(value) and value > 0):
            raise SizingError(f"the target {name} {value:g} is not a positive number")
    bands = [gm3_band(gm1, q) for gm1 in options.gm1_fingers]
    least = min(low for low, high in bands if low <= high) if any(low <= high for low, high in bands) else None
    if least is None:
        raise SizingError(f"no size meets rule gain: no gm3 count gives a peak gain of {GAIN_DB[0]:g} to "
                          f"{GAIN_DB[1]:g} dB at Q {q:g}")
    if least > MAX_FINGERS:
        gm1 = min(options.gm1_fingers)
        raise SizingError(f"no size meets rule gain: Q {q:g} needs at least {least} gm3 fingers with gm1 {gm1} for "
                          f"a peak gain of at most {GAIN_DB[1]:g} dB, over the {MAX_FINGERS} that a pair may have")
    units = fitted_units(fit_dir, tunable(corners)[0])
    fitted = replace(options, widths=tuple(sorted({wn for wn, _, _ in units})),
                     core_lengths=tuple(sorted({length for _, _, length in units})),
                     control_lengths=tuple(sorted({length for _, _, length in units})))
    ratio = units[0][1] / units[0][0]
    reach(fit_dir, corners, fc, q, fitted, ratio=ratio)
    return fitted, ratio


def fitted_units(fit_dir, corner):
    from .fit import load_fit

    fit = load_fit(Path(fit_dir) / f"{corner.name}.json", corner)
    return [(u["wn"], u["wp"], u["length"]) for u in fit.data["units"]]


def reach(fit_dir, corners, fc, q, options, ratio=2.0):
    """Every corner must reach fc at the top of its window with the least Cf, and come down to fc at the
    bottom of its window with the largest, for some candidate."""
    found = candidates(fc, q, options, ratio)
    if not found:
        raise SizingError(f"no size meets rule gain: no gm3 count gives a peak gain of {GAIN_DB[0]:g} to "
                          f"{GAIN_DB[1]:g} dB at Q {q:g}")
    fits = _fits(fit_dir, corners)
    for corner in tunable(corners):
        top, bottom = corner.vdd - MARGIN, corner.vknob_min + MARGIN
        highest = max(biquad_point(fits[corner.name], replace_cf(base, options.cf_range[0]), top, top,
                                   cap_scale=corner.cap_scale).w0 for base in found) / (2 * math.pi)
        lowest = min(biquad_point(fits[corner.name], replace_cf(base, options.cf_range[1]), bottom, bottom,
                                  cap_scale=corner.cap_scale).w0 for base in found) / (2 * math.pi)
        if highest < fc:
            raise SizingError(f"no size meets rule fc_window: at {corner.name} the fastest candidate reaches "
                              f"{highest / 1e6:.1f} MHz with VDDC at {top:.2f} V, under {fc / 1e6:g} MHz")
        if lowest > fc:
            raise SizingError(f"no size meets rule fc_window: at {corner.name} the slowest candidate stays at "
                              f"{lowest / 1e6:.1f} MHz with VDDC at {bottom:.2f} V, over {fc / 1e6:g} MHz")


def _fit_gen_and_cf(fits, base, corners, fc, q, options, kit):
    """Centre Cf for VDDC, then the GEN count that centres VDDQ, then Cf again for the new load.

    Tuning here is off the grid and from the polynomial; the full rules run on every corner after.
    """
    width = block_size(base, kit)[0]
    wiring = wiring_estimate(width)
    cf = _centre_cf(fits, base, corners, fc, q, wiring, options.cf_range)
    if cf is None:
        return None
    design = replace_cf(base, cf)
    best, best_margin = None, -math.inf
    cm = base.fingers["cm1"]
    for gen in range(max(1, cm + options.gen_span[0]), cm + options.gen_span[1] + 1):
        for split in (0, 1):
            trial = with_fingers(design, gen1=gen + split, gen2=gen)
            try:
                quick = _quick(fits, trial, corners, fc, q, wiring)
            except ModelError:
                continue
            margin = min(window_margin(quick[c.name].vddq, c.vknob_min, c.vdd) for c in tunable(corners))
            # both nodes must stay damped on their own
            if min(min(t.point.t1, t.point.t2) for t in quick.values()) <= 0:
                continue
            if margin > best_margin:
                best, best_margin = trial, margin
    if best is None:
        return None
    cf = _centre_cf(fits, best, corners, fc, q, wiring_estimate(block_size(best, kit)[0]), options.cf_range)
    return replace_cf(best, cf) if cf is not None else None


def floor_boundary(fit, design, corner, fc, q, wiring, passes=6):
    """Node-1 GEN fingers at which the damping changes sign with VDDQ at the knob floor and VDDC at its
    fc point. The GEN pair loads node 1 and so moves the fc point, so the two are solved together."""
    from .model import biquad_boundary

    count = float(design.fingers["gen1"])
    vddc = None
    for _ in range(passes):
        trial = with_fingers(design, gen1=max(1, round(count)))
        tuned = tune(fit, trial, corner, fc, q, wiring=wiring, vddq=corner.vknob_min, measured=False, grid=False)
        if not tuned.reached:
            raise SizingError(f"{corner.name}: with VDDQ at the floor, VDDC cannot set fc {fc / 1e6:g} MHz "
                              f"inside [{corner.vknob_min}, {corner.vdd}] V")
        vddc = tuned.vddc
        updated = biquad_boundary(fit, design, vddc, corner.vknob_min, cap_scale=corner.cap_scale, wiring=wiring)
        if abs(updated - count) < 0.01:
            count = updated
            break
        count = updated
    return count, vddc
