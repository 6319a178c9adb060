import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from rhinocal import array_levels
from rhinocal.array_levels import ArrayError

UNIT = 12e-15
ROOT = Path(__file__).resolve().parents[1]


def line_table(elements=None, binary=(1, 2, 4, 8, 16), termination=1, counterweight=8):
    """Capacitances to TOP in farads, as the array bench writes them, from weights in units."""
    elements = [31.0] * 31 if elements is None else elements
    weights = [*elements, *binary, termination, counterweight]
    table = {"c_top": UNIT * sum(weights) + 150e-15, "c_vssa": 150e-15}
    table.update({f"c_bot{line}": UNIT * weight for line, weight in enumerate(weights)})
    return table


def with_element(index, weight):
    elements = [31.0] * 31
    elements[index] = weight
    return line_table(elements)


def write_table(path, table, order=None):
    names = order or list(table)
    path.write_text(
        " ".join(["frequency", *names]) + "\n" + " ".join(["1e6", *(f"{table[name]:.9e}" for name in names)]) + "\n"
    )


def test_ideal_array_is_exact():
    result = array_levels.measure(line_table())
    assert result["weights"] == [31] * 31
    assert result["unit"] == pytest.approx(UNIT)
    assert result["dnl"] == pytest.approx(0, abs=1e-9)
    assert result["inl"] == pytest.approx(0, abs=1e-9)


def test_element_excess_shows_at_its_boundary():
    result = array_levels.measure(with_element(4, 31.06))
    assert result["weights"][4] == 31
    assert result["dnl"] == pytest.approx(0.06)
    # T1..T4 switched (P(4) = 124) plus 30 binary units, then T5
    assert result["dnl_code"] == 154
    assert result["inl"] == pytest.approx(0.06 * 26 / 31)
    assert result["inl_element"] == 5


def test_short_element_is_negative():
    result = array_levels.measure(with_element(4, 30.94))
    assert result["dnl"] == pytest.approx(-0.06)
    assert result["inl"] == pytest.approx(-0.06 * 26 / 31)


def test_weight_rounds_up_past_half():
    result = array_levels.measure(with_element(9, 31.7))
    assert result["weights"][9] == 32
    # the segment below T10 then spans all 32 binary codes, and the step into T10 is 0.7 unit
    assert result["dnl"] == pytest.approx(-0.3)


def test_weight_rounds_as_the_controller():
    # kept to 1/16 first, so 31.47 reads 31 + 8/16 and rounds up
    assert array_levels.stored_weights([31.46, 31.47, 31.53, 30.5], 8.0, 1.0) == [31, 32, 32, 31]
    # CE at 8.03 is kept as 8, so the same element reads 31 + 7/16
    assert array_levels.stored_weights([31.47], 8.03, 1.0) == [31]


def test_binary_error_and_unit():
    table = line_table(binary=(1, 2, 4, 8, 16.1))
    unit = 32.1 / 32
    result = array_levels.measure(table)
    assert result["unit"] == pytest.approx(UNIT * unit)
    codes, steps = array_levels.step_errors(
        array_levels.levels(*array_levels.split_lines(table)[:2], result["weights"]), result["unit"]
    )
    assert steps[15] == pytest.approx(1.1 / unit - 1)
    # B16 high leaves each boundary step 0.9 unit long
    assert result["dnl"] == pytest.approx(0.9 / unit - 1)


def test_worst_in_both_orders():
    assert array_levels.worst(np.array([0.1, -0.3, 0.2])) == (1, pytest.approx(-0.3))
    assert array_levels.worst(np.array([-0.1, 0.3, -0.2])) == (1, pytest.approx(0.3))
    elements = [31.0] * 31
    elements[2], elements[19] = 31.08, 30.95
    assert array_levels.measure(line_table(elements))["dnl"] == pytest.approx(0.08)
    elements[2], elements[19] = 30.92, 31.05
    assert array_levels.measure(line_table(elements))["dnl"] == pytest.approx(-0.08)


def test_printed_figures(tmp_path, capsys):
    write_table(tmp_path / "array_lines.txt", with_element(4, 31.06))
    array_levels.main(tmp_path)
    printed = capsys.readouterr().out
    assert "dnl_lsb = 0.0600" in printed
    assert "inl_lsb = 0.0503" in printed
    assert "top_wiring_ff = 150.00" in printed


def test_column_order_does_not_matter(tmp_path):
    table = with_element(7, 31.05)
    write_table(tmp_path / "array_lines.txt", table, order=sorted(table, reverse=True))
    assert array_levels.measure(array_levels.read_lines(tmp_path / "array_lines.txt"))["dnl"] == pytest.approx(0.05)


def test_missing_file_fails(tmp_path):
    with pytest.raises(ArrayError, match="cannot read"):
        array_levels.main(tmp_path)


def test_missing_line_fails(tmp_path):
    table = line_table()
    del table["c_bot37"]
    write_table(tmp_path / "array_lines.txt", table)
    with pytest.raises(ArrayError, match="c_bot37"):
        array_levels.main(tmp_path)


@pytest.mark.parametrize(
    "text, message",
    [
        ("", "header"),
        ("time c_top\n0 1\n", "header"),
        ("frequency c_top c_vssa\n1e6 1e-12\n", "one row"),
        ("frequency c_top c_vssa\n1e6 1e-12 2e-13\n1e6 1e-12 2e-13\n", "one row"),
        ("frequency c_top c_vssa\n1e6 1e-12 two\n", "unreadable"),
    ],
)
def test_garbled_table_fails(tmp_path, text, message):
    (tmp_path / "array_lines.txt").write_text(text)
    with pytest.raises(ArrayError, match=message):
        array_levels.main(tmp_path)


def test_nan_fails(tmp_path):
    table = line_table()
    table["c_bot3"] = float("nan")
    write_table(tmp_path / "array_lines.txt", table)
    with pytest.raises(ArrayError, match="not finite"):
        array_levels.main(tmp_path)


def test_line_without_capacitance_fails():
    table = line_table()
    table["c_bot33"] = 0.0
    with pytest.raises(ArrayError, match="BOT33"):
        array_levels.measure(table)


def test_command_line_exits_non_zero(tmp_path):
    run = subprocess.run(
        [sys.executable, "-m", "rhinocal.array_levels", str(tmp_path)], cwd=ROOT, capture_output=True, text=True
    )
    assert run.returncode != 0
    assert "array_levels: cannot read" in run.stderr
    assert "dnl_lsb" not in run.stdout
