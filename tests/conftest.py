import pytest
import klayout.db as db

from rangetrim.draw import layer, new_layout


def pytest_configure(config):
    config.addinivalue_line("markers", "simulates: runs a bench of the extracted tile through signoff sim")


@pytest.fixture
def layout():
    return new_layout()


def region(cell, name):
    return db.Region(cell.begin_shapes_rec(layer(cell.layout(), name))).merged()


def assert_tracks_are_pins(cell, tracks):
    """Every track is a met2 pin inside the cell, and no other met2 is drawn."""
    from rangetrim.draw import ports

    found = ports(cell)
    bbox = cell.bbox()
    for net, (x0, y0, x1, y1) in tracks.items():
        box = db.Box(round(x0 * 1000), round(y0 * 1000), round(x1 * 1000), round(y1 * 1000))
        assert bbox.contains(box.p1) and bbox.contains(box.p2)
        assert ("met2", box) in found[net]
    # nothing else on met2, so a strap can land anywhere along a track
    assert (region(cell, "met2") ^ db.Region([b for net in tracks for m, b in found[net] if m == "met2"])).is_empty()
    return found


RAMP = """* {title}, charged at 1 V/us
{header}
{netlist}
{instance}
vramp top 0 pwl(0 0 1u 1)
.control
tran 10n 1u
meas tran current avg i(vramp) from=0.2u to=0.8u
setplot new
let c = -tran1.current / 1e6
write result.raw c
.endc
.end
"""


def ramp_capacitance(folder, title, netlist, instance):
    """Capacitance in F from node top to ground at tt, from the current of a 1 V/us ramp."""
    from rangetrim.spice import corners, header, run

    deck = RAMP.format(title=title, header=header(corners()["tt"]), netlist=netlist, instance=instance)
    return run(deck, folder, ["c"])["c"]
