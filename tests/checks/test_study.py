# =============================================================================
# tests/checks/test_study.py
# Resistor temperature study: drift, judging, refusals
# =============================================================================
import json
import subprocess
import tomllib

import pytest

from lugsize.benches import bench, probe
from lugsize.checks import study
from lugsize import spec
from lugsize.kit import passives
from lugsize.netlist import record
from conftest import ROOT

# -----------------------------------------------------------------------------
# Constants
# -----------------------------------------------------------------------------
HEAD_TC      = (-4.3e-4, -1.3e-5, 25.0)   # kit's reshead card: tc1, tc2, tnom
REFERENCE_C  = 27.0
TEMPERATURES = (-40.0, 85.0)
TOLERANCE    = 0.05                       # of the expected change
PROBE_V      = 0.01                       # small, so the body's voltage coefficient stays out
CURRENTS     = {"IBIAS1": 1e-5, "IBIAS2": 2e-5}   # stand-in outputs, A


# -----------------------------------------------------------------------------
# One f0 unit through the study's model
# -----------------------------------------------------------------------------
def integrating_unit():
    """(model, length) of one unit of the resonator's integrating resistor."""
    entry = tomllib.loads(record.HAND_RECORD.read_text())["resonator"]["integrating_resistor"]
    return entry["model"], entry["l"]


def simulated_unit(tmp_path, model, length, temp):
    """One unit's resistance at temp, tt devices with typical R and C, body drift applied."""
    typical = spec.load().typical
    entry = spec.Corner(f"unit_{temp:+.0f}", typical.process, typical.vdd, temp, "typ", "typ", typical.kit)
    include = tmp_path / f"{entry.name}.spice"
    include.write_text(passives.study_include_text(entry, tmp_path))
    deck = (f"* one xhigh_po_{model} unit at {temp:g} C\n.include {include}\n"
            f"XR a 0 0 sky130_fd_pr__res_xhigh_po_{model} l={length}\nVR a 0 {PROBE_V}\n"
            f".control\nop\nlet r_ohm = {PROBE_V} / abs(i(vr))\nprint r_ohm\n.endc\n.end\n")
    output = bench.run_deck(deck, tmp_path / entry.name, "unit")
    return bench.figures(output, ["r_ohm"])["r_ohm"]


def expected_unit(model, length, temp):
    """The kit's coefficients on the body and on the two heads, ohm."""
    _, sheet = passives.sheet_resistance("typ")
    body = passives.unit_resistance(model, length, sheet=sheet, head=0.0)
    heads = passives.unit_resistance(model, length, sheet=0.0, head=1.0)
    linear, quadratic, nominal = HEAD_TC
    delta = temp - nominal
    return body * passives.drift_factor("typ", temp) + heads * (1 + linear * delta + quadratic * delta * delta)


def test_unit_follows_kit_coefficients(tmp_path):
    model, length = integrating_unit()
    reference = simulated_unit(tmp_path, model, length, REFERENCE_C)
    for temp in TEMPERATURES:
        expected = expected_unit(model, length, temp) / expected_unit(model, length, REFERENCE_C) - 1
        simulated = simulated_unit(tmp_path, model, length, temp) / reference - 1
        assert abs(simulated - expected) <= TOLERANCE * abs(expected), (temp, simulated, expected)


# -----------------------------------------------------------------------------
# Judging against the limits
# -----------------------------------------------------------------------------
@pytest.fixture(scope="module")
def table():
    return study.rows()


def test_lower_bound(table):
    row = table["q"]
    assert study.passes(row.minimum + 1e-6, row)
    assert not study.passes(row.minimum - 1e-6, row)


def test_upper_bound(table):
    row = table["current"]
    assert study.passes(row.maximum - 1e-6, row)
    assert not study.passes(row.maximum + 1e-6, row)


def test_failing_names_rows(table):
    values = {name: (table[name].minimum or 0) + 1 for name in study.JUDGED}
    values["current"] = table["current"].maximum + 1
    assert study.failing(values, table) == ["current"]


@pytest.mark.parametrize("name, low, high, expected", [("q", 21.0, 30.0, "low"), ("current", 0.9, 1.2, "high")])
def test_worst_in_either_order(table, name, low, high, expected):
    values = {"low": low, "high": high}
    for order in (values, dict(reversed(values.items()))):
        assert study.worst(order, table[name]) == (expected, values[expected])


# -----------------------------------------------------------------------------
# Refusals
# -----------------------------------------------------------------------------
def test_missing_figure_refused(table):
    with pytest.raises(study.StudyError, match="reson_tran.q_ring"):
        study.row_values({"reson_ac": {"f0_mhz": 5.0, "q": 30.0}}, table, ("q", "q_ring"))


@pytest.mark.parametrize("output", ["q = 2.3e+0x1\nf0_mhz = 5.0\n", "f0_mhz = 5.0\nq = failed\n", ""])
def test_garbled_output_refused(table, output):
    with pytest.raises(bench.BenchError):
        study.bench_figures(output, "reson_ac", table)


def test_value_not_a_number_refused(table):
    with pytest.raises(study.StudyError, match="finite"):
        study.passes(float("nan"), table["q"])


def test_failed_run_exits_nonzero(monkeypatch, capsys):
    def failed(*arguments):
        raise bench.BenchError("ngspice failed in build/study/runs/reson_ac_low_hot:\n['Error: singular matrix']")
    monkeypatch.setattr(study, "run_study", failed)
    assert study.main([]) == 1
    message = capsys.readouterr().err.strip()
    assert message.startswith("study:") and "\n" not in message


# -----------------------------------------------------------------------------
# Fixed-bias decks
# -----------------------------------------------------------------------------
def fixed_copy(name):
    """(fixed-bias copy, original) of a committed bench."""
    text = (ROOT / "benches" / f"{name}.sp").read_text()
    path = study.bias_path(text, (ROOT / "cells" / "resonator.spice").read_text())
    return study.without_bias_insides(text, path), text


def test_fixed_bias_deck_reads_no_bias_insides():
    fixed, _ = fixed_copy("reson_op")
    assert "xbias." not in fixed.lower()
    for dropped in ("print reference_ua", "print startup_branch_pct", "startup_ua"):
        assert dropped not in fixed, dropped
    assert "* probe let tail1_a tail2_a\n" in fixed


def test_fixed_bias_op_deck_keeps_its_current():
    fixed, _ = fixed_copy("reson_op")
    for kept in ("print i_total_ma", "print tail1_ua", "print tail2_ua"):
        assert kept in fixed, kept


def test_fixed_bias_ring_down_deck_kept_whole():
    """reson_tran reads nothing inside the bias cell: only the study's note is added."""
    fixed, text = fixed_copy("reson_tran")
    lines = fixed.splitlines()
    assert lines[1].startswith("* study copy for the fixed bias")
    assert "\n".join(lines[:1] + lines[2:]) + "\n" == text


def test_fixed_bias_held_zero_state_left_out():
    """reson_start's .ic holds two bias nodes alone, so the line goes whole."""
    fixed, text = fixed_copy("reson_start")
    assert any(line.lower().startswith(".ic") for line in text.splitlines())
    assert not any(line.lower().startswith(".ic") for line in fixed.splitlines())
    for kept in ("print ramp_error_pct", "print start_error_pct"):
        assert kept in fixed, kept


@pytest.mark.parametrize("name, groups", [("reson_op", ["tail1_a", "tail2_a"]), ("reson_tran", []),
                                          ("reson_start", ["tail1_a", "tail2_a"])])
def test_fixed_bias_probes_resolve_on_the_stand_in(name, groups):
    fixed, _ = fixed_copy(name)
    netlist = "\n".join([study.fixed_bias_text(bias_text(), CURRENTS)]
                        + [(ROOT / "cells" / f"{cell}.spice").read_text() for cell in ("ota1", "ota2", "resonator")])
    _, chosen = probe.resolve(fixed, netlist)
    assert sorted(chosen) == groups


# a kept group and a dropped group on one let line, each read on
GROUP_DECK = """* two groups, one inside the bias cell
XDUT vdd vss vcm inp inn out1p out1n out2p out2n resonator
* probe tail1_a      pfet drain=xota1.tail source=VDD
* probe reference_a  pfet drain=xbias.pref gate=xbias.pref source=VDD
.control
* probe save
op
* probe let reference_a tail1_a
let tail1_ua = abs(tail1_a) * 1e6
let reference_ua = abs(reference_a) * 1e6
let share = tail1_ua / reference_ua
print tail1_ua
print share
.endc
.end
"""


def test_kept_and_dropped_group_together():
    fixed = study.without_bias_insides(GROUP_DECK, "xdut.xbias")
    assert "* probe tail1_a      pfet drain=xota1.tail source=VDD" in fixed
    assert "* probe let tail1_a\n" in fixed and "print tail1_ua" in fixed
    assert "reference" not in fixed and "share" not in fixed


def test_dropped_group_in_a_kept_line_refused():
    text = GROUP_DECK.replace("print share", "if reference_ua > 0\nprint share\nend")
    with pytest.raises(study.StudyError, match="can't leave out bench line 'if reference_ua > 0'"):
        study.without_bias_insides(text, "xdut.xbias")


def test_garbled_probe_line_refused():
    text = GROUP_DECK.replace("pfet drain=xbias.pref", "pfet drian=xbias.pref")
    with pytest.raises(study.StudyError, match="unparsed terminal drian"):
        study.without_bias_insides(text, "xdut.xbias")


def bias_text(ports=None, replace=()):
    """The committed bias cell, its .subckt line's ports and lines edited."""
    text = (ROOT / "cells" / "bias.spice").read_text()
    if ports:
        text = text.replace(".subckt bias VDD VSS IBIAS1 IBIAS2 RB", f".subckt bias {ports}")
    for old, new in replace:
        assert old in text, old
        text = text.replace(old, new)
    return text


def test_fixed_bias_cell_keeps_ports():
    text = bias_text()
    cell = study.fixed_bias_text(text, CURRENTS)
    assert study.bias_ports(cell) == study.bias_ports(text)
    assert study.bias_ports(text).outputs == ("IBIAS1", "IBIAS2")
    assert ".subckt bias VDD VSS IBIAS1 IBIAS2 RB" in cell
    assert "IBIAS2 dc 2.000000e-05" in cell
    # RB open, so the RB units outside carry no current
    elements = [line.split() for line in cell.splitlines() if line[:1] not in ("*", ".")]
    assert len(elements) == 2 and all("RB" not in words for words in elements)


def test_fixed_bias_cell_keeps_another_order():
    text = bias_text("VDD VSS RB IBIAS2 IBIAS1")
    cell = study.fixed_bias_text(text, CURRENTS)
    assert study.bias_ports(cell) == study.bias_ports(text)
    assert study.bias_ports(text).outputs == ("IBIAS2", "IBIAS1")
    assert ".subckt bias VDD VSS RB IBIAS2 IBIAS1" in cell
    assert "IFIX1 VDD IBIAS2 dc 2.000000e-05" in cell and "IFIX2 VDD IBIAS1 dc 1.000000e-05" in cell
    assert set(study.output_devices(text)) == {"IBIAS1", "IBIAS2"}


@pytest.mark.parametrize("ports, replace, message", [
    ("VDD VSS IBIAS1 IBIAS2 RB", [(".ends bias", "")], "no .ends"),
    ("VDD VSS", [], "not a supply"),
    ("VDD VSS IBIAS1 IBIAS1 RB", [], "twice"),
    ("VDD VSS RB", [], "no transistor drain"),
    ("VDD VSS IBIAS1 IBIAS2 RB", [("XMO2  IBIAS2 pref VDD   VDD   ", "XMO2  IBIAS2 ")], "no drain, gate"),
    ("VDD VSS IBIAS1 IBIAS2 RB", [("XMO2  IBIAS2 pref", "XMO2  IBAS2 pref")], "IBIAS2 of the bias cell is on no"),
])
def test_garbled_bias_cell_refused(ports, replace, message):
    with pytest.raises(study.StudyError, match=message):
        study.output_devices(bias_text(ports, replace))


@pytest.mark.parametrize("currents, message", [
    ({"IBIAS1": 1e-5}, "no current for output IBIAS2"),
    ({**CURRENTS, "RB": 1e-5}, "RB, which is no output"),
    ({"IBIAS1": 1e-5, "IBIAS2": 0.0}, "IBIAS2 of the bias cell has no positive"),
    ({"IBIAS1": float("nan"), "IBIAS2": 2e-5}, "IBIAS1 of the bias cell has no positive"),
])
def test_fixed_bias_currents_refused(currents, message):
    with pytest.raises(study.StudyError, match=message):
        study.fixed_bias_text(bias_text(), currents)


def test_fixed_bias_smallest_current_kept():
    cell = study.fixed_bias_text(bias_text(), {"IBIAS1": 1e-12, "IBIAS2": 2e-5})
    assert "IBIAS1 dc 1.000000e-12" in cell


# -----------------------------------------------------------------------------
# Record the cells came from
# -----------------------------------------------------------------------------
def cell_copies(tmp_path, replace=None):
    """{cell: path} of copies of the committed cells, the named cells' header changed."""
    cells = {}
    for name, path in study.committed_cells().items():
        text = path.read_text()
        if replace and name in replace[0]:
            text = text.replace(*replace[1:])
        cells[name] = tmp_path / path.name
        cells[name].write_text(text)
    return cells


def test_record_named_by_hash(tmp_path):
    digest = subprocess.run(["git", "hash-object", "design/winner.json"], cwd=ROOT, capture_output=True,
                            text=True, check=True).stdout.strip()
    trial = json.loads((ROOT / "design" / "winner.json").read_text())["winner_trial"]
    assert study.record_description(cell_copies(tmp_path)) == f"design/winner.json (trial {trial}, git object {digest})"


@pytest.mark.parametrize("replace, message", [
    ((("ota2",), "from design/winner.json", "from design/hand.toml"), "different records"),
    ((("bias",), "generated by lugsize.netlist", "written by hand"), "no 'generated by"),
    ((study.CELLS, "from design/winner.json", "from design/missing.json"), "no record"),
])
def test_record_refused(tmp_path, replace, message):
    with pytest.raises(study.StudyError, match=message):
        study.record_description(cell_copies(tmp_path, replace))
