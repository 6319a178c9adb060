"""SNDR of a coherently sampled sine."""

import numpy as np


class SpectrumError(Exception):
    pass


def sndr_db(samples, cycles):
    """Signal bin against every other bin but DC, for a record holding a whole number of cycles."""
    samples = np.asarray(samples, float)
    if samples.ndim != 1 or len(samples) < 64:
        raise SpectrumError(f"a record of {samples.size} samples is too short")
    if not np.all(np.isfinite(samples)):
        raise SpectrumError("a sample is not finite")
    if not 0 < cycles < len(samples) // 2:
        raise SpectrumError(f"{cycles} cycles do not fit a record of {len(samples)} samples")
    power = np.abs(np.fft.rfft(samples - samples.mean())) ** 2
    rest = power[1:].sum() - power[cycles]
    if rest <= 0:
        raise SpectrumError("no noise or distortion at all: the record is not a converter's output")
    return float(10 * np.log10(power[cycles] / rest))
