import math
from concurrent.futures import ThreadPoolExecutor

import pytest

from rangetrim.benches import logic
from rangetrim.benches.logic import OTRIM, LogicError, gap, intervals, judge
from rangetrim.model import OFFSET_BITS
from rangetrim.stimulus import CLOCKS, PERIOD, StimulusError, bits, inputs, pwl

NS = 1e-9
STEP = 0.1 * NS
CODES = [64, 128]
CORNERS = ["ss_cold", "ff_hot"]

# gap and slow-inverter delay in ns from the runs below at 05e43a3, ratios 0.932 at ss_cold and 0.880 at ff_hot
MEASURED = {"ss_cold": (1.003, 1.077), "ff_hot": (0.949, 1.079)}
# one window for both corners, so that half or twice either measured ratio falls outside it
RATIO_LOW = 0.65
RATIO_HIGH = 1.3


def ideal(codes, otrim=OTRIM, width=8, gap_ns=1.0, extra=0):
    """Waveforms of a correct control block, sampled every 0.1 ns."""
    count = 2 + CLOCKS * len(codes)
    time = [i * STEP for i in range(int(count * PERIOD / STEP))]
    spans = {name: [] for name in logic.PROBES}
    g = gap_ns * NS
    # the phases run from the first clock of a frame to clock width + 1, and P2 stays high while they stop
    running = [1 + index * CLOCKS + k for index in range(len(codes)) for k in range(width + 1 + extra)]
    for k in running:
        start = k * PERIOD
        spans["P1"].append((start + g, start + PERIOD / 2 - g))
    ends = [0.0] + [b for _, b in spans["P1"]]
    starts = [a for a, _ in spans["P1"]] + [count * PERIOD + 2 * g]
    spans["P2"] = [(end + 2 * g if end else 0.0, start - 2 * g) for end, start in zip(ends, starts)]
    hold = []
    for index, code in enumerate(codes):
        first = 1 + index * CLOCKS
        word = bits(code, width)
        for k in range(width):
            start = (first + k) * PERIOD
            p1, p2 = (start + g, start + PERIOD / 2 - g), (start + PERIOD / 2 + g, start + PERIOD - g)
            spans["SHE" if word[k] else "SLE"].append(p1)
            spans["SSE"].append(p2)
            if k == 0:
                spans["SRE"].append(p1)
        hold.append(((first + width) * PERIOD + 2 * g, (first + CLOCKS) * PERIOD + 2 * g))
    spans["SDE"] = hold
    spans["SPE"] = [(0.0, hold[0][0] - g)] + [(a[1] + g, b[0] - g) for a, b in zip(hold, hold[1:])]
    sign = (otrim >> OFFSET_BITS) & 1
    for k in range(OFFSET_BITS):
        moves = (otrim >> k) & 1
        spans[f"OEN{k}"] = [(0.0, time[-1] + 1)] if sign and not moves else (hold if sign ^ moves else [])
        if sign and moves:
            spans[f"OEN{k}"] = [(0.0, hold[0][0])] + [(a[1], b[0]) for a, b in zip(hold, hold[1:])]
    return waves_of(time, spans)


def waves_of(time, spans):
    wave = {"time": time}
    for name, pieces in spans.items():
        wave[name] = [1.8 if any(a <= t < b for a, b in pieces) else 0.0 for t in time]
    return wave


def test_a_correct_frame_passes():
    findings, figures = judge(ideal(CODES), CODES)
    assert findings == []
    assert figures["nonoverlap_ns"] == pytest.approx(2.0, abs=0.15)


def test_overlap_of_one_sample_fails():
    wave = ideal(CODES)
    t = 3 * PERIOD + PERIOD / 2
    index = next(i for i, x in enumerate(wave["time"]) if x >= t)
    # P1 held on to one sample past the rise of P2
    for i in range(index - 10, index + 12):
        wave["P1"][i] = 1.8
    findings, figures = judge(wave, CODES)
    assert figures["nonoverlap_ns"] < 0
    assert any("overlap" in f for f in findings)


def test_clock_running_one_clock_into_the_hold_fails():
    findings, _ = judge(ideal(CODES, extra=1), CODES)
    assert findings == ["code 64, clock 10: 1 P1 pulses, not 0", "code 128, clock 10: 1 P1 pulses, not 0"]


def test_clock_stopping_before_the_read_fails():
    findings, _ = judge(ideal(CODES, extra=-1), CODES)
    assert "code 64, clock 9: 0 P1 pulses, not 1" in findings


def test_nonoverlap_just_above_zero_passes():
    findings, figures = judge(ideal(CODES, gap_ns=0.1), CODES)
    assert findings == []
    assert 0 < figures["nonoverlap_ns"] < 0.4


def test_share_left_open_in_the_last_bit_fails():
    wave = ideal(CODES)
    first = 1 + CLOCKS
    t0, t1 = (first + 7) * PERIOD + PERIOD / 2, (first + 8) * PERIOD
    wave["SSE"] = [0.0 if t0 <= t < t1 else v for t, v in zip(wave["time"], wave["SSE"])]
    findings, _ = judge(wave, CODES)
    assert findings == ["code 128, clock 8: SS open, not closed"]


@pytest.mark.parametrize("name", ["SLE", "SRE"])
def test_a_pulse_in_p2_fails(name):
    wave = ideal(CODES)
    t0 = 8 * PERIOD + PERIOD / 2 + 2 * NS
    wave[name] = [1.8 if t0 <= t < t0 + 0.3 * NS else v for t, v in zip(wave["time"], wave[name])]
    findings, _ = judge(wave, CODES)
    assert any(f.startswith(f"{name[:2]} closed outside P1") for f in findings)


def test_park_and_read_closed_together_fails():
    wave = ideal(CODES)
    wave["SPE"] = [1.8 if v > 0.9 or abs(t - 9 * PERIOD) < 3 * NS else 0.0
                   for t, v in zip(wave["time"], wave["SPE"])]
    findings, figures = judge(wave, CODES)
    assert figures["park_read_ns"] < 0
    assert any("SP and SD" in f for f in findings)


def test_offset_bit_on_the_wrong_plate_fails():
    wave = ideal(CODES, otrim=OTRIM)
    findings, _ = judge(wave, CODES, otrim=OTRIM & ~(1 << OFFSET_BITS))
    assert any("offset bit 0" in f for f in findings)


@pytest.mark.parametrize("first, second, sign", [([(0, 1)], [(2, 3)], 1), ([(2, 3)], [(0, 1)], 1),
                                                 ([(0, 2)], [(1, 3)], -1)])
def test_gap_both_orders(first, second, sign):
    found = min(gap(first, second), gap(second, first))
    assert math.copysign(1, found) == sign


@pytest.mark.parametrize("time, values", [([], []), ([0, 1], [0]), ([0, 1, 1], [0, 0, 0]), ([0, 1], [0, math.nan])])
def test_garbled_waveforms_fail(time, values):
    with pytest.raises(LogicError):
        intervals(time, values)


def test_missing_probe_fails():
    wave = ideal(CODES)
    del wave["SSE"]
    with pytest.raises(KeyError):
        judge(wave, CODES)


def test_inputs_change_on_the_falling_edge():
    clocks = inputs([1])
    assert clocks[1] == (1, 1, 1) and clocks[2] == (0, 0, 1) and clocks[9] == (0, 0, 0)
    source = pwl([clock[0] for clock in clocks])
    assert "31.25n 0 32.25n {vdd}" in source


def test_code_out_of_range_fails():
    with pytest.raises(StimulusError):
        bits(256)


SLOW_DECK = """* three slow inverters in a row, the middle one timed
{header}
{cell}
X1 a b vdd 0 rt_inv_slow
X2 b c vdd 0 rt_inv_slow
X3 c d vdd 0 rt_inv_slow
VDD vdd 0 1.8
VA a 0 pulse(0 1.8 1n 0.1n 0.1n 20n 40n)
{options}
.control
{tran}
meas tran fall trig v(b) val=0.9 rise=1 targ v(c) val=0.9 fall=1
meas tran rise trig v(b) val=0.9 fall=1 targ v(c) val=0.9 rise=1
let mean = (fall + rise) / 2
echo "slow = $&mean"
.endc
.end
"""


def ratio_in_window(gap_ns, slow_ns, low=RATIO_LOW, high=RATIO_HIGH):
    """True when both figures are finite, the delay is positive and gap / delay lies strictly between low and high."""
    if gap_ns is None or slow_ns is None:
        return False
    if not (math.isfinite(gap_ns) and math.isfinite(slow_ns)) or slow_ns <= 0:
        return False
    return low < gap_ns / slow_ns < high


@pytest.mark.parametrize("ratio, passes", [(RATIO_LOW * 0.99, False), (RATIO_LOW * 1.01, True),
                                           (RATIO_HIGH * 0.99, True), (RATIO_HIGH * 1.01, False)])
def test_ratio_window_ends(ratio, passes):
    assert ratio_in_window(ratio * 1.07, 1.07) is passes


@pytest.mark.parametrize("corner", CORNERS)
def test_measured_ratio_passes_and_half_or_twice_fails(corner):
    gap_ns, slow_ns = MEASURED[corner]
    assert ratio_in_window(gap_ns, slow_ns)
    assert not ratio_in_window(gap_ns / 2, slow_ns)
    assert not ratio_in_window(2 * gap_ns, slow_ns)


@pytest.mark.parametrize("gap_ns, slow_ns", [(None, 1.0), (1.0, None), (math.nan, 1.0), (1.0, math.nan),
                                             (math.inf, 1.0), (1.0, math.inf), (1.0, 0.0), (-1.0, -1.0)])
def test_missing_or_unusable_figures_fail(gap_ns, slow_ns):
    assert not ratio_in_window(gap_ns, slow_ns)


@pytest.fixture(scope="module")
def frames(tmp_path_factory):
    from rangetrim.cells import CONTROL
    from rangetrim.spice import corners

    folder = tmp_path_factory.mktemp("control")
    # one ngspice process a corner, side by side
    with ThreadPoolExecutor(len(CORNERS)) as pool:
        runs = {name: pool.submit(logic.run, CONTROL, corners()[name], CODES, folder / name) for name in CORNERS}
        return {name: run.result() for name, run in runs.items()}


@pytest.fixture(scope="module")
def slow_delays(tmp_path_factory):
    from rangetrim import simulation
    from rangetrim.cells import CONTROL
    from rangetrim.spice import bench, corners, header

    folder = tmp_path_factory.mktemp("slow")

    def delay(name):
        deck = SLOW_DECK.format(header=header(corners()[name]), cell=CONTROL.slow.spice(),
                                options=simulation.options_line(), tran=simulation.tran(40e-9))
        return bench(deck, folder / name, ["slow"])["slow"] * 1e9

    with ThreadPoolExecutor(len(CORNERS)) as pool:
        runs = {name: pool.submit(delay, name) for name in CORNERS}
        return {name: run.result() for name, run in runs.items()}


@pytest.mark.parametrize("corner", CORNERS)
def test_control_frames_at_corners(frames, corner):
    findings, figures = frames[corner]
    assert findings == []
    assert figures["nonoverlap_ns"] > 0.5
    assert figures["park_read_ns"] > 0.5


@pytest.mark.parametrize("corner", CORNERS)
def test_nonoverlap_against_slow_inverter_delay(frames, slow_delays, corner):
    """The P1 and P2 gap against the delay of rt_inv_slow measured on its own.

    The P1B edge that turns P1 off reaches P2 through a NAND, a slow inverter and two inverters, and P1 itself
    falls one inverter after P1B. P1 follows P2 the same way. The gap is therefore about a NAND, a slow inverter
    and one inverter, and most of it is the rising output of the slow inverter driving a plain inverter. The
    deck above times a slow inverter that drives another slow one, with about four times the gate area, and
    averages its rise and fall, which brings its delay close to the gap rather than below it.
    """
    gap_ns, slow_ns = frames[corner][1]["nonoverlap_ns"], slow_delays[corner]
    assert ratio_in_window(gap_ns, slow_ns), f"gap {gap_ns:.3f} ns, slow inverter {slow_ns:.3f} ns"
