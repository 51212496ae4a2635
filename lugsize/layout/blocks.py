# =============================================================================
# lugsize/layout/blocks.py
# Transistor rows, resistor rows and capacitors with straps
# =============================================================================
"""Blocks: one guard-ringed row of devices, or one capacitor, with its wiring.

Inside a block, metal 1 stubs run vertically from each contact to a metal 2
strap, gates upward and diffusions downward; each net gets one strap a side.
A strap of a net that leaves the block ends open towards the routing channel,
where the floorplan joins it to that net's metal 3 trunk. Each guard ring is
tied to its net on all four sides: contact columns left and right, a contact
wherever a stub of the ring net crosses the top or the bottom, and a tie stub
over each diffusion contact that clears its gate stubs.
All lengths are nanometres, about the block's own origin until it is moved.
"""

from dataclasses import dataclass, field, replace

from lugsize.layout import arrays, devices, kit
from lugsize.layout.devices import Box
from lugsize.layout.kit import LayoutError

# -----------------------------------------------------------------------------
# Wiring sizes
# -----------------------------------------------------------------------------
STUB_WIDTH    = 260       # metal 1, as wide as via1
STRAP_WIDTH   = 300       # metal 2, holds via1 and via2
TRACK_PITCH   = STRAP_WIDTH + kit.METAL2_SPACING
TRACK_START   = 350       # ring centre line to the first strap centre
STRAP_GAP     = 200       # between two straps on one track
VIA_REACH     = kit.VIA1_SIZE // 2 + kit.VIA_END
RING_MCON_END = kit.RING_CONTACT_INSET + 100
CAP_STRAP     = 400       # metal 4, holds via3
CAP_RISER     = 1000      # metal 4 from the top plate
DUMMY_BREAK_SAVING = 1e-6    # a diffusion break beside a dummy weighs this much less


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
    ties:       dict = field(default_factory=dict)     # ring side: contacts to the ring net's metal
    wires:      list = field(default_factory=list)     # (net, layer, Box) of the straps
    lone_dummies: list = field(default_factory=list)   # dummies that share no contact with their row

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
            self.ring_net,
            dict(self.ties),
            [(net, layer, box.moved(dx, dy)) for net, layer, box in self.wires],
            list(self.lone_dummies))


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
    # in a mirror-symmetric segment, a break that can't be avoided goes beside
    # a dummy rather than between two active fingers, so that both ends break alike
    mirrored = {f"{segment.title} dummy" for segment in segments
                if len(set(segment.order)) > 1 and segment.order == segment.order[::-1]}
    ends = [note.rsplit(" ", 3)[0] in mirrored for note in notes]
    placed = arrays.orient(fingers, lambda index: devices.can_share(geometry[index - 1], geometry[index]),
                           lambda index: 1 - DUMMY_BREAK_SAVING if ends[index - 1] or ends[index] else 1)

    block = Block(title, ring_net=ring_net)
    for index, note in enumerate(notes):
        inner = index + 1 if note.endswith("1 of 2") else index
        if " dummy " in note and not placed[inner].shared:
            block.lone_dummies.append(note)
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
                block.terminals.append(Terminal(net, spot, 100 - kit.half_up(finger.w), "down"))

    left = min(x - finger.diffusion_half for x, finger in zip(xs, geometry)) - kit.RING_TO_DIFF
    right = max(x + finger.diffusion_half for x, finger in zip(xs, geometry)) + kit.RING_TO_DIFF
    bottom = min(finger.poly_bottom for finger in geometry) - kit.RING_TO_POLY
    top = max(finger.poly_top for finger in geometry) + kit.RING_TO_POLY
    line = Box(left, bottom, right, top)
    # top ties above each contact that lies clear of both neighbouring gate stubs
    # (gates of 0.51 um or more); the contacts' own stubs leave downwards
    gates = [terminal.x for terminal in block.terminals if terminal.side == "up"]
    clear = STUB_WIDTH + kit.METAL1_SPACING
    for spot in contacts:
        if min(abs(spot - gate) for gate in gates) >= clear:
            block.terminals.append(Terminal(ring_net, spot, line.y1, "up"))
    _ring(block, "well" if polarity == "p" else "substrate", line)
    _tie_crossings(block, line)
    return block


def _ring(block, kind, line):
    """A tap ring on the centre line, tied on its left and right sides to the ring net.

    kind is "substrate" (p+ taps) or "well" (n+ taps in an n-well over the ring).
    Each side column is a run of local interconnect contacts with a metal 1
    stub down to the ring net's strap.
    """
    block.rings.append((kind, line))
    for side, x in (("left", line.x0), ("right", line.x1)):
        mcon = Box(x - kit.RING_HALF, line.y0 + RING_MCON_END, x + kit.RING_HALF, line.y1 - RING_MCON_END)
        block.mcons.append(mcon)
        block.terminals.append(Terminal(block.ring_net, x, mcon.y0, "down"))
        block.ties[side] = 1
    block.ties["bottom"] = 2          # the column stubs leave through its corners
    block.outline = line.grown(kit.RING_WELL)
    block.well = line.grown(kit.RING_WELL) if kind == "well" else None


def _tie_crossings(block, line):
    """Contacts where a ring-net stub crosses the top or bottom of the ring.

    The stubs of the rail's contacts run down across the ring and the dummies'
    gate stubs up across it; where the rail is the ring net, a contact under
    each stub ties that side of the ring at no cost in area.
    """
    for terminal in list(block.terminals):
        if terminal.net != block.ring_net or terminal.x in (line.x0, line.x1):
            continue
        y, side = (line.y0, "bottom") if terminal.side == "down" else (line.y1, "top")
        block.mcons.append(Box(terminal.x - kit.RING_HALF, y - kit.RING_HALF, terminal.x + kit.RING_HALF,
                               y + kit.RING_HALF))
        block.ties[side] = block.ties.get(side, 0) + 1
    if not block.ties.get("top"):
        # no stub crosses the top: the side columns reach up to the net's strap there
        for x in (line.x0, line.x1):
            block.terminals.append(Terminal(block.ring_net, x, line.y1 - RING_MCON_END, "up"))
        block.ties["top"] = 2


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
            x += kit.half_up(units[index - 1].unit.w) + kit.RESISTOR_SPACING + kit.half_up(each.unit.w)
        block.instances.append(Instance(each.unit, x, 0, each.unit.cell_box().moved(x, 0), each.name))
        block.terminals.append(Terminal(each.top, x, each.unit.pad_y, "up"))
        block.terminals.append(Terminal(each.bottom, x, -each.unit.pad_y, "down"))
    boxes = [instance.box for instance in block.instances]
    reach = kit.RING_TO_RESISTOR
    line = Box(min(box.x0 for box in boxes) - reach, min(box.y0 for box in boxes) - reach,
               max(box.x1 for box in boxes) + reach, max(box.y1 for box in boxes) + reach)
    _ring(block, "substrate", line)
    # ties between units wherever a stub fits with metal 1 spacing to both neighbours
    room = STUB_WIDTH + 2 * (STUB_WIDTH // 2 + kit.METAL1_SPACING)
    for before, after in zip(block.instances, block.instances[1:]):
        if after.x - before.x >= room:
            x = kit.GRID * round((before.x + after.x) / 2 / kit.GRID)
            block.terminals.append(Terminal(ring_net, x, line.y0, "down"))
            block.terminals.append(Terminal(ring_net, x, line.y1, "up"))
    _tie_crossings(block, line)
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
    strap = reach + kit.METAL4_SPACING + CAP_STRAP // 2 + 100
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


def route(block, trunked, channel="left", pitch=TRACK_PITCH, pairs=()):
    """Stubs, via1 and straps for every terminal; nets in trunked end open.

    channel is the side where the trunks run; pitch spaces the straps, wider
    where they must change to metal 4 on their way. The two nets of a pair
    on one side of the block get straps of one length: the shorter runs on
    past its last via to the longer one's far end.
    """
    partner = {first: second for first, second in pairs} | {second: first for first, second in pairs}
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
                other = partner.get(net)
                if other in nets and other in trunked:
                    low = min(low, min(nets[other]) - VIA_REACH)
                    high = max(high, max(nets[other]) + VIA_REACH)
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
                strap = Box(low, y - STRAP_WIDTH // 2, high, y + STRAP_WIDTH // 2)
                block.rects.append(("metal2", strap))
                block.wires.append((net, "metal2", strap))
        if heights:
            reach = max(abs(height - base) for height in heights.values()) + VIA_REACH
            edge = base + sign * reach
            block.outline = block.outline.union(Box(block.outline.x0, min(edge, base), block.outline.x1, max(edge, base)))
    return block
