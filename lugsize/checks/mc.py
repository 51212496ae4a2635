# =============================================================================
# lugsize/checks/mc.py
# Resonator mismatch samples: f0 and q histograms
# =============================================================================
"""Histograms of signoff's mismatch samples of the resonator.

signoff sim draws, seeds and simulates the samples of the AC bench, on the
extracted resonator once it has a layout and on its schematic until then.
It writes each sample's f0_mc and q_mc and the nominal f0 and q to its
spec/values.csv, and this module reads them from there and nowhere else.
signoff judges the rows f0_mc, q_mc and f0_sigma in its own run. This module
judges none of them: it draws the figures as tables and histograms into
doc/mc.md and doc/mc_histogram.png.

A values.csv that is missing, lacks a sample or a nominal figure, or holds a
value that is not one finite number raises MonteCarloError, and nothing is
written. A signoff sim exit of 1 means that a row it judges was missed. The
document is then written all the same, and the exit code is 1.
"""

import argparse
import csv
import math
import re
import shlex
import statistics
import subprocess
import sys
import textwrap
from dataclasses import dataclass
from datetime import datetime, timezone
from pathlib import Path

from lugsize import spec
from lugsize.paths import relative

# -----------------------------------------------------------------------------
# Constants
# -----------------------------------------------------------------------------
ROOT      = Path(__file__).resolve().parents[2]
CONFIG    = "signoff/resonator.toml"
RUN       = ROOT / "build" / "mc" / "signoff"
LOG       = ROOT / "build" / "mc" / "sim.log"
DOCUMENT  = ROOT / "doc" / "mc.md"
PLOT      = ROOT / "doc" / "mc_histogram.png"
BENCH     = "reson_ac"
CORNER    = spec.load().typical.name
BINS      = 10
BAR_WIDTH = 40
COLUMNS   = {"row", "where", "value", "netlist"}
NETLISTS  = {"schematic": "schematic", "layout": "extracted"}
NUMBER    = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
SAMPLE    = re.compile(rf"{re.escape(CORNER)} sample (\d+)")


@dataclass(frozen=True)
class Figure:
    row:     str    # per-sample row of values.csv
    nominal: str    # the same figure without mismatch
    label:   str
    unit:    str
    digits:  int


FIGURES = (
    Figure("f0_mc", "f0", "f0", "MHz", 4),
    Figure("q_mc",  "q",  "q",  "",    1),
)


class MonteCarloError(Exception):
    """The samples cannot be run or read."""


@dataclass(frozen=True)
class Run:
    samples:  list    # {row: value} of sample 1 to N
    nominal:  dict    # {row: value} without mismatch
    netlist:  str     # schematic or layout, from values.csv


@dataclass(frozen=True)
class Spread:
    mean:     float
    sigma:    float
    least:    float
    greatest: float


# -----------------------------------------------------------------------------
# Running
# -----------------------------------------------------------------------------
def command(samples, jobs, run=RUN):
    """The signoff sim command line of N samples at the corner."""
    return ["signoff", "sim", CONFIG, BENCH, "--corner", CORNER, "--samples", str(samples),
            "-j", str(jobs), "--out", relative(run)]


def simulate(samples, jobs, run=RUN, log=LOG):
    """signoff sim's exit code and output, which is also written to log."""
    argv = command(samples, jobs, run)
    try:
        done = subprocess.run(argv, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    except OSError as error:
        raise MonteCarloError(f"{argv[0]}: {error}") from None
    Path(log).parent.mkdir(parents=True, exist_ok=True)
    Path(log).write_text(done.stdout)
    return done.returncode, done.stdout


def version():
    """signoff's version line."""
    try:
        done = subprocess.run(["signoff", "--version"], stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    except OSError as error:
        raise MonteCarloError(f"signoff: {error}") from None
    if done.returncode != 0 or not done.stdout.startswith("signoff "):
        raise MonteCarloError(f"signoff --version: {done.stdout.strip()!r}")
    return done.stdout.strip()


def corner(name=CORNER):
    """The specification's description of a corner."""
    try:
        entry = spec.load().corner(name)
    except spec.SpecError as error:
        raise MonteCarloError(f"corner {name}: {error}") from None
    return f"{name}: process {entry.process}, {entry.vdd:g} V, {entry.temp:g} C"


# -----------------------------------------------------------------------------
# Reading
# -----------------------------------------------------------------------------
def number(text, where):
    """One finite number as values.csv writes it."""
    if not NUMBER.fullmatch(text or "") or not math.isfinite(float(text)):
        raise MonteCarloError(f"{where}: value {text!r} is not one finite number")
    return float(text)


def read(run, count):
    """Sample 1 to count and the nominal figures, from the run's spec/values.csv."""
    path = Path(run) / "spec" / "values.csv"
    if not path.is_file():
        raise MonteCarloError(f"{relative(path)}: no values of a signoff sim run")
    sampled = {figure.row: {} for figure in FIGURES}
    nominal = {figure.nominal: [] for figure in FIGURES}
    netlists = set()
    with path.open(newline="") as handle:
        table = csv.DictReader(handle)
        if not COLUMNS <= set(table.fieldnames or ()):
            raise MonteCarloError(f"{relative(path)}: no {', '.join(sorted(COLUMNS))} columns")
        for line in table:
            row, where = line["row"], line["where"] or ""
            if row not in sampled and row not in nominal:
                continue
            place = f"{relative(path)}: {row} at {where!r}"
            if row in sampled:
                match = SAMPLE.fullmatch(where)
                if not match:
                    raise MonteCarloError(f"{place}: not a sample at {CORNER}")
                if int(match[1]) in sampled[row]:
                    raise MonteCarloError(f"{place}: listed twice")
                sampled[row][int(match[1])] = number(line["value"], place)
            elif where != CORNER:
                raise MonteCarloError(f"{place}: not the nominal run at {CORNER}")
            else:
                nominal[row].append(number(line["value"], place))
            netlists.add(line["netlist"])
    for row, found in sampled.items():
        if sorted(found) != list(range(1, count + 1)):
            raise MonteCarloError(f"{relative(path)}: {row} of samples {sorted(found) or 'none'}, not 1 to {count}")
    for row, found in nominal.items():
        if len(found) != 1:
            raise MonteCarloError(f"{relative(path)}: {len(found)} nominal values of {row}, not one")
    if len(netlists) != 1 or not netlists <= set(NETLISTS):
        raise MonteCarloError(f"{relative(path)}: netlist column {sorted(netlists)}, "
                              f"not one of {' or '.join(NETLISTS)}")
    samples = [{row: found[index] for row, found in sampled.items()} for index in range(1, count + 1)]
    return Run(samples, {row: found[0] for row, found in nominal.items()}, netlists.pop())


# -----------------------------------------------------------------------------
# Statistics
# -----------------------------------------------------------------------------
def spread(values):
    """Mean, sample sigma (n - 1, as signoff's sigma rows), least and greatest."""
    if len(values) < 2:
        raise MonteCarloError(f"{len(values)} values give no sigma")
    return Spread(statistics.fmean(values), statistics.stdev(values), min(values), max(values))


def bins(values, count=BINS):
    """(low, high, samples) of count equal bins from least to greatest, the last one closed."""
    least, greatest = min(values), max(values)
    if greatest == least:
        raise MonteCarloError(f"all {len(values)} samples are {least:g}: mismatch did not act")
    width = (greatest - least) / count
    tally = [0] * count
    for value in values:
        tally[min(int((value - least) / width), count - 1)] += 1
    return [(least + index * width, greatest if index == count - 1 else least + (index + 1) * width, tally[index])
            for index in range(count)]


# -----------------------------------------------------------------------------
# Document
# -----------------------------------------------------------------------------
def histogram_table(figure, rows):
    """Text histogram of one figure."""
    unit = f" ({figure.unit})" if figure.unit else ""
    scale = max(1.0, max(count for _, _, count in rows) / BAR_WIDTH)
    spans = [f"[{low:.{figure.digits}f}, {high:.{figure.digits}f}{']' if index == len(rows) - 1 else ')'}"
             for index, (low, high, _) in enumerate(rows)]
    head = f"Bin of {figure.label}{unit}"
    width = max(len(head), *map(len, spans))
    lines = [f"| {head:{width}s} | Samples | {'Histogram':{BAR_WIDTH}s} |",
             f"|{'-' * (width + 2)}|---------|{'-' * (BAR_WIDTH + 2)}|"]
    for span, (_, _, count) in zip(spans, rows):
        lines.append(f"| {span:{width}s} | {count:7d} | {'#' * round(count / scale):{BAR_WIDTH}s} |")
    return lines


def paragraph(text):
    """Text wrapped as the project's documents are."""
    return textwrap.wrap(text, 78)


def document(run, spreads, histograms, context):
    """The text of doc/mc.md."""
    count = len(run.samples)
    netlist = NETLISTS[run.netlist]
    nominal = ", ".join(f"{figure.label} {run.nominal[figure.nominal]:.{figure.digits}f}"
                        f"{' ' + figure.unit if figure.unit else ''}" for figure in FIGURES)
    lines = [
        "<!-- =============================================================================",
        "     doc/mc.md",
        "     Resonator mismatch samples: f0 and q",
        "     ============================================================================= -->",
        f"<!-- generated by lugsize.checks.mc ({context['make']}); do not edit -->",
        "",
        "# resonator: mismatch samples of f0 and q",
        "",
        "## 1. Run",
        "",
        *paragraph(f"This document and `doc/mc_histogram.png` were written by `lugsize.checks.mc`, run as "
                   f"`{context['make']}` on {context['day']}. signoff sim simulated {count} mismatch "
                   f"samples of the {netlist} resonator in the AC bench `benches/{BENCH}.sp`, and every "
                   "figure below is read from its `spec/values.csv`. signoff judges the rows f0_mc, "
                   "q_mc and f0_sigma in its own run, and this document judges none of them. The run "
                   "is described in the following table."),
        "",
        "| Item       | Value |",
        "|------------|-------|",
        f"| Command    | `{context['make']}`, which runs `{context['module']}` |",
        f"| Simulation | `{context['command']}` |",
        f"| Tool       | {context['version']} |",
        f"| Netlist    | {netlist} (values.csv netlist column: {run.netlist}) |",
        f"| Samples    | {count} |",
        f"| Corner     | {context['corner']} |",
        "| Seeds      | fixed by signoff sim, as the command gives no --seed |",
        f"| Nominal    | {nominal}, the same bench without mismatch |",
        "",
        "## 2. Summary",
        "",
        *paragraph("The spread of each figure over the samples is given in the following table. "
                   "Sigma is the sample standard deviation (n - 1), as signoff's sigma rows take it."),
        "",
        "| Figure   | Row   | Mean     | Sigma    | Least    | Greatest |",
        "|----------|-------|----------|----------|----------|----------|",
    ]
    for figure in FIGURES:
        stats = spreads[figure.row]
        label = f"{figure.label} ({figure.unit})" if figure.unit else figure.label
        lines.append(f"| {label:8s} | {figure.row:5s} "
                     f"| {stats.mean:8.{figure.digits}f} | {stats.sigma:8.{figure.digits}f} "
                     f"| {stats.least:8.{figure.digits}f} | {stats.greatest:8.{figure.digits}f} |")
    section = 3
    for figure in FIGURES:
        lines += ["", f"## {section}. Histogram of {figure.label}", "",
                  *paragraph(f"The {count} values of {figure.label} fall into {len(histograms[figure.row])} "
                             "equal bins from the least to the greatest, as the following table counts them."),
                  ""]
        lines += histogram_table(figure, histograms[figure.row])
        section += 1
    lines += ["", f"## {section}. Samples", "",
              *paragraph("Each sample's figures are listed in the following table."), "",
              "| Sample | f0 (MHz) | q       |",
              "|--------|----------|---------|"]
    for index, sample in enumerate(run.samples, start=1):
        lines.append(f"| {index:6d} | {sample['f0_mc']:8.4f} | {sample['q_mc']:7.1f} |")
    lines += ["", f"## {section + 1}. Plot", "",
              *paragraph("`doc/mc_histogram.png` draws the same bins, with the mean as a black line."), ""]
    return "\n".join(lines)


def plot(spreads, histograms, path, title):
    """The two histograms in one PNG."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot, ticker

    canvas, axes = pyplot.subplots(1, len(FIGURES), figsize=(10, 4))
    for axis, figure in zip(axes, FIGURES):
        rows, stats = histograms[figure.row], spreads[figure.row]
        axis.bar([low for low, _, _ in rows], [count for _, _, count in rows],
                 width=[high - low for low, high, _ in rows], align="edge", color="#4a7ab0", edgecolor="black")
        axis.axvline(stats.mean, color="black", label="mean")
        unit = f" ({figure.unit})" if figure.unit else ""
        axis.set_xlabel(f"{figure.label}{unit}")
        axis.set_ylabel("samples")
        axis.yaxis.set_major_locator(ticker.MaxNLocator(integer=True))
        axis.set_title(f"{figure.label}: mean {stats.mean:.{figure.digits}f}, sigma {stats.sigma:.{figure.digits}f}")
        axis.legend(fontsize=8)
    canvas.suptitle(title, fontsize=10)
    canvas.tight_layout()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    canvas.savefig(path, dpi=100, metadata={"Software": None})
    pyplot.close(canvas)


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m lugsize.checks.mc",
                                     description="histograms of signoff's mismatch samples of the resonator")
    parser.add_argument("--samples", type=int, required=True, help="mismatch samples, 2 or more")
    parser.add_argument("--jobs", type=int, default=4, help="signoff sim jobs")
    parser.add_argument("--run", default=str(RUN), help="signoff sim's output folder (default build/mc/signoff)")
    parser.add_argument("--doc", default=str(DOCUMENT), help="document written (default doc/mc.md)")
    parser.add_argument("--plot", default=str(PLOT), help="plot written (default doc/mc_histogram.png)")
    options = parser.parse_args(argv)
    if options.samples < 2 or options.jobs < 1:
        print("mc: --samples takes 2 or more and --jobs 1 or more", file=sys.stderr)
        return 2
    try:
        context = {"make":    f"make mc N={options.samples}",
                   "module":  shlex.join(["python", "-m", "lugsize.checks.mc", *(sys.argv[1:] if argv is None else argv)]),
                   "command": shlex.join(command(options.samples, options.jobs, options.run)),
                   "version": version(),
                   "corner":  corner(),
                   "day":     datetime.now(timezone.utc).strftime("%Y-%m-%d")}
        code, output = simulate(options.samples, options.jobs, options.run)
        if code not in (0, 1):
            tail = "\n".join(output.rstrip("\n").splitlines()[-3:])
            raise MonteCarloError(f"signoff sim exited {code}; see {relative(LOG)}:\n{tail}")
        run = read(options.run, options.samples)
        spreads = {figure.row: spread([sample[figure.row] for sample in run.samples]) for figure in FIGURES}
        histograms = {figure.row: bins([sample[figure.row] for sample in run.samples]) for figure in FIGURES}
        Path(options.doc).write_text(document(run, spreads, histograms, context))
        title = (f"{options.samples} mismatch samples of the resonator at {CORNER}, "
                 f"{NETLISTS[run.netlist]}; {context['make']}, {context['day']}")
        plot(spreads, histograms, options.plot, title)
    except MonteCarloError as error:
        print(f"mc: {error}", file=sys.stderr)
        return 1
    print(f"wrote {relative(options.doc)} and {relative(options.plot)}")
    if code == 1:
        print(f"mc: signoff sim exited 1, so a row it judges is missed; see {relative(LOG)}", file=sys.stderr)
    return code


if __name__ == "__main__":
    sys.exit(main())
