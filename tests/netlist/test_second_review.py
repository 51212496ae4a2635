# =============================================================================
# tests/netlist/test_second_review.py
# Cases of the second review that have a part to run on
# =============================================================================
"""Case 2: OUT1 drives the next resonator's RIN and the modulator's input.
The ota1 bench carries that load, and the load costs gain, so a bench without
it would sign off a gain the opamp never has in use."""

import re

import pytest

from lugsize.benches import bench
from conftest import ROOT

AC   = ROOT / "benches" / "ota1_ac.sp"
CELL = ROOT / "cells" / "ota1.spice"
NEXT = re.compile(r"(?m)^(XRNX[PN]_\d+|CN[PN])\s.*\n")


def test_ota1_bench_carries_next_stage_load():
    text = AC.read_text()
    assert re.search(r"(?m)^XRNXP_1\s+outp\s", text) and re.search(r"(?m)^XRNXN_1\s+outn\s", text)
    assert re.search(r"(?m)^CNP\s+outp vss\s+5e-14$", text) and re.search(r"(?m)^CNN\s+outn vss\s+5e-14$", text)


def test_next_stage_load_costs_gain(tmp_path):
    loaded = bench.simulate(AC, [CELL], "tt", tmp_path / "loaded")
    bare = tmp_path / "ota1_ac.sp"
    bare.write_text(NEXT.sub("", AC.read_text()))
    unloaded = bench.simulate(bare, [CELL], "tt", tmp_path / "bare")
    assert unloaded["gain_db"] - loaded["gain_db"] == pytest.approx(3.2, abs=1.0)
