from pathlib import Path

import numpy as np
import pytest

from rubiq.benches import worst_point
from rubiq.corners import locked_corners
from rubiq.design import DesignError, load_biquad
from rubiq.hold import BUDGET_SHARE, Band, CornerHold, HoldPoint, band_figures, hold_rules
from rubiq.law import Entry, Law, hold_range, read_law, write_law

TT = locked_corners()[0]
DESIGN = "design/gmc_biquad.toml"


STEP = TT.knob_step
FC = 100e6
# one code of the measured knobs: VDDC moves fc 0.6% and 1/Q +0.007, VDDQ moves 1/Q -0.007
SLOPES = dict(fc_per_code=(6e5, 0.0), inverse_q_per_code=(0.007, -0.007))


def entry(t0, code_c, kc=0.0, kq=0.0, process="tt_typ", code_q=100, fc_per_code=(6e5, 0.0),
          inverse_q_per_code=(0.007, -0.007)):
    return Entry(t0, process, code_c, code_q, kc, kq, fc_per_code, inverse_q_per_code)


def flat(kc=0.0, kq=0.0, **slopes):
    return Law((entry(27.0, 100, kc, kq, **slopes),))


# THE TABLE

@pytest.mark.parametrize("order", [1, -1])
def test_table_between_two_t0_and_two_codes_by_hand(order):
    # kc at T0 0 C: -0.30 mV/C at code 60, -0.10 at code 140; at 50 C: -0.20 and -0.04
    entries = [entry(0.0, 60, -3e-4, -1e-4, "ff"), entry(0.0, 140, -1e-4, -2e-4, "ss"),
               entry(50.0, 60, -2e-4, -0.5e-4, "ff"), entry(50.0, 140, -0.4e-4, -1.5e-4, "ss")][::order]
    s = Law(tuple(entries)).at(20.0, 80)
    # a quarter of the way in code: -0.25 and -0.16 mV/C; two fifths of the way in T0: -0.25 + 0.4 (0.09)
    assert s.kc == pytest.approx(-2.14e-4, rel=1e-9)
    # kq: -1.25e-4 at 0 C, -0.75e-4 at 50 C
    assert s.kq == pytest.approx(-1.05e-4, rel=1e-9)


@pytest.mark.parametrize("code, t0, expected", [(20, 0.0, -3e-4), (200, 0.0, -1e-4), (100, -40.0, -2e-4),
                                                (100, 125.0, -2e-4)])
def test_table_is_flat_beyond_its_codes_and_t0(code, t0, expected):
    law = Law((entry(0.0, 60, -3e-4), entry(0.0, 140, -1e-4), entry(50.0, 60, -3e-4), entry(50.0, 140, -1e-4)))
    assert law.at(t0, code).kc == pytest.approx(expected)


@pytest.mark.parametrize("t0, expected", [(27.0, (2.0, 52.0)), (-40.0, (-40.0, -15.0)), (125.0, (100.0, 125.0)),
                                          (-30.0, (-40.0, -5.0))])
def test_hold_range_is_clamped_to_the_temperature_range(t0, expected):
    assert hold_range(t0, 25.0) == expected


# THE CONTROLLER'S CODES

def test_pair_rounded_together_holds_what_each_knob_alone_does_not():
    # after 10 C the law's point is 99.4 / 99.6 with one code moving 1/Q by 0.025: rounded alone to
    # 99 / 100 the errors add, 0.8 code (Q 12.5); the pair 99 / 99 leaves 0.2 code (Q 9.5)
    law = flat(kc=-0.6 * STEP / 10, kq=-0.4 * STEP / 10, inverse_q_per_code=(0.025, -0.025))
    alone = (round(99.4), round(99.6))
    pair = law.codes(TT, 100, 100, 27.0, 37.0)
    assert alone == (99, 100) and pair == (99, 99)

    def q(codes):
        return 1 / (0.1 + 0.025 * (codes[0] - 99.4) - 0.025 * (codes[1] - 99.6))

    assert q(alone) == pytest.approx(12.5) and not 8 <= q(alone) <= 12
    assert q(pair) == pytest.approx(1 / 0.105) and 8 <= q(pair) <= 12


@pytest.mark.parametrize("share, taken", [(0.0099, (100, 99)), (0.0101, (99, 98))])
def test_pair_just_past_the_fc_share_is_not_taken(share, taken):
    # the law's point at 99.3 / 98.6: 100 / 99 lies nearest in 1/Q (0.0014 against 0.0024 for 99 / 98), but
    # moves fc by 0.7 of a VDDC code, just inside or just past 1% of fc, where 99 / 98 is taken
    fc_per_code = share * FC / 0.7
    law = flat(kc=-0.7 * STEP / 10, kq=-1.4 * STEP / 10, fc_per_code=(fc_per_code, 0.0),
               inverse_q_per_code=(0.006, -0.007))
    assert law.codes(TT, 100, 100, 27.0, 37.0) == taken


def test_codes_stay_inside_the_window():
    law = flat(kc=1e-3, kq=-1e-3)
    assert law.codes(TT, TT.codes - 1, 1, 27.0, 52.0) == (TT.codes, 0)


def test_changes_of_the_codes_on_a_single_knob():
    # VDDQ alone at 0.2 mV/C on a 2 mV step with no VDDC slope: a change every 10 C, half way between codes
    law = flat(kq=STEP / 10)
    assert law.changes(TT, 100, 100, 27.0, 3.0, 51.0) == pytest.approx([12.0, 22.0, 32.0, 42.0], abs=2e-4)


def test_no_change_without_a_slope():
    assert flat().changes(TT, 100, 100, 27.0, 2.0, 52.0) == []


# THE BENCH'S POINTS ON A KNOWN SAWTOOTH

def sawtooth_q(law, t0, t, code_q0=100):
    """Stand-in: Q rises 0.05 per C with the knobs held, and each VDDQ code moves it by -0.6."""
    _, code_q = law.codes(TT, 100, code_q0, t0, t)
    return 10 + 0.05 * (t - t0) - 0.6 * (code_q - code_q0)


def test_points_find_the_sawtooth_peak_that_even_points_miss():
    # one VDDQ code every 12 C: Q climbs 0.6 over each tooth and drops back at the step
    law = flat(kq=STEP / 12)
    t0 = 27.0
    fine = np.linspace(2.0, 52.0, 50001)
    true_max = max(sawtooth_q(law, t0, t) for t in fine)
    # the bench measures each point at its temperature with its codes
    points = law.points(TT, 100, 100, t0, 25.0)
    found = max(10 + 0.05 * (t - t0) - 0.6 * (code_q - 100) for t, _, code_q in points)
    even = max(sawtooth_q(law, t0, t) for t in np.linspace(2.0, 52.0, 5))
    assert found == pytest.approx(true_max, abs=1e-3)
    # the peak lies between two of five evenly spaced points, which read low
    assert even < true_max - 0.1


def test_points_hold_both_sides_of_each_change():
    law = flat(kq=STEP / 12)
    points = law.points(TT, 100, 100, 27.0, 25.0)
    changes = law.changes(TT, 100, 100, 27.0, 2.0, 52.0)
    assert [p[0] for p in points] == [2.0] + [t for t in changes for _ in (0, 1)] + [52.0]
    for k in range(len(changes)):
        below, above = points[1 + 2 * k], points[2 + 2 * k]
        assert abs(above[2] - below[2]) == 1


# FIGURES

def point(t, q, fc=100e6):
    return HoldPoint(t, 0, 0, 1.0, 1.0, fc, q)


@pytest.mark.parametrize("qs", [(9.0, 11.5), (11.5, 9.0)])
def test_band_takes_least_and_greatest_in_either_order(qs):
    figures = band_figures([point(0, qs[0], 101e6), point(1, qs[1], 97e6)], 100e6)
    assert figures["q_min"] == 9.0 and figures["q_max"] == 11.5
    assert figures["fc_error_pct"] == pytest.approx(3.0)


@pytest.mark.parametrize("order", [0, 1])
def test_worst_point_is_farthest_in_1_over_q(order):
    rows = [{"q": 11.9}, {"q": 8.5}]
    rows = rows if order == 0 else rows[::-1]
    # 1/8.5 - 1/10 = 0.0176 lies farther than 1/10 - 1/11.9 = 0.0160
    assert rows[worst_point(rows, 10.0)]["q"] == 8.5


def test_negative_q_is_the_worst_point():
    assert worst_point([{"q": 8.1}, {"q": -200.0}, {"q": 11.9}], 10.0) == 1


def held(total, q_min=9.0, q_max=11.0):
    limit = BUDGET_SHARE * (1 / 10 - 1 / 12)
    return CornerHold(TT, None, [], {"q_min": q_min, "q_max": q_max, "fc_error_pct": 0.5},
                      {"tuning": 0, "rounding": 0, "drift": total, "total": total, "limit": limit}, {})


@pytest.mark.parametrize("factor, passed", [(0.999, True), (1.001, False)])
def test_budget_either_side_of_its_limit(factor, passed):
    limit = BUDGET_SHARE * (1 / 10 - 1 / 12)
    budget = [r for r in hold_rules([held(factor * limit)], [], 10.0) if r.rule == "hold_budget"][0]
    assert budget.passed == passed


@pytest.mark.parametrize("q_min, q_max, passed", [(8.001, 11.999, True), (7.999, 10.0, False), (10.0, 12.001, False)])
def test_q_band_either_side_of_its_edges(q_min, q_max, passed):
    band = [r for r in hold_rules([held(0.0, q_min, q_max)], [], 10.0) if r.rule == "q_hold"][0]
    assert band.passed == passed


def band(process, t0, q_min, q_max):
    return Band(process, t0, 100, 100, {"q_min": q_min, "q_max": q_max, "fc_error_pct": 0.5, "q_step": 0.3})


@pytest.mark.parametrize("q_min, q_max, passed", [(8.501, 11.499, True), (8.499, 10.0, False), (10.0, 11.501, False)])
def test_aim_either_side_of_its_edges(q_min, q_max, passed):
    aim = [r for r in hold_rules([], [band("tt_typ", 10.0, 9.5, 10.5), band("tt_typ", 35.0, q_min, q_max)], 10.0)
           if r.rule == "q_hold_aim"]
    assert len(aim) == 1 and aim[0].passed == passed


@pytest.mark.parametrize("order", [1, -1])
def test_aim_names_the_worst_band_of_each_process_in_either_order(order):
    bands = [band("ff_bcs", 10.0, 9.2, 10.1), band("ff_bcs", 35.0, 9.6, 11.3), band("ss_wcs", 60.0, 9.8, 10.2)][::order]
    aim = {r.corner: r for r in hold_rules([], bands, 10.0) if r.rule == "q_hold_aim"}
    # 11.5 - 11.3 = 0.2 lies nearer its edge than 9.2 - 8.5 = 0.7
    assert aim["ff_bcs@35"].value == 11.3 and aim["ff_bcs@35"].margin == pytest.approx(0.2)
    assert aim["ss_wcs@60"].margin == pytest.approx(1.3)


@pytest.mark.parametrize("order", [1, -1])
def test_q_step_where_the_codes_change(order):
    points = [point(0.0, 10.0), point(5.0, 10.4), point(5.0, 9.7), point(9.0, 10.1), point(9.0, 10.3)]
    figures = band_figures(points[::order], 100e6)
    assert figures["q_step"] == pytest.approx(0.7)


# THE LAW IN THE DESIGN FILE

def test_law_written_and_read_back(tmp_path):
    path = tmp_path / "design.toml"
    path.write_text(Path(DESIGN).read_text())
    law = Law((entry(-40.0, 72, -3.2e-4, -3.0e-4, "ff_bcs", 69), entry(-40.0, 150, -2.4e-4, -2.2e-4, "tt_typ", 143),
               entry(125.0, 44, -3.1e-4, -1.1e-4, "ff_bcs", 47), entry(125.0, 131, -1.8e-4, -3.5e-5, "tt_typ", 130)))
    write_law(path, law)
    write_law(path, law)
    found = read_law(path)
    assert sorted(found.entries, key=lambda e: (e.t0, e.code_c)) == sorted(law.entries, key=lambda e: (e.t0, e.code_c))
    assert path.read_text().count("[gmc_biquad.hold]") == 1
    assert load_biquad(path).fingers == load_biquad(DESIGN).fingers


GOOD = ('{t0 = -40, process = "tt_typ", code_c = 150, code_q = 143, kc = -2.4e-4, kq = -2.2e-4, '
        'fc_per_code = [6e5, 4e3], inverse_q_per_code = [0.007, -0.007]}')


@pytest.mark.parametrize("entries", [
    None,
    "[]",
    f"[{GOOD.replace('kc = -2.4e-4, ', '')}]",
    "[" + GOOD.replace("kc = -2.4e-4", 'kc = "a"') + "]",
    f"[{GOOD.replace('kc = -2.4e-4', 'kc = nan')}]",
    f"[{GOOD.replace('code_c = 150', 'code_c = 150.5')}]",
    f"[{GOOD.replace('code_q = 143', 'code_q = -1')}]",
    f"[{GOOD.replace('[6e5, 4e3]', '[6e5]')}]",
    f"[{GOOD}, {GOOD}]",
    f"[{GOOD}, {GOOD.replace('t0 = -40', 't0 = 10').replace('tt_typ', 'ff_bcs')}]",
])
def test_missing_or_garbled_law_fails(tmp_path, entries):
    text = Path(DESIGN).read_text()
    text = text[:text.index("[gmc_biquad.hold]")] if "[gmc_biquad.hold]" in text else text
    path = tmp_path / "design.toml"
    path.write_text(text + "\n" + ("" if entries is None else f"[gmc_biquad.hold]\nentries = {entries}\n"))
    with pytest.raises(DesignError):
        read_law(path)


# dQ/dT OF THE MODEL AGAINST NGSPICE

def test_model_dq_dt_against_ngspice(tmp_path, kit):
    """One point: tt, knobs held at the model's tuned codes, schematic netlist (no wiring), 25 C and 29 C."""
    from rubiq.benches import HOLD_BAND
    from rubiq.search import replica
    from rubiq.response import signed_q
    from rubiq.hold import dq_dt, hold_fits
    from rubiq.spice import read_columns, run_ngspice
    from rubiq.tuning import tune

    root = Path(__file__).parent.parent
    netlist = root / "build" / "netlist" / "gmc_biquad.spice"
    assert netlist.is_file(), "run make netlist before the tests"
    design = load_biquad(root / DESIGN)
    fits = hold_fits(root / "build" / "rubiq" / "fit", TT)
    tuned = tune(fits.at(TT.temp), design, TT, 100e6, 10.0)
    model = dq_dt(fits, design, TT, tuned.vddc, tuned.vddq, (), TT.temp, step=2.0)

    lines = ["* dQ/dT at held supplies", *[line for line in TT.model_lines() if not line.startswith(".temp")],
             f".include {netlist}", f"Vc vddc 0 {tuned.vddc}", f"Vq vddq 0 {tuned.vddq}", *replica(design),
             "Vinp inp vcm dc 0 ac 0.5", "Vinn inn vcm dc 0 ac 0.5 180",
             "Xdut inp inn out1p out1n out2p out2n vddc vddq 0 gmc_biquad", ".control"]
    for k, t in enumerate((TT.temp - 2, TT.temp + 2)):
        lines += [f"option temp={t}", "op", f"ac dec 500 {HOLD_BAND[0] * 100e6:g} {HOLD_BAND[1] * 100e6:g}",
                  f"wrdata t{k}.dat real(v(out1p)-v(out1n)) imag(v(out1p)-v(out1n))", "destroy all"]
    run_ngspice("\n".join(lines + [".endc", ".end"]) + "\n", tmp_path, "dqdt", kit=kit)
    qs = []
    for k in (0, 1):
        frequency, data = read_columns(tmp_path / f"t{k}.dat", 2)
        qs.append(signed_q(frequency, data[:, 0] + 1j * data[:, 1]).q)
    spice = (qs[1] - qs[0]) / 4.0
    print(f"dQ/dT tt: model {model:+.5f}, ngspice {spice:+.5f} per C")
    # same sign, and close enough to catch a factor of 2
    assert model * spice > 0
    assert 0.7 < model / spice < 1.4, (model, spice)


def test_model_drift_from_a_t0_between_the_corners_against_ngspice(tmp_path, kit):
    """One point: ff with bcs caps tuned at 47.5 C by the model, knobs held, schematic netlist (no wiring),
    Q at 47.5 C and at 72.5 C, 25 C later."""
    from dataclasses import replace

    from rubiq.benches import HOLD_BAND
    from rubiq.corners import find_corner
    from rubiq.hold import _point, hold_fits, tuned_at
    from rubiq.response import signed_q
    from rubiq.search import replica
    from rubiq.spice import read_columns, run_ngspice

    root = Path(__file__).parent.parent
    netlist = root / "build" / "netlist" / "gmc_biquad.spice"
    assert netlist.is_file(), "run make netlist before the tests"
    design = load_biquad(root / DESIGN)
    corner = find_corner("ff_hot")
    fits = hold_fits(root / "build" / "rubiq" / "fit", corner)
    t0, t1 = 47.5, 72.5
    tuned = tuned_at(fits, design, corner, t0, 100e6, 10.0, ())
    model = [_point(fits, design, corner, t, tuned.vddc, tuned.vddq, ())[1] for t in (t0, t1)]

    lines = ["* Q drift at held supplies", *[line for line in replace(corner, temp=t0).model_lines()
                                            if not line.startswith(".temp")],
             f".include {netlist}", f"Vc vddc 0 {tuned.vddc}", f"Vq vddq 0 {tuned.vddq}", *replica(design),
             "Vinp inp vcm dc 0 ac 0.5", "Vinn inn vcm dc 0 ac 0.5 180",
             "Xdut inp inn out1p out1n out2p out2n vddc vddq 0 gmc_biquad", ".control"]
    for k, t in enumerate((t0, t1)):
        lines += [f"option temp={t}", "op", f"ac dec 500 {HOLD_BAND[0] * 100e6:g} {HOLD_BAND[1] * 100e6:g}",
                  f"wrdata t{k}.dat real(v(out1p)-v(out1n)) imag(v(out1p)-v(out1n))", "destroy all"]
    run_ngspice("\n".join(lines + [".endc", ".end"]) + "\n", tmp_path, "drift", kit=kit)
    spice = []
    for k in (0, 1):
        frequency, data = read_columns(tmp_path / f"t{k}.dat", 2)
        spice.append(signed_q(frequency, data[:, 0] + 1j * data[:, 1]).q)
    drift_model, drift_spice = model[1] - model[0], spice[1] - spice[0]
    print(f"Q drift ff_bcs from {t0} C to {t1} C: model {drift_model:+.4f}, ngspice {drift_spice:+.4f}")
    assert drift_model == pytest.approx(drift_spice, rel=0.10)


# THE BENCH'S START AND KICKS

@pytest.mark.parametrize("order", [1, -1])
def test_sample_is_kicked_at_its_worst_q_only(order):
    from rubiq.benches import kick_points

    points = [(2.0, 100, 100), (20.0, 101, 100), (30.0, 101, 101), (52.0, 102, 101)][::order]
    rows = [{"q": q} for q in (10.1, 11.6, 9.4, 10.2)][::order]
    assert kick_points(points, rows, 10.0, sample=True) == [(20.0, 101, 100)]
    assert kick_points(points, rows, 10.0, sample=False) == [points[0], (20.0, 101, 100), points[-1]]


def test_law_moves_the_start_by_its_slopes():
    # -0.3 mV/C on VDDC and -0.2 on VDDQ from 27 C to -2.5 C: +4.425 and +2.95 codes
    law = flat(kc=-3e-4, kq=-2e-4)
    assert law.start(TT, 138, 132, 27.0, -2.5) == (142, 135)
    assert law.start(TT, 138, 132, 27.0, 27.0) == (138, 132)


def test_hold_start_moves_only_off_the_corner_temperature(tmp_path):
    from dataclasses import replace

    from rubiq.benches import hold_start
    from rubiq.search import read_start
    from standins import grid_slopes, standin_setup, write_prediction

    prediction = write_prediction(tmp_path / "prediction.json", 138, 132, grid_slopes())
    law = flat(kc=-3e-4, kq=-2e-4, inverse_q_per_code=(0.006, -0.0065))
    bench = standin_setup(tmp_path / "run", [])
    bench.corner_temp = TT.temp
    assert hold_start(bench, law, prediction) == read_start(prediction, TT)
    bench.corner = replace(TT, temp=-2.5)
    moved = hold_start(bench, law, prediction)
    assert (moved.code_c, moved.code_q) == (142, 135)
    assert moved.inverse_q_per_code == pytest.approx((0.006, -0.0065))


def test_hold_fits_keep_only_the_latest_blends():
    from rubiq.hold import BLENDS_KEPT, HoldFits

    fits = HoldFits.__new__(HoldFits)
    fits._blended = {}
    made = []
    fits._blend = lambda t: made.append(t) or ("blend", t)
    for t in range(BLENDS_KEPT + 5):
        assert fits.at(float(t)) == ("blend", float(t))
    assert len(fits._blended) == BLENDS_KEPT and 0.0 not in fits._blended
    # a blend asked for again is kept and not made again
    fits.at(float(BLENDS_KEPT + 4))
    assert made.count(float(BLENDS_KEPT + 4)) == 1
