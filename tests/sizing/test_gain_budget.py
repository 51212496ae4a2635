# =============================================================================
# tests/sizing/test_gain_budget.py
# Hand gain budget per stage against ngspice
# =============================================================================
"""The hand sizing's gain budget of each opamp is held once against its
otaN_ac bench at tt, on the cells and benches rendered from
design/hand.toml. Stage 1 is read between the stage-1 outputs x1 and x2 at
10 Hz, where the bench reads its gain_db, and stage 2 is gain_db less stage
1. Each figure holds within TOLERANCE of the hand record's predicted one, so
that a model off by a factor of 2 (6.02 dB) on either stage fails. A record
without the stage gains and a stage-1 measure at a node the cell lacks are
refused."""

import math
from pathlib import Path

import pytest

from lugsize.benches import bench
from lugsize.netlist import record
from conftest import ROOT

# -----------------------------------------------------------------------------
# Constants
# -----------------------------------------------------------------------------
HAND       = record.load(ROOT / "design" / "hand.toml")
RELEASE    = record.load(ROOT / "design" / "layout_release.json")
CORNER     = "tt"
KEYS       = ("stage1_gain_db", "stage2_gain_db", "gain_db")
FACTOR_2   = 20 * math.log10(2)       # 6.02 dB
# The hand record at tt read 1.9 dB over the bench on stage 1 and 1.0 and
# 2.2 dB under it on stage 2; 3 dB holds those and fails a factor of 2.
TOLERANCE  = 3.0
GAIN_LINE  = "meas ac gain_db find gain_vector at=10\n"
STAGE1     = ("let stage1_vector = vdb(xdut.{plus}, xdut.{minus})\n"
              "meas ac stage1_db find stage1_vector at=10\n"
              "print stage1_db\n")


# -----------------------------------------------------------------------------
# Simulation
# -----------------------------------------------------------------------------
def simulated_budget(views, cell, folder, nodes=("x1", "x2")):
    """{stage1_gain_db, stage2_gain_db, gain_db} of one opamp's ac bench at tt."""
    cells, benches = views
    text = bench.compose(benches / f"{cell}_ac.sp", [cells / f"{cell}.spice", cells / "bias.spice"], CORNER)
    assert text.count(GAIN_LINE) == 1, cell
    text = text.replace(GAIN_LINE, GAIN_LINE + STAGE1.format(plus=nodes[0], minus=nodes[1]))
    found = bench.figures(bench.run_deck(text, Path(folder), f"{cell}_ac"), ["gain_db", "stage1_db"])
    return {"stage1_gain_db": found["stage1_db"], "stage2_gain_db": found["gain_db"] - found["stage1_db"],
            "gain_db": found["gain_db"]}


def miss_db(predicted, simulated, key):
    """Hand less simulation of one figure in dB; a prediction without it is refused."""
    if key not in predicted:
        raise KeyError(f"the record predicts no {key}")
    return predicted[key] - simulated[key]


@pytest.fixture(scope="module")
def budgets(hand_views, tmp_path_factory):
    """{cell: simulated budget} of both opamps, one ngspice run each."""
    folder = tmp_path_factory.mktemp("gain_budget")
    return {cell: simulated_budget(hand_views, cell, folder / cell) for cell in record.OTA_CELLS}


# -----------------------------------------------------------------------------
# Hand budget against the benches
# -----------------------------------------------------------------------------
@pytest.mark.parametrize("cell", record.OTA_CELLS)
@pytest.mark.parametrize("key", KEYS)
def test_gain_budget_against_the_ota_bench(budgets, cell, key):
    predicted = HAND[cell]["predicted"][CORNER]
    assert abs(miss_db(predicted, budgets[cell], key)) <= TOLERANCE, (predicted[key], budgets[cell][key])


def test_stages_sum_to_the_bench_gain(budgets):
    for cell, found in budgets.items():
        assert found["stage1_gain_db"] + found["stage2_gain_db"] == pytest.approx(found["gain_db"]), cell
        assert found["stage1_gain_db"] > 0 and found["stage2_gain_db"] > 0, cell


# -----------------------------------------------------------------------------
# Tolerance and refusals
# -----------------------------------------------------------------------------
@pytest.mark.parametrize("key", KEYS)
@pytest.mark.parametrize("offset, holds", [(TOLERANCE - 0.01, True), (TOLERANCE + 0.01, False),
                                           (-TOLERANCE + 0.01, True), (-TOLERANCE - 0.01, False),
                                           (FACTOR_2, False), (-FACTOR_2, False)])
def test_tolerance_just_past_and_a_factor_of_two(key, offset, holds):
    simulated = {name: 20.0 for name in KEYS}
    predicted = {name: 20.0 + offset for name in KEYS}
    assert (abs(miss_db(predicted, simulated, key)) <= TOLERANCE) is holds


@pytest.mark.parametrize("key", KEYS[:2])
def test_record_without_stage_gains_refused(key):
    """The layout release predates the gain budget per stage."""
    with pytest.raises(KeyError, match=f"predicts no {key}"):
        miss_db(RELEASE["ota1"]["predicted"][CORNER], {name: 20.0 for name in KEYS}, key)


def test_stage1_measure_at_a_node_the_cell_lacks_refused(hand_views, tmp_path):
    with pytest.raises(bench.BenchError, match="stage1_vector"):
        simulated_budget(hand_views, "ota1", tmp_path / "run", nodes=("x7", "x2"))
