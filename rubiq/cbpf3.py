import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .corners import SKEWED, _corner, locked_corners
from .design import DesignError, read_toml
from .fit import FitError, load_fit
from .model import ModelError, mim_half, node_point
from .primitives import InvPair, MimPair, SizeError
from .quadrature import EDGE_SHARE, FLAT_SPAN, GIN_RATIO, QuadratureError, figures as quadrature_figures, \
    ideal_prototype, irr_db, quadrature_sweep, shape_db as sweep_shape_db, shift_frequency
from .rules import RuleResult as Rule
from .topology import CBPF3
from .tuning import _bisect as bisect_increasing

LIMITS = Path("signoff/cbpf3.limits.toml")
KEYS = ("gin", "g1", "g2_1", "g2_2", "g2_3", "cm1", "cm2", "cm3", "gen1", "gen2", "gen3")
DESIGN_KEYS = {"wn", "wp", "length_signal", "length_control", "cf", "fingers"}
OPTIONAL_KEYS = {"target"}

# SIZING RULES
MARGIN = 0.05  # V inside the knob window
BW_SIZED = 0.05  # of the target, by sizing alone
FLATNESS_DB = 0.8
GAIN_DB = (0.0, 6.0)
RADIUS_TUNED = 0.5
RADIUS_ANY = 1.0
POWER_MAX = 0.2e-3  # W
CAP_SHARE = 0.5  # device capacitance of a half node over its MIM capacitance
IRR_DB = 38.0  # worst of the draws, 3 dB over the specification's row
DRAWS = 30
SEED = 1
SWEEP_STEP = 0.1  # V, VDDQ from 0 V for the common-mode loop
TUNE_ROUNDS = 8


class Cbpf3Error(ValueError):
    pass


@dataclass(frozen=True)
class Cbpf3:
    fingers: dict
    wn: float
    wp: float
    length_signal: float
    length_control: float
    cf: float
    pairs: dict = field(init=False, compare=False)
    cap: MimPair = field(init=False, compare=False)
    topology = CBPF3

    def __post_init__(self):
        pairs = {}
        for pair in self.topology.pairs:
            length = self.length_signal if pair.kind == "signal" else self.length_control
            pairs[pair.role] = InvPair(self.fingers[pair.fingers_key], self.wn, self.wp, length)
        object.__setattr__(self, "pairs", pairs)
        object.__setattr__(self, "cap", MimPair.for_capacitance(self.cf))

    def units(self):
        return sorted({(p.wn, p.wp, p.length) for p in self.pairs.values()})

    def cell(self, role):
        return "cbpf3_cf" if role in dict(self.topology.caps) else f"cbpf3_{role}"

    def cells(self):
        """Sub-cell name to primitive, one cell for each pair role and one for every capacitor."""
        cells = {self.cell(role): pair for role, pair in self.pairs.items()}
        cells[self.cell(self.topology.caps[0][0])] = self.cap
        return cells


def load_cbpf3(path):
    table = read_toml(path).get("cbpf3")
    if not isinstance(table, dict):
        raise DesignError(f"{path}: no [cbpf3] table")
    missing, unknown = sorted(DESIGN_KEYS - set(table)), sorted(set(table) - DESIGN_KEYS - OPTIONAL_KEYS)
    if missing or unknown:
        raise DesignError(f"{path}: [cbpf3] " + "; ".join(
            part for part in (missing and f"missing {missing}", unknown and f"unknown {unknown}") if part))
    fingers = table["fingers"]
    if not isinstance(fingers, dict) or set(fingers) != set(KEYS):
        raise DesignError(f"{path}: [cbpf3.fingers] must give exactly {', '.join(KEYS)}")
    try:
        return Cbpf3(dict(fingers), table["wn"], table["wp"], table["length_signal"], table["length_control"],
                     table["cf"])
    except SizeError as error:
        raise DesignError(f"{path}: [cbpf3] {error}") from None


def read_cbpf3_target(path):
    block = read_toml(path).get("cbpf3")
    table = block.get("target") if isinstance(block, dict) else None
    if not isinstance(table, dict):
        raise DesignError(f"{path}: no [cbpf3.target] table with fc and bw")
    for key in ("fc", "bw"):
        # float() would take a quoted number or a boolean as a target
        if isinstance(table.get(key), bool) or not isinstance(table.get(key), (int, float)):
            raise DesignError(f"{path}: [cbpf3.target] cannot be read ({key} {table.get(key)!r} is not a number)")
    fc, bw = float(table["fc"]), float(table["bw"])
    if not (math.isfinite(fc) and math.isfinite(bw) and 0 < bw < 2 * fc):
        raise DesignError(f"{path}: [cbpf3.target] fc {fc:g} and bw {bw:g} must be positive, the band under 2 fc")
    return fc, bw


def cbpf3_corners(limits=LIMITS):
    """The specification's corners and the skewed process corners at room temperature."""
    corners = locked_corners(limits)
    return corners + [_corner(entry, "rubiq", corners[0].params) for entry in SKEWED]


# RESPONSE

def sweep(fc, bw):
    """Frequencies of one response: the band and its edges on a 0.25% step, and the flatness points exactly."""
    low, high = max(fc - 1.6 * bw, 0.05 * fc), fc + 1.6 * bw
    points = set(np.round(np.geomspace(low, high, int(math.log(high / low) / math.log(1.0025)) + 1), 3))
    points |= {fc, fc - FLAT_SPAN, fc + FLAT_SPAN}
    return np.array(sorted(points))


def figures(point, fc, bw):
    return quadrature_figures(quadrature_sweep(point, sweep(fc, bw)), fc, bw)


def shape_db(point, fc, bw):
    """The shape (rubiq.quadrature.shape_db) of a node point's response."""
    try:
        sweep = quadrature_sweep(point, np.array([fc - EDGE_SHARE * bw, fc, fc + EDGE_SHARE * bw]))
        return sweep_shape_db(sweep, fc, bw)
    except QuadratureError:
        raise ModelError("no response to take the shape of") from None


def shape_target(fc, bw):
    return shape_db(ideal_prototype(fc, bw, 1e-12), fc, bw)


# TUNING

def _bisect(function, low, high, steps=40):
    """Root of an increasing function on [low, high]; None where it does not change sign."""
    root, found = bisect_increasing(function, low, high, steps)
    return root if found else None


@dataclass
class Tuned:
    vddc: float
    vddq: float
    vddc_code: int
    vddq_code: int
    reached: bool
    note: str = ""


def tune(fit, design, corner, fc, bw, wiring=()):
    """VDDC on fc by bisection and VDDQ on the shape, three times over, then the nearest codes of the knob grid
    and the best of their neighbours on fc and shape together.

    The shape crosses its target more than once where a node's damping changes sign, so VDDQ is scanned on a
    10 mV step and the crossing whose gain at fc lies nearest the prototype's is refined. An over-damped crossing
    can be the flatter one, and it loses gin / (2 g0) of gain.
    """
    target = shape_target(fc, bw)
    gain_aim = 20 * math.log10(GIN_RATIO / 2)
    low, high = corner.vknob_min, corner.vdd

    def point(vc, vq):
        return node_point(fit, design, {"vddc": vc, "vddq": vq}, cap_scale=corner.cap_scale, wiring=wiring)

    def centre(vc, vq):
        try:
            return figures(point(vc, vq), fc, bw).fc - fc
        except (QuadratureError, ModelError):
            return math.nan

    def gain_error(vc, vq):
        try:
            return abs(figures(point(vc, vq), fc, bw).gain_db - gain_aim)
        except (QuadratureError, ModelError):
            return math.inf

    def shape(vc, vq):
        return shape_db(point(vc, vq), fc, bw) - target

    def shift(vc, vq, aim):
        # the middle node's own resonance g2 / C follows VDDC whether or not a band forms
        p = point(vc, vq)
        i2, q2 = p.topology.index("i2"), p.topology.index("q2")
        return abs(p.g[i2][q2]) / (2 * math.pi * p.c[i2][i2]) - aim

    aim, vq = shift_frequency(fc, bw), (low + high) / 2
    vc, scan_low, scan_high = None, low, high
    for round_ in range(TUNE_ROUNDS):
        # the first round moves both knobs together, because the GEN pairs on VDDQ set the node common modes
        # that the g2 pairs on VDDC read
        vc = _bisect(lambda v: shift(v, v if round_ == 0 else vq, aim), low, high)
        if vc is None:
            return Tuned(low, vq, 0, corner.code(vq), False,
                         _edge_note("VDDC", "the shift g2/C", lambda v: shift(v, vq, aim), low, high, aim))
        scan = [float(v) for v in np.arange(scan_low, scan_high + 1e-9, 0.01)]
        errors = [shape(vc, v) for v in scan]
        crossings = [(a, b) for a, b, ea, eb in zip(scan, scan[1:], errors, errors[1:]) if ea * eb <= 0]
        if not crossings:
            nearest = min(zip(scan, errors), key=lambda item: abs(item[1]))
            return Tuned(vc, vq, corner.code(vc), corner.code(nearest[0]), False,
                         f"VDDQ cannot set the shape: {nearest[1]:+.3g} dB from its target at best "
                         f"({nearest[0]:.3f} V)")
        refined = []
        for a, b in crossings:
            sense = 1.0 if shape(vc, b) >= shape(vc, a) else -1.0
            volts = _bisect(lambda v: sense * shape(vc, v), a, b)
            refined.append((gain_error(vc, volts), volts))
        vq = min(refined)[1]
        # later rounds keep to the crossing that the whole window's scan chose
        scan_low, scan_high = max(low, vq - 0.05), min(high, vq + 0.05)
        # the band's centre sits a nearly fixed share under the shift, so the shift is aimed again from it
        measured = centre(vc, vq) + fc
        if not math.isfinite(measured):
            return Tuned(vc, vq, corner.code(vc), corner.code(vq), False, "no -3 dB band at the tuned shape")
        if abs(measured - fc) < 1e-3 * fc:
            break
        aim *= fc / measured

    best = None
    for dc in (-1, 0, 1):
        for dq in (-1, 0, 1):
            code_c, code_q = corner.code(vc) + dc, corner.code(vq) + dq
            if not (0 <= code_c <= corner.codes and 0 <= code_q <= corner.codes):
                continue
            c, q = corner.volts(code_c), corner.volts(code_q)
            error = abs(_finite(centre(c, q))) / (0.01 * fc) + abs(shape(c, q)) / 0.1
            if best is None or error < best[0]:
                best = (error, code_c, code_q)
    _, code_c, code_q = best
    return Tuned(corner.volts(code_c), corner.volts(code_q), code_c, code_q, True)


def _finite(value):
    return math.inf if math.isnan(value) else value


def _edge_note(knob, what, function, low, high, target):
    ends = [function(low), function(high)]
    return (f"{knob} cannot set {what}: {ends[0] / target * 100:+.3g} % at {low:.3f} V and "
            f"{ends[1] / target * 100:+.3g} % at {high:.3f} V from the target")


# PREDICTION AT ONE CORNER

@dataclass
class Cbpf3Prediction:
    corner: str
    vddc: float
    vddc_code: int
    vddq: float
    vddq_code: int
    reached: bool
    note: str
    fc: float = math.nan
    bw: float = math.nan
    flatness_db: float = math.nan
    gain_db: float = math.nan
    image_db: float = math.nan
    power_mw: float = math.nan
    cm_radius: float = math.nan
    cm_radius_worst: float = math.nan
    cm_radius_worst_vddq: float = math.nan
    cap_share: float = math.nan
    damping_us: list = None  # T of each node at the tuned supplies
    irr_db: list = None  # image rejection of each mismatch draw at fc
    levels: list = None

    @property
    def irr_worst_db(self):
        return least(self.irr_db or [])


def least(values):
    """The least value, NaN where there is none or any is NaN. min() keeps or drops a NaN by its place in the list,
    so a NaN is looked for first."""
    values = [float(value) for value in values]
    return math.nan if not values or any(math.isnan(value) for value in values) else min(values)


def greatest(values):
    values = [float(value) for value in values]
    return math.nan if not values or any(math.isnan(value) for value in values) else max(values)


def device_share(point, design, cap_scale):
    """Greatest device capacitance of a half node (all but its MIM) over its MIM capacitance."""
    mim = 4 * mim_half(design.cap.side, cap_scale)
    return greatest((point.c[k][k] - mim) / mim for k in range(len(point.levels)))


def mismatch_sigma(fit, design, supplies):
    """Relative gm sigma of each pair, from one finger's sigma at its supply over the root of both halves'
    fingers, because a pair's differential gm is the mean of its halves."""
    sigma = {}
    for pair in design.topology.pairs:
        unit = (design.pairs[pair.role].wn, design.pairs[pair.role].wp, design.pairs[pair.role].length)
        try:
            sweep_ = fit.mismatch(*unit).get("supply")
        except (KeyError, AttributeError):
            sweep_ = None
        if not isinstance(sweep_, dict):
            raise FitError(f"{fit.path}: no mismatch over supply for unit {unit} (run rubiq fit)")
        volts = supplies[pair.supply]
        unusable = FitError(f"{fit.path}: no usable mismatch of unit {unit} at {volts:.3f} V")
        try:
            grid, values = np.asarray(sweep_["vdd"], dtype=float), np.asarray(sweep_["gm_sigma"], dtype=float)
        except (KeyError, TypeError, ValueError):
            raise unusable from None
        if grid.ndim != 1 or len(grid) < 2 or values.shape != grid.shape or not np.all(np.diff(grid) > 0):
            raise unusable
        if not grid[0] <= volts <= grid[-1] or not np.all(np.isfinite(values)) or not np.all(values > 0):
            raise unusable
        sigma[pair.role] = float(np.interp(volts, grid, values)) / math.sqrt(2 * design.pairs[pair.role].fingers)
    return sigma


def irr_draws(fit, design, corner, supplies, fc, draws=DRAWS, seed=SEED, wiring=()):
    """Image rejection at fc of each Pelgrom draw of every pair's gm, at the nominal die's tuned supplies."""
    sigma = mismatch_sigma(fit, design, supplies)
    generator = np.random.default_rng(seed)
    roles = [pair.role for pair in design.topology.pairs]
    found = []
    for _ in range(draws):
        scale = {role: 1.0 + sigma[role] * float(z) for role, z in zip(roles, generator.standard_normal(len(roles)))}
        point = node_point(fit, design, supplies, cap_scale=corner.cap_scale, wiring=wiring, gm_scale=scale)
        found.append(irr_db(quadrature_sweep(point, np.array([fc])), fc))
    return found


def predict_corner(fit, design, corner, fc, bw, wiring=(), draws=DRAWS):
    tuned = tune(fit, design, corner, fc, bw, wiring)
    base = Cbpf3Prediction(corner.name, tuned.vddc, tuned.vddc_code, tuned.vddq, tuned.vddq_code, tuned.reached,
                           tuned.note)
    supplies = {"vddc": tuned.vddc, "vddq": tuned.vddq}
    point = node_point(fit, design, supplies, cap_scale=corner.cap_scale, wiring=wiring)
    base.levels = list(point.levels)
    base.power_mw = 1e3 * point.power(supplies)
    base.cm_radius = point.cm_radius
    radii = [(node_point(fit, design, {"vddc": tuned.vddc, "vddq": float(vddq)}, cap_scale=corner.cap_scale,
                         wiring=wiring).cm_radius, float(vddq))
             for vddq in np.arange(0.0, corner.vdd + 1e-9, SWEEP_STEP)]
    unknown = [item for item in radii if math.isnan(item[0])]
    base.cm_radius_worst, base.cm_radius_worst_vddq = unknown[0] if unknown else max(radii, key=lambda item: item[0])
    base.cap_share = device_share(point, design, corner.cap_scale)
    base.damping_us = [1e6 * point.g[k][k] for k in range(len(point.levels))]
    if not tuned.reached:
        return base
    found = figures(point, fc, bw)
    base.fc, base.bw, base.flatness_db = found.fc, found.bandwidth, found.flatness_db
    base.gain_db, base.image_db = found.gain_db, found.image_db
    base.irr_db = irr_draws(fit, design, corner, supplies, fc, draws, wiring=wiring)
    return base


def predict(design, corners, fit_folder, fc, bw, draws=DRAWS, wiring=()):
    found = {}
    for corner in corners:
        fit = load_fit(Path(fit_folder) / f"{corner.name}.json", corner)
        found[corner.name] = predict_corner(fit, design, corner, fc, bw, wiring=wiring, draws=draws)
    return found


# RULES

def rules(p: Cbpf3Prediction, corner, fc, bw):
    """Every sizing rule at one corner, as margins that are negative where the rule fails."""
    name, low, high = p.corner, corner.vknob_min, corner.vdd
    ends = least((p.damping_us[0], p.damping_us[2]))
    found = [Rule("reached", name, 1.0 if p.reached else 0.0, "fc and shape reached in the window",
                  1.0 if p.reached else -1.0, "")]
    for knob, volts in (("vddc", p.vddc), ("vddq", p.vddq)):
        found.append(Rule(f"{knob}_window", name, volts, f"{low + MARGIN:.2f} to {high - MARGIN:.2f} V",
                          min(volts - low - MARGIN, high - MARGIN - volts), "V"))
    found += [
        Rule("fc_reach", name, 100 * (p.fc - fc) / fc, "within 5 %", 5 - abs(100 * (p.fc - fc) / fc), "%"),
        Rule("bandwidth", name, 100 * (p.bw - bw) / bw, f"within {100 * BW_SIZED:g} %",
             100 * BW_SIZED - abs(100 * (p.bw - bw) / bw), "%"),
        Rule("flatness", name, p.flatness_db, f"<= {FLATNESS_DB} dB", FLATNESS_DB - p.flatness_db, "dB"),
        Rule("gain", name, p.gain_db, f"{GAIN_DB[0]:g} to {GAIN_DB[1]:g} dB",
             min(p.gain_db - GAIN_DB[0], GAIN_DB[1] - p.gain_db), "dB"),
        Rule("cm_radius_tuned", name, p.cm_radius, f"<= {RADIUS_TUNED}", RADIUS_TUNED - p.cm_radius, ""),
        Rule("cm_radius_any_vddq", name, p.cm_radius_worst, f"< {RADIUS_ANY} for VDDQ 0 to {high:g} V",
             RADIUS_ANY - p.cm_radius_worst - 1e-9, ""),
        Rule("end_damping", name, ends, "T1, T3 > 0", ends, "uS"),
        Rule("power", name, p.power_mw, f"<= {1e3 * POWER_MAX:g} mW", 1e3 * POWER_MAX - p.power_mw, "mW"),
        Rule("cap_share", name, p.cap_share, f"<= {CAP_SHARE}", CAP_SHARE - p.cap_share, ""),
        Rule("irr_worst", name, p.irr_worst_db, f">= {IRR_DB:g} dB over {DRAWS} draws", p.irr_worst_db - IRR_DB,
             "dB"),
    ]
    return found


# REPORT

def prediction_json(design, predictions, checked, fc, bw, wiring=None):
    """The prediction of every corner with its rules, the sizes it was made for, the target and the wiring
    table it took."""
    from dataclasses import asdict

    def clean(value):
        if isinstance(value, float):
            return value if math.isfinite(value) else None
        if isinstance(value, list):
            return [clean(v) for v in value]
        return value

    return {
        "kind": "rubiq-cbpf3-prediction",
        "target": {"fc": fc, "bw": bw},
        "wiring": wiring,
        "design": {"fingers": design.fingers, "wn": design.wn, "wp": design.wp,
                   "length_signal": design.length_signal, "length_control": design.length_control, "cf": design.cf},
        "corners": {name: {**{key: clean(value) for key, value in asdict(p).items()},
                           "irr_worst_db": clean(p.irr_worst_db),
                           "rules": [{**asdict(r), "value": clean(r.value), "margin": clean(r.margin), "passed": r.passed}
                                     for r in checked.get(name, [])]}
                    for name, p in predictions.items()},
    }
