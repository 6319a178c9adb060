"""Reading ngspice wrdata tables and raw files, and the converter's digital outputs in them."""

import re
import sys
from pathlib import Path

import numpy as np


class WaveError(Exception):
    pass


def read_table(path, needed):
    """Columns by name from a wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as stream:
            names = stream.readline().split()
            rows = np.loadtxt(stream, ndmin=2)
    except OSError as error:
        raise WaveError(f"cannot read {path}: {error}") from None
    except ValueError as error:
        raise WaveError(f"{path}: unreadable number: {error}") from None
    if not names or names[0] != "time":
        raise WaveError(f"{path}: no header line starting with 'time'")
    if rows.shape[0] < 2 or rows.shape[1] != len(names):
        raise WaveError(f"{path}: {rows.shape[0]} rows of {rows.shape[1]} columns under {len(names)} names")
    if not np.all(np.isfinite(rows)):
        raise WaveError(f"{path}: a value is not finite")
    lowered = [name.lower() for name in names]
    columns = {"time": rows[:, 0]}
    for name in needed:
        if name.lower() not in lowered:
            raise WaveError(f"{path}: no column {name}")
        columns[name] = rows[:, lowered.index(name.lower())]
    if np.any(np.diff(columns["time"]) < 0):
        raise WaveError(f"{path}: time runs backwards")
    return columns


def read_raw(path):
    """Vectors of an ngspice binary raw file by lower-case name, with v( ) taken off."""
    try:
        data = Path(path).read_bytes()
    except OSError as error:
        raise WaveError(f"cannot read {path}: {error}") from None
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise WaveError(f"{path}: not a binary raw file")
    header = data[:marker].decode("ascii", "replace").splitlines()
    try:
        variables = int(next(line for line in header if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in header if line.startswith("No. Points:")).split(":")[1])
        start = header.index("Variables:") + 1
    except (StopIteration, ValueError):
        raise WaveError(f"{path}: header without variables or points") from None
    if any(line.startswith("Flags:") and "complex" in line for line in header):
        raise WaveError(f"{path}: complex data, a transient was expected")
    rows = [line.split() for line in header[start:start + variables]]
    if len(rows) != variables or any(len(row) < 2 for row in rows):
        raise WaveError(f"{path}: {len(rows)} variable lines for {variables} variables")
    names = [row[1].lower() for row in rows]
    body = data[marker + len(b"Binary:\n"):]
    if len(body) < 8 * variables * points or points < 2:
        raise WaveError(f"{path}: {len(body)} bytes hold fewer than {points} points of {variables} vectors")
    values = np.frombuffer(body, dtype="<f8", count=variables * points).reshape(points, variables)
    if not np.all(np.isfinite(values)):
        raise WaveError(f"{path}: a value is not finite")
    columns = {}
    for index, name in enumerate(names):
        match = re.fullmatch(r"v\((.*)\)", name)
        columns[match.group(1) if match else name] = values[:, index]
    if "time" not in columns or np.any(np.diff(columns["time"]) <= 0):
        raise WaveError(f"{path}: no time vector, or time does not run forwards")
    return columns


def edges(time, signal, threshold, rising=True):
    """Times where the signal crosses the threshold in one direction, by linear interpolation."""
    above = signal > threshold
    index = np.nonzero(above[1:] & ~above[:-1] if rising else ~above[1:] & above[:-1])[0]
    start, stop = signal[index], signal[index + 1]
    share = (threshold - start) / (stop - start)
    return time[index] + share * (time[index + 1] - time[index])


def value_at(time, signal, when):
    return np.interp(when, time, signal)


def codes(columns, threshold, bits=10, delay=15e-9):
    """(times of VALID rising, output codes read a little after each)."""
    valid = edges(columns["time"], columns["v(valid)"], threshold)
    found = []
    for moment in valid:
        code = 0
        for bit in range(bits):
            if value_at(columns["time"], columns[f"v(dout{bit})"], moment + delay) > threshold:
                code |= 1 << bit
        found.append(code)
    return valid, np.array(found, dtype=int)


def code_columns(bits=10):
    return ["v(valid)", *(f"v(dout{bit})" for bit in range(bits))]


def run_post(main, name, argv):
    """Command line of a bench's post script: RUN_FOLDER LOGIC_SUPPLY_V, and a message with exit 1 on any fault."""
    if len(argv) != 3:
        sys.exit(f"usage: python3 -m rhinocal.{name} RUN_FOLDER LOGIC_SUPPLY_V")
    try:
        main(argv[1], float(argv[2]))
    except (WaveError, ValueError) as error:
        sys.exit(f"{name}: {error}")
