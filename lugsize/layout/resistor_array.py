# =============================================================================
# lugsize/layout/resistor_array.py
# Resonator resistor rows with a trunk channel
# =============================================================================
"""The resonator's resistors: rows of equal xhigh_po units, pins at the bottom.

Each row holds units of one width. The two sides of each matched pair are
interleaved (P N N P, or the opamp rows' a b b a order for longer strings),
so that both have their centroid at the pair's centre, and every row ends
in a dummy unit of its neighbour's size at each end, both ends on the
substrate net. A row is ringed and strapped as the opamp rows are
(blocks.resistor_row and blocks.route), with every net that leaves it open
to the left. There a vertical metal 3 trunk for each such net runs down to
the block's bottom edge, where the resonator's channel picks it up.
"""

from dataclasses import dataclass, field

from lugsize.kit import devices, drawing
from lugsize.layout import arrays, blocks
from lugsize.layout.capgrid import PIN_LENGTH, PIN_PAD, Pin
from lugsize.kit.devices import Box
from lugsize.layout.floorplan import ROW_GAP
from lugsize.kit.drawing import LayoutError

# -----------------------------------------------------------------------------
# Constants
# -----------------------------------------------------------------------------
TRUNK_WIDTH  = 400
TRUNK_PITCH  = TRUNK_WIDTH + drawing.METAL3_SPACING
ROW_CLEAR    = 600        # last trunk to the rows
PIN_DROP     = 1200       # trunk past the lowest row


# -----------------------------------------------------------------------------
# Result
# -----------------------------------------------------------------------------
@dataclass
class Array:
    title:      str
    instances:  list = field(default_factory=list)
    rects:      list = field(default_factory=list)
    vias:       list = field(default_factory=list)
    rings:      list = field(default_factory=list)
    mcons:      list = field(default_factory=list)
    pins:       list = field(default_factory=list)     # Pin, at the bottom edge
    outline:    Box = None
    orders:     dict = field(default_factory=dict)     # row title: unit names left to right


# -----------------------------------------------------------------------------
# Orders
# -----------------------------------------------------------------------------
def string(schematic, prefix):
    """The units of one series string, first to last."""
    names = [name for name in schematic.devices if name.startswith(prefix)
             and name[len(prefix):].isdigit()]
    names.sort(key=lambda name: int(name[len(prefix):]))
    return names


def pair_order(first, second):
    """Two strings interleaved so that both centroids meet, as far as the counts allow."""
    if len(first) != len(second):
        return first + second
    tags = arrays.interdigitated("a", "b", len(first))
    pools = {"a": list(first), "b": list(second)}
    return [pools[tag].pop(0) for tag in tags]


def row_order(schematic, groups):
    """One row's unit names: each group is a pair of prefixes or a single prefix."""
    order = []
    for group in groups:
        if len(group) == 2:
            first, second = (string(schematic, prefix) for prefix in group)
            if not first or not second:
                raise LayoutError(f"resistor pair {group[0]}/{group[1]}: a side has no units")
            order += pair_order(first, second)
        else:
            units = string(schematic, group[0])
            if not units:
                raise LayoutError(f"resistor string {group[0]}: no units")
            order += units
    return order


def centroid(order, names):
    places = [index for index, name in enumerate(order) if name in names]
    return sum(places) / len(places)


# -----------------------------------------------------------------------------
# Rows
# -----------------------------------------------------------------------------
def _units(schematic, order, widths, dummy_net, title):
    """Row units with each string's orientation alternating, and a dummy at each end."""
    units, ring = [], set()
    for name in order:
        device = schematic.device(name)
        if len(device.nodes) != 3:
            raise LayoutError(f"{name}: a resistor has three nets, not {len(device.nodes)}")
        prefix = name.rsplit("_", 1)[0] + "_"
        index = string(schematic, prefix).index(name)
        unit = devices.ResistorUnit.of(device.model, device.value("l"), name, widths)
        bottom, top = device.nodes[:2] if index % 2 == 0 else device.nodes[1::-1]
        units.append(blocks.Unit(name, unit, bottom, top))
        ring.add(device.nodes[2])
    if ring != {dummy_net}:
        raise LayoutError(f"{title}: resistor bodies on {sorted(ring)}, the rows ring {dummy_net}")
    left = blocks.Unit(f"{title} dummy 1 of 2", units[0].unit, dummy_net, dummy_net)
    right = blocks.Unit(f"{title} dummy 2 of 2", units[-1].unit, dummy_net, dummy_net)
    return [left, *units, right]


def array(schematic, rows, widths, dummy_net, title="resistors"):
    """Rows stacked top to bottom, trunks on the left, pins at the bottom edge.

    rows is [(title, groups)] with groups as row_order reads them.
    """
    block = Array(title)
    routed = []
    placed_names = []
    for row_title, groups in rows:
        order = row_order(schematic, groups)
        placed_names += order
        block.orders[row_title] = order
        units = _units(schematic, order, widths, dummy_net, row_title)
        row = blocks.resistor_row(row_title, units, dummy_net)
        routed.append(row)
    nets_by_row = [{terminal.net for terminal in row.terminals} for row in routed]
    external = set(schematic.ports) | {net for net in set().union(*nets_by_row)
                                       if sum(net in nets for nets in nets_by_row) > 1}
    external |= {net for net in set().union(*nets_by_row) if _leaves(schematic, net, placed_names)}
    routed = [blocks.route(row, external, "left") for row in routed]

    # ---- stack -------------------------------------------------------------------
    placed, top = [], 0
    for row in routed:
        if placed:
            top = placed[-1].outline.y0 - ROW_GAP
        placed.append(row.moved(-row.outline.x0, top - row.outline.y1))
    bottom = min(row.outline.y0 for row in placed)

    # ---- trunks ------------------------------------------------------------------
    highest = {}
    for row in placed:
        for end in row.ends:
            highest[end.net] = max(highest.get(end.net, end.y), end.y)
    nets = sorted(highest, key=lambda net: -highest[net])
    trunk_x = {net: -ROW_CLEAR - TRUNK_WIDTH // 2 - index * TRUNK_PITCH for index, net in enumerate(nets)}
    pin_y = bottom - PIN_DROP
    via2_reach = drawing.VIA2_SIZE // 2 + drawing.VIA_END
    for row in placed:
        block.instances += row.instances
        block.rects += row.rects
        block.vias += row.vias
        block.rings += row.rings
        block.mcons += row.mcons
        for end in row.ends:
            x = trunk_x[end.net]
            block.rects.append(("metal2", Box(x - via2_reach, end.y - blocks.STRAP_WIDTH // 2, end.x,
                                              end.y + blocks.STRAP_WIDTH // 2)))
            block.vias.append(("via2", x, end.y))
    for net in nets:
        x = trunk_x[net]
        block.rects.append(("metal3", Box(x - TRUNK_WIDTH // 2, pin_y, x + TRUNK_WIDTH // 2,
                                          highest[net] + via2_reach)))
        block.pins.append(Pin(net, x, pin_y, TRUNK_WIDTH))

    outline = None
    for row in placed:
        outline = row.outline if outline is None else outline.union(row.outline)
    for _, box in block.rects:
        outline = outline.union(box)
    block.outline = outline
    return block


def _leaves(schematic, net, names):
    """Whether a net reaches a device outside the array, or is a port."""
    for name, device in schematic.devices.items():
        if name not in names and net in device.nodes:
            return True
    return net in schematic.ports
