# =============================================================================
# tests/benches/test_sim.py
# Candidate runner: sections, composed decks, stage plans, one process
# =============================================================================
"""The optimiser's runner splits one ngspice log into its benches, composes
the committed benches whole, runs reson_start at the signed-off corners only,
refuses a section with an error or a missing figure, and reads the same
figures as the plain runner."""

from pathlib import Path

import pytest

from lugsize.benches import bench, probe, sim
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
# Composed decks
# -----------------------------------------------------------------------------
def body(name):
    """A committed bench's lines after its title."""
    return (BENCHES / f"{name}.sp").read_text().splitlines()[1:]


def test_op_deck_probes_the_startup_branch(corner_includes):
    """reson_op is the committed bench whole, its start-up group written by lugsize.benches.probe."""
    texts = sim.deck_texts(("reson_op",), CELLS, BENCHES, "tt", corner_includes["tt"].parent)
    lines = texts["reson_op"].splitlines()
    startup = next(line for line in lines if line.startswith("let startup_a = "))
    assert "@m.xdut.xbias.xms3." in startup and "@m.xdut.xbias.xms1." in startup
    assert lines.index("op") < lines.index(startup) < lines.index("print startup_branch_pct")
    assert not any(line.startswith("tran ") for line in lines)


def test_ring_down_deck_is_the_committed_bench(corner_includes):
    texts = sim.deck_texts(("reson_tran",), CELLS, BENCHES, "tt", corner_includes["tt"].parent)
    assert texts["reson_tran"].endswith("\n".join(body("reson_tran")) + "\n")
    assert "print q_ring" in texts["reson_tran"] and "ramp_error_pct" not in texts["reson_tran"]


def test_start_deck_holds_both_cases(corner_includes):
    texts = sim.deck_texts(("reson_start",), CELLS, BENCHES, "tt", corner_includes["tt"].parent)
    lines = texts["reson_start"].splitlines()
    assert lines.index("print ramp_error_pct") < lines.index("reset") < lines.index("print start_error_pct")
    assert [line for line in lines if line.startswith("save @m.xdut.")] and "* probe save" not in lines
    assert len([line for line in lines if line.startswith("tran ")]) == 2


def test_start_deck_runs_without_startup_branch(tmp_path, corner_includes):
    """reson_start names no start-up device; reson_op, which reads the branch, is refused without it."""
    import re
    import shutil
    folder = tmp_path / "cells"
    shutil.copytree(ROOT / "cells", folder)
    (folder / "bias.spice").write_text(re.sub(r"(?m)^XMS\d.*\n", "", (folder / "bias.spice").read_text()))
    cells = sorted(folder.glob("*.spice"))
    assert sim.deck_texts(("reson_start",), cells, BENCHES, "tt", corner_includes["tt"].parent)
    with pytest.raises(bench.BenchError, match="startup_a"):
        sim.deck_texts(("reson_op",), cells, BENCHES, "tt", corner_includes["tt"].parent)


def test_missing_bench_refused(tmp_path, corner_includes):
    with pytest.raises(bench.BenchError, match="reson_start.sp: no bench"):
        sim.deck_texts(("reson_start",), CELLS, tmp_path, "tt", corner_includes["tt"].parent)


# -----------------------------------------------------------------------------
# Stage plans
# -----------------------------------------------------------------------------
CORNERS    = ("tt", "ss", "ff")
CONDITIONS = ("low_hot", "tt_at_m40")


@pytest.fixture
def planned(monkeypatch, tmp_path):
    """{stage: {condition: bench names}} that run_stage asks for, with no ngspice run."""
    asked = {}

    def deck_texts(names, cells, benches, corner, model_folder):
        return {name: "" for name in names}

    def run_corner(texts, folder):
        stage, _, name = Path(folder).name.partition("_")
        asked.setdefault(stage, {})[name] = tuple(texts)
        return {bench: {} for bench in texts}
    monkeypatch.setattr(sim, "deck_texts", deck_texts)
    monkeypatch.setattr(sim, "run_corner", run_corner)
    folders = {name: tmp_path for name in CORNERS + CONDITIONS}
    for stage in ("ac", "transient", "final"):
        sim.run_stage(stage, CELLS, BENCHES, tmp_path, CORNERS, CONDITIONS, folders)
    return asked


@pytest.mark.parametrize("stage", ["transient", "final"])
def test_start_bench_runs_at_the_corners_only(planned, stage):
    assert all("reson_start" in planned[stage][name] for name in CORNERS)
    assert not any("reson_start" in planned[stage][name] for name in CONDITIONS)


def test_ac_stage_reads_the_op_everywhere_and_no_start(planned):
    assert all("reson_op" in names and "reson_start" not in names for names in planned["ac"].values())
    assert set(planned["ac"]) == set(CORNERS + CONDITIONS)


def test_ring_down_runs_at_every_condition(planned):
    assert all("reson_tran" in planned["transient"][name] for name in CORNERS + CONDITIONS)


def test_unknown_stage_refused(tmp_path):
    with pytest.raises(sim.SimulationError, match="no stage ring"):
        sim.run_stage("ring", CELLS, BENCHES, tmp_path, CORNERS, CONDITIONS, {})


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


def test_start_after_the_op_in_one_process_reads_as_alone(tmp_path, corner_includes):
    """After reson_op in one process, as at a corner, against a run alone.

    reson_start reads its op back as plot op1 and resets between its cases.
    """
    sim.prepare_environment(tmp_path / "environment")
    folder = corner_includes["tt"].parent
    texts = sim.deck_texts(("reson_op", "reson_start"), CELLS, BENCHES, "tt", folder)
    found = sim.run_corner(texts, tmp_path / "run")["reson_start"]
    text = bench.compose(BENCHES / "reson_start.sp", CELLS, "tt", folder, probes=probe.written)
    alone = bench.figures(bench.run_deck(text, tmp_path / "alone"), ["ramp_error_pct", "start_error_pct"])
    for figure in ("ramp_error_pct", "start_error_pct"):
        assert found[figure] == pytest.approx(alone[figure], rel=1e-6, abs=1e-9), figure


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
