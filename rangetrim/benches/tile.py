"""Stimulus of the benches of rt_dac8: references, bias, clock, the serial inputs, trim codes and the load."""

from ..spice import eng
from .logic import PERIOD, inputs, level, pwl

VREFL, VREFH = 0.25, 0.41
RTRIM = 16
# the operating point starts with gmin stepping, because the direct iteration from zero can throw BCMID, which only
# the nulling resistor holds in DC, past the range of the kit's res_xhigh_po model (mismatch samples 68 and 86)
START = ".options noopiter"


def sources(codes, rtrim=RTRIM, otrim=0, width=8, clocks=None):
    """Deck lines from the supply to the 2 pF load and the start of the operating point: a frame per code unless
    clocks are given, inputs changing on the falling CLK edge."""
    clocks = clocks or inputs(codes, width)
    lines = [
        "vdd vdd 0 {vdd}",
        f"vrefl vrefl 0 {VREFL}",
        f"vrefh vrefh 0 {VREFH}",
        "ibias vdd ibias 1u",
        f"vclk clk 0 pulse(0 {{vdd}} 0 1n 1n {eng(PERIOD / 2 - 1e-9)} {eng(PERIOD)})",
    ]
    for index, name in enumerate(("din", "sync", "conv")):
        lines.append(f"v{name} {name} 0 {pwl([clock[index] for clock in clocks])}")
    lines += [f"vr{k} rtrim{k} 0 {level((rtrim >> k) & 1)}" for k in range(5)]
    lines += [f"vo{k} otrim{k} 0 {level((otrim >> k) & 1)}" for k in range(6)]
    lines += ["xdut vdd 0 vrefl vrefh ibias clk din sync conv rtrim0 rtrim1 rtrim2 rtrim3 rtrim4",
              "+ otrim0 otrim1 otrim2 otrim3 otrim4 otrim5 out rt_dac8",
              "cload out 0 2p", START]
    return lines
