# =============================================================================
# tests/kit/test_corner_include.py
# Project corner includes against signoff's own corners
# =============================================================================
"""One schematic bench at ss and ff, run through `signoff sim --schematic` and
through the project's per-corner include; every figure within 0.5 %
(design review, finding 1)."""

import re
import subprocess

import pytest

from lugsize.benches import bench
from conftest import ROOT

CONFIG    = "signoff/resonator.toml"
TOLERANCE = 0.005


def signoff_figures(name, corner):
    done = subprocess.run(["signoff", "sim", CONFIG, name, "--schematic", "--corner", corner],
                          cwd=ROOT, capture_output=True, text=True)
    # a missed row exits 1 too, such as ugf1_temp at ss and -40 C, which is
    # out of reach; a run that gave no value leaves its row "not measured"
    assert done.returncode in (0, 1) and "not measured" not in done.stdout, done.stdout + done.stderr
    line = next((line for line in done.stdout.splitlines() if line.startswith(f"{name} {corner}:")), None)
    assert line, f"signoff sim printed no figures:\n{done.stdout}"
    return {key: float(value) for key, value in re.findall(r"(\w+)=([-+0-9.eE]+)", line)}


@pytest.mark.parametrize("corner", ["ss", "ff"])
def test_include_matches_signoff(corner, tmp_path):
    theirs = signoff_figures("ota1_ac", corner)
    ours = bench.simulate(ROOT / "benches" / "ota1_ac.sp", [ROOT / "cells" / "ota1.spice"], corner, tmp_path)
    for name in ("ugf_mhz", "pm_deg", "gain_db"):
        assert name in theirs, f"signoff printed no {name}"
        assert ours[name] == pytest.approx(theirs[name], rel=TOLERANCE), name
