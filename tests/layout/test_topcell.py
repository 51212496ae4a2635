# =============================================================================
# tests/layout/test_topcell.py
# Resonator top cell: grid, resistor rows, channel
# =============================================================================
import pytest

from lugsize.kit import devices
from lugsize.layout import capgrid, resistor_array, topcell
from lugsize.layout.capgrid import Column
from lugsize.kit.drawing import LayoutError
from lugsize.layout.schematic import parse
from lugsize.layout.topcell import Pin

COLUMNS = [Column("C1P", "vg1n", "z1p"), Column("C1N", "vg1p", "z1n"),
           Column("C2P", "vg2n", "z2p"), Column("C2N", "vg2p", "z2n")]
PAIRS = [("vg1n", "vg1p"), ("z1p", "z1n"), ("vg2n", "vg2p"), ("z2p", "z2n")]
UNIT = devices.Capacitor.of(10.0, 10.0, 1, "unit")


# ---- capacitor grid -------------------------------------------------------------
def test_columns_mirror_about_the_centre():
    columns = capgrid.column_order(COLUMNS)
    assert [column.name for column in columns] == ["C1P", "C1N", "C2P", "C2N", "C2N", "C2P", "C1N", "C1P"]
    middle = (len(columns) - 1) / 2
    for column in COLUMNS:
        assert capgrid.centroid(columns, column.name) == middle


def test_grid_pins_every_net_and_the_substrate():
    grid = capgrid.grid("grid", COLUMNS, UNIT, 5, "VSS", PAIRS)
    assert sorted(pin.net for pin in grid.pins) == sorted(["VSS", "vg1n", "vg1p", "vg2n", "vg2p",
                                                            "z1n", "z1p", "z2n", "z2p"])
    assert {pin.y for pin in grid.pins} == {grid.outline.y0}


def test_grid_pairs_have_equal_wiring_and_mirrored_drops():
    grid = capgrid.grid("grid", COLUMNS, UNIT, 5, "VSS", PAIRS)
    drops = {pin.net: pin.x for pin in grid.pins}
    for first, second in PAIRS:
        assert grid.lengths[first] == grid.lengths[second]
        assert drops[first] == -drops[second]


def test_grid_counts_units():
    grid = capgrid.grid("grid", COLUMNS, UNIT, 5, "VSS", PAIRS)
    active = [instance for instance in grid.instances if "column" in instance.note and "dummy" not in instance.note]
    assert len(active) == 8 and all(instance.device.m == 5 for instance in active)
    dummies = [instance for instance in grid.instances if "dummy" in instance.note]
    assert len(dummies) == 2 + 2 * 10


def test_grid_needs_two_rows():
    with pytest.raises(LayoutError, match="from 2 up"):
        capgrid.grid("grid", COLUMNS, UNIT, 1, "VSS", PAIRS)


def test_grid_needs_capacitors():
    with pytest.raises(LayoutError, match="no capacitors"):
        capgrid.grid("grid", [], UNIT, 5, "VSS", PAIRS)


# ---- resistor rows -------------------------------------------------------------
def _strings(counts):
    lines = [".subckt top A B VSS"]
    for prefix, count in counts.items():
        for index in range(1, count + 1):
            first = "A" if index == 1 else f"{prefix.lower()}{index - 1}"
            last = "B" if index == count else f"{prefix.lower()}{index}"
            lines.append(f"X{prefix}_{index} {first} {last} VSS sky130_fd_pr__res_xhigh_po_1p41 l=10.0")
    lines.append(".ends top")
    return parse("\n".join(lines), "top")


def test_pair_order_meets_centroids_for_even_counts():
    top = _strings({"RP": 4, "RN": 4})
    order = resistor_array.row_order(top, [("XRP_", "XRN_")])
    positive = resistor_array.string(top, "XRP_")
    negative = resistor_array.string(top, "XRN_")
    assert resistor_array.centroid(order, positive) == resistor_array.centroid(order, negative)


def test_pair_order_near_centroid_for_odd_counts():
    top = _strings({"RP": 13, "RN": 13})
    order = resistor_array.row_order(top, [("XRP_", "XRN_")])
    offset = (resistor_array.centroid(order, resistor_array.string(top, "XRP_"))
              - resistor_array.centroid(order, resistor_array.string(top, "XRN_")))
    assert abs(offset) < 0.1


def test_pair_order_of_unequal_sides_groups_them():
    top = _strings({"RP": 3, "RN": 2})
    order = resistor_array.row_order(top, [("XRP_", "XRN_")])
    assert order == ["XRP_1", "XRP_2", "XRP_3", "XRN_1", "XRN_2"]


def test_row_order_missing_string():
    top = _strings({"RP": 2})
    with pytest.raises(LayoutError, match="no units"):
        resistor_array.row_order(top, [("XRQ_",)])
    with pytest.raises(LayoutError, match="a side has no units"):
        resistor_array.row_order(top, [("XRP_", "XRQ_")])


def test_array_pins_the_strings_ends_and_keeps_inner_nodes():
    top = _strings({"RP": 2, "RN": 2})
    block = resistor_array.array(top, [("row", [("XRP_", "XRN_")])], {"1p41": 1.41}, "VSS")
    nets = {pin.net for pin in block.pins}
    assert nets == {"A", "B", "VSS"}
    names = [instance.note for instance in block.instances]
    assert names[0].startswith("row dummy") and names[-1].startswith("row dummy")
    assert sorted(names[1:-1]) == ["XRN_1", "XRN_2", "XRP_1", "XRP_2"]


# ---- channel --------------------------------------------------------------------
def test_lower_pin_takes_the_lower_track_in_either_order():
    low = Pin("a", 1000, 0, 400, True)
    high = Pin("b", 1200, 9000, 400, False)
    for pins in ([low, high], [high, low]):
        assert topcell.track_order(pins + [Pin("a", 5000, 0, 400, True), Pin("b", 8000, 9000, 400, False)]) \
            == ["a", "b"]
    low = Pin("b", 1000, 0, 400, True)
    high = Pin("a", 1200, 9000, 400, False)
    assert topcell.track_order([low, high]) == ["b", "a"]


def test_crossed_constraints_fail():
    pins = [Pin("a", 0, 0, 400, True), Pin("b", 0, 9000, 400, False),
            Pin("b", 5000, 0, 400, True), Pin("a", 5000, 9000, 400, False)]
    with pytest.raises(LayoutError, match="cycle"):
        topcell.track_order(pins)


def test_pins_of_one_side_must_not_overlap():
    with pytest.raises(LayoutError, match="overlap"):
        topcell.track_order([Pin("a", 0, 0, 400, True), Pin("b", 600, 0, 400, True)])
    assert topcell.track_order([Pin("a", 0, 0, 400, True), Pin("b", 700, 0, 400, True)]) == ["a", "b"]


def test_channel_equalises_pairs_in_both_orders():
    pins = [Pin("p", 0, 0, 400, True), Pin("p", 3000, 20000, 400, False),
            Pin("n", 5000, 0, 400, True), Pin("n", 20000, 20000, 400, False)]
    for pair in (("p", "n"), ("n", "p")):
        _, _, _, _, lengths, _ = topcell.channel(pins, 0, pairs=[pair])
        assert lengths["p"] == lengths["n"]


@pytest.mark.parametrize("gap, vias", [(topcell.VIA2_PITCH - 1, 2), (topcell.VIA2_PITCH, 3)])
@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_close_pins_of_a_net_share_one_via(gap, vias, order):
    """Pins of a net closer than the via pitch (295 nm apart in trial 375's top cell) get one via2
    and a metal 3 bridge at the track; at the pitch each pin keeps its own."""
    close = [Pin("a", 1000, 0, 400, True), Pin("a", 1000 + gap, 0, 400, True)]
    pins = [close[i] for i in order] + [Pin("a", 9000, 0, 400, True)]
    rects, placed, _, track_y, _, _ = topcell.channel(pins, 0)
    assert len(placed) == vias
    centres = sorted(x for _, x, _ in placed)
    assert all(right - left >= topcell.VIA2_PITCH for left, right in zip(centres, centres[1:]))
    if vias == 2:
        bridge = [box for layer, box in rects if layer == "metal3" and box.x0 <= 1000 - topcell.STUB_WIDTH // 2
                  and box.x1 >= 1000 + gap + topcell.STUB_WIDTH // 2 and box.y0 < track_y["a"] < box.y1]
        assert bridge


def test_channel_refuses_a_net_with_one_pin():
    with pytest.raises(LayoutError, match="only one pin"):
        topcell.channel([Pin("a", 0, 0, 400, True), Pin("a", 900, 0, 400, True), Pin("b", 3000, 0, 400, True)], 0)
    rects, _, _, _, _, _ = topcell.channel([Pin("b", 3000, 0, 400, True)], 0, ports={"b"})
    assert rects


def test_power_tracks_are_wide():
    pins = [Pin("VDD", 0, 0, 400, True), Pin("VDD", 9000, 0, 400, True)]
    rects, _, _, track_y, _, _ = topcell.channel(pins, 0)
    track = [box for layer, box in rects if layer == "metal2"][0]
    assert track.height == topcell.POWER_WIDTH


# ---- resonator schematic --------------------------------------------------------
def _capacitors(counts, sizes=None):
    lines = [".subckt resonator VSS"]
    for prefix, count in counts.items():
        w = (sizes or {}).get(prefix, 10.0)
        for index in range(1, count + 1):
            lines.append(f"X{prefix}_{index} t{prefix} b{prefix} sky130_fd_pr__cap_mim_m3_1 w={w} l={w}")
    lines.append(".ends resonator")
    return parse("\n".join(lines), "resonator")


def test_capacitor_columns_split_each_capacitor():
    top = _capacitors({"C1P": 10, "C1N": 10, "C2P": 10, "C2N": 10})
    columns, unit, rows = topcell.capacitor_columns(top)
    assert rows == 5 and unit.m == 1
    assert [column.name for column in columns] == ["C1P", "C1N", "C2P", "C2N"]
    assert topcell.differential_pairs(columns) == [("tC1P", "tC1N"), ("bC1P", "bC1N"),
                                                   ("tC2P", "tC2N"), ("bC2P", "bC2N")]


def test_capacitor_columns_refuse_odd_or_unequal_sets():
    with pytest.raises(LayoutError, match="two equal columns"):
        topcell.capacitor_columns(_capacitors({"C1P": 9, "C1N": 9, "C2P": 9, "C2N": 9}))
    with pytest.raises(LayoutError, match="other capacitors have"):
        topcell.capacitor_columns(_capacitors({"C1P": 10, "C1N": 8, "C2P": 10, "C2N": 10}))
    with pytest.raises(LayoutError, match="unlike"):
        topcell.capacitor_columns(_capacitors({"C1P": 10, "C1N": 10, "C2P": 10, "C2N": 10}, {"C2N": 12.0}))
    with pytest.raises(LayoutError, match="no capacitor units"):
        topcell.capacitor_columns(_capacitors({"C1P": 10, "C1N": 10, "C2P": 10}))


def test_tracks_share_where_spans_part():
    spans = {"a": [0, 1000], "b": [1300, 2000], "c": [500, 1500]}
    assert topcell.tracks(spans, {"a": set(), "b": set(), "c": set()}) == [["a", "b"], ["c"]]
    spans["b"] = [1200, 2000]
    assert topcell.tracks(spans, {"a": set(), "b": set(), "c": set()}) == [["a"], ["c"], ["b"]]


def test_tracks_keep_power_alone_and_respect_constraints():
    spans = {"VDD": [0, 1000], "b": [2000, 3000], "c": [5000, 6000]}
    assert topcell.tracks(spans, {"VDD": set(), "b": set(), "c": {"b"}}) == [["VDD"], ["b"], ["c"]]
    spans = {"a": [0, 1000], "b": [2000, 3000]}
    assert topcell.tracks(spans, {"a": {"b"}, "b": set()}) == [["b"], ["a"]]


def test_facing_stubs_keep_a_metal3_space():
    pins = [Pin("a", 0, 0, 400, True), Pin("a", 5000, 0, 400, True),
            Pin("b", 415, 20000, 400, False), Pin("b", 9000, 20000, 400, False)]
    _, _, _, track_y, _, _ = topcell.channel(pins, 0)
    assert track_y["b"] - track_y["a"] >= topcell.STUB_CLEAR


def test_carry_takes_the_free_side_or_none():
    spans = {"p": [0, 1000], "x": [1400, 3000], "n": [5000, 6000]}
    track_y = {"p": 0, "x": 0, "n": 700}
    topcell._carry("p", 500, spans, track_y)
    assert spans["p"] == [-500, 1000]
    spans = {"p": [0, 1000], "x": [1400, 3000], "y": [-2000, -200]}
    track_y = {"p": 0, "x": 0, "y": 0}
    topcell._carry("p", 500, spans, track_y)
    assert spans["p"] == [0, 1000]


# ---- the committed record -------------------------------------------------------
def _committed_plan():
    from conftest import COMMITTED_RECORD
    from lugsize.netlist import record
    from lugsize.layout import build
    return build.plan_top(record.load(COMMITTED_RECORD), COMMITTED_RECORD)


def test_committed_resonator_plan():
    layout = _committed_plan()
    assert layout.outline.width * layout.outline.height / 1e6 < 40000
    for first, second in (("INP", "INN"), ("OUT1P", "OUT1N"), ("OUT2P", "OUT2N"), ("vg1n", "vg1p")):
        assert layout.lengths[first] == layout.lengths[second]
    assert {part.subcell for part in layout.parts if part.subcell} == {"ota1", "ota2", "bias"}
    assert [label[0] for label in layout.labels] == ["VDD", "VSS", "VCM", "INP", "INN", "OUT1P", "OUT1N", "OUT2P", "OUT2N"]


def test_committed_resonator_vg2_pair_equal():
    # trial 389's plan hemmed vg2n's track in on both sides (53.70 against 59.16 um); trial 375's carries it on
    layout = _committed_plan()
    assert layout.lengths["vg2n"] == layout.lengths["vg2p"]
