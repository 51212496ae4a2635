# =============================================================================
# lugsize/layout/__init__.py
# Layout generator for the opamps and the bias
# =============================================================================
"""Layout of ota1, ota2, bias and the resonator, drawn by Magic from the record.

The kit's rules and generator constants (lugsize.kit.drawing) and the
geometry of each generated device (lugsize.kit.devices) sit in the kit stage.

    schematic   devices and nets, rendered from the record
    arrays      finger orders and diffusion sharing
    blocks      rows and capacitors with their straps
    floorplan   stacking, channel trunks and ports
    tcl         the Magic script
    build       command line and the Magic run
"""

from lugsize.layout.build import main
from lugsize.kit.drawing import LayoutError

__all__ = ["main", "LayoutError"]
