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
from .dac import CARRY, CHECK, LSB, RECORD, VREFL

COMMAND = "python -m rangetrim.benches.dac_report"
DAC_FIGURES = ("dnl_lsb", "carry_dnl_lsb", "inl_lsb", "inl_methods_lsb", "offset_lsb", "dnl_untrimmed_lsb",
               "offset_untrimmed_lsb", "model_error_lsb", "trim_at_end", "ratio_code", "offset_code", "iterations",
               "core_s")
CARRY_FIGURES = ("dnl_lsb", "model_error_lsb", "trim_at_end", "ratio_code", "offset_code", "iterations", "core_s")
DAC10_FIGURES = ("dnl_lsb", "inl_lsb", "model_error_lsb", "trim_at_end", "ratio_code", "offset_code", "iterations",
                 "core_s")
NAMES = {"dac": DAC_FIGURES, "carry": CARRY_FIGURES, "dac10": DAC10_FIGURES}
CASE = ROOT / "tests" / "cases" / "dac_tt.json"
SPECIFICATION = ROOT / "signoff" / "dac8.toml"

# monte_carlo still imports the table writer from here
table = list_table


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


def rules(paths=(LIMITS, SPECIFICATION)):
    """The [[spec]] rows of the locked specification and of the project's, without the mismatch rows."""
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
            if "samples" not in row:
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
            if not figure.endswith("_lsb"):
                continue
            name = f"{bench}.{figure}"
            bounds = limit(rows, name)
            corner, value = worst(values, figure, bounds)
            text = f"{value:+.3f}" if figure.startswith("offset") else f"{value:.3f}"
            if bounds is not None and margin(value, bounds) < 0:
                text += " (missed)"
            lines.append([name, spoken_limit(bounds), text, corner])
    return lines


def report(dac, carry, dac10, command):
    names = list(dac)
    lines = [
        "DAC linearity",
        "=============",
        "",
        f"Generated by ``{command}`` (``make linearity``) at commit {commit()}.",
        "Do not edit by hand; rerun the generator.",
        "",
        "The dac bench plays the part of a tester on the extracted rt_dac8. In one ngspice process it converts "
        "words 255 and 0 back to back at 27 C, ratio code 16 and offset code 0, reads C2 at the end of every P2 "
        "while SS is still closed and C1 just before each share, and holds word 0 for four clocks. The behavioural "
        "loop (rangetrim/model.py) is fitted to these 16 levels. Each share gives a (span b + charge of the bit) + "
        "(1 - a) held, and SS leaves a pedestal with one slope against the shared level and a constant. The ratio "
        "and the slope enter the levels only through (1 - a)(1 + slope), so the ratio comes from the difference "
        "between the 1 and the 0 shares, with the charge that SH and SL leave on C1 read directly. Each word has "
        "its own start, because SR leaves a little of the previous word on C2.",
        "",
        "The calibration (rangetrim/calibrate.py) then works on the fitted loop. The C2 node at the other ratio "
        "codes comes from the MIM units of the ratio array in the extracted netlist at the corner's passives. The "
        "ratio code is interpolated from the carry step at codes 8 and 24 and compared with its neighbours, and the "
        "offset code likewise from OUT of word 0 at offset codes -8 and +8, with the offset step of the extracted "
        "units. The tile then converts words 255, 127, 128 and 0 back to back at the corner's temperature and the "
        "chosen codes and holds word 0 for four clocks. Words 127 and 128 are read on C2 at the end of the P2 of "
        "their eighth clock, before SD joins. The loop is fitted again to words 255 and 0 of this run, and its "
        "sweep of all 256 codes gives dnl_lsb and inl_lsb from the endpoint line. carry_dnl_lsb is the step from "
        "127 to 128 at transistor level, offset_lsb is OUT of word 0 less VREFL, and model_error_lsb is the "
        "largest difference between a fit and a level it was not fitted to (words 127 and 128 for the refit, and "
        "at 27 C all four words for the first fit moved to the chosen codes). LSB is 625 uV.",
        "",
        "The carry bench repeats the fit and the calibration, then converts words 255 and 0 and codes "
        f"{spoken(CARRY)} back to back at the corner, and gives the largest DNL of the steps between neighbouring "
        "codes, against the endpoint line of words 0 and 255, and the largest difference from its refitted loop.",
        "",
        "Calibration",
        "-----------",
        "",
    ]
    rows = []
    for name in names:
        values, record = dac[name]
        rows.append([name, f"{record['fit']['ratio']:.5f}", f"{100 * record['fit']['slope']:+.3f}",
                     f"{record['untrimmed_carry_lsb']:+.3f}", f"{values['ratio_code']:.0f}",
                     f"{record['ratio']['estimate']:.2f}", f"{values['offset_code']:+.0f}",
                     f"{record['offset']['estimate']:+.2f}", f"{values['trim_at_end']:.0f}"])
    lines += list_table(["corner", "a at 27 C", "slope (%)", "carry DNL at code 16 (LSB)", "ratio code",
                         "estimate", "offset code", "estimate", "trim at end"], rows)
    lines += ["The carry DNL at code 16 is that of the loop fitted at 27 C, before trim.", ""]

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
    lines += ["All figures are in LSB. The untrimmed figures are those of the fit at 27 C, ratio code 16 and "
              "offset code 0. inl_methods_lsb, the endpoint INL against the running sum of DNL, is "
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

    memory = {name: (dac[name][1]["starts"]["0"] - dac[name][1]["starts"]["255"]) / 0.16 for name in names}
    lines += ["The start of word 0, which follows word 255, lies "
              f"{1e2 * min(memory.values()):.2f} to {1e2 * max(memory.values()):.2f} % of the span above that of "
              "word 255, which follows the idle clock, so SR leaves that share of the previous word on C2. "
              "It weighs 2^-8 in the final level, under 0.01 LSB.", ""]

    lines += ["10-bit words", "------------", "",
              "The dac10 bench does the same in words of ten bit clocks: the fit to words 1023 and 0 at 27 C, "
              "the calibration with the carry step from 511 to 512, and words 1023, 511, 512 and 0 at the corner. "
              "Its figures are in LSB of 10 bits, 156 uV.", ""]
    rows = [[name, *[f"{dac10[name][0][figure]:.3f}" for figure in ("dnl_lsb", "inl_lsb", "model_error_lsb")],
             f"{dac10[name][0]['ratio_code']:.0f}", f"{dac10[name][0]['offset_code']:+.0f}"] for name in names]
    lines += list_table(["corner", "DNL", "INL", "model error", "ratio code", "offset code"], rows)

    lines += ["Runs", "----", ""]
    rows = [[name, *[f"{runs[name][0][figure]:,.0f}" for runs in (dac, carry, dac10)
                     for figure in ("iterations", "core_s")]] for name in names]
    lines += list_table(["corner", "dac iterations", "dac core (s)", "carry iterations", "carry core (s)",
                         "dac10 iterations", "dac10 core (s)"], rows)
    total = sum(runs[name][0]["core_s"] for runs in (dac, carry, dac10) for name in names)
    lines += [f"A dac run is 58 clocks, two of them idle lead clocks, a carry run 133 and a dac10 run 70. The "
              f"{3 * len(names)} runs took {total / 60:.1f} core-minutes, side by side on one machine.", ""]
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
