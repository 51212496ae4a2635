# =============================================================================
# lugsize/netlist/markers.py
# Bench lines that runners find by text
# =============================================================================
"""The lines of the bench templates that a runner looks for.

Each marker is written into its template from the constant here, through
the templates' `markers` variable, and the runner that needs it imports the
same constant. Rewording a marker here moves the bench and its runner
together. Rewording a template's comments moves neither.
"""

# -----------------------------------------------------------------------------
# Markers
# -----------------------------------------------------------------------------
# otaN_op: lugsize.benches.oppoint writes its print list in place of this line
TRANSISTORS = "* transistors: lugsize.benches.oppoint prints vds and vdsat of each one here"

# the names the templates use
BY_NAME = {
    "transistors": TRANSISTORS,
}
