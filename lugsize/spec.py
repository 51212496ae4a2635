# =============================================================================
# lugsize/spec.py
# Specification limits and project settings, read once
# =============================================================================
"""The specification and the project's own settings, for every stage.

The corners and the specification's rows come from the locked limits, and
the project's own rows from the [[spec]] tables of the sign-off
configuration. The settings come from design/settings.toml, whose keys are
fixed by SETTINGS_SCHEMA below. A missing file, row or key, an unknown key
and a garbled value each raise SpecError.

The typical corner is the one corner the f0 row binds at, and f0 is the
centre of that row's window. The study's conditions are corners too: the
typical corner's process and supply, with the passive corner and the
temperature of each [[study]] entry. A row with at = {temp = [...]} holds at
each of those temperatures at every signed-off corner; the temperature
conditions are the corners at each such temperature other than their own.
This module imports nothing of the project, so that every stage may read it.
"""

import math
import numbers
import tomllib
from dataclasses import dataclass, field
from functools import cache
from pathlib import Path

# -----------------------------------------------------------------------------
# Constants
# -----------------------------------------------------------------------------
ROOT          = Path(__file__).resolve().parent.parent
LIMITS        = ROOT / "signoff" / "resonator.limits.toml"
PROJECT       = ROOT / "signoff" / "resonator.toml"
SETTINGS      = ROOT / "design" / "settings.toml"
CENTRE_ROW    = "f0"             # binds at the typical corner; its centre is f0
MEGA          = 1e6              # MHz, the f0 row's unit, in Hz

# value kinds of the settings
NUMBER        = "number"         # int or float, kept as written
WHOLE         = "whole"          # int
TEXT          = "text"
NUMBERS       = "numbers"        # table of name = number
PAIRS         = "pairs"          # table of name = [number, number]
KIND_TEXT     = {NUMBER: "a finite number", WHOLE: "a whole number", TEXT: "text",
                 NUMBERS: "a table of finite numbers", PAIRS: "a table of finite number pairs"}

# every key of design/settings.toml and its kind
SETTINGS_SCHEMA = {
    "guard": {
        "bandwidth": NUMBER, "phase_deg": NUMBER, "current": NUMBER, "f0": NUMBER, "inverse_q": NUMBER,
    },
    "layout": {
        "bandwidth": NUMBER, "phase_deg": NUMBER,
    },
    "extraction": {
        "hand_phase": {"run": TEXT, "pm_deg": NUMBER},
        "ugf":        {"run": TEXT, "loss": NUMBERS},
        "pm":         {"run": TEXT, "deg": NUMBERS},
        "inverse_q":  {"run": TEXT, "move": NUMBER},
        "f0":         {"run": TEXT, "move": NUMBER},
        "noise":      {"run": TEXT, "extracted_schematic_uv": PAIRS},
    },
    "noise": {
        "band_hz": NUMBER,
    },
    "bench": {
        "step_mv": NUMBER, "step_start_ns": NUMBER, "step_end_ns": NUMBER, "step_ns": NUMBER,
        "stop_us": NUMBER, "early_us": NUMBER, "late_us": NUMBER, "window_us": NUMBER,
        "ramp_ms": NUMBER, "settle_ms": NUMBER, "start_time": TEXT, "start_step_max": TEXT,
        "ramp_step_max": TEXT, "ac_start": TEXT, "ac_stop": TEXT, "ac_coarse_points": WHOLE,
        "ac_fine_points": WHOLE, "ac_margin": NUMBER, "noise_points": WHOLE,
    },
}
STUDY_KEYS    = {"name": TEXT, "passive": TEXT, "temp": NUMBER}


class SpecError(Exception):
    """The limits or the settings are missing, incomplete or garbled."""


@dataclass(frozen=True)
class Corner:
    name:    str
    process: str
    vdd:     float
    temp:    float
    res:     str
    cap:     str
    kit:     str


@dataclass(frozen=True)
class Row:
    name:    str
    bench:   str
    figure:  str
    minimum: float | None = None
    maximum: float | None = None
    corners: tuple | None = None
    stretch: bool = False
    samples: int | None = None
    unit:    str = field(default="", compare=False)
    project: bool = field(default=False, compare=False)
    temperatures: tuple | None = None        # at = {temp = [...]}
    out_of_reach: tuple = field(default=(), compare=False)   # paths of the attempts' records


# -----------------------------------------------------------------------------
# Reading
# -----------------------------------------------------------------------------
def _is_number(value):
    return isinstance(value, numbers.Real) and not isinstance(value, bool) and math.isfinite(value)


def _table(path, what):
    path = Path(path)
    if not path.is_file():
        raise SpecError(f"{path}: no {what} file")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise SpecError(f"{path}: not TOML: {error}") from None


def _corner(path, entry, kit):
    """One [[corner]] entry, its temperature and supply as floats."""
    if not isinstance(entry, dict):
        raise SpecError(f"{path}: a [[corner]] entry is not a table")
    name = entry.get("name", "?")
    for key in ("name", "process", "vdd", "temp"):
        if key not in entry:
            raise SpecError(f"{path}: corner {name}: no {key}")
    for key in ("name", "process", "res", "cap"):
        if not isinstance(entry.get(key, "typ"), str) or not entry.get(key, "typ"):
            raise SpecError(f"{path}: corner {name}: {key} {entry.get(key)!r} is not a name")
    for key in ("vdd", "temp"):
        if not _is_number(entry[key]):
            raise SpecError(f"{path}: corner {name}: {key} {entry[key]!r} is not a finite number")
    return Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]),
                  entry.get("res", "typ"), entry.get("cap", "typ"), kit)


def make_row(entry, corner_names, project=False, where="limits"):
    """One Row from a [[spec]] table, checked against the corner names."""
    if not isinstance(entry, dict):
        raise SpecError(f"{where}: a [[spec]] entry is not a table")
    name = entry.get("name")
    if not isinstance(name, str) or not name:
        raise SpecError(f"{where}: row {entry!r}: no name")
    figure = entry.get("figure")
    parts = figure.split(".") if isinstance(figure, str) else []
    if len(parts) != 2 or not all(parts):
        raise SpecError(f"{where}: row {name}: figure {figure!r} is not bench.figure")
    bounds = {}
    for key in ("min", "max"):
        value = entry.get(key)
        if value is not None and not _is_number(value):
            raise SpecError(f"{where}: row {name}: {key} {value!r} is not a finite number")
        bounds[key] = None if value is None else float(value)
    if bounds["min"] is None and bounds["max"] is None:
        raise SpecError(f"{where}: row {name}: neither min nor max")
    if bounds["min"] is not None and bounds["max"] is not None and bounds["min"] > bounds["max"]:
        raise SpecError(f"{where}: row {name}: min {bounds['min']:g} is above max {bounds['max']:g}")
    listed = entry.get("corners")
    if listed is not None:
        if not isinstance(listed, list) or not listed or not all(isinstance(corner, str) for corner in listed):
            raise SpecError(f"{where}: row {name}: corners {listed!r} is not a list of corner names")
        outside = [corner for corner in listed if corner not in corner_names]
        if outside:
            raise SpecError(f"{where}: row {name}: corners {outside} are not among {list(corner_names)}")
        listed = tuple(listed)
    stretch = entry.get("stretch", False)
    if not isinstance(stretch, bool):
        raise SpecError(f"{where}: row {name}: stretch {stretch!r} is not true or false")
    samples = entry.get("samples")
    if samples is not None and (not isinstance(samples, int) or isinstance(samples, bool) or samples < 1):
        raise SpecError(f"{where}: row {name}: samples {samples!r} is not a positive whole number")
    unit = entry.get("unit", "")
    if not isinstance(unit, str):
        raise SpecError(f"{where}: row {name}: unit {unit!r} is not text")
    attempts = entry.get("out_of_reach", [])
    if not isinstance(attempts, list) or not all(isinstance(item, str) and item for item in attempts):
        raise SpecError(f"{where}: row {name}: out_of_reach {attempts!r} is not a list of attempt records")
    return Row(name, parts[0], parts[1], bounds["min"], bounds["max"], listed, stretch, samples, unit, project,
               _temperatures(entry.get("at"), name, where), tuple(attempts))


def _temperatures(at, name, where):
    """The temperatures of a row's at table, or None; any other key of at is refused."""
    if at is None:
        return None
    if not isinstance(at, dict) or set(at) != {"temp"}:
        raise SpecError(f"{where}: row {name}: at {at!r} is not {{temp = [...]}}")
    listed = at["temp"]
    if not isinstance(listed, list) or not listed or not all(_is_number(value) for value in listed):
        raise SpecError(f"{where}: row {name}: at temp {listed!r} is not a list of finite numbers")
    if len(set(listed)) != len(listed):
        raise SpecError(f"{where}: row {name}: at temp {listed!r} names a temperature twice")
    return tuple(float(value) for value in listed)


def condition_name(corner, temp):
    """Name of a signed-off corner run at another temperature: tt_at_m40, ff_at_85."""
    return f"{corner}_at_{'m' if temp < 0 else ''}{abs(temp):g}"


def _value(where, value, kind):
    """A settings value of its kind; raise naming where it is written."""
    if kind == NUMBER and _is_number(value):
        return value
    if kind == WHOLE and isinstance(value, int) and not isinstance(value, bool):
        return value
    if kind == TEXT and isinstance(value, str) and value:
        return value
    if kind == NUMBERS and isinstance(value, dict) and value and all(_is_number(item) for item in value.values()):
        return dict(value)
    if kind == PAIRS and isinstance(value, dict) and value and all(
            isinstance(item, list) and len(item) == 2 and all(_is_number(part) for part in item)
            for item in value.values()):
        return {name: tuple(item) for name, item in value.items()}
    raise SpecError(f"{where}: {value!r} is not {KIND_TEXT[kind]}")


def _section(path, table, schema, prefix=""):
    """A settings table checked whole against its schema."""
    if not isinstance(table, dict):
        raise SpecError(f"{path}: [{prefix}] is not a table")
    unknown = sorted(set(table) - set(schema))
    if unknown:
        raise SpecError(f"{path}: unknown key {', '.join(f'{prefix}.{key}' for key in unknown)}")
    found = {}
    for key, kind in schema.items():
        name = f"{prefix}.{key}"
        if key not in table:
            raise SpecError(f"{path}: no {name}")
        if isinstance(kind, dict):
            found[key] = _section(path, table[key], kind, name)
        else:
            found[key] = _value(f"{path}: {name}", table[key], kind)
    return found


def _settings(path):
    """The settings file checked whole; [[study]] entries as a list."""
    table = _table(path, "settings")
    unknown = sorted(set(table) - set(SETTINGS_SCHEMA) - {"study"})
    if unknown:
        raise SpecError(f"{path}: unknown key {', '.join(unknown)}")
    found = {}
    for key, schema in SETTINGS_SCHEMA.items():
        if key not in table:
            raise SpecError(f"{path}: no [{key}]")
        found[key] = _section(path, table[key], schema, key)
    entries = table.get("study")
    if not isinstance(entries, list) or not entries:
        raise SpecError(f"{path}: no [[study]] entries")
    found["study"] = [_section(path, entry, STUDY_KEYS, "study") for entry in entries]
    return found


# -----------------------------------------------------------------------------
# Specification
# -----------------------------------------------------------------------------
@dataclass(frozen=True)
class Specification:
    kit:      str
    corners:  tuple
    rows:     dict
    settings: dict
    limits:   Path

    def corner(self, name):
        """One signed-off corner by name."""
        for entry in self.corners:
            if entry.name == name:
                return entry
        raise SpecError(f"{self.limits}: no corner {name!r}")

    @property
    def corner_names(self):
        return [entry.name for entry in self.corners]

    def row(self, name):
        """One row, of the limits or of the project."""
        if name not in self.rows:
            raise SpecError(f"{self.limits}: no row {name}")
        return self.rows[name]

    @property
    def typical(self):
        """The one corner the f0 row binds at."""
        listed = self.row(CENTRE_ROW).corners
        if listed is None or len(listed) != 1:
            raise SpecError(f"{self.limits}: row {CENTRE_ROW} binds at {listed}, not at one corner")
        return self.corner(listed[0])

    @property
    def f0_mhz(self):
        """Centre of the f0 row's window, in the row's unit."""
        row = self.row(CENTRE_ROW)
        if row.minimum is None or row.maximum is None:
            raise SpecError(f"{self.limits}: row {CENTRE_ROW} is not a window")
        if row.unit != "MHz":
            raise SpecError(f"{self.limits}: row {CENTRE_ROW} is in {row.unit!r}, not MHz")
        return 0.5 * (row.minimum + row.maximum)

    @property
    def f0_hz(self):
        return self.f0_mhz * MEGA

    @property
    def noise_band_hz(self):
        """(low, high) of the noise band, centred on f0."""
        half = 0.5 * self.settings["noise"]["band_hz"]
        return self.f0_hz - half, self.f0_hz + half

    @property
    def study_conditions(self):
        """The study's conditions as corners: the typical corner's process and supply."""
        typical = self.typical
        return tuple(Corner(entry["name"], typical.process, typical.vdd, float(entry["temp"]), entry["passive"],
                            entry["passive"], typical.kit) for entry in self.settings["study"])

    @property
    def study_names(self):
        return tuple(entry.name for entry in self.study_conditions)

    @property
    def temperature_rows(self):
        """The rows held at more temperatures than their corners' own."""
        return tuple(row for row in self.rows.values() if row.temperatures)

    @property
    def temperature_conditions(self):
        """Each signed-off corner at each temperature of an at row, other than its own."""
        temps = sorted({temp for row in self.temperature_rows for temp in row.temperatures})
        return tuple(Corner(condition_name(corner.name, temp), corner.process, corner.vdd, temp, corner.res,
                            corner.cap, corner.kit)
                     for corner in self.corners for temp in temps if temp != corner.temp)

    @property
    def temperature_names(self):
        return tuple(entry.name for entry in self.temperature_conditions)

    @property
    def condition_names(self):
        """Every condition that is not a signed-off corner: the study's and the temperature ones."""
        return self.study_names + self.temperature_names


def read(limits=LIMITS, project=PROJECT, settings=SETTINGS):
    """The specification of the given files, checked whole."""
    limits, project = Path(limits), Path(project)
    table = _table(limits, "limits")
    kit = table.get("kit")
    if not isinstance(kit, str) or not kit:
        raise SpecError(f"{limits}: no kit")
    entries = table.get("corner")
    if not isinstance(entries, list) or not entries:
        raise SpecError(f"{limits}: no [[corner]] entries")
    corners = tuple(_corner(limits, entry, kit) for entry in entries)
    names = [corner.name for corner in corners]
    if len(set(names)) != len(names):
        raise SpecError(f"{limits}: a corner is named twice in {names}")
    rows = {}
    sources = ((limits, table.get("spec", []), False), (project, _table(project, "project").get("spec", []), True))
    for path, listed, own in sources:
        if not isinstance(listed, list):
            raise SpecError(f"{path}: [[spec]] is not a list of rows")
        for entry in listed:
            row = make_row(entry, names, own, str(path))
            if row.name in rows:
                raise SpecError(f"{path}: row {row.name} is named twice")
            rows[row.name] = row
    found = Specification(kit, corners, rows, _settings(settings), limits)
    # the typical corner and f0 checked now, not at their first use
    found.typical, found.f0_mhz
    conditions = found.condition_names
    if len(set(conditions) | set(names)) != len(conditions) + len(names):
        raise SpecError(f"{settings}: a study or temperature condition is named twice or as a corner")
    return found


@cache
def _committed():
    return read()


def load(limits=None, project=None, settings=None):
    """The specification; the committed files' one is read once."""
    if limits is None and project is None and settings is None:
        return _committed()
    return read(limits or LIMITS, project or PROJECT, settings or SETTINGS)
