import pytest

from rangetrim.primitives import GuardRing, MimPair, Mos, Switch
from rangetrim.tech import RuleError, check_kit, on_grid, up


def test_the_kit_is_sky130():
    check_kit("sky130")
    with pytest.raises(RuleError, match="nokit"):
        check_kit("nokit")


@pytest.mark.parametrize("make", [
    lambda: Mos("nfet", 1.0, kit="nokit"),
    lambda: Switch(kit="nokit"),
    lambda: MimPair(kit="nokit"),
    lambda: GuardRing("p", (0, 0, 1, 1), kit="nokit"),
])
def test_every_primitive_refuses_another_kit(make):
    with pytest.raises(RuleError, match="unknown kit 'nokit'"):
        make()


def test_grid():
    assert on_grid("t", "x", 0.415) == 0.415
    with pytest.raises(RuleError, match="off the 0.005 um grid"):
        on_grid("t", "x", 0.4153)
    with pytest.raises(RuleError, match="must be a number"):
        on_grid("t", "x", "0.4")
    with pytest.raises(RuleError, match="must be finite"):
        on_grid("t", "x", float("nan"))
    assert up(0.4151) == pytest.approx(0.42)
    assert up(0.415) == pytest.approx(0.415)
