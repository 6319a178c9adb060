import numpy as np
import pytest

from rhinocal import ramp_fit
from rhinocal.waves import WaveError
from synthetic import converter_waves

LSB = 2.3e-3


def test_straight_codes_fit_exactly():
    inputs = np.arange(16) * LSB
    error, slope, intercept = ramp_fit.fit(inputs, 480 + np.arange(16))
    assert error == pytest.approx(0, abs=1e-9)
    assert slope == pytest.approx(1 / LSB)
    assert intercept == pytest.approx(480)


def test_known_bow():
    # two opposite errors of d at the centre of x = 0..15 leave the mean and
    # tilt the line by -d/340, so the largest residual is d * (1 - 1/680)
    found = 100 + 2 * np.arange(16.0)
    found[7] += 2
    found[8] -= 2
    error, _, _ = ramp_fit.fit(np.arange(16.0), found)
    assert error == pytest.approx(2 * (1 - 1 / 680), rel=1e-9)


def test_flat_input_fails():
    with pytest.raises(WaveError):
        ramp_fit.fit(np.zeros(16), np.arange(16))


def test_offset_sign_from_waves(tmp_path, capsys):
    inputs = (np.arange(16) - 8) * LSB
    found = ramp_fit.MID_CODE + 3 + (np.arange(16) - 8)
    converter_waves(tmp_path / "ramp_waves.txt", found.tolist(), inputs)
    ramp_fit.main(tmp_path, 1.8)
    printed = capsys.readouterr().out
    assert "fit_error_lsb = 0.0000" in printed
    assert "offset_lsb = 3.000" in printed
    assert f"lsb_mv = {LSB * 1e3:.5f}" in printed


def test_too_few_conversions_fail(tmp_path):
    converter_waves(tmp_path / "ramp_waves.txt", list(range(10)), np.arange(10) * LSB)
    with pytest.raises(WaveError, match="only 10 conversions"):
        ramp_fit.main(tmp_path, 1.8)


def test_codes_before_calibration_are_ignored(tmp_path, capsys):
    found = [1000] * 4 + list(range(480, 496))
    converter_waves(tmp_path / "ramp_waves.txt", found, (np.arange(20) - 4) * LSB, cal_done_at=6.5e-6)
    ramp_fit.main(tmp_path, 1.8)
    assert "fit_error_lsb = 0.0000" in capsys.readouterr().out
