# =============================================================================
# tests/benches/test_probe.py
# Current probes by net: matching, refusals, known sums
# =============================================================================
"""The probe groups of reson_op and reson_start on the schematic and on a
made-up flat netlist shaped like an extraction; refusals of a group without
a transistor, a garbled netlist line and a node the netlist lacks; the sum
of a two-finger group against Ohm's law at its load; and reson_op's
operating point on the schematic against a flat copy of it whose fingers
are split, renumbered and partly swapped."""

import re

import pytest

from lugsize.benches import bench, probe
from conftest import ROOT, after_op

# -----------------------------------------------------------------------------
# Constants
# -----------------------------------------------------------------------------
CASES     = ROOT / "tests" / "cases"
FLAT      = CASES / "probe_flat.spice"
PAIR      = CASES / "probe_pair.spice"
PAIR_DECK = CASES / "probe_pair.sp"
PAIR_OHM  = 10e3
BENCHES   = ROOT / "benches"
CELLS     = ["ota1", "ota2", "bias", "resonator"]
PFET      = "msky130_fd_pr__pfet_01v8_lvt"
NFET      = "msky130_fd_pr__nfet_01v8_lvt"


def schematic_text():
    return "\n".join((ROOT / "cells" / f"{name}.spice").read_text() for name in CELLS)


def body(name):
    """A committed bench without its title line."""
    return "\n".join((BENCHES / f"{name}.sp").read_text().splitlines()[1:]) + "\n"


def names(chosen):
    return {group: sorted(device.path for device in devices) for group, devices in chosen.items()}


# -----------------------------------------------------------------------------
# Schematic
# -----------------------------------------------------------------------------
def test_schematic_groups():
    _, chosen = probe.resolve(body("reson_op"), schematic_text())
    assert names(chosen) == {"tail1_a": ["xota1.xm5"], "tail2_a": ["xota2.xm5"], "reference_a": ["xbias.xmr1"],
                             "startup_a": ["xbias.xms1", "xbias.xms3"]}


def test_schematic_vectors_and_nodes():
    text, _ = probe.resolve(body("reson_op"), schematic_text())
    assert f"let tail1_a = 0 + @m.xdut.xota1.xm5.{PFET}[id]" in text
    assert f"save @m.xdut.xota1.xm5.{PFET}[id] @m.xdut.xota2.xm5.{PFET}[id] @m.xdut.xbias.xmr1.{PFET}[id]" in text
    assert not re.search(r"(?m)^\* probe (save|let)\b", text)
    # held zero state of reson_start
    text, _ = probe.resolve(body("reson_start"), schematic_text())
    assert ".ic v(xdut.xbias.pref)={vdd*start_level} v(xdut.xbias.nref)=0" in text


def test_let_written_in_each_plot():
    """reson_start reads its tails after the op, the ramp and the forced start."""
    text, _ = probe.resolve(body("reson_start"), schematic_text())
    lines = text.splitlines()
    lets = [index for index, line in enumerate(lines) if line.startswith("let ") and line.split()[3:4] == ["0"]]
    assert [lines[index].split()[1] for index in lets] == ["tail1_a", "tail2_a"] * 3
    analyses = [index for index, line in enumerate(lines) if line == "op" or line.startswith("tran ")]
    assert len(analyses) == 3
    for turn, analysis in enumerate(analyses):
        end = analyses[turn + 1] if turn + 1 < len(analyses) else len(lines)
        assert analysis < lets[2 * turn] < lets[2 * turn + 1] < end, analysis


def test_start_bench_names_no_startup_device():
    """The start-up cases still run with the start-up branch removed; reson_op reads it."""
    without = re.sub(r"(?m)^XMS\d.*\n", "", schematic_text())
    _, chosen = probe.resolve(body("reson_start"), without)
    assert set(chosen) == {"tail1_a", "tail2_a"}
    with pytest.raises(probe.ProbeError, match="startup_a: no net xbias.s"):
        probe.resolve(body("reson_op"), without)


# -----------------------------------------------------------------------------
# Flat netlist shaped like an extraction
# -----------------------------------------------------------------------------
def test_flat_groups():
    _, chosen = probe.resolve(body("reson_op"), FLAT.read_text())
    assert names(chosen) == {"tail1_a": ["x0", "x1", "x2"], "tail2_a": ["x6"], "reference_a": ["x8", "x9"],
                             "startup_a": ["x11", "x13"]}


def test_flat_vectors_and_nodes():
    text, _ = probe.resolve(body("reson_op"), FLAT.read_text())
    assert f"let tail1_a = 0 + @m.xdut.x0.{PFET}[id] + @m.xdut.x1.{PFET}[id] + @m.xdut.x2.{PFET}[id]" in text
    text, _ = probe.resolve(body("reson_start"), FLAT.read_text())
    assert ".ic v(xdut.xbias_pref)={vdd*start_level} v(xdut.xbias_nref)=0" in text


def test_flat_dummies_left_out():
    flat = probe.flatten(FLAT.read_text(), "resonator")
    assert sorted(device.path for device in flat.dummies) == ["x18", "x3", "x4"]


def test_piece_key_joins_its_net():
    assert probe.net_key("xota1_tail__2") == probe.net_key("xota1.tail") == "xota1_tail"
    assert probe.net_key("VDD") == "vdd"


def test_port_node_written_as_bench_node():
    deck = "XDUT vdd vss g out pair\n.ic v(xdut.out)=0.5 v(xdut.g)=0.4\n"
    text, _ = probe.resolve(deck, PAIR.read_text())
    assert ".ic v(out)=0.5 v(g)=0.4" in text


def test_long_group_split_over_lines():
    fingers = "\n".join(f"X{index} t g VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=1" for index in range(20))
    netlist = f".subckt many VDD t g\n{fingers}\n.ends many\n"
    deck = "XDUT vdd t g many\n* probe all_a pfet drain=t source=VDD\n* probe save\n* probe let all_a\n"
    text, chosen = probe.resolve(deck, netlist)
    assert len(chosen["all_a"]) == 20
    lets = [line for line in text.splitlines() if line.startswith("let all_a")]
    assert len(lets) == 3 and lets[1].startswith("let all_a = all_a + ")
    assert sum(line.count("@m.") for line in lets) == 20


# -----------------------------------------------------------------------------
# Refusals
# -----------------------------------------------------------------------------
def test_group_without_match_refused():
    deck = body("reson_op").replace("drain=xota1.tail source=VDD", "drain=xota1.tail source=VSS")
    with pytest.raises(probe.ProbeError, match="tail1_a matches no transistor"):
        probe.resolve(deck, FLAT.read_text())


def test_unknown_net_refused():
    deck = body("reson_op").replace("drain=xota2.tail", "drain=xota2.nowhere")
    with pytest.raises(probe.ProbeError, match="tail2_a: no net xota2.nowhere"):
        probe.resolve(deck, schematic_text())


def test_garbled_netlist_line_refused():
    text = FLAT.read_text().replace("X6 VDD xota2_pbias xota2_tail VDD", "X6 VDD xota2_pbias VDD")
    with pytest.raises(probe.ProbeError, match="unparsed line in resonator: X6"):
        probe.resolve(body("reson_op"), text)


def test_stray_symbol_line_refused():
    text = FLAT.read_text().replace("C0 xota1_tail VSS 1.5f", "%% xota1_tail VSS 1.5f")
    with pytest.raises(probe.ProbeError, match="unparsed line"):
        probe.resolve(body("reson_op"), text)


def test_missing_subcircuit_refused():
    with pytest.raises(probe.ProbeError, match="instantiates bias"):
        probe.resolve(body("reson_op"), schematic_text().replace(".subckt bias", ".subckt other_bias"))


def test_missing_cell_refused():
    with pytest.raises(probe.ProbeError, match="0 instances"):
        probe.resolve(body("reson_op"), (ROOT / "cells" / "ota1.spice").read_text())


def test_unterminated_subcircuit_refused():
    with pytest.raises(probe.ProbeError, match="no .ends"):
        probe.resolve(body("reson_op"), FLAT.read_text().replace(".ends resonator", ""))


def test_node_only_in_pieces_refused():
    text = FLAT.read_text().replace("C1 xbias_pref xbias_nref", "C1 xbias_pref xbias_nref__4")
    text = re.sub(r"\bxbias_nref\b(?!__)", "xbias_nref__3", text)
    with pytest.raises(probe.ProbeError, match="net xbias.nref is only pieces"):
        probe.resolve(body("reson_op"), text)


def test_unused_group_refused():
    deck = body("reson_op").replace("* probe let tail1_a tail2_a reference_a", "* probe let tail1_a tail2_a")
    with pytest.raises(probe.ProbeError, match="reference_a are declared and never defined"):
        probe.resolve(deck, FLAT.read_text())


def test_undeclared_let_refused():
    deck = body("reson_start").replace("* probe let tail1_a tail2_a\n", "* probe let tail1_a tail3_a\n")
    with pytest.raises(probe.ProbeError, match="tail3_a, which no probe line declares"):
        probe.resolve(deck, FLAT.read_text())


def test_missing_save_refused():
    with pytest.raises(probe.ProbeError, match="no '\\* probe save' line"):
        probe.resolve(body("reson_op").replace("* probe save\n", ""), FLAT.read_text())


def test_save_repeated_after_reset():
    """reson_start saves again after its reset, and each marker is written out."""
    text, _ = probe.resolve(body("reson_start"), FLAT.read_text())
    lines = text.splitlines()
    saves = [index for index, line in enumerate(lines) if line == "save all"]
    assert len(saves) == 2 and saves[0] < lines.index("op") < lines.index("reset") < saves[1]
    assert lines[saves[0] + 1] == lines[saves[1] + 1] and lines[saves[1] + 1].startswith("save @m.xdut.")
    assert "* probe save" not in text


def test_garbled_probe_line_refused():
    deck = body("reson_op").replace("pfet drain=xota2.tail", "pfet drian=xota2.tail")
    with pytest.raises(probe.ProbeError, match="unparsed terminal drian"):
        probe.resolve(deck, FLAT.read_text())


def test_unknown_type_refused():
    deck = body("reson_op").replace("tail2_a      pfet", "tail2_a      pnp")
    with pytest.raises(probe.ProbeError, match="neither nfet nor pfet"):
        probe.resolve(deck, FLAT.read_text())


def test_command_exits_non_zero_without_match(tmp_path, corner_includes, capsys):
    deck = tmp_path / "reson_op.sp"
    deck.write_text((BENCHES / "reson_op.sp").read_text().replace("source=VDD", "source=VSS", 1))
    code = probe.main([str(deck), "--cell", "resonator", "--netlist", str(FLAT), "--header", str(corner_includes["tt"]),
                       "--folder", str(tmp_path / "run")])
    out, err = capsys.readouterr()
    assert code == 1 and out == "" and "tail1_a matches no transistor" in err


def test_command_exits_non_zero_without_netlist(tmp_path, corner_includes, capsys):
    code = probe.main([str(BENCHES / "reson_op.sp"), "--cell", "resonator", "--netlist", str(tmp_path / "none.spice"),
                       "--header", str(corner_includes["tt"]), "--folder", str(tmp_path / "run")])
    assert code == 1 and capsys.readouterr().out == ""


def test_writer_leaves_a_plain_body():
    assert probe.written("op\nprint q\n", schematic_text()) == "op\nprint q\n"


def test_writer_fault_is_a_bench_fault():
    with pytest.raises(bench.BenchError, match="0 instances"):
        probe.written(body("reson_op"), (ROOT / "cells" / "ota1.spice").read_text())


def test_deck_with_probes_composed_through_the_writer(corner_includes):
    paths = [ROOT / "cells" / f"{name}.spice" for name in CELLS]
    text = bench.compose(BENCHES / "reson_op.sp", paths, "tt", corner_includes["tt"].parent, probes=probe.written)
    assert not re.search(r"(?m)^\* probe (save|let)", text) and re.search(r"(?m)^save @m\.xdut\.", text)
    assert text.endswith(probe.resolve(body("reson_op"), schematic_text())[0].rstrip("\n") + "\n")


def test_deck_without_probes_composed_as_written(corner_includes):
    deck = BENCHES / "reson_ac.sp"
    paths = [ROOT / "cells" / f"{name}.spice" for name in CELLS]
    text = bench.compose(deck, paths, "tt", corner_includes["tt"].parent)
    assert text.endswith("\n".join(deck.read_text().splitlines()[1:]) + "\n")


# -----------------------------------------------------------------------------
# Known sums in ngspice
# -----------------------------------------------------------------------------
def test_pair_sum_against_load(tmp_path, corner_includes):
    """Both unequal fingers feed RLOAD alone: the sum is v(out) / R."""
    found, chosen = probe.run(PAIR_DECK, PAIR, corner_includes["tt"], "pair", tmp_path)
    assert names(chosen) == {"pair_a": ["x1", "x2"]}
    by_hand = 1e6 * found["out_v"] / PAIR_OHM
    assert found["pair_ua"] == pytest.approx(by_hand, rel=1e-4)
    assert found["pair_ua"] > 1.0


def flat_copy(text, cell):
    """A flat netlist of a schematic, shaped like Magic's extraction.

    Each kit transistor of m fingers becomes m renumbered devices, every
    second one with drain and source swapped, plus one dummy with drain on
    source; nets take the hierarchy joined by '_'; the first tail finger of
    ota1 sits on the piece xota1_tail__2, joined to its net by 0.1 Ohm.
    """
    cells = probe.subcircuits(text)
    lines, count = [], [0]

    def name(letter="X"):
        count[0] += 1
        return f"{letter}{count[0]}"

    def walk(subcircuit, path, bound):
        def net(word):
            word = word.lower()
            return bound.get(word) or "_".join(path + (word,))
        for line in cells[subcircuit][1]:
            words = line.split()
            nodes = [word for word in words[1:] if "=" not in word]
            model, terminals = nodes[-1].lower(), nodes[:-1]
            values = [word for word in words[1:] if "=" in word]
            if model in cells:
                ports = [port.lower() for port in cells[model][0]]
                walk(model, path + (words[0].lower(),), dict(zip(ports, map(net, terminals))))
                continue
            kept = " ".join(word for word in values if not word.lower().startswith(("m=", "mult=")))
            fingers = next((int(word[2:]) for word in values if word.lower().startswith("m=")), 1)
            if probe.KIT_FET.match(model):
                drain, gate, source, body = map(net, terminals)
                for finger in range(fingers):
                    ends = (source, drain) if finger % 2 else (drain, source)
                    if (path, words[0].lower(), finger) == (("xota1",), "xm5", 0):
                        ends = ("xota1_tail__2", source)
                    lines.append(f"{name()} {ends[0]} {gate} {ends[1]} {body} {model} {kept}")
                lines.append(f"{name()} {body} {body} {body} {body} {model} {kept}")
            else:
                lines.append(f"{name()} {' '.join(map(net, terminals))} {model} {' '.join(values)}")

    ports = cells[cell][0]
    walk(cell, (), {port.lower(): port for port in ports})
    lines.append(f"{name('R')} xota1_tail xota1_tail__2 0.1")
    return "\n".join([f".subckt {cell} {' '.join(ports)}", *lines, f".ends {cell}"]) + "\n"


OP_FIGURES = ["i_total_ma", "tail1_ua", "tail2_ua", "reference_ua", "startup_branch_pct"]


def test_flat_copy_op_equals_schematic(tmp_path, corner_includes):
    """reson_op's operating point, schematic against a flat copy of it."""
    schematic = schematic_text()
    flat = flat_copy(schematic, "resonator")
    assert "xbias_pref" in flat and "xota1_tail__2" in flat and " xm5 " not in flat.lower()
    found = {}
    for label, netlist in (("schematic", schematic), ("flat", flat)):
        path = tmp_path / f"{label}.spice"
        path.write_text(netlist)
        text, chosen = probe.compose(BENCHES / "reson_op.sp", netlist, corner_includes["tt"], "resonator")
        output = bench.run_deck(after_op(text, []), tmp_path / label, "reson_op")
        found[label] = (bench.figures(output, OP_FIGURES), {group: len(devices) for group, devices in chosen.items()})
    assert found["schematic"][1] == {"tail1_a": 1, "tail2_a": 1, "reference_a": 1, "startup_a": 2}
    # one finger a tail unit (m of each tail in the committed cells) and six of the reference
    tails = {name: int(re.search(r"(?m)^XM5 .* m=(\d+)", (ROOT / "cells" / f"{name}.spice").read_text())[1])
             for name in ("ota1", "ota2")}
    assert found["flat"][1] == {"tail1_a": tails["ota1"], "tail2_a": tails["ota2"], "reference_a": 6, "startup_a": 2}
    for figure in OP_FIGURES:
        assert found["flat"][0][figure] == pytest.approx(found["schematic"][0][figure], rel=1e-4), figure


# -----------------------------------------------------------------------------
# Groups inside a stand-in instance
# -----------------------------------------------------------------------------
def test_bias_groups_dropped_for_a_stand_in():
    text, dropped = probe.without_nets_under((BENCHES / "reson_op.sp").read_text(), "xdut.xbias")
    assert dropped == ["reference_a", "startup_a"]
    assert "* probe let tail1_a tail2_a\n" in text and "xbias.pref" not in text
    assert "* probe tail1_a      pfet drain=xota1.tail source=VDD" in text


def test_drop_keeps_groups_outside_the_instance():
    text, dropped = probe.without_nets_under((BENCHES / "reson_op.sp").read_text(), "xdut.xota2")
    assert dropped == ["tail2_a"]
    assert "* probe let tail1_a reference_a startup_a\n" in text
    text, dropped = probe.without_nets_under((BENCHES / "reson_start.sp").read_text(), "xdut.xota2")
    assert dropped == ["tail2_a"]
    assert text.count("* probe let tail1_a\n") == 3
