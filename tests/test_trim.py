import re
import shutil
import subprocess

import klayout.db as db
import pytest

from conftest import ramp_capacitance, region
from rangetrim.draw import ports
from rangetrim.primitives import Switch, SwitchBank, TrimArray
from rangetrim.sizing.dac import mim_values
from rangetrim.primitives.trim import (RATIO_UNITS, STEP_LIMIT, RatioSwitch, choose_counts, kit_values,
                                       mim_capacitance, side_for, trim_levels, trim_model)
from rangetrim.sizing import trims
from rangetrim.spice import bench, corners, header
from rangetrim.tech import DBU, RuleError, rule

DAC = (("SH", "VREFH", "C1", "SHE", "SHB"), ("SL", "VREFL", "C1", "SLE", "SLB"), ("SS", "C1", "C2", "SSE", "SSB"),
       ("SR", "VREFL", "C2", "SRE", "SRB"), ("SP", "VREFL", "BI", "SPE", "SPB"), ("SD", "BI", "C2", "SDE", "SDB"))
SWITCHES = SwitchBank(Switch(w=2.0, wp=2.0, l=0.15, cell="rt_switch"), DAC, cell="rt_dac_switches")
RATIO = TrimArray("ratio", 1.0, units=RATIO_UNITS)
BINARY = TrimArray("ratio", 1.0, cell="rt_ratio_binary")
OFFSET = TrimArray("offset", 1.245)
BLOCKS = [SWITCHES, RATIO, BINARY, OFFSET]
ARRAYS = [RATIO, BINARY, OFFSET]
TARGET = 2e-12 / 512
FF = 1e-15


# limits and garbled input

@pytest.mark.parametrize("field, past, inside, message", [
    ("unit", 0.995, 1.0, r"capm\.1"),
    ("bits", 0, 1, "bits must be 1 or more"),
])
def test_limits(field, past, inside, message):
    TrimArray(**{"kind": "ratio", "unit": 1.0, field: inside})
    with pytest.raises(RuleError, match=message):
        TrimArray(**{"kind": "ratio", "unit": 1.0, field: past})


@pytest.mark.parametrize("arguments, message", [
    ({"kind": "level", "unit": 1.0}, "kind must be 'ratio' or 'offset'"),
    ({"kind": "ratio", "unit": None}, "unit is missing"),
    ({"kind": "ratio", "unit": "1"}, "must be a number"),
    ({"kind": "ratio", "unit": 1.0, "bits": 2.0}, "whole number"),
    ({"kind": "ratio", "unit": 1.0, "switch": "rt_switch"}, "switch must be a RatioSwitch for kind 'ratio'"),
    ({"kind": "ratio", "unit": 1.0, "switch": Switch()}, "switch must be a RatioSwitch for kind 'ratio'"),
    ({"kind": "offset", "unit": 1.0, "switch": RatioSwitch()}, "switch must be a Switch for kind 'offset'"),
    ({"kind": "ratio", "unit": 1.0, "cell": "rt_ratio_switch"}, "name of its own switch cell"),
    ({"kind": "offset", "unit": 1.0, "cell": "rt_trim_switch"}, "name of its own switch cell"),
    ({"kind": "offset", "unit": 1.0, "kit": "nokit"}, "unknown kit"),
])
def test_garbled_arrays(arguments, message):
    with pytest.raises(RuleError, match=message):
        TrimArray(**arguments)


@pytest.mark.parametrize("kind", ["ratio", "offset"])
@pytest.mark.parametrize("units, bits, message", [
    ((1, 2, 4, 8), 5, "units must be a tuple of 5 unit counts"),
    ((1, 2, 4, 8, 16, 32), 5, "units must be a tuple of 5 unit counts"),
    ((1, 2, 4), 2, "units must be a tuple of 2 unit counts"),
    ([1, 2, 4, 8, 16], 5, "units must be a tuple"),
    ("12481", 5, "units must be a tuple"),
    ((1, 2, 0, 8, 16), 5, r"units\[2\] must be 1 or more, not 0"),
    ((1, 2, 4, 8, -16), 5, r"units\[4\] must be 1 or more, not -16"),
    ((1, 2.0, 4, 8, 16), 5, r"units\[1\] must be a whole number"),
    ((1, 2, 4.5, 8, 16), 5, r"units\[2\] must be a whole number"),
    ((1, "2", 4, 8, 16), 5, r"units\[1\] must be a whole number"),
    ((True, 2, 4, 8, 16), 5, r"units\[0\] must be a whole number"),
])
def test_garbled_units(kind, units, bits, message):
    with pytest.raises(RuleError, match=message):
        TrimArray(kind, 1.0, bits=bits, units=units)


def test_units_default_to_binary():
    assert TrimArray("ratio", 1.0).units == (1, 2, 4, 8, 16)
    assert TrimArray("offset", 1.245, bits=3).units == (1, 2, 4)
    assert TrimArray("ratio", 1.0, bits=3, units=(1, 1, 1)).units == (1, 1, 1)
    assert TrimArray("ratio", 1.0, units=None).units == (1, 2, 4, 8, 16)


@pytest.mark.parametrize("field, past, inside, message", [
    ("wn", 0.415, 0.42, r"wn = 0.415 um breaks difftap\.2"),
    ("l", 0.145, 0.15, r"l = 0.145 um breaks poly\.1a"),
])
def test_ratio_switch_limits(field, past, inside, message):
    RatioSwitch(**{field: inside})
    with pytest.raises(RuleError, match=message):
        RatioSwitch(**{field: past})


@pytest.mark.parametrize("arguments, message", [
    ({"wn": None}, "wn is missing"),
    ({"wn": "0.42"}, "wn must be a number"),
    ({"cell": "rt ratio"}, "cell must be a net name"),
])
def test_garbled_ratio_switch(arguments, message):
    with pytest.raises(RuleError, match=message):
        RatioSwitch(**arguments)


@pytest.mark.parametrize("entries, message", [
    ((("S0", "C 1", "C2", "E", "EB"),), "A of 'S0' must be a net name"),
    ((("S0", "1C", "C2", "E", "EB"),), "A of 'S0' must be a net name"),
    ((("S0", "C1", "C2", "E", ""),), "ENB of 'S0' must be a net name"),
    ((("S0", "C1", "C2", "E"),), "must be a tuple"),
    ((("S0", "C1", "C2", "E", "EB", "X"),), "must be a tuple"),
    ((["S0", "C1", "C2", "E", "EB"],), "must be a tuple"),
    ((), "entries must be a tuple"),
    ((("S0", "C1", "C2", "E", "EB"), ("S0", "C1", "C3", "F", "FB")), "used twice"),
    ((("S0", "C1", "C1", "E", "EB"),), "two nets each"),
    ((("S0", "C1", "C2", "E", "E"),), "two nets each"),
    ((("S0", "C1", "C2", "E", "EB"), ("S1", "E", "C3", "F", "FB")), "E cannot be both"),
    ((("S0", "C1", "C2", "VSS", "EB"),), "VSS cannot be both"),
])
def test_garbled_entries(entries, message):
    with pytest.raises(RuleError, match=message):
        SwitchBank(Switch(), entries)


def test_missing_switch():
    with pytest.raises(RuleError, match="switch is missing"):
        SwitchBank(None, DAC)
    with pytest.raises(RuleError, match="switch must be a Switch"):
        SwitchBank("rt_switch", DAC)


# netlists

def _lines(block):
    lines = block.spice().splitlines()
    assert lines[0] == f".subckt {block.name} {' '.join(block.ports())}"
    assert all(" m=" not in line for line in lines)
    return lines[1:-1]


def _mains(block):
    """{switch tag: (drain and source nets, NMOS gate, PMOS gate)} of every main device."""
    found = {}
    for line in _lines(block):
        name, drain, gate, source, _, model = line.split()[:6]
        part = re.fullmatch(r"X(\w+)_(N|P)M\d", name)
        if part:
            tag, kind = part.groups()
            sides, gates = found.setdefault(tag, (set(), {}))
            sides |= {drain, source}
            gates[kind] = gate
    return {tag: (sides, gates["N"], gates["P"]) for tag, (sides, gates) in found.items()}


@pytest.mark.parametrize("block, units", [(RATIO, RATIO_UNITS), (BINARY, (1, 2, 4, 8, 16)),
                                          (OFFSET, (1, 2, 4, 8, 16)),
                                          (TrimArray("offset", 1.245, units=(2, 1, 3, 1, 5)), (2, 1, 3, 1, 5))],
                         ids=["ratio", "binary", "offset", "offset-uneven"])
def test_units_per_bit(block, units):
    counts, node = {}, 1 if block.kind == "ratio" else 2
    for line in _lines(block):
        fields = line.split()
        if fields[-3] == "sky130_fd_pr__cap_mim_m3_1":
            assert fields[-2:] == ["w=1", "l=1"] if block.kind == "ratio" else ["w=1.245", "l=1.245"]
            counts[fields[node]] = counts.get(fields[node], 0) + 1
    stem = "T" if block.kind == "ratio" else "B"
    assert counts == {f"{stem}{k}": n for k, n in enumerate(units)}


def test_ratio_ports():
    assert RATIO.ports() == ["C2"] + [f"EN{k}" for k in range(5)] + [f"ENB{k}" for k in range(5)] + ["VSS"]
    assert "VDD" in OFFSET.ports()


@pytest.mark.parametrize("block", [RATIO, BINARY], ids=["ratio", "binary"])
def test_ratio_units_sit_on_vss_and_switch_to_c2(block):
    fets = {}
    for line in _lines(block):
        fields = line.split()
        if "cap_mim" in fields[-3]:
            assert fields[2] == "VSS"
            continue
        name, drain, gate, source, body, model, w, l = fields
        assert (model, w, l, body) == ("sky130_fd_pr__nfet_01v8", "w=0.42", "l=0.15", "VSS")
        fets[name] = (drain, gate, source)
    assert fets == {name: value for k in range(5) for name, value in
                    ((f"XS{k}_N0", (f"T{k}", f"ENB{k}", "VSS")), (f"XS{k}_N1", ("C2", f"EN{k}", f"T{k}")))}


def test_offset_units_sit_on_c2_and_switch_between_references():
    for line in _lines(OFFSET):
        fields = line.split()
        if "cap_mim" in fields[-3]:
            assert fields[1] == "C2"
    mains = _mains(OFFSET)
    for k in range(5):
        assert mains[f"H{k}"] == ({"VREFH", f"B{k}"}, f"EN{k}", f"ENB{k}")
        assert mains[f"L{k}"] == ({"VREFL", f"B{k}"}, f"ENB{k}", f"EN{k}")


def test_dummies_sit_on_the_b_side():
    for line in _lines(OFFSET):
        name, drain, _, source = line.split()[:4]
        if re.fullmatch(r"X\w+_(ND|PD)M\d", name):
            assert drain == source and re.fullmatch(r"B\d", drain)


def test_bank_netlist():
    assert SWITCHES.ports() == ["VREFH", "C1", "VREFL", "C2", "BI", "SHE", "SHB", "SLE", "SLB", "SSE", "SSB", "SRE",
                                "SRB", "SPE", "SPB", "SDE", "SDB", "VDD", "VSS"]
    mains = _mains(SWITCHES)
    for tag, a, b, en, enb in DAC:
        assert mains[tag] == ({a, b}, en, enb)
    assert len(_lines(SWITCHES)) == 6 * len(DAC)


# capacitance

def test_kit_values_at_three_corners():
    assert kit_values() == pytest.approx({"ca": 2.0e-15, "cp": 0.19e-15, "dw": -0.025})
    assert kit_values("low", "low") == pytest.approx({"ca": 1.778e-15, "cp": 0.03e-15, "dw": 0.0205})
    assert kit_values("high", "high") == pytest.approx({"ca": 2.231e-15, "cp": 0.35e-15, "dw": -0.0705})


def test_passive_corner_that_the_kit_lacks():
    with pytest.raises(RuleError, match="no passive corner"):
        kit_values("nom", "low")


def test_offset_unit_is_a_512th_of_2_pf():
    assert side_for(TARGET, **kit_values()) == OFFSET.unit
    assert OFFSET.unit_capacitance(**kit_values()) == pytest.approx(TARGET, rel=0.02)
    assert OFFSET.unit_capacitance() == pytest.approx(TARGET, rel=0.002)


def test_ratio_unit_by_hand():
    # (1 - 0.025)^2 x 2 fF/um2 + 4 x 0.975 um x 0.19 fF/um
    assert RATIO.unit_capacitance() == pytest.approx(1.90125e-15 + 0.741e-15)
    assert mim_capacitance(1.0, 1.0, 2e-15, 0.0, 0.15) == pytest.approx(2.645e-15)


def test_corners_order_the_unit():
    low, nominal, high = (RATIO.unit_capacitance(**kit_values(*pair)) for pair in
                          (("low", "low"), ("nom", "nom"), ("high", "high")))
    assert low < nominal < high


def test_code_capacitance():
    unit = OFFSET.unit_capacitance()
    for k in range(5):
        assert OFFSET.capacitance(1 << k) == pytest.approx(2 ** k * unit)
        assert RATIO.capacitance(1 << k) == pytest.approx(RATIO_UNITS[k] * RATIO.unit_capacitance())
    assert OFFSET.capacitance(31) == pytest.approx(31 * unit)
    assert RATIO.capacitance(0b10101) == pytest.approx(sum(RATIO_UNITS[0::2]) * RATIO.unit_capacitance())
    assert OFFSET.capacitance(0) == 0
    with pytest.raises(RuleError, match="does not fit in 5 bits"):
        OFFSET.capacitance(32)
    with pytest.raises(RuleError, match="0 or more"):
        OFFSET.capacitance(-1)
    with pytest.raises(RuleError, match="whole number"):
        OFFSET.capacitance(1.0)


def test_pitch_takes_the_larger_of_spread_and_rule():
    least = round(BINARY.unit + rule("capm.2a"), 3)
    assert BINARY.pitch(0.0) == pytest.approx(least)
    assert BINARY.pitch(30 * least + 31.0) > least
    # the offset array's units of one bit share a bottom plate, and the bits are kept apart by capm.11
    assert OFFSET.pitch(0.0) == pytest.approx(OFFSET.unit + rule("capm.2a"))
    step = OFFSET.pitch(0.0)
    blocks = OFFSET.blocks(step)
    for (_, _, end), (_, start, _) in zip(blocks, blocks[1:]):
        assert start - end == pytest.approx(rule("capm.11") + rule("capm.3"), abs=0.006)


def test_offset_bits_apart_by_capm11_at_a_wide_pitch():
    # past the rule's room the pitch alone keeps the bits apart
    wide = OFFSET.unit + rule("capm.11") + rule("capm.3") + 0.5
    assert OFFSET.between(wide) == 0.0
    assert OFFSET.between(OFFSET.unit + rule("capm.2a")) > 0


def test_blocks_follow_the_units():
    block = TrimArray("ratio", 1.0, units=(3, 1, 2, 5, 1))
    assert block.blocks(2.0) == [(0, 0.0, 5.0), (1, 6.0, 7.0), (2, 8.0, 11.0), (3, 12.0, 21.0), (4, 22.0, 23.0)]


@pytest.mark.parametrize("units", [RATIO_UNITS, (1, 2, 4, 8, 16), (1, 1, 1, 1, 1), (3, 1, 1, 1, 1)])
def test_every_ratio_riser_stands_on_its_own_bar(units):
    from rangetrim.primitives.trim import CELL_GAP, PATCH
    from rangetrim.primitives.bank import WIRE, size

    block = TrimArray("ratio", 1.0, units=units)
    step, places = block.places()
    width, _ = size(block.switch)
    riser = block.switch.landing()[0]
    assert step >= block.unit + rule("capm.2a")
    for (k, x0, x1), place in zip(block.blocks(step), places):
        assert x0 + PATCH + WIRE / 2 - 1e-9 <= place + riser <= x1 - PATCH - WIRE / 2 + 1e-9
    assert all(b - a >= width + CELL_GAP - 1e-9 for a, b in zip(places, places[1:]))
    if units == (1, 1, 1, 1, 1):
        assert step > block.unit + rule("capm.2a")


def test_offset_unit_against_the_simulated_model(tmp_path):
    """The combined library's cap_mim_m3_1 has no perimeter term, and its own dw."""
    line = next(line for line in _lines(OFFSET) if "cap_mim" in line).split(maxsplit=3)[3]
    simulated = ramp_capacitance(tmp_path, "one offset unit", "", f"xunit top 0 {line}")
    ca, dw = mim_values("nom")
    area_only = mim_capacitance(OFFSET.unit, OFFSET.unit, ca, 0.0, dw)
    assert simulated == pytest.approx(area_only, rel=0.005)
    assert simulated == pytest.approx(TARGET, rel=0.02)


# layout

@pytest.fixture(scope="module")
def drawn():
    from rangetrim.draw import new_layout

    found = {}
    for block in BLOCKS:
        layout = new_layout()
        found[block.name] = (layout, block.draw(layout))
    return found


def _box(values):
    x0, y0, x1, y1 = values
    return db.Box(round(x0 / DBU), round(y0 / DBU), round(x1 / DBU), round(y1 / DBU))


def _control(block):
    if isinstance(block, SwitchBank):
        return {net for entry in block.entries for net in entry[3:]}
    return {port for port in block.ports() if port.startswith("EN")}


def _crowded(cell, side, values):
    """Other met3 within a spacing of the terminal or of its straight way on to the cell's edge."""
    box, bbox = _box(values), cell.bbox()
    space = round(rule("m3.2") / DBU) - 1
    column = db.Box(box.left - space, box.bottom if side == "top" else bbox.bottom, box.right + space,
                    bbox.top if side == "top" else box.top)
    others = region(cell, "met3").not_interacting(db.Region(box))
    return others.interacting(db.Region(column))


@pytest.mark.parametrize("block", BLOCKS, ids=lambda block: block.name)
def test_one_terminal_a_port_on_its_side(block, drawn):
    _, cell = drawn[block.name]
    bbox = cell.bbox()
    assert bbox.left == 0 and bbox.bottom == 0
    terminals = block.terminals()
    assert sorted(net for net, _, _ in terminals) == sorted(block.ports())
    pins = ports(cell)
    for net, side, values in terminals:
        box = _box(values)
        assert side == ("top" if net in _control(block) else "bottom")
        assert box.width() >= 400
        assert (box.top == bbox.top) if side == "top" else (box.bottom == bbox.bottom)
        assert ("met3", box) in pins[net]


@pytest.mark.parametrize("block", BLOCKS, ids=lambda block: block.name)
def test_terminals_have_a_free_way_out(block, drawn):
    _, cell = drawn[block.name]
    for net, side, values in block.terminals():
        assert _crowded(cell, side, values).is_empty(), f"{net} is crowded on its way out"


def test_a_crowded_terminal_is_seen(drawn):
    from rangetrim.draw import rect

    layout, cell = drawn[RATIO.name]
    copy = layout.create_cell("crowded")
    copy.copy_tree(cell)
    _, side, (x0, y0, x1, y1) = RATIO.terminals()[0]
    rect(copy, "met3", x1 + 0.25, y0, x1 + 0.65, y0 + 0.4)
    assert not _crowded(copy, side, (x0, y0, x1, y1)).is_empty()


@pytest.mark.parametrize("block", BLOCKS, ids=lambda block: block.name)
def test_met4_only_on_top_plates_and_no_met5(block, drawn):
    _, cell = drawn[block.name]
    assert region(cell, "met5").is_empty()
    assert region(cell, "met4").not_interacting(region(cell, "capm")).is_empty()


@pytest.mark.parametrize("block", ARRAYS, ids=lambda block: block.name)
def test_drawn_units_in_one_even_row(block, drawn):
    _, cell = drawn[block.name]
    units = sorted((p.bbox() for p in region(cell, "capm").each()), key=lambda box: box.left)
    assert len(units) == sum(block.units)
    side = round(block.unit / DBU)
    assert all(box.width() == box.height() == side and box.bottom == units[0].bottom for box in units)
    assert len({b.left - a.left for a, b in zip(units, units[1:])}) == 1
    vias = region(cell, "via3")
    assert all(not vias.interacting(db.Region(box)).is_empty() for box in units)


@pytest.mark.parametrize("block", BLOCKS, ids=lambda block: block.name)
def test_lef_is_written(block, tmp_path):
    path = tmp_path / f"{block.name}.lef"
    path.write_text(block.lef())
    text = path.read_text()
    assert f"MACRO {block.name}\n" in text
    for port in block.ports():
        pin = text.split(f"  PIN {port}\n")[1].split(f"  END {port}\n")[0]
        assert "LAYER met3 ;" in pin
    assert "LAYER met5" not in text
    assert text.rstrip().endswith("END LIBRARY")


# the ratio switch

def test_ratio_switch_netlist():
    block = RatioSwitch()
    assert block.spice().splitlines() == [
        ".subckt rt_ratio_switch T C2 EN ENB VSS",
        "XN0 T ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15",
        "XN1 C2 EN T VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15",
        ".ends rt_ratio_switch"]


def test_ratio_switch_pins(layout):
    block = RatioSwitch()
    cell = block.draw(layout)
    assert (cell.bbox().left, cell.bbox().bottom) == (0, 0)
    tracks = block.tracks()
    assert set(tracks) == {"C2", "EN", "ENB"}
    found = ports(cell)
    for net, values in tracks.items():
        assert ("met2", _box(values)) in found[net]
    assert found["VSS"] == [("met1", _box(block.rails()["VSS"]))]

    # T has a landing of its own under the diffusion, below every track and clear of them by m2.2
    (metal, landing), = found["T"]
    assert metal == "met2" and landing.width() < 400
    x, y = block.landing()
    assert landing.center() == db.Point(round(x / DBU), round(y / DBU))
    assert all(landing.top + round(rule("m2.2") / DBU) <= _box(values).bottom for values in tracks.values())
    for name in ("via2", "met3", "via3", "met4", "capm", "nwell"):
        assert region(cell, name).is_empty()


# choosing the counts

def _steps(counts, unit, fixed, couplings):
    levels = trim_levels(counts, unit, fixed, couplings)
    return [b - a for a, b in zip(levels, levels[1:])]


def test_levels_by_hand():
    # bit 0 is 1 x 3 + 1, bit 1 is 2 x 3 + 1, and 0.5 joins them while one of the two is set
    assert trim_levels((1, 2), 3.0, (1.0, 1.0), (0.5,)) == [0.0, 4.5, 7.5, 11.0]


def test_model_reads_back_its_levels():
    counts, unit, fixed, couplings = (1, 2, 4, 9, 18), 3.0 * FF, [1.4 * FF, 1.5 * FF, 1.3 * FF, 1.6 * FF, 1.2 * FF], \
        [0.15 * FF, 0.1 * FF, 0.2 * FF, 0.05 * FF]
    levels = [2e-12 + level for level in trim_levels(counts, unit, fixed, couplings)]
    found = trim_model(levels, counts)
    assert found[0] == pytest.approx(unit, rel=1e-9)
    assert found[1] == pytest.approx(fixed, rel=1e-6)
    assert found[2] == pytest.approx(couplings, rel=1e-6)


@pytest.mark.parametrize("unit, fixed, couplings, counts", [
    # no fixed part: binary, with every step one unit
    (2.5 * FF, [0.0] * 5, [0.0] * 4, (1, 2, 4, 8, 16)),
    # 1 fF fixed on a 2.64 fF unit: the carry into bit 2 is 1.64 fF with 4 units and 4.28 fF with 5
    (2.64 * FF, [1.0 * FF] * 5, [0.0] * 4, (1, 2, 4, 9, 18)),
    # a bit 4 heavier by 2.6 fF takes one unit fewer, and a bit 2 lighter by 2.6 fF one more
    (2.64 * FF, [1.0 * FF] * 4 + [3.6 * FF], [0.0] * 4, (1, 2, 4, 9, 17)),
    (2.64 * FF, [1.0 * FF] * 2 + [-1.6 * FF] + [1.0 * FF] * 2, [0.0] * 4, (1, 2, 5, 9, 18)),
])
def test_counts_keep_the_steps_inside(unit, fixed, couplings, counts):
    assert choose_counts(unit, fixed, couplings) == counts
    steps = _steps(counts, unit, fixed, couplings)
    assert 0 < min(steps) and max(steps) < STEP_LIMIT


def test_couplings_are_kept_apart_from_the_bits():
    unit, fixed, couplings = 3.03 * FF, [1.44 * FF] * 5, [0.15 * FF, 0.15 * FF, 0.14 * FF, 0.11 * FF]
    # a bit set alone also brings the couplings to its unset neighbours
    alone = [fixed[k] + sum(couplings[j] for j in (k - 1, k) if 0 <= j < 4) for k in range(5)]
    assert choose_counts(unit, fixed, couplings) == (1, 2, 4, 9, 18)
    assert choose_counts(unit, alone, [0.0] * 4) == (1, 2, 4, 9, 19)
    # read alone, the weights put the step into bit 4 at 3.89 fF with 19 units, where the array steps by 4.77 fF
    assert _steps((1, 2, 4, 9, 19), unit, alone, [0.0] * 4)[15] == pytest.approx(3.89 * FF)
    assert _steps((1, 2, 4, 9, 19), unit, fixed, couplings)[15] == pytest.approx(4.77 * FF)
    assert _steps((1, 2, 4, 9, 18), unit, fixed, couplings)[15] == pytest.approx(1.74 * FF)


def test_equal_margins_take_the_smaller_count():
    # bit 1 steps by 2.5 with the smaller count and by 5 with the next, so both leave 2.5 to a limit
    assert choose_counts(2.5, [0.0, 0.0], [0.0], ceiling=7.5) == (1, 2)
    assert choose_counts(2.5, [0.0, 2.5], [0.0], ceiling=7.5) == (1, 1)


def test_bit_0_at_the_ceiling():
    with pytest.raises(RuleError, match=r"steps by 5e-15 F from code 0"):
        choose_counts(4.0 * FF, [1.0 * FF] * 5, [0.0] * 4)
    assert choose_counts(3.995 * FF, [1.0 * FF] * 5, [0.0] * 4)


def test_no_count_fits():
    # setting bit 0 beside bit 1 always adds 4 + 1.9 fF
    with pytest.raises(RuleError, match=r"the best, \(1, 2\), steps by 5.9e-15 F from code 2"):
        choose_counts(4.0 * FF, [0.0, 0.0], [-1.9 * FF])


@pytest.mark.parametrize("call, message", [
    (lambda: choose_counts(0.0, [0.0] * 5, [0.0] * 4), "must be above 0"),
    (lambda: choose_counts(-1.0, [0.0] * 5, [0.0] * 4), "must be above 0"),
    (lambda: choose_counts("3e-15", [0.0] * 5, [0.0] * 4), "unit must be a number"),
    (lambda: choose_counts(3e-15, [0.0] * 5, [0.0] * 3), "couplings must be a list of 4 numbers"),
    (lambda: choose_counts(3e-15, [0.0, None], [0.0]), r"fixed\[1\] must be a number"),
    (lambda: choose_counts(3e-15, [0.0] * 5, [0.0] * 4, ceiling=0.0), "must be above 0"),
    (lambda: trim_model([0.0] * 31, (1, 2, 4, 8, 16)), "levels must be a list of 32 numbers"),
    (lambda: trim_model([0.0] * 4, (1, 1)), "all equal"),
    (lambda: trim_model([0.0] * 2, (1,)), "two or more"),
    (lambda: trim_model([0.0] * 4, (1, 0)), r"counts\[1\] must be 1 or more"),
    (lambda: trim_model([0.0, float("nan"), 1.0, 2.0], (1, 2)), r"levels\[1\] must be finite"),
    (lambda: trim_levels((), 1.0, [], []), "counts must be a list"),
])
def test_garbled_model_input(call, message):
    with pytest.raises(RuleError, match=message):
        call()


# the ratio steps on the extracted array

def _extracted(block, folder):
    return trims.extracted(block, folder)


def _levels(block, netlist, folder):
    return trims.levels(block, netlist, folder)


@pytest.mark.xfail(strict=True, reason="listed miss: the binary units of the plan leave the step from code 15 to 16 "
                   "at -1.3 fF, because the switch and top-plate node of each bit add about 1.4 fF beside its units")
def test_ratio_steps_on_the_extracted_array(tmp_path):
    levels = _levels(RATIO, _extracted(RATIO, tmp_path), tmp_path)
    steps = [b - a for a, b in zip(levels, levels[1:])]
    assert 0 < min(steps) and max(steps) < STEP_LIMIT


def test_ratio_bits_on_the_extracted_array(tmp_path):
    """The committed bits of the tester's program against the array drawn now, and the steps of binary units: one
    unit and the switch of the bit that turns on, less the switches of the bits that turn off."""
    levels = _levels(RATIO, _extracted(RATIO, tmp_path), tmp_path)
    assert trims.load() == pytest.approx(trims.weights(levels), rel=0.01)
    steps = [b - a for a, b in zip(levels, levels[1:])]
    assert max(steps) < STEP_LIMIT
    unit, fixed, couplings = trim_model(levels, RATIO_UNITS)
    assert trim_levels(RATIO_UNITS, unit, fixed, couplings) == pytest.approx(
        [level - levels[0] for level in levels], abs=0.01 * FF)
    # the unit with its wiring lies above the MIM alone (2.645 fF at tt), and the switch part below one unit
    assert 2.645 * FF < unit < 1.3 * 2.645 * FF
    assert all(0 < part < unit for part in fixed)
    # codes 15 and 16 both have one of bits 3 and 4 set, so their couplings cancel
    assert steps[15] == pytest.approx(unit + fixed[4] - sum(fixed[:4]), abs=0.05 * FF)


@pytest.mark.parametrize("levels", [[1e-15] * 31, [1e-15] * 31 + ["x"], [1e-15] * 32, None])
def test_garbled_ratio_levels_fail(levels):
    with pytest.raises(trims.TrimError):
        trims.weights(levels)


def test_missing_or_garbled_ratio_table_fails(tmp_path):
    with pytest.raises(trims.TrimError, match="missing"):
        trims.load(tmp_path / "none.json")
    (tmp_path / "bad.json").write_text("{")
    with pytest.raises(trims.TrimError, match="not JSON"):
        trims.load(tmp_path / "bad.json")
    (tmp_path / "empty.json").write_text("{}")
    with pytest.raises(trims.TrimError, match="levels_f"):
        trims.load(tmp_path / "empty.json")


def test_weights_by_hand():
    # bit k alone adds 2^k fF and the codes with several bits add their sum
    levels = [1e-14 + sum(2 ** k * 1e-15 for k in range(5) if code >> k & 1) for code in range(32)]
    assert trims.weights(levels) == pytest.approx([2 ** k * 1e-15 for k in range(5)])


LEAK = """* ratio array: DC current out of C2 at {volts} V, ratio codes 0 and 31
{header}
{netlist}
xdut {nets} rt_ratio_trim
vc2 c2 0 {volts}
{sources}
.control
{steps}
.endc
.end
"""


def test_hold_droop_of_the_ratio_array_at_ff_hot(tmp_path):
    """The off NMOS devices of the ratio array leak C2 away in the hold. Over the 8 clocks (0.5 us) from the end
    of a word to the next SYNC this must stay under 0.1 LSB of the 8-bit mode (62.5 uV on 2 pF, 250 pA)."""
    netlist = _extracted(RATIO, tmp_path)
    ports = RATIO.ports()
    nets = {port: port.lower() for port in ports}
    nets["VSS"] = "0"
    steps = []
    for code in (0, 31):
        for k in range(RATIO.bits):
            bit = code >> k & 1
            steps += [f"alter ven{k} dc = {1.8 * bit:g}", f"alter venb{k} dc = {1.8 * (1 - bit):g}"]
        steps += ["op", f"let leak{code} = -i(vc2)", f"print leak{code}", "destroy"]
    found = {}
    for volts in (0.25, 0.41):
        deck = LEAK.format(volts=volts, header=header(corners()["ff_hot"], with_passives=True), netlist=netlist,
                           nets=" ".join(nets[port] for port in ports),
                           sources="\n".join(f"v{net} {net} 0 0" for port, net in nets.items() if port.startswith("EN")),
                           steps="\n".join(steps))
        found[volts] = bench(deck, tmp_path / f"leak{volts}", ["leak0", "leak31"])
    worst = max(abs(value) for run in found.values() for value in run.values())
    assert worst * 0.5e-6 / 2e-12 < 0.1 * 0.16 / 256
    # a leak this small would mean the devices are not in the netlist at all
    assert worst > 1e-12
