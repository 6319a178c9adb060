import numpy as np
import pytest

from rhinocal.spectrum import SpectrumError, sndr_db

POINTS = 4096
CYCLES = 2039


def sine(amplitude):
    return amplitude * np.sin(2 * np.pi * CYCLES * np.arange(POINTS) / POINTS)


def test_known_noise():
    noise = np.random.default_rng(3).normal(0, 0.01, POINTS)
    # amplitude 1 against 0.01 rms: 10 log10(0.5 / 1e-4) = 36.99 dB
    assert sndr_db(sine(1) + noise, CYCLES) == pytest.approx(36.99, abs=0.15)


def test_double_amplitude_adds_6_db():
    noise = np.random.default_rng(4).normal(0, 0.01, POINTS)
    assert sndr_db(sine(2) + noise, CYCLES) - sndr_db(sine(1) + noise, CYCLES) == pytest.approx(6.02, abs=0.01)


def test_harmonic_counts_as_distortion():
    harmonic = 0.01 * np.sin(2 * np.pi * 3 * CYCLES * np.arange(POINTS) / POINTS)
    # the third harmonic aliases to another bin; 20 log10(1 / 0.01) = 40 dB
    assert sndr_db(sine(1) + harmonic, CYCLES) == pytest.approx(40.0, abs=0.01)


def test_ideal_10_bit_quantiser():
    code = np.floor(496 + 496.5 * 10 ** (-1 / 20) * np.sin(2 * np.pi * CYCLES * np.arange(POINTS) / POINTS))
    assert sndr_db(code, CYCLES) == pytest.approx(60.7, abs=0.3)


@pytest.mark.parametrize("record", [np.full(POINTS, np.nan), np.zeros(10)])
def test_garbled_record_fails(record):
    with pytest.raises(SpectrumError):
        sndr_db(record, 3)


def test_wrong_bin_fails():
    with pytest.raises(SpectrumError):
        sndr_db(sine(1), POINTS)
