# =============================================================================
# tests/netlist/test_rb_port.py
# RB drawn outside the bias cell, on port RB
# =============================================================================
"""The bias cell holds no resistor and brings MR2's source and n-well out on
port RB; the resonator and each opamp bench draw RB from the record's
bias.resistor entry, a series string from the supply to the net on that port.
These tests read the committed cells and benches and simulate nothing."""

import pytest

from lugsize.benches import bench
from lugsize.netlist import record
from conftest import COMMITTED_RECORD, ROOT

# -----------------------------------------------------------------------------
# Constants
# -----------------------------------------------------------------------------
RECORD   = record.load(COMMITTED_RECORD)
CELLS    = ROOT / "cells"
BENCHES  = ROOT / "benches"
OPAMP_BENCHES = [f"{name}_{kind}.sp" for name in record.OTA_CELLS for kind in ("ac", "cm", "op")]


class StringError(Exception):
    """A resistor string that can't be followed from its first unit."""


# -----------------------------------------------------------------------------
# Readers
# -----------------------------------------------------------------------------
def instance_lines(lines):
    """{instance name: words} of the X lines, comments left out."""
    return {words[0].upper(): words for words in map(str.split, lines) if words and words[0][:1].upper() == "X"}


def follow(lines, prefix):
    """(first node, last node, units) of the string XR<prefix>_1, _2, ...

    Each unit must start on the net the one before ends on.
    """
    found = instance_lines(lines)
    units = []
    while f"XR{prefix}_{len(units) + 1}" in found:
        units.append(found[f"XR{prefix}_{len(units) + 1}"])
    if not units:
        raise StringError(f"no unit XR{prefix}_1")
    for before, after in zip(units, units[1:]):
        if before[2] != after[1]:
            raise StringError(f"{after[0]} starts on {after[1]}, not on {before[2]}")
    return units[0][1], units[-1][2], units


def bias_instance(lines):
    words = [words for words in instance_lines(lines).values() if words[-1].lower() == "bias"]
    assert len(words) == 1, f"{len(words)} bias instances"
    return words[0]


def check_string(units, entry):
    assert len(units) == entry["units"]
    for words in units:
        assert words[4] == f"sky130_fd_pr__res_xhigh_po_{entry['model']}"
        assert words[5] == f"l={entry['l']}"


# -----------------------------------------------------------------------------
# Reader on written cases
# -----------------------------------------------------------------------------
def test_follow_reads_a_string():
    lines = ["* RB", "XRB_1 VDD b_1 VSS model l=1", "XRB_2 b_1 rb VSS model l=1"]
    first, last, units = follow(lines, "B")
    assert (first, last, len(units)) == ("VDD", "rb", 2)


def test_follow_refuses_a_broken_string():
    with pytest.raises(StringError, match="starts on"):
        follow(["XRB_1 VDD b_1 VSS model l=1", "XRB_2 b_9 rb VSS model l=1"], "B")


def test_follow_refuses_a_missing_string():
    with pytest.raises(StringError, match="no unit"):
        follow(["* RB", "XMR2 nref pref rb rb model"], "B")


# -----------------------------------------------------------------------------
# Bias cell
# -----------------------------------------------------------------------------
def test_bias_cell_has_port_rb_and_no_resistor():
    first, body = bench.subcircuit((CELLS / "bias.spice").read_text(), "bias")
    assert first.split()[2:] == ["VDD", "VSS", "IBIAS1", "IBIAS2", "RB"]
    assert not any("res_xhigh_po" in line for line in body)
    mr2 = instance_lines(body)["XMR2"]
    assert (mr2[3], mr2[4]) == ("RB", "RB")


# -----------------------------------------------------------------------------
# Resonator and opamp benches
# -----------------------------------------------------------------------------
def test_resonator_draws_rb_from_vdd():
    _, body = bench.subcircuit((CELLS / "resonator.spice").read_text(), "resonator")
    net = bias_instance(body)[5]
    first, last, units = follow(body, "B")
    assert (first, last) == ("VDD", net)
    check_string(units, RECORD["bias"]["resistor"])


@pytest.mark.parametrize("name", OPAMP_BENCHES)
def test_opamp_bench_draws_rb_from_bias_supply(name):
    lines = bench.logical_lines((BENCHES / name).read_text())
    words = bias_instance(lines)
    first, last, units = follow(lines, "B")
    assert (first, last) == (words[1], words[5]) == ("vddb", "rb")
    check_string(units, RECORD["bias"]["resistor"])
