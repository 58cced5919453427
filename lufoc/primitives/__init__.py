"""Layout primitives"""

from lufoc.primitives.common_centroid_pair import common_centroid_pair, common_centroid_pair_defaults
from lufoc.primitives.guard_ring import guard_ring

__all__ = ["common_centroid_pair", "common_centroid_pair_defaults", "guard_ring"]
