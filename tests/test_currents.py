import math

import numpy as np
import pytest

from rangetrim import spice
from rangetrim.benches import currents, frame
from rangetrim.stimulus import PERIOD

CASE = frame.ROOT / "tests" / "cases" / "currents" / "inverter_pair.spice"
MID_GATES = 2 * (0.42 + 0.84) * 0.15


def test_wiring_counts_on_both_nets_and_gates_by_area():
    found = currents.capacitances(CASE.read_text(), "rt_pair")
    assert found["mid"] == pytest.approx(3.5e-15 + currents.COX * MID_GATES)
    assert found["Y"] == pytest.approx(2.0e-15)
    assert found["A"] == pytest.approx(0.5e-15 + currents.COX * (0.42 + 0.84) * 0.15)
    assert found["VSS"] == pytest.approx(2e-15)


def test_pieces_of_a_split_net_are_summed():
    split = frame.ROOT / "tests" / "cases" / "extracted" / "pair_rc.spice"
    found = currents.capacitances(split.read_text(), "rt_pair")
    whole = currents.capacitances(CASE.read_text(), "rt_pair")
    assert found.keys() == whole.keys()
    for net, value in whole.items():
        assert found[net] == pytest.approx(value)


def test_ports_of_the_subcircuit():
    ports, _ = currents.subcircuit(CASE.read_text(), "rt_pair")
    assert ports == ["A", "Y", "VDD", "VSS"]


def test_missing_subcircuit_fails():
    with pytest.raises(currents.CurrentError, match="rt_control"):
        currents.capacitances(CASE.read_text(), "rt_control")


def test_garbled_capacitor_fails():
    text = CASE.read_text().replace("2f", "two")
    with pytest.raises(currents.CurrentError, match="two"):
        currents.capacitances(text, "rt_pair")


def test_rise_counts_only_upward_steps_inside_the_frames():
    time = np.linspace(0, frame.END, 200 * round(frame.END / PERIOD) + 1)
    clocks = round((frame.END - frame.FIRST) / PERIOD)
    phase = time % PERIOD
    clock = np.where((phase >= PERIOD / 4) & (phase < 3 * PERIOD / 4), 1.8, 0.0)
    assert currents.rise(time, clock) == pytest.approx(clocks * 1.8)
    assert currents.rise(time, 1.8 - clock) == pytest.approx(clocks * 1.8)


def test_switched_capacitance_of_a_net_that_rises_every_clock():
    # 10 fF charged to 1.8 V once a clock at 16 MHz is 0.288 uA
    seconds = frame.END - frame.FIRST
    clocks = round(seconds / PERIOD)
    current, capacity = currents.switched({"p1": 10e-15, "hold": 50e-15}, {"p1": clocks * 1.8, "hold": 0.0}, seconds)
    assert current * 1e6 == pytest.approx(0.288)
    assert capacity * 1e15 == pytest.approx(10.0)


def test_split_is_the_difference():
    rows = currents.split(37.0, 13.4, 21.1)
    assert rows["buffer"] == pytest.approx(20.1)
    assert rows["rest"] == pytest.approx(2.5)
    assert sum(rows[part] for part in ("bias", "buffer", "control", "rest")) == pytest.approx(rows["tile"])


@pytest.mark.parametrize("missing", [None, math.nan])
def test_split_without_a_figure_fails(missing):
    with pytest.raises(currents.CurrentError):
        currents.split(37.0, missing, 21.1)


def test_table():
    rows = {"tt": currents.split(37.04, 13.4, 21.1), "ff_hot": currents.split(44.0, 20.0, 21.5)}
    seconds = {"tt": {"frame": 132.9, "control": 80.2, "follower": 2.4},
               "ff_hot": {"frame": 150, "control": 90, "follower": 3}}
    lines = currents.table(rows, seconds).splitlines()
    assert lines[0].split() == ["part", "tt", "(uA)", "ff_hot", "(uA)", "budget", "(uA)"]
    assert lines[2].split() == ["bias", "1.00", "1.00", "1"]
    assert lines[3].split() == ["buffer", "20.10", "20.50", "20"]
    assert lines[4].split() == ["control", "13.40", "20.00", "5"]
    assert lines[5].split() == ["rest", "2.54", "2.50", "none"]
    assert lines[6].split() == ["tile", "37.04", "44.00", "26", "target,", "30", "limit"]
    assert lines[9].split() == ["frame", "133", "150"]
    assert lines[11].split() == ["follower", "2", "3"]


def printed(figures):
    return (0, "frame tt: " + ", ".join(f"{name}={value}" for name, value in figures.items()) + "\n", 1.0)


def test_a_run_without_its_figure_fails_the_split(monkeypatch):
    outputs = {"frame": "frame tt: settle_ns=96.2\n", "control": "control tt: supply_ua=13.4, cvf_ua=11, switched_pf=1\n",
               "follower": "follower tt: supply_ua=21.1\n"}
    monkeypatch.setattr(spice, "sim", lambda bench, corner, config, error, out=None: (1, outputs[bench], 1.0))
    monkeypatch.setattr("sys.argv", ["currents", "--corner", "tt"])
    with pytest.raises(SystemExit, match="supply_ua"):
        currents.main()


def test_a_run_that_prints_no_result_fails_the_split(monkeypatch):
    monkeypatch.setattr(spice, "sim", lambda bench, corner, config, error, out=None: (1, "ngspice failed\n", 1.0))
    monkeypatch.setattr("sys.argv", ["currents", "--corner", "tt"])
    with pytest.raises(SystemExit, match="failed"):
        currents.main()


# the tile less the follower against C V f of the control

TT = {"tile": 26.68, "follower": 21.10, "cvf": 4.533}


def test_control_share_at_tt():
    assert currents.control_share(**TT) == pytest.approx((26.68 - 21.10) / 4.533)


@pytest.mark.parametrize("scale", [0.5, 2.0])
def test_halved_or_doubled_cvf_fails(scale):
    with pytest.raises(currents.CurrentError, match="outside"):
        currents.control_share(TT["tile"], TT["follower"], TT["cvf"] * scale)


def test_record_without_the_control_current_fails():
    # the tile less the 4.39 uA that the control alone draws
    with pytest.raises(currents.CurrentError, match="outside"):
        currents.control_share(TT["tile"] - 4.39, TT["follower"], TT["cvf"])


@pytest.mark.parametrize("end, factor, passes", [(0, 0.99, False), (0, 1.01, True), (1, 0.99, True),
                                                 (1, 1.01, False)])
def test_control_share_just_inside_and_past_each_end(end, factor, passes):
    tile = TT["follower"] + currents.CONTROL_SHARE[end] * factor * TT["cvf"]
    if passes:
        currents.control_share(tile, TT["follower"], TT["cvf"])
    else:
        with pytest.raises(currents.CurrentError):
            currents.control_share(tile, TT["follower"], TT["cvf"])


@pytest.mark.parametrize("name", ["tile", "follower", "cvf"])
@pytest.mark.parametrize("value", [None, math.nan, math.inf])
def test_control_share_without_a_figure_fails(name, value):
    with pytest.raises(currents.CurrentError):
        currents.control_share(**(TT | {name: value}))


def test_control_share_without_control_switching_fails():
    with pytest.raises(currents.CurrentError):
        currents.control_share(TT["tile"], TT["follower"], 0.0)
