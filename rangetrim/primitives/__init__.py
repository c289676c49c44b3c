from .mos import Mos
from .ring import GuardRing
from .mim import MimPair
from .switch import Switch

__all__ = ["Mos", "GuardRing", "MimPair", "Switch"]
