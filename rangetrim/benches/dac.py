"""The dac and carry benches: fit words at 27 C, both trims chosen on the fitted loop, words at the corner."""

import argparse
import dataclasses
import json
import os
import pathlib
import re
import resource
import sys
import traceback

from .. import calibrate, linearity, simulation
from ..model import SPAN, ModelError, carry_step
from ..sizing.dac import mim_values, unit
from ..spice import RUSAGE, Session, SimulationError, corners, eng, net_of, passives, rusage, values
from ..stimulus import PERIOD, VREFH, VREFL, edges, sources, words

WIDTH = 8
HOLD = 4
FIT = (255, 0)
CHECK = (255, 127, 128, 0)
CARRY = (1, 2, 3, 4, 7, 8, 15, 16, 31, 32, 63, 64)
FIT_TEMP = 27
FIT_RATIO = 16
LSB = SPAN / 2 ** WIDTH
# levels are read 1 ns before the CLK edge that ends their P2, while SS is still closed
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


FIT_WORDS = Words(FIT, (0, 1))
CHECK_WORDS = Words(CHECK, (0, 3))
CARRY_WORDS = Words((255, 0, *CARRY), (0, 1), hold=0)
FIT10_WORDS = Words((1023, 0), (0, 1), width=10)
CHECK10_WORDS = Words((1023, 511, 512, 0), (0, 3), width=10)
# the fit and the words at the corner of each bench
KINDS = {"dac": (FIT_WORDS, CHECK_WORDS), "carry": (FIT_WORDS, CARRY_WORDS), "dac10": (FIT10_WORDS, CHECK10_WORDS)}


def word(otrim):
    """OTRIM[5:0] of a signed offset code."""
    return abs(otrim) | (32 if otrim < 0 else 0)


def deck(corner, header, netlist, fit_words=FIT_WORDS):
    lines = [f"* rt_dac8 dac bench at {corner}, driven one analysis at a time",
             f'.include "{header}"', f'.include "{netlist}"', ""]
    lines += sources(fit_words.codes, FIT_RATIO, 0, fit_words.width, fit_words.clocks())
    lines += ["", simulation.options_line(), ".end", ""]
    return "\n".join(lines)


def analysis(words_of, temp, vdd, ratio_code=None, otrim=None):
    """Commands of one transient at temp, with the trims and the serial inputs set first when given."""
    commands = []
    if ratio_code is not None:
        commands += [f"alter vr{k} dc={vdd if (ratio_code >> k) & 1 else 0}" for k in range(5)]
        commands += [f"alter vo{k} dc={vdd if (word(otrim) >> k) & 1 else 0}" for k in range(6)]
        clocks = words_of.clocks()
        for index, name in enumerate(("din", "sync", "conv")):
            points = edges([clock[index] for clock in clocks])
            commands.append(f"alter @v{name}[pwl] = [ " +
                            " ".join(f"{t:.9g} {vdd if level else 0}" for t, level in points) + " ]")
    commands += [f"option temp={temp}", simulation.tran(words_of.stop()), *words_of.measures().values()]
    return commands


def temperature(text):
    found = re.findall(r"Doing analysis at TEMP = ([-+0-9.eE]+)", text)
    if len(found) != 1:
        raise BenchError(f"ngspice named {len(found)} analysis temperatures, not one")
    return float(found[0])


def transient(session, words_of, temp, vdd, **trims):
    text = session.send(analysis(words_of, temp, vdd, **trims))
    if abs(temperature(text) - temp) > 1e-6:
        raise BenchError(f"the transient ran at {temperature(text)} C, not {temp} C")
    return values(text, list(words_of.measures()), BenchError)


# capacitors of the extracted tile

def capacitors(text, corner):
    """{c1, ratio, offset} in F: C1 and each bit of both trims, from the MIM units of the netlist at the corner's
    passives, with or without wire resistance."""
    ca, dw = mim_values(passives(corner)[1])
    found = {"c1": 0.0, "ratio": [0.0] * 5, "offset": [0.0] * 5}
    pattern = re.compile(r"^\S+\s+(\S+)\s+(\S+)\s+sky130_fd_pr__cap_mim_m3_1\s+(.*)$", re.M | re.I)
    for first, second, rest in pattern.findall(re.sub(r"\n\+", " ", text)):
        options = dict(word.split("=", 1) for word in rest.split() if "=" in word)
        if options.get("w") != options.get("l"):
            raise BenchError(f"a MIM unit on {first} is not square")
        value = unit(float(options["w"]), ca, dw)
        nets = {net_of(first).lower(), net_of(second).lower()}
        if "c1" in nets:
            found["c1"] += value
        for k in range(5):
            if f"rt{k}" in nets:
                found["ratio"][k] += value
            if f"ob{k}" in nets:
                found["offset"][k] += value
    if not found["c1"] or not all(found["ratio"]) or not all(found["offset"]):
        raise BenchError("the netlist lacks C1 or a bit of a trim array")
    # the offset bits are binary, so the unit is the array over 31
    found["unit"] = sum(found["offset"]) / 31
    return found


def completed(loop, caps, ratio_code):
    """The fitted loop with the trims and the offset step of the extracted capacitors, against its C2 node."""
    node = caps["c1"] * (1 / loop.ratio - 1)
    return dataclasses.replace(loop, trims=tuple(value / node for value in caps["ratio"]), ratio_code=ratio_code,
                               step=caps["unit"] * SPAN / node)


def lsb_error(model, levels, width=WIDTH):
    """{code: model less level in LSB of width bits}."""
    return {code: (model[code] - level) / (SPAN / 2 ** width) for code, level in levels.items()}


# the runs

def calibrated(session, caps, vdd, fit_words=FIT_WORDS):
    """(fitted loop at 27 C, ratio choice, offset choice, levels read)."""
    width = fit_words.width
    found = transient(session, fit_words, FIT_TEMP, vdd)
    loop = completed(calibrate.fit(fit_words.shares(found), fit_words.charge(found), width), caps, FIT_RATIO)
    loop = calibrate.with_offset(loop, found["out"] - VREFL, width=width)
    ratio, offset = calibrate.trims(loop, width)
    return loop, ratio, offset, found


def dac_figures(first, ratio, offset, found, refit, checked, temp):
    """Figures of a dac run from both fits and the levels they were fitted to or not."""
    levels = CHECK_WORDS.last(checked)
    endpoint = linearity.figures(refit.levels(WIDTH))
    untrimmed = linearity.figures(first.levels(WIDTH))
    lsb = (levels[255] - levels[0]) / 255
    carry = linearity.steps({127: levels[127], 128: levels[128]}, lsb)[(127, 128)]
    errors = lsb_error({code: refit.level(code, WIDTH) for code in (127, 128)}, {k: levels[k] for k in (127, 128)})
    if temp == FIT_TEMP:
        moved = first.at(ratio.code)
        errors |= {("first", code): value for code, value in
                   lsb_error({code: moved.level(code, WIDTH) for code in CHECK}, levels).items()}
    return {
        "dnl_lsb": endpoint["dnl_lsb"],
        "carry_dnl_lsb": abs(carry),
        "inl_lsb": endpoint["inl_lsb"],
        "inl_methods_lsb": endpoint["inl_methods_lsb"],
        "offset_lsb": linearity.offset(checked["out"], VREFL, LSB),
        "dnl_untrimmed_lsb": untrimmed["dnl_lsb"],
        "offset_untrimmed_lsb": linearity.offset(found["out"], VREFL, LSB),
        "model_error_lsb": abs(linearity.worst(errors)[1]),
        **trims_of(ratio, offset),
    }, errors


def trims_of(ratio, offset):
    return {"trim_at_end": int(ratio.at_end or offset.at_end), "ratio_code": ratio.code, "offset_code": offset.code}


def dac10_figures(first, ratio, offset, refit, checked, temp):
    """dnl_lsb, inl_lsb and model_error_lsb in LSB of 10 bits, from the refitted loop and words 511 and 512."""
    levels = CHECK10_WORDS.last(checked)
    endpoint = linearity.figures(refit.levels(10))
    errors = lsb_error({code: refit.level(code, 10) for code in (511, 512)}, {k: levels[k] for k in (511, 512)}, 10)
    if temp == FIT_TEMP:
        moved = first.at(ratio.code)
        errors |= {("first", code): value for code, value in
                   lsb_error({code: moved.level(code, 10) for code in levels}, levels, 10).items()}
    return {"dnl_lsb": endpoint["dnl_lsb"], "inl_lsb": endpoint["inl_lsb"],
            "model_error_lsb": abs(linearity.worst(errors)[1]), **trims_of(ratio, offset)}, errors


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
    caps = capacitors(pathlib.Path(netlist).read_text(), corners()[corner])
    fitting, checking = KINDS[kind]
    width = fitting.width
    with Session(deck(corner, header, netlist, fitting), folder) as session:
        first, ratio, offset, found = calibrated(session, caps, vdd, fitting)
        checked = transient(session, checking, temp, vdd, ratio_code=ratio.code, otrim=offset.code)
        statistics = rusage(session.send(["rusage all"]), RUSAGE, BenchError)
        if session.close() != 0:
            raise BenchError(f"ngspice exited with an error in {folder}")
    refit = completed(calibrate.fit(checking.shares(checked), checking.charge(checked), width), caps, ratio.code)
    if checking.hold:
        refit = calibrate.with_offset(refit, checked["out"] - VREFL, offset_code=offset.code, width=width)
    if kind == "dac":
        figures, errors = dac_figures(first, ratio, offset, found, refit, checked, temp)
    elif kind == "dac10":
        figures, errors = dac10_figures(first, ratio, offset, refit, checked, temp)
    else:
        figures, errors = carry_figures(ratio, offset, refit, checked)
    figures |= {"iterations": statistics["iterations"], "points": statistics["points"]}
    record = {"corner": corner, "temp": temp, "figures": figures, "fit": dataclasses.asdict(first),
              "refit": dataclasses.asdict(refit), "ratio": dataclasses.asdict(ratio) | {"compared": {
                  str(code): value for code, value in ratio.compared.items()}},
              "offset": dataclasses.asdict(offset) | {"compared": {
                  str(code): value for code, value in offset.compared.items()}},
              "untrimmed_carry_lsb": carry_step(first, width) - 1, "fit_levels": found, "levels": checked,
              "starts": {str(code): calibrate.start_of(first, code, levels[0])
                         for code, levels in fitting.shares(found).items()},
              "errors_lsb": {str(key): value for key, value in errors.items()}, "statistics": statistics}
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
    except (BenchError, SimulationError, calibrate.CalibrationError, linearity.LinearityError, ModelError) as error:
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
