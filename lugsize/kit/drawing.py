# =============================================================================
# lugsize/kit/drawing.py
# SKY130 rules and Magic generator constants
# =============================================================================
"""Numbers taken from the kit: the Magic device generators in sky130A.tcl
(ruleset and the *_draw dictionaries) and the rules in sky130A.tech.

Every length is an integer in nanometres on the 5 nm manufacturing grid. The
generators draw each device about its centre, so a size whose half falls off
the grid is drawn 5 nm larger than asked (half_up); sign-off allows 1%.
"""

from dataclasses import dataclass

# -----------------------------------------------------------------------------
# Grid
# -----------------------------------------------------------------------------
GRID            = 5         # manufacturing grid
DRAWN_TOLERANCE = 0.005     # drawn size past the record's, half of sign-off's 1%


class LayoutError(Exception):
    """A size or an arrangement that the layout generator can't draw."""


def nm(microns):
    """Microns (float) to whole nanometres."""
    return int(round(microns * 1000))


def um(nanometres):
    """Nanometres to the micron text that Magic reads."""
    return f"{nanometres / 1000:.3f}um"


def half_up(nanometres):
    """Half a length as Magic's box commands round it: half up, on GRID."""
    units = nanometres / 2 / GRID
    return int(units + 0.5) * GRID if units >= 0 else -int(-units + 0.5) * GRID


# -----------------------------------------------------------------------------
# MOS generator: sky130::mos_device with nf 1, topc 1, botc 0
# -----------------------------------------------------------------------------
GATE_TO_DIFF_CONTACT = 145    # gate edge to diffusion contact centre
DIFF_CONTACT_HALF    = 145    # contact 170 / 2 + diffusion surround 60
GATE_EXTENSION       = 130    # poly past the gate, side without contact
POLY_PAD_HALF        = 165    # poly contact 170 / 2 + poly surround 80
POLY_PAD_MIN         = 170    # poly contact minimum width
POLY_SURROUND        = 80
WELL_SURROUND        = 180    # sub_surround: n-well past p diffusion


@dataclass(frozen=True)
class MosKind:
    """One transistor model as its generator draws it."""
    model:         str
    polarity:      str        # "n" or "p"
    length_min:    int
    width_min:     int
    gate_to_poly:  int        # gate edge to poly contact centre (gate_to_polycont)


MOSFETS = {
    "sky130_fd_pr__nfet_01v8_lvt": MosKind("sky130_fd_pr__nfet_01v8_lvt", "n", 150, 420, 275),
    "sky130_fd_pr__pfet_01v8_lvt": MosKind("sky130_fd_pr__pfet_01v8_lvt", "p", 350, 420, 320),
}

# -----------------------------------------------------------------------------
# Resistor generator: sky130::res_device for res_xhigh_po_*
# -----------------------------------------------------------------------------
RESISTOR_PREFIX      = "sky130_fd_pr__res_xhigh_po_"
RESISTOR_LENGTH_MIN  = 500
RESISTOR_DELTA       = -80    # l_delta: drawn body is l + 2 * l_delta
RESISTOR_TO_CONTACT  = 1985   # res_to_endcont: body end to end contact centre
RESISTOR_END_HALF    = 175    # end contact 190 / 2 + poly surround 80
RESISTOR_SPACING     = 480    # res_spacing between bodies
RESISTOR_TO_TAP      = 480    # res_diff_spacing and end_spacing to a p+ tap

# -----------------------------------------------------------------------------
# MIM capacitor generator: sky130::cap_device for cap_mim_m3_1
# -----------------------------------------------------------------------------
CAP_MODEL            = "sky130_fd_pr__cap_mim_m3_1"
CAP_SIZE_MIN         = 2000
CAP_SIZE_MAX         = 30000
CAP_BOTTOM_SURROUND  = 200    # metal 3 past the cap
CAP_CONTACT_SURROUND = 200    # cap past the top contact
CAP_SPACING          = 1200   # between stacked units
CAP_END_SPACING      = 1200   # bottom metal 3 to its via3 column
CAP_CONTACT          = 320    # via3
CAP_END_SURROUND     = 100    # metal 3 past via3
CAP_METAL_SURROUND   = 80     # metal 4 past via3
CAP_TOP_SURROUND     = 5      # metal 4 past the top contact

# -----------------------------------------------------------------------------
# Metals and vias (sky130A.tech, Magic contact sizes)
# -----------------------------------------------------------------------------
VIA1_SIZE            = 260
VIA2_SIZE            = 280
VIA3_SIZE            = 320
VIA_END              = 50     # wire past a via along its length
VIA2_SPACING         = 120    # between via2 contacts (via2.2 less twice via2.4)
METAL2_SPACING       = 140
METAL3_SPACING       = 300
METAL4_SPACING       = 300
DIFF_SPACING         = 280    # between diffusions (difftap.3 with margin)
POLY_SPACING         = 210
WELL_SPACING         = 1270   # n-wells on different nets (nwell.2a)

# -----------------------------------------------------------------------------
# Guard rings: sky130::guard_ring_draw, centre line of a 170 nm tap
# -----------------------------------------------------------------------------
RING_HALF            = 85     # tap, local interconnect half width
RING_WELL            = 265    # nwell_draw: n-well past the centre line
RING_TO_DIFF         = 425    # centre line to device diffusion: 280 + 60 + 85
RING_TO_POLY         = 345    # centre line to device poly: 200 + 60 + 85
RING_TO_RESISTOR     = RESISTOR_TO_TAP + RING_HALF
RING_CONTACT_INSET   = 300    # guard_ring_draw leaves this much free at corners
IMPLANT_SURROUND     = 125    # psdm past the substrate ring's tap, in the written GDS

# -----------------------------------------------------------------------------
# Local interconnect contact: sky130::mcon_draw
# -----------------------------------------------------------------------------
MCON_METAL_SIDE      = 30     # metal 1 past the contact across its length
MCON_METAL_END       = 60     # metal 1 past the contact along its length
