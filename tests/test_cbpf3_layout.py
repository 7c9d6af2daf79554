import hashlib
from pathlib import Path

import klayout.db as db
import pytest

import rubiq.cbpf3_layout as cbpf3_layout
from rubiq.cbpf3 import load_cbpf3
from rubiq.cbpf3_layout import CAPS, draw_cbpf3, partner
from rubiq.design import load_biquad, load_primitives
from rubiq.layout import LayoutError, draw_biquad
from rubiq.netlist import netlist, read_subckts, spice_number
from rubiq.primitives import InvPair
from rubiq.schematic import write_biquad_schematics, write_cbpf3_schematics, write_schematics
from rubiq.spice import topology_netlist

ROOT = Path(__file__).parent.parent
DESIGN = ROOT / "design" / "cbpf3.toml"
BIQUAD = ROOT / "design" / "gmc_biquad.toml"
# shapes, labels and instances of the biquad as drawn before cbpf3 was added (commit c0a29ab)
BIQUAD_DIGEST = "58e3be399ee46940dcbb0f3498adab30782df1d90e3c9b860961a6ab0d53975c"


def digest(path):
    """A hash of every cell's shapes and instances, which leaves out the dates that the GDS writer stamps."""
    layout = db.Layout()
    layout.read(str(path))
    found = hashlib.sha256()
    layers = sorted(layout.layer_indexes(), key=lambda i: (layout.get_info(i).layer, layout.get_info(i).datatype))
    for cell in sorted(layout.each_cell(), key=lambda c: c.name):
        found.update(cell.name.encode())
        for index in layers:
            info = layout.get_info(index)
            shapes = sorted(str(shape) for shape in cell.shapes(index).each())
            found.update(f"{info.layer}/{info.datatype}:{';'.join(shapes)}".encode())
        found.update(";".join(sorted(f"{layout.cell(i.cell_index).name}@{i.trans}" for i in cell.each_inst())).encode())
    return found.hexdigest()


@pytest.fixture(scope="module")
def block(tmp_path_factory, kit):
    design = load_cbpf3(DESIGN)
    drawing = draw_cbpf3(design, kit=kit)
    return design, drawing, drawing.write(tmp_path_factory.mktemp("cbpf3") / "cbpf3.gds")


def instances(gds):
    """Bounding box and flattened device shapes of each child instance, by cell name."""
    found = {}
    for instance in gds.cell.each_inst():
        child = gds.layout.cell(instance.cell_index)
        shapes = {}
        for layer in ("Activ", "GatPoly", "Cont"):
            index = gds.layout.find_layer(*gds.map[layer + ".drawing"])
            shapes[layer] = db.Region(child.begin_shapes_rec(index)).transformed(instance.trans).merged()
        found.setdefault(child.name, []).append((instance.bbox(), shapes))
    return found


# FLOORPLAN

@pytest.mark.parametrize("role, twin", [("gin_i", "gin_q"), ("g1_i23", "g1_q23"), ("cm_q2", "cm_i2"),
                                        ("gen_i3", "gen_q3"), ("g2_q1i", "g2_i1q"), ("cf_i1", "cf_q1")])
def test_partner(role, twin):
    assert partner(role) == twin
    assert partner(twin) == role


def test_paths_mirror_about_the_axis(block, read_gds):
    design, drawing, path = block
    placed = instances(read_gds(path))
    mirror = db.Trans(db.Trans.M90, 0, 0)
    for pair in design.topology.pairs:
        role, twin = pair.role, partner(pair.role)
        x, y, mirrored, flipped = drawing.placements[role]
        ((box, shapes),) = placed[design.cell(role)]
        if role.startswith("g2_"):
            assert x == 0 and box.left == -box.right, role
            continue
        assert drawing.placements[twin] == (-x, y, not mirrored, flipped), role
        ((twin_box, twin_shapes),) = placed[design.cell(twin)]
        assert twin_box == box.transformed(mirror), role
        for layer, region in shapes.items():
            assert (region.transformed(mirror) ^ twin_shapes[layer]).is_empty(), (role, layer)


def test_capacitor_row_in_node_order(block, read_gds):
    design, drawing, path = block
    assert sorted(drawing.caps, key=drawing.caps.get) == ["cf_i1", "cf_i2", "cf_i3", "cf_q3", "cf_q2", "cf_q1"]
    for cap in CAPS:
        assert drawing.caps[partner(cap)] == -drawing.caps[cap]

    # follow each capacitor's drops down to the labelled bus of its node
    gds = read_gds(path)
    caps = sorted((box for box, _ in instances(gds)[design.cell("cf_i1")]), key=lambda box: box.left)
    assert len(caps) == 6 and len({box.bottom for box in caps}) == 1
    metal4, via4, metal5 = gds.region("Metal4"), gds.region("Via4"), gds.region("Metal5")
    labels = gds.labels("Metal4.text")
    found = []
    for box in caps:
        drops = metal5 & db.Region(db.Box(box.left, gds.cell.bbox().bottom, box.right, box.bottom))
        buses = metal4.interacting(via4 & drops)
        found.append({name for name, point in labels.items() if buses.interacting(db.Region(
            db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))).count()})
    assert found == [{f"{node}p", f"{node}n"} for node in ("i1", "i2", "i3", "q3", "q2", "q1")]


def test_ports_labelled_on_metal(block, read_gds):
    design, _, path = block
    gds = read_gds(path)
    found = {}
    for metal in ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5"):
        metal_region, pins = gds.region(metal), gds.region(metal + ".pin")
        for name, point in gds.labels(metal + ".text").items():
            spot = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
            assert not (spot & metal_region).is_empty(), name
            assert not (spot & pins).is_empty(), name
            found[name] = metal
    assert sorted(found) == sorted(name for name, _ in design.topology.ports())
    assert {name for name, metal in found.items() if metal != "Metal4"} == {"vddc", "vddq", "vss"}
    box = gds.cell.bbox()
    assert box.left == -box.right


def test_floorplan_must_hold_every_pair(monkeypatch, kit):
    monkeypatch.setattr(cbpf3_layout, "ROWS", cbpf3_layout.ROWS[:-1])
    with pytest.raises(LayoutError, match="every pair exactly once"):
        draw_cbpf3(load_cbpf3(DESIGN), kit=kit)


def test_floorplan_refuses_a_pair_twice(monkeypatch, kit):
    supply, centre, roles = cbpf3_layout.ROWS[-1]
    monkeypatch.setattr(cbpf3_layout, "ROWS", cbpf3_layout.ROWS[:-1] + ((supply, centre, roles + ("cm_i1",)),))
    with pytest.raises(LayoutError, match="every pair exactly once"):
        draw_cbpf3(load_cbpf3(DESIGN), kit=kit)


def test_pairs_of_unequal_height_refused(kit):
    design = load_cbpf3(DESIGN)
    design.pairs["gin_i"] = InvPair(4, 0.5, 1.0, 4.0)
    with pytest.raises(LayoutError, match="unequal height"):
        draw_cbpf3(design, kit=kit)


# VIEWS

def test_netlist_matches_topology(tmp_path, kit):
    design = load_cbpf3(DESIGN)
    write_cbpf3_schematics(tmp_path / "xschem", design)
    (path,) = netlist(tmp_path / "xschem", tmp_path / "netlist", ["cbpf3"], kit)
    expected_path = tmp_path / "expected.spice"
    expected_path.write_text(topology_netlist(design, "cbpf3"))
    drawn, expected = read_subckts(path), read_subckts(expected_path)
    assert set(drawn) == set(expected)
    assert drawn["cbpf3"]["ports"] == expected["cbpf3"]["ports"]
    for cell, subckt in expected.items():
        own = sorted(drawn[cell]["devices"])
        assert [device[:3] for device in own] == [device[:3] for device in sorted(subckt["devices"])], cell
        for (_, _, _, parameters), (_, _, _, wanted) in zip(own, sorted(subckt["devices"])):
            assert {key: spice_number(parameters[key]) for key in wanted} == pytest.approx(
                {key: spice_number(value) for key, value in wanted.items()}), cell


def test_committed_views_are_rebuilt(tmp_path):
    write_schematics(tmp_path, load_primitives(ROOT / "design" / "primitives.toml"))
    write_biquad_schematics(tmp_path, load_biquad(BIQUAD))
    write_cbpf3_schematics(tmp_path, load_cbpf3(DESIGN))
    committed = sorted((ROOT / "xschem").iterdir())
    assert sorted(path.name for path in tmp_path.iterdir()) == [path.name for path in committed]
    for path in committed:
        assert (tmp_path / path.name).read_text() == path.read_text(), path.name


def test_biquad_drawing_unchanged(tmp_path, kit):
    assert digest(draw_biquad(load_biquad(BIQUAD), kit=kit).write(tmp_path / "gmc_biquad.gds")) == BIQUAD_DIGEST
