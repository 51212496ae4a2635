# =============================================================================
# tests/checks/test_verify.py
# Winner rerun: tolerances, record, own runner and parser
# =============================================================================
"""The comparison's edges, the record's refusals, the imports that keep
verify apart from the evaluator, its own parser's refusals, its deck and
command runs on small cases written here, and one rerun at tt of a small
winner written here from live runs of reson_ac and ota1_ac."""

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
# Imports
# -----------------------------------------------------------------------------
def project_imports(text):
    """Dotted names of the project modules a source text imports; None for a relative import."""
    found = []
    for node in ast.walk(ast.parse(text)):
        if isinstance(node, ast.Import):
            found += [alias.name for alias in node.names]
        elif isinstance(node, ast.ImportFrom):
            if node.level:
                found.append(None)
            elif node.module == "lugsize":
                found += [f"lugsize.{alias.name}" for alias in node.names]
            else:
                found.append(node.module)
    return [name for name in found if name is None or name == "lugsize" or name.startswith("lugsize.")]


def shared(text):
    """Project imports other than the specification and the kit."""
    return [name for name in project_imports(text)
            if name not in ("lugsize.spec", "lugsize.kit") and not (name or "").startswith("lugsize.kit.")]


def test_no_code_shared_with_the_evaluator():
    text = (ROOT / "lugsize" / "checks" / "verify.py").read_text()
    assert project_imports(text), "verify imports nothing of the project: the test reads the wrong file"
    assert shared(text) == []


@pytest.mark.parametrize("line, refused", [
    ("from lugsize.kit import models", False),
    ("import lugsize.kit.models", False),
    ("from lugsize import spec", False),
    ("from lugsize.benches import bench", True),
    ("from lugsize import kit, netlist", True),
    ("import lugsize.benches.probe as probe", True),
    ("from .models import corners", True),
])
def test_import_rule_edges(line, refused):
    assert bool(shared(line + "\n")) == refused


def test_garbled_source_refused():
    with pytest.raises(SyntaxError):
        shared("from lugsize.kit import (models\n")


# -----------------------------------------------------------------------------
# Benches
# -----------------------------------------------------------------------------
def test_runners_from_signoff():
    found = {entry.name: entry for entry in verify.benches(ROOT / "benches")}
    assert (found["ota1_cm"].cell, found["ota1_cm"].command) == (
        "ota1", ".venv/bin/python -m lugsize.benches.cmloop benches/ota1_cm.sp --cell ota1")
    assert (found["ota2_op"].cell, found["ota2_op"].command) == (
        "ota2", ".venv/bin/python -m lugsize.benches.oppoint benches/ota2_op.sp --cell ota2")
    assert found["reson_op"].cell == "resonator"
    assert "lugsize.benches.probe benches/reson_op.sp" in found["reson_op"].command
    assert found["reson_start"].cell == "resonator"
    assert "lugsize.benches.probe benches/reson_start.sp" in found["reson_start"].command
    assert all(found[name].command == "" for name in ("reson_ac", "reson_tran", "reson_noise"))


def test_command_runs_the_folders_deck(tmp_path):
    shutil.copy(ROOT / "benches" / "ota1_cm.sp", tmp_path)
    found = verify.benches(tmp_path)
    assert found[0].command.split()[3] == str(tmp_path / "ota1_cm.sp")


def _signoff(tmp_path, entry):
    path = tmp_path / "signoff.toml"
    lines = ["[library]", 'cells = ["ota1"]', "", "[[bench]]"]
    lines += [f"{key} = {json.dumps(value)}" for key, value in entry.items()]
    path.write_text("\n".join(lines) + "\n")
    return path


def _command_bench(tmp_path, command, cell="ota1"):
    """A command bench fake_cm of a folder in tmp_path, its deck printing vdd_v."""
    folder = tmp_path / "benches"
    folder.mkdir()
    (folder / "fake_cm.sp").write_text("* fake command bench\n.control\nprint vdd_v\n.endc\n.end\n")
    signoff = _signoff(tmp_path, {"name": "fake_cm", "cell": cell, "command": command})
    return verify.benches(folder, signoff)[0]


def test_command_without_its_deck_refused(tmp_path):
    with pytest.raises(verify.VerifyError, match="does not name benches/fake_cm.sp"):
        _command_bench(tmp_path, "echo 'vdd_v = 1.2'")


def test_command_without_cell_refused(tmp_path):
    with pytest.raises(verify.VerifyError, match="neither a deck nor a command"):
        _command_bench(tmp_path, "cat benches/fake_cm.sp", cell="")


def test_short_cell_folder_refused(tmp_path):
    shutil.copy(ROOT / "cells" / "ota1.spice", tmp_path)
    with pytest.raises(verify.VerifyError, match="resonator"):
        verify.cell_files(tmp_path)


# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------
def test_figures_read():
    output = "Doing analysis at TEMP = 27.000000\npeak_db = 3.255710e+01 at= 5.0e+06\nq = 4.27e+01\nugf_mhz = 1.0e+02\n"
    assert verify.read(output, ["q", "ugf_mhz"]) == {"q": 42.7, "ugf_mhz": 100.0}


def test_missing_figure_refused():
    with pytest.raises(verify.RunError, match="no figure printed for q"):
        verify.read("f0_mhz = 5.0\n", ["f0_mhz", "q"])


@pytest.mark.parametrize("value", ["6.5e+0x1", "nan", "1.2,3.4", "68deg"])
def test_garbled_figure_refused(value):
    with pytest.raises(verify.RunError, match="garbled figure: pm_deg"):
        verify.read(f"pm_deg = {value}\n", ["pm_deg"])


def test_infinite_figure_refused():
    with pytest.raises(verify.RunError, match="not finite"):
        verify.read("pm_deg = 1e999\n", ["pm_deg"])


@pytest.mark.parametrize("output", [
    "Error: measure  ugf_hz  when(WHEN) : out of interval\nugf_mhz = 1.0e+02\n",
    "ugf_hz = failed\nugf_mhz = 1.0e+02\n",
    "meas ac ugf_hz when vdb(out)=0 failed!\nugf_mhz = 1.0e+02\n",
])
def test_failed_measure_refused(output):
    with pytest.raises(verify.RunError, match="failed measures: ugf_hz"):
        verify.read(output, ["ugf_mhz"])


def test_ngspice_error_refused():
    with pytest.raises(verify.RunError, match="Timestep too small"):
        verify.read("doAnalyses: TRAN:  Timestep too small\nq = 20\n", ["q"])


def test_recovered_singular_matrix_read():
    output = ("Warning: singular matrix:  check node c\nNote: Starting dynamic gmin stepping\n"
              "Note: Transient op finished successfully\nhalf = 5.0e-01\n")
    assert verify.read(output, ["half"]) == {"half": 0.5}


@pytest.mark.parametrize("line", ["DC solution failed -", "Transient solution failed -", "op simulation(s) aborted"])
def test_unsolved_analysis_refused(line):
    with pytest.raises(verify.RunError, match="ngspice reported"):
        verify.read(f"Warning: singular matrix:  check node v1#branch\n{line}\nlevel = 0\n", ["level"])


def test_figure_printed_twice():
    # a measure's 7 digits and a print's 11 of one value agree
    assert verify.read("peak_db = 3.255710e+01\npeak_db = 3.2557100000e+01\n") == {"peak_db": 32.5571}
    for first, second in (("32.5571", "32.5575"), ("32.5575", "32.5571")):
        with pytest.raises(verify.RunError, match="peak_db printed as"):
            verify.read(f"peak_db = {first}\npeak_db = {second}\n")


def test_deck_without_figures_refused(tmp_path):
    deck = tmp_path / "quiet.sp"
    deck.write_text("* quiet\n.control\nop\n.endc\n")
    with pytest.raises(verify.RunError, match="prints no figure"):
        verify.printed(deck)
    with pytest.raises(verify.RunError, match="can't read"):
        verify.printed(tmp_path / "absent.sp")


# -----------------------------------------------------------------------------
# Runner
# -----------------------------------------------------------------------------
def test_deck_composed_as_signoff_composes_it(tmp_path):
    deck = ROOT / "benches" / "reson_ac.sp"
    cells = [ROOT / "cells" / f"{name}.spice" for name in ("bias", "ota1")]
    text = verify.compose(deck, cells, "tt")
    lines = deck.read_text().splitlines()
    expected = [lines[0], f".include {verify.models.include_path('tt')}", *(path.read_text() for path in cells),
                "\n".join(lines[1:])]
    assert text == "\n".join(expected) + "\n"
    (tmp_path / "untitled.sp").write_text(".control\n.endc\n")
    with pytest.raises(verify.RunError, match="title"):
        verify.compose(tmp_path / "untitled.sp", cells, "tt")


def test_deck_with_failed_measure_fails(tmp_path):
    (tmp_path / "divider.sp").write_text("\n".join([
        "* divider with one measure past the sweep", "V1 a 0 1", "R1 a b 1k", "R2 b 0 1k", ".control",
        "dc v1 0 1 0.5", "meas dc half find v(b) at=0.5", "meas dc over find v(b) at=2", "print half",
        ".endc", ".end"]))
    case = verify.Case(verify.Bench("divider", tmp_path / "divider.sp"), "tt", {"half": 0.25})
    found, error = verify.run(case, [], tmp_path / "runs")
    assert found == {} and "failed measures: over" in error


def test_command_bench_reads_signoffs_variables(tmp_path):
    command = 'cat benches/fake_cm.sp > /dev/null && test -s "$SIGNOFF_HEADER" && echo "vdd_v = $SIGNOFF_VDD"'
    entry = _command_bench(tmp_path, command)
    (tmp_path / "ota1.spice").write_text(".subckt ota1 a b\nR1 a b 1k\n.ends\n")
    (tmp_path / "bias.spice").write_text(".subckt bias a\nR1 a 0 1k\n.ends\n")
    cells = [tmp_path / "bias.spice", tmp_path / "ota1.spice"]
    found, error = verify.run(verify.Case(entry, "tt", {}), cells, tmp_path / "runs")
    assert (found, error) == ({"vdd_v": 1.2}, None)
    assert (tmp_path / "runs" / "fake_cm_tt" / "cells.spice").read_text().startswith(".subckt ota1")


@pytest.mark.parametrize("command, message", [
    ("cat benches/fake_cm.sp > /dev/null && echo 'vdd_v = 1.2' && echo 'no convergence' >&2 && exit 3",
     "exited 3: no convergence"),
    ("cat benches/fake_cm.sp > /dev/null && echo 'vdd_v = 1.2V'", "garbled figure"),
    ("cat benches/fake_cm.sp > /dev/null && echo 'vcm_v = 0.6'", "no figure printed for vdd_v"),
])
def test_command_bench_faults_fail(tmp_path, command, message):
    entry = _command_bench(tmp_path, command)
    (tmp_path / "ota1.spice").write_text(".subckt ota1 a b\nR1 a b 1k\n.ends\n")
    found, error = verify.run(verify.Case(entry, "tt", {}), [tmp_path / "ota1.spice"], tmp_path / "runs")
    assert found == {} and message in error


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
