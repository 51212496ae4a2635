# =============================================================================
# tests/netlist/test_supply.py
# Supply ratio against the winner's plan
# =============================================================================
"""The supply ratio of the op benches against the hand sum of the record's
mirror ratios at tt, stage 2's share of it, the ±15 % window of supply1 and
supply2 just past each edge, the plan file's refusals, and the two faults
that must move supply1 past the window."""

import math
import re
import tomllib

import pytest

from lugsize.benches import bench, oppoint
from lugsize.netlist import record, render, supply
from lugsize.sizing import corners
from conftest import COMMITTED_RECORD, ROOT, patched_copy

CONFIG  = ROOT / "signoff" / "resonator.toml"
PLAN    = ROOT / "design" / "supply.toml"
WINDOW  = 15.0                 # percent, rows supply1 and supply2
# the tail M5 and CMFB tail ME5 run at vds 0.21 and 0.25 V against the 0.53 V
# of their diode MB3 and carry 9 to 12 % under their multipliers at tt, and
# the ratio 13 % under the hand sum; 15 % holds that and still refuses a
# mirror off by a factor of 2
MIRROR_TOLERANCE = 0.15
# the branches make up the supply; the least, IBIAS or the CMFB tail, is
# 3 % of it, so a branch left out fails
SUM_TOLERANCE    = 0.01
# each branch and the one it mirrors
MIRRORED = {"bias": "reference", "tail": "bias", "cmfb": "bias", "stage2": "tail"}
FAULTS  = ("half_stage1_load.patch", "half_bias_diode.patch")
PMOS    = "msky130_fd_pr__pfet_01v8_lvt"


def table():
    return record.load(COMMITTED_RECORD)


def plan_text(ota1="30.5", ota2="30.9", extra=""):
    return f"[ota1]\nplanned_ratio = {ota1}\n\n[ota2]\nplanned_ratio = {ota2}\n{extra}"


# -----------------------------------------------------------------------------
# Hand sum of the mirror ratios
# -----------------------------------------------------------------------------
@pytest.mark.parametrize("cell", record.OTA_CELLS)
def test_ratio_against_hand_sum_at_tt(tmp_path, corner_includes, cell):
    """Each mirror against its multipliers, the branches against the ratio, the ratio against the hand sum."""
    deck = ROOT / "benches" / f"{cell}_op.sp"
    netlist_text = (ROOT / "cells" / f"{cell}.spice").read_text()
    text = oppoint.compose(deck, netlist_text, corner_includes["tt"], cell)
    devices = {"bias": ("xmb3",), "tail": ("xm5",), "cmfb": ("xme5",), "stage2": ("xm8", "xm9")}
    lines = []
    for branch, names in devices.items():
        total = " + ".join(f"abs(@m.xdut.{name}.{PMOS}[id])" for name in names)
        lines += [f"let branch_{branch} = ({total}) / i(vib)", f"print branch_{branch}"]
    output = bench.run_deck(text.replace(".endc", "\n".join(lines) + "\n.endc"), tmp_path)
    found = bench.figures(output, ["supply_ratio", *(f"branch_{branch}" for branch in devices)])
    measured = {"reference": 1.0, **{branch: found[f"branch_{branch}"] for branch in devices}}
    hand = supply.mirror_ratios(table()[cell])
    for branch, source in MIRRORED.items():
        mirror = measured[branch] / measured[source]
        assert mirror == pytest.approx(hand[branch] / hand[source], rel=MIRROR_TOLERANCE), branch
    assert found["supply_ratio"] == pytest.approx(sum(measured.values()), rel=SUM_TOLERANCE)
    assert found["supply_ratio"] == pytest.approx(supply.mirror_sum(table()[cell]), rel=MIRROR_TOLERANCE)


def test_hand_sum_of_the_winner():
    """1 + 1 + 6.6 + 1 + 6.6 x 4: IBIAS, MB3, the tail, the CMFB tail and stage 2."""
    for cell in record.OTA_CELLS:
        assert supply.mirror_ratios(table()[cell]) == pytest.approx(
            {"reference": 1.0, "bias": 1.0, "tail": 6.6, "cmfb": 1.0, "stage2": 26.4})


def test_hand_sum_follows_width_over_length():
    cell = table()["ota1"]
    wider = {**cell, "stage2": {**cell["stage2"], "w": 2 * cell["stage2"]["w"]}}
    longer = {**cell, "tail": {**cell["tail"], "l": 2 * cell["tail"]["l"]}}
    assert supply.mirror_ratios(wider)["stage2"] == pytest.approx(2 * 26.4)
    assert supply.mirror_ratios(longer)["tail"] == pytest.approx(3.3)


@pytest.mark.parametrize("cell", record.OTA_CELLS)
def test_stage2_share_well_over_the_window(cell):
    """Stage 2 mirrors the stage-1 loads, so a fault there moves the ratio by its share."""
    ratios = supply.mirror_ratios(table()[cell])
    assert ratios["stage2"] / sum(ratios.values()) > 2 * WINDOW / 100


# -----------------------------------------------------------------------------
# Window
# -----------------------------------------------------------------------------
def project_row(name):
    entries = tomllib.loads(CONFIG.read_text())["spec"]
    entry, = [item for item in entries if item["name"] == name]
    return corners.make_row(entry, ["tt", "ss", "ff"])


@pytest.mark.parametrize("name, cell", [("supply1", "ota1"), ("supply2", "ota2")])
def test_rows_judge_the_ratio_error_within_15_percent(name, cell):
    row = project_row(name)
    assert (row.bench, row.figure, row.minimum, row.maximum) == (f"{cell}_op", "supply_error_pct", -WINDOW, WINDOW)


@pytest.mark.parametrize("factor, inside", [(1.1499, True), (1.1501, False), (0.8501, True), (0.8499, False)])
def test_ratio_just_past_each_edge(factor, inside):
    planned = supply.load(PLAN).ratios["ota1"]
    error = supply.error_pct(planned * factor, planned)
    assert (corners.margin(error, project_row("supply1")) > 0) is inside


@pytest.mark.parametrize("first, second", [(1.16, 0.95), (0.95, 1.16)])
def test_worst_corner_of_the_ratio_in_both_orders(first, second):
    planned = 30.0
    values = {"ss": supply.error_pct(planned * first, planned), "ff": supply.error_pct(planned * second, planned)}
    corner, value, margin = corners.worst(values, project_row("supply1"))
    assert (corner, round(value, 6), round(margin, 6)) == ("ss" if first > second else "ff", 16.0, -1.0)


@pytest.mark.parametrize("ratio, planned", [(0.0, 30.0), (-30.0, 30.0), (30.0, 0.0), (math.nan, 30.0),
                                            (30.0, math.inf), (True, 30.0)])
def test_ratio_that_is_not_positive_refused(ratio, planned):
    with pytest.raises(supply.SupplyError):
        supply.error_pct(ratio, planned)


@pytest.mark.parametrize("ibias", [0.0, -14.5, math.nan])
def test_bench_without_reference_current_refused(ibias):
    found = {"ibias_ua": ibias, "supply_ratio": 30.5, "planned_ratio": 30.5}
    with pytest.raises(oppoint.OperatingPointError, match="ibias_ua"):
        oppoint.checked_supply(found)


def test_bench_without_ratio_refused():
    with pytest.raises(oppoint.OperatingPointError, match="supply_ratio"):
        oppoint.checked_supply({"ibias_ua": 14.5, "planned_ratio": 30.5})


# -----------------------------------------------------------------------------
# Plan file
# -----------------------------------------------------------------------------
def test_committed_plan_names_its_generator_and_run():
    head = PLAN.read_text().splitlines()[:8]
    assert head[0] == head[3] == "# " + "=" * 77 and head[1] == "# design/supply.toml"
    assert "generated by lugsize.sizing.optimise from design/winner.json" in head[4]
    # the optimiser's own final run wrote trial 375's plan
    assert head[5].startswith("# run: python -m lugsize.sizing.optimise --trials 400") and "trial 375" in head[5]


@pytest.mark.parametrize("cell", record.OTA_CELLS)
def test_committed_benches_carry_the_plan(cell):
    text = (ROOT / "benches" / f"{cell}_op.sp").read_text()
    written = float(re.search(r"(?m)^let planned_ratio = (\S+)$", text)[1])
    assert written == supply.load(PLAN).ratios[cell]
    assert "from design/winner.json and design/supply.toml" in text


@pytest.mark.parametrize("cell", record.OTA_CELLS)
def test_committed_plan_is_the_winners_ratio_at_tt(cell):
    import json
    figures = json.loads((ROOT / "design" / "winner.json").read_text())["figures"]
    assert supply.load(PLAN).ratios[cell] == supply.rounded(figures["tt"][f"{cell}_op"]["supply_ratio"])


@pytest.mark.parametrize("text, match", [
    (None,                                          "no supply plan"),
    (plan_text().replace("[ota1]", "[ota3]"),      r"unknown section \[ota3\]"),
    ("[ota1]\nplanned_ratio = 30.5\n",              r"\[ota2\] is missing"),
    ("[ota2]\nplanned_ratio = 30.5\n",              r"\[ota1\] is missing"),
    (plan_text(ota1='"30.5"'),                     "not a finite positive number"),
    (plan_text(ota1="30.5x"),                       "not TOML"),
    (plan_text(ota2="nan"),                         "not a finite positive number"),
    (plan_text(ota2="0.0"),                         "not a finite positive number"),
    (plan_text(ota2="-30.5"),                       "not a finite positive number"),
    (plan_text(ota1="true"),                        "not a finite positive number"),
    (plan_text().replace("planned_ratio = 30.9", "ratio = 30.9"), "must hold planned_ratio alone"),
    (plan_text(extra="planned_ma = 0.4\n"),         "must hold planned_ratio alone"),
    ("[ota1\nplanned_ratio = 30.5\n",               "not TOML"),
])
def test_missing_or_garbled_plan_refused(tmp_path, text, match):
    path = tmp_path / "supply.toml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(supply.SupplyError, match=match):
        supply.load(path)


def test_netlister_without_plan_writes_nothing(tmp_path):
    with pytest.raises(supply.SupplyError, match="no supply plan"):
        render.write_all(COMMITTED_RECORD, tmp_path / "cells", tmp_path / "benches",
                          plan_path=tmp_path / "absent.toml")
    assert not (tmp_path / "cells").exists() and not (tmp_path / "benches").exists()


def test_netlister_command_fails_on_a_missing_section(tmp_path, capsys):
    path = tmp_path / "supply.toml"
    path.write_text("[ota1]\nplanned_ratio = 30.5\n")
    assert render.main(["--record", str(COMMITTED_RECORD), "--cells", str(tmp_path / "cells"),
                         "--benches", str(tmp_path / "benches"), "--supply", str(path)]) == 1
    assert "[ota2] is missing" in capsys.readouterr().err


def test_plan_written_reads_back(tmp_path):
    plan = supply.Plan({"ota1": 30.5113, "ota2": 30.8618}, "run")
    path = supply.write(tmp_path / "supply.toml", plan, "lugsize.sizing.optimise from winner.json", "a run")
    assert supply.load(path).ratios == plan.ratios
    assert "generated by lugsize.sizing.optimise from winner.json; do not edit" in path.read_text()


@pytest.mark.parametrize("winner, plan", [("design/winner.json", "design/supply.toml"),
                                          ("build/size/winner.json", "build/size/supply.toml"),
                                          ("design/winner_all_rows.json", "design/supply_all_rows.toml"),
                                          ("design/attempt.json", "design/attempt_supply.toml")])
def test_plan_beside_its_winner(winner, plan):
    assert str(supply.beside(winner)) == plan


# -----------------------------------------------------------------------------
# Plan from a run
# -----------------------------------------------------------------------------
def run_figures(tt1=30.5, tt2=30.9, ss1=31.2):
    return {"tt": {"ota1_op": {"supply_ratio": tt1}, "ota2_op": {"supply_ratio": tt2}, "ota1_ac": {"pm_deg": 70.0}},
            "ss": {"ota1_op": {"supply_ratio": ss1}, "ota2_op": {"supply_ratio": tt2}},
            "low_hot": {"ota1_ac": {"pm_deg": 70.0}}}


def test_plan_from_the_tt_run_and_figures_read_against_it():
    plan = supply.plan_from(run_figures(tt1=30.51125201), "design/supply.toml")
    assert plan.ratios == {"ota1": 30.5113, "ota2": 30.9}
    found = supply.replanned(run_figures(tt1=30.51125201), plan)
    assert found["ss"]["ota1_op"]["planned_ratio"] == 30.5113
    assert found["ss"]["ota1_op"]["supply_error_pct"] == pytest.approx(100 * (31.2 / 30.5113 - 1))
    assert found["low_hot"] == {"ota1_ac": {"pm_deg": 70.0}}


@pytest.mark.parametrize("figures", [{}, {"tt": {"ota1_op": {"supply_ratio": 30.5}}},
                                     {"tt": {"ota1_op": {}, "ota2_op": {"supply_ratio": 30.9}}},
                                     run_figures(tt2=-30.9), run_figures(tt1=math.nan)])
def test_plan_from_a_run_without_ratio_refused(figures):
    with pytest.raises(supply.SupplyError):
        supply.plan_from(figures, "design/supply.toml")


# -----------------------------------------------------------------------------
# Faults
# -----------------------------------------------------------------------------
@pytest.mark.parametrize("patch", FAULTS)
def test_fault_moves_the_hand_sum_past_the_window(tmp_path, patch):
    clean = supply.mirror_sum(table()["ota1"])
    faulty = supply.mirror_sum(patched_copy(tmp_path, patch)["ota1"])
    assert 100 * (faulty / clean - 1) > WINDOW


@pytest.mark.parametrize("patch", FAULTS)
def test_fault_keeps_the_plan_and_reads_past_the_window(tmp_path, corner_includes, patch):
    """Rendered from the patched record as make cells does, the bench keeps the design file's plan."""
    faulty = patched_copy(tmp_path, patch)
    views = tmp_path / "views"
    render.write_all(tmp_path / "design" / COMMITTED_RECORD.name, views / "cells", views / "benches",
                      plan_path=tmp_path / "design" / "supply.toml")
    assert faulty["ota1"] != table()["ota1"]
    text = (views / "benches" / "ota1_op.sp").read_text()
    assert text.count("let planned_ratio = ") == 1
    assert f"let planned_ratio = {supply.load(PLAN).ratios['ota1']:.6g}\n" in text
    found, _, _ = oppoint.run(views / "benches" / "ota1_op.sp", views / "cells" / "ota1.spice",
                              corner_includes["tt"], "ota1", tmp_path / "op")
    assert found["supply_error_pct"] > WINDOW
