"""The tester at room temperature: both trim codes chosen from settled levels of OUT, as a tester reads the chip."""

import dataclasses
import math
import typing

from .model import OFFSET_BITS, RATIO_BITS, SPAN, Loop, ModelError, carry_step
from .records import number

MIDDLE = 16
PROBES = (-8, 8)
RATIO_END = 2 ** RATIO_BITS - 1
OFFSET_END = 2 ** OFFSET_BITS - 1


class CalibrationError(ValueError):
    """A record the tester cannot use: a read missing or not a number, a node other than OUT, or a level that does
    not move with its word or its offset code."""


class Read(typing.NamedTuple):
    """One settled read of a node after a word converted at both trim codes."""

    word: int
    ratio_code: int
    offset_code: int
    node: str = "out"


@dataclasses.dataclass(frozen=True)
class Choice:
    """A trim code, the estimate it came from, the figure of every code compared and whether it lies at an end."""

    code: int
    estimate: float
    compared: dict
    at_end: bool


@dataclasses.dataclass(frozen=True)
class Program:
    """What the test program holds: the capacitance of each ratio bit in units of the offset unit."""

    units: tuple
    width: int = 8

    def __post_init__(self):
        if len(self.units) != RATIO_BITS:
            raise CalibrationError(f"the program needs {RATIO_BITS} ratio bits, not {self.units!r}")
        if not all(number(value, "a ratio bit", CalibrationError) > 0 for value in self.units):
            raise CalibrationError(f"a ratio bit of {self.units!r} is not positive")
        if self.width not in (8, 10):
            raise CalibrationError(f"words of {self.width!r} bits")

    @property
    def half(self):
        return 2 ** (self.width - 1)


@dataclasses.dataclass(frozen=True)
class Probed:
    """What the probes at ratio code 16 give: the carry error and offset step in LSB of the line through OUT of
    words 0 and 2^(N-1), that LSB in V, the offset code at which OUT of word 0 meets VREFL, and OUT of word 0 at
    offset code 0 above VREFL."""

    carry: float
    step: float
    lsb: float
    crossing: float
    untrimmed: float


def outs(record):
    """{Read: V above VREFL}, provided every read is of OUT and a number."""
    if not isinstance(record, dict) or not record:
        raise CalibrationError("the record holds no reads")
    for read, value in record.items():
        if not isinstance(read, Read):
            raise CalibrationError(f"{read!r} is not a read")
        if read.node != "out":
            raise CalibrationError(f"the tester sees OUT alone, and the record holds a read of {read.node}")
    return {read: number(value, f"OUT of {read}", CalibrationError) for read, value in record.items()}


def _out(levels, word, ratio_code, offset_code):
    read = Read(word, ratio_code, offset_code)
    if read not in levels:
        raise CalibrationError(f"no read of OUT after word {word} at ratio code {ratio_code} and offset code "
                               f"{offset_code}")
    return levels[read]


def probes(width=8):
    """The first reads, in the order converted: words 0, 2^(N-1) - 1 and 2^(N-1) at the low probe, word 0 at the
    high one."""
    half = 2 ** (width - 1)
    low, high = PROBES
    return [Read(0, MIDDLE, low), Read(half - 1, MIDDLE, low), Read(half, MIDDLE, low), Read(0, MIDDLE, high)]


def probed(record, width=8):
    levels = outs(record)
    half = 2 ** (width - 1)
    low, high = PROBES
    zero, below, above = (_out(levels, word, MIDDLE, low) for word in (0, half - 1, half))
    raised = _out(levels, 0, MIDDLE, high)

    lsb = (above - zero) / half
    if not lsb > 0:
        raise CalibrationError(f"OUT of word {half} does not lie above OUT of word 0")
    slope = (raised - zero) / (high - low)
    if not slope > 0:
        raise CalibrationError("OUT of word 0 does not rise with the offset code")
    return Probed(carry=(above - below) / lsb - 1, step=slope / lsb, lsb=lsb, crossing=low - zero / slope,
                  untrimmed=zero - low * slope)


def sharing(carry, width=8):
    """The sharing ratio whose ideal loop has this carry error."""
    low, high = 0.3, 0.7
    if not carry_step(Loop(ratio=low), width) - 1 < carry < carry_step(Loop(ratio=high), width) - 1:
        raise CalibrationError(f"a carry error of {carry:.3f} LSB lies beyond any sharing ratio")
    for _ in range(60):
        middle = (low + high) / 2
        if carry_step(Loop(ratio=middle), width) - 1 < carry:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def prediction(program, found):
    """The ideal loop at ratio code 16 that has the probed carry error, with the ratio bits on its C2 node scaled by
    the probed offset step.

    In LSB of the line through words 0 and 2^(N-1), which is a span / 2^(N-1), a unit u on a node C steps OUT by
    (u / C) 2^(N-1) / a, so every bit of the ratio array weighs units (u / C) over the node."""
    ratio = sharing(found.carry, program.width)
    unit = found.step * ratio / program.half
    try:
        return Loop(ratio=ratio, trims=tuple(value * unit for value in program.units), ratio_code=MIDDLE,
                    step=found.step, span=SPAN)
    except ModelError as error:
        raise CalibrationError(str(error)) from None


def predicted(loop, code, width=8):
    """Carry error in LSB at a ratio code."""
    return carry_step(loop.at(code), width) - 1


def ratio_choice(program, found):
    """The ratio code whose predicted carry error is nearest zero; a tie keeps the lower code."""
    loop = prediction(program, found)
    errors = {code: predicted(loop, code, program.width) for code in range(RATIO_END + 1)}
    code = min(errors, key=lambda code: (abs(errors[code]), code))

    # the estimate lies between the codes that straddle zero, or beyond the end that cannot reach it
    ordered = sorted(errors)
    estimate = float(code)
    for low, high in zip(ordered, ordered[1:]):
        if errors[low] * errors[high] <= 0 and errors[low] != errors[high]:
            estimate = low + errors[low] / (errors[low] - errors[high])
            break
    else:
        end = 0 if abs(errors[0]) < abs(errors[RATIO_END]) else RATIO_END
        inward = 1 if end == 0 else RATIO_END - 1
        estimate = end + (end - inward) * abs(errors[end]) / abs(errors[inward] - errors[end])
    return Choice(code, estimate, errors, code in (0, RATIO_END) or not 0 <= estimate <= RATIO_END)


def offset_plan(program, found, ratio_code):
    """(rounded code, its neighbour on the side of the residue, estimate) of the offset code at a ratio code.

    The ratio code moves the C2 node and so the offset step, by the ratio bits that the prediction holds."""
    loop = prediction(program, found)
    scale = loop.at(ratio_code).step / loop.step
    estimate = found.crossing / scale
    if not math.isfinite(estimate):
        raise CalibrationError(f"the offset estimate {estimate} is not a number")
    rounded = min(max(int(math.floor(estimate + 0.5)), -OFFSET_END), OFFSET_END)
    if abs(rounded) == OFFSET_END and abs(estimate) >= OFFSET_END:
        neighbour = rounded - int(math.copysign(1, rounded))
    else:
        neighbour = rounded + (1 if estimate >= rounded else -1)
    return rounded, neighbour, estimate


def offset_choice(program, found, ratio_code, record):
    """The offset code of the rounded estimate and its measured neighbour whose OUT of word 0 lies nearer VREFL.

    OUT at the rounded code is taken from the neighbour's read and the probed step, so a bias of the line through
    the probes does not reach the choice; a tie keeps the rounded code."""
    levels = outs(record)
    rounded, neighbour, estimate = offset_plan(program, found, ratio_code)
    loop = prediction(program, found)
    step = loop.at(ratio_code).step * found.lsb
    measured = _out(levels, 0, ratio_code, neighbour)
    compared = {probe: abs(_out(levels, 0, MIDDLE, probe)) for probe in PROBES}
    compared |= {neighbour: abs(measured), rounded: abs(measured - (neighbour - rounded) * step)}
    code = rounded if compared[rounded] <= compared[neighbour] else neighbour
    return Choice(code, estimate, compared, abs(code) == OFFSET_END or abs(estimate) > OFFSET_END)


def second(width, ratio_code, neighbour):
    """The reads of the second transient: word 0 at the chosen ratio code and the offset neighbour, then words
    2^(N-1) - 1 and 2^(N-1) there unless the probes already measured the carry at that ratio code."""
    half = 2 ** (width - 1)
    reads = [Read(0, ratio_code, neighbour)]
    if ratio_code != MIDDLE:
        reads += [Read(half - 1, ratio_code, neighbour), Read(half, ratio_code, neighbour)]
    return reads


def recheck(program, found, ratio, record):
    """The ratio code after the carry error is measured at the chosen code, again or, at code 16, by the probes: the
    code whose carry, the measured one moved by the predicted difference from the chosen code, lies nearest zero; a
    tie keeps the chosen code, then the nearer code.

    Each bit of the ratio array carries its switch beside its binary units, so a code can lie closer in carry to a
    code two or more away than to its neighbours (15 and 16 differ by less than a unit), and the move is taken over
    every code rather than to a neighbour. It is as large as the prediction's miss, one or two codes.

    The program's ratio bits are measured at tt, while at other passives and temperatures the switches' part of each
    bit does not follow the MIM units, so the prediction's error grows with the distance from code 16."""
    levels = outs(record)
    half = program.half
    code = ratio.code
    offsets = {read.offset_code for read in levels if read.ratio_code == code
               and all(Read(word, code, read.offset_code) in levels for word in (0, half - 1, half))}
    if len(offsets) != 1:
        raise CalibrationError(f"the record holds words 0, {half - 1} and {half} at ratio code {code} at "
                               f"{len(offsets)} offset codes, not one")
    offset = offsets.pop()
    zero, below, above = (_out(levels, word, code, offset) for word in (0, half - 1, half))
    lsb = (above - zero) / half
    if not lsb > 0:
        raise CalibrationError(f"OUT of word {half} does not lie above OUT of word 0 at ratio code {code}")
    measured = (above - below) / lsb - 1

    loop = prediction(program, found)
    every = {other: predicted(loop, other, program.width) for other in range(RATIO_END + 1)}
    errors = {other: measured + every[other] - every[code] for other in every}
    kept = min(errors, key=lambda other: (abs(errors[other]), other != code, abs(other - code)))
    return Choice(kept, ratio.estimate, errors, kept in (0, RATIO_END) or ratio.at_end and kept == code)


def ratio_bits(capacitors):
    """The program's ratio bits in offset units, from {ratio: [F of each bit], unit: F of an offset unit}."""
    unit = capacitors["unit"]
    return tuple(value / unit for value in capacitors["ratio"])
