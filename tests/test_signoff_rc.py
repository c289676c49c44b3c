import json

import pytest

from rangetrim.benches import signoff_rc
from rangetrim.benches.signoff_rc import ReportError, pairs, samples, values

HEADER = "row,where,value,unit,netlist\n"


def written(tmp_path, text, name="values.csv"):
    path = tmp_path / name
    path.write_text(text)
    return path


def test_values_by_row_and_point(tmp_path):
    found = values(written(tmp_path, HEADER + "pm,tt,77.9661,deg,layout\ndnl_mc,tt sample 2,0.031,LSB,layout\n"))
    assert found == {("pm", "tt"): (77.9661, "deg"), ("dnl_mc", "tt sample 2"): (0.031, "LSB")}


@pytest.mark.parametrize("text", ["", "row,where,value\npm,tt,1\n", HEADER, HEADER + "pm,tt,x,deg,layout\n",
                                  HEADER + "pm,tt,nan,deg,layout\n", HEADER + "pm,tt,1,deg\n",
                                  HEADER + "pm,tt,1,deg,layout\npm,tt,2,deg,layout\n"])
def test_garbled_or_empty_values_fail(tmp_path, text):
    with pytest.raises(ReportError):
        values(written(tmp_path, text))


def test_missing_values_fail(tmp_path):
    with pytest.raises(ReportError):
        values(tmp_path / "values.csv")


def test_difference_is_with_less_without():
    without = {("pm", "tt"): (70.0, "deg"), ("pm", "ss_hot"): (67.4, "deg")}
    with_resistance = {("pm", "ss_hot"): (67.3, "deg"), ("pm", "tt"): (70.5, "deg")}
    rows = pairs(without, with_resistance)
    assert [row[:2] for row in rows] == [("pm", "tt"), ("pm", "ss_hot")]
    assert rows[0][4] == pytest.approx(0.5) and rows[1][4] == pytest.approx(-0.1)


def test_a_point_of_one_run_alone_fails():
    with pytest.raises(ReportError, match="ff_hot"):
        pairs({("pm", "tt"): (70.0, "deg")}, {("pm", "tt"): (70.0, "deg"), ("pm", "ff_hot"): (71.0, "deg")})


@pytest.mark.parametrize("order", [(1, 2, 3), (3, 2, 1)])
def test_worst_sample_in_both_orders(order):
    figures = {1: (0.1, 0.12), 2: (-0.3, -0.2), 3: (0.2, 0.35)}
    rows = [("offset_mc", f"tt sample {index}", *figures[index], figures[index][1] - figures[index][0])
            for index in order]
    rows.append(("pm", "tt", 70.0, 90.0, 20.0))
    found = samples(rows)
    assert set(found) == {"offset_mc"}
    assert found["offset_mc"][:4] == (-0.3, "tt sample 2", 0.35, "tt sample 3")
    assert found["offset_mc"][4] == pytest.approx(0.15) and found["offset_mc"][5] == "tt sample 3"


def run_folder(tmp_path, name, verdict="OPEN", items=({"name": "pm", "status": "pass"},), at="abc1234"):
    folder = tmp_path / name
    (folder / "spec").mkdir(parents=True)
    (folder / "report.json").write_text(json.dumps({"verdict": verdict, "checks": {"spec": {"items": list(items)}}}))
    (folder / signoff_rc.TIMES).write_text(json.dumps({"exit": 0, "commit": at, "cores": 8, "wall_s": 10.0, "core_s": 70.0,
                                                       "last": f"SIGNOFF {verdict} dac8"}))
    return folder


def test_report_names_a_missed_row(tmp_path):
    outcomes = [signoff_rc.outcome(run_folder(tmp_path, "c")),
                signoff_rc.outcome(run_folder(tmp_path, "rc", items=[{"name": "pm", "status": "fail"}]))]
    text = signoff_rc.report({("pm", "ss_hot"): (67.4, "deg")}, {("pm", "ss_hot"): (54.9, "deg")}, outcomes, "x")
    assert "does not pass the rows pm" in text and "-12.5" in text


@pytest.mark.parametrize("broken", ["report.json", signoff_rc.TIMES])
def test_a_run_without_its_report_fails(tmp_path, broken):
    folder = run_folder(tmp_path, "c")
    (folder / broken).unlink()
    with pytest.raises(ReportError):
        signoff_rc.outcome(folder)


def test_a_report_without_spec_items_fails(tmp_path):
    folder = run_folder(tmp_path, "c")
    (folder / "report.json").write_text(json.dumps({"verdict": "FAIL", "checks": {}}))
    with pytest.raises(ReportError):
        signoff_rc.outcome(folder)


def test_runs_at_two_commits_fail(tmp_path):
    outcomes = [signoff_rc.outcome(run_folder(tmp_path, "c")),
                signoff_rc.outcome(run_folder(tmp_path, "rc", at="def5678"))]
    with pytest.raises(ReportError, match="not at one"):
        signoff_rc.report({("pm", "tt"): (70.0, "deg")}, {("pm", "tt"): (70.0, "deg")}, outcomes, "x")
