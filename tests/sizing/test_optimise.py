# =============================================================================
# tests/sizing/test_optimise.py
# Optimiser: candidate record, constraints, mismatch model
# =============================================================================
"""The hand sizing's variables give back the hand record, each constraint
reads its worst condition through the aggregator with its guard band and
holds just inside its bound and fails just past it, a constraint that was not
computed is refused, a failed trial carries the fixed violation on every
constraint, and the winner's f0 mismatch model is held against the 40
samples of the last signoff run, which simulated the same record. The
start-up rows and the rows at more temperatures hold for a proven candidate
only, at the corners and at the temperature conditions, and read as held
for an unproven one. Of the rows at more temperatures, those the project
file marks out_of_reach are held by the temperature-rows variant alone, and
the split follows the marks of an edited copy of that file."""

import json
import copy
import csv
import hashlib
import math
import statistics
import shutil
import threading
import types

import pytest

from lugsize import spec
from lugsize.netlist import record
from lugsize.sizing import corners, handsize, optimise
from conftest import ROOT

HAND         = record.load(ROOT / "design" / "hand.toml")
SIGNED_OFF   = spec.load().corner_names
TEMPERATURES = list(optimise.TEMPERATURES)
ALL          = SIGNED_OFF + list(optimise.CONDITIONS)
# benches the ac and transient stages run at a temperature condition
AT_TEMPERATURE = ("ota1_ac", "ota2_ac", "reson_ac", "reson_op", "reson_tran")


def figures(changes=None):
    """A passing set of figures at every condition; changes as {(condition, bench, figure): value}.

    The temperature conditions hold only the benches their stages run.
    """
    found = {}
    for name in ALL + TEMPERATURES:
        found[name] = {
            "reson_ac":    {"f0_mhz": 5.0, "q": 40.0},
            "reson_tran":  {"ring_f0_mhz": 5.0, "q_ring": 40.0},
            "reson_op":    {"i_total_ma": 0.7, "startup_branch_pct": 0.4},
            "reson_start": {"start_error_pct": 0.0, "ramp_error_pct": 0.0},
            "ota1_ac": {"ugf_mhz": 150.0, "pm_deg": 70.0}, "ota2_ac": {"ugf_mhz": 150.0, "pm_deg": 70.0},
            "ota1_cm": {"cmfb_pm_deg": 60.0}, "ota2_cm": {"cmfb_pm_deg": 60.0},
            "ota1_op": {"supply_ratio": 30.0, "saturation_mv": 100.0},
            "ota2_op": {"supply_ratio": 31.0, "saturation_mv": 100.0},
            "reson_noise": {"noise_uvrms": 25.0},
        }
        if name in TEMPERATURES:
            found[name] = {bench: found[name][bench] for bench in AT_TEMPERATURE}
    for (name, bench, figure), value in (changes or {}).items():
        found[name][bench][figure] = value
    return found


def violations(found, proven=True, variant="least-area", table=HAND):
    return optimise.constraints(found, table, SIGNED_OFF, proven=proven, variant=variant)


def holds(changes, key, **options):
    return violations(figures(changes), **options)[key] <= 0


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
@pytest.mark.parametrize("figure", [("reson_ac", "q"), ("reson_tran", "q_ring")])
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
    assert (violations(figures({("high_hot", "reson_tran", "q_ring"): value}))["q_ring"] <= 0) is feasible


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
    assert violations(found)["pm1"] == pytest.approx(55.0 + handsize.GUARD_PHASE_DEG + 9.8 - 60.0)


@pytest.mark.parametrize("value, feasible", [(54.99, False), (55.01, True)])
def test_pm_at_a_study_condition_without_extraction(value, feasible):
    assert (violations(figures({("low_hot", "ota1_ac", "pm_deg"): value}))["pm1"] <= 0) is feasible


@pytest.mark.parametrize("value, feasible", [(1.5 * handsize.GUARD_CURRENT + 0.001, False),
                                             (1.5 * handsize.GUARD_CURRENT - 0.001, True)])
def test_current_just_past_its_guard(value, feasible):
    assert (violations(figures({("ff", "reson_op", "i_total_ma"): value}))["current"] <= 0) is feasible


@pytest.mark.parametrize("value, feasible", [(optimise.CURRENT_MA - 0.001, True), (optimise.CURRENT_MA + 0.001, False)])
def test_current_at_a_study_condition_without_guard(value, feasible):
    assert holds({("high_hot", "reson_op", "i_total_ma"): value}, "current") is feasible


@pytest.mark.parametrize("key, value, feasible", [("ugf1", optimise.STUDY_UGF_MHZ["ota1"] + 0.01, True),
                                                  ("ugf1", optimise.STUDY_UGF_MHZ["ota1"] - 0.01, False),
                                                  ("ugf2", optimise.STUDY_UGF_MHZ["ota2"] + 0.01, True),
                                                  ("ugf2", optimise.STUDY_UGF_MHZ["ota2"] - 0.01, False)])
def test_ugf_at_a_study_condition_with_the_layout_bandwidth(key, value, feasible):
    """80 MHz times 1.10, as the hand sizing holds it: 88 MHz."""
    bench = "ota1_ac" if key == "ugf1" else "ota2_ac"
    assert holds({("low_hot", bench, "ugf_mhz"): value}, key) is feasible


CMFB_BOUND = optimise.CMFB_PM_DEG["ota1"] + handsize.GUARD_PHASE_DEG        # 48 deg


@pytest.mark.parametrize("key, value, feasible", [("cmfb_pm1", CMFB_BOUND + 0.01, True),
                                                  ("cmfb_pm1", CMFB_BOUND - 0.01, False),
                                                  ("cmfb_pm2", CMFB_BOUND + 0.01, True),
                                                  ("cmfb_pm2", CMFB_BOUND - 0.01, False)])
def test_cmfb_pm_just_past_its_guard(key, value, feasible):
    bench = "ota1_cm" if key == "cmfb_pm1" else "ota2_cm"
    assert holds({("ff", bench, "cmfb_pm_deg"): value}, key) is feasible


@pytest.mark.parametrize("key, value, feasible", [("saturation1", optimise.SATURATION_MV["ota1"] + 0.01, True),
                                                  ("saturation1", optimise.SATURATION_MV["ota1"] - 0.01, False),
                                                  ("saturation2", optimise.SATURATION_MV["ota2"] + 0.01, True),
                                                  ("saturation2", optimise.SATURATION_MV["ota2"] - 0.01, False)])
def test_saturation_just_past_its_row(key, value, feasible):
    bench = "ota1_op" if key == "saturation1" else "ota2_op"
    assert holds({("ss", bench, "saturation_mv"): value}, key) is feasible


@pytest.mark.parametrize("condition", ["ss", "low_cold"])
@pytest.mark.parametrize("value, feasible", [(optimise.START_BRANCH_PCT - 0.001, True),
                                             (optimise.START_BRANCH_PCT + 0.001, False)])
def test_bias_start_branch_just_past_its_row(condition, value, feasible):
    assert holds({(condition, "reson_op", "startup_branch_pct"): value}, "bias_start_branch") is feasible


@pytest.mark.parametrize("value, feasible", [(optimise.START_ERROR_ROW.maximum - 0.01, True),
                                             (optimise.START_ERROR_ROW.maximum + 0.01, False),
                                             (optimise.START_ERROR_ROW.minimum + 0.01, True),
                                             (optimise.START_ERROR_ROW.minimum - 0.01, False)])
def test_bias_start_just_past_its_row(value, feasible):
    assert holds({("ff", "reson_start", "start_error_pct"): value}, "bias_start") is feasible


@pytest.mark.parametrize("first, second", [(3.0, -7.0), (-7.0, 3.0)])
def test_bias_start_worst_corner_in_both_orders(first, second):
    found = figures({("ss", "reson_start", "start_error_pct"): first, ("ff", "reson_start", "start_error_pct"): second})
    assert violations(found)["bias_start"] == pytest.approx(7.0 + optimise.START_ERROR_ROW.minimum)


def test_bias_start_without_its_figure_refused_once_proven():
    found = figures()
    del found["ss"]["reson_start"]["start_error_pct"]
    assert violations(found, proven=False)["bias_start"] == 0.0
    with pytest.raises(corners.CornerError, match="start_error_pct at ss"):
        violations(found, proven=True)


@pytest.mark.parametrize("value, feasible", [(optimise.START_RAMP_ROW.maximum - 0.01, True),
                                             (optimise.START_RAMP_ROW.maximum + 0.01, False),
                                             (optimise.START_RAMP_ROW.minimum + 0.01, True),
                                             (optimise.START_RAMP_ROW.minimum - 0.01, False)])
def test_bias_start_ramp_just_past_its_row(value, feasible):
    assert holds({("ss", "reson_start", "ramp_error_pct"): value}, "bias_start_ramp") is feasible


@pytest.mark.parametrize("first, second", [(-2.0, 6.0), (6.0, -2.0)])
def test_bias_start_ramp_worst_corner_in_both_orders(first, second):
    found = figures({("tt", "reson_start", "ramp_error_pct"): first, ("ff", "reson_start", "ramp_error_pct"): second})
    assert violations(found)["bias_start_ramp"] == pytest.approx(6.0 - optimise.START_RAMP_ROW.maximum)


def test_bias_start_ramp_reads_no_study_condition():
    """The start-up cases run at the signed-off corners alone."""
    found = figures({("low_cold", "reson_start", "ramp_error_pct"): 50.0})
    assert violations(found)["bias_start_ramp"] <= 0


def test_bias_start_ramp_without_its_figure_refused_once_proven():
    found = figures()
    del found["ff"]["reson_start"]["ramp_error_pct"]
    assert violations(found, proven=False)["bias_start_ramp"] == 0.0
    with pytest.raises(corners.CornerError, match="reson_start.ramp_error_pct at ff"):
        violations(found, proven=True)


def unit_area_table(scale):
    """The hand record with a side's f0 string of scale times the unit-area rule."""
    table = copy.deepcopy(HAND)
    unit = table["resonator"]["integrating_resistor"]
    width = record.RESISTOR_WIDTHS[unit["model"]]
    unit["l"] = 2 * scale * handsize.UNIT_AREA_UM2 / (width * unit["positive_units"])
    return table


@pytest.mark.parametrize("scale, feasible", [(1.001, True), (0.999, False)])
def test_f0_unit_area_just_past_its_rule(scale, feasible):
    assert holds({}, "f0_unit_area", table=unit_area_table(scale)) is feasible


def mismatch_f0(offset):
    """The f0 at tt whose centre error and spread sum to the window plus offset."""
    spread = optimise.SIGMAS * optimise.MISMATCH_CALIBRATION * optimise.f0_sigma(HAND)
    return 5.0 * (1 + optimise.F0_MISMATCH - spread + offset) / (1 + optimise.EXTRACTED_F0)


@pytest.mark.parametrize("offset, feasible", [(-1e-4, True), (1e-4, False)])
def test_f0_mismatch_window_just_past_its_edge(offset, feasible):
    value = mismatch_f0(offset)
    assert optimise.F0_WINDOW_MHZ[0] < value < optimise.F0_WINDOW_MHZ[1]
    found = violations(figures({("tt", "reson_ac", "f0_mhz"): value}))
    assert (found["f0_mismatch"] <= 0) is feasible
    assert found["f0"] <= 0


def test_ac_stage_reads_q_for_q_ring():
    found = figures({("tt", "reson_tran", "q_ring"): -5.0})
    assert violations(found, proven=False)["q_ring"] <= 0
    assert violations(found, proven=True)["q_ring"] > 0


# -----------------------------------------------------------------------------
# Rows at more temperatures
# -----------------------------------------------------------------------------
# the rows signoff/resonator.toml marks out_of_reach, which only the
# temperature-rows variant holds, and the rows every variant holds
OUT_OF_REACH = ("q_temp", "q_ring_temp", "ugf1_temp", "ugf2_temp")
IN_REACH     = ("pm1_temp", "pm2_temp")
# each temperature row with a variant that holds it
HELD_BY      = ([(key, "least-area") for key in IN_REACH]
                + [(key, "temperature-rows") for key in OUT_OF_REACH + IN_REACH])
PROJECT      = spec.PROJECT.read_text()


def temperature_bound(key):
    """(bench, figure, guard-banded bound) of a temperature constraint: the locked corners' guards."""
    if key == "q_temp":
        return "reson_ac", "q", optimise.GUARD_Q_TEMP
    if key == "q_ring_temp":
        return "reson_tran", "q_ring", optimise.GUARD_Q_RING_TEMP
    cell = f"ota{key.removesuffix('_temp')[-1]}"
    if key.startswith("ugf"):
        return f"{cell}_ac", "ugf_mhz", (optimise.UGF_TEMP_MHZ[cell] * handsize.GUARD_BANDWIDTH
                                         * optimise.EXTRACTED_UGF[cell])
    return f"{cell}_ac", "pm_deg", optimise.PM_TEMP_DEG[cell] + handsize.GUARD_PHASE_DEG + optimise.EXTRACTED_PM[cell]


def project_copy(tmp_path, text):
    """The specification with an edited copy of the project file."""
    path = tmp_path / "resonator.toml"
    path.write_text(text)
    return spec.read(spec.LIMITS, path, spec.SETTINGS)


def edited(text, old, new):
    assert text.count(old) == 1, old
    return text.replace(old, new)


def without_attempts(text, name):
    """The project file's text with one row's out_of_reach list removed."""
    start = text.index(f'name   = "{name}"\n')
    begin = text.index("out_of_reach = [\n", start)
    end = text.index("]\n", begin) + len("]\n")
    assert end < text.index("[[spec]]", start), name
    return text[:begin] + text[end:]


def test_temperature_conditions_are_the_corners_at_the_other_temperatures():
    assert TEMPERATURES == ["tt_at_m40", "tt_at_85", "ss_at_m40", "ff_at_85"]
    assert set(optimise.TEMPERATURE_CONSTRAINTS) <= set(optimise.PROVEN_ONLY)
    assert set(optimise.IN_REACH) <= set(optimise.CONSTRAINT_NAMES)


def test_committed_rows_split_by_their_marks():
    """q, q_ring and ugf at -40 and 85 C are marked out of reach; the pm rows are not."""
    assert (optimise.OUT_OF_REACH, optimise.IN_REACH) == (OUT_OF_REACH, IN_REACH)
    assert optimise.temperature_split(spec.load()) == (OUT_OF_REACH, IN_REACH)
    assert optimise.VARIANT_CONSTRAINTS["temperature-rows"] == OUT_OF_REACH


@pytest.mark.parametrize("name", OUT_OF_REACH)
def test_row_without_attempts_comes_into_reach(tmp_path, name):
    found = optimise.temperature_split(project_copy(tmp_path, without_attempts(PROJECT, name)))
    assert found == (tuple(key for key in OUT_OF_REACH if key != name),
                     tuple(key for key in optimise.TEMPERATURE_CONSTRAINTS if key == name or key in IN_REACH))


def test_row_with_attempts_leaves_reach(tmp_path):
    about = 'about  = "phase margin of the second opamp at -40 and 85 C at every locked corner"\n'
    text = edited(PROJECT, about, about + 'out_of_reach = ["trial 1 on the schematic: pm2 60 deg at ff 85 C"]\n')
    found = optimise.temperature_split(project_copy(tmp_path, text))
    assert found == (OUT_OF_REACH + ("pm2_temp",), ("pm1_temp",))


def test_split_without_a_temperature_row_refused(tmp_path):
    text = edited(PROJECT, 'name   = "pm1_temp"\n', 'name   = "pm1_hot"\n')
    with pytest.raises(spec.SpecError, match="no row pm1_temp"):
        optimise.temperature_split(project_copy(tmp_path, text))


@pytest.mark.parametrize("variant", sorted(optimise.VARIANT_CONSTRAINTS))
def test_variants_hold_the_rows_in_reach_and_temperature_rows_all(variant):
    names = set(optimise.constraint_names(variant))
    assert set(IN_REACH) <= names
    assert set(OUT_OF_REACH) & names == (set(OUT_OF_REACH) if variant == "temperature-rows" else set())


def test_temperature_guards_against_hand_values():
    """q: 1/20 less 0.005 and 0.0028, 23.70; ugf: 80 MHz times 1.10 over 1 - 0.147 and 1 - 0.158;
    pm: 55 deg, 3 deg of guard and 9.8 and 11.9 deg lost at ff."""
    assert optimise.GUARD_Q_TEMP == pytest.approx(23.697, abs=1e-3)
    assert optimise.GUARD_Q_RING_TEMP == pytest.approx(23.697, abs=1e-3)
    assert temperature_bound("ugf1_temp")[2] == pytest.approx(88.0 / 0.853)
    assert temperature_bound("ugf2_temp")[2] == pytest.approx(88.0 / 0.842)
    assert temperature_bound("pm1_temp")[2] == pytest.approx(67.8)
    assert temperature_bound("pm2_temp")[2] == pytest.approx(69.9)


@pytest.mark.parametrize("key, variant", HELD_BY)
@pytest.mark.parametrize("offset, feasible", [(0.01, True), (-0.01, False)])
def test_temperature_row_just_past_its_guard(key, variant, offset, feasible):
    bench, figure, bound = temperature_bound(key)
    assert holds({("ss_at_m40", bench, figure): bound + offset}, key, variant=variant) is feasible


@pytest.mark.parametrize("key", OUT_OF_REACH)
@pytest.mark.parametrize("scale", [1 - 1e-4, 0.5])
def test_least_area_leaves_an_out_of_reach_row_out(key, scale):
    """Past its guard, an out-of-reach row fails the temperature-rows variant and moves no least-area constraint."""
    bench, figure, bound = temperature_bound(key)
    found = figures({("ss_at_m40", bench, figure): bound * scale})
    least = violations(found)
    assert key not in least and key not in optimise.constraint_names("least-area")
    assert max(least.values()) <= 0
    assert violations(found, variant="temperature-rows")[key] > 0


@pytest.mark.parametrize("key, variant", [("q_temp", "temperature-rows"), ("pm1_temp", "least-area"),
                                          ("pm1_temp", "temperature-rows")])
@pytest.mark.parametrize("first, second", [(30.0, 60.0), (60.0, 30.0)])
def test_worst_temperature_condition_in_both_orders(key, variant, first, second):
    bench, figure, bound = temperature_bound(key)
    found = figures({("tt_at_m40", bench, figure): first, ("ff_at_85", bench, figure): second})
    assert violations(found, variant=variant)[key] == pytest.approx(bound - 30.0)


@pytest.mark.parametrize("key, other, variant", [("q_temp", "q", "temperature-rows"),
                                                 ("q_ring_temp", "q_ring", "temperature-rows"),
                                                 ("ugf1_temp", "ugf1", "temperature-rows"),
                                                 ("pm2_temp", "pm2", "least-area")])
def test_temperature_rows_read_their_conditions_alone(key, other, variant):
    """A temperature condition moves no corner row, and a corner or study condition no temperature row."""
    bench, figure, bound = temperature_bound(key)
    found = violations(figures({("tt_at_85", bench, figure): bound - 1.0}), variant=variant)
    assert found[key] > 0 and found[other] <= 0
    found = violations(figures({("ss", bench, figure): bound - 1.0, ("low_cold", bench, figure): 1.0}), variant=variant)
    assert found[key] <= 0 and found[other] > 0


# the rows that read each figure at the temperature conditions
READERS = {("reson_ac", "q"): "q_temp", ("reson_tran", "q_ring"): "q_ring_temp", ("ota2_ac", "pm_deg"): "pm2_temp"}


@pytest.mark.parametrize("variant", ["least-area", "temperature-rows"])
@pytest.mark.parametrize("name", ["tt_at_m40", "ff_at_85"])
@pytest.mark.parametrize("bench, figure", list(READERS))
def test_missing_temperature_figure_refused_once_proven(name, bench, figure, variant):
    """Missing at a temperature condition is a fault where the variant holds its row, and unread elsewhere."""
    found = figures()
    del found[name][bench][figure]
    if READERS[(bench, figure)] in optimise.constraint_names(variant):
        with pytest.raises(corners.CornerError, match=f"{bench}.{figure} at {name}"):
            violations(found, variant=variant)
    else:
        assert READERS[(bench, figure)] not in violations(found, variant=variant)


@pytest.mark.parametrize("variant", ["least-area", "temperature-rows"])
def test_missing_temperature_condition_refused_once_proven(variant):
    found = figures()
    del found["ss_at_m40"]
    with pytest.raises(corners.CornerError, match="at ss_at_m40"):
        violations(found, variant=variant)


@pytest.mark.parametrize("variant", ["least-area", "temperature-rows"])
def test_garbled_temperature_figure_refused(variant):
    with pytest.raises(corners.CornerError, match="tt_at_85"):
        violations(figures({("tt_at_85", "ota1_ac", "pm_deg"): float("nan")}), variant=variant)
    # ugf at the temperature conditions is read by temperature-rows alone
    if "ugf1_temp" in optimise.constraint_names(variant):
        with pytest.raises(corners.CornerError, match="tt_at_85"):
            violations(figures({("tt_at_85", "ota1_ac", "ugf_mhz"): float("nan")}), variant=variant)
    else:
        assert "ugf1_temp" not in violations(figures({("tt_at_85", "ota1_ac", "ugf_mhz"): float("nan")}),
                                             variant=variant)


@pytest.mark.parametrize("variant", ["least-area", "temperature-rows"])
def test_unproven_candidate_holds_the_proven_only_rows(variant):
    """An unproven trial ran neither the start-up cases nor the temperature conditions: TPE reads them as held."""
    held = [name for name in optimise.PROVEN_ONLY if name in optimise.constraint_names(variant)]
    dropped = set(OUT_OF_REACH) if variant == "least-area" else set()
    assert set(held) == set(optimise.PROVEN_ONLY) - dropped
    found = figures({("tt_at_85", "reson_ac", "q"): 5.0, ("tt_at_85", "ota1_ac", "pm_deg"): 30.0,
                     ("ss", "reson_start", "ramp_error_pct"): 50.0, ("ff", "reson_start", "start_error_pct"): -90.0})
    proven = violations(found, variant=variant)
    failing = {"q_temp", "pm1_temp", "bias_start", "bias_start_ramp"} - dropped
    assert all(proven[name] > 0 for name in failing)
    for name in TEMPERATURES:
        del found[name]
    for name in SIGNED_OFF:
        del found[name]["reson_start"]
    unproven = violations(found, proven=False, variant=variant)
    assert {name: unproven[name] for name in held} == dict.fromkeys(held, 0.0)
    assert set(unproven) == set(optimise.constraint_names(variant))


# -----------------------------------------------------------------------------
# All-rows variant
# -----------------------------------------------------------------------------
@pytest.mark.parametrize("value, feasible", [(optimise.NOISE_BOUND_UV - 0.01, True),
                                             (optimise.NOISE_BOUND_UV + 0.01, False)])
def test_noise_just_past_its_extraction_guard(value, feasible):
    """30 uV less the 1.78 uV that the own extraction added at ss."""
    assert value < optimise.NOISE_UV
    assert holds({("ss", "reson_noise", "noise_uvrms"): value}, "noise", variant="all-rows") is feasible


@pytest.mark.parametrize("first, second", [(20.0, 29.0), (29.0, 20.0)])
def test_noise_worst_corner_in_both_orders(first, second):
    found = figures({("tt", "reson_noise", "noise_uvrms"): first, ("ff", "reson_noise", "noise_uvrms"): second})
    assert violations(found, variant="all-rows")["noise"] == pytest.approx(29.0 - optimise.NOISE_BOUND_UV)


def test_noise_guard_is_the_largest_move():
    assert optimise.EXTRACTED_NOISE_UV == pytest.approx(29.930 - 28.153)
    assert optimise.NOISE_BOUND_UV == pytest.approx(optimise.NOISE_UV - 1.777)


@pytest.mark.parametrize("sigma, feasible", [(optimise.F0_SIGMA - 1e-5, True), (optimise.F0_SIGMA + 1e-5, False)])
def test_f0_sigma_just_past_its_row(monkeypatch, sigma, feasible):
    monkeypatch.setattr(optimise, "f0_sigma", lambda table: sigma / optimise.MISMATCH_CALIBRATION)
    assert holds({}, "f0_sigma", variant="all-rows") is feasible


def test_all_rows_without_noise_figure_refused():
    found = figures()
    del found["ff"]["reson_noise"]
    assert "noise" not in violations(found)
    with pytest.raises(corners.CornerError, match="reson_noise.noise_uvrms at ff"):
        violations(found, variant="all-rows")


def test_unknown_variant_refused():
    with pytest.raises(corners.CornerError, match="nokit"):
        violations(figures(), variant="nokit")


# -----------------------------------------------------------------------------
# Constraints not computed
# -----------------------------------------------------------------------------
def computed(variant="least-area"):
    return dict.fromkeys(optimise.constraint_names(variant), -1.0)


@pytest.mark.parametrize("variant", sorted(optimise.VARIANT_CONSTRAINTS))
def test_every_constraint_of_a_variant_computed(variant):
    found = violations(figures(), variant=variant)
    assert set(found) == set(optimise.constraint_names(variant))
    assert optimise.constraint_values(found, variant) == [found[name] for name in optimise.constraint_names(variant)]


@pytest.mark.parametrize("variant, name", [("least-area", "pm2"), ("least-area", "pm1_temp"), ("all-rows", "noise"),
                                           ("all-rows", "f0_sigma"), ("temperature-rows", "q_temp"),
                                           ("temperature-rows", "pm2_temp")])
def test_constraint_not_computed_refused(variant, name):
    found = computed(variant)
    del found[name]
    with pytest.raises(optimise.OptimiseError, match=f"{name} not computed"):
        optimise.constraint_values(found, variant)


@pytest.mark.parametrize("variant, extra", [("all-rows", "f0_sigma, noise"),
                                            ("temperature-rows", "q_ring_temp, q_temp, ugf1_temp, ugf2_temp")])
def test_constraint_of_another_variant_refused(variant, extra):
    with pytest.raises(optimise.OptimiseError, match=f"{extra} not among"):
        optimise.constraint_values(computed(variant), "least-area")


def test_proven_constraints_without_plan_cell_refused():
    with pytest.raises(corners.CornerError, match="ota2"):
        optimise.constraints(figures(), HAND, SIGNED_OFF, proven=True, plan={"ota1": 30.0})


def test_constraints_without_tt_refused():
    with pytest.raises(corners.CornerError, match="no tt"):
        optimise.constraints(figures(), HAND, ["ss", "ff"], proven=True)


# -----------------------------------------------------------------------------
# Supply ratio
# -----------------------------------------------------------------------------
SUPPLY_BOUND = 15.0 * handsize.GUARD_CURRENT       # 14.25 %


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


@pytest.mark.parametrize("variant", sorted(optimise.VARIANT_CONSTRAINTS))
def test_failed_trial_violates_every_constraint(variant):
    expected = [optimise.FAILED] * len(optimise.constraint_names(variant))
    assert optimise.constraint_values({"failed": optimise.FAILED}, variant) == expected


# -----------------------------------------------------------------------------
# Mismatch model
# -----------------------------------------------------------------------------
SIGNOFF_RUN  = ROOT / "build" / "signoff" / "resonator"
WINNER_PATH  = ROOT / "design" / "winner.json"
MC_TOLERANCE = math.sqrt(2)    # measured over model, either way


def test_signoff_run_simulated_the_committed_cells():
    """The run's rebuilt cells are the committed ones, which make cells renders from the winner."""
    inputs = json.loads((SIGNOFF_RUN / "report.json").read_text())["inputs"]
    for cell in ("bias", "ota1", "ota2", "resonator"):
        committed = hashlib.sha256((ROOT / "cells" / f"{cell}.spice").read_bytes()).hexdigest()
        assert inputs[f"build/rebuilt/cells/{cell}.spice"] == committed, cell


def test_f0_sigma_of_the_winner_against_its_monte_carlo():
    """The winner's calibrated model against the 40 f0_mc samples of its own extraction.

    A ratio within sqrt(2) either way puts any model off by a factor of 2
    outside it, since sqrt(2) is the geometric midpoint of 1 and 2. The
    standard deviation of 40 samples alone reads 0.72 to 1.30 of the true
    one at 99 % (chi-square of 39 degrees), which the band holds.
    """
    with (SIGNOFF_RUN / "spec" / "values.csv").open(newline="") as handle:
        rows = [line for line in csv.DictReader(handle) if line["row"] == "f0_mc"]
    assert len(rows) == 40
    assert {line["netlist"] for line in rows} == {"layout"}
    samples = [float(line["value"]) for line in rows]
    measured = statistics.stdev(samples) / statistics.mean(samples)
    model = optimise.MISMATCH_CALIBRATION * optimise.f0_sigma(record.load(WINNER_PATH))
    assert 1 / MC_TOLERANCE < measured / model < MC_TOLERANCE, measured / model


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

    from lugsize.benches import sim

    def evaluate(shared, table, folder, stages=("ac",), signed_off=None, conditions=optimise.CONDITIONS):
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
    expected = [optimise.FAILED] * len(optimise.constraint_names("least-area"))
    assert list(study.trials[1].constraints.values()) == expected


# -----------------------------------------------------------------------------
# Stages of a trial
# -----------------------------------------------------------------------------
def one_trial(monkeypatch, tmp_path, changes=None, variant="least-area"):
    """(the trial, the evaluate calls as (stages, corners, conditions)) of one hand trial on stand-in figures."""
    import optuna

    calls = []

    def evaluate(shared, table, folder, stages=("ac",), signed_off=None, conditions=optimise.CONDITIONS):
        calls.append((tuple(stages), None if signed_off is None else tuple(signed_off), tuple(conditions)))
        found = figures(changes)
        names = list(SIGNED_OFF if signed_off is None else signed_off) + list(conditions)
        return {name: found[name] for name in names}
    monkeypatch.setattr(optimise, "evaluate", evaluate)
    shared = optimise.Shared(HAND, SIGNED_OFF, {}, tmp_path, variant=variant, lock=threading.Lock())
    optuna.logging.set_verbosity(optuna.logging.WARNING)
    study = optuna.create_study(sampler=optuna.samplers.TPESampler(seed=1))
    study.enqueue_trial(optimise.on_steps(optimise.hand_parameters(HAND), variant))
    study.optimize(lambda trial: optimise.objective(shared, trial), n_trials=1)
    return study.trials[0], calls


@pytest.mark.parametrize("variant", ["least-area", "temperature-rows"])
def test_passing_trial_runs_the_temperature_conditions_and_is_proven(monkeypatch, tmp_path, variant):
    """The temperature conditions' ac stage, then the transient stage, at the temperature conditions where q_ring is held there."""
    trial, calls = one_trial(monkeypatch, tmp_path, variant=variant)
    conditions = tuple(optimise.CONDITIONS)
    ring = conditions + (tuple(TEMPERATURES) if variant == "temperature-rows" else ())
    assert calls == [(("ac",), None, conditions), (("ac",), (), tuple(TEMPERATURES)),
                     (("transient",), None, ring)]
    assert trial.user_attrs["proven"] and max(trial.user_attrs["violations"].values()) <= 0
    assert set(trial.user_attrs["violations"]) == set(optimise.constraint_names(variant))
    assert list(trial.constraints.values()) == optimise.constraint_values(trial.user_attrs["violations"], variant)


def test_proven_trial_fails_at_a_temperature_condition(monkeypatch, tmp_path):
    trial, _ = one_trial(monkeypatch, tmp_path, {("ff_at_85", "ota2_ac", "pm_deg"): 60.0})
    assert trial.user_attrs["proven"]
    assert trial.user_attrs["violations"]["pm2_temp"] > 0 and trial.user_attrs["violations"]["pm2"] <= 0


@pytest.mark.parametrize("variant, feasible", [("least-area", True), ("temperature-rows", False)])
def test_out_of_reach_row_past_its_guard_fails_a_temperature_rows_trial_alone(monkeypatch, tmp_path, variant, feasible):
    trial, _ = one_trial(monkeypatch, tmp_path, {("ff_at_85", "reson_ac", "q"): optimise.GUARD_Q_TEMP - 0.01},
                         variant=variant)
    found = trial.user_attrs["violations"]
    assert trial.user_attrs["proven"]
    assert (max(found.values()) <= 0) is feasible
    assert ("q_temp" in found) is not feasible


@pytest.mark.parametrize("variant", ["least-area", "temperature-rows"])
def test_trial_failing_its_ac_stage_runs_no_more(monkeypatch, tmp_path, variant):
    trial, calls = one_trial(monkeypatch, tmp_path, {("ss", "reson_ac", "q"): 10.0}, variant=variant)
    assert calls == [(("ac",), None, tuple(optimise.CONDITIONS))]
    assert not trial.user_attrs["proven"]
    held = [name for name in optimise.PROVEN_ONLY if name in optimise.constraint_names(variant)]
    assert {name: trial.user_attrs["violations"][name] for name in held} == dict.fromkeys(held, 0.0)
    assert set(trial.user_attrs["violations"]) == set(optimise.constraint_names(variant))


@pytest.mark.parametrize("variant, stage", [("least-area", "ac"), ("temperature-rows", "final")])
def test_final_figures_run_every_condition(monkeypatch, tmp_path, variant, stage):
    """Every bench at the corners and the study's conditions; at the temperature conditions the ac
    stage's benches, or every bench where the variant holds q_ring there."""
    calls = []

    def evaluate(shared, table, folder, stages=("ac",), signed_off=None, conditions=optimise.CONDITIONS):
        calls.append((stages, signed_off, conditions))
        return {}
    monkeypatch.setattr(optimise, "evaluate", evaluate)
    optimise.final_figures(types.SimpleNamespace(variant=variant), HAND, tmp_path)
    assert calls == [(("final",), None, optimise.CONDITIONS), ((stage,), (), optimise.TEMPERATURES)]


# -----------------------------------------------------------------------------
# Final check and nearest trial
# -----------------------------------------------------------------------------
def stand_in(number, value, worst=-1.0, proven=True, violations=None):
    """A finished trial of the hand variables with its area and worst violation."""
    attributes = {"proven": proven}
    attributes["violations"] = {"q": worst, "pm1": worst - 1.0} if violations is None else violations
    if violations == {}:
        del attributes["violations"]
    return types.SimpleNamespace(number=number, value=value, user_attrs=attributes,
                                 params=optimise.on_steps(optimise.hand_parameters(HAND), "least-area"))


@pytest.fixture
def whole_run(monkeypatch, tmp_path):
    """A stand-in final run that fails q at ss for the trial numbers in the returned set."""
    failing = set()

    def final_figures(shared, table, folder):
        number = int(folder.name.split("_")[1])
        return figures({("ss", "reson_ac", "q"): 10.0} if number in failing else {})
    monkeypatch.setattr(optimise, "final_figures", final_figures)
    shared = optimise.Shared(HAND, SIGNED_OFF, {}, tmp_path, lock=threading.Lock())
    return shared, failing


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_final_check_takes_the_smaller_candidate(whole_run, order):
    shared, _ = whole_run
    trials = [stand_in(3, 41000.0), stand_in(7, 39000.0)]
    trial, _, _, found = optimise.final_check(shared, types.SimpleNamespace(trials=[trials[i] for i in order]))
    assert trial.number == 7
    assert max(found.values()) <= 0


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_final_check_passes_over_a_smaller_candidate_that_fails_whole(whole_run, order):
    shared, failing = whole_run
    failing.add(7)
    trials = [stand_in(3, 41000.0), stand_in(7, 39000.0)]
    trial, _, _, _ = optimise.final_check(shared, types.SimpleNamespace(trials=[trials[i] for i in order]))
    assert trial.number == 3


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0)])
def test_final_check_reads_only_proven_feasible_candidates(whole_run, order):
    shared, _ = whole_run
    trials = [stand_in(1, 30000.0, proven=False), stand_in(2, 35000.0, worst=0.01), stand_in(3, 41000.0)]
    trial, _, _, _ = optimise.final_check(shared, types.SimpleNamespace(trials=[trials[i] for i in order]))
    assert trial.number == 3


def test_final_check_without_a_holding_candidate_refused(whole_run):
    shared, failing = whole_run
    failing.update({3, 7})
    with pytest.raises(optimise.OptimiseError, match="none of 2 proven candidates"):
        optimise.final_check(shared, types.SimpleNamespace(trials=[stand_in(3, 41000.0), stand_in(7, 39000.0)]))


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_nearest_trial_has_the_least_worst_violation(order):
    trials = [stand_in(4, 38000.0, worst=0.3), stand_in(9, 45000.0, worst=0.1)]
    assert optimise.nearest([trials[i] for i in order]).number == 9


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_nearest_trial_counts_one_without_violations_as_failed(order):
    trials = [stand_in(4, 38000.0, violations={}), stand_in(9, 45000.0, worst=5.0)]
    assert optimise.nearest([trials[i] for i in order]).number == 9


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_nearest_trial_is_proven_where_one_is(order):
    trials = [stand_in(4, 38000.0, worst=0.1, proven=False), stand_in(9, 45000.0, worst=20.0)]
    assert optimise.nearest([trials[i] for i in order]).number == 9


def test_nearest_of_no_trials_refused():
    with pytest.raises(optimise.OptimiseError, match="no trials"):
        optimise.nearest([])


# -----------------------------------------------------------------------------
# Margins of the committed winner
# -----------------------------------------------------------------------------
@pytest.fixture
def winner_copy(tmp_path):
    """The committed winner and its plan in tmp_path; returns (path, its table)."""
    path = tmp_path / "winner.json"
    path.write_text(WINNER_PATH.read_text())
    (tmp_path / "supply.toml").write_text((ROOT / "design" / "supply.toml").read_text())
    return path, json.loads(path.read_text())


def test_winner_margins_give_back_the_recorded_ones():
    margins = optimise.winner_margins(WINNER_PATH, "least-area")
    assert {name: round(value, 4) for name, value in margins.items()} == winner_result()["margins"]


def test_winner_margins_under_all_rows_read_its_noise_against_the_guard():
    margins = optimise.winner_margins(WINNER_PATH, "all-rows")
    figures = winner_result()["figures"]
    worst = max(figures[name]["reson_noise"]["noise_uvrms"] for name in SIGNED_OFF)
    assert margins["noise"] == pytest.approx(optimise.NOISE_BOUND_UV - worst)
    sigma = optimise.MISMATCH_CALIBRATION * optimise.f0_sigma(record.load(WINNER_PATH))
    assert margins["f0_sigma"] == pytest.approx(optimise.F0_SIGMA - sigma)


@pytest.mark.parametrize("offset, status", [(-0.01, 0), (0.01, 1)])
def test_margins_command_exits_on_noise_past_the_guard(winner_copy, capsys, offset, status):
    path, result = winner_copy
    result["figures"]["ss"]["reson_noise"]["noise_uvrms"] = optimise.NOISE_BOUND_UV + offset
    path.write_text(json.dumps(result))
    assert optimise.main(["--margins", "--variant", "all-rows", "--out", str(path)]) == status
    assert ("noise" in capsys.readouterr().err) == bool(status)


def test_margins_without_noise_figure_refused(winner_copy):
    path, result = winner_copy
    del result["figures"]["tt"]["reson_noise"]
    path.write_text(json.dumps(result))
    assert optimise.winner_margins(path, "least-area")
    with pytest.raises(optimise.OptimiseError, match="reson_noise.noise_uvrms at tt"):
        optimise.winner_margins(path, "all-rows")


def test_margins_without_plan_or_winner_refused(winner_copy, tmp_path):
    path, _ = winner_copy
    (tmp_path / "supply.toml").unlink()
    with pytest.raises(optimise.OptimiseError, match="supply.toml"):
        optimise.winner_margins(path, "all-rows")
    with pytest.raises(optimise.OptimiseError, match="no winner file"):
        optimise.winner_margins(tmp_path / "absent.json", "all-rows")


def test_margins_without_ring_down_refused(winner_copy):
    path, result = winner_copy
    del result["figures"]["high_hot"]["reson_tran"]
    path.write_text(json.dumps(result))
    with pytest.raises(optimise.OptimiseError, match="at high_hot"):
        optimise.winner_margins(path, "least-area")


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
    attempt = {"variant": "all-rows", "command": "python -m lugsize.sizing.optimise --variant all-rows", "wall_seconds": 60.0,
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
    # the temperature-rows variant starts from the least-area winner
    assert optimise.warm_start("temperature-rows", path) == optimise.warm_start("least-area", path)


@pytest.mark.parametrize("variant", sorted(optimise.WARM_FROM))
def test_warm_start_draws_the_variables_of_its_source(variant):
    source = optimise.WARM_FROM[variant]
    assert optimise.space(variant) == optimise.space(source)


def test_warm_start_refuses_a_garbled_winner_and_skips_a_missing_one(tmp_path):
    path = tmp_path / "winner.json"
    assert optimise.warm_start("least-area", path) is None
    path.write_text("{ not json")
    with pytest.raises(optimise.OptimiseError):
        optimise.warm_start("least-area", path)
    path.write_text(json.dumps({"variant": "least-area", "parameters": {"vcm_v": 0.44}}))
    assert optimise.warm_start("least-area", path) is None


def test_committed_sizing_document_rewritten_alike(tmp_path):
    """The winner's block of the sizing document is what --doc writes from the winner."""
    copy = tmp_path / "sizing.md"
    shutil.copy(ROOT / "doc" / "sizing.md", copy)
    optimise.write_report(ROOT / "design" / "winner.json", copy)
    assert copy.read_text() == (ROOT / "doc" / "sizing.md").read_text()
