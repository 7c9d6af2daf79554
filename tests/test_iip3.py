import math
import re
from pathlib import Path

import numpy as np
import pytest

from rubiq.corners import locked_corners
from rubiq.design import load_biquad
from rubiq.iip3 import (AMPLITUDES, FLOOR_MARGIN_DB, Plan, extrapolate, levels, plan_tones, print_iip3, two_tone,
                        window_samples)
from rubiq.spice import SimulationError

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
TT = locked_corners()[0]
INPUTS = [20 * math.log10(a) for a in AMPLITUDES]


def db(value):
    return 20 * math.log10(value)


# TONE PLAN

def test_tones_on_the_bins_around_the_target():
    plan = plan_tones(100e6, 10)
    # 600 ns window: 1.667 MHz bins, fc - BW/6 and fc + BW/6 on bins 59 and 61, IM3 on 57 and 63
    assert plan.window * plan.step == pytest.approx(600e-9)
    assert (plan.low, plan.high, plan.products) == (59, 61, (57, 63))
    assert plan.tones == pytest.approx((98.3333e6, 101.6667e6), rel=1e-5)
    assert [p * plan.bin_hz for p in plan.products] == pytest.approx([95e6, 105e6])


@pytest.mark.parametrize("below_edge, passed", [(8, True), (7, False)])
def test_tones_and_floor_bins_either_side_of_the_window_edge(below_edge, passed):
    # at Q 1000 the tones sit one bin either side of the centre, and the floor is read up to 7 bins above it,
    # which must stay under the last bin of the window, window / 2 - 1 (1499 at 3000 samples)
    window = plan_tones(100e6, 10).window
    centre = window // 2 - below_edge
    fc = centre / (window * plan_tones(100e6, 10).step)
    if passed:
        assert plan_tones(fc, 1000).products[1] + 4 == window // 2 - 1
    else:
        with pytest.raises(SimulationError):
            plan_tones(fc, 1000)


# SPECTRUM

SMALL = Plan(step=1e-9, settle=0, window=64, low=13, high=15)


def waveform(parts):
    n = np.arange(SMALL.window)
    return sum(a * np.cos(2 * np.pi * b * n / SMALL.window + 0.3 * b) for b, a in parts.items())


@pytest.mark.parametrize("swap", [False, True])
def test_levels_read_each_bin_in_either_order(swap):
    tones, products = (0.5, 0.25), (2e-3, 1e-3)
    if swap:
        tones, products = tones[::-1], products[::-1]
    # an IM5 product on bin 9 is no floor, an empty bin 16 is
    samples = waveform({13: tones[0], 15: tones[1], 11: products[0], 17: products[1], 9: 1e-4, 16: 1e-5})
    found = levels(samples, SMALL)
    assert found["tone_low"] == pytest.approx(db(tones[0]), abs=1e-6)
    assert found["tone_high"] == pytest.approx(db(tones[1]), abs=1e-6)
    assert found["im3_low"] == pytest.approx(db(products[0]), abs=1e-6)
    assert found["im3_high"] == pytest.approx(db(products[1]), abs=1e-6)
    assert found["floor"] == pytest.approx(-100, abs=1e-3)


# EXTRAPOLATION

def rows(iip3=-6.0, slopes=(3.0, 3.0), gaps=(0.0, 0.0), tone_gaps=(0.0, 0.0), floor=-200.0, gain_db=0.0):
    """Levels at both drive levels: IM3 on lines of the given slopes through the IIP3 at the first level, the
    lower product gaps[0] dB and the upper gaps[1] dB below the worse, tones likewise."""
    measured = []
    for x in INPUTS:
        worst = 3 * INPUTS[0] - 2 * iip3 + gain_db
        measured.append({"tone_low": x + gain_db - tone_gaps[0], "tone_high": x + gain_db - tone_gaps[1],
                         "im3_low": worst + slopes[0] * (x - INPUTS[0]) - gaps[0],
                         "im3_high": worst + slopes[1] * (x - INPUTS[0]) - gaps[1], "floor": floor})
    return measured


def test_iip3_of_a_known_line():
    result = extrapolate(AMPLITUDES, rows(iip3=-6.0, gain_db=1.5))
    assert result["iip3_dbv"] == pytest.approx(-6.0, abs=1e-9)
    assert result["points"] == pytest.approx([-6.0, -6.0], abs=1e-9)
    assert result["slope"] == pytest.approx(3.0, abs=1e-9)


@pytest.mark.parametrize("gaps", [(0.0, 1.6), (1.6, 0.0)])
def test_larger_im3_counts_in_either_order(gaps):
    assert extrapolate(AMPLITUDES, rows(iip3=-6.0, gaps=gaps))["iip3_dbv"] == pytest.approx(-6.0, abs=1e-9)


@pytest.mark.parametrize("tone_gaps", [(0.0, 0.5), (0.5, 0.0)])
def test_smaller_tone_counts_in_either_order(tone_gaps):
    # the worse tone is 0.5 dB down, which lowers IIP3 by 0.25 dB
    result = extrapolate(AMPLITUDES, rows(iip3=-6.0, tone_gaps=tone_gaps))
    assert result["iip3_dbv"] == pytest.approx(-6.25, abs=1e-9)


@pytest.mark.parametrize("slope, passed", [(2.49, False), (2.51, True), (3.49, True), (3.51, False)])
def test_slope_either_side_of_its_limits(slope, passed):
    measured = rows(slopes=(slope, slope))
    if passed:
        assert extrapolate(AMPLITUDES, measured)["slope"] == pytest.approx(slope, abs=1e-9)
    else:
        with pytest.raises(SimulationError, match="dB/dB"):
            extrapolate(AMPLITUDES, measured)


@pytest.mark.parametrize("slopes", [(3.3, 2.8), (2.8, 3.3)])
def test_slope_farther_from_3_is_printed_in_either_order(slopes):
    assert extrapolate(AMPLITUDES, rows(slopes=slopes))["slope"] == pytest.approx(3.3, abs=1e-9)


@pytest.mark.parametrize("slopes", [(3.0, 3.6), (3.6, 3.0), (2.4, 3.0), (3.0, 2.4)])
def test_either_product_off_its_slope_fails(slopes):
    with pytest.raises(SimulationError, match="dB/dB"):
        extrapolate(AMPLITUDES, rows(slopes=slopes))


@pytest.mark.parametrize("margin, passed", [(FLOOR_MARGIN_DB - 0.1, False), (FLOOR_MARGIN_DB + 0.1, True)])
@pytest.mark.parametrize("gaps", [(0.0, 3.0), (3.0, 0.0)])
def test_im3_either_side_of_the_floor_margin(margin, passed, gaps):
    # the weaker product at the lower drive sits margin dB above the floor
    weakest = 3 * INPUTS[0] + 12.0 - max(gaps)
    measured = rows(iip3=-6.0, gaps=gaps, floor=weakest - margin)
    if passed:
        extrapolate(AMPLITUDES, measured)
    else:
        with pytest.raises(SimulationError, match="floor"):
            extrapolate(AMPLITUDES, measured)


@pytest.mark.parametrize("amplitudes, passed", [((0.01, 0.0197), False), ((0.01, 0.02), True), ((0.02, 0.01), False),
                                                ((0.01,), False)])
def test_drive_levels_at_least_6_db_apart_and_rising(amplitudes, passed):
    measured = [{"tone_low": db(a), "tone_high": db(a), "im3_low": 3 * db(a) + 12, "im3_high": 3 * db(a) + 12,
                 "floor": -300.0} for a in amplitudes]
    if passed:
        assert extrapolate(amplitudes, measured)["iip3_dbv"] == pytest.approx(-6.0, abs=1e-9)
    else:
        with pytest.raises(SimulationError):
            extrapolate(amplitudes, measured)


# TRANSIENT OUTPUT

GRID = Plan(step=1e-9, settle=4, window=8, low=1, high=3)


def test_samples_on_the_grid_are_read():
    samples = window_samples(CASES / "iip3_good.dat", GRID)
    assert len(samples) == 8 and samples[0] == pytest.approx(1e-3)


@pytest.mark.parametrize("case", ["iip3_short.dat", "iip3_off_grid.dat", "iip3_garbled.dat", "iip3_nan.dat",
                                  "iip3_empty.dat", "iip3_missing.dat", "iip3_late.dat"])
def test_missing_or_garbled_transient_fails(case):
    with pytest.raises(SimulationError):
        window_samples(CASES / case, GRID)


# STAND-INS OF KNOWN NONLINEARITY

def standin(folder, kit, a1, a3=0.0, a5=0.0):
    """The two-tone deck on a memoryless polynomial in place of the block, driven as the bench drives it."""
    netlist = folder / "standin.spice"
    netlist.write_text(f".param a1={a1} a3={a3} a5={a5}\n.include {CASES / 'iip3_polynomial.spice'}\n")
    design = load_biquad(ROOT / "design" / "gmc_biquad.toml")
    header = "\n".join(TT.model_lines())
    return two_tone(header, netlist, design, 1.0, 1.0, plan_tones(100e6, 10), folder, kit=kit)


@pytest.mark.parametrize("a1, a3", [(0.8, -4 / 3 * 0.8), (1.25, 20.0)])
def test_cubic_standin_against_hand_values(tmp_path, kit, a1, a3):
    result = standin(tmp_path, kit, a1, a3)
    # y = a1 x + a3 x^3 with two tones of amplitude A: each tone a1 A + 9/4 a3 A^3, each IM3 3/4 |a3| A^3
    for a, row in zip(AMPLITUDES, result["levels"]):
        for name in ("tone_low", "tone_high"):
            assert row[name] == pytest.approx(db(abs(a1 * a + 9 / 4 * a3 * a ** 3)), abs=0.05)
        for name in ("im3_low", "im3_high"):
            assert row[name] == pytest.approx(db(0.75 * abs(a3) * a ** 3), abs=0.05)
    exact = [db(a) + (db(abs(a1 * a + 9 / 4 * a3 * a ** 3)) - db(0.75 * abs(a3) * a ** 3)) / 2 for a in AMPLITUDES]
    hand = db(math.sqrt(4 / 3 * abs(a1 / a3)))
    print(f"cubic stand-in a1 {a1} a3 {a3}: iip3 {result['iip3_dbv']:.4f} dBV, with compression "
          f"{sum(exact) / 2:.4f}, small-signal {hand:.4f}, slope {result['slope']:.4f}")
    assert result["iip3_dbv"] == pytest.approx(sum(exact) / 2, abs=0.02)
    assert result["iip3_dbv"] == pytest.approx(hand, abs=0.1)
    assert result["slope"] == pytest.approx(3.0, abs=0.02)


def test_fifth_order_standin_gives_no_number(tmp_path, kit):
    with pytest.raises(SimulationError, match=r"rises at 4\.9|rises at 5\.0"):
        standin(tmp_path, kit, 1.0, a5=1e4)


def test_linear_standin_gives_no_number(tmp_path, kit):
    # no IM3 above the floor of the transient
    with pytest.raises(SimulationError, match="floor"):
        standin(tmp_path, kit, 1.0)


def test_missing_netlist_fails(tmp_path, kit):
    design = load_biquad(ROOT / "design" / "gmc_biquad.toml")
    with pytest.raises(SimulationError):
        two_tone("\n".join(TT.model_lines()), tmp_path / "absent.spice", design, 1.0, 1.0, plan_tones(100e6, 10),
                 tmp_path, kit=kit)


# PRINTED FIGURES

def test_printed_lines_are_names_and_numbers(capsys):
    result = {**extrapolate(AMPLITUDES, rows(iip3=-6.0, gaps=(0.0, 1.0))), "plan": plan_tones(100e6, 10),
              "amplitudes": list(AMPLITUDES), "levels": rows(iip3=-6.0, gaps=(0.0, 1.0)), "vddc": 1.076,
              "vddq": 1.066, "code_c": 138, "code_q": 133}
    print_iip3(result)
    lines = capsys.readouterr().out.splitlines()
    printed = dict(re.fullmatch(r"(\w+) = (\S+)", line).groups() for line in lines)
    assert len(printed) == len(lines)
    assert float(printed["iip3_dbv"]) == pytest.approx(-6.0, abs=1e-3)
    assert float(printed["slope"]) == pytest.approx(3.0, abs=1e-3)
    assert float(printed["drive1_im3_high_dbv"]) == pytest.approx(rows(gaps=(0.0, 1.0))[1]["im3_high"], abs=1e-3)
    assert (printed["vddc_code"], printed["vddq_code"]) == ("138", "133")
