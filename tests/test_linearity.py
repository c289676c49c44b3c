import importlib.util
import json
import math
import pathlib
import shutil
import subprocess

import numpy as np
import pytest

from rangetrim import linearity
from rangetrim.linearity import LinearityError
from rangetrim.model import Loop

VREFL = 0.4
SPAN = 1.024
LSB = SPAN / 256
CARRIES = (0, 1, 2, 3, 4, 7, 8, 15, 16, 31, 32, 63, 64, 127, 128, 255)


def staircase(steps=None, vrefl=VREFL, lsb=LSB):
    """Levels of 256 codes whose steps are 1 LSB except where steps[k] (in LSB) says otherwise."""
    sizes = [1.0] * 255
    for code, size in (steps or {}).items():
        sizes[code] = size
    return [vrefl + lsb * total for total in np.concatenate(([0.0], np.cumsum(sizes)))]


def test_ideal_staircase_is_flat():
    lsb, dnl, inl = linearity.endpoint(staircase())
    assert lsb == pytest.approx(LSB, rel=1e-12)
    assert len(dnl) == 255 and len(inl) == 256
    assert np.max(np.abs(dnl)) < 1e-9
    assert np.max(np.abs(inl)) < 1e-9
    result = linearity.figures(staircase())
    assert result["dnl_lsb"] < 1e-9 and result["inl_lsb"] < 1e-9 and result["inl_methods_lsb"] < 1e-9


def test_bow_and_major_carry_against_hand_figures():
    # bow of 0.6 LSB peaking at 127 and 128, plus 0.51 LSB added at the 127 -> 128 carry
    bow = 0.6 / (127 * 128)
    levels = [VREFL + LSB * (k + bow * k * (255 - k) + 0.51 * (k >= 128)) for k in range(256)]

    # full scale grows by 0.51 LSB, so the endpoint LSB is 1.002 ideal LSB
    lsb, dnl, inl = linearity.endpoint(levels)
    assert lsb == pytest.approx(1.002 * LSB, rel=1e-12)
    assert dnl[127] == pytest.approx(1.51 / 1.002 - 1, abs=1e-9)
    assert dnl[0] == pytest.approx((1 + 254 * bow) / 1.002 - 1, abs=1e-9)
    assert inl[127] == pytest.approx(127.6 / 1.002 - 127, abs=1e-9)
    assert inl[128] == pytest.approx((128 + 0.6 + 0.51) / 1.002 - 128, abs=1e-9)
    assert inl[0] == 0 and abs(inl[255]) < 1e-9

    assert np.max(np.abs(inl - linearity.running_sum(dnl))) < 1e-12
    result = linearity.figures(levels)
    assert result["inl_methods_lsb"] < 1e-12
    assert result["dnl_code"] == 127 and result["dnl_lsb"] == pytest.approx(0.506986, abs=1e-6)
    assert result["inl_code"] == 128 and result["inl_lsb"] == pytest.approx(0.852295, abs=1e-6)


def test_running_sum_starts_at_zero():
    assert list(linearity.running_sum([0.5, -0.25, 0.0])) == [0.0, 0.5, 0.25, 0.25]


@pytest.mark.parametrize("error, above", [(0.5005, True), (0.4995, False)])
def test_dnl_limit_of_half_lsb(error, above):
    # the following step gives the error back so the endpoints stay put
    result = linearity.figures(staircase({100: 1 + error, 101: 1 - error}))
    assert (result["dnl_lsb"] > 0.5) is above
    assert result["dnl_lsb"] == pytest.approx(error, abs=1e-9)
    assert result["dnl_code"] == 100


@pytest.mark.parametrize("error, above", [(1.0005, True), (0.9995, False)])
def test_inl_limit_of_one_lsb(error, above):
    result = linearity.figures(staircase({99: 1 + error, 100: 1 - error}))
    assert (result["inl_lsb"] > 1) is above
    assert result["inl_lsb"] == pytest.approx(error, abs=1e-9)
    assert result["inl_code"] == 100


@pytest.mark.parametrize("values, pick", [
    ({"a": 0.7, "b": 0.3}, ("a", 0.7)),
    ({"a": 0.3, "b": 0.7}, ("b", 0.7)),
    ({"a": -0.7, "b": 0.3}, ("a", -0.7)),
    ({"a": 0.3, "b": -0.7}, ("b", -0.7)),
    ({"a": -0.3, "b": -0.2, "c": 0.25}, ("a", -0.3)),
    ({"a": 0.5, "b": -0.5}, ("a", 0.5)),
    ({"a": -0.5, "b": 0.5}, ("a", -0.5)),
])
def test_worst_picks_largest_magnitude(values, pick):
    assert linearity.worst(values) == pick


def test_tied_codes_go_to_the_lower():
    # steps of binary fractions on a 1 V LSB keep the tied figures exactly equal
    result = linearity.figures(staircase({10: 1.25, 11: 0.75, 200: 1.25, 201: 0.75}, vrefl=0.0, lsb=1.0))
    assert result["dnl_lsb"] == 0.25 and result["inl_lsb"] == 0.25
    assert result["dnl_code"] == 10
    assert result["inl_code"] == 11


@pytest.mark.parametrize("shift, slope", [(-2.5, 0.01), (3.25, -0.02), (0.0, 0.0)])
def test_offset_and_gain(shift, slope):
    levels = staircase(vrefl=VREFL + shift * LSB, lsb=LSB * (1 + slope))
    assert linearity.offset(levels[0], VREFL, LSB) == pytest.approx(shift, abs=1e-9)
    assert linearity.gain(levels, SPAN, 8) == pytest.approx(slope, abs=1e-12)


def test_steps_at_major_carries():
    levels = staircase({127: 1.3})
    pairs = linearity.steps({code: levels[code] for code in CARRIES}, LSB)
    assert sorted(pairs) == [(0, 1), (1, 2), (2, 3), (3, 4), (7, 8), (15, 16), (31, 32), (63, 64), (127, 128)]
    assert pairs[(127, 128)] == pytest.approx(0.3, abs=1e-9)
    assert max(abs(value) for key, value in pairs.items() if key != (127, 128)) < 1e-9
    assert linearity.worst(pairs) == ((127, 128), pytest.approx(0.3, abs=1e-9))


def test_steps_without_neighbours():
    levels = staircase()
    with pytest.raises(LinearityError):
        linearity.steps({code: levels[code] for code in (0, 2, 4, 8, 16)}, LSB)


def garbled(position, value):
    levels = staircase()
    levels[position] = value
    return levels


@pytest.mark.parametrize("levels", [
    garbled(50, None),
    garbled(50, "0.6"),
    garbled(50, True),
    garbled(50, math.nan),
    garbled(0, math.inf),
    garbled(255, -math.inf),
    staircase()[:2],
    [],
    None,
    staircase()[::-1],
    [VREFL] * 256,
])
def test_garbled_levels_raise(levels):
    with pytest.raises(LinearityError):
        linearity.figures(levels)
    with pytest.raises(LinearityError):
        linearity.endpoint(levels)
    with pytest.raises(LinearityError):
        linearity.gain(levels, SPAN, 8)


@pytest.mark.parametrize("lsb", [0.0, -LSB, math.nan, math.inf, None, "4m", True])
def test_bad_lsb_raises(lsb):
    levels = staircase()
    with pytest.raises(LinearityError):
        linearity.offset(levels[0], VREFL, lsb)
    with pytest.raises(LinearityError):
        linearity.steps({code: levels[code] for code in CARRIES}, lsb)


@pytest.mark.parametrize("levels_by_code", [
    {},
    {0: VREFL, 1: None},
    {0: VREFL, 1: math.nan},
    {0: VREFL, 1: "0.404"},
    {-1: VREFL, 0: VREFL + LSB},
    {0: VREFL, 1.0: VREFL + LSB},
    {False: VREFL, True: VREFL + LSB},
    {"0": VREFL, "1": VREFL + LSB},
])
def test_garbled_codes_raise(levels_by_code):
    with pytest.raises(LinearityError):
        linearity.steps(levels_by_code, LSB)


@pytest.mark.parametrize("values", [{}, [0.1, 0.2], {"a": None}, {"a": 0.1, "b": math.nan}, {"a": "0.1"}])
def test_worst_of_nothing_raises(values):
    with pytest.raises(LinearityError):
        linearity.worst(values)


@pytest.mark.parametrize("dnl", [[0.1], [0.1, None], [0.1, math.inf], None])
def test_running_sum_of_garbled_dnl_raises(dnl):
    with pytest.raises(LinearityError):
        linearity.running_sum(dnl)


@pytest.mark.parametrize("level0, vrefl", [(None, VREFL), (VREFL, math.nan), ("0.4", VREFL)])
def test_offset_of_garbled_levels_raises(level0, vrefl):
    with pytest.raises(LinearityError):
        linearity.offset(level0, vrefl, LSB)


@pytest.mark.parametrize("span, bits", [(0.0, 8), (-SPAN, 8), (math.nan, 8), (SPAN, 0), (SPAN, 8.0), (SPAN, True)])
def test_gain_of_garbled_scale_raises(span, bits):
    with pytest.raises(LinearityError):
        linearity.gain(staircase(), span, bits)


# a running sum started one code late, planted in a copy

ROOT = pathlib.Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module")
def late_sum(tmp_path_factory):
    folder = tmp_path_factory.mktemp("late_running_sum")
    (folder / "rangetrim").mkdir()
    shutil.copy(ROOT / "rangetrim" / "linearity.py", folder / "rangetrim" / "linearity.py")
    patch = ROOT / "tests" / "faults" / "late_running_sum.patch"
    assert "deliberate test bug" in patch.read_text().split("\n---", 1)[0].lower()
    done = subprocess.run(["patch", "-p1", "--batch", "--forward", "-i", str(patch)], cwd=folder,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    spec = importlib.util.spec_from_file_location("late_linearity", folder / "rangetrim" / "linearity.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def recorded_loop(case="dac_tt.json"):
    fields = json.loads((ROOT / "tests" / "cases" / case).read_text())["refit"]
    return Loop(**{**fields, "charge": tuple(fields["charge"]), "trims": tuple(fields["trims"])})


@pytest.mark.parametrize("ratio_code", [0, 31])
def test_a_late_running_sum_parts_the_methods(late_sum, ratio_code):
    """The loop fitted at tt moved to either end of the ratio trim has a carry step of about 2 LSB, and a running
    sum one code late parts from the endpoint INL by about that much."""
    levels = recorded_loop().at(ratio_code).levels()
    assert linearity.figures(levels)["inl_methods_lsb"] < 1e-9
    assert late_sum.figures(levels)["inl_methods_lsb"] > 0.01


def test_a_late_running_sum_on_the_trimmed_levels_at_tt(late_sum):
    """A running sum one code late parts from the endpoint INL by the largest DNL, 0.038 LSB on the trimmed levels
    of the tt record (make linearity at commit 76326bf), over the 0.01 LSB of the inl_methods row."""
    assert late_sum.figures(recorded_loop().levels())["inl_methods_lsb"] > 0.01


@pytest.mark.xfail(strict=True, reason="listed miss: a running sum one code late parts from the endpoint INL by "
                                       "the largest DNL, 0.007 LSB on the trimmed levels of the tt record made at "
                                       "commit d56b614, under the 0.01 LSB of the inl_methods row, so that row sees "
                                       "the lag only on a part whose DNL is over 0.01 LSB")
def test_a_late_running_sum_on_a_part_with_a_small_dnl(late_sum):
    assert late_sum.figures(recorded_loop("dac_tt_d56b614.json").levels())["inl_methods_lsb"] > 0.01
