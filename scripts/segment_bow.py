"""SNDR of an otherwise ideal converter whose element errors add up along the switching order."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from rhinocal.spectrum import sndr_db  # noqa: E402

POINTS = 4096
CYCLES = 2039
FULL_SCALE = 993


def convert(signal, elements, stored=31):
    """Thermometer search on the true element levels, binary remainder, code from whole stored weights."""
    levels = np.concatenate([[0], np.cumsum(elements)])
    segment = np.clip(np.searchsorted(levels, signal, side="right") - 1, 0, len(elements))
    remainder = np.clip(np.floor(signal - levels[segment]), 0, 31)
    return stored * segment + remainder


def main():
    time = np.arange(POINTS)
    signal = 496 + FULL_SCALE / 2 * 10 ** (-1 / 20) * np.sin(2 * np.pi * CYCLES * time / POINTS)
    cases = {"equal": [31.0] * 31, "bowed": [31.1] * 15 + [31.0] + [30.9] * 15}
    for name, elements in cases.items():
        code = convert(signal, np.array(elements))
        print(f"{name}: sndr_db = {sndr_db(code, CYCLES):.2f}, error_lsb_rms = {np.std(code - signal + 0.5):.3f}")


if __name__ == "__main__":
    main()
