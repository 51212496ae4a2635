# =============================================================================
# lugsize/benches/oppoint.py
# Operating-point bench: supply current, saturation margins
# =============================================================================
"""Runs benches/otaN_op.sp with every transistor of the cell in its print list.

Under signoff the netlist and header come from $SIGNOFF_NETLIST and
$SIGNOFF_HEADER, and the run folder from $SIGNOFF_DIR. The transistors are
listed from the netlist under test, so the schematic and the extraction are
read alike although the extraction renames its devices. A transistor whose
drain and source are one net carries no current and is skipped: the layout's
dummies are drawn that way, and in an rc extraction their drain and source
may be different pieces (NET__suffix) of that net.

Every X and M line of the cell is read by one rule. An M line, or an X line
that names a kit FET, is a transistor and must give its name, drain, gate,
source, body and kit FET model in that order, followed by parameters only.
An X line that calls a kit resistor, capacitor or diode, or a subcircuit
that the netlist defines or cells/ holds, is not a transistor. Any other X
line is refused with the line named, since a line that can't be read would
leave its device out of the saturation check. Lines of other letters (R, C,
V and the like) are not transistors.

The bench prints

    ibias_ua          reference current that VIB reads into IBIAS, uA
    supply_ma         VDD current plus IBIAS, mA
    supply_ratio      supply_ma over IBIAS
    planned_ratio     the winner's ratio at tt, from design/supply.toml
    supply_error_pct  supply_ratio against planned_ratio, %

and this module adds

    saturation_mv     least |vds| - |vdsat| over the transistors, mV
    transistors       number of transistors read

A reference current or supply ratio that is not positive gives no supply
figure to judge and raises, since the ratio would then read as a pass.
"""

import re
import sys
from dataclasses import dataclass
from pathlib import Path

from lugsize.benches import bench
from lugsize.kit import models
from lugsize.netlist import markers

# -----------------------------------------------------------------------------
# Constants
# -----------------------------------------------------------------------------
KIT_FET     = re.compile(r"^sky130_fd_pr__[np]fet_\w+$", re.I)
KIT_PASSIVE = re.compile(r"^sky130_fd_pr__(res|cap|diode)_\w+$", re.I)
CELLS       = bench.ROOT / "cells"
PARAMETER   = re.compile(rf"^\s*@m\.(\S+?)\[(vds|vdsat)\]\s*=\s*({bench.NUMBER})\s*$", re.I)
FIGURES     = ("ibias_ua", "supply_ma", "supply_ratio", "planned_ratio", "supply_error_pct")


class OperatingPointError(Exception):
    """The netlist or the run gives no operating point to judge."""


@dataclass(frozen=True)
class Transistor:
    name:   str
    model:  str
    drain:  str
    source: str

    def vector(self, instance):
        """ngspice's name of the device inside the bench's instance of the cell."""
        inner = f".m{self.model}" if self.name.lower().startswith("x") else ""
        return f"@m.{instance}.{self.name}{inner}".lower()


# -----------------------------------------------------------------------------
# Netlist
# -----------------------------------------------------------------------------
def project_cells(text, folder=CELLS):
    """Lower-case names of the subcircuits the netlist defines or the folder holds."""
    defined = {name.lower() for name in re.findall(r"(?im)^\s*\.subckt\s+(\S+)", text)}
    return defined | {path.stem.lower() for path in Path(folder).glob("*.spice")}


def transistor(line, cell, known):
    """The transistor of one line of the cell, None for a line that is none."""
    words = line.split()
    if not words or words[0][0].lower() not in "xm":
        return None
    names = [word for word in words[1:] if "=" not in word]
    if words[0][0].lower() == "m" or any(KIT_FET.match(word) for word in names):
        readable = (len(words) >= 6 and all("=" not in word for word in words[1:6]) and KIT_FET.match(words[5])
                    and all("=" in word for word in words[6:]))
        if not readable:
            raise OperatingPointError(f"{cell}: can't read the line {line.strip()!r}: a transistor gives drain, "
                                      f"gate, source, body, a kit FET model and then parameters only")
        return Transistor(words[0], words[5], words[1], words[3])
    model = names[-1] if names else ""
    if KIT_PASSIVE.match(model) or model.lower() in known:
        return None
    raise OperatingPointError(f"{cell}: can't read the line {line.strip()!r}: "
                              f"{model or 'no model'} is no kit passive and no project cell")


def transistors(text, cell, folder=CELLS):
    """(checked, skipped) transistors of a cell's subcircuit; raise on a line that can't be read."""
    _, inside = bench.subcircuit(text, cell, OperatingPointError)
    known = project_cells(text, folder)
    checked, skipped = [], []
    for line in inside:
        device = transistor(line, cell, known)
        if device is None:
            continue
        shorted = bench.net_of(device.drain).lower() == bench.net_of(device.source).lower()
        (skipped if shorted else checked).append(device)
    if not checked:
        raise OperatingPointError(f"no transistor with drain and source apart in {cell}")
    return checked, skipped


def instance_name(deck_text, cell):
    """The bench's instance of the cell."""
    found = [line.split()[0] for line in bench.logical_lines(deck_text)
             if line[:1].lower() == "x" and line.split()[-1].lower() == cell.lower()]
    if len(found) != 1:
        raise OperatingPointError(f"the bench has {len(found)} instances of {cell}, not one")
    return found[0].lower()


# -----------------------------------------------------------------------------
# Deck and reading
# -----------------------------------------------------------------------------
def compose(deck, netlist_text, header_path, cell, support=None):
    """Deck: title, header include, netlist, bench body with the print list."""
    text = Path(deck).read_text()
    lines = text.splitlines()
    if not lines or not lines[0].startswith("*"):
        raise OperatingPointError(f"{deck}: the first line must be a title comment")
    if lines.count(markers.TRANSISTORS) != 1:
        raise OperatingPointError(f"{deck}: no single transistor marker line")
    checked, _ = transistors(netlist_text, cell)
    instance = instance_name(text, cell)
    prints = [f"print {device.vector(instance)}[vds] {device.vector(instance)}[vdsat]" for device in checked]
    body = [line for part in lines[1:] for line in (prints if part == markers.TRANSISTORS else [part])]
    support = bench.support_cells(text, netlist_text, *([support] if support else []))
    return "\n".join([lines[0], f".include {header_path}", netlist_text.rstrip("\n"), *support, *body]) + "\n"


def margins(output, checked, instance):
    """{device name: (vds, vdsat)} for every checked transistor; raise on a gap."""
    read = {}
    for line in output.splitlines():
        match = PARAMETER.match(line)
        if match:
            read[(match[1].lower(), match[2].lower())] = float(match[3])
    values = {}
    for device in checked:
        path = device.vector(instance)[len("@m."):]
        try:
            values[device.name] = (read[(path, "vds")], read[(path, "vdsat")])
        except KeyError:
            raise OperatingPointError(f"no vds or vdsat printed for {device.name}") from None
    return values


def checked_supply(found):
    """The supply figures, refused when IBIAS or the ratio is not positive."""
    for name in ("ibias_ua", "supply_ratio", "planned_ratio"):
        if name not in found:
            raise OperatingPointError(f"no {name} printed")
        if not found[name] > 0:
            raise OperatingPointError(f"{name} = {found[name]:g} is not positive: no supply ratio to judge")
    return found


def least_margin(values):
    """(device, margin in V) of the transistor nearest the edge of saturation."""
    if not values:
        raise OperatingPointError("no transistor to judge")
    name = min(values, key=lambda key: abs(values[key][0]) - abs(values[key][1]))
    vds, vdsat = values[name]
    return name, abs(vds) - abs(vdsat)


def run(deck, netlist, header, cell, folder):
    """Figures of one operating-point run."""
    netlist_text = Path(netlist).read_text()
    checked, skipped = transistors(netlist_text, cell)
    instance = instance_name(Path(deck).read_text(), cell)
    output = bench.run_deck(compose(deck, netlist_text, header, cell), folder, Path(deck).stem)
    found = checked_supply(bench.figures(output, FIGURES))
    name, margin = least_margin(margins(output, checked, instance))
    found["saturation_mv"] = 1e3 * margin
    found["transistors"] = len(checked)
    return found, name, len(skipped)


def main(argv=None):
    options = bench.command_parser("operating-point bench").parse_args(argv)
    try:
        netlist, header, folder = bench.command_inputs(options)
        found, worst, skipped = run(options.deck, netlist, header, options.cell, folder / "oppoint")
        for name in (*FIGURES, "saturation_mv", "transistors"):
            print(f"{name} = {found[name]:.6g}")
        print(f"* least margin in {worst}; {skipped} transistors with drain on source skipped")
    except (OperatingPointError, bench.BenchError, models.ModelError) as error:
        print(f"oppoint: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
