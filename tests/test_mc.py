# =============================================================================
# tests/test_mc.py
# Mismatch samples: reading, statistics, bins, limits
# =============================================================================
import math
import re
import shutil

import pytest

from lugsize import mc
from conftest import ROOT

CASE     = ROOT / "tests" / "cases" / "mc_run"
RUNS     = ("tt", "tt_sample_1", "tt_sample_2", "tt_sample_3")
F0       = (5.0530802417, 5.0429832693, 5.0538930349)
Q        = (33.178465146, 37.584558228, 39.5936592)
BOUNDS   = {"f0_mc":    mc.Limit("f0_mc", "reson_ac.f0_mhz", 4.85, 5.15, samples=40),
            "q_mc":     mc.Limit("q_mc", "reson_ac.q", minimum=20, samples=40),
            "f0_sigma": mc.Limit("f0_sigma", "reson_ac.f0_mhz", maximum=0.01, stretch=True, samples=40)}


@pytest.fixture
def run(tmp_path):
    """The captured three-sample run laid out as signoff sim's folder."""
    folder = tmp_path / "run"
    (folder / "spec").mkdir(parents=True)
    shutil.copy(CASE / "values.csv", folder / "spec" / "values.csv")
    for name in RUNS:
        shutil.copytree(CASE / name, folder / "spec" / "reson_ac" / name)
    return folder


def output():
    return (CASE / "stdout.txt").read_text()


def edit(path, old, new):
    text = path.read_text()
    assert old in text, f"{old!r} not in {path}"
    path.write_text(text.replace(old, new))


def sample_log(run, number):
    return run / "spec" / "reson_ac" / f"tt_sample_{number}" / "run.log"


def made_run(values):
    """A Run of (f0, q) pairs, seeds equal to sample numbers."""
    return mc.Run([mc.Sample(number, number, {"f0_mhz": f0, "q": q})
                   for number, (f0, q) in enumerate(values, start=1)],
                  {"f0_mhz": 5.0, "q": 40.0}, "schematic", "schematic of resonator")


# -----------------------------------------------------------------------------
# Reading the captured run
# -----------------------------------------------------------------------------
def test_captured_run_read(run):
    read = mc.collect(run, output(), 3)
    assert [sample.seed for sample in read.samples] == [1, 2, 3]
    assert [sample.values["f0_mhz"] for sample in read.samples] == list(F0)
    assert [sample.values["q"] for sample in read.samples] == list(Q)
    assert read.nominal == {"f0_mhz": 5.0344730934, "q": 44.596666578}
    assert read.netlist == "schematic"
    assert read.judged == "schematic of resonator"


@pytest.mark.parametrize("count", [2, 4])
def test_sample_count_other_than_run_refused(run, count):
    with pytest.raises(mc.MonteCarloError, match="sample folders"):
        mc.collect(run, output(), count)


def test_missing_sample_folder_refused(run):
    shutil.rmtree(run / "spec" / "reson_ac" / "tt_sample_2")
    with pytest.raises(mc.MonteCarloError, match=r"sample folders \[1, 3\]"):
        mc.collect(run, output(), 3)


@pytest.mark.parametrize("name", ["run.log", "run.sp"])
def test_missing_log_or_deck_refused(run, name):
    (run / "spec" / "reson_ac" / "tt_sample_3" / name).unlink()
    with pytest.raises(mc.MonteCarloError, match="missing"):
        mc.collect(run, output(), 3)


def test_missing_nominal_run_refused(run):
    shutil.rmtree(run / "spec" / "reson_ac" / "tt")
    with pytest.raises(mc.MonteCarloError, match="missing"):
        mc.collect(run, output(), 3)


# -----------------------------------------------------------------------------
# A sample with no figure or a garbled one
# -----------------------------------------------------------------------------
def test_sample_with_no_q_refused(run):
    edit(sample_log(run, 2), "q = 3.7584558228e+01\n", "")
    with pytest.raises(mc.MonteCarloError, match=r"sample 2 .*no line 'q = number'"):
        mc.collect(run, output(), 3)


def test_sample_with_failed_measure_refused(run):
    edit(sample_log(run, 1), "f0_mhz = 5.0530802417e+00", "f0_mhz = failed")
    with pytest.raises(mc.MonteCarloError, match="sample 1 .*not one finite number"):
        mc.collect(run, output(), 3)


@pytest.mark.parametrize("garbled", ["5.05.3", "nan", "inf", "1e999", "5,053", "5_053", "", "5.05 MHz"])
def test_garbled_value_refused(garbled):
    with pytest.raises(mc.MonteCarloError, match="not one finite number"):
        mc.figure(f"f0_mhz = {garbled}\n", "f0_mhz", "here")


def test_garbled_value_in_captured_log_refused(run):
    edit(sample_log(run, 3), "f0_mhz = 5.0538930349e+00", "f0_mhz = 5.05389303.49e+00")
    with pytest.raises(mc.MonteCarloError, match="sample 3"):
        mc.collect(run, output(), 3)


def test_figure_printed_twice_alike_read_once():
    assert mc.figure("q = 4.0e+01\nq = 40\n", "q", "here") == 40.0


def test_figure_printed_twice_unalike_refused():
    with pytest.raises(mc.MonteCarloError, match="different values"):
        mc.figure("q = 40\nq = 41\n", "q", "here")


def test_figure_name_matched_whole():
    with pytest.raises(mc.MonteCarloError, match="no line"):
        mc.figure("q_ring = 40\nqq = 41\n", "q", "here")


def test_negative_q_read_with_its_sign():
    assert mc.figure("q = -3.5e+01\n", "q", "here") == -35.0


# -----------------------------------------------------------------------------
# Seeds, values.csv and the printed output
# -----------------------------------------------------------------------------
def test_deck_without_seed_refused(run):
    edit(run / "spec" / "reson_ac" / "tt_sample_2" / "run.sp", ".option seed=2", "* no seed")
    with pytest.raises(mc.MonteCarloError, match="sets 0 seeds"):
        mc.collect(run, output(), 3)


def test_deck_without_mismatch_refused(run):
    edit(run / "spec" / "reson_ac" / "tt_sample_1" / "run.sp", ".param MC_MM_SWITCH=1", ".param MC_MM_SWITCH=0")
    with pytest.raises(mc.MonteCarloError, match="mismatch on"):
        mc.collect(run, output(), 3)


def test_shared_seed_refused(run):
    edit(run / "spec" / "reson_ac" / "tt_sample_3" / "run.sp", ".option seed=3", ".option seed=1")
    with pytest.raises(mc.MonteCarloError, match="share seeds"):
        mc.collect(run, output(), 3)


def test_missing_values_refused(run):
    (run / "spec" / "values.csv").unlink()
    with pytest.raises(mc.MonteCarloError, match="no values"):
        mc.collect(run, output(), 3)


def test_values_disagreeing_with_log_refused(run):
    # one unit of the tenth printed digit
    edit(run / "spec" / "values.csv", "q_mc,tt sample 2,37.584558228", "q_mc,tt sample 2,37.584558229")
    with pytest.raises(mc.MonteCarloError, match="sample 2: q"):
        mc.collect(run, output(), 3)


def test_values_without_a_sample_refused(run):
    edit(run / "spec" / "values.csv", "f0_mc,tt sample 3,5.0538930349,MHz,schematic\n", "")
    with pytest.raises(mc.MonteCarloError, match="no f0_mc of sample 3"):
        mc.collect(run, output(), 3)


def test_garbled_values_row_refused(run):
    edit(run / "spec" / "values.csv", "f0_mc,tt sample 1,5.0530802417", "f0_mc,tt sample 1,5.053x")
    with pytest.raises(mc.MonteCarloError, match="not read"):
        mc.collect(run, output(), 3)


def test_mixed_netlist_column_refused(run):
    edit(run / "spec" / "values.csv", "q_mc,tt sample 1,33.178465146,,schematic", "q_mc,tt sample 1,33.178465146,,layout")
    with pytest.raises(mc.MonteCarloError, match="netlist column"):
        mc.collect(run, output(), 3)


def test_extracted_run_named_extracted(run):
    edit(run / "spec" / "values.csv", ",schematic", ",layout")
    text = output().replace("Schematic of resonator;", "Extracted netlists;")
    read = mc.collect(run, text, 3)
    assert (read.netlist, read.judged) == ("layout", "extracted netlists")


def test_netlist_words_disagreeing_refused(run):
    text = output().replace("Schematic of resonator;", "Extracted netlists;")
    with pytest.raises(mc.MonteCarloError, match="values.csv says schematic"):
        mc.collect(run, text, 3)


def test_failed_runs_in_output_refused(run):
    text = re.sub(r"(?m)^reson_ac tt mismatch: .*$",
                  "reson_ac tt mismatch: 1 of 3 runs failed: ngspice error; see run.log", output())
    with pytest.raises(mc.MonteCarloError, match="runs failed"):
        mc.collect(run, text, 3)


def test_output_without_mismatch_line_refused(run):
    text = re.sub(r"(?m)^reson_ac tt mismatch: .*\n", "", output())
    with pytest.raises(mc.MonteCarloError, match="0 mismatch summaries"):
        mc.collect(run, text, 3)


@pytest.mark.parametrize("text", ["", "SIGNOFF ERROR: no such bench\n"])
def test_output_without_netlist_line_refused(run, text):
    with pytest.raises(mc.MonteCarloError):
        mc.collect(run, text, 3)


def test_truncated_output_refused(run):
    text = output().rsplit("Not a sign-off.", 1)[0]
    with pytest.raises(mc.MonteCarloError, match="last line"):
        mc.collect(run, text, 3)


# -----------------------------------------------------------------------------
# Statistics and bins
# -----------------------------------------------------------------------------
@pytest.mark.parametrize("values", [[1.0, 2.0, 3.0, 4.0], [4.0, 1.0, 3.0, 2.0]])
def test_spread_by_hand(values):
    found = mc.spread(values)
    assert found.mean == 2.5
    assert found.sigma == pytest.approx(math.sqrt(5 / 3), rel=1e-12)
    assert (found.least, found.greatest) == (1.0, 4.0)


def test_spread_of_one_value_refused():
    with pytest.raises(mc.MonteCarloError, match="no sigma"):
        mc.spread([5.0])


@pytest.mark.parametrize("values", [[0.0, 1.0, 2.0, 3.0, 4.0, 10.0], [10.0, 4.0, 3.0, 2.0, 1.0, 0.0]])
def test_bins_by_hand(values):
    # width 2: [0,2) holds 0 and 1, [2,4) 2 and 3, [4,6) 4, [8,10] 10
    assert mc.bins(values, 5) == [(0.0, 2.0, 2), (2.0, 4.0, 2), (4.0, 6.0, 1), (6.0, 8.0, 0), (8.0, 10.0, 1)]


def test_bins_of_captured_samples_by_hand():
    # least 5.04298, greatest 5.05389, width 0.00546: sample 2 low, 1 and 3 high
    rows = mc.bins(list(F0), 2)
    assert [count for _, _, count in rows] == [1, 2]
    assert rows[-1][1] == max(F0)


def test_bins_of_equal_values_refused():
    with pytest.raises(mc.MonteCarloError, match="mismatch did not act"):
        mc.bins([5.0, 5.0, 5.0])


def test_bins_count_every_value():
    values = [5.0 + 0.001 * (index * 7 % 40) for index in range(40)]
    assert sum(count for _, _, count in mc.bins(values)) == 40


# -----------------------------------------------------------------------------
# Limits
# -----------------------------------------------------------------------------
def test_limits_from_locked_file():
    found = mc.limits()
    assert (found["f0_mc"].minimum, found["f0_mc"].maximum, found["f0_mc"].samples) == (4.85, 5.15, 40)
    assert (found["q_mc"].minimum, found["q_mc"].maximum) == (20, None)
    assert (found["f0_sigma"].maximum, found["f0_sigma"].stretch) == (0.01, True)


@pytest.mark.parametrize("value, holds", [(4.85, True), (4.8499, False), (5.15, True), (5.1501, False)])
def test_f0_limit_just_past_each_bound(value, holds):
    assert BOUNDS["f0_mc"].holds(value) is holds


@pytest.mark.parametrize("value, holds", [(20.0, True), (19.999, False), (-40.0, False)])
def test_q_limit_just_past_its_bound(value, holds):
    assert BOUNDS["q_mc"].holds(value) is holds


@pytest.mark.parametrize("order", [1, -1])
def test_misses_name_the_samples_past_a_bound(order):
    values = [(5.0, 40.0), (5.1501, 40.0), (5.0, 19.999), (4.8499, 40.0)][::order]
    found = mc.misses(made_run(values), BOUNDS)
    past_f0 = [number for number, (f0, _) in enumerate(values, start=1) if f0 in (5.1501, 4.8499)]
    past_q = [number for number, (_, q) in enumerate(values, start=1) if q == 19.999]
    assert found == {"f0_mc": past_f0, "q_mc": past_q}


def test_limits_file_without_row_refused(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[spec]]\nname = "f0_mc"\nfigure = "reson_ac.f0_mhz"\nmin = 4.85\n')
    with pytest.raises(mc.MonteCarloError, match="no \\[\\[spec\\]\\] row q_mc"):
        mc.limits(path)


def test_limits_row_of_other_figure_refused(tmp_path):
    text = (ROOT / "signoff" / "resonator.limits.toml").read_text()
    path = tmp_path / "limits.toml"
    path.write_text(text.replace('name = "q_mc"\nfigure = "reson_ac.q"', 'name = "q_mc"\nfigure = "reson_tran.q_ring"'))
    with pytest.raises(mc.MonteCarloError, match="q_mc judges"):
        mc.limits(path)


def test_spread_row_without_max_refused(tmp_path):
    text = (ROOT / "signoff" / "resonator.limits.toml").read_text()
    path = tmp_path / "limits.toml"
    path.write_text(text.replace("max = 0.01\n", "min = 0.0\n"))
    with pytest.raises(mc.MonteCarloError, match="f0_sigma has no max"):
        mc.limits(path)


def test_corner_described_from_limits():
    assert mc.corner() == "tt: process tt, 1.2 V, 27 C"


@pytest.mark.parametrize("text", ["", '[[corner]]\nname = "tt"\n'])
def test_missing_corner_refused(tmp_path, text):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(mc.MonteCarloError, match="corner"):
        mc.corner("tt", path)


@pytest.mark.parametrize("text", [None, "[[spec]\nname = 1\n"])
def test_missing_or_garbled_limits_refused(tmp_path, text):
    path = tmp_path / "limits.toml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(mc.MonteCarloError):
        mc.limits(path)


# -----------------------------------------------------------------------------
# Document and command
# -----------------------------------------------------------------------------
CONTEXT = {"make": "make mc N=4", "module": "python -m lugsize.mc --samples 4", "command": "signoff sim ...",
           "version": "signoff 1.6c", "corner": "tt: process tt, 1.2 V, 27 C", "day": "2026-01-01"}


def test_document_names_run_and_misses():
    read = made_run([(5.0, 40.0), (5.1501, 40.0), (5.0, 19.999), (5.02, 45.0)])
    values = {name: [sample.values[name] for sample in read.samples] for name in ("f0_mhz", "q")}
    text = mc.document(read, BOUNDS, {name: mc.spread(found) for name, found in values.items()},
                       {name: mc.bins(found) for name, found in values.items()}, CONTEXT)
    assert "generated by lugsize.mc (make mc N=4)" in text
    assert "| Netlist judged | schematic (signoff sim: schematic of resonator) |" in text
    assert "sample k draws ngspice seed k (1 to 4)" in text
    assert re.search(r"\| f0 \(MHz\) \| f0_mc \| 4.85 to 5.15 MHz .*\| 3 of 4 +\|", text)
    assert re.search(r"\| q +\| q_mc +\| >= 20 .*\| 3 of 4 +\|", text)
    words = " ".join(text.split())
    assert "Samples 2 miss the row f0_mc." in words and "Samples 3 miss the row q_mc." in words


def test_seed_rule_lists_other_seeds():
    read = [mc.Sample(1, 10001, {}), mc.Sample(2, 10002, {})]
    assert mc.seed_rule(read) == "as read from each sample's deck: 10001, 10002"


def test_main_writes_document_and_plot(run, tmp_path, monkeypatch):
    monkeypatch.setattr(mc, "simulate", lambda samples, jobs, folder: (0, output()))
    monkeypatch.setattr(mc, "version", lambda: "signoff 1.6c")
    document, plot = tmp_path / "mc.md", tmp_path / "mc.png"
    code = mc.main(["--samples", "3", "--run", str(run), "--doc", str(document), "--plot", str(plot)])
    assert code == 0
    assert "| Samples        | 3 |" in document.read_text()
    assert plot.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_main_refuses_signoff_error(run, tmp_path, monkeypatch):
    monkeypatch.setattr(mc, "simulate", lambda samples, jobs, folder: (2, "SIGNOFF ERROR: no bench\n"))
    monkeypatch.setattr(mc, "version", lambda: "signoff 1.6c")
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


def test_figure_without_value_in_summary_refused(run):
    text = output().replace("q=33.178..39.594(sigma 3.28)", "q=none")
    with pytest.raises(mc.MonteCarloError, match="q=none"):
        mc.collect(run, text, 3)
