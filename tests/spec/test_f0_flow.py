# =============================================================================
# tests/spec/test_f0_flow.py
# f0 flows from the limits; none typed in lugsize
# =============================================================================
"""A copy of the limits with f0 at 10 MHz moves the hand sizing's resonator
estimate, which needs no ngspice, and a search of lugsize/ finds no number
of the specification typed outside lugsize/spec.py."""

import re

import pytest

from lugsize import spec
from lugsize.netlist import record
from lugsize.sizing import handsize
from conftest import ROOT

CASE      = ROOT / "tests" / "cases" / "resonator_10mhz.limits.toml"
HAND      = record.load(ROOT / "design" / "hand.toml")
RESONATOR = HAND["resonator"]
UNITY_HZ  = RESONATOR["unity_gain_estimate_hz"]
TOLERANCE = 0.01


def time_constant(resonator):
    return resonator["resistance_ohm"] * resonator["capacitance_f"]


def correction(f0_hz):
    """The estimate's finite-fu factor, 1 + 1.5 f0 / fu, at the committed fu."""
    return 1 + 1.5 * f0_hz / UNITY_HZ


# -----------------------------------------------------------------------------
# 10 MHz copy of the limits
# -----------------------------------------------------------------------------
def test_case_moves_only_the_f0_windows():
    case, locked = spec.load(limits=CASE), spec.load()
    moved = {name for name in locked.rows if case.rows[name] != locked.rows[name]}
    assert moved == {"f0", "f0_mc", "f0_corners"}
    assert case.corners == locked.corners and case.settings == locked.settings
    assert case.row("f0").minimum == 9.7 and case.row("f0").maximum == 10.3


def test_case_gives_f0_and_noise_band_at_10_mhz():
    found = handsize.specification(CASE)
    assert found.f0_hz == 10e6
    assert found.noise_band_hz == (9.8e6, 10.2e6)
    assert found.typical.name == "tt"


def test_committed_estimate_is_reproduced():
    """The basis of the comparison: the 5 MHz estimate at the committed fu is the record's."""
    estimate = handsize.resonator_estimate(handsize.specification(), UNITY_HZ)
    assert estimate["resistance_ohm"] == RESONATOR["resistance_ohm"]
    assert estimate["capacitance_f"] == pytest.approx(RESONATOR["capacitance_f"], rel=1e-9)


@pytest.mark.xfail(strict=True, reason="the estimate's finite-fu correction 1 + 1.5 f0/fu grows with f0: at the "
                                       "committed fu of 162.12 MHz, R C at 10 MHz is 0.479 of the committed one")
def test_rc_halves_at_10_mhz():
    estimate = handsize.resonator_estimate(handsize.specification(CASE), UNITY_HZ)
    assert time_constant(estimate) / time_constant(RESONATOR) == pytest.approx(0.5, rel=TOLERANCE)


def test_rc_without_the_fu_correction_halves_at_10_mhz():
    estimate = handsize.resonator_estimate(handsize.specification(CASE), UNITY_HZ)
    ratio = time_constant(estimate) * correction(10e6) / (time_constant(RESONATOR) * correction(5e6))
    assert ratio == pytest.approx(0.5, rel=TOLERANCE)


def test_noise_bound_keeps_the_band_width():
    assert handsize.resistor_noise_bound(handsize.specification(CASE)) == pytest.approx(
        handsize.resistor_noise_bound(handsize.specification()), rel=1e-12)


# -----------------------------------------------------------------------------
# Search for typed specification numbers
# -----------------------------------------------------------------------------
ALONE    = r"(?<![\w.])"
PATTERNS = {
    "f0 in MHz":             ALONE + r"5(?:\.0*)?\s*MHz",
    "f0 in Hz":              ALONE + r"5(?:\.0*)?e\+?0*6(?!\d)|" + ALONE + r"5_?000_?000(?!\d)",
    "f0 as a factor":        r"[/*]\s*5\.0(?!\d)|" + ALONE + r"5\.0\s*\*",
    "f0 window":             ALONE + r"(?:4\.85|5\.15)(?!\d)",
    "noise band":            ALONE + r"(?:4\.8|5\.2)(?:e\+?0*6|\s*MHz)|" + ALONE + r"[45]_?[28]00_?000(?!\d)|"
                             r"4\.8\s*(?:to|-|\.\.)\s*5\.2",
    "q minimum":             r"(?i)\bq\w*\s*(?:>=|at least)\s*20(?!\d)|" + ALONE + r"0\.05\s*-",
    "ugf minimum":           ALONE + r"80(?:\.0*)?\s*(?:MHz|e6)",
    "pm minimum":            ALONE + r"55(?:\.0*)?\s*deg",
    "cmfb pm minimum":       ALONE + r"45(?:\.0*)?\s*deg",
    "current maximum":       ALONE + r"1\.5\s*mA|" + ALONE + r"1\.5e-3",
    "supply bound":          r"(?i)supply[^\n]{0,40}" + ALONE + r"15(?:\.0*)?\s*%",
    "saturation minimum":    ALONE + r"50(?:\.0*)?\s*mV",
    "start-up bound":        r"within\s+(?:\*\s+)?5(?:\.0*)?\s*%",
    "start-up branch bound": r"(?i)branch[^\n]{0,40}" + ALONE + r"1(?:\.0*)?\s*%",
    "noise maximum":         ALONE + r"30(?:\.0*)?\s*uV|" + ALONE + r"30e-6",
    "f0 sigma maximum":      r"(?i)sigma\w*\s*=\s*0?\.01(?!\d)",
    "area maximum":          ALONE + r"[24]0,?000(?!\d)",
    "row limit typed":       r"(?m)^(?:Q_MINIMUM|Q_RING_MINIMUM|CURRENT_MA|UGF_MHZ|PM_DEG|CMFB_PM_DEG|"
                             r"SUPPLY_PCT|SUPPLY_ROWS|SATURATION_MV|START_BRANCH_PCT|START_ERROR_PCT|"
                             r"START_ERROR_ROW|NOISE_UV|F0_SIGMA|F0_MISMATCH|NOISE_BAND_HZ)"
                             r"\s*=\s*\(?\s*[-+]?[\d.]",
    "typical corner typed":  r"(?m)process\s*==\s*[\"']tt|[\"']tt[\"']\s+not\s+in|^[A-Z_]+\s*=\s*[\"']tt[\"']",
}
SEARCHED = (".py", ".j2")
READER   = ROOT / "lugsize" / "spec.py"


def typed_numbers(folder):
    """[(path:line, what, text)] of every hit in the code and templates under folder, the reader left out."""
    found = []
    for path in sorted(folder.rglob("*")):
        if path.suffix not in SEARCHED or path == READER:
            continue
        text = path.read_text()
        for what, pattern in PATTERNS.items():
            for match in re.finditer(pattern, text):
                line = text.count("\n", 0, match.start()) + 1
                found.append((f"{path.relative_to(folder)}:{line}", what, text.splitlines()[line - 1].strip()))
    return found


@pytest.mark.parametrize("text, what", [
    ("NOISE_BAND_HZ     = (4.8e6, 5.2e6)", "noise band"),
    ("centre = abs(f0 / 5.0 - 1)", "f0 as a factor"),
    ("* 5 MHz active-RC resonator", "f0 in MHz"),
    ("F0_HZ = 5e6", "f0 in Hz"),
    ("window = (4.85, 5.15)", "f0 window"),
    ("Q_MINIMUM = 20.0", "row limit typed"),
    ("* each tail current must come within\n*             5 % of its value", "start-up bound"),
    ('    typical = next(c for c in corners if c.process == "tt")', "typical corner typed"),
])
def test_search_finds_a_typed_number(tmp_path, text, what):
    (tmp_path / "typed.py").write_text(text + "\n")
    assert what in {kind for _, kind, _ in typed_numbers(tmp_path)}


@pytest.mark.parametrize("text", ["FINGER_MAX_UM     = 5.0", "GRID_UM = 0.01", "ac_margin = 0.03",
                                  "CMFB_CROSSOVER_HZ = 15e6", "sign-off allows 1%."])
def test_search_passes_unrelated_numbers(tmp_path, text):
    (tmp_path / "plain.py").write_text(text + "\n")
    assert typed_numbers(tmp_path) == []


def assert_searched(folder):
    """The hits under folder; fails when there is nothing to search."""
    searched = [path for path in folder.rglob("*") if path.suffix in SEARCHED and path != READER]
    assert searched, f"{folder}: no code or template to search"
    return typed_numbers(folder)


def test_search_of_an_empty_folder_fails(tmp_path):
    with pytest.raises(AssertionError, match="no code or template"):
        assert_searched(tmp_path)


def test_no_specification_number_typed_in_lugsize():
    found = assert_searched(ROOT / "lugsize")
    assert not found, "\n".join(f"{where}: {what}: {text}" for where, what, text in found)
