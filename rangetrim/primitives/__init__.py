from .mos import Mos
from .ring import GuardRing
from .mim import MimPair
from .switch import Switch
from .mirror import Mirror
from .pair import InputPair
from .rc import RcCompensation
from .trim import SwitchBank, TrimArray
from .gates import Inverter, Latch, Nand2

__all__ = ["Mos", "GuardRing", "MimPair", "Switch", "Mirror", "InputPair", "RcCompensation", "Inverter", "Nand2",
           "Latch", "SwitchBank", "TrimArray"]
