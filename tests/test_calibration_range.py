import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from rhinocal import calibration_range, model
from rhinocal.calibration_range import ErrorCase
from rhinocal.model import ModelError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
NOMINAL = CASES / "model_blocks_nominal.json"
BINARY_UNIT = 2.0**-47
LIMITS = (0.5, 0.0, 56.0)


def case(errors_p, errors_n=None, name="test"):
    errors_p = np.asarray(errors_p, float)
    errors_n = errors_p.copy() if errors_n is None else np.asarray(errors_n, float)
    return ErrorCase(name, "random", 1.0, errors_p, errors_n)


def row(size, dnl=0.2, missing=0, sndr=60.0, kind="random"):
    return {"case": f"{kind}_{size:g}", "kind": kind, "size_units": size,
            "dnl_after_lsb": dnl, "missing_after": missing, "sndr_after_db": sndr}


# errors on the arrays

def test_errors_in_each_sides_own_unit():
    blocks = model.ideal_blocks(unit=10e-15)
    blocks = model.Blocks(**{**blocks.__dict__, "line_cap_n": blocks.line_cap_n * 1.1})
    errors_p = np.zeros(31)
    errors_p[0] = 1.0
    errors_n = np.zeros(31)
    errors_n[30] = -2.0
    changed = calibration_range.with_errors(blocks, errors_p, errors_n)
    assert changed.line_cap_p[0] - blocks.line_cap_p[0] == pytest.approx(10e-15, rel=1e-9, abs=0)
    assert changed.line_cap_n[30] - blocks.line_cap_n[30] == pytest.approx(-22e-15, rel=1e-9, abs=0)
    assert np.array_equal(changed.line_cap_p[1:], blocks.line_cap_p[1:])
    assert np.array_equal(changed.line_cap_n[:30], blocks.line_cap_n[:30])
    assert np.array_equal(changed.line_cap_n[31:], blocks.line_cap_n[31:])


def test_cases_have_their_sizes():
    cases = calibration_range.error_cases()
    assert [(item.kind, item.size) for item in cases] == [("random", size) for size in (0.07, 0.25, 0.5, 1.0, 2.0)] + [
        ("gradient", 1.5)]
    assert np.std(np.concatenate([cases[3].errors_p, cases[3].errors_n])) == pytest.approx(1.0, abs=0.2)
    assert not np.array_equal(cases[3].errors_p, cases[3].errors_n)
    assert cases[-1].errors_p[0] == pytest.approx(-0.75) and cases[-1].errors_p[-1] == pytest.approx(0.75)
    assert np.array_equal(cases[-1].errors_p, cases[-1].errors_n)


def test_bad_errors_fail():
    blocks = model.ideal_blocks(unit=10e-15)
    with pytest.raises(ModelError):
        calibration_range.with_errors(blocks, np.zeros(30), np.zeros(31))
    with pytest.raises(ModelError):
        calibration_range.with_errors(blocks, np.full(31, np.nan), np.zeros(31))
    with pytest.raises(ModelError):
        calibration_range.with_errors(blocks, np.full(31, -32.0), np.zeros(31))


# known answers

def test_one_element_a_unit_high_stores_32_and_loses_its_dnl():
    # T6 of 32 units makes code P(5) + 31 two LSB wide with nominal weights
    errors = np.zeros(31)
    errors[5] = 1.0
    found = calibration_range.case_row(case(errors), model.ideal_blocks(unit=BINARY_UNIT), noise=False)
    assert found["largest_element_units"] == pytest.approx(32.0, abs=1e-9)
    assert (found["weight_min"], found["weight_max"]) == (31, 32)
    assert found["dnl_before_lsb"] == pytest.approx(1.0, abs=0.01)
    # the ramp's 1024 hits a code are counted on the nominal LSB, which the extra unit widens by 1/992
    assert found["dnl_after_lsb"] == pytest.approx(0.0, abs=0.002)
    assert found["missing_before"] == found["missing_after"] == 0
    assert found["cal_err"] == 0

    weights = model.calibrated_weights(calibration_range.with_errors(model.ideal_blocks(unit=BINARY_UNIT), errors,
                                                                     errors), noise=False).whole
    assert weights == [31] * 5 + [32] + [31] * 25


def test_reading_error_of_a_quiet_calibration():
    # without noise both searches floor alike, so an element reads on the quarter-unit grid
    blocks = model.ideal_blocks(unit=BINARY_UNIT)
    for error, reading_error in ((1.0, 0.0), (0.45, 0.2), (-0.3, 0.05)):
        errors = np.zeros(31)
        errors[5] = error
        found = calibration_range.case_row(case(errors), blocks, noise=False)
        assert found["reading_error_units"] == pytest.approx(reading_error, abs=1e-6)


def test_one_side_alone_moves_the_element_by_half():
    errors = np.zeros(31)
    errors[5] = 1.2
    found = calibration_range.case_row(case(errors, np.zeros(31)), model.ideal_blocks(unit=BINARY_UNIT), noise=False)
    # side P's total grows by 1.2 of 1001 units, which shrinks its share of every step
    assert found["largest_element_units"] == pytest.approx(31.6, abs=0.001)
    assert found["weight_max"] == 32


def test_gradient_stores_the_rounded_weights():
    # 1.2 units end to end: T1 to T3 lie below 30.5 and T29 to T31 above 31.5
    gradient = calibration_range.gradient_case(1.2)
    blocks = calibration_range.with_errors(model.ideal_blocks(unit=BINARY_UNIT), gradient.errors_p, gradient.errors_n)
    calibration = model.calibrated_weights(blocks, noise=False)
    assert calibration.whole == [30] * 3 + [31] * 25 + [32] * 3
    assert not calibration.error


def test_element_above_32_and_a_half_leaves_a_missing_code():
    errors = np.zeros(31)
    errors[10] = 1.7
    found = calibration_range.case_row(case(errors), model.ideal_blocks(unit=BINARY_UNIT), noise=False)
    assert found["weight_max"] == 33
    assert found["missing_after"] == 1
    assert found["dnl_after_lsb"] == pytest.approx(1.0, abs=0.01)


def test_no_error_gives_the_same_figures_before_and_after():
    blocks = model.read_blocks(NOMINAL)
    found = calibration_range.case_row(case(np.zeros(31)), blocks, seed=3)
    for name in ("dnl", "inl"):
        assert found[f"{name}_before_lsb"] == found[f"{name}_after_lsb"]
    assert found["missing_before"] == found["missing_after"] == 0
    assert found["sndr_before_db"] == found["sndr_after_db"]
    plain = model.evaluate(blocks, seed=3)
    assert found["dnl_after_lsb"] == plain["after"].peak_dnl
    assert found["sndr_after_db"] == plain["sndr_after"]


# the range

@pytest.mark.parametrize("order", [1, -1])
def test_range_stops_at_the_first_size_that_misses(order):
    rows = [row(0.07), row(0.25), row(0.5, dnl=0.6), row(1.0), row(1.5, kind="gradient", sndr=50.0)][::order]
    assert calibration_range.calibration_range(rows, LIMITS) == 0.25


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("miss", [{"dnl": 0.51}, {"missing": 1}, {"sndr": 55.9}])
def test_each_row_limits_the_range(order, miss):
    rows = [row(0.25), row(0.5), row(1.0, **miss), row(2.0, **miss)][::order]
    assert calibration_range.calibration_range(rows, LIMITS) == 0.5


def test_range_when_all_meet_or_none_does():
    assert calibration_range.calibration_range([row(2.0), row(0.07)], LIMITS) == 2.0
    assert calibration_range.calibration_range([row(2.0), row(0.07, missing=2)], LIMITS) == 0.0
    with pytest.raises(ModelError):
        calibration_range.calibration_range([row(1.5, kind="gradient")], LIMITS)


def test_limits_of_the_locked_rows(tmp_path):
    assert calibration_range.row_limits() == (0.5, 0.0, 56.0)
    partial = tmp_path / "limits.toml"
    partial.write_text('[[spec]]\nname = "dnl"\nmax = 0.5\n\n[[spec]]\nname = "missing_codes"\nmax = 0\n')
    with pytest.raises(ModelError, match="sndr"):
        calibration_range.row_limits(partial)
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[[spec]\nname = \n")
    with pytest.raises(ModelError):
        calibration_range.row_limits(garbled)
    with pytest.raises(ModelError):
        calibration_range.row_limits(tmp_path / "absent.toml")


# the table

def table_rows():
    return [dict(zip(calibration_range.COLUMNS, values)) for values in (
        ("random_0.5", "random", 0.5, 0.49, 31.75, 0.21, 30, 32, 0, 0.74, 0.46, 1.4, 1.18, 0, 0, 56.9, 57.2),
        ("gradient_1.5", "gradient", 1.5, 0.447, 31.74, 0.2, 30, 32, 0, 0.76, 0.46, 6.0, 2.2, 0, 0, 44.6, 52.4))]


def test_table_reads_back(tmp_path):
    path = tmp_path / "calibration_range.txt"
    calibration_range.write_table(path, table_rows(), "blocks.json")
    assert path.read_text().startswith("# generated by python3 -m rhinocal.calibration_range from blocks.json\n")
    found = calibration_range.read_table(path)
    assert [item["case"] for item in found] == ["random_0.5", "gradient_1.5"]
    assert found[1]["kind"] == "gradient"
    assert found[0]["dnl_after_lsb"] == pytest.approx(0.46)
    assert found[1]["sndr_after_db"] == pytest.approx(52.4)


@pytest.mark.parametrize("change", [
    lambda text: text.replace("0.4600", "0.46x0", 1),
    lambda text: text.replace("0.4600", "nan", 1),
    lambda text: text.replace(" 52.4000", "", 1),
    lambda text: text.replace("gradient_1.5 gradient", "gradient_1.5 slope", 1),
    lambda text: text.replace("dnl_after_lsb", "dnl_lsb", 1),
    lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("random_")),
    lambda text: "",
])
def test_garbled_table_fails(tmp_path, change):
    path = tmp_path / "calibration_range.txt"
    calibration_range.write_table(path, table_rows(), "blocks.json")
    path.write_text(change(path.read_text()))
    with pytest.raises(ModelError):
        calibration_range.read_table(path)


def test_missing_table_fails(tmp_path):
    with pytest.raises(ModelError):
        calibration_range.read_table(tmp_path / "absent.txt")


# command line

def run(*arguments):
    return subprocess.run([sys.executable, "-m", "rhinocal.calibration_range", *map(str, arguments)], cwd=ROOT,
                          capture_output=True, text=True)


def test_command_line_on_nominal_blocks(tmp_path):
    table = tmp_path / "calibration_range.txt"
    finished = run(NOMINAL, "--seed", 2, "--table", table)
    assert finished.returncode == 0, finished.stderr
    figures = [line for line in finished.stdout.splitlines() if " = " in line]
    assert len(figures) == 1 and figures[0].startswith("calibration_range_units = ")
    reached = float(figures[0].split(" = ")[1])
    rows = calibration_range.read_table(table)
    assert len(rows) == 6
    assert reached == calibration_range.calibration_range(rows, calibration_range.row_limits())
    assert reached in calibration_range.RANDOM_SIZES


def test_command_line_with_bad_blocks_fails(tmp_path):
    garbled = tmp_path / "blocks.json"
    garbled.write_text('{"vref": 1.2,')
    for path in (tmp_path / "absent.json", garbled):
        finished = run(path, "--table", tmp_path / "table.txt")
        assert finished.returncode != 0
        assert "calibration_range:" in finished.stderr
        assert not (tmp_path / "table.txt").exists()
