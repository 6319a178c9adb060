"""SNDR of a coherently sampled sine."""

import math

import numpy as np

SHORTEST_RECORD = 1024
# a bin next to the signal above this share of it, and far above the noise floor, is leakage
LEAKAGE_LIMIT = 1e-6
LEAKAGE_OVER_FLOOR = 30.0


class SpectrumError(Exception):
    pass


def coherent_cycles(points, rate, frequency, separation=16):
    """Odd number of cycles nearest frequency whose harmonics 2 to 7 fold at least separation bins from it."""
    if points < SHORTEST_RECORD or points & (points - 1):
        raise SpectrumError(f"a record of {points} samples is not a power of two of {SHORTEST_RECORD} or more")
    target = frequency / rate * points
    candidates = sorted(range(1, points // 2, 2), key=lambda cycles: abs(cycles - target))
    for cycles in candidates:
        folded = [abs((order * cycles + points // 2) % points - points // 2) for order in range(2, 8)]
        if all(abs(bin_ - cycles) >= separation for bin_ in folded):
            return cycles
    raise SpectrumError(f"no cycle count near {frequency:g} Hz keeps its harmonics apart")


def one_sided_power(samples):
    """Power in bins 0 to N/2 of the rfft, each with its mirror image, so that the bins sum to the mean square."""
    points = len(samples)
    power = np.abs(np.fft.rfft(samples)) ** 2 / points**2
    power[1 : (points + 1) // 2] *= 2
    return power


def checked_record(samples, cycles):
    samples = np.asarray(samples, float)
    if samples.ndim != 1 or len(samples) < SHORTEST_RECORD:
        raise SpectrumError(f"a record of {samples.size} samples is too short, {SHORTEST_RECORD} are needed")
    points = len(samples)
    if points & (points - 1):
        raise SpectrumError(f"a record of {points} samples is not a power of two")
    if not np.all(np.isfinite(samples)):
        raise SpectrumError("a sample is not finite")
    if not 0 < cycles < points // 2:
        raise SpectrumError(f"{cycles} cycles do not fit a record of {points} samples")
    if math.gcd(int(cycles), points) != 1:
        raise SpectrumError(f"{cycles} cycles share a factor with {points} samples, so codes repeat")
    return samples


def sndr_db(samples, cycles):
    """Signal bin against every other bin but DC, with no window, for a record holding a whole odd number of cycles.

    The record must be coherent: the largest bin is the signal's, and neither bin beside it
    holds leakage, which a sine off the bin grid spreads there.
    """
    samples = checked_record(samples, cycles)
    power = one_sided_power(samples - samples.mean())
    if int(np.argmax(power[1:])) + 1 != cycles:
        raise SpectrumError(f"the largest bin is {int(np.argmax(power[1:])) + 1}, not the signal's bin {cycles}")
    signal = power[cycles]
    floor = np.median(power[1:])
    neighbours = max(power[cycles - 1], power[cycles + 1])
    if neighbours > LEAKAGE_LIMIT * signal and neighbours > LEAKAGE_OVER_FLOOR * floor:
        raise SpectrumError(f"the bins beside the signal hold {10 * np.log10(neighbours / signal):.1f} dBc: "
                            "the record is not coherent")
    rest = power[1:].sum() - signal
    if rest <= 0:
        raise SpectrumError("no noise or distortion at all: the record is not a converter's output")
    return float(10 * np.log10(signal / rest))


def spectrum_dbfs(samples, full_scale):
    """Power of each bin 0 to N/2 in dB against a sine of peak-to-peak full_scale, no window."""
    samples = np.asarray(samples, float)
    power = one_sided_power(samples - samples.mean())
    reference = (full_scale / 2) ** 2 / 2
    return 10 * np.log10(np.maximum(power, 1e-30 * reference) / reference)
