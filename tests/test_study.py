import math
import pathlib
import re

import pytest

from rangetrim import simulation, stimulus
from rangetrim.benches import study
from rangetrim.spice import ROOT

CASES = pathlib.Path(__file__).parent / "cases" / "study"
CORNERS = ("tt", "ss_cold", "ff_hot")


def ideal(c2=0.0, out=0.0):
    found = {}
    for code in study.CODES:
        level = 1e6 * (study.VREFH - study.VREFL) * code / 256
        found[f"c2_{code}"] = level + c2
        found[f"out_{code}"] = level + out
    return found


def record(c2=0.0, out=0.0, iterations=40000, failed=0):
    if failed:
        return {"failed": failed, "iterations": iterations}
    return {"failed": 0, "iterations": iterations, "levels": ideal(c2, out)}


def everywhere(**settings):
    return {corner: record(**settings) for corner in CORNERS}


REFERENCE = {corner: ideal() for corner in CORNERS}


def test_tolerances_are_two_and_five_hundredths_of_an_lsb():
    assert study.TOLERANCES_UV == pytest.approx({"c2": 12.5, "out": 31.25, "carry": 12.5})


@pytest.mark.parametrize("quantity, past, inside", [("c2", 12.6, 12.4), ("out", 31.3, 31.2)])
def test_just_past_a_tolerance_is_rejected(quantity, past, inside):
    candidates = {"past": everywhere(**{quantity: past}, iterations=1000),
                  "inside": everywhere(**{quantity: -inside}, iterations=5000)}
    kept, differences = study.choose(REFERENCE, candidates)
    assert kept == "inside"
    assert differences["past"][quantity] == pytest.approx(past)


def test_out_may_move_more_than_c2():
    candidates = {"fast": everywhere(out=20.0, iterations=1000), "slow": everywhere(iterations=5000)}
    kept, differences = study.choose(REFERENCE, candidates)
    assert kept == "fast"
    assert differences["fast"] == pytest.approx({"c2": 0.0, "out": 20.0, "carry": 0.0})


@pytest.mark.parametrize("level, shift, kept", [("out_128", 12.6, "slow"), ("out_127", 12.6, "slow"),
                                                ("out_128", -12.4, "fast"), ("out_127", 12.4, "fast")])
def test_out_carry_just_inside_and_just_past_its_bound(level, shift, kept):
    candidates = {"fast": everywhere(iterations=1000), "slow": everywhere(iterations=5000)}
    candidates["fast"]["tt"]["levels"][level] += shift
    found, differences = study.choose(REFERENCE, candidates)
    assert found == kept
    assert differences["fast"] == pytest.approx({"c2": 0.0, "out": abs(shift), "carry": abs(shift)})


def test_out_carry_alone_rejects():
    candidates = {"fast": everywhere(iterations=1000), "slow": everywhere(iterations=5000)}
    candidates["fast"]["ss_cold"]["levels"]["out_128"] += 20.0
    kept, differences = study.choose(REFERENCE, candidates)
    assert kept == "slow"
    assert differences["fast"]["out"] <= study.TOLERANCES_UV["out"]
    assert study.verdict("fast", kept, differences["fast"]) == "rejected on OUT carry"


def test_out_carry_is_a_step_not_a_level():
    candidates = {"fast": everywhere(iterations=1000)}
    for level in ("out_127", "out_128"):
        candidates["fast"]["ff_hot"]["levels"][level] += 25.0
    kept, differences = study.choose(REFERENCE, candidates)
    assert kept == "fast"
    assert differences["fast"]["carry"] == pytest.approx(0.0)


@pytest.mark.parametrize("first, second", [(5.0, 13.0), (13.0, 5.0)])
def test_largest_out_carry_over_the_corners_in_either_order(first, second):
    candidates = {"a": everywhere()}
    candidates["a"]["tt"]["levels"]["out_128"] += first
    candidates["a"]["ff_hot"]["levels"]["out_128"] -= second
    with pytest.raises(study.StudyError, match="12.5 uV on OUT carry"):
        study.choose(REFERENCE, candidates)
    assert study.choose(REFERENCE, candidates, {**study.TOLERANCES_UV, "carry": 13.5})[1]["a"]["carry"] == \
        pytest.approx(13.0)


@pytest.mark.parametrize("level", ["c2_128", "out_128"])
def test_one_corner_past_the_tolerance_rejects(level):
    candidates = {"fast": everywhere(iterations=1000), "slow": everywhere(iterations=5000)}
    candidates["fast"]["ff_hot"]["levels"][level] += 31.3
    assert study.choose(REFERENCE, candidates)[0] == "slow"


@pytest.mark.parametrize("first, second, kept", [(1000, 2000, "a"), (2000, 1000, "b")])
def test_fewest_iterations_kept_in_either_order(first, second, kept):
    forward = {"a": everywhere(iterations=first), "b": everywhere(iterations=second)}
    backward = dict(reversed(forward.items()))
    assert study.choose(REFERENCE, forward)[0] == kept
    assert study.choose(REFERENCE, backward)[0] == kept


def test_iterations_are_summed_over_the_corners():
    candidates = {"a": everywhere(iterations=10000), "b": everywhere(iterations=11000)}
    candidates["a"]["ss_cold"]["iterations"] = 14000
    assert study.choose(REFERENCE, candidates)[0] == "b"


def test_candidate_without_iterations_raises():
    candidates = {"a": everywhere()}
    del candidates["a"]["tt"]["iterations"]
    with pytest.raises(study.StudyError, match="iterations"):
        study.choose(REFERENCE, candidates)


@pytest.mark.parametrize("failed", [1, 2, 3, 4])
def test_failed_candidate_is_never_kept(failed):
    candidates = {"broken": everywhere(iterations=1000), "working": everywhere(iterations=5000)}
    candidates["broken"]["ss_cold"] = record(failed=failed)
    kept, differences = study.choose(REFERENCE, candidates)
    assert kept == "working"
    assert math.isinf(differences["broken"]["c2"]) and math.isinf(differences["broken"]["out"])


def test_only_failed_candidates_raise():
    candidates = {"stalled": everywhere(failed=1), "timed_out": everywhere(failed=2)}
    with pytest.raises(study.StudyError, match="no candidate"):
        study.choose(REFERENCE, candidates)


def test_no_candidate_within_tolerance_raises():
    candidates = {"a": everywhere(c2=13.0), "b": everywhere(out=-32.0)}
    with pytest.raises(study.StudyError, match="no candidate"):
        study.choose(REFERENCE, candidates)


@pytest.mark.parametrize("level", ["c2_127", "out_127", "out_128"])
@pytest.mark.parametrize("value", [None, math.nan, math.inf, "abc", "1.0e"])
def test_bad_candidate_level_raises(level, value):
    candidates = {"a": everywhere(), "b": everywhere()}
    if value is None:
        del candidates["a"]["tt"]["levels"][level]
    else:
        candidates["a"]["tt"]["levels"][level] = value
    with pytest.raises(study.StudyError, match=level):
        study.choose(REFERENCE, candidates)


@pytest.mark.parametrize("level", ["out_255", "out_127", "out_128"])
@pytest.mark.parametrize("value", [None, math.nan, "garbled"])
def test_bad_reference_level_raises(level, value):
    reference = {corner: ideal() for corner in CORNERS}
    if value is None:
        del reference["ff_hot"][level]
    else:
        reference["ff_hot"][level] = value
    with pytest.raises(study.StudyError, match=level):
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
    assert counts == {"points": 5703, "rejected": 589, "iterations": 23394, "seconds": pytest.approx(31.988),
                      "converting": 3391}
    assert levels["c2_255"] == pytest.approx(159701.1)
    assert levels["out_0"] == pytest.approx(934.8)
    assert study.solver(text) == "SPARSE 1.3"


@pytest.mark.parametrize("line", ["Accepted timepoints = 5703", "Transient analysis time = 31.988",
                                  "points_converting = 3.3910000000e+03"])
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
    assert "tran 1n 4.0625u" in text
    assert "meas tran c2_127 find v(xdut.c2) at=1.5615u" in text
    default = study.deck(study.SETTINGS["default"], "header.spice", "cells.spice")
    assert [line for line in default.splitlines() if line.startswith(".options")] == [stimulus.START,
                                                                                       ".options num_threads=1"]


def test_converting_clocks_are_one_to_nine_of_each_frame():
    spans = study.converting_spans()
    assert spans[0] == pytest.approx((62.5e-9, 10 * 62.5e-9))
    assert spans[3] == pytest.approx((49 * 62.5e-9, 58 * 62.5e-9))
    assert (study.CONVERTING_CLOCKS, study.HOLD_CLOCKS) == (36, 29)
    text = study.deck(study.SETTINGS["klu_charge"], "header.spice", "cells.spice")
    assert "(time ge 62.5n) * (time lt 625n)" in text


def test_points_of_the_converting_clocks_counted_by_ngspice(tmp_path):
    """The deck's count of points in the converting clocks, on a pulse circuit whose points are known."""
    spans = " + ".join(f"(time ge {start}) * (time lt {stop})" for start, stop in (("10n", "20n"), ("30n", "40n")))
    deck = "\n".join(["* points of two spans", "v1 a 0 pwl(0 0 100n 1)", "r1 a b 1k", "c1 b 0 1p", ".control",
                      "tran 1n 100n", f"let converting = {spans}",
                      "let points_converting = mean(converting) * length(converting)", "print points_converting",
                      ".endc", ".end", ""])
    from rangetrim.spice import bench

    # a linear ramp is taken at the step cap, so each span of 10 ns holds 10 points
    assert bench(deck, tmp_path, ["points_converting"])["points_converting"] == pytest.approx(20, abs=2)


def test_iterations_shared_by_the_points_of_each_kind():
    found = study.by_kind({"iterations": 65000, "points": 10000, "converting": 7200})
    assert found["converting"] == pytest.approx(65000 * 0.72 / 36)
    assert found["hold"] == pytest.approx(65000 * 0.28 / 29)


def test_more_converting_points_than_accepted_raise():
    text = (CASES / "default_tt.txt").read_text()
    with pytest.raises(study.StudyError, match="more than"):
        study.statistics(text.replace("points_converting = 3.3910000000e+03", "points_converting = 5.7040000000e+03"))


def test_ci_count_by_kind_of_clock():
    rows, total = study.ci_count({"converting": 1000, "hold": 185})
    iterations = {name: value for name, _, _, _, value in rows}
    # 49 dac runs of 50 converting clocks and 7 hold clocks
    assert iterations["dac"] == pytest.approx(49 * (50 * 1000 + 7 * 185))
    assert iterations["frame"] == pytest.approx(8 * (18 * 1000 + 15 * 185))
    assert iterations["ktc"] == pytest.approx(0.4e6)
    assert total == pytest.approx(sum(iterations.values()))
    assert study.ci_minutes(total, 1.1) == pytest.approx(total * 1.1e-3 / 60 + 15)


def results(ms_per_iteration, failed=None, iterations=60000):
    seconds = ms_per_iteration * iterations / 1e3
    found = {}
    for corner in CORNERS:
        found[corner] = {}
        for name in ("reference", "default", "klu_charge"):
            found[corner][name] = record(iterations=iterations) | {"points": 10000, "converting": 7000,
                                                                   "seconds": seconds, "cpu": seconds}
        if failed:
            found[corner]["default"] = {"failed": failed, "cpu": 1.0}
    return found


NO_DIFFERENCE = {"c2": 0.0, "out": 0.0, "carry": 0.0}


@pytest.mark.parametrize("cost, iterations, verdict", [(3.0, 60000, "At the measured and the budgeted cost CI is over"),
                                                       (0.8, 60000, "At the budgeted cost CI is over"),
                                                       (0.5, 30000, "Both are within that budget")])
def test_report_says_whether_ci_fits(cost, iterations, verdict):
    text = study.report(results(cost, iterations=iterations), list(CORNERS), ["default", "klu_charge"], "klu_charge",
                        {"default": NO_DIFFERENCE, "klu_charge": NO_DIFFERENCE}, 60.0, "make study")
    assert verdict in text
    assert '   STEP = "1n"\n   OPTIONS = "klu chgtol=1e-16"' in text
    assert f"An iteration cost {cost:.2f} core ms" in text
    assert f"about {iterations * 0.7 / 36:.0f} for each clock that converts and {iterations * 0.3 / 29:.0f}" in text


def test_report_shows_a_failed_default():
    text = study.report(results(1.0, failed=1), list(CORNERS), ["default", "klu_charge"], "klu_charge",
                        {"default": dict.fromkeys(NO_DIFFERENCE, math.inf), "klu_charge": NO_DIFFERENCE}, 60.0,
                        "make study")
    assert "default settings the run stalled (timestep too small), so it gives no count" in text
    assert "rejected, a run failed" in text


def test_report_shows_the_out_carry():
    found = results(1.0)
    found["ff_hot"]["default"]["levels"]["out_128"] += 13.0
    reference = {corner: found[corner]["reference"]["levels"] for corner in CORNERS}
    candidates = {name: {corner: found[corner][name] for corner in CORNERS} for name in ("default", "klu_charge")}
    kept, differences = study.choose(reference, candidates)
    text = study.report(found, list(CORNERS), ["default", "klu_charge"], kept, differences, 60.0, "make study")
    assert "OUT carry (OUT at word 128 less OUT at word 127) must also lie within 12.5 uV" in text
    assert "     - OUT carry difference (uV)\n" in text
    assert "     - largest OUT carry difference (uV)\n" in text
    assert "     - 13.0\n     - rejected on OUT carry\n" in text


@pytest.mark.parametrize("difference, verdict", [((12.6, 0.0, 0.0), "rejected on C2"),
                                                 ((0.0, 31.3, 0.0), "rejected on OUT"),
                                                 ((0.0, 0.0, 12.6), "rejected on OUT carry"),
                                                 ((13.0, 40.0, 0.0), "rejected on C2 and OUT"),
                                                 ((13.0, 40.0, 13.0), "rejected on C2, OUT and OUT carry"),
                                                 ((12.4, 31.2, 12.4), "within every bound")])
def test_verdict_names_the_quantity_missed(difference, verdict):
    assert study.verdict("a", "b", dict(zip(("c2", "out", "carry"), difference))) == verdict
    assert study.verdict("b", "b", NO_DIFFERENCE) == "kept"


def test_report_names_the_kept_setting_of_simulation_py():
    path = ROOT / "doc" / "simulation.rst"
    assert path.is_file(), "doc/simulation.rst is missing: run make study"
    text = path.read_text()
    step = re.findall(r'^   STEP = "(.*)"$', text, re.M)
    options = re.findall(r'^   OPTIONS = "(.*)"$', text, re.M)
    assert len(step) == 1 and len(options) == 1, "doc/simulation.rst names no kept setting"
    assert (step[0], options[0]) == (simulation.STEP, simulation.OPTIONS)
