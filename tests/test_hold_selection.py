import re
import shutil
from dataclasses import replace
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

import rubiq.benches as benches
from rubiq.benches import (FIXED_BAND, FIXED_POINTS, HOLD_BAND, hold_bench, hold_figures, hold_reading, hold_row, hold_spans, kick_points,
                           kick_rings, merged, print_hold, worst_point)
from rubiq.cli import _print_hold
from rubiq.corners import locked_corners
from rubiq.hold import Band, CornerHold, HoldPoint, band_figures, hold_rules
from rubiq.law import Entry, Law
from rubiq.response import ResponseError
from rubiq.search import Setup
from rubiq.spice import SimulationError

CASES = Path(__file__).parent / "cases"
TT = locked_corners()[0]
FC = 100e6


def rows_of(*qs):
    return [{"q": q} for q in qs]


def printed_lines(capsys):
    return dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())


# WORST POINT

@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("qs, worst", [
    ((12.5, 8.5), 12.5),  # 1/10 - 1/12.5 = 0.0200 lies farther than 1/8.5 - 1/10 = 0.0176
    ((11.9, 8.5), 8.5),  # 0.0160 against 0.0176
    ((-200.0, 7.0), -200.0),  # a latched point lies farther than any positive Q
])
def test_worst_point_in_either_order(qs, worst, order):
    rows = rows_of(*qs[::order])
    assert rows[worst_point(rows, 10.0)]["q"] == worst


def test_worst_point_is_taken_against_the_target_given():
    # 4.4 lies farther from 1/10 than 12 does (0.127 against 0.017), and nearer to 1/6 (0.061 against 0.083)
    assert worst_point(rows_of(4.4, 12.0), 10.0) == 0
    assert worst_point(rows_of(4.4, 12.0), 6.0) == 1


@pytest.mark.parametrize("rows, error", [([], ValueError), ([{"fc": FC}], KeyError), (rows_of("9.5", 10.2), TypeError)])
def test_worst_point_of_missing_or_garbled_rows_fails(rows, error):
    with pytest.raises(error):
        worst_point(rows, 10.0)


# KICKED POINTS

POINTS = [(2.0, 138, 131), (9.0, 138, 131), (9.0, 138, 132), (33.0, 138, 133), (52.0, 138, 135)]


@pytest.mark.parametrize("worst", range(len(POINTS)))
def test_kicks_at_both_ends_and_the_worst(worst):
    rows = rows_of(*[12.5 if k == worst else 10.1 for k in range(len(POINTS))])
    assert kick_points(POINTS, rows, 10.0, sample=False) == [POINTS[0], POINTS[worst], POINTS[-1]]
    assert kick_points(POINTS, rows, 10.0, sample=True) == [POINTS[worst]]


def test_kicks_of_rows_without_points_fail():
    with pytest.raises(ValueError):
        kick_points(POINTS, [], 10.0, sample=False)


# SPANS OF A RUN

@pytest.mark.parametrize("temp, seed, names", [
    (27.0, None, ["hold", "wide"]),
    (27.0, 0, ["hold"]),
    (27.0, 14, ["hold"]),
    (27.0 + 1e-9, None, ["hold"]),  # just off the corner's own temperature
    (-2.5, None, ["hold"]),
    (-2.5, 20, ["hold"]),
])
def test_whole_range_only_from_the_corner_temperature_without_mismatch(temp, seed, names):
    spans = hold_spans(replace(TT, temp=temp), 27.0, seed)
    assert list(spans) == names
    assert spans["hold"] == 25.0 and spans.get("wide", 165.0) == 165.0


@pytest.mark.parametrize("params, error", [({}, KeyError), ({"hold_c": "twenty"}, ValueError)])
def test_spans_without_a_readable_hold_c_fail(params, error):
    with pytest.raises(error):
        hold_spans(replace(TT, params=params), 27.0, None)


@pytest.mark.parametrize("order", [1, -1])
def test_points_of_both_spans_merged_once_in_temperature_order(order):
    lists = {"hold": [(9.0, 138, 132), (2.0, 138, 131)][::order], "wide": [(9.0, 138, 132), (-40.0, 138, 127)]}
    assert merged(lists) == [(-40.0, 138, 127), (2.0, 138, 131), (9.0, 138, 132)]


# ONE MEASURED POINT

def write_sweep(path, fc, q, low=HOLD_BAND[0] * FC, high=HOLD_BAND[1] * FC):
    """A second-order bandpass at 500 points a decade, written as wrdata writes real and imaginary parts."""
    frequency = 10 ** np.arange(np.log10(low), np.log10(high), 1 / 500)
    s = 1j * frequency / fc
    response = (s / abs(q)) / (s * s + s / q + 1)
    path.write_text("".join(f"{f:.10e} {v.real:.10e} {f:.10e} {v.imag:.10e}\n" for f, v in zip(frequency, response)))


def test_reading_of_a_point(tmp_path):
    write_sweep(tmp_path / "point3.dat", 101e6, 10.5)
    reading = hold_reading(tmp_path, 3, 33.0, FC)
    assert reading.fc == pytest.approx(101e6, rel=1e-3) and reading.q == pytest.approx(10.5, rel=2e-3)


@pytest.mark.parametrize("fc, found", [(123.5e6, True), (126.5e6, False), (81e6, True), (79e6, False)])
def test_peak_just_inside_or_past_the_sweep(tmp_path, fc, found):
    write_sweep(tmp_path / "point0.dat", fc, 40.0)
    if found:
        assert hold_reading(tmp_path, 0, 2.0, FC).fc == pytest.approx(fc, rel=2e-3)
    else:
        with pytest.raises(SimulationError, match="no resonance peak at 2 C between 8e"):
            hold_reading(tmp_path, 0, 2.0, FC)


@pytest.mark.parametrize("case, error, message", [
    ("knob_no_peak.dat", SimulationError, "no resonance peak"),
    ("wrdata_garbled.dat", SimulationError, "unreadable"),
    ("wrdata_empty.dat", SimulationError, "unreadable|expected"),
    ("hold_point_nan.dat", ResponseError, "not a finite number"),
    (None, SimulationError, "no data written"),
])
def test_missing_or_garbled_point_fails(tmp_path, case, error, message):
    if case:
        shutil.copy(CASES / case, tmp_path / "point0.dat")
    with pytest.raises(error, match=message):
        hold_reading(tmp_path, 0, 2.0, FC)


# ROWS AND THE LATCH

def reading(q, fc=99.2e6):
    return SimpleNamespace(fc=fc, q=q)


@pytest.mark.parametrize("held_mv, q, expected", [
    (99.5, 10.4, 10.4),
    (100.0, 10.4, 10.4),  # exactly at the limit: still a filter
    (100.5, 10.4, -10.4),
    (99.5, -9.6, -9.6),
    (100.5, -9.6, -9.6),
])
def test_latched_point_reads_negative_q(held_mv, q, expected):
    assert hold_row(TT, (33.0, 138, 133), reading(q), held_mv)["q"] == expected


def test_row_holds_the_point_and_its_knob_voltages():
    row = hold_row(TT, (45.0, 140, 133), reading(9.7), 2.5)
    assert row == {"temp": 45.0, "vddc": 1.08, "vddq": 1.066, "fc": 99.2e6, "q": 9.7, "held_mv": 2.5}


def test_row_without_a_reading_fails():
    with pytest.raises(AttributeError):
        hold_row(TT, (45.0, 140, 133), None, 2.5)


# RINGING AND THE FIGURES OF A SPAN

# ring1, ring2, common modes at the kick and the end, held outputs (V); the other columns lie far above
def transient(ring1, ring2):
    return (ring1, ring2, 0.61, 0.62, 0.63, 0.64, 0.065, 0.066)


@pytest.mark.parametrize("order", [1, -1])
def test_ringing_of_each_kick_is_the_larger_output(order):
    kicks = [(2.0, 138, 131), (45.0, 138, 134)][::order]
    rows = [transient(3e-4, 1e-4), transient(2e-4, 5e-4)][::order]
    rings = kick_rings(kicks, rows)
    assert rings[2.0, 138, 131] == pytest.approx(0.3) and rings[45.0, 138, 134] == pytest.approx(0.5)


ROWS = [{"temp": 2.0, "fc": 99.3e6, "q": 10.4}, {"temp": 9.0, "fc": 101.1e6, "q": 9.3},
        {"temp": 9.0, "fc": 98.6e6, "q": 11.6}, {"temp": 52.0, "fc": 100.2e6, "q": 10.1}]
KICKED = [(2.0, 138, 131), (9.0, 138, 132), (52.0, 138, 135)]
RINGS = {(-40.0, 138, 127): 0.9, (2.0, 138, 131): 0.2, (9.0, 138, 132): 0.4, (52.0, 138, 135): 0.3}


@pytest.mark.parametrize("order", [1, -1])
def test_figures_of_a_span_in_either_order(order):
    figures = hold_figures(27.0, 25.0, ROWS[::order], KICKED[::order], RINGS, FC)
    assert (figures["low"], figures["high"]) == (2.0, 52.0)
    assert figures["rows"] == ROWS[::order]
    assert figures["kicked"] == [2.0, 9.0, 52.0][::order] and figures["rings"] == [0.2, 0.4, 0.3][::order]
    assert figures["q_min"] == 9.3 and figures["q_max"] == 11.6
    # 1.4% below fc lies farther than 1.1% above
    assert figures["fc_error_pct"] == pytest.approx(1.4)
    # the ringing of this span's own kicks, not of the -40 C kick of the whole range
    assert figures["ringing_mv"] == 0.4


@pytest.mark.parametrize("order", [1, -1])
def test_fc_error_above_the_target_in_either_order(order):
    rows = [{"q": 10.0, "fc": 99.0e6}, {"q": 10.0, "fc": 102.5e6}][::order]
    assert hold_figures(27.0, 25.0, rows, KICKED, RINGS, FC)["fc_error_pct"] == pytest.approx(2.5)


@pytest.mark.parametrize("t0, span, low, high", [(-30.0, 25.0, -40.0, -5.0), (110.0, 25.0, 85.0, 125.0),
                                                 (27.0, 165.0, -40.0, 125.0)])
def test_span_is_clamped_to_the_temperature_range(t0, span, low, high):
    figures = hold_figures(t0, span, ROWS, KICKED, RINGS, FC)
    assert (figures["low"], figures["high"]) == (low, high)


@pytest.mark.parametrize("rows, kicked, rings, error", [
    ([], KICKED, RINGS, ValueError),
    (ROWS, [], RINGS, ValueError),
    (ROWS, KICKED + [(45.0, 138, 134)], RINGS, KeyError),
    ([{"q": 10.0}], KICKED, RINGS, KeyError),
])
def test_figures_of_missing_rows_or_kicks_fail(rows, kicked, rings, error):
    with pytest.raises(error):
        hold_figures(27.0, 25.0, rows, kicked, rings, FC)


def test_kick_without_its_transient_fails():
    kicks = [(2.0, 138, 131), (9.0, 138, 132), (52.0, 138, 135)]
    rings = kick_rings(kicks, [transient(1e-4, 2e-4), transient(2e-4, 1e-4)])
    with pytest.raises(KeyError):
        hold_figures(27.0, 25.0, ROWS, kicks, rings, FC)


# THE PRINTED FIGURES

def part(kicked, rings, q_min=9.3, q_max=11.6):
    return {"low": 2.0, "high": 52.0, "rows": [{"temp": 2.0, "vddc": 1.076, "vddq": 1.062, "fc": 99.3e6, "q": 10.4}],
            "kicked": kicked, "rings": rings, "q_min": q_min, "q_max": q_max, "fc_error_pct": 1.4,
            "ringing_mv": max(rings)}


def result(**parts):
    return {"t0": 27.0, "code_c": 138, "code_q": 133, "law": (-2.3e-4, -1.7e-4), "tuning": SimpleNamespace(sweeps=4),
            **parts}


def test_printed_figures_of_both_spans(capsys):
    print_hold(result(hold=part([2.0, 45.0, 52.0], [0.2, 0.5, 0.3]),
                      wide=part([-40.0, 45.0, 125.0], [0.7, 0.5, 0.6], q_min=7.9, q_max=12.4)))
    found = printed_lines(capsys)
    assert {name: found[name] for name in ("t0", "vddc_code", "vddq_code", "ac_sweeps", "kc_mv_per_c",
                                           "kq_mv_per_c")} == {"t0": "27", "vddc_code": "138", "vddq_code": "133",
                                                               "ac_sweeps": "4", "kc_mv_per_c": "-0.2300",
                                                               "kq_mv_per_c": "-0.1700"}
    for prefix, temps, rings in (("", ("2.000", "45.000", "52.000"), ("0.2", "0.5", "0.3")),
                                 ("wide_", ("-40.000", "45.000", "125.000"), ("0.7", "0.5", "0.6"))):
        for kick, temp, ring in zip(("low", "worst", "high"), temps, rings):
            assert found[f"{prefix}kick_{kick}_temp"] == temp and found[f"{prefix}kick_{kick}_mv"] == ring
        assert found[f"{prefix}point0_temp"] == "2.000" and found[f"{prefix}point0_q"] == "10.4000"
        assert found[f"{prefix}point0_vddc"] == "1.076" and found[f"{prefix}point0_vddq"] == "1.062"
        assert found[f"{prefix}point0_fc_mhz"] == "99.3000"
        assert found[f"{prefix}t_low"] == "2" and found[f"{prefix}t_high"] == "52"
        assert found[f"{prefix}fc_error_pct"] == "1.4000"
    assert (found["q_min"], found["q_max"], found["ringing_mv"]) == ("9.3000", "11.6000", "0.5")
    assert (found["wide_q_min"], found["wide_q_max"], found["wide_ringing_mv"]) == ("7.9000", "12.4000", "0.7")


def test_printed_figures_of_a_sample(capsys):
    print_hold(result(hold=part([45.0], [0.5])))
    found = printed_lines(capsys)
    assert [name for name in found if "kick" in name] == ["kick_worst_temp", "kick_worst_mv"]
    assert found["kick_worst_temp"] == "45.000" and found["kick_worst_mv"] == "0.5"
    assert not [name for name in found if name.startswith("wide_")]


def test_printed_kicks_keep_an_end_that_is_also_the_worst(capsys):
    # as the ss_cold run printed it: the cold end is the worst point as well
    print_hold(result(hold=part([-40.0, -40.0, -15.0], [7.656e-4, 7.656e-4, 7.029e-4])))
    found = printed_lines(capsys)
    assert found["kick_low_temp"] == found["kick_worst_temp"] == "-40.000"
    assert found["kick_high_temp"] == "-15.000" and found["kick_high_mv"] == "0.0007029"


@pytest.mark.parametrize("broken", ["law", "q_min", "kicked"])
def test_printing_a_result_with_a_figure_missing_fails(broken):
    found = result(hold=part([45.0], [0.5]))
    del (found if broken == "law" else found["hold"])[broken]
    with pytest.raises(KeyError):
        print_hold(found)


@pytest.mark.xfail(strict=True, reason="print_hold skips a missing hold span as it skips a missing wide one, so a "
                                       "result without its hold figures prints none and does not fail")
def test_printing_a_result_without_its_hold_span_fails():
    with pytest.raises(KeyError):
        print_hold(result(wide=part([-40.0, 45.0, 125.0], [0.7, 0.5, 0.6])))


# THE BENCH ON A STAND-IN SIMULATOR

LAW = Law((Entry(27.0, "tt_typ", 138, 133, 0.0, TT.knob_step / 12, (6e5, 0.0), (0.007, -0.007)),))
LATCHED = {45.0: 150.0, -27.0: 150.0, 9.0: 100.0}  # held output in mV by temperature


class StandIn:
    """Answers the hold bench's AC and kick decks. Q is 10 at 27 C on VDDQ code 133, rises 0.05 per C and falls
    0.6 per code, except 12.5 at 33 C on that code and 7.5 at -27 C. fc moves 0.02% per C about 40 C, and the
    ringing of each output follows the temperature."""

    def __init__(self, corner, latched=LATCHED, missing=(), no_peak=(), fixed_no_peak=()):
        self.corner, self.latched, self.missing, self.no_peak = corner, latched, missing, no_peak
        self.fixed_no_peak = fixed_no_peak

    def q(self, t, vddq):
        code_q = round((vddq - self.corner.vknob_min) / self.corner.knob_step)
        return (12.5 if (t, code_q) == (33.0, 133) else 7.5 if t == -27.0 else
                10 + 0.05 * (t - 27.0) - 0.6 * (code_q - 133))

    def __call__(self, deck, folder, name="deck", **_):
        log, t, vddq = [], None, None
        for line in deck.splitlines():
            if line.startswith("option temp="):
                t = float(line.split("=")[1])
            elif line.startswith("alter vq dc = "):
                vddq = float(line.split("= ")[1])
            elif match := re.match(r"print (held\d+)", line):
                log.append(f"{match[1]} = {self.latched.get(t, 1.0)}")
            elif (match := re.match(r"wrdata (point\d+\.dat)", line)) and match[1] not in self.missing:
                fc = 1.5 * FC if t in self.no_peak else FC * (1 + 2e-4 * (t - 40.0))
                write_sweep(Path(folder) / match[1], fc, self.q(t, vddq))
            elif match := re.match(r"wrdata (fixed\d+\.dat)", line):
                # the law-off sweep spans 0.3 to 3 fc; a peak beyond it gives no reading
                fc = 4 * FC if t in self.fixed_no_peak else FC * (1 + 2e-3 * (t - 40.0))
                write_sweep(Path(folder) / match[1], fc, self.q(t, vddq), *(share * FC for share in FIXED_BAND))
            elif (match := re.match(r"meas tran (kick\d+)_(\w+) ", line)) and match[1] not in self.missing:
                value = {"ring1": 1e-6 * (200 - t), "ring2": 1e-6 * (100 + 2 * t)}.get(match[2], 0.6)
                log.append(f"{match[1]}_{match[2]} = {value}")
        return "\n".join(log) + "\n"


def run_bench(monkeypatch, tmp_path, temp=27.0, seed=None, tuned_at=None, **standin):
    corner = replace(TT, temp=temp)
    tuning = SimpleNamespace(point=SimpleNamespace(temp=temp if tuned_at is None else tuned_at, code_c=138,
                                                   code_q=133), sweeps=4)
    monkeypatch.setattr(benches, "read_law", lambda path: LAW)
    monkeypatch.setattr(benches, "hold_start", lambda bench, law, prediction: None)
    monkeypatch.setattr(benches, "tune_block", lambda bench, prediction, start: tuning)
    monkeypatch.setattr(benches, "bench_lines", lambda netlist, design, kick_at=None: [])
    monkeypatch.setattr(benches, "run_ngspice", StandIn(corner, **standin))
    bench = Setup(corner, None, "* stand-in header", "block.spice", tmp_path, TT.temp, seed)
    return hold_bench(bench, "design.toml", "prediction.json")


def test_bench_kicks_the_ends_and_the_worst_of_each_span(monkeypatch, tmp_path):
    found = run_bench(monkeypatch, tmp_path)
    hold, wide = found["hold"], found["wide"]
    # latched at 45 C (Q -9.7) in the hold range and at -27 C (Q -7.5) in the whole range
    assert hold["kicked"] == [2.0, 45.0, 52.0] and wide["kicked"] == [-40.0, -27.0, 125.0]
    qs = {(r["temp"], round(r["vddq"], 3)): r["q"] for r in hold["rows"]}
    assert qs[45.0, TT.volts(135)] == pytest.approx(-9.7, abs=0.02)
    assert qs[9.0, TT.volts(131)] == pytest.approx(10.3, abs=0.02)
    # the other side of 45 C reads -10.3, lower but nearer 1/10
    assert hold["q_min"] == pytest.approx(-10.3, abs=0.02) and hold["q_max"] == pytest.approx(12.5, abs=0.03)
    assert wide["q_min"] == pytest.approx(-10.3, abs=0.02) and wide["q_max"] == pytest.approx(12.5, abs=0.03)
    # fc 0.76% low at 2 C, 1.7% high at 125 C
    assert hold["fc_error_pct"] == pytest.approx(0.76, abs=0.01)
    assert wide["fc_error_pct"] == pytest.approx(1.7, abs=0.01)
    # 0.204 mV on the second output at 52 C, 0.350 mV at 125 C
    assert hold["ringing_mv"] == pytest.approx(0.204) and wide["ringing_mv"] == pytest.approx(0.350)
    assert (hold["low"], hold["high"], wide["low"], wide["high"]) == (2.0, 52.0, -40.0, 125.0)
    assert (found["t0"], found["code_c"], found["code_q"]) == (27.0, 138, 133)
    assert found["law"] == pytest.approx((0.0, TT.knob_step / 12))


@pytest.mark.parametrize("seed", [0, 14])
def test_bench_kicks_a_sample_at_its_worst_only(monkeypatch, tmp_path, seed):
    found = run_bench(monkeypatch, tmp_path, seed=seed)
    assert "wide" not in found
    assert found["hold"]["kicked"] == [45.0] and found["hold"]["ringing_mv"] == pytest.approx(0.190)


def test_bench_off_the_corner_temperature_takes_the_hold_range_only(monkeypatch, tmp_path):
    found = run_bench(monkeypatch, tmp_path, temp=22.5, latched={})
    assert "wide" not in found
    assert (found["hold"]["low"], found["hold"]["high"]) == (-2.5, 47.5)
    assert len(found["hold"]["kicked"]) == 3


@pytest.mark.parametrize("temp, tuned_at, fails", [
    (27.0, 27.0 + 0.5e-6, False),
    (27.0, 27.0 - 0.5e-6, False),
    (0.0, -1e-6, False),  # exactly 1e-6 C off
    (27.0, 27.0 + 2e-6, True),
    (27.0, 27.0 - 2e-6, True),
])
def test_decks_just_off_the_run_temperature(monkeypatch, tmp_path, temp, tuned_at, fails):
    if fails:
        with pytest.raises(SimulationError, match="the decks ran at"):
            run_bench(monkeypatch, tmp_path, temp, tuned_at=tuned_at)
    else:
        low, high = run_bench(monkeypatch, tmp_path, temp, tuned_at=tuned_at)["hold"]["kicked"][::2]
        assert (low, high) == (pytest.approx(temp - 25.0, abs=1e-5), pytest.approx(temp + 25.0, abs=1e-5))


@pytest.mark.parametrize("missing, message", [("point3.dat", "no data written"), ("kick2", "prints no kick2_ring1")])
def test_bench_with_a_point_or_kick_missing_fails(monkeypatch, tmp_path, missing, message):
    with pytest.raises(SimulationError, match=message):
        run_bench(monkeypatch, tmp_path, missing=(missing,))


def test_bench_names_the_temperature_without_a_peak(monkeypatch, tmp_path):
    with pytest.raises(SimulationError, match="no resonance peak at 21 C between"):
        run_bench(monkeypatch, tmp_path, no_peak=(21.0,))


def test_bench_printed(monkeypatch, tmp_path, capsys):
    print_hold(run_bench(monkeypatch, tmp_path))
    found = printed_lines(capsys)
    assert [found[f"kick_{kick}_temp"] for kick in ("low", "worst", "high")] == ["2.000", "45.000", "52.000"]
    assert [found[f"wide_kick_{kick}_temp"] for kick in ("low", "worst", "high")] == ["-40.000", "-27.000", "125.000"]
    assert found["kick_worst_mv"] == "0.19" and found["wide_kick_worst_mv"] == "0.227"


# WHAT RUBIQ HOLD PRINTS

def hold_point(t, q=10.0, fc=FC):
    return HoldPoint(t, 138, 133, 1.076, 1.066, fc, q)


TABLE = Law((Entry(0.0, "tt_typ", 138, 133, -2e-4, -1e-4, (6e5, 0.0), (0.007, -0.007)),
             Entry(50.0, "tt_typ", 138, 133, -3e-4, -0.5e-4, (6e5, 0.0), (0.007, -0.007))))
BUDGET = {"tuning": 0.0012, "rounding": 0.0031, "drift": 0.0045, "total": 0.0088, "limit": 0.0133}


def corner_hold(points, figures, whole):
    return CornerHold(TT, SimpleNamespace(code_c=138, code_q=133), points, figures, BUDGET, whole)


def test_printed_band_of_each_corner_t0_and_process(capsys):
    points = [hold_point(2.0), hold_point(14.0), hold_point(14.0), hold_point(38.0), hold_point(52.0)]
    held = [corner_hold(points, {"q_min": 9.612, "q_max": 10.911, "fc_error_pct": 0.581, "q_step": 0.314},
                        {"q_min": 8.66, "q_max": 10.92})]
    bands = [Band("ff_bcs", 10.0, 61, 58, {"q_min": 9.21, "q_max": 10.43, "fc_error_pct": 0.72, "q_step": 0.28}),
             Band("ss_wcs", 35.0, 211, 207, {"q_min": 9.84, "q_max": 11.32, "fc_error_pct": 0.35, "q_step": 0.41})]
    _print_hold(TABLE, held, bands)
    lines = capsys.readouterr().out.splitlines()
    # kc and kq at 27 C lie 0.54 of the way from the 0 C entry to the 50 C one
    assert lines[1] == ("tt         27.0    2.0 to  52.0   138  133  -0.2540 -0.0730    9.612  10.911    0.581   "
                        "0.314  0.0088 of 0.0133 (0.0012+0.0031+0.0045)    8.660  10.920")
    assert lines[2] == ""
    assert lines[4] == "ff_bcs     10.0    61   58  -0.2200 -0.0900    9.210  10.430    0.720   0.280"
    assert lines[5] == "ss_wcs     35.0   211  207  -0.2700 -0.0650    9.840  11.320    0.350   0.410"
    assert len(lines) == 6


@pytest.mark.parametrize("broken", ["points", "q_step"])
def test_printing_a_band_with_a_figure_missing_fails(capsys, broken):
    points = [] if broken == "points" else [hold_point(2.0), hold_point(52.0)]
    figures = {"q_min": 9.6, "q_max": 10.9, "fc_error_pct": 0.58}
    figures.update({} if broken == "q_step" else {"q_step": 0.3})
    with pytest.raises((IndexError, KeyError)):
        _print_hold(TABLE, [corner_hold(points, figures, {"q_min": 8.7, "q_max": 10.9})], [])


@pytest.mark.parametrize("order", [1, -1])
def test_band_figures_where_the_codes_never_change(order):
    points = [hold_point(2.0, 10.3, 100.4e6), hold_point(27.0, 9.4, 99.1e6), hold_point(52.0, 10.8, 100.6e6)]
    figures = band_figures(points[::order], FC)
    assert figures == pytest.approx({"q_min": 9.4, "q_max": 10.8, "fc_error_pct": 0.9, "q_step": 0.0})


@pytest.mark.parametrize("order", [1, -1])
def test_band_figures_of_a_step_down_and_a_step_up(order):
    points = [hold_point(2.0, 10.0), hold_point(14.0, 10.6), hold_point(14.0, 10.1), hold_point(38.0, 9.6),
              hold_point(38.0, 10.4), hold_point(52.0, 10.0)]
    assert band_figures(points[::order], FC)["q_step"] == pytest.approx(0.8)


def test_band_figures_of_no_points_fail():
    with pytest.raises(ValueError):
        band_figures([], FC)


# THE RULES OF RUBIQ HOLD

def held_band(q_min, q_max):
    return CornerHold(TT, None, [], {"q_min": q_min, "q_max": q_max, "fc_error_pct": 0.5},
                      {"tuning": 0.0, "rounding": 0.0, "drift": 0.005, "total": 0.005, "limit": 0.0133}, {})


@pytest.mark.parametrize("q_min, q_max, value, margin", [
    (8.6, 11.2, 8.6, 0.6),
    (8.9, 11.5, 11.5, 0.5),
    (8.3, 11.1, 8.3, 0.3),
    (8.75, 11.25, 8.75, 0.75),  # as far either way: the low one is named
    (8.75, 11.26, 11.26, 0.74),  # just past the tie
    (7.9, 10.4, 7.9, -0.1),
])
def test_q_hold_names_the_farther_edge_and_the_nearer_margin(q_min, q_max, value, margin):
    row = [r for r in hold_rules([held_band(q_min, q_max)], [], 10.0) if r.rule == "q_hold"][0]
    assert row.value == value and row.margin == pytest.approx(margin)
    assert row.corner == "tt" and row.limit == "Q 8 to 12 over the hold range"


def aim_band(process, t0, q_min, q_max):
    return Band(process, t0, 100, 100, {"q_min": q_min, "q_max": q_max, "fc_error_pct": 0.5, "q_step": 0.3})


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("bands, corner, value, margin", [
    # one band holds both the lowest and the highest Q, and its low edge is the nearer
    ([aim_band("tt_typ", 10.0, 8.7, 11.0), aim_band("tt_typ", 35.0, 9.4, 10.2)], "tt_typ@10", 8.7, 0.2),
    # the lowest Q, the highest Q and the highest of the lowest Q each in a band of its own
    ([aim_band("tt_typ", 10.0, 9.6, 10.4), aim_band("tt_typ", 35.0, 9.2, 11.3), aim_band("tt_typ", 60.0, 8.9, 10.0)],
     "tt_typ@35", 11.3, 0.2),
    # as near either edge: the high one is named
    ([aim_band("tt_typ", 10.0, 8.75, 10.2), aim_band("tt_typ", 35.0, 9.4, 11.25)], "tt_typ@35", 11.25, 0.25),
    ([aim_band("tt_typ", 10.0, 8.76, 10.2), aim_band("tt_typ", 35.0, 9.4, 11.25)], "tt_typ@35", 11.25, 0.25),
    ([aim_band("tt_typ", 10.0, 8.74, 10.2), aim_band("tt_typ", 35.0, 9.4, 11.25)], "tt_typ@10", 8.74, 0.24),
])
def test_aim_names_the_band_nearer_its_edge(bands, corner, value, margin, order):
    aim = [r for r in hold_rules([], bands[::order], 10.0) if r.rule == "q_hold_aim"]
    assert len(aim) == 1
    assert (aim[0].corner, aim[0].value) == (corner, value) and aim[0].margin == pytest.approx(margin)
    assert aim[0].limit == "Q 8.5 to 11.5 over every hold range"


@pytest.mark.parametrize("order", [1, -1])
def test_aim_names_the_high_edge_of_a_band_holding_both_extremes(order):
    bands = [aim_band("tt_typ", 10.0, 9.0, 11.3), aim_band("tt_typ", 35.0, 9.4, 10.2)][::order]
    aim = [r for r in hold_rules([], bands, 10.0) if r.rule == "q_hold_aim"][0]
    assert (aim.corner, aim.value) == ("tt_typ@10", 11.3) and aim.margin == pytest.approx(0.2)


def test_rules_of_a_band_with_a_figure_missing_fail():
    band = Band("tt_typ", 10.0, 100, 100, {"q_max": 10.2})
    with pytest.raises(KeyError):
        hold_rules([], [band], 10.0)


def test_law_off_points_hold_the_tuned_codes(monkeypatch, tmp_path, capsys):
    found = run_bench(monkeypatch, tmp_path, latched={})
    temps, rows = found["fixed"]
    assert temps[0] == -40.0 and temps[-1] == 125.0 and len(temps) == FIXED_POINTS
    # the stand-in's Q rises 0.05 per C on code 133 and its fc 0.2% per C about 40 C
    assert rows[0]["q"] == pytest.approx(10 + 0.05 * (-67.0), abs=0.03)
    assert rows[-1]["q"] == pytest.approx(10 + 0.05 * 98.0, abs=0.05)
    assert rows[-1]["fc"] == pytest.approx(FC * (1 + 2e-3 * 85.0), rel=1e-3)
    assert all(row["vddq"] == pytest.approx(TT.volts(133)) for row in rows)
    print_hold(found)
    lines = printed_lines(capsys)
    assert lines["fixed_point11_temp"] == "125.000" and float(lines["fixed_point0_q"]) == pytest.approx(6.65, abs=0.03)


def test_law_off_point_without_a_peak_prints_none(monkeypatch, tmp_path, capsys):
    found = run_bench(monkeypatch, tmp_path, latched={}, fixed_no_peak=(-40.0,))
    assert found["fixed"][1][0] is None and found["fixed"][1][1] is not None
    print_hold(found)
    lines = printed_lines(capsys)
    assert lines["fixed_point0_q"] == "none" and lines["fixed_point0_fc_mhz"] == "none"


def test_a_sample_or_another_temperature_takes_no_law_off_points(monkeypatch, tmp_path):
    assert "fixed" not in run_bench(monkeypatch, tmp_path, seed=3)
    assert "fixed" not in run_bench(monkeypatch, tmp_path, temp=22.5, latched={})
