import klayout.db as db
import pytest

from conftest import ramp_capacitance, region
from rangetrim.cells import MIM_PAIR
from rangetrim.draw import layer, ports
from rangetrim.primitives import MimPair
from rangetrim.sizing.dac import mim_values
from rangetrim.tech import RuleError


@pytest.mark.parametrize("field, past, inside, message", [
    ("gap", 0.835, 0.84, r"capm\.2a"),
    ("unit", 3.395, 3.4, "top-plate vias beside the exit wire"),
    ("rows", 0, 1, "rows must be 1 or more"),
    ("cols", 0, 4, "cols must be 1 or more"),
])
def test_limits(field, past, inside, message):
    MimPair(**{field: inside})
    with pytest.raises(RuleError, match=message):
        MimPair(**{field: past})


@pytest.mark.parametrize("unit2, message", [
    (11.04, "at most unit"),
    (10.425, "even number of grid steps"),
    (2.79, "room for the top-plate vias"),
])
def test_smaller_c2_limits(unit2, message):
    MimPair(unit=11.03, unit2=11.03)
    MimPair(unit=11.03, unit2=2.8)
    with pytest.raises(RuleError, match=message):
        MimPair(unit=11.03, unit2=unit2)


def test_capm_1_comes_before_the_via_limit():
    with pytest.raises(RuleError, match=r"capm\.1"):
        MimPair(unit=0.995)
    # a unit that capm.1 allows is still too small for the vias beside the exit wire
    with pytest.raises(RuleError, match="top-plate vias"):
        MimPair(unit=1.0)


@pytest.mark.parametrize("arguments, message", [
    ({"cols": 6}, "multiple of 4"),
    ({"unit": "11"}, "must be a number"),
    ({"unit": None}, "unit is missing"),
    ({"rows": 2.0}, "whole number"),
])
def test_garbled_parameters(arguments, message):
    with pytest.raises(RuleError, match=message):
        MimPair(**arguments)


def test_columns_share_one_centroid():
    pattern = MimPair(cols=8).pattern()
    for net in ("C1", "C2"):
        spots = [c for c, n in enumerate(pattern) if n == net]
        assert sum(spots) / len(spots) == pytest.approx((len(pattern) - 1) / 2)


def _drawn_units(cell, net):
    """capm shapes whose via3 reach the met4 of net's pin."""
    pin = next(box for metal, box in ports(cell)[net] if metal == "met4")
    metal = region(cell, "met4").interacting(db.Region(pin))
    vias = db.Region(cell.begin_shapes_rec(layer(cell.layout(), "via3"))) & metal
    return db.Region(cell.begin_shapes_rec(layer(cell.layout(), "capm"))).interacting(vias)


def _drawn_capacitance(cell, net):
    """pF from the drawn area and perimeter: (w + dw)(l + dw) is area + dw perimeter / 2 + dw^2 a unit."""
    ca, dw = mim_values("nom")
    ca *= 1e12
    units = _drawn_units(cell, net)
    return ca * (units.area() * 1e-6 + dw * units.perimeter() * 1e-3 / 2 + units.count() * dw * dw), units.count()


def test_drawn_capacitance_from_area_and_perimeter(layout):
    cell = MIM_PAIR.draw(layout)
    (c1, n1), (c2, n2) = (_drawn_capacitance(cell, net) for net in ("C1", "C2"))
    assert n1 == n2 == MIM_PAIR.rows * MIM_PAIR.cols // 2
    assert c1 == pytest.approx(2.0, rel=0.002)
    # C2 is drawn smaller, for the trim arrays on its node: (10.08 + 0.15)^2 / (11.03 + 0.15)^2
    assert c2 / c1 == pytest.approx((10.23 / 11.18) ** 2, rel=1e-6)
    assert MIM_PAIR.capacitance() * 1e12 == pytest.approx(c1, rel=1e-6)
    assert MIM_PAIR.capacitance(net="C2") * 1e12 == pytest.approx(c2, rel=1e-6)


def test_drawn_capacitance_against_the_kit_model(layout, tmp_path):
    drawn, _ = _drawn_capacitance(MIM_PAIR.draw(layout), "C1")
    simulated = ramp_capacitance(tmp_path, "rt_mim_pair, C1", MIM_PAIR.spice(), "xdut top 0 0 rt_mim_pair") * 1e12
    assert simulated == pytest.approx(drawn, rel=0.005)
