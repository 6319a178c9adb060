"""Sampler figures from the sampling bench: hold droop, held-sample harmonics, gain and device voltages."""

import sys
from pathlib import Path

import numpy as np

from .stress import report
from .waves import WaveError, edges, read_raw, run_post

CYCLES = 8
SAMPLES = 17
STRESSED_CELLS = ("bootstrap_switch", "cm_switch", "comparator")

# one LSB of the held differential, 2.4 V x C_U/(C_DAC + C_P) at the 5% bound of C_P
LSB_V = 2.28e-3

# the droop window opens this long after SAMPLE falls at the switches, once the boot nodes have
# discharged; the sampling edge itself belongs to the gain and harmonics, not to the droop
GUARD_S = 2e-9


def held_values(time, differential, sample, strobe, threshold, start=0.0, guard=GUARD_S):
    """(falls, value at each first strobe, largest movement in each hold) for conversions after start."""
    falls = edges(time, sample, threshold, rising=False)
    strobes = edges(time, strobe, threshold)
    used, held, droop = [], [], []
    falls = falls[falls > start]
    for index, fall in enumerate(falls):
        later = strobes[strobes > fall + guard]
        if len(later) == 0:
            break
        if index + 1 < len(falls) and later[0] > falls[index + 1]:
            raise WaveError(f"no strobe between the sampling edges at {fall:.4g} s and {falls[index + 1]:.4g} s")
        window = (time > fall + guard) & (time < later[0])
        if np.count_nonzero(window) < 2:
            raise WaveError(f"no time points between the sampling edge at {fall:.4g} s and the strobe")
        opened = float(np.interp(fall + guard, time, differential))
        value = float(np.interp(later[0], time, differential))
        moved = np.append(differential[window], value) - opened
        used.append(float(fall))
        held.append(value)
        droop.append(float(np.max(np.abs(moved))))
    return np.array(used), np.array(held), np.array(droop)


def harmonics(samples, cycles, orders=5):
    """Amplitudes of harmonics 1 to orders of a coherent record, by least squares with DC."""
    samples = np.asarray(samples, float)
    count = len(samples)
    if not np.all(np.isfinite(samples)):
        raise WaveError("a held sample is not finite")
    if count < 2 * orders + 2 or np.gcd(cycles, count) != 1 or not 0 < cycles < count / 2:
        raise WaveError(f"{cycles} cycles in {count} samples cannot be fitted coherently")
    bins = {(order * cycles) % count for order in range(1, orders + 1)}
    bins |= {(-order * cycles) % count for order in range(1, orders + 1)}
    if len(bins) < 2 * orders:
        raise WaveError(f"harmonics of {cycles} cycles in {count} samples fold onto each other")
    phase = 2 * np.pi * cycles * np.arange(count) / count
    basis = [np.ones(count)]
    for order in range(1, orders + 1):
        basis += [np.cos(order * phase), np.sin(order * phase)]
    solution = np.linalg.lstsq(np.column_stack(basis), samples, rcond=None)[0]
    amplitudes = np.hypot(solution[1::2], solution[2::2])
    if amplitudes[0] <= 1e-9 * max(1.0, np.max(np.abs(samples))):
        raise WaveError("no signal at the fundamental")
    return amplitudes


def main(folder, supply):
    folder = Path(folder)
    columns = read_raw(folder / "sampling.raw")
    for name in ("topp", "topn", "sample", "strobe", "cm_en", "vinp_src", "vinn_src"):
        if name not in columns:
            raise WaveError(f"sampling.raw: no vector {name}")
    threshold = supply / 2
    time = columns["time"]

    # the held record starts after the calibration tie of conversion 0
    ties = edges(time, columns["cm_en"], threshold, rising=False)
    if len(ties) == 0:
        raise WaveError("CM_EN never fell, so the calibration tie is missing")
    differential = columns["topp"] - columns["topn"]
    falls, held, droop = held_values(time, differential, columns["sample"], columns["strobe"], threshold, ties[0])
    if len(held) < SAMPLES:
        raise WaveError(f"{len(held)} held samples, {SAMPLES} needed")
    falls, held, droop = falls[:SAMPLES], held[:SAMPLES], droop[:SAMPLES]
    source = np.interp(falls, time, columns["vinp_src"] - columns["vinn_src"])

    amplitudes = harmonics(held, CYCLES)
    source_amplitude = harmonics(source, CYCLES)[0]

    print(f"held samples: {len(held)}, first sampling edge at {falls[0] * 1e6:.4f} us")
    print(f"hold_droop_lsb = {droop.max() / LSB_V:.4f}")
    print(f"hd2_dbc = {20 * np.log10(amplitudes[1] / amplitudes[0]):.2f}")
    print(f"hd3_dbc = {20 * np.log10(amplitudes[2] / amplitudes[0]):.2f}")
    print(f"held_amplitude_v = {amplitudes[0]:.5f}")
    print(f"gain = {amplitudes[0] / source_amplitude:.5f}")
    report(columns, folder, STRESSED_CELLS)


if __name__ == "__main__":
    run_post(main, "sampling", sys.argv)
