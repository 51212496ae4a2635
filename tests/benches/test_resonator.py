# =============================================================================
# tests/benches/test_resonator.py
# Resonator figures against hand checks and second simulations
# =============================================================================
"""Each kind of figure of the resonator benches is held once against a hand
calculation or a second simulation: q against the ring-down, f0 against the
kit's R and C, the benches' measurement code on circuits of known answer,
the total current against the devices on VDD, each tail against its opamp's
own bench (design review, finding 3), and the faults against their rows."""

import math
import os
import re
import shutil
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor

import pytest

from lugsize import spec
from lugsize.benches import bench, oppoint, probe
from lugsize.netlist import record
from lugsize.sizing import handsize
from conftest import COMMITTED_RECORD, ROOT, after_op, readings

# -----------------------------------------------------------------------------
# Constants
# -----------------------------------------------------------------------------
RECORD        = record.load(COMMITTED_RECORD)
BENCHES     = ROOT / "benches"
CELLS       = [ROOT / "cells" / f"{name}.spice" for name in ("ota1", "ota2", "bias", "resonator")]
FAULTS      = ROOT / "tests" / "faults"
LIMITS      = {row["name"]: row for row in tomllib.loads(spec.LIMITS.read_text())["spec"]}
ROWS        = {row["name"]: row for row in tomllib.loads((ROOT / "signoff" / "resonator.toml").read_text())["spec"]}
CORNERS     = spec.load().corner_names
OPAMPS      = ("ota1", "ota2")
JOBS        = 2           # CI's cores
F0_GUARD    = 1.01        # schematic guard band of f0
PROBE_V     = 0.05        # DC across a resistor string
KELVIN      = 273.15

# known-answer tank: parallel RLC, Q = R / (w0 L)
TANK_F0_HZ  = 4.6e6
TANK_Q      = 30.0
TANK_L_H    = 1e-6
TANK_STEP_A = 1e-3        # ring-down kick
DIVIDER_OHM = 10e3        # each of the noise divider's two resistors
DIVIDER_C   = 27.0

# planted tails: operating-point currents, A
TAIL1_A     = 20e-6
TAIL2_A     = 30e-6

# tail picks of reson_start: figure and its final vectors; both read the
# operating point's tails in plot op1
PICKS = {
    "start_error_pct": ("tail1_start", "tail2_start"),
    "ramp_error_pct":  ("tail1_ramp", "tail2_ramp"),
}
OPERATING = ("tail1_op", "tail2_op")


# -----------------------------------------------------------------------------
# Decks
# -----------------------------------------------------------------------------
def control(name):
    """The .control to .endc block of a committed bench, both lines included."""
    match = re.search(r"(?ms)^\.control$.*?^\.endc$", (BENCHES / f"{name}.sp").read_text())
    assert match, f"{name}: no control block"
    return match[0]


def before_endc(text, lines):
    head, found, tail = text.rpartition("\n.endc")
    assert found, "the deck has no .endc"
    return head + "\n" + "\n".join(lines) + found + tail


def run(text, folder, names=()):
    return bench.figures(bench.run_deck(text, folder), names)


# -----------------------------------------------------------------------------
# Devices on VDD
# -----------------------------------------------------------------------------
def instances():
    """{cell: instance path in a resonator bench} of the cells on VDD."""
    _, body = bench.subcircuit((ROOT / "cells" / "resonator.spice").read_text(), "resonator")
    found = {}
    for line in body:
        words = line.split()
        if words and words[0][:1].lower() == "x" and "=" not in words[-1] and "VDD" in words[1:-1]:
            found[words[-1]] = f"xdut.{words[0]}".lower()
    return found


def resistor_branches(body, cell, instance):
    """(name, vector) of the xhigh_po units of a cell body that VDD feeds.

    The kit's xhigh_po is a wrapper x0 whose head rend1 is in series with the body.
    """
    return [(f"id_{cell}_{words[0]}".lower(), f"@r.{instance}.{words[0]}.x0.rend1[i]".lower())
            for words in map(str.split, body)
            if len(words) > 4 and "res_xhigh_po" in words[4] and "VDD" in words[1:3]]


def supply_branches():
    """(name, vector) of the current of every device that VDD feeds."""
    _, body = bench.subcircuit((ROOT / "cells" / "resonator.spice").read_text(), "resonator")
    # RB: the resonator's own units, feeding the bias cell
    branches = resistor_branches(body, "resonator", "xdut")
    for cell, instance in instances().items():
        text = (ROOT / "cells" / f"{cell}.spice").read_text()
        checked, _ = oppoint.transistors(text, cell)
        branches += [(f"id_{cell}_{device.name}".lower(), f"{device.vector(instance)}[id]")
                     for device in checked if "VDD" in (device.source, device.drain)]
        _, body = bench.subcircuit(text, cell)
        branches += resistor_branches(body, cell, instance)
    return branches


# -----------------------------------------------------------------------------
# Simulations on the committed cells
# -----------------------------------------------------------------------------
@pytest.fixture(scope="module")
def model_folder(corner_includes):
    return corner_includes["tt"].parent


@pytest.fixture(scope="module")
def simulated(tmp_path_factory, model_folder):
    """{(bench, corner): figures} of the resonator benches and the opamp op benches."""
    folder = tmp_path_factory.mktemp("resonator")
    decks = {(name, "tt"): bench.compose(BENCHES / f"{name}.sp", CELLS, "tt", model_folder, probes=probe.written)
             for name in ("reson_ac", "reson_tran")}
    supply = readings([*((name, f"abs({vector})") for name, vector in supply_branches()),
                       ("vcm_source_a", "abs(i(vcm))")])
    for corner in CORNERS:
        decks[("reson_op", corner)] = after_op(bench.compose(BENCHES / "reson_op.sp", CELLS, corner, model_folder,
                                                             probes=probe.written), supply)
        for cell in OPAMPS:
            text = bench.compose(BENCHES / f"{cell}_op.sp", [ROOT / "cells" / f"{cell}.spice",
                                                              ROOT / "cells" / "bias.spice"], corner, model_folder)
            decks[(f"{cell}_op", corner)] = before_endc(
                text, readings([("tail_ua", "abs(@m.xdut.xm5.msky130_fd_pr__pfet_01v8_lvt[id]) * 1e6")]))

    def one(key):
        return key, run(decks[key], folder / "_".join(key))
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        return dict(pool.map(one, decks))


# -----------------------------------------------------------------------------
# q against the ring-down
# -----------------------------------------------------------------------------
def test_q_against_ring_down(simulated):
    q = simulated[("reson_ac", "tt")]["q"]
    assert q > 0
    assert simulated[("reson_tran", "tt")]["q_ring"] == pytest.approx(q, rel=0.05)


# -----------------------------------------------------------------------------
# f0 against the kit's R and C
# -----------------------------------------------------------------------------
def string_lines(prefix, top, entry):
    """One side of a resonator string, its units in series from top to ground."""
    count = entry["positive_units"]
    nodes = [top, *(f"{prefix}_{index}" for index in range(1, count)), "0"]
    return [f"X{prefix}_{index + 1} {nodes[index]} {nodes[index + 1]} 0 sky130_fd_pr__res_xhigh_po_{entry['model']} "
            f"l={entry['l']}" for index in range(count)]


@pytest.fixture(scope="module")
def passives(tmp_path_factory, model_folder):
    """RI2 and RFB of one side by DC current, one MIM unit by AC current at 5 MHz."""
    folder = tmp_path_factory.mktemp("passives")
    resonator = RECORD["resonator"]
    unit = resonator["integrating_capacitor"]
    deck = folder / "passives.sp"
    deck.write_text("\n".join([
        "* kit passives of the resonator",
        f"VI2 i2 0 {PROBE_V}", *string_lines("I2", "i2", resonator["integrating_resistor"]),
        f"VFB fb 0 {PROBE_V}", *string_lines("FB", "fb", resonator["feedback_resistor"]),
        "VC c 0 dc 0 ac 1", f"XC c 0 sky130_fd_pr__cap_mim_m3_1 w={unit['w']} l={unit['l']}",
        ".control", "op",
        *readings([("integrating_ohm", f"{PROBE_V} / abs(i(vi2))"), ("feedback_ohm", f"{PROBE_V} / abs(i(vfb))")]),
        "ac lin 1 5meg 5meg",
        *readings([("unit_f", "abs(i(vc)) / (2 * pi * 5e6)")]),
        ".endc", ".end"]) + "\n")
    found = run(bench.compose(deck, [], "tt", model_folder), folder / "run",
                ["integrating_ohm", "feedback_ohm", "unit_f"])
    found["capacitance_f"] = found["unit_f"] * unit["m"]
    return found


@pytest.mark.xfail(strict=True, reason="listed miss: trial 389's ugf1 170.7 MHz against ugf2 210.7 MHz at tt; "
                                       "the finite-fu term on their mean puts f0 at 5.104 MHz against 5.045 MHz "
                                       "simulated, 1.2 % high")
def test_f0_against_kit_passives(simulated, passives):
    """The finite-fu correction takes the uncorrected f0, as the sizing does."""
    row = RECORD["resonator"]["damping"]["tt"]
    unity = 0.5 * (row["ugf1_mhz"] + row["ugf2_mhz"]) * 1e6
    ideal = 1 / (2 * math.pi * math.sqrt(passives["integrating_ohm"] * passives["feedback_ohm"])
                 * passives["capacitance_f"])
    hand = ideal / (1 + 1.5 * ideal / unity)
    assert 1e6 * simulated[("reson_ac", "tt")]["f0_mhz"] == pytest.approx(hand, rel=0.01)


@pytest.mark.xfail(strict=True, reason="listed miss: trial 389's ugf1 170.7 MHz against ugf2 210.7 MHz at tt; "
                                       "the finite-fu term on their mean puts f0 at 5.104 MHz against 5.045 MHz "
                                       "simulated, 1.2 % high")
def test_predicted_f0_against_simulation(simulated):
    assert 1e6 * simulated[("reson_ac", "tt")]["f0_mhz"] == pytest.approx(handsize.predicted_f0(RECORD, "tt"), rel=0.01)


# -----------------------------------------------------------------------------
# Measurement code on circuits of known answer
# -----------------------------------------------------------------------------
def tank(resistance, drive):
    """Parallel RLC between out1p and out1n, driven by a current source."""
    omega = 2 * math.pi * TANK_F0_HZ
    return "\n".join([
        "* known answer: parallel RLC tank",
        f"IDRIVE out1n out1p {drive}",
        f"RTANK  out1p out1n {resistance!r}",
        f"LTANK  out1p out1n {TANK_L_H!r}",
        f"CTANK  out1p out1n {1 / (omega ** 2 * TANK_L_H)!r}",
        "VHOLD  out1n 0 0"])


def tank_resistance(sign):
    return sign * TANK_Q * 2 * math.pi * TANK_F0_HZ * TANK_L_H


@pytest.mark.parametrize("sign", [1, -1])
def test_ac_measure_on_known_tank(sign, tmp_path):
    """A tank of negative R has the same magnitude; the phase slope signs q."""
    text = "\n".join([tank(tank_resistance(sign), "dc 0 ac 1"), control("reson_ac"), ".end"]) + "\n"
    found = run(text, tmp_path, ["f0_mhz", "q"])
    assert 1e6 * found["f0_mhz"] == pytest.approx(TANK_F0_HZ, rel=0.005)
    assert found["q"] == pytest.approx(sign * TANK_Q, rel=0.03)


@pytest.mark.parametrize("sign", [1, -1])
def test_ring_down_measure_on_known_tank(sign, tmp_path):
    """reson_tran's control block whole on the tank.

    The kick starts at once: ngspice's meas counts a crossing at every step
    of a ring held at exactly 0, which a tank at rest is.
    """
    text = "\n".join([tank(tank_resistance(sign), f"dc 0 pwl(0 0 5n {TANK_STEP_A})"),
                      control("reson_tran"), ".end"]) + "\n"
    found = run(text, tmp_path, ["ring_f0_mhz", "q_ring"])
    assert 1e6 * found["ring_f0_mhz"] == pytest.approx(TANK_F0_HZ, rel=0.01)
    assert found["q_ring"] == pytest.approx(sign * TANK_Q, rel=0.05)


def test_ring_down_measure_about_an_offset(tmp_path):
    """A heavily damped ring about a small differential offset, as trial 375's
    extraction rang at ff and 85 C (q 14, an offset a seventh of the early
    swing; here 4 mV against about 29 mV): its crossings of 0
    end before the 21st, and those of the late window's midpoint do not."""
    quality, offset = 14.0, 4e-3
    omega = 2 * math.pi * TANK_F0_HZ
    text = "\n".join([
        "* known answer: damped parallel RLC tank behind an offset",
        f"IDRIVE out1n tank dc 0 pwl(0 0 5n {TANK_STEP_A})",
        f"RTANK  tank out1n {quality * omega * TANK_L_H!r}",
        f"LTANK  tank out1n {TANK_L_H!r}",
        f"CTANK  tank out1n {1 / (omega ** 2 * TANK_L_H)!r}",
        f"VOFF   out1p tank dc {offset!r}",
        "VHOLD  out1n 0 0",
        control("reson_tran"), ".end"]) + "\n"
    found = run(text, tmp_path, ["ring_f0_mhz", "q_ring"])
    assert 1e6 * found["ring_f0_mhz"] == pytest.approx(TANK_F0_HZ, rel=0.01)
    assert found["q_ring"] == pytest.approx(quality, rel=0.05)


def test_noise_integral_on_divider(tmp_path):
    """Two equal resistors halve the input: 4kT (R1 + R2) referred to it."""
    text = "\n".join([
        "* known answer: resistor divider", f".temp {DIVIDER_C}",
        "VCM   vcm   0    0.42", "VDIFF inp   inn  dc 0 ac 1", "VHOLD inn   vcm  dc 0",
        f"R1    inp   out1p {DIVIDER_OHM!r}", f"R2    out1p inn   {DIVIDER_OHM!r}", "VTIE  out1n inn  0",
        control("reson_noise"), ".end"]) + "\n"
    found = run(text, tmp_path, ["noise_uvrms"])
    low, high = spec.load().noise_band_hz
    density = 4 * handsize.BOLTZMANN * (DIVIDER_C + KELVIN) * 2 * DIVIDER_OHM
    assert found["noise_uvrms"] == pytest.approx(1e6 * math.sqrt(density * (high - low)), rel=0.02)


def test_noise_bench_integrates_its_own_density():
    """ngspice's inoise_total reads nan on the resonator's linear sweep."""
    commands = [line for line in control("reson_noise").splitlines() if not line.lstrip().startswith("*")]
    assert not any(re.search(r"\b[io]noise_total\b", line) for line in commands)
    assert any(re.search(r"\binteg\(\s*inoise_spectrum\b", line) for line in commands)


def tail_pick(figure):
    """reson_start's lines of one pick, from the error1 on its first final vector to its print."""
    lines = control("reson_start").splitlines()
    first = PICKS[figure][0]
    starts = [index for index, line in enumerate(lines)
              if line.startswith("let error1 = ") and re.search(rf"\b{first}\b", line)]
    assert len(starts) == 1 and lines.count(f"print {figure}") == 1, f"reson_start: no single pick of {figure}"
    end = lines.index(f"print {figure}")
    assert starts[0] < end, f"reson_start: the pick of {figure} prints before its error1"
    return lines[starts[0]:end + 1]


def planted_tails(figure, operating, final):
    """A deck that plants the two tails' currents and runs reson_start's own pick.

    The operating-point magnitudes go into plot op1 as the bench writes them;
    the final currents, signed as ngspice's find gives a PMOS drain, go into
    the transient plot. A final of None is left out.
    """
    lines = ["* known answer: planted tail currents", "VHOLD hold 0 1", "RHOLD hold 0 1k", ".control", "op"]
    lines += [f"let {vector} = {abs(value)!r}" for vector, value in zip(OPERATING, operating)]
    lines += ["tran 1n 10n"]
    lines += [f"let {vector} = {value!r}" for vector, value in zip(PICKS[figure], final) if value is not None]
    return "\n".join([*lines, *tail_pick(figure), ".endc", ".end"]) + "\n"


def test_picks_read_their_own_finals():
    """Each pick's error lines name its own final vectors and the op's tails, never the other pick's."""
    for figure, finals in PICKS.items():
        text = "\n".join(tail_pick(figure))
        others = [vector for name, vectors in PICKS.items() if name != figure for vector in vectors]
        assert all(re.search(rf"\b{vector}\b", text) for vector in finals + OPERATING), figure
        assert not any(re.search(rf"\b{vector}\b", text) for vector in others), figure


@pytest.mark.parametrize("figure", sorted(PICKS))
@pytest.mark.parametrize("errors, worst", [
    ((3.0, 1.0),  3.0),
    ((1.0, 3.0),  3.0),
    ((-4.0, 2.0), -4.0),
    ((2.0, -4.0), -4.0),
])
def test_tail_pick_takes_worse_tail(figure, errors, worst, tmp_path):
    """Unequal tails in both orders and of opposite signs; the pick keeps the sign."""
    operating = (TAIL1_A, TAIL2_A)
    final = [-current * (1 + error / 100) for current, error in zip(operating, errors)]
    found = run(planted_tails(figure, operating, final), tmp_path, [figure])
    assert found[figure] == pytest.approx(worst, abs=1e-6)


def test_ramp_error_against_hand_value(tmp_path):
    """Tail1 14.5 to 14.21 uA is -2.0 %; tail2 10.9 to 11.336 uA is +4.0 %, the worse."""
    text = planted_tails("ramp_error_pct", (14.5e-6, 10.9e-6), (-14.21e-6, -11.336e-6))
    assert run(text, tmp_path, ["ramp_error_pct"])["ramp_error_pct"] == pytest.approx(4.0, abs=1e-6)


@pytest.mark.parametrize("figure", sorted(PICKS))
def test_tail_pick_without_second_tail_fails(figure, tmp_path):
    """A tail the transient does not give leaves error2 unset: ngspice's error fails the run."""
    with pytest.raises(bench.BenchError, match="ngspice failed"):
        run(planted_tails(figure, (TAIL1_A, TAIL2_A), (-TAIL1_A, None)), tmp_path, [figure])


# -----------------------------------------------------------------------------
# Total current against the devices on VDD
# -----------------------------------------------------------------------------
def test_supply_scan_finds_every_device():
    assert set(instances()) == {"bias", "ota1", "ota2"}
    names = {name for name, _ in supply_branches()}
    expected = {f"id_{cell}_{device}" for cell in OPAMPS for device in ("xmb3", "xm5", "xm8", "xm9", "xme5")}
    assert names == expected | {"id_bias_xmr1", "id_bias_xms3", "id_bias_xmo1", "id_bias_xmo2", "id_resonator_xrb_1"}


def test_total_current_against_devices(simulated):
    found = simulated[("reson_op", "tt")]
    drawn = sum(found[name] for name, _ in supply_branches()) + found["vcm_source_a"]
    assert found["i_total_ma"] == pytest.approx(1e3 * drawn, rel=0.01)


# -----------------------------------------------------------------------------
# Tail currents against the opamp benches (design review, finding 3)
# -----------------------------------------------------------------------------
@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("index", [1, 2])
def test_tail_against_opamp_bench(simulated, corner, index):
    resonator = simulated[("reson_op", corner)][f"tail{index}_ua"]
    assert resonator == pytest.approx(simulated[(f"ota{index}_op", corner)]["tail_ua"], rel=0.01)


# -----------------------------------------------------------------------------
# Faults against their rows
# -----------------------------------------------------------------------------
def patched(folder, name, trees):
    """A copy of some trees of the project with one fault patch applied."""
    for tree in trees:
        shutil.copytree(ROOT / tree, folder / tree, ignore=shutil.ignore_patterns("__pycache__"))
    patch = FAULTS / name
    assert "deliberate test bug" in patch.read_text()[:400].lower()
    done = subprocess.run(["patch", "-p1", "--batch", "--forward", "-i", str(patch)], cwd=folder,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return folder


def most_damped(values):
    """(corner, 1/q) of the corner of largest 1/q."""
    if not values:
        raise ValueError("no corner to judge")
    corner = max(values, key=values.get)
    return corner, values[corner]


@pytest.mark.parametrize("order", [("tt", "ss"), ("ss", "tt")])
def test_most_damped_in_both_orders(order):
    values = {"tt": 0.049, "ss": 0.053}
    assert most_damped({corner: values[corner] for corner in order}) == ("ss", 0.053)


def test_most_damped_takes_positive_over_negative():
    assert most_damped({"tt": -0.02, "ff": 0.01}) == ("ff", 0.01)


def test_most_damped_without_corners_refused():
    with pytest.raises(ValueError):
        most_damped({})


def test_half_integrating_resistor_moves_f0_past_limit(tmp_path):
    row = LIMITS["f0"]
    assert row["min"] * 1e6 < handsize.predicted_f0(RECORD, "tt") < row["max"] * 1e6
    faulty = record.load(patched(tmp_path, "half_integrating_resistor.patch", ["design"]) / "design" / COMMITTED_RECORD.name)
    assert handsize.predicted_f0(faulty, "tt") > row["max"] * 1e6 * F0_GUARD


@pytest.mark.xfail(strict=True, reason="listed miss: with the committed winner, trial 389, half CC of ota1 predicts "
                                       "q 21.1 at ss, 23.2 at tt, 27.4 at ff (its ac stage on the schematic read "
                                       "21.18, 23.35, 27.79), short of q_min 20 and of 1/q_min + guard, 0.055")
def test_half_miller_capacitor_moves_q_past_guard(tmp_path):
    faulty = record.load(patched(tmp_path, "half_miller_capacitor.patch", ["design"]) / "design" / COMMITTED_RECORD.name)
    inverse = {corner: 1 / handsize.predicted_q(RECORD, faulty, corner) for corner in CORNERS}
    corner, worst = most_damped(inverse)
    assert worst > 1 / LIMITS["q"]["min"] + handsize.GUARD_INVERSE_Q, f"{corner}: {inverse}"


def test_no_startup_keeps_tails_off(tmp_path, model_folder):
    """The template patch reaches the cells through the copy's own netlister."""
    copy = patched(tmp_path / "copy", "no_startup.patch", ["lugsize", "design", "signoff"])
    done = subprocess.run([sys.executable, "-m", "lugsize.netlist", "--record", str(copy / "design" / COMMITTED_RECORD.name),
                           "--cells", str(copy / "cells"), "--benches", str(copy / "benches")],
                          cwd=copy, env=dict(os.environ, PYTHONPATH=str(copy)), capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    assert not re.search(r"(?m)^XMS", (copy / "cells" / "bias.spice").read_text())
    cells = [copy / "cells" / path.name for path in CELLS]
    text = bench.compose(copy / "benches" / "reson_start.sp", cells, "tt", model_folder, probes=probe.written)
    found = run(text, tmp_path / "run", ["start_error_pct"])
    assert found["start_error_pct"] < ROWS["bias_start"]["min"] - 5


# -----------------------------------------------------------------------------
# Refusals
# -----------------------------------------------------------------------------
def test_garbled_figure_refused():
    with pytest.raises(bench.BenchError, match="no figure printed for q"):
        bench.figures("f0_mhz = 4.97\nq = 38.2x\n", ["f0_mhz", "q"])
