# =============================================================================
# lugsize/sizing/optimise.py
# Least-area sizing of the resonator by TPE
# =============================================================================
"""Minimises the resonator's area model against the specification's rows.

Every trial turns the hand sizing and the sampled variables into a sizing
record, renders its cells and benches, and runs the ac stage of lugsize.benches.sim
at tt, ss, ff and the study's four conditions. Each constraint is the
worst-corner margin of a row (lugsize.sizing.corners), with the schematic guard
bands and the extraction moves of the last sign-off runs. A candidate that
passes every ac constraint and is smaller than the best one proven so far
also runs the ac stage at the temperature conditions (each locked corner at
the other temperatures of the rows with at) and the transient stage
(ring-down at every condition, the start-up cases of reson_start at the
corners). Others carry the signed ac q in place of q_ring, which agreed
with it within 1.2 % in the resonator release. The rows at more
temperatures that are marked out of reach are held only by the
temperature-rows variant, which records their attempts. A failed simulation or measure
completes as an infeasible trial with a violation of FAILED on every
constraint and is counted. At the end the smallest proven candidates run every
committed bench whole, and the first that holds every constraint is the
winner. It is written with its figures for make verify, and its planned
supply ratios (lugsize.netlist.supply) are written beside it in supply.toml. Until a
plan exists, supply1 and supply2 hold each candidate's supply ratio at the
corners against its own at tt, which is the plan it would be given.

A refresh reruns a written winner's own record on every committed bench
after the benches changed, without any search. It rewrites the figures, the
margins and the record's damping tables, and records when, by which command
and with which design/parasitics.toml. The supply rows are read against the
plan beside the winner, which must exist, except on the one refresh that
writes that plan from the rerun at tt. A constraint that then fails is
printed and exits 1, with the file still written. The margins of a written
winner's own figures under either variant are printed without any run.

Parallel trials run in threads, each with its own run folder and one
ngspice thread per run. With more than one job, TPE sees trials complete in
an order the seed does not fix, so two runs may differ.
"""

import argparse
import copy
import datetime
import hashlib
import json
import math
import shutil
import subprocess
import sys
import textwrap
import threading
import time
from dataclasses import dataclass
from pathlib import Path

import optuna

from lugsize import spec
from lugsize.document import replaced
from lugsize.benches import sim
from lugsize.kit import gmid, models, passives
from lugsize.netlist import record, render, supply
from lugsize.sizing import area, corners, handsize
from lugsize.paths import relative

# -----------------------------------------------------------------------------
# Constants
# -----------------------------------------------------------------------------
ROOT          = Path(__file__).resolve().parents[2]
WINNER        = ROOT / "design" / "winner.json"
SIZE_DIR      = ROOT / "build" / "size"
SEED          = 20261219
TRIALS        = 400
FAILED        = 1e3            # violation of every constraint of a failed trial
FINAL_TRIES   = 8              # proven candidates run whole at most
SPEC          = spec.load()
SETTINGS      = SPEC.settings
EXTRACTION    = SETTINGS["extraction"]
CONDITIONS    = SPEC.study_names
TEMPERATURES  = SPEC.temperature_names
TYPICAL       = SPEC.typical.name
OPAMPS        = record.OTA_CELLS

# guard band of f0 at schematic level; the other guard bands are the hand
# sizing's (handsize.GUARD_*)
GUARD_F0      = SETTINGS["guard"]["f0"]

# moves to extraction at the worst corner, each with its run in
# design/settings.toml
UGF_LOSS      = EXTRACTION["ugf"]["loss"]
EXTRACTED_UGF = {cell: 1 / (1 - loss) for cell, loss in UGF_LOSS.items()}
EXTRACTED_PM  = EXTRACTION["pm"]["deg"]
EXTRACTED_INVERSE_Q = EXTRACTION["inverse_q"]["move"]
EXTRACTED_F0  = EXTRACTION["f0"]["move"]
EXTRACTED_NOISE_UV = max(extracted - schematic for extracted, schematic
                         in EXTRACTION["noise"]["extracted_schematic_uv"].values())

# limits of the specification's rows (the locked limits and the project rows
# of the sign-off configuration), by opamp where each has its row
Q_MINIMUM         = SPEC.row("q").minimum
Q_RING_MINIMUM    = SPEC.row("q_ring").minimum
CURRENT_MA        = SPEC.row("current").maximum
UGF_MHZ           = {cell: SPEC.row(f"ugf{index}").minimum for index, cell in enumerate(OPAMPS, start=1)}
PM_DEG            = {cell: SPEC.row(f"pm{index}").minimum for index, cell in enumerate(OPAMPS, start=1)}
CMFB_PM_DEG       = {cell: SPEC.row(f"cmfb_pm{index}").minimum for index, cell in enumerate(OPAMPS, start=1)}
SUPPLY_ROWS       = {cell: SPEC.row(f"supply{index}") for index, cell in enumerate(OPAMPS, start=1)}
SATURATION_MV     = {cell: SPEC.row(f"saturation{index}").minimum for index, cell in enumerate(OPAMPS, start=1)}
START_BRANCH_PCT  = SPEC.row("bias_start_branch").maximum
START_ERROR_ROW   = SPEC.row("bias_start")
START_RAMP_ROW    = SPEC.row("bias_start_ramp")
UGF_TEMP_MHZ      = {cell: SPEC.row(f"ugf{index}_temp").minimum for index, cell in enumerate(OPAMPS, start=1)}
PM_TEMP_DEG       = {cell: SPEC.row(f"pm{index}_temp").minimum for index, cell in enumerate(OPAMPS, start=1)}
Q_TEMP_MINIMUM    = SPEC.row("q_temp").minimum
Q_RING_TEMP_MINIMUM = SPEC.row("q_ring_temp").minimum
NOISE_UV          = SPEC.row("noise").maximum
F0_SIGMA          = SPEC.row("f0_sigma").maximum
F0_MHZ            = SPEC.f0_mhz
F0_ROW            = SPEC.row("f0")
F0_MC_ROW         = SPEC.row("f0_mc")

# windows the optimiser holds: f0 on the schematic, so that f0 extracted
# lands within the f0 row's window less GUARD_F0
F0_WINDOW_MHZ  = ((F0_ROW.minimum + F0_MHZ * GUARD_F0) / (1 + EXTRACTED_F0),
                  (F0_ROW.maximum - F0_MHZ * GUARD_F0) / (1 + EXTRACTED_F0))
GUARD_Q        = 1 / (1 / Q_MINIMUM - handsize.GUARD_INVERSE_Q - EXTRACTED_INVERSE_Q)   # 23.7
GUARD_Q_RING   = 1 / (1 / Q_RING_MINIMUM - handsize.GUARD_INVERSE_Q - EXTRACTED_INVERSE_Q)
GUARD_Q_TEMP   = 1 / (1 / Q_TEMP_MINIMUM - handsize.GUARD_INVERSE_Q - EXTRACTED_INVERSE_Q)
GUARD_Q_RING_TEMP = 1 / (1 / Q_RING_TEMP_MINIMUM - handsize.GUARD_INVERSE_Q - EXTRACTED_INVERSE_Q)
# each row at more temperatures: bench, figure and least value, with the corners' guard bands
TEMPERATURE_BOUNDS = {
    "q_temp":      ("reson_ac", "q", GUARD_Q_TEMP),
    "q_ring_temp": ("reson_tran", "q_ring", GUARD_Q_RING_TEMP),
    **{f"ugf{index}_temp": (f"{cell}_ac", "ugf_mhz", UGF_TEMP_MHZ[cell] * handsize.GUARD_BANDWIDTH * EXTRACTED_UGF[cell])
       for index, cell in enumerate(OPAMPS, start=1)},
    **{f"pm{index}_temp": (f"{cell}_ac", "pm_deg", PM_TEMP_DEG[cell] + handsize.GUARD_PHASE_DEG + EXTRACTED_PM[cell])
       for index, cell in enumerate(OPAMPS, start=1)},
}
STUDY_UGF_MHZ  = {cell: minimum * handsize.LAYOUT_BANDWIDTH for cell, minimum in UGF_MHZ.items()}
NOISE_BOUND_UV = NOISE_UV - EXTRACTED_NOISE_UV               # 28.223, all-rows only
# |f0 - f0 centre| + 4 sigma, of the centre: the f0_mc row's half window
F0_MISMATCH    = (F0_MC_ROW.maximum - F0_MC_ROW.minimum) / (F0_MC_ROW.maximum + F0_MC_ROW.minimum)
SIGMAS         = 4.0
# The 40-sample run of the resonator release read sigma/mean 0.53 % against
# the model's 0.32 %, since the opamps' and bias cell's mismatch move fu and
# f0 with it. The model is scaled by their ratio.
MISMATCH_CALIBRATION = 1.68

# kit mismatch: body of xhigh_po per sqrt(um2), MIM per sqrt(um2)
RESISTOR_MISMATCH = 0.0464
MIM_MISMATCH      = 0.0047

# variables: name, low, high, step (None for continuous)
SPACE = (
    ("output1_m",        5,    8,    1),
    ("output2_m",        5,    8,    1),
    ("miller1_um",       8.0,  14.0, 0.1),
    ("miller2_um",       8.0,  14.0, 0.1),
    ("nulling1",         0.7,  1.4,  None),
    ("nulling2",         0.7,  1.4,  None),
    ("stage2_1",         0.8,  1.4,  None),
    ("stage2_2",         0.8,  1.4,  None),
    ("capacitor_units",  8,    14,   2),    # two equal columns a capacitor
    ("f0_trim",          0.97, 1.03, None),
    ("damping_ratio",    22.0, 45.0, None),
    ("zero_um",          0.5,  1.6,  0.01),
    ("bias_resistor_um", 6.0,  7.8,  0.01),
    ("vcm_v",            0.40, 0.45, 0.01),
)


# the all-rows variant may also draw three f0 units a side and more MIM
# units, which the noise row asks for and the area does not
VARIANT_SPACE = {
    "least-area":       {},
    "temperature-rows": {},
    "all-rows":         {"capacitor_units": ("capacitor_units", 8, 18, 2), "resistor_units": ("resistor_units", 2, 3, 1)},
}
# the variant whose winner a variant starts from, where both draw the same variables
WARM_FROM = {"least-area": "least-area", "temperature-rows": "least-area", "all-rows": "all-rows"}


def space(variant):
    """The variables of a variant: the common ones, widened or added to."""
    common = [VARIANT_SPACE[variant].get(entry[0], entry) for entry in SPACE]
    extra = [entry for name, entry in VARIANT_SPACE[variant].items() if name not in {item[0] for item in SPACE}]
    return common + extra


def suggest(trial, variant):
    """{name: value} of one trial, drawn on each variable's steps."""
    values = {}
    for name, low, high, step in space(variant):
        if isinstance(low, int) and isinstance(high, int):
            values[name] = trial.suggest_int(name, low, high, step=step)
        else:
            values[name] = trial.suggest_float(name, low, high, step=step)
    return values


def on_steps(values, variant):
    """Values moved onto the steps of the variant's integer variables.

    An enqueued value off its steps would run as given, so the hand
    sizing's odd capacitor units go up to the next step, and R follows them
    for f0.
    """
    moved = dict(values)
    for name, low, high, step in space(variant):
        if name in moved and isinstance(low, int) and isinstance(high, int):
            index = math.ceil((moved[name] - low) / step)
            moved[name] = low + step * min((high - low) // step, max(0, index))
    return moved


def warm_start(variant, path=WINNER):
    """The committed winner's variables, where it was sized for this variant or the one it starts from, or None."""
    path = Path(path)
    if not path.is_file():
        return None
    try:
        winner = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise OptimiseError(f"{path}: {error}") from None
    parameters = winner.get("parameters") if isinstance(winner, dict) else None
    if winner.get("variant") != WARM_FROM[variant] or not isinstance(parameters, dict):
        return None
    if set(parameters) != {name for name, *_ in space(variant)}:
        return None
    return on_steps(parameters, variant)


class OptimiseError(Exception):
    """The study can't start, or no candidate holds every constraint."""


# -----------------------------------------------------------------------------
# Candidate record
# -----------------------------------------------------------------------------
def _even(value):
    value = max(2, int(round(value)))
    return value + value % 2


def hand_parameters(hand):
    """The variables that reproduce the hand sizing."""
    resonator = hand["resonator"]
    resistance = handsize.string_resistance({**resonator["integrating_resistor"],
                                             "units": resonator["integrating_resistor"]["positive_units"]})
    damping = handsize.string_resistance({**resonator["damping_resistor"],
                                          "units": resonator["damping_resistor"]["positive_units"]})
    return {"output1_m": hand["bias"]["output1"]["m"], "output2_m": hand["bias"]["output2"]["m"],
            "miller1_um": hand["ota1"]["miller_capacitor"]["w"], "miller2_um": hand["ota2"]["miller_capacitor"]["w"],
            "nulling1": 1.0, "nulling2": 1.0, "stage2_1": 1.0, "stage2_2": 1.0,
            "capacitor_units": resonator["integrating_capacitor"]["m"], "f0_trim": 1.0,
            "damping_ratio": round(damping / resistance, 3), "zero_um": resonator["zero_resistor"]["l"],
            "bias_resistor_um": hand["bias"]["resistor"]["l"], "vcm_v": hand["ota1"]["vcm_v"]}


_TABLES = {}


def reference_at(table, corner=TYPICAL):
    """The bias cell's reference current by the hand model, at a corner."""
    if "tables" not in _TABLES:
        _TABLES["tables"] = handsize.Tables(gmid.GMID_DIR)
    bias = table["bias"]
    width = bias["reference"]["w"] * bias["reference"]["m"]
    ratio = bias["wide"]["m"] / bias["reference"]["m"]
    resistance = passives.bias_resistance(bias["resistor"], SPEC.corner(corner).res)
    return handsize.reference_current(_TABLES["tables"], corner, width, ratio, resistance)


def candidate(hand, values):
    """The sizing record of one trial: the hand sizing with the variables applied.

    RB sets the reference current by the hand model, and each opamp's IBIAS
    and planned currents follow it and its output ratio.
    """
    table = copy.deepcopy(hand)
    bias = table["bias"]
    reference = bias["reference"]["m"]
    bias["resistor"]["l"] = round(values["bias_resistor_um"], 2)
    bias["resistance_ohm"] = round(passives.bias_resistance(bias["resistor"]), 1)
    current = reference_at(table)
    scale = current / hand["bias"]["reference_a"]
    bias["reference_a"] = float(f"{current:.5g}")
    for index, name in enumerate(OPAMPS, start=1):
        cell, before = table[name], hand[name]
        ratio = values[f"output{index}_m"] / reference * scale
        bias[f"output{index}"]["m"] = int(values[f"output{index}_m"])
        cell["ibias_a"] = float(f"{before['ibias_a'] * ratio:.5g}")
        cell["input_pair"]["m"] = _even(before["input_pair"]["m"] * values[f"output{index}_m"] / reference)
        side = round(values[f"miller{index}_um"], 1)
        cell["miller_capacitor"].update(w=side, l=side)
        cell["nulling_resistor"]["l"] = max(0.5, round(before["nulling_resistor"]["l"] * values[f"nulling{index}"], 2))
        stage2 = _even(before["stage2"]["m"] * values[f"stage2_{index}"])
        cell["stage2"]["m"] = stage2
        cell["stage2_load"]["m"] = _even(before["stage2_load"]["m"] * stage2 / before["stage2"]["m"])
        cell["vcm_v"] = round(values["vcm_v"], 2)
        plan = before["current"]
        # stage 2 mirrors the stage-1 loads, whose current follows IBIAS
        stage2_a = plan["stage2_a"] * stage2 / before["stage2"]["m"] * ratio
        cell["current"] = {"tail_a": plan["tail_a"] * ratio, "stage2_a": stage2_a, "cmfb_a": plan["cmfb_a"] * ratio,
                           "bias_a": plan["bias_a"] * ratio,
                           "total_a": (plan["tail_a"] + plan["cmfb_a"] + plan["bias_a"]) * ratio + stage2_a}
    resonator, before = table["resonator"], hand["resonator"]
    units = int(values["capacitor_units"])
    resonator["integrating_capacitor"]["m"] = units
    resistance = before["resistance_ohm"] * before["integrating_capacitor"]["m"] / units * values["f0_trim"]
    count = int(values.get("resistor_units", 2))
    length = handsize.unit_length(handsize.F0_MODEL, resistance / count)
    for name in ("input_resistor", "integrating_resistor", "feedback_resistor"):
        resonator[name].update(model=handsize.F0_MODEL, l=length, positive_units=count, negative_units=count)
    resonator["resistance_ohm"] = round(count * passives.unit_resistance(handsize.F0_MODEL, length), 1)
    resonator["capacitance_f"] = units * handsize.mim_capacitance(10.0, 10.0)
    damping = handsize.string(handsize.DAMPING_MODEL, values["damping_ratio"] * resistance, 20.0)
    resonator["damping_resistor"] = handsize.sided(damping)
    resonator["zero_resistor"]["l"] = round(values["zero_um"], 2)
    total = sum(table[name]["current"]["total_a"] for name in OPAMPS) + 2 * bias["reference_a"]
    resonator["current"]["total_current_a"] = total
    return table


def f0_sigma(table):
    """Relative sigma of f0 from the kit's mismatch of R and C units."""
    resonator = table["resonator"]
    terms = []
    for name in ("integrating_resistor", "feedback_resistor"):
        entry = resonator[name]
        width = passives.RESISTOR_WIDTHS[entry["model"]]
        unit = RESISTOR_MISMATCH / math.sqrt(width * entry["l"])
        # each side a string of units, and the two sides averaged
        terms.append(unit / math.sqrt(entry["positive_units"]) / math.sqrt(2))
    capacitor = resonator["integrating_capacitor"]
    unit = MIM_MISMATCH / math.sqrt(capacitor["w"] * capacitor["l"])
    terms += [unit / math.sqrt(capacitor["m"]) / math.sqrt(2)] * 2
    return 0.5 * math.sqrt(sum(term * term for term in terms))


# -----------------------------------------------------------------------------
# Constraints
# -----------------------------------------------------------------------------
def _at(figures, name, bench, figure):
    try:
        return figures[name][bench][figure]
    except (KeyError, TypeError):
        raise corners.CornerError(f"no {bench}.{figure} at {name}") from None


def _bounded(name, minimum=None, maximum=None):
    """A guard-banded bound as the aggregator's row."""
    return corners.Row(name, "", "", minimum, maximum, None, False, None)


def constraints(figures, table, signed_off, conditions=CONDITIONS, proven=False, variant="least-area", plan=None,
                temperatures=TEMPERATURES):
    """{name: violation}, each the worst-corner margin with its sign turned, feasible at zero or below.

    Every margin comes from lugsize.sizing.corners over the signed-off corners, and
    over the study's conditions where the row is held there too, each set
    with its own guard bands. A constraint's violation is the worse of its
    sets. The supply rows read each opamp's supply ratio against plan ({cell:
    ratio}), or without one against the candidate's own ratio at tt, which
    is the plan its win would write. The rows at more temperatures are held
    at the temperature conditions with the corners' guard bands, for a proven
    candidate only.
    """
    if variant not in VARIANT_CONSTRAINTS:
        raise corners.CornerError(f"no variant {variant}")
    typical = TYPICAL
    if typical not in signed_off:
        raise corners.CornerError(f"no {typical} among the corners {', '.join(signed_off)}")
    violations = {}
    if plan is None:
        planned = {cell: _at(figures, typical, f"{cell}_op", "supply_ratio") for cell in OPAMPS}
    else:
        missing = [cell for cell in OPAMPS if cell not in plan]
        if missing:
            raise corners.CornerError(f"no planned supply ratio of {', '.join(missing)}")
        planned = dict(plan)

    def hold(key, values, row):
        _, _, margin = corners.worst(values, row)
        violations[key] = max(violations.get(key, -math.inf), -margin)

    def over(names, bench, figure):
        return {name: _at(figures, name, bench, figure) for name in names}

    def supply_error(names, cell):
        try:
            return {name: supply.error_pct(_at(figures, name, f"{cell}_op", "supply_ratio"), planned[cell])
                    for name in names}
        except supply.SupplyError as error:
            raise corners.CornerError(f"{cell}_op: {error}") from None

    f0 = _at(figures, typical, "reson_ac", "f0_mhz")
    hold("f0", {typical: f0}, _bounded("f0", *F0_WINDOW_MHZ))
    # f0_mc binds on the extraction too, so its centre takes the same shift
    spread = SIGMAS * MISMATCH_CALIBRATION * f0_sigma(table)
    centre = abs(f0 * (1 + EXTRACTED_F0) / F0_MHZ - 1)
    hold("f0_mismatch", {typical: centre + spread}, _bounded("f0_mismatch", None, F0_MISMATCH))
    # the mismatch rule of two units a side, held as the area of a side's string
    unit = table["resonator"]["integrating_resistor"]
    string_area = passives.RESISTOR_WIDTHS[unit["model"]] * unit["l"] * unit["positive_units"] / 2
    hold("f0_unit_area", {typical: string_area}, _bounded("f0_unit_area", handsize.UNIT_AREA_UM2))
    for names, study in ((list(signed_off), False), (list(conditions), True)):
        if not names:
            continue
        q = over(names, "reson_ac", "q")
        hold("q", q, _bounded("q", Q_MINIMUM if study else GUARD_Q))
        hold("q_ring", over(names, "reson_tran", "q_ring") if proven else q,
             _bounded("q_ring", Q_RING_MINIMUM if study else GUARD_Q_RING))
        hold("current", over(names, "reson_op", "i_total_ma"),
             _bounded("current", None, CURRENT_MA if study else CURRENT_MA * handsize.GUARD_CURRENT))
        hold("bias_start_branch", over(names, "reson_op", "startup_branch_pct"),
             _bounded("bias_start_branch", None, START_BRANCH_PCT))
        for index, cell in enumerate(OPAMPS, start=1):
            ugf, pm = over(names, f"{cell}_ac", "ugf_mhz"), over(names, f"{cell}_ac", "pm_deg")
            if study:
                hold(f"ugf{index}", ugf, _bounded("ugf", STUDY_UGF_MHZ[cell]))
                hold(f"pm{index}", pm, _bounded("pm", PM_DEG[cell]))
                continue
            hold(f"ugf{index}", ugf, _bounded("ugf", UGF_MHZ[cell] * handsize.GUARD_BANDWIDTH * EXTRACTED_UGF[cell]))
            hold(f"pm{index}", pm, _bounded("pm", PM_DEG[cell] + handsize.GUARD_PHASE_DEG + EXTRACTED_PM[cell]))
            hold(f"cmfb_pm{index}", over(names, f"{cell}_cm", "cmfb_pm_deg"),
                 _bounded("cmfb_pm", CMFB_PM_DEG[cell] + handsize.GUARD_PHASE_DEG))
            hold(f"supply{index}", supply_error(names, cell),
                 _bounded("supply", SUPPLY_ROWS[cell].minimum * handsize.GUARD_CURRENT,
                          SUPPLY_ROWS[cell].maximum * handsize.GUARD_CURRENT))
            hold(f"saturation{index}", over(names, f"{cell}_op", "saturation_mv"),
                 _bounded("saturation", SATURATION_MV[cell]))
        if proven and not study:
            hold("bias_start", over(names, "reson_start", "start_error_pct"),
                 _bounded("bias_start", START_ERROR_ROW.minimum, START_ERROR_ROW.maximum))
            hold("bias_start_ramp", over(names, "reson_start", "ramp_error_pct"),
                 _bounded("bias_start_ramp", START_RAMP_ROW.minimum, START_RAMP_ROW.maximum))
    # the rows at more temperatures: each held row alone, so that a variant
    # needs no figure of a row it does not hold
    held = set(constraint_names(variant))
    if proven and temperatures:
        for name in TEMPERATURE_CONSTRAINTS:
            if name in held:
                bench, figure, minimum = TEMPERATURE_BOUNDS[name]
                hold(name, over(list(temperatures), bench, figure), _bounded(name, minimum))
    # the start-up cases and the temperature conditions run for a proven
    # candidate only: an unproven trial can't win, and TPE reads them as held
    if not proven:
        violations.update({name: 0.0 for name in PROVEN_ONLY if name in held})
    if variant == "all-rows":
        hold("noise", over(signed_off, "reson_noise", "noise_uvrms"), _bounded("noise", None, NOISE_BOUND_UV))
        hold("f0_sigma", {typical: MISMATCH_CALIBRATION * f0_sigma(table)}, _bounded("f0_sigma", None, F0_SIGMA))
    return violations


# -----------------------------------------------------------------------------
# Evaluation
# -----------------------------------------------------------------------------
@dataclass
class Shared:
    """State of a study that the trials share."""
    hand:          dict
    signed_off:    list
    model_folders: dict
    folder:        Path
    variant:       str = "least-area"
    best_proven:   float = math.inf
    simulations:   int = 0
    failed:        int = 0
    seconds:       float = 0.0
    evaluations:   int = 0
    lock:          threading.Lock = None


def candidate_views(table, folder):
    """Cells and benches of a record in a run folder."""
    source = Path(folder) / "record.json"
    source.parent.mkdir(parents=True, exist_ok=True)
    source.write_text(json.dumps(table, indent=1))
    # op benches against the record's mirror ratios, since a candidate has no plan
    render.write_all(source, Path(folder) / "cells", Path(folder) / "benches", table=table,
                      plan=supply.mirror_plan(table))
    return sorted(Path(folder, "cells").glob("*.spice")), Path(folder) / "benches"


def evaluate(shared, table, folder, stages=("ac",), signed_off=None, conditions=CONDITIONS):
    """{condition: {bench: figures}} of a record over the stages given, at the corners and conditions given."""
    cells, benches = candidate_views(table, folder)
    signed_off = shared.signed_off if signed_off is None else signed_off
    figures = {}
    for stage in stages:
        extra = VARIANT_BENCHES[shared.variant] if stage == "ac" else ()
        found = sim.run_stage(stage, cells, benches, folder, signed_off, conditions, shared.model_folders, extra)
        for name, by_bench in found.items():
            figures.setdefault(name, {}).update(by_bench)
        with shared.lock:
            shared.simulations += sum(len(by_bench) for by_bench in found.values())
    return figures


def objective(shared, trial):
    """Area of the trial's record; its constraints go to the trial's attributes."""
    values = suggest(trial, shared.variant)
    folder = shared.folder / f"trial_{trial.number:04d}"
    start = time.monotonic()
    try:
        table = candidate(shared.hand, values)
        size = area.resonator_area(table)
        figures = evaluate(shared, table, folder)
        violations = constraints(figures, table, shared.signed_off, variant=shared.variant)
        proven = False
        with shared.lock:
            attempt = max(violations.values()) <= 0 and size < shared.best_proven
        if attempt:
            # the temperature conditions' ac, then the transient stage, at
            # the temperature conditions only where the variant holds q_ring there
            figures.update(evaluate(shared, table, folder, ("ac",), signed_off=(), conditions=TEMPERATURES))
            figures.update({name: {**figures[name], **by_bench} for name, by_bench in
                            evaluate(shared, table, folder, ("transient",),
                                     conditions=ring_conditions(shared.variant)).items()})
            violations = constraints(figures, table, shared.signed_off, proven=True, variant=shared.variant)
            proven = True
            if max(violations.values()) <= 0:
                with shared.lock:
                    shared.best_proven = min(shared.best_proven, size)
        trial.set_user_attr("proven", proven)
    except (sim.SimulationError, corners.CornerError, handsize.SizingError, record.RecordError) as error:
        with shared.lock:
            shared.failed += 1
        trial.set_user_attr("failed", str(error)[:300])
        violations = {"failed": FAILED}
        size = math.inf
    finally:
        shutil.rmtree(folder, ignore_errors=True)
    elapsed = time.monotonic() - start
    with shared.lock:
        shared.seconds += elapsed
        shared.evaluations += 1
    trial.set_user_attr("violations", violations)
    names = constraint_names(shared.variant)
    for name, value in zip(names, constraint_values(violations, shared.variant)):
        trial.set_constraint(name, value)
    worst = max(violations, key=violations.get)
    print(f"trial {trial.number:4d}  area {size:9.0f} um2  worst {worst:18s} {violations[worst]:+9.3f}  "
          f"{'proven' if trial.user_attrs.get('proven') else '      '}  {elapsed:5.1f} s", flush=True)
    return size if math.isfinite(size) else 1e9


def constraint_names(variant):
    """The constraints of a variant, in the order TPE reads them."""
    if variant not in VARIANT_CONSTRAINTS:
        raise OptimiseError(f"no variant {variant}; the variants are {', '.join(VARIANT_CONSTRAINTS)}")
    return CONSTRAINT_NAMES + VARIANT_CONSTRAINTS[variant]


def constraint_values(violations, variant="least-area"):
    """A trial's violations in the variant's order, for TPE; a constraint not computed is refused."""
    names = constraint_names(variant)
    if "failed" in violations:
        return [FAILED] * len(names)
    problems = []
    missing = [name for name in names if name not in violations]
    if missing:
        problems.append(f"{', '.join(missing)} not computed")
    extra = sorted(set(violations) - set(names))
    if extra:
        problems.append(f"{', '.join(extra)} not among its constraints")
    if problems:
        raise OptimiseError(f"violations of variant {variant}: {'; '.join(problems)}")
    return [violations[name] for name in names]


# the rows at more temperatures, each its own constraint; a row marked
# out_of_reach is held only by the variant that records its attempts
TEMPERATURE_CONSTRAINTS = ("q_temp", "q_ring_temp", "ugf1_temp", "ugf2_temp", "pm1_temp", "pm2_temp")


def temperature_split(specification):
    """(out of reach, in reach) of the temperature constraints, by their rows' out_of_reach."""
    marked = tuple(name for name in TEMPERATURE_CONSTRAINTS if specification.row(name).out_of_reach)
    return marked, tuple(name for name in TEMPERATURE_CONSTRAINTS if name not in marked)


OUT_OF_REACH, IN_REACH = temperature_split(SPEC)
PROVEN_ONLY      = ("bias_start", "bias_start_ramp") + TEMPERATURE_CONSTRAINTS
CONSTRAINT_NAMES = ("f0", "f0_mismatch", "f0_unit_area", "q", "q_ring", "current", "bias_start_branch", "bias_start",
                    "bias_start_ramp", "ugf1", "ugf2", "pm1", "pm2", "cmfb_pm1", "cmfb_pm2", "supply1", "supply2",
                    "saturation1", "saturation2") + IN_REACH
# constraints and benches each variant adds at the corners
VARIANT_CONSTRAINTS = {"least-area": (), "all-rows": ("noise", "f0_sigma"), "temperature-rows": OUT_OF_REACH}
VARIANT_BENCHES     = {"least-area": (), "all-rows": ("reson_noise",), "temperature-rows": ()}


# -----------------------------------------------------------------------------
# Study
# -----------------------------------------------------------------------------
def final_figures(shared, table, folder):
    """{condition: {bench: figures}} of a record on every committed bench, as the constraints read them.

    The temperature conditions run the ac stage's benches, or every bench
    where the variant holds q_ring there: a ring-down too damped to count
    would otherwise fail a candidate on a row the variant does not hold.
    """
    figures = evaluate(shared, table, folder, ("final",))
    if "q_ring_temp" in constraint_names(shared.variant):
        extra = evaluate(shared, table, folder, ("final",), signed_off=(), conditions=TEMPERATURES)
    else:
        extra = evaluate(shared, table, folder, ("ac",), signed_off=(), conditions=TEMPERATURES)
    figures.update(extra)
    return figures


def ring_conditions(variant):
    """The conditions of the transient stage: the study's, and the temperature ones where the variant holds q_ring."""
    return CONDITIONS + (TEMPERATURES if "q_ring_temp" in constraint_names(variant) else ())


def context(variant, folder, hand=None):
    """The state every simulation of a run shares: corners, model folders, a clean run folder."""
    signed_off = SPEC.corner_names
    shutil.rmtree(folder, ignore_errors=True)
    Path(folder).mkdir(parents=True)
    sim.prepare_environment(SIZE_DIR / "spiceinit")
    study_models = passives.write_study_includes(SPEC.study_conditions, SIZE_DIR / "models")
    model_folders = {name: models.MODEL_DIR for name in signed_off + list(TEMPERATURES)}
    model_folders.update({name: path.parent for name, path in study_models.items()})
    models.ensure_includes(SPEC.corners + SPEC.temperature_conditions)
    return Shared(hand, signed_off, model_folders, Path(folder), variant=variant, lock=threading.Lock())


def nearest(trials):
    """The trial whose worst violation is least; a trial without violations counts as failed.

    Proven trials come first where there are any, since an unproven trial
    reads the rows it never ran as held.
    """
    if not trials:
        raise OptimiseError("no trials")
    proven = [item for item in trials if item.user_attrs.get("proven")]
    return min(proven or trials, key=lambda item: max(item.user_attrs.get("violations", {"failed": FAILED}).values()))


def final_check(shared, study):
    """The smallest proven candidate that holds every constraint on every bench."""
    proven = sorted((trial for trial in study.trials if trial.user_attrs.get("proven")
                     and max(trial.user_attrs["violations"].values()) <= 0), key=lambda trial: trial.value)
    for trial in proven[:FINAL_TRIES]:
        table = candidate(shared.hand, {name: trial.params[name] for name, *_ in space(shared.variant)})
        folder = shared.folder / f"final_{trial.number:04d}"
        try:
            figures = final_figures(shared, table, folder)
            violations = constraints(figures, table, shared.signed_off, proven=True, variant=shared.variant)
        except (sim.SimulationError, corners.CornerError) as error:
            print(f"final {trial.number}: {error}", flush=True)
            continue
        if max(violations.values()) <= 0:
            return trial, table, figures, violations
        print(f"final {trial.number}: {max(violations, key=violations.get)} fails run whole", flush=True)
    raise OptimiseError(f"none of {len(proven[:FINAL_TRIES])} proven candidates holds every constraint run whole")


def refresh_bias(table):
    """The bias cell's hand model at every corner, for the winner's RB."""
    bias = table["bias"]
    width = bias["reference"]["w"] * bias["reference"]["m"]
    for corner in SPEC.corners:
        current = reference_at(table, corner.name)
        point = handsize.gm_id_at_density(_TABLES["tables"], "input_pair", corner.name, current / width)
        resistance = passives.bias_resistance(bias["resistor"], corner.res)
        bias["predicted"][corner.name] = {"reference_a": float(f"{current:.5g}"),
                                          "gm_s": float(f"{point['gm_id'] * current:.5g}"),
                                          "gm_resistance": float(f"{point['gm_id'] * current * resistance:.5g}")}
    return table


def refresh_damping(table, figures):
    """The record's damping tables from the winner's own runs."""
    points = {corner.name: (corner, 1.0) for corner in SPEC.corners}
    points.update({corner.name: (corner, passives.drift_factor(corner.res, corner.temp))
                   for corner in SPEC.study_conditions})
    for name, (corner, drift) in points.items():
        table["resonator"]["damping"][name] = handsize.damping_row(table, corner, drift, figures[name])
    return table


def fault_predictions(table):
    """Predicted figures of the faulted rows, from the winner's record."""
    half_cc = copy.deepcopy(table)
    miller = half_cc["ota1"]["miller_capacitor"]
    miller["l"] = round((miller["l"] + handsize.MIM_GROW_UM["typ"]) / 2 - handsize.MIM_GROW_UM["typ"], 3)
    half_ri2 = copy.deepcopy(table)
    half_ri2["resonator"]["integrating_resistor"]["positive_units"] //= 2
    # one RFB side open: that side's conductance is zero, so the mean halves
    open_f0 = handsize.predicted_f0(table) * math.sqrt(0.5)
    return {
        "half_miller_capacitor_q": {corner.name: round(handsize.predicted_q(table, half_cc, corner.name), 2)
                                    for corner in SPEC.corners},
        "half_integrating_resistor": {"f0_mhz": round(handsize.predicted_f0(half_ri2) / 1e6, 4)},
        "open_feedback_resistor": {"f0_mhz": round(open_f0 / 1e6, 4)},
    }


def winner_figures(figures, signed_off):
    """The committed benches' figures per corner, as make verify reads them."""
    keep = {name: {bench: dict(values) for bench, values in by_bench.items() if bench in sim.FINAL_CORNER}
            for name, by_bench in figures.items() if name in signed_off}
    study = {name: {bench: dict(values) for bench, values in by_bench.items() if bench in sim.FINAL_CONDITION}
             for name, by_bench in figures.items() if name not in signed_off}
    return {**keep, **study}


def run(trials=TRIALS, seed=SEED, jobs=None, variant="least-area", out=WINNER):
    """Run the study and write the winner; return its record."""
    if variant not in VARIANT_BENCHES:
        raise OptimiseError(f"no variant {variant}; the variants are {', '.join(VARIANT_BENCHES)}")
    hand = record.load(record.HAND_RECORD)
    shared = context(variant, SIZE_DIR / f"runs_{variant}", hand)
    signed_off = shared.signed_off
    sampler = optuna.samplers.TPESampler(seed=seed, multivariate=True, constant_liar=True)
    optuna.logging.set_verbosity(optuna.logging.WARNING)
    study = optuna.create_study(direction="minimize", sampler=sampler)
    study.enqueue_trial(on_steps({**hand_parameters(hand), **({"resistor_units": 2} if variant == "all-rows" else {})},
                                 variant))
    # the committed winner runs second, so that a short study holds one candidate
    # that meets the guards
    committed = warm_start(variant)
    if committed is not None:
        study.enqueue_trial(committed)
    jobs = jobs or 1
    begin = time.monotonic()
    study.optimize(lambda trial: objective(shared, trial), n_trials=trials, n_jobs=jobs)
    wall = time.monotonic() - begin
    summary = {
        "generated": "by lugsize.sizing.optimise (make size); do not edit",
        "variant": variant,
        "command": " ".join(["python -m lugsize.sizing.optimise", f"--trials {trials}", f"--seed {seed}", f"--jobs {jobs}",
                             f"--variant {variant}"]),
        "seed": seed, "trials": trials, "jobs": jobs,
        "simulations": shared.simulations, "failed_trials": shared.failed,
        "proven_trials": sum(1 for item in study.trials if item.user_attrs.get("proven")),
        "feasible_trials": sum(1 for item in study.trials
                               if max(item.user_attrs.get("violations", {"failed": FAILED}).values()) <= 0),
        "seconds_per_evaluation": round(shared.seconds / max(1, shared.evaluations), 2),
        "wall_seconds": round(wall, 1),
    }
    try:
        trial, table, figures, violations = final_check(shared, study)
    except OptimiseError:
        # the attempt is recorded with its nearest trial, and still fails
        closest = nearest(study.trials)
        attempt = dict(summary, winner_trial=None, nearest_trial=closest.number, parameters=closest.params,
                       area_um2=round(closest.value, 1),
                       margins={name: round(-value, 4) for name, value in closest.user_attrs["violations"].items()})
        Path(out).parent.mkdir(parents=True, exist_ok=True)
        Path(out).write_text(json.dumps(attempt, indent=1) + "\n")
        raise
    planned = supply.plan_from(figures, relative(supply.beside(out)))
    figures = supply.replanned(figures, planned)
    table = refresh_bias(refresh_damping(table, figures))
    record.check(table, signed_off)
    hand_area = area.resonator_area(hand)
    floor, floor_units, _ = area.passive_floor(handsize.specification(), variant, hand)
    result = {
        **summary,
        "winner_trial": trial.number,
        "area_um2": round(trial.value, 1), "hand_area_um2": round(hand_area, 1),
        "passive_floor_um2": round(floor, 1), "passive_floor_units": floor_units,
        "passives_um2": round(area.raw_passive_area(table), 1),
        "parameters": trial.params,
        "margins": {name: round(-value, 4) for name, value in violations.items()},
        "predicted_faults": fault_predictions(table),
        "figures": winner_figures(figures, signed_off),
        "record": table,
    }
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text(json.dumps(result, indent=1) + "\n")
    write_plan(planned, out, f"{summary['command']}, final run of trial {trial.number}")
    return result


def write_plan(planned, winner, run):
    """The winner's planned supply ratios, beside its file."""
    return supply.write(supply.beside(winner), planned, f"lugsize.sizing.optimise from {relative(winner)}", run)


# -----------------------------------------------------------------------------
# Refresh
# -----------------------------------------------------------------------------
PARASITICS     = render.PARASITICS
REFRESH_REASON = ("the opamp benches add the resonator's wiring capacitance at the opamp ports from "
                  "design/parasitics.toml, which changed after the run")
PLAN_REASON    = ("the opamp op benches judge the supply current over the IBIAS they receive against the "
                  "planned ratio beside the winner, which this run wrote from its tt figures")
MOVED          = 0.001         # relative change printed as a move


def digest(path):
    """sha256 of a file's bytes, or None when there is no file."""
    path = Path(path)
    return hashlib.sha256(path.read_bytes()).hexdigest() if path.is_file() else None


def committed_digest(result, winner, path=PARASITICS):
    """sha256 of the parasitics file the winner's figures were simulated with.

    The last refresh names it; before any refresh, git gives the file as it
    stood at the commit that last wrote the winner. None when neither can.
    """
    if result.get("refreshed", {}).get("parasitics_sha256_after"):
        return result["refreshed"]["parasitics_sha256_after"]
    try:
        commit = subprocess.run(["git", "log", "-1", "--format=%H", "--", relative(winner)], cwd=ROOT,
                                capture_output=True, text=True, check=True).stdout.strip()
        if not commit:
            return None
        text = subprocess.run(["git", "show", f"{commit}:{relative(path)}"], cwd=ROOT, capture_output=True,
                              check=True).stdout
    except (OSError, subprocess.CalledProcessError):
        return None
    return hashlib.sha256(text).hexdigest()


def load_winner(path):
    """The winner file as written by run(), refused when missing, garbled or without a winner."""
    path = Path(path)
    try:
        result = json.loads(path.read_text())
    except OSError as error:
        raise OptimiseError(f"{relative(path)}: no winner file: {error.strerror}") from None
    except json.JSONDecodeError as error:
        raise OptimiseError(f"{relative(path)}: not JSON: {error}") from None
    if not isinstance(result, dict):
        raise OptimiseError(f"{relative(path)}: not a winner table")
    missing = [key for key in ("winner_trial", "variant", "figures", "margins", "record") if result.get(key) is None]
    if missing:
        raise OptimiseError(f"{relative(path)}: no winner: {', '.join(missing)} missing")
    if result["variant"] not in VARIANT_BENCHES:
        raise OptimiseError(f"{relative(path)}: no variant {result['variant']}")
    return result


def moves(before, after, threshold=MOVED):
    """[(condition, bench, figure, before, after)] of figures that moved by more than threshold."""
    found = []
    for name, by_bench in after.items():
        for bench, values in by_bench.items():
            for figure, value in values.items():
                old = before.get(name, {}).get(bench, {}).get(figure)
                if not isinstance(value, (int, float)) or not isinstance(old, (int, float)):
                    continue
                if old != value and (old == 0 or abs(value - old) / abs(old) > threshold):
                    found.append((name, bench, figure, old, value))
    return found


def refresh(path=WINNER, now=None, write_supply=False, reason=None):
    """Rerun the winner's own record on every bench and rewrite its figures.

    Returns the new result, the names of the failing constraints and the
    figures that moved.

    No search runs. The figures, the margins and the record's damping tables
    are replaced, and a "refreshed" entry says when, by which command and
    why; every other entry stays. A failing constraint is returned, and the
    file is still written, so that the figures on disk are the benches' own.
    The supply rows read the plan beside the winner; with write_supply the
    plan is written there from this run's tt figures, once, for a winner
    written before plans were.
    """
    path = Path(path)
    result = load_winner(path)
    table = record.load(path)
    plan_path = supply.beside(path)
    if write_supply and plan_path.exists():
        raise OptimiseError(f"{relative(plan_path)} exists: a winner's supply plan is written once")
    try:
        planned = None if write_supply else supply.load(plan_path)
    except supply.SupplyError as error:
        raise OptimiseError(str(error)) from None
    before = committed_digest(result, path)
    shared = context(result["variant"], SIZE_DIR / f"refresh_{result['variant']}")
    try:
        figures = final_figures(shared, table, shared.folder / f"final_{result['winner_trial']:04d}")
        if planned is None:
            planned = supply.plan_from(figures, relative(plan_path))
        figures = supply.replanned(figures, planned)
        violations = constraints(figures, table, shared.signed_off, proven=True, variant=result["variant"],
                                 plan=planned.ratios)
    except (sim.SimulationError, corners.CornerError, supply.SupplyError) as error:
        raise OptimiseError(f"refresh of trial {result['winner_trial']}: {error}") from None
    table = refresh_damping(table, figures)
    record.check(table, shared.signed_off)
    previous = result["figures"]
    result["margins"] = {name: round(-value, 4) for name, value in violations.items()}
    result["figures"] = winner_figures(figures, shared.signed_off)
    result["record"]["resonator"]["damping"] = table["resonator"]["damping"]
    failing = [name for name, value in violations.items() if value > 0]
    command = f"python -m lugsize.sizing.optimise --refresh {relative(path)}" + (" --supply-plan" if write_supply else "")
    date = (now or datetime.datetime.now(datetime.timezone.utc)).isoformat(timespec="seconds")
    result["refreshed"] = {
        "date":                     date,
        "command":                  command,
        "reason":                   reason or (PLAN_REASON if write_supply else REFRESH_REASON),
        "parasitics":               relative(PARASITICS),
        "parasitics_sha256_before": before,
        "parasitics_sha256_after":  digest(PARASITICS),
        "supply_plan":              relative(plan_path),
        "failing":                  failing,
    }
    path.write_text(json.dumps(result, indent=1) + "\n")
    if write_supply:
        write_plan(planned, path, f"{command}, {date[:10]}, rerun of trial {result['winner_trial']}")
    return result, failing, moves(previous, result["figures"])


# -----------------------------------------------------------------------------
# Margins of a written winner
# -----------------------------------------------------------------------------
def winner_margins(path=WINNER, variant=None):
    """{name: margin} of a written winner's own figures under a variant, without any run.

    The figures are those the winner file keeps from its last run, and the
    supply rows read the plan beside it, which must exist. The variant may
    differ from the one the winner was sized for.
    """
    path = Path(path)
    result = load_winner(path)
    table = record.load(path)
    signed_off = SPEC.corner_names
    try:
        planned = supply.load(supply.beside(path))
        figures = copy.deepcopy(result["figures"])
        violations = constraints(figures, table, signed_off, proven=True, variant=variant or result["variant"],
                                 plan=planned.ratios)
    except (corners.CornerError, supply.SupplyError) as error:
        raise OptimiseError(f"{relative(path)}: {error}") from None
    return {name: -value for name, value in violations.items()}


def main_margins(path, variant):
    """--margins: each margin, least first; the exit is 1 on a refused file and on any missed constraint."""
    try:
        margins = winner_margins(path, variant)
    except (OptimiseError, record.RecordError, models.ModelError) as error:
        print(f"optimise: {error}", file=sys.stderr)
        return 1
    for name, value in sorted(margins.items(), key=lambda item: item[1]):
        print(f"{name:18s} {value:+12.4f}")
    missed = [name for name, value in margins.items() if value < 0]
    if missed:
        print(f"optimise: {relative(path)} misses under {variant}: {', '.join(missed)}", file=sys.stderr)
        return 1
    print(f"{relative(path)} holds every {variant} constraint by its own figures")
    return 0


# -----------------------------------------------------------------------------
# Report
# -----------------------------------------------------------------------------
BEGIN = "<!-- winner {variant}: generated by lugsize.sizing.optimise --doc; do not edit -->"
END   = "<!-- end of winner {variant} -->"
REPORT_ROWS = (("f0 MHz", "reson_ac", "f0_mhz", "{:.3f}"), ("q", "reson_ac", "q", "{:.1f}"),
               ("q_ring", "reson_tran", "q_ring", "{:.1f}"), ("current mA", "reson_op", "i_total_ma", "{:.3f}"),
               ("ugf1 MHz", "ota1_ac", "ugf_mhz", "{:.1f}"), ("ugf2 MHz", "ota2_ac", "ugf_mhz", "{:.1f}"),
               ("pm1 deg", "ota1_ac", "pm_deg", "{:.1f}"), ("pm2 deg", "ota2_ac", "pm_deg", "{:.1f}"),
               ("gain1 dB", "ota1_ac", "gain_db", "{:.1f}"), ("gain2 dB", "ota2_ac", "gain_db", "{:.1f}"))


def figure_table(figures, conditions):
    """Markdown lines of the report's figures at the conditions given, a column each."""
    width = max(9, *(len(key) for key in conditions))
    lines = ["| Figure      | " + " | ".join(f"{key:{width}s}" for key in conditions) + " |",
             "|-------------|" + "|".join("-" * (width + 2) for _ in conditions) + "|"]
    for label, bench, figure, form in REPORT_ROWS:
        cells = []
        for key in conditions:
            value = figures[key].get(bench, {}).get(figure)
            cells.append(f"{form.format(value) if value is not None else '':>{width}s}")
        lines.append(f"| {label:11s} | " + " | ".join(cells) + " |")
    return lines


def report(result, name):
    """The generated block of doc/sizing.md: the run, then the figures per condition."""
    if result.get("winner_trial") is None:
        margins = result["margins"]
        missed = ", ".join(f"{name} by {-value:g}" for name, value in sorted(margins.items(), key=lambda item: item[1])
                           if value < 0)
        summary = (f"The run below is `{result['command']}`, written to `{name}`. It took "
                   f"{result['wall_seconds'] / 60:.1f} min for {result['trials']} trials on {result['jobs']} workers, "
                   f"{result['seconds_per_evaluation']} s per evaluation on one core, with {result['simulations']} "
                   f"bench runs; {result['failed_trials']} trials failed to simulate. No trial held every "
                   f"constraint. The nearest, trial {result['nearest_trial']}, of {result['area_um2']:,.0f} um2, "
                   f"misses {missed or 'only the transient proof'}.")
        variant = result["variant"]
        return "\n".join([BEGIN.format(variant=variant), *textwrap.wrap(summary, 96), END.format(variant=variant)])
    figures = result["figures"]
    corners_first = [key for key in figures if key not in CONDITIONS + TEMPERATURES] \
        + [key for key in CONDITIONS if key in figures]
    temperatures = [key for key in TEMPERATURES if key in figures]
    summary = (f"The run below is `{result['command']}`, written to `{name}`. It took "
               f"{result['wall_seconds'] / 60:.1f} min for {result['trials']} trials on {result['jobs']} workers, "
               f"{result['seconds_per_evaluation']} s per evaluation on one core, with {result['simulations']} bench "
               f"runs. Of its trials {result['failed_trials']} failed to simulate, {result['feasible_trials']} held "
               f"every constraint they ran (q standing in for q_ring until the transient stage) and "
               f"{result['proven_trials']} ran the transient stage. The winner, trial "
               f"{result['winner_trial']}, has an area model of {result['area_um2']:,.0f} um2 against "
               f"{result['hand_area_um2']:,.0f} um2 for the hand sizing. Its passives draw "
               f"{result['passives_um2']:,.0f} um2 before packing, against a passive floor of "
               f"{result['passive_floor_um2']:,.0f} um2 at {result['passive_floor_units']} MIM units a capacitor.")
    listed = ("The winner's figures from its final run are listed below, at the signed-off corners and at the "
              "study's four conditions, where the xhigh_po body drift is applied.")
    if result.get("refreshed"):
        refreshed = result["refreshed"]
        listed = (f"The winner's figures are listed below, at the signed-off corners and at the study's four "
                  f"conditions, where the xhigh_po body drift is applied. They come from `{refreshed['command']}` "
                  f"of {refreshed['date'][:10]}, which reran the winner's record because {refreshed['reason']}.")
    lines = [BEGIN.format(variant=result["variant"]), *textwrap.wrap(summary, 96), "",
             *textwrap.wrap(listed, 96), "", *figure_table(figures, corners_first)]
    if temperatures:
        lines += ["", *textwrap.wrap("The second table gives the same figures at the temperature conditions, each "
                                     "locked corner at the other of -40 and 85 C.", 96), "",
                  *figure_table(figures, temperatures)]
    lines += ["", "The predicted figures of the faulted rows, from the winner's record, are these:", ""]
    faults = result["predicted_faults"]
    half = ", ".join(f"{key} {value:.1f}" for key, value in faults["half_miller_capacitor_q"].items())
    rows = (("half_miller_capacitor_q", "q", half),
            ("half_integrating_resistor", "f0", f"{faults['half_integrating_resistor']['f0_mhz']:.2f} MHz at tt"),
            ("open_feedback_resistor", "f0", f"{faults['open_feedback_resistor']['f0_mhz']:.2f} MHz at tt"))
    lines += ["| Fault                     | Row | Predicted                         |",
              "|---------------------------|-----|-----------------------------------|"]
    lines += [f"| {fault:25s} | {row:3s} | {text:33s} |" for fault, row, text in rows]
    lines.append(END.format(variant=result["variant"]))
    return "\n".join(lines)


def write_report(winner, document):
    """Replace the generated block of the document with the winner's report."""
    result = json.loads(Path(winner).read_text())
    text = Path(document).read_text()
    begin, end = BEGIN.format(variant=result["variant"]), END.format(variant=result["variant"])
    found = replaced(text, report(result, relative(winner)), begin, end)
    if found is None:
        raise OptimiseError(f"{document}: no single pair of {result['variant']} winner markers")
    Path(document).write_text(found)


def main_refresh(path, write_supply=False, reason=None):
    """make refresh: the exit is 1 on a refused file and on any failing constraint."""
    try:
        result, failing, moved = refresh(path, write_supply=write_supply, reason=reason)
    except (OptimiseError, record.RecordError, models.ModelError) as error:
        print(f"optimise: {error}", file=sys.stderr)
        return 1
    for name, bench, figure, before, after in moved:
        print(f"moved  {name:9s} {bench:11s} {figure:20s} {before:14.6g} -> {after:14.6g}  "
              f"{(after - before) / abs(before) * 100 if before else math.inf:+7.2f} %")
    print(f"refreshed trial {result['winner_trial']}: {len(moved)} figures moved by more than {MOVED:.1%}; "
          f"wrote {relative(path)}" + (f" and {result['refreshed']['supply_plan']}" if write_supply else ""))
    if failing:
        margins = ", ".join(f"{name} {result['margins'][name]:+g}" for name in failing)
        print(f"optimise: {relative(path)} written, but constraints fail: {margins}", file=sys.stderr)
        return 1
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description="least-area sizing of the resonator")
    parser.add_argument("--trials", type=int, default=TRIALS)
    parser.add_argument("--seed", type=int, default=SEED)
    parser.add_argument("--jobs", type=int, default=None)
    parser.add_argument("--variant", default="least-area")
    parser.add_argument("--out", default=str(WINNER))
    parser.add_argument("--doc", default=None, help="write the report of the winner --out names into this document")
    parser.add_argument("--refresh", default=None, metavar="WINNER",
                        help="rerun this winner's own record on every bench and rewrite its figures and margins")
    parser.add_argument("--reason", default=None,
                        help="with --refresh: why the benches changed, as the winner's record keeps it")
    parser.add_argument("--supply-plan", action="store_true",
                        help="with --refresh: write the winner's planned supply ratios beside it, once")
    parser.add_argument("--margins", action="store_true",
                        help="print the margins of the winner --out names under --variant, from its own figures")
    options = parser.parse_args(argv)
    if options.supply_plan and not options.refresh:
        parser.error("--supply-plan needs --refresh")
    if options.reason is not None and not options.refresh:
        parser.error("--reason needs --refresh")
    if options.refresh:
        return main_refresh(options.refresh, options.supply_plan, options.reason)
    if options.margins:
        return main_margins(options.out, options.variant)
    if options.doc:
        try:
            write_report(options.out, options.doc)
        except (OptimiseError, OSError, KeyError, json.JSONDecodeError) as error:
            print(f"optimise: {error}", file=sys.stderr)
            return 1
        print(f"wrote {relative(options.doc)}")
        return 0
    try:
        result = run(options.trials, options.seed, options.jobs, options.variant, options.out)
    except (OptimiseError, record.RecordError, supply.SupplyError, models.ModelError) as error:
        print(f"optimise: {error}", file=sys.stderr)
        return 1
    print(f"winner: trial {result['winner_trial']}, {result['area_um2']:.0f} um2 against {result['hand_area_um2']:.0f} "
          f"um2 by hand; {result['simulations']} bench runs, {result['failed_trials']} failed trials, "
          f"{result['seconds_per_evaluation']} s per evaluation; wrote {relative(options.out)} and "
          f"{relative(supply.beside(options.out))}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
