import pytest

from conftest import region
from rangetrim.primitives import Mos
from rangetrim.tech import RuleError


@pytest.mark.parametrize("field, past, inside, rule", [
    ("w", 0.415, 0.42, "difftap.2"),
    ("l", 0.145, 0.15, "poly.1a"),
])
def test_rules_at_their_limits(field, past, inside, rule):
    values = {"kind": "nfet", "w": 1.0, "l": 0.15}
    Mos(**(values | {field: inside}))
    with pytest.raises(RuleError, match=rule.replace(".", r"\.")):
        Mos(**(values | {field: past}))


def test_fingers():
    Mos("pfet", 1.0, fingers=1)
    for bad in (0, -1):
        with pytest.raises(RuleError, match="fingers must be 1 or more"):
            Mos("pfet", 1.0, fingers=bad)
    for bad in (1.5, "2", True):
        with pytest.raises(RuleError, match="fingers must be a whole number"):
            Mos("pfet", 1.0, fingers=bad)


@pytest.mark.parametrize("arguments, message", [
    ({"kind": "nmos", "w": 1.0}, "kind must be 'nfet' or 'pfet'"),
    ({"kind": "nfet", "w": "1.0"}, "w must be a number"),
    ({"kind": "nfet", "w": None}, "w is missing"),
    ({"kind": "nfet", "w": 1.0, "l": 0.1523}, "off the 0.005 um grid"),
])
def test_garbled_parameters(arguments, message):
    with pytest.raises(RuleError, match=message):
        Mos(**arguments)


def test_missing_width():
    with pytest.raises(TypeError, match="'w'"):
        Mos("nfet")


@pytest.mark.parametrize("kind, fingers", [("nfet", 1), ("nfet", 3), ("pfet", 2)])
def test_drawn_gates_match_the_netlist(layout, kind, fingers):
    mos = Mos(kind, 0.84, 0.18, fingers)
    cell = mos.draw(layout)
    gates = region(cell, "diff") & region(cell, "poly")
    assert gates.count() == fingers
    for gate in gates.each():
        assert (gate.bbox().width(), gate.bbox().height()) == (180, 840)
    lines = mos.spice().splitlines()[1:-1]
    assert len(lines) == fingers
    assert all(f"sky130_fd_pr__{kind}_01v8 w=0.84 l=0.18" in line for line in lines)
    assert region(cell, "nwell").is_empty() == (kind == "nfet")


@pytest.mark.parametrize("w", [0.42, 0.5, 1.0])
def test_column_strips_take_a_via_at_any_width(layout, w):
    mos = Mos("nfet", w, fingers=2)
    columns, gate = mos.draw_into(layout.create_cell("probe"))
    for x0, y0, x1, y1 in [*columns, gate]:
        assert (x1 - x0) * (y1 - y0) >= 0.083 - 1e-9
        assert min(x1 - x0, y1 - y0) >= 0.15 + 2 * 0.055 - 1e-9
    for x0, y0, x1, y1 in columns:
        assert y1 - y0 >= 0.15 + 2 * 0.085 - 1e-9
