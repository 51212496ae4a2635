# =============================================================================
# tests/flow/test_faults.py
# Fault patches apply to the current record and do what they say
# =============================================================================
import os
import shutil
import subprocess
import sys

import pytest

from lugsize.netlist import record, render
from lugsize.sizing import handsize
from lugsize.layout import schematic
from conftest import COMMITTED_RECORD, FAULTS, ROOT, patched_copy


def capacitance(entry):
    return handsize.mim_capacitance(entry["w"], entry["l"], entry["m"])


def test_half_miller_capacitor_halves_cc_of_ota1_only(tmp_path):
    clean = record.load(COMMITTED_RECORD)
    faulty = patched_copy(tmp_path, "half_miller_capacitor.patch")
    ratio = capacitance(faulty["ota1"]["miller_capacitor"]) / capacitance(clean["ota1"]["miller_capacitor"])
    assert ratio == pytest.approx(0.5, abs=0.005)
    assert faulty["ota2"] == clean["ota2"]


@pytest.mark.parametrize("patch, device", [("half_stage1_load.patch", "load"), ("half_bias_diode.patch", "bias_diode")])
def test_half_multiplier_patches_change_one_device_of_ota1(tmp_path, patch, device):
    clean = record.load(COMMITTED_RECORD)
    faulty = patched_copy(tmp_path, patch)
    assert faulty["ota1"][device]["m"] * 2 == clean["ota1"][device]["m"]
    faulty["ota1"][device]["m"] = clean["ota1"][device]["m"]
    assert faulty == clean


def test_every_fault_patch_is_listed_in_signoff():
    text = (ROOT / "signoff" / "resonator.toml").read_text()
    for patch in FAULTS.glob("*.patch"):
        assert f'patch = "tests/faults/{patch.name}"' in text, patch.name


def test_open_feedback_resistor_opens_one_unit_in_schematic_and_layout_alike(tmp_path, monkeypatch):
    """The patched template is what both the netlister and the layout generator render."""
    for folder in render.TEMPLATE_FOLDERS:
        shutil.copytree(render.TEMPLATE_DIR / folder, tmp_path / "lugsize" / "netlist" / folder)
    patch = FAULTS / "open_feedback_resistor.patch"
    assert "deliberate test bug" in patch.read_text().splitlines()[0].lower()
    done = subprocess.run(["patch", "-p1", "--batch", "--forward", "-i", str(patch)], cwd=tmp_path,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    monkeypatch.setattr(render, "TEMPLATE_DIR", tmp_path / "lugsize" / "netlist")
    text = render.render_cell(render.CELL_TEMPLATES["resonator"], record.load(COMMITTED_RECORD), COMMITTED_RECORD)
    drawn = schematic.parse(text, "resonator")
    assert drawn.device("XRFBP_1").nodes[0] == "open_feedback"
    assert sum("open_feedback" in device.nodes for device in drawn.devices.values()) == 1
    assert drawn.device("XRFBN_1").nodes[0] == "OUT2P"


def test_no_startup_plans_the_bias_cell_without_its_branch(tmp_path):
    """The patched copy's own layout generator plans the bias cell, as the fault's make layout does."""
    for tree in ("lugsize", "design", "signoff"):
        shutil.copytree(ROOT / tree, tmp_path / tree, ignore=shutil.ignore_patterns("__pycache__"))
    patch = FAULTS / "no_startup.patch"
    assert "deliberate test bug" in patch.read_text().splitlines()[0].lower()
    done = subprocess.run(["patch", "-p1", "--batch", "--forward", "-i", str(patch)], cwd=tmp_path,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    script = ("from pathlib import Path\n"
              "from lugsize.netlist import record\n"
              "from lugsize.layout import build, floorplan\n"
              f"source = Path({str(tmp_path / 'design' / COMMITTED_RECORD.name)!r})\n"
              "layout = build.plan_cell('bias', record.load(source), source)\n"
              "print(' '.join(sorted(floorplan.placed_fingers([layout]))))\n")
    done = subprocess.run([sys.executable, "-c", script], cwd=tmp_path, capture_output=True, text=True,
                          env=dict(os.environ, PYTHONPATH=str(tmp_path)))
    assert done.returncode == 0, done.stdout + done.stderr
    placed = done.stdout.split()
    assert placed and not any(name.startswith("XMS") for name in placed)
    assert "XMR1" in placed and "XMN1" in placed
