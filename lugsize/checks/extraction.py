# =============================================================================
# lugsize/checks/extraction.py
# Own extraction: Magic's netlist less the MIM plate overlap
# =============================================================================
"""The netlist that signoff simulates for each cell with MIM units.

Magic's sky130 tech file orders the capm plane after metal 5, so inside each
MIM unit it finds metal 4 straight over metal 3 and counts their overlap and
edge fringe as capacitance between the two plates. In silicon the capm top
plate stands between the two metals and is tied to metal 4, so that field
does not exist, and the kit's cap_mim_m3_1 model already holds the plate
capacitance.

The removal is geometric. KLayout traces the nets of the drawn layout (local
interconnect to metal 5, and capm through its via3 to metal 4) and measures,
inside each capm rectangle, the top plate's metal 4 over the bottom plate's
metal 3 and the edges of either inside the footprint. The tech file's
coefficients turn these into the double count of each unit. Units are
grouped by their two plate nets, and the drawn groups are matched to the
netlist's plate pairs by a mapping of nets that holds for every pair. Each
pair's capacitor lines in Magic's netlist are scaled down by the pair's
double count, never by more than Magic put between the two nets; every other
line stays as Magic wrote it.
"""

import argparse
import math
import os
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from lugsize.benches import bench
from lugsize.paths import relative

# -----------------------------------------------------------------------------
# Constants
# -----------------------------------------------------------------------------
ROOT        = Path(__file__).resolve().parents[2]
FOLDER      = ROOT / "build" / "extracted"
CELLS       = ("ota1", "ota2", "resonator")
SUFFIX      = "_own"
MODEL       = "sky130_fd_pr__cap_mim_m3_1"
NUMBER      = bench.NUMBER
CAPACITOR   = re.compile(rf"^(C\S*)\s+(\S+)\s+(\S+)\s+({NUMBER})\s*$", re.I)
DEVICE      = re.compile(rf"^X\S*\s+(\S+)\s+(\S+)\s+{MODEL}((?:\s+\w+\s*=\s*\S+)*)\s*$", re.I)
PARAMETER   = re.compile(rf"(\w+)\s*=\s*({NUMBER})")
ATTOFARAD   = 1e-18
SAME        = 1e-3             # relative: double counts taken as equal
SEARCH      = 100000           # net mappings tried before giving up

# GDS layers of sky130: (layer, datatype)
LAYERS = {
    "li":    (67, 20), "mcon": (67, 44),
    "m1":    (68, 20), "via":  (68, 44),
    "m2":    (69, 20), "via2": (69, 44),
    "m3":    (70, 20), "via3": (70, 44),
    "m4":    (71, 20), "via4": (71, 44),
    "m5":    (72, 20),
    "capm":  (89, 44),
}

# tech file rules of the extract section, metal 4 over metal 3
RULES = {
    "overlap":    r"defaultoverlap\s+allm4\s+metal4\s+allm3\s+metal3",
    "fringe_m4":  r"defaultsideoverlap\s+allm4\s+metal4\s+allm3\s+metal3",
    "fringe_m3":  r"defaultsideoverlap\s+allm3\s+metal3\s+allm4\s+metal4",
}


class ExtractionError(Exception):
    """An input that can't be read, or layout and netlist that don't agree."""


def read(path, what="netlist"):
    """A file's text, or an error naming it."""
    path = Path(path)
    if not path.is_file():
        raise ExtractionError(f"{relative(path)}: no such {what}")
    return path.read_text()


# -----------------------------------------------------------------------------
# Tech file
# -----------------------------------------------------------------------------
def tech_file():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise ExtractionError("PDK_ROOT is not set")
    return Path(root, "sky130A", "libs.tech", "magic", "sky130A.tech")


def nominal_lines(text, name="tech file"):
    """Lines of the extract style ngspice that hold for its default variant.

    The style gives each rule once for the nominal variant and again for the
    corner variants (hrhc, lrlc, ...), each block under a `variants` line;
    signoff extracts with the default.
    """
    lines, inside, current = [], False, True
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if words[0] == "style":
            inside = len(words) > 1 and words[1] == "ngspice"
            current = True
            continue
        if not inside:
            continue
        if words[0] == "end":
            break
        if words[0] == "variants":
            listed = "".join(words[1:])
            current = listed == "*" or "()" in listed.split(",")
            continue
        if current:
            lines.append(line)
    if not lines:
        raise ExtractionError(f"{name}: no extract style ngspice")
    return lines


def coefficients(text, name="tech file"):
    """{rule: aF per um2 or per um} of the metal 4 over metal 3 rules of the nominal extraction."""
    lines = nominal_lines(text, name)
    found = {}
    for rule, pattern in RULES.items():
        values = [float(match[1]) for match in
                  (re.match(rf"^\s*{pattern}\s+({NUMBER})\s*$", line) for line in lines) if match]
        if len(values) != 1:
            raise ExtractionError(f"{name}: {len(values)} '{pattern.replace(chr(92) + 's+', ' ')}' lines in "
                                  "the nominal extraction, expected one")
        found[rule] = values[0]
    return found


# -----------------------------------------------------------------------------
# Netlist
# -----------------------------------------------------------------------------
@dataclass
class Pair:
    """MIM units between two nets of the netlist; top is the first node."""
    top:       str
    bottom:    str
    sizes:     list = field(default_factory=list)     # (short, long) side of each unit, nm
    magic:     float = 0.0                            # F, Magic's capacitance between the nets

    @property
    def name(self):
        return f"{self.top}-{self.bottom}"

    @property
    def signature(self):
        return tuple(sorted(self.sizes))


def nanometres(value):
    return int(round(value * 1000))


def mim_units(text, name="netlist"):
    """([(top, bottom, size)], dummies by size): every MIM unit of a netlist, by base net name.

    A unit with both plates on one net is a dummy. A unit line without w and
    l, or with a count that is not a whole number, is an error.
    """
    units, dummies = [], {}
    for line in bench.logical_lines(text):
        if MODEL not in line.lower():
            continue
        match = DEVICE.match(line.strip())
        if not match:
            raise ExtractionError(f"{name}: can't read the MIM line: {line}")
        values = {key.lower(): float(value) for key, value in PARAMETER.findall(match[3])}
        if "w" not in values or "l" not in values:
            raise ExtractionError(f"{name}: a MIM line without w and l: {line}")
        count = values.get("m", 1.0) * values.get("mult", 1.0)
        if count < 1 or count != int(count):
            raise ExtractionError(f"{name}: a MIM line with {count:g} units: {line}")
        size = tuple(sorted((nanometres(values["w"]), nanometres(values["l"]))))
        top, bottom = bench.net_of(match[1]), bench.net_of(match[2])
        for _ in range(int(count)):
            if top == bottom:
                dummies[size] = dummies.get(size, 0) + 1
            else:
                units.append((top, bottom, size))
    if not units and not dummies:
        raise ExtractionError(f"{name}: no {MODEL} unit")
    return units, dummies


def plate_pairs(units):
    """{(top, bottom): Pair} of the netlist's units, in the netlist's order."""
    pairs = {}
    for top, bottom, size in units:
        if (bottom, top) in pairs:
            raise ExtractionError(f"MIM units between {top} and {bottom} face both ways")
        pairs.setdefault((top, bottom), Pair(top, bottom)).sizes.append(size)
    return pairs


def capacitors(text, name="netlist"):
    """[(line index, device, node, node, farads)] of every capacitor line; a garbled one raises."""
    found = []
    for index, line in enumerate(text.splitlines()):
        if line[:1] not in "Cc":
            continue
        match = CAPACITOR.match(line)
        if not match:
            raise ExtractionError(f"{name}: can't read the capacitor line: {line}")
        value = float(match[4])
        if value < 0 or not math.isfinite(value):
            raise ExtractionError(f"{name}: capacitance below zero or not finite: {line}")
        found.append((index, match[1], match[2], match[3], value))
    return found


def between(pairs, found):
    """Each pair's Magic capacitance, from the capacitor lines joining its nets in either order."""
    by_nets = {frozenset(key): pair for key, pair in pairs.items()}
    for _, _, first, second, value in found:
        pair = by_nets.get(frozenset((bench.net_of(first), bench.net_of(second))))
        if pair is not None:
            pair.magic += value
    return pairs


# -----------------------------------------------------------------------------
# Layout
# -----------------------------------------------------------------------------
@dataclass(frozen=True)
class Unit:
    """One drawn capm rectangle: its plate nets and its geometry in um."""
    top:        int             # net of the capm, through via3 to metal 4
    bottom:     int             # net of the metal 3 under it
    size:       tuple           # (short, long) side, nm
    overlap:    float           # um2, top metal 4 over bottom metal 3 inside the footprint
    edge_m4:    float           # um, top metal 4 edges over bottom metal 3 inside the footprint
    edge_m3:    float           # um, bottom metal 3 edges under top metal 4 inside the footprint

    def double_count(self, rules):
        """F that Magic's rules give between the plates inside this unit's footprint."""
        return (self.overlap * rules["overlap"] + self.edge_m4 * rules["fringe_m4"]
                + self.edge_m3 * rules["fringe_m3"]) * ATTOFARAD


def drawn_units(gds, name=None):
    """[Unit] of every capm rectangle of a GDS's top cell, hierarchy flattened.

    A unit whose plates reach no net, a capm that is no rectangle, and metal 4
    of another net over a unit are errors, since the rules would then be
    applied to a field this model does not hold.
    """
    name = name or relative(gds)
    if not Path(gds).is_file():
        raise ExtractionError(f"{name}: no such layout")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise ExtractionError(f"{name}: can't read the layout: {error}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise ExtractionError(f"{name}: {len(tops)} top cells, expected one")
    top = tops[0]
    # one flat circuit, so that a net drawn in two cells is one net here
    top.flatten(-1, True)
    tracer = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    layers = {key: tracer.make_layer(layout.layer(*number), key) for key, number in LAYERS.items()}
    # via3 over capm lands on the capm plate, elsewhere on metal 3
    plain = layers["via3"] - layers["capm"]
    landed = layers["via3"] & layers["capm"]
    tracer.register(plain, "via3_plain")
    tracer.register(landed, "via3_capm")
    stack = [layers["li"], layers["mcon"], layers["m1"], layers["via"], layers["m2"], layers["via2"],
             layers["m3"], plain, layers["m4"], layers["via4"], layers["m5"]]
    for layer in stack + [landed, layers["capm"]]:
        tracer.connect(layer)
    for lower, upper in zip(stack, stack[1:]):
        tracer.connect(lower, upper)
    tracer.connect(layers["m4"], landed)
    tracer.connect(landed, layers["capm"])
    tracer.extract_netlist()

    unit = layout.dbu
    flat = {key: db.Region(top.begin_shapes_rec(layout.layer(*LAYERS[key]))).merged() for key in ("m4", "capm")}
    shapes = {}

    def net_shapes(net, key):
        if (net.cluster_id, key) not in shapes:
            shapes[(net.cluster_id, key)] = tracer.shapes_of_net(net, layers[key], True).merged()
        return shapes[(net.cluster_id, key)]

    units = []
    for polygon in flat["capm"].each():
        box = polygon.bbox()
        if not polygon.is_box():
            raise ExtractionError(f"{name}: capm at {box} is not a rectangle")
        centre = db.DPoint(box.center().x * unit, box.center().y * unit)
        top_net = tracer.probe_net(layers["capm"], centre)
        bottom_net = tracer.probe_net(layers["m3"], centre)
        if top_net is None or bottom_net is None:
            raise ExtractionError(f"{name}: the MIM unit at {box} has a plate on no net")
        footprint = db.Region(polygon)
        plate = net_shapes(top_net, "m4")
        floor = net_shapes(bottom_net, "m3")
        foreign = (flat["m4"] & footprint).area() - (plate & footprint).area()
        if foreign > 0:
            raise ExtractionError(f"{name}: metal 4 of another net over the MIM unit at {box}")
        inside = plate & floor & footprint
        size = tuple(sorted((box.width(), box.height())))
        size = tuple(int(round(side * unit * 1000)) for side in size)
        units.append(Unit(top=top_net.cluster_id, bottom=bottom_net.cluster_id, size=size,
                          overlap=inside.area() * unit * unit,
                          edge_m4=plate.edges().inside_part(footprint).inside_part(floor).length() * unit,
                          edge_m3=floor.edges().inside_part(footprint).inside_part(plate).length() * unit))
    if not units:
        raise ExtractionError(f"{name}: no capm rectangle")
    return units


@dataclass
class Group:
    """Drawn units between two nets."""
    top:     int
    bottom:  int
    units:   list = field(default_factory=list)

    @property
    def signature(self):
        return tuple(sorted(unit.size for unit in self.units))

    def double_count(self, rules):
        return sum(unit.double_count(rules) for unit in self.units)


def groups(units):
    """({(top, bottom): Group} of units on two nets, dummies by size)."""
    found, dummies = {}, {}
    for unit in units:
        if unit.top == unit.bottom:
            dummies[unit.size] = dummies.get(unit.size, 0) + 1
            continue
        found.setdefault((unit.top, unit.bottom), Group(unit.top, unit.bottom)).units.append(unit)
    return found, dummies


# -----------------------------------------------------------------------------
# Matching
# -----------------------------------------------------------------------------
def mappings(pairs, drawn, limit=SEARCH):
    """Every assignment {pair key: group key} under one mapping of nets, each net to one net.

    A pair takes a group of the same unit sizes; the group's top and bottom
    nets must map to the pair's top and bottom wherever either is mapped
    already. More than limit steps is an error.
    """
    keys = sorted(pairs, key=lambda key: (-len(pairs[key].sizes), key))
    found, steps = [], 0

    def extend(index, assigned, forward, backward):
        nonlocal steps
        steps += 1
        if steps > limit:
            raise ExtractionError(f"more than {limit} steps to map the drawn MIM units onto the netlist's")
        if index == len(keys):
            found.append(dict(assigned))
            return
        key = keys[index]
        pair = pairs[key]
        for group_key, group in drawn.items():
            if group_key in assigned.values() or group.signature != pair.signature:
                continue
            links = ((group.top, pair.top), (group.bottom, pair.bottom))
            if any(forward.get(net, name) != name or backward.get(name, net) != net for net, name in links):
                continue
            added = [(net, name) for net, name in links if net not in forward]
            for net, name in added:
                forward[net], backward[name] = name, net
            assigned[key] = group_key
            extend(index + 1, assigned, forward, backward)
            del assigned[key]
            for net, name in added:
                del forward[net], backward[name]

    extend(0, {}, {}, {})
    return found


def match(pairs, drawn, rules, limit=SEARCH):
    """{pair key: double count in F} that every mapping of nets gives alike.

    The netlist and the layout must hold the same pairs and the same dummies;
    a pair whose double count differs from one mapping to another can't be
    told apart and is an error.
    """
    solutions = mappings(pairs, drawn, limit)
    if not solutions:
        raise ExtractionError(f"the layout's {len(drawn)} MIM plate pairs can't be mapped onto the netlist's "
                              f"{len(pairs)}: " + ", ".join(f"{pair.name} ({len(pair.sizes)} units)"
                                                            for pair in pairs.values()))
    if len(drawn) != len(pairs):
        raise ExtractionError(f"the layout has {len(drawn)} MIM plate pairs and the netlist {len(pairs)}")
    counts = {}
    for key in pairs:
        values = [drawn[solution[key]].double_count(rules) for solution in solutions]
        low, high = min(values), max(values)
        if high - low > SAME * high:
            raise ExtractionError(f"{pairs[key].name}: {len(set(solution[key] for solution in solutions))} drawn "
                                  f"pairs fit it, with double counts {low * 1e15:.3f} to {high * 1e15:.3f} fF")
        counts[key] = values[0]
    return counts


# -----------------------------------------------------------------------------
# Removal
# -----------------------------------------------------------------------------
@dataclass(frozen=True)
class Removal:
    pair:     Pair
    drawn:    float          # F, the geometric double count of its units
    removed:  float          # F, at most the Magic capacitance between its nets

    @property
    def kept(self):
        return self.pair.magic - self.removed


def removals(pairs, counts):
    """[Removal] of every pair, in the netlist's order."""
    return [Removal(pair, counts[key], min(counts[key], pair.magic)) for key, pair in pairs.items()]


def corrected(text, found, entries):
    """Text with each pair's capacitor lines scaled by what it keeps; a line scaled to nothing goes."""
    scale = {frozenset((entry.pair.top, entry.pair.bottom)): (entry.kept / entry.pair.magic if entry.pair.magic else 1.0)
             for entry in entries}
    lines = text.splitlines()
    for index, device, first, second, value in found:
        factor = scale.get(frozenset((bench.net_of(first), bench.net_of(second))))
        if factor is None:
            continue
        lines[index] = None if factor <= 0 else f"{device} {first} {second} {value * factor:.6g}"
    return "\n".join(line for line in lines if line is not None) + "\n"


def own(netlist_text, units, rules, name="netlist", limit=SEARCH):
    """(own netlist text, [Removal]) from Magic's netlist and the drawn units."""
    netlist_units, netlist_dummies = mim_units(netlist_text, name)
    pairs = plate_pairs(netlist_units)
    found = capacitors(netlist_text, name)
    between(pairs, found)
    drawn, drawn_dummies = groups(units)
    if drawn_dummies != netlist_dummies:
        raise ExtractionError(f"{name}: the layout has {sum(drawn_dummies.values())} dummy MIM units and the "
                              f"netlist {sum(netlist_dummies.values())}")
    entries = removals(pairs, match(pairs, drawn, rules, limit))
    return corrected(netlist_text, found, entries), entries


# -----------------------------------------------------------------------------
# Output
# -----------------------------------------------------------------------------
def header(cell, source, layout, tech, entries):
    """Comment lines that name the generator and give each pair's removal."""
    rule = "* " + "=" * 77
    lines = [rule, f"* {cell}{SUFFIX}.spice", "* Magic's extraction less the MIM plate overlap", rule,
             f"* generated by lugsize.checks.extraction from {source} and {layout} with the",
             f"* metal 4 over metal 3 rules of {tech}; do not edit",
             "*",
             f"* {'pair':<24} {'units':>5} {'Magic fF':>9} {'drawn fF':>9} {'removed fF':>10} {'kept fF':>8}"]
    for entry in entries:
        lines.append(f"* {entry.pair.name:<24} {len(entry.pair.sizes):>5} {entry.pair.magic * 1e15:>9.3f} "
                     f"{entry.drawn * 1e15:>9.3f} {entry.removed * 1e15:>10.3f} {entry.kept * 1e15:>8.3f}")
    return "\n".join(lines) + "\n"


def write(cell, folder=FOLDER, tech=None):
    """Write folder/CELL_own.spice from folder/CELL.spice and CELL.gds; return its [Removal]."""
    folder = Path(folder)
    source, layout = folder / f"{cell}.spice", folder / f"{cell}.gds"
    tech = Path(tech) if tech else tech_file()
    rules = coefficients(read(tech, "tech file"), str(tech))
    text = read(source)
    units = drawn_units(layout)
    body, entries = own(text, units, rules, relative(source))
    target = folder / f"{cell}{SUFFIX}.spice"
    target.write_text(header(cell, relative(source), relative(layout), tech, entries) + body)
    return target, entries


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m lugsize.checks.extraction",
                                     description="Magic's extraction less the MIM plate overlap")
    parser.add_argument("cells", nargs="*", default=list(CELLS))
    parser.add_argument("--folder", default=str(FOLDER), help="where signoff extract wrote CELL.spice and CELL.gds")
    parser.add_argument("--tech", default=None, help="Magic tech file (default: the kit's under PDK_ROOT)")
    options = parser.parse_args(argv)
    try:
        for cell in options.cells:
            target, entries = write(cell, options.folder, options.tech)
            removed = sum(entry.removed for entry in entries)
            print(f"wrote {relative(target)}: {len(entries)} plate pairs, {removed * 1e15:.1f} fF removed")
    except ExtractionError as error:
        print(f"extraction: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
