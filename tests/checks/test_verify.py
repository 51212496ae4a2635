# =============================================================================
# tests/checks/test_verify.py
# Winner rerun: tolerances, record checks, one live pass
# =============================================================================
"""The comparison's edges, the record's refusals, and one rerun at tt of a
small winner written here from live runs of reson_ac and ota1_ac."""

import ast
import json
import shutil

import pytest

from lugsize.benches import bench
from lugsize.checks import verify
from conftest import ROOT

LIVE    = ("reson_ac", "ota1_ac")
CELLS   = sorted(str(path) for path in (ROOT / "cells").glob("*.spice"))


# -----------------------------------------------------------------------------
# Tolerances
# -----------------------------------------------------------------------------
@pytest.mark.parametrize("recorded", [4.96, -112.06])
def test_relative_edge_both_ways(recorded):
    for factor in (1.0049, 0.9951):
        assert verify.agree("f0_mhz", recorded, recorded * factor)
    for factor in (1.0051, 0.9949):
        assert not verify.agree("f0_mhz", recorded, recorded * factor)


def test_phase_absolute():
    assert verify.agree("pm_deg", 67.94, 67.94 + 0.4)
    assert verify.agree("cmfb_pm_deg", 63.34, 63.34 - 0.4)
    assert not verify.agree("pm_deg", 67.94, 67.94 + 0.6)
    assert not verify.agree("cmfb_pm_deg", 63.34, 63.34 - 0.6)


def test_percentage_near_zero_absolute():
    # relative to -0.0002 no rerun could agree; 0.5 absolute is the rule
    assert verify.agree("start_error_pct", -0.0002, 0.3)
    assert verify.agree("supply_error_pct", 0.0, -0.49)
    assert not verify.agree("start_error_pct", -0.0002, 0.51)


def test_count_exact():
    assert verify.agree("transistors", 17, 17)
    assert verify.agree("transistors", 17.0, 17)
    assert not verify.agree("transistors", 17, 18)


def test_zero_relative_figure_exact():
    assert verify.agree("gain_db", 0.0, 0.0)
    assert not verify.agree("gain_db", 0.0, 1e-9)


@pytest.mark.parametrize("value", [float("nan"), "67.9", None, True])
def test_non_number_refused(value):
    with pytest.raises(verify.VerifyError, match="not a finite number"):
        verify.agree("pm_deg", value, 67.9)


# -----------------------------------------------------------------------------
# Record
# -----------------------------------------------------------------------------
def test_missing_record_refused(tmp_path):
    with pytest.raises(verify.VerifyError, match="no winner record"):
        verify.load(tmp_path / "winner.json")


def test_garbled_record_refused(tmp_path):
    path = tmp_path / "winner.json"
    path.write_text('{"figures": {"tt": ')
    with pytest.raises(verify.VerifyError, match="not JSON"):
        verify.load(path)


@pytest.mark.parametrize("record", [{"design": {}}, {"figures": {}}, {"figures": []}, []])
def test_record_without_figures_refused(tmp_path, record):
    path = tmp_path / "winner.json"
    path.write_text(json.dumps(record))
    with pytest.raises(verify.VerifyError):
        verify.load(path)


def test_text_figure_refused(tmp_path):
    path = tmp_path / "winner.json"
    path.write_text(json.dumps({"figures": {"tt": {"ota1_ac": {"pm_deg": "68"}}}}))
    with pytest.raises(verify.VerifyError, match="pm_deg"):
        verify.load(path)


def _record(corners, names):
    return {"figures": {corner: {name: {"f0_mhz": 5.0} for name in names} for corner in corners}}


def _benches(names):
    return [verify.Bench(name, ROOT / "benches" / f"{name}.sp", "deck") for name in names]


def test_missing_corner_refused():
    record = _record(["tt", "ff"], LIVE)
    with pytest.raises(verify.VerifyError, match="no corner ss"):
        verify.cases(record, ["tt", "ss", "ff"], _benches(LIVE))


def test_missing_bench_refused():
    record = _record(["tt"], ["reson_ac"])
    with pytest.raises(verify.VerifyError, match="no ota1_ac at tt"):
        verify.cases(record, ["tt"], _benches(LIVE))


def test_bench_without_deck_refused():
    record = _record(["tt"], [*LIVE, "reson_spur"])
    with pytest.raises(verify.VerifyError, match="reson_spur"):
        verify.cases(record, ["tt"], _benches(LIVE))


def test_study_condition_skipped_and_unknown_refused():
    record = _record(["tt", "high_cold"], LIVE)
    assert len(verify.cases(record, ["tt"], _benches(LIVE))) == 2
    record["figures"]["sf"] = record["figures"]["tt"]
    with pytest.raises(verify.VerifyError, match="sf"):
        verify.cases(record, ["tt"], _benches(LIVE))


# -----------------------------------------------------------------------------
# Benches
# -----------------------------------------------------------------------------
def test_no_code_shared_with_the_evaluator():
    tree = ast.parse((ROOT / "lugsize" / "checks" / "verify.py").read_text())
    names = {alias.name for node in ast.walk(tree) if isinstance(node, (ast.Import, ast.ImportFrom))
             for alias in node.names}
    names |= {node.module for node in ast.walk(tree) if isinstance(node, ast.ImportFrom) and node.module}
    assert not names & {"sim", "optimise", "lugsize.benches.sim", "lugsize.sizing.optimise"}


def test_runners_from_signoff():
    found = {entry.name: entry for entry in verify.benches(ROOT / "benches")}
    assert (found["ota1_cm"].runner, found["ota1_cm"].cell) == ("cmloop", "ota1")
    assert (found["ota2_op"].runner, found["ota2_op"].cell) == ("oppoint", "ota2")
    assert (found["reson_op"].runner, found["reson_op"].cell) == ("probe", "resonator")
    assert (found["reson_tran"].runner, found["reson_tran"].cell) == ("probe", "resonator")
    assert found["reson_ac"].runner == "deck"


def test_short_cell_folder_refused(tmp_path):
    shutil.copy(ROOT / "cells" / "ota1.spice", tmp_path)
    with pytest.raises(verify.VerifyError, match="resonator"):
        verify.cell_files(tmp_path)


# -----------------------------------------------------------------------------
# Live rerun at tt
# -----------------------------------------------------------------------------
def test_live_winner_passes_and_one_percent_fails(tmp_path, capsys):
    decks = tmp_path / "benches"
    decks.mkdir()
    figures = {}
    for name in LIVE:
        shutil.copy(ROOT / "benches" / f"{name}.sp", decks)
        figures[name] = bench.simulate(decks / f"{name}.sp", CELLS, "tt", tmp_path / "record" / name)
    record = {"figures": {"tt": figures, "high_hot": {"reson_ac": {"f0_mhz": 1.0}}}}
    winner = tmp_path / "winner.json"
    winner.write_text(json.dumps(record))
    arguments = ["--benches", str(decks), "--corners", "tt", "--runs", str(tmp_path / "runs"), "--jobs", "2"]

    assert verify.main(["--winner", str(winner), *arguments]) == 0
    output = capsys.readouterr().out
    assert "verify: PASS at tt" in output
    verdicts = [line.split()[-1] for line in output.splitlines()[1:-1]]
    assert verdicts == ["agree"] * sum(len(found) for found in figures.values())

    record["figures"]["tt"]["reson_ac"]["f0_mhz"] *= 1.01
    moved = tmp_path / "moved.json"
    moved.write_text(json.dumps(record))
    assert verify.main(["--winner", str(moved), *arguments]) == 1
    output = capsys.readouterr().out
    assert [line.split()[2] for line in output.splitlines() if line.endswith("DIFFER")] == ["f0_mhz"]
    assert "verify: FAIL at tt: 1 of" in output


# -----------------------------------------------------------------------------
# Planted figure in the committed winner
# -----------------------------------------------------------------------------
def test_planted_figure_fails(tmp_path, capsys):
    """The deliberate-test-bug patch changes one recorded figure of a copy;
    verify fails on that figure alone, so the rest of the copy agrees."""
    import subprocess
    shutil.copytree(ROOT / "design", tmp_path / "design")
    patch = ROOT / "tests" / "faults" / "verify" / "winner_figure.patch"
    assert "deliberate test bug" in patch.read_text().splitlines()[0].lower()
    done = subprocess.run(["patch", "-p1", "--batch", "--forward", "-i", str(patch)], cwd=tmp_path,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    code = verify.main(["--winner", str(tmp_path / "design" / "winner.json"), "--corners", "tt",
                        "--runs", str(tmp_path / "runs"), "--jobs", "2"])
    assert code == 1
    differ = [line for line in capsys.readouterr().out.splitlines() if "DIFFER" in line or "MISSING" in line]
    assert len(differ) == 1 and "reson_ac" in differ[0] and "f0_mhz" in differ[0], differ
