# =============================================================================
# lugsize/layout/schematic.py
# Devices and nets of one laid-out cell
# =============================================================================
"""The schematic that the layout must match, rendered from the record.

The netlister's template is the topology; rendering it from the same record
that sizes the layout gives every device with its nets and sizes, so the two
can't drift apart. Subcircuit lines are read as

    XNAME node ... model key=value ...
"""

from dataclasses import dataclass, field
from pathlib import Path

from lugsize.netlist import record, render
from lugsize.kit.drawing import LayoutError

# -----------------------------------------------------------------------------
# Cells
# -----------------------------------------------------------------------------
CELLS = (*record.OTA_CELLS, "bias")        # cells that the generator lays out


# -----------------------------------------------------------------------------
# Devices
# -----------------------------------------------------------------------------
@dataclass(frozen=True)
class Device:
    name:    str                  # as in the schematic, with its X
    nodes:   tuple                # nets in the schematic's order
    model:   str
    values:  dict = field(default_factory=dict, hash=False, compare=False)

    def value(self, key):
        try:
            return float(self.values[key])
        except (KeyError, ValueError):
            raise LayoutError(f"{self.name}: {key} is missing or not a number") from None


@dataclass(frozen=True)
class Schematic:
    name:     str
    ports:    tuple
    devices:  dict                # name: Device, in the schematic's order
    text:     str = ""            # the rendered netlist

    def device(self, name):
        if name not in self.devices:
            raise LayoutError(f"{self.name}: the schematic has no {name}")
        return self.devices[name]


def parse(text, name):
    """The one subcircuit in a rendered cell."""
    ports, devices, inside = None, {}, False
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            if words[1] != name:
                raise LayoutError(f"the schematic holds {words[1]}, not {name}")
            ports, inside = tuple(words[2:]), True
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0] in "Xx":
            nodes = [word for word in words[1:] if "=" not in word]
            values = dict(word.split("=", 1) for word in words[1:] if "=" in word)
            devices[words[0]] = Device(words[0], tuple(nodes[:-1]), nodes[-1], values)
    if ports is None:
        raise LayoutError(f"no .subckt {name} in the schematic")
    return Schematic(name, ports, devices, text)


def load(name, table, source=record.HAND_RECORD):
    """The schematic of one laid-out cell, rendered from a loaded record."""
    if name not in CELLS:
        raise LayoutError(f"{name} is not one of {', '.join(CELLS)}")
    if name in record.OTA_CELLS:
        return parse(render.render_ota(name, table, Path(source)), name)
    return parse(render.render_cell(render.CELL_TEMPLATES[name], table, Path(source)), name)
