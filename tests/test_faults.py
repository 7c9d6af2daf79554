import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from rubiq.boundary import biquad_sweep
from rubiq.corners import find_corner
from rubiq.design import load_biquad
from rubiq.fit import load_fit
from rubiq.netlist import base_net, read_subckts, spice_number
from rubiq.estimates import block_size, wiring_estimate
from rubiq.sizing import floor_boundary

ROOT = Path(__file__).parent.parent
PATCH = ROOT / "tests" / "faults" / "wide_gain_boost.patch"
KEEP = ("rubiq", "design", "signoff", "benches", "xschem", "Makefile", "pyproject.toml")


def _gen1_devices(netlist):
    """Finger devices of the node-1 GEN pair: gate on one node-1 half, channel from the other to its rail."""
    devices = read_subckts(netlist)["gmc_biquad"]["devices"]
    found = {"sg13_lv_nmos": [], "sg13_lv_pmos": []}
    rails = {"sg13_lv_nmos": "vss", "sg13_lv_pmos": "vddq"}
    for _, nodes, model, parameters in devices:
        if model not in found:
            continue
        drain, gate, source = (base_net(node) for node in nodes[:3])
        channel = {drain, source}
        if rails[model] in channel and {gate} | (channel - {rails[model]}) == {"out1p", "out1n"}:
            found[model].append(spice_number(parameters["w"]))
    return found["sg13_lv_nmos"], found["sg13_lv_pmos"]


def test_planted_width_reaches_the_extracted_netlist(tmp_path):
    copy = tmp_path / "project"
    copy.mkdir()
    for name in KEEP:
        source = ROOT / name
        if source.is_dir():
            shutil.copytree(source, copy / name)
        else:
            shutil.copy(source, copy / name)
    subprocess.run(["patch", "-p1", "-i", str(PATCH)], cwd=copy, check=True, capture_output=True)
    design = load_biquad(copy / "design" / "gmc_biquad.toml")
    assert design.fingers["gen1"] == 44

    env = dict(os.environ, HOME=os.environ.get("HOME") or str(tmp_path))
    subprocess.run(["make", "schematic", "layout", "netlist", f"PYTHON={sys.executable}"], cwd=copy, env=env,
                   check=True, capture_output=True)
    result = subprocess.run(["signoff", "extract", "signoff/gmc_biquad.toml", "gmc_biquad"], cwd=copy, env=env,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    nmos, pmos = _gen1_devices(copy / "build" / "extracted" / "gmc_biquad.spice")

    # one device a finger in each half, each as wide as the unit finger
    assert len(nmos) == len(pmos) == 2 * 44
    assert sum(nmos) == pytest.approx(2 * 44 * design.wn * 1e-6)
    assert sum(pmos) == pytest.approx(2 * 44 * design.wp * 1e-6)


def test_patch_states_the_boundary_of_an_ngspice_sweep(tmp_path, kit):
    text = PATCH.read_text()
    assert text.splitlines()[0].startswith("Deliberate test bug")
    stated = float(re.search(r"1\.2 times (\d+\.\d+)", text).group(1))
    planted = int(re.search(r"^\+gen1 = (\d+)$", text, re.M).group(1))
    assert planted == math.ceil(1.2 * stated)

    # the schematic block with the wiring estimate, swept in node-1 GEN fingers at the stated supplies
    corner = find_corner("tt")
    design = load_biquad(ROOT / "design" / "gmc_biquad.toml")
    fit = load_fit(ROOT / "build" / "rubiq" / "fit" / "tt.json", corner)
    wiring = wiring_estimate(block_size(design)[0])
    _, vddc = floor_boundary(fit, design, corner, 1e8, 10.0, wiring)
    sweep = biquad_sweep("\n".join(corner.model_lines()), design, tmp_path, vddc, corner.vknob_min, stated, "gen1",
                         wiring)
    # the boundary bench holds the tool within 1.5% of its sweeps at every corner
    assert stated == pytest.approx(sweep["boundary"], rel=0.015)


def test_check_names_a_regenerative_node(tmp_path):
    # the planted pair leaves ss_cold damped as a whole but node 1 regenerative, which check must call unstable
    shutil.copytree(ROOT / "design", tmp_path / "design")
    subprocess.run(["patch", "-p1", "-i", str(PATCH)], cwd=tmp_path, check=True, capture_output=True)
    result = subprocess.run([sys.executable, "-m", "rubiq", "check", str(tmp_path / "design" / "gmc_biquad.toml")],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 1, result.stderr
    lines = [line for line in result.stdout.splitlines() if line.startswith("unstable: a node is regenerative")]
    assert len(lines) == 1
    assert re.search(r"ss_cold \(T1 -\d", lines[0])
    assert not re.search(r"no VDDQ in the knob window gives a damped biquad at [^\n]*ss_cold(?!_)", result.stdout)
