# =============================================================================
# lugsize/netlist/__main__.py
# Command line of the netlister
# =============================================================================
import sys

from lugsize.netlist.render import main

sys.exit(main())
