# =============================================================================
# tests/benches/test_bench.py
# Bench runner: figures, refusals and one hand check
# =============================================================================

import pytest

from lugsize.benches import bench
from conftest import ROOT

# -----------------------------------------------------------------------------
# Figure parsing
# -----------------------------------------------------------------------------
def test_figures_read():
    found = bench.figures("ugf_mhz = 1.0e+02\npm_deg = 6.5e+01\n", ["ugf_mhz", "pm_deg"])
    assert found == {"ugf_mhz": 100.0, "pm_deg": 65.0}


def test_missing_figure_refused():
    with pytest.raises(bench.BenchError, match="pm_deg"):
        bench.figures("ugf_mhz = 1.0e+02\n", ["ugf_mhz", "pm_deg"])


def test_failed_measure_refused():
    output = "Error: measure  ugf_hz  when(WHEN) : out of interval\nugf_mhz = 1.0e+02\n"
    with pytest.raises(bench.BenchError, match="ugf_hz"):
        bench.figures(output, ["ugf_mhz"])


def test_garbled_figure_refused():
    with pytest.raises(bench.BenchError, match="pm_deg"):
        bench.figures("pm_deg = 6.5e+0x1\n", ["pm_deg"])


def test_infinite_figure_refused():
    with pytest.raises(bench.BenchError):
        bench.figures("pm_deg = 1e999\n", ["pm_deg"])


def test_bench_without_title_refused(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text(".control\n.endc\n")
    with pytest.raises(bench.BenchError, match="title"):
        bench.compose(deck, [], "tt")


def test_missing_bench_refused(tmp_path):
    with pytest.raises(bench.BenchError, match="no bench"):
        bench.compose(tmp_path / "absent.sp", [], "tt")


def test_probe_deck_needs_a_probe_writer(tmp_path):
    deck = tmp_path / "probed.sp"
    deck.write_text("* probed\n* probe tail_a pfet drain=xdut.tail\n.control\n* probe save\nop\n.endc\n")
    with pytest.raises(bench.BenchError, match="declares probes"):
        bench.compose(deck, [], "tt")


def test_probe_writer_gets_the_body_and_cells(tmp_path):
    deck = tmp_path / "probed.sp"
    deck.write_text("* probed\n* probe tail_a pfet drain=xdut.tail\n.end\n")
    cell = tmp_path / "cell.spice"
    cell.write_text(".subckt cell a\n.ends\n")
    seen = []

    def writer(body, netlist):
        seen.append((body, netlist))
        return "* written\n.end"
    text = bench.compose(deck, [cell], "tt", probes=writer)
    assert seen == [("* probe tail_a pfet drain=xdut.tail\n.end", ".subckt cell a\n.ends\n")]
    assert text.endswith(".subckt cell a\n.ends\n\n* written\n.end\n")


def test_probe_writer_fault_names_the_bench(tmp_path):
    deck = tmp_path / "probed.sp"
    deck.write_text("* probed\n* probe tail_a pfet drain=xdut.tail\n.end\n")

    def writer(body, netlist):
        raise bench.BenchError("probe tail_a matches no transistor")
    with pytest.raises(bench.BenchError, match=r"probed\.sp: probe tail_a matches no transistor"):
        bench.compose(deck, [], "tt", probes=writer)


def test_ngspice_error_refused(tmp_path):
    with pytest.raises(bench.BenchError, match="ngspice failed"):
        bench.run_deck("* broken\nR1 a 0 1k\nX1 a b nosuchcell\n.end\n", tmp_path)


# a capacitor-only node: singular, then solved by ngspice's stepping
RECOVERED = ("* recovered singular matrix\nV1 a 0 1\nR1 a b 1k\nR2 b 0 1k\nC1 c 0 1p\n"
             ".control\nop\nlet half = v(b)\nprint half\n.endc\n.end\n")
# two sources on one node: no solution in op or transient
UNSOLVED  = "* unsolved\nV1 a 0 1\nV2 a 0 2\nR1 a 0 1k\n.control\n{analysis}\nlet level = v(a)\nprint level\n.endc\n.end\n"


def test_recovered_singular_matrix_read(tmp_path):
    output = bench.run_deck(RECOVERED, tmp_path)
    assert "singular matrix" in output
    assert bench.figures(output, ["half"]) == {"half": pytest.approx(0.5)}


@pytest.mark.parametrize("analysis", ["op", "tran 1n 10n"])
def test_unsolved_analysis_refused(tmp_path, analysis):
    with pytest.raises(bench.BenchError, match="ngspice failed"):
        bench.run_deck(UNSOLVED.format(analysis=analysis), tmp_path)


# -----------------------------------------------------------------------------
# A lone resistor, by hand and by ngspice
# -----------------------------------------------------------------------------
def test_kit_resistor_against_hand(tmp_path):
    """2p85 units of 10 and 20 um: body 2000 (l - 0.0592)/2.794 plus two heads.

    The difference of the two lengths is body alone, and the 10 um unit less
    its body is the two heads, so a wrong sheet, width or head each fails.
    """
    deck = tmp_path / "unit.sp"
    deck.write_text("* unit resistor\n"
                    "VA a 0 0.1\nX1 a 0 0 sky130_fd_pr__res_xhigh_po_2p85 l=10\n"
                    "VB b 0 0.1\nX2 b 0 0 sky130_fd_pr__res_xhigh_po_2p85 l=20\n"
                    ".control\nop\nlet unit_ohm = 0.1 / abs(i(va))\nlet long_ohm = 0.1 / abs(i(vb))\n"
                    "print unit_ohm\nprint long_ohm\n.endc\n.end\n")
    found = bench.simulate(deck, [], "tt", tmp_path / "run")
    effective = 2.85 - 0.056
    body = 2000 * (10 - 0.0592) / effective
    heads = 2 * 188.2 / (effective + 1.41)
    assert found["unit_ohm"] == pytest.approx(body + heads, rel=0.01)
    assert found["long_ohm"] - found["unit_ohm"] == pytest.approx(2000 * 10 / effective, rel=0.01)
    assert found["unit_ohm"] - body == pytest.approx(heads, rel=0.05)


def test_figure_printed_twice_alike_read():
    assert bench.figures("gain_db = 4.3e+01\ngain_db = 43.0\n", ["gain_db"]) == {"gain_db": 43.0}


@pytest.mark.parametrize("first, second", [("43.0", "44.0"), ("44.0", "43.0")])
def test_figure_printed_twice_unlike_refused(first, second):
    with pytest.raises(bench.BenchError, match="gain_db"):
        bench.figures(f"gain_db = {first}\ngain_db = {second}\n", ["gain_db"])
