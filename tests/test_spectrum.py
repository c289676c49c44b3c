import math

import numpy as np
import pytest

from rangetrim import spectrum
from rangetrim.spectrum import SpectrumError

SAMPLES = 4096
CYCLES = 127


def tones(samples, cycles, spurs=None):
    """Unit sine at bin cycles plus a cosine at each bin of spurs, sized in dBc."""
    phase = 2 * np.pi * np.arange(samples) / samples
    record = np.sin(cycles * phase + 0.3)
    for spur, dbc in (spurs or {}).items():
        record += 10 ** (dbc / 20) * np.cos(spur * phase + 1.1)
    return record


def folded(frequency, samples):
    """Bin in 0 to N/2 at which a tone of frequency bins lands."""
    frequency %= samples
    return min(frequency, samples - frequency)


@pytest.mark.parametrize("bits, sndr", [(8, 49.9), (10, 62.0)])
def test_ideal_quantised_sine(bits, sndr):
    record = spectrum.ideal_sine(bits, SAMPLES, CYCLES)
    assert record.min() == 0 and record.max() == 2 ** bits - 1
    assert np.all(record == np.round(record))
    assert spectrum.figures(record, CYCLES)["sndr_db"] == pytest.approx(sndr, abs=0.3)


def test_enob_of_ideal_10_bit_sine():
    result = spectrum.figures(spectrum.ideal_sine(10, SAMPLES, CYCLES), CYCLES)
    assert result["enob"] == pytest.approx((result["sndr_db"] - 1.76) / 6.02, abs=0.05)
    assert result["enob"] == pytest.approx(10, abs=0.05)


def test_smaller_amplitude_costs_its_ratio():
    full = spectrum.figures(spectrum.ideal_sine(10, SAMPLES, CYCLES), CYCLES)
    half = spectrum.figures(spectrum.ideal_sine(10, SAMPLES, CYCLES, amplitude=511.5 / 2), CYCLES)
    assert full["sndr_db"] - half["sndr_db"] == pytest.approx(20 * math.log10(2), abs=0.3)


def test_overdriven_sine_is_clipped():
    record = spectrum.ideal_sine(8, SAMPLES, CYCLES, amplitude=200)
    assert record.min() == 0 and record.max() == 255
    assert np.count_nonzero(record == 255) > 100


# 3 x 127 lies below N/2, 3 x 1021 folds back from above N/2 and 3 x 1601 aliases past N
@pytest.mark.parametrize("cycles", [CYCLES, 1021, 1601])
def test_third_harmonic(cycles):
    harmonic = folded(3 * cycles, SAMPLES)
    result = spectrum.figures(tones(SAMPLES, cycles, {harmonic: -60}), cycles)
    assert result["spur_bin"] == harmonic
    assert result["sfdr_db"] == pytest.approx(60, abs=0.1)
    assert result["sndr_db"] == pytest.approx(60, abs=0.1)
    assert result["thd_db"] == pytest.approx(-60, abs=0.1)


def test_harmonic_beyond_the_count_is_not_distortion():
    record = tones(SAMPLES, CYCLES, {folded(5 * CYCLES, SAMPLES): -60})
    assert spectrum.figures(record, CYCLES)["thd_db"] == pytest.approx(-60, abs=0.1)
    assert spectrum.figures(record, CYCLES, harmonics=4)["thd_db"] < -200


@pytest.mark.parametrize("spurs, larger", [({300: -50, 900: -56}, 300), ({300: -56, 900: -50}, 900)])
def test_larger_of_two_spurs(spurs, larger):
    result = spectrum.figures(tones(SAMPLES, CYCLES, spurs), CYCLES)
    assert result["spur_bin"] == larger
    assert result["sfdr_db"] == pytest.approx(50, abs=0.01)
    assert result["sndr_db"] == pytest.approx(-10 * math.log10(1e-5 + 10 ** -5.6), abs=0.01)


def test_nyquist_bin_at_half_weight():
    # a tone at N/2 alternates in sign, so its power is its amplitude squared
    record = tones(SAMPLES, CYCLES) + 1e-3 / math.sqrt(2) * (-1.0) ** np.arange(SAMPLES)
    result = spectrum.figures(record, CYCLES)
    assert result["spur_bin"] == SAMPLES // 2
    assert result["sfdr_db"] == pytest.approx(60, abs=0.01)
    assert result["sndr_db"] == pytest.approx(60, abs=0.01)


@pytest.mark.parametrize("samples, cycles", [(17, 8), (1001, 500), (64, 1), (64, 31)])
def test_edges_of_the_band(samples, cycles):
    spur = 3 if cycles == 1 else 1
    result = spectrum.figures(tones(samples, cycles, {spur: -40}), cycles)
    assert result["spur_bin"] == spur
    assert result["sfdr_db"] == pytest.approx(40, abs=0.01)


def test_short_bench_record_is_coherent():
    result = spectrum.figures(spectrum.ideal_sine(8, 64, 7), 7)
    assert 45 < result["sndr_db"] < 55


def test_noisy_short_record_is_coherent():
    noise = np.random.default_rng(2).normal(0, 10 ** (-12 / 20) / math.sqrt(2), 64)
    record = tones(64, 7) + noise
    power = spectrum.powers(record)
    assert power[6] + power[8] > 1e-3 * power[7]
    assert spectrum.figures(record, 7)["sndr_db"] == pytest.approx(12, abs=1)


@pytest.mark.parametrize("bits", [3, 10])
def test_incoherent_record_raises(bits):
    middle = 2 ** (bits - 1) - 0.5
    record = np.round(middle + middle * np.sin(2 * np.pi * 7.3 * np.arange(64) / 64))
    with pytest.raises(SpectrumError, match="not coherent"):
        spectrum.figures(record, 7)


def garbled(position, value):
    record = list(tones(64, 7))
    record[position] = value
    return record


@pytest.mark.parametrize("record", [
    tones(8, 3),
    tones(15, 7),
    [],
    None,
    "0.1" * 20,
    garbled(10, None),
    garbled(10, math.nan),
    garbled(10, "0.5"),
    garbled(0, math.inf),
    garbled(63, -math.inf),
    garbled(10, True),
    [0.5] * 64,
])
def test_garbled_record_raises(record):
    with pytest.raises(SpectrumError):
        spectrum.figures(record, 7)


@pytest.mark.parametrize("cycles", [0, -7, SAMPLES // 2, SAMPLES // 2 + 1, 128, 254,
                                    127.0, True, None, "127"])
def test_bad_cycles_raise(cycles):
    with pytest.raises(SpectrumError):
        spectrum.figures(tones(SAMPLES, CYCLES), cycles)
    with pytest.raises(SpectrumError):
        spectrum.ideal_sine(10, SAMPLES, cycles)


@pytest.mark.parametrize("harmonics", [0, 1, 9.0, True])
def test_bad_harmonics_raise(harmonics):
    with pytest.raises(SpectrumError):
        spectrum.figures(tones(SAMPLES, CYCLES), CYCLES, harmonics)


@pytest.mark.parametrize("bits, samples, amplitude", [(0, 64, None), (8.0, 64, None), (8, 64.0, None),
                                                      (8, 64, math.nan), (8, 64, "100")])
def test_bad_ideal_sine_raises(bits, samples, amplitude):
    with pytest.raises(SpectrumError):
        spectrum.ideal_sine(bits, samples, 7, amplitude)
