"""Tables of the generated reports and the checks of the numbers that go into them."""

import math
import numbers
import re

import numpy as np

# float() alone would also take 1_000 and the digits of other scripts
DECIMAL = re.compile(r"[-+]?(([0-9]+\.?[0-9]*|\.[0-9]+)(e[-+]?[0-9]+)?|nan|inf|infinity)", re.I)


def list_table(header, rows):
    """Lines of a reStructuredText list table with one header row, followed by a blank line."""
    header = list(header)
    if not header:
        raise ValueError("a table needs a header")
    rows = [list(row) for row in rows]
    for index, row in enumerate(rows, 1):
        if len(row) != len(header):
            raise ValueError(f"row {index} has {len(row)} cells and the header {len(header)}")

    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header, *rows]:
        lines += [f"   * - {row[0]}", *[f"     - {cell}" for cell in row[1:]]]
    return lines + [""]


def number(value, name, error=ValueError):
    """value as a float, provided it is a finite real number and not a bool."""
    if isinstance(value, (bool, np.bool_)) or not isinstance(value, numbers.Real):
        raise error(f"{name} = {value!r} is not a real number")
    try:
        finite = math.isfinite(value)
    except OverflowError:
        finite = False
    if not finite:
        raise error(f"{name} = {value!r} is not finite")
    return float(value)


def parsed(text, name, error=ValueError):
    """A decimal number as ngspice or a log prints it, as a finite float."""
    if not isinstance(text, str) or DECIMAL.fullmatch(text.strip()) is None:
        raise error(f"{name} = {text!r} is not a number")
    return number(float(text), name, error)
