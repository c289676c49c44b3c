"""ngspice runs with the kit's models: one thread, one folder, results read back from a raw file."""

import os
import pathlib
import shutil
import subprocess
import tomllib

from spicelib import RawRead

ROOT = pathlib.Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "dac8.limits.toml"


class SimulationError(RuntimeError):
    """ngspice could not run, failed, or left out a result."""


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


def header(corner):
    """Models of the corner's transistor process at its temperature. The corner's passives are not applied."""
    return f'.lib "{models()}" {corner["process"]}\n.temp {corner["temp"]}\n.options num_threads=1\n'


def run(deck, folder, names, minutes=5):
    """Runs deck in folder; the deck must 'write result.raw' the names. Returns {name: value of the first point}."""
    if shutil.which("ngspice") is None:
        raise SimulationError("ngspice is not installed")
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(deck)
    raw = folder / "result.raw"
    raw.unlink(missing_ok=True)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                              timeout=minutes * 60, env=environment)
    except subprocess.TimeoutExpired as error:
        raise SimulationError(f"ngspice ran past {minutes} minutes in {folder}") from error
    (folder / "ngspice.out").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or not raw.is_file():
        raise SimulationError(f"ngspice failed in {folder}: see ngspice.out")
    data = RawRead(str(raw))
    present = set(data.get_trace_names())
    values = {}
    for name in names:
        if name not in present:
            raise SimulationError(f"ngspice left {name} out of {raw}")
        values[name] = float(data.get_trace(name).get_wave(0)[0])
    return values
