import math

import pytest

from rangetrim.model import SPAN, Loop, ModelError, carry_step, trimmed

LSB = SPAN / 256


def test_half_ratio_gives_binary_levels():
    loop = Loop(ratio=0.5)
    for code in (0, 1, 2, 127, 128, 200, 255):
        assert loop.level(code) == pytest.approx(SPAN * code / 256, abs=1e-15)
    assert carry_step(loop) == pytest.approx(256 / 255 * 255 / 256, rel=1e-12)


def test_carry_against_the_hand_formula():
    """a = 1/2 + e moves the step at the major carry by about (2^(N+1) - 2N) e LSB, 0.496 LSB for e = 0.001."""
    for error in (0.001, -0.001):
        step = carry_step(Loop(ratio=0.5 + error))
        assert step - 1 == pytest.approx((2 ** 9 - 2 * 8) * error, rel=0.05)
    assert carry_step(Loop(ratio=0.501)) - 1 > 0.45


def test_carry_by_hand_at_one_point():
    """a = 0.501, no pedestals: 127 and 128 worked out share by share."""
    a = 0.501
    held = 0.0
    for bit in (1, 1, 1, 1, 1, 1, 1, 0):
        held = a * SPAN * bit + (1 - a) * held
    low = held
    held = 0.0
    for bit in (0, 0, 0, 0, 0, 0, 0, 1):
        held = a * SPAN * bit + (1 - a) * held
    loop = Loop(ratio=a)
    assert loop.level(127) == pytest.approx(low, abs=1e-15)
    assert loop.level(128) == pytest.approx(held, abs=1e-15)
    full = a * SPAN * sum((1 - a) ** k for k in range(8))
    assert loop.level(255) == pytest.approx(full, abs=1e-15)


def test_pedestals_and_slope_enter_every_share():
    loop = Loop(ratio=0.5, slope=0.01, pedestal=1e-4, charge=(-3e-4, -2e-4), start=5e-4)
    shares = loop.shares(2, width=2)
    first = 0.5 * (-3e-4) + 0.5 * 5e-4
    second = 0.5 * (SPAN - 2e-4) + 0.5 * (first * 1.01 + 1e-4)
    assert shares == pytest.approx([first, second], abs=1e-15)
    assert loop.held(2, width=2) == pytest.approx(second * 1.01 + 1e-4, abs=1e-15)


def test_out_with_offset_step_and_join():
    loop = Loop(ratio=0.5, step=3e-4, join=0.96, buffer=2e-4)
    assert loop.out(0, -8) == pytest.approx(0.96 * (-8 * 3e-4) + 2e-4)
    assert loop.out(0, 8) > loop.out(0, 0) > loop.out(0, -8)


def test_ratio_code_moves_the_node():
    """Trims given against the node: adding 1 % of the node at the other code moves C2 / C1 by 1 %."""
    trims = (0.0, 0.0, 0.0, 0.0, 0.01)
    loop = Loop(ratio=0.5, trims=trims, ratio_code=0, step=1e-4)
    moved = loop.at(16)
    assert 1 / moved.ratio - 1 == pytest.approx(1.01, rel=1e-12)
    assert moved.step == pytest.approx(1e-4 / 1.01)
    back = moved.at(0)
    assert back.ratio == pytest.approx(0.5, rel=1e-12)
    assert trimmed(trims, 31) == pytest.approx(0.01)
    # a larger node lowers the ratio, so the carry step falls
    assert carry_step(loop.at(16)) < carry_step(loop)


@pytest.mark.parametrize("fields", [dict(ratio=0.0), dict(ratio=1.0), dict(ratio=math.nan), dict(ratio=0.5, slope=math.inf),
                                    dict(ratio=0.5, charge=(0.0,)), dict(ratio=0.5, trims=(0.1, 0.1)),
                                    dict(ratio=0.5, ratio_code=32), dict(ratio=0.5, ratio_code=-1)])
def test_bad_loops_fail(fields):
    with pytest.raises(ModelError):
        Loop(**fields)


def test_bad_codes_fail():
    loop = Loop(ratio=0.5, trims=(0.001,) * 5)
    for code in (256, -1, 1.5):
        with pytest.raises(ModelError):
            loop.level(code)
    for code in (64, -64, 0.5):
        with pytest.raises(ModelError):
            loop.out(0, code)
    assert Loop(ratio=0.5, step=1e-4).out(0, 63) > Loop(ratio=0.5, step=1e-4).out(0, -63)
    for code in (32, -1):
        with pytest.raises(ModelError):
            loop.at(code)
    with pytest.raises(ModelError):
        Loop(ratio=0.5).at(3)
