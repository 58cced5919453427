"""Layout primitives"""

from lufoc.primitives.common_centroid_pair import common_centroid_pair
from lufoc.primitives.device_row import device_row, interleave
from lufoc.primitives.guard_ring import guard_ring

__all__ = ["common_centroid_pair", "device_row", "guard_ring", "interleave"]
