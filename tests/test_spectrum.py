import numpy as np
import pytest

from rhinocal.spectrum import SpectrumError, coherent_cycles, sndr_db, spectrum_dbfs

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


LONG = 65536


def quantised(amplitude, points=POINTS, cycles=CYCLES, noise=0.0, seed=5):
    """Codes of an ideal 10-bit quantiser, 1024 levels centred on 511.5."""
    signal = amplitude * np.sin(2 * np.pi * cycles * np.arange(points) / points)
    signal += np.random.default_rng(seed).normal(0, noise, points) if noise else 0
    return np.clip(np.round(511.5 + signal), 0, 1023)


def test_full_scale_10_bit_quantiser():
    # 6.02 x 10 + 1.76 dB
    assert sndr_db(quantised(511.5), CYCLES) == pytest.approx(61.96, abs=0.1)


def test_quantiser_with_gaussian_noise():
    # 511.5 / sqrt(2) LSB rms against 1/12 + 0.25 LSB^2: 55.94 dB
    cycles = coherent_cycles(LONG, 1e6, 500e3)
    assert sndr_db(quantised(511.5, LONG, cycles, noise=0.5), cycles) == pytest.approx(55.94, abs=0.2)


def test_known_sndr_is_not_off_by_a_factor():
    # a third harmonic at -50 dBc with 0.001 rms of noise: 10 log10(0.5 / (5e-6 + 1e-6)) = 49.21 dB
    time = np.arange(LONG)
    cycles = coherent_cycles(LONG, 1e6, 500e3)
    record = np.sin(2 * np.pi * cycles * time / LONG) + 10 ** (-50 / 20) * np.sin(2 * np.pi * 3 * cycles * time / LONG)
    record += np.random.default_rng(6).normal(0, 0.001, LONG)
    assert sndr_db(record, cycles) == pytest.approx(49.21, abs=0.05)


def test_coherent_cycles_near_500_khz():
    cycles = coherent_cycles(POINTS, 1e6, 500e3)
    assert cycles == CYCLES
    assert cycles % 2 == 1
    assert abs(cycles / POINTS * 1e6 - 500e3) < 3e3


def test_non_coherent_record_fails():
    record = np.sin(2 * np.pi * (CYCLES + 0.01) * np.arange(POINTS) / POINTS)
    with pytest.raises(SpectrumError, match="coherent"):
        sndr_db(np.round(511.5 + 511.5 * record), CYCLES)


def test_short_or_uneven_record_fails():
    with pytest.raises(SpectrumError):
        sndr_db(quantised(511.5, points=512, cycles=255), 255)
    with pytest.raises(SpectrumError):
        sndr_db(quantised(511.5)[:4000], CYCLES)
    with pytest.raises(SpectrumError):
        sndr_db(quantised(511.5, cycles=2040), 2040)


def test_spectrum_of_a_full_scale_sine_is_0_dbfs():
    record = 496.5 * np.sin(2 * np.pi * CYCLES * np.arange(POINTS) / POINTS)
    assert spectrum_dbfs(record, 993)[CYCLES] == pytest.approx(0, abs=1e-9)


def test_nyquist_bin_counts_once():
    # a tone of 0.01 at fs/2 holds 1e-4 of power against 0.5: 36.99 dB
    time = np.arange(POINTS)
    record = np.sin(2 * np.pi * CYCLES * time / POINTS) + 0.01 * (-1.0) ** time
    assert sndr_db(record, CYCLES) == pytest.approx(36.99, abs=0.01)
