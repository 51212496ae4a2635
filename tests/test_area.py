# =============================================================================
# tests/test_area.py
# Area model against the drawn opamps; passive floor
# =============================================================================
import copy
import re

import pytest

from lugsize import area, handsize, record
from conftest import COMMITTED_RECORD, ROOT

HAND = record.load(ROOT / "design" / "hand.toml")
SPEC = handsize.specification()


# -----------------------------------------------------------------------------
# Cells
# -----------------------------------------------------------------------------
MEASURED = record.load(ROOT / area.MEASURED_RECORD)


@pytest.mark.parametrize("cell", sorted(area.MEASURED_UM2))
def test_opamp_model_against_layout(cell):
    assert area.cell_area(MEASURED, cell) == pytest.approx(area.MEASURED_UM2[cell], rel=0.10)


def test_packing_factors_are_the_fitted_ones():
    assert area.OPAMP_PACKING == pytest.approx(area.fitted_packing(MEASURED), abs=1e-4)
    assert area.RESONATOR_PACKING == pytest.approx(area.fitted_top_packing(MEASURED), abs=1e-4)


def test_resonator_model_against_layout():
    assert area.resonator_area(MEASURED) == pytest.approx(area.MEASURED_TOP_UM2, rel=1e-4)


def test_rb_counts_with_the_resonator_passives():
    table = copy.deepcopy(MEASURED)
    before = area.raw_passive_area(table)
    table["bias"]["resistor"]["units"] += 1
    assert area.raw_passive_area(table) > before


@pytest.mark.parametrize("cell", ["ota1", "ota2", "bias"])
def test_fingers_as_in_the_schematic(cell):
    committed = record.load(COMMITTED_RECORD)
    fingers = sum(count * committed[cell][name]["m"] for name, (count, _) in area.CELL_PARTS[cell][0].items())
    text = (ROOT / "cells" / f"{cell}.spice").read_text()
    assert fingers == sum(int(found) for found in re.findall(r"fet_01v8_lvt .* m=(\d+)", text))


def test_wider_device_has_more_area():
    assert area.transistor_area(4.0, 1.0, 4) > area.transistor_area(2.0, 1.0, 4)


def test_missing_table_refused():
    table = copy.deepcopy(HAND)
    del table["ota1"]["tail"]
    with pytest.raises(record.RecordError, match=r"\[ota1\.tail\] is missing"):
        area.cell_area(table, "ota1")


# -----------------------------------------------------------------------------
# Passive floor and grid
# -----------------------------------------------------------------------------
def test_all_rows_floor_not_below_least_area():
    assert area.passive_floor(SPEC, "all-rows", HAND)[0] >= area.passive_floor(SPEC, "least-area", HAND)[0]


def test_floor_picks_least_candidate():
    found, best, _ = area.passive_floor(SPEC, "least-area", HAND)
    inputs = area.floor_inputs(SPEC, HAND)
    costs = {units: area.passive_cost(units, *inputs)[0] for units in (1, best - 1, best, best + 1, 12)}
    assert len(set(costs.values())) == len(costs)
    assert found == costs[best] == min(costs.values())


def test_grid_with_ring_larger_than_its_units():
    grid = area.capacitor_grid(44, 10.0)
    assert grid.dummies > 0
    assert grid.area_um2 > 44 * 10.0 * 10.0
    assert grid.area_um2 > grid.tile_um2
