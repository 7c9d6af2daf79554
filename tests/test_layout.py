import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from rubiq.design import DesignError, load_primitives
from rubiq.kit import KitError, open_kit
from rubiq.layout import centroid_offset, draw_inv_pair, draw_mim_pair, row_plan
from rubiq.primitives import InvPair, MimPair, SizeError

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent


def gates(gds, in_well):
    poly_on_activ = gds.region("GatPoly") & gds.region("Activ")
    well = gds.region("NWell")
    return poly_on_activ & well if in_well else poly_on_activ - well


# INVERTER PAIR

# cell widths by hand: 0.34 um at each island end, 0.52 um for a source that holds a gate pad, 0.38 um
# for any other source or drain, L a gate, a dummy at each row end, a 0.3 um break between the islands
# of an odd count, and 0.31 um of NWell each side
@pytest.mark.parametrize("pair, width_nm", [
    (InvPair(1), 2 * (340 + 520 + 340 + 2 * 130) + 300 + 620),
    (InvPair(2), 2 * 340 + 2 * 520 + 3 * 380 + 6 * 130 + 620),
    (InvPair(3, 0.75, 1.5, 0.2), 2 * (2 * 340 + 2 * 520 + 380 + 4 * 200) + 300 + 620),
    (InvPair(4, 0.3, 0.6, 0.13), 2 * 340 + 4 * 520 + 5 * 380 + 10 * 130 + 620),
])
def test_inv_pair_devices_and_size(tmp_path, read_gds, pair, width_nm):
    gds = read_gds(draw_inv_pair(pair).write(tmp_path / "inv_pair.gds"))
    box = gds.cell.bbox()
    assert box.width() == width_nm
    assert box.height() == 1000 + round(pair.wn * 1000) + 1950 + round(pair.wp * 1000) + 650 + 300 + 240

    for in_well, width in ((False, pair.wn), (True, pair.wp)):
        found = sorted((g.bbox() for g in gates(gds, in_well).each()), key=lambda b: b.left)
        assert len(found) == 2 * pair.fingers + 2  # one dummy at each row end
        for gate in found:
            assert gate.width() == round(pair.length * 1000)
            assert gate.height() == round(width * 1000)


@pytest.mark.parametrize("fingers", range(1, 14))
def test_halves_share_a_centroid(fingers):
    islands = row_plan(fingers, 180)
    counts = {"a": 0, "b": 0}
    for gates, _, groups in islands:
        for half in "ab":
            counts[half] += gates.count(half)
        # every gate of a half belongs to exactly one group of that half
        members = sorted(i for _, group, _ in groups for i in group)
        assert members == [i for i, g in enumerate(gates) if g != "dummy"]
    assert counts == {"a": fingers, "b": fingers}
    offset = abs(centroid_offset(islands, 180))
    pairs = fingers // 2
    if pairs % 2 == 0 and fingers % 2 == 0:
        assert offset == 0
    # the drawn gates agree with the plan
    drawn = draw_inv_pair(InvPair(fingers, 0.3, 0.6, 0.18)).gates
    assert abs(sum(drawn["a"]) / fingers - sum(drawn["b"]) / fingers) == pytest.approx(offset, abs=1)


def test_centroid_offset_by_hand():
    # one finger each: two islands of 0.34 + 0.52 + 0.34 um and L 0.18 um a gate, 0.3 um apart; the
    # gates sit 0.52 um from the outer ends of their islands' pads, so 0.3 + 2 (0.34 + 0.09) um apart
    islands = row_plan(1, 180)
    assert abs(centroid_offset(islands, 180)) == pytest.approx(300 + 2 * (340 + 90))


def test_inv_pair_ports_on_metal(tmp_path, read_gds):
    drawing = draw_inv_pair(InvPair(3))
    gds = read_gds(drawing.write(tmp_path / "inv_pair.gds"))
    metal2 = gds.labels("Metal2.text")
    metal1 = gds.labels("Metal1.text")
    assert set(metal2) == {"ina", "inb", "outa", "outb"}
    assert set(metal1) == {"vdd", "vss"}
    for layer, labels in (("Metal2", metal2), ("Metal1", metal1)):
        metal = gds.region(layer)
        pins = gds.region(layer + ".pin")
        for name, point in labels.items():
            spot = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
            assert not (spot & metal).is_empty(), name
            assert not (spot & pins).is_empty(), name

    # each port in two pieces, and each piece mirrors its twin's about the axis with the halves swapped
    pieces = {(port, part): box for port, part, box in drawing.pieces}
    assert len(pieces) == 8
    swap = {"ina": "inb", "inb": "ina", "outa": "outb", "outb": "outa"}
    for (port, part), (x0, y0, x1, y1) in pieces.items():
        other = pieces[swap[port], "right" if part == "left" else "left"]
        assert other == (-x1, y0, -x0, y1)
# SPLIT MIM CAPACITOR

def test_mim_pair_halves_and_size(tmp_path, read_gds):
    cap = MimPair.for_capacitance(0.3e-12)
    assert cap.side == pytest.approx(9.95)
    # hand value: 2 (1.5 fF/um2 * 9.95^2 + 40 aF/um * 4 * 9.95) = 0.3002 pF
    assert cap.capacitance == pytest.approx(0.3002e-12, rel=1e-3)

    gds = read_gds(draw_mim_pair(cap).write(tmp_path / "mim_pair.gds"))
    halves = list(gds.region("MIM").each())
    assert len(halves) == 2
    for half in halves:
        assert half.bbox().width() == half.bbox().height() == 9950
    assert set(gds.labels("TopMetal1.text")) == {"a", "b"}


def test_mim_pair_plates_swapped(tmp_path, read_gds):
    gds = read_gds(draw_mim_pair(MimPair(12.0)).write(tmp_path / "mim_pair.gds"))
    mims = sorted(gds.region("MIM").each(), key=lambda p: p.bbox().left)
    top = gds.region("TopMetal1")
    bottom = gds.region("Metal5")
    vias = gds.region("TopVia1")
    labels = gds.labels("TopMetal1.text")

    for net, own, other in (("a", mims[0], mims[1]), ("b", mims[1], mims[0])):
        point = labels[net]
        plate = [p for p in top.each() if p.inside(point)]
        assert len(plate) == 1, net
        plate = db.Region(plate[0])
        assert not (plate & db.Region(own)).is_empty()
        assert (plate & db.Region(other)).is_empty()
        landed = bottom.interacting(vias & plate)
        assert not (landed & db.Region(other)).is_empty(), f"{net} must reach the other half's bottom plate"
        assert (landed & db.Region(own)).is_empty()


# BAD SIZES

@pytest.mark.parametrize("arguments, message", [
    ({"fingers": 0}, "positive whole number"),
    ({"fingers": -2}, "positive whole number"),
    ({"fingers": 1.5}, "positive whole number"),
    ({"fingers": "2"}, "positive whole number"),
    ({"fingers": True}, "positive whole number"),
    ({"fingers": 2, "wn": 0.502}, "off the 5 nm grid"),
    ({"fingers": 2, "wp": 1.0025}, "off the 5 nm grid"),
    ({"fingers": 2, "wn": 0.145}, "under the kit minimum"),
    ({"fingers": 2, "wn": 0.295}, "under the least of 0.3 um"),
    ({"fingers": 2, "length": 0.125}, "under the least of 0.13 um"),
    ({"fingers": 2, "length": 0.1325}, "off the 5 nm grid"),
    ({"fingers": 2, "wn": "wide"}, "not a number"),
])
def test_inv_pair_refuses(arguments, message):
    with pytest.raises(SizeError, match=message):
        InvPair(**arguments)


def test_inv_pair_accepts_limits():
    InvPair(1, 0.3, 0.3, 0.13)


@pytest.mark.parametrize("side, message", [
    (1.995, "under the least of 2 um"),
    (75.005, "kit maximum"),
    (10.001, "off the 5 nm grid"),
])
def test_mim_pair_refuses(side, message):
    with pytest.raises(SizeError, match=message):
        MimPair(side)


def test_mim_pair_accepts_limits():
    MimPair(2.0)
    MimPair(75.0)


@pytest.mark.parametrize("cf", [0, -1e-12, "big", float("nan")])
def test_mim_pair_refuses_capacitance(cf):
    with pytest.raises(SizeError):
        MimPair.for_capacitance(cf)


@pytest.mark.parametrize("case, message", [
    ("sizes_garbled.toml", "positive whole number"),
    ("sizes_not_toml.toml", "not valid TOML"),
    ("sizes_no_fingers.toml", "no finger count"),
    ("sizes_unknown_cell.toml", "not a primitive"),
    ("sizes_mim_no_cf.toml", "exactly the key cf"),
    ("sizes_missing.toml", "no such file"),
])
def test_sizes_file_refused(case, message):
    with pytest.raises(DesignError, match=message):
        load_primitives(CASES / case)


def test_committed_sizes_load():
    primitives = load_primitives(ROOT / "design" / "primitives.toml")
    assert primitives["inv_pair"] == InvPair(2, 0.5, 1.0, 0.13)
    assert primitives["mim_pair"].side == pytest.approx(9.95)


# KIT

def test_unknown_kit():
    with pytest.raises(KitError, match="nokit"):
        open_kit("nokit")


def test_unknown_kit_command(tmp_path):
    result = subprocess.run([sys.executable, "-m", "rubiq", "layout", "--kit", "nokit", "--out", str(tmp_path)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 2
    assert "kit 'nokit' is not supported" in result.stderr
    assert not list(tmp_path.iterdir())


def test_missing_kit_root(tmp_path):
    with pytest.raises(KitError, match="not installed"):
        open_kit("ihp-sg13g2", pdk_root=str(tmp_path))


# SCHEMATIC

def test_schematic_devices(tmp_path):
    from rubiq.schematic import write_schematics

    write_schematics(tmp_path, {"inv_pair": InvPair(3, 0.5, 1.0, 0.2), "mim_pair": MimPair(8.0)})
    sheet = (tmp_path / "inv_pair.sch").read_text()
    assert sheet.count("sg13_lv_nmos.sym") == 2 and sheet.count("sg13_lv_pmos.sym") == 2
    assert sheet.count("w=1.5u l=0.2u ng=3") == 2
    assert sheet.count("w=3u l=0.2u ng=3") == 2
    caps = (tmp_path / "mim_pair.sch").read_text()
    assert caps.count("cap_cmim.sym") == 2 and caps.count("w=8u l=8u") == 2
    symbol = (tmp_path / "inv_pair.sym").read_text()
    assert [line.split("name=")[1].split()[0] for line in symbol.splitlines() if line.startswith("B 5")] == \
        ["ina", "inb", "outa", "outb", "vdd", "vss"]
