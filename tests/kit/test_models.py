# =============================================================================
# tests/kit/test_models.py
# Per-corner model includes of the corners handed in
# =============================================================================
import os
import re
import subprocess
import sys
from dataclasses import replace

import pytest

from lugsize import spec
from lugsize.kit import models
from conftest import ROOT

# -----------------------------------------------------------------------------
# Includes follow the [[corner]] entries
# -----------------------------------------------------------------------------
EXPECTED = {
    "tt": ("parameters_fet_tt", "parameters_res_nom", "parameters_cap_nom", "res_typical__cap_typical", 27),
    "ss": ("parameters_fet_ss", "parameters_res_high", "parameters_cap_high", "res_high__cap_high", 85),
    "ff": ("parameters_fet_ff", "parameters_res_low", "parameters_cap_low", "res_low__cap_low", -40),
}


@pytest.mark.parametrize("name", sorted(EXPECTED))
def test_include_names_corner_files(corner_includes, name):
    text = corner_includes[name].read_text()
    fet, res, cap, rescap, temp = EXPECTED[name]
    for part in (fet, res, cap, rescap):
        assert f"{part}.spice" in text
    assert f".temp {temp}" in text
    assert ".param vdd=1.2" in text
    assert ".lib " not in text
    assert "res_nom" not in text or name == "tt"


def test_ss_never_pairs_nominal_passives(corner_includes):
    text = corner_includes["ss"].read_text()
    assert "parameters_res_nom" not in text and "cap_typical" not in text


# -----------------------------------------------------------------------------
# Refusals
# -----------------------------------------------------------------------------
SS = spec.Corner("ss", "ss", 1.2, 85.0, "high", "high", "sky130")


def test_wrong_kit_refused(tmp_path):
    with pytest.raises(models.ModelError, match="nokit"):
        models.write_includes([replace(SS, kit="nokit")], tmp_path)


def test_unknown_process_refused(tmp_path):
    with pytest.raises(models.ModelError, match="process 'nn'"):
        models.write_includes([replace(SS, process="nn")], tmp_path)


def test_passives_must_move_together(tmp_path):
    with pytest.raises(models.ModelError, match="together"):
        models.write_includes([replace(SS, cap="typ")], tmp_path)


def test_unknown_passive_corner_refused(tmp_path):
    with pytest.raises(models.ModelError, match="res and cap"):
        models.write_includes([replace(SS, res="mid", cap="mid")], tmp_path)


def test_include_not_written_refused(tmp_path):
    with pytest.raises(models.ModelError, match="make models"):
        models.include_path("ss", tmp_path)


def test_missing_includes_written_once(tmp_path):
    (tmp_path / "ss.spice").write_text("* kept\n")
    found = models.ensure_includes([SS, replace(SS, name="ss_copy")], tmp_path)
    assert found["ss"].read_text() == "* kept\n"
    assert found["ss_copy"].read_text().startswith("* corner ss_copy: ss")


def test_missing_kit_refused(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(models.ModelError, match="PDK_ROOT"):
        models.kit_library()


def test_unknown_section_refused(tmp_path):
    library = tmp_path / "lib.spice"
    library.write_text(".lib tt\n.include a.spice\n.endl tt\n")
    with pytest.raises(models.ModelError, match="no section ss"):
        models.section_lines(library, "ss")


def test_command_without_kit_prints_one_line():
    environment = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
    done = subprocess.run([sys.executable, "-m", "lugsize.benches.prepare", "models"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)
    lines = (done.stdout + done.stderr).strip().splitlines()
    assert done.returncode != 0
    assert lines == ["models: PDK_ROOT is not set"]


def test_kit_imports_nothing_of_the_project():
    for path in sorted((ROOT / "lugsize" / "kit").glob("*.py")):
        imported = re.findall(r"^\s*(?:from|import)\s+(lugsize\.?[\w.]*)", path.read_text(), re.M)
        assert all(name.startswith("lugsize.kit") for name in imported), (path.name, imported)
