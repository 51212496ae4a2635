# =============================================================================
# lugsize/netlist/record.py
# Read and write the sizing record
# =============================================================================
"""The sizing record: design/hand.toml, written by the hand sizing.

The record holds one table per cell (ota1, ota2, bias) and one for the
resonator. A device table has w, l and m (fingers of width w); a resistor
table has the kit model's width code, the unit length and the unit count, and
a resonator resistor its unit count on each side; a capacitor has w, l and m. Every table is read whole: a missing table, a
missing key, an unknown key or a garbled value raises, naming the table as
the file writes it, for example [ota1.input_pair].
"""

import json
import math
import numbers
import tomllib
from pathlib import Path

from lugsize import spec
from lugsize.kit import passives

# -----------------------------------------------------------------------------
# Constants
# -----------------------------------------------------------------------------
ROOT          = Path(__file__).resolve().parents[2]
HAND_RECORD   = ROOT / "design" / "hand.toml"
WINNER_RECORD = ROOT / "design" / "winner.json"
OTA_CELLS     = ("ota1", "ota2")
CELLS         = ("bias", "ota1", "ota2", "resonator")
TRANSISTORS   = ("bias_diode", "bias_mirror", "bias_pmos", "tail", "input_pair", "load",
                 "stage2", "stage2_load", "cmfb_tail", "cmfb_pair", "cmfb_load")
RESISTORS     = ("load_resistor", "nulling_resistor", "sense_resistor")
CAPACITORS    = ("miller_capacitor", "cmfb_capacitor")
RESISTOR_WIDTHS = passives.RESISTOR_WIDTHS
GRID_UM       = 0.005
# a FET is drawn about its centre, so an odd 5 nm size grows by 5 nm
TRANSISTOR_GRID_UM = 0.01

# keys of each kind of table
DEVICE_KEYS      = ("w", "l", "m")
RESISTOR_KEYS    = ("model", "l", "units")
SIDED_KEYS       = ("model", "l", "positive_units", "negative_units")
RESONATOR_KEYS   = ("f0_hz", "unity_gain_estimate_hz", "noise_bound_ohm", "resistance_ohm", "capacitance_f",
                    "next_stage_capacitance_f", "quantizer_capacitance_f", "unity_scale")
RESONATOR_RESISTORS  = ("input_resistor", "integrating_resistor", "feedback_resistor", "damping_resistor",
                        "zero_resistor")
RESONATOR_CAPACITORS = ("integrating_capacitor",)
RESONATOR_CURRENT_KEYS = ("total_current_a", "current_budget_a")
DAMPING_KEYS     = ("f0_mhz", "ugf1_mhz", "ugf2_mhz", "gain1_db", "gain2_db", "pm1_deg", "pm2_deg", "inverse_q",
                    "q_budget", "q_simulated", "current_ma")
BIAS_KEYS        = ("reference_a", "resistance_ohm")
BIAS_TRANSISTORS = ("reference", "wide", "mirror", "startup_pull", "startup_sense", "startup_switch",
                    "output1", "output2")
BIAS_PREDICTED_KEYS = ("reference_a", "gm_s", "gm_resistance")
OTA_KEYS         = ("ibias_a", "vcm_v", "input_capacitance_f", "nulling_factor")
CURRENT_KEYS     = ("tail_a", "stage2_a", "cmfb_a", "bias_a", "total_a")
WINDOW_KEYS      = ("min_v", "max_v")
PREDICTED_KEYS   = ("gm1_s", "gm2_s", "stage1_capacitance_f", "load_capacitance_f", "ugf_mhz", "p2_mhz",
                    "zero_mhz", "pole3_mhz", "pm_deg", "gain_db")
# the gain budget per stage; records written before it, such as the layout
# release's, have none
PREDICTED_OPTIONAL = ("stage1_gain_db", "stage2_gain_db")


class RecordError(Exception):
    """The sizing record is missing, garbled or incomplete."""


# -----------------------------------------------------------------------------
# Reading
# -----------------------------------------------------------------------------
def load(path=HAND_RECORD, limits=None):
    """The record as a dictionary, every table checked whole."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no sizing record")
    if path.suffix == ".json":
        # the optimiser's winner holds its record under "record"
        try:
            table = json.loads(path.read_text())["record"]
        except (json.JSONDecodeError, KeyError, TypeError) as error:
            raise RecordError(f"{path}: no winner record: {error}") from None
        if not isinstance(table, dict):
            raise RecordError(f"{path}: the winner's record is not a table")
        return _checked(path, table, limits)
    try:
        table = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise RecordError(f"{path}: not TOML: {error}") from None
    return _checked(path, table, limits)


def _checked(path, table, limits):
    """The table, checked whole against the limits' corners."""
    try:
        loaded = spec.load(limits=limits)
    except spec.SpecError as error:
        raise RecordError(f"{path}: no corners to check against: {error}") from None
    try:
        check(table, loaded.corner_names, loaded.study_names)
    except RecordError as error:
        raise RecordError(f"{path}: {error}") from None
    return table


def schema(corners, conditions=None):
    """{table name as written: its scalar keys} of a whole record; the study's conditions by default."""
    conditions = spec.load().study_names if conditions is None else conditions
    tables = {"resonator": RESONATOR_KEYS, "resonator.current": RESONATOR_CURRENT_KEYS,
              "resonator.damping": ()}
    tables.update({f"resonator.{name}": SIDED_KEYS for name in RESONATOR_RESISTORS})
    tables.update({f"resonator.{name}": DEVICE_KEYS for name in RESONATOR_CAPACITORS})
    tables.update({f"resonator.damping.{name}": DAMPING_KEYS for name in (*corners, *conditions)})
    tables["bias"] = BIAS_KEYS
    tables.update({f"bias.{name}": DEVICE_KEYS for name in BIAS_TRANSISTORS})
    tables["bias.resistor"] = RESISTOR_KEYS
    tables["bias.predicted"] = ()
    tables.update({f"bias.predicted.{corner}": BIAS_PREDICTED_KEYS for corner in corners})
    for cell in OTA_CELLS:
        tables[cell] = OTA_KEYS
        tables.update({f"{cell}.{name}": DEVICE_KEYS for name in TRANSISTORS + CAPACITORS})
        tables.update({f"{cell}.{name}": RESISTOR_KEYS for name in RESISTORS})
        tables[f"{cell}.current"] = CURRENT_KEYS
        tables[f"{cell}.vcm_window"] = ()
        tables[f"{cell}.predicted"] = ()
        tables.update({f"{cell}.vcm_window.{corner}": WINDOW_KEYS for corner in corners})
        tables.update({f"{cell}.predicted.{corner}": PREDICTED_KEYS for corner in corners})
    return tables


def _table(record, name):
    """The table of a dotted name, or raise naming it."""
    body = record
    for part in name.split("."):
        body = body.get(part) if isinstance(body, dict) else None
    if not isinstance(body, dict):
        raise RecordError(f"[{name}] is missing")
    return body


def _whole(record, tables):
    """Raise unless every table has exactly its keys and subtables."""
    children = {}
    for name in tables:
        parent, _, child = name.rpartition(".")
        children.setdefault(parent, set()).add(child)
    unknown = set(record) - children[""]
    if unknown:
        raise RecordError(f"unknown table [{sorted(unknown)[0]}]")
    for name, keys in tables.items():
        body = _table(record, name)
        for key in keys:
            if key not in body:
                raise RecordError(f"[{name}]: {key} is missing")
        optional = set(PREDICTED_OPTIONAL) if name.split(".")[-2:-1] == ["predicted"] and keys == PREDICTED_KEYS else set()
        unknown = set(body) - set(keys) - children.get(name, set()) - optional
        if unknown:
            raise RecordError(f"[{name}]: unknown key {sorted(unknown)[0]}")


def _number(body, key, where, positive=True):
    value = body[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise RecordError(f"[{where}]: {key} = {value!r} is not a number")
    if positive and value <= 0:
        raise RecordError(f"[{where}]: {key} = {value} is not positive")
    return value


def _on_grid(body, key, where, grid=GRID_UM):
    value = body[key]
    if abs(value / grid - round(value / grid)) > 1e-6:
        raise RecordError(f"[{where}]: {key} = {value} um is off the {grid} um grid")


def _whole_number(body, key, where):
    if int(body[key]) != body[key]:
        raise RecordError(f"[{where}]: {key} = {body[key]} is not a whole number")


def _device(body, where, grid):
    for key in DEVICE_KEYS:
        _number(body, key, where)
    _on_grid(body, "w", where, grid)
    _on_grid(body, "l", where, grid)
    _whole_number(body, "m", where)


def _resistor(body, where, counts=("units",)):
    if not isinstance(body["model"], str) or body["model"] not in RESISTOR_WIDTHS:
        raise RecordError(f"[{where}]: model {body['model']!r} is not one of {sorted(RESISTOR_WIDTHS)}")
    _number(body, "l", where)
    _on_grid(body, "l", where)
    for key in counts:
        _number(body, key, where)
        _whole_number(body, key, where)


def _ota_values(record, cell, corners):
    """Raise unless an opamp's values are legal; its tables are whole."""
    for key in OTA_KEYS:
        _number(record[cell], key, cell)
    for name in TRANSISTORS + CAPACITORS:
        grid = TRANSISTOR_GRID_UM if name in TRANSISTORS else GRID_UM
        _device(record[cell][name], f"{cell}.{name}", grid)
    for name in RESISTORS:
        _resistor(record[cell][name], f"{cell}.{name}")
    for key in CURRENT_KEYS:
        _number(record[cell]["current"], key, f"{cell}.current")
    for corner in corners:
        where = f"{cell}.vcm_window.{corner}"
        window = record[cell]["vcm_window"][corner]
        low, high = (_number(window, key, where) for key in WINDOW_KEYS)
        if low >= high:
            raise RecordError(f"[{where}]: min_v {low} is not below max_v {high}")
        predicted = record[cell]["predicted"][corner]
        for key in PREDICTED_KEYS + tuple(key for key in PREDICTED_OPTIONAL if key in predicted):
            _number(predicted, key, f"{cell}.predicted.{corner}", positive=False)
    return record[cell]


def check(record, corners, conditions=None):
    """Raise unless the whole record is present with legal values."""
    if not corners:
        raise RecordError("no corners to check against")
    _whole(record, schema(corners, conditions))
    resonator = record["resonator"]
    for key in RESONATOR_KEYS:
        _number(resonator, key, "resonator")
    for name in RESONATOR_RESISTORS:
        _resistor(resonator[name], f"resonator.{name}", ("positive_units", "negative_units"))
    for name in RESONATOR_CAPACITORS:
        _device(resonator[name], f"resonator.{name}", GRID_UM)
    for key in RESONATOR_CURRENT_KEYS:
        _number(resonator["current"], key, "resonator.current")
    for name, body in resonator["damping"].items():
        for key in DAMPING_KEYS:
            _number(body, key, f"resonator.damping.{name}", positive=key not in ("inverse_q", "q_budget", "q_simulated"))
    bias = record["bias"]
    for key in BIAS_KEYS:
        _number(bias, key, "bias")
    for name in BIAS_TRANSISTORS:
        _device(bias[name], f"bias.{name}", TRANSISTOR_GRID_UM)
    _resistor(bias["resistor"], "bias.resistor")
    for corner, body in bias["predicted"].items():
        for key in BIAS_PREDICTED_KEYS:
            _number(body, key, f"bias.predicted.{corner}")
    for cell in OTA_CELLS:
        _ota_values(record, cell, corners)
    return record


# -----------------------------------------------------------------------------
# Writing
# -----------------------------------------------------------------------------
def _format(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, numbers.Integral):
        return str(int(value))
    if isinstance(value, numbers.Real):
        if not math.isfinite(value):
            raise RecordError(f"can't write {value!r} to TOML")
        return repr(float(f"{float(value):.10g}"))
    if isinstance(value, str):
        return '"' + value.replace("\\", "\\\\").replace('"', '\\"') + '"'
    if isinstance(value, (list, tuple)):
        return "[" + ", ".join(_format(item) for item in value) + "]"
    raise RecordError(f"can't write {value!r} to TOML")


def dumps(table, header=()):
    """TOML text of nested tables of scalars and lists, keys in given order."""
    lines = [f"# {line}" if line else "#" for line in header]

    def emit(prefix, body):
        scalars = {key: value for key, value in body.items() if not isinstance(value, dict)}
        tables = {key: value for key, value in body.items() if isinstance(value, dict)}
        if prefix and scalars:
            lines.extend(["", f"[{prefix}]"])
        width = max((len(key) for key in scalars), default=0)
        for key, value in scalars.items():
            lines.append(f"{key.ljust(width)} = {_format(value)}")
        for key, value in tables.items():
            emit(f"{prefix}.{key}" if prefix else key, value)

    emit("", table)
    return "\n".join(lines).lstrip("\n") + "\n"
