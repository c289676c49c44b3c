import klayout.db as db
import pytest

from rangetrim.draw import new_layout, pin
from rangetrim.route import BUS, DROP, LEAST, PITCH, Channel, End, edge_terminals
from rangetrim.tech import RuleError

from conftest import region


def stub(net, x, side, width=DROP):
    """A met3 terminal 0.4 um wide on the edge of a row below (y 0) or above (y 10) the channel."""
    if side == "below":
        return End(net, "met3", (x, -1.0, round(x + width, 3), 0.0), "below", 0.0)
    return End(net, "met3", (x, 10.0, round(x + width, 3), 11.0), "above", 10.0)


def planned(*ends, **options):
    channel = Channel("test", **options)
    for end in ends:
        channel.add(end)
    return channel, channel.plan()


def test_two_terminals_get_one_bus():
    channel, tracks = planned(stub("A", 0.0, "below"), stub("A", 5.0, "above"))
    assert tracks == 1
    assert channel.tracks["A"] == (0, 0.0, 5.0 + DROP)


def test_single_terminal_without_pin_fails():
    with pytest.raises(RuleError, match="single terminal"):
        planned(stub("A", 0.0, "below"), stub("B", 2.0, "below"), stub("B", 4.0, "below"))


def test_pin_runs_the_bus_to_the_left():
    channel, _ = planned(stub("A", 5.0, "below"), pins=["A"], left=0.0)
    assert channel.tracks["A"][1] == 0.0


def test_two_fixed_terminals_in_one_column_on_one_side_fail():
    with pytest.raises(RuleError, match="no free column"):
        planned(stub("A", 0.0, "below"), stub("A", 3.0, "above"), stub("B", 0.2, "below"), stub("B", 3.0 + PITCH, "above"))


@pytest.mark.parametrize("order", [0, 1])
def test_shared_column_stacks_the_lower_net_first(order):
    """B comes up from below and A down from above in one column, so B's bus must lie under A's."""
    ends = [stub("A", 0.0, "above"), stub("A", 6.0, "below"), stub("B", 0.0, "below"), stub("B", 3.0, "above")]
    channel, tracks = planned(*(ends if order else ends[::-1]))
    assert channel.tracks["B"][0] < channel.tracks["A"][0]


def test_crossed_columns_cannot_be_stacked():
    """A under B in one column and B under A in another is a cycle, and must be refused, not drawn."""
    with pytest.raises(RuleError):
        planned(stub("A", 0.0, "above"), stub("B", 0.0, "below"), stub("A", 5.0, "below"), stub("B", 5.0, "above"))


def test_columns_keep_the_pitch():
    channel, _ = planned(stub("A", 0.0, "below", 2.0), stub("A", 8.0, "below"), stub("B", 0.0, "below", 2.0),
                         stub("B", 8.0 + PITCH, "below"))
    a, b = (end.spot for end in channel.ends[:1] + channel.ends[2:3])
    assert abs(a - b) >= PITCH - 1e-9


def test_short_bus_keeps_the_least_length():
    channel, _ = planned(stub("A", 0.0, "below"), stub("A", 0.0, "above"))
    _, start, stop = channel.tracks["A"]
    assert stop - start >= LEAST


def test_blocked_path_is_avoided():
    blocked = db.Region(db.Box(0, -3000, 1000, -2000))
    end = End("A", "met2", (0.0, -3.5, 3.0, -3.1), "below", 0.0, blocked=blocked)
    channel, _ = planned(end, stub("A", 6.0, "below"))
    assert end.spot >= 1.0 + 0.3 - 1e-9


def test_drawn_channel_has_buses_and_drops():
    layout = new_layout()
    cell = layout.create_cell("channel")
    channel, _ = planned(stub("A", 0.0, "below"), stub("A", 5.0, "above"), stub("B", 2.0, "below"),
                         stub("B", 7.0, "above"))
    channel.draw(cell, 0.0)
    assert region(cell, "met4").count() == 2
    assert region(cell, "via3").count() == 4
    # A and B overlap along the channel, so they take two tracks
    assert channel.height() == pytest.approx(2 * 0.6 + PITCH + BUS)


def test_edge_terminals(layout):
    cell = layout.create_cell("block")
    pin(cell, "met3", "A", 0.0, 0.0, 0.4, 1.0)
    pin(cell, "met3", "B", 2.0, 4.0, 2.4, 5.0)
    pin(cell, "met3", "C", 1.0, 2.0, 1.4, 3.0)
    found = sorted(edge_terminals(cell))
    assert found == [("A", "bottom", (0.0, 0.0, 0.4, 1.0)), ("B", "top", (2.0, 4.0, 2.4, 5.0))]
