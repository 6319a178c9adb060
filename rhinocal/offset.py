"""Comparator offset from the bisection that benches/comparator_offset.sp records."""

import sys
from pathlib import Path

import numpy as np

TRIALS_FILE = "offset_trials.txt"
RESOLUTION_V = 20e-6


class OffsetError(Exception):
    pass


def read_trials(path):
    """(trial inputs in volts, decisions 0 or 1) from lines of 'INPUT DECISION'; '#' starts a comment."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise OffsetError(f"cannot read {path}: {error}") from None
    inputs, decisions = [], []
    for number, line in enumerate(lines, 1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        fields = line.split()
        try:
            if len(fields) != 2:
                raise ValueError(f"{len(fields)} fields")
            value, decision = float(fields[0]), float(fields[1])
        except ValueError as error:
            raise OffsetError(f"{path}:{number}: unreadable trial '{line}' ({error})") from None
        if not np.isfinite(value) or decision not in (0.0, 1.0):
            raise OffsetError(f"{path}:{number}: trial '{line}' is not an input and a decision of 0 or 1")
        inputs.append(value)
        decisions.append(int(decision))
    if len(inputs) < 3:
        raise OffsetError(f"{path}: {len(inputs)} trials, too few for a search")
    return np.array(inputs), np.array(decisions)


def offset(inputs, decisions, resolution=RESOLUTION_V):
    """Input (INP - INN) at which the decision turns from 0 to 1, the middle of the tightest bracket."""
    inputs, decisions = np.asarray(inputs, float), np.asarray(decisions, int)
    lows, highs = inputs[decisions == 0], inputs[decisions == 1]
    if len(lows) == 0:
        raise OffsetError(f"every trial decided high, so the offset lies below {inputs.min():g} V")
    if len(highs) == 0:
        raise OffsetError(f"every trial decided low, so the offset lies above {inputs.max():g} V")
    highest_low, lowest_high = lows.max(), highs.min()
    if highest_low >= lowest_high:
        raise OffsetError(f"decisions do not follow the input: low at {highest_low:g} V, high at {lowest_high:g} V")
    if lowest_high - highest_low > resolution:
        raise OffsetError(f"the search ended with a bracket of {(lowest_high - highest_low) * 1e6:.1f} uV, "
                          f"wider than {resolution * 1e6:.1f} uV")
    return (highest_low + lowest_high) / 2, lowest_high - highest_low


def main(argv):
    if len(argv) != 2:
        sys.exit("usage: python3 -m rhinocal.offset RUN_FOLDER")
    try:
        value, bracket = offset(*read_trials(Path(argv[1]) / TRIALS_FILE))
    except OffsetError as error:
        sys.exit(f"offset: {error}")
    print(f"bracket_uv = {bracket * 1e6:.2f}")
    print(f"offset_mv = {value * 1e3:.4f}")


if __name__ == "__main__":
    main(sys.argv)
