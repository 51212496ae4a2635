# =============================================================================
# lugsize/handsize.py
# Hand sizing of the resonator's two opamps
# =============================================================================
"""First design of ota1 and ota2 from the specification and the gm/ID tables.

    python -m lugsize.handsize [--out design/hand.toml] [--gmid build/gmid]

The sizing runs in four steps:

1. Resonator estimate. R from the noise row at ss (resistor share of the
   noise power), C from f0 with the finite-fu correction 1/(1 + 1.5 f0/fu),
   rounded to whole MIM units and R trimmed to the rounded C. RQ = Q_RATIO R,
   RZ = 1.5 R f0/fu to take back the integrators' excess phase. Every
   resistor is a string of equal xhigh_po units.
2. Opamp load. The branches each output drives in the resonator, each ending
   in a replica of its real node, with the next resonator's RIN on OUT1,
   because that branch costs ota1 about 3 dB of gain in use.
3. Opamp. gm1 starts from the opamps' share of the noise, and CC from the
   unity-gain target at the slowest corner with an ideal second stage, never
   under the MIM floor. The branch current then rises until the unity-gain
   frequency holds at every corner, and the stage-2 current until the phase
   margin does, with the output pole
       p2 = (gm2 CC + GL (C1 + CC)) / (C1 CL + CC (C1 + CL))
   whose stage-1 node C1 in the denominator keeps the margin from reading
   about 7 deg high, the load conductance GL of the resistive load added,
   the nulling-resistor zero and the pole RC C1.
4. VCM window at each corner from |VGS| of the input pair and VDSAT of the
   tail and the output devices; VCM is the middle of the common window.

Everything here is estimated; the schematic simulation is the judge.
"""

import argparse
import math
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from lugsize import gmid, models, record

# -----------------------------------------------------------------------------
# Constants
# -----------------------------------------------------------------------------
ROOT              = Path(__file__).resolve().parent.parent
BOLTZMANN         = 1.380649e-23
KELVIN            = 273.15

# guard bands at schematic level, for the figures layout moves
GUARD_BANDWIDTH   = 1.10
GUARD_PHASE_DEG   = 3.0
GUARD_CURRENT     = 0.95
# extra margin for layout parasitics, recalibrated after extraction
LAYOUT_BANDWIDTH  = 1.10
LAYOUT_PHASE_DEG  = 4.0

# resonator estimate
NOISE_BAND_HZ     = (4.8e6, 5.2e6)
RESISTOR_SHARE    = 0.72      # of the noise power; the rest is the opamps'
NOISE_RESISTORS   = 6.0       # RIN, RFB, RI2 on both sides, referred at f0
Q_RATIO           = 30.0      # RQ / R
UNIT_AREA_UM2     = 21.5      # W L of one f0 unit; 4 sigma of f0 within 3 %
F0_MODEL          = "2p85"
DAMPING_MODEL     = "1p41"
ZERO_MODEL        = "5p73"
UNIT_LENGTH_MAX   = 12.0      # longest f0 resistor unit, um
CAP_UNIT_UM       = 10.0      # MIM unit side, um
MIM_AREA_F_UM2    = {"typ": 2.0e-15, "high": 2.23e-15, "low": 1.78e-15}   # kit's cap_mim_m3_1
MIM_GROW_UM       = {"typ": 0.15,    "high": 0.245,    "low": 0.055}      # drawn to electrical
NEXT_STAGE_F      = 50e-15    # modulator input at OUT1
QUANTIZER_F       = 50e-15    # quantizer and feedforward at OUT2

# xhigh_po model, nominal (kit's models_resistors.spice)
SHEET_OHM         = 2000.0
LENGTH_LOSS_UM    = 0.0592
WIDTH_LOSS_UM     = 0.056
HEAD_OHM_UM       = 188.2
HEAD_WIDTH_UM     = 1.41
RESISTOR_WIDTHS   = record.RESISTOR_WIDTHS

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
RESONATOR_BIAS_A  = 10e-6     # IBIAS into the resonator's bias block


class SizingError(Exception):
    """The specification can't be met by this plan, or an input is missing."""


# -----------------------------------------------------------------------------
# Specification
# -----------------------------------------------------------------------------
@dataclass
class Specification:
    corners:     list
    vdd:         float
    f0_hz:       float
    ugf_hz:      float
    pm_deg:      float
    current_a:   float
    noise_v:     float
    q_min:       float


def specification(limits=models.LIMITS):
    """The rows the hand sizing designs for, read from the limits."""
    text = Path(limits).read_text()
    table = tomllib.loads(text)
    rows = {row["name"]: row for row in table.get("spec", [])}
    try:
        corners = models.corners(limits)
        vdd = {corner.vdd for corner in corners}
        if len(vdd) != 1:
            raise SizingError("the corners disagree on VDD")
        return Specification(corners, vdd.pop(),
                             0.5 * (rows["f0"]["min"] + rows["f0"]["max"]) * 1e6,
                             min(rows["ugf1"]["min"], rows["ugf2"]["min"]) * 1e6,
                             max(rows["pm1"]["min"], rows["pm2"]["min"]),
                             rows["current"]["max"] * 1e-3,
                             rows["noise"]["max"] * 1e-6,
                             rows["q"]["min"])
    except KeyError as error:
        raise SizingError(f"{limits}: no row or bound {error}") from None


# -----------------------------------------------------------------------------
# Kit passives
# -----------------------------------------------------------------------------
def _effective_width(width):
    return width - WIDTH_LOSS_UM - 0.0672 * max(0.69 - width, 0.0)


def unit_resistance(model, length, sheet=SHEET_OHM, head=1.0):
    """One xhigh_po unit, body and both heads, ohm."""
    width = RESISTOR_WIDTHS[model]
    effective = _effective_width(width)
    return sheet * (length - LENGTH_LOSS_UM) / effective + 2 * head * HEAD_OHM_UM / (effective + HEAD_WIDTH_UM)


def unit_length(model, resistance):
    """Length of one unit of the given resistance, on the grid."""
    width = RESISTOR_WIDTHS[model]
    effective = _effective_width(width)
    body = resistance - 2 * HEAD_OHM_UM / (effective + HEAD_WIDTH_UM)
    if body <= 0:
        raise SizingError(f"{resistance:.0f} ohm is less than the heads of a {model} unit")
    return round(body * effective / SHEET_OHM + LENGTH_LOSS_UM, 2)


def string(model, resistance, longest, shortest=0.5):
    """Fewest equal units of at most `longest` um that make `resistance`."""
    units = max(1, math.ceil(resistance / unit_resistance(model, longest)))
    length = unit_length(model, resistance / units)
    if length < shortest:
        raise SizingError(f"{resistance:.0f} ohm needs a {model} unit under {shortest} um")
    return {"model": model, "l": length, "units": units}


def string_resistance(entry):
    return entry["units"] * unit_resistance(entry["model"], entry["l"])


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
    band = NOISE_BAND_HZ[1] - NOISE_BAND_HZ[0]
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
    longest = max(UNIT_LENGTH_MAX, UNIT_AREA_UM2 / RESISTOR_WIDTHS[F0_MODEL])
    f0_string = string(F0_MODEL, resistance, longest)
    if f0_string["l"] * RESISTOR_WIDTHS[F0_MODEL] < UNIT_AREA_UM2:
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
    gain = gm1 / g1 * gm2 / gl_dc
    return {"gm1_s": gm1, "gm2_s": gm2, "stage1_capacitance_f": c1, "load_capacitance_f": cl,
            "ugf_mhz": unity / 1e6, "p2_mhz": p2 / 1e6, "zero_mhz": zero / 1e6 if math.isfinite(zero) else 1e9,
            "pole3_mhz": pole3 / 1e6, "pm_deg": phase, "gain_db": 20 * math.log10(gain)}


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


def size_opamp(spec, name, tables, resonator):
    """One opamp: gm1 from noise, CC from the unity-gain frequency, stage 2 from margin."""
    load = opamp_load(name, resonator)
    slow = min(spec.corners, key=lambda corner: look(tables, "input_pair", corner.name)["id_a_per_um"])
    unity_target = spec.ugf_hz * GUARD_BANDWIDTH * LAYOUT_BANDWIDTH
    phase_target = spec.pm_deg + GUARD_PHASE_DEG + LAYOUT_PHASE_DEG
    typical = next(corner for corner in spec.corners if corner.process == "tt")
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
        # every device keeps its planned density; the widths follow the currents
        widths = {key: currents[key] / density[key] for key in PLAN}
        typical_point = corner_point(tables, typical.name, density, currents, widths)
        gm2 = typical_point["stage2"]["gm"]
        g1 = typical_point["input_pair"]["gds"] + typical_point["load"]["gds"]
        design = {"densities": density, "currents": currents, "widths": widths, "miller_side_um": side,
                  "miller_f": miller, "nulling_ohm": NULLING_FACTOR / gm2,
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
    table["nulling_resistor"] = string("2p85", max(design["nulling_ohm"], unit_resistance("2p85", 0.5)), 8.0)
    table["sense_resistor"] = string("0p35", design["sense_resistor_ohm"], 20.0)
    typical = next(corner.name for corner in spec.corners if corner.process == "tt")
    cgg = look(tables, "input_pair", typical)["cgg_f_per_um"]
    table["input_capacitance_f"] = float(f"{cgg * table['input_pair']['w'] * table['input_pair']['m']:.4g}")
    currents = design["currents"]
    table["current"] = {"tail_a": 2 * currents["input_pair"], "stage2_a": 2 * currents["stage2"],
                        "cmfb_a": currents["cmfb_tail"], "bias_a": 2 * IBIAS_A,
                        "total_a": 2 * IBIAS_A + 2 * currents["input_pair"] + 2 * currents["stage2"] + currents["cmfb_tail"]}
    table["vcm_window"] = {key: value for key, value in window.items()}
    table["predicted"] = {key: {name: float(f"{value:.5g}") for name, value in figure.items()} for key, figure in figures.items()}
    return table


def hand_design(limits=models.LIMITS, folder=gmid.GMID_DIR):
    """The whole record as a dictionary."""
    spec = specification(limits)
    tables = Tables(Path(folder))
    unity = spec.ugf_hz * GUARD_BANDWIDTH * LAYOUT_BANDWIDTH
    resonator = resonator_estimate(spec, unity)
    cells = {}
    for _ in range(2):
        cells = {}
        for name in record.OTA_CELLS:
            design, figures, _ = size_opamp(spec, name, tables, resonator)
            cells[name] = opamp_table(spec, name, tables, design, figures)
        typical = next(corner.name for corner in spec.corners if corner.process == "tt")
        unity = min(cells[name]["predicted"][typical]["ugf_mhz"] for name in cells) * 1e6
        resonator = resonator_estimate(spec, unity)
    vcm = round(sum(cells[name]["vcm_v"] for name in cells) / len(cells), 2)
    for name in cells:
        window = cells[name]["vcm_window"]
        if not all(entry["min_v"] <= vcm <= entry["max_v"] for entry in window.values()):
            raise SizingError(f"VCM {vcm} V is outside the window of {name}: {window}")
        cells[name]["vcm_v"] = vcm
    total = sum(cells[name]["current"]["total_a"] for name in cells) + 2 * RESONATOR_BIAS_A
    budget = spec.current_a * GUARD_CURRENT
    if total > budget:
        raise SizingError(f"current {total * 1e3:.3f} mA is over {budget * 1e3:.3f} mA")
    resonator["bias"] = {"ibias_a": RESONATOR_BIAS_A, "reference_a": IBIAS_A,
                         "total_current_a": total, "current_budget_a": budget}
    return {"resonator": resonator, **cells}


def main(argv=None):
    parser = argparse.ArgumentParser(description="hand sizing of the opamps")
    parser.add_argument("--out", default=str(record.HAND_RECORD))
    parser.add_argument("--gmid", default=str(gmid.GMID_DIR))
    options = parser.parse_args(argv)
    try:
        table = hand_design(folder=options.gmid)
    except (SizingError, gmid.TableError, models.ModelError) as error:
        print(f"handsize: {error}", file=sys.stderr)
        return 1
    header = ["=============================================================================",
              "design/hand.toml",
              "Hand sizing record of the resonator's opamps",
              "=============================================================================",
              "generated by lugsize.handsize (python -m lugsize.handsize) from the locked",
              "limits and the gm/ID tables of make gmid; do not edit"]
    Path(options.out).parent.mkdir(parents=True, exist_ok=True)
    Path(options.out).write_text(record.dumps(table, header))
    record.load(options.out)
    for name in record.OTA_CELLS:
        figures = table[name]["predicted"]
        print(f"{name}: CC {table[name]['miller_capacitor']['w']} um, VCM {table[name]['vcm_v']} V, "
              + ", ".join(f"{corner} ugf {values['ugf_mhz']:.0f} MHz pm {values['pm_deg']:.0f} deg gain {values['gain_db']:.0f} dB"
                          for corner, values in figures.items()))
    print(f"current {table['resonator']['bias']['total_current_a'] * 1e3:.3f} mA of {table['resonator']['bias']['current_budget_a'] * 1e3:.3f} mA")
    return 0


if __name__ == "__main__":
    sys.exit(main())
