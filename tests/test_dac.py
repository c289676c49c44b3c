import dataclasses
import json
import math
import os
import pathlib
import shutil
import subprocess
import sys

import pytest

from rangetrim import calibrate, fit
from rangetrim.benches import dac
from rangetrim.model import Loop, ModelError, carry_step
from rangetrim.spice import Session, SimulationError, corners, parse_sim, values
from rangetrim.stimulus import PERIOD, VREFH, VREFL

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "dac_tt.json"
FAULTS = ROOT / "tests" / "faults"
LSB = dac.LSB


def loop_of(fields):
    return Loop(**{**fields, "charge": tuple(fields["charge"]), "trims": tuple(fields["trims"])})


@pytest.fixture(scope="module")
def case():
    return json.loads(CASE.read_text())


@pytest.fixture(scope="module")
def ratio_folder(tmp_path_factory):
    return tmp_path_factory.mktemp("ratio")


@pytest.fixture(scope="module")
def ratio_bench(ratio_folder):
    from rangetrim.sizing.dac import measure

    return measure("tt", out=ratio_folder)


def test_read_times_and_names():
    words = dac.Words((255, 0), (0, 1))
    lines = words.measures()
    assert len(lines) == 2 * 8 * 2 + 1
    # word 0 starts in clock 9, after the idle clock and word 255, and its first P2 ends as clock 10 begins at 625 ns
    assert lines["c2_1_1"] == "meas tran c2_1_1 find v(xdut.c2) at=624n"
    assert lines["c1_1_8"].endswith("when v(xdut.sse)=0.2 rise=16")
    assert lines["out"] == "meas tran out find v(out) at=1.3115u"
    assert words.stop() == pytest.approx(21 * PERIOD)


def test_tester_reads_out_at_the_end_of_each_hold():
    held = dac.Held(tuple(calibrate.probes()))
    lines = held.measures()
    assert list(lines) == ["out_0", "out_1", "out_2", "out_3"]
    # word 127 is the second, ending its four hold clocks at clock 25
    assert lines["out_1"] == f"meas tran out_1 find v(out) at={dac.eng(25 * PERIOD - 1e-9)}"
    assert held.stop() == pytest.approx(49 * PERIOD)
    offsets = held.offsets()
    assert offsets[:37] == [-8] * 37 and offsets[37:] == [8] * 12
    assert [clock[1] for clock in held.clocks()].count(1) == 4
    with pytest.raises(dac.BenchError):
        dac.Held((calibrate.Read(0, 16, -8), calibrate.Read(0, 15, 8)))

    checked = dac.CHECK_WORDS.measures()
    assert "c2_1_8" in checked and "c2_1_7" not in checked and "c1_1_8" not in checked
    assert checked["c2_2_8"] == f"meas tran c2_2_8 find v(xdut.c2) at={dac.eng(25 * PERIOD - 1e-9)}"
    assert "out" not in dac.CARRY_WORDS.measures()


def test_every_run_does_the_same_work():
    """The tester's two transients, then the verification words: 49, 13 and 37 clocks, three of them idle, the
    same at every corner, and 24 clocks more where the chosen ratio code is not 16."""
    from rangetrim.benches.dac_report import clocks

    assert clocks("dac") == 99 and clocks("dac", 15) == 123
    assert clocks("carry") == 49 + 13 + 1 + 14 * 8
    assert clocks("dac10") == 57 + 15 + 45 and clocks("dac10", 17) == 57 + 43 + 45


def test_otrim_bits_of_signed_offset_codes():
    assert [dac.otrim_bits(code) for code in (8, -8, 0, -31, 63, -63)] == [8, 72, 0, 95, 63, 127]


def test_analysis_sets_trims_inputs_and_temperature():
    commands = dac.analysis(dac.CHECK_WORDS, 125.0, 1.8, 0b10110, -5)
    assert "alter vr0 dc=0" in commands and "alter vr1 dc=1.8" in commands and "alter vr4 dc=1.8" in commands
    assert "alter @vo0[pwl] = [ 0 1.8 ]" in commands and "alter @vo1[pwl] = [ 0 0 ]" in commands
    assert "alter @vo5[pwl] = [ 0 0 ]" in commands and "alter @vo6[pwl] = [ 0 1.8 ]" in commands
    assert commands.index("option temp=125.0") < next(k for k, line in enumerate(commands) if line.startswith("tran"))
    sync = next(line for line in commands if line.startswith("alter @vsync[pwl]"))
    # SYNC rises on the falling edge of the idle clock and of clocks 8, 16 and 24
    assert sync.count(" 1.8 ") == 8


def test_offset_code_changes_at_the_start_of_a_sync_clock():
    """From -8 to +8 between word 128 and the second word 0, at the rising CLK edge that starts clock 37, 1 ns after
    OUT of word 128 was read: bit 3 stays set and the sign bit, OTRIM6, falls."""
    commands = dac.analysis(dac.Held(tuple(calibrate.probes())), 27, 1.8, 16)
    assert "alter @vo3[pwl] = [ 0 1.8 ]" in commands
    start = 37 * PERIOD
    assert f"alter @vo6[pwl] = [ 0 1.8 {start:.9g} 1.8 {start + 1e-9:.9g} 0 ]" in commands
    assert dac.Held(tuple(calibrate.probes())).measures()["out_2"].endswith(f"at={dac.eng(start - 1e-9)}")


def test_temperature_read_once():
    assert dac.temperature("Doing analysis at TEMP = 125.000000 and TNOM = 27.000000") == 125.0
    for text in ("", "Doing analysis at TEMP = 27.0\nDoing analysis at TEMP = 27.0"):
        with pytest.raises(dac.BenchError):
            dac.temperature(text)


def test_values_read_once_as_numbers():
    assert values("c2_0_1 = 2.5e-01\nout =  0.25\n", ["c2_0_1", "out"]) == {"c2_0_1": 0.25, "out": 0.25}
    for text in ("out = 0.25\nout = 0.26", "", "out = nan", "out = failed"):
        with pytest.raises(SimulationError):
            values(text, ["out"])


NETLIST = """.subckt rt_dac8 VDD VSS
X1 c1 VSS sky130_fd_pr__cap_mim_m3_1 l=11.03 w=11.03
X2 c2 VSS sky130_fd_pr__cap_mim_m3_1 l=10.47 w=10.47
{ratio}
{offset}
.ends
"""


def netlist(ratio=(1, 2, 4, 9, 18), offset=(1, 2, 4, 8, 16, 32), square=True):
    lines = [f"X{k}{n} rt{k} VSS sky130_fd_pr__cap_mim_m3_1 l=1 w={1 if square else 1.2}"
             for k, count in enumerate(ratio) for n in range(count)]
    more = [f"Y{k}{n} c2 ob{k} sky130_fd_pr__cap_mim_m3_1 l=1.245 w=1.245"
            for k, count in enumerate(offset) for n in range(count)]
    return NETLIST.format(ratio="\n".join(lines), offset="\n".join(more))


def test_capacitors_of_the_trims():
    found = dac.capacitors(netlist(), corners()["tt"])
    unit = 2e-15 * (1 + 0.15) ** 2
    assert found["c1"] == pytest.approx(2e-15 * 11.18 ** 2)
    assert found["ratio"] == pytest.approx([unit * count for count in (1, 2, 4, 9, 18)])
    assert found["unit"] == pytest.approx(2e-15 * 1.395 ** 2)


@pytest.mark.parametrize("text", [netlist(ratio=(1, 2, 4, 9, 0)), netlist(offset=(0, 2, 4, 8, 16, 32)),
                                  netlist(square=False), "", netlist().replace("c1 VSS", "c3 VSS")])
def test_capacitors_missing_or_garbled_fail(text):
    with pytest.raises(dac.BenchError):
        dac.capacitors(text, corners()["tt"])


EXTRACTED = ROOT / "tests" / "cases" / "extracted"


def test_capacitors_of_split_nets_sum_their_pieces():
    with_resistance = dac.capacitors((EXTRACTED / "dac8_rc.spice").read_text(), corners()["tt"])
    without = dac.capacitors((EXTRACTED / "dac8_c.spice").read_text(), corners()["tt"])
    unit = 2e-15 * (1 + 0.15) ** 2
    for name in ("c1", "ratio", "offset", "unit"):
        assert with_resistance[name] == pytest.approx(without[name])
    assert with_resistance["ratio"] == pytest.approx([unit, 2 * unit, unit, unit, unit])
    assert with_resistance["c1"] == pytest.approx(2e-15 * 11.18 ** 2)


def test_a_piece_of_another_net_is_not_counted():
    text = (EXTRACTED / "dac8_rc.spice").read_text().replace("rt4__a_19913", "rt5__a_19913")
    with pytest.raises(dac.BenchError, match="lacks"):
        dac.capacitors(text, corners()["tt"])


def test_completed_loop_moves_by_the_measured_bits():
    """With the bits that the program holds, switches included, the node at code 16 lies below that at code 15
    (B25), so the loop moved from 15 to 16 shares a larger ratio; MIM units alone would move it the other way."""
    from rangetrim.sizing import trims

    caps = {"c1": 2e-12, "ratio": trims.load(), "unit": 3.9e-15}
    loop = dac.completed(Loop(ratio=0.5), caps, 15)
    assert loop.at(16).ratio > loop.ratio
    units = {"c1": 2e-12, "ratio": [2.645e-15 * count for count in (1, 2, 4, 8, 16)], "unit": 3.9e-15}
    assert dac.completed(Loop(ratio=0.5), units, 15).at(16).ratio < 0.5


def test_completed_loop_moves_its_node():
    caps = {"c1": 2e-12, "ratio": [2.6e-15 * k for k in (1, 2, 4, 9, 18)], "unit": 3.9e-15}
    loop = dac.completed(Loop(ratio=0.5), caps, 16)
    assert loop.trims[4] == pytest.approx(18 * 2.6e-15 / 2e-12)
    assert loop.step == pytest.approx(3.9e-15 * 0.16 / 2e-12)
    # 1 % of the node more at code 31 than at 16 lowers the ratio as 1 / (1 + 1.0xx)
    assert loop.at(31).ratio == pytest.approx(1 / (2 + sum(loop.trims[:4])))


def test_session_reads_and_fails(tmp_path):
    deck = "* divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 1k\n.end\n"
    with Session(deck, tmp_path / "good") as session:
        text = session.send(["op", "print v(b)"])
        assert values(text, ["v(b)"]) == {"v(b)": pytest.approx(0.5)}
        with pytest.raises(SimulationError):
            session.send(["meas tran missing find v(b) at=1n"])
        assert session.close() == 0
    with Session(deck, tmp_path / "bad") as session:
        with pytest.raises(SimulationError):
            session.send(["print v(nowhere)"])


@pytest.mark.parametrize("error", [ModelError("the loop's full scale does not rise"), KeyError("c2_0_8"),
                                   dac.BenchError("the netlist lacks C1 or a bit of a trim array")])
def test_every_failure_is_named_and_exits_non_zero(monkeypatch, capsys, tmp_path, error):
    def failing(*arguments):
        raise error

    for name, value in {"DIR": tmp_path, "HEADER": "h.spice", "NETLIST": "n.spice", "CORNER": "tt", "TEMP": "27",
                        "VDD": "1.8"}.items():
        monkeypatch.setenv(f"SIGNOFF_{name}", str(value))
    monkeypatch.setattr(dac, "run", failing)
    monkeypatch.setattr(sys, "argv", ["dac", "dac"])
    with pytest.raises(SystemExit) as stopped:
        dac.main()
    assert stopped.value.code == 1
    named = [line for line in capsys.readouterr().err.splitlines() if line.startswith("dac: ")]
    assert len(named) == 1 and str(error.args[0]) in named[0]


# the recorded run at tt

def reads_of(case):
    return {calibrate.Read(*read[:4]): read[4] for read in case["reads"]}


def test_case_is_a_whole_run(case):
    assert case["corner"] == "tt" and case["temp"] == 27
    reads = reads_of(case)
    assert set(calibrate.probes()) < set(reads)
    assert len(reads) == (5 if case["chosen"]["code"] == 16 else 7)
    for name in dac.CHECK_WORDS.measures():
        assert math.isfinite(case["levels"][name])
    # 95,000 iterations for the 99 clocks of a run whose tester keeps code 16, and as many a clock for the 123 of a
    # run that converts words 127 and 128 again
    from rangetrim.benches.dac_report import clocks

    assert case["figures"]["iterations"] <= 95000 * clocks("dac", case["chosen"]["code"]) / clocks("dac")


def test_refit_of_the_recorded_levels(case):
    """The fit of the recorded verification levels gives the recorded loop, and every residual is under 0.01 LSB."""
    levels = case["levels"]
    shares = dac.CHECK_WORDS.shares(levels)
    loop = fit.fit(shares, dac.CHECK_WORDS.charge(levels))
    assert loop.ratio == pytest.approx(case["refit"]["ratio"], abs=1e-9)
    assert max(abs(value) for value in fit.residuals(loop, shares).values()) / LSB < 0.01


def test_recorded_choices_follow_from_the_reads(case):
    program = calibrate.Program(tuple(case["program"]["units"]))
    found = calibrate.probed(reads_of(case))
    assert found.carry == pytest.approx(case["probed"]["carry"], abs=1e-12)
    chosen = calibrate.ratio_choice(program, found)
    offset = calibrate.offset_choice(program, found, chosen.code, reads_of(case))
    kept = calibrate.recheck(program, found, chosen, reads_of(case))
    assert (kept.code, offset.code) == (case["figures"]["ratio_code"], case["figures"]["offset_code"])


def test_tester_against_the_verification_at_tt(case):
    """At tt both run at 27 C, so the carry that the tester predicts on OUT and the one verified on C2 differ only
    by what OUT adds to C2 (the buffer and the join), and must agree within 0.1 LSB. The offset step that the
    tester measures reads 1.053 of the MIM units of the offset array over the C2 node of the fitted loop, in LSB
    of its line, since the wiring between C2 and the OB nets adds to the units (17.5 fF against 121 fF in the
    extraction at tt); a step outside 0.9 to 1.2 of it, such as half or twice, fails."""
    figures = case["figures"]
    assert abs(figures["carry_lsb"] - figures["carry_predicted_lsb"]) < 0.1
    loop = loop_of(case["refit"]).at(16)
    step = loop.step / ((loop.level(128) - loop.level(0)) / 128)
    assert 0.9 < case["probed"]["step"] / step < 1.2


@pytest.mark.simulates
def test_fit_against_the_reduced_ratio_bench(case, ratio_bench):
    """The reduced ratio bench at ratio codes 0 and 31 against the loop fitted at tt, moved there.

    The bench reads one share against C1 read before SS closes, so the channel charge that SS takes from both
    nodes when it closes (about 2 um x 0.15 um x 8.3 fF/um2 x 0.9 V over 4 pF, up to 0.6 mV) raises its ratio by
    up to 0.4 %, and the fit counts the MIM units of the ratio array only, not their switches. The ratios agree
    within 0.004, the bench above the fit, and the span of the trim within 15 %. A ratio error a - 1/2 of the
    wrong sign at either code, or twice the span, fails."""
    found = ratio_bench
    bench = {code: 1 / (2 + found[f"c2_code{code}_pct"] / 100) for code in (0, 31)}
    loop = loop_of(case["refit"])
    fitted = {code: loop.at(code).ratio for code in (0, 31)}
    for code in (0, 31):
        assert 0 < bench[code] - fitted[code] < 0.004
    assert (bench[0] - bench[31]) / (fitted[0] - fitted[31]) == pytest.approx(1.0, abs=0.15)


# pedestals of SH and SR without their dummies

NO_DUMMIES = ROOT / "tests" / "cases" / "no_dummies.patch"
COX, WIDTH, LENGTH, THRESHOLD = 8.3e-15, 2.0, 0.15, 0.5
# pedestal over hand value, from the patched ratio bench at tt
MEASURED = {"sh": 1.55, "sr": 2.55}
# allowed factor either way from MEASURED, so that half and twice fail
SPREAD = 1.6


class PedestalError(ValueError):
    """A pedestal lies outside its band, or its figure is missing or not a number."""


def hand_pedestal(level, capacitance):
    return -WIDTH * LENGTH * COX * (1.8 - level - THRESHOLD) / 2 / capacitance


def pedestal_ratios(figures, c2):
    """{switch: pedestal over its hand value, over the ratio measured at tt} from the ratio bench's figures in uV."""
    hands = {"sh": hand_pedestal(VREFH, 2e-12), "sr": hand_pedestal(VREFL, c2)}
    found = {}
    for switch, hand in hands.items():
        value = figures.get(f"{switch}_pedestal_uv")
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise PedestalError(f"{switch}_pedestal_uv is {value!r}, not a number")
        found[switch] = value * 1e-6 / hand / MEASURED[switch]
    return found


def worst_pedestal(figures, c2):
    """(switch, ratio) of the pedestal furthest from its measured ratio, where a wrong sign is furthest."""
    ratios = pedestal_ratios(figures, c2)
    switch = max(ratios, key=lambda name: abs(math.log(ratios[name])) if ratios[name] > 0 else math.inf)
    return switch, ratios[switch]


def check_pedestals(figures, c2):
    switch, ratio = worst_pedestal(figures, c2)
    if not 1 / SPREAD < ratio < SPREAD:
        raise PedestalError(f"{switch.upper()} is at {ratio:.3f} of its measured ratio to the hand value, outside "
                            f"1/{SPREAD:g} to {SPREAD:g}")
    return switch, ratio


def copied(folder):
    """The tracked files of the project, as they stand in the working tree."""
    listed = subprocess.run(["git", "ls-files", "-z"], cwd=ROOT, capture_output=True, check=True)
    for name in filter(None, listed.stdout.decode().split("\0")):
        (folder / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(ROOT / name, folder / name)


def transistors(netlist):
    models = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8")
    return sum(1 for line in netlist.read_text().splitlines() if set(line.split()) & set(models))


@pytest.mark.simulates
def test_pedestals_without_dummies_against_half_the_channel_charge(case, ratio_bench, ratio_folder, tmp_path):
    """SH and SR without their dummies (tests/cases/no_dummies.patch on a copy of the project) against half the
    channel charge of their 2 um NMOS, W L Cox (VDD - V - Vth) / 2C with a Vth of 0.5 V, which is 554 uV for SH at
    VREFH on C1 and 653 uV for SR at VREFL on C2. The hand value leaves out the gate overlap and takes an even split
    of the channel charge. At tt the patched tile gives -861 uV for SH and -1666 uV for SR, 1.55 and 2.55 times the
    hand value, and each must stay within a factor of 1.6 of its ratio, so a pedestal halved, doubled or of the
    wrong sign fails.

    With the dummies the pedestals are -353 uV (SH) and -1077 uV (SR), so the dummies take back 508 uV of SH and
    590 uV of SR, 0.92 and 0.90 times the hand value. The copy is built once, its tile extracted once and the ratio
    bench run once, about 10 s of wall time on top of the unpatched ratio bench."""
    from rangetrim.cells import DAC8
    from rangetrim.sizing.dac import CONFIG, FIGURES

    copy = tmp_path / "project"
    copied(copy)
    done = subprocess.run(["patch", "-p1", "--batch", "--forward", "-i", str(NO_DUMMIES)], cwd=copy,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    head = " ".join(NO_DUMMIES.read_text().split("\n---", 1)[0].lower().split())
    assert "measurement variant, not a fault" in head and "only the pedestal test" in head

    built = subprocess.run([sys.executable, "-m", "rangetrim.build", "build"], cwd=copy, capture_output=True,
                           text=True, env=dict(os.environ, PYTHONPATH=str(copy)))
    assert built.returncode == 0, built.stdout + built.stderr

    # the four dummies of SH and SR leave the schematic, and nothing else changes
    product = set(DAC8.spice().splitlines())
    patched = set((copy / "build" / "spice" / "rt_dac8.spice").read_text().splitlines()[1:])
    assert not patched - product
    assert sorted(line.split()[0] for line in product - patched) == ["XSSH_NDM0", "XSSH_PDM0", "XSSR_NDM0",
                                                                       "XSSR_PDM0"]

    out = tmp_path / "signoff"
    ran = subprocess.run(["signoff", "sim", CONFIG, "ratio", "--corner", "tt", "--samples", "0", "--out", str(out)],
                         cwd=copy, capture_output=True, text=True)
    assert "ratio tt: " in ran.stdout, ran.stdout + ran.stderr
    bare = parse_sim(ran.stdout, "ratio", "tt", FIGURES)

    # four transistors fewer in the extracted layout
    extracted = [transistors(folder / "netlists" / "rt_dac8.spice") for folder in (ratio_folder, out)]
    assert extracted[0] - extracted[1] == 4

    c2 = 2e-12 * (1 / loop_of(case["refit"]).ratio - 1)
    ratios = pedestal_ratios(bare, c2)
    share = {switch: ratio_bench[f"{switch}_pedestal_uv"] - bare[f"{switch}_pedestal_uv"] for switch in ratios}
    for switch in ratios:
        print(f"{switch.upper()}: {bare[f'{switch}_pedestal_uv']:.1f} uV without dummies, "
              f"{ratio_bench[f'{switch}_pedestal_uv']:.1f} uV with them, "
              f"{ratios[switch] * MEASURED[switch]:.3f} times the hand value, dummies' share {share[switch]:+.1f} uV")
    check_pedestals(bare, c2)

    # the dummies take back part of each pedestal, never more than all of it
    for switch, value in share.items():
        assert 0 < value < -bare[f"{switch}_pedestal_uv"]


def bench_figures(sh=1.0, sr=1.0):
    """Ratio bench figures in uV that put each pedestal at the given multiple of its measured ratio, with C2 = C1."""
    return {"sh_pedestal_uv": sh * MEASURED["sh"] * hand_pedestal(VREFH, 2e-12) * 1e6,
            "sr_pedestal_uv": sr * MEASURED["sr"] * hand_pedestal(VREFL, 2e-12) * 1e6}


@pytest.mark.parametrize("switch", ["sh", "sr"])
def test_pedestal_just_past_each_end_fails(switch):
    for factor in (1 / SPREAD * 1.01, SPREAD / 1.01):
        assert check_pedestals(bench_figures(**{switch: factor}), 2e-12)[0] == switch
    for factor in (1 / SPREAD / 1.01, SPREAD * 1.01, 0.5, 2.0, -1.0):
        with pytest.raises(PedestalError, match=switch.upper()):
            check_pedestals(bench_figures(**{switch: factor}), 2e-12)


def test_worst_pedestal_in_both_orders():
    assert worst_pedestal(bench_figures(sh=1.2, sr=0.7), 2e-12)[0] == "sr"
    assert worst_pedestal(bench_figures(sh=0.7, sr=1.2), 2e-12)[0] == "sh"
    assert worst_pedestal(bench_figures(sh=-0.9, sr=1.5), 2e-12)[0] == "sh"
    assert worst_pedestal(bench_figures(sh=1.5, sr=-0.9), 2e-12)[0] == "sr"
    with pytest.raises(PedestalError, match="SR"):
        check_pedestals(bench_figures(sh=1.5, sr=1.7), 2e-12)
    with pytest.raises(PedestalError, match="SH"):
        check_pedestals(bench_figures(sh=1.7, sr=1.5), 2e-12)
    assert check_pedestals(bench_figures(sh=1.1, sr=0.8), 2e-12) == ("sr", pytest.approx(0.8))


@pytest.mark.parametrize("figures", [{"sh_pedestal_uv": -861.0}, {"sr_pedestal_uv": -1666.3}, {},
                                     {"sh_pedestal_uv": float("nan"), "sr_pedestal_uv": -1666.3},
                                     {"sh_pedestal_uv": -861.0, "sr_pedestal_uv": float("-inf")},
                                     {"sh_pedestal_uv": "-861", "sr_pedestal_uv": -1666.3},
                                     {"sh_pedestal_uv": -861.0, "sr_pedestal_uv": None}])
def test_pedestal_missing_or_garbled_fails(figures):
    with pytest.raises(PedestalError):
        check_pedestals(figures, 2e-12)


# faults, checked before signoff runs them

def patched(tmp_path, name):
    shutil.copytree(ROOT / "rangetrim", tmp_path / "rangetrim", ignore=shutil.ignore_patterns("__pycache__"))
    done = subprocess.run(["patch", "-p1", "--batch", "--forward", "-i", str(FAULTS / f"{name}.patch")],
                          cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    head = (FAULTS / f"{name}.patch").read_text().split("\n---", 1)[0]
    assert "deliberate test bug" in head.lower()
    return head


def test_worst_trim_kept_is_off_by_more_than_three_lsb(tmp_path, case):
    """The patched tester keeps a probe on the recorded reads at tt, which leaves OUT of word 0 3.5 LSB or more
    from VREFL, while the tester as built keeps a code within half a step of it."""
    head = patched(tmp_path, "worst_trim_kept")
    assert "spec:offset_typical" in head
    script = ("import json, sys\n"
              "from rangetrim import calibrate\n"
              "case = json.loads(sys.stdin.read())\n"
              "reads = {calibrate.Read(*read[:4]): read[4] for read in case['reads']}\n"
              "program = calibrate.Program(tuple(case['program']['units']))\n"
              "found = calibrate.probed(reads)\n"
              "offset = calibrate.offset_choice(program, found, case['chosen']['code'], reads)\n"
              "print(offset.code, offset.compared[offset.code])\n")
    done = subprocess.run([sys.executable, "-c", script], cwd=tmp_path, input=json.dumps(case),
                          capture_output=True, text=True, env={"PYTHONPATH": str(tmp_path), "PATH": "/usr/bin:/bin"})
    assert done.returncode == 0, done.stderr
    code, out = done.stdout.split()
    assert abs(int(code)) == 8
    assert float(out) / LSB >= 3.5

    reads = reads_of(case)
    program = calibrate.Program(tuple(case["program"]["units"]))
    kept = calibrate.offset_choice(program, calibrate.probed(reads), case["chosen"]["code"], reads)
    assert kept.compared[kept.code] / LSB < 0.3


def test_sharing_cap_large_lands_beyond_code_zero(tmp_path, case):
    """The patched C2 units hold 4 % more, so the node at ratio code 0 lies above C1: the tester's carry at code 16
    falls by the node's growth, the kept code is 0 with trim at end, and the carry left there is past the 0.5 LSB
    of the dnl row."""
    head = patched(tmp_path, "sharing_cap_large")
    assert "spec:dnl_typical" in head
    text = (tmp_path / "rangetrim" / "cells.py").read_text()
    assert "unit2=10.28" in text
    grown = (10.28 + 0.15) ** 2 / (10.08 + 0.15) ** 2
    assert grown == pytest.approx(1.04, abs=0.001)

    program = calibrate.Program(tuple(case["program"]["units"]))
    found = calibrate.probed(reads_of(case))
    loop = calibrate.prediction(program, found)
    node = 1 / loop.ratio - 1
    c2 = 8 * 2e-15 * (10.08 + 0.15) ** 2 / (8 * 2e-15 * (11.03 + 0.15) ** 2)
    moved = Loop(ratio=1 / (1 + node + c2 * (grown - 1)))
    larger = dataclasses.replace(found, carry=carry_step(moved) - 1)
    choice = calibrate.ratio_choice(program, larger)
    assert choice.code == 0 and choice.at_end
    assert abs(choice.compared[0]) > 0.5


def levels_of(loop, words_of, offset_code=0):
    """What the verification would read from a tile that behaves exactly as loop."""
    found = {}
    for index, code in enumerate(words_of.codes):
        shares = loop.shares(code, words_of.width)
        for k in range(1, words_of.width + 1):
            found[f"c2_{index}_{k}"] = dac.VREFL + shares[k - 1]
            bit = (code >> (k - 1)) & 1
            found[f"c1_{index}_{k}"] = (dac.VREFH if bit else dac.VREFL) + loop.charge[bit]
    found["out"] = dac.VREFL + loop.out(0, offset_code, words_of.width)
    return found


@pytest.mark.parametrize("kind", ["dac", "dac10"])
def test_figures_of_a_tile_that_is_the_loop(kind):
    """A tile that behaves exactly as a loop gives that loop's DNL and INL and no model error, in LSB of its own
    width, and a verified carry within 0.01 LSB of 8 bits of the predicted one."""
    from rangetrim import linearity

    width, checking = dac.KINDS[kind]
    units = (1, 2, 4, 9, 18)
    node_unit = 0.5 * 0.5012 / 128
    loop = Loop(ratio=0.5012, slope=-4e-4, pedestal=7e-4, charge=(-3.5e-4, -3.2e-4), start=2e-4,
                trims=tuple(count * 2 / 3 * node_unit for count in units), ratio_code=16, step=node_unit * dac.SPAN,
                buffer=1e-3)
    program = calibrate.Program(tuple(count * 2 / 3 for count in units), width)
    record = {read: loop.at(read.ratio_code).out(read.word, read.offset_code, width)
              for read in calibrate.probes(width)}
    found = calibrate.probed(record, width)
    chosen = calibrate.ratio_choice(program, found)
    _, neighbour, _ = calibrate.offset_plan(program, found, chosen.code)
    record |= {read: loop.at(chosen.code).out(read.word, neighbour, width)
               for read in calibrate.second(width, chosen.code, neighbour)}
    offset = calibrate.offset_choice(program, found, chosen.code, record)
    ratio = calibrate.recheck(program, found, chosen, record)

    moved = loop.at(ratio.code)
    checked = levels_of(moved, checking, offset.code)
    node = 1 / moved.ratio - 1
    refit = dac.completed(fit.fit(checking.shares(checked), checking.charge(checked), width),
                          {"c1": 1.0, "ratio": [value * node for value in moved.trims],
                           "unit": moved.step * node / dac.SPAN}, ratio.code)
    figures, _ = dac.dac_figures(found, ratio, offset, refit, checked, width)
    expected = linearity.figures(moved.levels(width))
    assert figures["dnl_lsb"] == pytest.approx(expected["dnl_lsb"], abs=1e-6)
    assert figures["inl_lsb"] == pytest.approx(expected["inl_lsb"], abs=1e-6)
    assert figures["model_error_lsb"] < 1e-6
    assert figures["carry_lsb"] == pytest.approx(figures["carry_predicted_lsb"], abs=0.01 * 2 ** (width - 8))
    assert figures["ratio_code"] == ratio.code and not figures["trim_at_end"]
    if kind == "dac":
        assert figures["carry_dnl_lsb"] < 0.5
        assert figures["dnl_untrimmed_lsb"] == pytest.approx(abs(found.carry))


def test_ten_bit_words():
    lines = dac.CHECK10_WORDS.measures()
    assert "c2_1_10" in lines and "c2_1_9" not in lines and "c1_3_10" in lines
    assert lines["c1_3_10"].endswith("rise=40")
    assert dac.Held(tuple(calibrate.probes(10)), width=10).measures()["out_2"].endswith(
        f"at={dac.eng(43 * PERIOD - 1e-9)}")
