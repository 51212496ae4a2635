# =============================================================================
# lugsize/checks/parasitics.py
# Resonator wiring capacitance seen by each opamp
# =============================================================================
"""The capacitance that the resonator's own wiring and plates add to each
opamp's outputs and virtual grounds, from the extractions.

A net's wiring capacitance is the sum of the extraction's capacitors on it
(Cw lines), coupling ones counted whole, as to an AC ground; with "rc" the
pieces of a net (NET__suffix) are summed as one net. Capacitance between the
two plate nets of a MIM device is left out: Magic's sky130 deck counts metal 4
over metal 3 inside each unit's footprint, where the capm plate between them
stands in the field in silicon, and the kit's model already holds the plates. The part that
the resonator adds to an opamp's port is the net's capacitance in the
resonator's flat extraction less the port's in the opamp's own extraction,
which the opamp benches already simulate. The opamp benches add the result
from each output to ground and from each input's replica to VCM (second
review, case 3). A net that is missing, a line that can't be read, or a
resonator net below its opamp port is an error. --check compares the
committed file with the extractions instead of writing it, and fails where a
value is off by more than TOLERANCE. The netlister reads the committed file
through lugsize.netlist.wiring, which refuses a missing file, a missing
[ota1] or [ota2] section, a missing port and a value that is not a
capacitance.
"""

import argparse
import re
import sys
from pathlib import Path

from lugsize.benches import bench
from lugsize.netlist import wiring
from lugsize.netlist.wiring import ParasiticsError
from lugsize.paths import relative

# -----------------------------------------------------------------------------
# Constants
# -----------------------------------------------------------------------------
ROOT       = Path(__file__).resolve().parents[2]
EXTRACTED  = ROOT / "build" / "extracted"
OUT        = wiring.PATH
TOLERANCE  = (0.05, 0.5e-15)   # relative, absolute
MIM_MODEL  = "sky130_fd_pr__cap_mim_m3_1"
CAPACITOR  = re.compile(rf"^C\S*\s+(\S+)\s+(\S+)\s+({bench.NUMBER})\s*$", re.I)

# resonator instance, the instance's nets on the opamp's ports
OPAMPS = {
    "ota1": {"OUTP": "OUT1P", "OUTN": "OUT1N", "INP": "vg1p", "INN": "vg1n"},
    "ota2": {"OUTP": "OUT2P", "OUTN": "OUT2N", "INP": "vg2p", "INN": "vg2n"},
}


# -----------------------------------------------------------------------------
# Reading
# -----------------------------------------------------------------------------
base = bench.net_of


def plate_pairs(text):
    """{frozenset(top, bottom)} of the MIM devices whose plates are different nets."""
    pairs = set()
    for line in bench.logical_lines(text):
        words = line.split()
        if words and words[0][0] in "Xx" and any(word.lower() == MIM_MODEL for word in words):
            nets = {base(words[1]), base(words[2])}
            if len(nets) == 2:
                pairs.add(frozenset(nets))
    return pairs


def net_capacitance(text, name="netlist"):
    """{net: farads} from the extraction's capacitor lines, less the MIM plates' overlap."""
    totals = {}
    plates = plate_pairs(text)
    for line in bench.logical_lines(text):
        if not line or line[0] not in "Cc":
            continue
        match = CAPACITOR.match(line)
        if not match:
            raise ParasiticsError(f"{name}: can't read the capacitor line: {line}")
        first, second, value = match.group(1), match.group(2), float(match.group(3))
        if value < 0:
            raise ParasiticsError(f"{name}: negative capacitance: {line}")
        nets = {base(first), base(second)}
        if nets in plates:
            continue
        for net in nets:
            totals[net] = totals.get(net, 0.0) + value
    if not totals:
        raise ParasiticsError(f"{name}: no capacitor lines; was it extracted with parasitics?")
    return totals


def added(resonator, opamps):
    """{cell: {port: farads}} that the resonator adds to each opamp port.

    resonator is {net: farads} of the resonator; opamps is {cell: {net: farads}}.
    """
    result = {}
    for cell, ports in OPAMPS.items():
        if cell not in opamps:
            raise ParasiticsError(f"no extraction of {cell}")
        result[cell] = {}
        for port, net in ports.items():
            if net not in resonator:
                raise ParasiticsError(f"resonator: net {net} has no wiring capacitance")
            if port not in opamps[cell]:
                raise ParasiticsError(f"{cell}: port {port} has no wiring capacitance")
            extra = resonator[net] - opamps[cell][port]
            if extra < 0:
                raise ParasiticsError(f"resonator: {net} holds {resonator[net]:.3e} F, less than "
                                      f"{cell}'s own {port} ({opamps[cell][port]:.3e} F)")
            result[cell][port] = extra
    return result


def render(values, sources):
    lines = ["# " + "=" * 77, "# design/parasitics.toml", "# Resonator wiring capacitance at each opamp port",
             "# " + "=" * 77,
             f"# generated by lugsize.checks.parasitics from {', '.join(sources)}; do not edit",
             "# farads from each port to ground, added by the opamp benches", ""]
    for cell, ports in values.items():
        lines.append(f"[{cell}]")
        for port, value in ports.items():
            lines.append(f"{port:<5} = {value:.4e}")
        lines.append("")
    return "\n".join(lines)


def differences(written, fresh):
    """Lines naming each value off by more than TOLERANCE."""
    relative_limit, absolute_limit = TOLERANCE
    found = []
    for cell, ports in fresh.items():
        for port, value in ports.items():
            old = written[cell][port]
            if abs(old - value) > max(relative_limit * abs(value), absolute_limit):
                found.append(f"{cell}.{port}: committed {old * 1e15:.2f} fF, extracted {value * 1e15:.2f} fF")
    return found


def read(path):
    """The extraction's text, or an error naming the file."""
    path = Path(path)
    if not path.is_file():
        raise ParasiticsError(f"{relative(path)}: no such extraction (run signoff extract first)")
    return path.read_text()


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m lugsize.checks.parasitics",
                                     description="resonator wiring capacitance at each opamp port")
    parser.add_argument("--resonator", default=str(EXTRACTED / "resonator.spice"))
    parser.add_argument("--ota1", default=str(EXTRACTED / "ota1.spice"))
    parser.add_argument("--ota2", default=str(EXTRACTED / "ota2.spice"))
    parser.add_argument("--out", default=str(OUT))
    parser.add_argument("--check", action="store_true", help="compare the committed file, write nothing")
    options = parser.parse_args(argv)
    try:
        resonator = net_capacitance(read(options.resonator), relative(options.resonator))
        opamps = {cell: net_capacitance(read(getattr(options, cell)), relative(getattr(options, cell)))
                  for cell in OPAMPS}
        values = added(resonator, opamps)
        if options.check:
            found = differences(wiring.committed(read(options.out), relative(options.out)), values)
            for line in found:
                print(f"parasitics: {line}", file=sys.stderr)
            print(f"parasitics: {relative(options.out)} {'differs from' if found else 'agrees with'} the extractions")
            return 1 if found else 0
    except ParasiticsError as error:
        print(f"parasitics: {error}", file=sys.stderr)
        return 1
    sources = [relative(path) for path in (options.resonator, options.ota1, options.ota2)]
    Path(options.out).write_text(render(values, sources))
    for cell, ports in values.items():
        print(f"{cell}: " + "  ".join(f"{port} {value * 1e15:.1f} fF" for port, value in ports.items()))
    print(f"wrote {relative(options.out)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
