"""Rounding failures of the calibrated weights against CAL_REPEATS, by Monte Carlo of the 6-step search."""

import numpy as np

SEED = 7
TRIALS = 200000
CE_UNITS = 8.0
OFFSET_UNITS = 1.3


def search(value, noise, rng, shape):
    """Half-unit SAR of B16..B1 and BT, each decision with Gaussian comparator noise (units rms)."""
    result = np.zeros(shape)
    for step in (16, 8, 4, 2, 1, 0.5):
        trial = result + step
        result = np.where(value - trial + rng.normal(0, noise, shape) > 0, trial, result)
    return result


def weight(element, noise, repeats, rng):
    """W(CE) from 4K searches and W(Tj) - W(CE) from 2K, half of each in swapped polarity, 0.25 added to each mean."""
    swapped = ((+1, 2 * repeats), (-1, 2 * repeats))
    counterweight = np.concatenate([search(CE_UNITS + sign * OFFSET_UNITS, noise, rng, (TRIALS, count)) for sign, count in swapped], axis=1)
    difference = element - CE_UNITS
    measured = np.concatenate([search(difference + sign * OFFSET_UNITS, noise, rng, (TRIALS, repeats)) for sign, _ in swapped], axis=1)
    return counterweight.mean(axis=1) + 0.25 + measured.mean(axis=1) + 0.25


def main():
    rng = np.random.default_rng(SEED)
    print("noise_units repeats element sigma_units p_element p_calibration")
    for noise in (0.26, 0.20):
        for repeats in (4, 5, 6, 7):
            for element in (31.1, 30.9):
                found = weight(element, noise, repeats, rng)
                wrong = np.mean(np.round(found) != 31)
                print(f"{noise:.2f} {repeats} {element:.1f} {np.std(found - element):.3f} {wrong:.2e} {1 - (1 - wrong) ** 31:.4f}")


if __name__ == "__main__":
    main()
