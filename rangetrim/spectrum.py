"""SNDR, SFDR and ENOB of a coherently sampled sine read from the output of the DAC."""

import math
import numbers

import numpy as np

from .records import number

LEAST = 16


class SpectrumError(ValueError):
    """A record that cannot be judged: too few or garbled samples, bad cycles, no signal, or leakage."""


def count(value, name):
    if isinstance(value, (bool, np.bool_)) or not isinstance(value, numbers.Integral) or value < 1:
        raise SpectrumError(f"{name} {value!r} is not a positive integer")
    return int(value)


def coherent_cycles(cycles, samples):
    """cycles as an int, provided it lies below samples / 2 and shares no factor with samples."""
    cycles = count(cycles, "cycles")
    if 2 * cycles >= samples:
        raise SpectrumError(f"{cycles} cycles are not below half of {samples} samples")
    if math.gcd(cycles, samples) != 1:
        raise SpectrumError(f"{cycles} cycles and {samples} samples share a factor")
    return cycles


def series(record):
    try:
        values = list(record)
    except TypeError:
        raise SpectrumError(f"record {record!r} is not a sequence") from None
    if len(values) < LEAST:
        raise SpectrumError(f"{len(values)} samples are too few")
    return np.array([number(value, "sample", SpectrumError) for value in values])


def powers(record):
    """One-sided power of bins 0 to N/2 of the record less its mean, Nyquist at half weight."""
    samples = len(record)
    power = 2 * np.abs(np.fft.rfft(record - record.mean())) ** 2 / samples ** 2
    if samples % 2 == 0:
        power[-1] /= 2
    return power


def harmonic_bins(cycles, samples, harmonics):
    """Bins of harmonics 2 to harmonics, folded into 0 to N/2."""
    bins = {min(h * cycles % samples, -h * cycles % samples) for h in range(2, harmonics + 1)}
    return sorted(bins - {0, cycles})


def figures(record, cycles, harmonics=9):
    """SNDR, SFDR and THD in dB, ENOB, and the bin of the largest spur."""
    record = series(record)
    samples = len(record)
    cycles = coherent_cycles(cycles, samples)
    if count(harmonics, "harmonics") < 2:
        raise SpectrumError(f"harmonics {harmonics!r} leaves no harmonic to count")

    # signal and the rest
    power = powers(record)
    signal = power[cycles]
    if signal == 0:
        raise SpectrumError(f"bin {cycles} holds no signal")
    other = power.copy()
    other[[0, cycles]] = 0.0

    # leakage beside the signal must stand out against both the signal and the floor. The floor of a
    # noisy short record can lie above 1e-3 of the signal, while a clean record has a floor so low
    # that harmless leakage would still sit 100 times above it.
    leak = other[cycles - 1:cycles + 2:2].sum()
    rest = np.ones(len(power), bool)
    rest[0] = False
    rest[cycles - 1:cycles + 2] = False
    if leak > 1e-3 * signal and leak > 100 * np.median(power[rest]):
        raise SpectrumError(f"record is not coherent, {leak / signal:.1e} of the signal leaks beside it")

    # figures
    spur_bin = int(np.argmax(other))
    distortion = power[harmonic_bins(cycles, samples, harmonics)].sum()
    with np.errstate(divide="ignore"):
        sndr = float(10 * np.log10(signal / other.sum()))
        sfdr = float(10 * np.log10(signal / other[spur_bin]))
        thd = float(10 * np.log10(distortion / signal))
    return {"sndr_db": sndr, "sfdr_db": sfdr, "thd_db": thd, "enob": (sndr - 1.76) / 6.02,
            "spur_bin": spur_bin}


def ideal_sine(bits, samples, cycles, amplitude=None):
    """Codes in LSB of an ideal DAC of the given bits converting a coherent sine about mid-scale."""
    bits = count(bits, "bits")
    samples = count(samples, "samples")
    cycles = coherent_cycles(cycles, samples)
    middle = 2 ** (bits - 1) - 0.5
    amplitude = middle if amplitude is None else number(amplitude, "amplitude", SpectrumError)

    # start 0.1 rad in to keep samples off the code thresholds, where rounding would follow float error
    phase = 2 * np.pi * cycles * np.arange(samples) / samples + 0.1
    return np.clip(np.round(middle + amplitude * np.sin(phase)), 0, 2 ** bits - 1).astype(float)
