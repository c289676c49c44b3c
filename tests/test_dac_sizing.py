from types import SimpleNamespace

import pytest

from rangetrim.sizing.dac import SizingError, check, hand, mim_values, parse, unit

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


@pytest.mark.parametrize("rows, bad", [
    ({"tt": {"c2_code0_pct": 0.001, "c2_code31_pct": 2.0}}, "code 0"),
    ({"tt": {"c2_code0_pct": -2.0, "c2_code31_pct": -0.001}}, "code 31"),
    ({"tt": {"c2_code0_pct": -2.0, "c2_code31_pct": 2.0}, "ss_hot": {"c2_code0_pct": 0.001, "c2_code31_pct": 2.0}},
     "ss_hot"),
])
def test_range_just_past_fails(rows, bad):
    with pytest.raises(SizingError, match=bad):
        check(rows)


def test_range_just_inside_passes():
    assert check({"tt": {"c2_code0_pct": -0.001, "c2_code31_pct": 0.001}})["least_below"][0] == "tt"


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
        "sh_pedestal_uv=-350, sr_pedestal_uv=-1100")


def test_result_line_read():
    found = parse(LINE, "tt")
    assert found["c1_c2_split_uv"] == 30 and found["sr_pedestal_uv"] == -1100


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
    from rangetrim.sizing.dac import measure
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


def test_committed_ratio_deck_is_the_generated_one():
    from rangetrim.sizing.dac import DECK, deck

    assert DECK.read_text() == deck()


def test_ratio_deck_takes_its_transient_settings_from_one_place():
    from rangetrim import simulation
    from rangetrim.sizing.dac import deck

    text = deck()
    assert simulation.options_line() in text.splitlines()
    assert text.count(f"tran {simulation.STEP} ") == 2
