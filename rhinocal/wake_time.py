"""Wake time from the wake bench: EN rise to the first code that stays within one code of settled."""

import sys
from pathlib import Path

import numpy as np

from .waves import WaveError, code_columns, codes, edges, read_table, run_post

SETTLED_CONVERSIONS = 3


def wake_time(enable_time, valid_times, found):
    """Seconds from EN to the first code from which every later code is within one of the last."""
    valid_times, found = np.asarray(valid_times, float), np.asarray(found, int)
    after = valid_times > enable_time
    valid_times, found = valid_times[after], found[after]
    if len(found) < SETTLED_CONVERSIONS + 1:
        raise WaveError(f"{len(found)} codes after EN, too few to call one settled")
    settled = found[-1]
    if np.ptp(found[-SETTLED_CONVERSIONS:]) > 1:
        raise WaveError(f"the last codes {found[-SETTLED_CONVERSIONS:].tolist()} have not settled")
    near = np.abs(found - settled) <= 1
    first = len(near) - np.argmin(near[::-1]) if not near.all() else 0
    return float(valid_times[first] - enable_time), int(settled)


def main(folder, supply):
    threshold = supply / 2
    columns = read_table(Path(folder) / "wake_waves.txt", [*code_columns(), "v(en)"])
    rises = edges(columns["time"], columns["v(en)"], threshold)
    if len(rises) == 0:
        raise WaveError("EN never rose")
    valid_times, found = codes(columns, threshold)
    seconds, settled = wake_time(rises[-1], valid_times, found)
    print("wake codes: " + " ".join(str(code) for code in found[valid_times > rises[-1]]))
    print(f"settled_code = {settled}")
    print(f"wake_us = {seconds * 1e6:.4f}")


if __name__ == "__main__":
    run_post(main, "wake_time", sys.argv)
