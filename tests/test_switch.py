import pathlib

import pytest

from conftest import region
from rangetrim.cells import SWITCH
from rangetrim.primitives import Switch
from rangetrim.sizing import switch as sizing
from rangetrim.spice import corners, header, run
from rangetrim.tech import RuleError

ROOT = pathlib.Path(__file__).resolve().parents[1]


@pytest.mark.parametrize("field, past, inside, rule", [
    ("w", 0.83, 0.84, r"w / 2 = 0.415 um breaks difftap\.2"),
    ("wp", 0.83, 0.84, r"wp / 2 = 0.415 um breaks difftap\.2"),
    ("l", 0.145, 0.15, r"poly\.1a"),
])
def test_rules_at_their_limits(field, past, inside, rule):
    Switch(**{field: inside})
    with pytest.raises(RuleError, match=rule):
        Switch(**{field: past})


@pytest.mark.parametrize("arguments, message", [
    ({"w": "2"}, "must be a number"),
    ({"w": None}, "w is missing"),
    ({"w": 2.001}, "off the 0.005 um grid"),
])
def test_garbled_parameters(arguments, message):
    with pytest.raises(RuleError, match=message):
        Switch(**arguments)


def test_dummies_are_half_the_switch():
    lines = SWITCH.spice().splitlines()[1:-1]
    width = {}
    for line in lines:
        name, drain, gate, source, body, model, w, l = line.split()
        key = ("dummy" if drain == source else "main", model)
        width[key] = width.get(key, 0) + float(w.split("=")[1])
        if drain == source:
            assert drain == "B"
    for model in ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8"):
        assert width[("dummy", model)] == pytest.approx(width[("main", model)] / 2)


def test_drawn_switch_has_a_ring_of_each_kind(layout):
    cell = SWITCH.draw(layout)
    assert region(cell, "tap").count() == 2
    assert region(cell, "nwell").count() == 1
    assert (region(cell, "diff") & region(cell, "poly")).count() == 6
    assert cell.bbox().left == 0 and cell.bbox().bottom == 0


def test_width_check_at_the_settling_limit():
    rho = 1876.0
    least = sizing.required_width(rho)
    sizing.check_width(least * 1.001, rho)
    with pytest.raises(ValueError, match="needs"):
        sizing.check_width(least * 0.999, rho)
    assert sizing.error_lsb(rho / (least * 0.999)) > sizing.ACCURACY > sizing.error_lsb(rho / (least * 1.001))


def test_settling_by_hand():
    # 28.25 ns against 11.54 time constants of 2.1 pF
    assert sizing.phase() == pytest.approx(28.25e-9)
    assert sizing.time_constants() == pytest.approx(11.537, abs=1e-3)
    assert sizing.largest_resistance() == pytest.approx(28.25e-9 / (11.537 * 2.1e-12), rel=1e-3)


def test_sizing_table_reads_back():
    rows = sizing.read_table(ROOT / "doc" / "switch_sizing.rst")
    assert set(rows) == set(corners())
    worst = max(max(low, high) for low, high, _ in rows.values())
    sizing.check_width(SWITCH.w, worst)


@pytest.mark.parametrize("text", [
    "",
    "=========  a\ncorner\n=========  b\ntt 1 2\n=========  c\n",
    "=========  a\ncorner\n=========  b\ntt 1 2 x 4\n=========  c\n",
    "=========  a\ncorner\n=========  b\ntt 1 2 3 4\n",
])
def test_garbled_sizing_table_fails(tmp_path, text):
    path = tmp_path / "table.rst"
    path.write_text(text)
    with pytest.raises(ValueError):
        sizing.read_table(path)


def test_missing_sizing_table_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        sizing.read_table(tmp_path / "none.rst")


OPERATING_POINT = """* rt_switch closed, 1 mV across
{header}
{netlist}
xdut a b en enb vdd 0 rt_switch
vdd vdd 0 1.8
ven en 0 1.8
venb enb 0 0
va a 0 0.41
vb b 0 0.411
.control
op
let r = 1m / (-i(vb))
write result.raw r
.endc
.end
"""


def test_table_resistance_against_the_whole_switch(tmp_path):
    """The table scales one 1 um NMOS; the whole switch, PMOS and dummies included, is simulated here."""
    corner = corners()["ss_hot"]
    rows = sizing.read_table(ROOT / "doc" / "switch_sizing.rst")
    deck = OPERATING_POINT.format(header=header(corner), netlist=SWITCH.spice())
    simulated = run(deck, tmp_path, ["r"])["r"]
    assert simulated == pytest.approx(rows["ss_hot"][2], rel=0.1)
