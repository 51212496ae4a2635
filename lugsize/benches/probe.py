# =============================================================================
# lugsize/benches/probe.py
# Current probes by net, for schematic and extraction
# =============================================================================
"""Runs a resonator bench whose device currents are declared by net.

Under signoff the netlist and header come from $SIGNOFF_NETLIST and
$SIGNOFF_HEADER, and the run folder from $SIGNOFF_DIR. The netlist under test
is either the hierarchical schematic (the cell with its subcircuits) or a
flat extraction, whose transistors are renumbered, one per finger, and whose
nets keep the schematic's names with the hierarchy joined by '_'
(xota1.tail becomes xota1_tail; with "rc" its other pieces are
xota1_tail__*). The deck names nets the schematic's way, and this module
writes the names of the netlist under test.

The deck holds three kinds of comment line:

    * probe NAME TYPE drain=NET [gate=NET] [source=NET]
        one group of transistors of TYPE (nfet or pfet); lines of the same
        NAME add up. Drain and source are matched either way round, since
        the extraction writes a finger's drain and source in either order
    * probe save
        replaced by the save lines of every group's devices, before the
        first analysis; again after a reset, which drops the save list
    * probe let NAME [NAME ...]
        replaced by `let NAME = ...`, the sum of the group's [id], in the
        plot of the analysis just run

ngspice gives [id] of a kit transistor as its channel current, positive
whichever terminal the netlist calls drain, so swapped fingers add alike
(tests/benches/test_probe.py runs a swapped finger against its load's Ohm's
law). A transistor whose drain and source are one net is a dummy and is
left out.
Nodes written v(INSTANCE.x.n) in the deck (.ic, .nodeset and probes) are
renamed to the netlist's own node. A group that matches no transistor, a
node that is not in the netlist, an unused group and an unparsed netlist line
are errors: the run then exits non-zero and prints no figure.
"""

import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from lugsize.benches import bench
from lugsize.kit import models

# -----------------------------------------------------------------------------
# Constants
# -----------------------------------------------------------------------------
KIT_FET      = re.compile(r"^sky130_fd_pr__([np]fet)_\w+$", re.I)
KIT_DEVICE   = re.compile(r"^sky130_fd_pr__\w+$", re.I)
DECLARATION  = re.compile(r"^\*\s*probe\s+(?!save\b|let\b)([a-z]\w*)\s+(\S+)(.*)$", re.I)
SAVE_MARKER  = re.compile(r"^\*\s*probe\s+save\s*$", re.I)
LET_MARKER   = re.compile(r"^\*\s*probe\s+let\s+(.*)$", re.I)
ANY_PROBE    = bench.PROBE_LINE
TERMINALS    = ("drain", "gate", "source")
ELEMENTS     = set("abcdefghijklmnopqrstuvwxyz")
PER_LINE     = 8           # vectors per save or let line


class ProbeError(Exception):
    """The deck's probes can't be written for the netlist under test."""


@dataclass(frozen=True)
class Transistor:
    path:   str            # instance names below the bench's instance, '.' joined
    model:  str
    kind:   str            # nfet or pfet
    drain:  str            # net names in ngspice's terms below the instance
    gate:   str
    source: str

    def vector(self, instance):
        """ngspice's [id] vector of the device inside the bench's instance."""
        leaf = self.path.rsplit(".", 1)[-1]
        inner = f".m{self.model}" if leaf.lower().startswith("x") else ""
        return f"@m.{instance}.{self.path}{inner}[id]".lower()


@dataclass
class Flat:
    transistors: list = field(default_factory=list)
    dummies:     list = field(default_factory=list)
    nodes:       set = field(default_factory=set)
    local:       dict = field(default_factory=dict)    # (instance path, local net) -> node


@dataclass(frozen=True)
class Group:
    name:   str
    lines:  tuple          # ((kind, {terminal: net}), ...) as declared


# -----------------------------------------------------------------------------
# Netlist
# -----------------------------------------------------------------------------
def _plain_lines(text):
    """Lines without comments, .control blocks or '+' continuations."""
    kept, control = [], False
    for line in bench.logical_lines(text):
        stripped = re.sub(r"\s(;|\$\s).*$", "", line).strip()
        lowered = stripped.lower()
        if lowered.startswith(".control"):
            control = True
        if not stripped or stripped.startswith("*") or control:
            control = control and not lowered.startswith(".endc")
            continue
        kept.append(stripped)
    return kept


def subcircuits(text):
    """{name: (ports, body lines)}; the first definition of a name counts, as in ngspice."""
    found, inside = {}, None
    for line in _plain_lines(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if inside is not None:
                raise ProbeError(f"subcircuit {inside[0]} holds another definition: {line}")
            if len(words) < 2:
                raise ProbeError(f"unparsed line: {line}")
            ports = [word for word in words[2:] if "=" not in word and word.lower() != "params:"]
            inside = (words[1].lower(), ports, [])
        elif head.startswith(".ends"):
            if inside is None:
                raise ProbeError(f".ends outside a subcircuit: {line}")
            found.setdefault(inside[0], (inside[1], inside[2]))
            inside = None
        elif inside is not None:
            inside[2].append(line)
    if inside is not None:
        raise ProbeError(f"subcircuit {inside[0]} has no .ends")
    return found


def _node_words(words):
    """Words of an instance line before its parameters."""
    return [word for word in words[1:] if "=" not in word and word.lower() != "params:"]


def flatten(text, cell):
    """Transistors and nodes of a cell, its subcircuits expanded."""
    cells = subcircuits(text)
    if cell.lower() not in cells:
        raise ProbeError(f"no subcircuit {cell} in the netlist")
    flat = Flat()
    ports, _ = cells[cell.lower()]
    top = {port.lower(): port.lower() for port in ports}
    flat.nodes.update(top.values())
    _expand(cells, cell.lower(), (), top, flat, [cell.lower()])
    return flat


def _expand(cells, name, path, bound, flat, stack):
    """Walk one subcircuit instance; bound maps its ports to node names."""
    prefix = ".".join(path)

    def node(net):
        net = net.lower()
        if net == "0" or net == "gnd":
            return "0"
        if net not in bound:
            bound[net] = f"{prefix}.{net}" if prefix else net
        flat.local[(path, net)] = bound[net]
        return bound[net]

    for port in list(bound):
        flat.local[(path, port)] = bound[port]
    _, body = cells[name]
    for line in body:
        words = line.split()
        head = words[0]
        letter = head[0].lower()
        if letter == ".":
            if head.lower() in (".param", ".model", ".include", ".option", ".options", ".global"):
                continue
            raise ProbeError(f"unparsed line in {name}: {line}")
        if letter not in ELEMENTS or not re.fullmatch(r"[\w.\[\]<>#:/\\-]+", head) or len(words) < 3:
            raise ProbeError(f"unparsed line in {name}: {line}")
        device = f"{prefix}.{head}" if prefix else head
        if letter == "x":
            nodes = _node_words(words)
            if len(nodes) < 2:
                raise ProbeError(f"unparsed line in {name}: {line}")
            model, nets = nodes[-1], nodes[:-1]
            fet = KIT_FET.match(model)
            if fet:
                if len(nets) != 4:
                    raise ProbeError(f"unparsed line in {name}: {line}")
                _add(flat, device, model, fet[1].lower(), [node(net) for net in nets])
            elif model.lower() in cells:
                if model.lower() in stack:
                    raise ProbeError(f"subcircuit {model} instantiates itself")
                ports, _ = cells[model.lower()]
                if len(ports) != len(nets):
                    raise ProbeError(f"{head} in {name} gives {model} {len(nets)} nodes for {len(ports)} ports")
                inner = {port.lower(): node(net) for port, net in zip(ports, nets)}
                _expand(cells, model.lower(), path + (head.lower(),), inner, flat, stack + [model.lower()])
            elif KIT_DEVICE.match(model):
                flat.nodes.update(node(net) for net in nets)
            else:
                raise ProbeError(f"{head} in {name} instantiates {model}, which the netlist does not define")
        elif letter == "m":
            if len(words) < 6:
                raise ProbeError(f"unparsed line in {name}: {line}")
            fet = KIT_FET.match(words[5])
            if not fet:
                raise ProbeError(f"{head} in {name} is a MOSFET of model {words[5]}, no kit transistor")
            _add(flat, device, words[5], fet[1].lower(), [node(net) for net in words[1:5]])
        else:
            flat.nodes.update(node(net) for net in words[1:3])


def _add(flat, device, model, kind, nets):
    drain, gate, source, _ = nets
    flat.nodes.update(nets)
    found = Transistor(device.lower(), model.lower(), kind, drain, gate, source)
    (flat.dummies if net_key(drain) == net_key(source) else flat.transistors).append(found)


def net_key(name):
    """One spelling of a net in either naming: pieces joined, hierarchy by '_'."""
    name = name.lower()
    base = name.split("__", 1)[0]
    return (base or name).replace(".", "_")


def resolve_net(flat, name):
    """Node of a schematic net name, such as xbias.pref or VDD, in the netlist under test."""
    *instances, net = name.lower().split(".")
    found = flat.local.get((tuple(instances), net))
    if found is not None:
        return found
    flat_name = name.lower().replace(".", "_")
    if flat_name in flat.nodes:
        return flat_name
    pieces = sorted(node for node in flat.nodes if net_key(node) == flat_name)
    if pieces:
        raise ProbeError(f"net {name} is only pieces {', '.join(pieces[:3])} in the netlist, none of its own name")
    raise ProbeError(f"no net {name} in the netlist")


# -----------------------------------------------------------------------------
# Declarations
# -----------------------------------------------------------------------------
def declarations(text):
    """{group name: Group} of the deck's probe lines, in order of first use."""
    groups = {}
    for line in text.splitlines():
        line = line.strip()
        if not ANY_PROBE.match(line) or SAVE_MARKER.match(line) or LET_MARKER.match(line):
            continue
        match = DECLARATION.match(line)
        if not match:
            raise ProbeError(f"unparsed probe line: {line}")
        name, kind, rest = match[1].lower(), match[2].lower(), match[3].split()
        if kind not in ("nfet", "pfet"):
            raise ProbeError(f"probe {name}: type {kind} is neither nfet nor pfet")
        terminals = {}
        for word in rest:
            key, equals, net = word.partition("=")
            if not equals or key.lower() not in TERMINALS or not net or key.lower() in terminals:
                raise ProbeError(f"probe {name}: unparsed terminal {word}")
            terminals[key.lower()] = net
        if "drain" not in terminals:
            raise ProbeError(f"probe {name}: no drain")
        earlier = groups.get(name, Group(name, ()))
        groups[name] = Group(name, earlier.lines + ((kind, terminals),))
    return groups


def members(group, flat):
    """Transistors of one group; raise when it matches none."""
    found = []
    for kind, terminals in group.lines:
        try:
            wanted = {key: net_key(resolve_net(flat, net)) for key, net in terminals.items()}
        except ProbeError as error:
            raise ProbeError(f"probe {group.name}: {error}") from None
        for device in flat.transistors:
            ends = {net_key(device.drain), net_key(device.source)}
            if device.kind != kind or device in found:
                continue
            if "gate" in wanted and net_key(device.gate) != wanted["gate"]:
                continue
            if "source" in wanted:
                if ends != {wanted["drain"], wanted["source"]}:
                    continue
            elif wanted["drain"] not in ends:
                continue
            found.append(device)
    if not found:
        shown = "; ".join(f"{kind} " + " ".join(f"{key}={net}" for key, net in terminals.items())
                          for kind, terminals in group.lines)
        raise ProbeError(f"probe {group.name} matches no transistor ({shown})")
    return found


# -----------------------------------------------------------------------------
# Deck
# -----------------------------------------------------------------------------
def instance_of(deck_text, netlist_text, cell=None):
    """(instance, cell, {port: bench node}) of the project cell the deck instantiates."""
    defined = subcircuits(netlist_text)
    found = []
    for line in bench.logical_lines(deck_text):
        if line[:1].lower() != "x":
            continue
        names = _node_words(line.split())
        if names and names[-1].lower() in defined and (cell is None or names[-1].lower() == cell.lower()):
            ports = [port.lower() for port in defined[names[-1].lower()][0]]
            if len(ports) != len(names) - 1:
                raise ProbeError(f"{line.split()[0]} gives {names[-1]} {len(names) - 1} nodes for {len(ports)} ports")
            found.append((line.split()[0].lower(), names[-1].lower(), dict(zip(ports, map(str.lower, names[:-1])))))
    if len(found) != 1:
        wanted = cell or "a cell of the netlist"
        raise ProbeError(f"the deck has {len(found)} instances of {wanted}, not one")
    return found[0]


def _chunks(items):
    return [items[start:start + PER_LINE] for start in range(0, len(items), PER_LINE)]


def _let_lines(name, devices, instance):
    lines = []
    for index, chunk in enumerate(_chunks([device.vector(instance) for device in devices])):
        start = "0" if index == 0 else name
        lines.append(f"let {name} = {start} + " + " + ".join(chunk))
    return lines


def rename_nodes(text, instance, outside, flat):
    """Deck text with v(INSTANCE.a.b) written as the netlist under test names the node.

    A net that is one of the cell's ports has no node inside the instance:
    it is written as the bench's node on that port.
    """
    pattern = re.compile(rf"(?i)(\bv\(\s*){re.escape(instance)}\.([^\s,()]+)(\s*\))")

    def node(match):
        found = resolve_net(flat, match[2])
        return f"{match[1]}{outside[found] if found in outside else instance + '.' + found}{match[3]}"
    return pattern.sub(node, text)


def resolve(deck_text, netlist_text, cell=None):
    """(deck text with probes written, {group: devices}) for one netlist under test."""
    instance, cell, outside = instance_of(deck_text, netlist_text, cell)
    flat = flatten(netlist_text, cell)
    groups = declarations(deck_text)
    chosen = {name: members(group, flat) for name, group in groups.items()}
    lines = deck_text.splitlines()
    saves = [index for index, line in enumerate(lines) if SAVE_MARKER.match(line.strip())]
    if groups and not saves:
        raise ProbeError("the deck declares probes and has no '* probe save' line")
    used, body = set(), []
    for line in lines:
        stripped = line.strip()
        if SAVE_MARKER.match(stripped):
            vectors = [device.vector(instance) for devices in chosen.values() for device in devices]
            body += ["save all"] + [f"save {' '.join(chunk)}" for chunk in _chunks(vectors)]
            continue
        marker = LET_MARKER.match(stripped)
        if marker:
            for name in marker[1].lower().split():
                if name not in chosen:
                    raise ProbeError(f"'* probe let' names {name}, which no probe line declares")
                used.add(name)
                body += _let_lines(name, chosen[name], instance)
            continue
        body.append(line)
    unused = [name for name in groups if name not in used]
    if unused:
        raise ProbeError(f"probes {', '.join(unused)} are declared and never defined by '* probe let'")
    text = rename_nodes("\n".join(body), instance, outside, flat)
    return text + ("\n" if deck_text.endswith("\n") else ""), chosen


def without_nets_under(text, path):
    """(deck text, dropped groups) without the groups on nets inside one instance.

    path is the bench's path to the instance, such as xdut.xbias; the probe
    lines name nets below the cell's instance, such as xbias.pref. A group
    with any line inside the instance is dropped whole, from its probe lines
    and from every '* probe let' line. A reader that replaces the instance
    by a stand-in (lugsize.checks.study's fixed bias) then drops the lines that use
    the dropped groups.
    """
    inside = path.lower().split(".", 1)[-1] + "."
    groups = declarations(text)
    dropped = {name for name, group in groups.items()
               if any(net.lower().startswith(inside) for _, terminals in group.lines for net in terminals.values())}
    kept = []
    for line in text.splitlines():
        stripped = line.strip()
        match = DECLARATION.match(stripped)
        if match and match[1].lower() in dropped and not SAVE_MARKER.match(stripped) and not LET_MARKER.match(stripped):
            continue
        marker = LET_MARKER.match(stripped)
        if marker:
            left = [name for name in marker[1].split() if name.lower() not in dropped]
            if not left:
                continue
            line = f"* probe let {' '.join(left)}"
        kept.append(line)
    return "\n".join(kept) + ("\n" if text.endswith("\n") else ""), sorted(dropped)


def declared(text):
    """True when a deck holds any probe line."""
    return any(ANY_PROBE.match(line.strip()) for line in text.splitlines())


def written(body, netlist_text):
    """A bench body with its probes written for the netlist; unchanged when it declares none.

    lugsize.benches.bench.compose takes this as its probes, so that a plain
    deck with probe lines is composed without bench importing this module.
    """
    if not declared(body):
        return body
    try:
        text, _ = resolve(body, netlist_text)
    except ProbeError as error:
        raise bench.BenchError(str(error)) from None
    return text


# -----------------------------------------------------------------------------
# Run
# -----------------------------------------------------------------------------
def subcells(netlist_text, folder=bench.ROOT / "cells"):
    """Schematics of the project cells the netlist instantiates and does not define.

    signoff's schematic of the resonator holds its opamps and bias; the
    project's own cells/resonator.spice does not, so a run outside signoff
    reads them from cells/, as lugsize.benches.bench does.
    """
    texts, text = [], netlist_text
    while True:
        cells = subcircuits(text)
        wanted = sorted({_node_words(line.split())[-1].lower() for _, body in cells.values() for line in body
                         if line[:1].lower() == "x" and len(_node_words(line.split())) > 1}
                        - set(cells))
        missing = [name for name in wanted if not KIT_DEVICE.match(name)]
        if not missing:
            return texts
        for name in missing:
            path = Path(folder) / f"{name}.spice"
            if not path.is_file():
                raise ProbeError(f"the netlist instantiates {name}, which it does not define and {path} does not hold")
            texts.append(path.read_text().rstrip("\n"))
        text = "\n".join([netlist_text, *texts])


def compose(deck, netlist_text, header_path, cell, support=None):
    """(deck text, {group: devices}): title, header include, netlist, resolved body."""
    text = Path(deck).read_text()
    lines = text.splitlines()
    if not lines or not lines[0].startswith("*"):
        raise ProbeError(f"{deck}: the first line must be a title comment")
    folder = [support] if support else []
    inner = subcells(netlist_text, *folder)
    support = bench.support_cells(text, "\n".join([netlist_text, *inner]), *folder)
    netlist = "\n".join([netlist_text.rstrip("\n"), *inner, *support])
    body, chosen = resolve("\n".join(lines[1:]) + "\n", netlist, cell)
    return "\n".join([lines[0], f".include {header_path}", netlist, body]), chosen


def run(deck, netlist, header, cell, folder):
    """Figures of one run, and {group: devices}."""
    text, chosen = compose(deck, Path(netlist).read_text(), header, cell)
    output = bench.run_deck(text, folder, Path(deck).stem)
    return bench.figures(output, bench.printed_names(deck)), chosen


def main(argv=None):
    options = bench.command_parser("bench with current probes by net").parse_args(argv)
    try:
        netlist, header, folder = bench.command_inputs(options)
        found, chosen = run(options.deck, netlist, header, options.cell, folder / "probe")
        for name, value in found.items():
            print(f"{name} = {value:.6g}")
        for name, devices in chosen.items():
            print(f"* probe {name}: {len(devices)} transistors")
    except (ProbeError, bench.BenchError, models.ModelError, OSError) as error:
        print(f"probe: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
