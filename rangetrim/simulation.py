"""Transient settings of every deck and test that simulates the tile or its control."""

# the step argument of tran also caps the time step in ngspice
STEP = "1n"
# with the default charge tolerance ngspice stalls on a CLK edge ("timestep too small"); with a 0.1 ns step it
# also stalls on a CLK edge after a long quiet hold, where the accumulated time falls just short of the edge
OPTIONS = "chgtol=1e-16 method=gear"


def options_line():
    return f".options {OPTIONS}"


def tran(stop):
    """The tran line of a run that ends at stop (s)."""
    return f"tran {STEP} {stop:.6e}"
