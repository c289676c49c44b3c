"""DNL, INL, offset and gain in LSB from the output levels of the DAC."""

import numbers

import numpy as np

# absolute, because test_linearity loads a patched copy of this file outside the package
from rangetrim.records import number


class LinearityError(ValueError):
    """Levels or codes that cannot be judged: too few, missing, not a finite real number, or not rising."""


def positive(value, name):
    value = number(value, name, LinearityError)
    if value <= 0:
        raise LinearityError(f"{name} {value!r} is not positive")
    return value


def series(values, name="level", least=3):
    try:
        values = list(values)
    except TypeError:
        raise LinearityError(f"{name}s {values!r} are not a sequence") from None
    if len(values) < least:
        raise LinearityError(f"{len(values)} {name}s are too few")
    return np.array([number(value, name, LinearityError) for value in values])


def endpoint(levels):
    """(lsb, dnl, inl) against the line through the first and last level."""
    levels = series(levels)
    if levels[-1] <= levels[0]:
        raise LinearityError(f"full scale does not rise ({levels[0]:g} V to {levels[-1]:g} V)")
    lsb = (levels[-1] - levels[0]) / (len(levels) - 1)
    dnl = np.diff(levels) / lsb - 1
    inl = (levels - (levels[0] + np.arange(len(levels)) * lsb)) / lsb
    return lsb, dnl, inl


def running_sum(dnl):
    """INL as the running sum of DNL, 0 at code 0."""
    return np.concatenate(([0.0], np.cumsum(series(dnl, "dnl", least=2))))


def worst(values):
    """(key, value) of the largest magnitude, the first key winning a tie."""
    if not isinstance(values, dict) or not values:
        raise LinearityError(f"no values to judge in {values!r}")
    pick = None
    for key, value in values.items():
        value = number(value, "value", LinearityError)
        if pick is None or abs(value) > abs(pick[1]):
            pick = (key, value)
    return pick


def figures(levels):
    """Worst DNL and INL of the endpoint line, where they lie, and how far the two INL methods part."""
    lsb, dnl, inl = endpoint(levels)
    dnl_code, dnl_worst = worst(dict(enumerate(dnl)))
    inl_code, inl_worst = worst(dict(enumerate(inl)))
    _, parted = worst(dict(enumerate(inl - running_sum(dnl))))
    return {"dnl_lsb": abs(dnl_worst), "inl_lsb": abs(inl_worst), "inl_methods_lsb": abs(parted),
            "dnl_code": dnl_code, "inl_code": inl_code}


def offset(level0, vrefl, lsb):
    """Level of code 0 above VREFL, in LSB."""
    return (number(level0, "level", LinearityError) - number(vrefl, "vrefl", LinearityError)) / positive(lsb, "lsb")


def gain(levels, span, bits):
    """Endpoint slope over the ideal span / 2**bits, less one."""
    if isinstance(bits, bool) or not isinstance(bits, numbers.Integral) or bits < 1:
        raise LinearityError(f"bits {bits!r} is not a positive integer")
    lsb, _, _ = endpoint(levels)
    return lsb / (positive(span, "span") / 2 ** bits) - 1


def steps(levels_by_code, lsb):
    """{(low, high): dnl} for every pair of given codes one apart, against the given lsb."""
    lsb = positive(lsb, "lsb")
    # worst raises on an empty dict or a level that is not a finite number
    worst(levels_by_code)
    for code in levels_by_code:
        if isinstance(code, (bool, np.bool_)) or not isinstance(code, numbers.Integral) or code < 0:
            raise LinearityError(f"code {code!r} is not a non-negative integer")
    levels = {int(code): float(level) for code, level in levels_by_code.items()}
    pairs = {(code, code + 1): (levels[code + 1] - levels[code]) / lsb - 1
             for code in sorted(levels) if code + 1 in levels}
    if not pairs:
        raise LinearityError(f"no two of the codes {sorted(levels)} are one apart")
    return pairs
