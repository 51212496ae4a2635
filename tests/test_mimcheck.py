# =============================================================================
# tests/test_mimcheck.py
# Extracted f0 without the MIM plate double count
# =============================================================================
from pathlib import Path

import pytest

from lugsize import bench, mimcheck
from lugsize.mimcheck import CheckError

CASES = Path(__file__).parent / "cases"
FLAT  = CASES / "mimcheck_flat.spice"
RULES = {"overlap": (84.03,), "fringe_m4": (70.52,), "fringe_m3": (42.64,), "sidewall_m4": (94.0, 0.57)}
TECH  = """
extract
 style ngspice variants (),(orig),(hrhc)
variants (),(orig)
 defaultsidewall    allm4 metal4 94.0 0.57
 defaultoverlap     allm4 metal4 allm3 metal3 84.03
 defaultsideoverlap allm4 metal4 allm3 metal3 70.52
 defaultsideoverlap allm3 metal3 allm4 metal4 42.64
variants (hrhc)
 defaultsidewall    allm4 metal4 65.4 0.30
 defaultoverlap     allm4 metal4 allm3 metal3 191.0
 defaultsideoverlap allm4 metal4 allm3 metal3 92.12
 defaultsideoverlap allm3 metal3 allm4 metal4 55.70
variants *
 style pnm
 defaultoverlap     allm4 metal4 allm3 metal3 1.0
end
"""


def _flat():
    text = FLAT.read_text()
    return text, mimcheck.mim_pairs(text)


# ---- netlist ------------------------------------------------------------------
def test_pairs_by_base_name_without_the_dummy():
    _, pairs = _flat()
    assert {pair.name: pair.units for pair in pairs.values()} == {"A-B": 2, "C-D": 1}


def test_removal_takes_only_the_plate_lines():
    text, pairs = _flat()
    corrected, removed, count = mimcheck.remove(text, pairs)
    assert count == 3
    assert removed[frozenset("AB")] == pytest.approx(9.8e-15)
    assert removed[frozenset("CD")] == pytest.approx(1.02e-14)
    kept = corrected.splitlines()
    for name in ("Cw3", "Cw4", "Cw5", "X0", "X3", "R0", "R1"):
        assert any(line.startswith(name + " ") for line in kept), name
    assert not any(line.split()[0] in ("Cw0", "Cw1", "Cw2") for line in kept if line.strip())


@pytest.mark.parametrize("line", ["Cw9 A__x B__y 1e-15", "Cw9 B__y A__x 1e-15", "Cw9 A B 1e-15"])
def test_removal_in_both_orders(line):
    text = "X0 A B sky130_fd_pr__cap_mim_m3_1 l=10 w=10\n" + line + "\n"
    pairs = mimcheck.mim_pairs(text)
    corrected, removed, count = mimcheck.remove(text, pairs)
    assert count == 1 and "Cw9" not in corrected
    assert removed[frozenset("AB")] == pytest.approx(1e-15)


def test_garbled_capacitor_line_fails():
    text, pairs = _flat()
    with pytest.raises(CheckError, match="can't read the capacitor line"):
        mimcheck.remove(text + "Cw9 A__t1 B__t2 lots\n", pairs)
    with pytest.raises(CheckError, match="below zero"):
        mimcheck.remove(text + "Cw9 A__t1 B__t2 -1e-15\n", pairs)


def test_garbled_mim_line_fails():
    with pytest.raises(CheckError, match="without w and l"):
        mimcheck.mim_pairs("X0 A B sky130_fd_pr__cap_mim_m3_1 l=10\n")
    with pytest.raises(CheckError, match="can't read the MIM line"):
        mimcheck.mim_pairs("X0 A sky130_fd_pr__cap_mim_m3_1 l=10 w=10 junk\n")


def test_netlist_with_only_dummies_fails():
    with pytest.raises(CheckError, match="no sky130_fd_pr__cap_mim_m3_1 unit"):
        mimcheck.mim_pairs("X0 VSS__a VSS__b sky130_fd_pr__cap_mim_m3_1 l=10 w=10\n")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(CheckError, match="no such netlist"):
        mimcheck.read(tmp_path / "resonator.spice")
    assert mimcheck.main(["--netlist", str(tmp_path / "resonator.spice"), "--runs", str(tmp_path / "runs"),
                          "--doc", str(tmp_path / "check.md")]) == 1
    assert not (tmp_path / "check.md").exists()


# ---- tech file and kit ----------------------------------------------------------
def test_nominal_coefficients_only():
    assert mimcheck.coefficients(TECH) == RULES


def test_tech_file_without_a_rule_fails():
    text = TECH.replace(" defaultoverlap     allm4 metal4 allm3 metal3 84.03\n", "")
    with pytest.raises(CheckError, match="0 'defaultoverlap allm4 metal4 allm3 metal3' lines"):
        mimcheck.coefficients(text)


def test_kit_density_from_the_tt_include(corner_includes):
    density = mimcheck.kit_density(corner_includes["tt"])
    assert density.area == pytest.approx(2e-15)
    assert density.widening == pytest.approx(0.15)
    assert density.capacitance([(10.0, 10.0)]) == pytest.approx(2e-15 * 10.15 ** 2)


def test_kit_density_without_a_capacitor_file_fails(tmp_path):
    include = tmp_path / "tt.spice"
    include.write_text("* corner tt\n.param vdd=1.2\n")
    with pytest.raises(CheckError, match="no single capacitor model"):
        mimcheck.kit_density(include)


# ---- hand calculation -------------------------------------------------------------
def test_hand_calculation_of_one_unit():
    unit = mimcheck.hand(10.0, 10.0, RULES)
    assert unit.plate == pytest.approx((9.61, 9.61))
    assert unit.area == pytest.approx(9.61 ** 2 * 84.03e-18)
    assert unit.fringe_m4 == pytest.approx(4 * 9.61 * 70.52e-18)
    assert unit.fringe_m3 == 0
    assert unit.double_count == pytest.approx(10.471e-15, rel=1e-4)
    assert unit.overhang == pytest.approx(0.395)
    assert unit.gap == pytest.approx(1.355)


@pytest.mark.parametrize("share, inside", [(1.249, True), (1.251, False), (0.751, True), (0.749, False)])
def test_bound_of_the_hand_calculation(share, inside):
    expected = mimcheck.hand(10.0, 10.0, RULES).double_count
    assert mimcheck.within(mimcheck.deviation(share * expected, expected)) is inside


@pytest.mark.parametrize("order", [("P", "N"), ("N", "P")])
def test_worst_deviation_in_both_orders(order):
    values = {"P": 0.10, "N": -0.20}
    assert mimcheck.worst({name: values[name] for name in order}) == ("N", -0.20)


def test_gated_pairs_are_the_grid_units_only():
    text, pairs = _flat()
    text += "X9 E F sky130_fd_pr__cap_mim_m3_1 l=12.5 w=12.5\nCw9 E F 5e-14\n"
    pairs = mimcheck.mim_pairs(text)
    _, removed, _ = mimcheck.remove(text, pairs)
    density = mimcheck.Density(2e-15, 0.15, Path("card"), Path("values"))
    found = mimcheck.removals(pairs, removed, density, RULES)
    gated = mimcheck.gated(found)
    assert sorted(gated) == ["A-B", "C-D"]
    assert gated["A-B"] == pytest.approx(4.9e-15 / mimcheck.hand(10.0, 10.0, RULES).double_count - 1)
    assert mimcheck.worst(gated)[0] == "A-B"


def test_no_grid_pair_fails():
    with pytest.raises(CheckError, match="no pair of 10 um x 10 um units"):
        mimcheck.worst({})


# ---- runs ------------------------------------------------------------------------
OUTPUT = "f0_mhz = 4.98\nq = 41.2\npeak_db = 32.1\n"


def test_figures_read():
    assert mimcheck.read_figures(OUTPUT) == {"f0_mhz": 4.98, "q": 41.2}


@pytest.mark.parametrize("output, message", [
    ("q = 41.2\n", "no figure printed for f0_mhz"),
    (OUTPUT + "f0_mhz = 4.9x\n", "garbled figure line"),
    ("f0_mhz = nan\n" + OUTPUT, "garbled figure line"),
    ("f0_mhz = failed\nq = 41.2\n", "failed measures"),
])
def test_missing_or_garbled_figure_fails(output, message):
    with pytest.raises(CheckError, match=message):
        mimcheck.read_figures(output)


def test_failed_run_is_a_failure(tmp_path):
    def broken(text, folder, name):
        raise bench.BenchError("ngspice failed: singular matrix")

    def garbled(text, folder, name):
        return "f0_mhz = 4.9x\nq = 41.2\n"

    cases = [mimcheck.Case("original", FLAT, "tt"), mimcheck.Case("corrected", FLAT, "tt")]
    for runner in (broken, garbled):
        results = mimcheck.run_all(cases, tmp_path, 2, runner=runner)
        assert len(mimcheck.failures(cases, results)) == 2
        assert all(figures == {} for figures, _ in results.values())


# ---- limits ------------------------------------------------------------------------
def test_f0_row_limits():
    limits = mimcheck.row("f0")
    assert limits == (4.85, 5.15)
    for value, inside in ((4.8499, False), (4.85, True), (5.15, True), (5.1501, False)):
        assert mimcheck.holds(value, limits) is inside


def test_unknown_row_fails():
    with pytest.raises(CheckError, match="no row nothing"):
        mimcheck.row("nothing")


def test_layout_record(tmp_path):
    script = tmp_path / "resonator.tcl"
    script.write_text("# ===\n# generated by lugsize.layout from design/winner.json; do not edit\n")
    assert mimcheck.layout_record(script) == "design/winner.json"
    script.write_text("# ===\n")
    with pytest.raises(CheckError, match="names no record"):
        mimcheck.layout_record(script)


# ---- whole check -------------------------------------------------------------------
def _grid_netlist(folder, per_unit):
    """The flat case with each grid pair's plate lines scaled to per_unit farads a unit."""
    text = FLAT.read_text()
    text = text.replace("Cw0 A__t1 B__t2 5e-15", f"Cw0 A__t1 B__t2 {per_unit:.6e}")
    text = text.replace("Cw1 B__t4 A__t3 4.8e-15", f"Cw1 B__t4 A__t3 {per_unit:.6e}")
    text = text.replace("Cw2 D__t2 C__t1 1.02e-14", f"Cw2 D__t2 C__t1 {per_unit:.6e}")
    path = folder / "resonator.spice"
    path.write_text(text)
    return path


def _main(monkeypatch, folder, per_unit, f0_corrected=5.0, output=None):
    script = folder / "resonator.tcl"
    script.write_text("# generated by lugsize.layout from design/winner.json; do not edit\n")
    monkeypatch.setattr(mimcheck, "LAYOUT", script)

    def runner(text, run_folder, name):
        if output is not None:
            return output
        corrected = Path(run_folder).name.startswith("corrected")
        return f"f0_mhz = {f0_corrected if corrected else 4.77}\nq = 41.0\n"

    monkeypatch.setattr(bench, "run_deck", runner)
    netlist = _grid_netlist(folder, per_unit)
    document = folder / "check.md"
    code = mimcheck.main(["--netlist", str(netlist), "--runs", str(folder / "runs"), "--doc", str(document),
                          "--jobs", "2"])
    return code, document


def test_whole_check_writes_the_document(monkeypatch, tmp_path):
    code, document = _main(monkeypatch, tmp_path, 10.0e-15)
    assert code == 0
    text = document.read_text()
    assert "generated by lugsize.mimcheck" in text and "layout of design/winner.json" in text
    for title in ("## 1. Run", "## 3. Removed capacitance", "## 4. Hand calculation", "## 5. f0 and q"):
        assert title in text
    assert "4.85 to 5.15 MHz" in text
    corrected = (tmp_path / "runs" / "resonator_corrected.spice").read_text()
    assert "Cw3 A__t3 C__t1" in corrected and "Cw0 " not in corrected


def test_whole_check_refuses_a_pair_off_the_hand_calculation(monkeypatch, tmp_path):
    code, document = _main(monkeypatch, tmp_path, 4.9e-15)
    assert code == 1 and not document.exists()


def test_whole_check_fails_f0_past_the_row_but_writes(monkeypatch, tmp_path):
    code, document = _main(monkeypatch, tmp_path, 10.0e-15, f0_corrected=5.1501)
    assert code == 1 and "MISSED" in document.read_text()


def test_whole_check_fails_a_garbled_run_without_a_document(monkeypatch, tmp_path):
    code, document = _main(monkeypatch, tmp_path, 10.0e-15, output="f0_mhz = 4.9x\nq = 41.0\n")
    assert code == 1 and not document.exists()
