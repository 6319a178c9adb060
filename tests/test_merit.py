import math

import pytest

from rhinocal import merit
from rhinocal.merit import MeritError


def test_walden_of_ten_effective_bits():
    # SNDR 61.96 dB is 10 effective bits, so 45 uW at 1 MS/s is 45e-6 / (1024 * 1e6) J
    assert merit.enob(61.96) == pytest.approx(10.0)
    assert merit.walden_j(45e-6, 61.96, 1e6) == pytest.approx(43.945e-15, rel=1e-4)


def test_walden_follows_power_and_sndr_the_right_way():
    base = merit.walden_j(45e-6, 60.0, 1e6)
    assert base == pytest.approx(55.05e-15, rel=1e-3)
    assert merit.walden_j(90e-6, 60.0, 1e6) == pytest.approx(2 * base)
    # 6.02 dB more SNDR is one bit more, half the energy per step
    assert merit.walden_j(45e-6, 66.02, 1e6) == pytest.approx(base / 2)


def test_schreier_known_answer_and_direction():
    value = merit.schreier_db(45e-6, 60.0, 1e6)
    assert value == pytest.approx(60.0 + 10 * math.log10(0.5e6 / 45e-6))
    assert value == pytest.approx(160.46, abs=0.01)
    assert merit.schreier_db(90e-6, 60.0, 1e6) == pytest.approx(value - 10 * math.log10(2))
    assert merit.schreier_db(45e-6, 61.0, 1e6) == pytest.approx(value + 1.0)


@pytest.mark.parametrize("power, sndr, rate", [
    (0.0, 60.0, 1e6), (-45e-6, 60.0, 1e6), (45e-6, 60.0, 0.0), (float("nan"), 60.0, 1e6),
    (45e-6, float("inf"), 1e6), ("45e-6", 60.0, 1e6), (45e-6, None, 1e6), (True, 60.0, 1e6)])
def test_bad_inputs_fail(power, sndr, rate):
    with pytest.raises(MeritError):
        merit.walden_j(power, sndr, rate)
    with pytest.raises(MeritError):
        merit.schreier_db(power, sndr, rate)
