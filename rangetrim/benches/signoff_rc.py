import argparse
import csv
import json
import pathlib
import shlex
import subprocess
import sys
import time

from ..records import list_table, parsed
from ..spice import ROOT, _timed, commit

COMMAND = "python -m rangetrim.benches.signoff_rc"
CONFIG = "signoff/dac8.toml"
RUNS = {"c": ROOT / "build" / "signoff" / "c", "rc": ROOT / "build" / "signoff" / "rc"}
TIMES = "times.json"
COLUMNS = ["row", "where", "value", "unit", "netlist"]


class ReportError(RuntimeError):
    """A run that left no table, a garbled or missing figure, or two runs that measured different points."""


def command(extraction, cores):
    return ["signoff", "run", CONFIG, "-j", str(cores), "--out", str(RUNS[extraction].relative_to(ROOT)),
            "-D", f"extraction={extraction}"]


def run(extraction, cores):
    """Runs the whole sign-off with one extraction of rt_dac8 and keeps its wall and core time beside it."""
    started, at = time.time(), commit()
    code, text, core = _timed(command(extraction, cores), ROOT)
    folder = RUNS[extraction]
    if not folder.is_dir():
        raise ReportError(f"signoff left no folder {folder} (exit {code}):\n{text}")
    last = text.strip().splitlines()[-1] if text.strip() else ""
    times = {"exit": code, "commit": at, "cores": cores, "wall_s": time.time() - started, "core_s": core, "last": last}
    (folder / TIMES).write_text(json.dumps(times) + "\n")


def clean():
    """Refuses a work tree with changes to tracked files, since the runs must stand for one commit."""
    done = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT, capture_output=True,
                          text=True)
    if done.returncode != 0 or done.stdout.strip():
        raise ReportError(f"the work tree is not a clean commit:\n{done.stdout}{done.stderr}")


def values(path):
    """{(row, where): (value, unit)} of a spec/values.csv; every value a finite number, every point once."""
    try:
        with open(path, newline="") as stream:
            lines = list(csv.reader(stream))
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error}") from None
    if not lines or lines[0] != COLUMNS:
        raise ReportError(f"{path} does not begin with the columns {','.join(COLUMNS)}")
    found = {}
    for number, line in enumerate(lines[1:], 2):
        if len(line) != len(COLUMNS):
            raise ReportError(f"{path} line {number} has {len(line)} fields, not {len(COLUMNS)}")
        row, where, value, unit, _ = line
        value = parsed(value, f"{path} line {number}: {row} at {where}", ReportError)
        if (row, where) in found:
            raise ReportError(f"{path} holds {row} at {where} twice")
        found[row, where] = (value, unit)
    if not found:
        raise ReportError(f"{path} holds no figure")
    return found


def outcome(folder):
    """(verdict, {row: status}, times) of a run folder: signoff's verdict and its status of every binding row."""
    try:
        report = json.loads((folder / "report.json").read_text())
        times = json.loads((folder / TIMES).read_text())
    except (OSError, ValueError) as error:
        raise ReportError(f"{folder} holds no whole run: {error}") from None
    verdict = report.get("verdict")
    items = report.get("checks", {}).get("spec", {}).get("items")
    if not verdict or not isinstance(items, list):
        raise ReportError(f"{folder}/report.json holds no verdict or no spec items")
    return verdict, {item["name"]: item["status"] for item in items}, times


def sampled(where):
    return " sample " in f" {where} "


def pairs(without, with_resistance):
    """[(row, where, value without, value with, difference)] of every point of both runs, in the order of the run
    without resistance; a point that one run measured and the other did not fails."""
    missing = sorted(set(without) ^ set(with_resistance))
    if missing:
        raise ReportError(f"only one run measured {', '.join(f'{row} at {where}' for row, where in missing[:5])}")
    return [(row, where, without[row, where][0], with_resistance[row, where][0],
             with_resistance[row, where][0] - without[row, where][0]) for row, where in without]


def samples(rows):
    """{row: (worst without, sample, worst with, sample, largest difference, sample)} over the mismatch samples,
    worst by magnitude and the first sample winning a tie."""
    found = {}
    for row, where, before, after, difference in rows:
        if not sampled(where):
            continue
        entry = found.setdefault(row, [before, where, after, where, difference, where])
        for index, value in ((0, before), (2, after), (4, difference)):
            if abs(value) > abs(entry[index]):
                entry[index:index + 2] = [value, where]
    return {row: tuple(entry) for row, entry in found.items()}


def figure(value):
    return f"{value:.5g}"


def report(without, with_resistance, outcomes, argv):
    rows = pairs(without, with_resistance)
    units = {row: unit for (row, _), (_, unit) in without.items()}
    (verdict_c, status_c, times_c), (verdict_rc, status_rc, times_rc) = outcomes
    if times_c["commit"] != times_rc["commit"] or times_c["commit"] in ("", "unknown"):
        raise ReportError(f"the runs are at commits {times_c['commit']} and {times_rc['commit']}, not at one")
    name = "Sign-off with wire resistance"
    lines = [
        name,
        "=" * len(name),
        "",
        f"Generated by ``{argv}`` (``make signoff-rc``) from runs at commit {times_c['commit']}. Do not edit by "
        "hand; rerun the generator.",
        "",
        "Both runs below are ``signoff run signoff/dac8.toml`` at this commit, whole, with the same rows, corners, "
        "samples and faults. They differ only in the extraction of rt_dac8: wiring capacitance alone "
        f"(``{shlex.join(command('c', times_c['cores']))}``, as CI runs it) and wire resistance as well "
        f"(``{shlex.join(command('rc', times_rc['cores']))}``). rt_buffer is extracted with wire resistance "
        "in both. Each difference is the figure with resistance less the figure without.",
        "",
        *list_table(["run", "verdict", "wall time (s)", "core time (s)", "last line"], [
            ["capacitance", verdict_c, f"{times_c['wall_s']:.0f}", f"{times_c['core_s']:.0f}", times_c["last"]],
            ["resistance", verdict_rc, f"{times_rc['wall_s']:.0f}", f"{times_rc['core_s']:.0f}",
             times_rc["last"]]]),
    ]
    missed = sorted(row for row, status in status_rc.items() if status != "pass")
    lines += [f"Every binding row holds with wire resistance." if not missed else
              f"With wire resistance signoff does not pass the rows {', '.join(missed)}.", ""]

    heading = "Rows at the corners"
    lines += [heading, "-" * len(heading), ""]
    lines += list_table(["row", "where", "unit", "without", "with", "difference", "status with"], [
        [row, where, units[row], figure(before), figure(after), f"{difference:+.3g}",
         status_rc.get(row, "stretch")] for row, where, before, after, difference in rows if not sampled(where)])

    worst = samples(rows)
    if worst:
        heading = "Rows over the mismatch samples"
        lines += [heading, "-" * len(heading), ""]
        lines += ["Each figure is the largest magnitude over the samples, with the sample it came from.", ""]
        lines += list_table(["row", "unit", "without", "with", "largest difference", "status with"], [
            [row, units[row], f"{figure(entry[0])} ({entry[1]})", f"{figure(entry[2])} ({entry[3]})",
             f"{entry[4]:+.3g} ({entry[5]})", status_rc.get(row, "stretch")] for row, entry in worst.items()])
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(prog=COMMAND)
    parser.add_argument("out", nargs="?", default=str(ROOT / "doc" / "signoff_rc.rst"))
    parser.add_argument("--cores", type=int, default=8)
    parser.add_argument("--reuse", action="store_true", help="read the runs already in build/signoff/c and rc")
    arguments = parser.parse_args()
    try:
        if not arguments.reuse:
            clean()
            for extraction in ("rc", "c"):
                run(extraction, arguments.cores)
        outcomes = [outcome(RUNS[extraction]) for extraction in ("c", "rc")]
        text = report(values(RUNS["c"] / "spec" / "values.csv"), values(RUNS["rc"] / "spec" / "values.csv"),
                      outcomes, " ".join([COMMAND, *map(shlex.quote, sys.argv[1:])]))
    except ReportError as error:
        raise SystemExit(f"signoff_rc: {error}")
    pathlib.Path(arguments.out).write_text(text + "\n")
    print(f"wrote {arguments.out}")
    if outcomes[1][0] not in ("PASS", "OPEN"):
        raise SystemExit(f"signoff_rc: the run with wire resistance ended {outcomes[1][0]}")


if __name__ == "__main__":
    main()
