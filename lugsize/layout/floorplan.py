# =============================================================================
# lugsize/layout/floorplan.py
# Cell floorplan: rows, capacitors, channel and ports
# =============================================================================
"""Where each block of one cell goes, and how the blocks are joined.

    capacitors, some rows | channel | rows, top to bottom

Rows of transistors and the resistor row stack in the right column; the MIM
capacitors stack in the left one, with the resistor row and a few rows under
them where that saves area. Between the columns runs the channel: a vertical
metal 3 trunk for each net that leaves a block or is a port. Right-hand straps
(metal 2) reach it through via2; left-hand straps change to metal 4 beside
their block and reach it through via3, so that the two sides never cross on
one layer. Each port's trunk runs up to the top edge of the cell, with nothing
above it in its column, and is labelled there; Layout.pins lists them for the
level above. The row width and the left column's share are chosen for the
least bounding box.
"""

from dataclasses import dataclass, field

from lugsize.kit import devices, drawing
from lugsize.layout import arrays, blocks
from lugsize.kit.devices import Box
from lugsize.kit.drawing import LayoutError

# -----------------------------------------------------------------------------
# Plans of the templates' devices
# -----------------------------------------------------------------------------
# Families share one ring net, so their segments may share rows. A segment
# names its transistors and how their fingers interleave; the nets, sizes,
# source rail and ring net come from the schematic. Segments fill rows up to
# the row width; a segment longer than that folds, grouped ones in even
# chunks, matched ones in swapped pairs of rows, mirrors row by row. Every
# segment ends in dummies but an unmatched one. Every device that a segment
# names is drawn, and a schematic that lacks one is refused. A family of None
# is the row of the cell's resistor strings.
@dataclass(frozen=True)
class CellPlan:
    families:  tuple
    strings:   tuple = ()     # (unit prefix, mirrored), left to right


# Resistor strings of the opamp; the second half mirrors the first so that
# the two sides of the opamp see the same row.
OPAMP_STRINGS = (
    ("XRSP_", False), ("XRLP_", False), ("XRCP_", False),
    ("XRCN_", True),  ("XRLN_", True),  ("XRSN_", True),
)

OPAMP = CellPlan(
    families=(
        ("pmos",       (("bias pmos",    ("XMB3", "XM5", "XME5"), "grouped"),
                        ("stage 2 load", ("XM8", "XM9"),          "interdigitated"))),
        ("input pair", (("input pair",   ("XM1", "XM2"),          "common centroid"),)),
        ("cmfb pair",  (("cmfb pair",    ("XME1", "XME2"),        "interdigitated"),)),
        ("resistors",  None),
        ("nmos",       (("stage 1 load", ("XM3", "XM4"),          "interdigitated"),
                        ("stage 2",      ("XM6", "XM7"),          "interdigitated"),
                        ("cmfb load",    ("XME3", "XME4"),        "interdigitated"),
                        ("bias nmos",    ("XMB1", "XMB2"),        "interdigitated"))),
    ),
    strings=OPAMP_STRINGS)

# MR2 has its own n-well on port RB, so it can't share the VDD ring
BIAS = CellPlan(
    families=(
        ("pmos",       (("reference mirror", ("XMR1", "XMO1", "XMO2"), "mirror"),
                        ("start-up pull",    ("XMS3",),               "unmatched"))),
        ("wide pmos",  (("wide reference",   ("XMR2",),               "grouped"),)),
        ("nmos",       (("nmos mirror",      ("XMN1", "XMN2"),        "interdigitated"),
                        ("start-up",         ("XMS2", "XMS1"),        "unmatched"))),
    ))

PLANS = {"ota1": OPAMP, "ota2": OPAMP, "bias": BIAS}

CAPACITOR_MODEL = drawing.CAP_MODEL       # every MIM capacitor goes to the left column
UNMATCHED       = ("unmatched",)      # rules of segments without dummies


def cell_plan(name):
    """The plan of one cell's devices."""
    if name not in PLANS:
        raise LayoutError(f"no floorplan is written for {name}; planned cells are {', '.join(PLANS)}")
    return PLANS[name]


# -----------------------------------------------------------------------------
# Spacing
# -----------------------------------------------------------------------------
ROW_WIDTHS    = tuple(range(16000, 64001, 4000))   # row widths tried; the least area wins
ROW_GAP       = 600       # between stacked blocks
CAP_GAP       = 1500      # between stacked capacitors
CAP_CLEAR     = 1500      # capacitor plate to the first trunk, past capm.11
ROW_CLEAR     = 400       # last trunk to the rows
TRUNK_WIDTH   = 400
TRUNK_PITCH   = TRUNK_WIDTH + drawing.METAL3_SPACING
TRUNK_GAP     = 600       # between two trunks in one column
TRUNK_END     = 250       # trunk past its last via
TRUNK_MIN     = 1000      # shortest trunk, for metal 3 area
LABEL_SIZE    = 400
MOVES         = 4         # left-column options tried: none, resistors, one or two rows more
ESCAPE_PITCH  = 700       # strap pitch of left-column rows, for metal 4
ESCAPE_X      = 350       # via2 of a left-column strap, right of the column
ESCAPE_STEP   = 500       # via2 to via3 on the metal 3 pad
ESCAPE_PAD    = 360       # metal 3 pad height


# -----------------------------------------------------------------------------
# Result
# -----------------------------------------------------------------------------
@dataclass(frozen=True)
class Pin:
    """A port's metal 3 trunk where it meets the cell's top edge."""
    net:    str
    x:      int               # trunk centre
    y_top:  int               # the outline's top
    width:  int


@dataclass
class Layout:
    """Everything Magic must draw for one cell, in nanometres about the cell's origin.

    outline is the bounding box of the GDS that Magic writes, implants
    included; drawn is that of the .mag, which Magic's own box reports.
    """
    name:       str
    instances:  list = field(default_factory=list)
    rects:      list = field(default_factory=list)
    vias:       list = field(default_factory=list)
    rings:      list = field(default_factory=list)
    mcons:      list = field(default_factory=list)
    labels:     list = field(default_factory=list)     # (net, layer, Box, index)
    pins:       list = field(default_factory=list)     # Pin, in the schematic's port order
    outline:    Box = None
    drawn:      Box = None

    def take(self, block):
        self.instances += block.instances
        self.rects += block.rects
        self.vias += block.vias
        self.rings += block.rings
        self.mcons += block.mcons

    def extents(self):
        """(drawn, outline): the bounding boxes of the .mag and of the GDS."""
        boxes = [box for _, box in self.rects]
        boxes += [_via_box(layer, x, y) for layer, x, y in self.vias]
        boxes += [instance.box for instance in self.instances]
        boxes += [mcon_metal(box) for box in self.mcons]
        drawn = boxes + [line.grown(drawing.RING_WELL if kind == "well" else drawing.RING_HALF) for kind, line in self.rings]
        written = boxes + [line.grown(drawing.RING_WELL if kind == "well" else drawing.RING_HALF + drawing.IMPLANT_SURROUND)
                           for kind, line in self.rings]
        if not boxes:
            raise LayoutError(f"{self.name}: nothing is drawn")
        return _union(drawn), _union(written)


def _union(boxes):
    found = boxes[0]
    for box in boxes[1:]:
        found = found.union(box)
    return found


def _via_box(layer, x, y):
    half = {"via1": drawing.VIA1_SIZE, "via2": drawing.VIA2_SIZE, "via3": drawing.VIA3_SIZE}[layer] // 2
    return Box(x - half, y - half, x + half, y + half)


def mcon_metal(box):
    """The metal 1 that sky130::mcon_draw paints around a contact box."""
    if box.width < box.height:
        return Box(box.x0 - drawing.MCON_METAL_SIDE, box.y0 - drawing.MCON_METAL_END,
                   box.x1 + drawing.MCON_METAL_SIDE, box.y1 + drawing.MCON_METAL_END)
    return Box(box.x0 - drawing.MCON_METAL_END, box.y0 - drawing.MCON_METAL_SIDE,
               box.x1 + drawing.MCON_METAL_END, box.y1 + drawing.MCON_METAL_SIDE)


# -----------------------------------------------------------------------------
# Blocks from the schematic
# -----------------------------------------------------------------------------
def _transistor(schematic, name):
    device = schematic.device(name)
    if len(device.nodes) != 4:
        raise LayoutError(f"{name}: a transistor has four nets, not {len(device.nodes)}")
    count = device.value("m")
    if count != int(count) or count < 1:
        raise LayoutError(f"{name}: m = {count} is not a finger count")
    finger = devices.Finger.of(device.model, device.value("w"), device.value("l"), name)
    drain, gate, source, bulk = device.nodes
    return blocks.Member(name, finger, drain, gate, source, bulk, int(count))


def _width(segments, ring):
    return blocks.mos_row("probe", segments, ring, {}).outline.width


def segments(schematic, title, names, rule, ring, width):
    """One group of transistors as segments, folded to fit the row width."""
    members = tuple(_transistor(schematic, name) for name in names)
    sources = {member.source for member in members}
    if len(sources) != 1:
        raise LayoutError(f"{title}: {', '.join(names)} share no source, so they can't share a segment")
    rail = sources.pop()

    def cut(orders):
        titled = [title] if len(orders) == 1 else [f"{title} {index + 1}" for index in range(len(orders))]
        return [blocks.Segment(name, members, tuple(order), rail, rule not in UNMATCHED)
                for name, order in zip(titled, orders)]

    def fits(parts):
        return all(_width([part], ring) <= width for part in parts)

    if rule == "mirror":
        if len({member.finger for member in members}) != 1 or len({member.gate for member in members}) != 1:
            raise LayoutError(f"{title}: {', '.join(names)} must be equal fingers on one gate to be a mirror")
        fewest = min(member.count for member in members)
        parts = cut([arrays.spread([(member.name, member.count) for member in members])])
        for count in range(2, fewest + 1):
            if fits(parts):
                break
            shares = [arrays.share(member.count, count) for member in members]
            parts = cut([arrays.spread([(member.name, share[row]) for member, share in zip(members, shares)])
                         for row in range(count)])
        return parts
    if rule not in ("grouped", *UNMATCHED) and (len(members) != 2 or members[0].count != members[1].count
                              or members[0].finger != members[1].finger):
        if rule == "common centroid":
            raise LayoutError(f"{title}: {' and '.join(names)} must be equal devices to be matched")
        rule = "grouped"          # a mirror with a ratio: side by side
    if rule in ("grouped", *UNMATCHED):
        order = arrays.grouped([(member.name, member.count) for member in members])
        parts = cut([order])
        for count in range(2, len(order) + 1):
            if fits(parts):
                break
            orders, start = [], 0
            for size in arrays.share(len(order), count):
                orders.append(order[start:start + size])
                start += size
            parts = cut(orders)
        return parts

    first, second = members
    arrange = arrays.common_centroid if rule == "common centroid" else arrays.interdigitated
    parts = cut([arrange(first.name, second.name, first.count)])
    if first.count % 2:
        return parts
    for pairs in range(1, first.count // 2 + 1):
        if fits(parts):
            break
        parts = cut(arrays.paired_rows(first.name, second.name, first.count, pairs))
    return parts


def complete(schematic, specs):
    """Refuse a segment that names a device the schematic lacks."""
    for title, names, _ in specs:
        missing = [name for name in names if name not in schematic.devices]
        if missing:
            raise LayoutError(f"{schematic.name}: segment {title} names {', '.join(missing)}, which the "
                              f"schematic lacks; a segment is drawn whole or not at all")


def transistor_rows(schematic, family, specs, width):
    """The rows of one family: its segments in order, as many to a row as fit."""
    complete(schematic, specs)
    members = [_transistor(schematic, name) for _, names, _ in specs for name in names]
    bulks = {member.bulk for member in members}
    if len(bulks) != 1:
        raise LayoutError(f"{family}: the bulks {sorted(bulks)} differ, so the family can't share a ring")
    ring = bulks.pop()
    parts = [part for title, names, rule in specs for part in segments(schematic, title, names, rule, ring, width)]
    rows = [[]]
    for part in parts:
        if rows[-1] and _width([*rows[-1], part], ring) > width:
            rows.append([])
        rows[-1].append(part)
    counted = {}
    titled = [family] if len(rows) == 1 else [f"{family} {index + 1}" for index in range(len(rows))]
    return [blocks.mos_row(title, row, ring, counted) for title, row in zip(titled, rows)]


def resistor_row(schematic, title, widths, strings):
    """The resistor strings side by side."""
    units, rings = [], set()
    for prefix, mirrored in strings:
        names = [name for name in schematic.devices if name.startswith(prefix)]
        names.sort(key=lambda name: int(name[len(prefix):]))
        string = []
        for name in names:
            device = schematic.device(name)
            if len(device.nodes) != 3:
                raise LayoutError(f"{name}: a resistor has three nets, not {len(device.nodes)}")
            unit = devices.ResistorUnit.of(device.model, device.value("l"), name, widths)
            string.append((name, unit, device.nodes[:2]))
            rings.add(device.nodes[2])
        units += blocks.string_units(prefix.rstrip("_"), string, mirrored)
    if len(rings) != 1:
        raise LayoutError(f"{title}: the resistors' third nets {sorted(rings)} differ; one substrate net is drawn")
    return blocks.resistor_row(title, units, rings.pop())


def capacitor(schematic, name):
    device = schematic.device(name)
    if len(device.nodes) != 2:
        raise LayoutError(f"{name}: a capacitor has two nets, not {len(device.nodes)}")
    unit = devices.Capacitor.of(device.value("w"), device.value("l"), device.value("m"), name)
    top, bottom = device.nodes
    return blocks.capacitor(name, unit, top, bottom)


# -----------------------------------------------------------------------------
# Plan
# -----------------------------------------------------------------------------
def placed_fingers(blocks_drawn):
    """How many times each schematic device was placed."""
    found = {}
    for block in blocks_drawn:
        for instance in block.instances:
            name = instance.note.split()[0]
            if name.startswith("X"):
                found[name] = found.get(name, 0) + 1
    return found


def plan(schematic, widths, row_width=None, moved=None, devices_plan=None):
    """The whole cell at the row width and left column of least area, or as given.

    moved is how many rows join the capacitors in the left column: the
    resistor row first, then rows from the bottom of the right column.
    devices_plan is the cell's CellPlan, by default the one of its name.
    """
    devices_plan = cell_plan(schematic.name) if devices_plan is None else devices_plan
    widths_tried = ROW_WIDTHS if row_width is None else (row_width,)
    moves_tried = range(MOVES) if moved is None else (moved,)
    tried = [plan_at(schematic, widths, width, count, devices_plan) for width in widths_tried for count in moves_tried]
    return min(tried, key=lambda layout: (layout.outline.width * layout.outline.height, layout.outline.width))


def _stack(column, align):
    """Blocks one under another from y = 0, aligned on x = 0 at their align side."""
    placed, top = [], 0
    for block in column:
        if placed:
            above = placed[-1]
            gap = CAP_GAP if above.ring_net is None or block.ring_net is None else ROW_GAP
            if above.well and block.well:
                gap = max(gap, drawing.WELL_SPACING + 200 - (above.well.y0 - above.outline.y0)
                          - (block.outline.y1 - block.well.y1))
            top = above.outline.y0 - gap
        dx = -block.outline.x0 if align == "left" else -block.outline.x1
        placed.append(block.moved(dx, top - block.outline.y1))
    return placed


def plan_at(schematic, widths, row_width, moved=0, devices_plan=None):
    """The whole cell: blocks stacked, trunks assigned, straps and ports drawn."""
    devices_plan = cell_plan(schematic.name) if devices_plan is None else devices_plan
    rows, resistors = [], []
    for family, specs in devices_plan.families:
        if specs is None:
            resistors.append(resistor_row(schematic, family, widths, devices_plan.strings))
            rows.append(resistors[-1])
        else:
            rows += transistor_rows(schematic, family, specs, row_width)
    caps = [capacitor(schematic, name) for name, device in schematic.devices.items() if device.model == CAPACITOR_MODEL]
    placed = placed_fingers([*rows, *caps])
    for name, device in schematic.devices.items():
        wanted = int(device.value("m")) if device.model in drawing.MOSFETS else 1
        if placed.get(name, 0) != wanted:
            raise LayoutError(f"{schematic.name}: {name} is placed {placed.get(name, 0)} times, "
                              f"the schematic has {wanted}")

    groups = {}
    for block in [*rows, *caps]:
        for net, side in block.nets():
            groups.setdefault(net, set()).add((block.title, side))
    trunked = {net for net, where in groups.items() if len(where) > 1} | set(schematic.ports)
    for port in schematic.ports:
        if port not in groups:
            raise LayoutError(f"{schematic.name}: port {port} reaches no device")

    # ---- columns -------------------------------------------------------------
    others = [block for block in rows if not any(block is each for each in resistors)]
    taken = max(0, moved - len(resistors))
    left = resistors[:moved] + (others[len(others) - taken:] if taken else [])
    right = [block for block in rows if not any(block is chosen for chosen in left)]
    left = [blocks.route(block, trunked, "right", ESCAPE_PITCH) for block in left]
    right = [blocks.route(block, trunked, "left") for block in right]
    left_column = _stack([*caps, *left], "right")
    right_column = _stack(right, "left")

    # ---- trunks --------------------------------------------------------------
    # a port's trunk is open upwards, so that nothing shares its column above it
    points = {}
    for block in [*left_column, *right_column]:
        for end in block.ends:
            points.setdefault(end.net, []).append(end.y)
    spans = sorted((min(ys) - TRUNK_END, max(max(ys) + TRUNK_END, min(ys) - TRUNK_END + TRUNK_MIN), net)
                   for net, ys in points.items())
    ports = set(schematic.ports)
    where = blocks.pack([(net, low, None if net in ports else high) for low, high, net in spans], TRUNK_GAP)
    columns = max(where.values(), default=-1) + 1
    first = CAP_CLEAR + TRUNK_WIDTH // 2
    trunk_x = {net: first + column * TRUNK_PITCH for net, column in where.items()}
    rows_x = first + (columns - 1) * TRUNK_PITCH + TRUNK_WIDTH // 2 + ROW_CLEAR

    layout = Layout(schematic.name)
    for block in left_column:
        layout.take(block)
    right_column = [block.moved(rows_x, 0) for block in right_column]
    for block in right_column:
        layout.take(block)
    for low, high, net in spans:
        if net not in ports:
            x = trunk_x[net]
            layout.rects.append(("metal3", Box(x - TRUNK_WIDTH // 2, low, x + TRUNK_WIDTH // 2, high)))

    # ---- straps into the channel ---------------------------------------------
    via2_reach = drawing.VIA2_SIZE // 2 + drawing.VIA_END
    via3_reach = drawing.VIA3_SIZE // 2 + drawing.VIA_END + 10
    half4 = blocks.CAP_STRAP // 2
    for block in left_column:
        for end in block.ends:
            x = trunk_x[end.net]
            start = end.x
            if end.layer == "metal2":
                # change to metal 4 beside the block, so that the strap can cross
                # the channel under the right column's metal 2 straps
                down, up = ESCAPE_X, ESCAPE_X + ESCAPE_STEP
                layout.rects.append(("metal2", Box(end.x, end.y - blocks.STRAP_WIDTH // 2, down + via2_reach,
                                                   end.y + blocks.STRAP_WIDTH // 2)))
                layout.rects.append(("metal3", Box(down - via2_reach, end.y - ESCAPE_PAD // 2, up + via3_reach,
                                                   end.y + ESCAPE_PAD // 2)))
                layout.vias.append(("via2", down, end.y))
                layout.vias.append(("via3", up, end.y))
                start = up - via3_reach
            layout.rects.append(("metal4", Box(start, end.y - half4, x + via3_reach, end.y + half4)))
            layout.vias.append(("via3", x, end.y))
    for block in right_column:
        for end in block.ends:
            x = trunk_x[end.net]
            layout.rects.append(("metal2", Box(x - via2_reach, end.y - blocks.STRAP_WIDTH // 2, end.x,
                                               end.y + blocks.STRAP_WIDTH // 2)))
            layout.vias.append(("via2", x, end.y))

    # ---- ports ---------------------------------------------------------------
    # each port trunk runs to the top of everything else, labelled at its end
    lows = {net: low for low, high, net in spans}
    highs = {net: high for low, high, net in spans}
    top = max(layout.extents()[1].y1, *(highs[port] for port in schematic.ports))
    for index, port in enumerate(schematic.ports, start=1):
        x = trunk_x[port]
        layout.rects.append(("metal3", Box(x - TRUNK_WIDTH // 2, lows[port], x + TRUNK_WIDTH // 2, top)))
        box = Box(x - TRUNK_WIDTH // 2, top - LABEL_SIZE, x + TRUNK_WIDTH // 2, top)
        layout.labels.append((port, "metal3", box, index))
        layout.pins.append(Pin(port, x, top, TRUNK_WIDTH))
    layout.drawn, layout.outline = layout.extents()
    return layout
