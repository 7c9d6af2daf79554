import math
from pathlib import Path

import klayout.db as db

from .biquad import CAPS, PAIRS, Biquad
from .kit import open_kit
from .primitives import InvPair, MimPair

# FRONT-END RULES (nm)
CONT = 160
CONT_SPACE = 180
CONT_IN_ACTIV = 70
CONT_TO_GATE = 110
ENDCAP = 180
SD_END = CONT_IN_ACTIV + CONT + CONT_TO_GATE
SD_INNER = 2 * CONT_TO_GATE + CONT
NWELL_OVER_PACTIV = 310
NWELL_OVER_NTAP = 240
PSD_OVER_PACTIV_X = 180
PSD_OVER_PGATE = 300
PSD_OVER_PTAP = 30

# BACK-END RULES (nm)
VIA1 = 190
PAD_X = 290
PAD_Y = 320
DRAIN_STRAP = 210
RAIL = 400
M2_TRACK = 200
ISLAND_GAP = 300

# VERTICAL PLAN (nm)
TAP = 300
NMOS_Y = 1000
NMOS_PAD = (450, 750)
STRAP = (360, 660)
IN_TRACK = (410, 610)
OUT_TRACK = (840, 1040)
PMOS_GAP = 1080
PMOS_PAD = (250, 550)
NTAP_Y = 650
VDD_RAIL_Y = 600

# MIM (nm)
M5_OVER_MIM = 600
TM1_OVER_MIM = 40
VMIM = 420
VMIM_PITCH = 1260
VMIM_INSET = 380
TV1 = 420
TV1_IN_M5 = 100
TM1_MIN = 1640
MIM_GAP = 2000


def nm(value_um):
    return int(round(value_um * 1000))


class Drawing:
    def __init__(self, name, kit=None, parent=None):
        if parent is None:
            self.kit = kit or open_kit()
            self.map = self.kit.layers()
            self.layout = db.Layout()
            self.layout.dbu = 0.001
        else:
            self.kit, self.map, self.layout = parent.kit, parent.map, parent.layout
        self.cell = self.layout.create_cell(name)
        self.pins = {}
        self.access = {}

    def layer(self, name):
        if "." not in name:
            name += ".drawing"
        number, datatype = self.map[name]
        return self.layout.layer(number, datatype)

    def box(self, name, x0, y0, x1, y1):
        self.cell.shapes(self.layer(name)).insert(db.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def square(self, name, cx, cy, size):
        half = size // 2
        self.box(name, cx - half, cy - half, cx - half + size, cy - half + size)

    def pin(self, metal, net, x0, y0, x1, y1):
        self.pins[net] = (metal, (x0, y0, x1, y1))
        self.box(metal + ".pin", x0, y0, x1, y1)
        text = db.Text(net, db.Trans(db.Point((x0 + x1) // 2, (y0 + y1) // 2)))
        self.cell.shapes(self.layer(metal + ".text")).insert(text)

    @staticmethod
    def cut_starts(low, high, size, space, inset):
        """Lower edges of a row of square cuts centred in [low, high], at least inset from either end."""
        room = high - low - 2 * inset
        count = max(1, (room - size) // (size + space) + 1)
        used = count * size + (count - 1) * space
        start = low + ((high - low - used) // 2 // 5) * 5
        return [start + index * (size + space) for index in range(count)]

    def contacts_along(self, name, x0, x1, cy, size, space, inset):
        for left in self.cut_starts(x0, x1, size, space, inset):
            self.box(name, left, cy - size // 2, left + size, cy - size // 2 + size)

    def contacts_along_y(self, name, cx, y0, y1, size, space, inset):
        for bottom in self.cut_starts(y0, y1, size, space, inset):
            self.box(name, cx - size // 2, bottom, cx - size // 2 + size, bottom + size)

    def contact_column(self, cx, y0, y1):
        """Contacts up a source or drain; returns the lowest and highest cut edge."""
        starts = self.cut_starts(y0, y1, CONT, CONT_SPACE, CONT_IN_ACTIV)
        for bottom in starts:
            self.box("Cont", cx - CONT // 2, bottom, cx + CONT // 2, bottom + CONT)
        return starts[0], starts[-1] + CONT

    def write(self, path):
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        self.layout.write(str(path))
        return path


# INVERTER PAIR

def _row_plan(fingers):
    """Islands of the device rows, left to right: gate kinds and source/drain kinds."""
    def half(side):
        gates = ["dummy"] + [side] * fingers
        diffusions = ["rail"] + [("source" if k % 2 else "out_" + side) for k in range(1, fingers + 2)]
        return gates, diffusions

    gates_a, diff_a = half("a")
    gates_b, diff_b = half("b")
    if fingers % 2 == 0:
        # even count: one island with the middle source shared by both halves
        return [(gates_a + gates_b[::-1], diff_a + diff_b[::-1][1:])]
    return [(gates_a, diff_a), (gates_b[::-1], diff_b[::-1])]


def draw_inv_pair(pair: InvPair, name="inv_pair", kit=None, parent=None):
    drawing = Drawing(name, kit, parent)
    length = nm(pair.length)
    wn, wp = nm(pair.wn), nm(pair.wp)
    pitch = length + SD_INNER

    islands = _row_plan(pair.fingers)
    widths = [SD_END * 2 - SD_INNER + len(gates) * pitch for gates, _ in islands]
    if len(islands) == 1:
        origins = [-widths[0] // 2]
    else:
        origins = [-ISLAND_GAP // 2 - widths[0], ISLAND_GAP // 2]

    n_bottom, n_top = NMOS_Y, NMOS_Y + wn
    p_bottom = n_top + PMOS_GAP
    p_top = p_bottom + wp
    xmin = origins[0]
    xmax = origins[-1] + widths[-1]
    x0, x1 = xmin - NWELL_OVER_PACTIV, xmax + NWELL_OVER_PACTIV
    ntap_bottom = p_top + NTAP_Y
    ntap_top = ntap_bottom + TAP
    vdd_bottom, vdd_top = p_top + VDD_RAIL_Y, p_top + VDD_RAIL_Y + RAIL

    # rails and ties
    drawing.box("Metal1", x0, 0, x1, RAIL)
    drawing.box("Metal1", x0, vdd_bottom, x1, vdd_top)
    tap_x0, tap_x1 = x0 + NWELL_OVER_NTAP, x1 - NWELL_OVER_NTAP
    tap_y = (RAIL - TAP) // 2
    drawing.box("Activ", tap_x0, tap_y, tap_x1, tap_y + TAP)
    drawing.box("pSD", tap_x0 - PSD_OVER_PTAP, tap_y - PSD_OVER_PTAP, tap_x1 + PSD_OVER_PTAP, tap_y + TAP + PSD_OVER_PTAP)
    drawing.contacts_along("Cont", tap_x0, tap_x1, RAIL // 2, CONT, CONT_SPACE, CONT_IN_ACTIV)
    drawing.box("Activ", tap_x0, ntap_bottom, tap_x1, ntap_top)
    drawing.contacts_along("Cont", tap_x0, tap_x1, (ntap_bottom + ntap_top) // 2, CONT, CONT_SPACE, CONT_IN_ACTIV)
    drawing.box("NWell", x0, p_bottom - NWELL_OVER_PACTIV, x1, ntap_top + NWELL_OVER_NTAP)
    # pSD runs to the cell edge so that abutting pairs merge it
    drawing.box("pSD", x0, p_bottom - PSD_OVER_PGATE, x1, p_top + PSD_OVER_PGATE)

    sources = {"a": [], "b": []}
    drains = {"a": [], "b": []}
    gate_edges = {"a": [], "b": []}
    for (gates, diffusions), origin, width in zip(islands, origins, widths):
        drawing.box("Activ", origin, n_bottom, origin + width, n_top)
        drawing.box("Activ", origin, p_bottom, origin + width, p_top)
        centres = [origin + SD_END - CONT_TO_GATE - CONT // 2 + k * pitch for k in range(len(diffusions))]

        # source, drain and rail straps
        for k, (kind, cx) in enumerate(zip(diffusions, centres)):
            n_low, n_high = drawing.contact_column(cx, n_bottom, n_top)
            p_low, p_high = drawing.contact_column(cx, p_bottom, p_top)
            if kind.startswith("out_"):
                half = DRAIN_STRAP // 2
                drawing.box("Metal1", cx - half, n_low - 50, cx + half, p_high + 50)
                drains[kind[-1]].append(cx)
            else:
                half = CONT // 2
                drawing.box("Metal1", cx - half, 0, cx + half, n_high + 50)
                drawing.box("Metal1", cx - half, p_low - 50, cx + half, vdd_top)
                if kind == "source":
                    # pads only on sources that belong to one half
                    owners = {gates[j] for j in (k - 1, k) if 0 <= j < len(gates)} - {"dummy"}
                    if len(owners) == 1:
                        sources[owners.pop()].append(cx)

        # gates
        for i, kind in enumerate(gates):
            gx = origin + SD_END + i * pitch
            if kind == "dummy":
                cx = gx + length // 2
                drawing.box("GatPoly", gx, NMOS_PAD[0], gx + length, n_top + ENDCAP)
                drawing.box("GatPoly", cx - 150, NMOS_PAD[0], cx + 150, NMOS_PAD[1])
                drawing.square("Cont", cx, sum(NMOS_PAD) // 2, CONT)
                drawing.box("GatPoly", gx, p_bottom - ENDCAP, gx + length, p_top + PMOS_PAD[1])
                drawing.box("GatPoly", cx - 150, p_top + PMOS_PAD[0], cx + 150, p_top + PMOS_PAD[1])
                drawing.square("Cont", cx, p_top + sum(PMOS_PAD) // 2, CONT)

                # tie the dummy to its rail together with both neighbouring straps
                left, right = centres[i] - CONT // 2, centres[i + 1] + CONT // 2
                drawing.box("Metal1", left, 0, right, NMOS_PAD[1])
                drawing.box("Metal1", left, p_top + PMOS_PAD[0], right, vdd_top)
            else:
                drawing.box("GatPoly", gx, n_bottom - ENDCAP, gx + length, p_top + ENDCAP)
                gate_edges[kind] += [gx, gx + length]

    # gate straps and inputs
    for side in "ab":
        pads = sources[side]
        strap_left = min(min(pads) - 150, min(gate_edges[side]))
        strap_right = max(max(pads) + 150, max(gate_edges[side]))
        drawing.box("GatPoly", strap_left, n_top + STRAP[0], strap_right, n_top + STRAP[1])
        for cx in pads:
            cy = n_top + (STRAP[0] + STRAP[1]) // 2
            drawing.square("Cont", cx, cy, CONT)
            drawing.box("Metal1", cx - PAD_X // 2, n_top + STRAP[0], cx + PAD_X // 2, n_top + STRAP[0] + PAD_Y)
            drawing.square("Via1", cx, cy, VIA1)
        if side == "a":
            track = (min(pads) - pitch, max(gate_edges["a"]))
        else:
            track = (min(gate_edges["b"]), max(pads) + pitch)
        drawing.box("Metal2", track[0], n_top + IN_TRACK[0], track[1], n_top + IN_TRACK[1])
        drawing.pin("Metal2", "in" + side, track[0], n_top + IN_TRACK[0], track[1], n_top + IN_TRACK[1])

        # output track on the drain straps
        cy = n_top + (OUT_TRACK[0] + OUT_TRACK[1]) // 2
        for cx in drains[side]:
            drawing.square("Via1", cx, cy, VIA1)
        if side == "a":
            track = (min(drains["a"]) - pitch - PAD_X // 2, max(drains["a"]) + PAD_X // 2)
        else:
            track = (min(drains["b"]) - PAD_X // 2, max(drains["b"]) + pitch + PAD_X // 2)
        drawing.box("Metal2", track[0], n_top + OUT_TRACK[0], track[1], n_top + OUT_TRACK[1])
        drawing.pin("Metal2", "out" + side, track[0], n_top + OUT_TRACK[0], track[1], n_top + OUT_TRACK[1])

    drawing.pin("Metal1", "vss", x0, 0, x1, RAIL)
    drawing.pin("Metal1", "vdd", x0, vdd_bottom, x1, vdd_top)
    return drawing


# SPLIT MIM CAPACITOR

def _rotate(box, centre_x2, centre_y2):
    x0, y0, x1, y1 = box
    return (centre_x2 - x1, centre_y2 - y1, centre_x2 - x0, centre_y2 - y0)


def draw_mim_pair(cap: MimPair, name="mim_pair", kit=None, parent=None):
    drawing = Drawing(name, kit, parent)
    side = nm(cap.side)
    left = (0, 0, side, side)
    right = (side + MIM_GAP, 0, 2 * side + MIM_GAP, side)
    twice_cx, twice_cy = 2 * side + MIM_GAP, side

    for x0, y0, x1, y1 in (left, right):
        drawing.box("MIM", x0, y0, x1, y1)
        drawing.box("Metal5", x0 - M5_OVER_MIM, y0 - M5_OVER_MIM, x1 + M5_OVER_MIM, y1 + M5_OVER_MIM)
        drawing.box("TopMetal1", x0 - TM1_OVER_MIM, y0 - TM1_OVER_MIM, x1 + TM1_OVER_MIM, y1 + TM1_OVER_MIM)
        count = (side - 2 * VMIM_INSET - VMIM) // VMIM_PITCH + 1
        used = (count - 1) * VMIM_PITCH + VMIM
        start = ((side - used) // 2 // 5) * 5
        for i in range(count):
            for j in range(count):
                vx, vy = x0 + start + i * VMIM_PITCH, y0 + start + j * VMIM_PITCH
                drawing.box("Vmim", vx, vy, vx + VMIM, vy + VMIM)

    # cross connection: top plate of one half to bottom plate of the other
    strap_top = -TM1_OVER_MIM - TM1_MIN - 40
    strap_bottom = strap_top - TM1_MIN - 40
    via_cx = right[0] + 500
    via_cy = (strap_top + strap_bottom) // 2
    via = (via_cx - TV1 // 2, via_cy - TV1 // 2, via_cx + TV1 // 2, via_cy + TV1 // 2)
    # bottom tabs reach the lower cell edge so the block can land on both terminals from below
    shapes = [
        ("TopMetal1", (-TM1_OVER_MIM, strap_top, -TM1_OVER_MIM + TM1_MIN, 0)),
        ("TopMetal1", (-TM1_OVER_MIM, strap_bottom, via[2] + 2 * TV1 - 140, strap_top)),
        ("Metal5", (via_cx - 500, strap_bottom, via_cx + 500, -M5_OVER_MIM)),
        ("Metal5", (-M5_OVER_MIM, strap_bottom, -100, -M5_OVER_MIM)),
        ("TopVia1", via),
    ]
    for layer, box in shapes:
        drawing.box(layer, *box)
        drawing.box(layer, *_rotate(box, twice_cx, twice_cy))
    drawing.access["a"] = (via_cx - 500, strap_bottom, via_cx + 500, strap_bottom)
    drawing.access["b"] = (-M5_OVER_MIM, strap_bottom, -100, strap_bottom)

    for net, (x0, y0, x1, y1) in (("a", left), ("b", right)):
        drawing.pin("TopMetal1", net, x0, y0, x1, y1)
    return drawing


# BIQUAD BLOCK

ROW_A = ("cm1", "gm4", "gm1", "gm3", "cm2")  # VDDC, node 1 left of the axis, node 2 right
ROW_B = ("gen1", "gen2")  # VDDQ, one well across the axis
BUSES = ("out1p", "out1n", "out2p", "out2n")
BUS_WIDTH = 400
BUS_PITCH = 800
BUS_MARGIN = 600
CHANNEL = 2 * BUS_MARGIN + (len(BUSES) - 1) * BUS_PITCH + BUS_WIDTH
STUB = 200
VIA = 190
CAP_GAP = 3000
CAP_CLEARANCE = 1000
RING = 300
RING_METAL = 400
RING_MARGIN = 1200
PORT_REACH = 1500


def _place(drawing, child, x, y, mirror=False):
    transform = db.Trans(db.Trans.M90 if mirror else db.Trans.R0, x, y)
    drawing.cell.insert(db.CellInstArray(child.cell.cell_index(), transform))

    def moved(box):
        x0, y0, x1, y1 = box
        if mirror:
            x0, x1 = -x1, -x0
        return (x0 + x, y0 + y, x1 + x, y1 + y)
    return moved


def draw_biquad(biquad: Biquad, name="gmc_biquad", kit=None):
    drawing = Drawing(name, kit)
    children = {}
    for role, pair in biquad.pairs.items():
        children[role] = draw_inv_pair(pair, biquad.cell(role), parent=drawing)
    cap_cell = draw_mim_pair(biquad.cap, biquad.cell("cf1"), parent=drawing)

    def width(role):
        box = children[role].cell.bbox()
        return box.width()

    # node buses run in two channels: above row A and above row B
    height = children["gm1"].cell.bbox().height()
    row_b_y = height + CHANNEL
    lower = {net: height + BUS_MARGIN + k * BUS_PITCH for k, net in enumerate(BUSES)}
    upper = {net: row_b_y + height + BUS_MARGIN + k * BUS_PITCH for k, net in enumerate(BUSES)}

    # row A centred on gm1, row B split at the axis
    placed = {}
    centre = ROW_A.index("gm1")
    x = -width("gm1") // 2
    for role in ROW_A[centre:]:
        placed[role] = (x + width(role) // 2, 0)
        x += width(role)
    x = -width("gm1") // 2
    for role in reversed(ROW_A[:centre]):
        x -= width(role)
        placed[role] = (x + width(role) // 2, 0)
    placed["gen1"] = (-width("gen1") // 2, row_b_y)
    placed["gen2"] = (width("gen2") // 2, row_b_y)
    moved = {role: _place(drawing, children[role], *placed[role]) for role in PAIRS}

    # caps above row B, mirror images about the axis
    cap_box = cap_cell.cell.bbox()
    cap_y = 2 * height + 2 * CHANNEL + CAP_CLEARANCE - cap_box.bottom
    cap_moved = {
        "cf1": _place(drawing, cap_cell, -CAP_GAP // 2 - cap_box.right, cap_y),
        "cf2": _place(drawing, cap_cell, CAP_GAP // 2 + cap_box.right, cap_y, mirror=True),
    }

    # stubs on Metal3 from the pair pins up to the channel above their row
    reach = {(net, level): [] for net in BUSES for level in ("lower", "upper")}
    ports = {}
    for row, level, buses in ((ROW_A, "lower", lower), (ROW_B, "upper", upper)):
        for role in row:
            supply, *nets = PAIRS[role]
            for pin, net in zip(("ina", "inb", "outa", "outb"), nets):
                _, box = children[role].pins[pin]
                x0, y0, x1, y1 = moved[role](box)
                # stubs at the outer ends of each track, clear of the other track's stub
                slot = (x0 + 50, x0 + 50 + STUB) if pin in ("ina", "outb") else (x1 - 50 - STUB, x1 - 50)
                cy = (y0 + y1) // 2
                if net in BUSES:
                    target = buses[net] + BUS_WIDTH // 2
                    drawing.square("Via3", (slot[0] + slot[1]) // 2, target, VIA)
                    reach[net, level] += [slot[0], slot[1]]
                else:
                    target = -RING_MARGIN - RING_METAL - PORT_REACH
                    ports[net] = (slot[0], target, slot[1], target + 600)
                drawing.square("Via2", (slot[0] + slot[1]) // 2, cy, VIA)
                low, high = sorted((cy, target))
                drawing.box("Metal3", slot[0], low - VIA // 2 - 50, slot[1], high + VIA // 2 + 50)

    # capacitor terminals drop on Metal5 through both channels, joining the two buses of their node
    for role, (net_a, net_b) in CAPS.items():
        for terminal, net in (("a", net_a), ("b", net_b)):
            x0, y0, x1, y1 = cap_moved[role](cap_cell.access[terminal])
            drawing.box("Metal5", x0, lower[net], x1, y0)
            cx = (x0 + x1) // 2
            offsets = (-205, 205) if x1 - x0 >= 2 * 205 + VIA + 100 else (0,)
            for level, buses in (("lower", lower), ("upper", upper)):
                for offset in offsets:
                    drawing.square("Via4", cx + offset, buses[net] + BUS_WIDTH // 2, VIA)
                reach[net, level] += [x0, x1]

    for (net, level), xs in reach.items():
        y = (lower if level == "lower" else upper)[net]
        left, right = min(xs) - 200, max(xs) + 200
        drawing.box("Metal4", left, y, right, y + BUS_WIDTH)
        if level == "lower":
            drawing.pin("Metal4", net, left, y, left + 1000, y + BUS_WIDTH)
    for net, box in ports.items():
        drawing.pin("Metal3", net, *box)

    # substrate ring, with both rows' ground rails run out to it
    core = drawing.cell.bbox()
    inner = (core.left - RING_MARGIN, -RING_MARGIN, core.right + RING_MARGIN, core.top + RING_MARGIN)
    outer = (inner[0] - RING_METAL, inner[1] - RING_METAL, inner[2] + RING_METAL, inner[3] + RING_METAL)
    inset = (RING_METAL - RING) // 2
    for x0, y0, x1, y1 in (
        (outer[0], outer[1], outer[2], inner[1]), (outer[0], inner[3], outer[2], outer[3]),
        (outer[0], inner[1], inner[0], inner[3]), (inner[2], inner[1], outer[2], inner[3]),
    ):
        drawing.box("Metal1", x0, y0, x1, y1)
    for x0, y0, x1, y1 in (
        (outer[0] + inset, outer[1] + inset, outer[2] - inset, inner[1] - inset),
        (outer[0] + inset, inner[3] + inset, outer[2] - inset, outer[3] - inset),
        (outer[0] + inset, inner[1] - inset, inner[0] - inset, inner[3] + inset),
        (inner[2] + inset, inner[1] - inset, outer[2] - inset, inner[3] + inset),
    ):
        drawing.box("Activ", x0, y0, x1, y1)
        drawing.box("pSD", x0 - PSD_OVER_PTAP, y0 - PSD_OVER_PTAP, x1 + PSD_OVER_PTAP, y1 + PSD_OVER_PTAP)
        if x1 - x0 > y1 - y0:
            drawing.contacts_along("Cont", x0, x1, (y0 + y1) // 2, CONT, CONT_SPACE, CONT_IN_ACTIV)
        else:
            drawing.contacts_along_y("Cont", (x0 + x1) // 2, y0, y1, CONT, CONT_SPACE, CONT_IN_ACTIV)
    for row, y in ((ROW_A, 0), (ROW_B, row_b_y)):
        left = min(moved[role](children[role].pins["vss"][1])[0] for role in row)
        right = max(moved[role](children[role].pins["vss"][1])[2] for role in row)
        drawing.box("Metal1", inner[0], y, left, y + RAIL)
        drawing.box("Metal1", right, y, inner[2], y + RAIL)

    for net, role in (("vddc", "gm1"), ("vddq", "gen1")):
        _, box = children[role].pins["vdd"]
        drawing.pin("Metal1", net, *moved[role](box))
    drawing.pin("Metal1", "vss", outer[0], outer[1], outer[2], inner[1])
    return drawing


def write_biquad(out_dir, biquad, kit=None):
    return draw_biquad(biquad, kit=kit).write(Path(out_dir) / "gmc_biquad.gds")


def write_primitives(out_dir, primitives, kit=None):
    written = []
    for name, spec in primitives.items():
        if isinstance(spec, InvPair):
            drawing = draw_inv_pair(spec, name, kit)
        elif isinstance(spec, MimPair):
            drawing = draw_mim_pair(spec, name, kit)
        else:
            raise TypeError(f"no layout generator for {spec!r}")
        written.append(drawing.write(Path(out_dir) / f"{name}.gds"))
    return written
