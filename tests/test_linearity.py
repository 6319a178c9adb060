import numpy as np
import pytest

from rhinocal.linearity import LinearityError, histogram_linearity

TOP = 200
HITS = 64


def ramp_record(widths, hits=HITS):
    """Codes of a ramp sampled hits times per LSB through codes 1 to TOP of the given widths, past both ends."""
    edges = np.concatenate([[0.0], np.cumsum(widths)])
    position = np.arange(-2 * hits, int((edges[-1] + 2) * hits)) / hits + 0.5 / hits
    return np.searchsorted(edges, position, side="right")


def widths_with(changes):
    widths = np.ones(TOP)
    for code, width in changes.items():
        widths[code - 1] = width
    return widths


def test_uniform_ramp_is_exact():
    result = histogram_linearity(ramp_record(np.ones(TOP)), TOP)
    assert result.peak_dnl == pytest.approx(0, abs=1e-12)
    assert result.peak_inl == pytest.approx(0, abs=1e-12)
    assert result.missing == 0
    assert result.codes[0] == 1 and result.codes[-1] == TOP


@pytest.mark.parametrize("narrow, gone", [(50, 150), (150, 50)])
def test_half_code_and_missing_code_in_either_order(narrow, gone):
    result = histogram_linearity(ramp_record(widths_with({narrow: 0.5, gone: 0.0})), TOP)
    average = (TOP - 1.5) / TOP
    assert result.missing == 1
    assert result.dnl[narrow - 1] == pytest.approx(0.5 / average - 1, abs=1e-9)
    assert result.dnl[gone - 1] == pytest.approx(-1.0)
    assert result.peak_dnl == pytest.approx(1.0)
    assert result.worst_dnl_code == gone


@pytest.mark.parametrize("wide, narrow", [(40, 160), (160, 40)])
def test_worst_is_the_largest_magnitude_in_either_order(wide, narrow):
    # +0.75 against -0.5 LSB, both orders, the average width staying at 1
    result = histogram_linearity(ramp_record(widths_with({wide: 1.75, narrow: 0.5, 100: 0.75})), TOP)
    assert result.worst_dnl_code == wide
    assert result.peak_dnl == pytest.approx(0.75)


def test_double_width_code():
    result = histogram_linearity(ramp_record(widths_with({77: 2.0, 78: 0.5, 79: 0.5})), TOP)
    assert result.dnl[76] == pytest.approx(1.0)
    assert result.peak_dnl == pytest.approx(1.0)


def test_inl_is_the_running_error_of_the_transitions():
    # code 60 is 1.5 wide and code 140 is 0.5 wide: transitions 60 to 139 sit 0.5 LSB late
    result = histogram_linearity(ramp_record(widths_with({60: 1.5, 140: 0.5})), TOP)
    assert result.inl[58] == pytest.approx(0)
    assert result.inl[59] == pytest.approx(0.5)
    assert result.inl[138] == pytest.approx(0.5)
    assert result.inl[139] == pytest.approx(0)
    assert result.peak_inl == pytest.approx(0.5)


def test_codes_above_the_range_are_not_missing():
    record = ramp_record(np.ones(TOP))
    assert record.max() == TOP + 1
    assert histogram_linearity(record, TOP).missing == 0


def test_order_of_the_record_does_not_matter():
    record = ramp_record(widths_with({33: 1.25}))
    shuffled = np.random.default_rng(1).permutation(record)
    assert np.array_equal(histogram_linearity(record, TOP).dnl, histogram_linearity(shuffled, TOP).dnl)


@pytest.mark.parametrize("record", [
    [],
    ["abc"] * 20000,
    np.full(20000, np.nan),
    np.concatenate([ramp_record(np.ones(TOP)), [1024]]),
    np.concatenate([ramp_record(np.ones(TOP)), [-1]]),
    np.concatenate([ramp_record(np.ones(TOP)), [3.5]]),
    ramp_record(np.ones(TOP), hits=4),
    ramp_record(np.ones(TOP))[2 * HITS :],
    ramp_record(np.ones(TOP))[: -2 * HITS],
])
def test_bad_record_fails(record):
    with pytest.raises(LinearityError):
        histogram_linearity(record, TOP)


def test_range_without_room_above_fails():
    with pytest.raises(LinearityError):
        histogram_linearity(ramp_record(np.ones(TOP)), 1023)
