import argparse
import json
import math
import pathlib
import shlex
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor

from ..records import list_table, number
from ..spice import LIMITS, ROOT, SimulationError, commit, corners, parse_sim, sim, sim_folder, spoken
from .. import calibrate
from ..stimulus import PERIOD
from .dac import CARRY, CHECK, HOLD, KINDS, RECORD, VREFL, Held

COMMAND = "python -m rangetrim.benches.dac_report"
# signed carry errors, given in the calibration tables rather than against a limit
SIGNED = ("carry_lsb", "carry_predicted_lsb")
TRIMS = ("carry_predicted_lsb", "trim_at_end", "ratio_code", "offset_code", "iterations", "core_s")
DAC_FIGURES = ("dnl_lsb", "carry_dnl_lsb", "carry_lsb", "inl_lsb", "inl_methods_lsb", "offset_lsb",
               "dnl_untrimmed_lsb", "offset_untrimmed_lsb", "model_error_lsb", *TRIMS)
CARRY_FIGURES = ("dnl_lsb", "model_error_lsb", *TRIMS)
DAC10_FIGURES = ("dnl_lsb", "inl_lsb", "model_error_lsb", "carry_lsb", *TRIMS)
NAMES = {"dac": DAC_FIGURES, "carry": CARRY_FIGURES, "dac10": DAC10_FIGURES}
CASE = ROOT / "tests" / "cases" / "dac_tt.json"
SPECIFICATION = ROOT / "signoff" / "dac8.toml"

class ReportError(RuntimeError):
    """A run that printed no figure or left no record, or a specification that cannot be read."""


def measure(bench, corner):
    """(figures, record) of one run through signoff sim, in a folder of its own."""
    code, text, _ = sim(bench, corner, error=ReportError, out=ROOT / "build" / "linearity" / f"{bench}_{corner}")
    try:
        values = parse_sim(text, bench, corner, NAMES[bench], ReportError)
        record = json.loads((sim_folder(text, bench, corner) / RECORD).read_text())
    except (ReportError, SimulationError, OSError, ValueError) as error:
        raise ReportError(f"{bench} at {corner} (exit {code}): {error}\n{text}") from error
    return values, record


def rules(paths=(LIMITS, SPECIFICATION), mismatch=False):
    """The [[spec]] rows of the locked specification and of the project's, those of the corners or, with mismatch,
    those of the Monte Carlo samples."""
    rows = []
    for path in paths:
        try:
            specification = tomllib.loads(pathlib.Path(path).read_text())
        except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
            raise ReportError(f"cannot read {path}: {error}") from error
        for row in specification.get("spec", []):
            if not isinstance(row, dict) or not isinstance(row.get("figure"), str):
                raise ReportError(f"{path} has a spec row without a figure: {row!r}")
            for key in ("min", "max"):
                if key in row:
                    number(row[key], f"{path}: {key} of {row.get('name', row['figure'])}", ReportError)
            if ("samples" in row) == mismatch:
                rows.append(row)
    return rows


def limit(rows, figure):
    """(least, most, stretch) of the rows that name the figure, the tightest bound of each kind; None without one."""
    found = [row for row in rows if row["figure"] == figure and ("min" in row or "max" in row)]
    if not found:
        return None
    least = max((row["min"] for row in found if "min" in row), default=None)
    most = min((row["max"] for row in found if "max" in row), default=None)
    return least, most, all(row.get("stretch", False) for row in found)


def margin(value, bounds):
    """Distance inside the nearer bound, negative when past it; minus the magnitude when there is no bound."""
    if bounds is None:
        return -abs(value)
    least, most, _ = bounds
    return min(math.inf if most is None else most - value, math.inf if least is None else value - least)


def worst(values, figure, bounds=None):
    """(corner, value) nearest its limit, or largest in magnitude without one, over {corner: figures}."""
    if not values:
        raise ReportError(f"no run gives {figure}")
    for corner, figures in values.items():
        if figure not in figures:
            raise ReportError(f"{figure} is missing at {corner}")
        number(figures[figure], f"{figure} at {corner}", ReportError)
    corner = min(values, key=lambda name: margin(values[name][figure], bounds))
    return corner, values[corner][figure]


def spoken_limit(bounds):
    if bounds is None:
        return "none"
    least, most, stretch = bounds
    if least is not None and most is not None:
        text = f"{least:g} to {most:g}"
    else:
        text = f"{most:g} max" if most is not None else f"{least:g} min"
    return text + ", stretch" if stretch else text


def limits_table(benches, rows):
    """Table rows (figure, limit, worst, corner) of every figure in LSB of each bench, from {bench: {corner:
    figures}}, a worst value past its limit marked as missed."""
    lines = []
    for bench, values in benches.items():
        for figure in NAMES[bench]:
            if not figure.endswith("_lsb") or figure in SIGNED:
                continue
            name = f"{bench}.{figure}"
            bounds = limit(rows, name)
            corner, value = worst(values, figure, bounds)
            text = f"{value:+.3f}" if figure.startswith("offset") else f"{value:.3f}"
            if bounds is not None and margin(value, bounds) < 0:
                text += " (missed)"
            lines.append([name, spoken_limit(bounds), text, corner])
    return lines


def clocks(kind, ratio_code=calibrate.MIDDLE):
    """Clocks of one run of a bench that chose a ratio code: the tester's two transients and the words at the
    corner, each with its lead clock."""
    width, checking = KINDS[kind]
    first = Held(tuple(calibrate.probes(width)), width=width)
    second = Held(tuple(calibrate.second(width, ratio_code, 0)), width=width)
    return round((first.stop() + second.stop()) / PERIOD) + len(checking.clocks())


def calibration_rows(runs, names):
    rows = []
    for name in names:
        values, record = runs[name]
        probed, chosen, offset = record["probed"], record["chosen"], record["offset"]
        first = chosen["code"]
        rows.append([name, f"{probed['carry']:+.3f}", f"{probed['step']:.3f}", f"{first}",
                     f"{chosen['compared'][str(first)]:+.3f}", f"{record['ratio']['compared'][str(first)]:+.3f}",
                     f"{values['ratio_code']:.0f}", f"{values['carry_predicted_lsb']:+.3f}",
                     f"{values['carry_lsb']:+.3f}", f"{values['carry_lsb'] - values['carry_predicted_lsb']:+.3f}",
                     f"{values['offset_code']:+.0f}", f"{offset['estimate']:+.2f}", f"{values['trim_at_end']:.0f}"])
    return rows


CALIBRATION_HEADER = ["corner", "carry at code 16", "offset step", "first code", "predicted there",
                      "measured there", "kept code", "expected", "verified carry", "miss", "offset code", "estimate",
                      "trim at end"]


def least_room(runs, names):
    """(corner, codes) of the kept ratio code nearest an end of its range."""
    room = {name: min(runs[name][0]["ratio_code"], calibrate.RATIO_END - runs[name][0]["ratio_code"])
            for name in names}
    corner = min(room, key=room.get)
    return corner, room[corner]


def largest_miss(runs, names):
    """(corner, miss) of the verified carry against the predicted one, largest in magnitude."""
    misses = {name: runs[name][0]["carry_lsb"] - runs[name][0]["carry_predicted_lsb"] for name in names}
    corner = max(misses, key=lambda name: abs(misses[name]))
    return corner, misses[corner]


def report(dac, carry, dac10, command):
    names = list(dac)
    lines = [
        "DAC linearity",
        "=============",
        "",
        f"Generated by ``{command}`` (``make linearity``) at commit {commit()}.",
        "Do not edit by hand; rerun the generator.",
        "",
        "The dac bench plays the part of a tester at room temperature on the extracted rt_dac8, and then measures "
        "the trimmed tile at the corner's temperature, all in one ngspice process. The tester (rangetrim/"
        "calibrate.py) reads OUT alone, 1 ns before the end of a hold of four clocks after each word. At 27 C and "
        "ratio code 16 it converts words 0, 127 and 128 at offset code -8 and word 0 at offset code +8. The step "
        "from 127 to 128, in LSB of the line through OUT of words 0 and 128, gives the carry error at code 16, and "
        "the two reads of word 0 give the offset step and the offset code at which OUT meets VREFL. The test "
        "program holds the capacitance of each ratio bit in units of the offset unit, each bit as measured on the "
        "extracted ratio array at tt with its units, its wiring and its switch (rangetrim/sizing/tables/"
        "ratio_bits.json) over the MIM unit of the offset array of the extracted tile at tt, and scales it by the offset step measured on the part, which gives the carry "
        "error predicted at every ratio code, and the code whose predicted carry lies nearest zero is chosen. The "
        "offset estimate at that code is rounded, and word 0 is converted once more at the chosen ratio code and "
        "at the offset neighbour on the side of the residue. Of the rounded code and its neighbour the one whose "
        "OUT of word 0 lies nearer VREFL is kept, OUT at the rounded code being taken from the neighbour's read "
        "and the measured step. Where the chosen ratio code is not 16, words 127 and 128 are converted again "
        "beside that word 0, and the carry error measured there, moved by the predicted difference to every other "
        "code, decides the kept code, which is the one nearest zero. Each bit carries its switch beside its "
        "binary units, so a code can lie nearer in carry to one two codes away than to its neighbours, and the "
        "move is taken over every code. The bits are measured at tt, and at other passives and "
        "temperatures the switches' part of each bit does not follow the MIM units, so the prediction can miss "
        "more the further it reaches from code 16.",
        "",
        "The tile then converts words 255, 127, 128 and 0 back to back at the corner's temperature and the chosen "
        "codes, and holds word 0 for four clocks. C2 is read at the end of every P2 of words 255 and 0 and C1 "
        "just before each of their shares, and words 127 and 128 are read on C2 at the end of the P2 of their "
        "eighth clock, before SD joins. The behavioural loop (rangetrim/model.py) is fitted to words 255 and 0, and "
        "its sweep of all 256 codes gives dnl_lsb and inl_lsb from the endpoint line. carry_dnl_lsb is the step "
        "from 127 to 128 on C2, offset_lsb is OUT of word 0 less VREFL, and model_error_lsb is the larger "
        "difference between the loop and words 127 and 128. The untrimmed figures are the tester's own at 27 C, "
        "the carry error at ratio code 16 and OUT of word 0 at offset code 0, interpolated between the probes. "
        "LSB is 625 uV.",
        "",
        "The carry bench repeats the tester, then converts words 255 and 0 and codes "
        f"{spoken(CARRY)} back to back at the corner, and gives the largest DNL of the steps between neighbouring "
        "codes, against the endpoint line of words 0 and 255, and the largest difference from its fitted loop.",
        "",
        "Calibration",
        "-----------",
        "",
    ]
    lines += list_table(CALIBRATION_HEADER, calibration_rows(dac, names))
    corner, miss = largest_miss(dac, names)
    lines += ["The carry at code 16 and the offset step are the tester's, in LSB of its line through OUT at 27 C. "
              "The first code is the one chosen from the prediction, with the carry error predicted and measured "
              "there, and the expected carry is the tester's for the kept code: the measured one, moved by the "
              "predicted difference where the recheck moved the code. The verified carry is the step from 127 to 128 on C2 at the corner's temperature, "
              f"less 1 LSB. The largest miss between the two is {miss:+.3f} LSB at {corner}"
              + (", within 0.1 LSB." if abs(miss) <= 0.1 else ", past 0.1 LSB.")
              + " trim at end is set when a kept code lies at the end of its range.", ""]
    corner, room = least_room(dac, names)
    lines += [f"The kept ratio code lies {room:.0f} codes or more from an end of its range, 0 to "
              f"{calibrate.RATIO_END}, the fewest at {corner}.", ""]

    lines += ["Figures", "-------", ""]
    rows = []
    for name in names:
        values, _ = dac[name]
        rows.append([name, *[f"{values[figure]:+.3f}" if figure.startswith("offset") else f"{values[figure]:.3f}"
                             for figure in ("dnl_untrimmed_lsb", "dnl_lsb", "carry_dnl_lsb", "inl_lsb",
                                            "offset_untrimmed_lsb", "offset_lsb", "model_error_lsb")],
                     f"{carry[name][0]['dnl_lsb']:.3f}", f"{carry[name][0]['model_error_lsb']:.3f}"])
    lines += list_table(["corner", "DNL untrimmed", "DNL", "carry DNL", "INL", "offset untrimmed", "offset",
                         "model error", "carry codes DNL", "carry model error"], rows)
    lines += ["All figures are in LSB. inl_methods_lsb, the endpoint INL against the running sum of DNL, is "
              f"{max(dac[name][0]['inl_methods_lsb'] for name in names):.1e} LSB at most, since both are taken "
              "from the same endpoint line.", ""]
    benches = {bench: {name: runs[name][0] for name in names} for bench, runs in
               (("dac", dac), ("carry", carry), ("dac10", dac10))}
    lines += list_table(["figure", "limit", "worst", "corner"], limits_table(benches, rules()))
    lines += ["Each limit is the tightest of the specification's rows for the figure, the locked rows and the "
              "project's own, leaving out the mismatch rows (Monte Carlo). The worst corner is the one nearest the "
              "limit, or the one of largest magnitude where no row limits the figure, and a worst value past its "
              "limit is marked as missed. The dac10 figures are in LSB of 10 bits.", ""]

    lines += ["Levels", "------", "",
              "C2 at the end of the last P2 of each verification word and OUT of word 0 after the hold, in mV "
              "above VREFL, at the corner's temperature and chosen codes.", ""]
    rows = []
    for name in names:
        levels = dac[name][1]["levels"]
        rows.append([name, *[f"{1e3 * (levels[f'c2_{index}_8'] - VREFL):.4f}" for index in range(len(CHECK))],
                     f"{1e3 * (levels['out'] - VREFL):.4f}"])
    lines += list_table(["corner", *[f"C2, word {code}" for code in CHECK], "OUT, word 0"], rows)

    lines += ["10-bit words", "------------", "",
              "The dac10 bench does the same in words of ten bit clocks: the tester with words 0, 511 and 512 at "
              "offset code -8 and word 0 at +8, the same words again at the chosen ratio code, the carry from 511 "
              "to 512, and words 1023, 511, 512 and 0 at the corner. Its figures are in LSB of 10 bits, 156 uV, in which an offset unit is about 2 LSB.", ""]
    rows = [[name, *[f"{dac10[name][0][figure]:.3f}" for figure in ("dnl_lsb", "inl_lsb", "model_error_lsb")],
             f"{dac10[name][0]['ratio_code']:.0f}", f"{dac10[name][0]['carry_predicted_lsb']:+.3f}",
             f"{dac10[name][0]['carry_lsb']:+.3f}", f"{dac10[name][0]['offset_code']:+.0f}"] for name in names]
    lines += list_table(["corner", "DNL", "INL", "model error", "ratio code", "predicted carry", "verified carry",
                         "offset code"], rows)
    corner, miss = largest_miss(dac10, names)
    lines += [f"The largest miss between the predicted and the verified carry is {miss:+.3f} LSB of 10 bits at "
              f"{corner}.", ""]

    lines += ["Runs", "----", ""]
    rows = [[name, *[f"{runs[name][0][figure]:,.0f}" for runs in (dac, carry, dac10)
                     for figure in ("iterations", "core_s")]] for name in names]
    lines += list_table(["corner", "dac iterations", "dac core (s)", "carry iterations", "carry core (s)",
                         "dac10 iterations", "dac10 core (s)"], rows)
    total = sum(runs[name][0]["core_s"] for runs in (dac, carry, dac10) for name in names)
    lines += [f"A dac run is {clocks('dac'):.0f} clocks, three of them idle lead clocks, a carry run "
              f"{clocks('carry'):.0f} and a dac10 run {clocks('dac10'):.0f}, when the tester chooses ratio code 16. "
              f"At any other code it converts words 127 and 128 again, {clocks('dac', 0) - clocks('dac'):.0f} "
              f"clocks more. The {3 * len(names)} runs took {total / 60:.1f} core-minutes, side by side on one "
              "machine.", ""]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(prog=COMMAND)
    parser.add_argument("out", nargs="?", default=str(ROOT / "doc" / "dac_linearity.rst"))
    arguments = parser.parse_args()
    names = list(corners())
    with ThreadPoolExecutor(8) as pool:
        jobs = {(bench, name): pool.submit(measure, bench, name) for name in names for bench in ("carry", "dac10",
                                                                                                 "dac")}
        try:
            done = {key: job.result() for key, job in jobs.items()}
        except (ReportError, SimulationError) as error:
            raise SystemExit(f"dac_report: {error}")
    dac = {name: done[("dac", name)] for name in names}
    carry = {name: done[("carry", name)] for name in names}
    dac10 = {name: done[("dac10", name)] for name in names}
    command = " ".join([COMMAND, *map(shlex.quote, sys.argv[1:])])
    pathlib.Path(arguments.out).write_text(report(dac, carry, dac10, command))
    case = {"generated": f"{command} at commit {commit()}; rerun it rather than editing this file", **dac["tt"][1]}
    CASE.write_text(json.dumps(case, indent=1) + "\n")
    print(f"wrote {arguments.out} and {CASE.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
