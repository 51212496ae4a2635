# =============================================================================
# lugsize/benches/sim.py
# Candidate runs: one ngspice process per corner
# =============================================================================
"""The optimiser's simulation runner, through spicelib.

A candidate's benches at one corner run in one ngspice process: a driver deck
sources each composed bench deck in turn, with an echo line before each that
marks its section of the log. The model include is parsed once per bench deck
(about 0.2 s), and the process starts once per corner. Figures are read from
each section as the bench prints them; a section with an ngspice error, a
failed measure or a missing figure raises SimulationError, which the optimiser
turns into an infeasible trial.

The stages are
    ac          every corner and condition: the opamp AC benches, reson_ac
                and reson_op; at the signed-off corners also the CMFB and
                op benches
    transient   the ring-down of reson_tran at every condition, and the
                start-up cases of reson_start at the corners
    final       every committed bench whole, for the winner's record
"""

import os
from pathlib import Path

from spicelib.simulators.ngspice_simulator import NGspiceSimulator

from lugsize.benches import bench, cmloop, oppoint, probe
from lugsize.kit import models

# -----------------------------------------------------------------------------
# Constants
# -----------------------------------------------------------------------------
SECTION       = "@@section"             # driver's log mark, before each bench
OPAMPS        = ("ota1", "ota2")
# benches read at the signed-off corners and at the other conditions
AC_CORNER     = ("ota1_ac", "ota2_ac", "ota1_cm", "ota2_cm", "ota1_op", "ota2_op", "reson_ac", "reson_op")
AC_CONDITION  = ("ota1_ac", "ota2_ac", "reson_ac", "reson_op")
TRAN_CORNER   = ("reson_tran", "reson_start")
TRAN_CONDITION = ("reson_tran",)
FINAL_CORNER  = ("ota1_ac", "ota2_ac", "ota1_cm", "ota2_cm", "ota1_op", "ota2_op", "reson_ac", "reson_noise",
                 "reson_op", "reson_tran", "reson_start")
FINAL_CONDITION = ("ota1_ac", "ota2_ac", "reson_ac", "reson_op", "reson_tran")


class SimulationError(Exception):
    """A candidate's run gave no usable figure."""


# -----------------------------------------------------------------------------
# Decks
# -----------------------------------------------------------------------------
def deck_texts(names, cells, benches, corner, model_folder):
    """{bench: composed deck text} of the given benches at one corner or condition."""
    cells = {Path(path).stem: Path(path) for path in cells}
    header = models.include_path(corner, model_folder).resolve()
    texts = {}
    for name in names:
        deck = Path(benches) / f"{name}.sp"
        cell = name.split("_")[0]
        # the candidate's own bias cell, never the committed one
        if name.endswith("_cm"):
            texts[name] = cmloop.compose(deck, cells[cell].read_text(), header, cell, cells[cell].parent)
        elif name.endswith("_op") and cell in OPAMPS:
            texts[name] = oppoint.compose(deck, cells[cell].read_text(), header, cell, cells[cell].parent)
        else:
            texts[name] = bench.compose(deck, list(cells.values()), corner, model_folder, probes=probe.written)
    return texts


# -----------------------------------------------------------------------------
# Running
# -----------------------------------------------------------------------------
def driver_text(names):
    """The deck that sources each bench in turn, marking its section."""
    lines = ["* driver: one ngspice process for the benches of one corner", ".control"]
    for name in names:
        lines += [f"echo {SECTION} {name}", f"source {name}.cir", "remcirc", "destroy all"]
    lines += [f"echo {SECTION} end", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def sections(log, names):
    """{bench: its lines of the log}; raise unless every bench has one."""
    found, current = {}, None
    for line in log.splitlines():
        if line.startswith(SECTION):
            current = line[len(SECTION):].strip()
            found[current] = []
        elif current is not None:
            found[current].append(line)
    missing = [name for name in names if name not in found]
    if missing or "end" not in found:
        raise SimulationError(f"the run stopped before {', '.join(missing) or 'its end'}")
    return {name: "\n".join(found[name]) for name in names}


def read(name, text, deck_text):
    """Figures of one bench's section."""
    problems = [line.strip() for line in text.splitlines() if bench.ERROR_LINE.search(line)]
    if problems:
        raise SimulationError(f"{name}: {problems[0]}")
    try:
        found = bench.figures(text, bench.printed_in(deck_text))
        if name.endswith("_op") and name.split("_")[0] in OPAMPS:
            cell = name.split("_")[0]
            oppoint.checked_supply(found)
            checked, _ = oppoint.transistors(deck_text, cell)
            instance = oppoint.instance_name(deck_text, cell)
            _, least = oppoint.least_margin(oppoint.margins(text, checked, instance))
            found["saturation_mv"] = 1e3 * least
            found["transistors"] = len(checked)
    except (bench.BenchError, oppoint.OperatingPointError) as error:
        raise SimulationError(f"{name}: {error}") from None
    return found


def run_corner(texts, folder):
    """{bench: figures} of one corner's benches, in one ngspice process."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name, text in texts.items():
        (folder / f"{name}.cir").write_text(text)
    driver = folder / "driver.sp"
    driver.write_text(driver_text(list(texts)))
    NGspiceSimulator.run(driver, cwd=folder, exe_log=True)
    log = driver.with_suffix(".log")
    if not log.is_file():
        raise SimulationError(f"{folder}: ngspice wrote no log")
    parts = sections(log.read_text(errors="replace"), list(texts))
    return {name: read(name, parts[name], texts[name]) for name in texts}


def prepare_environment(folder):
    """One start-up file for every run of this process: one thread, hsa."""
    environment = models.spice_environment(folder)
    os.environ["SPICE_USERINIT_DIR"] = environment["SPICE_USERINIT_DIR"]
    os.environ["OMP_NUM_THREADS"] = "1"


def run_stage(stage, cells, benches, folder, corners, conditions, model_folders, extra=()):
    """{condition: {bench: figures}} of one stage over the corners and conditions.

    extra names more benches to run at the signed-off corners.
    """
    plans = {"ac": (AC_CORNER, AC_CONDITION), "transient": (TRAN_CORNER, TRAN_CONDITION),
             "final": (FINAL_CORNER, FINAL_CONDITION)}
    if stage not in plans:
        raise SimulationError(f"no stage {stage}")
    at_corner, at_condition = plans[stage]
    results = {}
    for name in list(corners) + list(conditions):
        names = tuple(at_corner) + tuple(extra) if name in corners else at_condition
        texts = deck_texts(names, cells, benches, name, model_folders[name])
        results[name] = run_corner(texts, Path(folder) / f"{stage}_{name}")
    return results
