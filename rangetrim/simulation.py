"""Transient settings of every deck and test that simulates the tile or its control."""

# the step argument of tran also caps the time step in ngspice
STEP = "0.1n"
# with the default charge tolerance ngspice stalls on a CLK edge ("timestep too small")
OPTIONS = "chgtol=1e-16"


def options_line():
    return f".options {OPTIONS}"


def tran(stop):
    """The tran line of a run that ends at stop (s)."""
    return f"tran {STEP} {stop:.6e}"
