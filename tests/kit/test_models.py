# =============================================================================
# tests/kit/test_models.py
# Per-corner model includes against the locked corners
# =============================================================================
import os
import subprocess
import sys

import pytest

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
def write_limits(tmp_path, body):
    path = tmp_path / "limits.toml"
    path.write_text(body)
    return path


CORNER = '[[corner]]\nname = "ss"\nprocess = "ss"\nvdd = 1.2\ntemp = 85\nres = "high"\ncap = "high"\n'


def test_missing_limits_refused(tmp_path):
    with pytest.raises(models.ModelError, match="no limits file"):
        models.corners(tmp_path / "absent.toml")


def test_garbled_limits_refused(tmp_path):
    with pytest.raises(models.ModelError, match="not TOML"):
        models.corners(write_limits(tmp_path, 'kit = "sky130"\n[[corner]\nname = '))


def test_wrong_kit_refused(tmp_path):
    with pytest.raises(models.ModelError, match="nokit"):
        models.corners(write_limits(tmp_path, 'kit = "nokit"\n' + CORNER))


def test_passives_must_move_together(tmp_path):
    with pytest.raises(models.ModelError, match="together"):
        models.corners(write_limits(tmp_path, 'kit = "sky130"\n' + CORNER.replace('cap = "high"', 'cap = "typ"')))


def test_corner_without_temperature_refused(tmp_path):
    with pytest.raises(models.ModelError, match="temp"):
        models.corners(write_limits(tmp_path, 'kit = "sky130"\n' + CORNER.replace("temp = 85\n", "")))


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
    done = subprocess.run([sys.executable, "-m", "lugsize.kit.models"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)
    lines = (done.stdout + done.stderr).strip().splitlines()
    assert done.returncode != 0
    assert lines == ["models: PDK_ROOT is not set"]
