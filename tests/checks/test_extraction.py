# =============================================================================
# tests/checks/test_extraction.py
# Own extraction: MIM plate overlap taken out geometrically
# =============================================================================
from pathlib import Path

import klayout.db as db
import pytest

from lugsize.checks import extraction
from lugsize.checks.extraction import ExtractionError
from conftest import ROOT
from lugsize.kit import devices, drawing

CASES = ROOT / "tests" / "cases"
RULES = {"overlap": 84.03, "fringe_m4": 70.52, "fringe_m3": 42.64}
TECH  = """
extract
 style ngspice variants (),(orig),(hrhc)
variants (),(orig)
 defaultsidewall    allm4 metal4 94.0 0.57
 defaultoverlap     allm4 metal4 allm3 metal3 84.03
 defaultsideoverlap allm4 metal4 allm3 metal3 70.52
 defaultsideoverlap allm3 metal3 allm4 metal4 42.64
variants (hrhc)
 defaultoverlap     allm4 metal4 allm3 metal3 191.0
 defaultsideoverlap allm4 metal4 allm3 metal3 92.12
 defaultsideoverlap allm3 metal3 allm4 metal4 55.70
variants *
 style pnm
 defaultoverlap     allm4 metal4 allm3 metal3 1.0
end
"""


# -----------------------------------------------------------------------------
# Drawn units
# -----------------------------------------------------------------------------
def draw_unit(cell, layout, x, y, size=10000, joined=False):
    """One MIM unit as the kit's generator draws it, from lugsize.layout.devices; nm.

    joined ties the bottom plate's contact strip to the top plate on metal 4,
    which makes a dummy.
    """
    unit = devices.Capacitor(size, size, 1)
    layer = {name: layout.layer(*number) for name, number in extraction.LAYERS.items()}
    left, right = unit.plate_x
    reach = unit.half_l + drawing.CAP_BOTTOM_SURROUND
    cell.shapes(layer["m3"]).insert(db.Box(x + left, y - reach, x + right, y + reach))
    cell.shapes(layer["capm"]).insert(db.Box(x + unit.top_x - unit.half_w, y - unit.half_l,
                                             x + unit.top_x + unit.half_w, y + unit.half_l))
    half_w, half_l = unit.top_half
    cell.shapes(layer["m4"]).insert(db.Box(x + unit.top_x - half_w, y - half_l, x + unit.top_x + half_w, y + half_l))
    cell.shapes(layer["via3"]).insert(db.Box(x + unit.top_x - 160, y - 160, x + unit.top_x + 160, y + 160))
    contact, strip = x + unit.bottom_contact_x, unit.bottom_contact_half
    cell.shapes(layer["m4"]).insert(db.Box(contact - strip, y - half_l, contact + strip, y + half_l))
    cell.shapes(layer["via3"]).insert(db.Box(contact - 160, y - 160, contact + 160, y + 160))
    if joined:
        cell.shapes(layer["m4"]).insert(db.Box(x + unit.top_x, y + half_l - 500, contact, y + half_l))


def write_gds(path, units):
    """A GDS of units [(x, y, size, joined)] in one top cell."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("unit")
    for x, y, size, joined in units:
        draw_unit(top, layout, x, y, size, joined)
    layout.write(str(path))
    return path


def hand_double_count(size_nm):
    """Plate over metal 3 and its four edges, from the generator's plate and the tech rules."""
    half_w, half_l = devices.Capacitor(size_nm, size_nm, 1).top_half
    width, length = 2 * half_w / 1000, 2 * half_l / 1000
    return (width * length * RULES["overlap"] + 2 * (width + length) * RULES["fringe_m4"]) * 1e-18


NETLIST = """* unit, extracted by Magic
.subckt unit TOP BOTTOM OTHER VSS
X0 TOP__a_1 BOTTOM__b_1 sky130_fd_pr__cap_mim_m3_1 l=10 w=10
R0 TOP__a_1 TOP__a_2 0.5
Cw0 TOP__a_1 BOTTOM__b_1 {first}
Cw1 BOTTOM__b_1 TOP__a_2 {second}
Cw2 TOP__a_1 OTHER 1e-15
Cw3 OTHER VSS 2e-15
.ends unit
"""


@pytest.fixture(scope="module")
def one_unit(tmp_path_factory):
    return extraction.drawn_units(write_gds(tmp_path_factory.mktemp("unit") / "unit.gds", [(0, 0, 10000, False)]))


# ---- geometry ---------------------------------------------------------------------
def test_one_unit_against_the_hand_calculation(one_unit):
    unit, = one_unit
    assert unit.top != unit.bottom
    assert unit.size == (10000, 10000)
    assert unit.double_count(RULES) == pytest.approx(hand_double_count(10000), rel=0.05)
    # the plate lies wholly inside the footprint: 9.61 um square
    assert unit.overlap == pytest.approx(9.61 ** 2, rel=1e-6)
    assert unit.edge_m4 == pytest.approx(4 * 9.61, rel=1e-6)
    assert unit.edge_m3 == 0


def test_removal_of_one_unit_against_the_hand_calculation(one_unit):
    text = NETLIST.format(first="9e-15", second="7e-15")
    body, (entry,) = extraction.own(text, one_unit, RULES)
    assert entry.pair.magic == pytest.approx(16e-15)
    assert entry.removed == pytest.approx(hand_double_count(10000), rel=0.05)
    kept = 16e-15 - entry.removed
    lines = {line.split()[0]: line for line in body.splitlines() if line[:1] == "C"}
    assert float(lines["Cw0"].split()[3]) == pytest.approx(9e-15 * kept / 16e-15, rel=1e-5)
    assert float(lines["Cw1"].split()[3]) == pytest.approx(7e-15 * kept / 16e-15, rel=1e-5)


def test_nets_that_are_no_plates_are_left_alone(one_unit):
    text = NETLIST.format(first="9e-15", second="7e-15")
    body, _ = extraction.own(text, one_unit, RULES)
    for line in ("Cw2 TOP__a_1 OTHER 1e-15", "Cw3 OTHER VSS 2e-15", "R0 TOP__a_1 TOP__a_2 0.5",
                 "X0 TOP__a_1 BOTTOM__b_1 sky130_fd_pr__cap_mim_m3_1 l=10 w=10"):
        assert line in body.splitlines()


# removal is the least of drawn and Magic: both orders
@pytest.mark.parametrize("first, second, magic_least", [("9e-15", "7e-15", False), ("3e-15", "2e-15", True)])
def test_removal_never_more_than_magic(one_unit, first, second, magic_least):
    text = NETLIST.format(first=first, second=second)
    body, (entry,) = extraction.own(text, one_unit, RULES)
    magic = float(first) + float(second)
    if magic_least:
        assert entry.drawn > magic
        assert entry.removed == pytest.approx(magic)
        assert not any(line.split()[0] in ("Cw0", "Cw1") for line in body.splitlines() if line.strip())
    else:
        assert entry.drawn < magic
        assert entry.removed == pytest.approx(entry.drawn)


def test_dummy_unit_is_no_pair(tmp_path):
    units = extraction.drawn_units(write_gds(tmp_path / "two.gds", [(0, 0, 10000, False), (0, 20000, 10000, True)]))
    pairs, dummies = extraction.groups(units)
    assert len(pairs) == 1 and dummies == {(10000, 10000): 1}
    text = NETLIST.format(first="9e-15", second="7e-15").replace(
        "R0 ", "X1 VSS__c VSS__d sky130_fd_pr__cap_mim_m3_1 l=10 w=10\nR0 ")
    extraction.own(text, units, RULES)
    with pytest.raises(ExtractionError, match="1 dummy MIM units and the netlist 0"):
        extraction.own(NETLIST.format(first="9e-15", second="7e-15"), units, RULES)


# ---- matching -----------------------------------------------------------------------
def unit(top, bottom, size=(10000, 10000), overlap=90.0):
    return extraction.Unit(top, bottom, size, overlap, 38.0, 0.0)


def netlist(*lines):
    return "\n".join(lines) + "\n"


def test_pairs_are_told_apart_by_their_sizes():
    text = netlist("X0 A B sky130_fd_pr__cap_mim_m3_1 l=10 w=10", "X1 C B sky130_fd_pr__cap_mim_m3_1 l=12 w=12",
                   "Cw0 A B 20e-15", "Cw1 B C 30e-15")
    units = [unit(1, 2, (12000, 12000), 140.0), unit(3, 2)]
    _, entries = extraction.own(text, units, RULES)
    removed = {entry.pair.name: entry.drawn for entry in entries}
    assert removed["C-B"] == pytest.approx((140 * 84.03 + 38 * 70.52) * 1e-18)
    assert removed["A-B"] == pytest.approx((90 * 84.03 + 38 * 70.52) * 1e-18)


def test_pairs_alike_in_size_and_double_count_match_either_way():
    text = netlist("X0 A B sky130_fd_pr__cap_mim_m3_1 l=10 w=10", "X1 C D sky130_fd_pr__cap_mim_m3_1 l=10 w=10",
                   "Cw0 A B 20e-15", "Cw1 C D 20e-15")
    _, entries = extraction.own(text, [unit(1, 2), unit(3, 4)], RULES)
    assert [entry.pair.name for entry in entries] == ["A-B", "C-D"]


def test_pairs_alike_in_size_but_not_in_double_count_fail():
    text = netlist("X0 A B sky130_fd_pr__cap_mim_m3_1 l=10 w=10", "X1 C D sky130_fd_pr__cap_mim_m3_1 l=10 w=10",
                   "Cw0 A B 20e-15", "Cw1 C D 20e-15")
    with pytest.raises(ExtractionError, match="2 drawn pairs fit it"):
        extraction.own(text, [unit(1, 2), unit(3, 4, overlap=80.0)], RULES)


def test_a_shared_net_pins_the_mapping():
    # A is the top of both pairs in the netlist, so the drawn top nets must be one net
    text = netlist("X0 A B sky130_fd_pr__cap_mim_m3_1 l=10 w=10", "X1 A D sky130_fd_pr__cap_mim_m3_1 l=10 w=10",
                   "Cw0 A B 20e-15", "Cw1 A D 20e-15")
    with pytest.raises(ExtractionError, match="can't be mapped"):
        extraction.own(text, [unit(1, 2), unit(3, 4)], RULES)
    extraction.own(text, [unit(1, 2), unit(1, 4)], RULES)


def test_layout_and_netlist_with_other_pairs_fail():
    text = netlist("X0 A B sky130_fd_pr__cap_mim_m3_1 l=10 w=10 m=2", "Cw0 A B 20e-15")
    with pytest.raises(ExtractionError, match="can't be mapped"):
        extraction.own(text, [unit(1, 2)], RULES)
    extraction.own(text, [unit(1, 2), unit(1, 2)], RULES)
    with pytest.raises(ExtractionError, match="the layout has 2 MIM plate pairs and the netlist 1"):
        extraction.own(text, [unit(1, 2), unit(1, 2), unit(5, 6)], RULES)


def test_mapping_search_is_bounded():
    text = netlist(*(f"X{index} A{index} B{index} sky130_fd_pr__cap_mim_m3_1 l=10 w=10" for index in range(4)))
    units = [unit(2 * index, 2 * index + 1) for index in range(4)]
    assert len(extraction.mappings(extraction.plate_pairs(extraction.mim_units(text)[0]),
                                   extraction.groups(units)[0])) == 24
    with pytest.raises(ExtractionError, match="more than 10 steps"):
        extraction.own(text, units, RULES, limit=10)


# ---- missing and garbled inputs ---------------------------------------------------
def test_missing_netlist_or_layout_fails(tmp_path, capsys):
    with pytest.raises(ExtractionError, match="no such netlist"):
        extraction.read(tmp_path / "resonator.spice")
    with pytest.raises(ExtractionError, match="no such layout"):
        extraction.drawn_units(tmp_path / "resonator.gds")
    tech = tmp_path / "sky130A.tech"
    tech.write_text(TECH)
    assert extraction.main(["resonator", "--folder", str(tmp_path), "--tech", str(tech)]) == 1
    assert "no such netlist" in capsys.readouterr().err
    assert not (tmp_path / "resonator_own.spice").exists()


def test_garbled_layout_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"not a layout")
    with pytest.raises(ExtractionError, match="can't read the layout"):
        extraction.drawn_units(path)
    empty = db.Layout()
    empty.create_cell("empty")
    empty.write(str(tmp_path / "empty.gds"))
    with pytest.raises(ExtractionError, match="no capm rectangle"):
        extraction.drawn_units(tmp_path / "empty.gds")


def test_garbled_netlist_lines_fail(one_unit):
    text = NETLIST.format(first="9e-15", second="7e-15")
    with pytest.raises(ExtractionError, match="can't read the capacitor line"):
        extraction.own(text + "Cw9 TOP__a_1 BOTTOM__b_1 lots\n", one_unit, RULES)
    with pytest.raises(ExtractionError, match="below zero"):
        extraction.own(text + "Cw9 TOP__a_1 BOTTOM__b_1 -1e-15\n", one_unit, RULES)
    with pytest.raises(ExtractionError, match="without w and l"):
        extraction.own(text.replace("l=10 w=10", "l=10"), one_unit, RULES)
    with pytest.raises(ExtractionError, match="can't read the MIM line"):
        extraction.own(text.replace("BOTTOM__b_1 sky130", "sky130"), one_unit, RULES)
    with pytest.raises(ExtractionError, match="no sky130_fd_pr__cap_mim_m3_1 unit"):
        extraction.own("* empty\n.subckt unit A\n.ends unit\n", one_unit, RULES)


def test_foreign_metal4_over_a_unit_fails(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("unit")
    draw_unit(top, layout, 0, 0)
    # a metal 4 wire of the plate's own net, from past the unit onto the plate
    top.shapes(layout.layer(*extraction.LAYERS["m4"])).insert(db.Box(-20000, -3000, -5000, -2000))
    path = tmp_path / "foreign.gds"
    layout.write(str(path))
    extraction.drawn_units(path)
    # a wire of another net in the ring between the plate and the footprint's edge
    top.shapes(layout.layer(*extraction.LAYERS["m4"])).insert(db.Box(-5720, 2000, -5600, 4000))
    layout.write(str(path))
    with pytest.raises(ExtractionError, match="metal 4 of another net"):
        extraction.drawn_units(path)


# ---- tech file ------------------------------------------------------------------------
def test_nominal_coefficients_only():
    assert extraction.coefficients(TECH) == RULES


def test_tech_file_without_a_rule_fails():
    text = TECH.replace(" defaultoverlap     allm4 metal4 allm3 metal3 84.03\n", "")
    with pytest.raises(ExtractionError, match="0 'defaultoverlap allm4 metal4 allm3 metal3' lines"):
        extraction.coefficients(text)


def test_kit_tech_file_gives_the_rules():
    path = extraction.tech_file()
    assert extraction.coefficients(path.read_text(), str(path)) == RULES
