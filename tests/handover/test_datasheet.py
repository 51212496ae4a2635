# =============================================================================
# tests/handover/test_datasheet.py
# Datasheet results table: sources, refusals, markers
# =============================================================================
import copy
import json

import pytest

from lugsize.handover import datasheet
from lugsize.kit import passives
from lugsize.netlist import record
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


# -----------------------------------------------------------------------------
# Sizing tables
# -----------------------------------------------------------------------------
SOURCE = "`design/winner.json` (trial 389)"


@pytest.fixture()
def winner():
    """A fresh copy of the committed winner's record, which a test may change."""
    return copy.deepcopy(record.load(record.WINNER_RECORD))


def sizing_texts(blocks=None):
    """{document: text} holding the markers of the named sizing blocks, each once."""
    texts = {"opamp": "head\n", "resonator": "head\n"}
    for name, _, document in datasheet.SIZING_BLOCKS:
        if blocks is None or name in blocks:
            texts[document] += datasheet.sizing_block(name, ["old"]) + "\ntail\n"
    return texts


def table_line(lines, key):
    """Cells of the table line whose first cell is key."""
    for line in lines:
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if line.startswith("|") and cells[0] == key:
            return cells
    raise AssertionError(f"no line {key}")


def test_opamp_sizing_from_record(winner):
    cells = table_line(datasheet.opamp_block(winner, SOURCE), "input_pair")
    # trial 375's record
    assert cells == ["input_pair", "XM1, XM2", "pfet_01v8_lvt", "4.68", "1", "24", "4.67", "1", "18"]


@pytest.mark.parametrize("cell, key, field, changed, column", [
    ("ota1", "input_pair",       "m", 31,    5),
    ("ota2", "input_pair",       "m", 31,    8),
    ("ota2", "miller_capacitor", "w", 11.45, 6),
    ("ota1", "sense_resistor",   "l", 21.5,  4),
])
def test_opamp_sizing_follows_a_changed_value(winner, cell, key, field, changed, column):
    before = table_line(datasheet.opamp_block(winner, SOURCE), key)
    winner[cell][key][field] = changed
    after = table_line(datasheet.opamp_block(winner, SOURCE), key)
    assert after[column] == f"{changed:g}"
    assert [cell for index, cell in enumerate(after) if index != column] == \
        [cell for index, cell in enumerate(before) if index != column]


def test_opamp_ibias_follows_the_record(winner):
    winner["ota2"]["ibias_a"] = 12.34e-6
    assert table_line(datasheet.opamp_block(winner, SOURCE), "IBIAS, uA")[2:] == ["13.92", "12.34"]


def test_resonator_sizing_follows_a_changed_value(winner):
    winner["resonator"]["damping_resistor"]["positive_units"] = 12
    winner["resonator"]["damping_resistor"]["negative_units"] = 12
    cells = table_line(datasheet.resonator_block(winner, SOURCE), "resonator.damping_resistor")
    assert cells[3:6] == ["1.41", "19.94", "12"]
    assert cells[6] == f"{12 * passives.unit_resistance('1p41', 19.94) / 1e3:.4g} kOhm"


def test_unequal_sides_both_written(winner):
    winner["resonator"]["damping_resistor"]["negative_units"] = 12
    cells = table_line(datasheet.resonator_block(winner, SOURCE), "resonator.damping_resistor")
    assert cells[5] == "11 / 12"


def test_two_kit_types_both_written(winner):
    winner["ota2"]["load_resistor"]["model"] = "1p41"
    cells = table_line(datasheet.opamp_block(winner, SOURCE), "load_resistor")
    assert cells[2] == "res_xhigh_po_0p35 / res_xhigh_po_1p41"
    assert cells[3] == "0.35" and cells[6] == "1.41"


def test_bias_and_damping_follow_the_record(winner):
    winner["bias"]["output1"]["m"] = 9
    winner["resonator"]["damping"]["low_hot"]["q_simulated"] = 19.94
    assert table_line(datasheet.bias_block(winner, SOURCE), "output1")[5] == "9"
    assert table_line(datasheet.damping_block(winner, SOURCE), "low_hot")[5] == "19.9"


@pytest.mark.parametrize("path, writer, message", [
    (("ota2", "miller_capacitor", "w"),  datasheet.opamp_block,     r"\[ota2.miller_capacitor\] w"),
    (("ota1", "ibias_a"),                datasheet.opamp_block,     r"\[ota1\] ibias_a"),
    (("ota1",),                          datasheet.opamp_block,     r"\[ota1\]"),
    (("resonator", "zero_resistor", "l"), datasheet.resonator_block, r"\[resonator.zero_resistor\] l"),
    (("bias", "resistor", "model"),      datasheet.resonator_block, r"\[bias.resistor\] model"),
    (("bias", "startup_pull", "m"),      datasheet.bias_block,      r"\[bias.startup_pull\] m"),
    (("bias", "reference_a"),            datasheet.bias_block,      r"\[bias\] reference_a"),
    (("resonator", "damping"),           datasheet.damping_block,   r"\[resonator.damping\]"),
])
def test_missing_record_key_refused(winner, path, writer, message):
    body = winner
    for part in path[:-1]:
        body = body[part]
    del body[path[-1]]
    with pytest.raises(datasheet.DatasheetError, match=message):
        writer(winner, SOURCE)


@pytest.mark.parametrize("path, garbled, message", [
    (("ota1", "tail", "m"),             "x",   "not a finite number"),
    (("ota1", "tail", "l"),             float("nan"), "not a finite number"),
    (("ota1", "load_resistor", "model"), "0p36", "no xhigh_po width"),
    (("ota2", "ibias_a"),               {},    "not a value"),
])
def test_garbled_record_value_refused(winner, path, garbled, message):
    winner[path[0]][path[1]] = garbled if len(path) == 2 else {**winner[path[0]][path[1]], path[2]: garbled}
    with pytest.raises(datasheet.DatasheetError, match=message):
        datasheet.opamp_block(winner, SOURCE)


def test_every_block_written_between_its_markers(winner):
    texts = datasheet.sizing(sizing_texts(), winner, SOURCE)
    for name, writer, document in datasheet.SIZING_BLOCKS:
        assert datasheet.sizing_block(name, writer(winner, SOURCE)) in texts[document]
    assert all(text.startswith("head\n") and text.endswith("tail\n") and "\nold\n" not in text
               for text in texts.values())


@pytest.mark.parametrize("name", [name for name, _, _ in datasheet.SIZING_BLOCKS])
def test_missing_sizing_marker_refused(winner, name):
    others = [other for other, _, _ in datasheet.SIZING_BLOCKS if other != name]
    with pytest.raises(datasheet.DatasheetError, match=f"sizing {name} markers"):
        datasheet.sizing(sizing_texts(others), winner, SOURCE)


def test_repeated_sizing_marker_refused(winner):
    texts = sizing_texts()
    texts["resonator"] += datasheet.SIZING_END.format(name="bias") + "\n"
    with pytest.raises(datasheet.DatasheetError, match="sizing bias markers"):
        datasheet.sizing(texts, winner, SOURCE)


def test_missing_marker_writes_nothing(tmp_path):
    opamp, resonator = tmp_path / "opamp.md", tmp_path / "resonator.md"
    texts = sizing_texts([name for name, _, _ in datasheet.SIZING_BLOCKS if name != "damping"])
    opamp.write_text(texts["opamp"])
    resonator.write_text(texts["resonator"])
    arguments = ["--only", "sizing", "--doc", str(opamp), "--resonator-doc", str(resonator)]
    assert datasheet.main(arguments) == 1
    assert (opamp.read_text(), resonator.read_text()) == (texts["opamp"], texts["resonator"])


def test_committed_sizing_tables_match_the_record():
    texts = {name: (ROOT / "doc" / f"{name}.md").read_text() for name in ("opamp", "resonator")}
    table = record.load(record.WINNER_RECORD)
    assert datasheet.sizing(texts, table, datasheet.record_name(record.WINNER_RECORD)) == texts


# -----------------------------------------------------------------------------
# Templates
# -----------------------------------------------------------------------------
def test_template_devices_in_order():
    devices = datasheet.template("bias.spice.j2")
    assert [device.key for device in devices][:3] == ["reference", "wide", "mirror"]
    assert devices[2].instances == ("XMN1", "XMN2") and devices[2].kind == "nfet_01v8_lvt"


def test_passives_named_from_the_macro_file():
    devices = {device.key: device for device in datasheet.template("ota.spice.j2")}
    assert devices["miller_capacitor"].instances == ("XCCP", "XCCN")
    assert (devices["miller_capacitor"].kind, devices["miller_capacitor"].string) == ("cap_mim_m3_1", False)
    assert devices["load_resistor"].instances == ("XRLP_*", "XRLN_*")
    assert (devices["load_resistor"].kind, devices["load_resistor"].string) == ("res_xhigh_po_", True)


def test_capacitor_units_numbered():
    devices = {device.key: device for device in datasheet.template("resonator.spice.j2")}
    assert devices["resonator.integrating_capacitor"].instances == ("XC1P_*", "XC1N_*", "XC2P_*", "XC2N_*")


def test_device_lines_and_macro_calls_in_template_order():
    keys = [device.key for device in datasheet.template("ota.spice.j2")]
    assert keys.index("load") < keys.index("load_resistor") < keys.index("stage2")
    assert keys.index("miller_capacitor") < keys.index("nulling_resistor") < keys.index("cmfb_tail")


# part files of the refusal cases: a kit macro, a macro without a kit device, one without an instance name
PART_FILES = {
    "kit.j2":       '{%- macro string(prefix, unit) %}\n{{ "XR" ~ prefix }} a b VSS sky130_fd_pr__res_xhigh_po_'
                    '{{ unit.model }} l={{ unit.l }}\n{%- endmacro %}\n',
    "plain.j2":     '{%- macro string(prefix, unit) %}\nXR{{ prefix }} a b VSS resistor\n{%- endmacro %}\n',
    "nameless.j2":  '{%- macro string(prefix, unit) %}\nX1 a b sky130_fd_pr__cap_mim_m3_1 w={{ unit.w }}\n'
                    '{%- endmacro %}\n',
}


@pytest.fixture()
def part_files(tmp_path, monkeypatch):
    """A template folder whose parts hold the refusal cases' macro files."""
    (tmp_path / "parts").mkdir()
    for name, text in PART_FILES.items():
        (tmp_path / "parts" / name).write_text(text)
    monkeypatch.setattr(datasheet.render, "TEMPLATE_DIR", tmp_path)
    return tmp_path


def test_part_macro_read(part_files):
    devices = datasheet.template_devices('{%- import "kit.j2" as kit %}\n{{- kit.string("LP", "a", "b", a) }}\n')
    assert [(device.key, device.instances, device.kind, device.string) for device in devices] == \
        [("a", ("XRLP",), "res_xhigh_po_", True)]


@pytest.mark.parametrize("text, message", [
    ("* no devices\n", "no kit device"),
    ("XM1 d g s b sky130_fd_pr__nfet_01v8 w={{ a.w }}\nXM2 d g s b sky130_fd_pr__pfet_01v8 w={{ a.w }}\n",
     "two kit types"),
    ('{{- string("LP", "x1", "g", a) }}\n', "string, which it does not define"),
    ('{{- kit.string("LP", "x1", "g", a) }}\n', "imports no kit"),
    ('{%- import "kit.j2" as kit %}\n{{- kit.strings("LP", "x1", "g", a) }}\n', "kit does not define"),
    ('{%- import "missing.j2" as kit %}\n{{- kit.string("LP", "x1", "g", a) }}\n', "no template folder"),
    ('{%- import "plain.j2" as kit %}\n{{- kit.string("LP", "x1", "g", a) }}\n', "names no kit device"),
    ('{%- import "nameless.j2" as kit %}\n{{- kit.string("LP", "x1", "g", a) }}\n', "names no instance"),
    (PART_FILES["kit.j2"] + '{{- string("LP", "x1", "g", a) }}\n', "string of its own"),
])
def test_garbled_template_refused(part_files, text, message):
    with pytest.raises(datasheet.DatasheetError, match=message):
        datasheet.template_devices(text)


def test_missing_template_refused(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="no template"):
        datasheet.template("ota.spice.j2", tmp_path)
