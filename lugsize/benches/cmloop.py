# =============================================================================
# lugsize/benches/cmloop.py
# Common-mode loop bench: break the CMFB net, run
# =============================================================================
"""Runs benches/otaN_cm.sp on a netlist whose CMFB loop is broken.

Under signoff the netlist and header come from $SIGNOFF_NETLIST and
$SIGNOFF_HEADER, and the run folder from $SIGNOFF_DIR. The cell's subcircuit is
copied as CELL_cmloop with two more ports, cmfb and cmfb_gate: every MOSFET
gate on net cmfb (or on its pieces, in an rc extraction) moves to cmfb_gate,
so the bench can inject between them.
"""

import re
import sys
from pathlib import Path

from lugsize.benches import bench
from lugsize.kit import models

# -----------------------------------------------------------------------------
# Constants
# -----------------------------------------------------------------------------
LOOP_NET   = "cmfb"
GATE_NET   = "cmfb_gate"
MOS_MODEL  = re.compile(r"fet", re.I)


class LoopError(Exception):
    """The netlist has no loop to break as the bench expects."""


# -----------------------------------------------------------------------------
# Netlist surgery
# -----------------------------------------------------------------------------
def _device_nodes(words):
    """Node positions of a MOSFET line: drain, gate, source, bulk."""
    if words[0][0].lower() not in "xm" or len(words) < 6:
        return None
    if not MOS_MODEL.search(words[5]):
        return None
    return 1, 2, 3, 4


def _on_loop(node):
    """Whether a node is net cmfb or, in an rc extraction, one of its pieces (cmfb__suffix)."""
    return node.lower() == LOOP_NET or re.fullmatch(rf"{LOOP_NET}__\w+", node, re.I) is not None


def break_loop(text, cell):
    """Netlist text with CELL_cmloop added, its CMFB gates on cmfb_gate.

    In an rc extraction the gates sit on pieces of cmfb; all of them move to
    cmfb_gate, which drops the wire resistance between the gates (a few ohms
    of metal), and the loop port is the piece the CMFB amplifier drives.
    """
    first, inside = bench.subcircuit(text, cell, LoopError)
    header = first.split()
    body = []
    moved = 0
    drivers = []
    for line in inside:
        words = line.split()
        nodes = _device_nodes(words) if words else None
        if nodes:
            if _on_loop(words[2]):
                words[2] = GATE_NET
                moved += 1
            drivers += [words[index] for index in (1, 3) if _on_loop(words[index])]
            line = " ".join(words)
        body.append(line)
    if not moved:
        raise LoopError(f"no MOSFET gate on net {LOOP_NET} in {cell}")
    if not drivers:
        raise LoopError(f"no MOSFET drives net {LOOP_NET} in {cell}")
    ports = header[2:]
    if any(port.lower() == GATE_NET or _on_loop(port) for port in ports):
        raise LoopError(f"{cell} already has a port on {LOOP_NET} or {GATE_NET}")
    driven = LOOP_NET if any(node.lower() == LOOP_NET for node in drivers) else sorted(set(drivers))[0]
    copy = [f".subckt {cell}_cmloop {' '.join(ports)} {driven} {GATE_NET}",
            f"* {cell} with {moved} gates moved from {LOOP_NET} to {GATE_NET} by lugsize.benches.cmloop",
            *body, f".ends {cell}_cmloop"]
    return text.rstrip("\n") + "\n\n" + "\n".join(copy) + "\n"


# -----------------------------------------------------------------------------
# Run
# -----------------------------------------------------------------------------
def compose(deck, netlist_text, header_path, cell, support=None):
    """Deck: title, header include, broken netlist, bench body."""
    lines = Path(deck).read_text().splitlines()
    if not lines or not lines[0].startswith("*"):
        raise LoopError(f"{deck}: the first line must be a title comment")
    if f"{cell}_cmloop" not in "\n".join(lines).lower():
        raise LoopError(f"{deck} does not instantiate {cell}_cmloop")
    broken = break_loop(netlist_text, cell)
    support = bench.support_cells("\n".join(lines), broken, *([support] if support else []))
    return "\n".join([lines[0], f".include {header_path}", broken, *support, *lines[1:]]) + "\n"


def run(deck, netlist, header, cell, folder):
    """Figures of one common-mode loop run."""
    text = compose(deck, Path(netlist).read_text(), header, cell)
    output = bench.run_deck(text, folder, Path(deck).stem)
    return bench.figures(output, bench.printed_names(deck))


def main(argv=None):
    options = bench.command_parser("common-mode loop bench").parse_args(argv)
    try:
        netlist, header, folder = bench.command_inputs(options)
        for name, value in run(options.deck, netlist, header, options.cell, folder / "cmloop").items():
            print(f"{name} = {value:.6g}")
    except (LoopError, bench.BenchError, models.ModelError) as error:
        print(f"cmloop: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
