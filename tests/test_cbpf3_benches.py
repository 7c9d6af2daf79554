import dataclasses
import io
import json
import math
import re
import subprocess
import sys
from contextlib import redirect_stdout
from pathlib import Path

import numpy as np
import pytest

from rubiq import cbpf3 as tool
from rubiq.cbpf3 import load_cbpf3, shape_target
from rubiq.cbpf3_benches import (CEILING_DB, MAX_MOVES, REFERENCE, SAME_DIE, SEARCH, Bench, Errors, GridSearch,
                                 Outcome, Reading, Sweep, Tuned, ac_deck, agreement, agrees, block_lines, capped,
                                 find_cbpf3_corner, measure_block, measure_end, phase_at, print_tuned,
                                 read_prediction, read_readings, read_sense, swept_rows, tune_block, tuned_figures)
from rubiq.cli import main
from rubiq.design import DesignError
from rubiq.fit import load_fit
from rubiq.model import node_point
from rubiq.quadrature import (Band, band_figures, figures, ideal_prototype, irr_db, quadrature_sweep, shape_db,
                              shift_frequency)
from rubiq.search import SearchError
from rubiq.spice import SimulationError, topology_netlist

ROOT = Path(__file__).parent.parent
DESIGN = ROOT / "design" / "cbpf3.toml"
PREDICTION = ROOT / "build" / "rubiq" / "cbpf3_prediction.json"
FIT = ROOT / "build" / "rubiq" / "fit_cbpf3"
TT = find_cbpf3_corner("tt")
FC, BW = 2e6, 1e6
NODE_C = 2e-12
SWEEP = Sweep.around(FC, BW)
SEARCH_SWEEP = Sweep.around(FC, BW, *SEARCH)
REFERENCE_SWEEP = Sweep.around(FC, BW, *REFERENCE)
ONE_PERCENT_DB = 20 * math.log10(2.01 / 0.01)


@pytest.fixture(scope="module")
def design():
    return load_cbpf3(DESIGN)


def prediction_table(design, codes=(103, 112)):
    values = {"reached": True, "vddc_code": codes[0], "vddq_code": codes[1], "vddc": TT.volts(codes[0]),
              "vddq": TT.volts(codes[1]), "fc": 2.0e6, "bw": 0.93e6, "gain_db": 3.45}
    return {"kind": "rubiq-cbpf3-prediction", "target": {"fc": FC, "bw": BW},
            "design": {"fingers": dict(design.fingers), "wn": design.wn, "wp": design.wp,
                       "length_signal": design.length_signal, "length_control": design.length_control,
                       "cf": design.cf},
            "corners": {"tt": values}}


def write_json(path, table):
    path.write_text(json.dumps(table))
    return path


# DECK

def phase_before(deck, marker, source):
    """AC phase that the deck last set on a source before the marker."""
    return int(re.findall(rf"alter @{source}\[acphase\] = (-?\d+)", deck[:deck.index(marker)])[-1])


def test_search_deck_sweeps_the_signal_sense_alone(design):
    lines = block_lines("block.spice", design)
    deck = ac_deck("* header", lines, TT, [(103, 112), (104, 111)], [("signal", SEARCH_SWEEP)], design.topology)
    assert "Vinip inip vcm dc 0 ac 0.5" in deck and "Vinin inin vcm dc 0 ac 0.5 180" in deck
    assert "Vinqp inqp vcm dc 0 ac 0.5 -90" in deck and "Vinqn inqn vcm dc 0 ac 0.5 90" in deck
    for k in (0, 1):
        assert (phase_before(deck, f"wrdata signal{k}.dat", "vinqp"), phase_before(deck, f"wrdata signal{k}.dat",
                                                                                   "vinqn")) == (-90, 90)
    assert "image" not in deck and deck.count("\nop\n") == 2
    assert deck.count("ac lin 41 1000000 3000000") == 2 and deck.count("ac lin") == 2
    assert "real(v(i3p) - v(i3n)) imag(v(i3p) - v(i3n)) real(v(q3p) - v(q3n)) imag(v(q3p) - v(q3n))" in deck
    assert "alter vc dc = 1.008000" in deck and "alter vq dc = 1.022000" in deck


def test_end_deck_holds_the_image_at_fc(design):
    lines = block_lines("block.spice", design)
    runs = [("signal", SWEEP), ("image", Sweep.at(FC))]
    deck = ac_deck("* header", lines, TT, [(103, 112)], runs, design.topology, "end_", op=False)
    assert (phase_before(deck, "wrdata end_signal0.dat", "vinqp"), phase_before(deck, "wrdata end_signal0.dat",
                                                                                "vinqn")) == (-90, 90)
    assert (phase_before(deck, "wrdata end_image0.dat", "vinqp"), phase_before(deck, "wrdata end_image0.dat",
                                                                               "vinqn")) == (90, -90)
    assert "ac lin 101 1000000 3000000" in deck and "ac lin 1 2000000 2000000" in deck
    assert "\nop\n" not in deck


def test_gain_error_lies_on_the_i_drive_alone(design):
    lines = block_lines("block.spice", design, i_gain=1.01)
    assert "Vinip inip vcm dc 0 ac 0.505" in lines and "Vinin inin vcm dc 0 ac 0.505 180" in lines
    assert "Vinqp inqp vcm dc 0 ac 0.5 -90" in lines


@pytest.mark.parametrize("sweep, points", [(SWEEP, 101), (SEARCH_SWEEP, 41), (REFERENCE_SWEEP, 641)])
def test_sweep_holds_every_point_a_figure_reads(sweep, points):
    frequency = sweep.frequency
    for point in (FC, FC - 0.3e6, FC + 0.3e6, FC - BW / 2, FC + BW / 2):
        assert np.min(np.abs(frequency - point)) < 1e-6
    assert len(frequency) == points and frequency[-1] - FC == FC - frequency[0]


@pytest.mark.parametrize("bw, fits", [(1.0e6, True), (0.77e6, False)])
def test_sweep_refuses_a_target_off_its_grid(bw, fits):
    if fits:
        Sweep.around(FC, bw)
    else:
        with pytest.raises(DesignError, match="off the sweep"):
            Sweep.around(FC, bw)


# READING

def sense_file(path, columns=8, frequency=None, value="1.0e-01"):
    frequency = SWEEP.frequency if frequency is None else frequency
    rows = [" ".join([f"{f:.12e}", value] * (columns // 2)) for f in frequency]
    path.write_text("\n".join(rows) + "\n")
    return path


def test_sense_file_read(tmp_path):
    frequency, i_out, q_out = read_sense(sense_file(tmp_path / "signal0.dat"), SWEEP)
    assert len(frequency) == 101 and np.all(i_out == 0.1 + 0.1j) and np.all(q_out == 0.1 + 0.1j)


@pytest.mark.parametrize("write, message", [
    (lambda path: None, "no data written"),
    (lambda path: path.write_text(""), "empty"),
    (lambda path: path.write_text("4.0e5 0.1 4.0e5 abc\n"), "unreadable"),
    (lambda path: sense_file(path, columns=6), "expected 8 columns"),
    (lambda path: sense_file(path, frequency=SWEEP.frequency[:-1]), "100 points"),
    (lambda path: sense_file(path, frequency=SWEEP.frequency + 5.0), "not the 101 planned"),
    (lambda path: sense_file(path, value="nan"), "not a finite number"),
])
def test_missing_or_garbled_data_is_refused(tmp_path, write, message):
    path = tmp_path / "signal0.dat"
    write(path)
    with pytest.raises(SimulationError, match=message):
        read_sense(path, SWEEP)


def printed_log(k=0, skip=None):
    names = {f"p{k}_power": 0.15, f"p{k}_temp": 27.0,
             **{f"p{k}_held_{net}": 1e-7 for net in ("i1", "i2", "i3", "q1", "q2", "q3")}}
    return "\n".join(f"{name} = {value:e}" for name, value in names.items() if name != skip)


def test_readings_from_a_log_and_the_signal_file(tmp_path):
    sense_file(tmp_path / "signal0.dat")
    reading = read_readings(tmp_path, printed_log(), [(103, 112)], SWEEP, ["i1", "i2", "i3", "q1", "q2", "q3"])[0]
    assert (reading.code_c, reading.code_q, reading.power_mw, reading.temp) == (103, 112, 0.15, 27.0)


@pytest.mark.parametrize("missing", ["p0_held_q3", "signal0.dat"])
def test_reading_with_a_part_missing_fails(tmp_path, missing):
    if missing != "signal0.dat":
        sense_file(tmp_path / "signal0.dat")
    with pytest.raises(SimulationError):
        read_readings(tmp_path, printed_log(skip=missing), [(103, 112)], SWEEP, ["i1", "i2", "i3", "q1", "q2", "q3"])


# FIGURES OF THE SEARCH

def prototype_sweep(**scaled):
    point = ideal_prototype(FC, BW, NODE_C)
    for name, share in scaled.items():
        conductance, capacitance = point.inputs[name]
        point = dataclasses.replace(point, inputs={**point.inputs, name: ([share * g for g in conductance], capacitance)})
    return point, quadrature_sweep(point, SWEEP.frequency)


def test_shape_as_the_tool_takes_it():
    point, sweep = prototype_sweep()
    assert shape_db(sweep, FC, BW) == pytest.approx(tool.shape_db(point, FC, BW), abs=1e-9)
    assert shape_db(sweep, FC, BW) == pytest.approx(shape_target(FC, BW), abs=1e-9)


def test_phase_is_zero_at_the_shift_of_the_ideal_block():
    _, sweep = prototype_sweep()
    shift = shift_frequency(FC, BW)
    assert phase_at(sweep, shift) == pytest.approx(0.0, abs=2e-3)

    # the band rises past the shift on the upper side, so the phase falls through zero there
    assert phase_at(sweep, shift - 20e3) > 0 > phase_at(sweep, shift + 20e3)


def test_ceiling_stands_for_no_image():
    assert CEILING_DB == pytest.approx(240.0)
    assert capped(math.inf) == CEILING_DB
    assert capped(46.06) == 46.06


# GRID SEARCH ON A STAND-IN

def stand_in(c0, q0, coupling=0.3):
    """Errors linear in the codes around (c0, q0): 8 kHz of fc a VDDC code and 0.1 dB of shape a VDDQ code,
    the shape leaning on VDDC by coupling and fc on VDDQ by a tenth of it."""
    def errors(c, q):
        x, y = c - c0, q - q0
        fc = 8e3 * (x - 0.1 * coupling * y)
        shape = 0.1 * (y + coupling * x)
        return Errors(fc, shape, -fc / 4e4, 0.3 * (y + coupling * x))
    return errors


def search_on(function, codes=260):
    calls = []

    def measure(settings):
        calls.append(list(settings))
        return [function(*setting) for setting in settings]

    return GridSearch(codes, measure, FC), calls


def confirmed(function, c, q, codes=260):
    here = function(c, q)
    return (all(abs(function(k, q).fc) >= abs(here.fc) for k in (c - 1, c + 1) if 0 <= k <= codes)
            and all(abs(function(c, k).shape) >= abs(here.shape) for k in (q - 1, q + 1) if 0 <= k <= codes))


@pytest.mark.parametrize("start", [(80, 95), (130, 130), (80, 130), (130, 95), (103, 112)])
def test_search_ends_on_the_nearest_codes_from_either_side(start):
    function = stand_in(103.3, 111.7)
    search, calls = search_on(function)
    outcome = search.run(start)
    assert (outcome.code_c, outcome.code_q) == (103, 112)
    assert outcome.confirmed and confirmed(function, 103, 112)
    assert outcome.settings == sum(len(batch) for batch in calls)
    assert all(isinstance(code, int) and 0 <= code <= 260 for batch in calls for setting in batch for code in setting)


def test_search_on_the_codes_measures_five_settings():
    search, calls = search_on(stand_in(103.3, 111.7))
    assert search.run((103, 112)) == Outcome(103, 112, True, 0, 5)
    assert calls == [[(103, 112), (102, 112), (104, 112), (103, 111), (103, 113)]]


@pytest.mark.parametrize("c0, q0, start, end", [(300.0, 111.7, (230, 112), (260, 112)),
                                                (-40.0, 111.7, (30, 112), (0, 112)),
                                                (103.3, 280.0, (103, 230), (103, 260)),
                                                (103.3, -20.0, (103, 30), (103, 0))])
def test_target_outside_the_window_ends_on_its_edge(c0, q0, start, end):
    outcome = search_on(stand_in(c0, q0, coupling=0.0))[0].run(start)
    assert (outcome.code_c, outcome.code_q) == end and outcome.confirmed


@pytest.mark.parametrize("lower_better", [True, False])
def test_nearer_neighbour_in_either_direction(lower_better):
    search = search_on(stand_in(0, 0))[0]
    near, far = Errors(-100.0, 0.01, 0, 0), Errors(300.0, 0.03, 0, 0)
    search.known = {(10, 10): Errors(200.0, 0.02, 0, 0), (9, 10): near if lower_better else far,
                    (11, 10): far if lower_better else near, (10, 9): near if lower_better else far,
                    (10, 11): far if lower_better else near}
    assert search.nearer(10, 10) == ((9, 9) if lower_better else (11, 11))


def test_equal_neighbours_keep_the_codes():
    search = search_on(stand_in(0, 0))[0]
    same = Errors(100.0, 0.02, 0, 0)
    search.known = {(10, 10): same, (9, 10): Errors(-100.0, 0.02, 0, 0), (11, 10): same, (10, 9): same,
                    (10, 11): Errors(100.0, -0.02, 0, 0)}
    assert search.nearer(10, 10) == (10, 10)


@pytest.mark.parametrize("order", [0, 1])
def test_least_joint_error_in_either_order(order):
    search = search_on(stand_in(0, 0))[0]
    search.known = {(1, 1): Errors(2e4, 0.05, 0, 0), (2, 2): Errors(1e4, 0.06, 0, 0)}
    settings = [(1, 1), (2, 2)] if order == 0 else [(2, 2), (1, 1)]
    assert search.least(settings) == (2, 2)


def test_no_confirmed_codes_ends_unconfirmed_on_the_least_joint_error():
    # a rotation of the two errors this strong leaves no grid point that both knobs' neighbours confirm
    def function(c, q):
        x, y = c - 40.3, q - 50.8
        fc = 8e3 * (x - 1.5 * y)
        return Errors(fc, 0.1 * (y + 15 * x), -fc / 4e4, 0.3 * (y + 15 * x))

    assert not any(confirmed(function, c, q, 100) for c in range(101) for q in range(101))
    outcome = search_on(function, codes=100)[0].run((40, 51))
    assert not outcome.confirmed and outcome.moves <= MAX_MOVES + 1
    assert 0 <= outcome.code_c <= 100 and 0 <= outcome.code_q <= 100


def walk(c, q):
    """fc that only neighbour moves can reach: no phase, gain or shape slope for a Newton step."""
    return Errors(8e3 * (c - 100.3), 0.0, math.nan, math.nan)


@pytest.mark.parametrize("start, confirmed_end", [(100 - MAX_MOVES, True), (99 - MAX_MOVES, False),
                                                   (100 + MAX_MOVES, True), (101 + MAX_MOVES, False)])
def test_move_limit_either_side(start, confirmed_end):
    outcome = search_on(walk)[0].run((start, 50))
    assert outcome.confirmed == confirmed_end
    if confirmed_end:
        assert (outcome.code_c, outcome.moves) == (100, MAX_MOVES)
    else:
        assert abs(outcome.code_c - 100) == 1


def test_no_band_anywhere_fails():
    search = search_on(lambda c, q: Errors(math.nan, math.nan, math.nan, math.nan))[0]
    with pytest.raises(SearchError, match="no band"):
        search.run((103, 112))


def test_no_band_at_some_neighbours_still_ends():
    function = stand_in(103.3, 111.7)

    def patchy(c, q):
        return Errors(math.nan, math.nan, math.nan, math.nan) if c < 100 else function(c, q)

    outcome = search_on(patchy)[0].run((120, 112))
    assert (outcome.code_c, outcome.code_q) == (103, 112) and outcome.confirmed


# PREDICTION

def test_prediction_read(tmp_path, design):
    entry = read_prediction(write_json(tmp_path / "p.json", prediction_table(design)), TT, DESIGN, design)
    assert (entry["vddc_code"], entry["vddq_code"]) == (103, 112)


@pytest.mark.parametrize("change, message", [
    (lambda t: t.update(target={"fc": 2.1e6, "bw": 1e6}), "made for fc"),
    (lambda t: t.update(target={"fc": 2e6, "bw": 1.0001e6}), "made for bw"),
    (lambda t: t.pop("target"), "made for fc None"),
    (lambda t: t["corners"].pop("tt"), "no prediction for corner tt"),
    (lambda t: t["design"]["fingers"].update(gin=5), "other sizes"),
    (lambda t: t.update(kind="rubiq-prediction"), "not a cbpf3 prediction"),
    (lambda t: t["corners"]["tt"].update(reached=False, note="VDDQ cannot set the shape"), "did not reach"),
    (lambda t: t["corners"]["tt"].update(vddc_code=261), "not a code of 0 to 260"),
    (lambda t: t["corners"]["tt"].update(vddq_code=-1), "not a code of 0 to 260"),
    (lambda t: t["corners"]["tt"].update(vddc_code=103.0), "not a code"),
    (lambda t: t["corners"]["tt"].update(vddq=1.0241), "is not code 112"),
])
def test_prediction_that_does_not_belong_is_refused(tmp_path, design, change, message):
    table = prediction_table(design)
    change(table)
    with pytest.raises(DesignError, match=message):
        read_prediction(write_json(tmp_path / "p.json", table), TT, DESIGN, design)


@pytest.mark.parametrize("text, message", [(None, "no prediction"), ("{", "unreadable"), ("[]", "not a cbpf3")])
def test_missing_or_garbled_prediction_is_refused(tmp_path, design, text, message):
    path = tmp_path / "p.json"
    if text is not None:
        path.write_text(text)
    with pytest.raises(DesignError, match=message):
        read_prediction(path, TT, DESIGN, design)


# BEHAVIOURAL STAND-IN THROUGH NGSPICE

def prototype_netlist(point, path):
    """The ideal prototype as transconductances and capacitors on the p half of each node, the n half held at
    its negative, so the differential response is the tool's half-circuit response."""
    topology = point.topology
    nodes = topology.nodes
    ports = [topology.nets[base] + half for base in (*topology.inputs, *nodes) for half in "pn"]
    lines = [f".subckt cbpf3 {' '.join(ports)} vddc vddq vss", "Rc vddc vss 10k", "Rq vddq vss 10k"]
    for y, node in enumerate(nodes):
        lines += [f"E{node} {node}n vss {node}p vss -1", f"C{node} {node}p vss {point.c[y][y]:.6e}"]
        for x, other in enumerate(nodes):
            if point.g[y][x]:
                lines.append(f"G{node}_{other} {node}p vss {other}p vss {point.g[y][x]:.12e}")
        for name in topology.inputs:
            value = point.inputs[name][0][y]
            if value:
                lines.append(f"G{node}_{name} {node}p vss {name}p {name}n {value / 2:.12e}")
    path.write_text("\n".join(["* ideal cbpf3", *lines, ".ends"]) + "\n")
    return path


@pytest.fixture(scope="module")
def ideal_block(tmp_path_factory):
    folder = tmp_path_factory.mktemp("ideal")
    return prototype_netlist(ideal_prototype(FC, BW, NODE_C), folder / "ideal.spice")


def ideal_bench(folder, netlist, design):
    return Bench(TT, design, "\n".join(TT.model_lines()), str(netlist), folder)


def both_senses(bench, codes, name, i_gain=1.0):
    """A search reading at the codes and the end deck after it, as the tune bench reads them."""
    reading = measure_block(bench, [codes], name, i_gain)[0]
    return reading, *measure_end(bench, reading, f"{name}_end", i_gain)


def test_ideal_block_reads_the_tool_figures(tmp_path, kit, design, ideal_block):
    reading, signal, point = both_senses(ideal_bench(tmp_path, ideal_block, design), (103, 112), "ideal")
    bench = tuned_figures(signal, point, FC, BW)
    own = figures(prototype_sweep()[1], FC, BW)
    for name in ("fc", "bandwidth", "flatness_db", "gain_db", "image_db"):
        assert getattr(bench, name) == pytest.approx(getattr(own, name), rel=1e-6), name
    assert bench.irr_db > 150
    assert reading.held_mv < 1e-3 and reading.temp == 27.0
    assert len(reading.sweep.frequency) == 41 and len(signal.frequency) == 101 and len(point.frequency) == 1


@pytest.mark.parametrize("i_gain, expected", [(1.01, ONE_PERCENT_DB), (0.99, 20 * math.log10(1.99 / 0.01))])
def test_one_percent_on_the_i_drive_against_the_formula(tmp_path, kit, design, ideal_block, i_gain, expected):
    _, _, point = both_senses(ideal_bench(tmp_path, ideal_block, design), (103, 112), "gain", i_gain)
    _, sweep = prototype_sweep(ini=i_gain)
    assert irr_db(point, FC) == pytest.approx(expected, abs=1e-4)
    assert irr_db(point, FC) == pytest.approx(irr_db(sweep, FC), abs=1e-4)


# 20 log10((2 + e) / e) is 35 dB at e = 3.62%
@pytest.mark.parametrize("i_gain, passes", [(1.0357, True), (1.0367, False)])
def test_image_rejection_either_side_of_35_db(tmp_path, kit, design, ideal_block, i_gain, passes):
    _, _, point = both_senses(ideal_bench(tmp_path, ideal_block, design), (103, 112), "edge", i_gain)
    assert abs(irr_db(point, FC) - 35.0) < 0.15
    assert (irr_db(point, FC) >= 35.0) == passes


def test_end_deck_of_another_die_is_refused(tmp_path, kit, design, ideal_block):
    bench = ideal_bench(tmp_path, ideal_block, design)
    reading = measure_block(bench, [(103, 112)], "search")[0]
    other = dataclasses.replace(reading, sweep=dataclasses.replace(reading.sweep, signal_i=reading.sweep.signal_i
                                                                   * (1 + 3 * SAME_DIE)))
    with pytest.raises(SimulationError, match="not the .* of the search"):
        measure_end(bench, other, "end")


# THE BLOCK AT THE TOOL'S CODES

@pytest.fixture(scope="module")
def block(tmp_path_factory, design):
    assert PREDICTION.is_file() and (FIT / "tt.json").is_file(), "run make predict-cbpf3 before the tests"
    folder = tmp_path_factory.mktemp("block")
    netlist = folder / "cbpf3.spice"
    netlist.write_text(topology_netlist(design, "cbpf3"))
    header = folder / "header.spice"
    header.write_text("* tt\n" + "\n".join(TT.model_lines()) + "\n")
    return netlist, header


def test_one_percent_on_gin_of_the_block_against_the_tool(tmp_path, kit, design, block):
    entry = read_prediction(PREDICTION, TT, DESIGN, design)
    bench = Bench(TT, design, block[1].read_text(), str(block[0]), tmp_path)
    codes = (entry["vddc_code"], entry["vddq_code"])
    nominal, scaled = (both_senses(bench, codes, name, gain)[2] for name, gain in (("nominal", 1.0), ("gin", 1.01)))

    fit = load_fit(FIT / "tt.json", TT)
    point = node_point(fit, design, {"vddc": entry["vddc"], "vddq": entry["vddq"]}, cap_scale=TT.cap_scale,
                       gm_scale={"gin_i": 1.01})
    formula = irr_db(quadrature_sweep(point, np.array([FC])), FC)
    assert formula == pytest.approx(ONE_PERCENT_DB, abs=0.01)
    assert irr_db(scaled, FC) == pytest.approx(formula, abs=0.01)
    assert irr_db(nominal, FC) > 120


def signoff_values(text):
    """name = number lines as signoff reads them; a word that is not a number gives nothing."""
    number = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
    return {m[1]: float(m[2]) for m in re.finditer(rf"(?m)^(\w+) = ({number})$", text)}


def test_tune_command_on_the_block(tmp_path, kit, design, block, capsys):
    code = main(["cbpf3-bench", "tune", "--corner", "tt", "--out", str(tmp_path / "run"), "--netlist",
                 str(block[0]), "--header", str(block[1]), "--prediction", str(PREDICTION), "--design", str(DESIGN)])
    assert code == 0
    values = signoff_values(capsys.readouterr().out)
    for name in ("fc_error_pct", "bw_error_pct", "flatness_db", "gain_db", "image_db", "irr_db", "power_mw",
                 "vddc", "vddq", "vddc_code", "vddq_code"):
        assert name in values, name
    assert values["confirmed"] == 1 and values["fc_error_pct"] < 1 and values["image_db"] > 40
    assert values["vddc"] == pytest.approx(TT.volts(int(values["vddc_code"])), abs=1e-9)


def test_ceiling_printed_for_a_block_without_image(design):
    sweep = prototype_sweep()[1]
    found = dataclasses.replace(figures(sweep, FC, BW), irr_db=math.inf)
    reading = Reading(103, 112, sweep, 0.15, 0.0, 27.0)
    tuned = Tuned(reading, found, 0.0, Outcome(103, 112, True, 0, 5), (103, 112))
    output = io.StringIO()
    with redirect_stdout(output):
        print_tuned(ideal_bench(Path("."), "none", design), tuned)
    values = signoff_values(output.getvalue())
    assert values["irr_db"] == 240.0 and values["irr_at_ceiling"] == 1


# FAILING RUNS

def bench_args(tmp_path, netlist, header, prediction, bench="tune"):
    return ["cbpf3-bench", bench, "--corner", "tt", "--out", str(tmp_path / "run"), "--netlist", str(netlist),
            "--header", str(header), "--prediction", str(prediction), "--design", str(DESIGN)]


@pytest.mark.parametrize("bench", ["tune", "model"])
def test_failing_simulation_exits_non_zero(tmp_path, kit, design, bench):
    netlist = tmp_path / "broken.spice"
    netlist.write_text(".subckt cbpf3 a b\nR1 a b\n.ends\n")
    header = tmp_path / "header.spice"
    header.write_text("\n".join(TT.model_lines()) + "\n")
    prediction = write_json(tmp_path / "p.json", prediction_table(design))
    assert main(bench_args(tmp_path, netlist, header, prediction, bench)) == 1


def test_refused_prediction_exits_non_zero(tmp_path, design):
    netlist, header = tmp_path / "block.spice", tmp_path / "header.spice"
    netlist.write_text("* block\n")
    header.write_text("* header\n")
    table = prediction_table(design)
    table["corners"].pop("tt")
    assert main(bench_args(tmp_path, netlist, header, write_json(tmp_path / "p.json", table))) == 2


def test_unknown_corner_exits_non_zero(tmp_path, design):
    netlist, header = tmp_path / "block.spice", tmp_path / "header.spice"
    netlist.write_text("* block\n")
    header.write_text("* header\n")
    args = bench_args(tmp_path, netlist, header, write_json(tmp_path / "p.json", prediction_table(design)))
    args[args.index("tt")] = "zz"
    assert main(args) == 2


def test_without_signoff_variables_exits_non_zero(monkeypatch):
    for name in ("SIGNOFF_CORNER", "SIGNOFF_DIR", "SIGNOFF_NETLIST", "SIGNOFF_HEADER"):
        monkeypatch.delenv(name, raising=False)
    assert main(["cbpf3-bench", "tune"]) == 2


def test_latched_block_fails(tmp_path, kit, design):
    netlist = prototype_netlist(ideal_prototype(FC, BW, NODE_C), tmp_path / "latched.spice")
    netlist.write_text(netlist.read_text().replace("Rc vddc vss 10k", "Rc vddc vss 10k\nIlatch vss i2p 1e-4"))
    bench = ideal_bench(tmp_path / "run", netlist, design)
    with pytest.raises(SimulationError, match="no band"):
        tune_block(bench, prediction_table(design)["corners"]["tt"])


# COARSE SWEEP AGAINST THE REFERENCE

LIMITS = ROOT / "signoff" / "cbpf3.limits.toml"


def test_swept_rows_of_the_specification():
    rows = {row[0]: row[1:] for row in swept_rows(LIMITS)}
    assert rows == {"fc_reach": ("tune.fc_error_pct", None, 5), "bandwidth": ("tune.bw_error_pct", None, 10),
                    "flatness": ("tune.flatness_db", None, 1.0), "gain": ("tune.gain_db", 0, 6),
                    "model_fc": ("model.fc_error_pct", None, 10), "model_bw": ("model.bw_error_pct", None, 10)}


@pytest.mark.parametrize("old, new, message", [
    ('figure = "tune.gain_db"', 'figure = "tune.gain"', "no row for tune.gain_db"),
    ("max = 1.0\n", 'max = "1.0"\n', "no numeric min or max"),
])
def test_swept_rows_of_a_garbled_specification_are_refused(tmp_path, old, new, message):
    text = LIMITS.read_text()
    assert old in text
    path = tmp_path / "limits.toml"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(DesignError, match=message):
        swept_rows(path)


def band(**values):
    base = {"fc": 2.0e6, "bandwidth": 0.93e6, "fc_error_pct": 0.02, "bw_error_pct": 7.0, "flatness_db": 1.33,
            "gain_db": 3.35}
    return Band(**{**base, **values})


PREDICTED = {"fc": 2.0e6, "bw": 0.93e6}


@pytest.mark.parametrize("share, agreed", [(0.019, True), (0.021, False)])
@pytest.mark.parametrize("sign", [1, -1])
def test_agreement_either_side_of_two_percent(share, agreed, sign):
    # bandwidth 7% against its 10% row has 3% of margin, flatness 1.33 dB against 1.0 dB fails by 0.33 dB
    for name, changed in (("bandwidth", {"bw_error_pct": 7.0 + sign * share * 3.0}),
                          ("flatness", {"flatness_db": 1.33 + sign * share * 0.33})):
        rows = agreement(band(), band(**changed), swept_rows(LIMITS), PREDICTED)
        found = {row[0]: row for row in rows}
        assert found[name][4] == pytest.approx(share)
        assert agrees(rows) == agreed, name


def test_model_rows_read_against_the_prediction():
    rows = {row[0]: row for row in agreement(band(), band(fc=2.001e6), swept_rows(LIMITS), PREDICTED)}
    assert rows["model_fc"][1:3] == (pytest.approx(0.0), pytest.approx(0.05))
    assert rows["model_fc"][3] == pytest.approx(10.0)


def test_row_on_its_limit_does_not_agree():
    rows = agreement(band(flatness_db=1.0), band(flatness_db=1.0), swept_rows(LIMITS), PREDICTED)
    assert math.isnan({row[0]: row for row in rows}["flatness"][4]) and not agrees(rows)


@pytest.fixture(scope="module")
def tool_points(design):
    """The tool's block with its wiring table at its codes and three VDDQ codes either side, at every corner
    it reached."""
    from rubiq.cbpf3_wiring import WIRING, read_wiring

    assert PREDICTION.is_file(), "run make predict-cbpf3 before the tests"
    wiring = read_wiring(ROOT / WIRING, design)
    table = json.loads(PREDICTION.read_text())["corners"]
    found = []
    for corner in tool.cbpf3_corners(LIMITS):
        entry = table[corner.name]
        if not entry["reached"]:
            continue
        fit = load_fit(FIT / f"{corner.name}.json", corner)
        for step in (-3, 0, 3):
            supplies = {"vddc": corner.volts(entry["vddc_code"]), "vddq": corner.volts(entry["vddq_code"] + step)}
            found.append((corner.name, step, entry, node_point(fit, design, supplies, cap_scale=corner.cap_scale,
                                                               wiring=wiring)))
    assert len(found) >= 9
    return found


def test_figures_sweep_agrees_with_the_reference_on_the_tool(tool_points):
    rows = swept_rows(LIMITS)
    worst = 0.0
    for name, step, entry, point in tool_points:
        fine, coarse = (band_figures(quadrature_sweep(point, sweep.frequency), FC, BW)
                        for sweep in (REFERENCE_SWEEP, SWEEP))
        found = agreement(fine, coarse, rows, entry)
        assert agrees(found), (name, step, found)
        worst = max(worst, max(row[4] for row in found))

    # the search's 50 kHz step would not do for the figures
    assert worst > 0
    coarse_rows = [agreement(band_figures(quadrature_sweep(point, REFERENCE_SWEEP.frequency), FC, BW),
                             band_figures(quadrature_sweep(point, SEARCH_SWEEP.frequency), FC, BW), rows, entry)
                   for _, _, entry, point in tool_points]
    assert not all(agrees(found) for found in coarse_rows)


def sweep_check(tmp_path, netlist):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n" + "\n".join(TT.model_lines()) + "\n")
    return subprocess.run([sys.executable, "scripts/cbpf3_sweep_check.py", "--netlist", str(netlist), "--header",
                           str(header), "--codes", "103", "112", "--out", str(tmp_path / "check")], cwd=ROOT,
                          capture_output=True, text=True)


def test_sweep_check_on_the_ideal_block(tmp_path, kit, ideal_block):
    run = sweep_check(tmp_path, ideal_block)
    assert run.returncode == 0, run.stderr
    assert "reference: 641 points" in run.stdout and "figures: 101 points" in run.stdout
    assert all(row in run.stdout for row in ("fc_reach", "bandwidth", "flatness", "gain", "model_fc", "model_bw"))


def test_sweep_check_without_a_netlist_fails(tmp_path, kit):
    run = sweep_check(tmp_path, tmp_path / "none.spice")
    assert run.returncode == 1 and "cbpf3_sweep_check" in run.stderr
