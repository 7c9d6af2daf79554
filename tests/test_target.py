import json
from dataclasses import replace
from pathlib import Path
from types import SimpleNamespace

import pytest

from rubiq import hold
from rubiq.corners import find_corner
from rubiq.fit import FitError, check_fit_set, fit_inputs, write_manifest
from rubiq.hold import BUDGET_SHARE, CornerHold, hold_budget, hold_rules
from rubiq.law import Entry, Law
from rubiq.rules import q_band, rules
from rubiq.sizing import Prediction, SizingError, by_floor, least_area_search

ROOT = Path(__file__).parent.parent
LIMITS = ROOT / "signoff" / "gmc_biquad.limits.toml"
TT = find_corner("tt", LIMITS)


# Q BAND OF THE TARGET

def prediction(q):
    return Prediction(corner="tt", vddc=1.0, vddq=1.0, reached=True, note="", fc=1e8, q=q, gain_db=1.0,
                      power_mw=0.5, noise_uvrms=400.0, a_cm=0.3, a_cm_worst=0.6, a_cm_worst_vddq=0.0, t1=5e-5,
                      t2=5e-5, cm1=0.5, cm2=0.5, dq_dvddq=500.0, vddq_span_mv=8.0, sigma_vddc_mv=2.0,
                      sigma_vddq_mv=3.0, parasitic_ratio=6.0, q_budget={}, stable_at_floor=True)


def q_on_grid(tuned, target):
    return next(r for r in rules(prediction(tuned), TT, target) if r.rule == "q_on_grid")


@pytest.mark.parametrize("target, tuned, passed", [
    (5.0, 3.999, False), (5.0, 4.001, True), (5.0, 5.999, True), (5.0, 6.001, False),
    (20.0, 15.999, False), (20.0, 16.001, True), (20.0, 23.999, True), (20.0, 24.001, False),
])
def test_q_on_grid_takes_its_band_from_the_target(target, tuned, passed):
    assert q_on_grid(tuned, target).passed == passed


def test_q_band_at_q_10_is_the_specification_band():
    assert q_band(10.0) == (8.0, 12.0)
    assert q_on_grid(11.999, 10.0).limit == "Q 8 to 12 on the knob grid"


# HOLD BUDGET OF THE TARGET

def stand_in_solve(fits, design, corner, t, vddc, vddq, wiring):
    """fc and 1/Q of a block whose 1/Q drifts 2e-4 per C with its knobs held and moves 0.01 per V of VDDQ."""
    return 1e8, 0.1 + 2e-4 * (t - corner.temp) - 0.01 * (vddq - 1.0) + 0.02 * (vddc - 1.0)


def budget(monkeypatch, q):
    monkeypatch.setattr(hold, "_solve", stand_in_solve)
    law = Law((Entry(27.0, "tt", 100, 100, 0.0, 0.0, (1e6, 1e6), (1e-3, 1e-3)),))
    tuned = SimpleNamespace(vddc=1.0, vddq=1.0, code_c=100, code_q=100)
    return hold_budget(None, None, TT, law, tuned, None, 25.0, q)


@pytest.mark.parametrize("q, total, passed", [
    # 0.8 (1/11 - 1/13.2) = 0.01212 and 0.8 (1/9 - 1/10.8) = 0.01481, each side of 0.01333 at Q 10
    (11.0, 0.0125, False), (11.0, 0.0120, True), (9.0, 0.0140, True), (9.0, 0.0150, False),
])
def test_hold_budget_takes_its_band_from_the_target(monkeypatch, q, total, passed):
    parts = budget(monkeypatch, q)
    assert parts["limit"] == pytest.approx(BUDGET_SHARE * (1 / q - 1 / (1.2 * q)))
    # the stand-in drifts 2e-4 per C over 25 C, and a code moves 1/Q by 1e-5 of each knob
    assert parts["drift"] == pytest.approx(5e-3, rel=1e-6)
    judged = dict(parts, total=total)
    held = CornerHold(TT, None, [], {"q_min": q, "q_max": q, "fc_error_pct": 0.1}, judged, {})
    rule = next(r for r in hold_rules([held], [], q) if r.rule == "hold_budget")
    assert rule.passed == passed


def test_hold_budget_at_q_10_is_unchanged(monkeypatch):
    assert budget(monkeypatch, 10.0)["limit"] == pytest.approx(0.8 * (1 / 10 - 1 / 12), rel=1e-12)


def test_fc_weight_follows_the_target():
    assert hold.fc_weight(10.0) == pytest.approx((1 / 10 - 1 / 12) / 0.05, rel=1e-12)
    assert hold.fc_weight(20.0) == pytest.approx(hold.fc_weight(10.0) / 2)


# SEARCH THAT STOPS AT THE LEAST AREA

CANDIDATES = {
    # name: (least area it can reach, area once sized, meets the corner rules, meets the hold rules)
    "a": (100.0, 150.0, True, False),
    "b": (110.0, 130.0, True, True),
    "c": (120.0, 125.0, False, True),
    "d": (140.0, 145.0, True, True),
    "e": (160.0, 160.0, True, True),
}


def run_search(names, batch=2):
    ordered = sorted(((CANDIDATES[name][0], k, name) for k, name in enumerate(names)), key=lambda item: item[:2])
    seen = {"corner": [], "hold": []}

    def evaluate(chunk):
        seen["corner"] += chunk
        for name in chunk:
            _, area, corner_ok, _ = CANDIDATES[name]
            yield area, name, [] if corner_ok else ["power@tt"], {}, name

    def evaluate_hold(designs):
        seen["hold"] += designs
        for name in designs:
            yield f"law {name}", [] if CANDIDATES[name][3] else ["q_hold@tt"], {}, name

    return least_area_search(ordered, len(ordered), evaluate, evaluate_hold, batch, log=lambda text: None), seen


def full_search(names):
    """Every candidate through every rule, the least area kept."""
    passing = [(CANDIDATES[name][1], name) for name in names if CANDIDATES[name][2] and CANDIDATES[name][3]]
    return min(passing)


@pytest.mark.parametrize("names", [list("abcde"), list("edcba"), list("cadbe")])
def test_early_stop_returns_the_full_search_design_in_any_order(names):
    (area, design, law), seen = run_search(names)
    assert (area, design) == full_search(names) == (130.0, "b")
    assert law == "law b"
    # e can be no smaller than 160, so it never runs, and a (150) is never held once b passes at 130
    assert "e" not in seen["corner"] and seen["hold"] == ["b"]


def test_a_failed_hold_moves_to_the_next_smallest():
    names = list("abcde")
    saved = CANDIDATES["b"]
    CANDIDATES["b"] = (110.0, 130.0, True, False)
    try:
        (area, design, _), seen = run_search(names, batch=4)
    finally:
        CANDIDATES["b"] = saved
    assert (area, design) == (145.0, "d")
    assert seen["hold"] == ["b", "d"]


def test_a_passing_candidate_under_its_floor_stops_the_search():
    saved = CANDIDATES["b"]
    CANDIDATES["b"] = (110.0, 105.0, True, True)
    try:
        with pytest.raises(SizingError, match="under its floor of 110"):
            run_search(list("abcde"))
    finally:
        CANDIDATES["b"] = saved


def test_tight_floors_come_in_order_and_only_as_needed():
    # cheap floors in order; each tight floor is at least its cheap one
    tight = {"a": 300.0, "b": 150.0, "c": 130.0, "d": 400.0, "e": 260.0}
    cheap = [(100.0, 0, "a"), (120.0, 1, "b"), (125.0, 2, "c"), (250.0, 3, "d"), (255.0, 4, "e")]
    asked = []

    def tighten(name):
        asked.append(name)
        return tight[name]

    stream = by_floor(cheap, tighten)
    first = [next(stream) for _ in range(2)]
    assert [item[2] for item in first] == ["c", "b"] and [item[0] for item in first] == [130.0, 150.0]
    # d and e cannot come before b or c, so their tight floors are not yet needed
    assert "d" not in asked and "e" not in asked
    assert [item[2] for item in stream] == ["e", "a", "d"]


def test_no_candidate_names_every_failed_rule():
    names = ["c"]
    with pytest.raises(SizingError, match=r"power \(1 candidates\)"):
        run_search(names)


# SHARED FIT

def fit_set(tmp_path, corners):
    inputs = fit_inputs(corners, [(0.3, 0.6, 0.25)], 30, "ihp-sg13g2")
    write_manifest(tmp_path, inputs)
    return tmp_path


def test_fit_set_of_the_same_corners_is_taken(tmp_path):
    corners = [TT, find_corner("ss_cold", LIMITS)]
    check_fit_set(fit_set(tmp_path, corners), corners, "ihp-sg13g2", [(0.3, 0.6, 0.25)])


def test_fit_set_of_another_corner_set_is_refused(tmp_path):
    folder = fit_set(tmp_path, [TT])
    with pytest.raises(FitError, match="another corner set"):
        check_fit_set(folder, [TT, find_corner("ss_cold", LIMITS)], "ihp-sg13g2")
    with pytest.raises(FitError, match="another corner set"):
        check_fit_set(folder, [replace(TT, temp=30.0)], "ihp-sg13g2")


def test_fit_set_of_another_kit_or_unit_is_refused(tmp_path):
    folder = fit_set(tmp_path, [TT])
    with pytest.raises(FitError, match="kit 'ihp-sg13g2', not 'nokit'"):
        check_fit_set(folder, [TT], "nokit")
    with pytest.raises(FitError, match="no unit 0.4/0.8"):
        check_fit_set(folder, [TT], "ihp-sg13g2", [(0.4, 0.8, 0.25)])


@pytest.mark.parametrize("text", ["", "{", "[]", '{"kind": "rubiq-fit-set", "key": "0", "inputs": {}}'])
def test_garbled_fit_manifest_is_refused(tmp_path, text):
    (tmp_path / "fit.json").write_text(text)
    with pytest.raises(FitError, match="fit manifest"):
        check_fit_set(tmp_path, [TT], "ihp-sg13g2")


def test_missing_fit_manifest_is_refused(tmp_path):
    with pytest.raises(FitError, match="no fit manifest"):
        check_fit_set(tmp_path, [TT], "ihp-sg13g2")


def test_edited_manifest_fails_its_key(tmp_path):
    folder = fit_set(tmp_path, [TT])
    data = json.loads((folder / "fit.json").read_text())
    data["inputs"]["samples"] = 10
    (folder / "fit.json").write_text(json.dumps(data))
    with pytest.raises(FitError, match="garbled"):
        check_fit_set(folder, [TT], "ihp-sg13g2")


# ONE SCREEN FOR EVERY COMMAND

FIT = ROOT / "build" / "rubiq" / "fit"


def rubiq(*args):
    import subprocess
    import sys

    return subprocess.run([sys.executable, "-m", "rubiq", *args], cwd=ROOT, capture_output=True, text=True)


def design_with_target(tmp_path, fc, q):
    text = (ROOT / "design" / "gmc_biquad.toml").read_text()
    start = text.index("[gmc_biquad.target]")
    end = text.index("\n[", start + 1) if "\n[" in text[start + 1:] else len(text)
    path = tmp_path / "design.toml"
    path.write_text(text[:start] + f"[gmc_biquad.target]\nfc = {fc:g}\nq = {q:g}\n" + text[end:])
    return path


@pytest.mark.parametrize("fc, q, rule", [(100e6, 100.0, "gain"), (5e9, 10.0, "fc_window"), (100e6, 0.3, "gain")])
def test_every_command_refuses_a_target_alike(tmp_path, fc, q, rule):
    assert (FIT / "tt.json").is_file(), "run make fit before the tests"
    design = design_with_target(tmp_path, fc, q)
    runs = {
        "size": rubiq("size", "--fc", f"{fc:g}", "--q", f"{q:g}", "--fit", str(FIT), "--widths", "0.3",
                      "--core-lengths", "0.25", "--control-lengths", "0.25", "--out", str(tmp_path / "sized.toml")),
        "predict": rubiq("predict", "--design", str(design), "--fit", str(FIT), "--out", str(tmp_path / "p.json")),
        "check": rubiq("check", str(design), "--fit", str(FIT)),
        "hold": rubiq("hold", "--design", str(design), "--fit", str(FIT)),
        "gen1-limit": rubiq("gen1-limit", "--design", str(design), "--fit", str(FIT)),
    }
    messages = set()
    for command, result in runs.items():
        assert result.returncode == 2, (command, result.stdout, result.stderr)
        assert result.stderr.startswith(f"rubiq {command}: no size meets rule {rule}"), (command, result.stderr)
        messages.add(result.stderr.removeprefix(f"rubiq {command}: "))
    assert len(messages) == 1
    assert not (tmp_path / "sized.toml").exists() and not (tmp_path / "p.json").exists()


# A SIZE THE LAYOUT CANNOT DRAW

def test_candidate_that_cannot_be_drawn_fails_rule_layout_and_comes_last(monkeypatch):
    from rubiq import sizing
    from rubiq.layout import LayoutError
    from rubiq.sizing import Options, area_floor, candidates

    def refuse(design, kit=None):
        raise LayoutError("no room to twist the node-1 buses between -17350 and 7830 nm")

    base = candidates(100e6, 10.0, Options(widths=(0.3,), core_lengths=(0.25,), control_lengths=(0.25,),
                                          gm1_fingers=(1,)))[0]
    assert area_floor(base, Options()) < float("inf")
    monkeypatch.setattr(sizing, "block_size", refuse)
    assert area_floor(base, Options()) == float("inf")
    area, design, failed, worst, text = sizing._evaluate((None, [], 100e6, 10.0, Options(), base))
    assert (area, design, failed) == (None, None, ["layout"]) and "no room to twist" in text


def test_a_search_cut_by_its_limit_says_a_smaller_size_may_lie_beyond():
    lines = []
    ordered = [(100.0, 0, "a"), (110.0, 1, "b")]

    def evaluate(chunk):
        return [(150.0, name, [], {}, name) for name in chunk]

    def evaluate_hold(designs):
        return [("law", [], {}, "meets every hold rule") for _ in designs]

    least_area_search(ordered, 2, evaluate, evaluate_hold, 8, log=lines.append, cut=5)
    assert "5 beyond the limit were not judged" in lines[-1]
    lines.clear()
    least_area_search(ordered, 2, evaluate, evaluate_hold, 8, log=lines.append)
    assert "none can be smaller" in lines[-1]
