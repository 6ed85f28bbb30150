from .dummies import Dummies
from .guard_ring import GuardRing
from .matched_pair import MatchedPair
from .power_switch import PowerSwitch
from .tiler import Tiler

__all__ = ["Dummies", "GuardRing", "MatchedPair", "PowerSwitch", "Tiler"]
