"""Timing and stimulus of rt_dac8 and its control: the bit clock, the serial inputs, the references and the trims."""

from .model import OFFSET_BITS, RATIO_BITS
from .spice import eng

PERIOD = 62.5e-9
EDGE = 1e-9
CLOCKS = 16
VREFL, VREFH = 0.25, 0.41
RTRIM = 16
# the operating point starts with gmin stepping, because the direct iteration from zero can throw BCMID, which only
# the nulling resistor holds in DC, past the range of the kit's res_xhigh_po model (mismatch samples 68 and 86)
START = ".options noopiter"


class StimulusError(ValueError):
    """A code that does not fit its word."""


def bits(code, width=8):
    """The word LSB first."""
    if not 0 <= code < 2 ** width:
        raise StimulusError(f"code {code} does not fit {width} bits")
    return [(code >> k) & 1 for k in range(width)]


def inputs(codes, width=8):
    """(DIN, SYNC, CONV) for every clock: one idle clock, then a frame of CLOCKS clocks per code, then one idle."""
    clocks = [(0, 0, 0)]
    for code in codes:
        word = bits(code, width)
        for k in range(CLOCKS):
            clocks.append((word[k] if k < width else 0, int(k == 0), int(k < width)))
    clocks.append((0, 0, 0))
    return clocks


def words(codes, width=8, hold=4):
    """(DIN, SYNC, CONV) for every clock: one idle clock, the words back to back, then hold clocks."""
    clocks = [(0, 0, 0)]
    for code in codes:
        clocks += [(bit, int(k == 0), 1) for k, bit in enumerate(bits(code, width))]
    return clocks + [(0, 0, 0)] * hold


def edges(values, delay=0.0):
    """[(time, value)] of a PWL whose value for clock k is set at the falling edge of clock k - 1."""
    points = [(0.0, values[0])]
    for k in range(1, len(values)):
        if values[k] != values[k - 1]:
            at = (k - 1) * PERIOD + PERIOD / 2 + delay
            points += [(at, values[k - 1]), (at + EDGE, values[k])]
    return points


def pwl(values, delay=0.0):
    """The PWL source of a digital input, with EDGE edges."""
    return "pwl(" + " ".join(f"{eng(t)} {'{vdd}' if level else 0}" for t, level in edges(values, delay)) + ")"


def level(bit):
    """A static digital input as the deck writes it."""
    return "{vdd}" if bit else "0"


def sources(codes, rtrim=RTRIM, otrim=0, width=8, clocks=None, trims_driven=False):
    """Deck lines of rt_dac8 from the supply to the 2 pF load and the start of the operating point: a frame per code
    unless clocks are given, inputs changing on the falling CLK edge. trims_driven writes the OTRIM sources as PWL,
    so that a run can change the offset code between words."""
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
    lines += [f"vr{k} rtrim{k} 0 {level((rtrim >> k) & 1)}" for k in range(RATIO_BITS)]
    offset = [level((otrim >> k) & 1) for k in range(OFFSET_BITS + 1)]
    lines += [f"vo{k} otrim{k} 0 pwl(0 {offset[k]})" if trims_driven else f"vo{k} otrim{k} 0 {offset[k]}"
              for k in range(OFFSET_BITS + 1)]
    lines += ["xdut vdd 0 vrefl vrefh ibias clk din sync conv " + " ".join(f"rtrim{k}" for k in range(RATIO_BITS)),
              "+ " + " ".join(f"otrim{k}" for k in range(OFFSET_BITS + 1)) + " out rt_dac8",
              "cload out 0 2p", START]
    return lines
