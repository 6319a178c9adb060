import numpy as np
import pytest

from rhinocal import wake_time
from rhinocal.waves import WaveError
from synthetic import converter_waves


def test_first_code_that_stays():
    times = 1e-6 * np.arange(1, 9)
    seconds, settled = wake_time.wake_time(0.5e-6, times, [0, 700, 650, 649, 650, 651, 650, 650])
    assert settled == 650
    assert seconds == pytest.approx(2.5e-6)


def test_early_lucky_code_does_not_count():
    times = 1e-6 * np.arange(1, 8)
    seconds, _ = wake_time.wake_time(0, times, [650, 600, 640, 650, 650, 650, 650])
    assert seconds == pytest.approx(4e-6)


def test_settled_at_once():
    seconds, _ = wake_time.wake_time(0.2e-6, [1.5e-6, 2.5e-6, 3.5e-6, 4.5e-6], [10, 10, 11, 10])
    assert seconds == pytest.approx(1.3e-6)


def test_codes_before_enable_are_ignored():
    seconds, _ = wake_time.wake_time(2e-6, 1e-6 * np.arange(1, 8), [5, 650, 650, 650, 650, 650, 650])
    assert seconds == pytest.approx(1e-6)


def test_unsettled_end_fails():
    with pytest.raises(WaveError, match="not settled"):
        wake_time.wake_time(0, 1e-6 * np.arange(1, 7), [1, 2, 3, 4, 5, 6])


def test_too_few_codes_fail():
    with pytest.raises(WaveError, match="too few"):
        wake_time.wake_time(0, [1e-6, 2e-6], [3, 3])


def test_from_waves(tmp_path, capsys):
    converter_waves(tmp_path / "wake_waves.txt", [300, 420, 421, 420, 420, 420], np.zeros(6))
    wake_time.main(tmp_path, 1.8)
    printed = capsys.readouterr().out
    # EN rises at 1 us and the second code, at 4 us, is the first within one code
    assert "wake_us = 3.0000" in printed
    assert "settled_code = 420" in printed
