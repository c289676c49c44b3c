import math

import pytest

from rangetrim import fit as fitting
from rangetrim.fit import FitError, fit
from rangetrim.model import SPAN, Loop

LSB = SPAN / 256
# binary ratio bits of about 0.13 % of the node each, and an offset unit of about 0.5 LSB
TRIMS = (0.0013, 0.0026, 0.0052, 0.0118, 0.0236)
KNOWN = Loop(ratio=0.4998, slope=-4e-4, pedestal=7e-4, charge=(-3.5e-4, -3.2e-4), start=5e-4, trims=TRIMS,
             ratio_code=16, step=3.1e-4, buffer=-4e-4)


def readings(loop, codes=(255, 0), ratios=None, slopes=None):
    """Shares and C1 charge of some words, with a sharing ratio or a slope for each bit when given."""
    shares, charge = {}, {0: [], 1: []}
    for code in codes:
        held, found = loop.start, []
        for k in range(8):
            bit = (code >> k) & 1
            ratio = ratios[bit] if ratios else loop.ratio
            shared = ratio * (loop.span * bit + loop.charge[bit]) + (1 - ratio) * held
            found.append(shared)
            charge[bit].append(loop.charge[bit])
            held = shared * (1 + (slopes[bit] if slopes else loop.slope)) + loop.pedestal
        shares[code] = found
    return shares, charge


def test_fit_returns_known_parameters():
    shares, charge = readings(KNOWN)
    found = fit(shares, charge)
    assert found.ratio == pytest.approx(KNOWN.ratio, abs=1e-9)
    assert found.slope == pytest.approx(KNOWN.slope, abs=1e-8)
    assert found.pedestal == pytest.approx(KNOWN.pedestal, abs=1e-9)
    assert found.start == pytest.approx(KNOWN.start, abs=1e-9)
    assert found.charge == pytest.approx(KNOWN.charge, abs=1e-12)
    assert max(abs(value) for value in fitting.residuals(found, shares).values()) < 1e-9


def test_fit_keeps_each_word_start():
    """A start that differs between the words leaves the other parameters as they were."""
    shares, charge = readings(KNOWN)
    moved = Loop(**{**KNOWN.__dict__, "start": KNOWN.start + 9e-4})
    shares[0] = readings(moved, (0,))[0][0]
    found = fit(shares, charge)
    assert found.ratio == pytest.approx(KNOWN.ratio, abs=1e-9)
    assert found.slope == pytest.approx(KNOWN.slope, abs=1e-8)
    assert found.start == pytest.approx(KNOWN.start + 4.5e-4, abs=1e-9)


def test_word_127_checks_a_zero_share_at_a_high_level():
    """Word 0 shares a 0 only near VREFL, so words 255 and 0 cannot tell a 0 share that differs from a 1 share at a
    high level; word 127 ends on one at about 79 mV."""
    same, charge = readings(KNOWN, (255, 0, 127))
    loop = fit({code: same[code] for code in (255, 0)}, charge)
    assert abs(loop.level(127) - same[127][-1]) / LSB < 0.001

    split, charge = readings(KNOWN, (255, 0, 127), ratios=(KNOWN.ratio + 0.002, KNOWN.ratio))
    loop = fit({code: split[code] for code in (255, 0)}, charge)
    assert abs(loop.level(127) - split[127][-1]) / LSB > 0.5


@pytest.mark.xfail(strict=True, reason="listed miss: C2 is read while SS is closed, so the pedestal that SS "
                   "leaves after the last share of word 127 is never read, and a slope that differs for a 0 share "
                   "shows only in codes with a 0 share at a high level followed by more shares, such as 191")
def test_word_127_checks_the_slope_of_a_zero_share():
    split, charge = readings(KNOWN, (255, 0, 127, 191), slopes=(KNOWN.slope + 0.005, KNOWN.slope))
    loop = fit({code: split[code] for code in (255, 0)}, charge)
    assert abs(loop.level(191) - split[191][-1]) / LSB > 0.2
    assert abs(loop.level(127) - split[127][-1]) / LSB > 0.5


@pytest.mark.parametrize("shares, charge", [
    ({255: [0.08] * 8}, {0: [0.0], 1: [0.0]}),
    ({255: [0.08] * 8, 0: [0.0] * 7}, {0: [0.0], 1: [0.0]}),
    ({255: [0.08] * 8, 0: [0.0] * 7 + [math.nan]}, {0: [0.0], 1: [0.0]}),
    ({255: [0.08] * 8, 0: [0.0] * 7 + ["0.0"]}, {0: [0.0], 1: [0.0]}),
    ({255: [0.08] * 8, 0: [0.0] * 8}, {0: [], 1: [0.0]}),
    ({255: [0.08] * 8, 0: [0.0] * 8}, {1: [0.0]}),
    ({255: [0.08] * 8, 256: [0.0] * 8}, {0: [0.0], 1: [0.0]}),
    ({255: [0.08] * 8, 0: [0.0] * 8}, {0: [None], 1: [0.0]}),
])
def test_missing_or_garbled_levels_fail(shares, charge):
    with pytest.raises(FitError):
        fit(shares, charge)


def test_words_that_cannot_separate_the_parameters_fail():
    """Word 1 has its 1 in the first share only, which its own start absorbs, so a and the pedestal merge."""
    shares, charge = readings(KNOWN, (0, 1))
    with pytest.raises(FitError, match="separate"):
        fit(shares, charge)


def test_with_offset_matches_out():
    loop = fitting.with_offset(KNOWN, 1e-3, offset_code=-4)
    assert loop.out(0, -4) == pytest.approx(1e-3, abs=1e-15)
