"""Top-plate residue at the strobe after each element move of the settle bench, in LSB, and device voltages."""

import sys
from pathlib import Path

import numpy as np

from .stress import report
from .waves import WaveError, edges, read_raw, read_table, run_post, value_at

MOVED_UNITS = 8 * 31
SETTLED_STROBES = 2
DRIFT_LIMIT_LSB = 0.05
SAME_MOVE = 2e-9
STRESSED_CELLS = ("adc_core",)
MOVE_COLUMNS = ["v(dp_up)", "v(dn_up)", "v(dp_down)", "v(dn_down)"]


def move_times(time, lines, threshold):
    """Start of each move: the first edge of any element line, edges within SAME_MOVE joined."""
    found = np.sort(np.concatenate([edges(time, line, threshold, rising) for line in lines for rising in (True, False)]))
    starts = []
    for moment in found:
        if not starts or moment - starts[-1] > SAME_MOVE:
            starts.append(moment)
    return np.array(starts)


def residues(time, difference, strobes, samples, moves, units=MOVED_UNITS, settled=SETTLED_STROBES):
    """(move time, residue in LSB, LSB in volts, drift in LSB) for each move made while the top plates are held.

    The step runs from the strobe before the move to the strobe settled strobes after the first
    one after it, and one LSB is that step over units. A move followed by sampling before the
    next strobe (the return to mid-scale at the end of a conversion) is left out.
    """
    results = []
    for index, moment in enumerate(moves):
        before = strobes[strobes < moment]
        after = strobes[strobes > moment]
        if index + 1 < len(moves):
            after = after[after < moves[index + 1]]
        sampled = samples[samples > moment]
        if len(sampled):
            if len(after) == 0 or sampled[0] < after[0]:
                continue
            after = after[after < sampled[0]]
        if len(before) == 0:
            raise WaveError(f"no strobe before the move at {moment * 1e6:.4f} us")
        if len(after) < settled + 1:
            raise WaveError(f"{len(after)} strobes after the move at {moment * 1e6:.4f} us, {settled + 1} needed")
        start, first, previous, last = (value_at(time, difference, when) for when in
                                        (before[-1], after[0], after[settled - 1], after[settled]))
        if last == start:
            raise WaveError(f"the top plates did not move at {moment * 1e6:.4f} us")
        lsb = abs(last - start) / units
        results.append((moment, (first - last) / lsb, lsb, (last - previous) / lsb))
    if not results:
        raise WaveError("no move was made with the top plates held")
    return results


def main(folder, supply):
    threshold = supply / 2
    needed = ["v(xcore.topp)", "v(xcore.topn)", "v(xcore.strobe)", "v(sample_ctl)", *MOVE_COLUMNS]
    columns = read_table(Path(folder) / "settle_waves.txt", needed)
    time = columns["time"]
    difference = columns["v(xcore.topp)"] - columns["v(xcore.topn)"]
    strobes = edges(time, columns["v(xcore.strobe)"], threshold)
    samples = edges(time, columns["v(sample_ctl)"], threshold)
    moves = move_times(time, [columns[name] for name in MOVE_COLUMNS], threshold)
    if len(moves) == 0:
        raise WaveError("no element line moved")
    worst = 0.0
    for moment, residue, lsb, drift in residues(time, difference, strobes, samples, moves):
        print(f"move at {moment * 1e6:.4f} us: residue {residue:+.4f} LSB, LSB {lsb * 1e3:.4f} mV, drift {drift:+.4f} LSB")
        if abs(drift) > DRIFT_LIMIT_LSB:
            raise WaveError(f"the top plates still drift by {drift:+.3f} LSB a cycle after the move at {moment * 1e6:.4f} us")
        worst = max(worst, abs(residue))
    print(f"residue_lsb = {worst:.4f}")
    report(read_raw(Path(folder) / "settle.raw"), folder, STRESSED_CELLS)


if __name__ == "__main__":
    run_post(main, "settle", sys.argv)
