from types import SimpleNamespace

import pytest

from rangetrim.sizing.dac import (SizingError, cancelling, check, coverage, hand, levers, mim_values, node_at,
                                  parse, room, unit)

TT = {"name": "tt", "process": "tt", "temp": 27}
HIGH = {"name": "ff_cold", "process": "ff", "temp": -40, "res": "high", "cap": "high"}


def tile(unit2=10.57, offset=1.25, ratio=1.0):
    return SimpleNamespace(caps=SimpleNamespace(rows=4, cols=4, unit=11.03, unit2=unit2),
                           offset=SimpleNamespace(unit=offset, units=(1, 2, 4, 8, 16)),
                           ratio=SimpleNamespace(unit=ratio, units=(1, 2, 4, 8, 16)))


def test_kit_values():
    assert mim_values("nom") == pytest.approx((2e-15, 0.15))
    ca, dw = mim_values("high")
    assert ca == pytest.approx(2.23e-15) and dw == pytest.approx(0.245)


def test_hand_by_arithmetic():
    # 8 x 2 fF x 11.18^2 = 2000.0 fF; 31 x 2 x 1.4^2 = 121.5 fF; C2 8 x 2 x 10.72^2 = 1838.7 fF
    found = hand(tile(), TT)
    assert found["c1_ff"] == pytest.approx(1999.9, abs=0.2)
    assert found["offset_ff"] == pytest.approx(121.52, abs=0.05)
    assert found["c2_code0_pct"] == pytest.approx(100 * ((1838.66 + 121.52) / 1999.9 - 1), abs=0.02)
    assert found["step_pct"] == pytest.approx(100 * 2 * 1.15 ** 2 / 1999.9, rel=1e-3)


def test_offset_array_grows_at_high_capacitance():
    assert hand(tile(), HIGH)["offset_ff"] / hand(tile(), HIGH)["c1_ff"] > \
        hand(tile(), TT)["offset_ff"] / hand(tile(), TT)["c1_ff"]


def ends(low, high):
    return {"carry_code0_lsb": low, "carry_code31_lsb": high, "c2_code0_pct": -3.0, "c2_code31_pct": 1.5}


def test_cancelling_code_by_hand():
    # +2 LSB at code 0 and -4 at code 31 cross zero a third of the way along
    assert cancelling(ends(2.0, -4.0)) == pytest.approx(31 / 3)
    assert node_at(ends(2.0, -4.0), 31 / 3) == pytest.approx(-1.5)


@pytest.mark.parametrize("low, high", [(-0.1, -4.0), (2.0, 0.1), (0.0, -4.0)])
def test_carry_that_does_not_cross_fails(low, high):
    with pytest.raises(SizingError, match="does not fall through zero"):
        cancelling(ends(low, high))


def test_room_just_past_fails():
    # a code of 2.99 lies 2.99 codes from 0, just inside the end by less than three codes
    low = 2.99 / 31 * 6
    with pytest.raises(SizingError, match="fewer than 3"):
        room({"tt": ends(3.0, -3.0), "ff_cold": ends(low, low - 6)})
    with pytest.raises(SizingError, match="ss_hot"):
        room({"tt": ends(3.0, -3.0), "ss_hot": ends(6 - low, -low)})


def test_room_just_inside_passes():
    low = 3.01 / 31 * 6
    found, least = room({"tt": ends(3.0, -3.0), "ff_cold": ends(low, low - 6)})
    assert least == "ff_cold" and found["ff_cold"][1] == pytest.approx(3.01)


@pytest.mark.parametrize("order", [("ss_hot", "ff_cold"), ("ff_cold", "ss_hot")])
def test_least_room_both_orders(order):
    # ss_hot cancels at 25 (6 from the top) and ff_cold at 5 (5 from the bottom)
    values = {"ss_hot": ends(25 / 31 * 6, 25 / 31 * 6 - 6), "ff_cold": ends(5 / 31 * 6, 5 / 31 * 6 - 6)}
    found, least = room({name: values[name] for name in order})
    assert least == "ff_cold" and found["ff_cold"][1] == pytest.approx(5.0)
    assert found["ss_hot"][1] == pytest.approx(6.0)


@pytest.mark.parametrize("rows", [{}, {"tt": {"carry_code0_lsb": 1.0}},
                                  {"tt": {"carry_code0_lsb": 1.0, "carry_code31_lsb": "low"}}])
def test_room_missing_or_garbled_fails(rows):
    with pytest.raises(SizingError):
        room(rows)


def test_coverage_by_hand():
    # plus or minus 31.5 LSB around a mean of +1.5 with a sigma of 5: 6.6 sigma below, 6.0 above
    assert coverage(1.5, 5.0, 31.5) == pytest.approx((6.6, 6.0))
    # the five-bit range of the measured spread, -3.0 and +2.6 sigma as the plan gives
    below, above = coverage(1.279, 5.534, 15.5)
    assert below == pytest.approx(3.03, abs=0.01) and above == pytest.approx(2.57, abs=0.01)


@pytest.mark.parametrize("mean, sigma, reach", [(1.0, 0.0, 31.5), (1.0, -5.0, 31.5), ("one", 5.0, 31.5),
                                                (float("nan"), 5.0, 31.5), (1.0, 5.0, None)])
def test_garbled_coverage_fails(mean, sigma, reach):
    with pytest.raises(SizingError):
        coverage(mean, sigma, reach)


def test_six_bits_reach_four_sigma_and_five_do_not():
    from rangetrim.cells import DAC8

    lever = levers(DAC8)
    assert lever["fewest"] == 6 == DAC8.offset.bits
    assert min(lever["coverage"][6]) >= 4 > min(lever["coverage"][5])
    assert lever["area"][6] > lever["area"][5]


@pytest.mark.parametrize("order", [("tt", "ss_hot"), ("ss_hot", "tt")])
def test_least_margins_both_orders(order):
    values = {"tt": {"c2_code0_pct": -2.0, "c2_code31_pct": 0.5}, "ss_hot": {"c2_code0_pct": -1.0, "c2_code31_pct": 2.5}}
    margins = check({name: values[name] for name in order})
    assert margins["least_below"] == ("ss_hot", 1.0)
    assert margins["least_above"] == ("tt", 0.5)


def test_no_rows_fail():
    with pytest.raises(SizingError):
        check({})


@pytest.mark.parametrize("text", ["", "ratio tt: c2_code0_pct=-1, c2_code31_pct=2",
                                  "ratio tt: c2_code0_pct=-1, c2_code31_pct=two, c1_c2_split_uv=3",
                                  "ratio tt: a=1\nratio tt: a=2"])
def test_garbled_result_fails(text):
    with pytest.raises(SizingError):
        parse(text, "tt")


LINE = ("ratio tt: c2_code0_pct=-1.5, c2_code31_pct=2.5, c2_unreduced_pct=-0.2, c1_c2_split_uv=3e1, "
        "sh_pedestal_uv=-350, sr_pedestal_uv=-1100, carry_code0_lsb=2.5, carry_code31_lsb=-3.1")


def test_result_line_read():
    found = parse(LINE, "tt")
    assert found["c1_c2_split_uv"] == 30 and found["sr_pedestal_uv"] == -1100
    assert found["carry_code31_lsb"] == -3.1


def reduced(unreduced_pct, sh_uv, sr_uv, span=0.16):
    """The C2 node against C1 from the share as read against the references, with the pedestals taken out."""
    shared = span / (unreduced_pct / 100 + 2)
    return 100 * ((span + (sh_uv - sr_uv) * 1e-6) / (shared - sr_uv * 1e-6) - 2)


def test_reduction_by_hand():
    # a share of 80 mV above VREFL reads as equal nodes; pedestals of -0.4 and -1.0 mV leave C1 0.6 mV further
    # above C2 at the start, so the node is 1.7 % of C1 smaller than the plain reading says
    assert reduced(0.0, -400, -1000) == pytest.approx(100 * (0.1606 / 0.081 - 2), rel=1e-9)
    assert reduced(0.0, -400, -1000) < 0


def test_missing_or_garbled_kit_fails(tmp_path):
    with pytest.raises(SizingError):
        mim_values("nom", root=tmp_path)
    folder = tmp_path / "sky130A" / "libs.tech" / "combined" / "continuous"
    folder.mkdir(parents=True)
    (folder / "parameters_cap_nom.spice").write_text(".param sw_cap_mim_ca = 2e-15\n")
    with pytest.raises(SizingError):
        mim_values("nom", root=tmp_path)


def test_unit():
    assert unit(1.0, 2e-15, 0.15) == pytest.approx(2.645e-15)


def test_extracted_range_against_hand():
    """The ratio bench on the extracted tile at tt, against the drawn capacitors: the range of the ratio array
    agrees within 25 % (the hand leaves out fringe and switches), and code 0 lies within 3 % of C1 of the hand."""
    from rangetrim.cells import DAC8
    from rangetrim.sizing.dac import CARRY_GAIN, measure
    from rangetrim.spice import corners

    estimate = hand(DAC8, corners()["tt"])
    found = measure("tt")
    span = found["c2_code31_pct"] - found["c2_code0_pct"]
    assert 1.0 < span / (estimate["c2_code31_pct"] - estimate["c2_code0_pct"]) < 1.25
    assert abs(found["c2_code0_pct"] - estimate["c2_code0_pct"]) < 3.0
    assert abs(found["c1_c2_split_uv"]) < 10
    # the deck's reduction against the same from its plain reading and the two pedestals
    assert found["c2_code0_pct"] == pytest.approx(
        reduced(found["c2_unreduced_pct"], found["sh_pedestal_uv"], found["sr_pedestal_uv"]), abs=0.01)
    # the carry error against the node, across the ratio range, within 10 % of -(2^9 - 16) / 4 LSB per unit of it
    slope = (found["carry_code31_lsb"] - found["carry_code0_lsb"]) / (found["c2_code31_pct"] - found["c2_code0_pct"])
    assert slope == pytest.approx(-CARRY_GAIN, rel=0.1)


def test_committed_ratio_deck_is_the_generated_one():
    from rangetrim.sizing.dac import DECK, deck

    assert DECK.read_text() == deck()


def test_ratio_deck_takes_its_transient_settings_from_one_place():
    from rangetrim import simulation
    from rangetrim.sizing.dac import deck

    text = deck()
    assert simulation.options_line() in text.splitlines()
    assert text.count(f"tran {simulation.STEP} ") == 4
