import math

import numpy as np
import pytest

from rangetrim.records import list_table, number, parsed


class BenchError(RuntimeError):
    pass


def test_table_text():
    lines = list_table(["corner", "DNL (LSB)"], [["tt", "0.012"], ["ss_hot", 0.5]])
    assert "\n".join(lines) == (".. list-table::\n"
                                "   :header-rows: 1\n"
                                "\n"
                                "   * - corner\n"
                                "     - DNL (LSB)\n"
                                "   * - tt\n"
                                "     - 0.012\n"
                                "   * - ss_hot\n"
                                "     - 0.5\n")


def test_table_of_one_column_and_no_rows():
    assert list_table(["corner"], []) == [".. list-table::", "   :header-rows: 1", "", "   * - corner", ""]


@pytest.mark.parametrize("header, rows", [(["corner", "DNL"], [["tt"]]),
                                          (["corner", "DNL"], [["tt", "0.1", "0.2"]]),
                                          ([], [])])
def test_table_of_the_wrong_shape_fails(header, rows):
    with pytest.raises(ValueError):
        list_table(header, rows)


@pytest.mark.parametrize("value", [1, -2.5, np.float32(0.25), np.int64(3), 1.7976931348623157e308])
def test_number_passes_finite_reals(value):
    assert number(value, "level") == float(value)
    assert type(number(value, "level")) is float


@pytest.mark.parametrize("value", [math.inf, -math.inf, math.nan, np.float64("nan"), 10 ** 400, True, np.True_,
                                   "1.0", None, [1.0], 1j])
def test_number_refuses(value):
    with pytest.raises(BenchError, match="level"):
        number(value, "level", BenchError)


def test_number_raises_value_error_by_default():
    with pytest.raises(ValueError, match=r"vrefl = 'abc'"):
        number("abc", "vrefl")


@pytest.mark.parametrize("text, value", [("1.25", 1.25), (" -3.5e-06\n", -3.5e-6), ("+.5E2", 50.0), ("7.", 7.0),
                                         ("1.7976931348623157e308", 1.7976931348623157e308)])
def test_parsed_reads_printed_numbers(text, value):
    assert parsed(text, "c2_127_uv") == value


@pytest.mark.parametrize("text", ["1e309", "-1e309", "nan", "inf", "1_000", "1.0e", "", "abc", "0x10", "1,5", "١",
                                  None, 1.0, b"1.0"])
def test_parsed_refuses(text):
    with pytest.raises(BenchError, match="c2_127_uv"):
        parsed(text, "c2_127_uv", BenchError)


@pytest.mark.parametrize("text", ["nan", "-Inf", "1e309"])
def test_parsed_names_a_printed_nan_or_overflow(text):
    with pytest.raises(ValueError, match="is not finite"):
        parsed(text, "out_255_uv")
