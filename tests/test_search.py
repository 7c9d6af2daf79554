import json
import math
from pathlib import Path

import numpy as np
import pytest

from rubiq.response import ResponseError, signed_q
from rubiq.search import (MAX_MOVES, Point, Search, SearchError, Start, bench_lines, printed, q_key, read_start,
                          read_sweeps, sweep_deck, tune_block)
from rubiq.spice import SimulationError, run_ngspice
from standins import TT, grid_block, grid_slopes, standin_q, standin_setup, write_prediction

CASES = Path(__file__).parent / "cases"
F0, Q0 = 100.23e6, 10.0


# READING A SWEEP

def bandpass(frequency, f0=F0, q=Q0):
    s = 2j * math.pi * np.asarray(frequency)
    w0 = 2 * math.pi * f0
    return s * w0 / q / (s * s + s * w0 / q + w0 * w0)


def decade_grid(start, stop, points=500):
    count = int(math.floor(points * math.log10(stop / start) + 1e-9)) + 1
    return start * 10 ** (np.arange(count) / points)


@pytest.mark.parametrize("start", [30e6, 30.05e6, 30.11e6, 30.2e6])
def test_second_order_bandpass_read_within_its_tolerances(start):
    reading = signed_q(decade_grid(start, 300e6), bandpass(decade_grid(start, 300e6)))
    assert reading.fc == pytest.approx(F0, rel=1e-4)
    assert reading.q == pytest.approx(Q0, rel=1e-3)
    # the peak sample alone is up to half a step off, 0.23%, and a finite-difference phase slope 0.3% in Q
    assert reading.peak == pytest.approx(F0, rel=1e-4)


def test_right_half_plane_pair_reads_negative():
    frequency = decade_grid(30e6, 300e6)
    reading = signed_q(frequency, bandpass(frequency, q=-Q0))
    assert reading.q == pytest.approx(-Q0, rel=1e-3)


def test_inverting_bandpass_keeps_its_sign():
    # the peak then sits near -180 degrees, where the wrapped phase jumps by 360 degrees
    frequency = decade_grid(30e6, 300e6)
    assert signed_q(frequency, -bandpass(frequency)).q == pytest.approx(Q0, rel=1e-3)
    assert signed_q(frequency, -bandpass(frequency, q=-Q0)).q == pytest.approx(-Q0, rel=1e-3)


def test_peak_at_the_window_edge_reads_nothing():
    frequency = decade_grid(101e6, 130e6)
    assert signed_q(frequency, bandpass(frequency)) is None
    frequency = decade_grid(70e6, 100.1e6)
    assert signed_q(frequency, bandpass(frequency)) is None


def test_window_without_both_edges_reads_the_phase_slope():
    frequency = decade_grid(98e6, 103e6)
    reading = signed_q(frequency, bandpass(frequency))
    assert reading.band is None
    assert reading.fc == pytest.approx(F0, rel=1e-4) and reading.q == pytest.approx(Q0, rel=2e-3)


@pytest.mark.parametrize("frequency, response, message", [
    ([1e8, 2e8, 3e8], [1, 2, 1], "five points"),
    ([1e8, 2e8, 3e8, 4e8, 5e8], [1, 2, math.nan, 2, 1], "finite"),
    ([1e8, 3e8, 2e8, 4e8, 5e8], [1, 2, 3, 2, 1], "rise"),
    ([1e8, 2e8, 3e8, 4e8, 5e8], [1, 2, 0, 2, 1], "zero"),
    ([1e8, 2e8, 3e8, 4e8], [1, 2, 3, 2, 1], "five points"),
])
def test_garbled_sweep_is_refused(frequency, response, message):
    with pytest.raises(ResponseError, match=message):
        signed_q(frequency, response)


# THE SEARCH ON A MODEL BLOCK

class Block:
    """fc and 1/Q linear in the codes, with the fc root at root_c and the Q root at root_q."""

    def __init__(self, root_c=125.3, root_q=150.4, fc_per_code=360e3, iq_c=-3.6e-4, iq_q=-7.4e-3, latch_above=None):
        self.root_c, self.root_q = root_c, root_q
        self.fc_per_code, self.iq_c, self.iq_q, self.latch_above = fc_per_code, iq_c, iq_q, latch_above
        self.calls = []

    def fc(self, c, q):
        return 100e6 + self.fc_per_code * (c - self.root_c)

    def inverse_q(self, c, q):
        return 0.1 + self.iq_c * (c - self.root_c) + self.iq_q * (q - self.root_q)

    def measure(self, points):
        self.calls.append(points)
        found = []
        for c, q, low, high in points:
            fc, inverse = self.fc(c, q), self.inverse_q(c, q)
            if not low < fc < high:
                found.append(None)
                continue
            half = abs(inverse) / 2
            banded = low < fc * (1 - half) and fc * (1 + half) < high
            latched = self.latch_above is not None and q > self.latch_above
            qv = 1 / inverse
            found.append(Point(c, q, fc, -abs(qv) if latched else qv, 0.0, 200.0 if latched else 0.0, 0.4, 0.5, 0.5,
                               banded))
        return found

    def start(self, code_c, code_q, scale=1.0):
        return Start(code_c, code_q, (scale * self.fc_per_code, 0.0), (scale * self.iq_c, scale * self.iq_q))


def nearest(block, c, q):
    """Codes of the model block that the proof must end on: the VDDC code nearest fc, the VDDQ code nearest Q."""
    best_c = min((c - 1, c, c + 1), key=lambda k: abs(block.fc(k, q) - 100e6))
    best_q = min((q - 1, q, q + 1), key=lambda k: q_key(1 / block.inverse_q(c, k), 10.0))
    return best_c, best_q


@pytest.mark.parametrize("offset", [(-1, 0), (1, 0), (0, -1), (0, 1), (1, 1), (-1, -1)])
def test_search_one_code_off_ends_on_the_nearest_codes(offset):
    block = Block()
    tuning = Search(TT, block.measure, 100e6, 10.0).run(block.start(125 + offset[0], 150 + offset[1]))
    point = tuning.point
    assert (point.code_c, point.code_q) == (125, 150) == nearest(block, 125, 150)
    assert not tuning.fallback and tuning.sweeps <= 6


def test_search_on_the_codes_needs_five_sweeps():
    block = Block()
    tuning = Search(TT, block.measure, 100e6, 10.0).run(block.start(125, 150))
    assert (tuning.point.code_c, tuning.point.code_q) == (125, 150)
    assert tuning.sweeps == 5 and len(block.calls) == 2


@pytest.mark.parametrize("root_q", [150.45, 150.55])
def test_nearer_neighbour_in_either_direction(root_q):
    # the Q root half a code from 150, so only the measured neighbours tell 150 from 151
    block = Block(root_q=root_q)
    point = Search(TT, block.measure, 100e6, 10.0).run(block.start(125, 150)).point
    assert point.code_q == (150 if root_q < 150.5 else 151)


def test_slopes_a_third_off_still_converge():
    block = Block()
    tuning = Search(TT, block.measure, 100e6, 10.0).run(block.start(118, 158, scale=0.67))
    assert (tuning.point.code_c, tuning.point.code_q) == (125, 150) and not tuning.fallback


def test_wrong_sign_of_slopes_falls_back_to_the_bisection():
    block = Block()
    tuning = Search(TT, block.measure, 100e6, 10.0).run(block.start(121, 154, scale=-1.0))
    assert tuning.fallback and tuning.start is None
    assert (tuning.point.code_c, tuning.point.code_q) == (125, 150)


def test_start_outside_the_window_falls_back(tmp_path):
    block = Block()
    path = write_prediction(tmp_path / "p.json", 300, 150)
    assert read_start(path, TT) is None
    tuning = Search(TT, block.measure, 100e6, 10.0).run(None)
    assert "outside the window" in tuning.fallback
    assert (tuning.point.code_c, tuning.point.code_q) == (125, 150)


def test_move_limit_exactly():
    # with the slope ten times too steep, one code a move: MAX_MOVES codes away is reached, one more is not
    block = Block(root_c=125.2 + MAX_MOVES - 1, fc_per_code=360e3)
    start = Start(125, 150, (3.6e6, 0.0), (block.iq_c, block.iq_q))
    reached = Search(TT, block.measure, 100e6, 10.0).run(start)
    assert not reached.fallback and reached.point.code_c == 125 + MAX_MOVES - 1
    block = Block(root_c=125.2 + MAX_MOVES + 1, fc_per_code=360e3)
    missed = Search(TT, block.measure, 100e6, 10.0).run(Start(125, 150, (3.6e6, 0.0), (block.iq_c, block.iq_q)))
    assert missed.fallback.startswith("no convergence")
    assert missed.point.code_c == 125 + MAX_MOVES + 1


def test_narrow_sweep_missing_the_band_is_swept_again_wide():
    # the tool expects 100 MHz, but the block sits 15% higher at the start codes
    block = Block(root_c=125.3 - 15e6 / 360e3)
    search = Search(TT, block.measure, 100e6, 10.0)
    tuning = search.run(block.start(125, 150))
    assert len(block.calls[0]) == 1 and len(block.calls[1]) == 1
    assert block.calls[1][0][2] == pytest.approx(30e6) and block.calls[1][0][3] == pytest.approx(300e6)
    assert tuning.point.code_c == round(block.root_c)


def test_latched_block_ends_on_the_last_code_below_the_latch():
    block = Block(latch_above=148)
    tuning = Search(TT, block.measure, 100e6, 10.0).run(block.start(125, 150))
    assert tuning.point.code_q == 148 and tuning.point.q > 0


def test_unstable_in_the_whole_window_ends_at_the_floor():
    # the damping changes sign below code 0
    block = Block(root_q=-20.0)
    tuning = Search(TT, block.measure, 100e6, 10.0).run(block.start(125, 150))
    assert tuning.point.code_q == 0 and tuning.point.q < 0


@pytest.mark.parametrize("pair", [(9.0, -50.0), (-50.0, 9.0)])
def test_any_positive_q_lies_nearer_than_a_negative_one(pair):
    assert min(pair, key=lambda q: q_key(q, 10.0)) == 9.0


@pytest.mark.parametrize("pair", [(-30.0, -100.0), (-100.0, -30.0)])
def test_the_more_damped_negative_q_lies_nearer(pair):
    assert min(pair, key=lambda q: q_key(q, 10.0)) == -100.0


# THE TOOL'S START

@pytest.mark.parametrize("text, message", [
    ("{", "no prediction for tt"),
    ('{"corners": {"ss_cold": {}}}', "no prediction for tt"),
    ('{"corners": {"tt": []}}', "not a table"),
    ('{"corners": {"tt": {"reached": true, "vddc_code": 138, "vddq_code": 133}}}', "knob slopes"),
    ('{"corners": {"tt": {"reached": true, "vddc_code": "x", "vddq_code": 133, "knob_slopes": {}}}}', "knob slopes"),
])
def test_garbled_prediction_is_refused(tmp_path, text, message):
    path = tmp_path / "prediction.json"
    path.write_text(text)
    with pytest.raises(SearchError, match=message):
        read_start(path, TT)


def test_missing_prediction_is_refused(tmp_path):
    with pytest.raises(SearchError, match="run rubiq predict"):
        read_start(tmp_path / "absent.json", TT)


def test_slope_that_is_no_number_is_refused(tmp_path):
    slopes = {**grid_slopes(), "fc_per_code_c": math.inf}
    path = tmp_path / "prediction.json"
    path.write_text(json.dumps({"corners": {"tt": {"reached": True, "vddc_code": 1, "vddq_code": 1,
                                                   "knob_slopes": slopes}}}).replace("Infinity", "1e999"))
    with pytest.raises(SearchError, match="not finite"):
        read_start(path, TT)


def test_prediction_that_missed_its_target_starts_nothing(tmp_path):
    assert read_start(write_prediction(tmp_path / "p.json", 138, 133, reached=False), TT) is None


# THE BENCH'S LOG

def test_printed_values_by_name():
    log = "p1_held = 2.5\np0_held = 0.5\nother = 9\np0_held = 0.75\n"
    assert printed(log, ["p0_held", "p1_held"]) == [0.75, 2.5]


@pytest.mark.parametrize("log, message", [
    ("p0_held = 0.5\n", "prints no p1_held"),
    ("p0_held = 0.5\np1_held = nonsense\n", "unreadable"),
    ("p0_held = 0.5\np1_held = nan\n", "not a finite"),
    ("", "prints no p0_held"),
])
def test_missing_or_garbled_value_fails(log, message):
    with pytest.raises(SimulationError, match=message):
        printed(log, ["p0_held", "p1_held"])


# ON NGSPICE

def sweep_rlc(folder, kit, q, low=30e6, high=300e6):
    block = (CASES / "rlc_bandpass.spice").read_text().replace("rlc_q", f"{q:g}")
    bench = standin_setup(folder, block.splitlines())
    points = [(125, 150, low, high)]
    log = run_ngspice(sweep_deck(bench.header, bench_lines(bench.netlist, bench.design), TT, points), bench.folder,
                      "rlc", kit=kit)
    return read_sweeps(bench.folder, log, points)[0]


@pytest.mark.parametrize("q", [Q0, -Q0])
def test_rlc_bench_through_ngspice(tmp_path, kit, q):
    point = sweep_rlc(tmp_path, kit, q)
    assert point.fc == pytest.approx(F0, rel=1e-4)
    assert point.q == pytest.approx(q, rel=1e-3)


def test_narrow_window_of_the_search_through_ngspice(tmp_path, kit):
    search = Search(TT, None, 100e6, 10.0)
    point = sweep_rlc(tmp_path, kit, Q0, *search.window(100e6))
    assert point.banded and point.fc == pytest.approx(F0, rel=1e-4) and point.q == pytest.approx(Q0, rel=1e-3)


def grid_tuning(folder, kit, codes=(125, 150), slopes=None, **block):
    bench = standin_setup(folder, grid_block(**block))
    prediction = write_prediction(folder / "prediction.json", *codes, slopes)
    return bench, tune_block(bench, prediction)


def test_tune_on_the_grid_stand_in(tmp_path, kit):
    bench, tuning = grid_tuning(tmp_path, kit, codes=(124, 151))
    point = tuning.point
    # fc root at code 125.05 and the Q root at code 150.3
    assert (point.code_c, point.code_q) == (125, 150)
    vddc, vddq = TT.volts(125), TT.volts(150)
    assert point.q == pytest.approx(standin_q(vddc, vddq), rel=0.02)
    assert abs(standin_q(vddc, vddq) - 10) < abs(standin_q(vddc, vddq + 2e-3) - 10)
    assert point.fc == pytest.approx(100e6, rel=0.002)
    assert tuning.sweeps <= 6 and not tuning.fallback


def test_real_right_half_plane_pole_reads_negative_on_ngspice(tmp_path, kit):
    # node 1 regenerative far beyond the loop gain: a latch and not a ring, at every code
    _, tuning = grid_tuning(tmp_path, kit, node1=-25.0)
    assert tuning.point.code_q == 0 and tuning.point.q < 0


def test_latched_stand_in_reads_negative_on_ngspice(tmp_path, kit):
    _, tuning = grid_tuning(tmp_path, kit, latch_above=0.0)
    assert tuning.point.q < 0
