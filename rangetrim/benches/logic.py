"""Transistor-level frames through the control block, with DIN, SYNC and CONV changing on the falling CLK edge."""

import argparse
import math
import pathlib

from .. import simulation
from ..model import OFFSET_BITS, RATIO_BITS
from ..spice import corners, eng, header, waves
from ..stimulus import CLOCKS, EDGE, PERIOD, bits, inputs, level, pwl

VDD = 1.8
PROBES = ["P1", "P2", "SHE", "SLE", "SSE", "SRE", "SPE", "SDE"] + [f"OEN{k}" for k in range(OFFSET_BITS)]


# a negative offset code whose magnitude sets bits 0, 2 and 5, so that the top bit moves too
OTRIM = 1 << OFFSET_BITS | 0b100101


class LogicError(ValueError):
    """A waveform that cannot be judged: empty, of unequal length, not finite, or with time not rising."""


def deck(control, corner, codes, otrim=OTRIM, rtrim=0b01010, width=8):
    clocks = inputs(codes, width)
    lines = [f"* control frames at {corner['name']}", header(corner), control.spice()]
    ports = control.ports()
    lines.append("X1 " + " ".join(port.lower() for port in ports) + f" {control.name}")
    lines.append(f".param vdd={VDD:g}")
    lines.append("VDD vdd 0 {vdd}")
    lines.append("VSS vss 0 0")
    lines.append(f"VCLK clk 0 pulse(0 {{vdd}} 0 {eng(EDGE)} {eng(EDGE)} {eng(PERIOD / 2 - EDGE)} {eng(PERIOD)})")
    for index, name in enumerate(("din", "sync", "conv")):
        lines.append(f"V{name.upper()} {name} 0 {pwl([clock[index] for clock in clocks])}")
    lines += [f"VRTRIM{k} rtrim{k} 0 {level((rtrim >> k) & 1)}" for k in range(RATIO_BITS)]
    lines += [f"VOTRIM{k} otrim{k} 0 {level((otrim >> k) & 1)}" for k in range(OFFSET_BITS + 1)]
    stop = len(clocks) * PERIOD
    saved = " ".join(f"v(x1.{name.lower()})" if name in ("P1", "P2") else f"v({name.lower()})" for name in PROBES)
    lines += [simulation.options_line(), ".control", simulation.tran(stop), f"write result.raw {saved}", ".endc",
              ".end", ""]
    return "\n".join(lines)


def intervals(time, values, threshold=VDD / 2):
    """[(start, stop)] of the spans above threshold, with edges placed by linear interpolation."""
    if not time or len(time) != len(values):
        raise LogicError("a waveform is empty or its length differs from the time axis")
    if any(not math.isfinite(v) for v in list(time) + list(values)):
        raise LogicError("a waveform holds a value that is not finite")
    if any(b <= a for a, b in zip(time, time[1:])):
        raise LogicError("time does not rise")
    spans, start = [], time[0] if values[0] > threshold else None
    for (t0, v0), (t1, v1) in zip(zip(time, values), zip(time[1:], values[1:])):
        if (v0 > threshold) != (v1 > threshold):
            at = t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)
            if v1 > threshold:
                start = at
            else:
                spans.append((start, at))
                start = None
    if start is not None:
        spans.append((start, time[-1]))
    return spans


def gap(first, second):
    """Least time from the end of a span of first to the start of the next span of second; negative on overlap."""
    least = math.inf
    for a0, a1 in first:
        for b0, b1 in second:
            if b0 < a1 and a0 < b1:
                return -min(a1, b1) + max(a0, b0)
            if b0 >= a1:
                least = min(least, b0 - a1)
    return least


def inside(pulses, windows, limits):
    """Pulses that do not lie within a window, where a window may run on to the start of the next limit span."""
    stray = []
    for p0, p1 in pulses:
        fits = False
        for w0, w1 in windows:
            following = min((l0 for l0, _ in limits if l0 >= w1), default=math.inf)
            if w0 <= p0 and p1 <= following and p0 < w1:
                fits = True
                break
        if not fits:
            stray.append((p0, p1))
    return stray


def clock_of(t):
    return int(t // PERIOD)


def judge(wave, codes, otrim=OTRIM, width=8):
    """Findings (empty when the frames are right) and figures of a run over the given codes."""
    time = wave["time"]
    spans = {name: intervals(time, wave[name]) for name in PROBES}
    findings = []
    figures = {"nonoverlap_ns": min(gap(spans["P1"], spans["P2"]), gap(spans["P2"], spans["P1"])) * 1e9,
               "park_read_ns": min(gap(spans["SPE"], spans["SDE"]), gap(spans["SDE"], spans["SPE"])) * 1e9}
    if figures["nonoverlap_ns"] <= 0:
        findings.append(f"P1 and P2 overlap ({figures['nonoverlap_ns']:.3f} ns)")
    if figures["park_read_ns"] <= 0:
        findings.append(f"SP and SD are closed together ({figures['park_read_ns']:.3f} ns)")
    for name, phase, other in (("SHE", "P1", "P2"), ("SLE", "P1", "P2"), ("SRE", "P1", "P2"), ("SSE", "P2", "P1")):
        for p0, p1 in inside(spans[name], spans[phase], spans[other]):
            findings.append(f"{name[:2]} closed outside {phase} from {p0 * 1e9:.2f} to {p1 * 1e9:.2f} ns")

    # what each clock of each frame must do; the phases run to clock width + 1 and stop for the rest of the hold
    for index, code in enumerate(codes):
        first = 1 + index * CLOCKS
        word = bits(code, width)
        for k in range(CLOCKS):
            count = sum(1 for p0, _ in spans["P1"] if clock_of(p0) == first + k)
            if count != (1 if k <= width else 0):
                findings.append(f"code {code}, clock {k + 1}: {count} P1 pulses, not {1 if k <= width else 0}")
        for k in range(CLOCKS):
            clock = first + k
            closed = {name: any(clock_of(p0) == clock and p1 - p0 > 1e-9 for p0, p1 in spans[name])
                      for name in ("SHE", "SLE", "SRE", "SSE")}
            wanted = {"SHE": k < width and word[k] == 1, "SLE": k < width and word[k] == 0,
                      "SRE": k == 0, "SSE": k < width}
            for name, want in wanted.items():
                if closed[name] != want:
                    what = "closed" if closed[name] else "open"
                    findings.append(f"code {code}, clock {k + 1}: {name[:2]} {what}, not {'closed' if want else 'open'}")
        # read switch from the P1 of clock width + 1 until the next SYNC
        start, stop = (first + width) * PERIOD, (first + CLOCKS) * PERIOD
        probe = [(t, v) for t, v in zip(time, wave["SDE"]) if start + PERIOD / 2 <= t <= stop]
        if not probe or any(v < VDD / 2 for _, v in probe):
            findings.append(f"code {code}: SD is not closed through the hold")
        for k in range(OFFSET_BITS):
            held = [v for t, v in zip(time, wave[f"OEN{k}"]) if start + PERIOD / 2 <= t <= stop]
            rest = [v for t, v in zip(time, wave[f"OEN{k}"]) if first * PERIOD + PERIOD / 2 <= t <= start]
            sign, moves = (otrim >> OFFSET_BITS) & 1, (otrim >> k) & 1
            for label, levels, want in (("rest", rest, sign), ("hold", held, sign ^ moves)):
                if not levels or any((v > VDD / 2) != bool(want) for v in levels):
                    findings.append(f"code {code}: offset bit {k} is not on {'VREFH' if want else 'VREFL'} at {label}")
    return findings, figures


def run(control, corner, codes, folder):
    wave = waves(deck(control, corner, codes), folder, [f"v(x1.{n.lower()})" if n in ("P1", "P2") else
                                                        f"v({n.lower()})" for n in PROBES], minutes=10)
    named = {"time": wave["time"]}
    for name in PROBES:
        key = f"v(x1.{name.lower()})" if name in ("P1", "P2") else f"v({name.lower()})"
        named[name] = wave[key]
    return judge(named, codes)


def main():
    from ..cells import CONTROL

    parser = argparse.ArgumentParser(prog="python -m rangetrim.benches.logic")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--folder", default="build/logic")
    parser.add_argument("codes", nargs="*", type=int, default=[64, 128])
    options = parser.parse_args()
    corner = corners()[options.corner]
    findings, figures = run(CONTROL, corner, options.codes, pathlib.Path(options.folder) / options.corner)
    for name, value in figures.items():
        print(f"{name} = {value:.3f}")
    for finding in findings:
        print(f"finding: {finding}")
    raise SystemExit(1 if findings else 0)


if __name__ == "__main__":
    main()
