# =============================================================================
# lugsize/netlist/wiring.py
# Reader of the resonator wiring at the opamp ports
# =============================================================================
"""design/parasitics.toml, the capacitance that the resonator's wiring adds
at each opamp port, as the opamp benches read it. lugsize.checks.parasitics
writes and checks the file from the extractions.
"""

import math
import tomllib
from pathlib import Path

from lugsize.paths import relative

# -----------------------------------------------------------------------------
# Constants
# -----------------------------------------------------------------------------
ROOT   = Path(__file__).resolve().parents[2]
PATH   = ROOT / "design" / "parasitics.toml"
PORTS  = {"ota1": ("OUTP", "OUTN", "INP", "INN"), "ota2": ("OUTP", "OUTN", "INP", "INN")}


class ParasiticsError(Exception):
    """A wiring file or extraction that gives no capacitance to read."""


# -----------------------------------------------------------------------------
# Reading
# -----------------------------------------------------------------------------
def committed(text, name="parasitics"):
    """{cell: {port: farads}} of a written file; raise naming the file and section of a gap."""
    try:
        table = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise ParasiticsError(f"{name}: {error}") from None
    for cell, ports in PORTS.items():
        section = table.get(cell)
        if not isinstance(section, dict):
            raise ParasiticsError(f"{name}: no [{cell}] section")
        missing = [port for port in ports if port not in section]
        if missing:
            raise ParasiticsError(f"{name}: [{cell}] must give {', '.join(ports)} and lacks {', '.join(missing)}")
        unknown = [key for key in section if key not in ports]
        if unknown:
            raise ParasiticsError(f"{name}: [{cell}] must give {', '.join(ports)} and gives {', '.join(unknown)}")
        for port in ports:
            value = section[port]
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not 0 <= value < math.inf:
                raise ParasiticsError(f"{name}: [{cell}] {port} = {value!r} is not a capacitance in farads")
    return table


def load(path=PATH):
    """The committed wiring capacitance that the opamp benches add; raise on a missing file."""
    path = Path(path)
    if not path.is_file():
        raise ParasiticsError(f"{relative(path)}: no such file (make parasitics writes it from the extractions)")
    return committed(path.read_text(), relative(path))
