from pathlib import Path

import klayout.db as db

from .layout import (BUS_MARGIN, BUS_PITCH, BUS_WIDTH, CAP_CLEARANCE, CAP_GAP, GRID, RAIL, RAIL_VIA_INSET,
                     RAIL_VIA_SPACE, RING_MARGIN, STUB, STUB_ORDER, STUB_SPACE, SUPPLY_STRAP, VIA, VIA1, Drawing,
                     LayoutError, _substrate_ring, draw_inv_pair, draw_mim_pair)

# FLOORPLAN
# rows from the bottom, each as (supply, pair on the axis, I-path pairs from the axis outward); the Q path
# mirrors the I path about the axis. A VDDC row, a channel and a VDDQ row drawn upside down make one band,
# so both rows reach the channel between them, and each band holds one node of both paths.
ROWS = (
    ("vddc", "g2_q1i", ("cm_i1",)),
    ("vddq", "g2_i1q", ("gen_i1",)),
    ("vddc", "g2_q2i", ("cm_i2", "g1_i23", "g1_i32")),
    ("vddq", "g2_i2q", ("gen_i2",)),
    ("vddc", "g2_q3i", ("cm_i3",)),
    ("vddq", "g2_i3q", ("gen_i3",)),
    ("vddc", None, ("g1_i21", "g1_i12", "gin_i")),
)
CAPS = ("cf_i1", "cf_i2", "cf_i3")  # left to right; the Q capacitors mirror them, node 3 of both at the axis
BREAK = 2000  # a VDDC pair in a VDDQ row stands this far from its neighbours, over the 1.8 um of NW.b1
TAP_GAP = 300  # between the ground rails of two rows that face each other, so their tap rows stay apart
STUB_STEP = 500
STUB_TRIES = 40
SUPPLY_CHANNEL = 1  # the channel of the node-2 band
AXIS_STRAP = 1000  # Metal3 from a VDDC pair in a VDDQ row across the channel to the VDDC row below
SPINE = 1000  # Metal3 supply spines at both ends of the rows
SPINE_SPACE = 500
SPINE_CLEAR = 1000
BUS_SPACE = 1000  # between two buses that share a track
BUS_END = 200
PIN = 1000


def partner(role):
    """The role of a pair's twin in the other path: the path letters of its suffix swapped."""
    head, tail = role.split("_", 1)
    return f"{head}_{tail.translate(str.maketrans('iq', 'qi'))}"


def _transform(x, y, mirror, flip):
    """Placement of a child centred on x: mirror about its own vertical axis, flip upside down with its
    lower edge taken to y as its upper edge."""
    code = {(False, False): db.Trans.R0, (True, False): db.Trans.M90,
            (False, True): db.Trans.M0, (True, True): db.Trans.R180}[mirror, flip]
    return db.Trans(code, x, y)


def _moved(transform, box):
    moved = transform * db.Box(*box)
    return moved.left, moved.bottom, moved.right, moved.top


def _overlap(a, b, space=0):
    return a[0] < b[1] + space and b[0] < a[1] + space


class Row:
    def __init__(self, index, supply, centre, roles, widths, supplies):
        self.index, self.supply, self.centre = index, supply, centre
        self.flip = supply == "vddq"
        self.cells = []  # (role, x, mirror)
        edge = 0
        if centre:
            self.cells.append((centre, 0, False))
            edge = widths[centre] // 2
            if supplies[centre] != supply:
                edge += BREAK
        for role in roles:
            width = widths[role]
            self.cells.append((role, -edge - width // 2, False))
            self.cells.append((partner(role), edge + width // 2, True))
            edge += width
        self.half = edge

    def roles(self):
        return [role for role, _, _ in self.cells]


class Channel:
    """Node and input buses between a VDDC row and the row above it, each on a Metal4 track."""

    def __init__(self, below, above):
        self.below, self.above = below, above
        self.stubs = []  # (row, role, net, slot, pin y)
        self.spines = {}  # net: (x0, x1)
        self.tracks = {}  # net: track index
        self.spans = {}  # net: (x0, x1)
        self.supply = None  # (net, span) of a supply bus between the p and n buses
        self.axis = False
        self.base = self.count = None

    def nets(self):
        return {net for _, _, net, _, _ in self.stubs}

    def assign(self, topology, outside):
        """Spans and tracks: the p buses nest inside the n buses, and an I bus shares its track with its
        Q twin where the two spans keep apart."""
        for net in sorted(self.nets()):
            xs = [x for _, _, stub_net, slot, _ in self.stubs if stub_net == net for x in slot]
            if net in self.spines:
                xs += list(self.spines[net])
            if net in outside:
                xs.append(outside[net])
            self.spans[net] = (min(xs) - BUS_END, max(xs) + BUS_END)
        bases = [topology.nets[base] for base in (*topology.inputs, *topology.nodes)]
        lower, upper = [], []
        for base in bases:
            if _path(base) != "i" or base + "p" not in self.spans:
                continue
            twin = _twin_net(base)
            for half, side in (("p", lower), ("n", upper)):
                own, other = base + half, twin + half
                if other not in self.spans:
                    side.append([own])
                elif _overlap(self.spans[own], self.spans[other], BUS_SPACE):
                    side += [[own], [other]]
                else:
                    side.append([own, other])
        middle = []
        if self.supply:
            net, span = self.supply
            self.spans[net] = span
            middle.append([net])
        for track, nets in enumerate(lower + middle + upper[::-1]):
            for net in nets:
                self.tracks[net] = track
        missing = self.nets() - set(self.tracks)
        if missing:
            raise LayoutError(f"no track for {sorted(missing)} in the channel above row {self.below.index}")
        self.count = len(lower) + len(middle) + len(upper)

    @property
    def height(self):
        return 2 * BUS_MARGIN + (self.count - 1) * BUS_PITCH + BUS_WIDTH

    def y(self, net):
        """Lower edge of a net's bus."""
        return self.base + BUS_MARGIN + self.tracks[net] * BUS_PITCH


def _path(base):
    """The path of a net base: i1 and ini are on the I path, q1 and inq on the Q path."""
    return base[-1] if base.startswith("in") else base[0]


def _twin_net(base):
    if base.startswith("in"):
        return "in" + base[2:].translate(str.maketrans("iq", "qi"))
    return base.translate(str.maketrans("iq", "qi"))


def _group(part, box, shift):
    """Left edges of the four stubs of one track piece, in the child's own frame, grouped at the middle of
    the piece and moved outward by shift."""
    group = len(STUB_ORDER[part]) * (STUB + STUB_SPACE) - STUB_SPACE
    middle = (box[0] + box[2]) // 2 + (shift if part == "right" else -shift)
    if middle - group // 2 < box[0] or middle + group // 2 > box[2]:
        return None
    return middle - group // 2


def _stubs(topology, child, role, transform, shift):
    """Slots of a pair's stubs as (net, (x0, x1), pin height in the child), or None where the shift runs off
    a piece."""
    pair = topology.pair(role)
    net_of = dict(zip(("ina", "inb", "outa", "outb"), topology.nets_of(pair)))
    found = []
    for pin, part, box in child.pieces:
        start = _group(part, box, shift)
        if start is None:
            return None
        left = start + STUB_ORDER[part].index(pin) * (STUB + STUB_SPACE)
        x0, x1 = sorted((transform * db.Point(edge, 0)).x for edge in (left, left + STUB))
        found.append((net_of[pin], (x0, x1), (box[1] + box[3]) // 2))
    return found


def draw_cbpf3(design, name="cbpf3", kit=None):
    topology = design.topology
    drawing = Drawing(name, kit)
    children = {pair.role: draw_inv_pair(design.pairs[pair.role], design.cell(pair.role), parent=drawing)
                for pair in topology.pairs}
    supplies = {pair.role: pair.supply for pair in topology.pairs}
    widths = {role: child.cell.bbox().width() for role, child in children.items()}
    cap_cell = draw_mim_pair(design.cap, design.cell(CAPS[0]), parent=drawing)
    heights = {child.cell.bbox().height() for child in children.values()}
    if len(heights) != 1:
        raise LayoutError(f"pairs of unequal height {sorted(heights)} cannot share rows")
    height = heights.pop()

    rows = [Row(index, *row, widths, supplies) for index, row in enumerate(ROWS)]
    placed = [role for row in rows for role in row.roles()]
    if sorted(placed) != sorted(pair.role for pair in topology.pairs):
        raise LayoutError("the floorplan does not hold every pair exactly once")
    channels = [Channel(row, rows[row.index + 1] if row.index + 1 < len(rows) else None)
                for row in rows if not row.flip]

    # capacitors in one row, node 1 of each path at the outer ends
    cap_box = cap_cell.cell.bbox()
    pitch = cap_box.width() + CAP_GAP
    caps = {}
    for k, cap in enumerate(CAPS):
        x = -CAP_GAP // 2 - cap_box.right - (len(CAPS) - 1 - k) * pitch
        caps[cap] = (x, False)
        caps[partner(cap)] = (-x, True)
    cap_nets = topology.cap_nets()
    spines = {}
    for cap, (x, mirror) in caps.items():
        for terminal, net in zip(("a", "b"), cap_nets[cap]):
            x0, _, x1, _ = cap_cell.access[terminal]
            spines[net] = (-x1 + x, -x0 + x) if mirror else (x0 + x, x1 + x)

    # stubs, those of the upper row of a band moved outward wherever they would meet those of the lower row
    for channel in channels:
        for row in filter(None, (channel.below, channel.above)):
            lower = row is channel.below
            for role, x, mirror in row.cells:
                if mirror:
                    continue
                group = [(role, x, mirror)] + [cell for cell in row.cells if cell[0] == partner(role) and cell[2]]
                taken = [slot for _, _, _, slot, _ in channel.stubs]
                for step in range(STUB_TRIES):
                    slots = []
                    for own, own_x, own_mirror in group:
                        found = _stubs(topology, children[own], own, _transform(own_x, 0, own_mirror, False),
                                       step * STUB_STEP)
                        if found is None:
                            raise LayoutError(f"no room for the stubs of {role} in row {row.index}")
                        slots += [(own, *stub) for stub in found]
                    clash = any(_overlap(slot, other, STUB_SPACE) for _, _, slot, _ in slots for other in taken)
                    if not clash:
                        break
                    if lower:
                        raise LayoutError(f"the stubs of {role} meet others in row {row.index}")
                else:
                    raise LayoutError(f"no room for the stubs of {role} in row {row.index}")
                channel.stubs += [(row, own, net, slot, pin) for own, net, slot, pin in slots]

    # a VDDC pair on the axis of a VDDQ row takes its supply across the channel below it
    axis = (-AXIS_STRAP // 2, AXIS_STRAP // 2)
    for channel in channels:
        above = channel.above
        if above and above.centre and supplies[above.centre] != above.supply:
            if channel.below.centre is None or supplies[channel.below.centre] != supplies[above.centre]:
                raise LayoutError(f"no {supplies[above.centre]} pair under {above.centre} to take its supply from")
            if any(_overlap(slot, axis, STUB_SPACE) for _, _, _, slot, _ in channel.stubs):
                raise LayoutError(f"a stub meets the supply strap on the axis above row {channel.below.index}")
            channel.axis = True

    # supply spines at both ends of the rows; the VDDQ rows break at the axis, so one channel carries a
    # VDDQ bus across the block between the spines
    core_half = max(row.half for row in rows)
    spine_x = {"vddc": core_half + SPINE_CLEAR, "vddq": core_half + SPINE_CLEAR + SPINE + SPINE_SPACE}
    far = spine_x["vddq"] + SPINE
    channels[SUPPLY_CHANNEL].supply = ("vddq", (-far, far))

    # every node bus reaches its capacitor's drop, and the input buses run out past the spines and the ring
    outside = {}
    for base in topology.inputs:
        for half in "pn":
            net = topology.nets[base] + half
            outside[net] = -far - SPINE_CLEAR if _path(base) == "i" else far + SPINE_CLEAR
    for channel in channels:
        for net in channel.nets():
            if net in spines:
                channel.spines[net] = spines[net]
        channel.assign(topology, outside)

    # rows and channels from the bottom
    y = 0
    tops = {}
    for channel in channels:
        below = channel.below
        tops[below.index] = y + height
        channel.base = y + height
        y = channel.base + channel.height
        if channel.above:
            tops[channel.above.index] = y + height
            y += height + TAP_GAP
    top_of_channels = channels[-1].base + channels[-1].height

    # pairs
    moved = {}
    drawing.placements = {}  # role: centre x, lower edge, mirrored, upside down
    for row in rows:
        for role, x, mirror in row.cells:
            if row.flip:
                transform = _transform(x, tops[row.index], mirror, True)
            else:
                transform = _transform(x, tops[row.index] - height, mirror, False)
            drawing.cell.insert(db.CellInstArray(children[role].cell.cell_index(), transform))
            moved[role] = transform
            drawing.placements[role] = (x, tops[row.index] - height, mirror, row.flip)

    # capacitors above the last channel
    cap_y = top_of_channels + CAP_CLEARANCE - cap_box.bottom
    for cap, (x, mirror) in caps.items():
        drawing.cell.insert(db.CellInstArray(cap_cell.cell.cell_index(), _transform(x, cap_y, mirror, False)))
    drawing.caps = {cap: x for cap, (x, _) in caps.items()}
    drop_top = cap_y + cap_box.bottom

    # stubs on Metal3 from each pin piece to its bus
    for channel in channels:
        for row, role, net, slot, pin_y in channel.stubs:
            origin = tops[row.index] if row.flip else tops[row.index] - height
            cy = origin - pin_y if row.flip else origin + pin_y
            cx = (slot[0] + slot[1]) // 2
            target = channel.y(net) + BUS_WIDTH // 2
            drawing.square("Via2", cx, cy, VIA)
            drawing.square("Via3", cx, target, VIA)
            low, high = sorted((cy, target))
            drawing.box("Metal3", slot[0], low - VIA // 2 - 50, slot[1], high + VIA // 2 + 50)

    # buses, and the capacitor drops on Metal5 down to the lowest bus of their net
    lowest = {}
    for channel in channels:
        for net, (x0, x1) in channel.spans.items():
            drawing.box("Metal4", x0, channel.y(net), x1, channel.y(net) + BUS_WIDTH)
            lowest.setdefault(net, channel)
    for net, (x0, x1) in spines.items():
        if net not in lowest:
            raise LayoutError(f"capacitor net {net} has no bus")
        cx = (x0 + x1) // 2
        drawing.box("Metal5", x0, lowest[net].y(net), x1, drop_top)
        offsets = (-205, 205) if x1 - x0 >= 2 * 205 + VIA + 100 else (0,)
        for channel in channels:
            if net in channel.tracks:
                for offset in offsets:
                    drawing.square("Via4", cx + offset, channel.y(net) + BUS_WIDTH // 2, VIA)

    # supply straps: each row's strap runs out to the spines of its supply at both ends
    def strap(role, kind):
        return _moved(moved[role], children[role].straps[kind])

    reach = {"vddc": [], "vddq": []}
    for row in rows:
        ends = [strap(role, "vdd") for role, _, _ in row.cells if supplies[role] == row.supply]
        left, right = min(b[0] for b in ends), max(b[2] for b in ends)
        y0, y1 = ends[0][1], ends[0][3]
        end = spine_x[row.supply] + SPINE
        drawing.box("Metal2", -end, y0, left, y1)
        drawing.box("Metal2", right, y0, end, y1)
        reach[row.supply].append((y0, y1))
    for supply, levels in reach.items():
        low, high = min(y0 for y0, _ in levels), max(y1 for _, y1 in levels)
        for side in (-1, 1):
            x0, x1 = sorted((side * spine_x[supply], side * (spine_x[supply] + SPINE)))
            drawing.box("Metal3", x0, low, x1, high)
            for y0, y1 in levels:
                _via_grid(drawing, "Via2", x0, y0, x1, y1)
            for channel in channels:
                if channel.supply and channel.supply[0] == supply:
                    level = channel.y(supply)
                    _via_grid(drawing, "Via3", x0, level, x1, level + BUS_WIDTH)
            if side < 0:
                drawing.pin("Metal3", supply, x0, low, x1, high)
    for channel in channels:
        if channel.axis:
            below = strap(channel.below.centre, "vdd")
            above = strap(channel.above.centre, "vdd")
            drawing.box("Metal3", axis[0], below[1], axis[1], above[3])
            _via_grid(drawing, "Via2", axis[0], below[1], axis[1], below[3])
            _via_grid(drawing, "Via2", axis[0], above[1], axis[1], above[3])

    # substrate ring
    core = drawing.cell.bbox()
    inner = (core.left - RING_MARGIN, -RING_MARGIN, core.right + RING_MARGIN, core.top + RING_MARGIN)
    outer = _substrate_ring(drawing, inner)

    # ground rails and straps of every row run across the block to the ring, over the breaks and between
    # the rows whose rails face each other
    for row in rows:
        ends = [strap(role, "vss") for role, _, _ in row.cells]
        left, right = min(b[0] for b in ends), max(b[2] for b in ends)
        y0, y1 = ends[0][1], ends[0][3]
        rail = (y1 - RAIL, y1) if row.flip else (y0, y0 + RAIL)
        drawing.box("Metal1", inner[0], rail[0], inner[2], rail[1])
        drawing.box("Metal2", outer[0], y0, outer[2], y1)
        for x0, x1 in ((inner[0], left), (right, inner[2])):
            drawing.contacts_along("Via1", x0, x1, (rail[0] + rail[1]) // 2, VIA1, RAIL_VIA_SPACE, RAIL_VIA_INSET)
        if row.flip and row.index + 1 < len(rows):
            drawing.box("Metal1", inner[0], rail[0], inner[2], rail[1] + TAP_GAP + RAIL)
            drawing.box("Metal2", outer[0], y0, outer[2], y1 + TAP_GAP + SUPPLY_STRAP)

    # ports: node buses labelled at the outer end of their lowest bus, inputs where they leave the block
    for net, channel in lowest.items():
        x0, x1 = channel.spans[net]
        y0 = channel.y(net)
        if net in outside or net in reach:
            continue
        if x0 + x1 < 0:
            drawing.pin("Metal4", net, x0, y0, x0 + PIN, y0 + BUS_WIDTH)
        else:
            drawing.pin("Metal4", net, x1 - PIN, y0, x1, y0 + BUS_WIDTH)
    for net in outside:
        channel = lowest[net]
        x0, x1 = channel.spans[net]
        y0 = channel.y(net)
        if outside[net] < 0:
            drawing.box("Metal4", outer[0], y0, x0, y0 + BUS_WIDTH)
            drawing.pin("Metal4", net, outer[0], y0, outer[0] + PIN, y0 + BUS_WIDTH)
        else:
            drawing.box("Metal4", x1, y0, outer[2], y0 + BUS_WIDTH)
            drawing.pin("Metal4", net, outer[2] - PIN, y0, outer[2], y0 + BUS_WIDTH)
    drawing.pin("Metal1", "vss", outer[0], outer[1], outer[2], inner[1])
    return drawing


def _via_grid(drawing, layer, x0, y0, x1, y1):
    """Square cuts filling the overlap of two straps, 0.1 um inside its edges."""
    space = 220
    for cy in _starts(y0 + 100, y1 - 100, space):
        for cx in _starts(x0 + 100, x1 - 100, space):
            drawing.box(layer, cx, cy, cx + VIA, cy + VIA)


def _starts(low, high, space):
    count = max(1, (high - low + space) // (VIA + space))
    used = count * VIA + (count - 1) * space
    first = low + (high - low - used) // 2 // GRID * GRID
    return [first + k * (VIA + space) for k in range(count)]


def write_cbpf3(out_dir, design, kit=None):
    return draw_cbpf3(design, kit=kit).write(Path(out_dir) / "cbpf3.gds")
