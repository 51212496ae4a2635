# =============================================================================
# tests/sizing/test_refresh.py
# Winner refresh after the benches changed
# =============================================================================
"""A refresh with a stand-in evaluator keeps the run and replaces its
figures, margins and damping tables, and records the parasitics file's
digest; a constraint just past its bound exits 1 with the file written; a
missing or garbled winner file is refused. A row marked out_of_reach fails
the refresh of a temperature-rows winner alone. The supply rows read the
plan beside the winner, which must exist, and --supply-plan writes one once."""

import copy
import json
import threading

import pytest

from lugsize import spec
from lugsize.benches import sim
from lugsize.netlist import supply
from lugsize.sizing import handsize, optimise
from conftest import ROOT

SIGNED_OFF = spec.load().corner_names
WINNER     = json.loads((ROOT / "design" / "winner.json").read_text())
UGF_MOVE   = 1.012         # ota2_ac ugf over the recorded one, as the benches moved it
PM1_BOUND  = 55.0 + handsize.GUARD_PHASE_DEG + optimise.EXTRACTED_PM["ota1"]


# -----------------------------------------------------------------------------
# Stand-ins
# -----------------------------------------------------------------------------
def bench_figures(changes=None):
    """The winner's figures with ota2's ugf moved; changes as {(condition, bench, figure): value}.

    A least-area winner ran no ring-down at the temperature conditions, so a
    stand-in q_ring, its ac q, stands in where a temperature-rows refresh reads one.
    """
    found = copy.deepcopy(WINNER["figures"])
    for by_bench in found.values():
        by_bench["ota2_ac"]["ugf_mhz"] *= UGF_MOVE
        by_bench.setdefault("reson_tran", {"q_ring": by_bench["reson_ac"]["q"]})
    for (name, bench, figure), value in (changes or {}).items():
        found[name][bench][figure] = value
    return found


@pytest.fixture
def stand_in(monkeypatch, tmp_path):
    """A winner file in tmp_path, refreshed by a stand-in evaluator; returns (path, set changes)."""
    path = tmp_path / "winner.json"
    path.write_text(json.dumps(WINNER, indent=1) + "\n")
    (tmp_path / "supply.toml").write_text((ROOT / "design" / "supply.toml").read_text())
    parasitics = tmp_path / "parasitics.toml"
    parasitics.write_text("[ota1]\nOUTP = 5e-14\n")
    changes = {}

    def evaluate(shared, table, folder, stages=("ac",), signed_off=None, conditions=optimise.CONDITIONS):
        """The winner's figures at the corners and conditions asked for, as a run of its own record gives them."""
        found = bench_figures(changes)
        names = list(shared.signed_off if signed_off is None else signed_off) + list(conditions)
        missing = [name for name in names if name not in found]
        if missing:
            raise sim.SimulationError(f"the winner's figures hold no {', '.join(missing)}")
        return {name: found[name] for name in names}

    def context(variant, folder, hand=None):
        folder.mkdir(parents=True, exist_ok=True)
        return optimise.Shared(hand, SIGNED_OFF, {}, folder, variant=variant, lock=threading.Lock())

    monkeypatch.setattr(optimise, "SIZE_DIR", tmp_path / "size")
    monkeypatch.setattr(optimise, "PARASITICS", parasitics)
    monkeypatch.setattr(optimise, "context", context)
    monkeypatch.setattr(optimise, "committed_digest", lambda result, winner: "0" * 64)
    monkeypatch.setattr(optimise, "evaluate", evaluate)
    return path, changes


# -----------------------------------------------------------------------------
# Refresh
# -----------------------------------------------------------------------------
def test_refresh_keeps_the_run_and_replaces_figures(stand_in):
    path, _ = stand_in
    assert optimise.main(["--refresh", str(path)]) == 0
    written = json.loads(path.read_text())
    for key in ("winner_trial", "parameters", "area_um2", "seed", "trials", "simulations", "feasible_trials",
                "proven_trials", "command", "predicted_faults"):
        assert written[key] == WINNER[key], key
    for name in ("ota1", "ota2", "bias"):
        assert written["record"][name] == WINNER["record"][name], name
    tt = written["figures"]["tt"]["ota2_ac"]["ugf_mhz"]
    assert tt == pytest.approx(WINNER["figures"]["tt"]["ota2_ac"]["ugf_mhz"] * UGF_MOVE)
    assert written["margins"]["ugf2"] > WINNER["margins"]["ugf2"]
    assert written["margins"]["pm1"] == WINNER["margins"]["pm1"]
    assert written["record"]["resonator"]["damping"]["tt"]["ugf2_mhz"] == round(tt, 3)
    refreshed = written["refreshed"]
    assert refreshed["command"].startswith("python -m lugsize.sizing.optimise --refresh ")
    assert refreshed["parasitics_sha256_before"] == "0" * 64
    assert refreshed["parasitics_sha256_after"] == optimise.digest(optimise.PARASITICS)
    assert refreshed["failing"] == []


@pytest.mark.parametrize("pm1, status", [(PM1_BOUND + 0.01, 0), (PM1_BOUND - 0.01, 1)])
def test_pm1_just_past_its_bound_exits_non_zero(stand_in, capsys, pm1, status):
    path, changes = stand_in
    changes[("ff", "ota1_ac", "pm_deg")] = pm1
    assert optimise.main(["--refresh", str(path)]) == status
    written = json.loads(path.read_text())
    assert written["figures"]["ff"]["ota1_ac"]["pm_deg"] == pm1
    assert written["refreshed"]["failing"] == (["pm1"] if status else [])
    assert ("pm1" in capsys.readouterr().err) == bool(status)


@pytest.mark.parametrize("pm1, status", [(PM1_BOUND + 0.01, 0), (PM1_BOUND - 0.01, 1)])
def test_pm1_at_a_temperature_condition_just_past_its_guard_exits_non_zero(stand_in, capsys, pm1, status):
    """The rows at more temperatures take the corners' guard bands on a refresh too."""
    path, changes = stand_in
    changes[("ss_at_m40", "ota1_ac", "pm_deg")] = pm1
    assert optimise.main(["--refresh", str(path)]) == status
    written = json.loads(path.read_text())
    assert written["figures"]["ss_at_m40"]["ota1_ac"]["pm_deg"] == pm1
    assert written["refreshed"]["failing"] == (["pm1_temp"] if status else [])
    assert ("pm1_temp" in capsys.readouterr().err) == bool(status)


@pytest.mark.parametrize("variant", ["least-area", "temperature-rows"])
@pytest.mark.parametrize("key, bench, figure, bound", [
    ("q_temp",    "reson_ac", "q",       optimise.GUARD_Q_TEMP),
    ("ugf2_temp", "ota2_ac",  "ugf_mhz", optimise.UGF_TEMP_MHZ["ota2"] * handsize.GUARD_BANDWIDTH
                                         * optimise.EXTRACTED_UGF["ota2"]),
], ids=["q_temp", "ugf2_temp"])
def test_out_of_reach_row_just_past_its_guard_fails_a_temperature_rows_refresh_alone(stand_in, capsys, variant, key,
                                                                                      bench, figure, bound):
    """A least-area winner neither fails nor keeps a margin of a row marked out_of_reach."""
    path, changes = stand_in
    path.write_text(json.dumps({**WINNER, "variant": variant}, indent=1) + "\n")
    changes[("ss_at_m40", bench, figure)] = bound - 0.01
    held = variant == "temperature-rows"
    assert optimise.main(["--refresh", str(path)]) == int(held)
    written = json.loads(path.read_text())
    assert (key in written["refreshed"]["failing"]) is held
    assert (key in written["margins"]) is held
    assert (key in capsys.readouterr().err) is held


def test_refresh_of_the_report_names_the_command(stand_in):
    path, _ = stand_in
    result, _, _ = optimise.refresh(path)
    block = " ".join(optimise.report(result, "design/winner.json").splitlines())
    assert "python -m lugsize.sizing.optimise --refresh" in block


@pytest.mark.parametrize("text", [None, "{\"figures\": ", "[1, 2]", json.dumps({**WINNER, "record": None}),
                                  json.dumps({**WINNER, "winner_trial": None}), json.dumps({**WINNER, "variant": "x"})])
def test_missing_or_garbled_winner_refused(stand_in, capsys, text):
    path, _ = stand_in
    if text is None:
        path.unlink()
    else:
        path.write_text(text)
    assert optimise.main(["--refresh", str(path)]) == 1
    assert capsys.readouterr().err.startswith("optimise: ")
    assert not path.exists() if text is None else path.read_text() == text


# -----------------------------------------------------------------------------
# Supply plan
# -----------------------------------------------------------------------------
def test_refresh_without_plan_refused(stand_in, capsys):
    path, _ = stand_in
    (path.parent / "supply.toml").unlink()
    text = path.read_text()
    assert optimise.main(["--refresh", str(path)]) == 1
    assert "no supply plan" in capsys.readouterr().err
    assert path.read_text() == text


def test_refresh_reads_the_plan_beside_the_winner(stand_in):
    path, changes = stand_in
    changes[("ss", "ota1_op", "supply_ratio")] = 40.0
    (path.parent / "supply.toml").write_text("[ota1]\nplanned_ratio = 40.0\n\n[ota2]\nplanned_ratio = 30.8618\n")
    result, failing, _ = optimise.refresh(path)
    assert result["figures"]["ss"]["ota1_op"]["supply_error_pct"] == 0.0
    assert result["figures"]["tt"]["ota1_op"]["planned_ratio"] == 40.0
    assert "supply1" in failing


def test_supply_plan_written_once_from_the_rerun_at_tt(stand_in):
    path, changes = stand_in
    plan = path.parent / "supply.toml"
    plan.unlink()
    changes[("tt", "ota1_op", "supply_ratio")] = 31.23456789
    assert optimise.main(["--refresh", str(path), "--supply-plan"]) == 0
    assert supply.load(plan).ratios["ota1"] == 31.2346
    assert "--refresh" in plan.read_text() and "--supply-plan" in plan.read_text()
    written = json.loads(path.read_text())
    assert written["refreshed"]["command"].endswith("--supply-plan")
    assert written["figures"]["tt"]["ota1_op"]["planned_ratio"] == 31.2346
    text = plan.read_text()
    with pytest.raises(optimise.OptimiseError, match="written once"):
        optimise.refresh(path, write_supply=True)
    assert plan.read_text() == text


def test_supply_plan_needs_refresh(capsys):
    with pytest.raises(SystemExit):
        optimise.main(["--supply-plan"])


def test_reason_is_kept_and_needs_refresh(stand_in):
    path, _ = stand_in
    assert optimise.main(["--refresh", str(path), "--reason", "the AC sweep of reson_ac changed"]) == 0
    assert json.loads(path.read_text())["refreshed"]["reason"] == "the AC sweep of reson_ac changed"
    with pytest.raises(SystemExit):
        optimise.main(["--reason", "no refresh"])


def test_moves_past_the_threshold_only():
    before = {"tt": {"ota2_ac": {"ugf_mhz": 100.0, "pm_deg": 70.0}}}
    after = {"tt": {"ota2_ac": {"ugf_mhz": 100.0 * (1 + optimise.MOVED * 1.1),
                                "pm_deg":  70.0 * (1 + optimise.MOVED * 0.9)}}}
    assert [move[2] for move in optimise.moves(before, after)] == ["ugf_mhz"]


def test_digest_before_is_the_last_refresh_after():
    result = {"refreshed": {"parasitics_sha256_after": "a" * 64}}
    assert optimise.committed_digest(result, ROOT / "design" / "winner.json") == "a" * 64
