# =============================================================================
# lugsize/mc.py
# Resonator mismatch samples: f0 and q histograms
# =============================================================================
"""Runs the resonator's AC bench over N mismatch samples through signoff sim.

    python -m lugsize.mc --samples 40 [--jobs 4] [--doc doc/mc.md] [--plot doc/mc_histogram.png]

signoff sim draws the samples, seeds them and simulates them, on the
extracted resonator once it has a layout and on its schematic until then; it
prints only each figure's spread. Each sample's f0_mhz and q are therefore
read from that sample's own ngspice log, its seed from its deck, and both are
compared with signoff's spec/values.csv, whose netlist column names the
netlist judged. A sample with no figure, a garbled or doubled one, a missing
folder, a failed run or a disagreement with values.csv raises MonteCarloError;
nothing is skipped or read as zero. The document and the plot are written
from the figures read, and a sample outside a binding row's limits makes the
exit code 1 once they are written.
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
import tomllib
from dataclasses import dataclass
from datetime import datetime, timezone
from pathlib import Path

from lugsize import corners
from lugsize.paths import relative

# -----------------------------------------------------------------------------
# Constants
# -----------------------------------------------------------------------------
ROOT      = Path(__file__).resolve().parent.parent
CONFIG    = "signoff/resonator.toml"
LIMITS    = ROOT / "signoff" / "resonator.limits.toml"
RUN       = ROOT / "build" / "mc" / "signoff"
LOG       = ROOT / "build" / "mc" / "sim.log"
DOCUMENT  = ROOT / "doc" / "mc.md"
PLOT      = ROOT / "doc" / "mc_histogram.png"
BENCH     = "reson_ac"
CORNER    = "tt"
BINS      = 10
BAR_WIDTH = 40
AGREEMENT = 1e-12   # under one unit of the log's tenth digit
NUMBER    = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
SEED_LINE = re.compile(r"^\.option\s+seed\s*=\s*(\d+)\b", re.I | re.M)
MISMATCH  = re.compile(r"^\.param\s+mc_mm_switch\s*=\s*1\s*$", re.I | re.M)
LAST_LINE = re.compile(r"^Not a sign-off\. (Schematic of (?P<cells>.+)|Extracted netlists); runs in \S+$")


@dataclass(frozen=True)
class Figure:
    name:   str    # as the bench prints it
    row:    str    # per-sample row of the limits file
    label:  str
    unit:   str
    digits: int


FIGURES = (
    Figure("f0_mhz", "f0_mc", "f0", "MHz", 4),
    Figure("q",      "q_mc",  "q",  "",    1),
)
SPREAD_ROW = "f0_sigma"


class MonteCarloError(Exception):
    """The samples cannot be run, read or judged."""


@dataclass(frozen=True)
class Limit:
    row:     str
    figure:  str
    minimum: float = None
    maximum: float = None
    stretch: bool  = False
    samples: int   = 0

    def holds(self, value):
        return ((self.minimum is None or value >= self.minimum)
                and (self.maximum is None or value <= self.maximum))

    def text(self, unit=""):
        return corners.bound_text(self.minimum, self.maximum, unit)


@dataclass(frozen=True)
class Sample:
    number: int
    seed:   int
    values: dict


@dataclass(frozen=True)
class Run:
    samples:  list
    nominal:  dict
    netlist:  str     # schematic or layout, from values.csv
    judged:   str     # signoff sim's own words


@dataclass(frozen=True)
class Spread:
    mean:     float
    sigma:    float
    least:    float
    greatest: float


# -----------------------------------------------------------------------------
# Limits
# -----------------------------------------------------------------------------
def limits(path=LIMITS):
    """{row: Limit} of the rows of FIGURES and SPREAD_ROW."""
    path = Path(path)
    try:
        rows = {row.get("name"): row for row in tomllib.loads(path.read_text()).get("spec", [])}
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise MonteCarloError(f"{relative(path)}: {error}") from None
    wanted = [(figure.row, f"{BENCH}.{figure.name}") for figure in FIGURES] + [(SPREAD_ROW, f"{BENCH}.f0_mhz")]
    found = {}
    for name, quantity in wanted:
        row = rows.get(name)
        if row is None:
            raise MonteCarloError(f"{relative(path)}: no [[spec]] row {name}")
        if row.get("figure") != quantity:
            raise MonteCarloError(f"{relative(path)}: row {name} judges {row.get('figure')!r}, not {quantity}")
        if "min" not in row and "max" not in row:
            raise MonteCarloError(f"{relative(path)}: row {name} has no min or max")
        found[name] = Limit(name, quantity, row.get("min"), row.get("max"), bool(row.get("stretch")),
                            int(row.get("samples", 0)))
    if found[SPREAD_ROW].maximum is None:
        raise MonteCarloError(f"{relative(path)}: row {SPREAD_ROW} has no max")
    return found


def corner(name=CORNER, path=LIMITS):
    """The limits file's description of a corner."""
    try:
        for entry in tomllib.loads(Path(path).read_text()).get("corner", []):
            if entry.get("name") == name:
                return f"{name}: process {entry['process']}, {entry['vdd']:g} V, {entry['temp']:g} C"
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as error:
        raise MonteCarloError(f"{relative(path)}: corner {name}: {error}") from None
    raise MonteCarloError(f"{relative(path)}: no [[corner]] {name}")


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


# -----------------------------------------------------------------------------
# Reading
# -----------------------------------------------------------------------------
def figure(text, name, where):
    """The one value printed as 'name = number' in a log; a line printed twice must agree."""
    pattern = re.compile(rf"^\s*{re.escape(name)}\s*=(.*)$", re.I | re.M)
    lines = [match[1].strip() for match in pattern.finditer(text)]
    if not lines:
        raise MonteCarloError(f"{where}: no line '{name} = number' was printed")
    values = []
    for words in lines:
        if not re.fullmatch(NUMBER, words) or not math.isfinite(float(words)):
            raise MonteCarloError(f"{where}: {name} = {words!r} is not one finite number")
        values.append(float(words))
    if len(set(values)) > 1:
        raise MonteCarloError(f"{where}: {name} was printed {len(values)} times with different values")
    return values[0]


def seed(deck_text, where):
    """The ngspice seed of a sample's deck, which must also switch mismatch on."""
    seeds = SEED_LINE.findall(deck_text)
    if len(seeds) != 1:
        raise MonteCarloError(f"{where}: the deck sets {len(seeds)} seeds, not one")
    if not MISMATCH.search(deck_text):
        raise MonteCarloError(f"{where}: the deck does not switch mismatch on (MC_MM_SWITCH=1)")
    return int(seeds[0])


def read_file(path):
    try:
        return Path(path).read_text()
    except OSError:
        raise MonteCarloError(f"{relative(path)}: missing") from None


def samples(run, count):
    """Sample 1 to count: seed from run.sp, figures from run.log."""
    folder = Path(run) / "spec" / BENCH
    pattern = re.compile(rf"{re.escape(CORNER)}_sample_(\d+)")
    found = {int(match[1]): path for path in folder.glob(f"{CORNER}_sample_*")
             if (match := pattern.fullmatch(path.name))}
    if sorted(found) != list(range(1, count + 1)):
        raise MonteCarloError(f"{relative(folder)}: sample folders {sorted(found) or 'none'}, "
                              f"not 1 to {count}")
    read = []
    for number in range(1, count + 1):
        where = f"sample {number} ({relative(found[number])})"
        log = read_file(found[number] / "run.log")
        read.append(Sample(number, seed(read_file(found[number] / "run.sp"), where),
                           {item.name: figure(log, item.name, where) for item in FIGURES}))
    seeds = [sample.seed for sample in read]
    if len(set(seeds)) != len(seeds):
        raise MonteCarloError(f"the samples share seeds: {seeds}")
    return read


def nominal(run):
    """The figures of the run without mismatch, which signoff sim adds for the nominal rows."""
    path = Path(run) / "spec" / BENCH / CORNER / "run.log"
    return {item.name: figure(read_file(path), item.name, f"nominal run ({relative(path)})") for item in FIGURES}


def recorded(run, read):
    """The netlist column of values.csv, after each sample's figure there matches the log's."""
    path = Path(run) / "spec" / "values.csv"
    rows = {item.row: item for item in FIGURES}
    if not path.is_file():
        raise MonteCarloError(f"{relative(path)}: no values of a signoff sim run")
    table, netlists = {}, set()
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if not {"row", "where", "value", "netlist"} <= set(reader.fieldnames or ()):
            raise MonteCarloError(f"{relative(path)}: no row, where, value and netlist columns")
        for line in reader:
            if line["row"] not in rows:
                continue
            match = re.fullmatch(rf"{re.escape(CORNER)} sample (\d+)", line["where"] or "")
            if not match or not re.fullmatch(NUMBER, line["value"] or ""):
                raise MonteCarloError(f"{relative(path)}: {line['row']} at {line['where']!r}: "
                                      f"value {line['value']!r} is not read")
            table[(line["row"], int(match[1]))] = float(line["value"])
            netlists.add(line["netlist"])
    for sample in read:
        for row, item in rows.items():
            if (row, sample.number) not in table:
                raise MonteCarloError(f"{relative(path)}: no {row} of sample {sample.number}")
            logged, listed = sample.values[item.name], table[(row, sample.number)]
            if abs(logged - listed) > AGREEMENT * max(abs(logged), abs(listed)):
                raise MonteCarloError(f"sample {sample.number}: {item.name} {logged!r} in its log, "
                                      f"{listed!r} in {relative(path)}")
    if len(table) != len(rows) * len(read):
        raise MonteCarloError(f"{relative(path)}: {len(table)} sample values, not {len(rows) * len(read)}")
    if len(netlists) != 1 or not netlists <= {"schematic", "layout"}:
        raise MonteCarloError(f"{relative(path)}: netlist column {sorted(netlists)}, not one of schematic or layout")
    return netlists.pop()


def judged(output, netlist):
    """signoff sim's words for the netlist it simulated, which must agree with values.csv."""
    summaries = [line for line in output.splitlines() if line.startswith(f"{BENCH} {CORNER} mismatch:")]
    if len(summaries) != 1:
        raise MonteCarloError(f"signoff sim printed {len(summaries)} mismatch summaries of {BENCH}, not one")
    if "runs failed" in summaries[0] or "=none" in summaries[0]:
        raise MonteCarloError(f"signoff sim: {summaries[0]}")
    lines = output.rstrip("\n").splitlines()
    match = LAST_LINE.fullmatch(lines[-1].strip()) if lines else None
    if not match:
        raise MonteCarloError(f"signoff sim's last line is not its netlist line: {lines[-1] if lines else ''!r}")
    if bool(match["cells"]) != (netlist == "schematic"):
        raise MonteCarloError(f"signoff sim says {match[1]!r}, values.csv says {netlist}")
    return f"schematic of {match['cells']}" if match["cells"] else "extracted netlists"


def collect(run, output, count):
    """Every sample's figures, the nominal figures and the netlist judged."""
    read = samples(run, count)
    netlist = recorded(run, read)
    return Run(read, nominal(run), netlist, judged(output, netlist))


# -----------------------------------------------------------------------------
# Statistics
# -----------------------------------------------------------------------------
def spread(values):
    """Mean, sample sigma (n - 1, as signoff's sigma rows), least and greatest."""
    if len(values) < 2:
        raise MonteCarloError(f"{len(values)} values give no sigma")
    return Spread(statistics.fmean(values), statistics.stdev(values), min(values), max(values))


def bins(values, count=BINS):
    """(low, high, samples) of count equal bins from least to greatest; the last bin holds its top."""
    least, greatest = min(values), max(values)
    if greatest == least:
        raise MonteCarloError(f"all {len(values)} samples are {least:g}: mismatch did not act")
    width = (greatest - least) / count
    tally = [0] * count
    for value in values:
        tally[min(int((value - least) / width), count - 1)] += 1
    return [(least + index * width, greatest if index == count - 1 else least + (index + 1) * width, tally[index])
            for index in range(count)]


def misses(run, bounds):
    """{row: [sample numbers]} of the samples outside each binding per-sample row."""
    return {item.row: [sample.number for sample in run.samples if not bounds[item.row].holds(sample.values[item.name])]
            for item in FIGURES if not bounds[item.row].stretch}


# -----------------------------------------------------------------------------
# Document
# -----------------------------------------------------------------------------
def seed_rule(read):
    """The seed rule as read from the decks."""
    if [sample.seed for sample in read] == [sample.number for sample in read]:
        return (f"sample k draws ngspice seed k ({read[0].seed} to {read[-1].seed}), "
                "read from each sample's deck; signoff's rule with --seed 0")
    return "as read from each sample's deck: " + ", ".join(str(sample.seed) for sample in read)


def histogram_table(item, rows):
    """Text histogram of one figure."""
    unit = f" ({item.unit})" if item.unit else ""
    scale = max(1.0, max(count for _, _, count in rows) / BAR_WIDTH)
    spans = [f"[{low:.{item.digits}f}, {high:.{item.digits}f}{']' if index == len(rows) - 1 else ')'}"
             for index, (low, high, _) in enumerate(rows)]
    head = f"Bin of {item.label}{unit}"
    width = max(len(head), *map(len, spans))
    lines = [f"| {head:{width}s} | Samples | {'Histogram':{BAR_WIDTH}s} |",
             f"|{'-' * (width + 2)}|---------|{'-' * (BAR_WIDTH + 2)}|"]
    for span, (_, _, count) in zip(spans, rows):
        lines.append(f"| {span:{width}s} | {count:7d} | {'#' * round(count / scale):{BAR_WIDTH}s} |")
    return lines


def paragraph(text):
    """Text wrapped as the project's documents are."""
    return textwrap.wrap(text, 78)


def document(run, bounds, spreads, histograms, context):
    """The text of doc/mc.md."""
    count = len(run.samples)
    missed = misses(run, bounds)
    sigma_limit = bounds[SPREAD_ROW]
    relative_sigma = spreads["f0_mhz"].sigma / abs(spreads["f0_mhz"].mean)
    nominal = ", ".join(f"{item.label} {run.nominal[item.name]:.{item.digits}f}{' ' + item.unit if item.unit else ''}"
                        for item in FIGURES)
    netlist = "extracted" if run.netlist == "layout" else "schematic"
    lines = [
        "<!-- =============================================================================",
        "     doc/mc.md",
        "     Resonator mismatch samples: f0 and q",
        "     ============================================================================= -->",
        f"<!-- generated by lugsize.mc ({context['make']}); do not edit -->",
        "",
        "# resonator: mismatch samples of f0 and q",
        "",
        "## 1. Run",
        "",
        *paragraph(f"This document and `doc/mc_histogram.png` were written by `lugsize.mc`, run as "
                   f"`{context['make']}` on {context['day']}. signoff sim simulated {count} mismatch "
                   f"samples of the {netlist} resonator in the AC bench `benches/{BENCH}.sp`. Each "
                   "sample's f0 and q were read from its own ngspice log and agree with signoff's "
                   "`spec/values.csv`. The run is described in the following table."),
        "",
        "| Item           | Value |",
        "|----------------|-------|",
        f"| Command        | `{context['make']}`, which runs `{context['module']}` |",
        f"| Simulation     | `{context['command']}` |",
        f"| Tool           | {context['version']} |",
        f"| Netlist judged | {netlist} (signoff sim: {run.judged}) |",
        f"| Samples        | {count} |",
        f"| Corner         | {context['corner']} |",
        f"| Seeds          | {seed_rule(run.samples)} |",
        f"| Nominal        | {nominal}, the same bench without mismatch |",
        "",
        "## 2. Summary",
        "",
        *paragraph("The spread of each figure over the samples and the limits of its row in "
                   "`signoff/resonator.limits.toml` are given in the following table. Sigma is "
                   "the sample standard deviation (n - 1), as signoff's sigma rows take it."),
        "",
        "| Figure   | Row   | Limit            | Mean     | Sigma    | Least    | Greatest | Samples holding |",
        "|----------|-------|------------------|----------|----------|----------|----------|-----------------|",
    ]
    for item in FIGURES:
        stats, bound = spreads[item.name], bounds[item.row]
        holding = f"{count - len(missed.get(item.row, []))} of {count}"
        label = f"{item.label} ({item.unit})" if item.unit else item.label
        lines.append(f"| {label:8s} | {item.row:5s} | {bound.text(item.unit):16s} "
                     f"| {stats.mean:8.{item.digits}f} | {stats.sigma:8.{item.digits}f} "
                     f"| {stats.least:8.{item.digits}f} | {stats.greatest:8.{item.digits}f} "
                     f"| {holding:15s} |")
    closing = (f"The sigma of f0 over its mean is {100 * relative_sigma:.2f} %, against "
               f"{100 * sigma_limit.maximum:g} % for the{' stretch' if sigma_limit.stretch else ''} "
               f"row {SPREAD_ROW}, which it {'holds' if sigma_limit.holds(relative_sigma) else 'misses'}.")
    for row, numbers in missed.items():
        closing += (f" Samples {', '.join(map(str, numbers))} miss the row {row}." if numbers
                    else f" Every sample holds the row {row}.")
    lines += ["", *paragraph(closing)]
    section = 3
    for item in FIGURES:
        lines += ["", f"## {section}. Histogram of {item.label}", "",
                  *paragraph(f"The {count} values of {item.label} fall into {len(histograms[item.name])} "
                             "equal bins from the least to the greatest, as the following table counts them."),
                  ""]
        lines += histogram_table(item, histograms[item.name])
        section += 1
    lines += ["", f"## {section}. Samples", "",
              *paragraph("Each sample's figures, and whether it holds both rows' limits, are listed "
                         "in the following table."), "",
              "| Sample | Seed | f0 (MHz) | q       | Holds |",
              "|--------|------|----------|---------|-------|"]
    for sample in run.samples:
        holds = all(bounds[item.row].holds(sample.values[item.name]) for item in FIGURES)
        lines.append(f"| {sample.number:6d} | {sample.seed:4d} | {sample.values['f0_mhz']:8.4f} "
                     f"| {sample.values['q']:7.1f} | {'yes' if holds else 'no':5s} |")
    lines += ["", f"## {section + 1}. Plot", "",
              *paragraph("`doc/mc_histogram.png` draws the same bins, with each row's limits as red "
                         "dashed lines and the mean as a black line."), ""]
    return "\n".join(lines)


def plot(run, bounds, spreads, histograms, path, title):
    """The two histograms in one PNG."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot, ticker

    canvas, axes = pyplot.subplots(1, len(FIGURES), figsize=(10, 4))
    for axis, item in zip(axes, FIGURES):
        rows, bound, stats = histograms[item.name], bounds[item.row], spreads[item.name]
        axis.bar([low for low, _, _ in rows], [count for _, _, count in rows],
                 width=[high - low for low, high, _ in rows], align="edge", color="#4a7ab0", edgecolor="black")
        edges = [edge for edge in (bound.minimum, bound.maximum) if edge is not None]
        for edge in edges:
            axis.axvline(edge, color="red", linestyle="--", label=f"{item.row} limit")
        axis.axvline(stats.mean, color="black", label="mean")
        span = max(stats.greatest, *edges) - min(stats.least, *edges)
        axis.set_xlim(min(stats.least, *edges) - 0.05 * span, max(stats.greatest, *edges) + 0.05 * span)
        unit = f" ({item.unit})" if item.unit else ""
        axis.set_xlabel(f"{item.label}{unit}")
        axis.set_ylabel("samples")
        axis.yaxis.set_major_locator(ticker.MaxNLocator(integer=True))
        axis.set_title(f"{item.label}: mean {stats.mean:.{item.digits}f}, sigma {stats.sigma:.{item.digits}f}")
        handles, labels = axis.get_legend_handles_labels()
        unique = dict(zip(labels, handles))
        axis.legend(unique.values(), unique.keys(), fontsize=8)
    canvas.suptitle(title, fontsize=10)
    canvas.tight_layout()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    canvas.savefig(path, dpi=100, metadata={"Software": None})
    pyplot.close(canvas)


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description="resonator mismatch samples through signoff sim")
    parser.add_argument("--samples", type=int, required=True)
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--run", default=str(RUN))
    parser.add_argument("--doc", default=str(DOCUMENT))
    parser.add_argument("--plot", default=str(PLOT))
    options = parser.parse_args(argv)
    if options.samples < 2 or options.jobs < 1:
        print("mc: --samples takes 2 or more and --jobs 1 or more", file=sys.stderr)
        return 2
    try:
        bounds = limits()
        context = {"make":    f"make mc N={options.samples}",
                   "module":  shlex.join(["python", "-m", "lugsize.mc", *(sys.argv[1:] if argv is None else argv)]),
                   "command": shlex.join(command(options.samples, options.jobs, options.run)),
                   "version": version(),
                   "corner":  corner(),
                   "day":     datetime.now(timezone.utc).strftime("%Y-%m-%d")}
        code, output = simulate(options.samples, options.jobs, options.run)
        if code not in (0, 1):
            tail = "\n".join(output.rstrip("\n").splitlines()[-3:])
            raise MonteCarloError(f"signoff sim exited {code}; see {relative(LOG)}:\n{tail}")
        run = collect(options.run, output, options.samples)
        spreads = {item.name: spread([sample.values[item.name] for sample in run.samples]) for item in FIGURES}
        histograms = {item.name: bins([sample.values[item.name] for sample in run.samples]) for item in FIGURES}
        Path(options.doc).write_text(document(run, bounds, spreads, histograms, context))
        title = (f"{options.samples} mismatch samples of the resonator at {CORNER}, "
                 f"{'extracted' if run.netlist == 'layout' else 'schematic'}; {context['make']}, {context['day']}")
        plot(run, bounds, spreads, histograms, options.plot, title)
    except MonteCarloError as error:
        print(f"mc: {error}", file=sys.stderr)
        return 1
    print(f"wrote {relative(options.doc)} and {relative(options.plot)}")
    missed = {row: numbers for row, numbers in misses(run, bounds).items() if numbers}
    for row, numbers in missed.items():
        print(f"mc: {len(numbers)} of {options.samples} samples miss {row}: {numbers}", file=sys.stderr)
    return 1 if missed else 0


if __name__ == "__main__":
    sys.exit(main())
