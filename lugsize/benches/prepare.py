# =============================================================================
# lugsize/benches/prepare.py
# Model includes and gm/ID tables of the signed-off corners
# =============================================================================
"""The kit's views of the specification's corners, for make models and make gmid.

The kit takes its corners from its callers, so this module hands it the
signed-off corners of lugsize.spec: `models` writes one model include per
corner to build/models, and `gmid` sweeps the gm/ID tables of both devices
at every corner into build/gmid, from the includes that `models` wrote.
A missing kit, limits file or include ends the command with a one-line
message and exit status 1.
"""

import argparse
import sys
import time
from pathlib import Path

from lugsize import spec
from lugsize.kit import gmid, models
from lugsize.paths import relative


def write_models(folder=models.MODEL_DIR):
    """Write the include of every signed-off corner and temperature condition; return {name: path}."""
    found = spec.load()
    return models.write_includes(found.corners + found.temperature_conditions, folder)


def sweep_tables(out=gmid.GMID_DIR, jobs=1):
    """Sweep the gm/ID tables of every signed-off corner; return their paths."""
    command = f"python -m lugsize.benches.prepare gmid --jobs {jobs} --out {relative(out)}"
    return gmid.sweep(spec.load().corner_names, command, out, jobs)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m lugsize.benches.prepare",
                                     description="model includes and gm/ID tables of the signed-off corners")
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("models", help="one model include per signed-off corner")
    tables = commands.add_parser("gmid", help="gm/ID tables of both devices at every signed-off corner")
    tables.add_argument("--jobs", type=int, default=1, help="ngspice runs at once")
    tables.add_argument("--out", default=str(gmid.GMID_DIR))
    options = parser.parse_args(argv)
    started = time.monotonic()
    try:
        if options.command == "models":
            for name, path in write_models().items():
                print(f"{name:4s} {relative(path)}")
            return 0
        written = sweep_tables(Path(options.out), options.jobs)
    except (spec.SpecError, models.ModelError, gmid.SweepError, gmid.TableError) as error:
        print(f"{options.command}: {error}", file=sys.stderr)
        return 1
    for path in written:
        print(f"wrote {relative(path)}")
    print(f"{len(written)} tables in {time.monotonic() - started:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
