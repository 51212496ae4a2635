# =============================================================================
# tests/benches/test_sim.py
# Candidate runner: sections, cut decks, one process
# =============================================================================
"""The optimiser's runner splits one ngspice log into its benches, cuts the
committed benches to the parts it runs, refuses a section with an error or a
missing figure, and reads the same figures as the plain runner."""

import pytest

from lugsize.benches import bench, sim
from lugsize.kit import models
from conftest import ROOT

BENCHES = ROOT / "benches"
CELLS   = sorted((ROOT / "cells").glob("*.spice"))


# -----------------------------------------------------------------------------
# Log sections
# -----------------------------------------------------------------------------
def test_sections_split_by_marker():
    log = f"head\n{sim.SECTION} a\nx = 1\n{sim.SECTION} b\ny = 2\n{sim.SECTION} end\n"
    assert sim.sections(log, ["a", "b"]) == {"a": "x = 1", "b": "y = 2"}


def test_section_missing_refused():
    with pytest.raises(sim.SimulationError, match="before b"):
        sim.sections(f"{sim.SECTION} a\nx = 1\n{sim.SECTION} end\n", ["a", "b"])


def test_run_without_end_refused():
    with pytest.raises(sim.SimulationError, match="its end"):
        sim.sections(f"{sim.SECTION} a\nx = 1\n", ["a"])


def test_driver_sources_in_order():
    lines = sim.driver_text(["first", "second"]).splitlines()
    assert lines.index("source first.cir") < lines.index("source second.cir")
    assert lines[-3] == f"echo {sim.SECTION} end"


# -----------------------------------------------------------------------------
# Cut decks
# -----------------------------------------------------------------------------
def test_point_deck_stops_at_the_transient():
    text = sim.point_deck((BENCHES / "reson_op.sp").read_text())
    assert "\nop\n" in text and "\ntran " not in text
    assert "print startup_branch_pct" in text


def test_point_deck_probes_the_startup_branch(corner_includes):
    """The start-up group is added before lugsize.benches.probe writes the probes."""
    texts = sim.deck_texts(("reson_point",), CELLS, BENCHES, "tt", corner_includes["tt"].parent)
    lines = texts["reson_point"].splitlines()
    startup = next(line for line in lines if line.startswith("let startup_a = "))
    assert "@m.xdut.xbias.xms3." in startup and "@m.xdut.xbias.xms1." in startup
    assert lines.index(startup) < lines.index("print startup_branch_pct")
    assert not any(line.startswith("tran ") for line in lines)


def test_point_deck_without_startup_branch_refused(tmp_path, corner_includes):
    import re
    import shutil
    folder = tmp_path / "cells"
    shutil.copytree(ROOT / "cells", folder)
    (folder / "bias.spice").write_text(re.sub(r"(?m)^XMS\d.*\n", "", (folder / "bias.spice").read_text()))
    with pytest.raises(bench.BenchError, match="startup_a"):
        sim.deck_texts(("reson_point",), sorted(folder.glob("*.spice")), BENCHES, "tt", corner_includes["tt"].parent)


def test_ring_deck_drops_the_ramp():
    text = sim.ring_deck((BENCHES / "reson_tran.sp").read_text())
    assert "print q_ring" in text and "ramp_error_pct" not in text


def test_deck_without_control_refused():
    with pytest.raises(sim.SimulationError, match="control"):
        sim.point_deck("* title\nR1 a 0 1\n.end\n")


# -----------------------------------------------------------------------------
# Reading
# -----------------------------------------------------------------------------
def test_error_line_refused():
    with pytest.raises(sim.SimulationError, match="reson_ac"):
        sim.read("reson_ac", "Error: no such vector\nq = 1", "print q\n")


def test_missing_figure_refused():
    with pytest.raises(sim.SimulationError, match="q"):
        sim.read("reson_ac", "f0_mhz = 5", "print f0_mhz\nprint q\n")


def test_one_process_reads_as_the_plain_runner(tmp_path, corner_includes):
    """Second simulation: the same benches through bench.simulate."""
    sim.prepare_environment(tmp_path / "environment")
    folder = corner_includes["tt"].parent
    texts = sim.deck_texts(("ota1_ac", "reson_ac"), CELLS, BENCHES, "tt", folder)
    found = sim.run_corner(texts, tmp_path / "run")
    for name in ("ota1_ac", "reson_ac"):
        plain = bench.simulate(BENCHES / f"{name}.sp", CELLS, "tt", tmp_path / f"plain_{name}")
        for figure in bench.printed_names(BENCHES / f"{name}.sp"):
            assert found[name][figure] == pytest.approx(plain[figure], rel=1e-6), (name, figure)


def test_command_benches_take_the_candidates_bias(tmp_path, corner_includes):
    """The CMFB and op decks hold the bias cell of the candidate's folder."""
    import shutil
    folder = tmp_path / "cells"
    shutil.copytree(ROOT / "cells", folder)
    text = (folder / "bias.spice").read_text().replace(".subckt bias VDD VSS IBIAS1 IBIAS2 RB",
                                                          ".subckt bias VDD VSS IBIAS1 IBIAS2 RB\n* candidate marker")
    (folder / "bias.spice").write_text(text)
    cells = sorted(folder.glob("*.spice"))
    texts = sim.deck_texts(("ota1_cm", "ota1_op"), cells, BENCHES, "tt", corner_includes["tt"].parent)
    assert all("* candidate marker" in text for text in texts.values())
