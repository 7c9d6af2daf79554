import tomllib
from pathlib import Path

import pytest

from rubiq.biquad import PORTS
from rubiq.design import DesignError, load_biquad
from rubiq.layout import draw_biquad
from rubiq.netlist import (NetlistError, coupling_balance, couplings, netlist, read_subckts, spice_number, twin,
                           wiring_capacitance, worst_balance)
from rubiq.schematic import write_biquad_schematics

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent
DESIGN = ROOT / "design" / "gmc_biquad.toml"

# wiring of the shared-control biquad: ina, inb, outa, outb, supply
EXPECTED = {
    "xgm1": ("inp", "inn", "out1p", "out1n", "vddc"),
    "xgm3": ("out1p", "out1n", "out2n", "out2p", "vddc"),
    "xgm4": ("out2p", "out2n", "out1p", "out1n", "vddc"),
    "xcm1": ("out1p", "out1n", "out1p", "out1n", "vddc"),
    "xcm2": ("out2p", "out2n", "out2p", "out2n", "vddc"),
    "xgen1": ("out1n", "out1p", "out1p", "out1n", "vddq"),
    "xgen2": ("out2n", "out2p", "out2p", "out2n", "vddq"),
}


@pytest.fixture(scope="module")
def block_netlist(tmp_path_factory, kit):
    folder = tmp_path_factory.mktemp("block")
    write_biquad_schematics(folder / "xschem", load_biquad(DESIGN))
    (path,) = netlist(folder / "xschem", folder / "netlist", ["gmc_biquad"], kit)
    return read_subckts(path), folder


def test_devices_follow_sizes(block_netlist):
    subckts, _ = block_netlist
    design = load_biquad(DESIGN)
    top = subckts["gmc_biquad"]["devices"]
    pairs = [d for d in top if d[0] in EXPECTED]
    caps = [d for d in top if d[2] == "gmc_cf"]
    assert len(pairs) == 7 and len(caps) == 2 and len(top) == 9

    for name, nodes, model, _ in pairs:
        role = name[1:]
        pair = design.pairs[role]
        devices = subckts[model]["devices"]
        assert sorted(d[2] for d in devices) == ["sg13_lv_nmos"] * 2 + ["sg13_lv_pmos"] * 2
        for _, _, device_model, parameters in devices:
            unit = pair.wn if device_model.endswith("nmos") else pair.wp
            assert spice_number(parameters["w"]) == pytest.approx(pair.fingers * unit * 1e-6)
            assert spice_number(parameters["l"]) == pytest.approx(pair.length * 1e-6)
            assert int(parameters["ng"]) == pair.fingers
            assert parameters["m"] == "1"

    cap = subckts["gmc_cf"]["devices"]
    assert len(cap) == 2
    for _, _, model, parameters in cap:
        assert model == "cap_cmim"
        assert spice_number(parameters["w"]) == spice_number(parameters["l"]) == pytest.approx(design.cap.side * 1e-6)


def test_gate_area_by_hand(block_netlist):
    # read from the design file itself, so a reader that mixed up roles, units or lengths is caught
    raw = tomllib.loads(DESIGN.read_text())["gmc_biquad"]
    core = ("gm1", "gm3", "gm4")
    hand = {kind: 2 * sum(n * raw[unit] * raw["length_core" if role in core else "length_control"]
                          for role, n in raw["fingers"].items()) * 1e-12
            for kind, unit in (("sg13_lv_nmos", "wn"), ("sg13_lv_pmos", "wp"))}
    subckts, _ = block_netlist
    drawn = dict.fromkeys(hand, 0.0)
    for _, _, cell, _ in subckts["gmc_biquad"]["devices"]:
        for _, _, model, parameters in subckts[cell]["devices"]:
            if model in drawn:
                drawn[model] += spice_number(parameters["w"]) * spice_number(parameters["l"])
    assert drawn == pytest.approx(hand, rel=1e-9)


def test_wiring(block_netlist):
    subckts, _ = block_netlist
    top = {d[0]: d for d in subckts["gmc_biquad"]["devices"]}
    for name, (ina, inb, outa, outb, supply) in EXPECTED.items():
        assert top[name][1] == [ina, inb, outa, outb, supply, "vss"], name
    assert top["xcf1"][1] == ["out1p", "out1n"]
    assert top["xcf2"][1] == ["out2p", "out2n"]
    # top plate of each half on the other terminal
    assert [d[1] for d in subckts["gmc_cf"]["devices"]] == [["a", "b"], ["b", "a"]]


def test_port_order_matches_symbol(block_netlist):
    subckts, folder = block_netlist
    symbol = (folder / "xschem" / "gmc_biquad.sym").read_text().splitlines()
    pins = [line.split("name=")[1].split()[0] for line in symbol if line.startswith("B 5")]
    assert pins == subckts["gmc_biquad"]["ports"]
    assert pins == ["inp", "inn", "out1p", "out1n", "out2p", "out2n", "vddc", "vddq", "vss"]
    assert pins == [name for name, _ in PORTS]


def test_block_ports_labelled_on_metal(tmp_path, read_gds):
    gds = read_gds(draw_biquad(load_biquad(DESIGN)).write(tmp_path / "gmc_biquad.gds"))
    found = {}
    for metal in ("Metal1", "Metal2", "Metal3", "Metal4"):
        for name in gds.labels(metal + ".text"):
            found[name] = metal
    assert found == {"inp": "Metal2", "inn": "Metal2", "out1p": "Metal4", "out1n": "Metal4", "out2p": "Metal4",
                     "out2n": "Metal4", "vddc": "Metal2", "vddq": "Metal2", "vss": "Metal1"}
    box = gds.cell.bbox()
    assert box.left == -box.right  # outline symmetric about the vertical axis


@pytest.mark.parametrize("case, message", [
    ("biquad_missing_pair.toml", r"no count for \['gen2'\]"),
    ("biquad_garbled_value.toml", "positive whole number"),
    ("biquad_garbled_cf.toml", "capacitance '0.3p' is not a number"),
    ("biquad_no_length.toml", r"missing \['length_control'\]"),
    ("sizes_not_toml.toml", "not valid TOML"),
    ("biquad_absent.toml", "no such file"),
])
def test_design_refused(case, message):
    with pytest.raises(DesignError, match=message):
        load_biquad(CASES / case)


@pytest.mark.parametrize("case, message", [
    ("netlist_no_ends.spice", "has no .ends"),
    ("netlist_leading_plus.spice", "nothing to continue"),
    ("netlist_empty.spice", "no subcircuit"),
    ("netlist_absent.spice", "cannot read"),
])
def test_netlist_reader_refuses(case, message):
    with pytest.raises(NetlistError, match=message):
        read_subckts(CASES / case)


@pytest.mark.parametrize("text, value", [("0.5u", 0.5e-6), ("95f", 95e-15), ("2meg", 2e6), ("3m", 3e-3), ("1e-6", 1e-6)])
def test_spice_number(text, value):
    assert spice_number(text) == pytest.approx(value)


def test_spice_number_refuses():
    with pytest.raises(NetlistError):
        spice_number("wide")


def test_wiring_capacitance_by_hand():
    totals = wiring_capacitance(CASES / "wiring_three_nets.spice", "three")
    assert totals == pytest.approx({"a": 3.5e-15, "b": 2.25e-15, "vss": 3.75e-15})


@pytest.mark.parametrize("case, cell, message", [
    ("wiring_three_nets.spice", "four", "no subcircuit four"),
    ("netlist_no_ends.spice", "cut", "has no .ends"),
    ("sizes_garbled.toml", "three", "no subcircuit"),
])
def test_wiring_capacitance_refuses(case, cell, message):
    with pytest.raises(NetlistError, match=message):
        wiring_capacitance(CASES / case, cell)


# COUPLING BALANCE

def test_couplings_by_hand():
    table = couplings(CASES / "coupling_twins.spice", "block")
    # the pieces of a net are one net, and a capacitor between two pieces of one net is left out
    assert table[("out1p", "vss")] == pytest.approx(10e-15)
    assert table[("out1n", "vss")] == pytest.approx(11.05e-15)
    assert table[("out1n", "out1p")] == pytest.approx(20e-15)
    assert table[("out2p", "vss")] == pytest.approx(5e-15)
    assert ("out1p", "out1p") not in table


def test_twin_swaps_the_halves():
    assert twin(("out1p", "out2n")) == ("out1n", "out2p")
    assert twin(("inp", "vss")) == ("inn", "vss")
    assert twin(("out1n", "out1p")) == ("out1n", "out1p")


def test_balance_just_past_and_inside_the_limit():
    rows = {row[0]: row for row in coupling_balance(couplings(CASES / "coupling_twins.spice", "block"))}
    # 11.05 against 10 fF is 9.5% apart, and 1.112 against 1.0 fF just over 10%
    assert rows[("out1n", "vss")][4] == pytest.approx(100 * 1.05 / 11.05)
    assert rows[("out1n", "out2p")][4] == pytest.approx(100 * 0.112 / 1.112) and rows[("out1n", "out2p")][4] > 10
    # both twins under the floor are listed and not judged; a self-twin is not listed
    assert rows[("inn", "out2n")][5] is False
    assert ("out1n", "out1p") not in rows
    assert worst_balance(list(rows.values()))[0] == ("out1n", "out2p")


def test_worst_balance_in_both_orders():
    a = (("out1n", "vss"), ("out1p", "vss"), 1e-15, 1.2e-15, 16.7, True)
    b = (("out1n", "out2n"), ("out1p", "out2p"), 1e-15, 1.1e-15, 9.1, True)
    small = (("inn", "vss"), ("inp", "vss"), 1e-17, 5e-17, 80.0, False)
    assert worst_balance([a, b, small]) is a
    assert worst_balance([small, b, a]) is a
    with pytest.raises(NetlistError, match="no coupling is large enough"):
        worst_balance([small])


@pytest.mark.parametrize("case, message", [
    ("coupling_garbled.spice", "cannot read the instance|not a SPICE number|two nodes"),
    ("coupling_absent.spice", "cannot read"),
])
def test_couplings_refused(case, message):
    with pytest.raises(NetlistError, match=message):
        couplings(CASES / case, "block")


def test_coupling_command_prints_the_worst(tmp_path):
    import subprocess
    import sys

    result = subprocess.run([sys.executable, "-m", "rubiq", "coupling", str(CASES / "coupling_twins.spice"),
                             "--cell", "block"], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "imbalance_pct = 10.07" in result.stdout
