import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import numpy as np
import pytest

from rhinocal import offset
from rhinocal.offset import OffsetError

CASES = Path(__file__).parent / "cases"


def bisection(true_offset, low=-50e-3, high=50e-3, halvings=14):
    """Trials and decisions of an ideal comparator searched as the bench searches it."""
    inputs = [low, high]
    for _ in range(halvings):
        inputs.append((low + high) / 2)
        if inputs[-1] > true_offset:
            high = inputs[-1]
        else:
            low = inputs[-1]
    inputs = np.array(inputs)
    return inputs, (inputs > true_offset).astype(int)


def write(path, inputs, decisions):
    path.write_text("# trial_v decision\n" + "".join(f"{x:g} {d}\n" for x, d in zip(inputs, decisions)))


@pytest.mark.parametrize("true_offset", [1.234e-3, -2.5e-3, 17e-3, -0.01e-3])
def test_known_offset(true_offset):
    value, bracket = offset.offset(*bisection(true_offset))
    assert value == pytest.approx(true_offset, abs=5e-6)
    assert bracket < offset.RESOLUTION_V


def test_order_of_trials_does_not_matter():
    inputs, decisions = bisection(3.3e-3)
    forward = offset.offset(inputs, decisions)
    backward = offset.offset(inputs[::-1], decisions[::-1])
    assert forward == backward
    assert forward[0] == pytest.approx(3.3e-3, abs=5e-6)


def test_recorded_bench_search():
    # seed 1 at tt: highest low -2.54517 mV, lowest high -2.53906 mV
    value, bracket = offset.offset(*offset.read_trials(CASES / "offset_trials.txt"))
    assert value == pytest.approx(-2.542115e-3, abs=1e-8)
    assert bracket == pytest.approx(6.11e-6, abs=0.01e-6)


def test_offset_outside_the_range_fails():
    with pytest.raises(OffsetError, match="below"):
        offset.offset([-50e-3, 50e-3, 0.0], [1, 1, 1])
    with pytest.raises(OffsetError, match="above"):
        offset.offset([-50e-3, 50e-3, 0.0], [0, 0, 0])


def test_decisions_against_the_input_fail():
    inputs, decisions = bisection(1e-3)
    with pytest.raises(OffsetError, match="do not follow"):
        offset.offset(inputs, 1 - decisions)


def test_unfinished_search_fails():
    inputs, decisions = bisection(1e-3, halvings=8)
    with pytest.raises(OffsetError, match="bracket"):
        offset.offset(inputs, decisions)


def test_garbled_trials_fail():
    with pytest.raises(OffsetError, match="unreadable"):
        offset.read_trials(CASES / "offset_trials_garbled.txt")


def test_decision_other_than_zero_or_one_fails(tmp_path):
    write(tmp_path / "trials.txt", [-0.05, 0.05, 0.0], [0, 2, 1])
    with pytest.raises(OffsetError, match="0 or 1"):
        offset.read_trials(tmp_path / "trials.txt")


def test_too_few_trials_fail(tmp_path):
    write(tmp_path / "trials.txt", [-0.05, 0.05], [0, 1])
    with pytest.raises(OffsetError, match="too few"):
        offset.read_trials(tmp_path / "trials.txt")


def test_main_prints_offset(tmp_path, capsys):
    write(tmp_path / offset.TRIALS_FILE, *bisection(-4.2e-3))
    offset.main(["offset", str(tmp_path)])
    printed = capsys.readouterr().out
    assert "offset_mv = -4.20" in printed


def test_main_without_trials_exits_non_zero(tmp_path):
    with pytest.raises(SystemExit) as leaving:
        offset.main(["offset", str(tmp_path)])
    assert leaving.value.code not in (0, None)
