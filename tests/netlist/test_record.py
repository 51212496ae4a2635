# =============================================================================
# tests/netlist/test_record.py
# Sizing record: reading, refusals and writing
# =============================================================================
import re

import pytest

from lugsize.netlist import record
from conftest import ROOT

HAND = ROOT / "design" / "hand.toml"


def copy_with(tmp_path, old, new):
    text = HAND.read_text()
    assert old in text
    path = tmp_path / "hand.toml"
    path.write_text(text.replace(old, new, 1))
    return path


def test_committed_record_reads():
    table = record.load(HAND)
    for cell in record.OTA_CELLS:
        assert table[cell]["input_pair"]["m"] % 2 == 0


def test_missing_record_refused(tmp_path):
    with pytest.raises(record.RecordError, match="no sizing record"):
        record.load(tmp_path / "absent.toml")


def test_garbled_record_refused(tmp_path):
    with pytest.raises(record.RecordError, match="not TOML"):
        record.load(copy_with(tmp_path, "[ota1.input_pair]", "[ota1.input_pair"))


def test_missing_size_refused(tmp_path):
    with pytest.raises(record.RecordError, match="ota1.*tail.*w"):
        record.load(copy_with(tmp_path, "[ota1.tail]\nw =", "[ota1.tail]\nwidth ="))


def test_negative_size_refused(tmp_path):
    path = copy_with(tmp_path, "[ota2.miller_capacitor]\nw = ", "[ota2.miller_capacitor]\nw = -")
    with pytest.raises(record.RecordError, match="not positive"):
        record.load(path)


def test_off_grid_size_refused(tmp_path):
    width = record.load(HAND)["ota1"]["miller_capacitor"]["w"]
    old = f"[ota1.miller_capacitor]\nw = {width}"
    path = copy_with(tmp_path, old, f"[ota1.miller_capacitor]\nw = {width + 0.002:.3f}")
    with pytest.raises(record.RecordError, match="grid"):
        record.load(path)


def test_unknown_resistor_model_refused(tmp_path):
    path = copy_with(tmp_path, 'model = "0p35"', 'model = "0p36"')
    with pytest.raises(record.RecordError, match="model"):
        record.load(path)


def test_dumps_round_trip(tmp_path):
    table = {"a": {"x": 1.5e-14, "n": 3, "name": "q\"uote", "b": {"list": [1, 2.5]}}}
    text = record.dumps(table, ["header"])
    import tomllib
    assert tomllib.loads(text) == table
    assert text.startswith("# header")


def test_dumps_refuses_nan():
    with pytest.raises(record.RecordError):
        record.dumps({"a": {"x": float("nan")}})


def test_transistor_off_centre_grid_refused(tmp_path):
    path = copy_with(tmp_path, "[ota1.tail]\nw = ", "[ota1.tail]\nw = 0.005 + ")
    text = path.read_text()
    import re
    width = float(re.search(r"\[ota1\.tail\]\nw = 0\.005 \+ ([0-9.]+)", text)[1])
    path.write_text(text.replace(f"w = 0.005 + {width}", f"w = {width + 0.005:.3f}", 1))
    with pytest.raises(record.RecordError, match="0.01 um grid"):
        record.load(path)


# -----------------------------------------------------------------------------
# Every table read whole
# -----------------------------------------------------------------------------
def tables_with_first_key():
    """(table name as written, its first key line) of the committed record."""
    found, name = [], None
    for line in HAND.read_text().splitlines():
        if line.startswith("["):
            name = line.strip("[]")
        elif name and "=" in line:
            found.append((name, line))
            name = None
    return found


def without_line(tmp_path, table, line):
    text = HAND.read_text()
    header = f"[{table}]\n"
    start = text.index(header)
    path = tmp_path / "hand.toml"
    path.write_text(text[:start] + text[start:].replace(line + "\n", "", 1))
    return path


@pytest.mark.parametrize("table, line", tables_with_first_key(), ids=[name for name, _ in tables_with_first_key()])
def test_deleted_key_names_its_table(tmp_path, table, line):
    key = line.split("=")[0].strip()
    with pytest.raises(record.RecordError) as caught:
        record.load(without_line(tmp_path, table, line))
    assert f"[{table}]: {key} is missing" in str(caught.value)


def test_every_table_of_record_is_in_schema():
    assert len(tables_with_first_key()) == len([keys for keys in record.schema(["tt", "ss", "ff"]).values() if keys])


@pytest.mark.parametrize("table", ["ota1.current", "ota1.predicted.tt", "resonator.current", "bias.output2", "resonator.damping.low_cold", "ota2.vcm_window.ff"])
def test_deleted_table_header_refused(tmp_path, table):
    # the keys join the table above: an unknown key there, or a repeated one
    with pytest.raises(record.RecordError, match=re.escape(f"[{table}]") + "|unknown key|Cannot overwrite"):
        record.load(copy_with(tmp_path, f"[{table}]\n", ""))


def test_deleted_table_named(tmp_path):
    text = HAND.read_text()
    start = text.index("[ota1.predicted.ss]\n")
    end = text.index("[ota1.predicted.ff]\n")
    path = tmp_path / "hand.toml"
    path.write_text(text[:start] + text[end:])
    with pytest.raises(record.RecordError, match=re.escape("[ota1.predicted.ss] is missing")):
        record.load(path)


def test_unknown_key_refused(tmp_path):
    with pytest.raises(record.RecordError, match=re.escape("[ota1.current]: unknown key spare_a")):
        record.load(copy_with(tmp_path, "[ota1.current]\n", "[ota1.current]\nspare_a = 1e-06\n"))


def test_unknown_table_refused(tmp_path):
    text = HAND.read_text() + "\n[ota3]\nibias_a = 1e-05\n"
    path = tmp_path / "hand.toml"
    path.write_text(text)
    with pytest.raises(record.RecordError, match=re.escape("unknown table [ota3]")):
        record.load(path)


def test_garbled_prediction_refused(tmp_path):
    path = copy_with(tmp_path, "[ota2.predicted.ff]\ngm1_s                = ", '[ota2.predicted.ff]\ngm1_s                = "x" #')
    with pytest.raises(record.RecordError, match=re.escape("[ota2.predicted.ff]: gm1_s")):
        record.load(path)


def test_inverted_window_refused(tmp_path):
    text = HAND.read_text()
    start = text.index("[ota1.vcm_window.tt]\n")
    block = text[start:text.index("\n\n", start)]
    low = re.search(r"min_v = ([0-9.]+)", block)[1]
    high = re.search(r"max_v = ([0-9.]+)", block)[1]
    swapped = block.replace(f"min_v = {low}", "min_v = LOW").replace(f"max_v = {high}", f"max_v = {low}")
    path = tmp_path / "hand.toml"
    path.write_text(text.replace(block, swapped.replace("LOW", high), 1))
    with pytest.raises(record.RecordError, match=re.escape("[ota1.vcm_window.tt]: min_v")):
        record.load(path)


# -----------------------------------------------------------------------------
# Gain budget per stage
# -----------------------------------------------------------------------------
LAYOUT_RELEASE = ROOT / "design" / "layout_release.json"
STAGE_GAINS    = ("stage1_gain_db", "stage2_gain_db")


def table_copy(tmp_path, table, old, new):
    """A copy of the committed record with one line of one table rewritten."""
    text = HAND.read_text()
    start = text.index(f"[{table}]\n")
    end = text.find("\n\n", start)
    end = len(text) if end < 0 else end          # the last table ends the file
    assert text[start:end].count(old) == 1, old
    path = tmp_path / "hand.toml"
    path.write_text(text[:start] + text[start:end].replace(old, new) + text[end:])
    return path


def test_record_with_stage_gains_reads():
    table = record.load(HAND)
    for cell in record.OTA_CELLS:
        for corner, predicted in table[cell]["predicted"].items():
            stage1, stage2 = (predicted[key] for key in STAGE_GAINS)
            assert stage1 + stage2 == pytest.approx(predicted["gain_db"], abs=2e-3), (cell, corner)


def test_record_without_stage_gains_reads():
    """The layout release was written before the gain budget per stage."""
    table = record.load(LAYOUT_RELEASE)
    for cell in record.OTA_CELLS:
        for corner, predicted in table[cell]["predicted"].items():
            assert not set(STAGE_GAINS) & set(predicted), (cell, corner)
            assert "gain_db" in predicted


@pytest.mark.parametrize("key", STAGE_GAINS)
def test_record_with_one_stage_gain_reads(tmp_path, key):
    line = next(line for line in HAND.read_text().split("[ota2.predicted.ss]\n", 1)[1].splitlines()
                if line.startswith(key))
    table = record.load(table_copy(tmp_path, "ota2.predicted.ss", line + "\n", ""))
    assert key not in table["ota2"]["predicted"]["ss"]


@pytest.mark.parametrize("value", ['"27.91"', "true", "nan", "[27.91]"])
def test_stage_gain_not_a_number_refused(tmp_path, value):
    path = table_copy(tmp_path, "ota1.predicted.tt", "stage1_gain_db       = 27.91\n",
                          f"stage1_gain_db       = {value}\n")
    with pytest.raises(record.RecordError, match=re.escape("[ota1.predicted.tt]: stage1_gain_db = ")
                       + ".* is not a number"):
        record.load(path)


@pytest.mark.parametrize("table, line", [("ota2.predicted.ff", "stage3_gain_db       = 1.0\n"),
                                         ("ota1.predicted.tt", "gain2_db             = 16.5\n")])
def test_unknown_key_in_a_predicted_table_refused(tmp_path, table, line):
    path = table_copy(tmp_path, table, "gm1_s ", line + "gm1_s ")
    key = line.split()[0]
    with pytest.raises(record.RecordError, match=re.escape(f"[{table}]: unknown key {key}")):
        record.load(path)


@pytest.mark.parametrize("table, first", [("bias.predicted.tt", "reference_a"), ("ota1.current", "tail_a")])
def test_stage_gain_outside_an_opamp_prediction_refused(tmp_path, table, first):
    """The stage gains are optional in an opamp's predicted tables alone."""
    path = table_copy(tmp_path, table, f"{first} ", f"stage1_gain_db = 27.91\n{first} ")
    with pytest.raises(record.RecordError, match=re.escape(f"[{table}]: unknown key stage1_gain_db")):
        record.load(path)
