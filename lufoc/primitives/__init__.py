"""Layout primitives"""

from lufoc.primitives.cascode_mirror import cascode_mirror
from lufoc.primitives.common_centroid_pair import common_centroid_pair
from lufoc.primitives.device_row import device_row, interleave
from lufoc.primitives.guard_ring import guard_ring
from lufoc.primitives.mim_capacitor import mim_capacitor
from lufoc.primitives.resistor_ladder import resistor_ladder
from lufoc.primitives.unit_current_array import unit_current_array

__all__ = ["cascode_mirror", "common_centroid_pair", "device_row", "guard_ring", "interleave", "mim_capacitor",
           "resistor_ladder", "unit_current_array"]
