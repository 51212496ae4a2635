# =============================================================================
# lugsize/layout/__init__.py
# Layout generator for the opamps and the bias
# =============================================================================
"""Layout of ota1, ota2 and bias, drawn by Magic from the sizing record.

    kit         SKY130 rules and generator constants
    devices     geometry of each generated device
    schematic   devices and nets, rendered from the record
    arrays      finger orders and diffusion sharing
    blocks      rows and capacitors with their straps
    floorplan   stacking, channel trunks and ports
    tcl         the Magic script
    build       command line and the Magic run
"""

from lugsize.layout.build import main
from lugsize.layout.kit import LayoutError

__all__ = ["main", "LayoutError"]
