import klayout.db as db
import pytest

from conftest import assert_tracks_are_pins, region
from rangetrim import simulation
from rangetrim.primitives import Inverter, Latch, Nand2
from rangetrim.primitives.gates import TRACK_END
from rangetrim.spice import bench, corners, header
from rangetrim.tech import RuleError, rule

KINDS = [Inverter, Nand2]
SIGNALS = {Inverter: {"A", "Y"}, Nand2: {"A", "B", "Y"}}
DEVICES = {Inverter: 2, Nand2: 4}
ABOVE_MET2 = ("via2", "met3", "via3", "met4", "via4", "met5", "capm")


@pytest.fixture
def drawn(layout):
    return lambda block: block.draw(layout)


@pytest.mark.parametrize("kind", KINDS)
@pytest.mark.parametrize("field, past, inside, message", [
    ("wn", 0.415, 0.42, r"wn = 0.415 um breaks difftap\.2"),
    ("wp", 0.415, 0.42, r"wp = 0.415 um breaks difftap\.2"),
    ("l", 0.145, 0.15, r"l = 0.145 um breaks poly\.1a"),
    ("l", 0.1525, 0.155, r"l = 0.1525 um is off the 0.005 um grid"),
    ("wn", 0.4225, 0.425, r"wn = 0.4225 um is off the 0.005 um grid"),
])
def test_rules_at_their_limits(kind, field, past, inside, message):
    kind(**{field: inside})
    with pytest.raises(RuleError, match=message):
        kind(**{field: past})


@pytest.mark.parametrize("kind", KINDS)
@pytest.mark.parametrize("arguments, message", [
    ({"wn": None}, "wn is missing"),
    ({"l": None}, "l is missing"),
    ({"cell": None}, "cell is missing"),
    ({"wp": "0.84"}, "wp must be a number"),
    ({"wn": float("nan")}, "wn must be finite"),
    ({"cell": "rt inv"}, "cell must be a net name"),
    ({"kit": "nokit"}, "unknown kit 'nokit'"),
])
def test_garbled_parameters(kind, arguments, message):
    with pytest.raises(RuleError, match=message):
        kind(**arguments)


@pytest.mark.parametrize("kind", KINDS)
def test_netlist(kind):
    block = kind()
    lines = block.spice().splitlines()
    assert lines[0] == f".subckt {block.cell} {' '.join(block.ports())}"
    devices = lines[1:-1]
    assert len(devices) == DEVICES[kind]
    for line in devices:
        name, drain, gate, source, body, model, w, l = line.split()
        assert " m=" not in line
        expected = (block.wn, "VSS") if model == "sky130_fd_pr__nfet_01v8" else (block.wp, "VDD")
        assert (w, l, body) == (f"w={expected[0]:g}", f"l={block.l:g}", expected[1])
    nets = {net for line in devices for net in line.split()[1:5]}
    assert set(block.ports()) <= nets


def test_pfets_are_long_enough_to_stop_leaking():
    for block in (Inverter(), Nand2()):
        assert all("l=0.25" in line for line in block.spice().splitlines() if "pfet" in line)


@pytest.mark.parametrize("block", [Inverter(), Nand2(), Inverter(l=1.0), Nand2(wn=0.84, wp=1.0, l=0.5)])
def test_tracks_are_the_pins(block, drawn):
    cell = drawn(block)
    tracks = block.tracks()
    assert set(tracks) == SIGNALS[type(block)]
    found = assert_tracks_are_pins(cell, tracks)
    width = cell.bbox().width() / 1000
    for net, (x0, y0, x1, y1) in tracks.items():
        assert round(y1 - y0, 3) == 0.4
        assert (x0, x1) == (TRACK_END, round(width - TRACK_END, 3))
    for net, box in block.rails().items():
        assert found[net] == [("met1", db.Box(*(round(value * 1000) for value in box)))]


def test_cell_is_its_bounding_box_and_wide_enough_for_a_column_a_track(drawn):
    for block in (Inverter(), Nand2(), Inverter(l=1.0), Inverter(l=2.0)):
        box = drawn(block).bbox()
        width, height = block.size()
        assert (box.left, box.bottom) == (0, 0)
        assert (box.width(), box.height()) == (round(width * 1000), round(height * 1000))
        assert width >= 0.7 * len(block.slots())


def test_heights_and_rails_agree(drawn):
    blocks = [Inverter(), Nand2(), Inverter(l=2.0), Inverter(l=1.0)]
    assert len({block.size()[1] for block in blocks}) == 1
    rails = [block.rails() for block in blocks]
    for net in ("VSS", "VDD"):
        assert len({(rail[net][1], rail[net][3]) for rail in rails}) == 1
    for block in blocks:
        assert block.rails()["VSS"][::2] == (0.0, block.size()[0])
        assert block.rails()["VSS"][3] < block.rails()["VDD"][1]


@pytest.mark.parametrize("wn, wp", [(0.42, 1.0), (1.0, 0.42)])
def test_height_follows_both_devices(wn, wp):
    heights = {kind(wn=wn, wp=wp).size()[1] for kind in KINDS}
    assert len(heights) == 1
    assert heights != {Inverter(wn=0.42, wp=0.42).size()[1]}


def test_abutting_cells_share_rails_wells_and_implants(layout):
    row = layout.create_cell("row")
    x = 0
    for block in (Inverter(cell="a"), Nand2(cell="b"), Inverter(l=1.0, cell="c"), Nand2(cell="d")):
        cell = block.draw(layout)
        row.insert(db.CellInstArray(cell.cell_index(), db.Trans(x, 0)))
        x += cell.bbox().width()
    for name in ("met1", "li1"):
        rail = region(row, name).interacting(db.Region(db.Box(0, 300, 1, 400)))
        assert rail.bbox().width() == x, name
    for name in ("nwell", "nsdm", "psdm"):
        assert region(row, name).count() == region(row.layout().cell("a"), name).count(), name
    assert region(row, "met2").space_check(round(rule("m2.2") * 1000)).is_empty()
    assert region(row, "tap").space_check(round(rule("difftap.3") * 1000)).is_empty()


@pytest.mark.parametrize("block", [Inverter(), Nand2(), Inverter(l=1.0)])
def test_nothing_above_met2(block, drawn):
    cell = drawn(block)
    for name in ABOVE_MET2:
        assert region(cell, name).is_empty(), name


def test_taps_tie_the_well_and_the_substrate(drawn):
    block = Nand2()
    cell = drawn(block)
    taps = region(cell, "tap")
    well = region(cell, "nwell")
    assert taps.count() == 2
    assert (taps & well).count() == 1
    gates = region(cell, "diff") & region(cell, "poly")
    assert gates.count() == DEVICES[Nand2]


def test_lef_lists_every_port():
    block = Nand2()
    lef = block.lef()
    for net in block.ports():
        assert f"  PIN {net}\n" in lef


TRUTH = """* {cell} truth table
{header}
{netlist}
vdd vdd 0 1.8
vlow low 0 0
vhigh high 0 1.8
{instances}
.control
op
{prints}
.endc
.end
"""


def truth_table(tmp_path, block, inputs):
    rows = []
    for k, levels in enumerate(inputs):
        nets = [{0: "low", 1: "high"}[level] for level in levels]
        rows.append(f"x{k} {' '.join(nets)} y{k} vdd 0 {block.cell}")
    prints = "\n".join(f"let out{k} = v(y{k})\necho \"out{k} = $&out{k}\"" for k in range(len(inputs)))
    deck = TRUTH.format(cell=block.cell, header=header(corners()["tt"]), netlist=block.spice(),
                        instances="\n".join(rows), prints=prints)
    measured = bench(deck, tmp_path, [f"out{k}" for k in range(len(inputs))])
    return [measured[f"out{k}"] for k in range(len(inputs))]


def test_inverter_truth_table(tmp_path):
    low, high = truth_table(tmp_path / "inv", Inverter(), [(0,), (1,)])
    assert low == pytest.approx(1.8, abs=0.01)
    assert high == pytest.approx(0.0, abs=0.01)


def test_nand2_truth_table(tmp_path):
    outputs = truth_table(tmp_path / "nand2", Nand2(), [(0, 0), (0, 1), (1, 0), (1, 1)])
    assert outputs[:3] == pytest.approx([1.8] * 3, abs=0.01)
    assert outputs[3] == pytest.approx(0.0, abs=0.01)


def test_latch_is_four_nands_with_its_inner_nets_named_after_the_tag():
    gates = Latch(Nand2()).gates("LX", "d", "g", "q", "qb")
    assert [tag for tag, _, _ in gates] == ["LXA", "LXB", "LXC", "LXD"]
    assert all(gate == Nand2() for _, gate, _ in gates)
    outputs = [mapping["Y"] for _, _, mapping in gates]
    assert outputs == ["LXS", "LXR", "q", "qb"]


# G high to 40 ns and from 100 to 140 ns; D toggles 10 ns after G falls, so the hold is never at stake
LATCH = """* four-nand latch transparent, then holding 1 and 0 while D toggles
{header}
{netlist}
.subckt latch D G Q QB VDD VSS
{devices}
.ends latch
vdd vdd 0 1.8
vd d 0 pwl(0 1.8 20n 1.8 21n 0 30n 0 31n 1.8 50n 1.8 51n 0 70n 0 71n 1.8 90n 1.8 91n 0 150n 0 151n 1.8 170n 1.8
+ 171n 0 190n 0 191n 1.8)
vg g 0 pwl(0 1.8 40n 1.8 41n 0 100n 0 101n 1.8 140n 1.8 141n 0)
x0 d g q qb vdd 0 latch
cq q 0 5f
cqb qb 0 5f
{options}
.control
{tran}
{prints}
.endc
.end
"""
CHECKS = {18: 1, 28: 0, 38: 1, 60: 1, 80: 1, 98: 1, 120: 0, 160: 0, 180: 0, 199: 0}


def test_latch_follows_and_holds(tmp_path):
    nand = Nand2()
    devices = [f"X{tag} {mapping['A']} {mapping['B']} {mapping['Y']} VDD VSS {nand.cell}"
               for tag, _, mapping in Latch(nand).gates("L", "D", "G", "Q", "QB")]
    prints = []
    for at in CHECKS:
        prints += [f"meas tran q{at} find v(q) at={at}n", f"meas tran qb{at} find v(qb) at={at}n",
                   f"echo \"level_q{at} = $&q{at}\"", f"echo \"level_qb{at} = $&qb{at}\""]
    deck = LATCH.format(header=header(corners()["tt"]), netlist=nand.spice(), devices="\n".join(devices),
                        prints="\n".join(prints), options=simulation.options_line(), tran=simulation.tran(200e-9))
    names = [f"level_{node}{at}" for at in CHECKS for node in ("q", "qb")]
    measured = bench(deck, tmp_path / "latch", names)
    for at, level in CHECKS.items():
        assert measured[f"level_q{at}"] == pytest.approx(1.8 * level, abs=0.02), at
        assert measured[f"level_qb{at}"] == pytest.approx(1.8 * (1 - level), abs=0.02), at


@pytest.mark.parametrize("length, stretched", [(1.075, 1.08), (1.08, 1.08), (0.59, 0.66), (1.0, 1.0)])
def test_ring_sides_are_stretched_off_the_corner_mcons(length, stretched):
    from rangetrim.primitives.logic import fitted

    # with 0.25 um added, 1.075 leaves 0.065 um over whole contact pitches of 0.42 um and 1.08 leaves 0.07 um
    assert fitted(length) == stretched
