"""Comparator offset and rms noise fitted to the decisions of benches/blocks/comparator_noise_tran.sp."""

import math
import sys
from pathlib import Path

import numpy as np

from .offset import OffsetError, read_trials

DECISIONS_FILE = "noise_decisions.txt"
MIN_LEVELS = 3


class NoiseFitError(Exception):
    pass


def probability_high(inputs, offset, sigma):
    """Chance of a high decision at each input for a comparator that trips at offset with Gaussian noise sigma."""
    z = (np.asarray(inputs, float) - offset) / (sigma * math.sqrt(2))
    return 0.5 * (1 + np.vectorize(math.erf)(z))


def log_likelihood(inputs, decisions, offset, sigma):
    p = np.clip(probability_high(inputs, offset, sigma), 1e-12, 1 - 1e-12)
    return float(np.sum(np.where(decisions == 1, np.log(p), np.log(1 - p))))


def fit(inputs, decisions):
    """(offset, sigma) in volts of largest likelihood, searched on a grid that is refined three times."""
    inputs, decisions = np.asarray(inputs, float), np.asarray(decisions, int)
    levels = np.unique(inputs)
    if len(levels) < MIN_LEVELS:
        raise NoiseFitError(f"{len(levels)} input levels, at least {MIN_LEVELS} are needed")
    mixed = [level for level in levels if 0 < decisions[inputs == level].mean() < 1]
    if not mixed:
        raise NoiseFitError("no level gave both decisions, so the noise is below the level step")
    below, above = decisions[inputs < levels[1]].mean(), decisions[inputs > levels[-2]].mean()
    if below > 0.5 or above < 0.5:
        raise NoiseFitError(f"decisions do not follow the input: {below:.2f} high at the lowest level, "
                            f"{above:.2f} at the highest")

    span = levels[-1] - levels[0]
    offsets = np.linspace(levels[0], levels[-1], 81)
    sigmas = np.geomspace(span / 400, span, 81)
    for _ in range(4):
        best = max((log_likelihood(inputs, decisions, o, s), o, s) for o in offsets for s in sigmas)
        _, center, width = best
        step_offset = offsets[1] - offsets[0]
        ratio = sigmas[1] / sigmas[0]
        offsets = np.linspace(center - 2 * step_offset, center + 2 * step_offset, 21)
        sigmas = np.geomspace(width / ratio ** 2, width * ratio ** 2, 21)
    if width >= span * 0.99 or width <= span / 400 * 1.01:
        raise NoiseFitError(f"the fitted noise of {width * 1e3:.4f} mV lies at the end of the search")
    return center, width


def main(argv):
    if len(argv) != 2:
        sys.exit("usage: python3 -m rhinocal.noise_fit RUN_FOLDER")
    try:
        inputs, decisions = read_trials(Path(argv[1]) / DECISIONS_FILE)
        center, width = fit(inputs, decisions)
    except (OffsetError, NoiseFitError) as error:
        sys.exit(f"noise_fit: {error}")
    print(f"strobes = {len(inputs)}")
    print(f"fit_offset_mv = {center * 1e3:.4f}")
    print(f"transient_noise_mv = {width * 1e3:.4f}")


if __name__ == "__main__":
    main(sys.argv)
