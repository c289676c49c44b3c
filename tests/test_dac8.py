import re
import subprocess
import sys

import klayout.db as db
import pytest

from rangetrim.cells import CONTROL, DAC8
from rangetrim.draw import new_layout, ports
from rangetrim.tech import RuleError
from rangetrim.tiles.control import INPUTS, OUTPUTS, Control
from rangetrim.tiles.dac8 import PORTS, Dac8

from conftest import region


@pytest.fixture(scope="module")
def drawn():
    layout = new_layout()
    return layout, DAC8.draw(layout)


@pytest.fixture(scope="module")
def tile(drawn):
    return drawn[1]


@pytest.fixture(scope="module")
def built(tile, tmp_path_factory):
    path = tmp_path_factory.mktemp("dac8") / "rt_dac8.gds"
    tile.layout().write(str(path))
    return path


def test_every_port_is_a_pin_on_the_left_edge(tile):
    found = ports(tile)
    left = tile.bbox().left
    assert set(found) == set(PORTS)
    for net in PORTS:
        assert any(metal == "met4" and box.left == left for metal, box in found[net]), net


def test_rings_closed(built):
    done = subprocess.run([sys.executable, "-m", "rangetrim.rings", str(built)], capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    lines = done.stdout.splitlines()
    rings = [line for line in lines if " ring " in line]
    ties = [line for line in lines if " tie " in line]
    assert len(rings) + len(ties) == len(lines)
    assert len(rings) > 40 and all(line.endswith("ring closed") for line in rings)
    # every gate of the control ties its n-well inside the control's one ring
    assert len(ties) == len(CONTROL.gates()) and all(line.endswith("inside a closed ring") for line in ties)


def test_schematic_has_every_block():
    text = DAC8.spice()
    assert text.startswith(".subckt rt_dac8 " + " ".join(PORTS))
    assert "m=" not in text
    devices = [line for line in text.splitlines() if line.startswith("X")]
    assert len(devices) == sum(len(block.devices("", {port: port for port in block.ports()}))
                               for _, block, _ in DAC8.blocks())
    # the buffer is a follower: its INN is the tile's OUT
    assert re.search(r"^XBP\S* \S+ OUT ", text, re.M)


def test_buffer_input_is_parked_and_read_by_its_own_switches():
    nets = {tag: (a, b) for tag, a, b, _, _ in DAC8.switches.entries}
    assert nets["SP"] == ("VREFL", "BI") and nets["SD"] == ("BI", "C2")


def test_ports_of_the_control_block():
    assert CONTROL.ports() == INPUTS + OUTPUTS + ["VDD", "VSS"]
    nets = {net for _, _, mapping in CONTROL.gates() for net in mapping.values()}
    assert set(OUTPUTS) <= nets and set(INPUTS) <= nets


def test_control_terminals_on_its_lower_edge():
    found = CONTROL.terminals()
    assert {net for net, _, _ in found} == set(INPUTS + OUTPUTS + ["VDD", "VSS"])
    assert {side for _, side, _ in found} == {"bottom"}


def test_gates_of_unequal_height_fail():
    from rangetrim.primitives import Inverter, Nand2

    # a wider NMOS makes a taller cell
    odd = Control(Inverter(), Inverter(l=1.5, cell="rt_inv_slow"), Nand2(wn=2.0, cell="rt_nand2_tall"))
    with pytest.raises(RuleError, match="differ in height"):
        odd.draw(new_layout())


def test_gate_with_wrong_ports_fails():
    from rangetrim.primitives import Inverter

    with pytest.raises(RuleError, match="nand must have ports"):
        Control(Inverter(), Inverter(l=1.5), Inverter())


def test_control_is_one_row_in_one_ring_beside_the_switch_row(drawn):
    layout, tile = drawn
    control = layout.cell(CONTROL.name)
    where = {}
    for instance in tile.each_inst():
        where[instance.cell.name] = instance.bbox()
    assert where[CONTROL.name].left < where[DAC8.switches.name].right
    loops = [polygon for polygon in region(control, "tap").each() if polygon.holes()]
    assert len(loops) == 1


def test_tile_needs_a_follower_buffer():
    with pytest.raises(RuleError, match="buffer must have ports"):
        Dac8(DAC8.caps, DAC8.switches, DAC8.ratio, DAC8.offset, DAC8.caps, DAC8.control)


def test_nothing_above_met4(tile):
    assert region(tile, "met5").is_empty()


def test_c2_is_labelled_nowhere_at_the_top(tile):
    """C2, C1 and BI stay inner nets of the tile; only the ports are labelled."""
    texts = [t.text.string for t in tile.shapes(tile.layout().layer(70, 5)).each(db.Shapes.STexts)]
    texts += [t.text.string for t in tile.shapes(tile.layout().layer(71, 5)).each(db.Shapes.STexts)]
    assert not {"C1", "C2", "BI"} & set(texts)
