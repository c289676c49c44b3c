import argparse
import json
import math
import os
import pathlib
import re
import shlex
import shutil
import subprocess
import sys

import numpy as np

from .. import linearity
from ..cells import BUFFER, DAC8
from ..calibrate import OFFSET_END, RATIO_END
from ..model import Loop
from ..records import list_table, number
from ..sizing import gmid
from ..sizing.buffer import currents
from ..sizing.dac import coverage, mim_values
from ..spice import ROOT, commit, corners, passives
from .dac import LSB, RECORD
from .dac_report import ReportError, limit, rules

COMMAND = "python -m rangetrim.benches.monte_carlo"
CI_SAMPLES = 40
OUT = ROOT / "build" / "mc"
CASE = ROOT / "tests" / "cases" / "monte_carlo.json"
# figures after trim and before, each bounded as its row of the specification, or as the trimmed figure's row
TRIMMED = ("dnl_lsb", "carry_dnl_lsb", "inl_lsb", "offset_lsb")
UNTRIMMED = {"dnl_untrimmed_lsb": "dnl_lsb", "inl_untrimmed_lsb": "inl_lsb", "offset_untrimmed_lsb": "offset_lsb"}
PRINTED = ("dnl_lsb", "carry_dnl_lsb", "inl_lsb", "offset_lsb", "dnl_untrimmed_lsb", "offset_untrimmed_lsb",
           "carry_lsb", "carry_predicted_lsb", "ratio_code", "offset_code", "trim_at_end")
# the step of an offset unit alone leaves a trimmed offset uniform over one step, 0.5 / sqrt(12) LSB
STEP_SIGMA = 0.5 / math.sqrt(12)
# threshold mismatch of the kit's 1.8 V devices in V um, sw_mm_vth0 of models_global.spice
AVT = {"nfet": 3.356e-3, "pfet": 5.856e-3}
# MIM area mismatch of the kit, sw_mm_cmim, relative over the square root of the area in um2
AMIM = 4.7e-3


class MonteCarloError(RuntimeError):
    """A sample that is missing, printed no figure, or holds a value that is not a number."""


def summary(values, least=None, greatest=None):
    """{mean, sigma, worst, worst_sample, outside} of {sample: value}; worst has the largest magnitude, the first
    sample winning a tie, and outside counts the samples below least or above greatest."""
    if not isinstance(values, dict) or len(values) < 2:
        raise MonteCarloError("a summary needs two samples or more")
    data = {sample: number(value, f"sample {sample}", MonteCarloError) for sample, value in values.items()}
    worst = None
    for sample, value in data.items():
        if worst is None or abs(value) > abs(data[worst]):
            worst = sample
    array = np.array(list(data.values()))
    outside = sum(1 for value in array if (least is not None and value < least)
                  or (greatest is not None and value > greatest))
    return {"mean": float(array.mean()), "sigma": float(array.std(ddof=1)), "worst": data[worst],
            "worst_sample": worst, "outside": outside}


def loop_of(fields):
    return Loop(**{**fields, "charge": tuple(fields["charge"]), "trims": tuple(fields["trims"])})


def sample(record, printed):
    """Every figure of one sample: the printed ones, and the INL and sharing ratio of its fitted loop moved to ratio
    code 16, where the tester took its untrimmed figures."""
    missing = [name for name in PRINTED if name not in printed]
    if missing:
        raise MonteCarloError(f"the sample printed no {', '.join(missing)}")
    try:
        middle = loop_of(record["refit"]).at(16)
    except (KeyError, TypeError, ValueError) as error:
        raise MonteCarloError(f"the sample's record holds no fitted loop ({error})") from None
    figures = {name: number(value, name, MonteCarloError) for name, value in printed.items()}
    figures["inl_untrimmed_lsb"] = linearity.figures(middle.levels())["inl_lsb"]
    figures["ratio"] = middle.ratio
    return figures


def printed_figures(text):
    found = {}
    for name, value in re.findall(r"^(\w+) = (\S+)\s*$", text, re.M):
        try:
            found[name] = float(value)
        except ValueError:
            raise MonteCarloError(f"{name} = {value!r} is not a number") from None
    return found


def collect(folder, count):
    """({sample: figures}, {sample: why it failed}) of samples 1 to count of a run of signoff sim in folder.

    A sample whose bench stopped on an error of its own is kept as a failure with the bench's message; a sample
    without a log, or with a log that is neither, raises."""
    samples, failures = {}, {}
    for index in range(1, count + 1):
        run = pathlib.Path(folder) / "spec" / "dac" / f"tt_sample_{index}"
        try:
            text = (run / "command.log").read_text()
            stopped = re.findall(r"^dac: (.+)$", text, re.M)
            if stopped and not printed_figures(text):
                log = run / "ngspice.log"
                first = re.findall(r"^Error: .*$", log.read_text(errors="replace"), re.M) if log.is_file() else []
                failures[index] = re.sub(r" in /\S+: see ngspice.log", "", stopped[0]) + (
                    f" ({first[0]})" if first else "")
                continue
            printed = printed_figures(text)
            record = json.loads((run / RECORD).read_text())
        except (OSError, ValueError) as error:
            raise MonteCarloError(f"sample {index}: {error}") from None
        samples[index] = sample(record, printed)
    return samples, failures


# hand estimates

def ratio_sigma(corner):
    """Sigma of the sharing ratio from the kit's MIM mismatch of the drawn C1 and C2 units."""
    _, dw = mim_values(passives(corner)[1])
    count = DAC8.caps.rows * DAC8.caps.cols // 2
    relative = [AMIM / (side + dw) / math.sqrt(count) for side in (DAC8.caps.unit, DAC8.caps.unit2)]
    return 0.25 * math.hypot(*relative)


def offset_sigma(corner, folder=None):
    """Sigma of the buffer's input offset in V from the threshold mismatch of the input pair and the load mirror,
    the load's referred to the input by gm3 / gm1."""
    nfet, pfet = gmid.load("nfet", folder), gmid.load("pfet", folder)
    process, temp = corner["process"], corner["temp"]
    pair, load = BUFFER.pair, BUFFER.load
    current = currents()["pair"]
    pair_width = pair.w * pair.fingers
    load_width = load.w * 2 * dict(load.legs)["X"]
    gm1 = pfet.gm_id(process, temp, pair.l, current / pair_width) * current
    gm3 = nfet.gm_id(process, temp, load.l, current / load_width) * current
    pair_sigma = AVT["pfet"] / math.sqrt(pair_width * pair.l)
    load_sigma = AVT["nfet"] / math.sqrt(load_width * load.l) * gm3 / gm1
    return math.sqrt(2) * math.hypot(pair_sigma, load_sigma), gm3 / gm1


# the run and the report

def run(count, cores, folder=OUT):
    command = ["signoff", "sim", "signoff/dac8.toml", "dac", "--corner", "tt", "--samples", str(count),
               "-j", str(cores), "--out", str(folder)]
    if shutil.which("signoff") is None:
        raise MonteCarloError("signoff is not installed")
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if "mismatch:" not in done.stdout:
        raise MonteCarloError(f"signoff sim ran no samples (exit {done.returncode}):\n{done.stdout}{done.stderr}")


def bounds(name, rows):
    """(least, greatest) of a figure of the dac bench, from the specification; an untrimmed figure that no row
    names takes the bounds of its trimmed figure."""
    found = limit(rows, f"dac.{name}") or limit(rows, f"dac.{UNTRIMMED.get(name, name)}")
    if found is None:
        raise MonteCarloError(f"no row of the specification bounds dac.{name}")
    return found[:2]


def figure_rows(samples, names, rows):
    found = []
    for name in names:
        least, greatest = bounds(name, rows)
        stats = summary({index: figures[name] for index, figures in samples.items()}, least, greatest)
        text = f"{least:g} to {greatest:g}" if least is not None else f"{greatest:g}"
        found.append([name, text, f"{stats['mean']:+.3f}", f"{stats['sigma']:.3f}",
                      f"{stats['worst']:+.3f} (sample {stats['worst_sample']})", str(stats["outside"])])
    return found


def report(samples, failures, command, simulated):
    count = len(samples) + len(failures)
    ci = {index: samples[index] for index in range(1, CI_SAMPLES + 1) if index in samples}
    header = ["figure", "limit", "mean", "sigma", "worst", "outside"]
    names = TRIMMED + tuple(UNTRIMMED)
    rows = rules(mismatch=True)
    tt = corners()["tt"]
    lines = [
        "Monte Carlo",
        "===========",
        "",
        f"Generated by ``{command}`` (``make mc``) at commit {commit()}, from ``{simulated}``.",
        "Do not edit by hand; rerun the generator.",
        "",
        f"Each sample is one run of the dac bench at tt with the kit's mismatch switched on and signoff's fixed "
        f"seed for its number. Samples 1 to {CI_SAMPLES} are those of the rows dnl_mc, carry_dnl_mc, inl_mc, "
        f"offset_mc and model_error_mc in ``signoff run signoff/dac8.toml``, which draws the same seeds. The "
        "trimmed figures are those of the verification words with the codes that the tester chose on OUT. The "
        "untrimmed DNL and offset are the tester's own at 27 C, the carry error at ratio code 16 and OUT of word 0 "
        "at offset code 0, and the untrimmed INL is that of the fitted loop moved to ratio code 16. Each figure is "
        "bounded by its row of the specification's mismatch rows, and the untrimmed INL, which no row names, by "
        "the row of the trimmed INL. LSB is 625 uV.",
        "",
        *([f"{len(failures)} of the {count} samples failed and are left out of the tables below, which count "
           f"{len(samples)}: " + "; ".join(f"sample {index}, {why}" for index, why in failures.items()) + ".", ""]
          if failures else [f"Every one of the {count} samples ran.", ""]),
        f"The {CI_SAMPLES} samples of CI",
        "-" * len(f"The {CI_SAMPLES} samples of CI"),
        "",
        *list_table(header, figure_rows(ci, names, rows)),
        f"All {count} samples",
        "-" * len(f"All {count} samples"),
        "",
        *list_table(header, figure_rows(samples, names, rows)),
    ]

    trimmed = summary({index: figures["offset_lsb"] for index, figures in samples.items()})
    misses = summary({index: figures["carry_lsb"] - figures["carry_predicted_lsb"]
                      for index, figures in samples.items()})
    lines += [
        "Calibration",
        "-----------",
        "",
        f"The trimmed offset has a sigma of {trimmed['sigma']:.3f} LSB over the {len(samples)} samples, against "
        f"{STEP_SIGMA:.3f} LSB for an offset left uniform over one step of 0.5 LSB, and a mean of "
        f"{trimmed['mean']:+.3f} LSB.",
        "",
        "The carry error that the tester predicts at its chosen ratio code misses the step from 127 to 128 "
        f"verified on C2 by {misses['mean']:+.3f} LSB on average, with a sigma of {misses['sigma']:.3f} LSB and "
        f"{misses['worst']:+.3f} LSB at worst (sample {misses['worst_sample']}).",
        "",
    ]

    ratio = summary({index: figures["ratio_code"] for index, figures in samples.items()})
    offset = summary({index: figures["offset_code"] for index, figures in samples.items()})
    ratio_room = min(min(figures["ratio_code"], RATIO_END - figures["ratio_code"]) for figures in samples.values())
    offset_room = min(OFFSET_END - abs(figures["offset_code"]) for figures in samples.values())
    ends = sum(1 for figures in samples.values() if figures["trim_at_end"])
    largest = max(abs(figures["offset_code"]) for figures in samples.values())
    lines += [
        "Trim codes",
        "----------",
        "",
        *list_table(["trim", "mean", "sigma", "least", "greatest", "nearest to an end"], [
            ["ratio", f"{ratio['mean']:.2f}", f"{ratio['sigma']:.2f}",
             f"{min(f['ratio_code'] for f in samples.values()):.0f}",
             f"{max(f['ratio_code'] for f in samples.values()):.0f}", f"{ratio_room:.0f} codes"],
            ["offset", f"{offset['mean']:+.2f}", f"{offset['sigma']:.2f}",
             f"{min(f['offset_code'] for f in samples.values()):+.0f}",
             f"{max(f['offset_code'] for f in samples.values()):+.0f}", f"{offset_room:.0f} codes"]]),
        f"trim_at_end is set in {ends} of the {len(samples)} samples. The largest offset code used is {largest:.0f}, "
        f"{largest * 0.5:.1f} LSB against the range of {OFFSET_END * 0.5:.1f} LSB.",
        "",
    ]
    untrimmed = summary({index: figures["offset_untrimmed_lsb"] for index, figures in samples.items()})
    below, above = coverage(untrimmed["mean"], untrimmed["sigma"], OFFSET_END * 0.5)
    lines += [f"The untrimmed offset has a mean of {untrimmed['mean']:+.3f} LSB and a sigma of "
              f"{untrimmed['sigma']:.3f} LSB over the samples, so the offset trim of plus or minus "
              f"{OFFSET_END * 0.5:.1f} LSB covers {below:.2f} sigma below the mean and {above:.2f} sigma above it.",
              ""]

    spread = summary({index: figures["ratio"] for index, figures in samples.items()})["sigma"]
    hand_ratio = ratio_sigma(tt)
    offsets = summary({index: figures["offset_untrimmed_lsb"] for index, figures in samples.items()})
    hand_offset, gain_ratio = offset_sigma(tt)
    lines += [
        "Hand comparisons",
        "----------------",
        "",
        f"The sharing ratio of the fitted loop at ratio code 16 has a sigma of {spread:.2e} over the samples. "
        "The kit's MIM "
        f"mismatch ({AMIM:g} over the square root of the unit's area in um2, for eight units of each capacitor) "
        f"gives {hand_ratio:.2e} for a = C1 / (C1 + C2), from C1 and C2 alone, without the trim units and the "
        f"switches. The ratio of the two is {spread / hand_ratio:.2f}.",
        "",
        f"The untrimmed offset has a sigma of {offsets['sigma'] * LSB * 1e3:.2f} mV ({offsets['sigma']:.2f} LSB). "
        f"The threshold mismatch of the kit ({AVT['pfet'] * 1e3:g} mV um for pfet_01v8 and "
        f"{AVT['nfet'] * 1e3:g} mV um for nfet_01v8) gives {hand_offset * 1e3:.2f} mV for the input pair of "
        f"{BUFFER.pair.fingers} x {BUFFER.pair.w:g} / {BUFFER.pair.l:g} um and the load mirror, whose part is "
        f"referred to the input by gm3 / gm1 = {gain_ratio:.2f} from the gm/ID tables at tt. The ratio of the two "
        f"is {offsets['sigma'] * LSB / hand_offset:.2f}. The hand value leaves out the second stage, the "
        "switches' pedestals and the mismatch of mobility.",
        "",
    ]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(prog=COMMAND)
    parser.add_argument("count", type=int, help=f"samples to run, {CI_SAMPLES} or more")
    parser.add_argument("out", nargs="?", default=str(ROOT / "doc" / "monte_carlo.rst"))
    parser.add_argument("--cores", type=int, default=os.cpu_count())
    parser.add_argument("--reuse", action="store_true", help=f"read the samples already in {OUT}")
    arguments = parser.parse_args()
    if arguments.count < CI_SAMPLES:
        raise SystemExit(f"monte_carlo: run {CI_SAMPLES} samples or more, so that those of CI are among them")
    simulated = (f"signoff sim signoff/dac8.toml dac --corner tt --samples {arguments.count} -j {arguments.cores} "
                 f"--out {OUT.relative_to(ROOT)}")
    try:
        if not arguments.reuse:
            run(arguments.count, arguments.cores)
        samples, failures = collect(OUT, arguments.count)
        missing = [index for index in range(1, CI_SAMPLES + 1) if index not in samples]
        if missing:
            raise MonteCarloError(f"samples {missing} of CI failed")
        text = report(samples, failures, " ".join([COMMAND, *map(shlex.quote, sys.argv[1:])]), simulated)
    except (MonteCarloError, ReportError, gmid.TableError, linearity.LinearityError) as error:
        raise SystemExit(f"monte_carlo: {error}")
    pathlib.Path(arguments.out).write_text(text)
    case = {"generated": f"{COMMAND} at commit {commit()}; rerun it rather than editing this file",
            "samples": {index: {name: samples[index][name] for name in ("ratio", "offset_untrimmed_lsb")}
                        for index in range(1, CI_SAMPLES + 1)}}
    CASE.write_text(json.dumps(case, indent=1) + "\n")
    print(f"wrote {arguments.out} and {CASE.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
