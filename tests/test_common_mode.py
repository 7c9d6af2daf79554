from pathlib import Path

import pytest

from rubiq.search import replica
from rubiq.biquad import PAIRS
from rubiq.corners import find_corner
from rubiq.design import load_biquad
from rubiq.fit import load_fit
from rubiq.model import biquad_point, unit_of
from rubiq.spice import SimulationError, biquad_netlist, read_columns, run_ngspice

ROOT = Path(__file__).parent.parent
DESIGN = load_biquad(ROOT / "design" / "gmc_biquad.toml")
CORNER = find_corner("tt", ROOT / "signoff" / "gmc_biquad.limits.toml")
VDDC = 1.076  # tuned VDDC of the tt prediction

# the tuned VDDQ of the tt prediction, and 0 V, where the a_cm_any_vddq sweep finds A_cm largest
POINTS = [pytest.param(1.064, id="tuned"), pytest.param(0.0, id="vddq_0v")]


@pytest.fixture(scope="module")
def fit():
    return load_fit(ROOT / "build" / "rubiq" / "fit" / "tt.json", CORNER)


# HAND VALUE

# role: supply, input node and output node as the common mode sees them
ROLES = {
    "gm1": ("vddc", "in", 1),
    "gm3": ("vddc", 1, 2),
    "gm4": ("vddc", 2, 1),
    "cm1": ("vddc", 1, 1),
    "cm2": ("vddc", 2, 2),
    "gen1": ("vddq", 1, 1),  # takes the other half of its own node
    "gen2": ("vddq", 2, 2),
}


@pytest.mark.parametrize("vddq", POINTS)
def test_loop_gain_by_hand(fit, vddq):
    assert set(ROLES) == set(PAIRS)
    point = biquad_point(fit, DESIGN, VDDC, vddq)
    level = {"in": point.input_cm, 1: point.cm1, 2: point.cm2}
    supply = {"vddc": VDDC, "vddq": vddq}

    # node conductance to the common mode
    conductance = {1: 0.0, 2: 0.0}
    gm = {}
    for role, (rail, source, node) in ROLES.items():
        unit = fit.tables(*unit_of(DESIGN, role)).inverter(supply[rail], level[source], level[node])
        fingers = DESIGN.fingers[role]
        gm[role] = fingers * unit["gm"]
        conductance[node] += fingers * unit["go"]
        if source == node:
            conductance[node] += fingers * unit["gm"]

    # two inverting stages in a ring
    stage3 = -gm["gm3"] / conductance[2]
    stage4 = -gm["gm4"] / conductance[1]
    assert point.a_cm == pytest.approx(stage3 * stage4, rel=1e-9)


# SECOND SIMULATION

def broken_block(name):
    """The block with the gm3 gates brought out as ports g3p and g3n, where the testbench breaks the loop."""
    text = biquad_netlist(DESIGN, name)
    _, ina, inb, outa, outb = PAIRS["gm3"]
    head = f".subckt {name} inp inn out1p out1n out2p out2n vddc vddq vss"
    gm3 = f"xgm3 {ina} {inb} {outa} {outb} vddc vss {name}_gm3"
    assert text.count(head) == 1 and text.count(gm3) == 1, "the block netlist changed its form"
    return text.replace(head, f"{head} g3p g3n").replace(gm3, f"xgm3 g3p g3n {outa} {outb} vddc vss {name}_gm3")


def loop_deck(vddq):
    return "\n".join([
        "* common-mode loop of gmc_biquad broken at the gm3 gates", *CORNER.model_lines(),
        f"Vc vddc 0 {VDDC}", f"Vq vddq 0 {vddq}", *replica(DESIGN), broken_block("bq"),
        "Xdut vcm vcm out1p out1n out2p out2n vddc vddq 0 g3p g3n bq",
        # 1 MH closes the loop for the operating point only, and 1 F drives both gates with one test voltage.
        # At 1 kHz the inductors leak under 1e-6 of the test voltage into node 1.
        "Lp out1p g3p 1meg", "Ln out1n g3n 1meg", "Cp g3p test 1", "Cn g3n test 1", "Vtest test 0 dc 0 ac 1",
        ".control", "op", 'echo "cm = $&v(out1p) $&v(out1n) $&v(out2p) $&v(out2n)"', "ac lin 1 1k 1k",
        "wrdata loop.dat real(v(out1p)) imag(v(out1p)) real(v(out1n)) imag(v(out1n))", ".endc", ".end"]) + "\n"


def operating_point(log):
    found = [line.split()[2:] for line in log.splitlines() if line.startswith("cm = ")]
    if len(found) != 1 or len(found[0]) != 4:
        raise SimulationError(f"expected one line of four node voltages, found {found}")
    return [float(value) for value in found[0]]


@pytest.mark.parametrize("vddq", POINTS)
def test_loop_gain_against_simulation(fit, vddq, tmp_path, kit):
    log = run_ngspice(loop_deck(vddq), tmp_path, "loop", kit=kit)
    out1p, out1n, out2p, out2n = operating_point(log)
    _, data = read_columns(tmp_path / "loop.dat", 4)
    (real_p, imag_p, real_n, imag_n), = data
    half_p, half_n = complex(real_p, imag_p), complex(real_n, imag_n)
    point = biquad_point(fit, DESIGN, VDDC, vddq)

    # same bias as the model
    for simulated, model in ((out1p, point.cm1), (out1n, point.cm1), (out2p, point.cm2), (out2n, point.cm2)):
        assert simulated == pytest.approx(model, abs=1e-3)

    # common-mode return only
    assert half_p == pytest.approx(half_n, rel=1e-6)
    loop = (half_p + half_n) / 2

    # Two inverters in a ring return the test voltage in phase. The loop is positive feedback and latches
    # past unity gain, which is why the rules bound A_cm below one instead of asking for a sign.
    assert loop.real > 0
    assert abs(loop.imag) < 0.01 * loop.real

    # The fitted tables give gm and gds of every device here within 0.03%, and A_cm agreed within 0.01%.
    # 1% leaves room for interpolation after a refit and still catches the output conductances (13%).
    assert abs(loop) == pytest.approx(point.a_cm, rel=0.01)
