import math
import pathlib
import re

import pytest

from rangetrim import simulation
from rangetrim.benches import study
from rangetrim.spice import ROOT

CASES = pathlib.Path(__file__).parent / "cases" / "study"
CORNERS = ("tt", "ss_cold", "ff_hot")


def ideal(offset=0.0):
    found = {}
    for code in study.CODES:
        level = 1e6 * (study.VREFH - study.VREFL) * code / 256
        found[f"c2_{code}"] = level + offset
        found[f"out_{code}"] = level + offset
    return found


def record(offset=0.0, seconds=10.0, failed=0):
    if failed:
        return {"failed": failed, "seconds": seconds}
    return {"failed": 0, "seconds": seconds, "levels": ideal(offset)}


def everywhere(**settings):
    return {corner: record(**settings) for corner in CORNERS}


REFERENCE = {corner: ideal() for corner in CORNERS}


def test_tolerance_is_two_hundredths_of_an_lsb():
    assert study.TOLERANCE_UV == pytest.approx(12.5)


def test_just_past_the_tolerance_is_rejected():
    candidates = {"past": everywhere(offset=12.6, seconds=1.0), "inside": everywhere(offset=12.4, seconds=5.0)}
    kept, differences = study.choose(REFERENCE, candidates)
    assert kept == "inside"
    assert differences["past"] == pytest.approx(12.6)


def test_just_inside_the_tolerance_is_kept():
    candidates = {"inside": everywhere(offset=-12.4, seconds=1.0), "exact": everywhere(seconds=5.0)}
    assert study.choose(REFERENCE, candidates)[0] == "inside"


def test_one_corner_past_the_tolerance_rejects():
    candidates = {"fast": everywhere(seconds=1.0), "slow": everywhere(seconds=5.0)}
    candidates["fast"]["ff_hot"]["levels"]["out_128"] += 12.6
    assert study.choose(REFERENCE, candidates)[0] == "slow"


@pytest.mark.parametrize("first, second, kept", [(1.0, 2.0, "a"), (2.0, 1.0, "b")])
def test_fastest_is_kept_in_either_order(first, second, kept):
    forward = {"a": everywhere(seconds=first), "b": everywhere(seconds=second)}
    backward = dict(reversed(forward.items()))
    assert study.choose(REFERENCE, forward)[0] == kept
    assert study.choose(REFERENCE, backward)[0] == kept


def test_speed_is_summed_over_the_corners():
    candidates = {"a": everywhere(seconds=10.0), "b": everywhere(seconds=11.0)}
    candidates["a"]["ss_cold"]["seconds"] = 14.0
    assert study.choose(REFERENCE, candidates)[0] == "b"


@pytest.mark.parametrize("failed", [1, 2, 3, 4])
def test_failed_candidate_is_never_kept(failed):
    candidates = {"broken": everywhere(seconds=1.0), "working": everywhere(seconds=5.0)}
    candidates["broken"]["ss_cold"] = record(seconds=1.0, failed=failed)
    kept, differences = study.choose(REFERENCE, candidates)
    assert kept == "working"
    assert math.isinf(differences["broken"])


def test_only_failed_candidates_raise():
    candidates = {"stalled": everywhere(failed=1), "timed_out": everywhere(failed=2)}
    with pytest.raises(study.StudyError, match="no candidate"):
        study.choose(REFERENCE, candidates)


def test_no_candidate_within_tolerance_raises():
    candidates = {"a": everywhere(offset=20.0), "b": everywhere(offset=-13.0)}
    with pytest.raises(study.StudyError, match="no candidate"):
        study.choose(REFERENCE, candidates)


@pytest.mark.parametrize("value", [None, math.nan, math.inf, "abc", "1.0e"])
def test_bad_candidate_level_raises(value):
    candidates = {"a": everywhere(), "b": everywhere()}
    if value is None:
        del candidates["a"]["tt"]["levels"]["c2_127"]
    else:
        candidates["a"]["tt"]["levels"]["c2_127"] = value
    with pytest.raises(study.StudyError, match="c2_127"):
        study.choose(REFERENCE, candidates)


@pytest.mark.parametrize("value", [None, math.nan, "garbled"])
def test_bad_reference_level_raises(value):
    reference = {corner: ideal() for corner in CORNERS}
    if value is None:
        del reference["ff_hot"]["out_255"]
    else:
        reference["ff_hot"]["out_255"] = value
    with pytest.raises(study.StudyError, match="out_255"):
        study.choose(reference, {"a": everywhere()})


def test_record_without_failure_code_raises():
    candidates = {"a": everywhere()}
    del candidates["a"]["tt"]["failed"]
    with pytest.raises(study.StudyError, match="failure code"):
        study.choose(REFERENCE, candidates)


def test_candidate_missing_a_corner_raises():
    candidates = {"a": everywhere()}
    del candidates["a"]["ss_cold"]
    with pytest.raises(study.StudyError, match="ss_cold"):
        study.choose(REFERENCE, candidates)


def test_statistics_of_a_finished_run():
    text = (CASES / "default_tt.txt").read_text()
    failed, levels, counts = study.outcome(text)
    assert failed == 0
    assert counts == {"points": 6516, "rejected": 1210, "iterations": 33457, "seconds": pytest.approx(50.4919)}
    assert levels["c2_255"] == pytest.approx(159549.7)
    assert levels["out_0"] == pytest.approx(1135.4)
    assert study.solver(text) == "SPARSE 1.3"


@pytest.mark.parametrize("line", ["Accepted timepoints = 6516", "Transient analysis time = 50.4919"])
def test_garbled_or_missing_statistics_raise(line):
    text = (CASES / "default_tt.txt").read_text()
    assert line in text
    for changed in (text.replace(line, line.split("=")[0] + "= abc"), text.replace(line, "")):
        with pytest.raises(study.StudyError):
            study.statistics(changed)


def test_stalled_run_is_a_failure():
    text = (CASES / "default_tt.txt").read_text()
    stalled = text.replace("No. of Data Rows", "doAnalyses: TRAN:  Timestep too small; time = 1.0312e-06, "
                           "timestep = 1.25e-21: trouble with node \"xdut.p1\"\n\nNo. of Data Rows")
    assert study.outcome(stalled)[0] == 1


def test_missing_level_is_a_failure_of_the_run():
    text = (CASES / "default_tt.txt").read_text()
    assert study.outcome(re.sub(r"(?m)^c2_128_uv = .*\n", "", text))[0] == 4


def test_deck_reads_before_the_join_and_at_the_end_of_the_frame():
    times = study.read_times()
    assert times["c2_127"] == pytest.approx(25 * 62.5e-9 - 1e-9)
    assert times["out_127"] == pytest.approx(33 * 62.5e-9 - 1e-9)
    assert study.STOP == pytest.approx(65 * 62.5e-9)
    text = study.deck(study.SETTINGS["klu_charge"], "header.spice", "cells.spice")
    assert ".options klu chgtol=1e-16" in text
    assert "tran 1n 4.062500e-06" in text
    assert "meas tran c2_127 find v(xdut.c2) at=1.561500e-06" in text
    default = study.deck(study.SETTINGS["default"], "header.spice", "cells.spice")
    assert [line for line in default.splitlines() if line.startswith(".options")] == [".options num_threads=1"]


def test_ci_count_at_the_plan_rate():
    rows, total = study.ci_minutes(15.0)
    minutes = {name: value for name, _, _, value in rows}
    # 61 runs of 56 clocks of 62.5 ns at 15 s per us
    assert minutes["dac"] == pytest.approx(61 * 56 * 0.0625 * 15 / 60)
    assert minutes["frame"] == pytest.approx(27.0)
    assert total == pytest.approx(131.5)


def results(seconds_per_us, failed=None):
    seconds = seconds_per_us * study.STOP * 1e6
    found = {}
    for corner in CORNERS:
        found[corner] = {}
        for name in ("reference", "default", "klu_charge"):
            found[corner][name] = record(seconds=seconds) | {"points": 1000, "iterations": 4000, "cpu": seconds}
        if failed:
            found[corner]["default"] = {"failed": failed, "cpu": 1.0}
    return found


@pytest.mark.parametrize("rate, verdict", [(17.0, "over"), (5.0, "within")])
def test_report_says_whether_ci_fits(rate, verdict):
    text = study.report(results(rate), list(CORNERS), ["default", "klu_charge"], "klu_charge",
                        {"default": 0.0, "klu_charge": 0.0}, 60.0, "make study")
    assert f"core-minutes, {verdict} the 110 core-minutes" in text
    assert '   STEP = "1n"\n   OPTIONS = "klu chgtol=1e-16"' in text
    assert f"takes {rate:.1f} core s per us at this setting" in text


def test_report_shows_a_failed_default():
    text = study.report(results(10.0, failed=1), list(CORNERS), ["default", "klu_charge"], "klu_charge",
                        {"default": math.inf, "klu_charge": 0.0}, 60.0, "make study")
    assert "default settings the run stalled (timestep too small), so it gives no rate" in text
    assert "rejected" in text


def test_report_names_the_kept_setting_of_simulation_py():
    path = ROOT / "doc" / "simulation.rst"
    assert path.is_file(), "doc/simulation.rst is missing: run make study"
    text = path.read_text()
    step = re.findall(r'^   STEP = "(.*)"$', text, re.M)
    options = re.findall(r'^   OPTIONS = "(.*)"$', text, re.M)
    assert len(step) == 1 and len(options) == 1, "doc/simulation.rst names no kept setting"
    assert (step[0], options[0]) == (simulation.STEP, simulation.OPTIONS)
