# =============================================================================
# tests/netlist/test_passives.py
# One passives macro file for every template
# =============================================================================
"""Every kit passive line is written by the macros of parts/passives.j2. No
other template names a passive's kit type or defines a macro of its own that
writes one, and every template whose netlist holds a passive imports the
macro file, itself or through the part it imports. The macros' own lines are
checked on a small table, rendered here."""

import re

import jinja2
import pytest

from lugsize.netlist import render
from conftest import ROOT

# -----------------------------------------------------------------------------
# Constants
# -----------------------------------------------------------------------------
PASSIVES      = "passives.j2"
TEMPLATES     = {path.name: path for folder in render.TEMPLATE_FOLDERS
                 for path in sorted((render.TEMPLATE_DIR / folder).glob("*.j2"))}
KIT_PASSIVE   = re.compile(r"sky130_fd_pr__(res|cap)_")
IMPORT        = re.compile(r'\{%-?\s*import\s+"([^"]+)"\s+as\s+(\w+)')
MACRO         = re.compile(r"\{%-?\s*macro\s+(\w+)\(.*?%\}(.*?)\{%-?\s*endmacro", re.S)
PASSIVE_CALL  = re.compile(r"\b(\w+)\.(resistor_string|capacitor_units|capacitor)\(")
PASSIVE_LINE  = re.compile(r"^X[RC]\w*\s.*\bsky130_fd_pr__(res|cap)_", re.M)

# committed netlist: its template
WRITTEN = {**{f"cells/{name}.spice": "ota.spice.j2" for name in ("ota1", "ota2")},
           **{f"cells/{name}.spice": template for name, template in render.CELL_TEMPLATES.items()},
           **{f"benches/{pattern.format(cell=name)}": template for template, pattern in render.BENCHES.items()
              for name in ("ota1", "ota2")},
           **{f"benches/{name}": template for template, name in render.RESONATOR_BENCHES.items()}}

# macro table: a string of three units, a capacitor of two units
UNIT_RESISTOR  = {"model": "2p85", "l": 10.08}
UNIT_CAPACITOR = {"w": 10, "l": 10, "m": 2}


# -----------------------------------------------------------------------------
# Readers
# -----------------------------------------------------------------------------
def imports(name):
    """Templates that one template imports, itself or through its parts."""
    found = set()
    for imported, _ in IMPORT.findall(TEMPLATES[name].read_text()):
        found |= {imported} | imports(imported)
    return found


def rendered(text, **context):
    """A template text rendered with the project's own loader."""
    return render.environment().from_string(text).render(**context)


# -----------------------------------------------------------------------------
# One macro file
# -----------------------------------------------------------------------------
def test_macro_file_is_a_part():
    assert TEMPLATES[PASSIVES].parent.name == "parts"


@pytest.mark.parametrize("name", [name for name in TEMPLATES if name != PASSIVES])
def test_no_template_names_a_kit_passive(name):
    assert not KIT_PASSIVE.search(TEMPLATES[name].read_text())


@pytest.mark.parametrize("name", [name for name in TEMPLATES if name != PASSIVES])
def test_no_template_defines_a_passive_macro(name):
    for macro, body in MACRO.findall(TEMPLATES[name].read_text()):
        assert not re.search(r'"X[RC]"|\bXR|\bXC|sky130_fd_pr__', body), f"{name} macro {macro}"


@pytest.mark.parametrize("name", sorted(TEMPLATES))
def test_passive_calls_go_to_the_macro_file(name):
    text = TEMPLATES[name].read_text()
    aliases = {alias for imported, alias in IMPORT.findall(text) if imported == PASSIVES}
    for alias, macro in PASSIVE_CALL.findall(text):
        assert alias in aliases, f"{name} calls {alias}.{macro}"


def test_every_netlist_with_a_passive_imports_the_macro_file():
    holding = [written for written in WRITTEN if PASSIVE_LINE.search((ROOT / written).read_text())]
    assert [written for written in holding if PASSIVES not in imports(WRITTEN[written])] == []


def test_committed_passives_found():
    holding = [written for written in WRITTEN if PASSIVE_LINE.search((ROOT / written).read_text())]
    assert "cells/ota1.spice" in holding and "cells/resonator.spice" in holding
    assert "benches/ota2_ac.sp" in holding and "benches/reson_ac.sp" in holding
    assert "cells/bias.spice" not in holding


# -----------------------------------------------------------------------------
# Macro lines
# -----------------------------------------------------------------------------
def test_resistor_string_chains_its_units():
    text = rendered('{%- import "passives.j2" as p %}'
                    '{{- p.resistor_string("FBP", "OUT2N", "vg1n", unit, 3, p.resonator_columns) }}',
                    unit=UNIT_RESISTOR)
    assert text.splitlines() == [
        "",
        "XRFBP_1  OUT2N   fbp_1   VSS   sky130_fd_pr__res_xhigh_po_2p85 l=10.08",
        "XRFBP_2  fbp_1   fbp_2   VSS   sky130_fd_pr__res_xhigh_po_2p85 l=10.08",
        "XRFBP_3  fbp_2   vg1n    VSS   sky130_fd_pr__res_xhigh_po_2p85 l=10.08"]


def test_resistor_string_of_one_unit():
    text = rendered('{%- import "passives.j2" as p %}'
                    '{{- p.resistor_string("B", "vddb", "rb", unit, 1, p.bench_columns) }}', unit=UNIT_RESISTOR)
    assert text == "\nXRB_1     vddb    rb      vss  sky130_fd_pr__res_xhigh_po_2p85 l=10.08"


def test_capacitor_units_one_line_a_unit():
    text = rendered('{%- import "passives.j2" as p %}'
                    '{{- p.capacitor_units("1P", "vg1n", "z1p", unit, p.resonator_columns) }}', unit=UNIT_CAPACITOR)
    assert text.splitlines()[1:] == ["XC1P_1   vg1n    z1p     sky130_fd_pr__cap_mim_m3_1 w=10 l=10",
                                     "XC1P_2   vg1n    z1p     sky130_fd_pr__cap_mim_m3_1 w=10 l=10"]


def test_capacitor_one_line_of_m_units():
    text = rendered('{%- import "passives.j2" as p %}'
                    '{{- p.capacitor("CP", "zp", "OUTP", unit, p.opamp_columns) }}', unit=UNIT_CAPACITOR)
    assert text == "\nXCCP  zp    OUTP  sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=2"


@pytest.mark.parametrize("unit", [{"l": 10.08}, {"model": "2p85"}])
def test_missing_unit_field_refused(unit):
    with pytest.raises(jinja2.UndefinedError):
        rendered('{%- import "passives.j2" as p %}'
                 '{{- p.resistor_string("B", "a", "b", unit, 2, p.opamp_columns) }}', unit=unit)


def test_missing_columns_refused():
    with pytest.raises(jinja2.UndefinedError):
        rendered('{%- import "passives.j2" as p %}'
                 '{{- p.capacitor("CP", "zp", "OUTP", unit, p.wide_columns) }}', unit=UNIT_CAPACITOR)
