# =============================================================================
# tests/layout/test_layout.py
# Layout generator: plans, refusals and one Magic run
# =============================================================================
import re
import struct
import tomllib

import pytest

from conftest import ROOT
from lugsize.netlist import record
from lugsize.kit import devices, drawing
from lugsize.layout import arrays, blocks, build, floorplan, schematic, tcl
from lugsize.kit.drawing import MOSFETS, LayoutError

HAND       = ROOT / "design" / "hand.toml"
ROW_WIDTH  = 36000        # one fixed floorplan keeps the tests quick
MOVED      = 1


# -----------------------------------------------------------------------------
# Helpers
# -----------------------------------------------------------------------------
def hand_table():
    return tomllib.loads(HAND.read_text())


def written(tmp_path, table):
    path = tmp_path / "hand.toml"
    path.write_text(record.dumps(table))
    return path


def plan(table, name="ota1", source=HAND):
    drawn = schematic.load(name, table, source)
    return drawn, floorplan.plan(drawn, record.RESISTOR_WIDTHS, ROW_WIDTH, MOVED)


def bias_plan(text=None, row_width=ROW_WIDTH, moved=0):
    """The bias cell's schematic and plan, from the record or from edited text."""
    drawn = schematic.load("bias", record.load(HAND))
    if text is not None:
        drawn = schematic.parse(text(drawn.text), "bias")
    return drawn, floorplan.plan(drawn, record.RESISTOR_WIDTHS, row_width, moved)


def gds_extent(path):
    """Bounding box in nm of a GDS with one flat structure: every XY point read."""
    data, xs, ys, unit = path.read_bytes(), [], [], None
    offset = 0
    while offset < len(data):
        size, kind = struct.unpack(">HB", data[offset:offset + 3])
        body = data[offset + 4:offset + size]
        assert kind not in (0x0A, 0x0B), "the GDS holds cell references"
        if kind == 0x03:
            unit = _real8(body[8:16])
        if kind == 0x10:
            points = struct.unpack(f">{len(body) // 4}i", body)
            xs += points[0::2]
            ys += points[1::2]
        if kind == 0x04 or size == 0:
            break
        offset += size
    scale = unit * 1e9
    return devices.Box(*(round(value * scale) for value in (min(xs), min(ys), max(xs), max(ys))))


def gds_dates(path):
    """The 12-byte date pairs of every library and structure record of a GDS."""
    data, found, offset = path.read_bytes(), [], 0
    while offset < len(data):
        size, kind = struct.unpack(">HH", data[offset:offset + 4])
        if kind in build.DATED_RECORDS:
            found.append(data[offset + 4:offset + size])
        if kind == 0x0400 or size == 0:
            break
        offset += size
    return found


def _real8(raw):
    sign = -1 if raw[0] & 0x80 else 1
    exponent = (raw[0] & 0x7F) - 64
    mantissa = int.from_bytes(raw[1:], "big") / 2 ** 56
    return sign * mantissa * 16 ** exponent


def metal3_above(layout, pin):
    """Metal 3 in a pin's column above its trunk's foot, other than the trunk."""
    trunk = [box for layer, box in layout.rects if layer == "metal3" and box.x0 == pin.x - pin.width // 2
             and box.y1 == pin.y_top]
    assert len(trunk) == 1, pin.net
    foot = trunk[0].y0
    reach = pin.width // 2 + drawing.METAL3_SPACING
    return [box for layer, box in layout.rects if layer == "metal3" and box is not trunk[0]
            and box.x1 > pin.x - reach and box.x0 < pin.x + reach and box.y1 > foot]


def refusal(tmp_path, change):
    """The error that planning ota1 raises after change(table)."""
    table = hand_table()
    change(table["ota1"])
    path = written(tmp_path, table)
    with pytest.raises((record.RecordError, LayoutError)) as caught:
        plan(record.load(path), source=path)
    return str(caught.value)


# -----------------------------------------------------------------------------
# Script
# -----------------------------------------------------------------------------
def test_script_names_every_schematic_device():
    drawn, layout = plan(record.load(HAND))
    text = tcl.script(layout)
    for name, device in drawn.devices.items():
        notes = re.findall(rf"^ *# {re.escape(name)}( finger \d+ of \d+)?$", text, re.M)
        wanted = int(device.value("m")) if device.model in MOSFETS else 1
        assert len(notes) == wanted, name


def test_ports_labelled_on_metal_in_schematic_order():
    drawn, layout = plan(record.load(HAND))
    assert [net for net, _, _, _ in layout.labels] == list(drawn.ports)
    assert [index for _, _, _, index in layout.labels] == list(range(1, len(drawn.ports) + 1))
    assert {layer for _, layer, _, _ in layout.labels} <= {"metal1", "metal2", "metal3", "metal4"}


@pytest.mark.parametrize("name", ["ota1", "bias"])
def test_port_trunks_reach_the_top_edge(name):
    drawn, layout = plan(record.load(HAND)) if name == "ota1" else bias_plan()
    assert [pin.net for pin in layout.pins] == list(drawn.ports)
    assert len({pin.x for pin in layout.pins}) == len(layout.pins)
    for pin in layout.pins:
        assert pin.y_top == layout.outline.y1
        assert metal3_above(layout, pin) == [], pin.net
    for (net, _, box, _), pin in zip(layout.labels, layout.pins):
        assert net == pin.net and box.y1 == pin.y_top and box.x0 == pin.x - pin.width // 2


def test_outline_holds_everything_drawn():
    _, layout = plan(record.load(HAND))
    boxes = [box for _, box in layout.rects] + [instance.box for instance in layout.instances]
    for box in boxes:
        assert layout.outline.union(box) == layout.outline
    assert layout.drawn.union(layout.outline) == layout.outline
    # the written implants reach past the substrate rings' taps
    assert layout.outline.x1 - layout.drawn.x1 in (0, drawing.IMPLANT_SURROUND)


def test_every_instance_box_is_checked():
    _, layout = plan(record.load(HAND))
    text = tcl.script(layout)
    assert len(re.findall(r"^ *lugsize::place \$", text, re.M)) == len(layout.instances)


# -----------------------------------------------------------------------------
# Bias cell
# -----------------------------------------------------------------------------
def test_bias_places_every_device_without_passives():
    drawn, layout = bias_plan()
    found = floorplan.placed_fingers([layout])
    for name, device in drawn.devices.items():
        assert found[name] == int(device.value("m")), name
    assert not any(isinstance(instance.device, (devices.ResistorUnit, devices.Capacitor))
                   for instance in layout.instances)


def test_bias_rings_reference_alone_on_rb():
    drawn = schematic.load("bias", record.load(HAND))
    rows = [row for family, specs in floorplan.BIAS.families
            for row in floorplan.transistor_rows(drawn, family, specs, ROW_WIDTH)]
    rings = {(row.title.rstrip(" 0123456789"), row.ring_net) for row in rows}
    assert rings == {("pmos", "VDD"), ("wide pmos", "RB"), ("nmos", "VSS")}
    wide = next(row for row in rows if row.title == "wide pmos")
    assert {instance.note.split()[0] for instance in wide.instances} == {"XMR2", "wide"}


def test_start_up_devices_have_no_dummies():
    _, layout = bias_plan()
    notes = [instance.note for instance in layout.instances]
    assert not any(note.startswith("start-up") for note in notes)
    assert sum(note.startswith("reference mirror dummy") for note in notes) == 2


def test_bias_without_its_wide_reference_refused():
    with pytest.raises(LayoutError, match="XMR2"):
        bias_plan(lambda text: re.sub(r"(?m)^XMR2 .*\n", "", text))


def test_bias_with_a_resistor_left_inside_refused():
    extra = "XRB_1 VDD RB VSS sky130_fd_pr__res_xhigh_po_2p85 l=6.36\n"
    with pytest.raises(LayoutError, match="XRB_1 is placed 0 times"):
        bias_plan(lambda text: text.replace(".ends bias", extra + ".ends bias"))


def test_mirror_of_unequal_fingers_refused():
    with pytest.raises(LayoutError, match="mirror"):
        bias_plan(lambda text: re.sub(r"(?m)^(XMO1 .* w=)\S+", r"\g<1>2.0", text))


def test_cell_without_a_plan_refused():
    drawn = schematic.parse(".subckt nocell A B\nXM1 A A B B sky130_fd_pr__nfet_01v8_lvt w=1 l=1 m=1\n.ends\n",
                            "nocell")
    with pytest.raises(LayoutError, match="no floorplan"):
        floorplan.plan(drawn, record.RESISTOR_WIDTHS, ROW_WIDTH, 0)
    with pytest.raises(LayoutError, match="not one of"):
        schematic.load("nocell", record.load(HAND))


# -----------------------------------------------------------------------------
# Refusals
# -----------------------------------------------------------------------------
def test_missing_size_refused(tmp_path):
    assert "input_pair" in refusal(tmp_path, lambda cell: cell["input_pair"].pop("w"))


def test_garbled_size_refused(tmp_path):
    assert "stage2" in refusal(tmp_path, lambda cell: cell["stage2"].update(l="long"))


def test_size_off_the_grid_refused(tmp_path):
    assert "grid" in refusal(tmp_path, lambda cell: cell["tail"].update(w=4.003))


def test_short_gate_off_the_drawing_grid_refused(tmp_path):
    # the record refuses it first, on the transistor grid
    assert "0.01 um grid" in refusal(tmp_path, lambda cell: cell["stage2"].update(l=0.355))


def test_odd_half_sizes_planned(tmp_path):
    table = hand_table()
    table["ota1"]["miller_capacitor"]["l"] = 6.675
    path = written(tmp_path, table)
    _, layout = plan(record.load(path), source=path)
    drawn = {instance.device for instance in layout.instances}
    assert any(isinstance(device, devices.Capacitor) and device.l == 6675 for device in drawn)
    # transistors on odd 5 nm steps are refused by the record
    table["ota1"]["input_pair"]["w"] = 4.575
    with pytest.raises(record.RecordError, match="0.01 um grid"):
        record.load(written(tmp_path, table))


def test_gate_below_kit_minimum_refused(tmp_path):
    assert "below the kit" in refusal(tmp_path, lambda cell: cell["input_pair"].update(l=0.3))


def test_odd_common_centroid_refused(tmp_path):
    assert "even finger count" in refusal(tmp_path, lambda cell: cell["input_pair"].update(m=3))


def test_refused_record_stops_before_magic(tmp_path, capsys):
    table = hand_table()
    table["ota2"]["load"].pop("m")
    out = tmp_path / "out"
    assert build.main(["--record", str(written(tmp_path, table)), "--out", str(out)]) == 1
    assert "layout:" in capsys.readouterr().err
    assert not list(out.glob("*.tcl"))


# -----------------------------------------------------------------------------
# Finger orders
# -----------------------------------------------------------------------------
@pytest.mark.parametrize("fingers", [2, 4, 6, 8, 10, 18])
def test_common_centroid_order_is_symmetric(fingers):
    order = arrays.common_centroid("A", "B", fingers)
    assert order == order[::-1]
    assert order.count("A") == order.count("B") == fingers
    assert arrays.centroid([order], "A") == arrays.centroid([order], "B")


@pytest.mark.parametrize("fingers, pairs", [(2, 1), (6, 1), (18, 2), (18, 3), (64, 4)])
def test_paired_rows_share_one_centroid(fingers, pairs):
    rows = arrays.paired_rows("A", "B", fingers, pairs)
    assert len(rows) == 2 * pairs
    assert sum(row.count("A") for row in rows) == sum(row.count("B") for row in rows) == fingers
    assert arrays.centroid(rows, "A") == pytest.approx(arrays.centroid(rows, "B"))


@pytest.mark.parametrize("fingers", [1, 3, 5, 4, 8])
def test_pair_shares_every_inner_contact(fingers):
    order = arrays.interdigitated("A", "B", fingers)
    nets = {"A": ("x1", "in", "tail"), "B": ("x2", "ip", "tail")}
    placed = arrays.orient([(name, *nets[name]) for name in order], lambda index: True)
    assert arrays.breaks(placed) == 0


def test_quad_pair_shares_contacts_with_its_dummies():
    order = ["D", *arrays.common_centroid("A", "B", 4), "D"]
    nets = {"A": ("x1", "in", "tail"), "B": ("x2", "ip", "tail"), "D": ("tail", "tail", "tail")}
    placed = arrays.orient([(name, *nets[name]) for name in order], lambda index: True)
    assert arrays.breaks(placed) == 0


@pytest.mark.parametrize("counts", [[("A", 6), ("B", 7), ("C", 5)], [("C", 5), ("B", 7), ("A", 6)],
                                    [("A", 1), ("B", 2)], [("B", 2), ("A", 1)], [("A", 24)]])
def test_mirror_spreads_each_device_about_the_centre(counts):
    order = arrays.spread(counts)
    middle = (len(order) - 1) / 2
    for name, fingers in counts:
        assert order.count(name) == fingers
        assert abs(arrays.centroid([order], name)[0] - middle) <= 1.0, name


def test_mirror_of_no_fingers_refused():
    with pytest.raises(LayoutError, match="0 fingers"):
        arrays.spread([("A", 4), ("B", 0)])


def test_port_trunk_keeps_its_column_above():
    gap = floorplan.TRUNK_GAP
    assert blocks.pack([("P", 0, None), ("Q", 50000, 51000)], gap) == {"P": 0, "Q": 1}
    assert blocks.pack([("A", 0, 1000), ("B", 1000 + gap, 2000)], gap) == {"A": 0, "B": 0}
    assert blocks.pack([("A", 0, 1000), ("B", 1000 + gap - 5, 2000)], gap) == {"A": 0, "B": 1}


def test_dummies_are_shorted_to_the_rail():
    finger = devices.Finger.of("sky130_fd_pr__nfet_01v8_lvt", 2.0, 0.5, "XM")
    first = blocks.Member("XMA", finger, "x1", "gload", "VSS", "VSS", 2)
    second = blocks.Member("XMB", finger, "x2", "gload", "VSS", "VSS", 2)
    segment = blocks.Segment("pair", (first, second), tuple(arrays.interdigitated("XMA", "XMB", 2)), "VSS")
    row = blocks.mos_row("row", [segment], "VSS")
    for instance in row.instances:
        if "dummy" in instance.note:
            spots = {instance.x, instance.x - finger.contact, instance.x + finger.contact}
            assert {terminal.net for terminal in row.terminals if terminal.x in spots} == {"VSS"}


def test_empty_keeps_other_files(tmp_path):
    (tmp_path / "old.mag").write_text("stale")
    (tmp_path / "notes.txt").write_text("keep")
    build.empty(tmp_path)
    assert [path.name for path in tmp_path.iterdir()] == ["notes.txt"]


# -----------------------------------------------------------------------------
# Magic
# -----------------------------------------------------------------------------
@pytest.mark.parametrize("name", ["ota1", "bias"])
def test_magic_draws_the_planned_cell(tmp_path, name):
    """Magic checks every generated device and the cell's box against the plan while it draws."""
    assert build.main(["--cells", name, "--out", str(tmp_path)]) == 0
    text = (tmp_path / f"{name}.mag").read_text()
    ports = re.findall(r"^[fr]label (metal\d) .* (\S+)\nport (\d+)", text, re.M)
    assert [label for _, label, _ in sorted(ports, key=lambda port: int(port[2]))] == list(
        schematic.load(name, record.load(HAND)).ports)
    layout = build.plan_cell(name, record.load(HAND), HAND)
    assert gds_extent(tmp_path / f"{name}.gds") == layout.outline


def test_two_runs_write_equal_files(tmp_path):
    """Magic's clock is kept out: the cell's timestamp and the GDS dates are tcl.STAMP."""
    for folder in ("first", "second"):
        assert build.main(["--cells", "bias", "--out", str(tmp_path / folder)]) == 0
    for suffix in (".tcl", ".mag", ".gds"):
        first, second = ((tmp_path / folder / f"bias{suffix}").read_bytes() for folder in ("first", "second"))
        assert first == second, suffix
    assert re.findall(r"(?m)^timestamp (\d+)$", (tmp_path / "first" / "bias.mag").read_text()) == [str(tcl.STAMP)]
    dates = gds_dates(tmp_path / "first" / "bias.gds")
    assert len(dates) == 2
    assert set(dates) == {build.gds_date() * 2}


def test_fix_dates_refuses_a_date_record_of_another_length(tmp_path):
    path = tmp_path / "odd.gds"
    path.write_bytes(struct.pack(">HH", 8, 0x0102) + bytes(4) + struct.pack(">HH", 4, 0x0400))
    with pytest.raises(LayoutError, match="date record"):
        build.fix_dates(path)


def test_magic_refuses_a_cell_box_off_the_plan(tmp_path):
    layout = build.plan_cell("bias", record.load(HAND), HAND)
    layout.drawn = layout.drawn.grown(10)
    script = tmp_path / "bias.tcl"
    script.write_text(tcl.script(layout))
    with pytest.raises(LayoutError, match="bounding box"):
        build.draw(script, tmp_path)


def test_bias_draws_its_whole_start_up_branch():
    drawn, layout = bias_plan()
    found = floorplan.placed_fingers([layout])
    for name in ("XMS1", "XMS2", "XMS3"):
        assert found[name] == int(drawn.device(name).value("m")), name


def test_bias_without_its_start_up_branch_refused():
    # the fault no_startup removes MS1 to MS3 and carries its own floorplan edit
    with pytest.raises(LayoutError, match="segment start-up pull names XMS3, which the schematic lacks"):
        bias_plan(lambda text: re.sub(r"(?m)^XMS\d .*\n", "", text))


@pytest.mark.parametrize("device, segment", [("XMS1", "start-up"), ("XMS2", "start-up"),
                                             ("XMS3", "start-up pull")])
def test_bias_without_part_of_its_start_up_branch_refused(device, segment):
    with pytest.raises(LayoutError, match=f"segment {segment} names {device}, which the schematic lacks"):
        bias_plan(lambda text: re.sub(rf"(?m)^{device} .*\n", "", text))


