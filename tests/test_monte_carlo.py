import json
import math

import pytest

from rangetrim.benches import monte_carlo
from rangetrim.benches.monte_carlo import MonteCarloError, collect, summary
from rangetrim.cells import MIM_PAIR
from rangetrim.model import Loop
from rangetrim.spice import corners


def test_summary_by_hand():
    found = summary({1: 0.1, 2: 0.3, 3: -0.2})
    assert found["mean"] == pytest.approx(0.2 / 3)
    assert found["sigma"] == pytest.approx(math.sqrt(((0.1 - 0.2 / 3) ** 2 + (0.3 - 0.2 / 3) ** 2
                                                      + (-0.2 - 0.2 / 3) ** 2) / 2))
    assert (found["worst"], found["worst_sample"]) == (0.3, 2)


@pytest.mark.parametrize("value, outside", [(0.5, 0), (0.5 + 1e-9, 1), (0.4999, 0)])
def test_count_just_past_a_greatest(value, outside):
    assert summary({1: 0.1, 2: value}, greatest=0.5)["outside"] == outside


@pytest.mark.parametrize("value, outside", [(-1.0, 0), (-1.0 - 1e-9, 1), (1.0 + 1e-9, 1), (1.0, 0)])
def test_count_just_past_either_bound(value, outside):
    assert summary({1: 0.0, 2: value}, least=-1.0, greatest=1.0)["outside"] == outside


@pytest.mark.parametrize("values, sample", [({1: 0.2, 2: -0.7, 3: 0.5}, 2), ({1: 0.5, 2: 0.7, 3: -0.2}, 2),
                                            ({1: -0.7, 2: 0.2}, 1), ({1: 0.2, 2: -0.7}, 2),
                                            ({1: 0.7, 2: -0.7}, 1)])
def test_worst_in_both_orders(values, sample):
    assert summary(values)["worst_sample"] == sample


@pytest.mark.parametrize("values", [{1: 0.1}, {}, {1: 0.1, 2: None}, {1: 0.1, 2: math.nan}, {1: 0.1, 2: "0.2"},
                                    {1: 0.1, 2: True}, [0.1, 0.2]])
def test_missing_or_garbled_samples_fail(values):
    with pytest.raises(MonteCarloError):
        summary(values)


def record(tmp_path, index, printed=None, fit=True):
    run = tmp_path / "spec" / "dac" / f"tt_sample_{index}"
    run.mkdir(parents=True)
    lines = printed if printed is not None else {name: 0.1 for name in monte_carlo.PRINTED}
    (run / "command.log").write_text("".join(f"{name} = {value}\n" for name, value in lines.items()))
    fields = Loop(ratio=0.5, trims=(0.001,) * 5).__dict__ if fit else {}
    (run / "dac.json").write_text(json.dumps({"refit": fields}))


def test_collect_reads_every_sample(tmp_path):
    for index in (1, 2):
        record(tmp_path, index)
    found, failures = collect(tmp_path, 2)
    assert set(found) == {1, 2} and not failures
    # an ideal loop at ratio code 16
    assert found[1]["inl_untrimmed_lsb"] == pytest.approx(0.0, abs=1e-9)
    assert found[1]["ratio"] == pytest.approx(0.5, abs=1e-12)


def test_bounds_from_the_specification():
    rows = monte_carlo.rules(mismatch=True)
    assert monte_carlo.bounds("offset_lsb", rows) == (-1, 1)
    assert monte_carlo.bounds("carry_dnl_lsb", rows) == (None, 0.5)
    assert monte_carlo.bounds("dnl_untrimmed_lsb", rows) == (None, 0.5)
    # no row names the untrimmed INL, so it takes the trimmed one's
    assert monte_carlo.bounds("inl_untrimmed_lsb", rows) == (None, 1)
    with pytest.raises(MonteCarloError):
        monte_carlo.bounds("gain_lsb", rows)


def test_a_sample_whose_bench_stopped_is_a_failure(tmp_path):
    record(tmp_path, 1)
    record(tmp_path, 2, printed={})
    folder = tmp_path / "spec" / "dac" / "tt_sample_2"
    (folder / "command.log").write_text(f"dac: ngspice reported 'Error' in {folder}: see ngspice.log\n")
    (folder / "ngspice.log").write_text("Using KLU\nError: 1e+299, 2 out of range for ^\n")
    found, failures = collect(tmp_path, 2)
    assert set(found) == {1} and failures == {2: "ngspice reported 'Error' (Error: 1e+299, 2 out of range for ^)"}


@pytest.mark.parametrize("log, why", [
    ("dac: the loop's full scale does not rise\n", "the loop's full scale does not rise"),
    ("dac: KeyError: 'c2_0_8'\nTraceback (most recent call last):\nKeyError: 'c2_0_8'\n", "KeyError: 'c2_0_8'")])
def test_a_sample_whose_loop_failed_is_named(tmp_path, log, why):
    record(tmp_path, 1)
    record(tmp_path, 2, printed={})
    folder = tmp_path / "spec" / "dac" / "tt_sample_2"
    (folder / "command.log").write_text(log)
    (folder / "dac.json").unlink()
    found, failures = collect(tmp_path, 2)
    assert set(found) == {1} and failures == {2: why}


def test_a_missing_sample_fails(tmp_path):
    record(tmp_path, 1)
    with pytest.raises(MonteCarloError):
        collect(tmp_path, 2)


@pytest.mark.parametrize("printed", [{"dnl_lsb": 0.1}, {**{name: 0.1 for name in monte_carlo.PRINTED},
                                                        "dnl_lsb": "x"}])
def test_a_sample_without_its_figures_fails(tmp_path, printed):
    record(tmp_path, 1, printed)
    with pytest.raises(MonteCarloError):
        collect(tmp_path, 1)


def test_a_sample_without_its_fitted_loop_fails(tmp_path):
    record(tmp_path, 1, fit=False)
    with pytest.raises(MonteCarloError):
        collect(tmp_path, 1)


def test_ratio_sigma_by_hand():
    """Eight units a side, 4.7e-3 over the square root of the unit area, a (1 - a) = 1/4."""
    unit = 4.7e-3 / math.sqrt(8)
    expected = 0.25 * math.hypot(unit / (MIM_PAIR.unit + 0.15), unit / (MIM_PAIR.unit2 + 0.15))
    assert monte_carlo.ratio_sigma(corners()["tt"]) == pytest.approx(expected, rel=1e-9)


def test_offset_sigma_by_hand():
    """The pair alone gives sqrt(2) 5.856 mV um / sqrt(20 um2); the load adds to it."""
    sigma, ratio = monte_carlo.offset_sigma(corners()["tt"])
    pair = math.sqrt(2) * 5.856e-3 / math.sqrt(20)
    assert sigma > pair
    assert sigma == pytest.approx(math.sqrt(pair ** 2 + 2 * (3.356e-3 / math.sqrt(6) * ratio) ** 2), rel=1e-9)
    assert 0.5 < ratio < 3


def test_ci_samples_against_the_hand_estimates():
    """The spread of the 40 samples of CI (doc/monte_carlo.rst) against the kit's mismatch by hand. The sigma of
    the ratio of the fitted loop at ratio code 16 reads 0.70 of the MIM estimate, which leaves out the trim units
    and switches, and the untrimmed offset 1.00 of the pair and load estimate. Each band fails at half and at twice
    the reading."""
    case = json.loads(monte_carlo.CASE.read_text())["samples"]
    assert len(case) == monte_carlo.CI_SAMPLES
    tt = corners()["tt"]
    ratio = summary({index: values["ratio"] for index, values in case.items()})["sigma"]
    offset = summary({index: values["offset_untrimmed_lsb"] for index, values in case.items()})["sigma"]
    assert 0.5 < ratio / monte_carlo.ratio_sigma(tt) < 1.3
    assert 0.6 < offset * monte_carlo.LSB / monte_carlo.offset_sigma(tt)[0] < 1.6
