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

from ..records import list_table, number, parsed
from ..spice import ROOT, RUSAGE, SimulationError, commit, eng, parse_sim, rusage, spoken
from ..stimulus import CLOCKS, PERIOD, RTRIM, VREFH, VREFL, sources

CODES = (0, 127, 128, 255)
WIDTH = 8
CORNERS = ("tt", "ss_cold", "ff_hot")
LSB_UV = 1e6 * (VREFH - VREFL) / 256
# C2 levels give the linearity and OUT levels the offset and the settling, each with its own bound. The tester
# reads the carry error on OUT alone, so OUT(128) - OUT(127) is held to the C2 bound
TOLERANCES_UV = {"c2": 0.02 * LSB_UV, "out": 0.05 * LSB_UV, "carry": 0.02 * LSB_UV}
LABELS = {"c2": "C2", "out": "OUT", "carry": "OUT carry"}
STOP = (1 + len(CODES) * CLOCKS) * PERIOD
# the control clock runs in clocks 1 to 9 of a frame and is stopped in the other seven and in the lead clock
RUNNING = WIDTH + 1
CONVERTING_CLOCKS = len(CODES) * RUNNING
HOLD_CLOCKS = 1 + len(CODES) * (CLOCKS - RUNNING)
# the core ms per iteration that the CI budget takes for a quiet machine
BUDGET_MS = 1.1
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
    Setting("charge_5n", "5n", "chgtol=1e-16"),
    Setting("klu_charge", "1n", "klu chgtol=1e-16"),
    Setting("klu_charge_5n", "5n", "klu chgtol=1e-16"),
    Setting("klu_charge_gear", "1n", "klu chgtol=1e-16 method=gear"),
    Setting("klu_charge_reltol", "1n", "klu chgtol=1e-16 reltol=1e-4"),
    Setting("klu_charge15", "1n", "klu chgtol=1e-15"),
    Setting("klu_charge15_gear", "1n", "klu chgtol=1e-15 method=gear"),
)
SETTINGS = {setting.name: setting for setting in (REFERENCE, *CANDIDATES)}
WHY = ("The candidates start from ngspice as shipped, add KLU and a charge tolerance of 1e-16, and from there "
       "change one setting at a time (a 5 ns step cap, gear, reltol=1e-4, and a charge tolerance of 1e-15 with "
       "either rule). The setting charge, SPARSE at 1e-16, shows what the solver alone is worth, and charge_5n "
       "runs it at the 5 ns step cap.")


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


def converting_spans():
    """[(start, stop)] in s of the clocks in which the control clock runs, 1 to 9 of every frame."""
    return [((1 + index * CLOCKS) * PERIOD, (1 + index * CLOCKS + RUNNING) * PERIOD) for index in range(len(CODES))]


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
    lines += [".control", "set numdgt=10", "save v(out) v(xdut.c2)", f"tran {setting.step} {eng(STOP)}"]
    # meas keeps seven digits, which is 0.1 uV at these levels
    for name, at in read_times().items():
        node = "v(xdut.c2)" if name.startswith("c2") else "v(out)"
        lines += [f"meas tran {name} find {node} at={eng(at)}",
                  f"let {name}_uv = 1e6 * ({name} - {VREFL})", f"print {name}_uv"]
    # accepted points in the clocks that convert, for the iterations of each kind of clock
    spans = " + ".join(f"(time ge {eng(start)}) * (time lt {eng(stop)})" for start, stop in converting_spans())
    lines += [f"let converting = {spans}", "let points_converting = mean(converting) * length(converting)",
              "print points_converting", "rusage all", ".endc", ".end", ""]
    return "\n".join(lines)


STATISTICS = RUSAGE | {"converting": "points_converting"}
STALLED = re.compile(r"timestep too small", re.I)
FAILED = re.compile(r"^\s*(error\b|fatal\b)|simulation\(s\) aborted|doAnalyses:", re.I | re.M)


def statistics(text):
    """{points, rejected, iterations, seconds, converting} from a run's log; every one there once, as a number."""
    found = rusage(text, STATISTICS, StudyError)
    if found["converting"] > found["points"]:
        raise StudyError(f"{found['converting']:.0f} points of the converting clocks, more than the "
                         f"{found['points']:.0f} accepted")
    return found


def by_kind(record):
    """{kind: iterations per clock}, the run's iterations split between the kinds of clock by their accepted points."""
    share = record["converting"] / record["points"]
    return {"converting": record["iterations"] * share / CONVERTING_CLOCKS,
            "hold": record["iterations"] * (1 - share) / HOLD_CLOCKS}


def printed_levels(text):
    """{level: uV above VREFL} as the deck prints them; a level missing, twice or not a number raises."""
    found = {}
    for name in levels():
        lines = re.findall(rf"^{name}_uv\s*=\s*(\S+)\s*$", text, re.M)
        if len(lines) != 1:
            raise StudyError(f"ngspice printed {len(lines)} values of {name}_uv, not one")
        found[name] = parsed(lines[0], name, StudyError)
    return found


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


def carry(levels_of):
    """OUT at word 128 less OUT at word 127, in uV."""
    return levels_of["out_128"] - levels_of["out_127"]


def deviations(levels_of, reference):
    """{quantity: difference from the reference in uV} of one corner: the largest over the C2 levels and over the
    OUT levels, and that of the OUT carry."""
    found = {quantity: max(abs(levels_of[name] - reference[name]) for name in reference
                           if name.startswith(f"{quantity}_"))
             for quantity in ("c2", "out")}
    found["carry"] = abs(carry(levels_of) - carry(reference))
    return found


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
    # signoff sim prints 30 figures at most, so the levels stay in the record
    for name, record in records.items():
        print(f"{name}_failed = {record['failed']}")
        if record["failed"] == 0:
            print(f"{name}_iterations = {record['iterations']:.0f}")
    return 0


def checked_levels(found, where):
    if not isinstance(found, dict):
        raise StudyError(f"{where} holds no levels")
    missing = [name for name in levels() if name not in found]
    if missing:
        raise StudyError(f"{where} has no level {', '.join(missing)}")
    return {name: number(found[name], f"{where} {name}", StudyError) for name in levels()}


def choose(reference, candidates, tolerances=TOLERANCES_UV):
    """The candidate with the fewest iterations over the corners whose C2 levels, OUT levels and OUT carry all lie
    within their tolerances of the reference at every corner.

    reference is {corner: {level: uV}}, and candidates {name: {corner: record}}, where a record holds failed
    (0 when the run finished), iterations and, when it finished, levels. Returns (name, {name: {quantity: largest
    difference in uV}}), with infinite differences for a candidate whose run failed at any corner.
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
            differences[name] = {quantity: math.inf for quantity in tolerances}
            continue
        largest = {quantity: 0.0 for quantity in tolerances}
        for corner in corners:
            found = deviations(checked_levels(records[corner].get("levels"), f"{name} at {corner}"),
                               expected[corner])
            largest = {quantity: max(largest[quantity], found[quantity]) for quantity in tolerances}
        differences[name] = largest
        if all(largest[quantity] <= tolerances[quantity] for quantity in tolerances):
            iterations = sum(number(records[corner].get("iterations"), f"{name} iterations at {corner}",
                                    StudyError) for corner in corners)
            kept.append((iterations, name))
    if not kept:
        bounds = spoken([f"{value:g} uV on {LABELS[quantity]}" for quantity, value in tolerances.items()])
        raise StudyError(f"no candidate is within {bounds} of the reference at every corner")
    return min(kept)[1], differences


def rate(record):
    """Core ms of the transient for each Newton iteration."""
    return 1e3 * record["seconds"] / record["iterations"]


# CI in runs, then clocks in which the control clock runs and clocks of hold (the lead clock among them); a hold
# after a word starts with one running clock, for the offset step and the join
CI_BENCHES = (
    ("dac", 49, 50, 7, "7 corners, 40 samples and the two dac faults at tt: fit words 255 and 0, then verification "
                       "words 255, 127, 128 and 0, each group followed by four hold clocks"),
    ("frame", 8, 18, 15, "7 corners and the widened-tail fault at tt: a frame of code 0 and a frame of code 255"),
    ("carry", 7, 114, 4, "7 corners: the fit words and their hold, then codes 1 to 64 of the major carries"),
    ("dac10", 7, 62, 7, "7 corners: the dac run in 10-bit words"),
    ("fft", 1, 725, 4, "tt: the fit in 10-bit words and its hold, then 64 words of 11 clocks"),
)
# trnoise sets a breakpoint at every sample, so these two are estimated rather than counted in clocks
CI_COUNTED = (("ktc", 0.4e6, "tt: a word of 120 bits with trnoise sources and the run without them (estimated, "
                             "not written yet)"),
              ("inject", 0.03e6, "four clocks of a word at tt (estimated, not written yet)"))
CI_FIXED = (("builds, DRC, LVS, extraction, tests and the noise bench", 15.0),)


def ci_count(per_clock):
    """[(bench, runs, converting clocks, hold clocks, iterations)] and the total iterations of CI, at
    per_clock = {kind: iterations per clock}."""
    rows = [(name, runs, running, hold, runs * (running * per_clock["converting"] + hold * per_clock["hold"]))
            for name, runs, running, hold, _ in CI_BENCHES]
    rows += [(name, 1, None, None, iterations) for name, iterations, _ in CI_COUNTED]
    return rows, sum(row[4] for row in rows)


def ci_minutes(iterations, ms_per_iteration):
    """Core-minutes of CI: the iterations at a cost in core ms each, and the fixed stages."""
    return iterations * ms_per_iteration / 6e4 + sum(minutes for _, minutes in CI_FIXED)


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


def options_text(options):
    return f"``{options}``" if options else "(none)"


def verdict(name, kept, difference, tolerances=TOLERANCES_UV):
    if math.isinf(difference["c2"]):
        return "rejected, a run failed"
    missed = [LABELS[quantity] for quantity in tolerances if difference[quantity] > tolerances[quantity]]
    if missed:
        return f"rejected on {spoken(missed)}"
    return "kept" if name == kept else "within every bound"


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
        f"and {options_text(REFERENCE.options)}. Each candidate is judged by the quantity it reads. Every C2 level, "
        f"which gives DNL, INL and the carry steps, must lie within {TOLERANCES_UV['c2']:.1f} uV (0.02 LSB) of the "
        f"reference, and every OUT level, which gives the offset and the settling, within "
        f"{TOLERANCES_UV['out']:.2f} uV (0.05 LSB). The tester reads the carry error on OUT alone, so the OUT "
        f"carry (OUT at word 128 less OUT at word 127) must also lie within {TOLERANCES_UV['carry']:.1f} uV of the "
        f"same step in the reference. The bounds hold at {spoken(corners)}. Of the candidates within every bound, "
        "the one with the fewest Newton iterations summed over the corners is the setting of every deck and test of "
        "the tile and the control. Iterations do not depend on the machine, while core seconds do. A candidate that "
        "stalls (timestep too small), fails or times out is rejected. " + WHY,
        "",
        "Each setting runs as its own ngspice process with one thread in its own folder, and no more than "
        f"{WORKERS} processes run at once over the whole study. Time points, iterations and CPU seconds are those of "
        f"the transient as ngspice's rusage gives them, over {STOP * 1e6:.4f} us of tile. Of the {CLOCKS * len(CODES) + 1} "
        f"clocks of a run, {CONVERTING_CLOCKS} convert (clocks 1 to {RUNNING} of each frame, in which the control "
        f"clock runs) and {HOLD_CLOCKS} hold with the control clock stopped (the lead clock and clocks {RUNNING + 1} "
        f"to {CLOCKS}). The iterations of each kind of clock are the run's iterations shared out in proportion to "
        "the accepted points that fall in it, which the deck counts.",
        "",
        "Settings",
        "--------",
        "",
    ]
    rows = []
    for name in [REFERENCE.name, *names]:
        setting = SETTINGS[name]
        rows.append([name, setting.step, options_text(setting.options)])
    lines += list_table(["setting", "step", "options"], rows)

    lines += ["Results", "-------", "",
              "Time points are the accepted ones. The C2 and OUT differences are the largest over the levels of the "
              "corner against the reference, and the carry difference is that of the OUT carry against the "
              "reference's.", ""]
    for corner in corners:
        rows = []
        for name in [REFERENCE.name, *names]:
            record = results[corner][name]
            if record["failed"]:
                rows.append([name, FAILURES[record["failed"]], "", "", "", "", ""])
                continue
            cells = [""] * len(TOLERANCES_UV)
            if name != REFERENCE.name:
                found = deviations(record["levels"], reference[corner]["levels"])
                cells = [f"{found[quantity]:.1f}" for quantity in TOLERANCES_UV]
            rows.append([name, f"{record['points']:.0f}", f"{record['iterations']:.0f}", f"{rate(record):.2f}",
                         *cells])
        lines += [f"At {corner}:", ""]
        lines += list_table(["setting", "time points", "iterations", "core ms per iteration",
                        *(f"{LABELS[quantity]} difference (uV)" for quantity in TOLERANCES_UV)], rows)

    rows = []
    for name in names:
        difference = differences[name]
        finished = all(results[corner][name]["failed"] == 0 for corner in corners)
        iterations = f"{sum(results[corner][name]['iterations'] for corner in corners):.0f}" if finished else ""
        cells = ["" if math.isinf(difference[quantity]) else f"{difference[quantity]:.1f}"
                 for quantity in TOLERANCES_UV]
        rows.append([name, iterations, *cells, verdict(name, kept, difference)])
    lines += ["Over all corners:", ""]
    lines += list_table(["setting", "iterations",
                    *(f"largest {LABELS[quantity]} difference (uV)" for quantity in TOLERANCES_UV), "verdict"], rows)

    setting = SETTINGS[kept]
    tt = "tt" if "tt" in corners else corners[0]
    record = results[tt][kept]
    per_clock = by_kind(record)
    lines += ["Kept setting", "------------", "",
              f"The kept setting is {kept}, which rangetrim/simulation.py holds as:", "",
              ".. code-block:: python", "",
              f'   STEP = "{setting.step}"', f'   OPTIONS = "{setting.options}"', "",
              f"At {tt} a run at this setting took {record['iterations']:.0f} iterations for {STOP * 1e6:.4f} us of "
              f"tile, about {per_clock['converting']:.0f} for each clock that converts and {per_clock['hold']:.0f} "
              f"for each clock of hold. An iteration cost {rate(record):.2f} core ms on this machine."]
    default = results[tt].get("default")
    if default is not None and default["failed"] == 0:
        lines.append(f"At ngspice's default settings (step argument 1 ns, no options) the same run takes "
                     f"{default['iterations']:.0f} iterations.")
    elif default is not None:
        lines.append(f"At ngspice's default settings the run {FAILURES[default['failed']]}, so it gives no count.")
    lines.append("")

    rows, total = ci_count(per_clock)
    measured, budgeted = ci_minutes(total, rate(record)), ci_minutes(total, BUDGET_MS)
    lines += ["Projected CI time", "-----------------", "",
              f"The transient benches of CI are counted in clocks of 62.5 ns of each kind, at the iterations "
              f"per clock of the kept setting at {tt}.", ""]
    body = []
    what = {name: text for name, *_, text in CI_BENCHES} | {name: text for name, _, text in CI_COUNTED}
    for name, runs, running, hold, iterations in rows:
        body.append([name, what[name], str(runs), "" if running is None else str(running),
                     "" if hold is None else str(hold), f"{iterations / 1e6:.2f}"])
    body.append(["total", "", "", "", "", f"{total / 1e6:.2f}"])
    lines += list_table(["bench", "what is run", "runs", "converting clocks per run", "hold clocks per run",
                         "iterations (millions)"], body)
    fixed = sum(minutes for _, minutes in CI_FIXED)
    lines.append(f"With {fixed:.0f} core-minutes for the {CI_FIXED[0][0]}, CI comes to {measured:.0f} core-minutes at "
                 f"the {rate(record):.2f} ms per iteration measured here and {budgeted:.0f} core-minutes at the "
                 f"{BUDGET_MS} ms that the budget takes for a quiet machine, against the {CI_LIMIT:.0f} core-minutes "
                 "that CI allows.")
    over = [label for label, minutes in (("measured", measured), ("budgeted", budgeted)) if minutes > CI_LIMIT]
    if over:
        lines.append(f"At the {' and the '.join(over)} cost CI is over that budget.")
    else:
        lines.append("Both are within that budget.")
    lines += ["", "Run", "---", "",
              f"This file was generated by ``{command}`` at commit {commit()}, from runs of the extracted rt_dac8 "
              f"through ``signoff sim {CONFIG} study``. Rerun the generator rather than editing it. The study took "
              f"{wall / 60:.0f} minutes of wall time and {core:.0f} core-minutes of ngspice."]
    loads = [record["load"] for corner in corners for record in results[corner].values() if "load" in record]
    if loads:
        lines.append(f"The machine's one-minute load average lay between {min(loads):.1f} and {max(loads):.1f} "
                     f"at the ends of the runs, on {os.cpu_count()} cores, and the core times include what other "
                     "work took from the shared cores.")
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
