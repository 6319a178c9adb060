#!/usr/bin/env python3
"""Harmonics of coherently sampled held values, as printed by ngspice."""

import argparse
import sys

import numpy as np


def read_held(path):
    values = {}
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if len(words) == 2 and words[0].isdigit():
                values[int(words[0])] = float(words[1])
    if len(values) < 16 or sorted(values) != list(range(len(values))):
        raise ValueError(f"{path}: {len(values)} indexed samples, need at least 16 in order")
    return np.array([values[index] for index in range(len(values))])


def harmonic_bin(order, cycles, count):
    folded = (order * cycles) % count
    return min(folded, count - folded)


def analyse(samples, cycles):
    count = len(samples)
    if np.gcd(cycles, count) != 1 or not 0 < cycles < count / 2:
        raise ValueError(f"{cycles} cycles in {count} samples is not coherent")
    spectrum = np.abs(np.fft.rfft(samples - samples.mean())) ** 2
    fundamental = spectrum[cycles]
    if fundamental <= 0:
        raise ValueError("no signal at the fundamental")
    bins = {order: harmonic_bin(order, cycles, count) for order in (2, 3, 4, 5)}
    harmonic = {order: 10 * np.log10(max(spectrum[index], 1e-30) / fundamental) for order, index in bins.items()}
    rest = spectrum[1:].sum() - fundamental
    return {
        "amplitude_v": 2 * np.sqrt(fundamental) / count,
        "hd2_dbc": harmonic[2],
        "hd3_dbc": harmonic[3],
        "thd_dbc": 10 * np.log10(sum(spectrum[index] for index in bins.values()) / fundamental),
        "sndr_db": 10 * np.log10(fundamental / rest) if rest > 0 else float("inf"),
    }


def self_test():
    count, cycles = 64, 31
    phase = 2 * np.pi * cycles * np.arange(count) / count + 0.3
    clean = 1.07 * np.sin(phase)

    # known third harmonic, either sign
    for sign in (1, -1):
        level = 1.07 * 10 ** (-70 / 20)
        result = analyse(clean + sign * level * np.sin(3 * phase), cycles)
        assert abs(result["hd3_dbc"] + 70) < 0.05, result
        assert abs(result["amplitude_v"] - 1.07) < 1e-6, result
        assert result["hd2_dbc"] < -200, result

    # second harmonic lands in its own bin
    result = analyse(clean + 1.07e-3 * np.sin(2 * phase), cycles)
    assert abs(result["hd2_dbc"] + 60) < 0.05 and result["hd3_dbc"] < -200, result

    # broken inputs fail
    for bad in (lambda: analyse(clean, 32), lambda: analyse(np.zeros(count), cycles)):
        try:
            bad()
        except ValueError:
            continue
        raise AssertionError("bad input accepted")
    print("sine_fit self-test passed")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("held", nargs="?", help="file from ngspice print of the held vector")
    parser.add_argument("--cycles", type=int, default=31)
    parser.add_argument("--test", action="store_true")
    arguments = parser.parse_args()
    if arguments.test:
        self_test()
        return 0
    if not arguments.held:
        parser.error("a held-value file is needed")
    result = analyse(read_held(arguments.held), arguments.cycles)
    for name, value in result.items():
        print(f"{name} {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
