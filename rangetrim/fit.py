"""The behavioural loop fitted to the verification words, which read C1 and C2 at transistor level."""

import dataclasses

import numpy as np

from .model import SPAN, Loop, ModelError
from .records import number


class FitError(ValueError):
    """Levels that cannot be fitted: missing, garbled or too few."""


def _level(value, name):
    return number(value, name, FitError)


def fit(shares, charge, width=8, span=SPAN, **fixed):
    """The loop fitted to the levels read at the end of every P2 of some words.

    shares is {code: [level of each share, LSB first]} and charge {bit: [C1 before a share less its reference]},
    every voltage taken above VREFL. The sharing ratio and the pedestal slope enter a word's levels only through
    (1 - a)(1 + s) and a (span + charge), so the ratio comes from the two bits' charge read on C1, and the fit is
    linear in (1 - a)(1 + s), a, the SS pedestal and the start of each word. fixed passes trims, ratio_code, step,
    join and buffer through to the loop.
    """
    if not isinstance(shares, dict) or len(shares) < 2:
        raise FitError("the fit needs the shares of two words or more")
    pedestals = {}
    for bit in (0, 1):
        values = charge.get(bit) if isinstance(charge, dict) else None
        if not values:
            raise FitError(f"no charge of C1 was read for a {bit}")
        pedestals[bit] = float(np.mean([_level(value, f"C1 for a {bit}") for value in values]))

    # SR leaves a little of the previous word on C2, so each word has its own start; it weighs 2^-N in the level
    rows, targets = [], []
    for index, (code, levels) in enumerate(shares.items()):
        if not isinstance(code, int) or not 0 <= code < 2 ** width:
            raise FitError(f"code {code!r} does not fit {width} bits")
        if not isinstance(levels, (list, tuple)) or len(levels) != width:
            raise FitError(f"word {code} does not hold {width} shares")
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
        raise FitError("the words do not separate the ratio, the slope and the pedestals")
    (kept, ratio, pedestal, *starts), *_ = np.linalg.lstsq(matrix, np.array(targets), rcond=None)
    if not 0 < ratio < 1:
        raise FitError(f"the fitted sharing ratio {ratio:.6f} is not between 0 and 1")
    try:
        return Loop(ratio=float(ratio), slope=float(kept / (1 - ratio) - 1), pedestal=float(pedestal / (1 - ratio)),
                    charge=(pedestals[0], pedestals[1]), start=float(np.mean(starts) / (1 - ratio)), span=span,
                    **fixed)
    except ModelError as error:
        raise FitError(str(error)) from None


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
