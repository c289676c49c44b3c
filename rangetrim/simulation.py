"""Transient settings of every deck and test that simulates the tile or its control, kept by the simulator study."""

# the step argument of tran also caps the time step in ngspice; with a 0.1 ns cap ngspice stalls ("timestep too
# small") on a CLK edge after a long quiet hold, where the summed steps fall just short of the edge
STEP = "1n"
# ngspice 45 here solves with SPARSE unless klu is given; at the default charge tolerance the levels of the
# extracted tile move by up to 0.4 LSB, and with the trapezoidal rule by up to 21 uV
OPTIONS = "klu chgtol=1e-16 method=gear"


from .spice import eng


def options_line():
    return f".options {OPTIONS}"


def tran(stop):
    """The tran line of a run that ends at stop (s)."""
    return f"tran {STEP} {eng(stop)}"
