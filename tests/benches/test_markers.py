# =============================================================================
# tests/benches/test_markers.py
# Runner markers rendered from one constant
# =============================================================================
"""Each line a runner finds in a bench is a constant of lugsize.netlist.markers,
written into its template through the markers variable, never typed there."""

import jinja2
import pytest

from lugsize.netlist import markers, render
from conftest import ROOT

TEMPLATES = ROOT / "lugsize" / "netlist" / "benches"
BENCHES   = ROOT / "benches"
# the committed benches that hold each marker
HOLDERS   = {"transistors": ("ota1_op", "ota2_op")}


def test_every_constant_reaches_the_templates():
    constants = {value for name, value in vars(markers).items() if name.isupper() and isinstance(value, str)}
    assert set(markers.BY_NAME.values()) == constants and set(HOLDERS) == set(markers.BY_NAME)


@pytest.mark.parametrize("name", sorted(markers.BY_NAME))
def test_marker_rendered_not_typed(name):
    texts = {path.name: path.read_text() for path in TEMPLATES.glob("*.j2")}
    assert not [template for template, text in texts.items() if markers.BY_NAME[name] in text]
    assert sum(text.count(f"{{{{ markers.{name} }}}}") for text in texts.values()) == 1


@pytest.mark.parametrize("name", sorted(markers.BY_NAME))
def test_committed_benches_hold_each_marker_once(name):
    for bench in HOLDERS[name]:
        lines = (BENCHES / f"{bench}.sp").read_text().splitlines()
        assert lines.count(markers.BY_NAME[name]) == 1, bench


def test_unknown_marker_fails_to_render():
    with pytest.raises(jinja2.UndefinedError):
        render.environment().from_string("{{ markers.spare }}\n").render()
