# =============================================================================
# lugsize/layout/capgrid.py
# Common-centroid MIM grid inside a dummy ring
# =============================================================================
"""One grid for the resonator's integrating capacitors C1 and C2, both sides.

Each capacitor is split into two equal columns of stacked MIM units, and the
columns go in mirror pairs about the grid's centre line, so that every
capacitor has its centroid there:

    D | C1P C1N C2P C2N C2N C2P C1N C1P | D      (D: dummy column)

A row of dummy units runs above the grid and another below it, past the
dummy columns, so every active unit sees a unit at the kit's spacing on
every side. Between the active units and the lower dummy row runs the grid's
own channel: both plates of each column leave its lower end on metal 4 and
land on one metal 3 track per net; each track drops on metal 2 under the
lower dummy row to a pin at the grid's bottom edge. The two nets of each
differential pair get tracks of one span and mirrored drops, so their
wiring is of equal length. The top plate (metal 4 side) of each capacitor is
the schematic's first node, the opamp's virtual ground.

Every dummy has both plates on the substrate net, through metal 4 risers to
a bus above and below the grid and side bars that join the two buses.
"""

from dataclasses import dataclass, field

from lugsize.kit import devices, drawing
from lugsize.layout.blocks import Instance
from lugsize.kit.devices import Box
from lugsize.kit.drawing import LayoutError

# -----------------------------------------------------------------------------
# Constants
# -----------------------------------------------------------------------------
COLUMN_GAP     = 1200     # metal 3 plate to plate, as the generator stacks units
STRIP_HALF     = 260      # metal 4 strip that joins the units of a column
STRIP_PAST     = 600      # strip end past the last plate
TRACK_WIDTH    = 400      # metal 3 channel track, holds via3 and via2
TRACK_PITCH    = TRACK_WIDTH + drawing.METAL3_SPACING
TRACK_CLEAR    = 1200     # plate edge to a track: capm.11 asks 1.34 um from the MIM layer
DROP_WIDTH     = 300      # metal 2 drop, holds via2
DROP_PITCH     = 800
PIN_PAD        = 400      # metal 3 pad of a pin, wide
PIN_LENGTH     = 700      # and long, for met3.6's 0.24 um2
RISER_HALF     = 500      # metal 4 riser from a dummy's top plate
BUS_WIDTH      = 800      # metal 4 substrate bus
BUS_CLEAR      = 400      # plate edge to the bus
SIDE_CLEAR     = 600      # plate edge to a side bar
PIN_CLEAR      = 700      # bus to the pin row
VIA_END        = drawing.VIA_END


# -----------------------------------------------------------------------------
# Result
# -----------------------------------------------------------------------------
@dataclass(frozen=True)
class Pin:
    """A net leaving a block on metal 3 at one edge."""
    net:    str
    x:      int
    y:      int               # the edge
    width:  int = PIN_PAD


@dataclass
class Grid:
    title:      str
    instances:  list = field(default_factory=list)
    rects:      list = field(default_factory=list)     # (layer, Box)
    vias:       list = field(default_factory=list)     # (layer, x, y)
    pins:       list = field(default_factory=list)     # Pin, at the bottom edge
    outline:    Box = None
    columns:    tuple = ()                             # capacitor name of each active column
    lengths:    dict = field(default_factory=dict)     # net: drawn wire length, nm


@dataclass(frozen=True)
class Column:
    """One capacitor's share of units in one column: top and bottom plate nets."""
    name:    str
    top:     str
    bottom:  str


# -----------------------------------------------------------------------------
# Arrangement
# -----------------------------------------------------------------------------
def column_order(capacitors):
    """Active columns as mirror pairs: [(name, top, bottom)] of k capacitors to 2k columns.

    The first capacitor takes the outermost pair, the last the innermost.
    """
    if not capacitors:
        raise LayoutError("capacitor grid: no capacitors")
    half = list(capacitors)
    return tuple(half + half[::-1])


def pair_of(net, pairs):
    for first, second in pairs:
        if net in (first, second):
            return (first, second)
    return (net,)


def centroid(columns, name):
    places = [index for index, column in enumerate(columns) if column.name == name]
    return sum(places) / len(places)


# -----------------------------------------------------------------------------
# Plan
# -----------------------------------------------------------------------------
def grid(title, capacitors, unit, rows, dummy_net, pairs=()):
    """The grid block about its own origin: active columns, dummy ring, channel and pins.

    capacitors is [Column] in pair order (P before N of each pair, C1 before
    C2); unit is a one-unit devices.Capacitor; rows the units per column;
    pairs the differential net pairs whose wiring is made equal.
    """
    if rows < 2:
        raise LayoutError(f"{title}: {rows} units per column; a column joins its plates only from 2 up")
    columns = column_order(capacitors)
    stack = devices.Capacitor(unit.w, unit.l, rows)
    single = devices.Capacitor(unit.w, unit.l, 1)
    block = Grid(title, columns=tuple(column.name for column in columns))

    left, right = stack.plate_x
    column_pitch = right - left + COLUMN_GAP
    count = len(columns) + 2
    xs = [index * column_pitch for index in range(count)]
    centre = (xs[0] + xs[-1]) // 2
    xs = [x - centre for x in xs]

    plate_top = stack.unit_centres()[-1] + stack.half_l + drawing.CAP_BOTTOM_SURROUND
    plate_bottom = -plate_top
    strip_end = plate_bottom - STRIP_PAST

    # ---- active and dummy columns ------------------------------------------------
    counted = {}
    for index, x in enumerate(xs):
        if index in (0, count - 1):
            note = f"{title} dummy column {1 if index == 0 else 2}"
        else:
            column = columns[index - 1]
            counted[column.name] = counted.get(column.name, 0) + 1
            note = f"{column.name} column {counted[column.name]} of 2"
        block.instances.append(Instance(stack, x, 0, stack.cell_box().moved(x, 0), note))

    # ---- channel tracks ----------------------------------------------------------
    nets = []
    for column in columns:
        for net in (column.top, column.bottom):
            for member in pair_of(net, pairs):
                if member not in nets:
                    nets.append(member)
    track_y = {net: plate_bottom - TRACK_CLEAR - TRACK_WIDTH // 2 - index * TRACK_PITCH
               for index, net in enumerate(nets)}
    lowest = min(track_y.values()) - TRACK_WIDTH // 2
    dummy_pitch = single.half_l * 2 + 2 * drawing.CAP_BOTTOM_SURROUND
    lower_row_y = lowest - TRACK_CLEAR - dummy_pitch // 2
    upper_row_y = plate_top + COLUMN_GAP + dummy_pitch // 2
    for row, y in (("upper", upper_row_y), ("lower", lower_row_y)):
        for index, x in enumerate(xs):
            block.instances.append(Instance(single, x, y, single.cell_box().moved(x, y),
                                            f"{title} {row} dummy {index + 1} of {count}"))

    # ---- drops: pairs mirrored about the centre ----------------------------------
    drop_x, slot = {}, 0
    for net in nets:
        if net in drop_x:
            continue
        group = pair_of(net, pairs)
        offset = DROP_PITCH // 2 + slot * DROP_PITCH
        if len(group) == 2:
            drop_x[group[0]], drop_x[group[1]] = -offset, offset
        else:
            drop_x[net] = -offset if slot % 2 == 0 else offset
        slot += 1
    unknown = [net for net in drop_x if net not in track_y]
    if unknown:
        raise LayoutError(f"{title}: pair nets {', '.join(unknown)} reach no column")

    # ---- strips down to the tracks -----------------------------------------------
    reach = {net: [drop_x[net]] for net in nets}
    for index, column in enumerate(columns, start=1):
        x = xs[index]
        for net, strip_x in ((column.top, x + stack.top_x), (column.bottom, x + stack.bottom_contact_x)):
            y = track_y[net]
            block.rects.append(("metal4", Box(strip_x - STRIP_HALF, y - drawing.VIA3_SIZE // 2 - VIA_END,
                                              strip_x + STRIP_HALF, strip_end)))
            block.vias.append(("via3", strip_x, y))
            reach[net].append(strip_x)
    pin_y = lower_bus_y(lower_row_y, single) - PIN_CLEAR
    spans = {}
    for net in nets:
        group = [member for member in pair_of(net, pairs) if member in reach]
        points = [x for member in group for x in reach[member]]
        spans[net] = [min(points) - drawing.VIA3_SIZE // 2 - VIA_END, max(points) + drawing.VIA3_SIZE // 2 + VIA_END]
    # vertical wiring: strips from the column ends to the track, and the drop
    for net in nets:
        block.lengths[net] = (track_y[net] - pin_y) + sum(strip_end - track_y[net] for _ in reach[net][1:])
    for net in nets:
        group = [member for member in pair_of(net, pairs) if member in reach]
        longest = max(spans[member][1] - spans[member][0] + block.lengths[member] for member in group)
        spans[net][1] += longest - (spans[net][1] - spans[net][0] + block.lengths[net])
    for net in nets:
        block.lengths[net] += spans[net][1] - spans[net][0]
    for net in nets:
        low, high = spans[net]
        y = track_y[net]
        block.rects.append(("metal3", Box(low, y - TRACK_WIDTH // 2, high, y + TRACK_WIDTH // 2)))

    # ---- substrate buses and dummy ties --------------------------------------------
    upper_plate = upper_row_y + single.half_l + drawing.CAP_BOTTOM_SURROUND
    lower_bus = lower_bus_y(lower_row_y, single) + BUS_WIDTH // 2
    upper_bus = upper_plate + BUS_CLEAR + BUS_WIDTH // 2
    side_left = xs[0] + left - SIDE_CLEAR - BUS_WIDTH // 2
    side_right = xs[-1] + right + SIDE_CLEAR + BUS_WIDTH // 2
    for y_bus in (lower_bus, upper_bus):
        block.rects.append(("metal4", Box(side_left - BUS_WIDTH // 2, y_bus - BUS_WIDTH // 2,
                                          side_right + BUS_WIDTH // 2, y_bus + BUS_WIDTH // 2)))
    for x_side in (side_left, side_right):
        block.rects.append(("metal4", Box(x_side - BUS_WIDTH // 2, lower_bus, x_side + BUS_WIDTH // 2, upper_bus)))
    for x in xs:
        for y, y_bus in ((upper_row_y, upper_bus), (lower_row_y, lower_bus)):
            top_inner = y + (single.top_half[1] - RISER_HALF if y_bus > y else -single.top_half[1] + RISER_HALF)
            low, high = sorted((top_inner, y_bus))
            block.rects.append(("metal4", Box(x + single.top_x - RISER_HALF, low, x + single.top_x + RISER_HALF, high)))
            contact = x + single.bottom_contact_x
            inner = y + (single.half_l if y_bus > y else -single.half_l)
            low, high = sorted((inner, y_bus))
            block.rects.append(("metal4", Box(contact - single.bottom_contact_half, low,
                                              contact + single.bottom_contact_half, high)))
    # dummy columns: both strips of each joined below the column, then to the side bar
    tie_y = strip_end - STRIP_HALF
    for x, x_side in ((xs[0], side_left), (xs[-1], side_right)):
        top_strip = x + stack.top_x
        bottom_strip = x + stack.bottom_contact_x
        for strip_x in (top_strip, bottom_strip):
            block.rects.append(("metal4", Box(strip_x - STRIP_HALF, tie_y - STRIP_HALF, strip_x + STRIP_HALF,
                                              strip_end)))
        block.rects.append(("metal4", Box(min(top_strip - STRIP_HALF, x_side), tie_y - STRIP_HALF,
                                          max(bottom_strip + STRIP_HALF, x_side), tie_y + STRIP_HALF)))

    # ---- drops and pins ----------------------------------------------------------
    for net in nets:
        x, y = drop_x[net], track_y[net]
        block.vias.append(("via2", x, y))
        block.rects.append(("metal2", Box(x - DROP_WIDTH // 2, pin_y - PIN_PAD // 2,
                                          x + DROP_WIDTH // 2, y + drawing.VIA2_SIZE // 2 + VIA_END)))
        block.vias.append(("via2", x, pin_y))
        block.rects.append(("metal3", Box(x - PIN_PAD // 2, pin_y + PIN_PAD // 2 - PIN_LENGTH, x + PIN_PAD // 2,
                                          pin_y + PIN_PAD // 2)))
        block.pins.append(Pin(net, x, pin_y + PIN_PAD // 2 - PIN_LENGTH))
    # substrate pin: a via3 under the lower bus at the left side bar
    x = side_left
    block.vias.append(("via3", x, pin_y))
    block.rects.append(("metal4", Box(x - BUS_WIDTH // 2, pin_y - PIN_PAD // 2, x + BUS_WIDTH // 2, lower_bus)))
    block.rects.append(("metal3", Box(x - PIN_PAD // 2, pin_y + PIN_PAD // 2 - PIN_LENGTH, x + PIN_PAD // 2,
                                      pin_y + PIN_PAD // 2)))
    block.pins.append(Pin(dummy_net, x, pin_y + PIN_PAD // 2 - PIN_LENGTH))

    # ---- outline -----------------------------------------------------------------
    outline = None
    for instance in block.instances:
        outline = instance.box if outline is None else outline.union(instance.box)
    for _, box in block.rects:
        outline = outline.union(box)
    block.outline = outline
    return block


def lower_bus_y(lower_row_y, single):
    """Lower edge of the substrate bus under the lower dummy row."""
    return lower_row_y - single.half_l - drawing.CAP_BOTTOM_SURROUND - BUS_CLEAR - BUS_WIDTH
