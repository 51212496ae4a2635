# =============================================================================
# lugsize/layout/tcl.py
# Magic Tcl script for one planned cell
# =============================================================================
"""The script that Magic runs in batch to draw one planned cell.

It makes each distinct device once with magic::gencell_makecell, places the
instances in CELL_placed and checks every bounding box against the plan,
flattens into CELL, paints rings, wiring and port labels, checks the cell's
bounding box against the plan's, then writes CELL.mag and CELL.gds into the
folder it runs in. The last line printed is LUGSIZE DONE, or LUGSIZE FAIL and
why. The cell's timestamp is STAMP, not the time of the run, so that a parent
that places it records the same stamp in every run.
"""

from lugsize.kit import drawing
from lugsize.kit.drawing import um

# -----------------------------------------------------------------------------
# Constants
# -----------------------------------------------------------------------------
DONE          = "LUGSIZE DONE"
FAIL          = "LUGSIZE FAIL"
TOLERANCE_UM  = 0.0025
VIA_SIZES     = {"via1": drawing.VIA1_SIZE, "via2": drawing.VIA2_SIZE, "via3": drawing.VIA3_SIZE}
RING_DRAW     = {"substrate": "sky130::subconn_guard_draw", "well": "sky130::nwell_draw"}
# cell timestamp and GDS dates, 2025-01-01 00:00 UTC, in place of the time of
# the run, so that two runs on one record give equal files
STAMP         = 1735689600

PREAMBLE = """\
namespace eval lugsize {}

# ---- checks -----------------------------------------------------------------
proc lugsize::fail {message} {
    puts "%(fail)s $message"
    quit -noprompt
}

proc lugsize::selected {} {
    set saved [units]
    units microns
    set found [box values]
    units {*}$saved
    select clear
    return $found
}

proc lugsize::differs {found expected} {
    foreach have $found want $expected {
        if {abs($have - $want) > %(tolerance)s} {
            return 1
        }
    }
    return 0
}

proc lugsize::place {cell x y note expected} {
    box values $x $y $x $y
    set instance [getcell $cell child 0 0 parent $x $y]
    select cell $instance
    set found [lugsize::selected]
    if {[lugsize::differs $found $expected]} {
        error "$note: the generator drew $found, the plan expects $expected"
    }
}

proc lugsize::subcell {cell x y flipped note expected} {
    box values $x $y $x $y
    set instance [getcell $cell child 0 0 parent $x $y]
    if {$flipped} {
        select cell $instance
        upsidedown
    }
    select cell $instance
    set found [lugsize::selected]
    if {[lugsize::differs $found $expected]} {
        error "$note: placed at $found, the plan expects $expected"
    }
}

proc lugsize::outline {expected} {
    select top cell
    set found [lugsize::selected]
    if {[lugsize::differs $found $expected]} {
        error "the cell's bounding box is $found, the plan's is $expected"
    }
}

proc lugsize::rect {layer x0 y0 x1 y1} {
    box values $x0 $y0 $x1 $y1
    paint $layer
}
"""


def _tcl_word(text):
    return "{" + text + "}"


def _box(box):
    return f"{um(box.x0)} {um(box.y0)} {um(box.x1)} {um(box.y1)}"


def _parameters(parameters):
    return " ".join(f"{key} {value:g}" if isinstance(value, float) else f"{key} {value}" for key, value in parameters.items())


# -----------------------------------------------------------------------------
# Script
# -----------------------------------------------------------------------------
def script(layout, header=()):
    """Tcl text that draws layout into the folder that Magic runs in."""
    lines = ["# " + "=" * 77, f"# {layout.name}.tcl", f"# Magic script that draws {layout.name}", "# " + "=" * 77]
    lines += [f"# {line}" for line in header]
    lines.append(PREAMBLE % {"fail": FAIL, "tolerance": TOLERANCE_UM})
    body = []

    body.append("# ---- devices ----------------------------------------------------------------")
    cells = {}
    for instance in layout.instances:
        key = (instance.device.generator, _parameters(instance.device.parameters()))
        if key not in cells:
            cells[key] = f"cell{len(cells)}"
            body.append(f"set {cells[key]} [magic::gencell_makecell sky130::{key[0]} {key[1]}]")

    body.append("")
    body.append("# ---- placement --------------------------------------------------------------")
    body.append(f"cellname create {layout.name}_placed")
    body.append(f"load {layout.name}_placed")
    body.append("box values 0 0 0 0")
    for instance in layout.instances:
        key = (instance.device.generator, _parameters(instance.device.parameters()))
        expected = " ".join(f"{value / 1000:.3f}" for value in (instance.box.x0, instance.box.y0,
                                                                 instance.box.x1, instance.box.y1))
        body.append(f"# {instance.note}")
        body.append(f"lugsize::place ${cells[key]} {um(instance.x)} {um(instance.y)} "
                    f"{_tcl_word(instance.note)} {_tcl_word(expected)}")

    body.append("")
    body.append("# ---- flat cell --------------------------------------------------------------")
    body.append("select clear")
    body.append(f"flatten {layout.name}")
    body.append(f"load {layout.name}")
    body.append(f"cellname delete {layout.name}_placed")

    body.append("")
    body.append("# ---- guard rings -------------------------------------------------------------")
    for kind, line in layout.rings:
        body.append(f"box values {_box(line)}")
        body.append(RING_DRAW[kind])
    for box in layout.mcons:
        body.append(f"box values {_box(box)}")
        body.append("sky130::mcon_draw")

    body.append("")
    body.append("# ---- wiring -----------------------------------------------------------------")
    for layer, box in layout.rects:
        body.append(f"lugsize::rect {layer} {_box(box)}")
    for layer, x, y in layout.vias:
        half = VIA_SIZES[layer] // 2
        body.append(f"lugsize::rect {layer} {um(x - half)} {um(y - half)} {um(x + half)} {um(y + half)}")

    body.append("")
    body.append("# ---- ports -------------------------------------------------------------------")
    for net, layer, box, index in layout.labels:
        body.append(f"box values {_box(box)}")
        body.append(f"label {net} c {layer}")
        body.append(f"port make {index}")

    body.append("")
    body.append("# ---- outline -----------------------------------------------------------------")
    drawn = " ".join(f"{value / 1000:.3f}" for value in (layout.drawn.x0, layout.drawn.y0, layout.drawn.x1,
                                                         layout.drawn.y1))
    body.append(f"lugsize::outline {_tcl_word(drawn)}")

    body.append("")
    body.append("# ---- output ------------------------------------------------------------------")
    body.append("select top cell")
    body.append(f"cellname timestamp {layout.name} {STAMP}")
    body.append(f"save {layout.name}")
    body.append(f"gds write {layout.name}.gds")

    lines.append("proc lugsize::main {} {")
    lines += ["    " + line if line else "" for line in body]
    lines.append("}")
    lines.append("")
    lines.append("drc off")
    lines.append("snap internal")
    lines.append("if {[catch {lugsize::main} message]} {")
    lines.append("    lugsize::fail \"$message: [lindex [split $::errorInfo \\n] end-2]\"")
    lines.append("}")
    lines.append(f'puts "{DONE}"')
    lines.append("quit -noprompt")
    return "\n".join(lines) + "\n"
