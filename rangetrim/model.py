"""Behavioural loop of rt_dac8: the level of every code from the sharing ratio, the pedestals and both trims."""

import dataclasses
import math

SPAN = 0.16
RATIO_BITS = 5
# magnitude bits of the offset trim; OTRIM[OFFSET_BITS] is the sign
OFFSET_BITS = 6


class ModelError(ValueError):
    """A loop whose parameters cannot give levels: a ratio outside 0 to 1, a code out of range, a value not finite."""


@dataclasses.dataclass(frozen=True)
class Loop:
    """The conversion as seen on C2, every voltage taken above VREFL.

    In each bit clock C1 is charged to span b + charge[b], where charge holds what C1 keeps of the reference after
    SL (b = 0) or SH (b = 1) has opened. C1 and C2 then share, so the level read while SS is closed is
    a (span b + charge[b]) + (1 - a) held. When SS opens it leaves slope times the shared level plus pedestal on
    C2. C2 starts each word at start, where SR leaves it. trims holds the capacitance of each ratio bit over the
    C2 node at ratio_code, and step is the move of the held C2 per offset unit. OUT is join times the held level,
    with the offset step, plus buffer.
    """

    ratio: float
    slope: float = 0.0
    pedestal: float = 0.0
    charge: tuple = (0.0, 0.0)
    start: float = 0.0
    span: float = SPAN
    trims: tuple = ()
    ratio_code: int = 16
    step: float = 0.0
    join: float = 1.0
    buffer: float = 0.0

    def __post_init__(self):
        values = [self.ratio, self.slope, self.pedestal, *self.charge, self.start, self.span, *self.trims,
                  self.step, self.join, self.buffer]
        if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values):
            raise ModelError("a parameter of the loop is not a finite number")
        if not 0 < self.ratio < 1:
            raise ModelError(f"sharing ratio {self.ratio} is not between 0 and 1")
        if len(self.charge) != 2:
            raise ModelError("the loop needs the charge of C1 for a 0 and for a 1")
        if self.trims and len(self.trims) != RATIO_BITS:
            raise ModelError(f"the ratio trim has {RATIO_BITS} bits, not {len(self.trims)}")
        if not 0 <= self.ratio_code < 2 ** RATIO_BITS:
            raise ModelError(f"ratio code {self.ratio_code} is out of range")

    def shares(self, code, width=8):
        """Levels read at the end of every P2 of a word, LSB first."""
        if not (isinstance(code, int) and 0 <= code < 2 ** width):
            raise ModelError(f"code {code!r} does not fit {width} bits")
        held, found = self.start, []
        for k in range(width):
            bit = (code >> k) & 1
            shared = self.ratio * (self.span * bit + self.charge[bit]) + (1 - self.ratio) * held
            found.append(shared)
            held = shared * (1 + self.slope) + self.pedestal
        return found

    def level(self, code, width=8):
        """C2 at the end of the last P2, before SD joins."""
        return self.shares(code, width)[-1]

    def levels(self, width=8):
        return [self.level(code, width) for code in range(2 ** width)]

    def held(self, code, width=8):
        return self.level(code, width) * (1 + self.slope) + self.pedestal

    def out(self, code, offset_code=0, width=8):
        """OUT after the hold, with the offset step of a signed offset code."""
        if not (isinstance(offset_code, int) and abs(offset_code) < 2 ** OFFSET_BITS):
            raise ModelError(f"offset code {offset_code!r} is out of range")
        return self.join * (self.held(code, width) + self.step * offset_code) + self.buffer

    def at(self, ratio_code):
        """The loop at another ratio code: the C2 node moves by the trim capacitors of the bits that change."""
        if not self.trims:
            raise ModelError("the loop holds no ratio trim capacitors")
        if not (isinstance(ratio_code, int) and 0 <= ratio_code < 2 ** RATIO_BITS):
            raise ModelError(f"ratio code {ratio_code!r} is out of range")
        moved = trimmed(self.trims, ratio_code) - trimmed(self.trims, self.ratio_code)
        # C2 node over C1 is 1 / a - 1, and the trims are given against the node at the loop's own code
        node = 1 / self.ratio - 1
        ratio = 1 / (1 + node * (1 + moved))
        trims = tuple(value / (1 + moved) for value in self.trims)
        step = self.step / (1 + moved)
        return dataclasses.replace(self, ratio=ratio, trims=trims, ratio_code=ratio_code, step=step)


def trimmed(trims, code):
    return sum(value for k, value in enumerate(trims) if (code >> k) & 1)


def carry_step(loop, width=8):
    """The step from code 2^(N-1) - 1 to 2^(N-1) in LSB of the endpoint line."""
    half = 2 ** (width - 1)
    lsb = (loop.level(2 ** width - 1, width) - loop.level(0, width)) / (2 ** width - 1)
    if not lsb > 0:
        raise ModelError("the loop's full scale does not rise")
    return (loop.level(half, width) - loop.level(half - 1, width)) / lsb
