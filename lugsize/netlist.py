# =============================================================================
# lugsize/netlist.py
# Render cell schematics and benches from the record
# =============================================================================
"""Netlister: jinja2 templates rendered from the sizing record.

    python -m lugsize.netlist [--record design/hand.toml] [--cells cells] [--benches benches]

writes cells/ota1.spice, cells/ota2.spice and the opamp benches whose loads
follow the record. Every written file names its generator in its header.
"""

import argparse
import sys
from pathlib import Path

import jinja2

from lugsize import record
from lugsize.paths import relative

# -----------------------------------------------------------------------------
# Constants
# -----------------------------------------------------------------------------
ROOT          = Path(__file__).resolve().parent.parent
TEMPLATE_DIR  = Path(__file__).resolve().parent / "templates"


def environment():
    return jinja2.Environment(loader=jinja2.FileSystemLoader(str(TEMPLATE_DIR)),
                              undefined=jinja2.StrictUndefined, keep_trailing_newline=True,
                              trim_blocks=False, lstrip_blocks=False)


# -----------------------------------------------------------------------------
# Cells
# -----------------------------------------------------------------------------
def render_ota(name, table, source):
    """The schematic of one opamp cell, from a record that record.load read."""
    return environment().get_template("ota.spice.j2").render(name=name, record=relative(source), **table[name])


def render_bench(template, name, table, source):
    """One bench deck whose load follows the record."""
    return environment().get_template(template).render(name=name, record=relative(source), table=table,
                                                       cell=table[name], resonator=table.get("resonator", {}))


BENCHES = {"ota_ac.sp.j2": "{cell}_ac.sp", "ota_cm.sp.j2": "{cell}_cm.sp", "ota_op.sp.j2": "{cell}_op.sp"}


def write_all(source=record.HAND_RECORD, cells=ROOT / "cells", benches=ROOT / "benches"):
    """Render every cell and bench; return the written paths."""
    table = record.load(source)
    written = []
    Path(cells).mkdir(parents=True, exist_ok=True)
    Path(benches).mkdir(parents=True, exist_ok=True)
    for name in record.OTA_CELLS:
        path = Path(cells) / f"{name}.spice"
        path.write_text(render_ota(name, table, source))
        written.append(path)
        for template, pattern in BENCHES.items():
            if (TEMPLATE_DIR / template).is_file():
                path = Path(benches) / pattern.format(cell=name)
                path.write_text(render_bench(template, name, table, source))
                written.append(path)
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(description="render cells and benches from a sizing record")
    parser.add_argument("--record", default=str(record.HAND_RECORD))
    parser.add_argument("--cells", default=str(ROOT / "cells"))
    parser.add_argument("--benches", default=str(ROOT / "benches"))
    options = parser.parse_args(argv)
    try:
        for path in write_all(options.record, options.cells, options.benches):
            print(f"wrote {relative(path)}")
    except (record.RecordError, jinja2.TemplateError) as error:
        print(f"netlist: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
