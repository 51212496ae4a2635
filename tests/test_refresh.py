# =============================================================================
# tests/test_refresh.py
# Winner refresh after the benches changed
# =============================================================================
"""A refresh with a stand-in evaluator keeps the run and replaces its
figures, margins and damping tables, and records the parasitics file's
digest; a constraint just past its bound exits 1 with the file written; a
missing or garbled winner file is refused."""

import copy
import json
import threading

import pytest

from lugsize import models, optimise
from conftest import ROOT

SIGNED_OFF = [corner.name for corner in models.corners()]
WINNER     = json.loads((ROOT / "design" / "winner.json").read_text())
UGF_MOVE   = 1.012         # ota2_ac ugf over the recorded one, as the benches moved it
PM1_BOUND  = 55.0 + optimise.GUARD_PM_DEG + optimise.EXTRACTED_PM["ota1"]


# -----------------------------------------------------------------------------
# Stand-ins
# -----------------------------------------------------------------------------
def bench_figures(changes=None):
    """The winner's figures with ota2's ugf moved; changes as {(condition, bench, figure): value}."""
    found = copy.deepcopy(WINNER["figures"])
    for by_bench in found.values():
        by_bench["ota2_ac"]["ugf_mhz"] *= UGF_MOVE
    for (name, bench, figure), value in (changes or {}).items():
        found[name][bench][figure] = value
    return found


@pytest.fixture
def stand_in(monkeypatch, tmp_path):
    """A winner file in tmp_path, refreshed by a stand-in evaluator; returns (path, set changes)."""
    path = tmp_path / "winner.json"
    path.write_text(json.dumps(WINNER, indent=1) + "\n")
    parasitics = tmp_path / "parasitics.toml"
    parasitics.write_text("[ota1]\nOUTP = 5e-14\n")
    changes = {}

    def context(variant, folder, hand=None):
        folder.mkdir(parents=True, exist_ok=True)
        return optimise.Shared(hand, SIGNED_OFF, {}, folder, variant=variant, lock=threading.Lock())

    monkeypatch.setattr(optimise, "SIZE_DIR", tmp_path / "size")
    monkeypatch.setattr(optimise, "PARASITICS", parasitics)
    monkeypatch.setattr(optimise, "context", context)
    monkeypatch.setattr(optimise, "committed_digest", lambda result, winner: "0" * 64)
    monkeypatch.setattr(optimise, "evaluate", lambda shared, table, folder, stages=("ac",): bench_figures(changes))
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
    assert refreshed["command"].startswith("python -m lugsize.optimise --refresh ")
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


def test_refresh_of_the_report_names_the_command(stand_in):
    path, _ = stand_in
    result, _, _ = optimise.refresh(path)
    block = " ".join(optimise.report(result, "design/winner.json").splitlines())
    assert "python -m lugsize.optimise --refresh" in block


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


def test_moves_past_the_threshold_only():
    before = {"tt": {"ota2_ac": {"ugf_mhz": 100.0, "pm_deg": 70.0}}}
    after = {"tt": {"ota2_ac": {"ugf_mhz": 100.0 * (1 + optimise.MOVED * 1.1),
                                "pm_deg":  70.0 * (1 + optimise.MOVED * 0.9)}}}
    assert [move[2] for move in optimise.moves(before, after)] == ["ugf_mhz"]


def test_digest_before_is_the_last_refresh_after():
    result = {"refreshed": {"parasitics_sha256_after": "a" * 64}}
    assert optimise.committed_digest(result, ROOT / "design" / "winner.json") == "a" * 64
