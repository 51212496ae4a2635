# =============================================================================
# lugsize/sizing/area.py
# Area model of the cells and the passive floor
# =============================================================================
"""Drawn area of the opamps, the bias cell and the resonator, from the record.

Each device counts its own box with the overheads that the layout generator
(lugsize.layout) draws around it, in the generator's own geometry:

    MOSFET     m fingers and one dummy in a row of shared diffusion contacts,
               the gate extension and gate contact above, one diffusion break
    resistor   units x (l + heads) x (w + spacing between bodies)
    MIM set    m units of (w + via3 column + end spacing) x (l + surround + spacing)

A cell's model area is the sum over its tables times the opamps' packing
factor, which takes in the guard rings, straps, the routing channel and the
unused corners of the bounding box. The resonator adds its own passives, C1
and C2 of both sides as one common-centroid grid in a ring of dummy units, to
the three cells' sums and multiplies the whole by the resonator's factor.

Both factors are fitted to the drawn outlines of the layout release's record
in design/drawn_area.toml, which lugsize.layout.outlines writes from the
layout generator's plans of the committed records. No drawn area is typed here.

The passive floor is the least drawn area of the resonator's passives that f0
and the mismatch rows allow, and in the all-rows variant the noise row too
(design review, finding 13). It is drawn area before packing.
"""

import argparse
import functools
import math
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from lugsize.kit import models
from lugsize.netlist import record
from lugsize.sizing import handsize
from lugsize.paths import relative
from lugsize.kit import devices, drawing
from lugsize.kit.drawing import LayoutError

# -----------------------------------------------------------------------------
# Constants
# -----------------------------------------------------------------------------
NFET                 = "sky130_fd_pr__nfet_01v8_lvt"
PFET                 = "sky130_fd_pr__pfet_01v8_lvt"
DUMMIES_PER_DEVICE   = 1        # two a segment, which holds about two devices
GRID_ASPECT_MAX      = 2.0      # longer over shorter side of the capacitor grid
SQUARE_UM2           = 1e6      # nm2 in one um2

# drawn outlines: the layout generator's plans of committed records, written
# by --measure; the factors are fitted to the layout release, trial 144
ROOT                 = Path(__file__).resolve().parents[2]
DRAWN_FILE           = ROOT / "design" / "drawn_area.toml"
MEASURED_RECORD      = "design/layout_release.json"
MEASURED_RECORDS     = (MEASURED_RECORD, "design/winner.json")
OPAMPS               = record.OTA_CELLS
DRAWN_CELLS          = (*record.OTA_CELLS, "bias", "resonator")

# record table: (schematic devices it sizes, kit model), as in the cell templates
OTA_TRANSISTORS      = {"bias_diode":     (1, NFET), "bias_mirror":    (1, NFET), "bias_pmos": (1, PFET),
                        "tail":           (1, PFET), "input_pair":     (2, PFET), "load":      (2, NFET),
                        "stage2":         (2, NFET), "stage2_load":    (2, PFET), "cmfb_tail": (1, PFET),
                        "cmfb_pair":      (2, PFET), "cmfb_load":      (2, NFET)}
BIAS_TRANSISTORS     = {"reference":      (1, PFET), "wide":           (1, PFET), "mirror":    (2, NFET),
                        "startup_pull":   (1, PFET), "startup_sense":  (1, NFET),
                        "startup_switch": (1, NFET), "output1":        (1, PFET), "output2":   (1, PFET)}
# record table: strings or capacitors it sizes
OTA_RESISTORS        = {"load_resistor": 2, "nulling_resistor": 2, "sense_resistor": 2}
BIAS_RESISTORS       = {}       # RB is drawn in the resonator's array
OTA_CAPACITORS       = {"miller_capacitor": 2, "cmfb_capacitor": 2}
BIAS_CAPACITORS      = {}
CELL_PARTS           = {"ota1": (OTA_TRANSISTORS, OTA_RESISTORS, OTA_CAPACITORS),
                        "ota2": (OTA_TRANSISTORS, OTA_RESISTORS, OTA_CAPACITORS),
                        "bias": (BIAS_TRANSISTORS, BIAS_RESISTORS, BIAS_CAPACITORS)}

# resonator table: strings a side; RQ spans C1 only, RZ is in series with C1 and C2
RESONATOR_STRINGS    = {"input_resistor": 1, "integrating_resistor": 1, "feedback_resistor": 1,
                        "damping_resistor": 1, "zero_resistor": 2}
RESONATOR_CAPACITORS = 4        # C1 and C2, both sides
F0_STRINGS           = 3        # RIN, RI2, RFB
SIDES                = 2

# passive floor
VARIANTS             = ("least-area", "all-rows")
FLOOR_UNITS          = range(1, 61)    # MIM units of one capacitor
F0_UNITS             = 2        # f0 units a side, for the mismatch rows
DAMPING_LONGEST_UM   = 20.0     # as handsize.resonator_estimate strings RQ
ZERO_LONGEST_UM      = 6.0      # and RZ


class AreaError(Exception):
    """A cell, a variant or a size that the area model can't take."""


# -----------------------------------------------------------------------------
# Devices
# -----------------------------------------------------------------------------
def _nanometres(value, name):
    if not value > 0:
        raise AreaError(f"{name} = {value} um is not positive")
    return drawing.nm(value)


def transistor_area(w, l, m, model=PFET):
    """One transistor of m fingers of width w and length l, um2.

    The fingers and a dummy share diffusion contacts where the generator's
    poly pads allow it; the row ends in a contact on each side and one
    diffusion break. Height is poly to poly: gate extension below, gate
    contact above. The n-well and the ring belong to the row, so to packing.
    """
    kind = drawing.MOSFETS.get(model)
    if kind is None:
        raise AreaError(f"no generator known for {model}")
    if m < 1 or m != int(m):
        raise AreaError(f"m = {m} is not a finger count")
    finger = devices.Finger(kind, _nanometres(w, "w"), _nanometres(l, "l"))
    pitch = devices.pitch(finger, finger, devices.can_share(finger, finger))
    fingers = int(m) + DUMMIES_PER_DEVICE
    length = (fingers - 1) * pitch + 2 * finger.diffusion_half + drawing.DIFF_SPACING
    height = finger.poly_top - finger.poly_bottom
    return length * height / SQUARE_UM2


def resistor_area(model, l, units):
    """A string of xhigh_po units of body length l, um2."""
    if model not in record.RESISTOR_WIDTHS:
        raise AreaError(f"resistor model {model!r} is not one of {sorted(record.RESISTOR_WIDTHS)}")
    if units < 1 or units != int(units):
        raise AreaError(f"units = {units} is not a unit count")
    unit = devices.ResistorUnit(model, drawing.nm(record.RESISTOR_WIDTHS[model]), _nanometres(l, "l"))
    box = unit.cell_box()
    return int(units) * box.height * (box.width + drawing.RESISTOR_SPACING) / SQUARE_UM2


def _mim_tile(w, l):
    """Pitch across, pitch along and box width of one MIM unit, nm.

    Across is the kit's cap_draw pitch of an nx array: plate with its via3
    column, then end_spacing; along is the generator's stacking pitch.
    """
    unit = devices.Capacitor(_nanometres(w, "w"), _nanometres(l, "l"), 1)
    left, right = unit.plate_x
    return right - left + drawing.CAP_END_SPACING, unit.unit_pitch, unit.cell_box().width


def capacitor_area(w, l, m):
    """A set of m MIM units, each its array tile, um2."""
    if m < 1 or m != int(m):
        raise AreaError(f"m = {m} is not a unit count")
    across, along, _ = _mim_tile(w, l)
    return int(m) * across * along / SQUARE_UM2


# -----------------------------------------------------------------------------
# Capacitor grid
# -----------------------------------------------------------------------------
@dataclass(frozen=True)
class Grid:
    """A common-centroid grid of MIM units in a one-unit ring of dummies."""
    units:     int            # active units
    rows:      int            # ring included
    columns:   int
    width_um:  float
    height_um: float
    tile_um2:  float          # active units, one array tile each
    stack_um2: float          # the layout generator's box of one stack of the units

    @property
    def area_um2(self):
        return self.width_um * self.height_um

    @property
    def dummies(self):
        return self.rows * self.columns - self.units


def capacitor_grid(units, side_um):
    """The grid of least box for units MIM units of side_um, with its ring.

    Columns are the layout generator's stacks (lugsize.layout.devices
    Capacitor, whose box Magic is checked against) at the kit's cap_draw
    pitch across. Unfilled places of the last row are dummies too. The
    comparison term is the generator's box of all the units in one stack,
    as the opamp layouts draw their capacitors.
    """
    if units < 1 or units != int(units):
        raise AreaError(f"{units} is not a unit count")
    units = int(units)
    size = _nanometres(side_um, "side")
    if not drawing.CAP_SIZE_MIN <= size <= drawing.CAP_SIZE_MAX:
        raise AreaError(f"a MIM unit of {side_um} um is outside the kit's {drawing.CAP_SIZE_MIN / 1000} to "
                        f"{drawing.CAP_SIZE_MAX / 1000} um")
    across, _, width = _mim_tile(side_um, side_um)
    found = []
    for columns in range(1, units + 1):
        rows = math.ceil(units / columns)
        ringed = (rows + 2, columns + 2)
        grid_width = (ringed[1] - 1) * across + width
        grid_height = devices.Capacitor(size, size, ringed[0]).cell_box().height
        if max(grid_width, grid_height) > GRID_ASPECT_MAX * min(grid_width, grid_height):
            continue
        found.append((grid_width * grid_height, abs(grid_width - grid_height), ringed, grid_width, grid_height))
    if not found:
        raise AreaError(f"no grid of {units} units is within an aspect of {GRID_ASPECT_MAX}")
    _, _, (rows, columns), grid_width, grid_height = min(found)
    stack = devices.Capacitor(size, size, units).cell_box()
    return Grid(units, rows, columns, grid_width / 1000, grid_height / 1000,
                capacitor_area(side_um, side_um, units), stack.width * stack.height / SQUARE_UM2)


# -----------------------------------------------------------------------------
# Cells
# -----------------------------------------------------------------------------
def _entry(table, name, keys=record.DEVICE_KEYS):
    """A record table by its dotted name, or raise naming it as written."""
    body = table
    for part in name.split("."):
        body = body.get(part) if isinstance(body, dict) else None
    if not isinstance(body, dict):
        raise record.RecordError(f"[{name}] is missing")
    for key in keys:
        if key not in body:
            raise record.RecordError(f"[{name}]: {key} is missing")
    return body


def raw_cell_area(table, cell):
    """Sum of a cell's device areas before packing, um2."""
    if cell not in CELL_PARTS:
        raise AreaError(f"no area model for {cell}; the cells are {', '.join(CELL_PARTS)}")
    transistors, resistors, capacitors = CELL_PARTS[cell]
    total = 0.0
    for name, (count, model) in transistors.items():
        entry = _entry(table, f"{cell}.{name}")
        total += count * transistor_area(entry["w"], entry["l"], entry["m"], model)
    for name, count in resistors.items():
        entry = _entry(table, f"{cell}.{name}", record.RESISTOR_KEYS)
        total += count * resistor_area(entry["model"], entry["l"], entry["units"])
    for name, count in capacitors.items():
        entry = _entry(table, f"{cell}.{name}")
        total += count * capacitor_area(entry["w"], entry["l"], entry["m"])
    return total


def cell_area(table, cell):
    """Model area of ota1, ota2 or bias, um2."""
    return packing()["opamp"] * raw_cell_area(table, cell)


def _square_unit(table):
    """The resonator's MIM unit as (side, count); the grid takes square units."""
    unit = _entry(table, "resonator.integrating_capacitor")
    if unit["w"] != unit["l"]:
        raise AreaError(f"[resonator.integrating_capacitor]: {unit['w']} x {unit['l']} um is not square")
    return unit["w"], unit["m"]


def resonator_grid(table):
    """The grid of C1 and C2 of both sides from the record."""
    side, count = _square_unit(table)
    return capacitor_grid(RESONATOR_CAPACITORS * count, side)


def raw_passive_area(table):
    """The resonator's own resistors, the bias cell's RB and the capacitor grid before packing, um2."""
    total = 0.0
    for name, strings in RESONATOR_STRINGS.items():
        entry = _entry(table, f"resonator.{name}", record.SIDED_KEYS)
        units = strings * (entry["positive_units"] + entry["negative_units"])
        total += resistor_area(entry["model"], entry["l"], units)
    entry = _entry(table, "bias.resistor", record.RESISTOR_KEYS)
    total += resistor_area(entry["model"], entry["l"], entry["units"])
    return total + resonator_grid(table).area_um2


def raw_resonator_area(table):
    """The resonator's passives and its three cells before packing, um2."""
    return raw_passive_area(table) + sum(raw_cell_area(table, cell) for cell in CELL_PARTS)


def resonator_area(table):
    """Model area of the whole resonator: passives and the three cells, um2."""
    return packing()["resonator"] * raw_resonator_area(table)


def fitted_packing(table, outline, cells=OPAMPS):
    """Drawn over raw model area, summed over the given cells."""
    return sum(outline[cell] for cell in cells) / sum(raw_cell_area(table, cell) for cell in cells)


def fitted_top_packing(table, outline):
    """The resonator's drawn outline over its raw model: passives and the three cells."""
    return outline["resonator"] / raw_resonator_area(table)


# -----------------------------------------------------------------------------
# Drawn outlines
# -----------------------------------------------------------------------------
def drawn(path=DRAWN_FILE):
    """{record path: {cell: um2}} of design/drawn_area.toml, every table checked whole."""
    path = Path(path)
    try:
        tables = tomllib.loads(path.read_text())
    except OSError:
        raise AreaError(f"{relative(path)}: no drawn outlines; python -m lugsize.layout.outlines writes them") from None
    except tomllib.TOMLDecodeError as error:
        raise AreaError(f"{relative(path)}: {error}") from None
    found = {}
    for name, body in tables.items():
        if not isinstance(body, dict):
            raise AreaError(f"{relative(path)}: {name} is not a table")
        keys = {"record", *DRAWN_CELLS}
        if set(body) != keys:
            raise AreaError(f"{relative(path)}: [{name}] holds {', '.join(sorted(body))}, "
                            f"not {', '.join(sorted(keys))}")
        source = body["record"]
        if not isinstance(source, str) or Path(source).stem != name:
            raise AreaError(f"[{name}]: record {source!r} is not the record of that name")
        for cell in DRAWN_CELLS:
            value = body[cell]
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not 0 < value < math.inf:
                raise AreaError(f"{relative(path)}: [{name}] {cell} = {value!r} is not a positive area")
        found[source] = {cell: float(body[cell]) for cell in DRAWN_CELLS}
    return found


def drawn_outlines(source, path=DRAWN_FILE):
    """{cell: um2} of one record in design/drawn_area.toml."""
    found = drawn(Path(path))
    if source not in found:
        raise AreaError(f"{relative(path)}: no outlines of {source}; python -m lugsize.layout.outlines writes them")
    return found[source]


@functools.cache
def packing(path=DRAWN_FILE, source=MEASURED_RECORD):
    """{"opamp", "resonator"} factors fitted to one record's drawn outlines."""
    table = record.load(ROOT / source)
    outline = drawn_outlines(source, Path(path))
    return {"opamp": fitted_packing(table, outline), "resonator": fitted_top_packing(table, outline)}


# -----------------------------------------------------------------------------
# Passive floor
# -----------------------------------------------------------------------------
def passive_cost(units, f0_hz, unity_hz, side_um, models_used, bound_ohm=None):
    """(drawn area, R) of the resonator's passives with C of units MIM units.

    R follows from f0 with the finite-fu correction. Each f0 string is
    F0_UNITS units of at least UNIT_AREA_UM2; RQ and RZ follow R as the hand
    sizing strings them. The area is infinite where a row or the kit
    refuses: R over bound_ohm, an f0 unit under the mismatch area, or a unit
    shorter than the kit draws.
    """
    f0_model, damping_model, zero_model = models_used
    correction = 1 + 1.5 * f0_hz / unity_hz
    capacitance = handsize.mim_capacitance(side_um, side_um, units)
    resistance = 1 / (2 * math.pi * f0_hz * capacitance * correction)
    if bound_ohm is not None and resistance > bound_ohm:
        return math.inf, resistance
    try:
        length = handsize.unit_length(f0_model, resistance / F0_UNITS)
        damping = handsize.string(damping_model, handsize.Q_RATIO * resistance, DAMPING_LONGEST_UM)
        zero = handsize.string(zero_model, 1.5 * resistance * f0_hz / unity_hz, ZERO_LONGEST_UM)
    except handsize.SizingError:
        return math.inf, resistance
    if length < drawing.RESISTOR_LENGTH_MIN / 1000 or length * record.RESISTOR_WIDTHS[f0_model] < handsize.UNIT_AREA_UM2:
        return math.inf, resistance
    area = resistor_area(f0_model, length, F0_STRINGS * SIDES * F0_UNITS)
    area += resistor_area(damping_model, damping["l"], RESONATOR_STRINGS["damping_resistor"] * SIDES * damping["units"])
    area += resistor_area(zero_model, zero["l"], RESONATOR_STRINGS["zero_resistor"] * SIDES * zero["units"])
    area += capacitor_grid(RESONATOR_CAPACITORS * units, side_um).area_um2
    return area, resistance


def floor_inputs(spec, table):
    """f0, fu at the hand record's typical corner, the MIM unit and the string models."""
    typical = spec.typical.name
    unity = min(_entry(table, f"{cell}.predicted.{typical}", ("ugf_mhz",))["ugf_mhz"]
                for cell in record.OTA_CELLS) * 1e6
    side, _ = _square_unit(table)
    models_used = tuple(_entry(table, f"resonator.{name}", ("model",))["model"]
                        for name in ("input_resistor", "damping_resistor", "zero_resistor"))
    return spec.f0_hz, unity, side, models_used


def passive_floor(spec, variant="least-area", table=None):
    """(area um2, MIM units a capacitor, R ohm) of the least passive area.

    variant "all-rows" adds the noise row: R at most the record's
    noise_bound_ohm times the resistors' share of the noise power. table is
    the loaded record, design/hand.toml when None.
    """
    if variant not in VARIANTS:
        raise AreaError(f"variant {variant!r} is not one of {', '.join(VARIANTS)}")
    table = record.load() if table is None else table
    f0_hz, unity_hz, side_um, models_used = floor_inputs(spec, table)
    bound = None
    if variant == "all-rows":
        bound = handsize.RESISTOR_SHARE * _entry(table, "resonator", ("noise_bound_ohm",))["noise_bound_ohm"]
    costs = {units: passive_cost(units, f0_hz, unity_hz, side_um, models_used, bound) for units in FLOOR_UNITS}
    best = min(costs, key=lambda units: (costs[units][0], units))
    area, resistance = costs[best]
    if math.isinf(area):
        raise AreaError(f"no C of {FLOOR_UNITS[0]} to {FLOOR_UNITS[-1]} units meets the {variant} rows")
    return area, best, resistance


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------
def report(table, spec, outline=None):
    """The printed lines of the model, the floors and the grid; outline is the record's drawn one, if measured."""
    factors = packing()
    outline = outline or {}
    known = lambda cell: f"{outline[cell]:12,.1f}" if cell in outline else f"{'none':>12s}"
    lines = ["cell        raw um2   model um2      drawn um2"]
    for cell in CELL_PARTS:
        lines.append(f"{cell:9s} {raw_cell_area(table, cell):9,.1f} {cell_area(table, cell):11,.1f}   {known(cell)}")
    passives = raw_passive_area(table)
    lines.append(f"{'passives':9s} {passives:9,.1f} {factors['resonator'] * passives:11,.1f}   {'none':>12s}")
    lines.append(f"{'resonator':9s} {raw_resonator_area(table):9,.1f} {resonator_area(table):11,.1f}   "
                 f"{known('resonator')}")
    lines.append(f"packing opamp {factors['opamp']:.4f} and resonator {factors['resonator']:.4f}, fitted to the "
                 f"drawn outlines of {MEASURED_RECORD} ({relative(DRAWN_FILE)})")
    if outline:
        lines.append(f"this record fits opamp {fitted_packing(table, outline):.4f} and resonator "
                     f"{fitted_top_packing(table, outline):.4f}")
    for variant in VARIANTS:
        area, units, resistance = passive_floor(spec, variant, table)
        lines.append(f"passive floor {variant:10s} {area:9,.1f} um2 drawn ({factors['resonator'] * area:,.1f} packed) "
                     f"at {units} MIM units a capacitor, R {resistance / 1e3:.2f} kOhm")
    grid = resonator_grid(table)
    lines.append(f"capacitor grid {grid.units} units in {grid.rows} x {grid.columns} with the ring "
                 f"({grid.dummies} dummies): {grid.width_um:.2f} x {grid.height_um:.2f} um = {grid.area_um2:,.1f} um2")
    lines.append(f"  against the generator's one stack of {grid.units} units {grid.stack_um2:,.1f} um2 "
                 f"({grid.area_um2 / grid.stack_um2:.3f}) and {grid.units} array tiles {grid.tile_um2:,.1f} um2 "
                 f"({grid.area_um2 / grid.tile_um2:.3f}); finding 13 gave 9,600 to 12,000 um2")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m lugsize.sizing.area", description="area model and passive floor")
    parser.add_argument("--record", default=str(record.HAND_RECORD), help="sizing record (default design/hand.toml)")
    options = parser.parse_args(argv)
    try:
        table = record.load(options.record)
        lines = report(table, handsize.specification(), drawn().get(relative(options.record)))
    except (record.RecordError, AreaError, LayoutError, handsize.SizingError, models.ModelError) as error:
        print(f"area: {' '.join(str(error).split())}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
