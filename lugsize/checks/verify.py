# =============================================================================
# lugsize/checks/verify.py
# Rerun the winner's benches in plain ngspice
# =============================================================================
"""The separate testbench script of `make verify`.

Every bench of the benches folder runs on the cells folder's schematics at
every signed-off corner, as signoff runs it, through this module's own
runner and parser. A deck bench is its title line, the corner's model
include, every cell and its body, run in batch ngspice. A command bench runs
as the shell command of its [[bench]] entry in signoff/resonator.toml, from
the project's root, with SIGNOFF_NETLIST, SIGNOFF_HEADER, SIGNOFF_DIR and
the corner's variables set as signoff sets them. Its command names the deck
as benches/NAME.sp, and that word is replaced by the folder's own copy. Each
run has its own folder RUNS/BENCH_CORNER, and at most --jobs run at once.

A run's figures are its lines `name = number`. The run is void on an ngspice
error, a failed measure, a figure its deck prints that the run does not, a
figure printed twice with unlike values, a figure that is not a finite
number, and a command's non-zero exit. Every figure of the winner record is
compared with its rerun:

    name ends in _deg    absolute 0.5, a phase in degrees
    name ends in _pct    absolute 0.5, already a percentage, often near zero
    transistors          exact, a count
    any other            0.5 % of the recorded value

The exit is 1 on any disagreement, on a recorded figure the run does not
print, on a bench or corner the record lacks, on a void run and on a missing
or garbled record. This script shares no code with the optimiser's evaluator
or the bench runners: of the project it imports the kit alone.
"""

import argparse
import json
import math
import os
import re
import shlex
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from lugsize import spec
from lugsize.kit import models

# -----------------------------------------------------------------------------
# Constants
# -----------------------------------------------------------------------------
ROOT          = Path(__file__).resolve().parents[2]
WINNER        = ROOT / "design" / "winner.json"
CELLS         = ROOT / "cells"
BENCHES       = ROOT / "benches"
RUNS          = ROOT / "build" / "verify"
SIGNOFF       = ROOT / "signoff" / "resonator.toml"
JOBS          = max(1, min(4, os.cpu_count() or 1))
RELATIVE      = 0.005
PHASE_DEG     = 0.5
PERCENT       = 0.5
COUNTS        = ("transistors",)
SAME_VALUE    = 1e-6                    # a figure printed twice, relative
NUMBER        = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
ASSIGNMENT    = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*(\S+)\s*$", re.I)
PRINTED       = re.compile(r"^\s*print\s+([a-z_][a-z0-9_]*)\s*$", re.I | re.M)
FAILED        = (re.compile(r"^\s*error:\s*measure\s+(\S+)", re.I),
                 re.compile(r"^\s*\.?meas(?:ure)?\s+\w+\s+(\S+).*\bfailed!", re.I),
                 re.compile(r"^\s*(\w+)\s*=\s*failed\s*$", re.I))
# a singular matrix alone is a warning that ngspice recovers from
ERROR         = re.compile(r"^\s*(?:error|fatal)\b|simulation\(s\) aborted|interrupted due to error|timestep too small|"
                           r"no such command|unable to open|too (?:few|many) parameters|"
                           r"could not find a valid modelname|^\s*undefined parameter|solution failed|no convergence",
                           re.I)


class VerifyError(Exception):
    """The record or the benches can't be compared."""


class RunError(Exception):
    """A run failed or printed no figures to compare."""


@dataclass(frozen=True)
class Bench:
    name:    str
    deck:    Path
    command: str = ""                   # shell command of a command bench, its deck word replaced
    cell:    str = ""


@dataclass(frozen=True)
class Case:
    bench:    Bench
    corner:   str
    recorded: dict


# -----------------------------------------------------------------------------
# Tolerances
# -----------------------------------------------------------------------------
def tolerance(name):
    """(kind, limit) of a figure: absolute, relative or exact."""
    if name in COUNTS:
        return "exact", 0
    if name.endswith("_deg"):
        return "absolute", PHASE_DEG
    if name.endswith("_pct"):
        return "absolute", PERCENT
    return "relative", RELATIVE


def _number(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise VerifyError(f"{name}: {value!r} is not a finite number")
    return value


def difference(name, recorded, measured):
    """Measured less recorded, over the recorded value for a relative figure."""
    recorded, measured = _number(name, recorded), _number(name, measured)
    kind, _ = tolerance(name)
    if kind != "relative":
        return measured - recorded
    if recorded == 0:
        return 0.0 if measured == 0 else math.inf
    return (measured - recorded) / abs(recorded)


def agree(name, recorded, measured):
    """True when a rerun figure matches its record within the figure's tolerance."""
    kind, limit = tolerance(name)
    if kind == "exact":
        return _number(name, recorded) == _number(name, measured)
    return abs(difference(name, recorded, measured)) <= limit


# -----------------------------------------------------------------------------
# Record
# -----------------------------------------------------------------------------
def load(path):
    """The winner record, with its figures table checked for shape."""
    path = Path(path)
    if not path.is_file():
        raise VerifyError(f"{path}: no winner record")
    try:
        record = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise VerifyError(f"{path}: not JSON: {error}") from None
    if not isinstance(record, dict):
        raise VerifyError(f"{path}: the record is not a JSON object")
    table = record.get("figures")
    if not isinstance(table, dict) or not table:
        raise VerifyError(f"{path}: no \"figures\" table")
    for corner, held in table.items():
        if not isinstance(held, dict):
            raise VerifyError(f"{path}: figures.{corner} is not a table of benches")
        for name, found in held.items():
            if not isinstance(found, dict) or not found:
                raise VerifyError(f"{path}: figures.{corner}.{name} holds no figures")
            for figure, value in found.items():
                _number(f"{path}: figures.{corner}.{name}.{figure}", value)
    return record


def cases(record, corners, benches):
    """One case per bench and corner, with its recorded figures.

    Study and temperature conditions in the record are skipped. Any other condition that is
    not a signed-off corner is refused: the limits have changed since the
    record was written.
    """
    table = record["figures"]
    signed = spec.load().corner_names
    unknown = sorted(set(table) - set(signed) - set(spec.load().condition_names))
    if unknown:
        raise VerifyError(f"the record holds {', '.join(unknown)}, which the limits do not sign off")
    names = {entry.name for entry in benches}
    found = []
    for corner in corners:
        if corner not in table:
            raise VerifyError(f"the record has no corner {corner}")
        missing = sorted(names - set(table[corner]))
        if missing:
            raise VerifyError(f"the record has no {', '.join(missing)} at {corner}")
        extra = sorted(set(table[corner]) - names)
        if extra:
            raise VerifyError(f"the record holds {', '.join(extra)} at {corner}, which has no deck to rerun")
        found.extend(Case(entry, corner, table[corner][entry.name]) for entry in benches)
    return found


# -----------------------------------------------------------------------------
# Benches
# -----------------------------------------------------------------------------
def _signoff(path):
    try:
        return tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise VerifyError(f"{path}: can't read it: {error}") from None


def cell_files(folder, signoff=SIGNOFF):
    """The netlists of the folder, which must hold every cell of the library.

    The command benches read a cell the deck needs but is not given from the
    project's cells/, so a short folder would run partly on other cells.
    """
    files = sorted(Path(folder).glob("*.spice"))
    names = _signoff(signoff).get("library", {}).get("cells", [])
    missing = [name for name in names if name not in {path.stem for path in files}]
    if missing or not files:
        raise VerifyError(f"{folder}: no netlist of {', '.join(missing) or 'any cell'}")
    return files


def benches(folder, signoff=SIGNOFF):
    """Every deck of a folder, as its signoff entry runs it."""
    decks = sorted(Path(folder).glob("*.sp"))
    if not decks:
        raise VerifyError(f"{folder}: no bench decks")
    entries = {entry.get("name"): entry for entry in _signoff(signoff).get("bench", [])}
    found = []
    for deck in decks:
        entry = entries.get(deck.stem)
        if entry is None:
            raise VerifyError(f"{deck}: {Path(signoff).name} has no bench {deck.stem}")
        if "deck" in entry:
            found.append(Bench(deck.stem, deck))
            continue
        command, cell = entry.get("command"), entry.get("cell")
        if not isinstance(command, str) or not command.strip() or not isinstance(cell, str) or not cell:
            raise VerifyError(f"{deck}: signoff's bench {deck.stem} is neither a deck nor a command with its cell")
        word = re.compile(rf"(?<!\S)benches/{re.escape(deck.name)}(?!\S)")
        if len(word.findall(command)) != 1:
            raise VerifyError(f"{deck}: the command {command!r} does not name benches/{deck.name} once, "
                              f"so it can't run this folder's copy")
        path = deck.resolve()
        shown = path.relative_to(ROOT) if path.is_relative_to(ROOT) else path
        found.append(Bench(deck.stem, deck, word.sub(lambda _: shlex.quote(str(shown)), command), cell))
    return found


# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------
def printed(deck):
    """Names that a deck prints with `print NAME`, in order."""
    try:
        names = [name.lower() for name in PRINTED.findall(Path(deck).read_text())]
    except (OSError, UnicodeDecodeError) as error:
        raise RunError(f"{deck}: can't read it: {error}") from None
    if not names:
        raise RunError(f"{deck}: prints no figure")
    return names


def _failed(line):
    for pattern in FAILED:
        match = pattern.match(line)
        if match:
            return match[1].lower()
    return None


def read(output, expected=()):
    """{name: value} of a run's `name = number` lines; raise RunError on any fault."""
    lines = output.splitlines()
    failed = sorted({name for name in map(_failed, lines) if name})
    if failed:
        raise RunError(f"failed measures: {', '.join(failed)}")
    errors = [line.strip() for line in lines if ERROR.search(line)]
    if errors:
        raise RunError(f"ngspice reported: {errors[0]}")
    found = {}
    for line in lines:
        match = ASSIGNMENT.match(line)
        if not match:
            continue
        name, text = match[1].lower(), match[2]
        if not NUMBER.fullmatch(text):
            raise RunError(f"garbled figure: {line.strip()}")
        value = float(text)
        if not math.isfinite(value):
            raise RunError(f"{name} = {text} is not finite")
        if name in found and not math.isclose(found[name], value, rel_tol=SAME_VALUE):
            raise RunError(f"{name} printed as {found[name]:g} and as {value:g}")
        found[name] = value
    missing = [name for name in expected if name not in found]
    if missing:
        raise RunError(f"no figure printed for {', '.join(missing)}")
    return found


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------
def compose(deck, cells, corner):
    """Deck text: title, corner include, every cell, bench body, as signoff composes a deck bench."""
    lines = Path(deck).read_text().splitlines()
    if not lines or not lines[0].startswith("*"):
        raise RunError(f"{deck}: the first line must be a title comment")
    texts = [Path(path).read_text() for path in cells]
    return "\n".join([lines[0], f".include {models.include_path(corner)}", *texts, "\n".join(lines[1:])]) + "\n"


def run_deck(text, folder, name):
    """ngspice's output of one deck, run in its own folder."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=models.spice_environment(folder),
                              capture_output=True, text=True)
    except FileNotFoundError:
        raise RunError("ngspice is not on PATH") from None
    output = done.stdout + "\n" + done.stderr
    (folder / f"{name}.out").write_text(output)
    if done.returncode != 0:
        raise RunError(f"ngspice exited {done.returncode} in {folder}")
    return output


def netlist(cells, cell, folder):
    """One netlist of the cell and every other cell, written to the run folder.

    The command benches read a cell the netlist does not define from the
    project's cells/, so the other cells go in beside it to keep the whole
    run on the --cells folder.
    """
    own = [path for path in cells if path.stem == cell]
    if not own:
        raise RunError(f"no netlist {cell}.spice among the cells")
    folder.mkdir(parents=True, exist_ok=True)
    texts = [path.read_text().rstrip("\n") for path in own + [path for path in cells if path.stem != cell]]
    combined = folder / "cells.spice"
    combined.write_text("\n\n".join(texts) + "\n")
    return combined


def command_environment(corner, netlist_path, header, folder):
    """The variables signoff sets for a command bench at one corner."""
    point = spec.load().corner(corner)
    return dict(os.environ,
                SIGNOFF_CORNER=point.name,
                SIGNOFF_PROCESS=point.process,
                SIGNOFF_VDD=f"{point.vdd:g}",
                SIGNOFF_TEMP=f"{point.temp:g}",
                SIGNOFF_SEED="",        # nominal run, no mismatch sample
                SIGNOFF_NETLIST=str(Path(netlist_path).resolve()),
                SIGNOFF_HEADER=str(Path(header).resolve()),
                SIGNOFF_DIR=str(Path(folder).resolve()),
                OMP_NUM_THREADS="1",
                OPENBLAS_NUM_THREADS="1")


def run_command(entry, corner, cells, folder):
    """Figures that a command bench prints at one corner."""
    folder = Path(folder)
    path = netlist(cells, entry.cell, folder)
    environment = command_environment(corner, path, models.include_path(corner), folder)
    try:
        done = subprocess.run(["bash", "-e", "-o", "pipefail", "-c", entry.command], cwd=ROOT, env=environment,
                              capture_output=True, text=True)
    except FileNotFoundError:
        raise RunError("bash is not on PATH") from None
    (folder / "command.log").write_text(done.stdout + "\n" + done.stderr)
    if done.returncode != 0:
        last = (done.stderr.strip().splitlines() or ["no message"])[-1]
        raise RunError(f"the command of {entry.name} exited {done.returncode}: {last}")
    return read(done.stdout, printed(entry.deck))


def run(case, cells, folder):
    """(figures, error) of one case; error is None when the run gave figures."""
    entry, corner = case.bench, case.corner
    folder = Path(folder) / f"{entry.name}_{corner}"
    try:
        if entry.command:
            return run_command(entry, corner, cells, folder), None
        output = run_deck(compose(entry.deck, cells, corner), folder, entry.name)
        return read(output, printed(entry.deck)), None
    except (RunError, models.ModelError, OSError, UnicodeDecodeError) as error:
        return {}, str(error)


def run_all(found, cells, folder, jobs):
    """{(bench, corner): (figures, error)} of every case, at most jobs at once."""
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        results = pool.map(lambda case: run(case, cells, folder), found)
        return {(case.bench.name, case.corner): result for case, result in zip(found, results)}


# -----------------------------------------------------------------------------
# Report
# -----------------------------------------------------------------------------
def _shown(value):
    return "-" if value is None else f"{value:.6g}"


def _difference_shown(name, recorded, measured):
    if measured is None:
        return "-"
    change = difference(name, recorded, measured)
    if tolerance(name)[0] == "relative":
        return f"{100 * change:+.3f} %"
    return f"{change:+.4g}"


def report(found, results, stream=None):
    """Print one line per figure and a summary; return the count of faults."""
    stream = stream or sys.stdout
    print(f"{'bench':12s} {'corner':6s} {'figure':22s} {'recorded':>14s} {'measured':>14s} {'change':>10s}  verdict",
          file=stream)
    figures = differ = missing = failed = 0
    for case in found:
        measured, error = results[(case.bench.name, case.corner)]
        if error is not None:
            failed += 1
            print(f"{case.bench.name:12s} {case.corner:6s} run failed: {error}", file=stream)
            continue
        for name, recorded in case.recorded.items():
            figures += 1
            value = measured.get(name)
            if value is None:
                verdict = "MISSING"
                missing += 1
            elif agree(name, recorded, value):
                verdict = "agree"
            else:
                verdict = "DIFFER"
                differ += 1
            print(f"{case.bench.name:12s} {case.corner:6s} {name:22s} {_shown(recorded):>14s} {_shown(value):>14s} "
                  f"{_difference_shown(name, recorded, value):>10s}  {verdict}", file=stream)
    corners = ", ".join(dict.fromkeys(case.corner for case in found))
    faults = differ + missing + failed
    if faults:
        print(f"verify: FAIL at {corners}: {differ} of {figures} figures differ, {missing} missing, "
              f"{failed} of {len(found)} runs failed", file=stream)
    else:
        print(f"verify: PASS at {corners}: all {figures} figures of {len(found)} runs agree", file=stream)
    return faults


def main(argv=None):
    parser = argparse.ArgumentParser(description="rerun the winner's benches in plain ngspice and compare")
    parser.add_argument("--winner", default=str(WINNER), help="winner record")
    parser.add_argument("--cells", default=str(CELLS), help="folder of the schematic cells")
    parser.add_argument("--benches", default=str(BENCHES), help="folder of the bench decks")
    parser.add_argument("--corners", nargs="+", default=None, help="signed-off corners to run; all by default")
    parser.add_argument("--runs", default=str(RUNS), help="folder of the run folders")
    parser.add_argument("--jobs", type=int, default=JOBS, help="runs at once")
    options = parser.parse_args(argv)
    if options.jobs < 1:
        parser.error("--jobs must be at least 1")
    try:
        record = load(options.winner)
        signed = spec.load().corner_names
        corners = options.corners or signed
        unknown = [corner for corner in corners if corner not in signed]
        if unknown:
            raise VerifyError(f"{', '.join(unknown)}: not a signed-off corner ({', '.join(signed)})")
        found = cases(record, corners, benches(options.benches))
        cells = cell_files(options.cells)
        # write the includes here, not in the threads, which would race on them
        models.ensure_includes([spec.load().corner(corner) for corner in corners])
    except (VerifyError, models.ModelError) as error:
        print(f"verify: {error}", file=sys.stderr)
        return 1
    results = run_all(found, cells, options.runs, options.jobs)
    return 1 if report(found, results) else 0


if __name__ == "__main__":
    sys.exit(main())
