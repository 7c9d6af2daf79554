import json
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from rubiq.response import signed_q
from rubiq.corners import CornerError, find_corner, fit_corners, locked_corners
from rubiq.design import load_biquad
from rubiq.fit import FitError, fit_corner, load_fit
from rubiq.model import ModelError, biquad_point, crossing, nauta_boundary, node_conditions, worst
from rubiq.netlist import netlist, read_subckts
from rubiq.schematic import write_biquad_schematics, write_schematics
from rubiq.primitives import InvPair
from rubiq.spice import biquad_netlist, pair_subckt, read_columns, run_ngspice

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
LIMITS = ROOT / "signoff" / "gmc_biquad.limits.toml"
DESIGN = load_biquad(CASES / "biquad_start.toml")
UNITS = [(DESIGN.wn, DESIGN.wp, DESIGN.length_core)]


@pytest.fixture(scope="module")
def fits(tmp_path_factory, kit):
    folder = tmp_path_factory.mktemp("fit")
    found = {}
    for name in ("tt", "ff_hot"):
        data = fit_corner(find_corner(name, LIMITS), UNITS, folder / name, samples=4, kit=kit)
        path = folder / f"{name}.json"
        path.write_text(json.dumps(data))
        found[name] = load_fit(path)
    return found


def header(name):
    return "\n".join(find_corner(name, LIMITS).model_lines())


# FIT AGAINST A SECOND SIMULATION

def test_gm_against_dc_difference(fits, tmp_path, kit):
    # two-finger devices as in the fit, currents 10 mV apart around the grid point 0.61 V
    deck = "\n".join([
        "* gm by finite difference", header("tt"),
        "Vg g 0 0.61", "Vd d 0 0.6", "Vgp gp 0 -0.61", "Vdp dp 0 -0.6",
        "XN d g 0 0 sg13_lv_nmos w=1u l=0.13u ng=2", "XP dp gp 0 0 sg13_lv_pmos w=2u l=0.13u ng=2",
        ".control", "dc Vg 0.605 0.615 0.01", "wrdata n.dat i(Vd)", "dc Vgp -0.605 -0.615 -0.01", "wrdata p.dat i(Vdp)",
        ".endc", ".end"])
    run_ngspice(deck, tmp_path, "fd", kit=kit)
    tables = fits["tt"].tables(0.5, 1.0, 0.13)
    for kind, name in (("nmos", "n.dat"), ("pmos", "p.dat")):
        _, currents = read_columns(tmp_path / name, 1)
        finite = abs(currents[1, 0] - currents[0, 0]) / 0.01 / 2
        fitted = tables.device(kind, 0.61, 0.6)["gm"]
        assert fitted == pytest.approx(finite, rel=0.02), kind


def test_half_circuit_matrices_against_simulation(fits, tmp_path, kit):
    # differential test currents at each node of two copies give Z, and Y = Z^-1 at 1 kHz and 100 MHz
    deck = "\n".join([
        "* biquad admittance", header("tt"), "Vc vddc 0 1.2", "Vq vddq 0 0.8",
        "XMNR vcm vcm 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1", "XMPR vcm vcm vddc vddc sg13_lv_pmos w=1u l=0.13u ng=1",
        biquad_netlist(DESIGN, "bq", {"gen1": 20}),
        "XA vcm vcm a1p a1n a2p a2n vddc vddq 0 bq", "XB vcm vcm b1p b1n b2p b2n vddc vddq 0 bq",
        "IA a1n a1p dc 0 ac 1", "IB b2n b2p dc 0 ac 1",
        ".control", "op", "ac lin 3 1k 100meg",
        "wrdata y.dat " + " ".join(f"real(v({p},{n})) imag(v({p},{n}))" for p, n in
                                   (("a1p", "a1n"), ("a2p", "a2n"), ("b1p", "b1n"), ("b2p", "b2n"))),
        ".endc", ".end"])
    run_ngspice(deck, tmp_path, "y", kit=kit)
    frequency, data = read_columns(tmp_path / "y.dat", 8)
    # both ends of the sweep must be there, or the capacitance checks below would never run
    assert list(frequency) == pytest.approx([1e3, 50.0005e6, 100e6])
    point = biquad_point(fits["tt"], DESIGN, 1.2, 0.8, {"gen1": 20})
    for row, f in zip(data, frequency):
        z = np.array([[row[0] + 1j * row[1], row[4] + 1j * row[5]], [row[2] + 1j * row[3], row[6] + 1j * row[7]]])
        # the simulated differential voltage is twice the half-circuit voltage
        y = np.linalg.inv(z) * 2
        for i in range(2):
            for j in range(2):
                assert point.g[i][j] == pytest.approx(y[i, j].real, rel=0.02, abs=2e-7), (f, i, j)
                # the gate-drain terms off the diagonal are 0.4 fF beside 0.6 pF, and opposite in sign
                if f > 1e6:
                    assert point.c[i][j] == pytest.approx(y[i, j].imag / (2 * math.pi * f), rel=0.05), (f, i, j)


def test_common_mode_against_op_at_ff_hot(fits, tmp_path, kit):
    deck = "\n".join([
        "* split supplies", header("ff_hot"), "Vc vddc 0 1.0", "Vq vddq 0 0.9",
        "XMNR vcm vcm 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1", "XMPR vcm vcm vddc vddc sg13_lv_pmos w=1u l=0.13u ng=1",
        biquad_netlist(DESIGN, "bq"), "XA vcm vcm p1 n1 p2 n2 vddc vddq 0 bq",
        ".control", "op", "let cm1 = v(p1)", "let cm2 = v(p2)", 'echo "cm = $&cm1 $&cm2"', ".endc", ".end"])
    log = run_ngspice(deck, tmp_path, "cm", kit=kit)
    simulated = [float(x) for line in log.splitlines() if line.startswith("cm = ") for x in line.split()[2:]]
    point = biquad_point(fits["ff_hot"], DESIGN, 1.0, 0.9)
    assert point.cm1 == pytest.approx(simulated[0], abs=2e-3)
    assert point.cm2 == pytest.approx(simulated[1], abs=2e-3)
    assert abs(point.cm1 - 0.5) > 0.01  # not half the supply


def test_nauta_boundary_by_hand(fits):
    # one unit and one supply put every inverter at its trip point, where the fit holds gm and go from a
    # direct run: equation (4) at the boundary, n_gen (gm - go) = n_core go + n_cm (gm + go)
    trip = fits["tt"].trip_table(0.5, 1.0, 0.13)
    k = trip["vdd"].index(1.2)
    gm, go = trip["gm_inv"][k], trip["go_inv"][k]
    hand = (2 * go + 3 * (gm + go)) / (gm - go)
    # the tool reads gm and go from the bilinear device tables, within 0.1% of the direct run
    assert nauta_boundary(fits["tt"], 2, 3, 1.2, UNITS[0], UNITS[0]).boundary == pytest.approx(hand, rel=1e-3)


def test_node_condition_just_inside_and_outside(fits):
    # at one supply every inverter sits at the trip point: T1 = 7 go - (gen1 - 2) (gm - go) by hand
    tables = fits["tt"].tables(0.5, 1.0, 0.13)
    trip = tables.trip(1.2)
    small = tables.inverter(1.2, trip, trip)
    edge = 2 + 7 * small["go"] / (small["gm"] - small["go"])
    inside = node_conditions(fits["tt"], DESIGN, 1.2, 1.2, {"gen1": edge - 0.02})[1]
    outside = node_conditions(fits["tt"], DESIGN, 1.2, 1.2, {"gen1": edge + 0.02})[1]
    assert inside["holds"] and inside["margin"] > 0
    assert not outside["holds"] and outside["margin"] < 0
    assert node_conditions(fits["tt"], DESIGN, 1.2, 1.2, {"gen1": edge + 0.02})[2]["holds"]


# MEASUREMENTS

def test_crossing_inside_and_outside():
    assert crossing([1, 2, 3], [1.0, 0.5, -0.5]) == pytest.approx(2.5)
    assert crossing([1, 2, 3], [1.0, 0.5, 0.01]) is None
    assert crossing([1, 2], [0.2, 0.0]) == pytest.approx(2.0)
    with pytest.raises(ModelError):
        crossing([1], [1.0])


def test_worst_in_both_orders():
    assert worst({"a": 1.0, "b": -3.0}) == ("b", 3.0)
    assert worst({"b": -3.0, "a": 1.0}) == ("b", 3.0)
    assert worst({"a": 2.5, "b": 2.0}) == ("a", 2.5)
    assert worst({"b": 2.0, "a": 2.5}) == ("a", 2.5)
    with pytest.raises(ModelError):
        worst({})


@pytest.mark.parametrize("q", [10.0, -10.0, 3.0, -3.0])
def test_signed_q_of_behavioural_biquad(q):
    # an inverting bandpass puts the peak near 180 degrees, where the wrapped phase jumps
    frequency = np.logspace(7, 9, 4000)
    s = 2j * math.pi * frequency
    w0 = 2 * math.pi * 1e8
    response = -s * w0 / (s * s + s * w0 / q + w0 * w0)
    reading = signed_q(frequency, response)
    assert reading.q == pytest.approx(q, rel=0.02)
    assert reading.fc == pytest.approx(1e8, rel=0.01)


def test_signed_q_without_peak():
    frequency = np.logspace(7, 9, 100)
    assert signed_q(frequency, 1 / (1 + 1j * frequency / 1e6)) is None


# INPUTS

@pytest.mark.parametrize("case, message", [
    ("fit_absent.json", "no fit file"),
    ("fit_garbled.json", "not a readable fit file"),
    ("fit_wrong_kind.json", "not a rubiq fit file"),
    ("fit_short_table.json", "grid has 2 points"),
])
def test_fit_file_refused(case, message):
    with pytest.raises(FitError, match=message):
        load_fit(CASES / case)


@pytest.mark.parametrize("unit", [(0.5, 1.0, 0.5), (0.4, 0.8, 0.13)])
def test_fit_lacks_unit(fits, unit):
    with pytest.raises(FitError, match="no unit of"):
        fits["tt"].tables(*unit)


def test_corners():
    assert [c.name for c in locked_corners(LIMITS)] == ["tt", "ss_cold", "ff_hot", "ss_hot"]
    assert [c.name for c in fit_corners(LIMITS)] == ["tt", "ss_cold", "ff_hot", "ss_hot", "sf", "fs", "ss_cold_bcs",
                                                      "ff_hot_wcs", "ff_cold", "ff_hot_floor"]
    assert find_corner("ss_cold", LIMITS).cap_scale == pytest.approx(1.1)
    assert find_corner("ss_hot", LIMITS).models == ("ss", 125.0, "wcs", "wcs")
    assert find_corner("ff_hot_floor", LIMITS).models == find_corner("ff_hot", LIMITS).models
    with pytest.raises(CornerError, match="'hot_nokit' is not in"):
        find_corner("hot_nokit", LIMITS)


def test_knob_codes():
    corner = find_corner("tt", LIMITS)
    assert corner.codes == 260
    assert corner.volts(0) == pytest.approx(0.8) and corner.volts(260) == pytest.approx(1.32)
    assert corner.code(1.0741) == 137 and corner.code(1.0739) == 137 and corner.code(1.0751) == 138
    assert corner.code(0.5) == 0 and corner.code(1.5) == 260
    assert find_corner("ff_hot_floor", LIMITS).fixed and not corner.fixed


@pytest.mark.parametrize("case, message", [("corners_no_step", "no knob_step"), ("corners_twice", "named twice")])
def test_corners_refused(case, message):
    with pytest.raises(CornerError, match=message):
        fit_corners(CASES / case / "gmc_biquad.limits.toml")


def test_unknown_corner_command():
    result = subprocess.run([sys.executable, "-m", "rubiq", "fit", "hot_nokit"], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 2
    assert "'hot_nokit' is not in" in result.stderr


# TEST CIRCUITS AGAINST THE XSCHEM NETLIST

def _devices(subckt):
    return sorted((nodes, model, tuple(sorted(p.items()))) for _, nodes, model, p in subckt["devices"])


def test_test_circuits_match_xschem(tmp_path, kit):
    write_schematics(tmp_path / "xschem", {"inv_pair": InvPair(3, 0.5, 1.0, 0.2)})
    (path,) = netlist(tmp_path / "xschem", tmp_path / "netlist", ["inv_pair"], kit)
    (tmp_path / "own.spice").write_text(pair_subckt("inv_pair", InvPair(3, 0.5, 1.0, 0.2)) + "\n")
    assert _devices(read_subckts(path)["inv_pair"]) == _devices(read_subckts(tmp_path / "own.spice")["inv_pair"])

    write_biquad_schematics(tmp_path / "block", DESIGN)
    (block,) = netlist(tmp_path / "block", tmp_path / "netlist", ["gmc_biquad"], kit)
    (tmp_path / "bq.spice").write_text(biquad_netlist(DESIGN, "gmc"))
    ours, theirs = read_subckts(tmp_path / "bq.spice"), read_subckts(block)
    for role in ("gm1", "gm3", "gm4", "cm1", "cm2", "gen1", "gen2"):
        assert _devices(ours[f"gmc_{role}"]) == _devices(theirs[f"gmc_{role}"]), role
    assert _devices(ours["gmc_cf"]) == _devices(theirs["gmc_cf"])
