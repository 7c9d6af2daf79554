import math
from dataclasses import replace
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from rubiq.response import signed_q
from rubiq.corners import find_corner
from rubiq.design import load_biquad
from rubiq.fit import FitError
from rubiq.model import BiquadPoint
from rubiq import model, sizing, tuning
from rubiq.model import ModelError
from rubiq.rules import RuleResult, band_margin, lower_margin, rules, upper_margin, window_margin
from rubiq.sizing import (Prediction, SizingError, cf_over_parasitic, failure_text, keep_closest, predict,
                          window_balance, worst_a_cm, worst_results)
from rubiq.spice import read_columns, run_ngspice
from rubiq.tuning import _polynomial, measure, nearest_code

ROOT = Path(__file__).parent.parent
LIMITS = ROOT / "signoff" / "gmc_biquad.limits.toml"


# RULE MARGINS

def test_window_margin_edges():
    assert window_margin(0.85, 0.8, 1.32) == pytest.approx(0.0)
    assert window_margin(0.849, 0.8, 1.32) < 0 < window_margin(0.851, 0.8, 1.32)
    assert window_margin(1.271, 0.8, 1.32) < 0 < window_margin(1.269, 0.8, 1.32)


def test_other_margins_edges():
    assert upper_margin(0.8001, 0.8) < 0 < upper_margin(0.7999, 0.8)
    assert lower_margin(4.999, 5) < 0 < lower_margin(5.001, 5)
    assert band_margin(-0.01, 0, 2) < 0 < band_margin(0.01, 0, 2)
    assert band_margin(2.01, 0, 2) < 0 < band_margin(1.99, 0, 2)


def _prediction(**changes):
    base = Prediction(corner="tt", vddc=1.0, vddq=1.0, reached=True, note="", fc=1e8, q=10.0, gain_db=1.0,
                      power_mw=0.5, noise_uvrms=400.0, a_cm=0.3, a_cm_worst=0.6, a_cm_worst_vddq=0.0, t1=5e-5, t2=5e-5,
                      cm1=0.5, cm2=0.5, dq_dvddq=500.0, vddq_span_mv=8.0, sigma_vddc_mv=2.0, sigma_vddq_mv=3.0,
                      parasitic_ratio=6.0, q_budget={}, stable_at_floor=True)
    return replace(base, **changes)


def _failed(prediction):
    return {r.rule for r in rules(prediction, find_corner("tt", LIMITS), 10.0) if not r.passed}


@pytest.mark.parametrize("field, bad, good, rule", [
    ("power_mw", 0.8001, 0.7999, "power"),
    ("a_cm", 0.5001, 0.4999, "a_cm_tuned"),
    ("a_cm_worst", 1.0, 0.9999, "a_cm_any_vddq"),
    ("gain_db", 2.001, 1.999, "gain"),
    ("gain_db", -0.001, 0.001, "gain"),
    ("parasitic_ratio", 2.499, 2.501, "cf_over_parasitic"),
    ("sigma_vddq_mv", 12.51, 12.49, "vddq_spread"),
    ("sigma_vddc_mv", 12.51, 12.49, "vddc_spread"),
    ("vddc", 1.2701, 1.2699, "fc_window"),
    ("vddq", 0.8499, 0.8501, "q_window"),
    ("q", 12.001, 11.999, "q_on_grid"),
    ("q", 7.999, 8.001, "q_on_grid"),
    ("q", -10.0, 10.0, "q_on_grid"),
    ("t1", -1e-9, 1e-9, "t1_positive"),
    ("t2", -1e-9, 1e-9, "t2_positive"),
])
def test_rule_just_past_its_limit(field, bad, good, rule):
    assert rule in _failed(_prediction(**{field: bad}))
    assert rule not in _failed(_prediction(**{field: good}))


def test_clean_prediction_meets_every_rule():
    assert _failed(_prediction()) == set()
    assert _failed(_prediction(stable_at_floor=False)) == {"stable_at_floor"}
    assert {"fc_window", "q_window"} <= _failed(_prediction(reached=False))


def test_fixed_corner_holds_only_stability():
    corner = find_corner("ff_hot_floor", LIMITS)
    fixed = _prediction(fixed=True, power_mw=5.0, gain_db=9.0, vddc=0.8, vddq=0.8, reached=False)
    assert {r.rule for r in rules(fixed, corner, 10.0)} == {"stable_at_floor", "t1_positive", "t2_positive", "a_cm_any_vddq"}
    assert all(r.passed for r in rules(fixed, corner, 10.0))
    assert {r.rule for r in rules(replace(fixed, t2=-1e-9), corner, 10.0) if not r.passed} == {"t2_positive"}
    assert {r.rule for r in rules(replace(fixed, a_cm=1.0), corner, 10.0) if not r.passed} == {"a_cm_any_vddq"}


# GRID SEARCH ON A STAND-IN

def standin_q(vddq, root=1.1006, slope=3.7):
    """Q of a stand-in whose 1/Q falls by slope per volt of VDDQ through 0.1 at root (0.37 per mV at Q 10)."""
    inverse = 0.1 - slope * (vddq - root)
    return 1 / inverse if inverse else math.inf


@pytest.mark.parametrize("root, code", [(1.1006, 150), (1.1014, 151), (1.3196, 260), (1.3206, 260), (0.7994, 0)])
def test_nearest_code_of_a_standin(root, code):
    corner = find_corner("tt", LIMITS)
    picked = nearest_code(corner, min(max(root, 0.8), 1.32), lambda v: abs(standin_q(v, root) - 10))
    assert picked == code
    assert 9.5 < standin_q(corner.volts(picked), root) < 10.8


def test_grid_too_coarse_for_the_q_band_fails():
    # 40 per volt moves 1/Q by 0.08 a code: the nearest code misses Q 8 to 12 and the grid rule fails
    corner = find_corner("tt", LIMITS)
    picked = nearest_code(corner, 1.1010, lambda v: abs(standin_q(v, 1.1010, 40.0) - 10))
    q = standin_q(corner.volts(picked), 1.1010, 40.0)
    assert not 8 <= q <= 12
    assert "q_on_grid" in _failed(_prediction(q=q))


def _result(rule, corner, margin):
    return RuleResult(rule, corner, 0.8 - margin, "<= 0.8 mW", margin, "mW")


def test_worst_result_in_both_orders():
    good, bad = _result("power", "tt", 0.2), _result("power", "ss_hot", -0.1)
    assert worst_results([good, bad])["power"] is bad
    assert worst_results([bad, good])["power"] is bad


def test_failure_text_lists_every_rule_most_frequent_first():
    text = failure_text({"power": 3, "gain": 5, "a_cm_tuned": 3}, {"power": _result("power", "ss_hot", -0.05)})
    assert text.index("gain (5") < text.index("a_cm_tuned (3") < text.index("power (3")
    assert "best 0.85 mW at ss_hot" in text
    with pytest.raises(SizingError):
        failure_text({})


@pytest.mark.parametrize("counts", [{"gain": 2, "power": 7}, {"power": 7, "gain": 2}])
def test_most_failed_rule_leads_in_either_order(counts):
    assert failure_text(counts).startswith("power (7 candidates)")


@pytest.mark.parametrize("order", [0, 1])
def test_closest_candidate_in_either_order(order):
    near, far = _result("power", "tt", -0.01), _result("power", "ss_hot", -0.3)
    closest = {}
    for worst in ([{"power": near}, {"power": far}], [{"power": far}, {"power": near}])[order]:
        keep_closest(closest, worst)
    assert closest["power"] is near


# WORST OVER VDDQ AND NODES

@pytest.mark.parametrize("values", [(0.2, 0.9, 0.4), (0.4, 0.9, 0.2), (0.9, 0.4, 0.2), (0.2, 0.4, 0.9)])
def test_worst_a_cm_in_any_order(values):
    vddqs = [0.0, 0.1, 0.2]
    worst, where = worst_a_cm(dict(zip(vddqs, values)).__getitem__, vddqs)
    assert worst == 0.9 and where == vddqs[values.index(0.9)]


def test_worst_a_cm_counts_a_point_with_no_solution():
    def a_cm_at(vddq):
        if vddq == 0.1:
            raise ModelError("no operating point")
        return 0.3

    assert worst_a_cm(a_cm_at, [0.0, 0.1, 0.2]) == (math.inf, 0.1)


@pytest.mark.parametrize("parasitic", [(60e-15, 90e-15), (90e-15, 60e-15)])
def test_cf_over_parasitic_takes_the_heavier_node(parasitic):
    cf = 0.5e-12
    c = [[2 * cf + parasitic[0], -3e-15], [-4e-15, 2 * cf + parasitic[1]]]
    assert cf_over_parasitic(c, cf) == pytest.approx(cf / 90e-15)


def test_window_balance_in_both_orders():
    corners = [find_corner(name, LIMITS) for name in ("ss_hot", "ff_hot")]
    # 0.05 V left above the slow corner and 0.15 V below the fast one, whichever comes first
    assert window_balance(corners, {"ss_hot": 1.27, "ff_hot": 0.95}) == pytest.approx(-0.10)
    assert window_balance(corners[::-1], {"ff_hot": 0.95, "ss_hot": 1.27}) == pytest.approx(-0.10)
    assert window_balance(corners, {"ss_hot": 0.95, "ff_hot": 1.27}) == pytest.approx(-0.10)


def test_missing_fit(tmp_path):
    design = load_biquad(ROOT / "design" / "gmc_biquad.toml")
    with pytest.raises(FitError, match="no fit file"):
        predict(design, [find_corner("tt", LIMITS)], tmp_path, 100e6, 10, width_um=50.0)


# BEHAVIOURAL BIQUADS IN NGSPICE

def behavioural_deck(point):
    """Two half-circuit nodes from controlled sources: G for conductances, C through buffered copies."""
    lines = ["* behavioural biquad", "Vin in 0 dc 0 ac 1", "Ginj n1 0 in 0 {:.6e}".format(point.g_input)]
    for i in (1, 2):
        lines.append(f"E{i} x{i} 0 n{i} 0 1")
        for j in (1, 2):
            g, c = point.g[i - 1][j - 1], point.c[i - 1][j - 1]
            lines.append(f"G{i}{j} n{i} 0 n{j} 0 {g:.6e}")
            # current c dv/dt through a capacitor on a buffered copy of node j, moved into node i
            lines += [f"C{i}{j} x{j} s{i}{j} {abs(c):.6e}", f"V{i}{j} s{i}{j} 0 0",
                      f"F{i}{j} n{i} 0 V{i}{j} {1 if c > 0 else -1}"]
    lines += [".control", "ac lin 20001 50meg 200meg", "wrdata h.dat real(v(n1)) imag(v(n1))", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def simulated_q(point, folder, kit):
    run_ngspice(behavioural_deck(point), folder, "bq", kit=kit)
    frequency, data = read_columns(Path(folder) / "h.dat", 2)
    return signed_q(frequency, data[:, 0] + 1j * data[:, 1])


def _point(t, coupling=0.0):
    gm, c = 1e-3, 1.6e-12
    # gate-drain coupling as in gm4 (straight) and gm3 (crossed): C12 = -Cdg, C21 = +Cdg, a phase lag
    return BiquadPoint(cm1=0.6, cm2=0.6, g=[[t, gm], [-gm, t]], c=[[c, -coupling], [coupling, c]], input_cm=0.6,
                       g_input=1e-4, c_input=0.0, g_cm=(1e-3, 1e-3), currents={"vddc": 0, "vddq": 0})


@pytest.mark.parametrize("sign", [1, -1])
def test_signed_q_on_behavioural_biquad(tmp_path, kit, sign):
    # T1 + T2 = +-gm/10 gives Q = +-10 (w0 = 99.5 MHz)
    point = _point(sign * 1e-3 / 20)
    reading = simulated_q(point, tmp_path, kit)
    q, fc = reading.q, reading.fc
    assert q == pytest.approx(sign * 10.0, rel=0.02)
    assert fc == pytest.approx(point.w0 / (2 * math.pi), rel=0.01)
    assert measure(point).q == pytest.approx(q, rel=0.02)


def test_excess_phase_against_ngspice(tmp_path, kit):
    # gate-drain coupling of 12 fF on a 1 mS loop: the lag moves Q from 10 to about 11.8
    point = _point(1e-3 / 20, coupling=12e-15)
    q = simulated_q(point, tmp_path, kit).q
    model = _polynomial(point)[1]
    assert 1 / model == pytest.approx(q, rel=0.02)
    # the term left out, doubled or taken Q times too large misses by far more than the tolerance
    for wrong in (0.0, 24e-15, 120e-15):
        assert abs(1 / _polynomial(_point(1e-3 / 20, coupling=wrong))[1] - q) / q > 0.1
    # the planning form 1/Q_H = 1/Q - 2 w0 / wB, with wB = gm / C12
    w0 = point.w0
    assert 1 / (1 / 10 - 2 * w0 * 12e-15 / 1e-3) == pytest.approx(q, rel=0.03)


# BISECTIONS

@pytest.mark.parametrize("root, found", [(0.999, True), (1.001, False), (0.501, True), (0.499, False)])
def test_tuning_bisection_at_the_window_edges(root, found):
    value, inside = tuning._bisect(lambda v: v - root, 0.5, 1.0, 30)
    assert inside is found
    assert value == pytest.approx(root if found else (1.0 if root > 1 else 0.5), abs=1e-6)


@pytest.mark.parametrize("root", [0.999, 0.501])
def test_model_bisection_just_inside(root):
    assert model._bisect(lambda v: root - v, 0.5, 1.0) == pytest.approx(root, abs=1e-9)


@pytest.mark.parametrize("root", [1.001, 0.499])
def test_model_bisection_just_outside(root):
    with pytest.raises(ModelError, match="no operating point"):
        model._bisect(lambda v: root - v, 0.5, 1.0)


def _centred(monkeypatch, root):
    """Cf centring on a stand-in whose tuned VDDC rises with Cf and sits mid-window at both corners for Cf = root."""
    corners = [find_corner(name, LIMITS) for name in ("ss_hot", "ff_hot")]

    def quick(fits, design, corners_, fc, q, wiring):
        share = 0.5 + 0.4 * math.log(design.cf / root)
        return {c.name: SimpleNamespace(vddc=c.vknob_min + share * (c.vdd - c.vknob_min)) for c in corners_}

    monkeypatch.setattr(sizing, "_quick", quick)
    design = load_biquad(ROOT / "design" / "gmc_biquad.toml")
    return sizing._centre_cf({}, design, corners, 1e8, 10.0, (), (0.1e-12, 4e-12))


@pytest.mark.parametrize("root", [0.102e-12, 3.95e-12])
def test_centred_cf_just_inside_the_range(monkeypatch, root):
    # eleven halvings of the log range leave 0.2% of Cf
    assert _centred(monkeypatch, root) == pytest.approx(root, rel=0.003)


@pytest.mark.parametrize("root", [0.098e-12, 4.05e-12])
def test_centred_cf_just_outside_the_range(monkeypatch, root):
    assert _centred(monkeypatch, root) is None
