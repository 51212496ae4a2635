# =============================================================================
# tests/benches/test_oppoint.py
# Operating-point bench: transistor list, refusals, second readings
# =============================================================================
"""The supply current against the sum of the operating-point drain currents,
and one transistor's margin against vds and vdsat as ngspice's show prints
them, on the ota1 schematic at tt; the supply ratio against its plan is held
in tests/netlist/test_supply.py."""

import re

import pytest

from lugsize.benches import bench, oppoint
from lugsize.kit import models
from lugsize.netlist import markers
from conftest import ROOT

OP   = ROOT / "benches" / "ota1_op.sp"
CELL = ROOT / "cells" / "ota1.spice"
EXTRACTED_STYLE = """.subckt lincell VDD VSS IBIAS VCM INP INN OUTP OUTN
X0 tail pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=0.7 pd=5.3 as=0.7 ps=5.3 w=5 l=1
X1 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=0.4 pd=3.0 as=21.8 ps=167 w=2.69 l=1
X2 OUTP x1
+ VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.74 l=0.5
X3 a b VSS sky130_fd_pr__res_xhigh_po_0p35 l=17.67
C0 OUTP VSS 1.2f
.ends lincell
"""


# -----------------------------------------------------------------------------
# Transistor list
# -----------------------------------------------------------------------------
def test_schematic_lists_every_transistor():
    checked, skipped = oppoint.transistors(CELL.read_text(), "ota1")
    assert len(checked) == 17 and not skipped
    assert {device.name for device in checked} >= {"XM5", "XMB1", "XME4"}


def test_dummy_skipped_and_continuation_read():
    checked, skipped = oppoint.transistors(EXTRACTED_STYLE, "lincell")
    assert [device.name for device in checked] == ["X0", "X2"]
    assert [device.name for device in skipped] == ["X1"]
    assert checked[1].source == "VSS"


def test_dummy_on_two_pieces_of_one_net_skipped():
    text = EXTRACTED_STYLE.replace("X1 VSS VSS VSS VSS", "X1 VSS__a_1_n2t0 VSS VSS__label1xt3 VSS")
    text = text.replace("X0 tail pbias VDD VDD", "X0 tail__a_5_n6 pbias VDD__label0xt2 VDD")
    checked, skipped = oppoint.transistors(text, "lincell")
    assert [device.name for device in checked] == ["X0", "X2"]
    assert [device.name for device in skipped] == ["X1"]


def test_vector_names():
    checked, _ = oppoint.transistors(EXTRACTED_STYLE, "lincell")
    assert checked[0].vector("xdut") == "@m.xdut.x0.msky130_fd_pr__pfet_01v8_lvt"
    direct = oppoint.Transistor("M7", "sky130_fd_pr__nfet_01v8_lvt", "a", "b")
    assert direct.vector("xdut") == "@m.xdut.m7"


def test_missing_cell_refused():
    with pytest.raises(oppoint.OperatingPointError, match="no subcircuit"):
        oppoint.transistors(CELL.read_text(), "ota9")


def test_unterminated_cell_refused():
    with pytest.raises(oppoint.OperatingPointError, match="no .ends"):
        oppoint.transistors(CELL.read_text().replace(".ends ota1", ""), "ota1")


def test_cell_of_dummies_refused():
    text = ".subckt lincell a b\nX1 b b b b sky130_fd_pr__nfet_01v8_lvt w=1 l=1\n.ends\n"
    with pytest.raises(oppoint.OperatingPointError, match="no transistor"):
        oppoint.transistors(text, "lincell")


# -----------------------------------------------------------------------------
# Lines that are no transistor, lines that can't be read
# -----------------------------------------------------------------------------
def cut(line):
    """The ota1 schematic with its XM5 line replaced."""
    text, count = re.subn(r"(?m)^XM5 .*$", line, CELL.read_text())
    assert count == 1
    return text


def test_cut_tail_line_refused():
    with pytest.raises(oppoint.OperatingPointError, match=re.escape("'XM5 tail pbias VDD'")):
        oppoint.transistors(cut("XM5 tail pbias VDD"), "ota1")


@pytest.mark.parametrize("line", [
    "XM5   tail  pbias VDD   sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0",
    "XM5   tail  pbias VDD   VDD   VDD sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0",
    "XM5   tail  pbias VDD   VDD   sky130_fd_pr__pfet_01v8_lvt w = 5.0 l=1.0",
    "XM5   tail  pbias VDD   VDD   sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0 extra",
    "XM5   tail  pbias VDD   VDD   nokit__pfet_01v8_lvt w=5.0 l=1.0",
    "XM5   tail  pbias VDD   VDD   ota9 w=5.0",
    "XM5",
    "M5    tail  pbias VDD   VDD   pmos w=5.0 l=1.0",
    "M5    tail  pbias VDD",
])
def test_unreadable_tail_line_refused(line):
    """Too few nodes, a model out of place, a spaced or bare parameter, an unknown model."""
    with pytest.raises(oppoint.OperatingPointError, match="can't read the line 'XM5|can't read the line 'M5"):
        oppoint.transistors(cut(line), "ota1")


def test_tail_as_m_line_read():
    checked, _ = oppoint.transistors(cut("M5 tail pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5.0 l=1.0"), "ota1")
    assert len(checked) == 17
    assert [device.vector("xdut") for device in checked if device.name == "M5"] == ["@m.xdut.m5"]


def test_passives_and_project_cells_are_no_transistors():
    """R and C elements, kit passives, and calls of a subcircuit the netlist defines or cells/ holds."""
    text = EXTRACTED_STYLE.replace("C0 OUTP VSS 1.2f", "\n".join([
        "C0 OUTP VSS 1.2f",
        "R0 OUTP OUTN 10k",
        "XC1 OUTP VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10",
        "XB1 VDD VSS IBIAS spare rb bias",
        "XH1 OUTP OUTN helper",
    ])) + ".subckt helper a b\nR1 a b 1k\n.ends helper\n"
    checked, skipped = oppoint.transistors(text, "lincell")
    assert [device.name for device in checked] == ["X0", "X2"]
    assert [device.name for device in skipped] == ["X1"]


def test_call_of_unknown_cell_refused(tmp_path):
    """bias is a project cell only while the cells folder holds it."""
    text = EXTRACTED_STYLE.replace("C0 OUTP VSS 1.2f", "XB1 VDD VSS IBIAS spare rb bias")
    with pytest.raises(oppoint.OperatingPointError, match="bias is no kit passive and no project cell"):
        oppoint.transistors(text, "lincell", folder=tmp_path)


def test_command_fails_on_cut_line(tmp_path, capsys):
    netlist = tmp_path / "ota1.spice"
    netlist.write_text(cut("XM5 tail pbias VDD"))
    assert oppoint.main([str(OP), "--cell", "ota1", "--netlist", str(netlist), "--folder", str(tmp_path)]) == 1
    assert "XM5 tail pbias VDD" in capsys.readouterr().err


# -----------------------------------------------------------------------------
# Deck and reading
# -----------------------------------------------------------------------------
def test_deck_prints_each_transistor(corner_includes):
    text = oppoint.compose(OP, CELL.read_text(), corner_includes["tt"], "ota1")
    assert len(re.findall(r"(?m)^print @m\.xdut\.\w+\.msky130_fd_pr__[np]fet_01v8_lvt\[vds\] ", text)) == 17
    assert markers.TRANSISTORS not in text


def test_bench_without_marker_refused(tmp_path, corner_includes):
    deck = tmp_path / "op.sp"
    deck.write_text(OP.read_text().replace(markers.TRANSISTORS, "* no marker"))
    with pytest.raises(oppoint.OperatingPointError, match="marker"):
        oppoint.compose(deck, CELL.read_text(), corner_includes["tt"], "ota1")


def test_bench_with_two_instances_refused():
    text = OP.read_text().replace("XDUT ", "XTWO  vdd vss ibias vcm inp inn outp outn ota1\nXDUT ", 1)
    with pytest.raises(oppoint.OperatingPointError, match="2 instances"):
        oppoint.instance_name(text, "ota1")


def test_missing_parameter_refused():
    checked, _ = oppoint.transistors(EXTRACTED_STYLE, "lincell")
    output = ("@m.xdut.x0.msky130_fd_pr__pfet_01v8_lvt[vds] = 0.3\n"
              "@m.xdut.x0.msky130_fd_pr__pfet_01v8_lvt[vdsat] = 0.1\n"
              "@m.xdut.x2.msky130_fd_pr__nfet_01v8_lvt[vds] = 0.4\n")
    with pytest.raises(oppoint.OperatingPointError, match="X2"):
        oppoint.margins(output, checked, "xdut")


def test_garbled_parameter_refused():
    checked, _ = oppoint.transistors(EXTRACTED_STYLE, "lincell")
    output = ("@m.xdut.x0.msky130_fd_pr__pfet_01v8_lvt[vds] = 0.3\n"
              "@m.xdut.x0.msky130_fd_pr__pfet_01v8_lvt[vdsat] = 0.1x\n"
              "@m.xdut.x2.msky130_fd_pr__nfet_01v8_lvt[vds] = 0.4\n"
              "@m.xdut.x2.msky130_fd_pr__nfet_01v8_lvt[vdsat] = 0.1\n")
    with pytest.raises(oppoint.OperatingPointError, match="X0"):
        oppoint.margins(output, checked, "xdut")


@pytest.mark.parametrize("first, second", [((0.30, 0.10), (-0.40, -0.35)), ((-0.40, -0.35), (0.30, 0.10))])
def test_least_margin_in_both_orders(first, second):
    values = dict(zip(("A", "B"), (first, second)))
    name, margin = oppoint.least_margin(values)
    assert name == ("B" if first == (0.30, 0.10) else "A")
    assert margin == pytest.approx(0.05)


def test_margin_just_under_limit_reported_as_is():
    name, margin = oppoint.least_margin({"A": (0.149, 0.1), "B": (0.2, 0.1)})
    assert (name, round(1e3 * margin, 3)) == ("A", 49.0)


def test_no_transistor_to_judge_refused():
    with pytest.raises(oppoint.OperatingPointError):
        oppoint.least_margin({})


# -----------------------------------------------------------------------------
# Second readings on the schematic at tt
# -----------------------------------------------------------------------------
def test_supply_against_drain_currents(tmp_path, corner_includes):
    """VDD feeds the PMOS devices whose source is VDD; VIB reads IBIAS."""
    checked, _ = oppoint.transistors(CELL.read_text(), "ota1")
    sources = [device for device in checked if device.source == "VDD"]
    assert {device.name for device in sources} == {"XMB3", "XM5", "XM8", "XM9", "XME5"}
    text = oppoint.compose(OP, CELL.read_text(), corner_includes["tt"], "ota1")
    prints = "\n".join(f"let id_{device.name.lower()} = {device.vector('xdut')}[id]\nprint id_{device.name.lower()}"
                       for device in sources)
    prints += "\nlet diode_a = @m.xdut.xmb1.msky130_fd_pr__nfet_01v8_lvt[id]\nprint diode_a"
    output = bench.run_deck(text.replace(".endc", prints + "\n.endc"), tmp_path)
    found = bench.figures(output, ["supply_ma", "diode_a"] + [f"id_{device.name.lower()}" for device in sources])
    drains = sum(abs(found[f"id_{device.name.lower()}"]) for device in sources)
    # the reference current from the bias cell is the diode's current
    assert found["supply_ma"] == pytest.approx(1e3 * (drains + abs(found["diode_a"])), rel=0.01)


def test_margin_against_show(tmp_path, corner_includes):
    """The least margin at tt against the vds and vdsat that show prints for that device."""
    found, worst, skipped = oppoint.run(OP, CELL, corner_includes["tt"], "ota1", tmp_path / "op")
    assert (skipped, found["transistors"]) == (0, 17)
    checked, _ = oppoint.transistors(CELL.read_text(), "ota1")
    device = next(item for item in checked if item.name == worst)
    text = oppoint.compose(OP, CELL.read_text(), corner_includes["tt"], "ota1")
    vector = device.vector("xdut")[len("@"):]
    output = bench.run_deck(text.replace(".endc", f"show {vector} : vds vdsat\n.endc"), tmp_path / "show")
    vds = float(re.search(rf"^\s*vds\s+({bench.NUMBER})\s*$", output, re.M)[1])
    vdsat = float(re.search(rf"^\s*vdsat\s+({bench.NUMBER})\s*$", output, re.M)[1])
    assert found["saturation_mv"] == pytest.approx(1e3 * (abs(vds) - abs(vdsat)), rel=1e-3)
    assert found["supply_ratio"] == pytest.approx(1e3 * found["supply_ma"] / found["ibias_ua"], rel=1e-5)
    assert found["supply_error_pct"] == pytest.approx(100 * (found["supply_ratio"] / found["planned_ratio"] - 1),
                                                      abs=1e-3)


def test_planned_ratio_from_design_file():
    from lugsize.netlist import supply
    written = float(re.search(r"(?m)^let planned_ratio = ([0-9.eE+-]+)$", OP.read_text())[1])
    assert written == supply.load(ROOT / "design" / "supply.toml").ratios["ota1"]
    assert "planned_ma" not in OP.read_text()


def test_command_fails_on_missing_netlist(tmp_path):
    assert oppoint.main([str(OP), "--cell", "ota1", "--netlist", str(tmp_path / "absent.spice"),
                         "--folder", str(tmp_path)]) == 1
