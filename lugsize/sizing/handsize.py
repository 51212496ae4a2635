# =============================================================================
# lugsize/sizing/handsize.py
# Hand sizing of the resonator's two opamps
# =============================================================================
"""First design of ota1 and ota2 from the specification and the gm/ID tables.

The six steps are those of section 11 of "make size: least-area sizing of
the resonator". Every figure here is an estimate that the schematic
simulation judges.
"""

import argparse
import math
import os
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import lugsize.spec
from lugsize.benches import bench, probe
from lugsize.kit import gmid, models, passives
from lugsize.netlist import record, render, supply

# -----------------------------------------------------------------------------
# Constants
# -----------------------------------------------------------------------------
ROOT              = Path(__file__).resolve().parents[2]
SETTINGS          = lugsize.spec.load().settings
BOLTZMANN         = 1.380649e-23
KELVIN            = 273.15

# guard bands at schematic level, for the figures layout moves; the
# optimiser holds the same ones
GUARD_BANDWIDTH   = SETTINGS["guard"]["bandwidth"]
GUARD_PHASE_DEG   = SETTINGS["guard"]["phase_deg"]
GUARD_CURRENT     = SETTINGS["guard"]["current"]
GUARD_INVERSE_Q   = SETTINGS["guard"]["inverse_q"]
# extra margin for layout parasitics, recalibrated after extraction
LAYOUT_BANDWIDTH  = SETTINGS["layout"]["bandwidth"]
LAYOUT_PHASE_DEG  = SETTINGS["layout"]["phase_deg"]
EXTRACTED_PHASE_DEG = SETTINGS["extraction"]["hand_phase"]["pm_deg"]

# resonator estimate
RESISTOR_SHARE    = 0.72      # resistors' share of the noise power
NOISE_RESISTORS   = 6.0       # RIN, RFB, RI2 on both sides, referred at f0
Q_RATIO           = 30.0      # RQ / R
UNIT_AREA_UM2     = 21.5      # W L of one f0 unit, for 4 sigma of f0 within 3 %
F0_MODEL          = "2p85"
DAMPING_MODEL     = "1p41"
ZERO_MODEL        = "5p73"
UNIT_LENGTH_MAX   = 12.0      # longest f0 resistor unit, um
CAP_UNIT_UM       = 10.0      # MIM unit side, um
MIM_AREA_F_UM2    = {"typ": 2.0e-15, "high": 2.23e-15, "low": 1.78e-15}   # kit's cap_mim_m3_1
MIM_GROW_UM       = {"typ": 0.15,    "high": 0.245,    "low": 0.055}      # drawn to electrical
NEXT_STAGE_F      = 50e-15    # modulator input at OUT1
QUANTIZER_F       = 50e-15    # quantizer and feedforward at OUT2

# opamp plan: device, length (um), gm/ID (1/V)
PLAN = {
    "input_pair":  ("pfet_01v8_lvt", 1.0,  12.0),
    "load":        ("nfet_01v8_lvt", 0.5,  12.0),
    "stage2":      ("nfet_01v8_lvt", 0.5,  12.0),
    "stage2_load": ("pfet_01v8_lvt", 0.5,  9.0),
    "tail":        ("pfet_01v8_lvt", 1.0,  14.0),
    "bias_pmos":   ("pfet_01v8_lvt", 1.0,  14.0),
    "cmfb_tail":   ("pfet_01v8_lvt", 1.0,  14.0),
    "bias_diode":  ("nfet_01v8_lvt", 1.0,  14.0),
    "bias_mirror": ("nfet_01v8_lvt", 1.0,  14.0),
    "cmfb_pair":   ("pfet_01v8_lvt", 0.5,  12.0),
    "cmfb_load":   ("nfet_01v8_lvt", 1.0,  12.0),
}
IBIAS_A           = 10e-6     # each opamp's reference
CMFB_TAIL_RATIO   = 1.0       # CMFB tail over IBIAS
STAGE2_RATIO      = 2.0       # least stage-2 over stage-1 branch current
STAGE2_GAIN_MIN   = 12.0      # stage-2 gain into the DC load, so the Miller loop holds
MILLER_SIDE_MIN_UM = 8.0      # CC well above the stage-1 node capacitance
NOISE_GAMMA       = 1.0       # channel noise factor, moderate inversion
LOAD_NOISE_RATIO  = 1.0       # gm3 over gm1, same current and gm/ID
FINGER_MAX_UM     = 5.0
FINGER_MIN_UM     = 0.42
GRID_UM           = 0.01
VDS_TABLE_V       = 0.45      # drain voltage of the table look-ups
VDSAT_FLOOR_V     = 0.10      # weak-inversion saturation voltage, about 4 kT/q
SWING_V           = 0.10      # output swing kept clear of the rails
DRAIN_F_PER_UM    = {"nfet_01v8_lvt": 0.9e-15, "pfet_01v8_lvt": 1.0e-15}
LOAD_RESISTOR_GAIN = 8.0      # RL over the stage-1 device resistance
SENSE_RESISTOR_GAIN = 20.0    # RS over the opamp's DC load
NULLING_FACTOR    = 1.5       # RC over 1/gm2
CMFB_CROSSOVER_HZ = 15e6      # CM loop crossover, under the sense and CM output poles

# bias cell
BIAS_WIDE_RATIO   = 4         # K, wide over reference
BIAS_UNITS        = 2         # RB units of the resonator's width
BIAS_STARTUP      = {"startup_pull":   {"w": 0.42, "l": 8.0, "m": 1},    # weak: sets the branch current
                     "startup_sense":  {"w": 2.0,  "l": 0.5, "m": 1},
                     "startup_switch": {"w": 0.42, "l": 1.0, "m": 1}}

# damping budget: 1/Q between the floor and 1/Q_min less GUARD_INVERSE_Q
DAMPING_FLOOR     = 0.004     # Q at most 250 at the best, so none rings up
ZERO_TRIMS        = 3         # simulated trims of RZ at most
UNITY_ATTEMPTS    = 6         # designs at raised unity-gain and phase targets at most
UNITY_STEP_MARGIN = 1.02      # over the ugf shortfall, for the next attempt
NULLING_STEP_PER_DEG = 0.06   # RC gm2 up by this per degree of simulated shortfall
NULLING_STEP_MAX  = 1.5
NULLING_MAX       = 3.0
PHASE_STEP_MARGIN_DEG = 0.5
ZERO_CENTRED      = 0.001     # in 1/Q, between the spread's middle and the window's
HAND_DIR          = ROOT / "build" / "hand"
# names the committed record wherever --out puts it, so that make hand's copy
# in build/rebuilt equals design/hand.toml byte for byte
HEADER            = ("=============================================================================",
                    "design/hand.toml",
                    "Hand sizing record of the resonator, its opamps and its bias",
                    "=============================================================================",
                    "generated by lugsize.sizing.handsize (python -m lugsize.sizing.handsize) from the locked",
                    "limits and the gm/ID tables of make gmid; do not edit")


class SizingError(Exception):
    """The specification can't be met by this plan, or an input is missing."""


# -----------------------------------------------------------------------------
# Specification
# -----------------------------------------------------------------------------
@dataclass
class Specification:
    corners:        list
    vdd:            float
    f0_hz:          float
    ugf_hz:         float
    pm_deg:         float
    current_a:      float
    noise_v:        float
    q_min:          float
    typical:        lugsize.spec.Corner
    noise_band_hz:  tuple
    study:          tuple
    rows:           dict


def _bound(loaded, name, key):
    value = getattr(loaded.row(name), key)
    if value is None:
        raise SizingError(f"{loaded.limits}: row {name} has no {key}")
    return value


def specification(limits=None):
    """The rows the hand sizing designs for, from lugsize.spec; limits names a copy of the limits."""
    try:
        loaded = lugsize.spec.load(limits=limits)
        corners = list(loaded.corners)
        vdd = {corner.vdd for corner in corners}
        if len(vdd) != 1:
            raise SizingError("the corners disagree on VDD")
        return Specification(corners, vdd.pop(), loaded.f0_hz,
                             min(_bound(loaded, "ugf1", "minimum"), _bound(loaded, "ugf2", "minimum")) * 1e6,
                             max(_bound(loaded, "pm1", "minimum"), _bound(loaded, "pm2", "minimum")),
                             _bound(loaded, "current", "maximum") * 1e-3,
                             _bound(loaded, "noise", "maximum") * 1e-6,
                             _bound(loaded, "q", "minimum"),
                             loaded.typical, loaded.noise_band_hz, loaded.study_conditions, loaded.rows)
    except lugsize.spec.SpecError as error:
        raise SizingError(str(error)) from None


# -----------------------------------------------------------------------------
# Resistor strings and MIM units
# -----------------------------------------------------------------------------
def unit_length(model, resistance):
    """Length of one unit of the given resistance, on the grid."""
    effective = passives.effective_width(passives.RESISTOR_WIDTHS[model])
    body = resistance - 2 * passives.HEAD_OHM_UM / (effective + passives.HEAD_WIDTH_UM)
    if body <= 0:
        raise SizingError(f"{resistance:.0f} ohm is less than the heads of a {model} unit")
    return round(body * effective / passives.SHEET_OHM + passives.LENGTH_LOSS_UM, 2)


def string(model, resistance, longest, shortest=0.5):
    """Fewest equal units of at most `longest` um that make `resistance`."""
    units = max(1, math.ceil(resistance / passives.unit_resistance(model, longest)))
    length = unit_length(model, resistance / units)
    if length < shortest:
        raise SizingError(f"{resistance:.0f} ohm needs a {model} unit under {shortest} um")
    return {"model": model, "l": length, "units": units}


def string_resistance(entry):
    return entry["units"] * passives.unit_resistance(entry["model"], entry["l"])


def mim_capacitance(side_w, side_l, units=1, corner="typ"):
    grow = MIM_GROW_UM[corner]
    return units * MIM_AREA_F_UM2[corner] * (side_w + grow) * (side_l + grow)


def mim_scale(side, corner):
    """A square MIM at a capacitor corner over its nominal value."""
    return mim_capacitance(side, side, corner=corner) / mim_capacitance(side, side)


# -----------------------------------------------------------------------------
# Resonator estimate
# -----------------------------------------------------------------------------
def resistor_noise_bound(spec):
    """Largest R whose resistors alone meet the noise row at the hottest corner."""
    hottest = max(corner.temp for corner in spec.corners)
    band = spec.noise_band_hz[1] - spec.noise_band_hz[0]
    density = 4 * BOLTZMANN * (hottest + KELVIN) * (NOISE_RESISTORS + 2.0 / Q_RATIO)
    return spec.noise_v ** 2 / (band * density)


def resonator_estimate(spec, unity_hz):
    """R, C, RQ and RZ as unit strings, for an opamp of unity-gain frequency unity_hz."""
    bound = resistor_noise_bound(spec)
    target = RESISTOR_SHARE * bound
    correction = 1.0 + 1.5 * spec.f0_hz / unity_hz
    ideal_c = 1.0 / (2 * math.pi * spec.f0_hz * target * correction)
    unit_c = mim_capacitance(CAP_UNIT_UM, CAP_UNIT_UM)
    units_c = max(1, round(ideal_c / unit_c))
    capacitance = units_c * unit_c
    resistance = 1.0 / (2 * math.pi * spec.f0_hz * capacitance * correction)
    longest = max(UNIT_LENGTH_MAX, UNIT_AREA_UM2 / passives.RESISTOR_WIDTHS[F0_MODEL])
    f0_string = string(F0_MODEL, resistance, longest)
    if f0_string["l"] * passives.RESISTOR_WIDTHS[F0_MODEL] < UNIT_AREA_UM2:
        raise SizingError(f"R unit of {f0_string['l']} um is under {UNIT_AREA_UM2} um2")
    return {
        "f0_hz":                    spec.f0_hz,
        "unity_gain_estimate_hz":   unity_hz,
        "noise_bound_ohm":          round(bound, 1),
        "resistance_ohm":           round(string_resistance(f0_string), 1),
        "capacitance_f":            capacitance,
        "next_stage_capacitance_f": NEXT_STAGE_F,
        "quantizer_capacitance_f":  QUANTIZER_F,
        "input_resistor":           dict(f0_string),
        "integrating_resistor":     dict(f0_string),
        "feedback_resistor":        dict(f0_string),
        "damping_resistor":         string(DAMPING_MODEL, Q_RATIO * resistance, 20.0),
        "zero_resistor":            string(ZERO_MODEL, 1.5 * resistance * spec.f0_hz / unity_hz, 6.0),
        "integrating_capacitor":    {"w": CAP_UNIT_UM, "l": CAP_UNIT_UM, "m": units_c},
    }


def sided(entry):
    """A resonator resistor string with its unit count on each side."""
    return {"model": entry["model"], "l": entry["l"], "positive_units": entry["units"],
            "negative_units": entry["units"]}


def opamp_load(name, resonator):
    """Conductance at DC and near fu, and capacitance, on each output."""
    r = resonator["resistance_ohm"]
    rq = string_resistance(resonator["damping_resistor"])
    rz = string_resistance(resonator["zero_resistor"])
    if name == "ota1":
        replica = r / 2                              # RIN and RFB at the replica input
        dc = 1 / r + 1 / (rq + replica) + 1 / r      # RI2, RQ, next RIN
        high = dc + 1 / (rz + replica)               # C1 shorts near fu
        capacitance = resonator["next_stage_capacitance_f"]
    else:
        replica = r                                  # RI2 at the replica input
        dc = 1 / r                                   # RFB
        high = dc + 1 / (rz + replica)
        capacitance = resonator["quantizer_capacitance_f"]
    return {"conductance_dc_s": dc, "conductance_s": high, "capacitance_f": capacitance}


# -----------------------------------------------------------------------------
# Devices
# -----------------------------------------------------------------------------
@dataclass
class Tables:
    folder: Path
    cache:  dict = field(default_factory=dict)

    def get(self, device, corner):
        key = (device, corner)
        if key not in self.cache:
            self.cache[key] = gmid.load_device(device, corner, self.folder)
        return self.cache[key]


def look(tables, name, corner, gm_id=None):
    device, length, planned = PLAN[name]
    return gmid.at(tables.get(device, corner), gm_id=gm_id or planned, l=length, vds=VDS_TABLE_V)


def gm_id_at_density(tables, name, corner, density):
    """gm/ID at a given ID/W, by bisection along the table."""
    device, length, _ = PLAN[name]
    table = tables.get(device, corner)
    low, high = 3.0, 30.0
    for _ in range(60):
        middle = 0.5 * (low + high)
        try:
            value = gmid.at(table, gm_id=middle, l=length, vds=VDS_TABLE_V)["id_a_per_um"]
        except gmid.TableError:
            high = middle
            continue
        if value > density:
            low = middle
        else:
            high = middle
    point = gmid.at(table, gm_id=low, l=length, vds=VDS_TABLE_V)
    if abs(point["id_a_per_um"] / density - 1) > 0.02:
        raise SizingError(f"{name} at {corner}: no point of {density:.3g} A/um in the table")
    point["gm_id"] = low
    return point


def fingers(total_um, even):
    """Finger width and count for a total width."""
    count = max(2 if even else 1, math.ceil(total_um / FINGER_MAX_UM))
    if even and count % 2:
        count += 1
    width = max(FINGER_MIN_UM, round(total_um / count / GRID_UM) * GRID_UM)
    return {"w": round(width, 2), "l": None, "m": count}


def device_entry(name, total_um, even=False):
    entry = fingers(total_um, even)
    entry["l"] = PLAN[name][1]
    return entry


# -----------------------------------------------------------------------------
# Opamp
# -----------------------------------------------------------------------------
def miller_capacitance(side):
    return mim_capacitance(side, side)


def corner_point(tables, corner, densities, currents, widths):
    """Small-signal values of the opamp at one corner, from the tables."""
    values = {}
    for name, density in densities.items():
        point = gm_id_at_density(tables, name, corner, density)
        values[name] = dict(point, gm=point["gm_id"] * currents[name], gds=point["gm_id"] * currents[name] / point["gm_gds"],
                            cgg=point["cgg_f_per_um"] * widths[name])
    return values


def predict(spec, corner, tables, design, load):
    """ugf, p2, zero, phase margin and DC gain at one corner."""
    point = corner_point(tables, corner.name, design["densities"], design["currents"], design["widths"])
    miller = design["miller_f"] * mim_scale(design["miller_side_um"], corner.cap)
    cmfb = design["cmfb_f"] * mim_scale(design["miller_side_um"], corner.cap)
    gm1, gm2 = point["input_pair"]["gm"], point["stage2"]["gm"]
    drain = DRAIN_F_PER_UM
    c1 = point["stage2"]["cgg"] + drain["pfet_01v8_lvt"] * design["widths"]["input_pair"] \
        + drain["nfet_01v8_lvt"] * design["widths"]["load"]
    cl = load["capacitance_f"] + drain["nfet_01v8_lvt"] * design["widths"]["stage2"] \
        + drain["pfet_01v8_lvt"] * design["widths"]["stage2_load"] + cmfb
    g1 = point["input_pair"]["gds"] + point["load"]["gds"] + 1 / design["load_resistor_ohm"]
    gl = point["stage2"]["gds"] + point["stage2_load"]["gds"] + load["conductance_s"] + 2 / design["sense_resistor_ohm"]
    gl_dc = point["stage2"]["gds"] + point["stage2_load"]["gds"] + load["conductance_dc_s"] + 2 / design["sense_resistor_ohm"]
    # both from a1, the first-order term of the two-pole denominator
    first_order = gm2 * miller + gl * (c1 + miller) + g1 * (cl + miller)
    p2 = first_order / (c1 * cl + miller * (c1 + cl)) / (2 * math.pi)
    unity = gm1 * gm2 / first_order / (2 * math.pi)
    nulling = design["nulling_ohm"]
    zero = math.inf if nulling * gm2 <= 1 else 1 / (2 * math.pi * miller * (nulling - 1 / gm2))
    pole3 = 1 / (2 * math.pi * nulling * c1)
    phase = 90 - math.degrees(math.atan(unity / p2)) + math.degrees(math.atan(unity / zero)) \
        - math.degrees(math.atan(unity / pole3))
    # gain budget: stage 1 into its devices and RL, stage 2 into the resonator's DC load
    stage1, stage2 = gm1 / g1, gm2 / gl_dc
    return {"gm1_s": gm1, "gm2_s": gm2, "stage1_capacitance_f": c1, "load_capacitance_f": cl,
            "ugf_mhz": unity / 1e6, "p2_mhz": p2 / 1e6, "zero_mhz": zero / 1e6 if math.isfinite(zero) else 1e9,
            "pole3_mhz": pole3 / 1e6, "pm_deg": phase, "stage1_gain_db": 20 * math.log10(stage1),
            "stage2_gain_db": 20 * math.log10(stage2), "gain_db": 20 * math.log10(stage1 * stage2)}


def common_window(windows):
    """Intersection of per-corner (bottom, top) windows; raise when empty."""
    if not windows:
        raise SizingError("no corner windows to intersect")
    bottom = max(low for low, _ in windows.values())
    top = min(high for _, high in windows.values())
    if bottom >= top:
        raise SizingError(f"no common VCM window: {windows}")
    return bottom, top


def vcm_window(spec, tables, design):
    """Common window of VCM over the corners."""
    windows = {}
    for corner in spec.corners:
        point = corner_point(tables, corner.name, design["densities"], design["currents"], design["widths"])
        vsat = {name: max(2.0 / point[name]["gm_id"], VDSAT_FLOOR_V) for name in point}
        top = spec.vdd - point["input_pair"]["vgs_v"] - vsat["tail"]
        top = min(top, spec.vdd - point["cmfb_pair"]["vgs_v"] - vsat["cmfb_tail"], spec.vdd - vsat["stage2_load"] - SWING_V)
        bottom = max(point["load"]["vgs_v"] - point["input_pair"]["vgs_v"] + vsat["input_pair"], vsat["stage2"] + SWING_V)
        windows[corner.name] = (bottom, top)
    low, high = common_window(windows)
    per_corner = {name: {"min_v": round(bottom, 4), "max_v": round(top, 4)} for name, (bottom, top) in windows.items()}
    return low, high, per_corner


def noise_gm1(resistance):
    """Least gm1 whose pair and load noise stays inside the opamps' share.

    Opamp noise and resistor noise meet at the same virtual grounds, so their
    ratio is taken at the opamp input: 16 kT/gm1 for one opamp against
    4 kT R for each of the NOISE_RESISTORS resistors.
    """
    ratio = (1 - RESISTOR_SHARE) / RESISTOR_SHARE
    opamp = 2 * 4 * NOISE_GAMMA * (1 + LOAD_NOISE_RATIO) * len(record.OTA_CELLS)
    return opamp / (ratio * 4 * resistance * NOISE_RESISTORS)


def size_opamp(spec, name, tables, resonator, scale=1.0, nulling=NULLING_FACTOR):
    """One opamp: gm1 from noise, CC from the unity-gain frequency, stage 2 from margin.

    scale raises the unity-gain target above the corners' own, so that the
    study's conditions hold it too, and nulling is RC gm2, which the
    simulated phase margin sets.
    """
    load = opamp_load(name, resonator)
    slow = min(spec.corners, key=lambda corner: look(tables, "input_pair", corner.name)["id_a_per_um"])
    unity_target = spec.ugf_hz * GUARD_BANDWIDTH * LAYOUT_BANDWIDTH * scale
    phase_target = spec.pm_deg + GUARD_PHASE_DEG + LAYOUT_PHASE_DEG
    typical = spec.typical
    density = {key: look(tables, key, typical.name)["id_a_per_um"] for key in PLAN}
    slow_gm_id = gm_id_at_density(tables, "input_pair", slow.name, density["input_pair"])["gm_id"]
    branch = noise_gm1(resonator["resistance_ohm"]) / slow_gm_id
    # CC for the target with an ideal second stage, never under the floor
    miller = branch * slow_gm_id / (2 * math.pi * unity_target * mim_scale(MILLER_SIDE_MIN_UM, slow.cap))
    side = max(MILLER_SIDE_MIN_UM, round(math.sqrt(miller / MIM_AREA_F_UM2["typ"]) - MIM_GROW_UM["typ"], 1))
    miller = mim_capacitance(side, side)
    stage2 = max(STAGE2_RATIO * branch, STAGE2_GAIN_MIN * load["conductance_dc_s"] / PLAN["stage2"][2])
    for _ in range(60):
        currents = {"input_pair": branch, "load": branch, "stage2": stage2,
                    "stage2_load": stage2, "tail": 2 * branch, "bias_pmos": IBIAS_A,
                    "bias_diode": IBIAS_A, "bias_mirror": IBIAS_A, "cmfb_tail": CMFB_TAIL_RATIO * IBIAS_A,
                    "cmfb_pair": CMFB_TAIL_RATIO * IBIAS_A / 2, "cmfb_load": CMFB_TAIL_RATIO * IBIAS_A / 2}
        # widths from the currents at the planned densities
        widths = {key: currents[key] / density[key] for key in PLAN}
        typical_point = corner_point(tables, typical.name, density, currents, widths)
        gm2 = typical_point["stage2"]["gm"]
        g1 = typical_point["input_pair"]["gds"] + typical_point["load"]["gds"]
        design = {"densities": density, "currents": currents, "widths": widths, "miller_side_um": side,
                  "miller_f": miller, "nulling_ohm": nulling / gm2,
                  "load_resistor_ohm": LOAD_RESISTOR_GAIN / g1,
                  "sense_resistor_ohm": SENSE_RESISTOR_GAIN / load["conductance_dc_s"],
                  "cmfb_f": typical_point["cmfb_pair"]["gm"] / (2 * math.pi * 2 * CMFB_CROSSOVER_HZ)}
        figures = {corner.name: predict(spec, corner, tables, design, load) for corner in spec.corners}
        unity = min(figure["ugf_mhz"] * 1e6 for figure in figures.values())
        phase = min(figure["pm_deg"] for figure in figures.values())
        if unity >= unity_target and phase >= phase_target:
            return design, figures, load
        if unity < unity_target:
            branch *= min(1.2, max(1.02, unity_target / unity))
        if phase < phase_target:
            stage2 *= 1.1
    raise SizingError(f"{name}: no plan meets {unity_target / 1e6:.0f} MHz and {phase_target:.0f} deg: {figures}")


def opamp_table(spec, name, tables, design, figures):
    """The record entries of one opamp."""
    widths = design["widths"]
    low, high, window = vcm_window(spec, tables, design)
    table = {"ibias_a": IBIAS_A, "vcm_v": round(0.5 * (low + high), 2)}
    for key in ("bias_diode", "bias_mirror", "bias_pmos", "tail"):
        table[key] = device_entry(key, widths[key])
    table["input_pair"] = device_entry("input_pair", widths["input_pair"], even=True)
    for key in ("load", "stage2", "stage2_load"):
        table[key] = device_entry(key, widths[key], even=True)
    for key in ("cmfb_tail", "cmfb_pair", "cmfb_load"):
        table[key] = device_entry(key, widths[key])
    # mirror ratios kept exact: same finger width, counts in the current ratio
    table["bias_mirror"] = dict(table["bias_diode"])
    tail_count = max(1, round(table["bias_pmos"]["m"] * design["currents"]["tail"] / IBIAS_A))
    table["tail"] = dict(table["bias_pmos"], m=tail_count + tail_count % 2)
    table["cmfb_tail"] = dict(table["bias_pmos"], m=max(1, round(table["bias_pmos"]["m"] * CMFB_TAIL_RATIO)))
    stage2_count = round(table["load"]["m"] * design["currents"]["stage2"] / design["currents"]["load"])
    table["stage2"] = dict(table["load"], m=stage2_count + stage2_count % 2)
    side = design["miller_side_um"]
    table["miller_capacitor"] = {"w": side, "l": side, "m": 1}
    cmfb_side = max(4.0, round(math.sqrt(design["cmfb_f"] / MIM_AREA_F_UM2["typ"]) - MIM_GROW_UM["typ"], 1))
    table["cmfb_capacitor"] = {"w": cmfb_side, "l": cmfb_side, "m": 1}
    table["load_resistor"] = string("0p35", design["load_resistor_ohm"], 20.0)
    table["nulling_resistor"] = string("2p85", max(design["nulling_ohm"], passives.unit_resistance("2p85", 0.5)), 8.0)
    table["sense_resistor"] = string("0p35", design["sense_resistor_ohm"], 20.0)
    typical = spec.typical.name
    cgg = look(tables, "input_pair", typical)["cgg_f_per_um"]
    table["input_capacitance_f"] = float(f"{cgg * table['input_pair']['w'] * table['input_pair']['m']:.4g}")
    currents = design["currents"]
    table["current"] = {"tail_a": 2 * currents["input_pair"], "stage2_a": 2 * currents["stage2"],
                        "cmfb_a": currents["cmfb_tail"], "bias_a": 2 * IBIAS_A,
                        "total_a": 2 * IBIAS_A + 2 * currents["input_pair"] + 2 * currents["stage2"] + currents["cmfb_tail"]}
    table["vcm_window"] = {key: value for key, value in window.items()}
    table["predicted"] = {key: {name: float(f"{value:.5g}") for name, value in figure.items()} for key, figure in figures.items()}
    return table


# -----------------------------------------------------------------------------
# Bias cell
# -----------------------------------------------------------------------------
def pair_density(cell):
    """ID/W of one input-pair device, A/um, from an opamp's record."""
    pair = cell["input_pair"]
    return cell["current"]["tail_a"] / 2 / (pair["w"] * pair["m"])


def reference_current(tables, corner, width, ratio, resistance):
    """Beta-multiplier current: |VGS|(I/W) - |VGS|(I/(K W)) = I RB, by bisection."""
    def excess(current):
        narrow = gm_id_at_density(tables, "input_pair", corner, current / width)["vgs_v"]
        wide = gm_id_at_density(tables, "input_pair", corner, current / (ratio * width))["vgs_v"]
        return narrow - wide - current * resistance
    low, high = 0.5e-6, 100e-6
    if excess(low) < 0 or excess(high) > 0:
        raise SizingError(f"bias at {corner}: no current between {low:g} and {high:g} A for RB {resistance:.0f} ohm")
    for _ in range(50):
        middle = math.sqrt(low * high)
        if excess(middle) > 0:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def bias_cell(spec, tables, cells):
    """The bias cell's record: reference at the pairs' density, RB for IBIAS at tt."""
    densities = [pair_density(cells[name]) for name in record.OTA_CELLS]
    if max(densities) / min(densities) - 1 > 0.02:
        raise SizingError(f"the input pairs run at different densities: {densities}")
    density = sum(densities) / len(densities)
    width = IBIAS_A / density
    length = PLAN["input_pair"][1]
    reference = device_entry("input_pair", width)
    reference_width = reference["w"] * reference["m"]
    typical = spec.typical
    narrow = gm_id_at_density(tables, "input_pair", typical.name, IBIAS_A / reference_width)["vgs_v"]
    wide = gm_id_at_density(tables, "input_pair", typical.name, IBIAS_A / (BIAS_WIDE_RATIO * reference_width))["vgs_v"]
    target = (narrow - wide) / IBIAS_A
    resistor = {"model": F0_MODEL, "l": unit_length(F0_MODEL, target / BIAS_UNITS), "units": BIAS_UNITS}
    table = {"reference_a": IBIAS_A, "resistance_ohm": round(passives.bias_resistance(resistor), 1),
             "reference": dict(reference, l=length),
             "wide": dict(reference, l=length, m=BIAS_WIDE_RATIO * reference["m"]),
             "mirror": dict(cells["ota1"]["bias_diode"])}
    table.update({name: dict(entry) for name, entry in BIAS_STARTUP.items()})
    for index, name in enumerate(record.OTA_CELLS, start=1):
        ratio = cells[name]["ibias_a"] / IBIAS_A
        table[f"output{index}"] = dict(reference, l=length, m=max(1, round(reference["m"] * ratio)))
    table["resistor"] = resistor
    predicted = {}
    for corner in spec.corners:
        resistance = passives.bias_resistance(resistor, corner.res)
        current = reference_current(tables, corner.name, reference_width, BIAS_WIDE_RATIO, resistance)
        gm = gm_id_at_density(tables, "input_pair", corner.name, current / reference_width)["gm_id"] * current
        predicted[corner.name] = {"reference_a": float(f"{current:.5g}"), "gm_s": float(f"{gm:.5g}"),
                                  "gm_resistance": float(f"{gm * resistance:.5g}")}
    table["predicted"] = predicted
    return table


# -----------------------------------------------------------------------------
# Damping budget
# -----------------------------------------------------------------------------
def damping_budget(table, condition, opamps, drift=1.0):
    """First-order 1/Q of the resonator at one condition, and its RZ slope.

    1/Q = 1/(w0 RQ C) + sum over the opamps of G/(w0 C A0) + w0 RZ C
          - (f0/fu) (1 + Cin/C)
    with G the conductance at the virtual ground that C does not multiply:
    RIN and RFB at ota1, RI2 at ota2. opamps holds ugf1_mhz, ugf2_mhz,
    gain1_db and gain2_db simulated at the condition.
    """
    resonator = table["resonator"]
    values = {name: passives.side_resistance(resonator[name], condition.res, drift) for name in record.RESONATOR_RESISTORS}
    unit = resonator["integrating_capacitor"]
    capacitance = mim_capacitance(unit["w"], unit["l"], unit["m"], condition.cap)
    unity = [opamps["ugf1_mhz"] * 1e6, opamps["ugf2_mhz"] * 1e6]
    gains = [10 ** (opamps["gain1_db"] / 20), 10 ** (opamps["gain2_db"] / 20)]
    ideal = 1 / (2 * math.pi * math.sqrt(values["integrating_resistor"] * values["feedback_resistor"]) * capacitance)
    f0 = ideal / (1 + 1.5 * ideal / (0.5 * sum(unity)))
    omega = 2 * math.pi * f0
    conductance = [1 / values["input_resistor"] + 1 / values["feedback_resistor"], 1 / values["integrating_resistor"]]
    inputs = [table[name]["input_capacitance_f"] for name in record.OTA_CELLS]
    inverse = 1 / (omega * values["damping_resistor"] * capacitance)
    for index in range(2):
        inverse += conductance[index] / (omega * capacitance * gains[index])
        inverse -= f0 / unity[index] * (1 + inputs[index] / capacitance)
    # slope per ohm of RZ as drawn at tt, which the condition scales
    zero = resonator["zero_resistor"]
    scale = passives.side_resistance(zero, condition.res, drift) / passives.side_resistance(zero, "typ", 1.0)
    slope = 2 * omega * capacitance * scale
    return {"f0_hz": f0, "without_zero": inverse, "slope": slope,
            "inverse_q": inverse + slope * passives.side_resistance(zero, "typ", 1.0)}


def centre_zero(points, ceiling, floor=DAMPING_FLOOR):
    """RZ in ohm at tt that centres min and max of base + slope RZ in the window."""
    if not points:
        raise SizingError("no conditions to centre the damping on")
    middle = 0.5 * (ceiling + floor)

    def centre(resistance):
        values = [base + slope * resistance for base, slope in points]
        return 0.5 * (max(values) + min(values)) - middle
    low, high = 0.0, 1e5
    if centre(low) > 0:
        raise SizingError("the damping is above the window's middle without RZ; RQ is too small")
    if centre(high) < 0:
        raise SizingError("no RZ under 100 kohm reaches the window's middle")
    for _ in range(80):
        mid = 0.5 * (low + high)
        low, high = (mid, high) if centre(mid) < 0 else (low, mid)
    return 0.5 * (low + high)


def zero_string(resistance):
    """RZ as one 5p73 unit."""
    return {"model": ZERO_MODEL, "l": unit_length(ZERO_MODEL, resistance), "positive_units": 1, "negative_units": 1}


# -----------------------------------------------------------------------------
# Predictions from the record
# -----------------------------------------------------------------------------
def predicted_f0(table, corner=None, passive="typ"):
    """f0 in Hz from the record's strings and C, with the finite-fu correction.

    fu is the mean ugf of the opamps simulated at the corner, from
    [resonator.damping]; each side's string enters through its conductance,
    so a string changed on one side moves f0 by the mean of the two.
    """
    resonator = table["resonator"]
    unit = resonator["integrating_capacitor"]
    capacitance = mim_capacitance(unit["w"], unit["l"], unit["m"], passive)
    conductance = math.sqrt(passives.side_conductance(resonator["integrating_resistor"], passive)
                            * passives.side_conductance(resonator["feedback_resistor"], passive))
    ideal = conductance / (2 * math.pi * capacitance)
    row = resonator["damping"][corner or lugsize.spec.load().typical.name]
    unity = 0.5 * (row["ugf1_mhz"] + row["ugf2_mhz"]) * 1e6
    return ideal / (1 + 1.5 * ideal / unity)


def predicted_q(clean, changed, corner):
    """Simulated q of the clean record at a corner, moved by the budget's change.

    The budget's change between the two records is added to the clean
    record's simulated 1/Q, so the budget's own offset cancels. The opamps'
    ugf scales with 1/CC of each record.
    """
    entry = lugsize.spec.load().corner(corner)
    row = clean["resonator"]["damping"][corner]
    opamps = {key: row[key] for key in ("ugf1_mhz", "ugf2_mhz", "gain1_db", "gain2_db")}
    moved = dict(opamps)
    for index, name in enumerate(record.OTA_CELLS, start=1):
        before, after = (mim_capacitance(cell[name]["miller_capacitor"]["w"], cell[name]["miller_capacitor"]["l"])
                         for cell in (clean, changed))
        moved[f"ugf{index}_mhz"] = opamps[f"ugf{index}_mhz"] * before / after
    change = damping_budget(changed, entry, moved)["inverse_q"] - damping_budget(clean, entry, opamps)["inverse_q"]
    return 1 / (1 / row["q_simulated"] + change)

# -----------------------------------------------------------------------------
# Binding rows at the typical corner
# -----------------------------------------------------------------------------
# row of the limits: key of the damping table, in the row's unit
TYPICAL_ROWS = (("f0", "f0_mhz"), ("q", "q_simulated"), ("ugf1", "ugf1_mhz"), ("ugf2", "ugf2_mhz"),
           ("pm1", "pm1_deg"), ("pm2", "pm2_deg"), ("current", "current_ma"))


def within(value, row):
    """True when value meets the row's min and max; a value on a bound meets it."""
    if row.minimum is None and row.maximum is None:
        raise SizingError(f"row {row.name} has no bound")
    minimum = -math.inf if row.minimum is None else row.minimum
    maximum = math.inf if row.maximum is None else row.maximum
    return minimum <= value <= maximum


def rows_at_typical(table, limits=None):
    """[(row, value, met)] of the binding rows the hand sizing simulated at the typical corner.

    q_ring, the mismatch rows and the layout's area are not simulated here;
    signoff judges them.
    """
    spec = specification(limits)
    damping = table["resonator"]["damping"].get(spec.typical.name)
    if damping is None:
        raise SizingError(f"the record has no damping table at {spec.typical.name}")
    found = []
    for name, key in TYPICAL_ROWS:
        if name not in spec.rows:
            raise SizingError(f"no row {name} in the limits")
        value = damping[key]
        found.append((name, value, within(value, spec.rows[name])))
    return found

# -----------------------------------------------------------------------------
# Simulation of the hand design
# -----------------------------------------------------------------------------
def conditions(spec):
    """Signed-off corners and study conditions, with each one's drift factor."""
    found = [(corner, 1.0) for corner in spec.corners]
    found += [(corner, passives.drift_factor(corner.res, corner.temp)) for corner in spec.study]
    return found


def simulate(table, names, points, study, folder=HAND_DIR, jobs=None):
    """{(bench, condition): figures} of the given benches on the table's cells; study lists the study's conditions."""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    source = folder / "hand.toml"
    source.parent.mkdir(parents=True, exist_ok=True)
    source.write_text(record.dumps(table, ["provisional hand sizing record of lugsize.sizing.handsize"]))
    # the record's own supply plan, since the committed plan belongs to the winner
    render.write_all(source, folder / "cells", folder / "benches", table=table, plan=supply.mirror_plan(table))
    cells = sorted(str(path) for path in (folder / "cells").glob("*.spice"))
    passives.write_study_includes(study, folder / "models")
    includes = {corner.name: models.MODEL_DIR for corner, _ in points}
    includes.update({corner.name: folder / "models" for corner in study})

    def one(job):
        name, corner = job
        deck = folder / "benches" / f"{name}.sp"
        text = bench.compose(deck, cells, corner.name, includes[corner.name], probes=probe.written)
        output = bench.run_deck(text, folder / "runs" / f"{name}_{corner.name}", name)
        return job, bench.figures(output, bench.printed_names(deck))
    jobs = jobs or os.cpu_count() or 1
    work = [(name, corner) for name in names for corner, _ in points]
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        results = list(pool.map(one, work))
    return {(name, corner.name): found for (name, corner), found in results}


def opamp_figures(runs):
    """The budget's opamp inputs from one condition's {bench: figures}."""
    return {"ugf1_mhz": runs["ota1_ac"]["ugf_mhz"], "ugf2_mhz": runs["ota2_ac"]["ugf_mhz"],
            "gain1_db": runs["ota1_ac"]["gain_db"], "gain2_db": runs["ota2_ac"]["gain_db"]}


def damping_row(table, corner, drift, runs):
    """One [resonator.damping] table from one condition's {bench: figures}."""
    opamps = opamp_figures(runs)
    budget = damping_budget(table, corner, opamps, drift)
    return {"f0_mhz": round(runs["reson_ac"]["f0_mhz"], 4), **{key: round(value, 3) for key, value in opamps.items()},
            "pm1_deg": round(runs["ota1_ac"]["pm_deg"], 2), "pm2_deg": round(runs["ota2_ac"]["pm_deg"], 2),
            "inverse_q": round(budget["inverse_q"], 5), "q_budget": round(1 / budget["inverse_q"], 2),
            "q_simulated": round(runs["reson_ac"]["q"], 2), "current_ma": round(runs["reson_op"]["i_total_ma"], 4)}


def damping_design(spec, table, jobs=None):
    """RZ from the budget over every condition, trimmed once by simulation."""
    points = conditions(spec)
    found = simulate(table, ("ota1_ac", "ota2_ac"), points, spec.study, jobs=jobs)
    opamps = {corner.name: opamp_figures({name: found[(name, corner.name)] for name in ("ota1_ac", "ota2_ac")})
              for corner, _ in points}
    budgets = {corner.name: damping_budget(table, corner, opamps[corner.name], drift) for corner, drift in points}
    ceiling = 1 / spec.q_min - GUARD_INVERSE_Q
    resistance = centre_zero([(budget["without_zero"], budget["slope"]) for budget in budgets.values()], ceiling)
    table["resonator"]["zero_resistor"] = zero_string(resistance)
    # trims by the simulated 1/Q, whose slope in RZ the budget gives
    simulated = simulate(table, ("reson_ac",), points, spec.study, jobs=jobs)
    for _ in range(ZERO_TRIMS):
        inverse = [1 / simulated[("reson_ac", corner.name)]["q"] for corner, _ in points]
        if abs(0.5 * (max(inverse) + min(inverse)) - 0.5 * (ceiling + DAMPING_FLOOR)) < ZERO_CENTRED:
            break
        drawn = passives.side_resistance(table["resonator"]["zero_resistor"], "typ", 1.0)
        trimmed = centre_zero([(1 / simulated[("reson_ac", name)]["q"] - budget["slope"] * drawn, budget["slope"])
                               for name, budget in budgets.items()], ceiling)
        table["resonator"]["zero_resistor"] = zero_string(trimmed)
        simulated = simulate(table, ("reson_ac",), points, spec.study, jobs=jobs)
    # the opamps again in the load with the final RZ, and the current
    final = simulate(table, ("ota1_ac", "ota2_ac", "reson_op"), points, spec.study, jobs=jobs)
    damping = {}
    for corner, drift in points:
        runs = {name: final[(name, corner.name)] for name in ("ota1_ac", "ota2_ac", "reson_op")}
        runs["reson_ac"] = simulated[("reson_ac", corner.name)]
        damping[corner.name] = damping_row(table, corner, drift, runs)
    table["resonator"]["damping"] = damping
    return table


def hand_design(limits=None, folder=gmid.GMID_DIR, jobs=None):
    """The whole record as a dictionary.

    The opamps are sized for the corners, then simulated with the bias cell
    at every study condition too; while the least ugf there is under the
    row's limit, the corners' unity-gain target is raised by the shortfall
    and the design redone, and while an opamp's simulated phase margin at a
    corner is short of the row's limit with both guard bands, its nulling
    resistor grows in proportion to the shortfall, which moves the zero into
    the left half-plane below the output pole at no cost in current. The study's conditions get no guard band: with
    it, ugf at R and C high and -40 C and the current at R and C low and
    85 C can't both hold, as the constant-gm bias moves them apart.
    """
    spec = specification(limits)
    tables = Tables(Path(folder))
    conditions_only = {corner.name for corner in spec.study}
    corners = {corner.name for corner in spec.corners}
    need = spec.ugf_hz * LAYOUT_BANDWIDTH / 1e6
    phase = spec.pm_deg + GUARD_PHASE_DEG + EXTRACTED_PHASE_DEG
    scale = 1.0
    nulling = {name: NULLING_FACTOR for name in record.OTA_CELLS}
    for _ in range(UNITY_ATTEMPTS):
        table = design_at(spec, tables, scale, nulling, jobs)
        damping = table["resonator"]["damping"]
        least = min(min(row["ugf1_mhz"], row["ugf2_mhz"]) for name, row in damping.items() if name in conditions_only)
        short = {cell: phase - min(row[f"pm{index}_deg"] for name, row in damping.items() if name in corners)
                 for index, cell in enumerate(record.OTA_CELLS, start=1)}
        table["resonator"]["unity_scale"] = round(scale, 4)
        if least >= need and max(short.values()) <= 0:
            break
        if least < need:
            scale *= need / least * UNITY_STEP_MARGIN
        for cell, shortfall in short.items():
            if shortfall > 0:
                step = min(NULLING_STEP_MAX, 1 + NULLING_STEP_PER_DEG * (shortfall + PHASE_STEP_MARGIN_DEG))
                nulling[cell] = min(NULLING_MAX, nulling[cell] * step)
    return table


def design_at(spec, tables, scale, nulling, jobs):
    """One whole design for a unity-gain target raised by scale."""
    unity = spec.ugf_hz * GUARD_BANDWIDTH * LAYOUT_BANDWIDTH * scale
    resonator = resonator_estimate(spec, unity)
    cells = {}
    for _ in range(2):
        cells = {}
        for name in record.OTA_CELLS:
            design, figures, _ = size_opamp(spec, name, tables, resonator, scale, nulling[name])
            cells[name] = opamp_table(spec, name, tables, design, figures)
            cells[name]["nulling_factor"] = round(nulling[name], 4)
        typical = spec.typical.name
        unity = min(cells[name]["predicted"][typical]["ugf_mhz"] for name in cells) * 1e6
        resonator = resonator_estimate(spec, unity)
    vcm = round(sum(cells[name]["vcm_v"] for name in cells) / len(cells), 2)
    for name in cells:
        window = cells[name]["vcm_window"]
        if not all(entry["min_v"] <= vcm <= entry["max_v"] for entry in window.values()):
            raise SizingError(f"VCM {vcm} V is outside the window of {name}: {window}")
        cells[name]["vcm_v"] = vcm
    bias = bias_cell(spec, tables, cells)
    total = sum(cells[name]["current"]["total_a"] for name in cells) + 2 * bias["reference_a"]
    budget = spec.current_a * GUARD_CURRENT
    if total > budget:
        raise SizingError(f"current {total * 1e3:.3f} mA is over {budget * 1e3:.3f} mA")
    for name in record.RESONATOR_RESISTORS:
        resonator[name] = sided(resonator[name])
    resonator["current"] = {"total_current_a": total, "current_budget_a": budget}
    resonator["damping"] = {}
    table = {"resonator": resonator, "bias": bias, **cells}
    return damping_design(spec, table, jobs)


def main(argv=None):
    parser = argparse.ArgumentParser(description="hand sizing of the resonator")
    parser.add_argument("--out", default=str(record.HAND_RECORD))
    parser.add_argument("--gmid", default=str(gmid.GMID_DIR))
    parser.add_argument("--jobs", type=int, default=None, help="parallel ngspice runs (default: cores)")
    options = parser.parse_args(argv)
    try:
        table = hand_design(folder=options.gmid, jobs=options.jobs)
    except (SizingError, gmid.TableError, models.ModelError, bench.BenchError, record.RecordError) as error:
        print(f"handsize: {error}", file=sys.stderr)
        return 1
    Path(options.out).parent.mkdir(parents=True, exist_ok=True)
    Path(options.out).write_text(record.dumps(table, HEADER))
    record.load(options.out)
    for name in record.OTA_CELLS:
        figures = table[name]["predicted"]
        print(f"{name}: CC {table[name]['miller_capacitor']['w']} um, VCM {table[name]['vcm_v']} V, "
              + ", ".join(f"{corner} ugf {values['ugf_mhz']:.0f} MHz pm {values['pm_deg']:.0f} deg gain {values['gain_db']:.0f} dB"
                          for corner, values in figures.items()))
    current = table["resonator"]["current"]
    print(f"current {current['total_current_a'] * 1e3:.3f} mA of {current['current_budget_a'] * 1e3:.3f} mA")
    bias = table["bias"]
    print(f"bias: RB {bias['resistance_ohm']:.0f} ohm, reference {bias['reference_a'] * 1e6:.1f} uA, "
          + ", ".join(f"{corner} gm RB {values['gm_resistance']:.3f}" for corner, values in bias["predicted"].items()))
    zero = table["resonator"]["zero_resistor"]
    print(f"damping: RZ one {zero['model']} unit of {zero['l']} um")
    rows = rows_at_typical(table)
    print("binding rows at tt on the schematic: " + ", ".join(f"{name} {value:.4g} {'met' if met else 'MISSED'}"
                                                              for name, value, met in rows))
    print(f"unity-gain target raised by {table['resonator']['unity_scale']:.3f} for the study's conditions")
    print("  condition   f0 MHz   ugf1   ugf2  gain1  gain2   Q budget  Q simulated   I mA")
    for name, row in table["resonator"]["damping"].items():
        print(f"  {name:10s} {row['f0_mhz']:7.3f} {row['ugf1_mhz']:6.1f} {row['ugf2_mhz']:6.1f} {row['gain1_db']:6.1f} "
              f"{row['gain2_db']:6.1f} {row['q_budget']:9.1f} {row['q_simulated']:11.1f} {row['current_ma']:7.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
