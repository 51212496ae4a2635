# =============================================================================
# lugsize/kit/passives.py
# xhigh_po resistance at passive corners and temperatures
# =============================================================================
"""The kit's xhigh_po resistor: one unit's resistance, and its corner and drift.

A unit is the body, the sheet over the effective width, and two heads. The
sheet of a passive corner is read from the kit's parameter file, and the
heads scale with the kit's sw_poly_head_res. The body's temperature
coefficients sit on an expression resistor, whose tc1 and tc2 ngspice
drops, so the drift is applied here: to the sheet in the hand model and in
the study's model includes, which carry a scaled copy of the corner's
parameter file. The hand sizing, the optimiser and the study all take R and
RB from here (design review, finding 32).
"""

import re
from pathlib import Path

from lugsize.kit import models

# -----------------------------------------------------------------------------
# Constants
# -----------------------------------------------------------------------------
NUMBER          = models.NUMBER
RESISTOR_SHEET  = "sw_sky130_fd_pr__res_xhigh_po_rs"
STUDY_DIR       = models.ROOT / "build" / "study" / "models"

# width codes of the kit's xhigh_po models, um
RESISTOR_WIDTHS = {"0p35": 0.35, "0p69": 0.69, "1p41": 1.41, "2p85": 2.85, "5p73": 5.73}

# nominal model (kit's models_resistors.spice)
SHEET_OHM       = 2000.0
LENGTH_LOSS_UM  = 0.0592
WIDTH_LOSS_UM   = 0.056
NARROW_WIDTH_UM = 0.69        # widths under this lose more
NARROW_LOSS     = 0.0672
HEAD_OHM_UM     = 188.2
HEAD_WIDTH_UM   = 1.41
HEAD_FACTOR     = {"typ": 1.0, "high": 1.125, "low": 0.875}      # kit's sw_poly_head_res


# -----------------------------------------------------------------------------
# One unit
# -----------------------------------------------------------------------------
def effective_width(width):
    """Electrical width of a drawn width, um."""
    return width - WIDTH_LOSS_UM - NARROW_LOSS * max(NARROW_WIDTH_UM - width, 0.0)


def unit_resistance(model, length, sheet=SHEET_OHM, head=1.0):
    """One xhigh_po unit, body and both heads, ohm."""
    effective = effective_width(RESISTOR_WIDTHS[model])
    return sheet * (length - LENGTH_LOSS_UM) / effective + 2 * head * HEAD_OHM_UM / (effective + HEAD_WIDTH_UM)


# -----------------------------------------------------------------------------
# Passive corner and body drift
# -----------------------------------------------------------------------------
def _continuous(library):
    return Path(library).parent / "continuous"


def body_coefficients(library=None):
    """(tc1 offset, tc1 per ohm of sheet, tc2, tnom) of the xhigh_po body model."""
    path = _continuous(library or models.kit_library()) / "models_resistors.spice"
    text = path.read_text() if path.is_file() else ""
    match = re.search(rf"\.model\s+resbody\s+r\s+tc1\s*=\s*\{{({NUMBER})\s*([-+]\s*{NUMBER})\s*\*\s*{RESISTOR_SHEET}\s*\}}"
                      rf"\s*tc2\s*=\s*({NUMBER})\s*tnom\s*=\s*({NUMBER})", text)
    if not match:
        raise models.ModelError(f"{path}: no xhigh_po body model with tc1 and tc2")
    return float(match[1]), float(match[2].replace(" ", "")), float(match[3]), float(match[4])


def sheet_resistance(passive, library=None):
    """(parameter file, its xhigh_po sheet value at corner_factor 1) of a passive corner."""
    name = {"typ": "nom"}.get(passive, passive)
    path = _continuous(library or models.kit_library()) / f"parameters_res_{name}.spice"
    text = path.read_text() if path.is_file() else ""
    match = re.search(rf"^\.param\s+{RESISTOR_SHEET}\s*=\s*\{{({NUMBER})\s*\+\s*corner_factor\s*\*\s*({NUMBER})\}}",
                      text, re.M)
    if not match:
        raise models.ModelError(f"{path}: no {RESISTOR_SHEET} line")
    return path, float(match[1]) + float(match[2])


def drift_factor(passive, temp, library=None):
    """The kit's body coefficient at temp over tnom, which ngspice drops."""
    offset, slope, quadratic, nominal = body_coefficients(library)
    _, sheet = sheet_resistance(passive, library)
    linear = offset + slope * sheet
    delta = temp - nominal
    return 1.0 + linear * delta + quadratic * delta * delta


def corner_unit(model, length, passive="typ", drift=1.0):
    """One unit at a passive corner, body drift applied, ohm."""
    sheet = sheet_resistance(passive)[1] * drift
    return unit_resistance(model, length, sheet=sheet, head=HEAD_FACTOR[passive])


def bias_resistance(entry, passive="typ", drift=1.0):
    """RB or any plain string at a passive corner, body drift applied."""
    return entry["units"] * corner_unit(entry["model"], entry["l"], passive, drift)


def side_resistance(entry, passive, drift):
    """One side of a resonator string at a passive corner, body drift applied."""
    return entry["positive_units"] * corner_unit(entry["model"], entry["l"], passive, drift)


def side_conductance(entry, passive="typ", drift=1.0):
    """Differential-mode conductance of a resonator string: the sides' mean."""
    unit = corner_unit(entry["model"], entry["l"], passive, drift)
    return 0.5 * (1 / (entry["positive_units"] * unit) + 1 / (entry["negative_units"] * unit))


# -----------------------------------------------------------------------------
# Study includes
# -----------------------------------------------------------------------------
def study_include_text(entry, folder, library=None):
    """A corner's include with the xhigh_po sheet scaled by its drift factor.

    The kit's body resistor is an expression, and ngspice drops the tc1 and
    tc2 of its model card, so the sheet parameter is scaled instead, in a copy
    of the corner's parameter file written to folder. The heads keep their own
    coefficients, which ngspice applies.
    """
    library = library or models.kit_library()
    text = models.include_text(entry, library)
    source, _ = sheet_resistance(entry.res, library)
    factor = drift_factor(entry.res, entry.temp, library)
    pattern = re.compile(rf"^(\.param\s+{RESISTOR_SHEET}\s*=\s*)\{{([^}}]*)\}}", re.M)
    body, count = pattern.subn(lambda match: f"{match[1]}{{({match[2]})*{factor:.8f}}}", source.read_text())
    if count != 1 or f".include {source}" not in text:
        raise models.ModelError(f"corner {entry.name}: can't scale {RESISTOR_SHEET} in {source}")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    copy = folder / f"{entry.name}_{source.name}"
    copy.write_text(f"* {source.name} with the xhigh_po sheet times {factor:.6f} for {entry.temp:g} C\n"
                    "* generated by lugsize.kit.passives for the resistor temperature study; do not edit\n" + body)
    lines = text.replace(f".include {source}", f".include {copy.resolve()}").splitlines()
    lines.insert(2, f"* study: xhigh_po body drift {factor:.6f} applied to the sheet")
    return "\n".join(lines) + "\n"


def write_study_includes(conditions, folder=STUDY_DIR):
    """Write FOLDER/CONDITION.spice for every study condition given; return their paths."""
    paths = {}
    for entry in conditions:
        path = Path(folder) / f"{entry.name}.spice"
        Path(folder).mkdir(parents=True, exist_ok=True)
        path.write_text(study_include_text(entry, folder))
        paths[entry.name] = path
    return paths
