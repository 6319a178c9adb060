import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import numpy as np
import pytest

from rhinocal import noise_fit
from rhinocal.noise_fit import NoiseFitError
from rhinocal.offset import OffsetError, read_trials

CASES = Path(__file__).parent / "cases"
LEVELS = np.arange(-4, 5) * 0.1e-3


def strobes(offset, sigma, count=200, seed=3):
    """Decisions of a comparator with Gaussian noise, count strobes at each level."""
    generator = np.random.default_rng(seed)
    inputs = np.repeat(LEVELS, count)
    decisions = (inputs + generator.normal(0, sigma, inputs.size) > offset).astype(int)
    return inputs, decisions


def write(path, inputs, decisions):
    path.write_text("# input_v decision\n" + "".join(f"{x:g} {d}\n" for x, d in zip(inputs, decisions)))


@pytest.mark.parametrize("offset, sigma", [(0.05e-3, 0.2e-3), (-0.08e-3, 0.1e-3), (0.0, 0.4e-3)])
def test_known_noise_and_offset(offset, sigma):
    center, width = noise_fit.fit(*strobes(offset, sigma))
    assert width == pytest.approx(sigma, rel=0.15)
    assert center == pytest.approx(offset, abs=0.2 * sigma)


def test_order_of_strobes_does_not_matter():
    inputs, decisions = strobes(0.03e-3, 0.2e-3)
    assert noise_fit.fit(inputs, decisions) == noise_fit.fit(inputs[::-1], decisions[::-1])


def test_decisions_against_the_input_fail():
    inputs, decisions = strobes(0.0, 0.2e-3)
    with pytest.raises(NoiseFitError, match="do not follow"):
        noise_fit.fit(inputs, 1 - decisions)


def test_noise_below_the_level_step_fails():
    inputs = np.repeat(LEVELS, 10)
    with pytest.raises(NoiseFitError, match="both decisions"):
        noise_fit.fit(inputs, (inputs > 0.05e-3).astype(int))


def test_too_few_levels_fail():
    with pytest.raises(NoiseFitError, match="levels"):
        noise_fit.fit([0.0, 0.0, 1e-4, 1e-4], [0, 1, 1, 0])


def test_garbled_decisions_fail():
    with pytest.raises(OffsetError, match="unreadable"):
        read_trials(CASES / "noise_decisions_garbled.txt")


def test_main_prints_noise(tmp_path, capsys):
    write(tmp_path / noise_fit.DECISIONS_FILE, *strobes(0.0, 0.25e-3))
    noise_fit.main(["noise_fit", str(tmp_path)])
    printed = capsys.readouterr().out
    value = float(printed.split("transient_noise_mv = ")[1].split()[0])
    assert value == pytest.approx(0.25, rel=0.15)


def test_main_without_decisions_exits_non_zero(tmp_path):
    with pytest.raises(SystemExit) as leaving:
        noise_fit.main(["noise_fit", str(tmp_path)])
    assert leaving.value.code not in (0, None)
