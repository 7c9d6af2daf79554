import re
from pathlib import Path

import pytest

from rubiq.spice import SimulationError, read_columns, run_ngspice

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
POWERUP = ROOT / "benches" / "powerup.inc"


def standin(folder, kit, pp_mv=(0.0, 0.0), shift_mv=(0.0, 0.0), held_mv=(0.0, 0.0), cm=0.6):
    """Run the power-up measurement on sources that stand in for the block, with known ringing and drift."""
    lines = ["* stand-in for the power-up measurement",
             "Vc vddc 0 dc 1.0 pwl(0 0 1n 1)", "Vq vddq 0 dc 1.0 pwl(0 0 1n 1)", "Rc vddc 0 1k", "Rq vddq 0 1k"]
    for node, pp, shift, held in zip((1, 2), pp_mv, shift_mv, held_mv):
        # a 100 MHz sine crosses zero at 1 us, so the outputs there are the offsets alone
        amplitude = pp * 1e-3 / 4
        end, half = cm + shift * 1e-3, held * 1e-3 / 2
        lines += [f"V{node}p out{node}p 0 dc {cm} sin({end + half} {amplitude} 100meg)",
                  f"V{node}n out{node}n 0 dc {cm} sin({end - half} {amplitude} 100meg 0 0 180)"]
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
