# =============================================================================
# tests/benches/test_cmloop.py
# Common-mode loop bench: break, refusals, known loop
# =============================================================================
import cmath
import math
import re

import numpy as np
import pytest

from lugsize.benches import bench, cmloop
from conftest import ROOT

LINEAR = ROOT / "tests" / "cases" / "cmloop_linear.spice"
CELL   = ROOT / "cells" / "ota1.spice"


# -----------------------------------------------------------------------------
# Netlist surgery
# -----------------------------------------------------------------------------
def test_schematic_break_moves_stage2_load_gates():
    text = cmloop.break_loop(CELL.read_text(), "ota1")
    copy = text[text.index(".subckt ota1_cmloop"):]
    moved = [line.split()[0] for line in copy.splitlines() if " cmfb_gate " in f" {line} " and line.startswith("X")]
    assert moved == ["XM8", "XM9"]
    assert ".subckt ota1_cmloop VDD VSS IBIAS VCM INP INN OUTP OUTN cmfb cmfb_gate" in copy


def test_missing_cell_refused():
    with pytest.raises(cmloop.LoopError, match="no subcircuit"):
        cmloop.break_loop(CELL.read_text(), "ota9")


def test_cell_without_loop_refused():
    text = CELL.read_text().replace(" cmfb ", " other ")
    with pytest.raises(cmloop.LoopError, match="no MOSFET gate"):
        cmloop.break_loop(text, "ota1")


def test_undriven_loop_refused():
    text = re.sub(r"(?m)^XME2\s+cmfb", "XME2  other", CELL.read_text())
    text = re.sub(r"(?m)^XME4\s+cmfb", "XME4  other", text)
    with pytest.raises(cmloop.LoopError, match="drives"):
        cmloop.break_loop(text, "ota1")


def test_resistive_pieces_move_together():
    text = CELL.read_text().replace("XM9   OUTN  cmfb ", "XM9   OUTN  cmfb__2 ")
    text = re.sub(r"(?m)^XME2\s+cmfb", "XME2  cmfb__7", text)
    text = re.sub(r"(?m)^XME4\s+cmfb", "XME4  cmfb__7", text)
    text = text.replace("XM8   OUTP  cmfb ", "XM8   OUTP  cmfb__3 ")
    copy = cmloop.break_loop(text, "ota1")
    copy = copy[copy.index(".subckt ota1_cmloop"):]
    moved = [line.split()[0] for line in copy.splitlines() if " cmfb_gate " in f" {line} " and line.startswith("X")]
    assert moved == ["XM8", "XM9"]
    assert ".subckt ota1_cmloop VDD VSS IBIAS VCM INP INN OUTP OUTN cmfb__7 cmfb_gate" in copy


def test_loop_port_of_a_piece_refused():
    text = CELL.read_text().replace(".subckt ota1 VDD", ".subckt ota1 cmfb__1 VDD")
    with pytest.raises(cmloop.LoopError, match="already has a port"):
        cmloop.break_loop(text, "ota1")


def test_unterminated_cell_refused():
    text = CELL.read_text().replace(".ends ota1", "")
    with pytest.raises(cmloop.LoopError, match="no .ends"):
        cmloop.break_loop(text, "ota1")


# -----------------------------------------------------------------------------
# Known loop: the bench's own analysis against the analytic loop gain
# -----------------------------------------------------------------------------
def analytic_margin():
    frequency = np.logspace(3, 10, 200001)
    s = 2j * math.pi * frequency
    z1 = 1 / (1 / 100e3 + s * (40e-12 + 0.1e-12))
    z2 = 1 / (1 / 10e3 + s * (0.2e-12 + 0.05e-12))
    loop = 1e-3 * z1 * 1e-3 * z2
    index = int(np.argmax(np.abs(loop) < 1))
    return 180 + math.degrees(cmath.phase(loop[index])), 20 * math.log10(abs(loop[0]))


def test_linear_loop_margin(tmp_path):
    analysis = (ROOT / "benches" / "ota1_cm.sp").read_text()
    control = analysis[analysis.index(".control"):analysis.index(".endc") + len(".endc")]
    deck = "\n".join([
        "* linear loop",
        cmloop.break_loop(LINEAR.read_text(), "lincell"),
        "XDUT vdd 0 ibias vcm inp inn outp outn cmfb cmfb_gate lincell_cmloop",
        "VDD vdd 0 1.2", "VB ibias 0 0", "VC vcm 0 0.5", "VI inp 0 0", "VN inn 0 0", "RO outp 0 1k", "RN outn 0 1k",
        "VX cmfb_gate cmfb dc 0 ac 1", "IX 0 cmfb_gate dc 0 ac 0", control, ".end", ""])
    output = bench.run_deck(deck, tmp_path)
    found = bench.figures(output, ["cmfb_pm_deg", "cmfb_dc_gain_db"])
    margin, gain = analytic_margin()
    assert found["cmfb_dc_gain_db"] == pytest.approx(gain, abs=0.1)
    assert found["cmfb_pm_deg"] == pytest.approx(margin, abs=0.5)
