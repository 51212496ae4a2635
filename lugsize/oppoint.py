# =============================================================================
# lugsize/oppoint.py
# Operating-point bench: supply current, saturation margins
# =============================================================================
"""Runs benches/otaN_op.sp with every transistor of the cell in its print list.

    python -m lugsize.oppoint benches/ota1_op.sp --cell ota1
        [--netlist cells/ota1.spice] [--header build/models/tt.spice] [--folder DIR]

Under signoff the netlist and header come from $SIGNOFF_NETLIST and
$SIGNOFF_HEADER, and the run folder from $SIGNOFF_DIR. The transistors are
listed from the netlist under test, so the schematic and the extraction are
read alike although the extraction renames its devices. A transistor whose
drain and source are one net carries no current and is skipped: the layout's
dummies are drawn that way, and in an rc extraction their drain and source
may be different pieces (NET__suffix) of that net. The bench prints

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

from lugsize import bench, models

# -----------------------------------------------------------------------------
# Constants
# -----------------------------------------------------------------------------
KIT_FET    = re.compile(r"^sky130_fd_pr__[np]fet_\w+$", re.I)
MARKER     = "* transistors: lugsize.oppoint prints vds and vdsat of each one here"
PARAMETER  = re.compile(rf"^\s*@m\.(\S+?)\[(vds|vdsat)\]\s*=\s*({bench.NUMBER})\s*$", re.I)
FIGURES    = ("ibias_ua", "supply_ma", "supply_ratio", "planned_ratio", "supply_error_pct")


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
def transistors(text, cell):
    """(checked, skipped) transistors of a cell's subcircuit."""
    _, inside = bench.subcircuit(text, cell, OperatingPointError)
    checked, skipped = [], []
    for line in inside:
        words = line.split()
        if len(words) < 6 or words[0][0].lower() not in "xm" or not KIT_FET.match(words[5]):
            continue
        device = Transistor(words[0], words[5], words[1], words[3])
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
    if lines.count(MARKER) != 1:
        raise OperatingPointError(f"{deck}: no single transistor marker line")
    checked, _ = transistors(netlist_text, cell)
    instance = instance_name(text, cell)
    prints = [f"print {device.vector(instance)}[vds] {device.vector(instance)}[vdsat]" for device in checked]
    body = [line for part in lines[1:] for line in (prints if part == MARKER else [part])]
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
