import json
import math
import re
from pathlib import Path

import pytest

from rubiq.benches import model_bench
from rubiq.corners import find_corner
from rubiq.spice import SimulationError, read_columns, run_ngspice

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
POWERUP = ROOT / "benches" / "powerup.inc"


def standin(folder, kit, pp_mv=(0.0, 0.0), shift_mv=(0.0, 0.0), held_mv=(0.0, 0.0), cm=0.6, order_scale=(1.0, 1.0)):
    """Run the power-up measurement on sources that stand in for the block, with known ringing and drift.

    Every figure is scaled by order_scale[0] where VDDC rises first and by order_scale[1] where VDDQ does:
    node first integrates VDDC - VDDQ, which ends near +50 mV or -50 mV once both supplies are up.
    """
    lines = ["* stand-in for the power-up measurement",
             "Vc vddc 0 dc 1.0 pwl(0 0 1n 1)", "Vq vddq 0 dc 1.0 pwl(0 0 1n 1)", "Rc vddc 0 1k", "Rq vddq 0 1k",
             "Gfirst 0 first vddc vddq 1u", "Cfirst first 0 1p", "Rfirst first 0 1e12"]
    scale = f"(v(first) > 0 ? {order_scale[0]} : {order_scale[1]})"
    for node, pp, shift, held in zip((1, 2), pp_mv, shift_mv, held_mv):
        # a 100 MHz sine crosses zero at 1 us, so the outputs there are the offsets alone
        amplitude = pp * 1e-3 / 4
        offset, half = shift * 1e-3, held * 1e-3 / 2
        for side, sign in (("p", 1), ("n", -1)):
            lines.append(f"B{node}{side} out{node}{side} 0 V = {cm} + {scale} * ({offset} + {sign * half} "
                         f"+ {sign * amplitude} * sin(2 * pi * 100e6 * time))")
    lines += [".control", "set vc = 1.0", "set vq = 1.0", f"set cm1_dc = {cm}", f"set cm2_dc = {cm}", "set q_now = 10",
              ".endc", f".include {POWERUP}", ".end"]
    log = run_ngspice("\n".join(lines) + "\n", folder, "standin", kit=kit)
    found = dict(re.findall(r"^(ringing_mv|cm_shift_mv|latch_mv) = (\S+)$", log, re.M))
    return float(found["ringing_mv"]), float(found["cm_shift_mv"]), float(found["latch_mv"])


@pytest.mark.parametrize("pp, below", [(0.98, True), (1.02, False)])
def test_ringing_either_side_of_1_mv(tmp_path, kit, pp, below):
    ringing, _, _ = standin(tmp_path, kit, pp_mv=(pp, 0.0))
    assert ringing == pytest.approx(pp, rel=0.01)
    assert (ringing < 1.0) == below


@pytest.mark.parametrize("shift, below", [(19.8, True), (20.2, False)])
def test_common_mode_either_side_of_20_mv(tmp_path, kit, shift, below):
    _, measured, _ = standin(tmp_path, kit, shift_mv=(shift, 0.0))
    assert measured == pytest.approx(shift, abs=0.05)
    assert (measured < 20.0) == below


@pytest.mark.parametrize("pp, shift", [((0.5, 0.8), (5.0, 12.0)), ((0.8, 0.5), (12.0, 5.0))])
def test_largest_of_both_nodes_in_either_order(tmp_path, kit, pp, shift):
    ringing, measured, _ = standin(tmp_path, kit, pp_mv=pp, shift_mv=shift)
    assert ringing == pytest.approx(0.8, rel=0.01)
    assert measured == pytest.approx(12.0, abs=0.05)


@pytest.mark.parametrize("order_scale", [(1.0, 1.6), (1.6, 1.0)])
def test_worse_supply_order_counts_in_either_order(tmp_path, kit, order_scale):
    ringing, shift, latch = standin(tmp_path, kit, pp_mv=(0.5, 0.0), shift_mv=(10.0, 0.0), held_mv=(30.0, 0.0),
                                    order_scale=order_scale)
    assert ringing == pytest.approx(0.8, rel=0.01)
    assert shift == pytest.approx(16.0, abs=0.05)
    assert latch == pytest.approx(48.0, abs=0.05)


def test_negative_drift_counts(tmp_path, kit):
    _, measured, _ = standin(tmp_path, kit, shift_mv=(-15.0, 3.0))
    assert measured == pytest.approx(15.0, abs=0.05)


@pytest.mark.parametrize("held, below", [((99.0, 0.0), True), ((101.0, 0.0), False), ((0.0, -101.0), False)])
def test_held_output_either_side_of_100_mv(tmp_path, kit, held, below):
    _, _, latch = standin(tmp_path, kit, held_mv=held)
    assert latch == pytest.approx(max(abs(h) for h in held), abs=0.05)
    assert (latch < 100.0) == below


@pytest.mark.parametrize("held", [(40.0, 70.0), (70.0, 40.0)])
def test_held_output_largest_of_both_nodes(tmp_path, kit, held):
    assert standin(tmp_path, kit, held_mv=held)[2] == pytest.approx(70.0, abs=0.05)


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


# TUNING ON THE KNOB GRID

TUNING = ROOT / "benches" / "tuning.inc"
STEP = 2e-3
KIT_PARAMS = ".param vknob_min = 0.8 vdd = 1.32 knob_step = 2e-3 fc_target = 100e6 q_target = 10"
REPLICA = [".subckt replica vcm vdd", "Vr vcm 0 0.6", ".ends"]


def grid_block(vc0=1.0501, vq0=1.1006, slope=3.7, latch_above=9.0, node1=0.0, bandpass=False):
    """A behavioural gmc_biquad whose fc follows VDDC and whose 1/Q falls with VDDQ.

    gm = gm0 (VDDC - 0.5) / (vc0 - 0.5) puts fc at 100 MHz for VDDC = vc0, and 1/Q = 0.1 - slope (VDDQ - vq0)
    at that gm, which is the measured steepness (0.37 per mV at Q 10) for slope = 3.7 per volt. Above
    latch_above volts of VDDQ node 1 holds 200 mV at DC, as a latched block does, and node1 adds a
    conductance to node 1 alone, in units of gm0. With bandpass the damping of node 2 moves to node 1, so the
    output at node 1 is an exact second-order bandpass with fc = gm / (2 pi C) and Q = standin_q.
    """
    gm0 = 2 * math.pi * 100e6 * 1e-12
    gm = f"({gm0:.6e} * (v(vddc) - 0.5) / {vc0 - 0.5:.6f})"
    t = f"({gm0 / 2:.6e} * (0.1 - {slope} * (v(vddq) - {vq0})))"
    t1, t2 = (f"2 * {t}", "0") if bandpass else (t, t)
    return [".subckt gmc_biquad inp inn out1p out1n out2p out2n vddc vddq vss",
            "C1 out1p vss 1p", "C2 out2p vss 1p", "R1 out1n vss 1", "R2 out2n vss 1", "Rc vddc vss 10k", "Rq vddq vss 10k",
            f"B1 out1p vss I = ({t1} + {node1 * gm0:.6e}) * v(out1p) + {gm} * v(out2p) + 1e-4 * (v(inp) - v(inn))",
            f"B2 out2p vss I = {t2} * v(out2p) - {gm} * v(out1p)",
            f"B3 vss out1n I = v(vddq) > {latch_above} ? 0.2 : 0", ".ends"]


def grid_standin(folder, kit, **block):
    """The tuning search on the behavioural block."""
    lines = ["* stand-in for the tuning search", KIT_PARAMS, *REPLICA, *grid_block(**block), f".include {TUNING}",
             ".control", 'echo "result $fc_now $q_now $vc $vq $code_c $code_q"', ".endc", ".end"]
    log = run_ngspice("\n".join(lines) + "\n", folder, "grid", kit=kit, may_fail=("flo", "fhi"))
    words = next(line.split()[1:] for line in log.splitlines() if line.startswith("result "))
    fc, q, vddc, vddq = (float(w) for w in words[:4])
    return fc, q, vddc, vddq, int(words[4]), int(words[5])


def standin_q(vddc, vddq, vc0=1.0501, vq0=1.1006, slope=3.7):
    return (vddc - 0.5) / (vc0 - 0.5) / (0.1 - slope * (vddq - vq0))


def test_grid_search_ends_on_the_nearest_codes(tmp_path, kit):
    fc, q, vddc, vddq, code_c, code_q = grid_standin(tmp_path, kit)
    # fc root at code 125.05 and the Q root at code 150.3
    assert code_c == 125 and vddc == pytest.approx(0.8 + 125 * STEP)
    assert code_q == 150 and vddq == pytest.approx(0.8 + 150 * STEP)
    assert abs(standin_q(vddc, vddq) - 10) < abs(standin_q(vddc, vddq + STEP) - 10)
    assert q == pytest.approx(standin_q(vddc, vddq), rel=0.02)
    assert fc == pytest.approx(100e6, rel=0.002)


@pytest.mark.parametrize("vq0", [1.3196, 1.3206])
def test_grid_search_takes_the_last_code_in_the_window(tmp_path, kit, vq0):
    _, q, _, vddq, _, code_q = grid_standin(tmp_path, kit, vq0=vq0)
    assert code_q == 260 and vddq == pytest.approx(1.32)
    assert 9.5 < q < 10.5


def test_grid_search_takes_the_floor_below_the_window(tmp_path, kit):
    _, q, _, vddq, _, code_q = grid_standin(tmp_path, kit, vq0=0.7994)
    assert code_q == 0 and vddq == pytest.approx(0.8)
    assert 9.5 < q < 10.5


def test_grid_too_coarse_for_the_q_band_fails(tmp_path, kit):
    # 40 per volt moves 1/Q by 0.08 a code, so no code lies inside Q 8 to 12 and the q_tuned row must fail
    _, q, _, vddq, _, code_q = grid_standin(tmp_path, kit, vq0=1.1010, slope=40.0)
    assert not 8 <= q <= 12
    assert min(abs(standin_q(1.05, vddq + k * STEP, vq0=1.1010, slope=40.0) - 10) for k in (-1, 0, 1)) > 2


def test_latched_block_counts_as_unstable(tmp_path, kit):
    # Q 10 would need 1.25 V, but the block latches above 1.2 V: the search stops at the last code below
    _, q, _, vddq, _, code_q = grid_standin(tmp_path, kit, vq0=1.25, latch_above=1.2001)
    assert code_q == 200 and vddq == pytest.approx(1.2)
    assert 0 < q == pytest.approx(standin_q(1.05, 1.2, vq0=1.25), rel=0.05)


def test_latched_everywhere_reads_negative(tmp_path, kit):
    _, q, _, _, _, _ = grid_standin(tmp_path, kit, latch_above=0.0)
    assert q < 0


def test_real_right_half_plane_pole_reads_negative(tmp_path, kit):
    # node 1 regenerative far beyond the loop gain: T1 T2 + gm^2 < 0 at every code, a latch and not a ring
    _, q, _, _, _, code_q = grid_standin(tmp_path, kit, node1=-25.0)
    assert code_q == 0 and q < 0


def test_unstable_everywhere_ends_at_the_q_floor(tmp_path, kit):
    # the damping changes sign at 0.727 V, below the window
    _, q, _, vddq, _, code_q = grid_standin(tmp_path, kit, vq0=0.7)
    assert code_q == 0 and q < 0


def test_damped_everywhere_ends_at_the_top_and_reads_positive(tmp_path, kit):
    # Q stays near 1 up to the ceiling: the search ends on the last code with a positive Q
    _, q, _, vddq, _, code_q = grid_standin(tmp_path, kit, vq0=1.6)
    assert code_q == 260 and 0 < q < 2


@pytest.mark.parametrize("q_edge, edge, code", [(3.0, 1.32, 260), (-4.0, 0.8, 0)], ids=["damped", "unstable"])
def test_q_beyond_the_window_keeps_its_sign_and_size(tmp_path, kit, q_edge, edge, code):
    # 1/Q reaches 1/q_edge at the edge code, so the search ends there far from Q 10
    vq0 = edge + (1 / q_edge - 0.1) / 3.7
    _, q, vddc, vddq, _, code_q = grid_standin(tmp_path, kit, vq0=vq0, bandpass=True)
    assert code_q == code and vddq == pytest.approx(edge)
    assert standin_q(vddc, vddq, vq0=vq0) == pytest.approx(q_edge, rel=0.001)
    # the exact bandpass leaves only the sweep's interpolation, well inside 1%
    assert q == pytest.approx(standin_q(vddc, vddq, vq0=vq0), rel=0.01)


# TUNE BENCH

def tune_bench(folder, kit, monkeypatch, **block):
    """benches/tune.sp as committed, run under a root whose testbench holds the behavioural block."""
    root = folder / "root"
    (root / "build" / "netlist").mkdir(parents=True)
    lines = ["* stand-in testbench", KIT_PARAMS, *REPLICA, *grid_block(**block)]
    (root / "build" / "netlist" / "testbench.spice").write_text("\n".join(lines) + "\n")
    (root / "benches").symlink_to(ROOT / "benches")

    # ngspice expands $ROOT in an .include from the environment, as signoff does in the deck's text
    monkeypatch.setenv("ROOT", str(root))
    deck = (ROOT / "benches" / "tune.sp").read_text()
    log = run_ngspice(deck, folder / "run", "tune", kit=kit, may_fail=("flo", "fhi"))
    found = dict(re.findall(r"^(\w+) = (\S+)$", log, re.M))
    return {name: float(found[name]) for name in ("fc_error_pct", "q", "vddc", "vddq", "vddc_code", "vddq_code")}


@pytest.mark.parametrize("fc_edge, edge, code", [(90e6, 1.32, 260), (106e6, 0.8, 0)], ids=["below", "above"])
def test_tune_bench_fc_error_off_the_window(tmp_path, kit, monkeypatch, fc_edge, edge, code):
    # fc = fc_edge at the edge code, so 100 MHz lies outside the VDDC window and the search ends there
    vc0 = 0.5 + (edge - 0.5) * 100e6 / fc_edge
    result = tune_bench(tmp_path, kit, monkeypatch, vc0=vc0, bandpass=True)
    assert result["vddc_code"] == code and result["vddc"] == pytest.approx(edge)

    # 10% and 6% of the target; taken against the measured fc they would read 11.1% and 5.66%
    assert result["fc_error_pct"] == pytest.approx(100 * abs(fc_edge - 100e6) / 100e6, rel=0.005)
    assert result["q"] == pytest.approx(standin_q(result["vddc"], result["vddq"], vc0=vc0), rel=0.01)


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
    prediction.write_text(json.dumps({"corners": {"tt": entry}}))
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
