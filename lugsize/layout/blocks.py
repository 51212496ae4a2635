# =============================================================================
# lugsize/layout/blocks.py
# Transistor rows, resistor rows and capacitors with straps
# =============================================================================
"""Blocks: one guard-ringed row of devices, or one capacitor, with its wiring.

Inside a block, metal 1 stubs run vertically from each contact to a metal 2
strap, gates upward and diffusions downward; each net gets one strap a side.
A strap of a net that leaves the block ends open towards the routing channel,
where the floorplan joins it to that net's metal 3 trunk.
All lengths are nanometres, about the block's own origin until it is moved.
"""

from dataclasses import dataclass, field, replace

from lugsize.kit import devices, drawing
from lugsize.layout import arrays
from lugsize.kit.devices import Box
from lugsize.kit.drawing import LayoutError

# -----------------------------------------------------------------------------
# Wiring sizes
# -----------------------------------------------------------------------------
STUB_WIDTH    = 260       # metal 1, as wide as via1
STRAP_WIDTH   = 300       # metal 2, holds via1 and via2
TRACK_PITCH   = STRAP_WIDTH + drawing.METAL2_SPACING
TRACK_START   = 350       # ring centre line to the first strap centre
STRAP_GAP     = 200       # between two straps on one track
VIA_REACH     = drawing.VIA1_SIZE // 2 + drawing.VIA_END
RING_MCON_END = drawing.RING_CONTACT_INSET + 100
CAP_STRAP     = 400       # metal 4, holds via3
CAP_RISER     = 1000      # metal 4 from the top plate


# -----------------------------------------------------------------------------
# Parts of a block
# -----------------------------------------------------------------------------
@dataclass(frozen=True)
class Terminal:
    """Where a stub leaves a device: its net, x, the y inside the device's metal."""
    net:   str
    x:     int
    y:     int
    side:  str                # "up" or "down"


@dataclass(frozen=True)
class Instance:
    """One generated device cell, its origin and the box it must have."""
    device:  object
    x:       int
    y:       int
    box:     Box
    note:    str


@dataclass(frozen=True)
class End:
    """A strap left open for a trunk: it runs from x towards the channel."""
    net:     str
    y:       int
    x:       int
    layer:   str              # "metal2" from rows, "metal4" from capacitors


@dataclass
class Block:
    title:      str
    instances:  list = field(default_factory=list)
    rects:      list = field(default_factory=list)     # (layer, Box)
    vias:       list = field(default_factory=list)     # (layer, x, y)
    rings:      list = field(default_factory=list)     # (kind, centre-line Box)
    mcons:      list = field(default_factory=list)     # Box
    terminals:  list = field(default_factory=list)
    ends:       list = field(default_factory=list)
    outline:    Box = None
    well:       Box = None
    ring_net:   str = None

    def nets(self):
        """Every (net, side) group that the block's straps carry."""
        found = {(terminal.net, terminal.side) for terminal in self.terminals}
        return found | {(end.net, end.layer) for end in self.ends}

    def moved(self, dx, dy):
        return Block(
            self.title,
            [replace(each, x=each.x + dx, y=each.y + dy, box=each.box.moved(dx, dy)) for each in self.instances],
            [(layer, box.moved(dx, dy)) for layer, box in self.rects],
            [(layer, x + dx, y + dy) for layer, x, y in self.vias],
            [(kind, box.moved(dx, dy)) for kind, box in self.rings],
            [box.moved(dx, dy) for box in self.mcons],
            [replace(each, x=each.x + dx, y=each.y + dy) for each in self.terminals],
            [replace(each, x=each.x + dx, y=each.y + dy) for each in self.ends],
            self.outline.moved(dx, dy),
            self.well.moved(dx, dy) if self.well else None,
            self.ring_net)


# -----------------------------------------------------------------------------
# Transistor row
# -----------------------------------------------------------------------------
@dataclass(frozen=True)
class Member:
    """A schematic transistor as one row draws it."""
    name:    str
    finger:  devices.Finger
    drain:   str
    gate:    str
    source:  str
    bulk:    str
    count:   int              # fingers in the schematic (m)


@dataclass(frozen=True)
class Segment:
    """Fingers of some devices in one order, between two dummies on the rail."""
    title:    str
    members:  tuple           # Member
    order:    tuple           # member names, one per finger
    rail:     str             # the members' common source
    dummies:  bool = True     # none for a device that matches nothing


def mos_row(title, segments, ring_net, counted=None):
    """A ringed row of segments, each with a shorted dummy at either end but unmatched ones.

    Dummies have drain, gate and source on their segment's rail; the ring taps
    the substrate or the row's own n-well and goes to ring_net, the bulk of
    every member. counted carries finger numbers on from earlier rows.
    """
    counted = {} if counted is None else counted
    members = {member.name: member for segment in segments for member in segment.members}
    kinds = {member.finger.kind.polarity for member in members.values()}
    if len(kinds) != 1:
        raise LayoutError(f"{title}: n and p transistors in one row")
    for member in members.values():
        if member.bulk != ring_net:
            raise LayoutError(f"{title}: {member.name} has its bulk on {member.bulk}, the row's ring is {ring_net}")
    polarity = kinds.pop()

    fingers, geometry, notes = [], [], []
    for segment in segments:
        unknown = set(segment.order) - {member.name for member in segment.members}
        if unknown or not segment.order:
            raise LayoutError(f"{segment.title}: the order names {', '.join(sorted(unknown)) or 'nothing'}")
        dummy = f"{segment.title} dummy"
        if segment.dummies:
            fingers.append((dummy, segment.rail, segment.rail, segment.rail))
            geometry.append(members[segment.order[0]].finger)
            notes.append(f"{dummy} 1 of 2")
        for name in segment.order:
            member = members[name]
            fingers.append((name, member.drain, member.gate, member.source))
            geometry.append(member.finger)
            counted[name] = counted.get(name, 0) + 1
            notes.append(f"{name} finger {counted[name]} of {member.count}")
        if segment.dummies:
            fingers.append((dummy, segment.rail, segment.rail, segment.rail))
            geometry.append(members[segment.order[-1]].finger)
            notes.append(f"{dummy} 2 of 2")
    placed = arrays.orient(fingers, lambda index: devices.can_share(geometry[index - 1], geometry[index]))

    block = Block(title, ring_net=ring_net)
    xs, contacts = [], {}
    for index, (finger, place, note) in enumerate(zip(geometry, placed, notes)):
        x = 0 if index == 0 else xs[-1] + devices.pitch(geometry[index - 1], finger, place.shared)
        xs.append(x)
        block.instances.append(Instance(finger, x, finger.shift, finger.cell_box().moved(x, 0), note))
        block.terminals.append(Terminal(place.gate, x, finger.pad_y, "up"))
        for side, net in ((-1, place.left), (1, place.right)):
            spot = x + side * finger.contact
            if contacts.get(spot, net) != net:
                raise LayoutError(f"{title}: contact at {spot} nm is both {contacts[spot]} and {net}")
            if spot not in contacts:
                contacts[spot] = net
                block.terminals.append(Terminal(net, spot, 100 - drawing.half_up(finger.w), "down"))

    left = min(x - finger.diffusion_half for x, finger in zip(xs, geometry)) - drawing.RING_TO_DIFF
    right = max(x + finger.diffusion_half for x, finger in zip(xs, geometry)) + drawing.RING_TO_DIFF
    bottom = min(finger.poly_bottom for finger in geometry) - drawing.RING_TO_POLY
    top = max(finger.poly_top for finger in geometry) + drawing.RING_TO_POLY
    _ring(block, "well" if polarity == "p" else "substrate", Box(left, bottom, right, top))
    return block


def _ring(block, kind, line):
    """A tap ring on the centre line, tied on its left side to the ring net.

    kind is "substrate" (p+ taps) or "well" (n+ taps in an n-well over the ring).
    """
    block.rings.append((kind, line))
    mcon = Box(line.x0 - drawing.RING_HALF, line.y0 + RING_MCON_END, line.x0 + drawing.RING_HALF, line.y1 - RING_MCON_END)
    block.mcons.append(mcon)
    block.terminals.append(Terminal(block.ring_net, line.x0, mcon.y0, "down"))
    block.outline = line.grown(drawing.RING_WELL)
    block.well = line.grown(drawing.RING_WELL) if kind == "well" else None


# -----------------------------------------------------------------------------
# Resistor row
# -----------------------------------------------------------------------------
@dataclass(frozen=True)
class Unit:
    """One resistor unit as one row draws it."""
    name:    str
    unit:    devices.ResistorUnit
    bottom:  str
    top:     str


def resistor_row(title, units, ring_net):
    """Resistor bodies side by side, upright, in a p+ ring on ring_net."""
    block = Block(title, ring_net=ring_net)
    x = 0
    for index, each in enumerate(units):
        if index:
            x += drawing.half_up(units[index - 1].unit.w) + drawing.RESISTOR_SPACING + drawing.half_up(each.unit.w)
        block.instances.append(Instance(each.unit, x, 0, each.unit.cell_box().moved(x, 0), each.name))
        block.terminals.append(Terminal(each.top, x, each.unit.pad_y, "up"))
        block.terminals.append(Terminal(each.bottom, x, -each.unit.pad_y, "down"))
    boxes = [instance.box for instance in block.instances]
    reach = drawing.RING_TO_RESISTOR
    line = Box(min(box.x0 for box in boxes) - reach, min(box.y0 for box in boxes) - reach,
               max(box.x1 for box in boxes) + reach, max(box.y1 for box in boxes) + reach)
    _ring(block, "substrate", line)
    return block


def string_units(title, resistors, mirrored=False):
    """The units of one series string, alternately upright and upside down.

    Unit k joins nodes k and k + 1; even units have their first node at the
    bottom, so neighbours meet on one side. A mirrored string is placed last
    unit first, so that it mirrors an unmirrored twin.
    """
    units = []
    for index, (name, unit, nodes) in enumerate(resistors):
        bottom, top = nodes if index % 2 == 0 else nodes[::-1]
        units.append(Unit(name, unit, bottom, top))
    if not units:
        raise LayoutError(f"{title}: no units")
    return units[::-1] if mirrored else units


# -----------------------------------------------------------------------------
# Capacitor
# -----------------------------------------------------------------------------
def capacitor(title, capacitor, top_net, bottom_net):
    """One MIM capacitor with metal 4 straps from both plates towards the right."""
    block = Block(title)
    block.instances.append(Instance(capacitor, 0, 0, capacitor.cell_box(), title))
    centre = capacitor.unit_centres()[-1]
    reach = capacitor.metal4_reach
    strap = reach + drawing.METAL4_SPACING + CAP_STRAP // 2 + 100
    riser = Box(capacitor.top_x - CAP_RISER // 2, centre + capacitor.top_half[1] - CAP_RISER,
                capacitor.top_x + CAP_RISER // 2, strap + CAP_STRAP // 2)
    block.rects.append(("metal4", riser))
    block.ends.append(End(top_net, strap, riser.x0, "metal4"))
    bottom_y = capacitor.unit_centres()[0]
    block.ends.append(End(bottom_net, bottom_y, capacitor.bottom_contact_x - capacitor.bottom_contact_half, "metal4"))
    box = capacitor.cell_box()
    block.outline = Box(box.x0, box.y0, box.x1, strap + CAP_STRAP // 2)
    return block


# -----------------------------------------------------------------------------
# Straps
# -----------------------------------------------------------------------------
def pack(spans, gap):
    """Left-edge packing of [(key, low, high)], in the given order, to {key: track}.

    A low or high of None is open-ended and shares its track with nothing
    on that side.
    """
    ends, chosen = [], {}
    for key, low, high in spans:
        for track, last in enumerate(ends):
            if low is not None and last is not None and last + gap <= low:
                ends[track] = high
                chosen[key] = track
                break
        else:
            ends.append(high)
            chosen[key] = len(ends) - 1
    return chosen


def _tracks(spans):
    """Strap tracks: [(net, low, high)] to {net: track}, open spans first."""
    return pack(sorted(spans, key=lambda span: (span[1] is not None, span[1] or 0, span[0])), STRAP_GAP)


def route(block, trunked, channel="left", pitch=TRACK_PITCH):
    """Stubs, via1 and straps for every terminal; nets in trunked end open.

    channel is the side where the trunks run; pitch spaces the straps, wider
    where they must change to metal 4 on their way.
    """
    ring = block.rings[0][1]
    for side, sign, base in (("down", -1, ring.y0), ("up", 1, ring.y1)):
        chosen = [terminal for terminal in block.terminals if terminal.side == side]
        nets = {}
        for terminal in chosen:
            nets.setdefault(terminal.net, []).append(terminal.x)
        spans = []
        for net, xs in nets.items():
            low, high = min(xs) - VIA_REACH, max(xs) + VIA_REACH
            if net in trunked:
                low, high = (None, high) if channel == "left" else (low, None)
            spans.append((net, low, high))
        tracks = _tracks(spans)
        heights = {net: base + sign * (TRACK_START + track * pitch) for net, track in tracks.items()}
        for terminal in chosen:
            y = heights[terminal.net]
            low, high = sorted((terminal.y, y + sign * VIA_REACH))
            block.rects.append(("metal1", Box(terminal.x - STUB_WIDTH // 2, low, terminal.x + STUB_WIDTH // 2, high)))
            block.vias.append(("via1", terminal.x, y))
        for net, low, high in spans:
            y = heights[net]
            if low is None or high is None:
                block.ends.append(End(net, y, high if low is None else low, "metal2"))
            else:
                block.rects.append(("metal2", Box(low, y - STRAP_WIDTH // 2, high, y + STRAP_WIDTH // 2)))
        if heights:
            reach = max(abs(height - base) for height in heights.values()) + VIA_REACH
            edge = base + sign * reach
            block.outline = block.outline.union(Box(block.outline.x0, min(edge, base), block.outline.x1, max(edge, base)))
    return block
