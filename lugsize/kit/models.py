# =============================================================================
# lugsize/kit/models.py
# One ngspice model include per signed-off corner
# =============================================================================
"""Model includes written from the [[corner]] entries of the locked limits.

The includes are build/models/CORNER.spice. Each loads the kit's continuous
FET, resistor and capacitor files for the corner's process, with the resistor
and capacitor corner swapped in where the entry names one, then sets the
corner's temperature and supply. The kit's
own `.lib sky130.lib.spice ss` pairs ss devices with nominal passives, so it is
never used (design review, finding 1).
"""

import os
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

# -----------------------------------------------------------------------------
# Constants
# -----------------------------------------------------------------------------
ROOT            = Path(__file__).resolve().parents[2]
LIMITS          = ROOT / "signoff" / "resonator.limits.toml"
MODEL_DIR       = ROOT / "build" / "models"
PROCESSES       = ("tt", "ss", "ff", "sf", "fs")
PASSIVE_CORNERS = ("typ", "low", "high")
NUMBER          = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
STUDY_DIR       = ROOT / "build" / "study" / "models"
# resistor temperature study: R and C corner with a temperature, tt devices
STUDY_POINTS    = (("high_cold", "high", -40.0), ("high_hot", "high", 85.0),
                   ("low_hot", "low", 85.0), ("low_cold", "low", -40.0))
STUDY_NAMES     = tuple(name for name, _, _ in STUDY_POINTS)
RESISTOR_SHEET  = "sw_sky130_fd_pr__res_xhigh_po_rs"


class ModelError(Exception):
    """A corner or the kit's library can't give a model include."""


@dataclass(frozen=True)
class Corner:
    name:    str
    process: str
    vdd:     float
    temp:    float
    res:     str = "typ"
    cap:     str = "typ"


# -----------------------------------------------------------------------------
# Corners
# -----------------------------------------------------------------------------
def corners(limits=LIMITS):
    """The [[corner]] entries of a limits file, checked and in file order."""
    path = Path(limits)
    if not path.is_file():
        raise ModelError(f"{path}: no limits file")
    try:
        table = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise ModelError(f"{path}: not TOML: {error}") from None
    if table.get("kit") != "sky130":
        raise ModelError(f"{path}: kit {table.get('kit')!r} is not sky130, the only kit these includes serve")
    entries = table.get("corner")
    if not entries:
        raise ModelError(f"{path}: no [[corner]] entries")
    found = []
    for entry in entries:
        try:
            corner = Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]),
                            entry.get("res", "typ"), entry.get("cap", "typ"))
        except (KeyError, TypeError, ValueError) as error:
            raise ModelError(f"{path}: corner {entry.get('name', '?')} lacks or garbles {error}") from None
        if corner.process not in PROCESSES:
            raise ModelError(f"{path}: corner {corner.name}: process {corner.process!r} is not one of {PROCESSES}")
        if corner.res not in PASSIVE_CORNERS or corner.cap not in PASSIVE_CORNERS:
            raise ModelError(f"{path}: corner {corner.name}: res and cap are each one of {PASSIVE_CORNERS}")
        if (corner.res == "typ") != (corner.cap == "typ"):
            raise ModelError(f"{path}: corner {corner.name}: the kit moves res and cap together")
        found.append(corner)
    return found


def corner(name, limits=LIMITS):
    """One named corner."""
    for entry in corners(limits):
        if entry.name == name:
            return entry
    raise ModelError(f"no corner {name!r} in {limits}")


# -----------------------------------------------------------------------------
# Kit library
# -----------------------------------------------------------------------------
def kit_library():
    """The kit's combined library, which indexes the continuous model files."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise ModelError("PDK_ROOT is not set")
    path = Path(root, "sky130A", "libs.tech", "combined", "sky130.lib.spice")
    if not path.is_file():
        raise ModelError(f"{path}: the kit's combined library is missing")
    return path


def section_lines(path, name):
    """The cards of one .lib section, with whole include paths."""
    text = Path(path).read_text()
    match = re.search(rf"^\.lib\s+{re.escape(name)}\s*$(.*?)^\.endl", text, re.S | re.M)
    if not match:
        raise ModelError(f"{path}: no section {name}")
    lines = []
    for line in match[1].splitlines():
        words = [word.strip("\"'") for word in line.split()]
        if not words or not line.startswith("."):
            continue
        if words[0] == ".include":
            lines.append(f".include {Path(path).parent / words[1]}")
        elif words[0] == ".lib":
            lines.extend(section_lines(Path(path).parent / words[1], words[2]))
        else:
            lines.append(line.strip())
    return lines


def include_text(entry, library=None):
    """The text of one corner's model include."""
    lines = section_lines(library or kit_library(), entry.process)
    body = "\n".join(lines)
    if entry.res != "typ":
        # swap the passive corner, which the kit pairs with tt only
        for old, new in (("res_nom", f"res_{entry.res}"), ("cap_nom", f"cap_{entry.cap}"),
                         ("res_typical__cap_typical", f"res_{entry.res}__cap_{entry.cap}")):
            if old not in body:
                raise ModelError(f"section {entry.process} names no {old} to replace")
            body = body.replace(old, new)
    for line in body.splitlines():
        if line.startswith(".include ") and not Path(line.split(None, 1)[1]).is_file():
            raise ModelError(f"corner {entry.name}: missing model file {line.split(None, 1)[1]}")
    header = [f"* corner {entry.name}: {entry.process}, {entry.vdd:g} V, {entry.temp:g} C, res {entry.res}, cap {entry.cap}",
              "* generated by lugsize.kit.models from the [[corner]] entries of the limits; do not edit"]
    footer = [f".temp {entry.temp:g}", f".param vdd={entry.vdd:g}"]
    return "\n".join(header + body.splitlines() + footer) + "\n"


def write_includes(folder=MODEL_DIR, limits=LIMITS):
    """Write build/models/CORNER.spice for every corner; return their paths."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    paths = {}
    for entry in corners(limits):
        path = folder / f"{entry.name}.spice"
        path.write_text(include_text(entry))
        paths[entry.name] = path
    return paths


def include_path(name, folder=MODEL_DIR, limits=LIMITS):
    """The include of a corner, written if it is not there yet."""
    path = Path(folder) / f"{name}.spice"
    if not path.is_file():
        corner(name, limits)
        write_includes(folder, limits)
    return path


# -----------------------------------------------------------------------------
# Resistor temperature study
# -----------------------------------------------------------------------------
def study_conditions(limits=LIMITS):
    """The study's conditions as corners: tt devices at the typical corner's VDD."""
    typical = next((entry for entry in corners(limits) if entry.process == "tt"), None)
    if typical is None:
        raise ModelError(f"{limits}: no tt corner for the study")
    return [Corner(name, "tt", typical.vdd, temp, passive, passive) for name, passive, temp in STUDY_POINTS]


def _continuous(library):
    return Path(library).parent / "continuous"


def body_coefficients(library=None):
    """(tc1 offset, tc1 per ohm of sheet, tc2, tnom) of the xhigh_po body model."""
    path = _continuous(library or kit_library()) / "models_resistors.spice"
    text = path.read_text() if path.is_file() else ""
    match = re.search(rf"\.model\s+resbody\s+r\s+tc1\s*=\s*\{{({NUMBER})\s*([-+]\s*{NUMBER})\s*\*\s*{RESISTOR_SHEET}\s*\}}"
                      rf"\s*tc2\s*=\s*({NUMBER})\s*tnom\s*=\s*({NUMBER})", text)
    if not match:
        raise ModelError(f"{path}: no xhigh_po body model with tc1 and tc2")
    return float(match[1]), float(match[2].replace(" ", "")), float(match[3]), float(match[4])


def sheet_resistance(passive, library=None):
    """(parameter file, its xhigh_po sheet value at corner_factor 1) of a passive corner."""
    name = {"typ": "nom"}.get(passive, passive)
    path = _continuous(library or kit_library()) / f"parameters_res_{name}.spice"
    text = path.read_text() if path.is_file() else ""
    match = re.search(rf"^\.param\s+{RESISTOR_SHEET}\s*=\s*\{{({NUMBER})\s*\+\s*corner_factor\s*\*\s*({NUMBER})\}}",
                      text, re.M)
    if not match:
        raise ModelError(f"{path}: no {RESISTOR_SHEET} line")
    return path, float(match[1]) + float(match[2])


def drift_factor(passive, temp, library=None):
    """The kit's body coefficient at temp over tnom, which ngspice drops."""
    offset, slope, quadratic, nominal = body_coefficients(library)
    _, sheet = sheet_resistance(passive, library)
    linear = offset + slope * sheet
    delta = temp - nominal
    return 1.0 + linear * delta + quadratic * delta * delta


def study_include_text(entry, folder, library=None):
    """A corner's include with the xhigh_po sheet scaled by its drift factor.

    The kit's body resistor is an expression, and ngspice drops the tc1 and
    tc2 of its model card, so the sheet parameter is scaled instead, in a copy
    of the corner's parameter file written to folder. The heads keep their own
    coefficients, which ngspice applies.
    """
    library = library or kit_library()
    text = include_text(entry, library)
    source, _ = sheet_resistance(entry.res, library)
    factor = drift_factor(entry.res, entry.temp, library)
    pattern = re.compile(rf"^(\.param\s+{RESISTOR_SHEET}\s*=\s*)\{{([^}}]*)\}}", re.M)
    body, count = pattern.subn(lambda match: f"{match[1]}{{({match[2]})*{factor:.8f}}}", source.read_text())
    if count != 1 or f".include {source}" not in text:
        raise ModelError(f"corner {entry.name}: can't scale {RESISTOR_SHEET} in {source}")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    copy = folder / f"{entry.name}_{source.name}"
    copy.write_text(f"* {source.name} with the xhigh_po sheet times {factor:.6f} for {entry.temp:g} C\n"
                    "* generated by lugsize.kit.models for the resistor temperature study; do not edit\n" + body)
    lines = text.replace(f".include {source}", f".include {copy.resolve()}").splitlines()
    lines.insert(2, f"* study: xhigh_po body drift {factor:.6f} applied to the sheet")
    return "\n".join(lines) + "\n"


def write_study_includes(folder=STUDY_DIR, limits=LIMITS):
    """Write FOLDER/CONDITION.spice for every study condition; return their paths."""
    paths = {}
    for entry in study_conditions(limits):
        path = Path(folder) / f"{entry.name}.spice"
        Path(folder).mkdir(parents=True, exist_ok=True)
        path.write_text(study_include_text(entry, folder))
        paths[entry.name] = path
    return paths


# -----------------------------------------------------------------------------
# ngspice start-up
# -----------------------------------------------------------------------------
SPICE_INIT = """* .spiceinit: generated by lugsize.kit.models; do not edit
set ngbehavior=hsa
set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
"""


def spice_environment(folder):
    """Environment for a one-thread ngspice run with the project's start-up file."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICE_INIT)
    environment = dict(os.environ)
    environment["SPICE_USERINIT_DIR"] = str(folder)
    environment["OMP_NUM_THREADS"] = "1"
    return environment


def main():
    try:
        written = write_includes()
    except ModelError as error:
        print(f"models: {error}", file=sys.stderr)
        return 1
    for name, path in written.items():
        print(f"{name:4s} {path.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
