from pathlib import Path

import pytest

from rhinocal.agreement import code_error_max, near_step, read_weights, weight_differences, whole_weights
from rhinocal.waves import WaveError

CASES = Path(__file__).parent / "cases"


def test_weights_read_back():
    measured, prefix = read_weights(CASES / "agreement_weights.txt")
    assert measured[0] == 124
    assert measured[5] == 16 * 30 + 3
    assert prefix[-1] == 31 * 31
    weights = whole_weights(prefix)
    assert weights[4] == 30 and weights[17] == 32 and weights.count(31) == 29


def test_weights_garbled_or_short_fail(tmp_path):
    with pytest.raises(WaveError):
        read_weights(CASES / "agreement_weights_garbled.txt")
    short = tmp_path / "weights.txt"
    short.write_text("\n".join((CASES / "agreement_weights.txt").read_text().splitlines()[:40]) + "\n")
    with pytest.raises(WaveError):
        read_weights(short)
    with pytest.raises(WaveError):
        read_weights(tmp_path / "missing.txt")


def test_code_error_is_the_largest_either_way():
    assert code_error_max([10, 20, 30], [10, 22, 29]) == 2
    assert code_error_max([10, 22, 29], [10, 20, 30]) == 2
    assert code_error_max([5, 6], [5, 6]) == 0


def test_code_error_needs_equal_records():
    with pytest.raises(WaveError):
        code_error_max([1, 2, 3], [1, 2])
    with pytest.raises(WaveError):
        code_error_max([], [])


def test_near_step():
    assert near_step(23.46, 0.05) and near_step(23.04, 0.05)
    assert not near_step(23.25, 0.05) and not near_step(23.4, 0.05)


def test_differences_excused_only_near_a_step():
    inputs = [[7.8, 7.8]] + [[23.2, 23.2] for _ in range(31)]
    inputs[3] = [23.49, 23.2]
    own = [31] * 31
    stored = [31] * 31
    stored[2], stored[9] = 32, 30
    differing, excused = weight_differences(own, stored, inputs)
    assert differing == [2, 9] and excused == [2]
    differing, excused = weight_differences(stored, own, inputs)
    assert differing == [2, 9] and excused == [2]


def test_counterweight_near_a_step_excuses_every_element():
    inputs = [[7.51, 7.8]] + [[23.2, 23.2] for _ in range(31)]
    stored = [31] * 31
    stored[9] = 30
    assert weight_differences([31] * 31, stored, inputs) == ([9], [9])


def test_differences_need_equal_lists():
    with pytest.raises(WaveError):
        weight_differences([31] * 31, [31] * 30, [[0.0, 0.0]] * 32)
