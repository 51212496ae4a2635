# =============================================================================
# lugsize/layout/topcell.py
# Resonator top cell: bands, channel and ports
# =============================================================================
"""The resonator's layout: its own resistors and capacitors, and the opamps
and the bias cell placed as subcells.

    upper band   parts whose pins face down
    channel      one metal 2 track per net, metal 3 stubs to the pins
    lower band   parts whose pins face up

The opamps and the bias bring every port to their top edge on metal 3; the
resistor array and the capacitor grid bring theirs to their bottom edge, and
are mirrored when they sit in the lower band. Each net gets one horizontal
metal 2 track, and each pin a vertical metal 3 stub to it. Where a pin from
below and a pin from above would overlap, the lower pin's net takes the
lower track (the channel's vertical constraint). The two nets of each
differential pair are made equal in drawn length by carrying the shorter
one's track on past its last pin. Ports are labelled on their tracks at the
channel's left end. Of the arrangements tried, the one of least bounding
box wins.
"""

from dataclasses import dataclass, field, replace

from lugsize.netlist import render
from lugsize.kit import devices, drawing
from lugsize.layout import capgrid, resistor_array, schematic, tcl
from lugsize.layout.capgrid import Column
from lugsize.kit.devices import Box
from lugsize.layout.floorplan import Layout
from lugsize.kit.drawing import LayoutError, um

# -----------------------------------------------------------------------------
# Plan of the template's devices
# -----------------------------------------------------------------------------
NAME = "resonator"

# resistor rows, top to bottom: pairs of strings interleaved, or one string
RESISTOR_ROWS = (
    ("R row", (("XRINP_", "XRINN_"), ("XRI2P_", "XRI2N_"), ("XRB_",), ("XRFBP_", "XRFBN_"))),
    ("Q row", (("XRQP_", "XRQN_"),)),
    ("Z row", (("XRZ1P_", "XRZ1N_"), ("XRZ2N_", "XRZ2P_"))),
)

# capacitors of the grid, outermost column pair first
CAPACITORS = ("XC1P_", "XC1N_", "XC2P_", "XC2N_")

# subcell instances and their cells
SUBCELLS = {"XOTA1": "ota1", "XOTA2": "ota2", "XBIAS": "bias"}

SUBSTRATE = "VSS"
POWER     = ("VDD", "VSS")

# -----------------------------------------------------------------------------
# Spacing
# -----------------------------------------------------------------------------
BLOCK_GAP     = 2000      # between parts in one band
CHANNEL_CLEAR = 700       # band edge to the nearest track
TRACK_WIDTH   = 300       # metal 2
POWER_WIDTH   = 1000
TRACK_SPACE   = 300
STUB_WIDTH    = 400       # metal 3
STUB_SPACE    = drawing.METAL3_SPACING
LABEL_LENGTH  = 1000
VIA_REACH     = drawing.VIA2_SIZE // 2 + drawing.VIA_END
STUB_CLEAR    = 2 * VIA_REACH + drawing.METAL3_SPACING   # track to track where stubs face each other
VIA2_PITCH    = drawing.VIA2_SIZE + drawing.VIA2_SPACING


# -----------------------------------------------------------------------------
# Parts
# -----------------------------------------------------------------------------
@dataclass(frozen=True)
class Pin:
    """A net at a part's edge, in top-cell coordinates."""
    net:    str
    x:      int
    y:      int
    width:  int
    up:     bool              # the part lies below the channel


@dataclass
class Part:
    """A subcell or a drawn block, with where it goes.

    A subcell is flipped as Magic's upsidedown does it, about the middle of
    its .mag bounding box (drawn); a drawn block is mirrored by the plan.
    outline is the box that spaces parts apart (the written GDS's).
    """
    title:    str
    plan:     object          # Layout of a subcell, or of a drawn block
    pins:     list            # (net, x, y, width) in the plan's frame, at the facing edge
    subcell:  str = None      # cell name, for subcells
    flipped:  bool = False    # mirrored about the drawn box's centre line
    dx:       int = 0
    dy:       int = 0

    def y_map(self, y):
        drawn = self.plan.drawn
        return (drawn.y0 + drawn.y1 - y if self.flipped else y) + self.dy

    def box(self, box):
        low, high = sorted((self.y_map(box.y0), self.y_map(box.y1)))
        return Box(box.x0 + self.dx, low, box.x1 + self.dx, high)

    @property
    def outline(self):
        return self.box(self.plan.outline)

    @property
    def drawn(self):
        return self.box(self.plan.drawn)

    def placed_pins(self, up):
        return [Pin(net, x + self.dx, self.y_map(y), width, up) for net, x, y, width in self.pins]


def subcell_part(instance, plan, device):
    """A subcell: its ports renamed to the top cell's nets through the instance line."""
    if len(device.nodes) != len(plan.pins):
        raise LayoutError(f"{instance}: {len(device.nodes)} nets for the {len(plan.pins)} ports of {plan.name}")
    rename = {pin.net: net for pin, net in zip(plan.pins, device.nodes)}
    pins = [(rename[pin.net], pin.x, pin.y_top, pin.width) for pin in plan.pins]
    return Part(instance, plan, pins, subcell=plan.name)


def block_part(title, block):
    """A drawn block as a Layout of its own, for its bounding boxes."""
    layout = Layout(title)
    for key in ("instances", "rects", "vias", "rings", "mcons"):
        setattr(layout, key, list(getattr(block, key, [])))
    layout.drawn, layout.outline = layout.extents()
    return Part(title, layout, [(pin.net, pin.x, pin.y, pin.width) for pin in block.pins])


# -----------------------------------------------------------------------------
# Drawn blocks from the schematic
# -----------------------------------------------------------------------------
def capacitor_columns(top):
    """Grid columns of the resonator's capacitors, with the unit and the rows per column."""
    columns, unit, rows = [], None, None
    for prefix in CAPACITORS:
        names = resistor_array.string(top, prefix)
        if not names:
            raise LayoutError(f"{NAME}: no capacitor units {prefix}*")
        nets = {top.device(name).nodes for name in names}
        sizes = {(top.device(name).value("w"), top.device(name).value("l")) for name in names}
        if len(nets) != 1 or len(sizes) != 1:
            raise LayoutError(f"{prefix}*: the units differ in nets or size")
        (first, second), = nets
        (w, l), = sizes
        this = devices.Capacitor.of(w, l, 1, prefix)
        if unit is not None and this != unit:
            raise LayoutError(f"{prefix}*: a unit unlike the other capacitors'")
        if len(names) % 2:
            raise LayoutError(f"{prefix}*: {len(names)} units don't split into two equal columns")
        if rows is not None and len(names) // 2 != rows:
            raise LayoutError(f"{prefix}*: {len(names)} units, the other capacitors have {2 * rows}")
        unit, rows = this, len(names) // 2
        columns.append(Column(prefix.rstrip("_").removeprefix("X"), first, second))
    return columns, unit, rows


def differential_pairs(columns):
    """Net pairs (P, N) of the grid: top plates and bottom plates of P and N capacitors."""
    pairs = []
    for positive, negative in zip(columns[::2], columns[1::2]):
        pairs += [(positive.top, negative.top), (positive.bottom, negative.bottom)]
    return pairs


def placed_units(top, grid, array):
    """How many times each schematic device is drawn."""
    found = {}
    for instance in array.instances:
        name = instance.note.split()[0]
        if name.startswith("X"):
            found[name] = found.get(name, 0) + 1
    for column in grid.columns:
        prefix = f"X{column}_"
        names = resistor_array.string(top, prefix)
        rows = len(names) // 2
        done = sum(1 for name in found if name.startswith(prefix))
        for name in names[done:done + rows]:
            found[name] = found.get(name, 0) + 1
    return found


# -----------------------------------------------------------------------------
# Channel
# -----------------------------------------------------------------------------
def _overlap(first, second):
    return abs(first.x - second.x) < (first.width + second.width) // 2 + STUB_SPACE


def constraints(pins):
    """{net: nets whose tracks must lie below it}: a lower pin's net under an upper pin's it overlaps."""
    below = {pin.net: set() for pin in pins}
    for low in pins:
        for high in pins:
            if low.net == high.net or not _overlap(low, high):
                continue
            if low.up == high.up:
                raise LayoutError(f"pins of {low.net} and {high.net} overlap at x = {low.x} and {high.x} nm")
            if low.up and not high.up:
                below[high.net].add(low.net)
    return below


def pin_spans(pins, ports=()):
    """{net: [left, right]} of each net's track: its pins, and a label's length for a port."""
    spans = {}
    for pin in pins:
        low, high = spans.get(pin.net, (pin.x, pin.x))
        spans[pin.net] = [min(low, pin.x), max(high, pin.x)]
    for net, span in spans.items():
        span[0] -= VIA_REACH + (LABEL_LENGTH if net in ports else 0)
        span[1] += VIA_REACH
    return spans


def tracks(spans, below):
    """Nets packed into tracks from the lowest up (left edge packing under the vertical constraints).

    A net joins a track once every net that must lie below it sits on a
    lower track; power nets have a track each.
    """
    placed, result = set(), []
    while len(placed) < len(spans):
        ready = sorted((net for net in spans if net not in placed and below[net] <= placed),
                       key=lambda net: (spans[net][0], net))
        if not ready:
            stuck = sorted(net for net in spans if net not in placed)
            raise LayoutError(f"channel: the vertical constraints of {', '.join(stuck)} form a cycle")
        track, right = [], None
        for net in ready:
            if net in POWER:
                if not track:
                    track = [net]
                    break
                continue
            if right is None or spans[net][0] >= right + TRACK_SPACE:
                track.append(net)
                right = spans[net][1]
        result.append(track)
        placed |= set(track)
    return result


def track_order(pins):
    """Nets from the lowest track up, one track after another."""
    return [net for track in tracks(pin_spans(pins), constraints(pins)) for net in track]


def _width(net):
    return POWER_WIDTH if net in POWER else TRACK_WIDTH


def channel(pins, base, pairs=(), ports=()):
    """Tracks, stubs and vias for pins meeting in a channel whose lower edge is base.

    Returns (rects, vias, top edge of the channel, {net: track y}, {net: drawn length}, {net: span}).
    """
    by_net = {}
    for pin in pins:
        by_net.setdefault(pin.net, []).append(pin)
    lonely = sorted(net for net, group in by_net.items() if len(group) < 2 and net not in ports)
    if lonely:
        raise LayoutError(f"channel: {', '.join(lonely)} reach only one pin")
    below = constraints(pins)
    spans = pin_spans(pins, ports)
    packed = tracks(spans, below)

    # ---- heights: stubs of constrained nets kept a metal 3 space apart ----------
    track_y, edge = {}, base + CHANNEL_CLEAR - TRACK_SPACE
    for track in packed:
        width = max(_width(net) for net in track)
        y = edge + TRACK_SPACE + width // 2
        for net in track:
            for lower in below[net]:
                y = max(y, track_y[lower] + STUB_CLEAR)
        for net in track:
            track_y[net] = y
        edge = y + width // 2
    top = edge + CHANNEL_CLEAR

    # ---- pairs: the shorter net's track carried on past its last pin -----------
    lengths = {net: sum(abs(track_y[net] - pin.y) for pin in group) for net, group in by_net.items()}
    for pair in pairs:
        present = [net for net in pair if net in spans]
        if len(present) != 2:
            continue
        total = {net: spans[net][1] - spans[net][0] + lengths[net] for net in present}
        longest = max(total.values())
        for net in present:
            _carry(net, longest - total[net], spans, track_y)

    rects, vias = [], []
    for net, (low, high) in spans.items():
        y = track_y[net]
        rects.append(("metal2", Box(low, y - _width(net) // 2, high, y + _width(net) // 2)))
        lengths[net] += high - low
    # one via for pins of a net closer than the via pitch, bridged on metal 3
    kept = {}
    for pin in sorted(pins, key=lambda pin: (pin.net, pin.x)):
        y = track_y[pin.net]
        low, high = sorted((pin.y, y + (VIA_REACH if pin.up else -VIA_REACH)))
        rects.append(("metal3", Box(pin.x - STUB_WIDTH // 2, low, pin.x + STUB_WIDTH // 2, high)))
        last = kept.get(pin.net)
        if last is not None and pin.x - last < VIA2_PITCH:
            rects.append(("metal3", Box(last - STUB_WIDTH // 2, y - VIA_REACH, pin.x + STUB_WIDTH // 2, y + VIA_REACH)))
            continue
        vias.append(("via2", pin.x, y))
        kept[pin.net] = pin.x
    return rects, vias, top, track_y, lengths, spans


def _carry(net, extra, spans, track_y):
    """Lengthen a net's track by extra, to the right or else to the left, where its track is free."""
    if extra <= 0:
        return
    others = [spans[other] for other in spans if other != net and track_y[other] == track_y[net]]
    low, high = spans[net]
    for candidate in ([low, high + extra], [low - extra, high]):
        if all(candidate[1] + TRACK_SPACE <= left or right + TRACK_SPACE <= candidate[0] for left, right in others):
            spans[net][:] = candidate
            return


# -----------------------------------------------------------------------------
# Plan
# -----------------------------------------------------------------------------
@dataclass
class TopLayout(Layout):
    """The resonator's Layout, with its subcells and the channel's figures."""
    parts:    list = field(default_factory=list)
    lengths:  dict = field(default_factory=dict)
    arrangement: tuple = ()


def plan(top, subplans, widths, order=None):
    """The resonator at the arrangement of least area, or at the one given.

    top is the resonator's Schematic; subplans maps cell name to its Layout.
    """
    columns, unit, rows = capacitor_columns(top)
    pairs = differential_pairs(columns)
    grid = capgrid.grid("capacitors", columns, unit, rows, SUBSTRATE, pairs)
    array = resistor_array.array(top, RESISTOR_ROWS, widths, SUBSTRATE)
    found = placed_units(top, grid, array)
    for name in top.devices:
        if name not in SUBCELLS and found.get(name, 0) != 1:
            raise LayoutError(f"{NAME}: {name} is drawn {found.get(name, 0)} times, the schematic has 1")
    for name, cell in SUBCELLS.items():
        if top.device(name).model != cell:
            raise LayoutError(f"{NAME}: {name} is a {top.device(name).model}, the plan places {cell}")

    ports = set(top.ports)
    top_pairs = list(pairs) + [("INP", "INN"), ("OUT1P", "OUT1N"), ("OUT2P", "OUT2N")]
    tried = []
    arrangements = [order] if order else ARRANGEMENTS
    for lower_names, upper_names in arrangements:
        parts = {}
        for name, cell in SUBCELLS.items():
            parts[name] = subcell_part(name, subplans[cell], top.device(name))
        parts["capacitors"] = block_part("capacitors", grid)
        parts["resistors"] = block_part("resistors", array)
        lower = [parts[name] for name in lower_names]
        upper = [parts[name] for name in upper_names]
        for part in lower:
            part.flipped = part.subcell is None
        for part in upper:
            part.flipped = part.subcell is not None
        try:
            layout = _assemble(top, lower, upper, top_pairs, ports)
        except LayoutError as error:
            tried.append(((lower_names, upper_names), error))
            continue
        layout.arrangement = (tuple(lower_names), tuple(upper_names))
        tried.append(((lower_names, upper_names), layout))
    good = [each for _, each in tried if isinstance(each, TopLayout)]
    if not good:
        raise LayoutError(f"{NAME}: no arrangement could be routed: "
                          + "; ".join(f"{names}: {error}" for names, error in tried))
    return min(good, key=lambda layout: (layout.outline.width * layout.outline.height, layout.outline.width))


ARRANGEMENTS = (
    (("XOTA1", "XOTA2", "XBIAS"), ("capacitors", "resistors")),
    (("XOTA1", "XOTA2", "XBIAS"), ("resistors", "capacitors")),
    (("XOTA1", "XOTA2", "resistors"), ("capacitors", "XBIAS")),
    (("XOTA1", "XOTA2", "resistors"), ("XBIAS", "capacitors")),
    (("resistors", "XOTA1", "XOTA2"), ("capacitors", "XBIAS")),
    (("XOTA1", "resistors", "XOTA2"), ("capacitors", "XBIAS")),
    (("XOTA1", "resistors", "XOTA2"), ("XBIAS", "capacitors")),
)


def _assemble(top, lower, upper, pairs, ports):
    x = 0
    for part in lower:
        part.dx, part.dy = 0, 0
        part.dx = x - part.outline.x0
        part.dy = -part.outline.y1
        x = part.outline.x1 + BLOCK_GAP
    lower_pins = [pin for part in lower for pin in part.placed_pins(True)]
    # the channel's height is known only after its tracks: route once with the
    # upper band at a trial height, then move the upper band and its pins
    trial = 10 ** 7
    x = 0
    for part in upper:
        part.dx, part.dy = 0, 0
        part.dx = x - part.outline.x0
        part.dy = trial - part.outline.y0
        x = part.outline.x1 + BLOCK_GAP
    upper_pins = [pin for part in upper for pin in part.placed_pins(False)]
    _, _, channel_top, _, _, _ = channel(lower_pins + upper_pins, 0, pairs, ports)
    for part in upper:
        part.dy += channel_top - trial
    upper_pins = [pin for part in upper for pin in part.placed_pins(False)]
    rects, vias, _, track_y, lengths, spans = channel(lower_pins + upper_pins, 0, pairs, ports)

    layout = TopLayout(NAME)
    layout.parts = lower + upper
    layout.lengths = lengths
    for part in layout.parts:
        if part.subcell:
            continue
        block = part.plan
        for instance in block.instances:
            layout.instances.append(replace(instance, x=instance.x + part.dx, y=part.y_map(instance.y),
                                            box=part.box(instance.box)))
        layout.rects += [(layer, part.box(box)) for layer, box in block.rects]
        layout.vias += [(layer, x + part.dx, part.y_map(y)) for layer, x, y in block.vias]
        layout.rings += [(kind, part.box(box)) for kind, box in block.rings]
        layout.mcons += [part.box(box) for box in block.mcons]
    layout.rects += rects
    layout.vias += vias
    for index, port in enumerate(top.ports, start=1):
        if port not in spans:
            raise LayoutError(f"{NAME}: port {port} reaches no pin")
        low, _ = spans[port]
        width = POWER_WIDTH if port in POWER else TRACK_WIDTH
        y = track_y[port]
        layout.labels.append((port, "metal2", Box(low, y - width // 2, low + LABEL_LENGTH, y + width // 2), index))
    drawn, outline = layout.extents()
    for part in layout.parts:
        if part.subcell:
            drawn, outline = drawn.union(part.drawn), outline.union(part.outline)
    layout.drawn, layout.outline = drawn, outline
    return layout


# -----------------------------------------------------------------------------
# Schematic and script
# -----------------------------------------------------------------------------
def load(table, source):
    """The resonator's schematic, rendered from a loaded record."""
    return schematic.parse(render.render_cell("resonator.spice.j2", table, source), NAME)


def script(layout, header=()):
    """Tcl for the top cell: the drawn blocks as tcl.script writes them, then the subcells."""
    text = tcl.script(layout, header)
    lines = ["# ---- subcells -----------------------------------------------------------------"]
    for part in layout.parts:
        if not part.subcell:
            continue
        drawn = part.drawn
        expected = " ".join(f"{value / 1000:.3f}" for value in (drawn.x0, drawn.y0, drawn.x1, drawn.y1))
        lines.append(f"lugsize::subcell {part.subcell} {um(part.dx)} {um(part.dy)} {int(part.flipped)} "
                     f"{{{part.title}}} {{{expected}}}")
    lines.append("")
    marker = "    # ---- guard rings"
    if marker not in text:
        raise LayoutError("the cell script has no guard ring section to place the subcells before")
    block = "\n".join("    " + line if line else "" for line in lines)
    return text.replace(marker, block + "\n" + marker, 1)
