from .guard_ring import GuardRing, RingedMos
from .hbt_pair import HbtPair

__all__ = ["GuardRing", "HbtPair", "RingedMos"]
