import math
from pathlib import Path

import klayout.db as db

from .biquad import CAPS, PAIRS, Biquad
from .kit import open_kit
from .netlist import TWINS
from .primitives import InvPair, MimPair

# FRONT-END RULES (nm)
CONT = 160
CONT_SPACE = 180
CONT_IN_ACTIV = 70
CONT_TO_GATE = 110
ENDCAP = 180
SD_END = CONT_IN_ACTIV + CONT + CONT_TO_GATE
SD_INNER = 2 * CONT_TO_GATE + CONT
PAD_POLY = 300  # gate pad beside its gate
POLY_SPACE = 180
SD_PAD = PAD_POLY + POLY_SPACE + 40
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
SUPPLY_STRAP = 1000  # Metal2 over each rail
RAIL_VIA_SPACE = 290
RAIL_VIA_INSET = 200
M2_SPACE = 210
TRACK_INSET = 110

# VERTICAL PLAN (nm)
TAP = 300
NMOS_Y = 1000
NMOS_PAD = (450, 750)
# Metal2 track centres above the NMOS row on each side of the row centre; the gate pads sit on the
# input tracks
TRACKS = {"left": {"outa": 510, "ina": 920, "inb": 1330, "outb": 1740},
          "right": {"outb": 510, "inb": 920, "ina": 1330, "outa": 1740}}
PAD_POLY_Y = 300
TRACK_GAP = 220
PMOS_GAP = 1950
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


class LayoutError(ValueError):
    """A size that the block's layout cannot be drawn at."""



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
        self.pieces = []  # (port, part, box) of ports drawn in more than one piece
        self.access = {}
        self.straps = {}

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

def _islands(left, right, singles):
    """Islands for the given pair labels left and right of the centre and the two centre singles."""
    gates, diffusions, groups = ["dummy"], ["rail", "source"], []
    # pads of the left part sit on the source left of each group, those of the right part on the right
    for half in left:
        groups.append((half, [len(gates), len(gates) + 1], len(diffusions) - 1))
        gates += [half, half]
        diffusions += ["out_" + half, "source"]
    islands = []
    if singles:
        half = singles[0]
        groups.append((half, [len(gates)], len(diffusions) - 1))
        gates.append(half)
        diffusions.append("out_" + half)
        islands.append((gates, diffusions, groups))
        half = singles[1]
        gates, diffusions, groups = [half], ["out_" + half, "source"], [(half, [0], 1)]
    for half in right:
        groups.append((half, [len(gates), len(gates) + 1], len(diffusions) + 1))
        gates += [half, half]
        diffusions += ["out_" + half, "source"]
    gates.append("dummy")
    diffusions.append("rail")
    return islands + [(gates, diffusions, groups)]


def _gate_positions(islands, length):
    """Gate centres of each half in nm, from the left edge of the first island."""
    found, x = {"a": [], "b": []}, 0
    for k, (gates, diffusions, groups) in enumerate(islands):
        if k:
            x += ISLAND_GAP
        for gate, width in zip(gates + [None], _diffusion_widths(gates, diffusions, groups)):
            x += width
            if gate is None:
                break
            if gate != "dummy":
                found[gate].append(x + length / 2)
            x += length
    return found


def centroid_offset(islands, length):
    """Distance between the gate centroids of the two halves, in nm."""
    found = _gate_positions(islands, length)
    return sum(found["a"]) / len(found["a"]) - sum(found["b"]) / len(found["b"])


def row_plan(fingers, length=130):
    """Islands of the device rows, left to right, with the halves interdigitated about the row centre.

    Fingers of one half come in pairs that share a drain, and an odd finger count leaves one single
    finger of each half at the centre, where the row breaks into two islands. The outer pairs
    alternate between the halves and the right part mirrors the left, so they share one centroid.
    An odd number of pairs cannot mirror exactly, so the innermost three pairs of each side (or the
    one) and the order of the singles are chosen for the least distance between the centroids.
    Each island is (gates, diffusions, groups), where a group is one half's pair or single:
    (half, gate indices, diffusion index of its pad).
    """
    from itertools import combinations

    pairs = fingers // 2
    inner = min(pairs, 3) if pairs % 2 else 0
    outer = ["a" if k % 2 == 0 else "b" for k in range(pairs - inner)]
    best = None
    for chosen in combinations(range(2 * inner), inner):
        labels = ["a" if k in chosen else "b" for k in range(2 * inner)]
        for singles in ((("a", "b"), ("b", "a")) if fingers % 2 else (None,)):
            islands = _islands(outer + labels[:inner], labels[inner:] + outer[::-1], singles)
            offset = abs(centroid_offset(islands, length))
            if best is None or offset < best[0] - 1e-9:
                best = (offset, islands)
    return best[1]


def _part(x):
    return "left" if x < 0 else "right"


def _diffusion_widths(gates, diffusions, groups):
    """Width of each source or drain between gate edges; a source that holds a gate pad between two
    gates is widened so the pad keeps its spacing to the other gate."""
    pads = {pad for _, _, pad in groups}
    widths = []
    for k, kind in enumerate(diffusions):
        if k == 0 or k == len(diffusions) - 1:
            widths.append(SD_END)
        elif k in pads:
            widths.append(SD_PAD)
        else:
            widths.append(SD_INNER)
    return widths


def draw_inv_pair(pair: InvPair, name="inv_pair", kit=None, parent=None):
    drawing = Drawing(name, kit, parent)
    length = nm(pair.length)
    wn, wp = nm(pair.wn), nm(pair.wp)

    islands = row_plan(pair.fingers, length)
    layouts = []
    for gates, diffusions, groups in islands:
        widths = _diffusion_widths(gates, diffusions, groups)
        layouts.append((gates, diffusions, groups, widths, sum(widths) + len(gates) * length))
    if len(layouts) == 1:
        origins = [-layouts[0][4] // 2]
    else:
        origins = [-ISLAND_GAP // 2 - layouts[0][4], ISLAND_GAP // 2]

    n_bottom, n_top = NMOS_Y, NMOS_Y + wn
    p_bottom = n_top + PMOS_GAP
    p_top = p_bottom + wp
    xmin = origins[0]
    xmax = origins[-1] + layouts[-1][4]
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

    # supply straps on Metal2 over both rails, which the rows of the block carry to their pins
    strap_bottom = max(vdd_top - SUPPLY_STRAP, n_top + max(TRACKS["left"].values()) + M2_TRACK // 2 + M2_SPACE)
    drawing.straps = {"vss": (x0, 0, x1, SUPPLY_STRAP), "vdd": (x0, strap_bottom, x1, vdd_top)}
    for box in drawing.straps.values():
        drawing.box("Metal2", *box)
    for cy in (RAIL // 2, (vdd_bottom + vdd_top) // 2):
        drawing.contacts_along("Via1", x0, x1, cy, VIA1, RAIL_VIA_SPACE, RAIL_VIA_INSET)

    drains = {"a": [], "b": []}
    gate_centres = {"a": [], "b": []}
    for (gates, diffusions, groups, widths, _), origin in zip(layouts, origins):
        width = sum(widths) + len(gates) * length
        drawing.box("Activ", origin, n_bottom, origin + width, n_top)
        drawing.box("Activ", origin, p_bottom, origin + width, p_top)
        edges, centres, x = [], [], origin
        for k, kind in enumerate(diffusions):
            if k == 0:
                centres.append(x + CONT_IN_ACTIV + CONT // 2)
            elif k == len(diffusions) - 1:
                centres.append(x + CONT_TO_GATE + CONT // 2)
            else:
                centres.append(x + widths[k] // 2)
            x += widths[k]
            if k < len(gates):
                edges.append(x)
                x += length

        # source, drain and rail straps
        for kind, cx in zip(diffusions, centres):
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

        # gates
        for i, kind in enumerate(gates):
            gx = edges[i]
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
                gate_centres[kind].append(gx + length // 2)

        # one poly strap for the gates of each group, ending in a contact pad on the source beside it
        for half, members, pad in groups:
            low, high = edges[members[0]], edges[members[-1]] + length
            if pad < members[0] + 1:
                low, cx = low - PAD_POLY, low - PAD_POLY // 2
            else:
                high, cx = high + PAD_POLY, high + PAD_POLY // 2
            cy = n_top + TRACKS[_part(cx)]["in" + half]
            drawing.box("GatPoly", low, cy - PAD_POLY_Y // 2, high, cy - PAD_POLY_Y // 2 + PAD_POLY_Y)
            drawing.square("Cont", cx, cy, CONT)
            drawing.box("Metal1", cx - PAD_X // 2, cy - PAD_Y // 2, cx + PAD_X // 2, cy - PAD_Y // 2 + PAD_Y)
            drawing.square("Via1", cx, cy, VIA1)
        for half in "ab":
            for cx in drains[half]:
                drawing.square("Via1", cx, n_top + TRACKS[_part(cx)]["out" + half], VIA1)

    # four Metal2 tracks on each side of the row centre, in mirrored order with the halves swapped, so
    # each half sees the rails and the other tracks as its twin does; the ports are joined a level up
    for part, (left, right) in (("left", (x0 + TRACK_INSET, -TRACK_GAP // 2)),
                                ("right", (TRACK_GAP // 2, x1 - TRACK_INSET))):
        for port, level in TRACKS[part].items():
            cy = n_top + level
            drawing.box("Metal2", left, cy - M2_TRACK // 2, right, cy + M2_TRACK // 2)
            drawing.pin("Metal2", port, left, cy - M2_TRACK // 2, right, cy + M2_TRACK // 2)
            drawing.pieces.append((port, part, (left, cy - M2_TRACK // 2, right, cy + M2_TRACK // 2)))

    drawing.pin("Metal1", "vss", x0, 0, x1, RAIL)
    drawing.pin("Metal1", "vdd", x0, vdd_bottom, x1, vdd_top)
    drawing.gates = gate_centres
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
        ("Metal5", (-M5_OVER_MIM - 500, strap_bottom, -100, -M5_OVER_MIM)),
        ("TopVia1", via),
    ]
    for layer, box in shapes:
        drawing.box(layer, *box)
        drawing.box(layer, *_rotate(box, twice_cx, twice_cy))
    drawing.access["a"] = (via_cx - 500, strap_bottom, via_cx + 500, strap_bottom)
    drawing.access["b"] = (-M5_OVER_MIM - 500, strap_bottom, -100, strap_bottom)

    for net, (x0, y0, x1, y1) in (("a", left), ("b", right)):
        drawing.pin("TopMetal1", net, x0, y0, x1, y1)
    return drawing


# BIQUAD BLOCK

ROW_A = ("cm1", "gm4", "gm1", "gm3", "cm2")  # VDDC, node 1 left of the axis, node 2 right
ROW_B = ("gen1", "gen2")  # VDDQ, one well across the axis
# the halves of each node sit in mirror order, so every coupling between nodes has an equal twin
BUSES = ("out1p", "out2p", "out2n", "out1n")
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
# order of the stubs of each track piece, grouped at the middle of the piece; the right part mirrors the
# left with the halves swapped, so every stub has its twin's neighbours
STUB_ORDER = {"left": ("ina", "outa", "inb", "outb"), "right": ("outa", "ina", "outb", "inb")}
STUB_SPACE = 250
PORT_BARS = (500, 1200)  # nm under the ring of the two Metal2 levels that join the input pieces
CROSS_DEPTH = 250  # nm under the ring where inn crosses inp, above both levels
PORT_BAR = 400
RING_STRAP = 1000  # Metal2 over the ring
TURN_HALF = 200  # half width of a bus climbing at a twist
HOP = 600  # a bus stops this far from a twist or a climb it crosses
VIA_INSET = 100
CROSS = 1250  # the crossing bus comes down this far right of its twist
TWIST_LEFT = HOP + 2 * VIA_INSET
TWIST_RIGHT = CROSS + TURN_HALF
TWIST_CLEAR = 250
TWIST_STEP = 100
GRID = 5
TURN = 100  # half width of the Metal2 step of inp under the axis
STEP = 300  # Metal3 step of inn over it
RING_MARGIN = 1200


def _place(drawing, child, x, y, mirror=False):
    transform = db.Trans(db.Trans.M90 if mirror else db.Trans.R0, x, y)
    drawing.cell.insert(db.CellInstArray(child.cell.cell_index(), transform))

    def moved(box):
        x0, y0, x1, y1 = box
        if mirror:
            x0, x1 = -x1, -x0
        return (x0 + x, y0 + y, x1 + x, y1 + y)
    return moved


# NODE BUSES

class Channel:
    """The four node buses of one channel, in mirrored order. Each node's two buses change places once,
    near the middle of their span, so both halves of a node run equal lengths beside each neighbour and
    each rail: the outer pair at TWIST["1"] and the inner pair at TWIST["2"]."""

    def __init__(self, base):
        self.base = base
        self.twist = {}
        self.stubs, self.drops = [], []
        self.reach = {net: [] for net in BUSES}

    def y(self, net, x):
        """Lower edge of a net's bus at x."""
        k = BUSES.index(net)
        node = net[3]
        if node in self.twist and x > self.twist[node]:
            k = len(BUSES) - 1 - k
        return self.base + BUS_MARGIN + k * BUS_PITCH

    def span(self, node):
        xs = self.reach[f"out{node}p"] + self.reach[f"out{node}n"]
        return min(xs) - 200, max(xs) + 200

    def choose_twists(self):
        """Twist positions nearest each span's middle, clear of stubs, drops and each other."""
        taken = []
        for node in ("1", "2"):
            low, high = self.span(node)
            middle = (low + high) // 2 // GRID * GRID
            for step in range(0, high - low, TWIST_STEP):
                found = None
                for c in (middle + step, middle - step):
                    reach = (c - TWIST_LEFT - TWIST_CLEAR, c + TWIST_RIGHT + TWIST_CLEAR)
                    hop = (c - HOP - 2 * VIA_INSET - TWIST_CLEAR, c + HOP + 2 * VIA_INSET + TWIST_CLEAR)
                    if not (low < reach[0] and reach[1] < high):
                        continue
                    if any(_overlap(reach, s) for s in self.stubs + self.drops + taken):
                        continue
                    if node == "1" and any(_overlap(hop, d) for d in self.drops):
                        continue
                    found = c
                    break
                if found is not None:
                    self.twist[node] = found
                    taken.append((found - TWIST_LEFT, found + TWIST_RIGHT))
                    break
            else:
                raise LayoutError(f"no room to twist the node-{node} buses between {low} and {high} nm")

    def draw(self, drawing, pins):
        """The bus pieces of every net, the twists, and the hops of the inner pair over the outer twist."""
        w = BUS_WIDTH
        c1 = self.twist["1"]
        for net in BUSES:
            node = net[3]
            low, high = self.span(node)
            c = self.twist[node]
            k = BUSES.index(net)
            before, after = self.y(net, c - 1), self.y(net, c + 1)
            pieces = []
            if k in (0, 1):
                # the lower bus of the pair climbs on Metal4 at the twist
                pieces += [(low, c + TURN_HALF, before), (c - TURN_HALF, high, after)]
                drawing.box("Metal4", c - TURN_HALF, min(before, after), c + TURN_HALF, max(before, after) + w)
            else:
                # the upper bus of the pair steps over it on Metal3 and comes down beyond
                pieces += [(low, c - HOP, before), (c + CROSS - TURN_HALF, high, after)]
                drawing.square("Via3", c - HOP - VIA_INSET, before + w // 2, VIA)
                drawing.box("Metal3", c - HOP - 2 * VIA_INSET, before, c + CROSS + TURN_HALF, before + w)
                drawing.box("Metal3", c + CROSS - TURN_HALF, min(before, after), c + CROSS + TURN_HALF, max(before, after) + w)
                drawing.square("Via3", c + CROSS, after + w // 2, VIA)
            if node == "2" and low < c1 - HOP and c1 + HOP < high:
                # the inner pair hops over the outer pair's Metal4 climb: Metal3 on the lower level, Metal5 above
                level = self.y(net, c1)
                layer, via = ("Metal3", "Via3") if level == min(self.y(n, c1) for n in BUSES if n[3] == "2") \
                    else ("Metal5", "Via4")
                cut = []
                for start, end, y in pieces:
                    if y == level and start < c1 < end:
                        cut += [(start, c1 - HOP, y), (c1 + HOP, end, y)]
                    else:
                        cut.append((start, end, y))
                pieces = cut
                for x in (c1 - HOP - VIA_INSET, c1 + HOP + VIA_INSET):
                    drawing.square(via, x, level + w // 2, VIA)
                drawing.box(layer, c1 - HOP - 2 * VIA_INSET, level, c1 + HOP + 2 * VIA_INSET, level + w)
            for start, end, y in pieces:
                drawing.box("Metal4", start, y, end, y + w)
            if pins:
                drawing.pin("Metal4", net, low, self.y(net, low), low + 1000, self.y(net, low) + w)


def _overlap(a, b):
    return a[0] < b[1] and b[0] < a[1]


def _port_crossover(drawing, ports):
    """Join the two pieces of each input port below the ring. Each port runs at one Metal2 level left
    of the axis and at the other right of it over one common span, so both see the ring alike. inp
    changes level on Metal2 at the axis, and inn crosses over it on Metal3 between its own two stubs."""
    half = PORT_BAR // 2
    slots = [slot for pieces in ports.values() for _, slot, _ in pieces]
    x0, x1 = min(a for a, _ in slots) - 50, max(b for _, b in slots) + 50
    for net, pieces in ports.items():
        ends = {part: (slot, y) for part, slot, y in pieces}
        (left_slot, left_y), (right_slot, right_y) = ends["left"], ends["right"]
        if net == "inp":
            drawing.box("Metal2", x0, left_y - half, TURN, left_y + half)
            drawing.box("Metal2", -TURN, min(left_y, right_y) - half, TURN, max(left_y, right_y) + half)
            drawing.box("Metal2", -TURN, right_y - half, x1, right_y + half)
            drawing.pin("Metal2", net, x0, left_y - half, -TURN, left_y + half)
        else:
            # the stubs of inn meet on Metal4 above both levels, over the inp stubs they pass
            stop = TURN + M2_SPACE
            drawing.box("Metal2", x0, left_y - half, -stop, left_y + half)
            drawing.box("Metal2", stop, right_y - half, x1, right_y + half)
            cross = -RING_MARGIN - RING_METAL - CROSS_DEPTH
            for slot in (left_slot, right_slot):
                drawing.square("Via3", (slot[0] + slot[1]) // 2, cross, VIA)
            drawing.box("Metal4", left_slot[0] - 100, cross - STUB // 2, right_slot[1] + 100, cross + STUB // 2)
            drawing.pin("Metal2", net, stop, right_y - half, x1, right_y + half)


def _substrate_ring(drawing, inner):
    """A p-tap ring on Metal1 with a Metal2 strap over it, drawn outside the given inner edge; returns its
    outer edge."""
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
            # the side columns stop short of the corners, where the bottom and top rows hold their own
            drawing.contacts_along_y("Cont", (x0 + x1) // 2, inner[1], inner[3], CONT, CONT_SPACE, CONT_IN_ACTIV)
    # ground straps on Metal2 over the ring
    for x0, y0, x1, y1 in (
        (outer[0], outer[1], outer[2], outer[1] + RING_STRAP), (outer[0], outer[3] - RING_STRAP, outer[2], outer[3]),
        (outer[0], outer[1], outer[0] + RING_STRAP, outer[3]), (outer[2] - RING_STRAP, outer[1], outer[2], outer[3]),
    ):
        drawing.box("Metal2", x0, y0, x1, y1)
    middle = RING_METAL // 2
    drawing.contacts_along("Via1", outer[0], outer[2], outer[1] + middle, VIA1, RAIL_VIA_SPACE, RAIL_VIA_INSET)
    drawing.contacts_along("Via1", outer[0], outer[2], outer[3] - middle, VIA1, RAIL_VIA_SPACE, RAIL_VIA_INSET)
    drawing.contacts_along_y("Via1", outer[0] + middle, inner[1], inner[3], VIA1, RAIL_VIA_SPACE, RAIL_VIA_INSET)
    drawing.contacts_along_y("Via1", outer[2] - middle, inner[1], inner[3], VIA1, RAIL_VIA_SPACE, RAIL_VIA_INSET)
    return outer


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
    channels = {"lower": Channel(height), "upper": Channel(row_b_y + height)}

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
    stubs, ports = [], {}
    for row, level in ((ROW_A, "lower"), (ROW_B, "upper")):
        for role in row:
            supply, *nets = PAIRS[role]
            net_of = dict(zip(("ina", "inb", "outa", "outb"), nets))
            for pin, part, box in children[role].pieces:
                net = net_of[pin]
                x0, y0, x1, y1 = moved[role](box)
                group = len(STUB_ORDER[part]) * (STUB + STUB_SPACE) - STUB_SPACE
                left = (x0 + x1) // 2 - group // 2 + STUB_ORDER[part].index(pin) * (STUB + STUB_SPACE)
                stubs.append((level, net, part, (left, left + STUB), (y0 + y1) // 2))
                if net in BUSES:
                    channels[level].stubs.append((left, left + STUB))
                    channels[level].reach[net] += [left, left + STUB]

    # capacitor terminals drop on Metal5 through both channels, joining the two buses of their node
    drops = []
    for role, (net_a, net_b) in CAPS.items():
        for terminal, net in (("a", net_a), ("b", net_b)):
            x0, y0, x1, y1 = cap_moved[role](cap_cell.access[terminal])
            drops.append((net, x0, x1, y0))
            for channel in channels.values():
                channel.drops.append((x0, x1))
                channel.reach[net] += [x0, x1]
    for channel in channels.values():
        channel.choose_twists()

    for level, net, part, slot, cy in stubs:
        cx = (slot[0] + slot[1]) // 2
        if net in BUSES:
            target = channels[level].y(net, cx) + BUS_WIDTH // 2
            drawing.square("Via3", cx, target, VIA)
        else:
            # both pieces of an input port meet on Metal2 below the ring, the left piece at the
            # level of its own side (inp near the ring on the left, inn on the right)
            depth = PORT_BARS[(net == "inp") != (part == "left")]
            target = -RING_MARGIN - RING_METAL - depth - PORT_BAR // 2
            drawing.square("Via2", cx, target, VIA)
            ports.setdefault(net, []).append((part, slot, target))
        drawing.square("Via2", cx, cy, VIA)
        low, high = sorted((cy, target))
        drawing.box("Metal3", slot[0], low - VIA // 2 - 50, slot[1], high + VIA // 2 + 50)
    for net, x0, x1, top in drops:
        cx = (x0 + x1) // 2
        drawing.box("Metal5", x0, channels["lower"].y(net, cx), x1, top)
        offsets = (-205, 205) if x1 - x0 >= 2 * 205 + VIA + 100 else (0,)
        for channel in channels.values():
            for offset in offsets:
                drawing.square("Via4", cx + offset, channel.y(net, cx) + BUS_WIDTH // 2, VIA)
    channels["lower"].draw(drawing, pins=True)
    channels["upper"].draw(drawing, pins=False)
    _port_crossover(drawing, ports)

    # substrate ring, with both rows' ground rails run out to it
    core = drawing.cell.bbox()
    inner = (core.left - RING_MARGIN, -RING_MARGIN, core.right + RING_MARGIN, core.top + RING_MARGIN)
    outer = _substrate_ring(drawing, inner)

    # each row's ground rail and strap run out to the ring
    for row, y in ((ROW_A, 0), (ROW_B, row_b_y)):
        straps = [moved[role](children[role].straps["vss"]) for role in row]
        left, right = min(b[0] for b in straps), max(b[2] for b in straps)
        drawing.box("Metal1", inner[0], y, left, y + RAIL)
        drawing.box("Metal1", right, y, inner[2], y + RAIL)
        drawing.box("Metal2", outer[0], y, left, y + SUPPLY_STRAP)
        drawing.box("Metal2", right, y, outer[2], y + SUPPLY_STRAP)
        for x0, x1 in ((inner[0], left), (right, inner[2])):
            drawing.contacts_along("Via1", x0, x1, y + RAIL // 2, VIA1, RAIL_VIA_SPACE, RAIL_VIA_INSET)

    # supply pins on the Metal2 straps that run the length of each row
    for net, row in (("vddc", ROW_A), ("vddq", ROW_B)):
        straps = [moved[role](children[role].straps["vdd"]) for role in row]
        drawing.pin("Metal2", net, min(b[0] for b in straps), max(b[1] for b in straps),
                    max(b[2] for b in straps), min(b[3] for b in straps))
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
