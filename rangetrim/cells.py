"""The signed-off cells of the library, at the sizes that the tile uses."""

from .model import OFFSET_BITS
from .primitives.trim import RATIO_UNITS
from .primitives import Inverter, InputPair, MimPair, Mirror, Nand2, RcCompensation, Switch, SwitchBank, TrimArray
from .tiles.buffer import Buffer
from .tiles.control import Control
from .tiles.dac8 import Dac8

# C1 is eight units of 11.03 um, (11.03 + 0.15)^2 x 2 fF/um2 = 250 fF each, so 2.000 pF; C2 is drawn about
# 16 % smaller, for the trim arrays and the wiring on its node (doc/dac_sizing.rst). With six offset bits, 10.13 um
# put the codes that cancel the carry at 27 C at 20.2 (ss_hot) and 1.3 (ff_cold), and each 0.01 um moves them by
# about 1.3 codes; 10.08 um puts them at 26.1 and 6.1, about as far from each end, and tt at 15.5
MIM_PAIR = MimPair(unit=11.03, unit2=10.08, rows=4, cols=4, cell="rt_mim_pair")

# 2 um of NMOS and PMOS, from doc/switch_sizing.rst
SWITCH = Switch(w=2.0, wp=2.0, l=0.15, cell="rt_switch")

# sizes and margins in doc/buffer_sizing.rst
BUFFER = Buffer(
    pair=InputPair(5.0, 1.0, 4, cell="rt_buffer_pair"),
    bias=Mirror("nfet", 2.0, 2.0, gate="IBIAS", legs=(("IBIAS", 1), ("PBIAS", 2)), cell="rt_buffer_bias"),
    sources=Mirror("pfet", 2.0, 2.0, gate="PBIAS", legs=(("PBIAS", 1), ("CS", 2), ("OUT", 7)),
                   cell="rt_buffer_sources"),
    load=Mirror("nfet", 3.0, 1.0, gate="N1", legs=(("N1", 1), ("X", 1)), cell="rt_buffer_load"),
    driver=Mirror("nfet", 3.0, 1.0, gate="X", legs=(("OUT", 7),), cell="rt_buffer_driver"),
    compensation=RcCompensation(side=17.0, width=1.41, length=14.0, cell="rt_buffer_rc"),
    cell="rt_buffer",
)

# the slow inverters set the non-overlap time of P1 and P2; narrow PMOS in the nands and the slow inverters keep
# the switched gate capacitance down, and the inverters that drive the switches keep 0.84 um
CONTROL = Control(inverter=Inverter(), slow=Inverter(wp=0.42, l=1.5, cell="rt_inv_slow"), nand=Nand2(wp=0.42),
                  cell="rt_control")

# B is the capacitor side of every switch, with the dummies
DAC_SWITCHES = SwitchBank(SWITCH, (("SH", "VREFH", "C1", "SHE", "SHB"), ("SL", "VREFL", "C1", "SLE", "SLB"),
                                   ("SS", "C1", "C2", "SSE", "SSB"), ("SR", "VREFL", "C2", "SRE", "SRB"),
                                   ("SP", "VREFL", "BI", "SPE", "SPB"), ("SD", "BI", "C2", "SDE", "SDB")),
                          cell="rt_dac_switches")

# unit of 2.6 fF, the least that capm.1 allows, binary in units so that every code step is one unit; the offset
# unit is 2 pF / 512, a step of 0.5 LSB at 8 bits, with six magnitude bits for plus or minus 31.5 LSB
RATIO = TrimArray("ratio", 1.0, units=RATIO_UNITS, cell="rt_ratio_trim")
OFFSET = TrimArray("offset", 1.245, bits=OFFSET_BITS, cell="rt_offset_trim")

DAC8 = Dac8(caps=MIM_PAIR, switches=DAC_SWITCHES, ratio=RATIO, offset=OFFSET, buffer=BUFFER, control=CONTROL,
            cell="rt_dac8")

CELLS = [MIM_PAIR, SWITCH, BUFFER, CONTROL.inverter, CONTROL.slow, CONTROL.nand, RATIO.switch,
         OFFSET.switch, DAC_SWITCHES, RATIO, OFFSET, CONTROL, DAC8]
