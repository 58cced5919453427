"""Layout primitives"""

from lufoc.primitives.common_centroid_pair import common_centroid_pair, common_centroid_pair_defaults
from lufoc.primitives.device_row import device_row, device_row_defaults, interleave
from lufoc.primitives.guard_ring import guard_ring

__all__ = ["common_centroid_pair", "common_centroid_pair_defaults", "device_row", "device_row_defaults",
           "guard_ring", "interleave"]
