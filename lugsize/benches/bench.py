# =============================================================================
# lugsize/benches/bench.py
# Run a bench deck on schematic cells in ngspice
# =============================================================================
"""Plain ngspice runs of the project's benches with the per-corner includes.

A deck is its title line, the corner's model include, the cell netlists and
the bench body. Figures are the lines `name = number` that the bench prints.
A failed run, a failed measure or an unparsed figure raises BenchError.
"""

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

from lugsize import spec
from lugsize.kit import models

# -----------------------------------------------------------------------------
# Constants
# -----------------------------------------------------------------------------
ROOT        = Path(__file__).resolve().parents[2]
RUN_DIR     = ROOT / "build" / "runs"
STEP_LIMIT  = 200000
NUMBER      = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE_LINE = re.compile(rf"^\s*([a-z_][a-z0-9_]*)\s*=\s*({NUMBER})\s*$", re.I)
# A singular matrix alone is no failure: ngspice answers it by cutting the
# step or by stepping gmin, and an analysis that still fails prints an error,
# a failed solution or an abort, which these lines catch
ERROR_LINE  = re.compile(r"^\s*(error\b|fatal\b)|simulation\(s\) aborted|interrupted due to error|timestep too small|"
                         r"no such command|unable to open|too (few|many) parameters|could not find a valid modelname|"
                         r"^undefined parameter|solution failed|no convergence", re.I)
PROBE_LINE  = re.compile(r"^\*\s*probe\b", re.I)
FAILED_LINE = re.compile(r"^\s*(?:error: measure\s+(\S+)|\.?meas(?:ure)?\s+\w+\s+(\S+).*failed!)|^\s*(\w+)\s*=\s*failed\s*$",
                         re.I)


class BenchError(Exception):
    """A bench could not run or gave no usable figure."""


# -----------------------------------------------------------------------------
# Deck
# -----------------------------------------------------------------------------
def compose(bench, cells, corner, model_folder=models.MODEL_DIR, text=None, probes=None):
    """Deck text: title, corner include, cells, bench body.

    A project cell the bench instantiates but cells does not give is read
    from cells/, as the opamp benches' bias cell is. text, when given, stands
    for the bench file's own text. probes, when given, writes a body's probe
    lines for the composed cells (lugsize.benches.probe.written); a body with
    probe lines and no probes is refused, since ngspice would read them as
    comments and fail later on the currents they define.
    """
    bench = Path(bench)
    if text is None:
        if not bench.is_file():
            raise BenchError(f"{bench}: no bench")
        text = bench.read_text()
    lines = text.splitlines()
    if not lines or not lines[0].startswith("*"):
        raise BenchError(f"{bench}: the first line must be a title comment")
    include = models.include_path(corner, model_folder)
    parts = [lines[0], f".include {include}"]
    for cell in cells:
        cell = Path(cell)
        if not cell.is_file():
            raise BenchError(f"{cell}: no cell netlist")
        parts.append(cell.read_text())
    parts.extend(support_cells(text, "\n".join(parts)))
    body = "\n".join(lines[1:])
    if probes is not None:
        try:
            body = probes(body, "\n".join(parts[2:]))
        except BenchError as error:
            raise BenchError(f"{bench}: {error}") from None
    elif any(PROBE_LINE.match(line.strip()) for line in lines[1:]):
        raise BenchError(f"{bench}: the body declares probes; compose it with lugsize.benches.probe.written")
    parts.append(body)
    return "\n".join(parts) + "\n"


def run_deck(text, folder, name="deck", steps=STEP_LIMIT):
    """Run one deck in its own folder; return ngspice's output."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    environment = models.spice_environment(folder)
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment,
                              capture_output=True, text=True)
    except FileNotFoundError:
        raise BenchError("ngspice is not on PATH") from None
    output = done.stdout + "\n" + done.stderr
    (folder / f"{name}.out").write_text(output)
    problems = [line.strip() for line in output.splitlines() if ERROR_LINE.search(line)]
    if done.returncode != 0 or problems:
        raise BenchError(f"ngspice failed in {folder}: {problems[:3] or ['exit code ' + str(done.returncode)]}")
    return output


# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------
def figures(output, expected=()):
    """{name: value} of the printed figures; raise on a failed or missing one."""
    failed = []
    for line in output.splitlines():
        match = FAILED_LINE.match(line)
        if match:
            failed.append((match[1] or match[2] or match[3]).lower())
    if failed:
        raise BenchError(f"failed measures: {', '.join(sorted(set(failed)))}")
    found = {}
    for line in output.splitlines():
        match = FIGURE_LINE.match(line)
        if match:
            value = float(match[2])
            if not math.isfinite(value):
                raise BenchError(f"{match[1]} is not finite")
            name = match[1].lower()
            # a figure both measured and printed must agree
            if name in found and not math.isclose(found[name], value, rel_tol=1e-6, abs_tol=1e-12):
                raise BenchError(f"{name} printed as {found[name]:g} and as {value:g}")
            found[name] = value
    missing = [name for name in expected if name not in found]
    if missing:
        raise BenchError(f"no figure printed for {', '.join(missing)}")
    return found


def net_of(node):
    """The net of one piece of an rc extraction (NET__suffix), or the node itself."""
    return node.split("__", 1)[0]


def logical_lines(text):
    """Lines with '+' continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subcircuit(text, cell, error=BenchError):
    """(.subckt line, body lines) of one cell, continuations joined."""
    lines = logical_lines(text)
    start = next((index for index, line in enumerate(lines)
                  if re.match(rf"\s*\.subckt\s+{re.escape(cell)}(\s|$)", line, re.I)), None)
    if start is None:
        raise error(f"no subcircuit {cell} in the netlist")
    end = next((index for index in range(start + 1, len(lines)) if re.match(r"\s*\.ends\b", lines[index], re.I)), None)
    if end is None:
        raise error(f"subcircuit {cell} has no .ends")
    return lines[start], lines[start + 1:end]


def support_cells(deck_text, netlist_text, folder=ROOT / "cells"):
    """Schematics of the project cells a bench instantiates beside the netlist.

    A command bench gets only its own cell from signoff; any other project
    cell it instantiates (the opamp benches' bias cell) is read from
    cells/. Kit devices come with the model header and are skipped.
    """
    defined = {name.lower() for name in re.findall(r"(?im)^\s*\.subckt\s+(\S+)", netlist_text)}
    texts = []
    for line in logical_lines(deck_text):
        if line[:1].lower() != "x":
            continue
        names = [word for word in line.split()[1:] if "=" not in word]
        cell = names[-1].lower() if names else ""
        if not cell or cell.startswith("sky130_fd_pr__") or cell in defined:
            continue
        path = Path(folder) / f"{cell}.spice"
        if not path.is_file():
            raise BenchError(f"the bench instantiates {cell}, which has no schematic {path}")
        texts.append(path.read_text().rstrip("\n"))
        defined.add(cell)
    return texts


def printed_in(text):
    """Names that a deck's text prints with `print NAME`, in order."""
    return [name.lower() for name in re.findall(r"(?m)^\s*print\s+([a-z_][a-z0-9_]*)\s*$", text, re.I)]


def printed_names(bench):
    """Names that a bench prints with `print NAME`, in order."""
    names = printed_in(Path(bench).read_text())
    if not names:
        raise BenchError(f"{bench}: prints no figure")
    return names


def simulate(bench, cells, corner, folder=None, probes=None):
    """Figures of one bench at one corner on schematic cells."""
    bench = Path(bench)
    folder = Path(folder or RUN_DIR / f"{bench.stem}_{corner}")
    output = run_deck(compose(bench, cells, corner, probes=probes), folder, bench.stem)
    return figures(output, printed_names(bench))


# -----------------------------------------------------------------------------
# Command benches
# -----------------------------------------------------------------------------
def command_parser(description):
    """Arguments of a bench that signoff runs as a command."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("deck")
    parser.add_argument("--cell", required=True)
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--corner", default=spec.load().typical.name,
                        help="corner of the project's include when no header is given")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    return parser


def command_inputs(options):
    """Netlist, model header and run folder of a command bench."""
    netlist = Path(options.netlist or ROOT / "cells" / f"{options.cell}.spice")
    if not netlist.is_file():
        raise BenchError(f"{netlist}: no netlist")
    header = Path(options.header) if options.header else models.include_path(options.corner)
    if not header.is_file():
        raise BenchError(f"{header}: no header")
    folder = Path(options.folder or RUN_DIR / f"{Path(options.deck).stem}_{options.corner}")
    return netlist, header.resolve(), folder


def main(argv=None):
    parser = argparse.ArgumentParser(description="run a bench on schematic cells")
    parser.add_argument("bench")
    parser.add_argument("--corner", default=spec.load().typical.name)
    parser.add_argument("--cells", nargs="*", default=None)
    options = parser.parse_args(argv)
    cells = options.cells if options.cells is not None else sorted(str(path) for path in (ROOT / "cells").glob("*.spice"))
    try:
        for name, value in simulate(options.bench, cells, options.corner).items():
            print(f"{name} = {value:.6g}")
    except (BenchError, models.ModelError) as error:
        print(f"bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
