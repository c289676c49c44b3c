"""The fit of the behavioural loop to transistor-level words, and the choice of both trim codes from its levels."""

import dataclasses
import math

import numpy as np

from .model import OFFSET_BITS, RATIO_BITS, SPAN, Loop, ModelError, carry_step

RATIO_PROBES = (8, 24)
OFFSET_PROBES = (-8, 8)
RATIO_END = 2 ** RATIO_BITS - 1
OFFSET_END = 2 ** OFFSET_BITS - 1


class CalibrationError(ValueError):
    """Levels that cannot be fitted: missing, garbled, too few, or giving no sensitivity to a trim."""


@dataclasses.dataclass(frozen=True)
class Choice:
    """A trim code, the estimate it came from, the codes compared and whether the code lies at an end."""

    code: int
    estimate: float
    compared: dict
    at_end: bool


def _level(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float, np.floating)) or not math.isfinite(value):
        raise CalibrationError(f"{name} = {value!r} is not a level")
    return float(value)


def fit(shares, charge, width=8, span=SPAN, **fixed):
    """The loop fitted to the levels read at the end of every P2 of some words.

    shares is {code: [level of each share, LSB first]} and charge {bit: [C1 before a share less its reference]},
    every voltage taken above VREFL. The sharing ratio and the pedestal slope enter a word's levels only through
    (1 - a)(1 + s) and a (span + charge), so the ratio comes from the two bits' charge read on C1, and the fit is
    linear in (1 - a)(1 + s), a, the SS pedestal and the start of each word. fixed passes trims, ratio_code, step,
    join and buffer through to the loop.
    """
    if not isinstance(shares, dict) or len(shares) < 2:
        raise CalibrationError("the fit needs the shares of two words or more")
    pedestals = {}
    for bit in (0, 1):
        values = charge.get(bit) if isinstance(charge, dict) else None
        if not values:
            raise CalibrationError(f"no charge of C1 was read for a {bit}")
        pedestals[bit] = float(np.mean([_level(value, f"C1 for a {bit}") for value in values]))

    # SR leaves a little of the previous word on C2, so each word has its own start; it weighs 2^-N in the level
    rows, targets = [], []
    for index, (code, levels) in enumerate(shares.items()):
        if not isinstance(code, int) or not 0 <= code < 2 ** width:
            raise CalibrationError(f"code {code!r} does not fit {width} bits")
        if not isinstance(levels, (list, tuple)) or len(levels) != width:
            raise CalibrationError(f"word {code} does not hold {width} shares")
        levels = [_level(value, f"share {k + 1} of word {code}") for k, value in enumerate(levels)]
        for k, level in enumerate(levels):
            bit = (code >> k) & 1
            starts = [0.0] * len(shares)
            if k == 0:
                starts[index] = 1.0
            rows.append([levels[k - 1] if k else 0.0, span * bit + pedestals[bit], float(k > 0), *starts])
            targets.append(level)
    matrix = np.array(rows)
    if np.linalg.matrix_rank(matrix) < matrix.shape[1]:
        raise CalibrationError("the words do not separate the ratio, the slope and the pedestals")
    (kept, ratio, pedestal, *starts), *_ = np.linalg.lstsq(matrix, np.array(targets), rcond=None)
    if not 0 < ratio < 1:
        raise CalibrationError(f"the fitted sharing ratio {ratio:.6f} is not between 0 and 1")
    try:
        return Loop(ratio=float(ratio), slope=float(kept / (1 - ratio) - 1), pedestal=float(pedestal / (1 - ratio)),
                    charge=(pedestals[0], pedestals[1]), start=float(np.mean(starts) / (1 - ratio)), span=span,
                    **fixed)
    except ModelError as error:
        raise CalibrationError(str(error)) from None


def with_offset(loop, out, word=0, offset_code=0, width=8):
    """The loop with its buffer term set so that OUT of word at offset_code is out (above VREFL)."""
    out = _level(out, "OUT")
    return dataclasses.replace(loop, buffer=out - loop.join * (loop.held(word, width) + loop.step * offset_code))


def start_of(loop, code, first):
    """C2 after SR opens, above VREFL, that gives a word's first share in the loop."""
    bit = code & 1
    return (first - loop.ratio * (loop.span * bit + loop.charge[bit])) / (1 - loop.ratio)


def residuals(loop, shares, width=8):
    """{(code, share): model less level} over shares 2 to N of each word, the loop run from the word's own first
    share, which sets its start."""
    found = {}
    for code, levels in shares.items():
        levels = [_level(value, f"share {k + 1} of word {code}") for k, value in enumerate(levels)]
        model = dataclasses.replace(loop, start=start_of(loop, code, levels[0])).shares(code, width)
        for k in range(1, width):
            found[(code, k + 1)] = model[k] - levels[k]
    return found


def nearest(estimate, low, high):
    """The estimate rounded and clamped to [low, high], and whether it lay outside."""
    if not math.isfinite(estimate):
        raise CalibrationError(f"the estimate {estimate} is not a number")
    code = int(math.floor(estimate + 0.5))
    return min(max(code, low), high), not low <= estimate <= high


def best(score, centre, low, high):
    """The code with the least score among centre and its neighbours inside [low, high]; ties keep the lower."""
    codes = [code for code in (centre - 1, centre, centre + 1) if low <= code <= high]
    scores = {code: score(code) for code in codes}
    return min(codes, key=lambda code: (scores[code], code)), scores


def ratio_code(loop, width=8, probes=RATIO_PROBES):
    """The ratio code whose carry step is nearest to 1 LSB, from the loop at two probe codes."""
    low, high = (carry_step(loop.at(code), width) for code in probes)
    if not math.isfinite(high - low) or high == low:
        raise CalibrationError("the carry step does not move with the ratio code")
    estimate = probes[0] + (1 - low) * (probes[1] - probes[0]) / (high - low)
    centre, outside = nearest(estimate, 0, RATIO_END)
    code, scores = best(lambda code: abs(carry_step(loop.at(code), width) - 1), centre, 0, RATIO_END)
    scores |= {probe: abs(value - 1) for probe, value in zip(probes, (low, high))}
    return Choice(code, estimate, scores, outside or code in (0, RATIO_END))


def offset_code(loop, width=8, probes=OFFSET_PROBES):
    """The signed offset code that puts OUT of word 0 nearest to VREFL, from the loop at two probe codes."""
    low, high = (loop.out(0, code, width) for code in probes)
    if not math.isfinite(high - low) or high == low:
        raise CalibrationError("OUT does not move with the offset code")
    estimate = probes[0] - low * (probes[1] - probes[0]) / (high - low)
    centre, outside = nearest(estimate, -OFFSET_END, OFFSET_END)
    code, scores = best(lambda code: abs(loop.out(0, code, width)), centre, -OFFSET_END, OFFSET_END)
    scores |= {probe: abs(value) for probe, value in zip(probes, (low, high))}
    return Choice(code, estimate, scores, outside or abs(code) == OFFSET_END)


def trims(loop, width=8):
    """(ratio choice, offset choice): the ratio code first, then the offset code in the loop at that code."""
    ratio = ratio_code(loop, width)
    return ratio, offset_code(loop.at(ratio.code), width)
