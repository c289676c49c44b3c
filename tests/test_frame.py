import math
import os
import pathlib
import shutil
import subprocess
import sys

from concurrent.futures import ThreadPoolExecutor

import numpy as np
import pytest

from rangetrim import simulation, spice
from rangetrim.benches import currents, frame
from rangetrim.stimulus import PERIOD

ROOT = frame.ROOT
STEP = 0.1e-9
LOG = pathlib.Path(__file__).parent / "cases" / "frame" / "run_tt.txt"


def record(out=None, supply=None, start=0.0, stop=frame.END, step=STEP):
    """A frame record on a uniform grid; out and supply are functions of time."""
    time = np.arange(round((stop - start) / step) + 1) * step + start
    level = frame.VREFL + (frame.VREFH - frame.VREFL) * 255 / 256
    out = out or (lambda t: level)
    supply = supply or (lambda t: 20e-6)
    return {"time": time, "out": np.array([out(t) for t in time]), "supply": np.array([supply(t) for t in time])}


def write_raw(path, columns):
    """An ASCII raw file as ngspice writes it, with the columns in the given order."""
    names = list(columns)
    kinds = {"time": "time", frame.OUT: "voltage", frame.SUPPLY: "current"}
    count = len(columns[names[0]])
    lines = ["Title: * frame", "Date: none", "Command: ngspice-45", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {count}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{kinds.get(name, 'voltage')}" for index, name in enumerate(names)]
    lines.append("Values:")
    for point in range(count):
        for index, name in enumerate(names):
            value = repr(float(columns[name][point]))
            lines.append(f"{point}\t{value}" if index == 0 else f"\t{value}")
    path.write_text("\n".join(lines) + "\n")
    return path


def raw_columns(wave):
    return {"time": wave["time"], frame.OUT: wave["out"], frame.SUPPLY: -np.asarray(wave["supply"])}


def step_after(delay, size):
    """OUT at its final level but for an error of size until delay after the end of conversion."""
    final = record()["out"][0]
    return lambda t: final + size if frame.EOC <= t < frame.EOC + delay - 1e-15 else final


# deck

def test_committed_deck_is_the_generated_one():
    assert frame.DECK.read_text() == frame.deck()


def test_deck_takes_its_transient_settings_from_one_place():
    lines = frame.deck().splitlines()
    assert lines[0].startswith("* ")
    assert "--deck" in lines[1]
    assert simulation.options_line() in lines
    assert simulation.tran(frame.END) in lines
    assert "ibias vdd ibias 1u" in lines
    assert "vdd vdd 0 {vdd}" in lines


def test_frame_times():
    assert frame.CODES == (0, 128, 255)
    assert frame.END == pytest.approx(49 * PERIOD)
    assert frame.EOC == pytest.approx(41 * PERIOD)
    assert frame.STEPS == (pytest.approx((25 * PERIOD, 33 * PERIOD)), pytest.approx((41 * PERIOD, 49 * PERIOD)))
    assert frame.BAND == pytest.approx(312.5e-6)


# settling

def test_error_just_inside_half_an_lsb_is_settled_at_once():
    wave = record(out=step_after(100e-9, 0.99 * frame.BAND))
    assert frame.settle_time(wave["time"], wave["out"]) == 0.0


def test_error_just_past_half_an_lsb_counts():
    wave = record(out=step_after(100e-9, -1.01 * frame.BAND))
    assert frame.settle_time(wave["time"], wave["out"]) * 1e9 == pytest.approx(100.0, abs=0.1)


def test_settle_time_is_the_last_exit_from_the_band():
    final = record()["out"][0]

    def out(t):
        since = t - frame.EOC
        if 0 <= since < 50e-9 or 150e-9 <= since < 180e-9:
            return final + 3 * frame.BAND
        return final

    wave = record(out=out)
    assert frame.settle_time(wave["time"], wave["out"]) * 1e9 == pytest.approx(180.0, abs=0.1)


def test_exponential_step_settles_at_its_hand_value():
    tau, size = 20e-9, 0.16
    final = record()["out"][0]
    wave = record(out=lambda t: final - size * math.exp(-(t - frame.EOC) / tau) if t >= frame.EOC else frame.VREFL)
    expected = tau * math.log(size / frame.BAND)
    assert frame.settle_time(wave["time"], wave["out"]) == pytest.approx(expected, abs=0.05e-9)


@pytest.mark.parametrize("delays", [(60e-9, 140e-9), (140e-9, 60e-9)])
def test_slowest_step_is_taken(delays):
    final = record()["out"][0]
    (first, _), (second, _) = frame.STEPS

    def out(t):
        late = first <= t < first + delays[0] or second <= t < second + delays[1]
        return final + 2 * frame.BAND if late else final

    wave = record(out=out)
    assert frame.slowest_step(wave) * 1e9 == pytest.approx(max(delays) * 1e9, abs=0.1)


def test_level_before_the_end_of_conversion_is_ignored():
    final = record()["out"][0]
    wave = record(out=lambda t: frame.VREFL if t < frame.EOC else final)
    assert frame.settle_time(wave["time"], wave["out"]) == 0.0


# hand estimate of the settling

def test_estimate_of_a_single_pole_without_slewing():
    # a margin of 90 deg leaves one pole at the unity-gain frequency
    unity = 10e6
    expected = math.log(0.1 / frame.BAND) / (2 * math.pi * unity)
    assert frame.two_pole_settle(0.1, 1e12, unity, 90.0) == pytest.approx(expected, rel=1e-6)


def test_estimate_of_a_complex_pair_decays_at_half_the_second_pole():
    # at 45 deg the second pole sits at the unity-gain frequency, so the pair decays at w / 2
    unity = 10e6
    expected = math.log(0.1 / frame.BAND) / (math.pi * unity)
    assert frame.two_pole_settle(0.1, 1e12, unity, 45.0) == pytest.approx(expected, rel=1e-6)


def test_estimate_at_the_typical_corner_by_hand():
    # 78.1 deg puts the second pole at 4.745 w, and the slower closed-loop pole at 2 / (1 + sqrt(1 - 4 / 4.745)),
    # 1.432 w; the output slews at 3.73 V/us until 47 mV remain
    unity, margin, slew, step = 8.75e6, 78.1, 3.73e6, 0.159375
    rate = 1.432 * 2 * math.pi * unity
    linear = slew / rate
    expected = (step - linear) / slew + math.log(linear / frame.BAND) / rate
    assert frame.two_pole_settle(step, slew, unity, margin) == pytest.approx(expected, rel=2e-3)
    assert expected * 1e9 == pytest.approx(93.8, abs=0.5)


def test_step_inside_the_band_needs_no_time():
    assert frame.two_pole_settle(0.9 * frame.BAND, 3.7e6, 8.75e6, 78.0) == 0.0


# supply

def test_supply_average_of_unequal_frames():
    # 10 uA in the first frame and 40 uA in the others, with the first sampled ten times as finely
    middle = frame.FIRST + 16 * PERIOD
    first = np.linspace(0.0, middle, 20001)
    rest = np.linspace(middle, frame.END, 4001)[1:]
    time = np.concatenate((first, rest))
    current = np.where(time <= middle, 10e-6, 40e-6)
    assert frame.average(time, current) * 1e6 == pytest.approx(30.0, abs=0.01)


def test_supply_average_leaves_out_the_idle_clock():
    wave = record(supply=lambda t: 100e-6 if t < frame.FIRST else 20e-6)
    assert frame.average(wave["time"], wave["supply"]) * 1e6 == pytest.approx(20.0, abs=0.01)


def test_figures_from_a_raw_file(tmp_path):
    wave = record(out=step_after(120e-9, 2 * frame.BAND), supply=lambda t: 26e-6)
    write_raw(tmp_path / frame.WAVES, raw_columns(wave))
    shutil.copy(LOG, tmp_path / frame.LOG)
    values = frame.post(tmp_path)
    assert values["settle_ns"] == pytest.approx(120.0, abs=0.1)
    assert values["supply_ua"] == pytest.approx(26.0, abs=1e-6)


def test_statistics_of_the_run():
    assert frame.statistics(LOG) == {"iterations": 32421, "points": 7930, "core_s": pytest.approx(43.4505)}


@pytest.mark.parametrize("line", ["Transient iterations = 32421", "Accepted timepoints = 7930",
                                  "Transient analysis time = 43.4505"])
def test_missing_or_garbled_statistics_fail(tmp_path, line):
    text = LOG.read_text()
    assert line in text
    for changed in (text.replace(line, ""), text.replace(line, line.split("=")[0] + "= many"),
                    text.replace(line, line + "\n" + line)):
        (tmp_path / frame.LOG).write_text(changed)
        with pytest.raises(frame.FrameError):
            frame.statistics(tmp_path / frame.LOG)


def test_run_without_its_log_fails(tmp_path):
    write_raw(tmp_path / frame.WAVES, raw_columns(record()))
    with pytest.raises(frame.FrameError, match="run.log is missing"):
        frame.post(tmp_path)


# records that cannot be measured

def garbled(kind):
    wave = record(out=step_after(120e-9, 2 * frame.BAND))
    columns = raw_columns(wave)
    if kind == "no out":
        del columns[frame.OUT]
    elif kind == "no supply":
        del columns[frame.SUPPLY]
    elif kind == "nan":
        columns[frame.OUT] = columns[frame.OUT].copy()
        columns[frame.OUT][500] = math.nan
    elif kind == "time falls":
        columns["time"] = columns["time"].copy()
        columns["time"][700] = columns["time"][698]
    elif kind == "short":
        keep = wave["time"] < frame.END - 1e-9
        columns = {name: values[keep] for name, values in columns.items()}
    elif kind == "late start":
        keep = wave["time"] > frame.FIRST + 1e-9
        columns = {name: values[keep] for name, values in columns.items()}
    return columns


KINDS = ["no out", "no supply", "nan", "time falls", "short", "late start"]


@pytest.mark.parametrize("kind", KINDS)
def test_garbled_record_fails(tmp_path, kind):
    write_raw(tmp_path / frame.WAVES, garbled(kind))
    with pytest.raises(frame.FrameError):
        frame.post(tmp_path)


def test_missing_record_fails(tmp_path):
    with pytest.raises(frame.FrameError, match="missing"):
        frame.post(tmp_path)


def test_text_that_is_no_record_fails(tmp_path):
    (tmp_path / frame.WAVES).write_text("this is not a raw file\n")
    with pytest.raises(frame.FrameError):
        frame.post(tmp_path)


@pytest.mark.parametrize("kind", ["missing", "short", "nan"])
def test_post_prints_no_figure_and_exits_non_zero(tmp_path, kind):
    if kind != "missing":
        write_raw(tmp_path / frame.WAVES, garbled(kind))
    done = subprocess.run([sys.executable, "-m", "rangetrim.benches.frame", "--post"], cwd=ROOT,
                          env=dict(os.environ, SIGNOFF_DIR=str(tmp_path), PYTHONPATH=str(ROOT)),
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "=" not in done.stdout


def test_post_prints_both_figures(tmp_path):
    write_raw(tmp_path / frame.WAVES, raw_columns(record(out=step_after(120e-9, 2 * frame.BAND))))
    shutil.copy(LOG, tmp_path / frame.LOG)
    done = subprocess.run([sys.executable, "-m", "rangetrim.benches.frame", "--post"], cwd=ROOT,
                          env=dict(os.environ, SIGNOFF_DIR=str(tmp_path), PYTHONPATH=str(ROOT)),
                          capture_output=True, text=True)
    assert done.returncode == 0
    lines = done.stdout.splitlines()
    assert [line.split(" = ")[0] for line in lines] == ["settle_ns", "supply_ua", "iterations", "points", "core_s"]
    assert float(lines[0].split(" = ")[1]) == pytest.approx(120.0, abs=0.1)
    assert lines[2] == "iterations = 32421"


# the bench on the extracted tile at tt, against second methods

TILE_RUNS = {"frame": ["settle_ns", "supply_ua"], "control": ["cvf_ua"], "follower": ["supply_ua"],
             "loop": ["pm_deg", "gbw_mhz"], "slew": ["rise_v_per_us"]}


@pytest.fixture(scope="module")
def tile():
    with ThreadPoolExecutor(len(TILE_RUNS)) as pool:
        runs = {name: pool.submit(spice.sim, name, "tt") for name in TILE_RUNS}
        done = {name: run.result() for name, run in runs.items()}
    values = {name: spice.parse_sim(done[name][1], name, "tt", figures) for name, figures in TILE_RUNS.items()}
    wave = frame.load(spice.sim_folder(done["frame"][1], "frame", "tt") / frame.WAVES)
    return values, wave


def resampled_settle(wave, step, start=frame.EOC, end=frame.END):
    """The step on a uniform grid from the end of conversion: the first point after which no error passes the band."""
    grid = np.arange(start, end + step / 2, step)
    out = np.interp(grid, wave["time"], wave["out"])
    error = np.abs(out - out[-1])
    later = np.maximum.accumulate(error[::-1])[::-1]
    return grid[np.argmax(later <= frame.BAND)] - start, out[0], out[-1]


def resampled_steps(wave, step=0.25e-9):
    """(settling time, start, final) of every step of the frame bench on a uniform grid."""
    return [resampled_settle(wave, step, start, end) for start, end in frame.STEPS]


@pytest.mark.simulates
def test_settle_time_against_the_steps_on_a_resampled_record(tile):
    values, wave = tile
    step = 0.25e-9
    steps = resampled_steps(wave, step)
    # each step runs from the parked level to its code
    for code, (_, start, final) in zip(frame.CODES[1:], steps):
        assert start == pytest.approx(frame.VREFL, abs=2e-3)
        assert final == pytest.approx(frame.VREFL + code * frame.LSB, abs=8 * frame.LSB)
    slowest = max(settle for settle, _, _ in steps)
    assert values["frame"]["settle_ns"] == pytest.approx(slowest * 1e9, abs=step * 1e9 + 0.5)


@pytest.mark.simulates
def test_settle_time_against_the_two_pole_estimate(tile):
    """The step to code 255 against the hand estimate from the loop and slew benches at tt."""
    values, wave = tile
    start, end = frame.STEPS[-1]
    measured = frame.settle_time(wave["time"], wave["out"], start, end)
    step = float(np.interp(end, wave["time"], wave["out"])) - frame.VREFL
    estimate = frame.two_pole_settle(step, values["slew"]["rise_v_per_us"] * 1e6, values["loop"]["gbw_mhz"] * 1e6,
                                     values["loop"]["pm_deg"])
    assert 0.7 < measured / estimate < 1.4


@pytest.mark.simulates
def test_supply_against_control_cvf(tile):
    """The tile less the follower against C V f of the extracted control alone."""
    values, _ = tile
    ratio = currents.control_share(values["frame"]["supply_ua"], values["follower"]["supply_ua"],
                                   values["control"]["cvf_ua"])
    assert currents.CONTROL_SHARE[0] <= ratio <= currents.CONTROL_SHARE[1]
