"""ngspice runs with the kit's models: one thread, one folder, results read back from a raw file."""

import os
import pathlib
import re
import shutil
import subprocess
import tempfile
import tomllib

from spicelib import RawRead

from .records import parsed

ROOT = pathlib.Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "dac8.limits.toml"


class SimulationError(RuntimeError):
    """ngspice could not run, failed, or left out a result."""


PREFIXES = ((1.0, ""), (1e-3, "m"), (1e-6, "u"), (1e-9, "n"), (1e-12, "p"), (1e-15, "f"))


def net_of(name):
    """The net of a node of an extracted netlist: with wire resistance Magic splits a net into pieces NET__*."""
    return name.split("__", 1)[0]


def eng(value):
    """A value in engineering notation with up to seven digits, as in a written deck: 30.25n, 1.03125u, 2p."""
    if value == 0:
        return "0"
    for scale, prefix in PREFIXES:
        if abs(value) >= scale * (1 - 1e-12):
            break
    return f"{value / scale:.7g}{prefix}"


def corners(limits=LIMITS):
    """The specification's corners, by name."""
    with open(limits, "rb") as file:
        table = tomllib.load(file)
    found = {corner["name"]: corner for corner in table.get("corner", [])}
    if not found:
        raise SimulationError(f"{limits} names no corner")
    return found


def models():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SimulationError("PDK_ROOT is not set")
    library = pathlib.Path(root) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    if not library.is_file():
        raise SimulationError(f"the kit's model library is missing: {library}")
    return library


def section(process, res="nom", cap="nom"):
    """The cards of the model library's section for process, with whole paths, and the passives swapped in."""
    library = models()
    found = re.search(rf"^\.lib {re.escape(process)}[ \t]*$(.*?)^\.endl", library.read_text(), re.S | re.M)
    if found is None:
        raise SimulationError(f"{library} has no section {process!r}")
    lines = []
    for line in found[1].splitlines():
        if line.startswith(".include "):
            line = f'.include "{library.parent / line.split()[1]}"'
        lines.append(line)
    text = "\n".join(lines)
    # the kit pairs its passive corners with typical transistors only
    if (res, cap) != ("nom", "nom"):
        text = text.replace("res_nom", f"res_{res}").replace("cap_nom", f"cap_{cap}")
        text = text.replace("res_typical__cap_typical", f"res_{res}__cap_{cap}")
    return text + "\n"


def passives(corner):
    """(res, cap) of a corner as the model files name them."""
    res, cap = corner.get("res", "nom"), corner.get("cap", "nom")
    for value in (res, cap):
        if value not in ("nom", "low", "high"):
            raise SimulationError(f"corner {corner.get('name')}: passives must be low or high, not {value!r}")
    return res, cap


def header(corner, with_passives=False):
    """Models of the corner's process at its temperature; its passives only when asked for."""
    if with_passives:
        models_part = section(corner["process"], *passives(corner))
    else:
        models_part = f'.lib "{models()}" {corner["process"]}\n'
    return f'{models_part}.temp {corner["temp"]}\n.options num_threads=1\n'


def _ngspice(deck, folder, minutes):
    if shutil.which("ngspice") is None:
        raise SimulationError("ngspice is not installed")
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(deck)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                              timeout=minutes * 60, env=environment)
    except subprocess.TimeoutExpired as error:
        raise SimulationError(f"ngspice ran past {minutes} minutes in {folder}") from error
    (folder / "ngspice.out").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise SimulationError(f"ngspice failed in {folder}: see ngspice.out")
    return done.stdout + done.stderr


def bench(deck, folder, names, minutes=5):
    """Runs a testbench deck that prints 'name = number'; returns {name: value} of the names asked for."""
    text = _ngspice(deck, folder, minutes)
    if re.search(r"^Error|^\s*Error:|failed", text, re.M | re.I):
        raise SimulationError(f"ngspice reported an error in {folder}: see ngspice.out")
    values = {}
    for name in names:
        found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.M)
        if not found:
            raise SimulationError(f"the deck in {folder} printed no {name}")
        try:
            values[name] = float(found[-1])
        except ValueError as error:
            raise SimulationError(f"the deck in {folder} printed {name} = {found[-1]!r}") from error
    return values


def _raw(deck, folder, minutes):
    folder = pathlib.Path(folder)
    raw = folder / "result.raw"
    raw.unlink(missing_ok=True)
    _ngspice(deck, folder, minutes)
    if not raw.is_file():
        raise SimulationError(f"ngspice wrote no result.raw in {folder}: see ngspice.out")
    return RawRead(str(raw))


# a failed dynamic gmin step is only a warning, so the word failed alone is no error here
ERRORS = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such command|"
                    r"unable to open|^too (few|many) parameters", re.I | re.M)


def raw(deck, folder, minutes=5):
    """Runs a deck that must 'write result.raw' and prints no error; returns the raw file read by spicelib."""
    data = _raw(deck, folder, minutes)
    found = ERRORS.search((pathlib.Path(folder) / "ngspice.out").read_text())
    if found:
        raise SimulationError(f"ngspice reported {found[0].strip()!r} in {folder}: see ngspice.out")
    return data


def run(deck, folder, names, minutes=5):
    """Runs deck in folder; the deck must 'write result.raw' the names. Returns {name: value of the first point}."""
    data = _raw(deck, folder, minutes)
    present = set(data.get_trace_names())
    values = {}
    for name in names:
        if name not in present:
            raise SimulationError(f"ngspice left {name} out of the results in {folder}")
        values[name] = float(data.get_trace(name).get_wave(0)[0])
    return values


RUSAGE = {
    "points": "Accepted timepoints",
    "rejected": "Rejected timepoints",
    "iterations": "Transient iterations",
    "seconds": "Transient analysis time",
}


def rusage(text, labels=RUSAGE, error=SimulationError):
    """{key: value} of the lines 'label = number' of an ngspice log; every one must be there once, as a count or
    a time."""
    found = {}
    for key, label in labels.items():
        lines = re.findall(rf"^{label}\s*=\s*(.*?)\s*$", text, re.M)
        if len(lines) != 1:
            raise error(f"ngspice printed {len(lines)} lines '{label}', not one")
        try:
            value = float(lines[0])
        except ValueError:
            raise error(f"cannot read '{label} = {lines[0]}'") from None
        if not value >= 0 or value == float("inf"):
            raise error(f"'{label} = {lines[0]}' is not a count or a time")
        found[key] = value
    return found


def commit():
    """Short hash of the checked-out commit, for generated reports."""
    try:
        return subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                              text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown"


def spoken(items):
    """Items of a report sentence, the last joined by 'and'."""
    items = [str(item) for item in items]
    return items[0] if len(items) == 1 else ", ".join(items[:-1]) + " and " + items[-1]


def waves(deck, folder, names, minutes=5):
    """Runs a transient deck that must 'write result.raw' the names; returns {'time': [...], name: [...]}."""
    data = _raw(deck, folder, minutes)
    present = {name.lower(): name for name in data.get_trace_names()}
    found = {}
    for name in ["time", *names]:
        if name.lower() not in present:
            raise SimulationError(f"ngspice left {name} out of the results in {folder}")
        found[name] = [abs(value) if name == "time" else float(value)
                       for value in data.get_trace(present[name.lower()]).get_wave(0)]
    return found


def parse_sim(text, bench, corner, figures, error=SimulationError):
    """{figure: value} from the line 'BENCH CORNER: name=value, ...' that signoff sim prints; every figure a number."""
    lines = [line for line in text.splitlines() if line.startswith(f"{bench} {corner}: ")]
    if len(lines) != 1:
        raise error(f"signoff sim printed {len(lines)} result lines for {corner}, not one")
    values = {}
    for item in lines[0].split(": ", 1)[1].split(", "):
        found = re.fullmatch(r"(\w+)=([-+0-9.eE]+|nan|inf)", item.strip())
        if found is None:
            raise error(f"cannot read {item!r} in the result line for {corner}")
        values[found[1]] = float(found[2])
    missing = [name for name in figures if name not in values]
    if missing:
        raise error(f"the result line for {corner} has no {', '.join(missing)}")
    bad = [name for name in figures if values[name] != values[name] or abs(values[name]) == float("inf")]
    if bad:
        raise error(f"the result line for {corner} has no number for {', '.join(bad)}")
    return {name: values[name] for name in figures}


def _timed(command, cwd):
    """(exit code, output, core seconds of the command and every process it waited for)."""
    with tempfile.TemporaryFile(mode="w+") as log:
        process = subprocess.Popen(command, cwd=cwd, stdout=log, stderr=subprocess.STDOUT, text=True)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
        log.seek(0)
        return process.returncode, log.read(), usage.ru_utime + usage.ru_stime


def sim(bench, corner, config="signoff/dac8.toml", error=SimulationError, out=None):
    """(exit code, output, core seconds) of signoff sim of one bench at one corner, without mismatch samples.

    Runs of the same bench side by side need an out folder each, since signoff sim locks its default one."""
    if shutil.which("signoff") is None:
        raise error("signoff is not installed")
    command = ["signoff", "sim", config, bench, "--corner", corner, "--samples", "0"]
    return _timed(command + (["--out", str(out)] if out else []), ROOT)


def signoff_sim(bench, corner, figures, error=SimulationError, config="signoff/dac8.toml", timed=False, out=None):
    """Runs one bench at one corner on the extracted netlists through signoff sim; with timed, (figures, core s).

    signoff sim exits non-zero when a row of the bench is missed or not measured, so the exit code is ignored
    once every figure asked for has been printed."""
    code, text, seconds = sim(bench, corner, config, error, out)
    try:
        values = parse_sim(text, bench, corner, figures, error)
    except error as failure:
        raise error(f"signoff sim of {bench} failed at {corner} (exit {code}): {failure}\n{text}") from failure
    return (values, seconds) if timed else values


def sim_folder(text, bench, corner):
    """The run folder of a bench at a corner, from what signoff sim printed."""
    found = re.findall(r"runs in (\S+)$", text, re.M)
    if len(found) != 1:
        raise SimulationError("signoff sim did not say where it ran")
    return ROOT / found[0] / bench / corner


class Session:
    """One interactive ngspice process on a deck, so that a run can change its sources and temperature between
    analyses and keep its mismatch draw."""

    MARKER = "@@ready"

    def __init__(self, deck, folder):
        if shutil.which("ngspice") is None:
            raise SimulationError("ngspice is not installed")
        self.folder = pathlib.Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        (self.folder / "deck.sp").write_text(deck)
        self.log = open(self.folder / "ngspice.log", "w")
        environment = dict(os.environ, OMP_NUM_THREADS="1")
        self.process = subprocess.Popen(["ngspice", "-p", "deck.sp"], cwd=self.folder, env=environment, text=True,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                        bufsize=1)
        self.send([])

    def send(self, commands):
        """What ngspice printed for the commands; an error, a failed measure or an early exit raises."""
        self.process.stdin.write("\n".join([*commands, f"echo {self.MARKER}"]) + "\n")
        self.process.stdin.flush()
        lines = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                self.log.write("".join(lines))
                raise SimulationError(f"ngspice stopped in {self.folder}: see ngspice.log")
            if line.strip() == self.MARKER:
                break
            lines.append(line)
        text = "".join(lines)
        self.log.write(text)
        self.log.flush()
        found = ERRORS.search(text) or re.search(r"^.*\bfailed\b.*$|^\s*Warning.*not available.*$", text,
                                                 re.M | re.I)
        if found:
            raise SimulationError(f"ngspice reported {found[0].strip()!r} in {self.folder}: see ngspice.log")
        return text

    def close(self):
        """Ends ngspice and returns its exit code."""
        try:
            self.process.stdin.write("quit\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            pass
        self.process.stdin.close()
        code = self.process.wait()
        self.log.write(self.process.stdout.read())
        self.log.close()
        return code

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        if self.process.poll() is None:
            self.process.kill()
            self.process.wait()
        if not self.log.closed:
            self.log.close()


def values(text, names, error=SimulationError):
    """{name: value} of lines 'name = number' in ngspice's output; each name there once, as a finite number."""
    found = {}
    for name in names:
        lines = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)", text, re.M)
        if len(lines) != 1:
            raise error(f"ngspice printed {len(lines)} values of {name}, not one")
        found[name] = parsed(lines[0], name, error)
    return found
