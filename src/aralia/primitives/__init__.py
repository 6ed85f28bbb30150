from .guard_ring import GuardRing
from .power_switch import PowerSwitch

__all__ = ["GuardRing", "PowerSwitch"]
