import subprocess
import sys

import klayout.db as db
import pytest

from rangetrim.cells import BUFFER, CONTROL, SWITCH
from rangetrim.draw import box, layer, new_layout, rect
from rangetrim.primitives import GuardRing, Mos
from rangetrim.rings import RingError, check, main


def write(tmp_path, draw, name="rt_probe"):
    layout = new_layout()
    cell = layout.create_cell(name)
    draw(cell)
    path = tmp_path / f"{name}.gds"
    layout.write(str(path))
    return path


def device(cell, x, y, kind="nfet"):
    layout = cell.layout()
    mos = Mos(kind, 0.42)
    sub = layout.cell(mos.name) if layout.has_cell(mos.name) else mos.draw(layout)
    cell.insert(db.CellInstArray(sub.cell_index(), db.Trans(round(x * 1000), round(y * 1000))))


def cut(cell, name, x0, y0, x1, y1):
    shapes = cell.shapes(layer(cell.layout(), name))
    kept = db.Region(shapes) - db.Region(box(x0, y0, x1, y1))
    shapes.clear()
    shapes.insert(kept)


def ringed(cell, x=0.0, kind="p"):
    """A ring around the box (x, 0, x + 3, 3) with one device in it."""
    GuardRing(kind, (x, 0.0, x + 3.0, 3.0)).draw_into(cell)
    device(cell, x + 1.0, 1.0, "nfet" if kind == "p" else "pfet")


def run(capsys, *argv):
    code = main([str(item) for item in argv])
    captured = capsys.readouterr()
    return code, captured.out.splitlines(), captured.err


def test_closed_ring_around_a_device_passes(tmp_path, capsys):
    code, lines, _ = run(capsys, write(tmp_path, ringed))
    assert code == 0
    assert lines == ["rt_probe: p ring rt_probe at (-0.410, -0.410, 3.410, 3.410): ring closed"]


def test_n_ring_around_a_pfet_passes(tmp_path, capsys):
    code, lines, _ = run(capsys, write(tmp_path, lambda cell: ringed(cell, kind="n")))
    assert code == 0
    assert lines == ["rt_probe: n ring rt_probe at (-0.410, -0.410, 3.410, 3.410): ring closed"]


def test_the_command_runs_from_the_shell(tmp_path):
    done = subprocess.run([sys.executable, "-m", "rangetrim.rings", str(write(tmp_path, ringed))],
                          capture_output=True, text=True)
    assert done.returncode == 0
    assert done.stdout.endswith("ring closed\n")


# breaks of one grid step across the left side
@pytest.mark.parametrize("name, reason", [
    ("tap", "tap broken at -0.205, 1.502"),
    ("li1", "li1 broken at -0.205, 1.502"),
    ("met1", "met1 broken at -0.205, 1.502"),
])
def test_break_of_one_grid_step_opens_the_ring(tmp_path, capsys, name, reason):
    def draw(cell):
        ringed(cell)
        cut(cell, name, -0.5, 1.5, 0.0, 1.505)

    code, lines, _ = run(capsys, write(tmp_path, draw))
    assert code == 1
    assert lines[0].endswith(f"ring open: {reason}")
    assert not any("ring closed" in line for line in lines)


def test_wide_break_is_reported_without_a_place(tmp_path, capsys):
    def draw(cell):
        ringed(cell)
        cut(cell, "met1", -0.5, 1.0, 0.0, 2.0)

    code, lines, _ = run(capsys, write(tmp_path, draw))
    assert code == 1
    assert lines[0].endswith("ring open: met1 does not go around the ring")


def test_side_without_contacts_opens_the_ring(tmp_path, capsys):
    def draw(cell):
        ringed(cell)
        cut(cell, "mcon", 0.0, 3.0, 3.0, 3.41)

    code, lines, _ = run(capsys, write(tmp_path, draw))
    assert code == 1
    assert lines[0].endswith("ring open: no mcon on the top side")


def test_tap_without_its_implant_opens_the_ring(tmp_path, capsys):
    def draw(cell):
        ringed(cell)
        cut(cell, "psdm", -1.0, -1.0, 0.0, 4.0)

    code, lines, _ = run(capsys, write(tmp_path, draw))
    assert code == 1
    assert lines[0].endswith("ring open: tap outside nwell not all under psdm")


@pytest.mark.parametrize("broken", [0, 1])
def test_two_rings_name_the_open_one(tmp_path, capsys, broken):
    def draw(cell):
        ringed(cell, 0.0)
        ringed(cell, 5.0)
        left = 5.0 * broken
        cut(cell, "tap", left - 0.5, 1.5, left, 1.505)

    code, lines, _ = run(capsys, write(tmp_path, draw))
    assert code == 1
    rings = [line for line in lines if " ring " in line]
    assert len(rings) == 2
    assert rings[broken].startswith(f"rt_probe: p ring rt_probe at ({5 * broken - 0.41:.3f}, ")
    assert "ring open: tap broken" in rings[broken]
    assert rings[1 - broken].endswith("ring closed")
    assert any("not inside any closed ring" in line for line in lines)


def test_ring_beside_its_device_fails(tmp_path, capsys):
    def draw(cell):
        GuardRing("p", (0.0, 0.0, 3.0, 3.0)).draw_into(cell)
        device(cell, 5.0, 1.0)

    code, lines, _ = run(capsys, write(tmp_path, draw))
    assert code == 1
    assert lines[0].endswith("ring open: encloses no device")
    assert lines[1].startswith("rt_probe: device at 5.")
    assert lines[1].endswith("not inside any closed ring")


def test_device_outside_a_closed_ring_fails(tmp_path, capsys):
    def draw(cell):
        ringed(cell)
        device(cell, 5.0, 1.0)

    code, lines, _ = run(capsys, write(tmp_path, draw))
    assert code == 1
    assert lines[0].endswith("ring closed")
    assert len(lines) == 2 and "not inside any closed ring" in lines[1]


@pytest.mark.parametrize("outside", [False, True])
def test_poly_resistor_is_a_device(tmp_path, capsys, outside):
    def draw(cell):
        GuardRing("p", (0.0, 0.0, 3.0, 3.0)).draw_into(cell)
        left = 5.0 if outside else 1.0
        rect(cell, "poly", left, 1.0, left + 0.35, 2.0)
        rect(cell, "polyres", left, 1.2, left + 0.35, 1.8)

    code, lines, _ = run(capsys, write(tmp_path, draw))
    assert code == (1 if outside else 0)
    assert lines[0].endswith("ring open: encloses no device" if outside else "ring closed")
    assert lines[1:] == (["rt_probe: device at 5.175, 1.500: not inside any closed ring"] if outside else [])


def test_ring_around_a_ring_guards_it(tmp_path, capsys):
    def draw(cell):
        GuardRing("p", (0.0, 0.0, 5.0, 5.0)).draw_into(cell)
        GuardRing("n", (1.0, 1.0, 4.0, 4.0)).draw_into(cell)
        device(cell, 2.0, 2.0, "pfet")

    code, lines, _ = run(capsys, write(tmp_path, draw))
    assert code == 0
    assert [line.split(" at ")[0] for line in lines] == ["rt_probe: p ring rt_probe", "rt_probe: n ring rt_probe"]
    assert all(line.endswith("ring closed") for line in lines)


# the right side of the first ring is the left side of the second
@pytest.mark.parametrize("broken", [None, 0, 1])
def test_rings_sharing_a_side_are_judged_apart(tmp_path, capsys, broken):
    def draw(cell):
        ringed(cell, 0.0)
        ringed(cell, 3.41)
        if broken is not None:
            left = -0.41 if broken == 0 else 6.41
            cut(cell, "met1", left, 1.5, left + 0.41, 1.505)

    code, lines, _ = run(capsys, write(tmp_path, draw))
    assert code == (0 if broken is None else 1)
    shared = "(one of 2 rings on one tap)"
    assert lines[0].startswith(f"rt_probe: p ring rt_probe at (-0.410, -0.410, 3.410, 3.410) {shared}")
    assert lines[1].startswith(f"rt_probe: p ring rt_probe at (3.000, -0.410, 6.820, 3.410) {shared}")
    for index in (0, 1):
        if index == broken:
            assert "ring open: met1 broken at" in lines[index]
        else:
            assert lines[index].endswith("ring closed")


def test_missing_file_fails(tmp_path, capsys):
    code, lines, error = run(capsys, tmp_path / "absent.gds")
    assert code == 1 and lines == []
    assert "no such GDS file" in error


def test_garbled_file_fails(tmp_path, capsys):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x13\x37not a layout\x00\xff")
    code, lines, error = run(capsys, path)
    assert code == 1 and lines == []
    assert "not a GDS file" in error


def test_truncated_file_fails(tmp_path, capsys):
    whole = write(tmp_path, ringed).read_bytes()
    path = tmp_path / "truncated.gds"
    path.write_bytes(whole[:len(whole) // 2])
    code, lines, error = run(capsys, path)
    assert code == 1 and lines == []
    assert "unreadable GDS" in error


def test_cell_without_tap_fails(tmp_path, capsys):
    code, lines, error = run(capsys, write(tmp_path, lambda cell: device(cell, 0.0, 0.0)))
    assert code == 1 and lines == []
    assert "rt_probe has no tap" in error


def test_wrong_cell_name_fails(tmp_path, capsys):
    path = write(tmp_path, ringed)
    code, _, error = run(capsys, path, "--cell", "rt_absent")
    assert code == 1
    assert "no cell 'rt_absent'" in error
    assert run(capsys, path, "--cell", "rt_probe")[0] == 0


def test_two_top_cells_need_a_name(tmp_path, capsys):
    def draw(cell):
        ringed(cell)
        rect(cell.layout().create_cell("rt_other"), "met1", 0, 0, 1, 1)

    code, _, error = run(capsys, write(tmp_path, draw))
    assert code == 1
    assert "2 top cells" in error


def test_one_bad_file_fails_the_run(tmp_path, capsys):
    good = write(tmp_path, ringed)
    for order in ([good, tmp_path / "absent.gds"], [tmp_path / "absent.gds", good]):
        code, lines, _ = run(capsys, *order)
        assert code == 1
        assert lines[-1].endswith("ring closed")


@pytest.mark.parametrize("primitive, count", [(SWITCH, 2), (BUFFER, 6)])
def test_every_ring_of_the_built_cells_is_closed(tmp_path, primitive, count):
    layout = new_layout()
    primitive.draw(layout)
    path = tmp_path / f"{primitive.name}.gds"
    layout.write(str(path))
    lines = []
    assert check(path, out=lines.append)
    assert len(lines) == count
    assert all(line.endswith("ring closed") for line in lines)


def tied(cell, x=0.0, inside=True):
    """A ring with a device in it and a bare n-tap strip in its own n-well, inside the ring or beside it."""
    ringed(cell, x)
    left = x + 1.0 if inside else x + 4.0
    rect(cell, "nwell", left, 2.0, left + 1.5, 2.9)
    rect(cell, "tap", left + 0.2, 2.2, left + 1.3, 2.7)
    rect(cell, "nsdm", left + 0.1, 2.1, left + 1.4, 2.8)


def test_tie_inside_a_closed_ring_passes(tmp_path, capsys):
    code, lines, _ = run(capsys, write(tmp_path, tied))
    assert code == 0
    assert lines[0] == "rt_probe: p ring rt_probe at (-0.410, -0.410, 3.410, 3.410): ring closed"
    assert lines[1] == "rt_probe: n tie rt_probe at (1.200, 2.200, 2.300, 2.700): inside a closed ring"


def test_tie_outside_every_ring_fails(tmp_path, capsys):
    code, lines, _ = run(capsys, write(tmp_path, lambda cell: tied(cell, inside=False)))
    assert code == 1
    assert lines[-1] == "rt_probe: n ring rt_probe at (4.200, 2.200, 5.300, 2.700): ring open: tap is not a loop"


def test_tie_inside_an_opened_ring_fails(tmp_path, capsys):
    def opened(cell):
        tied(cell)
        for name in ("tap", "li1", "met1"):
            cut(cell, name, -0.5, 1.4, 0.1, 1.45)

    code, lines, _ = run(capsys, write(tmp_path, opened))
    assert code == 1
    assert any(line.endswith("ring open: tap is not a loop") and " n ring " in line for line in lines)


def test_every_ring_and_tie_of_the_control_is_closed(tmp_path):
    layout = new_layout()
    CONTROL.draw(layout)
    path = tmp_path / f"{CONTROL.name}.gds"
    layout.write(str(path))
    lines = []
    assert check(path, out=lines.append)
    rings = [line for line in lines if " ring " in line]
    ties = [line for line in lines if " tie " in line]
    assert len(rings) == 1 and rings[0].endswith("ring closed")
    assert len(ties) == len(CONTROL.gates())


def test_check_raises_on_a_missing_file(tmp_path):
    with pytest.raises(RingError, match="no such GDS file"):
        check(tmp_path / "absent.gds")


def slotted(slot):
    """A pfet in an n ring whose left side is cut by a slot of the given height, inside a closed p ring."""
    def draw(cell):
        GuardRing("p", (0.0, 0.0, 5.0, 5.0)).draw_into(cell)
        GuardRing("n", (1.0, 1.0, 4.0, 4.0)).draw_into(cell)
        device(cell, 2.0, 2.0, "pfet")
        for name in ("tap", "li1", "met1"):
            cut(cell, name, 0.5, 1.9, 1.1, round(1.9 + slot, 3))
    return draw


def test_slotted_ring_inside_a_closed_ring_is_open(tmp_path):
    done = subprocess.run([sys.executable, "-m", "rangetrim.rings", str(write(tmp_path, slotted(1.2)))],
                          capture_output=True, text=True)
    assert done.returncode == 1
    assert done.stdout.splitlines() == [
        "rt_probe: p ring rt_probe at (-0.410, -0.410, 5.410, 5.410): ring closed",
        "rt_probe: n ring rt_probe at (0.590, 0.590, 4.410, 4.410): "
        "ring open: tap does not go around the device at 2.385, 2.210",
    ]


# 0.5 um is the widest break that closing by REACH bridges, so the narrower slot is located
@pytest.mark.parametrize("slot, reason", [
    (0.5, "tap broken at 0.795, 2.150"),
    (0.505, "tap does not go around the device at 2.385, 2.210"),
])
def test_slot_either_side_of_the_bridged_width_opens_the_ring(tmp_path, capsys, slot, reason):
    code, lines, _ = run(capsys, write(tmp_path, slotted(slot)))
    assert code == 1
    assert lines[1] == f"rt_probe: n ring rt_probe at (0.590, 0.590, 4.410, 4.410): ring open: {reason}"
    assert not any(" tie " in line for line in lines)


def cornered(top):
    """A p-tap L in the corner of a closed ring, its upright arm ending at top, below and left of an nfet."""
    def draw(cell):
        GuardRing("p", (0.0, 0.0, 5.0, 5.0)).draw_into(cell)
        device(cell, 2.0, 2.0)
        for left, bottom, right, upper in ((1.0, 1.0, 3.0, 1.41), (1.0, 1.0, 1.41, top)):
            rect(cell, "tap", left, bottom, right, upper)
            rect(cell, "psdm", left - 0.125, bottom - 0.125, right + 0.125, upper + 0.125)
    return draw


# the nfet gate spans 2.000 to 2.420 um in y
@pytest.mark.parametrize("top, code, line", [
    (2.415, 0, "p tie rt_probe at (1.000, 1.000, 3.000, 2.415): inside a closed ring"),
    (2.42, 1, "p ring rt_probe at (1.000, 1.000, 3.000, 2.420): "
              "ring open: tap does not go around the device at 2.385, 2.210"),
])
def test_tie_is_a_ring_once_its_box_holds_a_device(tmp_path, capsys, top, code, line):
    lines = run(capsys, write(tmp_path, cornered(top)))
    assert lines[0] == code
    assert lines[1] == ["rt_probe: p ring rt_probe at (-0.410, -0.410, 5.410, 5.410): ring closed",
                        f"rt_probe: {line}"]


def test_tie_around_a_closed_ring_stays_a_tie(tmp_path, capsys):
    def draw(cell):
        GuardRing("p", (0.0, 0.0, 8.0, 8.0)).draw_into(cell)
        GuardRing("n", (3.0, 3.0, 6.0, 6.0)).draw_into(cell)
        device(cell, 4.0, 4.0, "pfet")
        for left, bottom, right, upper in ((1.0, 1.0, 7.0, 1.41), (1.0, 1.0, 1.41, 7.0)):
            rect(cell, "tap", left, bottom, right, upper)
            rect(cell, "psdm", left - 0.125, bottom - 0.125, right + 0.125, upper + 0.125)

    code, lines, _ = run(capsys, write(tmp_path, draw))
    assert code == 0
    assert lines == ["rt_probe: p ring rt_probe at (-0.410, -0.410, 8.410, 8.410): ring closed",
                     "rt_probe: p tie rt_probe at (1.000, 1.000, 7.000, 7.000): inside a closed ring",
                     "rt_probe: n ring rt_probe at (2.590, 2.590, 6.410, 6.410): ring closed"]


def test_slotted_ring_sharing_a_side_is_open(tmp_path, capsys):
    def draw(cell):
        GuardRing("p", (-1.0, -1.0, 7.8, 4.0)).draw_into(cell)
        ringed(cell, 0.0)
        ringed(cell, 3.41)
        for name in ("tap", "li1", "met1"):
            cut(cell, name, 6.3, 0.9, 6.9, 2.1)

    code, lines, _ = run(capsys, write(tmp_path, draw))
    assert code == 1
    assert "rt_probe: p ring rt_probe at (-0.410, -0.410, 6.820, 3.410): " \
           "ring open: tap does not go around the device at 4.795, 1.210" in lines
