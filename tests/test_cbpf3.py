import copy
import json
import math
import subprocess
import sys
from dataclasses import replace
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from rubiq import cbpf3
from rubiq.cbpf3 import (DRAWS, Cbpf3Prediction, Rule, Tuned, cbpf3_corners, device_share, figures, irr_draws,
                         load_cbpf3, mismatch_sigma, predict_corner, prediction_json, read_cbpf3_target, rules, tune)
from rubiq.design import DesignError
from rubiq.fit import FitError, load_fit, unit_key
from rubiq.model import node_point
from rubiq.topology import CBPF3

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases" / "cbpf3"
DESIGN = ROOT / "design" / "cbpf3.toml"
FIT = ROOT / "build" / "rubiq" / "fit_cbpf3"
CORNERS = cbpf3_corners(ROOT / "signoff" / "cbpf3.limits.toml")
TT = next(corner for corner in CORNERS if corner.name == "tt")
FC = 2e6
BW = 1e6
MIM_AREA = 1.5e-15  # F/um2
MIM_EDGE = 40e-18  # F/um
NAN = math.nan


@pytest.fixture(scope="module")
def fit():
    assert (FIT / "tt.json").is_file(), "run make all before the tests"
    return load_fit(FIT / "tt.json", TT)


@pytest.fixture(scope="module")
def design():
    return load_cbpf3(DESIGN)


@pytest.fixture(scope="module")
def tuned(fit, design):
    return tune(fit, design, TT, FC, BW)


@pytest.fixture(scope="module")
def supplies(tuned):
    return {"vddc": tuned.vddc, "vddq": tuned.vddq}


def rubiq(*args):
    return subprocess.run([sys.executable, "-m", "rubiq", *args], cwd=ROOT, capture_output=True, text=True)


# DESIGN FILE

def test_committed_design_loads(design):
    assert set(design.fingers) == set(cbpf3.KEYS)
    assert read_cbpf3_target(DESIGN) == (FC, BW)


def test_least_sizes_load():
    design = load_cbpf3(CASES / "at_least_sizes.toml")
    assert design.cap.side == 2.0
    assert design.units() == [(0.3, 0.3, 0.13)]


def test_target_is_optional_for_the_sizes():
    assert load_cbpf3(CASES / "no_target.toml").fingers == load_cbpf3(DESIGN).fingers
    with pytest.raises(DesignError, match=r"no \[cbpf3.target\] table"):
        read_cbpf3_target(CASES / "no_target.toml")


@pytest.mark.parametrize("case, message", [
    ("no_table.toml", r"no \[cbpf3\] table"),
    ("not_a_table.toml", r"no \[cbpf3\] table"),
    ("missing_key.toml", r"missing \['length_control'\]"),
    ("unknown_key.toml", r"unknown \['length_core'\]"),
    ("fingers_missing.toml", r"\[cbpf3.fingers\] must give exactly"),
    ("fingers_extra.toml", r"\[cbpf3.fingers\] must give exactly"),
    ("fingers_not_table.toml", r"\[cbpf3.fingers\] must give exactly"),
    ("fingers_zero.toml", "0 is not a positive whole number"),
    ("fingers_fraction.toml", "4.5 is not a positive whole number"),
    ("width_under_kit.toml", "under the kit minimum of 0.15 um"),
    ("width_uncontacted.toml", "0.29 um is under the least of 0.3 um"),
    ("width_text.toml", "'wide' is not a number"),
    ("length_under_kit.toml", "gate length 0.12 um is under the least of 0.13 um"),
    ("cf_under_plate.toml", "MIM side 1.95 um is under the least of 2 um"),
    ("absent.toml", "no such file"),
])
def test_design_refused(case, message):
    with pytest.raises(DesignError, match=message):
        load_cbpf3(CASES / case)


@pytest.mark.parametrize("case, message", [
    ("no_table.toml", r"no \[cbpf3.target\] table"),
    ("not_a_table.toml", r"no \[cbpf3.target\] table"),
    ("target_text.toml", "cannot be read"),
    ("target_quoted.toml", "cannot be read"),
    ("target_boolean.toml", "cannot be read"),
    ("target_no_bw.toml", "cannot be read"),
    ("target_nan.toml", "the band under 2 fc"),
    ("target_band_zero.toml", "the band under 2 fc"),
    ("target_band_2fc.toml", "the band under 2 fc"),
])
def test_target_refused(case, message):
    with pytest.raises(DesignError, match=message):
        read_cbpf3_target(CASES / case)


def test_band_just_under_2_fc_is_read():
    assert read_cbpf3_target(CASES / "target_band_under_2fc.toml") == (FC, 3.999e6)


# SIZING RULES

RULES = ("reached", "vddc_window", "vddq_window", "fc_reach", "bandwidth", "flatness", "gain", "cm_radius_tuned",
         "cm_radius_any_vddq", "end_damping", "power", "cap_share", "irr_worst")


def passing(**changes):
    """A prediction inside every limit, with some fields changed."""
    base = Cbpf3Prediction("tt", 1.0, 100, 1.0, 100, True, "", fc=FC, bw=BW, flatness_db=0.5, gain_db=3.0,
                           image_db=50.0, power_mw=0.15, cm_radius=0.4, cm_radius_worst=0.6, cm_radius_worst_vddq=0.0,
                           cap_share=0.4, damping_us=[10.0, 1.0, 10.0, 10.0, 1.0, 10.0], irr_db=[45.0, 50.0],
                           levels=[0.41] * 6)
    return replace(base, **changes)


def rule(name, **changes):
    return next(r for r in rules(passing(**changes), TT, FC, BW) if r.rule == name)


def ends(t1, t3, t2=1.0):
    return [t1, t2, t3, t1, t2, t3]


def test_every_rule_passes_inside_its_limits():
    found = rules(passing(), TT, FC, BW)
    assert tuple(r.rule for r in found) == RULES
    assert all(r.passed for r in found)
    assert {r.corner for r in found} == {"tt"}


@pytest.mark.parametrize("name, changes, passed", [
    ("reached", {"reached": False}, False),
    # window 0.85 to 1.27 V: the knob floor and ceiling with 50 mV kept inside
    ("vddc_window", {"vddc": 0.849}, False), ("vddc_window", {"vddc": 0.851}, True),
    ("vddc_window", {"vddc": 1.269}, True), ("vddc_window", {"vddc": 1.271}, False),
    ("vddq_window", {"vddq": 0.849}, False), ("vddq_window", {"vddq": 0.851}, True),
    ("vddq_window", {"vddq": 1.269}, True), ("vddq_window", {"vddq": 1.271}, False),
    ("fc_reach", {"fc": 1.8998e6}, False), ("fc_reach", {"fc": 1.9002e6}, True),
    ("fc_reach", {"fc": 2.0998e6}, True), ("fc_reach", {"fc": 2.1002e6}, False),
    ("bandwidth", {"bw": 0.9499e6}, False), ("bandwidth", {"bw": 0.9501e6}, True),
    ("bandwidth", {"bw": 1.0499e6}, True), ("bandwidth", {"bw": 1.0501e6}, False),
    ("flatness", {"flatness_db": 0.799}, True), ("flatness", {"flatness_db": 0.801}, False),
    ("gain", {"gain_db": -0.001}, False), ("gain", {"gain_db": 0.001}, True),
    ("gain", {"gain_db": 5.999}, True), ("gain", {"gain_db": 6.001}, False),
    ("cm_radius_tuned", {"cm_radius": 0.499}, True), ("cm_radius_tuned", {"cm_radius": 0.501}, False),
    ("cm_radius_tuned", {"cm_radius": math.inf}, False),
    ("cm_radius_any_vddq", {"cm_radius_worst": 0.999}, True), ("cm_radius_any_vddq", {"cm_radius_worst": 1.0}, False),
    ("cm_radius_any_vddq", {"cm_radius_worst": 1.001}, False),
    ("end_damping", {"damping_us": ends(0.001, 5.0)}, True), ("end_damping", {"damping_us": ends(5.0, 0.001)}, True),
    ("end_damping", {"damping_us": ends(-0.001, 5.0)}, False),
    ("end_damping", {"damping_us": ends(5.0, -0.001)}, False),
    # only the end nodes are judged, so T2 may be negative
    ("end_damping", {"damping_us": ends(5.0, 5.0, t2=-3.0)}, True),
    ("power", {"power_mw": 0.1999}, True), ("power", {"power_mw": 0.2001}, False),
    ("cap_share", {"cap_share": 0.499}, True), ("cap_share", {"cap_share": 0.501}, False),
    ("irr_worst", {"irr_db": [37.9, 50.0]}, False), ("irr_worst", {"irr_db": [50.0, 37.9]}, False),
    ("irr_worst", {"irr_db": [38.1, 50.0]}, True), ("irr_worst", {"irr_db": [50.0, 38.1]}, True),
])
def test_rule_just_past_and_just_inside(name, changes, passed):
    assert rule(name, **changes).passed == passed


@pytest.mark.parametrize("t1, t3", [(-0.001, 5.0), (5.0, -0.001)])
def test_end_damping_takes_the_lesser_end(t1, t3):
    assert rule("end_damping", damping_us=ends(t1, t3)).value == -0.001


@pytest.mark.parametrize("draws", [[37.9, 50.0, 45.0], [50.0, 45.0, 37.9]])
def test_irr_takes_the_least_draw(draws):
    assert rule("irr_worst", irr_db=draws).value == 37.9
    assert passing(irr_db=draws).irr_worst_db == 37.9


@pytest.mark.parametrize("name, changes", [
    ("vddc_window", {"vddc": NAN}), ("vddq_window", {"vddq": NAN}), ("fc_reach", {"fc": NAN}),
    ("bandwidth", {"bw": NAN}), ("flatness", {"flatness_db": NAN}), ("gain", {"gain_db": NAN}),
    ("cm_radius_tuned", {"cm_radius": NAN}), ("cm_radius_any_vddq", {"cm_radius_worst": NAN}),
    ("end_damping", {"damping_us": ends(NAN, 5.0)}), ("end_damping", {"damping_us": ends(5.0, NAN)}),
    ("power", {"power_mw": NAN}), ("cap_share", {"cap_share": NAN}),
    ("irr_worst", {"irr_db": [NAN, 50.0]}), ("irr_worst", {"irr_db": [50.0, NAN]}),
    ("irr_worst", {"irr_db": []}), ("irr_worst", {"irr_db": None}),
])
def test_nan_figure_fails(name, changes):
    assert not rule(name, **changes).passed


def test_matched_draws_pass_the_rejection_rule():
    assert rule("irr_worst", irr_db=[math.inf, math.inf]).passed


@pytest.mark.parametrize("margin, passed", [(0.0, True), (1e-12, True), (-1e-12, False), (NAN, False),
                                            (math.inf, True), (-math.inf, False)])
def test_rule_passes_on_a_margin_not_under_zero(margin, passed):
    assert Rule("r", "tt", 1.0, "", margin, "").passed == passed


# DEVICE SHARE

def share_point(diagonal):
    size = len(diagonal)
    return SimpleNamespace(levels=[0.41] * size,
                           c=[[value if i == j else 0.0 for j in range(size)] for i, value in enumerate(diagonal)])


def hand_mim(side, cap_scale):
    # a floating Cf is 2 Cf on the half circuit, and each Cf is two MIM halves
    return 4 * (cap_scale * MIM_AREA * side * side + MIM_EDGE * 4 * side)


@pytest.mark.parametrize("cap_scale", [1.0, 1.1])
@pytest.mark.parametrize("shares", [[0.30, 0.45, 0.20], [0.45, 0.30, 0.20], [0.20, 0.30, 0.45]])
def test_device_share_of_the_worst_node(design, cap_scale, shares):
    mim = hand_mim(design.cap.side, cap_scale)
    point = share_point([mim * (1 + share) for share in shares * 2])
    assert device_share(point, design, cap_scale) == pytest.approx(0.45, rel=1e-9)


@pytest.mark.parametrize("first", [True, False])
def test_device_share_of_an_unknown_node(design, first):
    mim = hand_mim(design.cap.side, 1.0)
    diagonal = [NAN, 1.3 * mim] if first else [1.3 * mim, NAN]
    assert math.isnan(device_share(share_point(diagonal * 3), design, 1.0))


def test_device_share_at_the_tuned_point(fit, design, supplies):
    point = node_point(fit, design, supplies, cap_scale=TT.cap_scale)
    mim = hand_mim(design.cap.side, TT.cap_scale)
    hand = max((point.c[k][k] - mim) / mim for k in range(6))
    assert device_share(point, design, TT.cap_scale) == pytest.approx(hand, rel=1e-9)
    assert 0.3 < hand < 0.6


# MISMATCH SIGMA

def with_mismatch(fit, edit):
    """The fit with its mismatch table edited; the device tables stay shared."""
    changed = copy.copy(fit)
    changed.data = {**fit.data, "mismatch": copy.deepcopy(fit.data["mismatch"])}
    edit(changed.data["mismatch"])
    return changed


def signal_unit():
    design = load_cbpf3(DESIGN)
    return unit_key(design.wn, design.wp, design.length_signal)


def control_unit():
    design = load_cbpf3(DESIGN)
    return unit_key(design.wn, design.wp, design.length_control)


def hand_sweeps(table):
    table[signal_unit()]["supply"] = {"vdd": [0.8, 1.0, 1.2], "draws": 60, "gm_sigma": [0.03, 0.02, 0.01]}
    table[control_unit()]["supply"] = {"vdd": [0.8, 1.0, 1.2], "draws": 60, "gm_sigma": [0.06, 0.04, 0.02]}


@pytest.mark.parametrize("vddc, vddq", [(1.1, 0.9), (0.9, 1.1)])
def test_sigma_by_hand(fit, design, vddc, vddq):
    sigma = mismatch_sigma(with_mismatch(fit, hand_sweeps), design, {"vddc": vddc, "vddq": vddq})
    signal = 0.02 - 0.05 * (vddc - 1.0)
    control_c, control_q = 0.04 - 0.1 * (vddc - 1.0), 0.04 - 0.1 * (vddq - 1.0)
    assert set(sigma) == {pair.role for pair in CBPF3.pairs}
    for role, key, value in (("gin_i", "gin", signal), ("g1_q23", "g1", signal), ("g2_i2q", "g2_2", signal),
                             ("cm_i2", "cm2", control_c), ("gen_q1", "gen1", control_q)):
        assert sigma[role] == pytest.approx(value / math.sqrt(2 * design.fingers[key]), rel=1e-9), role


def test_sigma_from_the_fit(fit, design):
    sweep = fit.mismatch(design.wn, design.wp, design.length_signal)["supply"]
    at = sweep["vdd"].index(1.025)
    sigma = mismatch_sigma(fit, design, {"vddc": 1.025, "vddq": 1.025})
    assert sigma["gin_q"] == pytest.approx(sweep["gm_sigma"][at] / math.sqrt(2 * design.fingers["gin"]), rel=1e-9)
    assert 0.002 < sigma["gin_q"] < 0.01


def test_sigma_at_both_ends_of_the_sweep(fit, design):
    sigma = mismatch_sigma(with_mismatch(fit, hand_sweeps), design, {"vddc": 0.8, "vddq": 1.2})
    assert sigma["gin_i"] == pytest.approx(0.03 / math.sqrt(2 * design.fingers["gin"]), rel=1e-9)
    assert sigma["gen_i2"] == pytest.approx(0.02 / math.sqrt(2 * design.fingers["gen2"]), rel=1e-9)


def drop_supply(table):
    del table[control_unit()]["supply"]


def drop_unit(table):
    del table[signal_unit()]


def garble(value):
    def edit(table):
        hand_sweeps(table)
        table[control_unit()]["supply"]["gm_sigma"][1] = value
    return edit


def shorten(table):
    hand_sweeps(table)
    table[signal_unit()]["supply"]["gm_sigma"] = [0.03, 0.02]


@pytest.mark.parametrize("edit, volts, message", [
    (drop_supply, (1.0, 1.0), "no mismatch over supply"),
    (drop_unit, (1.0, 1.0), "no mismatch over supply"),
    (hand_sweeps, (1.201, 1.0), "no usable mismatch"),
    (hand_sweeps, (1.0, 0.799), "no usable mismatch"),
    (garble("x"), (1.0, 1.0), "no usable mismatch"),
    (garble(NAN), (1.0, 1.0), "no usable mismatch"),
    (garble(0.0), (1.0, 1.0), "no usable mismatch"),
    (shorten, (1.0, 1.0), "no usable mismatch"),
])
def test_sigma_refused(fit, design, edit, volts, message):
    with pytest.raises(FitError, match=message):
        mismatch_sigma(with_mismatch(fit, edit), design, {"vddc": volts[0], "vddq": volts[1]})


# TUNING

def test_tuned_codes_on_the_grid(tuned):
    assert tuned.reached and tuned.note == ""
    for code, volts in ((tuned.vddc_code, tuned.vddc), (tuned.vddq_code, tuned.vddq)):
        assert 0 <= code <= TT.codes
        assert volts == TT.volts(code)
        assert TT.vknob_min <= volts <= TT.vdd


def test_tuned_fc_within_5_percent(fit, design, supplies):
    found = figures(node_point(fit, design, supplies, cap_scale=TT.cap_scale), FC, BW)
    assert abs(found.fc - FC) < 0.05 * FC


def test_vddc_out_of_reach(fit):
    design = load_cbpf3(CASES / "cf_tenfold.toml")
    tuned = tune(fit, design, TT, FC, BW)
    assert not tuned.reached
    assert tuned.note.startswith("VDDC cannot set")
    p = predict_corner(fit, design, TT, FC, BW)
    assert not p.reached and "VDDC" in p.note
    assert math.isnan(p.fc) and p.irr_db is None


def stand_in_tune(fit, design, corner, fc, bw, wiring=()):
    return Tuned(1.0, 1.0, 100, 100, False, "stand-in")


def stand_in_point(radius_of):
    def point(fit, design, supplies, cap_scale=None, wiring=(), **_):
        mim = hand_mim(design.cap.side, cap_scale)
        diagonal = share_point([1.4 * mim] * 6)
        return SimpleNamespace(levels=diagonal.levels, c=diagonal.c, g=[[1e-5] * 6 for _ in range(6)],
                               cm_radius=radius_of(supplies["vddq"]), power=lambda s: 1e-4)
    return point


@pytest.mark.parametrize("radius_of, worst, at", [
    (lambda vddq: 0.5 + 0.1 * vddq, 0.63, 1.3),
    (lambda vddq: 0.63 - 0.1 * vddq, 0.63, 0.0),
    (lambda vddq: 0.8 if abs(vddq - 0.6) < 1e-6 else 0.5, 0.8, 0.6),
])
def test_worst_radius_over_vddq(monkeypatch, design, radius_of, worst, at):
    monkeypatch.setattr(cbpf3, "tune", stand_in_tune)
    monkeypatch.setattr(cbpf3, "node_point", stand_in_point(radius_of))
    p = predict_corner(None, design, TT, FC, BW)
    assert p.cm_radius_worst == pytest.approx(worst, abs=1e-9)
    assert p.cm_radius_worst_vddq == pytest.approx(at, abs=1e-9)
    assert p.cap_share == pytest.approx(0.4, rel=1e-9)


@pytest.mark.parametrize("unknown", [0.0, 0.6, 1.3])
def test_unknown_radius_at_one_vddq(monkeypatch, design, unknown):
    monkeypatch.setattr(cbpf3, "tune", stand_in_tune)
    monkeypatch.setattr(cbpf3, "node_point", stand_in_point(lambda vddq: NAN if abs(vddq - unknown) < 1e-6 else 0.5))
    p = predict_corner(None, design, TT, FC, BW)
    assert math.isnan(p.cm_radius_worst)
    assert not rule("cm_radius_any_vddq", cm_radius_worst=p.cm_radius_worst).passed


# IMAGE REJECTION OVER THE DRAWS

def test_draws_repeat(fit, design, supplies):
    first = irr_draws(fit, design, TT, supplies, FC)
    assert len(first) == DRAWS == 30
    assert irr_draws(fit, design, TT, supplies, FC) == first
    assert all(math.isfinite(value) and 30 < value < 80 for value in first)


def test_draws_without_mismatch(monkeypatch, fit, design, supplies):
    monkeypatch.setattr(cbpf3, "mismatch_sigma", lambda fit, design, supplies: {p.role: 0.0 for p in CBPF3.pairs})
    found = irr_draws(fit, design, TT, supplies, FC, draws=3)
    assert all(value == math.inf or value > 100 for value in found)


class OneSigma:
    """Every draw one sigma high."""

    def __init__(self, seed):
        pass

    def standard_normal(self, size):
        return np.ones(size)


def test_one_percent_on_gin_i(monkeypatch, fit, design, supplies):
    monkeypatch.setattr(cbpf3, "mismatch_sigma",
                        lambda fit, design, supplies: {p.role: 0.01 if p.role == "gin_i" else 0.0 for p in CBPF3.pairs})
    monkeypatch.setattr(cbpf3.np.random, "default_rng", OneSigma)
    found = irr_draws(fit, design, TT, supplies, FC, draws=2)
    assert found == pytest.approx([20 * math.log10(2.01 / 0.01)] * 2, abs=1.0)


# PREDICTION FILE

def refuse_constant(name):
    raise ValueError(f"{name} in the prediction file")


def test_prediction_json_writes_null_for_non_finite(design):
    reached = passing(cm_radius=math.inf, irr_db=[math.inf, 45.0], flatness_db=NAN)
    missed = Cbpf3Prediction("ss_cold", 0.8, 0, 1.06, 130, False, "VDDC cannot set the shift g2/C",
                             damping_us=ends(5.0, 5.0), power_mw=0.1, cap_share=0.4)
    predictions = {"tt": reached, "ss_cold": missed}
    checked = {"tt": rules(reached, TT, FC, BW)}
    text = json.dumps(prediction_json(design, predictions, checked, FC, BW))
    found = json.loads(text, parse_constant=refuse_constant)
    assert list(found["corners"]) == ["tt", "ss_cold"]
    tt, ss_cold = found["corners"]["tt"], found["corners"]["ss_cold"]
    assert tt["cm_radius"] is None and tt["flatness_db"] is None and tt["irr_db"] == [None, 45.0]
    assert tt["irr_worst_db"] == 45.0
    assert ss_cold["fc"] is None and ss_cold["irr_worst_db"] is None and ss_cold["irr_db"] is None
    assert ss_cold["rules"] == []
    assert [r["rule"] for r in tt["rules"]] == list(RULES)
    flatness = next(r for r in tt["rules"] if r["rule"] == "flatness")
    assert flatness["value"] is None and flatness["margin"] is None and flatness["passed"] is False
    radius = next(r for r in tt["rules"] if r["rule"] == "cm_radius_tuned")
    assert radius["margin"] is None and radius["passed"] is False
    assert found["target"] == {"fc": FC, "bw": BW} and found["design"]["fingers"] == design.fingers


# COMMAND

@pytest.fixture(scope="module")
def predicted(tmp_path_factory):
    assert all((FIT / f"{corner.name}.json").is_file() for corner in CORNERS), "run make all before the tests"
    out = tmp_path_factory.mktemp("predict") / "cbpf3_prediction.json"
    return rubiq("predict", "--design", "design/cbpf3.toml", "--out", str(out)), out


def test_predict_writes_every_corner(predicted):
    run, out = predicted
    assert run.returncode == 0, run.stderr
    found = json.loads(out.read_text(), parse_constant=refuse_constant)
    assert found["kind"] == "rubiq-cbpf3-prediction"
    assert list(found["corners"]) == [corner.name for corner in CORNERS]
    for name, corner in found["corners"].items():
        if corner["reached"]:
            assert [r["rule"] for r in corner["rules"]] == list(RULES), name
            assert len(corner["irr_db"]) == DRAWS
        else:
            assert corner["rules"] == [], name


def test_predict_prints_every_failed_rule(predicted):
    run, out = predicted
    found = json.loads(out.read_text())
    failed = {(name, r["rule"]) for name, corner in found["corners"].items() for r in corner["rules"]
              if not r["passed"]}
    printed = {tuple(line.split()[1:3]) for line in run.stdout.splitlines() if line.startswith("FAIL ")}
    assert printed == failed
    assert f"{len(failed)} sizing rules failed" in run.stdout


@pytest.mark.parametrize("option, value, message", [
    ("--q", "10", "--q names a biquad target"),
    ("--fc", "2.1e6", "differs from the target"),
    ("--fc", "2.000001e6", "differs from the target"),
    ("--fc", "nan", "--fc nan is not a positive number"),
])
def test_predict_refuses_another_target(tmp_path, option, value, message):
    out = tmp_path / "cbpf3_prediction.json"
    out.write_text("previous\n")
    run = rubiq("predict", "--design", "design/cbpf3.toml", "--out", str(out), option, value)
    assert run.returncode == 2
    assert message in run.stderr
    assert out.read_text() == "previous\n"
