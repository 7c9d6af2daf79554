import io
import json
import math
from contextlib import redirect_stdout
from pathlib import Path

import pytest

from rubiq.benches import (LEAD, ORDER_FIGURES, ORDERS, OUTPUT_SIEMENS, RAMP, READ_TAUS, SETTLE, STEP, Window,
                           envelope_tau, model_bench, order_deck, order_lines, powerup_deck, powerup_window,
                           print_tuning, transient_rows, vddc_out_ua, window_taus, worst_transients)
from rubiq.corners import find_corner
from rubiq.search import bench_lines, printed, tune_block
from rubiq.spice import SimulationError, read_columns, run_ngspice
from standins import TT, grid_block, grid_slopes, standin_q, standin_setup, write_prediction

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"


# POWER-UP MEASUREMENT

def powerup_standin(folder, pp_mv=(0.0, 0.0), shift_mv=(0.0, 0.0), held_mv=(0.0, 0.0), settle_mv=(0.0, 0.0),
                    cm=0.6, decay=None):
    """The power-up deck on a block of sources with known ringing, settling, drift and held output.

    A node's common mode sits settle_mv from cm until 5 ns after the kick and shift_mv from it after 15 ns.
    With decay (a Q), the ringing starts at the kick with pp_mv and decays as a filter of that Q would.
    """
    bench = standin_setup(folder, [])
    window = powerup_window(bench)
    kick = window.kick
    lines = [".subckt gmc_biquad inp inn out1p out1n out2p out2n vddc vddq vss", "Rc vddc vss 10k", "Rq vddq vss 10k"]
    for node, pp, shift, held, settle in zip((1, 2), pp_mv, shift_mv, held_mv, settle_mv):
        amplitude = pp * 1e-3 / 4
        if decay is not None:
            # 2Q/w0 at 100 MHz, from the kick on
            tau = 2 * decay / (2 * math.pi * 100e6)
            amplitude = f"(time > {kick:.6g} ? {amplitude:.6g} * exp(-(time - {kick:.6g}) / {tau:.6g}) : 0)"
        # pwl carries its last slope on past its last point, so a flat point ends it
        drift = (f"pwl(time, 0, {settle * 1e-3:g}, {kick + 5e-9:.6g}, {settle * 1e-3:g}, {kick + 15e-9:.6g}, "
                 f"{shift * 1e-3:g}, 1, {shift * 1e-3:g})")
        for side, sign in (("p", 1), ("n", -1)):
            lines.append(f"B{node}{side} out{node}{side} vss V = {cm} + {drift} + {sign * held * 1e-3 / 2:g} "
                         f"+ {sign} * {amplitude} * sin(2 * pi * 100e6 * time)")
    lines.append(".ends")
    bench.netlist = str(folder / "block.spice")
    Path(bench.netlist).write_text("\n".join(["* stand-in block", *lines]) + "\n")
    deck = powerup_deck(bench.header, bench_lines(bench.netlist, bench.design, kick_at=kick), 1.0, 1.0, window, STEP)
    log = run_ngspice(deck, folder / "run", "powerup")
    return worst_transients(transient_rows(log, ("up",)), (cm, cm))


# 0.5 ns steps sample a 100 MHz ring 20 times a period, so a peak reads up to 1.2% low
@pytest.mark.parametrize("pp, below", [(0.98, True), (1.02, False)])
def test_ringing_either_side_of_1_mv(tmp_path, kit, pp, below):
    ringing = powerup_standin(tmp_path, pp_mv=(pp, 0.0))["ringing_mv"]
    assert ringing == pytest.approx(pp, rel=0.015)
    assert (ringing < 1.0) == below


@pytest.mark.parametrize("shift, below", [(19.8, True), (20.2, False)])
def test_common_mode_either_side_of_20_mv(tmp_path, kit, shift, below):
    measured = powerup_standin(tmp_path, shift_mv=(shift, 0.0))["cm_shift_mv"]
    assert measured == pytest.approx(shift, abs=0.05)
    assert (measured < 20.0) == below


@pytest.mark.parametrize("settle, below", [(0.98, True), (1.02, False), (-1.02, False)])
def test_settling_at_the_kick_either_side_of_1_mv(tmp_path, kit, settle, below):
    figures = powerup_standin(tmp_path, settle_mv=(0.0, settle), shift_mv=(0.0, 5.0))
    assert figures["settle_mv"] == pytest.approx(abs(settle), abs=0.005)
    assert (figures["settle_mv"] < 1.0) == below
    assert figures["cm_shift_mv"] == pytest.approx(5.0, abs=0.005)


@pytest.mark.parametrize("pp, shift", [((0.5, 0.8), (5.0, 12.0)), ((0.8, 0.5), (12.0, 5.0))])
def test_largest_of_both_nodes_in_either_order(tmp_path, kit, pp, shift):
    figures = powerup_standin(tmp_path, pp_mv=pp, shift_mv=shift)
    assert figures["ringing_mv"] == pytest.approx(0.8, rel=0.015)
    assert figures["cm_shift_mv"] == pytest.approx(12.0, abs=0.05)


def test_negative_drift_counts(tmp_path, kit):
    assert powerup_standin(tmp_path, shift_mv=(-15.0, 3.0))["cm_shift_mv"] == pytest.approx(15.0, abs=0.05)


@pytest.mark.parametrize("held, below", [((99.0, 0.0), True), ((101.0, 0.0), False), ((0.0, -101.0), False)])
def test_held_output_either_side_of_100_mv(tmp_path, kit, held, below):
    latch = powerup_standin(tmp_path, held_mv=held)["latch_mv"]
    assert latch == pytest.approx(max(abs(h) for h in held), abs=0.05)
    assert (latch < 100.0) == below


@pytest.mark.parametrize("held", [(40.0, 70.0), (70.0, 40.0)])
def test_held_output_largest_of_both_nodes(tmp_path, kit, held):
    assert powerup_standin(tmp_path, held_mv=held)["latch_mv"] == pytest.approx(70.0, abs=0.05)


# CURRENT OUT OF THE VDDC PIN

def vddc_standin(folder, pin_lines):
    """The power-up deck on a block whose outputs sit at 0.6 V and whose VDDC pin holds pin_lines; the
    greatest current out of that pin in uA."""
    bench = standin_setup(folder, [".subckt gmc_biquad inp inn out1p out1n out2p out2n vddc vddq vss",
                                   *[f"V{node} {node} vss 0.6" for node in ("out1p", "out1n", "out2p", "out2n")],
                                   "Rq vddq vss 10k", *pin_lines, ".ends"])
    window = powerup_window(bench)
    deck = powerup_deck(bench.header, bench_lines(bench.netlist, bench.design, kick_at=window.kick), 1.0, 1.0,
                        window, STEP)
    return vddc_out_ua(run_ngspice(deck, folder / "run", "powerup"))


def pulses(*pairs):
    """Current out of the VDDC pin: a 20 ns pulse of each (uA, start) with 1 ns edges."""
    points = ["0", "0"]
    for amplitude, start in pairs:
        points += [f"{start:g}", "0", f"{start + 1e-9:g}", f"{amplitude * 1e-6:g}", f"{start + 21e-9:g}",
                   f"{amplitude * 1e-6:g}", f"{start + 22e-9:g}", "0"]
    return [f"Bout vss vddc I = pwl(time, {', '.join(points)}, 1, 0)"]


@pytest.mark.parametrize("amplitude, below", [(0.98, True), (1.02, False)])
def test_vddc_out_either_side_of_1_ua(tmp_path, kit, amplitude, below):
    figure = vddc_standin(tmp_path, pulses((amplitude, 400e-9)))
    assert figure == pytest.approx(amplitude, rel=1e-3)
    assert (figure < 1.0) == below


@pytest.mark.parametrize("first, second", [(3.0, 5.0), (5.0, 3.0)])
def test_vddc_out_takes_the_greater_pulse_in_either_order(tmp_path, kit, first, second):
    assert vddc_standin(tmp_path, pulses((first, 120e-9), (second, 500e-9))) == pytest.approx(5.0, rel=1e-3)


# A resistor from an inner 1.5 V node drives (1.5 V - VDDC) / 10 kOhm out of the pin, 150 uA before VDDC
# rises and 50 uA once it is at 1 V; with the sign swapped the figure would read -50 uA. A plain 10 kOhm load
# draws 100 uA once VDDC is up and never drives any out, where a swapped sign would read 100 uA.
@pytest.mark.parametrize("pin_lines, expected", [
    (["Vinner inner vss 1.5", "Rback inner vddc 10k"], 150.0),
    (["Rload vddc vss 10k"], 0.0),
], ids=["back-feed", "load"])
def test_vddc_out_sign_by_hand(tmp_path, kit, pin_lines, expected):
    assert vddc_standin(tmp_path, pin_lines) == pytest.approx(expected, rel=1e-3, abs=1e-3)


def test_vddq_held_until_vddc_is_up(tmp_path, kit):
    # the stand-in drives 1 uA per volt of VDDQ out of the pin while VDDC is under 99.9% of its 1 V
    assert vddc_standin(tmp_path, ["Bout vss vddc I = v(vddc) < 0.999 ? 1e-6 * v(vddq) : 0"]) == 0.0


@pytest.mark.parametrize("case, message", [
    ("powerup_log_garbled.txt", "unreadable line"),
    ("powerup_log_nan.txt", "not a finite number"),
    ("powerup_log_short.txt", "prints no up_vddc_out"),
])
def test_vddc_out_refuses_a_bad_log(case, message):
    with pytest.raises(SimulationError, match=message):
        vddc_out_ua((CASES / case).read_text())


# SUPPLY ORDER STUDY

def test_order_study_on_a_back_feed_by_hand(tmp_path, kit):
    # 1.5 V behind 10 kOhm and a 20 kOhm load: 150 uA into a regulator held at 0 V, the rail at
    # 1.5 x 20 / 30 = 1.0 V where the regulator cannot sink, and 30 uA drawn once VDDC leads at 1.2 V
    bench = standin_setup(tmp_path, [".subckt gmc_biquad inp inn out1p out1n out2p out2n vddc vddq vss",
                                     *[f"V{node} {node} vss 0.6" for node in ("out1p", "out1n", "out2p", "out2n")],
                                     "Vinner inner vss 1.5", "Rback inner vddc 10k", "Rload vddc vss 20k",
                                     "Rq vddq vss 10k", ".ends"])
    window = Window.after(LEAD + RAMP + SETTLE, envelope_tau(100e6, 10.0))
    read = {}
    for tag, (first, sinks) in ORDERS.items():
        lines = order_lines(bench.netlist, bench.design, window.kick, sinks)
        log = run_ngspice(order_deck(bench.header, lines, first, 1.2, 1.0, window, STEP, tag), tmp_path / tag, tag)
        read[tag] = dict(zip(ORDER_FIGURES.values(), printed(log, [f"{tag}_{name}" for name in ORDER_FIGURES])))
    assert read["reverse"]["vddc_out_held_ua"] == pytest.approx(150.0, rel=1e-3)
    assert read["reverse"]["rail_held_v"] == pytest.approx(150e-6 / OUTPUT_SIEMENS, rel=0.01)
    # VDDQ at 1 V on 10 kOhm draws 100 uA, which reads negative out of the pin
    assert read["reverse"]["vddq_out_held_ua"] == pytest.approx(-100.0, rel=1e-3)
    assert read["floating"]["rail_held_v"] == pytest.approx(1.0, rel=1e-3)
    assert abs(read["floating"]["vddc_out_held_ua"]) < 1e-3
    assert read["forward"]["rail_held_v"] == pytest.approx(1.2, abs=1e-4)
    # 1.2 V draws 0.3 / 10k - 1.2 / 20k = -30 uA out of the pin
    assert read["forward"]["vddc_out_held_ua"] == pytest.approx(-30.0, rel=1e-3)
    assert read["forward"]["vddq_out_held_ua"] == pytest.approx(0.0, abs=1e-6)


# THE WINDOW AFTER THE KICK

def test_window_holds_the_decay_of_a_q_40_kick():
    # a 20 mV kick on Q 40 decays under 1 mV after ln(20) 2Q/w0, 9.99 time constants of Q 12
    assert window_taus() == 10
    assert math.log(20) * 40 / 12 <= window_taus() < math.log(20) * 40 / 12 + 1
    window = powerup_window(standin_setup(Path("/tmp"), []))
    tau = envelope_tau(100e6, 10.0)
    assert tau == pytest.approx(2 * 12 / (2 * math.pi * 100e6))
    assert window.stop - window.kick == pytest.approx(10 * tau) and window.stop - window.read_from == pytest.approx(READ_TAUS * tau)


@pytest.mark.parametrize("q, flagged", [(12.0, False), (40.0, True), (-40.0, True), (1000.0, True)])
def test_kick_flags_a_block_far_above_q_12(tmp_path, kit, q, flagged):
    ringing = powerup_standin(tmp_path, pp_mv=(20.0, 0.0), decay=q)["ringing_mv"]
    assert (ringing > 1.0) == flagged


@pytest.mark.parametrize("rows, expected", [
    ([(1e-3, 2e-3, 0.6, 0.6, 0.6, 0.6, 0.0, 0.0), (3e-3, 0.0, 0.6, 0.6, 0.6, 0.6, 0.0, 0.0)], 3.0),
    ([(3e-3, 0.0, 0.6, 0.6, 0.6, 0.6, 0.0, 0.0), (1e-3, 2e-3, 0.6, 0.6, 0.6, 0.6, 0.0, 0.0)], 3.0),
])
def test_worst_transient_in_both_orders(rows, expected):
    assert worst_transients(rows, (0.6, 0.6))["ringing_mv"] == pytest.approx(expected)


@pytest.mark.parametrize("case, message", [
    ("wrdata_empty.dat", "unreadable|expected"),
    ("wrdata_garbled.dat", "unreadable"),
    ("wrdata_absent.dat", "no data written"),
])
def test_simulation_output_refused(case, message):
    with pytest.raises(SimulationError, match=message):
        read_columns(CASES / case, 2)


def test_failed_deck_is_an_error(tmp_path, kit):
    with pytest.raises(SimulationError, match="ngspice failed"):
        run_ngspice("* broken\nX1 a b nokit_cell\n.end\n", tmp_path, "broken", kit=kit)


# TUNE BENCH ON STAND-INS

def tuned(folder, start=None, **block):
    """The search on the behavioural block from start codes, or by bisection where start is None."""
    bench = standin_setup(folder, grid_block(**block))
    path = folder / "prediction.json"
    if start is None:
        write_prediction(path, 0, 0, reached=False)
    else:
        write_prediction(path, *start, grid_slopes(block.get("vc0", 1.0501), block.get("vq0", 1.1006),
                                                   block.get("slope", 3.7)))
    return bench, tune_block(bench, path)


@pytest.mark.parametrize("vq0, start", [(1.3196, (125, 259)), (1.3206, None)], ids=["inside", "outside"])
def test_search_takes_the_last_code_in_the_window(tmp_path, kit, vq0, start):
    # the Q root at code 259.8 is inside the window and at 260.3 outside, where the tool reaches nothing
    _, tuning = tuned(tmp_path, start, vq0=vq0)
    assert tuning.point.code_q == 260 and 9.5 < tuning.point.q < 10.5
    assert bool(tuning.fallback) == (start is None)


def test_search_takes_the_floor_below_the_window(tmp_path, kit):
    _, tuning = tuned(tmp_path, (125, 1), vq0=0.7994)
    assert tuning.point.code_q == 0 and 9.5 < tuning.point.q < 10.5


def test_grid_too_coarse_for_the_q_band_fails(tmp_path, kit):
    # 40 per volt moves 1/Q by 0.08 a code, so no code lies inside Q 8 to 12 and the q_tuned row must fail
    _, tuning = tuned(tmp_path, (125, 150), vq0=1.1010, slope=40.0)
    assert not 8 <= tuning.point.q <= 12
    vddq = TT.volts(tuning.point.code_q)
    assert min(abs(standin_q(1.05, vddq + k * 2e-3, vq0=1.1010, slope=40.0) - 10) for k in (-1, 0, 1)) > 2


def test_latched_block_counts_as_unstable(tmp_path, kit):
    # Q 10 would need 1.25 V, but the block latches above 1.2 V: the search stops at the last code below
    _, tuning = tuned(tmp_path, (125, 225), vq0=1.25, latch_above=1.2001)
    assert tuning.point.code_q == 200
    assert 0 < tuning.point.q == pytest.approx(standin_q(1.05, 1.2, vq0=1.25), rel=0.05)


def test_unstable_everywhere_ends_at_the_q_floor(tmp_path, kit):
    # the damping changes sign at 0.727 V, below the window
    _, tuning = tuned(tmp_path, (125, 1), vq0=0.7)
    assert tuning.point.code_q == 0 and tuning.point.q < 0


def test_damped_everywhere_ends_at_the_top_and_reads_positive(tmp_path, kit):
    # Q stays near 1 up to the ceiling: the search ends on the last code with a positive Q
    _, tuning = tuned(tmp_path, (125, 259), vq0=1.6)
    assert tuning.point.code_q == 260 and 0 < tuning.point.q < 2


@pytest.mark.parametrize("q_edge, edge, code", [(3.0, 1.32, 260), (-4.0, 0.8, 0)], ids=["damped", "unstable"])
def test_q_beyond_the_window_keeps_its_sign_and_size(tmp_path, kit, q_edge, edge, code):
    # 1/Q reaches 1/q_edge at the edge code, so the search ends there far from Q 10
    vq0 = edge + (1 / q_edge - 0.1) / 3.7
    _, tuning = tuned(tmp_path, (125, code), vq0=vq0, bandpass=True)
    assert tuning.point.code_q == code
    vddc = TT.volts(tuning.point.code_c)
    assert standin_q(vddc, edge, vq0=vq0) == pytest.approx(q_edge, rel=0.001)
    assert tuning.point.q == pytest.approx(standin_q(vddc, edge, vq0=vq0), rel=0.002)


@pytest.mark.parametrize("fc_edge, edge, code", [(90e6, 1.32, 260), (106e6, 0.8, 0)], ids=["below", "above"])
def test_tune_bench_fc_error_off_the_window(tmp_path, kit, fc_edge, edge, code):
    # fc = fc_edge at the edge code, so 100 MHz lies outside the VDDC window and the search ends there
    vc0 = 0.5 + (edge - 0.5) * 100e6 / fc_edge
    bench, tuning = tuned(tmp_path, (code, 150), vc0=vc0, bandpass=True)
    assert tuning.point.code_c == code
    text = io.StringIO()
    with redirect_stdout(text):
        print_tuning(bench, tuning)
    printed = dict(line.split(" = ") for line in text.getvalue().splitlines() if " = " in line)
    # 10% and 6% of the target; taken against the measured fc they would read 11.1% and 5.66%
    assert float(printed["fc_error_pct"]) == pytest.approx(100 * abs(fc_edge - 100e6) / 100e6, rel=0.001)
    assert float(printed["vddc"]) == pytest.approx(edge)


# MODEL BENCH

def model_standin(folder, fc_predicted, q_predicted, fc_block, q_block, vddc=1.05, vddq=1.1):
    """rubiq's model bench on the behavioural block, which sits at fc_block and q_block at the predicted supplies."""
    netlist = folder / "block.spice"
    vc0 = 0.5 + (vddc - 0.5) * 100e6 / fc_block
    vq0 = vddq - (0.1 - fc_block / 100e6 / q_block) / 3.7
    netlist.write_text("\n".join(["* stand-in block", *grid_block(vc0=vc0, vq0=vq0, bandpass=True)]) + "\n")
    header = folder / "header.spice"
    header.write_text("\n".join(find_corner("tt").model_lines()) + "\n")
    prediction = folder / "prediction.json"
    entry = {"reached": True, "fixed": False, "fc": fc_predicted, "q": q_predicted, "vddc": vddc, "vddq": vddq}
    prediction.write_text(json.dumps({"target": {"fc": 1e8, "q": 10.0}, "corners": {"tt": entry}}))
    return model_bench("tt", folder / "run", prediction, ROOT / "design" / "gmc_biquad.toml", netlist, header)


# Errors are taken against the prediction and Q keeps its sign: against the measured fc the first two would
# read 10% and 11.1%, and on |Q| the third and fourth would read 0 and 25%.
@pytest.mark.parametrize("fc_predicted, q_predicted, fc_block, q_block, fc_error, q_error", [
    (90e6, 8.0, 100e6, 10.0, 100 / 9, 25.0),
    (100e6, 12.5, 90e6, 10.0, 10.0, 20.0),
    (100e6, 10.0, 100e6, -10.0, 0.0, 200.0),
    (100e6, -8.0, 100e6, 10.0, 0.0, 225.0),
    (100e6, -5.0, 100e6, -4.0, 0.0, 20.0),
])
@pytest.mark.usefixtures("kit")
def test_model_bench_errors_against_the_prediction(tmp_path, fc_predicted, q_predicted, fc_block, q_block,
                                                   fc_error, q_error):
    result = model_standin(tmp_path, fc_predicted, q_predicted, fc_block, q_block)
    assert result["fc"] == pytest.approx(fc_block, rel=1e-3)
    assert result["q"] == pytest.approx(q_block, rel=0.01)
    assert result["fc_error_pct"] == pytest.approx(fc_error, rel=0.005, abs=0.01)
    assert result["q_error_pct"] == pytest.approx(q_error, rel=0.005)


@pytest.mark.usefixtures("kit")
def test_model_bench_without_a_peak_in_the_sweep_fails(tmp_path):
    with pytest.raises(SimulationError, match="no resonance peak"):
        model_standin(tmp_path, 100e6, 10.0, 300e6, 10.0)
