# =============================================================================
# tests/test_optimise.py
# Optimiser: candidate record, constraints, mismatch model
# =============================================================================
"""The hand sizing's variables give back the hand record, each constraint
reads its worst condition through the aggregator with its guard band, a
failed trial carries the fixed violation on every constraint, and the f0
mismatch model is held once against the 40-sample run of signoff."""

import json
import copy
import csv
import math
import statistics

import pytest

from lugsize import corners, models, optimise, record
from conftest import ROOT

HAND       = record.load(ROOT / "design" / "hand.toml")
SIGNED_OFF = [corner.name for corner in models.corners()]
ALL        = SIGNED_OFF + list(optimise.CONDITIONS)


def figures(changes=None):
    """A passing set of figures at every condition; changes as {(condition, bench, figure): value}."""
    found = {}
    for name in ALL:
        found[name] = {
            "reson_ac":    {"f0_mhz": 5.0, "q": 40.0},
            "reson_ring":  {"q_ring": 40.0},
            "reson_point": {"i_total_ma": 0.7, "startup_branch_pct": 0.4},
            "reson_op":    {"start_error_pct": 0.0},
            "ota1_ac": {"ugf_mhz": 150.0, "pm_deg": 70.0}, "ota2_ac": {"ugf_mhz": 150.0, "pm_deg": 70.0},
            "ota1_cm": {"cmfb_pm_deg": 60.0}, "ota2_cm": {"cmfb_pm_deg": 60.0},
            "ota1_op": {"supply_ratio": 30.0, "saturation_mv": 100.0},
            "ota2_op": {"supply_ratio": 31.0, "saturation_mv": 100.0},
        }
    for (name, bench, figure), value in (changes or {}).items():
        found[name][bench][figure] = value
    return found


def violations(found, proven=True):
    return optimise.constraints(found, HAND, SIGNED_OFF, proven=proven)


# -----------------------------------------------------------------------------
# Candidate record
# -----------------------------------------------------------------------------
def test_hand_parameters_give_back_the_hand_devices():
    table = optimise.candidate(HAND, optimise.hand_parameters(HAND))
    record.check(table, SIGNED_OFF)
    for cell in record.OTA_CELLS:
        for name in record.TRANSISTORS + record.CAPACITORS + record.RESISTORS:
            assert table[cell][name] == HAND[cell][name], (cell, name)
    for name in ("input_resistor", "feedback_resistor", "zero_resistor", "integrating_capacitor"):
        assert table["resonator"][name] == HAND["resonator"][name], name


@pytest.mark.parametrize("variant", sorted(optimise.VARIANT_SPACE))
def test_capacitor_units_the_space_can_draw_are_even(variant):
    """The layout splits each capacitor into two equal columns."""
    import optuna

    (low, high, step), = [entry[1:] for entry in optimise.space(variant) if entry[0] == "capacitor_units"]
    assert all(units % 2 == 0 for units in range(low, high + 1, step))
    optuna.logging.set_verbosity(optuna.logging.WARNING)
    drawn = set()
    for sampler in (optuna.samplers.RandomSampler(seed=3), optuna.samplers.TPESampler(seed=3, multivariate=True)):
        study = optuna.create_study(sampler=sampler)
        study.enqueue_trial(optimise.on_steps(optimise.hand_parameters(HAND), variant))
        study.optimize(lambda trial: optimise.suggest(trial, variant)["capacitor_units"], n_trials=40)
        drawn |= {trial.params["capacitor_units"] for trial in study.trials}
    assert drawn and all(units % 2 == 0 and low <= units <= high for units in drawn), drawn


@pytest.mark.parametrize("units, moved", [(7, 8), (8, 8), (11, 12), (14, 14), (15, 14)])
def test_enqueued_units_move_onto_the_steps(units, moved):
    values = dict(optimise.hand_parameters(HAND), capacitor_units=units)
    assert optimise.on_steps(values, "least-area")["capacitor_units"] == moved


def test_more_capacitor_units_shorten_the_resistors():
    values = dict(optimise.hand_parameters(HAND), capacitor_units=14)
    table = optimise.candidate(HAND, values)
    assert table["resonator"]["integrating_resistor"]["l"] < HAND["resonator"]["integrating_resistor"]["l"]


# -----------------------------------------------------------------------------
# Constraints
# -----------------------------------------------------------------------------
def test_passing_figures_are_feasible():
    assert max(violations(figures()).values()) <= 0


@pytest.mark.parametrize("value, feasible", [(optimise.GUARD_Q - 0.01, False), (optimise.GUARD_Q + 0.01, True)])
def test_q_just_past_its_guard(value, feasible):
    assert (violations(figures({("ss", "reson_ac", "q"): value}))["q"] <= 0) is feasible


@pytest.mark.parametrize("value, feasible", [(19.99, False), (20.01, True)])
def test_q_at_a_study_condition_without_guard(value, feasible):
    assert (violations(figures({("low_hot", "reson_ac", "q"): value}))["q"] <= 0) is feasible


@pytest.mark.parametrize("first, second", [(30.0, -30.0), (-30.0, 30.0)])
def test_worst_condition_in_both_orders(first, second):
    found = figures({("tt", "reson_ac", "q"): first, ("ff", "reson_ac", "q"): second})
    assert violations(found)["q"] == pytest.approx(optimise.GUARD_Q + 30.0)


@pytest.mark.parametrize("value, feasible", [(5.1281, True), (5.1283, False), (4.9272, True), (4.9270, False)])
def test_f0_window_with_its_guard_and_shift(value, feasible):
    """4.90 to 5.10 MHz extracted, over the -0.55 % of make mimcheck."""
    assert (violations(figures({("tt", "reson_ac", "f0_mhz"): value}))["f0"] <= 0) is feasible


@pytest.mark.parametrize("value, feasible", [(5.1281, True), (4.9272, True)])
def test_f0_shift_recentres_the_mismatch_window(value, feasible):
    """At either end of the window the centre error is that of 4.90 or 5.10 MHz."""
    found = violations(figures({("tt", "reson_ac", "f0_mhz"): value}))
    spread = optimise.SIGMAS * optimise.MISMATCH_CALIBRATION * optimise.f0_sigma(HAND)
    assert found["f0_mismatch"] == pytest.approx(0.02 + spread - optimise.F0_MISMATCH, abs=1e-4)


# -----------------------------------------------------------------------------
# Extraction moves of the layout release
# -----------------------------------------------------------------------------
@pytest.mark.parametrize("figure", [("reson_ac", "q"), ("reson_ring", "q_ring")])
@pytest.mark.parametrize("value, feasible", [(23.69, False), (23.70, True)])
def test_q_guard_carries_the_extraction_move(figure, value, feasible):
    """1/20 less 0.005 of guard and 0.0028 of extraction: 23.70."""
    bench, name = figure
    changes = {("ss", bench, name): value}
    if name == "q_ring":
        changes[("ss", "reson_ac", "q")] = 40.0
    assert (violations(figures(changes))[name] <= 0) is feasible


@pytest.mark.parametrize("value, feasible", [(19.99, False), (20.01, True)])
def test_q_ring_at_a_study_condition_without_extraction(value, feasible):
    assert (violations(figures({("high_hot", "reson_ring", "q_ring"): value}))["q_ring"] <= 0) is feasible


@pytest.mark.parametrize("key, value, feasible", [("pm1", 67.79, False), ("pm1", 67.81, True),
                                                  ("pm2", 69.89, False), ("pm2", 69.91, True)])
def test_pm_guard_carries_the_extraction_move(key, value, feasible):
    """55 deg, 3 deg of guard, and 9.8 and 11.9 deg lost at ff."""
    bench = "ota1_ac" if key == "pm1" else "ota2_ac"
    assert (violations(figures({("ff", bench, "pm_deg"): value}))[key] <= 0) is feasible


@pytest.mark.parametrize("key, value, feasible", [("ugf1", 103.16, False), ("ugf1", 103.17, True),
                                                  ("ugf2", 104.51, False), ("ugf2", 104.52, True)])
def test_ugf_guard_keeps_the_larger_loss(key, value, feasible):
    """The resonator release lost more (14.7, 15.8 %) than the layout release (14.6, 14.2 %)."""
    bench = "ota1_ac" if key == "ugf1" else "ota2_ac"
    assert (violations(figures({("ss", bench, "ugf_mhz"): value}))[key] <= 0) is feasible


def test_ugf_loss_is_the_larger_of_the_two_runs():
    assert optimise.UGF_LOSS["ota1"] == 0.147 > 1 - 145.2 / 170.0
    assert optimise.UGF_LOSS["ota2"] == 0.158 > 1 - 113.5 / 132.2


@pytest.mark.parametrize("first, second", [(60.0, 75.0), (75.0, 60.0)])
def test_pm_worst_corner_in_both_orders(first, second):
    found = figures({("ss", "ota1_ac", "pm_deg"): first, ("ff", "ota1_ac", "pm_deg"): second})
    assert violations(found)["pm1"] == pytest.approx(55.0 + optimise.GUARD_PM_DEG + 9.8 - 60.0)


@pytest.mark.parametrize("value, feasible", [(54.99, False), (55.01, True)])
def test_pm_at_a_study_condition_without_extraction(value, feasible):
    assert (violations(figures({("low_hot", "ota1_ac", "pm_deg"): value}))["pm1"] <= 0) is feasible


@pytest.mark.parametrize("value, feasible", [(1.5 * optimise.GUARD_CURRENT + 0.001, False),
                                             (1.5 * optimise.GUARD_CURRENT - 0.001, True)])
def test_current_just_past_its_guard(value, feasible):
    assert (violations(figures({("ff", "reson_point", "i_total_ma"): value}))["current"] <= 0) is feasible


def test_ac_stage_reads_q_for_q_ring():
    found = figures({("tt", "reson_ring", "q_ring"): -5.0})
    assert violations(found, proven=False)["q_ring"] <= 0
    assert violations(found, proven=True)["q_ring"] > 0


# -----------------------------------------------------------------------------
# Supply ratio
# -----------------------------------------------------------------------------
SUPPLY_BOUND = 15.0 * optimise.GUARD_CURRENT       # 14.25 %


@pytest.mark.parametrize("error, feasible", [(SUPPLY_BOUND - 0.01, True), (SUPPLY_BOUND + 0.01, False),
                                             (-SUPPLY_BOUND + 0.01, True), (-SUPPLY_BOUND - 0.01, False)])
def test_supply_against_the_candidates_own_ratio_at_tt(error, feasible):
    """Without a plan, the ratio at tt is the one the candidate's win would write."""
    found = figures({("ss", "ota2_op", "supply_ratio"): 31.0 * (1 + error / 100)})
    assert (violations(found)["supply2"] <= 0) is feasible
    assert violations(found)["supply1"] <= 0


@pytest.mark.parametrize("error, feasible", [(SUPPLY_BOUND - 0.01, True), (SUPPLY_BOUND + 0.01, False),
                                             (-SUPPLY_BOUND + 0.01, True), (-SUPPLY_BOUND - 0.01, False)])
def test_supply_against_a_written_plan(error, feasible):
    """With a plan, tt is judged as well: a refresh reads the winner's file."""
    found = figures({("tt", "ota1_op", "supply_ratio"): 29.0 * (1 + error / 100)})
    plan = {"ota1": 29.0, "ota2": 31.0}
    assert (optimise.constraints(found, HAND, SIGNED_OFF, proven=True, plan=plan)["supply1"] <= 0) is feasible


@pytest.mark.parametrize("first, second", [(1.20, 0.90), (0.90, 1.20)])
def test_supply_worst_corner_in_both_orders(first, second):
    found = figures({("ss", "ota1_op", "supply_ratio"): 30.0 * first, ("ff", "ota1_op", "supply_ratio"): 30.0 * second})
    assert violations(found)["supply1"] == pytest.approx(20.0 - SUPPLY_BOUND)


def test_supply_reads_no_study_condition():
    found = figures({("low_hot", "ota1_op", "supply_ratio"): 90.0})
    assert violations(found)["supply1"] <= 0


@pytest.mark.parametrize("value", [0.0, -30.0, float("nan")])
def test_supply_ratio_that_is_not_positive_refused(value):
    with pytest.raises(corners.CornerError, match="ota1_op"):
        violations(figures({("ss", "ota1_op", "supply_ratio"): value}))


def test_supply_without_tt_ratio_refused():
    found = figures()
    del found["tt"]["ota2_op"]["supply_ratio"]
    with pytest.raises(corners.CornerError, match="ota2_op.supply_ratio"):
        violations(found)


def test_missing_figure_refused():
    found = figures()
    del found["ss"]["ota2_cm"]
    with pytest.raises(corners.CornerError, match="ota2_cm"):
        violations(found)


def test_garbled_figure_refused():
    with pytest.raises(corners.CornerError):
        violations(figures({("tt", "ota1_ac", "ugf_mhz"): float("nan")}))


def test_failed_trial_violates_every_constraint():
    assert optimise.constraint_values({"failed": optimise.FAILED}) == [optimise.FAILED] * len(optimise.CONSTRAINT_NAMES)


# -----------------------------------------------------------------------------
# Mismatch model
# -----------------------------------------------------------------------------
def test_f0_sigma_against_monte_carlo():
    """Once against the 40 samples of the last signoff run, which make runs first."""
    path = ROOT / "build" / "signoff" / "resonator" / "spec" / "values.csv"
    with path.open(newline="") as handle:
        samples = [float(line["value"]) for line in csv.DictReader(handle) if line["row"] == "f0_mc"]
    assert len(samples) == 40
    measured = statistics.stdev(samples) / statistics.mean(samples)
    model = optimise.f0_sigma(record.load(ROOT / "design" / "hand.toml"))
    assert 0.5 < measured / model < 2.0
    assert measured / (optimise.MISMATCH_CALIBRATION * model) == pytest.approx(1.0, abs=0.35)


def test_more_units_less_sigma():
    wider = copy.deepcopy(HAND)
    wider["resonator"]["integrating_capacitor"]["m"] *= 2
    assert optimise.f0_sigma(wider) < optimise.f0_sigma(HAND)


# -----------------------------------------------------------------------------
# Failed trials
# -----------------------------------------------------------------------------
def test_study_with_one_garbled_run_completes(monkeypatch, tmp_path):
    """Finding 12: the failed trial is infeasible and counted; the others run."""
    import threading

    import optuna

    from lugsize import sim

    def evaluate(shared, table, folder, stages=("ac",)):
        if folder.name == "trial_0001":
            raise sim.SimulationError("reson_ac: no figure printed for q")
        found = figures()
        return {name: found[name] for name in found}
    monkeypatch.setattr(optimise, "evaluate", evaluate)
    shared = optimise.Shared(HAND, SIGNED_OFF, {}, tmp_path, lock=threading.Lock())
    optuna.logging.set_verbosity(optuna.logging.WARNING)
    study = optuna.create_study(sampler=optuna.samplers.TPESampler(seed=1))
    study.enqueue_trial(optimise.on_steps(optimise.hand_parameters(HAND), "least-area"))
    study.optimize(lambda trial: optimise.objective(shared, trial), n_trials=3)
    states = [trial.state for trial in study.trials]
    assert states == [optuna.trial.TrialState.COMPLETE] * 3
    assert shared.failed == 1
    assert study.trials[1].user_attrs["violations"] == {"failed": optimise.FAILED}
    assert list(study.trials[1].constraints.values()) == [optimise.FAILED] * len(optimise.CONSTRAINT_NAMES)


# -----------------------------------------------------------------------------
# Report
# -----------------------------------------------------------------------------
def winner_result():
    import json
    return json.loads((ROOT / "design" / "winner.json").read_text())


def test_report_names_the_run_and_each_condition():
    result = winner_result()
    block = optimise.report(result, "design/winner.json")
    assert result["command"].split()[-1] in block.replace("\n", " ")
    assert all(name in block for name in ALL)
    assert block.startswith(optimise.BEGIN.format(variant=result["variant"]))


def test_report_without_markers_refused(tmp_path):
    document = tmp_path / "sizing.md"
    document.write_text("# no markers\n")
    with pytest.raises(optimise.OptimiseError, match="markers"):
        optimise.write_report(ROOT / "design" / "winner.json", document)


def test_attempt_report_names_its_misses():
    attempt = {"variant": "all-rows", "command": "python -m lugsize.optimise --variant all-rows", "wall_seconds": 60.0,
               "trials": 3, "jobs": 2, "seconds_per_evaluation": 3.0, "simulations": 9, "failed_trials": 0,
               "nearest_trial": 2, "area_um2": 45000.0, "margins": {"noise": -0.3, "q": 2.0, "f0": -0.01}}
    block = " ".join(optimise.report(attempt, "attempt.json").splitlines())
    assert "No trial held every constraint" in block
    assert block.index("noise by 0.3") < block.index("f0 by 0.01")
    assert "q by" not in block


# ---- warm start ---------------------------------------------------------------
def test_warm_start_takes_the_committed_winner_of_its_variant(tmp_path):
    names = [name for name, *_ in optimise.space("least-area")]
    committed = json.loads((ROOT / "design" / "winner.json").read_text())
    path = tmp_path / "winner.json"
    path.write_text(json.dumps(committed))
    assert set(optimise.warm_start("least-area", path)) == set(names)
    assert optimise.warm_start("all-rows", path) is None


def test_warm_start_refuses_a_garbled_winner_and_skips_a_missing_one(tmp_path):
    path = tmp_path / "winner.json"
    assert optimise.warm_start("least-area", path) is None
    path.write_text("{ not json")
    with pytest.raises(optimise.OptimiseError):
        optimise.warm_start("least-area", path)
    path.write_text(json.dumps({"variant": "least-area", "parameters": {"vcm_v": 0.44}}))
    assert optimise.warm_start("least-area", path) is None
