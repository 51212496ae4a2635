# =============================================================================
# tests/test_datasheet.py
# Datasheet results table: sources, refusals, markers
# =============================================================================
import json

import pytest

from lugsize import datasheet, record
from conftest import ROOT

CORNERS = ["tt", "ss", "ff"]
HEADER  = "row,where,value,unit,netlist\n"


def run_folder(tmp_path, rows, report=None):
    (tmp_path / "spec").mkdir(parents=True, exist_ok=True)
    (tmp_path / "spec" / "values.csv").write_text(HEADER + "".join(f"{row}\n" for row in rows))
    (tmp_path / "report.json").write_text(json.dumps(report or {"version": "1.6c", "verdict": "OPEN"}))
    return tmp_path


def every_figure(value):
    return {(row.format(n=number), corner): value
            for number in (1, 2) for row, _, _, _ in datasheet.ROWS for corner in CORNERS}


# -----------------------------------------------------------------------------
# Sources
# -----------------------------------------------------------------------------
def test_extracted_reads_layout_rows_only(tmp_path):
    run = run_folder(tmp_path, ["pm1,tt,66.07,deg,layout", "pm1,ss,70.1,deg,schematic"])
    assert datasheet.extracted(run) == {("pm1", "tt"): 66.07}


def test_missing_values_refused(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="no values"):
        datasheet.extracted(tmp_path)


def test_garbled_value_refused(tmp_path):
    run = run_folder(tmp_path, ["pm1,tt,66.0x,deg,layout"])
    with pytest.raises(datasheet.DatasheetError, match="pm1 at tt"):
        datasheet.extracted(run)


def test_missing_columns_refused(tmp_path):
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec" / "values.csv").write_text("row,value\npm1,66\n")
    with pytest.raises(datasheet.DatasheetError, match="columns"):
        datasheet.extracted(tmp_path)


def test_run_named_by_version_and_verdict(tmp_path):
    name = datasheet.run_name(run_folder(tmp_path, []))
    assert "signoff 1.6c" in name and "verdict OPEN" in name


@pytest.mark.parametrize("report", [None, "{}", "not json"])
def test_missing_or_garbled_report_refused(tmp_path, report):
    if report is not None:
        (tmp_path / "report.json").write_text(report)
    with pytest.raises(datasheet.DatasheetError, match="report|version"):
        datasheet.run_name(tmp_path)


def test_limits_from_both_files():
    rows = datasheet.limits()
    assert rows["ugf1"] == ">= 80 MHz"
    assert rows["supply2"] == "-15 to 15 %"
    assert rows["gain1"] == ">= 60 dB, stretch"
    assert rows["saturation1"] == ">= 50 mV"


# -----------------------------------------------------------------------------
# Table and markers
# -----------------------------------------------------------------------------
def test_table_columns():
    hand = record.load()
    block = datasheet.table(CORNERS, datasheet.limits(), hand, every_figure(1.0), every_figure(2.0), "RUN")
    line = next(line for line in block.splitlines() if line.startswith("| pm1 "))
    cells = [cell.strip() for cell in line.strip("|").split("|")]
    assert cells == ["pm1", ">= 55 deg", "tt", f"{hand['ota1']['predicted']['tt']['pm_deg']:.1f}", "1.0", "2.0"]
    assert "RUN" in block


def test_schematic_item_marked():
    block = datasheet.table(CORNERS, datasheet.limits(), record.load(), every_figure(1.0), every_figure(2.0), "RUN",
                            frozenset({("pm1", "ss")}))
    marked = [line for line in block.splitlines() if line.rstrip().endswith("2.0* |")]
    assert len(marked) == 1 and "| ss " in marked[0]


def test_schematic_rows_read_apart(tmp_path):
    run = run_folder(tmp_path, ["pm1,tt,66.07,deg,layout", "pm1,ss,70.1,deg,schematic"])
    assert datasheet.extracted(run, "schematic") == {("pm1", "ss"): 70.1}


def test_table_missing_figure_refused():
    layout = every_figure(2.0)
    del layout[("saturation2", "ff")]
    with pytest.raises(datasheet.DatasheetError, match="saturation2 at ff"):
        datasheet.table(CORNERS, datasheet.limits(), record.load(), every_figure(1.0), layout, "RUN")


def test_replace_between_markers():
    text = f"head\n{datasheet.BEGIN}\nold\n{datasheet.END}\ntail\n"
    assert datasheet.replace(text, f"{datasheet.BEGIN}\nnew\n{datasheet.END}") == \
        f"head\n{datasheet.BEGIN}\nnew\n{datasheet.END}\ntail\n"


@pytest.mark.parametrize("text", ["no markers\n", f"{datasheet.END}\n{datasheet.BEGIN}\n",
                                  f"{datasheet.BEGIN}\n{datasheet.BEGIN}\n{datasheet.END}\n"])
def test_bad_markers_refused(text):
    with pytest.raises(datasheet.DatasheetError, match="markers"):
        datasheet.replace(text, "block")


def test_committed_datasheet_has_markers():
    text = (ROOT / "doc" / "opamp.md").read_text()
    assert text.count(datasheet.BEGIN) == 1 and text.count(datasheet.END) == 1


def test_note_on_schematic_items_only_when_there_are_some():
    plain = datasheet.table(CORNERS, datasheet.limits(), record.load(), every_figure(1.0), every_figure(2.0), "RUN")
    assert "ROW/schematic" not in plain
    marked = datasheet.table(CORNERS, datasheet.limits(), record.load(), every_figure(1.0), every_figure(2.0), "RUN",
                             frozenset({("pm1", "ss")}))
    assert "ROW/schematic" in marked
