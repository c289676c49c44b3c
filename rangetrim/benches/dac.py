"""The dac, carry and dac10 benches: the tester on OUT at 27 C, then the verification words at the corner."""

import argparse
import dataclasses
import json
import os
import pathlib
import re
import resource
import sys
import traceback

from .. import calibrate, fit, linearity, simulation
from ..model import OFFSET_BITS, RATIO_BITS, SPAN, ModelError
from ..sizing import trims
from ..sizing.dac import mim_values, unit
from ..spice import RUSAGE, Session, SimulationError, corners, eng, net_of, passives, rusage, values
from ..stimulus import PERIOD, VREFH, VREFL, edges, sources, words

WIDTH = 8
HOLD = 4
CHECK = (255, 127, 128, 0)
CARRY = (1, 2, 3, 4, 7, 8, 15, 16, 31, 32, 63, 64)
TESTER_TEMP = 27
LSB = SPAN / 2 ** WIDTH
# levels are read 1 ns before the CLK edge that ends their P2, while SS is still closed, and OUT 1 ns before the
# end of a hold
EARLY = 1e-9
# C1 is read as the SS enable rises through 0.2 V, after SH, SL and SR have opened and before SS closes
OPENED = 0.2
RECORD = "dac.json"
COUNTS = ("trim_at_end", "ratio_code", "offset_code", "iterations", "points")


class BenchError(RuntimeError):
    """A run that cannot be judged: a level missing, a tool failed, or the netlist lacks a capacitor."""


@dataclasses.dataclass(frozen=True)
class Words:
    """One transient: words back to back, those at the indexes in full read at every share, then hold clocks."""

    codes: tuple
    full: tuple
    hold: int = HOLD
    width: int = WIDTH

    def stop(self):
        return (1 + len(self.codes) * self.width + self.hold) * PERIOD

    def clocks(self):
        return words(self.codes, self.width, self.hold)

    def measures(self):
        """{name: meas line}: C2 at the end of each P2 read, C1 before each share of a full word, OUT after the
        hold."""
        lines = {}
        for index, code in enumerate(self.codes):
            first = 1 + index * self.width
            for k in range(1, self.width + 1) if index in self.full else (self.width,):
                lines[f"c2_{index}_{k}"] = f"find v(xdut.c2) at={eng((first + k) * PERIOD - EARLY)}"
                if index in self.full:
                    lines[f"c1_{index}_{k}"] = f"find v(xdut.c1) when v(xdut.sse)={OPENED} rise={index * self.width + k}"
        if self.hold:
            lines["out"] = f"find v(out) at={eng(self.stop() - EARLY)}"
        return {name: f"meas tran {name} {line}" for name, line in lines.items()}

    def shares(self, found):
        """{code: [C2 at each share above VREFL]} of the full words."""
        return {self.codes[index]: [found[f"c2_{index}_{k}"] - VREFL for k in range(1, self.width + 1)]
                for index in self.full}

    def charge(self, found):
        """{bit: [C1 before each share less the reference of its bit]} over the full words."""
        charge = {0: [], 1: []}
        for index in self.full:
            for k in range(1, self.width + 1):
                bit = (self.codes[index] >> (k - 1)) & 1
                charge[bit].append(found[f"c1_{index}_{k}"] - (VREFH if bit else VREFL))
        return charge

    def last(self, found):
        """{code: C2 at the last share above VREFL} of every word."""
        return {code: found[f"c2_{index}_{self.width}"] - VREFL for index, code in enumerate(self.codes)}


@dataclasses.dataclass(frozen=True)
class Held:
    """One transient of the tester: every word followed by hold clocks, OUT read 1 ns before each hold ends, and
    the offset code of each word set at the start of its SYNC clock, while SR holds C2."""

    reads: tuple
    hold: int = HOLD
    width: int = WIDTH

    def __post_init__(self):
        if len({read.ratio_code for read in self.reads}) != 1:
            raise BenchError("the reads of one transient share a ratio code")

    @property
    def ratio_code(self):
        return self.reads[0].ratio_code

    def frame(self):
        return self.width + self.hold

    def stop(self):
        return (1 + len(self.reads) * self.frame()) * PERIOD

    def clocks(self):
        clocks = [(0, 0, 0)]
        for read in self.reads:
            clocks += words((read.word,), self.width, self.hold)[1:]
        return clocks

    def offsets(self):
        """The offset code of every clock, the lead clock taking the first word's."""
        return [self.reads[0].offset_code] + [read.offset_code for read in self.reads for _ in range(self.frame())]

    def measures(self):
        return {f"out_{index}": f"meas tran out_{index} find v(out) at="
                                f"{eng((1 + (index + 1) * self.frame()) * PERIOD - EARLY)}"
                for index in range(len(self.reads))}

    def record(self, found):
        """{Read: OUT above VREFL}."""
        return {read: found[f"out_{index}"] - VREFL for index, read in enumerate(self.reads)}


CHECK_WORDS = Words(CHECK, (0, 3))
CARRY_WORDS = Words((255, 0, *CARRY), (0, 1), hold=0)
CHECK10_WORDS = Words((1023, 511, 512, 0), (0, 3), width=10)
# the word length of each bench's tester, and its words at the corner
KINDS = {"dac": (WIDTH, CHECK_WORDS), "carry": (WIDTH, CARRY_WORDS), "dac10": (10, CHECK10_WORDS)}


def otrim_bits(code):
    """OTRIM of a signed offset code: the magnitude, and bit OFFSET_BITS for the sign."""
    return abs(code) | (2 ** OFFSET_BITS if code < 0 else 0)


def deck(corner, header, netlist, width=WIDTH):
    first = Held(tuple(calibrate.probes(width)), width=width)
    lines = [f"* rt_dac8 dac bench at {corner}, driven one analysis at a time",
             f'.include "{header}"', f'.include "{netlist}"', ""]
    lines += sources((), calibrate.MIDDLE, 0, width, first.clocks(), trims_driven=True)
    lines += ["", simulation.options_line(), ".end", ""]
    return "\n".join(lines)


def driven(name, values, vdd, delay=0.0):
    points = edges(values, delay)
    return f"alter @{name}[pwl] = [ " + " ".join(f"{t:.9g} {vdd if level else 0}" for t, level in points) + " ]"


def analysis(words_of, temp, vdd, ratio_code, offset_code=None):
    """Commands of one transient at temp: the ratio code, the offset code of every clock, the serial inputs, then
    the run and its measures. The offset code changes at the start of a clock, after OUT was read."""
    commands = [f"alter vr{k} dc={vdd if (ratio_code >> k) & 1 else 0}" for k in range(RATIO_BITS)]
    clocks = words_of.clocks()
    offsets = words_of.offsets() if offset_code is None else [offset_code] * len(clocks)
    commands += [driven(f"vo{k}", [(otrim_bits(code) >> k) & 1 for code in offsets], vdd, PERIOD / 2)
                 for k in range(OFFSET_BITS + 1)]
    commands += [driven(f"v{name}", [clock[index] for clock in clocks], vdd)
                 for index, name in enumerate(("din", "sync", "conv"))]
    commands += [f"option temp={temp}", simulation.tran(words_of.stop()), *words_of.measures().values()]
    return commands


def temperature(text):
    found = re.findall(r"Doing analysis at TEMP = ([-+0-9.eE]+)", text)
    if len(found) != 1:
        raise BenchError(f"ngspice named {len(found)} analysis temperatures, not one")
    return float(found[0])


def transient(session, words_of, temp, vdd, ratio_code, offset_code=None):
    text = session.send(analysis(words_of, temp, vdd, ratio_code, offset_code))
    if abs(temperature(text) - temp) > 1e-6:
        raise BenchError(f"the transient ran at {temperature(text)} C, not {temp} C")
    return values(text, list(words_of.measures()), BenchError)


# capacitors of the extracted tile

def capacitors(text, corner):
    """{c1, ratio, offset} in F: C1 and each bit of both trims, from the MIM units of the netlist at the corner's
    passives, with or without wire resistance."""
    ca, dw = mim_values(passives(corner)[1])
    found = {"c1": 0.0, "ratio": [0.0] * RATIO_BITS, "offset": [0.0] * OFFSET_BITS}
    pattern = re.compile(r"^\S+\s+(\S+)\s+(\S+)\s+sky130_fd_pr__cap_mim_m3_1\s+(.*)$", re.M | re.I)
    for first, second, rest in pattern.findall(re.sub(r"\n\+", " ", text)):
        options = dict(word.split("=", 1) for word in rest.split() if "=" in word)
        if options.get("w") != options.get("l"):
            raise BenchError(f"a MIM unit on {first} is not square")
        value = unit(float(options["w"]), ca, dw)
        nets = {net_of(first).lower(), net_of(second).lower()}
        if "c1" in nets:
            found["c1"] += value
        for k in range(RATIO_BITS):
            if f"rt{k}" in nets:
                found["ratio"][k] += value
        for k in range(OFFSET_BITS):
            if f"ob{k}" in nets:
                found["offset"][k] += value
    if not found["c1"] or not all(found["ratio"]) or not all(found["offset"]):
        raise BenchError("the netlist lacks C1 or a bit of a trim array")
    # the offset bits are binary, so the unit is the array over its largest code
    found["unit"] = sum(found["offset"]) / (2 ** OFFSET_BITS - 1)
    return found


def completed(loop, caps, ratio_code):
    """The fitted loop with the ratio bits and the offset step of caps ({c1, ratio, unit} in F), against its C2
    node."""
    node = caps["c1"] * (1 / loop.ratio - 1)
    return dataclasses.replace(loop, trims=tuple(value / node for value in caps["ratio"]), ratio_code=ratio_code,
                               step=caps["unit"] * SPAN / node)


def lsb_error(model, levels, width=WIDTH):
    """{code: model less level in LSB of width bits}."""
    return {code: (model[code] - level) / (SPAN / 2 ** width) for code, level in levels.items()}


# the runs

def tester(session, program, vdd):
    """(first ratio choice, kept ratio choice, offset choice, probed figures, {Read: OUT above VREFL}) of the tester
    at 27 C."""
    width = program.width
    first = Held(tuple(calibrate.probes(width)), width=width)
    record = first.record(transient(session, first, TESTER_TEMP, vdd, first.ratio_code))
    found = calibrate.probed(record, width)
    chosen = calibrate.ratio_choice(program, found)

    _, neighbour, _ = calibrate.offset_plan(program, found, chosen.code)
    second = Held(tuple(calibrate.second(width, chosen.code, neighbour)), width=width)
    record |= second.record(transient(session, second, TESTER_TEMP, vdd, chosen.code))
    kept = calibrate.recheck(program, found, chosen, record)
    return chosen, kept, calibrate.offset_choice(program, found, chosen.code, record), found, record


def carry_of(levels, low, high):
    """Signed carry error in LSB of the endpoint line of C2 levels {code: V}, from code low to high."""
    lsb = (levels[max(levels)] - levels[0]) / max(levels)
    return linearity.steps({low: levels[low], high: levels[high]}, lsb)[(low, high)]


def dac_figures(found, ratio, offset, refit, checked, width=WIDTH):
    """Figures of a dac or dac10 run: the loop fitted to the verification words, its error on the two words about
    the major carry, and the tester's own figures at 27 C."""
    levels = KINDS["dac" if width == WIDTH else "dac10"][1].last(checked)
    half = 2 ** (width - 1)
    endpoint = linearity.figures(refit.levels(width))
    errors = lsb_error({code: refit.level(code, width) for code in (half - 1, half)},
                       {code: levels[code] for code in (half - 1, half)}, width)
    carry = carry_of(levels, half - 1, half)
    figures = {
        "dnl_lsb": endpoint["dnl_lsb"],
        "inl_lsb": endpoint["inl_lsb"],
        "model_error_lsb": abs(linearity.worst(errors)[1]),
    }
    if width == WIDTH:
        figures |= {
            "carry_dnl_lsb": abs(carry),
            "inl_methods_lsb": endpoint["inl_methods_lsb"],
            "offset_lsb": linearity.offset(checked["out"], VREFL, LSB),
            "dnl_untrimmed_lsb": abs(found.carry),
            "offset_untrimmed_lsb": found.untrimmed / LSB,
        }
    return figures | {"carry_lsb": carry, **trims_of(ratio, offset)}, errors


def trims_of(ratio, offset):
    return {"carry_predicted_lsb": ratio.compared[ratio.code], "trim_at_end": int(ratio.at_end or offset.at_end),
            "ratio_code": ratio.code, "offset_code": offset.code}


def carry_figures(ratio, offset, refit, checked):
    levels = CARRY_WORDS.last(checked)
    lsb = (levels[255] - levels[0]) / 255
    steps = linearity.steps(levels, lsb)
    errors = lsb_error({code: refit.level(code, WIDTH) for code in CARRY}, {code: levels[code] for code in CARRY})
    return {
        "dnl_lsb": abs(linearity.worst({f"{low}_{high}": value for (low, high), value in steps.items()})[1]),
        "model_error_lsb": abs(linearity.worst(errors)[1]),
        **trims_of(ratio, offset),
    }, errors


def run(kind, folder, header, netlist, corner, temp, vdd):
    """Figures and the record of one dac, carry or dac10 run, in one ngspice process."""
    text = pathlib.Path(netlist).read_text()
    caps = capacitors(text, corners()[corner])
    width, checking = KINDS[kind]
    # the test program holds the ratio bits as measured on the extracted array at tt, units, wiring and switches,
    # over the offset unit of the extracted tile at tt
    try:
        bits = trims.load()
    except trims.TrimError as error:
        raise BenchError(str(error)) from None
    tt = capacitors(text, corners()["tt"])
    program = calibrate.Program(calibrate.ratio_bits({"ratio": bits, "unit": tt["unit"]}), width)
    with Session(deck(corner, header, netlist, width), folder) as session:
        chosen, ratio, offset, found, reads = tester(session, program, vdd)
        checked = transient(session, checking, temp, vdd, ratio.code, offset.code)
        statistics = rusage(session.send(["rusage all"]), RUSAGE, BenchError)
        if session.close() != 0:
            raise BenchError(f"ngspice exited with an error in {folder}")
    # the loop moves between ratio codes by the bits as the program holds them, switches included, since binary MIM
    # units alone would move it the wrong way from code 15 to 16
    refit = completed(fit.fit(checking.shares(checked), checking.charge(checked), width), caps | {"ratio": bits},
                      ratio.code)
    if checking.hold:
        refit = fit.with_offset(refit, checked["out"] - VREFL, offset_code=offset.code, width=width)
    if kind == "carry":
        figures, errors = carry_figures(ratio, offset, refit, checked)
    else:
        figures, errors = dac_figures(found, ratio, offset, refit, checked, width)
    figures |= {"iterations": statistics["iterations"], "points": statistics["points"]}

    def choice(made):
        return dataclasses.asdict(made) | {"compared": {str(code): value for code, value in made.compared.items()}}

    record = {"corner": corner, "temp": temp, "figures": figures, "program": dataclasses.asdict(program),
              "probed": dataclasses.asdict(found), "chosen": choice(chosen), "ratio": choice(ratio),
              "offset": choice(offset),
              "reads": [[*read, value] for read, value in reads.items()], "refit": dataclasses.asdict(refit),
              "levels": checked, "errors_lsb": {str(key): value for key, value in errors.items()},
              "statistics": statistics}
    (pathlib.Path(folder) / RECORD).write_text(json.dumps(record, indent=1) + "\n")
    return figures


def main():
    parser = argparse.ArgumentParser(prog="python -m rangetrim.benches.dac")
    parser.add_argument("kind", choices=tuple(KINDS))
    arguments = parser.parse_args()
    environment = {name: os.environ.get(f"SIGNOFF_{name}") for name in ("DIR", "HEADER", "NETLIST", "CORNER",
                                                                        "TEMP", "VDD")}
    missing = [name for name, value in environment.items() if not value]
    if missing:
        raise SystemExit(f"dac: SIGNOFF_{', SIGNOFF_'.join(missing)} not set")
    try:
        figures = run(arguments.kind, environment["DIR"], environment["HEADER"], environment["NETLIST"],
                      environment["CORNER"], float(environment["TEMP"]), float(environment["VDD"]))
    except (BenchError, SimulationError, calibrate.CalibrationError, fit.FitError, linearity.LinearityError,
            ModelError) as error:
        print(f"dac: {error}", file=sys.stderr)
        raise SystemExit(1)
    # anything else is a fault of the bench itself, named with its kind so that a sample that hit it is named
    except Exception as error:
        print(f"dac: {type(error).__name__}: {error}", file=sys.stderr)
        traceback.print_exc()
        raise SystemExit(1)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["core_s"] = usage.ru_utime + usage.ru_stime
    for name, value in figures.items():
        print(f"{name} = {value:.0f}" if name in COUNTS else f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
