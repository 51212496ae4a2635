# =============================================================================
# tests/sizing/test_handsize.py
# Hand sizing against ngspice: passives, ugf, p2 and PM
# =============================================================================
"""Each kind of figure the hand sizing predicts is held against a simulation:
kit passives, the unity-gain frequency against gm1/(2 pi CC) from the
operating point, p2 and PM against the schematic (design review, finding 7),
and the opamp bench against a macro opamp of known 57 MHz (finding 2)."""

import math
import re

import pytest

from lugsize import spec
from lugsize.benches import bench
from lugsize.kit import passives
from lugsize.netlist import record
from lugsize.sizing import handsize
from conftest import ROOT

HAND    = record.load(ROOT / "design" / "hand.toml")
AC      = ROOT / "benches" / "ota1_ac.sp"
CELL    = ROOT / "cells" / "ota1.spice"


def run(deck_text, folder, names):
    return bench.figures(bench.run_deck(deck_text, folder), names)


# -----------------------------------------------------------------------------
# Passives
# -----------------------------------------------------------------------------
@pytest.mark.parametrize("model, length", [("2p85", 10.0), ("0p35", 17.6), ("5p73", 2.0)])
def test_unit_resistance(model, length, tmp_path):
    deck = tmp_path / "unit.sp"
    deck.write_text(f"* unit\nVA a 0 0.05\nX1 a 0 0 sky130_fd_pr__res_xhigh_po_{model} l={length}\n"
                    ".control\nop\nlet unit_ohm = 0.05 / abs(i(va))\nprint unit_ohm\n.endc\n.end\n")
    found = bench.simulate(deck, [], "tt", tmp_path / "run")
    assert found["unit_ohm"] == pytest.approx(passives.unit_resistance(model, length), rel=0.01)


@pytest.mark.parametrize("corner, cap", [("tt", "typ"), ("ss", "high"), ("ff", "low")])
def test_mim_capacitance(corner, cap, tmp_path):
    deck = tmp_path / "mim.sp"
    deck.write_text("* mim\nVA a 0 dc 0 ac 1\nX1 a 0 sky130_fd_pr__cap_mim_m3_1 w=13.5 l=6.675\n"
                    ".control\nac lin 1 1meg 1meg\nlet mim_f = abs(i(va)) / (2 * pi * 1e6)\nprint mim_f\n.endc\n.end\n")
    found = bench.simulate(deck, [], corner, tmp_path / "run")
    assert found["mim_f"] == pytest.approx(handsize.mim_capacitance(13.5, 6.675, corner=cap), rel=0.005)


# -----------------------------------------------------------------------------
# Opamp figures
# -----------------------------------------------------------------------------
def operating_point(folder, views):
    """gm of the input pair and stage 2 in the ota1_ac bench at tt."""
    cells, benches = views
    text = bench.compose(benches / "ota1_ac.sp", [cells / "ota1.spice", cells / "bias.spice"], "tt")
    control = ".control\nop\n" + "\n".join(
        f"let {name} = @m.xdut.{device}.msky130_fd_pr__{kind}_01v8_lvt[gm]\nprint {name}"
        for name, device, kind in (("gm_input", "xm1", "pfet"), ("gm_stage2", "xm6", "nfet"))) + "\n.endc\n"
    text = re.sub(r"(?s)\.control.*?\.endc", lambda _: control, text)
    return run(text, folder, ["gm_input", "gm_stage2"])


@pytest.fixture(scope="module")
def simulated(tmp_path_factory, hand_views):
    """ota1 of the hand sizing, whose predictions these tests read."""
    folder = tmp_path_factory.mktemp("ota1")
    cells, benches = hand_views
    figures = bench.simulate(benches / "ota1_ac.sp", [cells / "ota1.spice", cells / "bias.spice"], "tt", folder / "ac")
    figures.update(operating_point(folder / "op", hand_views))
    return figures


def test_ugf_against_gm_over_cc(simulated):
    """The Miller relation sets the scale; the resistive load takes off its share."""
    miller = HAND["ota1"]["miller_capacitor"]
    cc = handsize.mim_capacitance(miller["w"], miller["l"], miller["m"])
    plain = simulated["gm_input"] / (2 * math.pi * cc) / 1e6
    assert 0.6 * plain <= simulated["ugf_mhz"] <= 1.02 * plain


def test_hand_ugf_p2_and_pm(simulated):
    predicted = HAND["ota1"]["predicted"]["tt"]
    assert predicted["ugf_mhz"] == pytest.approx(simulated["ugf_mhz"], rel=0.12)
    assert predicted["pm_deg"] == pytest.approx(simulated["pm_deg"], abs=6.0)
    assert predicted["gain_db"] == pytest.approx(simulated["gain_db"], abs=2.0)
    # p2 from the simulated margin, with the predicted zero and third pole
    unity = simulated["ugf_mhz"]
    lag = 90 - simulated["pm_deg"] + math.degrees(math.atan(unity / predicted["zero_mhz"])) \
        - math.degrees(math.atan(unity / predicted["pole3_mhz"]))
    p2 = unity / math.tan(math.radians(lag))
    assert predicted["p2_mhz"] == pytest.approx(p2, rel=0.4)


MACRO = """
* macro opamp, unity-gain frequency gm/(2 pi C) = 57 MHz, 10 ohm outputs
* ngspice's AC of the kit's xhigh_po body goes wrong when both ends are
* ideal sources, so the outputs have a little resistance
.subckt ota1 VDD VSS IBIAS VCM INP INN OUTP OUTN
GI 0 n INP INN 358.1u
CI n 0 1p
RI n 0 1g
EP op VCM n 0 0.5
EN on VCM n 0 -0.5
ROP op OUTP 10
RON on OUTN 10
RB IBIAS VSS 50k
RS VDD VSS 1meg
.ends ota1
"""


def test_macro_opamp_reads_below_limit(tmp_path):
    """A 57 MHz opamp in the same load reads 57 MHz, never the 80 that passes."""
    macro = tmp_path / "macro.spice"
    macro.write_text(MACRO)
    found = bench.simulate(AC, [macro], "tt", tmp_path / "run")
    assert found["ugf_mhz"] == pytest.approx(57.0, rel=0.03)
    assert found["ugf_mhz"] < 80


# -----------------------------------------------------------------------------
# Noise bound of R (design review, finding 13)
# -----------------------------------------------------------------------------
def test_resistor_noise_bound_at_ss():
    """30 uV over 4.8 to 5.2 MHz at 85 C with six resistors referred at f0."""
    spec = handsize.specification()
    bound = handsize.resistor_noise_bound(spec)
    hand = (30e-6) ** 2 / (0.4e6 * 4 * 1.380649e-23 * (85 + 273.15) * (6 + 2 / handsize.Q_RATIO))
    assert bound == pytest.approx(hand, rel=1e-9)
    assert bound == pytest.approx(18.75e3, rel=0.01)
    assert HAND["resonator"]["resistance_ohm"] < bound


# -----------------------------------------------------------------------------
# Specification from the limits
# -----------------------------------------------------------------------------
def limits_with(tmp_path, bounds):
    """A copy of the limits with {(row, key): value} rewritten."""
    text = spec.LIMITS.read_text()
    for (name, key), value in bounds.items():
        start = text.index(f'name = "{name}"\n')
        end = text.index("about", start)
        line = next(line for line in text[start:end].splitlines() if line.startswith(f"{key} = "))
        text = text[:start] + text[start:end].replace(line, f"{key} = {value}") + text[end:]
    path = tmp_path / "limits.toml"
    path.write_text(text)
    return path


@pytest.mark.parametrize("first, second", [(80, 90), (90, 80)])
def test_specification_takes_the_lesser_ugf_row(tmp_path, first, second):
    found = handsize.specification(limits_with(tmp_path, {("ugf1", "min"): first, ("ugf2", "min"): second}))
    assert found.ugf_hz == 80e6


@pytest.mark.parametrize("first, second", [(55, 60), (60, 55)])
def test_specification_takes_the_greater_pm_row(tmp_path, first, second):
    found = handsize.specification(limits_with(tmp_path, {("pm1", "min"): first, ("pm2", "min"): second}))
    assert found.pm_deg == 60.0


def test_specification_without_a_bound_refused(tmp_path):
    path = limits_with(tmp_path, {})
    text = path.read_text().replace('"ota2_ac.ugf_mhz"\nmin = 80\n', '"ota2_ac.ugf_mhz"\nmax = 800\n')
    path.write_text(text)
    with pytest.raises(handsize.SizingError, match="row ugf2 has no minimum"):
        handsize.specification(path)


def test_specification_of_a_missing_limits_file_refused(tmp_path):
    with pytest.raises(handsize.SizingError, match="no limits file"):
        handsize.specification(tmp_path / "absent.toml")


# -----------------------------------------------------------------------------
# VCM window over corners
# -----------------------------------------------------------------------------
@pytest.mark.parametrize("order", [("tt", "ss"), ("ss", "tt")])
def test_common_window_takes_tightest_bounds(order):
    bounds = {"tt": (0.30, 0.55), "ss": (0.35, 0.52)}
    windows = {name: bounds[name] for name in order}
    assert handsize.common_window(windows) == (0.35, 0.52)


def test_common_window_just_closed_refused():
    with pytest.raises(handsize.SizingError, match="no common VCM window"):
        handsize.common_window({"tt": (0.30, 0.45), "ff": (0.45, 0.60)})


def test_common_window_just_open():
    assert handsize.common_window({"tt": (0.30, 0.4501), "ff": (0.45, 0.60)}) == (0.45, 0.4501)


def test_empty_windows_refused():
    with pytest.raises(handsize.SizingError):
        handsize.common_window({})


# -----------------------------------------------------------------------------
# Binding rows at tt
# -----------------------------------------------------------------------------
@pytest.mark.parametrize("value, met", [(4.85, True), (4.8499, False), (5.15, True), (5.1501, False)])
def test_two_sided_row_just_past_each_bound(value, met):
    assert handsize.within(value, spec.Row("f0", "reson_ac", "f0_mhz", 4.85, 5.15)) is met


Q_ROW       = spec.Row("q", "reson_ac", "q", minimum=20.0)
CURRENT_ROW = spec.Row("current", "reson_op", "i_total_ma", maximum=1.5)


@pytest.mark.parametrize("row, value, met", [(Q_ROW, 19.99, False), (Q_ROW, 20, True),
                                             (CURRENT_ROW, 1.5001, False), (CURRENT_ROW, 1.5, True)])
def test_one_sided_rows_just_past_the_bound(row, value, met):
    assert handsize.within(value, row) is met


def test_row_without_bound_refused():
    with pytest.raises(handsize.SizingError, match="no bound"):
        handsize.within(1.0, spec.Row("odd", "bench", "figure"))


def test_record_meets_binding_rows_at_tt():
    rows = handsize.rows_at_typical(HAND)
    assert [name for name, _, _ in rows] == [name for name, _ in handsize.TYPICAL_ROWS]
    assert all(met for _, _, met in rows), rows


def test_record_without_typical_damping_refused():
    import copy
    table = copy.deepcopy(HAND)
    del table["resonator"]["damping"]["tt"]
    with pytest.raises(handsize.SizingError, match="no damping table"):
        handsize.rows_at_typical(table)
