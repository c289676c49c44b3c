"""The signed-off cells of the library, at the sizes that the tile uses."""

from .primitives import MimPair, Switch

# C1 = C2 = 2 pF: eight units of 11.03 um, (11.03 + 0.15)^2 x 2 fF/um2 = 250 fF each
MIM_PAIR = MimPair(unit=11.03, rows=4, cols=4, cell="rt_mim_pair")

# 2 um of NMOS and PMOS, from doc/switch_sizing.rst
SWITCH = Switch(w=2.0, wp=2.0, l=0.15, cell="rt_switch")

CELLS = [MIM_PAIR, SWITCH]
