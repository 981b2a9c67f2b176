"""The library's cells, each primitive at its three sizes."""

from .primitives import HbtPair, RingedMos
from .primitives.cap_array import SIZES as CAP_ARRAYS
from .primitives.divider import SIZES as DIVIDERS
from .primitives.mirror import SIZES as MIRRORS
from .primitives.mos_row import SIZES as MOS_ROWS

HBT_PAIRS = (
    HbtPair("hbt_pair_1x8", (1, 8), ("BBB", "BAB", "BBB")),
    HbtPair("hbt_pair_1x8_dummy", (1, 8), ("DDDDD", "DBBBD", "DBABD", "DBBBD", "DDDDD")),
    HbtPair("hbt_pair_2x16", (2, 16), ("BBBBBB", "BBAABB", "BBBBBB")),
)

GUARD_RINGS = (
    RingedMos("ring_ptap_small", "ptap1", w=1.0, l=0.5, ring_width=0.3, margin=0.6),
    RingedMos("ring_ntap_medium", "ntap1", w=2.0, l=1.0, ring_width=1.0, margin=1.0),
    RingedMos("ring_ptap_large", "ptap1", w=5.0, l=2.0, ring_width=1.0, margin=2.0),
)

CELLS = HBT_PAIRS + GUARD_RINGS + MIRRORS + MOS_ROWS + DIVIDERS + CAP_ARRAYS
