# =============================================================================
# lugsize/netlist/supply.py
# Planned supply ratio of each opamp
# =============================================================================
"""The planned supply ratio that rows supply1 and supply2 judge against.

An opamp's supply ratio is its VDD current plus the reference current that
VIB reads, over that reference current, in one operating point. The
constant-gm reference moves with the corner and with RB, and each branch of
the opamp follows it by its mirror ratio, so the ratio holds where the
current alone does not; a fault in a mirror moves it.

The plan is written once, when the optimiser chooses its winner: `make size`
writes it beside its --out (design/supply.toml beside design/winner.json),
and `lugsize.sizing.optimise --refresh WINNER --supply-plan` gives a winner written
before it its file. It holds the ratio of the winner's own ota1_op and
ota2_op runs on the schematic at tt, and the netlister renders it into the
committed benches. It is never recomputed from the sizing record, so a fault
patched into the record is judged against the clean design's plan.

    [ota1]
    planned_ratio = 30.5113

A missing file, section or key, an unknown key, or a ratio that is not a
finite positive number raises SupplyError.

mirror_ratios is the hand sum of the record's mirror multipliers, each
branch as a multiple of IBIAS, with w m / l the strength of a device:

    reference   IBIAS itself, in the diode MB1
    bias        MB2 over MB1, the current of the PMOS diode MB3
    tail        M5 over MB3, of the bias branch
    cmfb        ME5 over MB3, of the bias branch
    stage2      M6 and M7 over the stage-1 loads M3 and M4, of the tail
"""

import copy
import math
import numbers
import tomllib
from dataclasses import dataclass
from pathlib import Path

from lugsize import spec
from lugsize.paths import ROOT, relative

# -----------------------------------------------------------------------------
# Constants
# -----------------------------------------------------------------------------
PLAN        = ROOT / "design" / "supply.toml"
OPAMPS      = ("ota1", "ota2")
CONDITION   = spec.load().typical.name   # the winner's run the plan is taken from
KEY         = "planned_ratio"
DIGITS      = 6                # significant digits written and rendered
PROVISIONAL = "the record's mirror ratios (provisional, never signed off)"


class SupplyError(Exception):
    """The plan is missing or garbled, or a ratio can't be formed."""


@dataclass(frozen=True)
class Plan:
    ratios: dict
    source: str


# -----------------------------------------------------------------------------
# Ratios
# -----------------------------------------------------------------------------
def _positive(value, where):
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value) or value <= 0:
        raise SupplyError(f"{where}: {value!r} is not a finite positive number")
    return float(value)


def rounded(value):
    """A ratio on the digits the plan file and the benches carry."""
    return float(f"{value:.{DIGITS}g}")


def error_pct(ratio, planned):
    """The supply ratio's error against the plan, in percent."""
    return 100.0 * (_positive(ratio, "supply_ratio") / _positive(planned, KEY) - 1.0)


def strength(device):
    """w m / l of a device table of the record."""
    return device["w"] * device["m"] / device["l"]


def mirror_ratios(cell):
    """{branch: multiple of IBIAS} of one opamp's record, by its mirror multipliers."""
    bias = strength(cell["bias_mirror"]) / strength(cell["bias_diode"])
    tail = bias * strength(cell["tail"]) / strength(cell["bias_pmos"])
    return {
        "reference": 1.0,
        "bias":      bias,
        "tail":      tail,
        "cmfb":      bias * strength(cell["cmfb_tail"]) / strength(cell["bias_pmos"]),
        "stage2":    tail * strength(cell["stage2"]) / strength(cell["load"]),
    }


def mirror_sum(cell):
    """Supply current over IBIAS of one opamp's record, by the hand sum."""
    return sum(mirror_ratios(cell).values())


def mirror_plan(table):
    """A provisional plan from the record, for the optimiser's and hand sizing's own runs."""
    return Plan({name: rounded(mirror_sum(table[name])) for name in OPAMPS}, PROVISIONAL)


# -----------------------------------------------------------------------------
# Plan from a run
# -----------------------------------------------------------------------------
def plan_from(figures, source, condition=CONDITION):
    """The plan of a winner's runs: each opamp's supply_ratio at the condition."""
    ratios = {}
    for name in OPAMPS:
        try:
            value = figures[condition][f"{name}_op"]["supply_ratio"]
        except (KeyError, TypeError):
            raise SupplyError(f"no {name}_op.supply_ratio at {condition} to plan from") from None
        ratios[name] = rounded(_positive(value, f"{name}_op.supply_ratio at {condition}"))
    return Plan(ratios, source)


def replanned(figures, plan):
    """The figures with every op bench's planned ratio and error read against the plan."""
    found = copy.deepcopy(figures)
    for by_bench in found.values():
        for name in OPAMPS:
            values = by_bench.get(f"{name}_op")
            if values is None:
                continue
            if "supply_ratio" not in values:
                raise SupplyError(f"{name}_op has figures but no supply_ratio")
            values[KEY] = plan.ratios[name]
            values["supply_error_pct"] = float(f"{error_pct(values['supply_ratio'], plan.ratios[name]):.10g}")
    return found


# -----------------------------------------------------------------------------
# File
# -----------------------------------------------------------------------------
def beside(winner):
    """The plan file of a winner file: supply.toml beside winner.json."""
    winner = Path(winner)
    stem = winner.stem
    name = "supply" + stem[len("winner"):] if stem.startswith("winner") else f"{stem}_supply"
    return winner.with_name(f"{name}.toml")


def render(plan, path, generator, run):
    """The plan file's text: ruled banner, generator and run, one section an opamp."""
    lines = ["# " + "=" * 77, f"# {relative(path)}", "# Planned supply current over IBIAS of each opamp",
             "# " + "=" * 77,
             f"# generated by {generator}; do not edit",
             f"# run: {run}",
             "# each ratio is the opamp's VDD current plus IBIAS, over IBIAS, in its otaN_op",
             f"# bench on the schematic at {CONDITION}; lugsize.netlist renders it into the benches", ""]
    for name in OPAMPS:
        lines += [f"[{name}]", f"{KEY} = {plan.ratios[name]:.{DIGITS}g}", ""]
    return "\n".join(lines)


def write(path, plan, generator, run):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(render(plan, path, generator, run))
    return path


def load(path=PLAN):
    """The plan of a written file; raise on a missing or garbled one."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise SupplyError(f"{relative(path)}: no supply plan ({error.strerror}); make size writes it with "
                          f"the winner") from None
    try:
        table = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise SupplyError(f"{relative(path)}: not TOML: {error}") from None
    unknown = sorted(set(table) - set(OPAMPS))
    if unknown:
        raise SupplyError(f"{relative(path)}: unknown section [{unknown[0]}]")
    ratios = {}
    for name in OPAMPS:
        section = table.get(name)
        if not isinstance(section, dict):
            raise SupplyError(f"{relative(path)}: [{name}] is missing")
        if set(section) != {KEY}:
            raise SupplyError(f"{relative(path)}: [{name}] must hold {KEY} alone, not {sorted(section)}")
        ratios[name] = _positive(section[KEY], f"{relative(path)}: [{name}] {KEY}")
    return Plan(ratios, relative(path))
