"""Transient settings of every deck and test that simulates the tile or its control, kept by the simulator study."""

from .spice import eng

# the step argument of tran also caps the time step in ngspice; with a 0.1 ns cap ngspice stalled ("timestep too
# small") on a CLK edge after a long quiet hold; at the 1 ns and 5 ns caps the error control resolves the edges
STEP = "5n"
# ngspice 45 here solves with SPARSE unless klu is given; at the default charge tolerance the OUT levels of the
# extracted tile move by up to 0.4 LSB
OPTIONS = "klu chgtol=1e-16"


def options_line():
    return f".options {OPTIONS}"


def tran(stop):
    """The tran line of a run that ends at stop (s)."""
    return f"tran {STEP} {eng(stop)}"
