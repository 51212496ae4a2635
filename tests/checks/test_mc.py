# =============================================================================
# tests/checks/test_mc.py
# Mismatch samples: reading values.csv, statistics, histograms
# =============================================================================
import math
import shutil

import pytest

from lugsize.checks import mc
from conftest import ROOT

CASE     = ROOT / "tests" / "fixtures" / "mc_run"
F0       = (5.0530802417, 5.0429832693, 5.0538930349)
Q        = (33.178465146, 37.584558228, 39.5936592)
CONTEXT  = {"make": "make mc N=3", "module": "python -m lugsize.checks.mc --samples 3", "command": "signoff sim ...",
            "version": "signoff 1.6c", "corner": "tt: process tt, 1.2 V, 27 C", "day": "2026-01-01"}


@pytest.fixture
def run(tmp_path):
    """The captured three-sample values.csv laid out as signoff sim's folder."""
    folder = tmp_path / "run"
    (folder / "spec").mkdir(parents=True)
    shutil.copy(CASE / "values.csv", folder / "spec" / "values.csv")
    return folder


def values(run):
    return run / "spec" / "values.csv"


def edit(path, old, new):
    text = path.read_text()
    assert old in text, f"{old!r} not in {path}"
    path.write_text(text.replace(old, new))


def figures(read, row):
    return [sample[row] for sample in read.samples]


# -----------------------------------------------------------------------------
# Reading the captured values
# -----------------------------------------------------------------------------
def test_captured_values_read(run):
    read = mc.read(run, 3)
    assert figures(read, "f0_mc") == list(F0)
    assert figures(read, "q_mc") == list(Q)
    assert read.nominal == {"f0": 5.0344730934, "q": 44.596666578}
    assert read.netlist == "schematic"


def test_samples_read_by_number_not_by_line_order(run):
    text = values(run).read_text().splitlines(keepends=True)
    values(run).write_text(text[0] + "".join(reversed(text[1:])))
    assert figures(mc.read(run, 3), "f0_mc") == list(F0)


@pytest.mark.parametrize("count", [2, 4])
def test_sample_count_other_than_run_refused(run, count):
    with pytest.raises(mc.MonteCarloError, match=r"samples \[1, 2, 3\], not 1 to"):
        mc.read(run, count)


def test_missing_values_refused(run):
    values(run).unlink()
    with pytest.raises(mc.MonteCarloError, match="no values"):
        mc.read(run, 3)


def test_values_without_a_sample_refused(run):
    edit(values(run), "f0_mc,tt sample 2,5.0429832693,MHz,schematic\n", "")
    with pytest.raises(mc.MonteCarloError, match=r"f0_mc of samples \[1, 3\]"):
        mc.read(run, 3)


@pytest.mark.parametrize("second", ["37.584558228", "37.6"])
def test_sample_listed_twice_refused(run, second):
    edit(values(run), "q_mc,tt sample 3,", f"q_mc,tt sample 2,{second},,schematic\nq_mc,tt sample 3,")
    with pytest.raises(mc.MonteCarloError, match="listed twice"):
        mc.read(run, 3)


@pytest.mark.parametrize("row", ["f0", "q"])
def test_values_without_nominal_refused(run, row):
    text = "\n".join(line for line in values(run).read_text().splitlines() if not line.startswith(f"{row},tt,"))
    values(run).write_text(text + "\n")
    with pytest.raises(mc.MonteCarloError, match=f"0 nominal values of {row}"):
        mc.read(run, 3)


@pytest.mark.parametrize("garbled", ["5.053x", "5.05.3", "nan", "inf", "1e999", "5,053", "", "5.05 MHz"])
def test_garbled_value_refused(run, garbled):
    edit(values(run), "f0_mc,tt sample 1,5.0530802417,", f'f0_mc,tt sample 1,"{garbled}",')
    with pytest.raises(mc.MonteCarloError, match="sample 1.*not one finite number"):
        mc.read(run, 3)


def test_garbled_where_refused(run):
    edit(values(run), "q_mc,tt sample 2,", "q_mc,tt sample two,")
    with pytest.raises(mc.MonteCarloError, match="not a sample at tt"):
        mc.read(run, 3)


def test_nominal_at_another_corner_refused(run):
    edit(values(run), "f0,tt,", "f0,ss,")
    with pytest.raises(mc.MonteCarloError, match="not the nominal run at tt"):
        mc.read(run, 3)


def test_truncated_line_refused(run):
    edit(values(run), "q_mc,tt sample 1,33.178465146,,schematic", "q_mc,tt sample 1")
    with pytest.raises(mc.MonteCarloError, match="not one finite number"):
        mc.read(run, 3)


def test_values_without_columns_refused(run):
    edit(values(run), "row,where,value,unit,netlist", "row,where,unit,netlist")
    with pytest.raises(mc.MonteCarloError, match="columns"):
        mc.read(run, 3)


def test_mixed_netlist_column_refused(run):
    edit(values(run), "q_mc,tt sample 1,33.178465146,,schematic", "q_mc,tt sample 1,33.178465146,,layout")
    with pytest.raises(mc.MonteCarloError, match="netlist column"):
        mc.read(run, 3)


def test_extracted_run_named_extracted(run):
    edit(values(run), ",schematic", ",layout")
    read = mc.read(run, 3)
    assert read.netlist == "layout"
    text = mc.document(read, spreads(read), histograms(read), CONTEXT)
    assert "| Netlist    | extracted (values.csv netlist column: layout) |" in text


def test_rows_left_out_are_not_read(run):
    edit(values(run), "f0_corners,tt,5.0344730934", "f0_corners,ss,garbled")
    assert figures(mc.read(run, 3), "q_mc") == list(Q)


# -----------------------------------------------------------------------------
# Statistics and histograms
# -----------------------------------------------------------------------------
def spreads(read):
    return {figure.row: mc.spread(figures(read, figure.row)) for figure in mc.FIGURES}


def histograms(read, count=mc.BINS):
    return {figure.row: mc.bins(figures(read, figure.row), count) for figure in mc.FIGURES}


@pytest.mark.parametrize("found", [[1.0, 2.0, 3.0, 4.0], [4.0, 1.0, 3.0, 2.0]])
def test_spread_by_hand(found):
    stats = mc.spread(found)
    assert stats.mean == 2.5
    assert stats.sigma == pytest.approx(math.sqrt(5 / 3), rel=1e-12)
    assert (stats.least, stats.greatest) == (1.0, 4.0)


def test_spread_of_one_value_refused():
    with pytest.raises(mc.MonteCarloError, match="no sigma"):
        mc.spread([5.0])


@pytest.mark.parametrize("found", [[0.0, 1.0, 2.0, 3.0, 4.0, 10.0], [10.0, 4.0, 3.0, 2.0, 1.0, 0.0]])
def test_bins_by_hand(found):
    # width 2: [0,2) holds 0 and 1, [2,4) 2 and 3, [4,6) 4, [8,10] 10
    assert mc.bins(found, 5) == [(0.0, 2.0, 2), (2.0, 4.0, 2), (4.0, 6.0, 1), (6.0, 8.0, 0), (8.0, 10.0, 1)]


def test_histogram_of_captured_samples_by_hand(run):
    # f0: least 5.04298, greatest 5.05389, width 0.00546, sample 2 low, 1 and 3 high
    # q: least 33.18, greatest 39.59, width 3.21, sample 1 low, 2 and 3 high
    found = histograms(mc.read(run, 3), 2)
    assert [count for _, _, count in found["f0_mc"]] == [1, 2]
    assert [count for _, _, count in found["q_mc"]] == [1, 2]
    assert found["f0_mc"][-1][1] == max(F0)


def test_histogram_counts_every_sample(run):
    read = mc.read(run, 3)
    for rows in histograms(read).values():
        assert sum(count for _, _, count in rows) == len(read.samples)


def test_bins_of_equal_values_refused():
    with pytest.raises(mc.MonteCarloError, match="mismatch did not act"):
        mc.bins([5.0, 5.0, 5.0])


def test_corner_described_from_limits():
    assert mc.corner() == "tt: process tt, 1.2 V, 27 C"


def test_unknown_corner_refused():
    with pytest.raises(mc.MonteCarloError, match="corner"):
        mc.corner("nocorner")


# -----------------------------------------------------------------------------
# Document and command
# -----------------------------------------------------------------------------
def test_document_draws_the_samples_and_judges_none(run):
    read = mc.read(run, 3)
    text = mc.document(read, spreads(read), histograms(read), CONTEXT)
    assert "generated by lugsize.checks.mc (make mc N=3)" in text
    assert "| f0 (MHz) | f0_mc |   5.0500 |" in text
    assert "|      2 |   5.0430 |    37.6 |" in text
    assert "judges none of them" in " ".join(text.split())
    assert "Limit" not in text and "Holds" not in text
    counts = [int(line.split("|")[2]) for line in text.splitlines() if line.startswith("| [")]
    assert counts and sum(counts) == 2 * len(read.samples)


def test_main_writes_document_and_plot(run, tmp_path, monkeypatch):
    monkeypatch.setattr(mc, "simulate", lambda samples, jobs, folder: (0, ""))
    monkeypatch.setattr(mc, "version", lambda: "signoff 1.6c")
    document, plot = tmp_path / "mc.md", tmp_path / "mc.png"
    code = mc.main(["--samples", "3", "--run", str(run), "--doc", str(document), "--plot", str(plot)])
    assert code == 0
    assert "| Samples    | 3 |" in document.read_text()
    assert plot.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_main_passes_on_a_missed_row(run, tmp_path, monkeypatch):
    monkeypatch.setattr(mc, "simulate", lambda samples, jobs, folder: (1, ""))
    monkeypatch.setattr(mc, "version", lambda: "signoff 1.6c")
    document, plot = tmp_path / "mc.md", tmp_path / "mc.png"
    assert mc.main(["--samples", "3", "--run", str(run), "--doc", str(document), "--plot", str(plot)]) == 1
    assert document.is_file()


def test_main_refuses_signoff_error(run, tmp_path, monkeypatch):
    monkeypatch.setattr(mc, "simulate", lambda samples, jobs, folder: (2, "SIGNOFF ERROR: no bench\n"))
    monkeypatch.setattr(mc, "version", lambda: "signoff 1.6c")
    document = tmp_path / "mc.md"
    assert mc.main(["--samples", "3", "--run", str(run), "--doc", str(document)]) == 1
    assert not document.exists()


def test_main_refuses_garbled_values(run, tmp_path, monkeypatch):
    monkeypatch.setattr(mc, "simulate", lambda samples, jobs, folder: (0, ""))
    monkeypatch.setattr(mc, "version", lambda: "signoff 1.6c")
    edit(values(run), "q_mc,tt sample 3,39.5936592", "q_mc,tt sample 3,none")
    document = tmp_path / "mc.md"
    assert mc.main(["--samples", "3", "--run", str(run), "--doc", str(document)]) == 1
    assert not document.exists()


def test_main_refuses_one_sample():
    assert mc.main(["--samples", "1"]) == 2


def test_missing_signoff_refused(tmp_path, monkeypatch):
    def absent(*arguments, **options):
        raise FileNotFoundError("signoff")
    monkeypatch.setattr(mc.subprocess, "run", absent)
    with pytest.raises(mc.MonteCarloError, match="signoff"):
        mc.simulate(3, 1, tmp_path / "run", tmp_path / "sim.log")
    with pytest.raises(mc.MonteCarloError, match="signoff"):
        mc.version()
