from pathlib import Path

import numpy as np
import pytest

from rubiq.benches import worst_point
from rubiq.corners import locked_corners
from rubiq.design import DesignError, load_biquad
from rubiq.hold import BUDGET_SHARE, CornerHold, HoldPoint, band_figures, hold_rules
from rubiq.law import Law, hold_points, hold_range, law_codes, read_law, step_temperatures, write_law

TT = locked_corners()[0]
DESIGN = "design/gmc_biquad.toml"


def flat(kc=0.0, kq=0.0):
    return Law((100,), (kc,), (kq,))


# LAW IN CODES

@pytest.mark.parametrize("moved, codes", [(0.499, 0), (0.5, 1), (-0.499, 0), (-0.5, -1), (1.501, 2)])
def test_law_rounds_to_the_nearest_code_halves_away(moved, codes):
    # kc (T - T0) / step = moved after 10 C
    law = flat(kc=moved * TT.knob_step / 10, kq=-moved * TT.knob_step / 10)
    assert law_codes(law, TT, 100, 100, 27.0, 37.0) == (100 + codes, 100 - codes)


def test_law_codes_stay_inside_the_window():
    law = flat(kc=1e-3, kq=-1e-3)
    assert law_codes(law, TT, TT.codes - 1, 1, 27.0, 52.0) == (TT.codes, 0)


@pytest.mark.parametrize("code, expected", [(40, (-3e-4, -1e-4)), (50, (-3e-4, -1e-4)), (100, (-2e-4, -1.5e-4)),
                                         (150, (-1e-4, -2e-4)), (175, (-0.5e-4, -1e-4)), (250, (0.0, 0.0))])
def test_slopes_are_straight_between_the_nodes_and_flat_beyond(code, expected):
    law = Law((50, 150, 200), (-3e-4, -1e-4, 0.0), (-1e-4, -2e-4, 0.0))
    kc, kq = law.slopes(code)
    assert kc == pytest.approx(expected[0], abs=1e-12) and kq == pytest.approx(expected[1], abs=1e-12)


@pytest.mark.parametrize("t0, expected", [(27.0, (2.0, 52.0)), (-40.0, (-40.0, -15.0)), (125.0, (100.0, 125.0)),
                                          (-30.0, (-40.0, -5.0))])
def test_hold_range_is_clamped_to_the_temperature_range(t0, expected):
    assert hold_range(t0, 25.0) == expected


def test_code_steps_of_both_knobs():
    # 0.2 mV/C on a 2 mV step: a code every 10 C, half way between whole codes; 0.4 mV/C every 5 C
    law = flat(kc=2e-4, kq=-4e-4)
    found = step_temperatures(law, TT, 100, 27.0, 2.0, 52.0)
    assert found == [4.5, 9.5, 12.0, 14.5, 19.5, 22.0, 24.5, 29.5, 32.0, 34.5, 39.5, 42.0, 44.5, 49.5]


def test_no_step_without_a_slope():
    assert step_temperatures(flat(), TT, 100, 27.0, 2.0, 52.0) == []


# THE BENCH'S POINTS ON A KNOWN SAWTOOTH

def sawtooth_q(law, t0, t, code_q0=100):
    """Stand-in: Q rises 0.05 per C with the knobs held, and each VDDQ code moves it by -0.6."""
    _, code_q = law_codes(law, TT, 100, code_q0, t0, t)
    return 10 + 0.05 * (t - t0) - 0.6 * (code_q - code_q0)


def test_points_find_the_sawtooth_peak_that_even_points_miss():
    # one VDDQ code every 12 C: Q climbs 0.6 over each tooth and drops back at the step
    law = flat(kq=TT.knob_step / 12)
    t0 = 27.0
    fine = np.linspace(2.0, 52.0, 50001)
    true_max = max(sawtooth_q(law, t0, t) for t in fine)
    # the bench measures each point at its temperature with its codes
    points = hold_points(law, TT, 100, 100, t0, 25.0)
    found = max(10 + 0.05 * (t - t0) - 0.6 * (code_q - 100) for t, _, code_q in points)
    even = max(sawtooth_q(law, t0, t) for t in np.linspace(2.0, 52.0, 5))
    assert found == pytest.approx(true_max, abs=1e-3)
    # the peak lies between two of five evenly spaced points, which read low
    assert even < true_max - 0.1


def test_points_hold_both_sides_of_each_step():
    law = flat(kq=TT.knob_step / 12)
    points = hold_points(law, TT, 100, 100, 27.0, 25.0)
    steps = step_temperatures(law, TT, 100, 27.0, 2.0, 52.0)
    assert [p[0] for p in points] == [2.0] + [t for t in steps for _ in (0, 1)] + [52.0]
    for k in range(len(steps)):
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
    budget = [r for r in hold_rules([held(factor * limit)]) if r.rule == "hold_budget"][0]
    assert budget.passed == passed


@pytest.mark.parametrize("q_min, q_max, passed", [(8.001, 11.999, True), (7.999, 10.0, False), (10.0, 12.001, False)])
def test_q_band_either_side_of_its_edges(q_min, q_max, passed):
    band = [r for r in hold_rules([held(0.0, q_min, q_max)]) if r.rule == "q_hold"][0]
    assert band.passed == passed


# THE LAW IN THE DESIGN FILE

def test_law_written_and_read_back(tmp_path):
    path = tmp_path / "design.toml"
    path.write_text(Path(DESIGN).read_text())
    law = Law((44, 138, 215), (-3e-4, -2.25e-4, -5.5e-5), (-1e-4, -1.75e-4, -7.5e-6))
    write_law(path, law)
    write_law(path, law)
    assert read_law(path) == law
    assert path.read_text().count("[gmc_biquad.hold]") == 1
    assert load_biquad(path).fingers == load_biquad(DESIGN).fingers


@pytest.mark.parametrize("table", ["", "[gmc_biquad.hold]\nnodes = [100, 200]\nkc = [1e-4]\nkq = [0, 0]\n",
                                   "[gmc_biquad.hold]\nnodes = [100]\nkc = ['a']\nkq = [0]\n",
                                   "[gmc_biquad.hold]\nnodes = [100]\nkq = [0]\n",
                                   "[gmc_biquad.hold]\nnodes = [100]\nkc = [nan]\nkq = [0]\n",
                                   "[gmc_biquad.hold]\nnodes = [200, 100]\nkc = [0, 0]\nkq = [0, 0]\n",
                                   "[gmc_biquad.hold]\nnodes = []\nkc = []\nkq = []\n"])
def test_missing_or_garbled_law_fails(tmp_path, table):
    text = Path(DESIGN).read_text()
    text = text[:text.index("[gmc_biquad.hold]")] if "[gmc_biquad.hold]" in text else text
    path = tmp_path / "design.toml"
    path.write_text(text + "\n" + table)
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
