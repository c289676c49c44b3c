"""Transient settings of every deck and test that simulates the tile or its control, kept by the simulator study."""

from .spice import eng

# the step argument of tran also caps the time step in ngspice, and 1 ns is kept because at the 5 ns cap
# (charge_5n) the OUT carry missed its bound in the study at commit cf0f0ff
STEP = "1n"
# the SPARSE solver (ngspice 45 without klu) and chgtol=1e-16 are kept because the default charge tolerance moves
# OUT by up to 0.4 LSB, and in the study at commit cf0f0ff every KLU setting that took fewer iterations missed the
# bound on the OUT carry between words 127 and 128
OPTIONS = "chgtol=1e-16"


def options_line():
    return f".options {OPTIONS}"


def tran(stop):
    """The tran line of a run that ends at stop (s)."""
    return f"tran {STEP} {eng(stop)}"
