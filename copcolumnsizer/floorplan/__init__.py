# ==============================================================================
# __init__.py : cell floorplans from the sizes and the kit's rules
# ==============================================================================

from .cim_array16x8 import ArrayPlan, array
from .cim_bitcell import bitcell
from .cim_column import column
from .cim_periphery import periphery
from .cim_rwl_driver import rwl_driver
from .cim_tile import Placement, TilePlan, tile
from .geometry import Box, Device, Floorplan, FloorplanError, Junction, Mos, around, nm, span
from .rules import LAYERS
