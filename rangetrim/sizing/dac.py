"""The C2 budget of the tile: the C2 node against C1 at ratio codes 0 and 31, by hand and on the extracted tile."""

import argparse
import os
import pathlib
import re

from ..model import RATIO_BITS
from ..records import list_table, number
from ..simulation import options_line, tran
from ..spice import ROOT, commit, corners, eng, parse_sim, passives, signoff_sim
from ..stimulus import PERIOD, VREFH, VREFL, edges, sources, words

CONFIG = "signoff/dac8.toml"
FIGURES = ("c2_code0_pct", "c2_code31_pct", "c2_unreduced_pct", "c1_c2_split_uv", "sh_pedestal_uv",
           "sr_pedestal_uv", "carry_code0_lsb", "carry_code31_lsb")
TOP = 2 ** RATIO_BITS - 1
# the tester chooses the ratio code at 27 C, so the carry is converted there
TESTER_TEMP = 27
# words converted back to back at both ends of the ratio range, each read at the end of its last P2
CARRY_WORDS = (0, 127, 128)
VDD = 1.8
# the code that cancels the carry must lie this many codes or more from each end at every corner
ROOM = 3
# the carry error from 127 to 128 against the node in %: (2^9 - 2 x 8) LSB per unit of a = C1 / (C1 + C2), which
# moves by a quarter of the node, per 100 %
CARRY_GAIN = (2 ** 9 - 2 * 8) / 4 / 100
# the untrimmed offset at tt over the 200 samples of make mc SAMPLES=200 at d56b614 (doc/monte_carlo.rst), in LSB
# of 8 bits, and the reach that the plan asks of the offset trim around its mean, in sigma
UNTRIMMED_MEAN, UNTRIMMED_SIGMA = 1.279, 5.534
REACH_SIGMA = 4
STEP_LSB = 0.5
DECK = ROOT / "benches" / "ratio.sp"
# the share is read at the end of the P2 of the one bit, while SS is still closed
READ = 2 * PERIOD - 1e-9
# SS is still open while its gate rises through 0.2 V, and SH and SR opened about 1 ns before
OPENED = 0.2


class SizingError(RuntimeError):
    """The ratio range does not bracket C1, or a figure cannot be read."""


def mim_values(cap, root=None):
    """(ca in F/um2, dw in um) of cap_mim_m3_1 for a passive corner, from the kit's continuous parameters."""
    root = pathlib.Path(root or os.environ.get("PDK_ROOT", ""))
    path = root / "sky130A" / "libs.tech" / "combined" / "continuous" / f"parameters_cap_{cap}.spice"
    if not path.is_file():
        raise SizingError(f"the kit has no {path}")
    text = path.read_text()
    values = {}
    for name in ("sw_cap_mim_ca", "sw_cap_mim_dw"):
        found = re.search(rf"^\.param {name} = \{{([-+0-9.e]+)\+corner_factor\*([-+0-9.e]+)\}}", text, re.M)
        if found is None:
            raise SizingError(f"cannot read {name} in {path}")
        values[name] = float(found[1]) + float(found[2])
    return values["sw_cap_mim_ca"], values["sw_cap_mim_dw"] * 1e6


def unit(side, ca, dw):
    return ca * (side + dw) ** 2


def hand(tile, corner, root=None):
    """Drawn capacitances in fF and the C2 node against C1 in %, without the switches and wiring."""
    ca, dw = mim_values(passives(corner)[1], root)
    caps = tile.caps
    count = caps.rows * caps.cols // 2
    c1 = count * unit(caps.unit, ca, dw)
    c2 = count * unit(caps.unit2, ca, dw)
    offset = sum(tile.offset.units) * unit(tile.offset.unit, ca, dw)
    ratio = sum(tile.ratio.units) * unit(tile.ratio.unit, ca, dw)
    code0 = 100 * ((c2 + offset) / c1 - 1)
    return {"c1_ff": c1 * 1e15, "c2_ff": c2 * 1e15, "offset_ff": offset * 1e15, "ratio_ff": ratio * 1e15,
            "c2_code0_pct": code0, "c2_code31_pct": code0 + 100 * ratio / c1,
            "step_pct": 100 * unit(tile.ratio.unit, ca, dw) / c1}


def ratio_code(code):
    return [f"alter vr{k} dc={VDD if (code >> k) & 1 else 0}" for k in range(RATIO_BITS)]


def carry_lines(code):
    """Words 0, 127 and 128 back to back at a ratio code, and the carry error from 127 to 128 in LSB of the line
    through words 0 and 128, as the tester reads it."""
    clocks = words(CARRY_WORDS, hold=0)
    lines = ratio_code(code)
    for index, name in enumerate(("din", "sync", "conv")):
        points = edges([clock[index] for clock in clocks])
        lines.append(f"alter @v{name}[pwl] = [ " + " ".join(f"{eng(at)} {VDD if value else 0}"
                                                            for at, value in points) + " ]")
    lines.append(tran((1 + 8 * len(CARRY_WORDS)) * PERIOD))
    for index, word in enumerate(CARRY_WORDS):
        lines.append(f"meas tran w{word}_{code} find v(xdut.c2) at={eng((1 + 8 * (index + 1)) * PERIOD - 1e-9)}")
    name = f"carry_code{code}_lsb"
    lines += [f"let {name} = (w128_{code} - w127_{code}) / ((w128_{code} - w0_{code}) / 128) - 1",
              f'echo "{name} = $&{name}"']
    return lines


def deck():
    """The ratio bench: a one-bit word of 1 at ratio code 0, then again at code 31, at the corner's temperature;
    then words 0, 127 and 128 at both codes at 27 C.

    Both nodes are read once SH and SR have opened and before SS closes, and C2 again at the end of the share,
    so the sharing ratio a = (C2 after - C2 before) / (C1 before - C2 before) is free of the pedestals that SH and
    SR leave, and the C2 node against C1 is 1 / a - 2. The carry error from 127 to 128 is read on C2 at the end
    of the last P2 of each word, in LSB of the line through words 0 and 128, at both ends of the ratio range."""
    lines = ["* rt_dac8 C2 node against C1, from one share of C1 at VREFH into C2 at VREFL, at ratio codes 0 and "
             f"{TOP}, and the carry error from 127 to 128 at both codes at {TESTER_TEMP} C",
             "* generated by python -m rangetrim.sizing.dac --deck; rerun it rather than editing this file", ""]
    lines += sources([1], rtrim=0, width=1)
    lines += ["", options_line(), ".control"]
    for code in (0, TOP):
        if code:
            lines += ratio_code(code)
        lines += [tran(READ + 0.5e-9),
                  f"meas tran one{code} find v(xdut.c1) when v(xdut.sse)={OPENED} rise=1",
                  f"meas tran zero{code} find v(xdut.c2) when v(xdut.sse)={OPENED} rise=1",
                  f"meas tran share{code} find v(xdut.c2) at={eng(READ)}",
                  f"let c2_code{code}_pct = 100 * ((one{code} - zero{code}) / (share{code} - zero{code}) - 2)",
                  f'echo "c2_code{code}_pct = $&c2_code{code}_pct"']
        if not code:
            lines += ["meas tran other0 find v(xdut.c1) at=" + eng(READ),
                      "let c1_c2_split_uv = 1e6 * (other0 - share0)",
                      f"let sh_pedestal_uv = 1e6 * (one0 - {VREFH})",
                      f"let sr_pedestal_uv = 1e6 * (zero0 - {VREFL})",
                      f"let c2_unreduced_pct = 100 * (({VREFH - VREFL:g} / (share0 - {VREFL})) - 2)"]
            lines += [f'echo "{name} = $&{name}"' for name in FIGURES[2:6]]
    lines.append(f"option temp={TESTER_TEMP}")
    for code in (0, TOP):
        lines += carry_lines(code)
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def cancelling(row):
    """The ratio code that cancels the carry, from the carry errors at codes 0 and TOP: the array is binary, so the
    C2 node, and with it the carry error, moves by one unit a code."""
    names = ("carry_code0_lsb", f"carry_code{TOP}_lsb")
    missing = [name for name in names if name not in row]
    if missing:
        raise SizingError(f"the row has no {', '.join(missing)}")
    low, high = (number(row[name], name, SizingError) for name in names)
    if not low > 0 > high:
        raise SizingError(f"the carry error does not fall through zero across the ratio range ({low:+.3f} LSB at "
                          f"code 0, {high:+.3f} LSB at code {TOP})")
    return TOP * low / (low - high)


def room(rows):
    """{corner: (code that cancels the carry, codes to the nearer end)}, and the corner with the least room, which
    must be ROOM codes or more."""
    if not rows:
        raise SizingError("no corner was measured")
    found = {}
    for name, row in rows.items():
        try:
            code = cancelling(row)
        except SizingError as error:
            raise SizingError(f"{name}: {error}") from None
        found[name] = (code, min(code, TOP - code))
    least = min(found, key=lambda name: found[name][1])
    if found[least][1] < ROOM:
        raise SizingError(f"the carry is cancelled at code {found[least][0]:.1f} at {least}, "
                          f"{found[least][1]:.1f} codes from an end, fewer than {ROOM}")
    return found, least


def node_at(row, code):
    """The node against C1 in %, interpolated between codes 0 and TOP."""
    return row["c2_code0_pct"] + (row[f"c2_code{TOP}_pct"] - row["c2_code0_pct"]) * code / TOP


def coverage(mean, sigma, reach):
    """(below, above): how many sigma of the untrimmed offset, from its mean, a trim of plus or minus reach LSB
    covers on each side."""
    mean, sigma, reach = (number(value, name, SizingError) for value, name in
                          ((mean, "the mean"), (sigma, "the sigma"), (reach, "the reach")))
    if sigma <= 0 or reach <= 0:
        raise SizingError(f"a sigma of {sigma} and a reach of {reach} LSB give no coverage")
    return (reach + mean) / sigma, (reach - mean) / sigma


def levers(tile, bits=None):
    """The two ways to a trim that covers REACH_SIGMA each side, worked by hand: more offset bits, or an input pair
    and load mirror with less mismatch at the present range."""
    from ..draw import new_layout
    from ..primitives.trim import TrimArray

    bits = bits or tile.offset.bits
    need = REACH_SIGMA * UNTRIMMED_SIGMA + abs(UNTRIMMED_MEAN)
    reach = lambda count: (2 ** count - 1) * STEP_LSB
    fewest = next(count for count in range(1, 16) if reach(count) >= need)
    area = {}
    for count in (bits - 1, bits):
        array = TrimArray("offset", tile.offset.unit, bits=count, switch=tile.offset.switch, cell=tile.offset.cell)
        layout = new_layout()
        box = array.draw(layout).dbbox()
        area[count] = box.width() * box.height()
    # at the range of one bit fewer, the pair and the mirror must bring the sigma down to fit REACH_SIGMA inside it,
    # and the offset mismatch falls with the square root of their gate area
    sigma = (reach(bits - 1) - abs(UNTRIMMED_MEAN)) / REACH_SIGMA
    return {"need": need, "fewest": fewest, "area": area, "sigma": sigma,
            "gate_factor": (UNTRIMMED_SIGMA / sigma) ** 2,
            "coverage": {count: coverage(UNTRIMMED_MEAN, UNTRIMMED_SIGMA, reach(count)) for count in (bits - 1, bits)}}


def parse(text, corner):
    return parse_sim(text, "ratio", corner, FIGURES, SizingError)


def measure(corner, out=None):
    return signoff_sim("ratio", corner, FIGURES, SizingError, CONFIG, out=out)


def check(rows):
    """The corners where the node lies least far below C1 at code 0 and least far above it at code 31.

    The node is read free of pedestals, while the conversion also takes the slope of the pedestals as a gain on
    every share, so the code that cancels the carry is found from the carry itself (room); this is the budget."""
    if not rows:
        raise SizingError("no corner was measured")
    low = min(rows, key=lambda name: -rows[name]["c2_code0_pct"])
    high = min(rows, key=lambda name: rows[name]["c2_code31_pct"])
    return {"least_below": (low, -rows[low]["c2_code0_pct"]), "least_above": (high, rows[high]["c2_code31_pct"])}


def report(tile, rows, estimates):
    margins = check(rows)
    codes, least = room(rows)
    lever = levers(tile)
    lines = [
        "DAC capacitor budget",
        "====================",
        "",
        f"Generated by ``python -m rangetrim.sizing.dac`` (``make sizing``) at commit {commit()}.",
        "Do not edit by hand; rerun the generator.",
        "",
        "The C2 node carries the drawn C2, the offset array at every code and the ratio array at its code. "
        "The drawn C2 is set so that the ratio codes that cancel the carry at the two ends of the passives at "
        "27 C, ss_hot with low capacitance and ff_cold with high, lie about as far from the ends of the range, "
        "since the small units of both arrays follow the passives more steeply than C1 (next section). The "
        "extracted columns come from the ratio bench on the extracted rt_dac8, one share of C1 at VREFH "
        "into C2 at VREFL. Both nodes are read after SH and SR have opened and before SS closes, and C2 again at "
        "the end of the share while SS is still closed, so the sharing ratio a = (C2 after - C2 before) / "
        "(C1 before - C2 before) is free of the pedestals that SH and SR leave, and the node against C1 is "
        "1 / a - 2. It includes the switches and the wiring, and the channel charge of the closed SS. The "
        "unreduced column reads the same share against the references instead, as the first ratio bench did, and "
        "the pedestals are the levels of C1 and C2 before the share less VREFH and VREFL. The hand columns count "
        "the drawn capacitors only, with the kit's area and width offset at the corner's passives.",
        "",
        f"C1 is {tile.caps.rows * tile.caps.cols // 2} units of {tile.caps.unit:g} um and C2 as many of "
        f"{tile.caps.unit2:g} um. The offset array has {sum(tile.offset.units)} units of {tile.offset.unit:g} um "
        f"and the ratio array {sum(tile.ratio.units)} units of {tile.ratio.unit:g} um, "
        f"{', '.join(map(str, tile.ratio.units))} on its bits.",
        "",
    ]
    body = []
    for name, row in rows.items():
        estimate = estimates[name]
        body.append([name, f"{estimate['c1_ff']:.1f}", f"{100 * estimate['offset_ff'] / estimate['c1_ff']:.2f}",
                     f"{estimate['step_pct']:.3f}", f"{estimate['c2_code0_pct']:+.2f}",
                     f"{estimate['c2_code31_pct']:+.2f}", f"{row['c2_code0_pct']:+.2f}", f"{row['c2_code31_pct']:+.2f}",
                     f"{row['c2_unreduced_pct']:+.2f}", f"{row['sh_pedestal_uv']:.0f}",
                     f"{row['sr_pedestal_uv']:.0f}"])
    lines += list_table(["corner", "C1 (fF)", "offset array (%)", "ratio unit (%)", "code 0, hand (%)",
                         "code 31, hand (%)", "code 0, extracted (%)", "code 31, extracted (%)",
                         "code 0, unreduced (%)", "SH pedestal (uV)", "SR pedestal (uV)"], body)
    (low, below), (high, above) = margins["least_below"], margins["least_above"]
    lines += [f"At code 0 the node lies {below:.2f} % or more below C1 ({low}), and at code 31 it lies {above:+.2f} % "
              f"or more against C1 ({high}).", ""]

    lines += ["Ratio code of the tester", "------------------------", "",
              f"The same bench then converts words 0, 127 and 128 back to back at ratio codes 0 and {TOP}, at "
              f"{TESTER_TEMP} C as the tester does, and reads C2 at the end of the last P2 of each word. The carry "
              "error is the step from 127 to 128 in LSB of the line through words 0 and 128, less 1. The array is "
              "binary in units, so the error moves by one unit a code, and the code that cancels it is interpolated "
              f"between the two ends. It must lie {ROOM} codes or more from each end at every corner.", ""]
    body = [[name, f"{row['carry_code0_lsb']:+.3f}", f"{row[f'carry_code{TOP}_lsb']:+.3f}",
             f"{codes[name][0]:.1f}", f"{TOP - codes[name][0]:.1f}", f"{node_at(row, codes[name][0]):+.2f}"]
            for name, row in rows.items()]
    lines += list_table(["corner", "carry at code 0 (LSB)", f"carry at code {TOP} (LSB)", "cancelling code",
                         f"codes from {TOP}", "node there (%)"], body)
    slope = [(row[f"carry_code{TOP}_lsb"] - row["carry_code0_lsb"]) / (row[f"c2_code{TOP}_pct"] - row["c2_code0_pct"])
             for row in rows.values()]
    lines += [f"The least room is {codes[least][1]:.1f} codes, at {least}. The last column is the node of the table "
              "above, interpolated to the cancelling code: the conversion cancels its carry where the node read free "
              "of pedestals lies below C1, because the pedestal left when SS opens grows with the shared level and "
              "acts as a gain on every share. The carry error moves by "
              f"{min(slope):.2f} to {max(slope):.2f} LSB for each % of the node over the corners, against "
              f"-{CARRY_GAIN:.2f} by hand: (2^9 - 16) LSB for each unit of a = C1 / (C1 + C2), which moves by a quarter "
              "of the node.",
              ""]

    bits = tile.offset.bits
    (below5, above5), (below6, above6) = lever["coverage"][bits - 1], lever["coverage"][bits]
    area = lever["area"]
    lines += ["Offset trim range", "-----------------", "",
              f"Over the 200 samples of ``make mc SAMPLES=200`` at d56b614 (doc/monte_carlo.rst at that commit) the "
              f"untrimmed offset at tt had a mean of {UNTRIMMED_MEAN:+.3f} LSB and a sigma of {UNTRIMMED_SIGMA:.3f} "
              f"LSB. A trim that reaches {REACH_SIGMA} sigma on each side of the mean must reach "
              f"{lever['need']:.1f} LSB, which {lever['fewest']} magnitude bits of {STEP_LSB:g} LSB give.",
              "",
              f"With {bits - 1} magnitude bits the trim reaches plus or minus {(2 ** (bits - 1) - 1) * STEP_LSB:g} LSB, "
              f"{below5:.2f} sigma below the mean and {above5:.2f} above it. With {bits}, as drawn, it reaches plus "
              f"or minus {(2 ** bits - 1) * STEP_LSB:g} LSB, {below6:.2f} sigma below and {above6:.2f} above.",
              "",
              f"The sixth bit costs area alone: the offset array, with its two trim switches more, grows from "
              f"{area[bits - 1]:.0f} to {area[bits]:.0f} um2 as drawn, and the control has five gates more. Its drivers "
              "switch only when HOLD changes, so it adds no current that the supply row sees, and the C2 node is "
              "redrawn smaller by the added units, so the share and the buffer's settling do not change.",
              "",
              f"The other lever keeps {bits - 1} bits and shrinks the spread: the sigma must fall to "
              f"{lever['sigma']:.2f} LSB to put {REACH_SIGMA} sigma on the far side of the mean inside the range, "
              f"which takes {lever['gate_factor']:.2f} times the gate area of the input pair and the load mirror, "
              "since their threshold mismatch falls with the square root of the area. At the same currents that "
              "multiplies the gate capacitance of the first stage by the same factor, so the pole of the load "
              "mirror falls by it, and the charge that the buffer input takes when SD joins it grows by it too, "
              "both of which the phase-margin row at ss_hot and the settling row would have to absorb. The sixth bit "
              "is drawn.",
              ""]
    return "\n".join(lines)


def main():
    from ..cells import DAC8

    parser = argparse.ArgumentParser(prog="python -m rangetrim.sizing.dac")
    parser.add_argument("--deck", action="store_true", help="rewrite benches/ratio.sp and stop")
    parser.add_argument("out", nargs="?", default="doc/dac_sizing.rst")
    arguments = parser.parse_args()
    if arguments.deck:
        DECK.write_text(deck())
        return
    if DECK.read_text() != deck():
        raise SystemExit("sizing: benches/ratio.sp is out of date; run with --deck")
    out = pathlib.Path(arguments.out)
    table = corners()
    rows = {name: measure(name) for name in table}
    estimates = {name: hand(DAC8, corner) for name, corner in table.items()}
    try:
        text = report(DAC8, rows, estimates)
    except SizingError as error:
        raise SystemExit(f"sizing: {error}")
    out.write_text(text)
    print(f"wrote {out}")


if __name__ == "__main__":
    main()
