"""Ramp linearity from the ramp bench: codes against the sampled input, least-squares line."""

import sys
from pathlib import Path

import numpy as np

from .waves import WaveError, code_columns, codes, edges, read_table, run_post, value_at

CONVERSIONS = 16
MID_CODE = 496


def fit(inputs, found):
    """(largest distance from the least-squares line in codes, codes per volt, code at zero input)."""
    inputs, found = np.asarray(inputs, float), np.asarray(found, float)
    if len(inputs) != len(found) or len(inputs) < 3:
        raise WaveError(f"a fit needs three or more pairs, not {len(inputs)} inputs and {len(found)} codes")
    if np.ptp(inputs) <= 0:
        raise WaveError("the inputs do not move, so no line can be fitted")
    slope, intercept = np.polyfit(inputs, found, 1)
    error = np.max(np.abs(found - (slope * inputs + intercept)))
    return float(error), float(slope), float(intercept)


def conversions(columns, threshold, count=CONVERSIONS):
    """(sampled differential inputs, codes) of the first count conversions after calibration."""
    done = edges(columns["time"], columns["v(cal_done)"], threshold)
    if len(done) == 0:
        raise WaveError("CAL_DONE never rose")
    valid, found = codes(columns, threshold)
    valid, found = valid[valid > done[0]], found[valid > done[0]]
    if len(valid) < count:
        raise WaveError(f"only {len(valid)} conversions after calibration, {count} needed")
    falls = edges(columns["time"], columns["v(sample_ctl)"], threshold, rising=False)
    inputs = []
    for moment in valid[:count]:
        before = falls[falls < moment]
        if len(before) == 0:
            raise WaveError(f"no sampling edge before the code at {moment:.4g} s")
        taken = before[-1]
        inputs.append(value_at(columns["time"], columns["v(vinp_src)"], taken) - value_at(columns["time"], columns["v(vinn_src)"], taken))
    return np.array(inputs), found[:count]


def main(folder, supply):
    threshold = supply / 2
    needed = [*code_columns(), "v(cal_done)", "v(sample_ctl)", "v(vinp_src)", "v(vinn_src)"]
    columns = read_table(Path(folder) / "ramp_waves.txt", needed)
    inputs, found = conversions(columns, threshold)
    error, slope, intercept = fit(inputs, found)
    print("ramp codes: " + " ".join(str(code) for code in found))
    print(f"fit_error_lsb = {error:.4f}")
    print(f"lsb_mv = {1e3 / slope:.5f}")
    print(f"offset_lsb = {intercept - MID_CODE:.3f}")


if __name__ == "__main__":
    run_post(main, "ramp_fit", sys.argv)
