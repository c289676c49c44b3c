"""Supply current of rt_dac8 split into the bias, the buffer, the control and the rest of the tile."""

import argparse
import os
import pathlib
import re
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from ..cells import BUFFER, CONTROL
from ..model import OFFSET_BITS, RATIO_BITS
from ..records import parsed
from ..simulation import options_line, tran
from ..spice import SimulationError, eng, net_of, raw, signoff_sim
from ..stimulus import PERIOD, inputs, level, pwl
from . import frame

CORNERS = ("tt", "ff_hot")
IBIAS = 1e-6
VDD = 1.8
FOLLOWER_INPUT = 0.33
# gate capacitance of the 1.8 V devices in F per um2, from the kit's toxe of about 4.15 nm
COX = 8.3e-15
BUDGETS = {"bias": 1.0, "buffer": 20.0, "control": 5.0}
TARGET, LIMIT = 26.0, 30.0
# the tile less the follower over C V f of the control alone; above 1 by the switch gates and tile wiring that
# the control drives, 1.23 at tt
CONTROL_SHARE = (0.85, 1.75)
PARTS = ("bias", "buffer", "control", "rest", "tile")
RUNS = {"frame": ("supply_ua",), "control": ("supply_ua", "cvf_ua", "switched_pf"), "follower": ("supply_ua",)}
CONTROL_INPUTS = {"CLK", "DIN", "SYNC", "CONV", *(f"RTRIM{k}" for k in range(RATIO_BITS)),
                  *(f"OTRIM{k}" for k in range(OFFSET_BITS + 1))}
SUPPLIES = {"VDD", "VSS"}
SCALES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class CurrentError(RuntimeError):
    """A run of the current split failed or left out a figure."""


# extracted netlists

def subcircuit(text, cell):
    """(ports, device lines) of one .subckt of a netlist, continuation lines joined."""
    joined = re.sub(r"\n\+", " ", text)
    found = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+(.*?)$(.*?)^\.ends", joined, re.M | re.S | re.I)
    if found is None:
        raise CurrentError(f"the netlist holds no subcircuit {cell}")
    lines = [line.split() for line in found[2].splitlines() if line.strip() and not line.startswith("*")]
    return found[1].split(), lines


def scaled(word, name):
    """A netlist value such as 2.5f or 4.2e-07 as a float."""
    if word[-1:] in SCALES:
        return parsed(word[:-1], name, CurrentError) * SCALES[word[-1]]
    return parsed(word, name, CurrentError)


def capacitances(text, cell):
    """{net: F} of a cell, every wiring capacitor counted on both its nets and every gate by its area, the pieces
    of a net split by wire resistance summed."""
    _, lines = subcircuit(text, cell)
    found = {}
    for words in lines:
        kind = words[0][0].upper()
        if kind == "C":
            for net in map(net_of, words[1:3]):
                found[net] = found.get(net, 0.0) + scaled(words[3], f"capacitor {words[0]} of {cell}")
        elif kind in "XM" and len(words) > 5 and "fet" in words[5]:
            options = dict(word.split("=", 1) for word in words[6:] if "=" in word)
            try:
                area = scaled(options["w"], f"w of {words[0]}") * scaled(options["l"], f"l of {words[0]}")
            except KeyError as error:
                raise CurrentError(f"device {words[0]} of {cell} has no {error.args[0]}") from error
            area *= float(options.get("m", 1)) * float(options.get("nf", 1))
            gate = net_of(words[2])
            found[gate] = found.get(gate, 0.0) + COX * area
    return found


def rise(time, values, start=frame.FIRST, end=frame.END):
    """Sum of the upward steps of a waveform between start and end (V)."""
    _, values = frame.window(time, values, start, end)
    return float(np.sum(np.clip(np.diff(values), 0, None)))


def switched(capacitance, rises, seconds, clock=PERIOD, vdd=VDD):
    """(average current in A, switched capacitance per clock in F) of nets that rose by rises[net] in seconds.

    A net of capacitance C that rises by dV draws C dV from VDD, so the current is the sum of C times each
    net's total rise divided by the time, and the switched capacitance is that charge per clock over VDD."""
    charge = sum(capacitance[net] * rises[net] for net in rises)
    return charge / seconds, charge / (vdd * seconds / clock)


# the control alone

def control_deck(header, netlist, ports, saved):
    clocks = inputs(frame.CODES, frame.WIDTH)
    nodes = {"VDD": "vdd", "VSS": "0"}
    lines = [f"* {CONTROL.name} alone over the frames of the frame bench", f'.include "{header}"',
             f'.include "{netlist}"', "vdd vdd 0 {vdd}",
             f"vclk clk 0 pulse(0 {{vdd}} 0 1n 1n {eng(PERIOD / 2 - 1e-9)} {eng(PERIOD)})"]
    for index, name in enumerate(("din", "sync", "conv")):
        lines.append(f"v{name} {name} 0 {pwl([clock[index] for clock in clocks])}")
    lines += [f"vr{k} rtrim{k} 0 {level((frame.RTRIM >> k) & 1)}" for k in range(RATIO_BITS)]
    lines += [f"vo{k} otrim{k} 0 {level((frame.OTRIM >> k) & 1)}" for k in range(OFFSET_BITS + 1)]
    lines += ["x1 " + " ".join(nodes.get(port.upper(), port.lower()) for port in ports) + f" {CONTROL.name}",
              options_line(), ".control", tran(frame.END), "write result.raw i(vdd) " + " ".join(saved), ".endc",
              ".end", ""]
    return "\n".join(lines)


def control_run(folder, header, netlist):
    """{supply_ua, cvf_ua, switched_pf} of the extracted control alone, with its outputs unloaded."""
    text = pathlib.Path(netlist).read_text()
    ports, _ = subcircuit(text, CONTROL.name)
    missing = (CONTROL_INPUTS | SUPPLIES) - {port.upper() for port in ports}
    if missing:
        raise CurrentError(f"{CONTROL.name} has no port {', '.join(sorted(missing))}")
    capacitance = capacitances(text, CONTROL.name)
    upper = {port.upper(): port for port in ports}
    # the sources charge the inputs, and the supplies do not move
    driven = {upper[name] for name in CONTROL_INPUTS | SUPPLIES}
    probes = {net: f"v({net.lower()})" if net in ports else f"v(x1.{net.lower()})"
              for net in capacitance if net not in driven}
    data = raw(control_deck(header, netlist, ports, sorted(set(probes.values()))), folder, minutes=30)
    present = {name.lower(): name for name in data.get_trace_names()}

    def trace(name):
        if name not in present:
            raise CurrentError(f"ngspice left {name} out of the results in {folder}")
        return np.real(np.asarray(data.get_trace(present[name]).get_wave(0), dtype=complex))

    wave = {"time": trace("time"), "supply": -trace("i(vdd)")} | {name: trace(name) for name in set(probes.values())}
    frame.check(wave)
    rises = {net: rise(wave["time"], wave[name]) for net, name in probes.items()}
    current, capacity = switched(capacitance, rises, frame.END - frame.FIRST)
    return {"supply_ua": frame.average(wave["time"], wave["supply"]) * 1e6, "cvf_ua": current * 1e6,
            "switched_pf": capacity * 1e12}


# the buffer alone

def follower_deck(header, netlist, ports):
    nodes = {"VDD": "vdd", "VSS": "0", "IBIAS": "ibias", "INP": "inp", "INN": "out", "OUT": "out"}
    return "\n".join([
        f"* {BUFFER.name} as a follower at {FOLLOWER_INPUT} V with 2 pF", f'.include "{header}"',
        f'.include "{netlist}"', "vdd vdd 0 {vdd}", "ibias vdd ibias 1u", f"vin inp 0 {FOLLOWER_INPUT}",
        "x1 " + " ".join(nodes[port.upper()] for port in ports) + f" {BUFFER.name}", "cload out 0 2p",
        ".control", "op", "let supply_ua = -1e6 * i(vdd)", "settype notype supply_ua", "write result.raw supply_ua",
        ".endc", ".end", ""])


def follower_run(folder, header, netlist):
    ports, _ = subcircuit(pathlib.Path(netlist).read_text(), BUFFER.name)
    if {port.upper() for port in ports} != set(BUFFER.ports()):
        raise CurrentError(f"{BUFFER.name} has the ports {' '.join(ports)}")
    data = raw(follower_deck(header, netlist, ports), folder)
    if "supply_ua" not in data.get_trace_names():
        raise CurrentError(f"ngspice left supply_ua out of the results in {folder}")
    return {"supply_ua": float(np.real(data.get_trace("supply_ua").get_wave(0)[0]))}


# the split

def split(tile, control, follower):
    """{part: uA} from the tile, the control alone and the follower, which carries IBIAS."""
    values = {"tile": tile, "control": control, "follower": follower}
    for name, value in values.items():
        if value is None or not np.isfinite(value):
            raise CurrentError(f"the {name} run gave no current")
    bias = IBIAS * 1e6
    return {"bias": bias, "buffer": follower - bias, "control": control, "rest": tile - follower - control,
            "tile": tile}


def control_share(tile, follower, cvf, band=CONTROL_SHARE):
    """(tile - follower) / cvf, all in uA; raises CurrentError unless every figure is a number and the ratio lies
    within band."""
    values = {"tile": tile, "follower": follower, "cvf": cvf}
    for name, value in values.items():
        if value is None or not np.isfinite(value):
            raise CurrentError(f"no {name} current")
    if cvf <= 0:
        raise CurrentError(f"C V f of the control is {cvf:g} uA")
    ratio = (tile - follower) / cvf
    if not band[0] <= ratio <= band[1]:
        raise CurrentError(f"the tile draws {tile - follower:.3f} uA beside the follower, {ratio:.2f} times C V f "
                           f"of the control, outside {band[0]:g} to {band[1]:g}")
    return ratio


def budget(part):
    if part in BUDGETS:
        return f"{BUDGETS[part]:g}"
    if part == "tile":
        return f"{TARGET:g} target, {LIMIT:g} limit"
    return "none"


def table(rows, seconds):
    """Text of the split at each corner ({corner: {part: uA}}) and the core time of each run ({corner: {run: s}})."""
    corners = list(rows)
    width = max(len(part) for part in PARTS) + 2
    head = "part".ljust(width) + "".join(f"{corner + ' (uA)':>18}" for corner in corners) + "   budget (uA)"
    lines = [head, "-" * len(head)]
    for part in PARTS:
        lines.append(part.ljust(width) + "".join(f"{rows[corner][part]:>18.2f}" for corner in corners)
                     + f"   {budget(part)}")
    lines += ["", "run".ljust(width) + "".join(f"{corner + ' core (s)':>18}" for corner in corners)]
    for name in RUNS:
        lines.append(name.ljust(width) + "".join(f"{seconds[corner][name]:>18.0f}" for corner in corners))
    return "\n".join(lines) + "\n"


def measure(corner):
    """({run: {figure: value}}, {run: core seconds}) of the three runs at one corner, side by side."""
    with ThreadPoolExecutor(len(RUNS)) as pool:
        jobs = {name: pool.submit(signoff_sim, name, corner, figures, CurrentError, timed=True)
                for name, figures in RUNS.items()}
        done = {name: job.result() for name, job in jobs.items()}
    return {name: values for name, (values, _) in done.items()}, {name: core for name, (_, core) in done.items()}


def main():
    parser = argparse.ArgumentParser(prog="python -m rangetrim.benches.currents")
    action = parser.add_mutually_exclusive_group()
    action.add_argument("--control", action="store_true", help="the control bench, run by signoff")
    action.add_argument("--follower", action="store_true", help="the follower bench, run by signoff")
    parser.add_argument("--corner", action="append", help="corners of the split (tt and ff_hot unless given)")
    arguments = parser.parse_args()
    try:
        if arguments.control or arguments.follower:
            folder, header, netlist = (os.environ.get(f"SIGNOFF_{name}") for name in ("DIR", "HEADER", "NETLIST"))
            if not (folder and header and netlist):
                raise CurrentError("SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
            run = control_run if arguments.control else follower_run
            for name, value in run(folder, header, netlist).items():
                print(f"{name} = {value:.6g}")
            return
        rows, seconds = {}, {}
        for corner in arguments.corner or CORNERS:
            values, seconds[corner] = measure(corner)
            rows[corner] = split(values["frame"]["supply_ua"], values["control"]["supply_ua"],
                                 values["follower"]["supply_ua"])
    except (CurrentError, SimulationError, frame.FrameError, OSError) as error:
        raise SystemExit(f"currents: {error}")
    print(table(rows, seconds), end="")


if __name__ == "__main__":
    main()
