import pytest
import klayout.db as db

from conftest import region
from rangetrim.primitives import GuardRing
from rangetrim.tech import RuleError


def test_width_at_licon_7():
    GuardRing("p", (0, 0, 2, 2), width=0.41)
    with pytest.raises(RuleError, match=r"licon\.7"):
        GuardRing("p", (0, 0, 2, 2), width=0.405)


def test_inner_box_at_psd_1():
    GuardRing("n", (0, 0, 0.63, 2))
    with pytest.raises(RuleError, match=r"inner width = 0.625 um breaks psd\.1"):
        GuardRing("n", (0, 0, 0.625, 2))
    with pytest.raises(RuleError, match=r"inner height = 0.625 um breaks psd\.1"):
        GuardRing("n", (0, 0, 2, 0.625))


@pytest.mark.parametrize("kind, inner, message", [
    ("q", (0, 0, 2, 2), "kind must be 'p' or 'n'"),
    ("p", (0, 0, 2), "inner must be a box"),
    ("p", "0 0 2 2", "inner must be a box"),
    ("p", (0, 0, "2", 2), "must be a number"),
    ("p", None, "inner is missing"),
])
def test_garbled_parameters(kind, inner, message):
    with pytest.raises(RuleError, match=message):
        GuardRing(kind, inner)


@pytest.mark.parametrize("kind", ["p", "n"])
def test_drawn_ring_is_one_loop_around_the_box(layout, kind):
    ring = GuardRing(kind, (0, 0, 3, 2))
    cell = ring.draw(layout)
    for name in ("tap", "li1", "met1"):
        loops = region(cell, name)
        assert loops.count() == 1
        polygon = next(loops.each())
        assert polygon.holes() == 1
        inside = db.Region(polygon.bbox()) - loops
        assert (db.Region(db.Box(0, 0, 3000, 2000)) - inside).is_empty()
    assert (region(cell, "tap") & db.Region(db.Box(0, 0, 3000, 2000))).is_empty()
    assert region(cell, "licon").count() > 8
    assert region(cell, "nwell").is_empty() == (kind == "p")
