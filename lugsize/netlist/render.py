# =============================================================================
# lugsize/netlist/render.py
# Render cell schematics and benches from the record
# =============================================================================
"""The cell schematics and the benches, rendered from the sizing record.

The cells are bias, ota1, ota2 and resonator, and the opamp and resonator
benches carry loads that follow the record. Every written file names its
generator in its header.

The otaN_op benches judge each opamp's supply ratio against the planned
ratio of design/supply.toml, which the optimiser wrote with the winner, and
never against one recomputed from the record: a fault patched into the
record must not move its own plan. A missing or garbled plan file fails
the whole run. The optimiser's and the hand sizing's own runs pass a
provisional plan instead (lugsize.netlist.supply).

The opamp benches add the resonator's wiring capacitance at each port from
design/parasitics.toml. A missing file, a missing [ota1] or [ota2] section or
a missing port fails the whole run, since the benches would otherwise be
written without the wiring and pass on a lighter load.
"""

import argparse
import sys
from pathlib import Path

import jinja2

from lugsize import spec
from lugsize.netlist import markers, record, supply, wiring
from lugsize.netlist.wiring import ParasiticsError
from lugsize.paths import relative

# -----------------------------------------------------------------------------
# Constants
# -----------------------------------------------------------------------------
ROOT              = Path(__file__).resolve().parents[2]
TEMPLATE_DIR      = Path(__file__).resolve().parent
CELL_TEMPLATE_DIR = TEMPLATE_DIR / "cells"
TEMPLATE_FOLDERS  = ("cells", "benches", "parts")
PARASITICS        = wiring.PATH
SUPPLY_PLAN       = supply.PLAN

SPEC              = spec.load()

# resonator benches: the windows of design/settings.toml as written, the
# noise band centred on f0 and the start-up rows' bounds for the decks' notes
NOISE_BAND_HZ     = SPEC.noise_band_hz
RESONATOR_BENCH   = {**SPEC.settings["bench"],
                     "noise_low_hz":    NOISE_BAND_HZ[0],
                     "noise_high_hz":   NOISE_BAND_HZ[1],
                     "start_error_pct": f"{SPEC.row('bias_start').maximum:g}",
                     "ramp_error_pct":  f"{SPEC.row('bias_start_ramp').maximum:g}"}


def environment():
    folders = [str(TEMPLATE_DIR / folder) for folder in TEMPLATE_FOLDERS]
    templates = jinja2.Environment(loader=jinja2.FileSystemLoader(folders),
                                   undefined=jinja2.StrictUndefined, keep_trailing_newline=True,
                                   trim_blocks=False, lstrip_blocks=False)
    # runner markers, one constant each
    templates.globals["markers"] = markers.BY_NAME
    return templates


# -----------------------------------------------------------------------------
# Cells
# -----------------------------------------------------------------------------
def render_ota(name, table, source):
    """The schematic of one opamp cell, from a record that record.load read."""
    return environment().get_template("ota.spice.j2").render(name=name, record=relative(source), **table[name])


def render_cell(template, table, source):
    """The schematic of the bias or resonator cell."""
    return environment().get_template(template).render(record=relative(source), resonator=table["resonator"],
                                                       bias=table["bias"], f0_mhz=f"{SPEC.f0_mhz:g}", **table["bias"])


def render_resonator_bench(template, table, source):
    """One resonator bench, with its drive and load from the record."""
    vcm = table["ota1"]["vcm_v"]
    return environment().get_template(template).render(record=relative(source), resonator=table["resonator"],
                                                       vcm=vcm, **RESONATOR_BENCH)


def parasitics(path=PARASITICS):
    """The resonator's wiring capacitance at each opamp port; raise on a missing file, section or port."""
    return wiring.load(path)


def render_bench(template, name, table, source, plan, capacitance):
    """One bench deck whose load follows the record and the resonator's wiring."""
    return environment().get_template(template).render(name=name, record=relative(source), table=table,
                                                       cell=table[name], resonator=table.get("resonator", {}),
                                                       parasitics=capacitance[name],
                                                       planned_ratio=plan.ratios[name], plan_source=plan.source)


BENCHES = {"ota_ac.sp.j2": "{cell}_ac.sp", "ota_cm.sp.j2": "{cell}_cm.sp", "ota_op.sp.j2": "{cell}_op.sp"}
CELL_TEMPLATES = {"bias": "bias.spice.j2", "resonator": "resonator.spice.j2"}
RESONATOR_BENCHES = {"reson_ac.sp.j2":    "reson_ac.sp",
                     "reson_tran.sp.j2":  "reson_tran.sp",
                     "reson_start.sp.j2": "reson_start.sp",
                     "reson_noise.sp.j2": "reson_noise.sp",
                     "reson_op.sp.j2":    "reson_op.sp"}


def write_all(source=record.HAND_RECORD, cells=ROOT / "cells", benches=ROOT / "benches", table=None, plan=None,
              plan_path=SUPPLY_PLAN, parasitics_path=PARASITICS):
    """Render every cell and bench; return the written paths.

    A table in hand (the hand sizing's provisional one) is rendered as it is,
    with source named in the headers; otherwise source is read and checked.
    The supply plan is read from plan_path unless one is given. It and the
    wiring capacitance of parasitics_path are read before anything is written.
    """
    table = table if table is not None else record.load(source)
    plan = plan if plan is not None else supply.load(plan_path)
    capacitance = parasitics(parasitics_path)
    written = []
    Path(cells).mkdir(parents=True, exist_ok=True)
    Path(benches).mkdir(parents=True, exist_ok=True)
    for name in record.OTA_CELLS:
        path = Path(cells) / f"{name}.spice"
        path.write_text(render_ota(name, table, source))
        written.append(path)
        for template, pattern in BENCHES.items():
            if (TEMPLATE_DIR / "benches" / template).is_file():
                path = Path(benches) / pattern.format(cell=name)
                path.write_text(render_bench(template, name, table, source, plan, capacitance))
                written.append(path)
    for name, template in CELL_TEMPLATES.items():
        path = Path(cells) / f"{name}.spice"
        path.write_text(render_cell(template, table, source))
        written.append(path)
    for template, name in RESONATOR_BENCHES.items():
        path = Path(benches) / name
        path.write_text(render_resonator_bench(template, table, source))
        written.append(path)
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(description="render cells and benches from a sizing record")
    parser.add_argument("--record", default=str(record.HAND_RECORD), help="sizing record, TOML or a winner's JSON")
    parser.add_argument("--cells", default=str(ROOT / "cells"), help="folder of the written cells")
    parser.add_argument("--benches", default=str(ROOT / "benches"), help="folder of the written benches")
    parser.add_argument("--supply", default=str(SUPPLY_PLAN), help="planned supply ratios of the opamp op benches")
    parser.add_argument("--parasitics", default=str(PARASITICS), help="wiring capacitance the opamp benches add")
    options = parser.parse_args(argv)
    try:
        for path in write_all(options.record, options.cells, options.benches, plan_path=options.supply,
                              parasitics_path=options.parasitics):
            print(f"wrote {relative(path)}")
    except (record.RecordError, supply.SupplyError, ParasiticsError, jinja2.TemplateError) as error:
        print(f"netlist: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
