import json
import math

import pytest

from rangetrim.benches import dac_report
from rangetrim.benches.dac_report import ReportError, limits_table, rules
from rangetrim.records import list_table

CASE = dac_report.CASE

SPEC = """
[[spec]]
name = "dnl"
figure = "dac.dnl_lsb"
max = 0.5

[[spec]]
name = "offset"
figure = "dac.offset_lsb"
min = -1
max = 1

[[spec]]
name = "dnl_mc"
figure = "dac.dnl_lsb"
max = 0.4
samples = 40

[[spec]]
name = "dnl10"
figure = "dac10.dnl_lsb"
max = 1
stretch = true
"""


def figures(**values):
    return {name: 0.0 for name in dac_report.DAC_FIGURES} | values


def row(lines, name):
    return next(line for line in lines if line[0] == name)


@pytest.fixture
def spec(tmp_path):
    path = tmp_path / "spec.toml"
    path.write_text(SPEC)
    return rules([path])


def test_limits_come_from_both_files():
    rows = rules()
    assert dac_report.limit(rows, "dac.dnl_lsb") == (None, 0.5, False)
    assert dac_report.limit(rows, "dac.offset_lsb") == (-1, 1, False)
    assert dac_report.limit(rows, "dac10.dnl_lsb") == (None, 1, True)
    assert dac_report.limit(rows, "carry.model_error_lsb") is None
    assert {"dnl", "dnl_typical"} <= {rule["name"] for rule in rows if rule["figure"] == "dac.dnl_lsb"}


def test_mismatch_rows_are_left_out(spec):
    assert dac_report.limit(spec, "dac.dnl_lsb") == (None, 0.5, False)


def test_just_past_the_limit_is_missed(spec):
    lines = limits_table({"dac": {"tt": figures(dnl_lsb=0.5004)}}, spec)
    assert row(lines, "dac.dnl_lsb") == ["dac.dnl_lsb", "0.5 max", "0.500 (missed)", "tt"]
    lines = limits_table({"dac": {"tt": figures(dnl_lsb=0.5)}}, spec)
    assert row(lines, "dac.dnl_lsb")[2] == "0.500"


@pytest.mark.parametrize("order", [("tt", "ss_hot"), ("ss_hot", "tt")])
def test_worst_in_either_order(spec, order):
    runs = {"tt": figures(dnl_lsb=0.12, offset_lsb=0.4), "ss_hot": figures(dnl_lsb=0.35, offset_lsb=-0.7)}
    lines = limits_table({"dac": {name: runs[name] for name in order}}, spec)
    assert row(lines, "dac.dnl_lsb")[2:] == ["0.350", "ss_hot"]
    assert row(lines, "dac.offset_lsb")[2:] == ["-0.700", "ss_hot"]


@pytest.mark.parametrize("order", [("tt", "ff_cold"), ("ff_cold", "tt")])
def test_worst_without_a_limit_is_the_largest_magnitude(spec, order):
    runs = {"tt": figures(offset_untrimmed_lsb=1.2), "ff_cold": figures(offset_untrimmed_lsb=-1.9)}
    lines = limits_table({"dac": {name: runs[name] for name in order}}, spec)
    assert row(lines, "dac.offset_untrimmed_lsb")[1:] == ["none", "-1.900", "ff_cold"]


def test_stretch_rows_are_marked(spec):
    values = {"dnl_lsb": 0.2, "inl_lsb": 0.1, "model_error_lsb": 0.01}
    lines = limits_table({"dac10": {"tt": values}}, spec)
    assert row(lines, "dac10.dnl_lsb")[1] == "1 max, stretch"


MISSING = {name: 0.0 for name in dac_report.DAC_FIGURES if name != "dnl_lsb"}


@pytest.mark.parametrize("values", [MISSING, figures(dnl_lsb=math.nan), figures(dnl_lsb="0.1")])
def test_missing_or_garbled_figure_fails(spec, values):
    with pytest.raises(ReportError):
        limits_table({"dac": {"tt": values}}, spec)


def test_no_run_fails(spec):
    with pytest.raises(ReportError):
        limits_table({"dac": {}}, spec)


@pytest.mark.parametrize("text", ["[[spec]\nfigure = 'dac.dnl_lsb'", "[[spec]]\nfigure = 'dac.dnl_lsb'\nmax = 'half'\n",
                                  "[[spec]]\nname = 'dnl'\nmax = 0.5\n", "[spec]\nfigure = 'dac.dnl_lsb'\n"])
def test_garbled_specification_fails(tmp_path, text):
    path = tmp_path / "spec.toml"
    path.write_text(text)
    with pytest.raises(ReportError):
        rules([path])


def test_missing_specification_fails(tmp_path):
    with pytest.raises(ReportError):
        rules([tmp_path / "absent.toml"])


def test_table_from_the_record_at_tt():
    record = json.loads(CASE.read_text())
    lines = limits_table({"dac": {"tt": record["figures"]}}, rules())
    assert [line[0] for line in lines] == [f"dac.{name}" for name in dac_report.DAC_FIGURES
                                           if name.endswith("_lsb") and name not in dac_report.SIGNED]
    assert all(line[3] == "tt" and "missed" not in line[2] for line in lines)
    assert row(lines, "dac.offset_lsb")[1:3] == ["-1 to 1", f"{record['figures']['offset_lsb']:+.3f}"]
    rendered = "\n".join(list_table(["figure", "limit", "worst", "corner"], lines))
    assert "   * - dac.dnl_lsb\n     - 0.5 max\n" in rendered


@pytest.mark.parametrize("order", [("ss_hot", "ff_cold"), ("ff_cold", "ss_hot")])
def test_least_room_either_order(order):
    # ss_hot keeps code 26, 5 from the top, and ff_cold code 4, 4 from the bottom
    codes = {"ss_hot": 26, "ff_cold": 4}
    runs = {name: ({"ratio_code": codes[name]}, {}) for name in order}
    assert dac_report.least_room(runs, list(order)) == ("ff_cold", 4)


def test_least_room_at_an_end_is_zero():
    runs = {"tt": ({"ratio_code": 16}, {}), "ss_hot": ({"ratio_code": 31}, {})}
    assert dac_report.least_room(runs, ["tt", "ss_hot"]) == ("ss_hot", 0)


def test_least_room_of_a_missing_run_fails():
    with pytest.raises((KeyError, ValueError)):
        dac_report.least_room({"tt": ({}, {})}, ["tt"])
