import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import calibration_noise_mc  # noqa: E402
import segment_bow  # noqa: E402


def test_search_returns_half_unit_step_below():
    rng = np.random.default_rng(1)
    found = calibration_noise_mc.search(np.array([23.3, 23.7, 0.2, 40.0]), 0.0, rng, (4,))
    assert found.tolist() == [23.0, 23.5, 0.0, 31.5]


def test_weight_is_unbiased_with_the_quarter_unit():
    rng = np.random.default_rng(2)
    found = calibration_noise_mc.weight(31.1, 0.26, 7, rng)
    assert found.mean() == pytest.approx(31.1, abs=0.01)
    assert found.std() == pytest.approx(0.093, abs=0.01)


def test_equal_elements_quantise_exactly():
    signal = np.array([0.2, 30.9, 31.0, 500.5, 991.9])
    code = segment_bow.convert(signal, np.full(31, 31.0))
    assert code.tolist() == [0, 30, 31, 500, 991]


def test_bowed_elements_read_low_near_mid_scale():
    elements = np.array([31.1] * 15 + [31.0] + [30.9] * 15)
    # 14 elements of 31.1 reach 435.4 and 15 reach 466.5, so an input of 466 reads
    # 14 elements and a remainder of 30, code 464 against 466 for equal elements
    assert segment_bow.convert(np.array([466.0]), elements).tolist() == [464]
