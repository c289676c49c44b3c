"""Simulator study: transient settings of the extracted rt_dac8 against a tight reference, at three corners."""

import argparse
import concurrent.futures
import dataclasses
import fcntl
import glob
import json
import math
import os
import pathlib
import re
import shlex
import signal
import subprocess
import sys
import time

from ..spice import ROOT, SimulationError, commit, parse_sim
from .logic import CLOCKS, PERIOD
from .tile import RTRIM, VREFH, VREFL, sources

CODES = (0, 127, 128, 255)
CORNERS = ("tt", "ss_cold", "ff_hot")
LSB_UV = 1e6 * (VREFH - VREFL) / 256
TOLERANCE_UV = 0.02 * LSB_UV
STOP = (1 + len(CODES) * CLOCKS) * PERIOD
BUDGET = 15.0
CI_LIMIT = 110.0
WORKERS = 4
SLOTS = ROOT / "build" / "study" / "slots"
RECORD = "study.json"
CONFIG = "signoff/dac8.toml"
COMMAND = "python3 -m rangetrim.benches.study"

FAILURES = {1: "stalled (timestep too small)", 2: "timed out", 3: "failed with an ngspice error",
            4: "printed no levels"}


class StudyError(ValueError):
    """Levels or statistics that cannot be judged, or no candidate that can be kept."""


@dataclasses.dataclass(frozen=True)
class Setting:
    name: str
    step: str
    options: str
    minutes: float = 40.0


REFERENCE = Setting("reference", "0.05n", "klu reltol=1e-4 chgtol=1e-16", minutes=150.0)
CANDIDATES = (
    Setting("default", "1n", ""),
    Setting("klu", "1n", "klu"),
    Setting("charge", "1n", "chgtol=1e-16"),
    Setting("klu_charge", "1n", "klu chgtol=1e-16"),
    Setting("klu_charge_5n", "5n", "klu chgtol=1e-16"),
    Setting("klu_charge_gear", "1n", "klu chgtol=1e-16 method=gear"),
    Setting("klu_charge_reltol", "1n", "klu chgtol=1e-16 reltol=1e-4"),
)
SETTINGS = {setting.name: setting for setting in (REFERENCE, *CANDIDATES)}
WHY = ("The candidates start from ngspice as shipped, add KLU and the charge tolerance of 1e-16 that the earlier "
       "70 uV shift of code 255 calls for, and from there change one setting at a time (a 5 ns step cap, gear, "
       "reltol=1e-4), with SPARSE at 1e-16 kept to show what the solver alone is worth.")


def levels():
    """Names of the levels read in every run: C2 before the join and OUT at the end of the frame, per word."""
    return [f"{node}_{code}" for code in CODES for node in ("c2", "out")]


def read_times():
    """{level: time (s)}. C2 is read 1 ns before the CLK edge of clock 9, OUT 1 ns before the end of the frame."""
    times = {}
    for index, code in enumerate(CODES):
        first = 1 + index * CLOCKS
        times[f"c2_{code}"] = (first + 8) * PERIOD - 1e-9
        times[f"out_{code}"] = (first + CLOCKS) * PERIOD - 1e-9
    return times


def deck(setting, header, netlist):
    lines = [
        f"* rt_dac8 simulator study, setting {setting.name}: words {', '.join(map(str, CODES))}, one frame each",
        f'.include "{header}"',
        f'.include "{netlist}"',
        "",
    ]
    lines += sources(CODES, RTRIM)
    lines += ["", ".options num_threads=1"]
    if setting.options:
        lines.append(f".options {setting.options}")
    lines += [".control", "set numdgt=10", "save v(out) v(xdut.c2)", f"tran {setting.step} {STOP:.6e}"]
    # meas keeps seven digits, which is 0.1 uV at these levels
    for name, at in read_times().items():
        node = "v(xdut.c2)" if name.startswith("c2") else "v(out)"
        lines += [f"meas tran {name} find {node} at={at:.6e}",
                  f"let {name}_uv = 1e6 * ({name} - {VREFL})", f"print {name}_uv"]
    lines += ["rusage all", ".endc", ".end", ""]
    return "\n".join(lines)


STATISTICS = {
    "points": "Accepted timepoints",
    "rejected": "Rejected timepoints",
    "iterations": "Transient iterations",
    "seconds": "Transient analysis time",
}
STALLED = re.compile(r"timestep too small", re.I)
FAILED = re.compile(r"^\s*(error\b|fatal\b)|simulation\(s\) aborted|doAnalyses:", re.I | re.M)


def statistics(text):
    """{points, rejected, iterations, seconds} from the rusage of a run; every one must be there once, as a number."""
    found = {}
    for key, label in STATISTICS.items():
        lines = re.findall(rf"^{label}\s*=\s*(.*?)\s*$", text, re.M)
        if len(lines) != 1:
            raise StudyError(f"ngspice printed {len(lines)} lines '{label}', not one")
        try:
            value = float(lines[0])
        except ValueError:
            raise StudyError(f"cannot read '{label} = {lines[0]}'") from None
        if not math.isfinite(value) or value < 0:
            raise StudyError(f"'{label} = {lines[0]}' is not a count or a time")
        found[key] = value
    return found


def printed_levels(text):
    """{level: uV above VREFL} as the deck prints them; a level missing, twice or not a number raises."""
    found = {}
    for name in levels():
        lines = re.findall(rf"^{name}_uv\s*=\s*(\S+)\s*$", text, re.M)
        if len(lines) != 1:
            raise StudyError(f"ngspice printed {len(lines)} values of {name}_uv, not one")
        found[name] = number(lines[0], name)
    return found


def number(text, name):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise StudyError(f"{name} = {text!r} is not a number") from None
    if not math.isfinite(value):
        raise StudyError(f"{name} = {text} is not finite")
    return value


def outcome(text):
    """(failure code or 0, levels, statistics) of a finished run's log."""
    if STALLED.search(text):
        return 1, None, None
    if FAILED.search(text):
        return 3, None, None
    try:
        found = printed_levels(text)
    except StudyError:
        return 4, None, None
    return 0, found, statistics(text)


def solver(text):
    """The linear solver that ngspice reports using."""
    found = re.findall(r"^Using (.+?) as Direct Linear Solver\s*$", text, re.M)
    if len(set(found)) != 1:
        raise StudyError(f"ngspice named {len(set(found))} linear solvers, not one")
    return found[0]


class Slot:
    """One of WORKERS lock files, so that the corners, each in its own signoff run, share four ngspice processes."""

    def __init__(self, wait=2.0):
        self.wait = wait

    def __enter__(self):
        SLOTS.mkdir(parents=True, exist_ok=True)
        while True:
            for index in range(WORKERS):
                handle = open(SLOTS / f"slot{index}", "w")
                try:
                    fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
                except BlockingIOError:
                    handle.close()
                    continue
                self.handle = handle
                return self
            time.sleep(self.wait)

    def __exit__(self, *exception):
        self.handle.close()


def simulate(setting, folder, header, netlist):
    """Runs one setting in its own folder and returns its record."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(deck(setting, header, netlist))
    environment = dict(os.environ, OMP_NUM_THREADS="1", OPENBLAS_NUM_THREADS="1")
    # the references are the longest runs, so they ask for a free slot more often than the candidates
    with Slot(0.2 if setting == REFERENCE else 2.0), open(folder / "ngspice.log", "w") as log:
        start = time.monotonic()
        process = subprocess.Popen(["stdbuf", "-oL", "ngspice", "-b", "deck.sp"], cwd=folder, env=environment,
                                   stdin=subprocess.DEVNULL, stdout=log, stderr=subprocess.STDOUT,
                                   start_new_session=True)
        # wait4 rather than wait, for the run's own CPU time
        timed_out = False
        while True:
            pid, status, usage = os.wait4(process.pid, os.WNOHANG)
            if pid:
                break
            if time.monotonic() - start > setting.minutes * 60:
                timed_out = True
                os.killpg(process.pid, signal.SIGKILL)
                pid, status, usage = os.wait4(process.pid, 0)
                break
            time.sleep(1)
        process.returncode = os.waitstatus_to_exitcode(status)
        wall = time.monotonic() - start
    record = {"step": setting.step, "options": setting.options, "wall": wall,
              "cpu": usage.ru_utime + usage.ru_stime, "load": os.getloadavg()[0], "failed": 0}
    text = (folder / "ngspice.log").read_text(errors="replace")
    if timed_out:
        record["failed"] = 2
        return record
    failed, found, counts = outcome(text)
    if failed == 0 and process.returncode != 0:
        failed = 3
    record["failed"] = failed
    if failed == 0:
        # ngspice 45 falls back to SPARSE unless klu is given, so the solver is checked against the options
        record["solver"] = solver(text)
        if ("klu" in setting.options.split()) != (record["solver"] == "KLU"):
            raise StudyError(f"{setting.name} ran on {record['solver']} with options '{setting.options}'")
        record["levels"] = found
        record |= counts
    return record


def deviation(levels_of, reference):
    """Largest |level - reference| in uV over the levels of one corner."""
    return max(abs(levels_of[name] - reference[name]) for name in reference)


def run_corner(names):
    """The command of the study bench: every setting at the corner that signoff gives, four at a time at most."""
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    chosen = [REFERENCE] + [SETTINGS[name] for name in names if name != REFERENCE.name]
    records = {}
    with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
        futures = {setting.name: pool.submit(simulate, setting, folder / setting.name, header, netlist)
                   for setting in chosen}
        for name, future in futures.items():
            records[name] = future.result()
    (folder / RECORD).write_text(json.dumps({"corner": os.environ.get("SIGNOFF_CORNER", ""), "stop": STOP,
                                             "runs": records}, indent=1) + "\n")

    reference = records[REFERENCE.name]
    if reference["failed"]:
        print(f"study: the reference failed ({FAILURES[reference['failed']]}); see {folder / REFERENCE.name}",
              file=sys.stderr)
        return 1
    for name, record in records.items():
        print(f"{name}_failed = {record['failed']}")
        if record["failed"] == 0:
            print(f"{name}_rate = {record['seconds'] / (STOP * 1e6):.6g}")
            if name != REFERENCE.name:
                print(f"{name}_deviation_uv = {deviation(record['levels'], reference['levels']):.6g}")
    return 0


def checked_levels(found, where):
    if not isinstance(found, dict):
        raise StudyError(f"{where} holds no levels")
    missing = [name for name in levels() if name not in found]
    if missing:
        raise StudyError(f"{where} has no level {', '.join(missing)}")
    return {name: number(found[name], f"{where} {name}") for name in levels()}


def choose(reference, candidates, tolerance=TOLERANCE_UV):
    """The fastest candidate whose every level is within tolerance of the reference at every corner.

    reference is {corner: {level: uV}}, and candidates {name: {corner: record}}, where a record holds failed
    (0 when the run finished), seconds and, when it finished, levels. Returns (name, {name: largest difference}).
    """
    corners = list(reference)
    if not corners:
        raise StudyError("the reference has no corner")
    expected = {corner: checked_levels(reference[corner], f"the reference at {corner}") for corner in corners}
    differences, kept = {}, []
    for name, records in candidates.items():
        if set(records) != set(corners):
            raise StudyError(f"{name} was run at {sorted(records)}, not at {sorted(corners)}")
        flags = [records[corner].get("failed") for corner in corners]
        if any(type(flag) is not int for flag in flags):
            raise StudyError(f"{name} has a record without a failure code")
        if any(flags):
            differences[name] = math.inf
            continue
        largest = 0.0
        for corner in corners:
            found = checked_levels(records[corner].get("levels"), f"{name} at {corner}")
            largest = max(largest, deviation(found, expected[corner]))
        differences[name] = largest
        if largest <= tolerance:
            seconds = sum(number(records[corner].get("seconds"), f"{name} seconds at {corner}") for corner in corners)
            kept.append((seconds, name))
    if not kept:
        raise StudyError(f"no candidate is within {tolerance:g} uV of the reference at every corner")
    return min(kept)[1], differences


def rate(record):
    """Core seconds of the transient for each us of simulated tile."""
    return record["seconds"] / (STOP * 1e6)


# CI clocks as the plan counts them, with 10-bit words for dac10
CI_BENCHES = (
    ("dac", 61, 56, "fit words 255 and 0 and verification words 255, 127, 128 and 0, with four hold clocks each"),
    ("carry", 7, 116, "seven corners"),
    ("frame", 54, 32, "seven corners, seven runs under the widened-tail fault and 40 mismatch samples"),
    ("fft", 1, 64 * 11, "64 words of 11 clocks at tt"),
    ("dac10", 7, 2 * 10 + 4 + 4 * 10 + 4, "the dac run in 10-bit words at seven corners"),
)
CI_FIXED = (("noise and inject", 5.0), ("builds, DRC, LVS, extraction and tests", 15.0))


def ci_minutes(seconds_per_us):
    """[(bench, runs, clocks, core-minutes)] and the total in core-minutes at a rate in core s per us."""
    rows = [(name, runs, clocks, runs * clocks * PERIOD * 1e6 * seconds_per_us / 60)
            for name, runs, clocks, _ in CI_BENCHES]
    return rows, sum(row[3] for row in rows) + sum(minutes for _, minutes in CI_FIXED)


def signoff_corner(corner, names):
    """One corner of the study through signoff sim, in its own output folder. Returns the run's record."""
    out = ROOT / "build" / "study" / corner
    environment = dict(os.environ, STUDY_SETTINGS=",".join(names))
    done = subprocess.run(["signoff", "sim", CONFIG, "study", "--corner", corner, "--out", str(out)], cwd=ROOT,
                          capture_output=True, text=True, env=environment)
    if done.returncode != 0:
        raise SimulationError(f"signoff sim failed at {corner}:\n{done.stdout}{done.stderr}")
    flags = parse_sim(done.stdout, "study", corner, [f"{name}_failed" for name in [REFERENCE.name, *names]])
    found = glob.glob(str(out / "spec" / "study" / "*" / RECORD))
    if len(found) != 1:
        raise SimulationError(f"signoff sim at {corner} left {len(found)} records of the study, not one")
    # signoff sim prints five digits and 30 figures, so the levels come from the run's own record
    record = json.loads(pathlib.Path(found[0]).read_text())["runs"]
    for name in [REFERENCE.name, *names]:
        if name not in record or record[name]["failed"] != flags[f"{name}_failed"]:
            raise SimulationError(f"the record of {name} at {corner} does not match what signoff sim printed")
    return record


def spoken(items):
    items = [str(item) for item in items]
    return items[0] if len(items) == 1 else ", ".join(items[:-1]) + " and " + items[-1]


def table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header, *rows]:
        lines += [f"   * - {row[0]}"] + [f"     - {cell}" for cell in row[1:]]
    return lines + [""]


def options_text(options):
    return f"``{options}``" if options else "(none)"


def report(results, corners, names, kept, differences, wall, command):
    reference = {corner: results[corner][REFERENCE.name] for corner in corners}
    core = sum(record["cpu"] for corner in corners for record in results[corner].values()) / 60
    lines = [
        "Simulator study",
        "===============",
        "",
        "Design",
        "------",
        "",
        f"Every setting converts words {spoken(CODES)} on the extracted tile, one frame of "
        f"{CLOCKS} clocks at 16 MHz each, LSB first, with DIN, SYNC and CONV changing on the falling CLK edge as in "
        f"the convert bench. VREFL is {VREFL} V, VREFH is {VREFH} V, 1 uA is fed into IBIAS, OUT drives 2 pF, and "
        f"the ratio and offset codes are {RTRIM} and 0. C2 is read 1 ns before the rising CLK edge of clock 9, at the "
        "end of the P2 of bit 8 and before the buffer input is joined, and OUT is read 1 ns before the end of the "
        f"frame, so every run gives {len(levels())} levels.",
        "",
        f"The reference runs with a step argument of ``{REFERENCE.step}``, which in ngspice also caps the time step, "
        f"and {options_text(REFERENCE.options)}. A candidate is kept when every level lies within "
        f"{TOLERANCE_UV:.1f} uV (0.02 LSB) of the reference at {spoken(corners)}, and the fastest such candidate, "
        "by the sum of its transient CPU seconds over the corners, is the setting of every deck and test of the tile "
        "and the control. A candidate that stalls (timestep too small), fails or times out is rejected. "
        + WHY,
        "",
        "Each setting runs as its own ngspice process with one thread in its own folder, and no more than "
        f"{WORKERS} processes run at once over the whole study. Time points, iterations and CPU seconds are those of "
        "the transient as ngspice's rusage gives them, and the rate is the CPU seconds for each us of simulated tile "
        f"({STOP * 1e6:.4f} us per run).",
        "",
        "Settings",
        "--------",
        "",
    ]
    rows = []
    for name in [REFERENCE.name, *names]:
        setting = SETTINGS[name]
        rows.append([name, setting.step, options_text(setting.options)])
    lines += table(["setting", "step", "options"], rows)

    lines += ["Results", "-------", "",
              "Time points are the accepted ones, and the difference is the largest over the levels of the corner "
              "against the reference.", ""]
    for corner in corners:
        rows = []
        for name in [REFERENCE.name, *names]:
            record = results[corner][name]
            if record["failed"]:
                rows.append([name, FAILURES[record["failed"]], "", "", ""])
                continue
            difference = ""
            if name != REFERENCE.name:
                difference = f"{deviation(record['levels'], reference[corner]['levels']):.1f}"
            rows.append([name, f"{record['points']:.0f}", f"{record['iterations']:.0f}", f"{rate(record):.1f}",
                         difference])
        lines += [f"At {corner}:", ""]
        lines += table(["setting", "time points", "iterations", "core s per us", "difference (uV)"], rows)

    rows = [[name, "rejected" if math.isinf(value) else f"{value:.1f}"] for name, value in differences.items()]
    lines += ["Over all corners:", ""]
    lines += table(["setting", "largest difference (uV)"], rows)

    setting = SETTINGS[kept]
    tt = "tt" if "tt" in corners else corners[0]
    kept_rate = rate(results[tt][kept])
    lines += ["Kept setting", "------------", "",
              f"The kept setting is {kept}, which rangetrim/simulation.py holds as:", "",
              ".. code-block:: python", "",
              f'   STEP = "{setting.step}"', f'   OPTIONS = "{setting.options}"', "",
              f"At {tt} the tile takes {kept_rate:.1f} core s per us at this setting, against the {BUDGET:.0f} s of "
              f"the plan, and it is {'within' if kept_rate <= BUDGET else 'over'} that budget."]
    default = results[tt].get("default")
    if default is not None and default["failed"] == 0:
        lines.append(f"At ngspice's default settings (step argument 1 ns, no options) the same tile takes "
                     f"{rate(default):.1f} core s per us.")
    elif default is not None:
        lines.append(f"At ngspice's default settings the run {FAILURES[default['failed']]}, so it gives no rate.")
    lines.append("")

    rows, total = ci_minutes(kept_rate)
    plan_rows, plan_total = ci_minutes(BUDGET)
    lines += ["Projected CI time", "-----------------", "",
              "The benches of the plan are counted in clocks of 62.5 ns, at the rate of the kept setting at "
              f"{tt} and at the plan's {BUDGET:.0f} s per us.", ""]
    body = []
    for (name, runs, clocks, minutes), (_, _, _, planned), (_, _, _, what) in zip(rows, plan_rows, CI_BENCHES):
        body.append([name, what, str(runs), str(clocks), f"{minutes:.1f}", f"{planned:.1f}"])
    for name, minutes in CI_FIXED:
        body.append([name, "", "", "", f"{minutes:.0f}", f"{minutes:.0f}"])
    body.append(["total", "", "", "", f"{total:.1f}", f"{plan_total:.1f}"])
    lines += table(["bench", "what is run", "runs", "clocks per run", "core-minutes at the kept rate",
                    f"core-minutes at {BUDGET:.0f} s per us"], body)
    if total > CI_LIMIT:
        lines.append(f"At the kept rate the CI total is {total:.0f} core-minutes, over the {CI_LIMIT:.0f} core-minutes "
                     "that CI allows.")
    else:
        lines.append(f"At the kept rate the CI total is {total:.0f} core-minutes, within the {CI_LIMIT:.0f} "
                     "core-minutes that CI allows.")
    if plan_total > CI_LIMIT:
        lines.append(f"Counted this way, the plan's own {BUDGET:.0f} s per us gives {plan_total:.0f} core-minutes, "
                     "which is also over.")
    lines += ["", "Run", "---", "",
              f"This file was generated by ``{command}`` at commit {commit()}, from runs of the extracted rt_dac8 "
              f"through ``signoff sim {CONFIG} study``. Rerun the generator rather than editing it. The study took "
              f"{wall / 60:.0f} minutes of wall time and {core:.0f} core-minutes of ngspice."]
    loads = [record["load"] for corner in corners for record in results[corner].values() if "load" in record]
    if loads:
        lines.append(f"The machine's one-minute load average lay between {min(loads):.1f} and {max(loads):.1f} "
                     f"at the ends of the runs, on {os.cpu_count()} cores, and the rates include what other work "
                     "took from the shared cores.")
    lines.append("")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(prog=f"{COMMAND}")
    parser.add_argument("--run", action="store_true", help="run the settings at the corner that signoff gives")
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--settings", default=",".join(setting.name for setting in CANDIDATES),
                        help="candidates, with commas between them")
    parser.add_argument("out", nargs="?", default=str(ROOT / "doc" / "simulation.rst"))
    arguments = parser.parse_args()

    if arguments.run:
        names = [name for name in os.environ.get("STUDY_SETTINGS", arguments.settings).split(",") if name]
        unknown = [name for name in names if name not in SETTINGS]
        if unknown:
            print(f"study: no setting {', '.join(unknown)}", file=sys.stderr)
            return 2
        return run_corner(names)

    corners = [corner for corner in arguments.corners.split(",") if corner]
    names = [name for name in arguments.settings.split(",") if name]
    unknown = [name for name in names if name not in SETTINGS or name == REFERENCE.name]
    if unknown:
        raise SystemExit(f"study: no candidate {', '.join(unknown)}")
    start = time.monotonic()
    with concurrent.futures.ThreadPoolExecutor(len(corners)) as pool:
        futures = {corner: pool.submit(signoff_corner, corner, names) for corner in corners}
        try:
            results = {corner: future.result() for corner, future in futures.items()}
        except SimulationError as error:
            raise SystemExit(f"study: {error}")
    wall = time.monotonic() - start
    reference = {corner: results[corner][REFERENCE.name]["levels"] for corner in corners}
    candidates = {name: {corner: results[corner][name] for corner in corners} for name in names}
    try:
        kept, differences = choose(reference, candidates)
    except StudyError as error:
        raise SystemExit(f"study: {error}")
    command = " ".join([COMMAND, *map(shlex.quote, sys.argv[1:])])
    pathlib.Path(arguments.out).write_text(report(results, corners, names, kept, differences, wall, command))
    print(f"kept {kept}:")
    print(f'STEP = "{SETTINGS[kept].step}"')
    print(f'OPTIONS = "{SETTINGS[kept].options}"')
    return 0


if __name__ == "__main__":
    sys.exit(main())
