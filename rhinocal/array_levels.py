"""Level steps and running element error of one side's array, from its line capacitances to TOP."""

import math
import sys
from pathlib import Path

import numpy as np

ELEMENTS = 31
LINES = 38
BINARY_LINES = (31, 32, 33, 34, 35)
TERMINATION_LINE = 36
COUNTERWEIGHT_LINE = 37
BINARY_SPAN = 32


class ArrayError(Exception):
    pass


def read_lines(path):
    """Capacitances to TOP by port name (c_top, c_vssa, c_bot0 ...), from the bench's wrdata table."""
    try:
        with open(path) as stream:
            names = stream.readline().split()
            rows = [line.split() for line in stream if line.strip()]
    except OSError as error:
        raise ArrayError(f"cannot read {path}: {error}") from None
    if not names or names[0] != "frequency":
        raise ArrayError(f"{path}: no header line starting with 'frequency'")
    if len(rows) != 1 or len(rows[0]) != len(names):
        raise ArrayError(f"{path}: expected one row of {len(names)} values")
    try:
        values = [float(field) for field in rows[0]]
    except ValueError as error:
        raise ArrayError(f"{path}: unreadable number: {error}") from None
    table = dict(zip(names, values))
    needed = ["c_top", "c_vssa", *(f"c_bot{line}" for line in range(LINES))]
    missing = [name for name in needed if name not in table]
    if missing:
        raise ArrayError(f"{path}: no column {', '.join(missing)}")
    if not all(math.isfinite(table[name]) for name in needed):
        raise ArrayError(f"{path}: a capacitance is not finite")
    return table


def split_lines(table):
    """(thermometer T1..T31, binary B1..B16, BT, CE) in farads, each line checked to be a capacitance."""
    lines = [table[f"c_bot{line}"] for line in range(LINES)]
    if min(lines) <= 0:
        raise ArrayError(f"line BOT{int(np.argmin(lines))} has no capacitance to TOP")
    elements = np.array(lines[:ELEMENTS])
    binary = np.array([lines[line] for line in BINARY_LINES])
    return elements, binary, lines[TERMINATION_LINE], lines[COUNTERWEIGHT_LINE]


def stored_weights(elements, counterweight, unit):
    """Whole weights as the controller stores them: CE to 1/16, each element as CE plus its difference to 1/16, rounded."""
    counterweight_16 = math.floor(16 * counterweight / unit + 0.5)
    weights = []
    for element in elements:
        sixteenths = counterweight_16 + math.floor(16 * (element - counterweight) / unit + 0.5)
        weights.append((sixteenths + 8) // 16)
    return weights


def binary_level(binary, code):
    return sum(weight for bit, weight in enumerate(binary) if code >> bit & 1)


def levels(elements, binary, weights):
    """(code, capacitance) of each level P(k) + b in code order."""
    found = []
    base = 0.0
    prefix = 0
    for segment in range(ELEMENTS + 1):
        span = BINARY_SPAN if segment == ELEMENTS else max(0, min(weights[segment], BINARY_SPAN))
        for code in range(span):
            found.append((prefix + code, base + binary_level(binary, code)))
        if segment < ELEMENTS:
            base += elements[segment]
            prefix += weights[segment]
    return found


def step_errors(found, unit):
    """Each step between adjacent levels less its code distance, in LSB, with the code it starts from."""
    codes = np.array([code for code, _ in found])
    values = np.array([value for _, value in found]) / unit
    return codes[:-1], np.diff(values) - np.diff(codes)


def running_error(elements, weights, unit):
    """Running sum of element errors along the switching order, from the line through its ends, in LSB."""
    errors = np.asarray(elements) / unit - np.asarray(weights)
    running = np.concatenate([[0.0], np.cumsum(errors)])
    line = running[-1] * np.arange(len(running)) / (len(running) - 1)
    return running - line


def worst(values):
    index = int(np.argmax(np.abs(values)))
    return index, float(values[index])


def measure(table):
    elements, binary, termination, counterweight = split_lines(table)
    unit = (binary.sum() + termination) / BINARY_SPAN
    weights = stored_weights(elements, counterweight, unit)
    codes, steps = step_errors(levels(elements, binary, weights), unit)
    step_index, step = worst(steps)
    element_index, bow = worst(running_error(elements, weights, unit))
    return {
        "weights": weights,
        "excess": elements / unit - np.array(weights),
        "unit": unit,
        "dnl_code": int(codes[step_index]),
        "dnl": step,
        "inl_element": element_index,
        "inl": bow,
    }


def main(folder):
    table = read_lines(Path(folder) / "array_lines.txt")
    result = measure(table)
    print("whole weights T1..T31: " + " ".join(str(weight) for weight in result["weights"]))
    print("excess over whole weight (LSB): " + " ".join(f"{excess:+.3f}" for excess in result["excess"]))
    print(f"worst step: {result['dnl']:+.4f} LSB, from code {result['dnl_code']}")
    print(f"worst running error: {result['inl']:+.4f} LSB, after T{result['inl_element']}")
    print(f"unit_ff = {result['unit'] * 1e15:.4f}")
    print(f"dnl_lsb = {abs(result['dnl']):.4f}")
    print(f"inl_lsb = {abs(result['inl']):.4f}")
    print(f"top_wiring_ff = {table['c_vssa'] * 1e15:.2f}")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: python3 -m rhinocal.array_levels RUN_FOLDER")
    try:
        main(sys.argv[1])
    except ArrayError as error:
        sys.exit(f"array_levels: {error}")
