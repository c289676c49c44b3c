import dataclasses
import math

import pytest

from rangetrim import calibrate
from rangetrim.calibrate import CalibrationError, Probed, Program, Read
from rangetrim.model import SPAN, Loop, carry_step

LSB = SPAN / 256
# ratio bits of 1, 2, 4, 9 and 18 units of 2.6 fF against an offset unit of 3.9 fF
UNITS = tuple(count * 2.6 / 3.9 for count in (1, 2, 4, 9, 18))
PROGRAM = Program(UNITS)


def tile(ratio=0.5012, offset=1.3 * LSB, join=0.986, program=PROGRAM, **loop):
    """A tile that behaves as an ideal loop with pedestals: its node is 2 pF over C1 at ratio 16, and an offset
    unit steps it by about 0.5 LSB."""
    unit = 0.5 * ratio / 128
    return Loop(ratio=ratio, slope=-4e-4, pedestal=3e-4, charge=(-3.5e-4, -3.2e-4), start=2e-4, join=join,
                trims=tuple(value * unit for value in program.units), ratio_code=16, step=unit * SPAN,
                buffer=offset, **loop)


def out_of(loop, read, width=8):
    return loop.at(read.ratio_code).out(read.word, read.offset_code, width)


def record_of(loop, reads, width=8):
    return {read: out_of(loop, read, width) for read in reads}


def run_tester(loop, width=8, program=PROGRAM):
    """The kept ratio and offset choices of the tester on a tile that is the loop, and what the probes gave."""
    record = record_of(loop, calibrate.probes(width), width)
    found = calibrate.probed(record, width)
    chosen = calibrate.ratio_choice(program, found)
    _, neighbour, _ = calibrate.offset_plan(program, found, chosen.code)
    record |= record_of(loop, calibrate.second(width, chosen.code, neighbour), width)
    offset = calibrate.offset_choice(program, found, chosen.code, record)
    return calibrate.recheck(program, found, chosen, record), offset, found


def best_ratio(loop, width=8):
    return min(range(32), key=lambda code: abs(carry_step(loop.at(code), width) - 1))


def best_offset(loop, ratio_code, width=8):
    return min(range(-31, 32), key=lambda code: abs(loop.at(ratio_code).out(0, code, width)))


# the reads

def test_probes_are_the_tester_words():
    assert calibrate.probes() == [Read(0, 16, -8), Read(127, 16, -8), Read(128, 16, -8), Read(0, 16, 8)]
    assert calibrate.probes(10)[2] == Read(512, 16, -8)


@pytest.mark.parametrize("node", ["c2", "c1"])
def test_a_record_with_a_read_of_c1_or_c2_is_refused(node):
    record = record_of(tile(), calibrate.probes())
    record[Read(128, 16, -8, node)] = 0.08
    with pytest.raises(CalibrationError, match="OUT alone"):
        calibrate.probed(record)
    with pytest.raises(CalibrationError, match="OUT alone"):
        calibrate.offset_choice(PROGRAM, calibrate.probed(record_of(tile(), calibrate.probes())), 16, record)


@pytest.mark.parametrize("change", ["missing", "nan", "text", "bool", "none", "key"])
def test_a_missing_or_garbled_level_fails(change):
    record = record_of(tile(), calibrate.probes())
    read = Read(127, 16, -8)
    if change == "missing":
        del record[read]
    elif change == "key":
        record[(127, 16, -8)] = record.pop(read)
    else:
        record[read] = {"nan": math.nan, "text": "0.04", "bool": True, "none": None}[change]
    with pytest.raises(CalibrationError):
        calibrate.probed(record)


def test_an_empty_record_fails():
    with pytest.raises(CalibrationError):
        calibrate.probed({})


@pytest.mark.parametrize("word, code", [(128, 16), (0, 16)])
def test_levels_that_do_not_rise_fail(word, code):
    """Word 128 at the level of word 0, or word 0 at +8 at its level at -8."""
    record = record_of(tile(), calibrate.probes())
    if word == 128:
        record[Read(128, 16, -8)] = record[Read(0, 16, -8)]
    else:
        record[Read(0, 16, 8)] = record[Read(0, 16, -8)]
    with pytest.raises(CalibrationError):
        calibrate.probed(record)


# what the probes give

def test_probed_figures_of_a_known_tile():
    loop = tile()
    found = calibrate.probed(record_of(loop, calibrate.probes()))
    lsb = loop.join * (loop.held(128) - loop.held(0)) / 128
    assert found.lsb == pytest.approx(lsb, rel=1e-12)
    assert found.step == pytest.approx(loop.join * loop.step / lsb, rel=1e-12)
    assert found.carry == pytest.approx(loop.join * (loop.held(128) - loop.held(127)) / lsb - 1, abs=1e-12)
    assert found.untrimmed == pytest.approx(loop.out(0, 0), abs=1e-12)
    assert loop.out(0, 0) + found.crossing * loop.join * loop.step == pytest.approx(0, abs=1e-12)


# codes given back from known levels

@pytest.mark.parametrize("ratio, offset", [(0.5012, 1.3 * LSB), (0.4991, -6.2 * LSB), (0.5, 11.8 * LSB),
                                           (0.5035, -14.1 * LSB)])
def test_known_tiles_give_back_their_codes(ratio, offset):
    loop = tile(ratio, offset)
    chosen, kept, _ = run_tester(loop)
    assert chosen.code == best_ratio(loop)
    assert kept.code == best_offset(loop, chosen.code)
    assert not chosen.at_end and not kept.at_end
    assert abs(loop.at(chosen.code).out(0, kept.code)) / LSB <= 0.26


def test_known_tile_in_ten_bit_words():
    loop = tile(0.5007, -3.1 * LSB)
    chosen, kept, found = run_tester(loop, 10, Program(UNITS, 10))
    assert chosen.code == best_ratio(loop, 10)
    assert kept.code == best_offset(loop, chosen.code, 10)
    # an offset unit is 2 LSB of 10 bits
    assert found.step == pytest.approx(2.0, rel=0.02)


def test_a_steeper_array_moves_the_code_as_the_step_says():
    """Trim units 15 % larger against C1, as at a fast corner: the probed step scales the predicted carry, so the
    code stays the best one, where the carry per code held from a typical tile would pick another."""
    steep = dataclasses.replace(PROGRAM, units=tuple(value * 1.15 for value in UNITS))
    loop = tile(0.5026, program=steep)
    loop = dataclasses.replace(loop, step=loop.step * 1.15, trims=tuple(value for value in loop.trims))
    chosen, _, found = run_tester(loop)
    assert found.step == pytest.approx(0.575, rel=0.02)
    assert chosen.code == best_ratio(loop)

    flat = Probed(found.carry, 0.5, found.lsb, found.crossing, found.untrimmed)
    assert calibrate.ratio_choice(PROGRAM, flat).code != chosen.code


# the offset code: the measured neighbour against the rounded code, in both orders

def measured(crossing, neighbour_out, step=0.5):
    """A probed line whose OUT of word 0 meets VREFL at crossing, and the neighbour read at ratio code 16."""
    lsb = LSB
    found = Probed(carry=0.0, step=step, lsb=lsb, crossing=crossing, untrimmed=-crossing * step * lsb)
    record = {read: found.untrimmed + read.offset_code * step * lsb for read in calibrate.probes()}
    return found, record, neighbour_out * step * lsb


@pytest.mark.parametrize("crossing, neighbour, rounded", [(-3.4, -4, -3), (-3.6, -3, -4), (2.45, 3, 2),
                                                          (2.55, 2, 3)])
def test_neighbour_on_the_side_of_the_residue(crossing, neighbour, rounded):
    program = Program((1e-9,) * 5)
    found, _, _ = measured(crossing, 0)
    assert calibrate.offset_plan(program, found, 16)[:2] == (rounded, neighbour)


@pytest.mark.parametrize("neighbour_out, kept", [(0.45, -3), (0.55, -4), (-0.3, -4), (0.5, -4)])
def test_neighbour_kept_when_nearer(neighbour_out, kept):
    """Rounded code -3 from a crossing at -3.4 and its neighbour -4: the neighbour reads neighbour_out steps, so
    the rounded code reads one step more; the nearer is kept, a tie keeping the rounded code. Both orders."""
    program = Program((1e-9,) * 5)
    found, record, out = measured(-3.4, neighbour_out)
    record[Read(0, 16, -4)] = out
    choice = calibrate.offset_choice(program, found, 16, record)
    kept = -3 if abs(neighbour_out + 1) <= abs(neighbour_out) else -4
    assert choice.code == kept
    assert set(choice.compared) == {-8, 8, -3, -4}


@pytest.mark.parametrize("crossing, end, neighbour", [(70.0, 63, 62), (-66.0, -63, -62), (63.3, 63, 62)])
def test_offset_beyond_the_range_clamps_with_trim_at_end(crossing, end, neighbour):
    program = Program((1e-9,) * 5)
    found, record, out = measured(crossing, 0)
    assert calibrate.offset_plan(program, found, 16)[:2] == (end, neighbour)
    record[Read(0, 16, neighbour)] = (neighbour - crossing) * 0.5 * LSB
    choice = calibrate.offset_choice(program, found, 16, record)
    assert choice.code == end and choice.at_end


def test_offset_just_inside_the_range_is_not_at_end():
    program = Program((1e-9,) * 5)
    found, record, _ = measured(62.4, 0)
    record[Read(0, 16, 63)] = 0.6 * 0.5 * LSB
    choice = calibrate.offset_choice(program, found, 16, record)
    assert choice.code == 62 and not choice.at_end


@pytest.mark.parametrize("ratio, end", [(0.490, 0), (0.512, 31)])
def test_ratio_beyond_the_range_clamps_with_trim_at_end(ratio, end):
    """A node far too large needs a code below 0, one far too small a code above 31."""
    chosen, _, _ = run_tester(tile(ratio))
    assert chosen.code == end and chosen.at_end
    assert chosen.estimate < 0 if end == 0 else chosen.estimate > 31


def test_ratio_just_inside_the_range_is_not_at_end():
    loop = tile(0.5012)
    found = calibrate.probed(record_of(loop, calibrate.probes()))
    errors = calibrate.ratio_choice(PROGRAM, found).compared
    # a carry error that the prediction brings to zero between codes 1 and 1.5
    carry = found.carry - (errors[1] + 0.4 * (errors[2] - errors[1]))
    choice = calibrate.ratio_choice(PROGRAM, dataclasses.replace(found, carry=carry))
    assert choice.code == 1 and not choice.at_end
    assert 1 < choice.estimate < 1.5


def test_ratio_tie_keeps_the_lower_code():
    loop = tile(0.5012)
    found = calibrate.probed(record_of(loop, calibrate.probes()))
    errors = calibrate.ratio_choice(PROGRAM, found).compared
    carry = found.carry - (errors[9] + errors[10]) / 2
    assert calibrate.ratio_choice(PROGRAM, dataclasses.replace(found, carry=carry)).code == 9


# the predicted carry against a hand calculation

def test_predicted_carry_against_the_hand_value():
    """At a = 1/2 the carry error moves by -(2^(N+1) - 2N) dC / 4C, and an offset unit u steps OUT by 2^N u / C
    LSB, so a ratio array moved by n units moves the carry by -(2^(N+1) - 2N) / 2^(N+2) n s. From code 16 to
    code 4 with s of 0.5 LSB and the typical bits (18 - 4) x 2/3 units, that is +2.26 LSB. Half of it, twice it
    or the wrong sign fails."""
    found = Probed(carry=0.2, step=0.5, lsb=LSB, crossing=0.0, untrimmed=0.0)
    loop = calibrate.prediction(PROGRAM, found)
    assert calibrate.predicted(loop, 16) == pytest.approx(0.2, abs=1e-6)
    moved = sum(UNITS[k] for k in range(5) if (4 >> k) & 1) - sum(UNITS[k] for k in range(5) if (16 >> k) & 1)
    hand = -(2 ** 9 - 16) / 2 ** 10 * moved * 0.5
    assert hand == pytest.approx(2.26, abs=0.01)
    assert calibrate.predicted(loop, 4) - 0.2 == pytest.approx(hand, rel=0.03)


@pytest.mark.parametrize("carry", [-200.0, math.nan])
def test_a_carry_error_beyond_any_ratio_fails(carry):
    with pytest.raises(CalibrationError):
        calibrate.sharing(carry)


@pytest.mark.parametrize("units", [(1.0,) * 4, (1.0, 1.0, 1.0, 1.0, 0.0), (1.0, 1.0, 1.0, 1.0, math.inf),
                                   (1.0, 1.0, 1.0, 1.0, "2")])
def test_a_garbled_program_fails(units):
    with pytest.raises(CalibrationError):
        Program(units)


def test_ratio_bits_of_the_capacitors():
    bits = calibrate.ratio_bits({"ratio": [2.6e-15, 5.2e-15, 1.04e-14, 2.34e-14, 4.68e-14], "unit": 3.9e-15})
    assert bits == pytest.approx(UNITS)


# the carry measured again at the chosen code

def rechecked(loop, code, program=PROGRAM):
    record = record_of(loop, calibrate.probes())
    found = calibrate.probed(record)
    _, neighbour, _ = calibrate.offset_plan(program, found, code)
    record |= record_of(loop, calibrate.second(8, code, neighbour))
    chosen = calibrate.Choice(code, float(code), {}, False)
    return calibrate.recheck(program, found, chosen, record)


def actual(loop, code):
    return carry_step(loop.at(code)) - 1


@pytest.mark.parametrize("extra, direction", [(0.0, 0), (0.5, -1), (-0.5, 1)])
def test_recheck_moves_toward_zero_when_the_bits_hold_more_than_the_program(extra, direction):
    """A tile whose ratio bits each carry half a unit more, or less, than the program holds, chosen at code 23,
    which is its best code without the extra: the measured carry sits off the prediction, and the code moves
    toward less capacitance when the bits are larger and toward more when they are smaller, leaving the carry
    below the chosen code's and within the carry of one unit (about 0.17 LSB) of the best code's. Both orders."""
    unit = 0.5 * 0.5021 / 128
    loop = tile(0.5021)
    assert best_ratio(loop) == 23
    loop = dataclasses.replace(loop, trims=tuple(value + extra * unit for value in loop.trims))
    kept = rechecked(loop, 23)
    assert (kept.code > 23) - (kept.code < 23) == direction
    best = abs(actual(loop, best_ratio(loop)))
    assert abs(actual(loop, kept.code)) <= min(abs(actual(loop, 23)), best + 0.17)
    assert kept.compared[23] == pytest.approx(actual(loop, 23), abs=0.01)


def test_recheck_at_an_end_stays_in_the_range():
    kept = rechecked(tile(0.5012), 31)
    assert set(kept.compared) == set(range(32)) and 0 <= kept.code <= 31
    kept = rechecked(tile(0.5012), 0)
    assert 0 <= kept.code <= 31


# binary ratio units with the switch and wiring of each bit beside them, about half a unit a bit, as the extracted
# array holds them (rangetrim/sizing/tables/ratio_bits.json): the carry of codes 23 and 24 differs by a tenth of a
# unit's
SWITCHED = Program(tuple((count * 3.03 + 1.44) / 3.9 for count in (1, 2, 4, 8, 16)))


@pytest.mark.parametrize("ratio, chosen, best", [(0.5027, 24, 22), (0.5027, 20, 22), (0.5031, 22, 24)])
def test_recheck_moves_past_a_code_that_barely_moves_the_carry(ratio, chosen, best):
    """Chosen two codes off the best, with a neighbour between whose carry lies nearly where the chosen one's does,
    the recheck moves to the best code, two codes away, in either direction."""
    loop = tile(ratio, program=SWITCHED)
    assert best_ratio(loop) == best
    kept = rechecked(loop, chosen, SWITCHED)
    assert kept.code == best
    assert kept.compared[chosen] == pytest.approx(actual(loop, chosen), abs=0.01)


def test_recheck_tie_keeps_the_chosen_code():
    loop = tile(0.5012)
    record = record_of(loop, calibrate.probes())
    found = calibrate.probed(record)
    prediction = calibrate.prediction(PROGRAM, found)
    half = (calibrate.predicted(prediction, 15) - calibrate.predicted(prediction, 16)) / 2
    _, neighbour, _ = calibrate.offset_plan(PROGRAM, found, 16)
    record |= record_of(loop, calibrate.second(8, 16, neighbour))
    # the probes read half a move below zero at 16, so 16 and 15 tie; the move follows the probed carry
    lsb = (record[Read(128, 16, -8)] - record[Read(0, 16, -8)]) / 128
    for _ in range(20):
        record[Read(127, 16, -8)] = record[Read(128, 16, -8)] - (1 - half) * lsb
        found = calibrate.probed(record)
        prediction = calibrate.prediction(PROGRAM, found)
        half = (calibrate.predicted(prediction, 15) - calibrate.predicted(prediction, 16)) / 2
    kept = calibrate.recheck(PROGRAM, found, calibrate.Choice(16, 16.0, {}, False), record)
    assert kept.compared[16] == pytest.approx(-half, abs=1e-9)
    assert kept.compared[15] == pytest.approx(half, abs=1e-9)
    assert kept.code == 16


@pytest.mark.parametrize("change", ["missing", "flat", "c2"])
def test_recheck_of_garbled_reads_fails(change):
    loop = tile()
    found = calibrate.probed(record_of(loop, calibrate.probes()))
    _, neighbour, _ = calibrate.offset_plan(PROGRAM, found, 20)
    record = record_of(loop, calibrate.probes()) | record_of(loop, calibrate.second(8, 20, neighbour))
    if change == "missing":
        del record[Read(127, 20, neighbour)]
    elif change == "flat":
        record[Read(128, 20, neighbour)] = record[Read(0, 20, neighbour)]
    else:
        record[Read(127, 20, neighbour, "c2")] = 0.08
    with pytest.raises(CalibrationError):
        calibrate.recheck(PROGRAM, found, calibrate.Choice(20, 20.0, {}, False), record)


def test_second_transient_converts_the_carry_words_only_away_from_code_16():
    assert calibrate.second(8, 16, -3) == [Read(0, 16, -3)]
    assert calibrate.second(8, 22, -3) == [Read(0, 22, -3), Read(127, 22, -3), Read(128, 22, -3)]
    assert calibrate.second(10, 10, 4)[2] == Read(512, 10, 4)


def test_recheck_at_code_16_takes_the_probes():
    """At code 16 the probes measured the carry, so the recheck keeps the code the prediction chose."""
    loop = tile(0.4997)
    record = record_of(loop, calibrate.probes())
    found = calibrate.probed(record)
    chosen = calibrate.ratio_choice(PROGRAM, found)
    assert chosen.code == 16
    _, neighbour, _ = calibrate.offset_plan(PROGRAM, found, 16)
    record |= record_of(loop, calibrate.second(8, 16, neighbour))
    kept = calibrate.recheck(PROGRAM, found, chosen, record)
    assert kept.code == 16 and kept.compared[16] == pytest.approx(found.carry, abs=1e-12)
