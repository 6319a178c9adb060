"""The model's calibration range: element errors added to the block runs' arrays, then linearity and SNDR."""

import argparse
import math
import sys
import tomllib
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from .linearity import LinearityError
from .model import BINARY, ELEMENTS, ModelError, evaluate, read_blocks
from .spectrum import SpectrumError

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "rhinocal.limits.toml"

# element errors in units of each side's own unit, the binary sub-array's capacitance over 31
RANDOM_SIZES = (0.07, 0.25, 0.5, 1.0, 2.0)
RANDOM_SEED = 2026
GRADIENT_SPAN = 1.5

COLUMNS = ("case", "kind", "size_units", "rms_units", "largest_element_units", "reading_error_units", "weight_min",
           "weight_max", "cal_err", "dnl_before_lsb", "dnl_after_lsb", "inl_before_lsb", "inl_after_lsb",
           "missing_before", "missing_after", "sndr_before_db", "sndr_after_db")
KINDS = ("random", "gradient")


@dataclass(frozen=True)
class ErrorCase:
    name: str
    kind: str
    size: float
    errors_p: np.ndarray
    errors_n: np.ndarray


def random_case(size, seed=RANDOM_SEED):
    """Gaussian errors of size units rms, drawn apart for T1 to T31 of each side.

    Every size scales the same draw, so the cases differ in size alone.
    """
    errors_p, errors_n = np.random.default_rng(seed).normal(0.0, 1.0, (2, ELEMENTS)) * size
    return ErrorCase(f"random_{size:g}", "random", size, errors_p, errors_n)


def gradient_case(span=GRADIENT_SPAN):
    """A linear gradient from -span/2 on T1 to +span/2 on T31, the same on both sides."""
    errors = span * (np.arange(ELEMENTS) / (ELEMENTS - 1) - 0.5)
    return ErrorCase(f"gradient_{span:g}", "gradient", span, errors, errors.copy())


def error_cases():
    return [random_case(size) for size in RANDOM_SIZES] + [gradient_case()]


def with_errors(blocks, errors_p, errors_n):
    """Blocks whose elements T1 to T31 carry the given errors in units on top of their own capacitance."""
    lines = {}
    for side, errors in (("p", errors_p), ("n", errors_n)):
        errors = np.asarray(errors, float)
        if errors.shape != (ELEMENTS,) or not np.all(np.isfinite(errors)):
            raise ModelError(f"side {side} needs {ELEMENTS} finite element errors")
        capacitance = getattr(blocks, f"line_cap_{side}").copy()
        unit = capacitance[BINARY].sum() / 31
        capacitance[:ELEMENTS] += errors * unit
        if np.any(capacitance <= 0):
            raise ModelError(f"an error leaves line {int(np.argmin(capacitance))} of side {side} without capacitance")
        lines[f"line_cap_{side}"] = capacitance
    return replace(blocks, **lines)


def case_row(case, blocks, seed=1, noise=True):
    """The case's line of the table: calibration and the figures before and after it."""
    results = evaluate(with_errors(blocks, case.errors_p, case.errors_n), seed, noise)
    converter, calibration = results["converter"], results["calibration"]
    after, before = results["after"], results["before"]

    # each element's weight in the binary units of both sides, as its calibration should read it
    unit_step = converter.line_step[BINARY].sum() / 31
    elements = converter.line_step[:ELEMENTS] / unit_step
    reading_error = np.abs(np.array(calibration.readings) - elements).max()

    return {
        "case": case.name, "kind": case.kind, "size_units": case.size,
        "rms_units": float(np.sqrt(np.mean(np.concatenate([case.errors_p, case.errors_n]) ** 2))),
        "largest_element_units": float(elements.max()), "reading_error_units": float(reading_error),
        "weight_min": min(calibration.whole), "weight_max": max(calibration.whole),
        "cal_err": int(calibration.error),
        "dnl_before_lsb": before.peak_dnl, "dnl_after_lsb": after.peak_dnl,
        "inl_before_lsb": before.peak_inl, "inl_after_lsb": after.peak_inl,
        "missing_before": before.missing, "missing_after": after.missing,
        "sndr_before_db": results["sndr_before"], "sndr_after_db": results["sndr_after"],
    }


def row_limits(path=LIMITS):
    """(largest DNL, most missing codes, least SNDR) after calibration, from the dnl, missing_codes and sndr rows."""
    try:
        rows = {row.get("name"): row for row in tomllib.loads(Path(path).read_text()).get("spec", [])}
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ModelError(f"cannot read the limits in {path}: {error}") from None
    try:
        return float(rows["dnl"]["max"]), float(rows["missing_codes"]["max"]), float(rows["sndr"]["min"])
    except (KeyError, TypeError, ValueError):
        raise ModelError(f"{path}: the dnl, missing_codes or sndr row has no limit") from None


def meets(row, limits):
    dnl, missing, sndr = limits
    return row["dnl_after_lsb"] <= dnl and row["missing_after"] <= missing and row["sndr_after_db"] >= sndr


def calibration_range(rows, limits):
    """Largest random error size up to which every random case meets the rows after calibration.

    The result is 0 when the smallest size already misses one of them.
    """
    sizes = sorted({row["size_units"] for row in rows if row["kind"] == "random"})
    if not sizes:
        raise ModelError("no random error case to judge the calibration range on")
    reached = 0.0
    for size in sizes:
        if not all(meets(row, limits) for row in rows if row["kind"] == "random" and row["size_units"] == size):
            break
        reached = size
    return reached


def cell(value):
    if isinstance(value, str):
        return value
    if isinstance(value, int):
        return str(value)
    return f"{value:.4f}"


def write_table(path, rows, source):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    lines = [f"# generated by python3 -m rhinocal.calibration_range from {source}", " ".join(COLUMNS)]
    lines += [" ".join(cell(row[column]) for column in COLUMNS) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def read_table(path):
    """Rows of a table written by write_table, each column parsed and checked."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ModelError(f"cannot read {path}: {error}") from None
    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1)
             if line.strip() and not line.startswith("#")]
    if not lines or tuple(lines[0][1]) != COLUMNS:
        raise ModelError(f"{path}: no header line of the calibration range table")
    rows = []
    for number, fields in lines[1:]:
        if len(fields) != len(COLUMNS):
            raise ModelError(f"{path}:{number}: {len(fields)} fields, {len(COLUMNS)} expected")
        row = dict(zip(COLUMNS, fields))
        if row["kind"] not in KINDS:
            raise ModelError(f"{path}:{number}: unknown kind {row['kind']}")
        try:
            for column in COLUMNS[2:]:
                row[column] = float(row[column])
        except ValueError:
            raise ModelError(f"{path}:{number}: unreadable {column} '{row[column]}'") from None
        if not all(math.isfinite(row[column]) for column in COLUMNS[2:]):
            raise ModelError(f"{path}:{number}: a figure is not finite")
        rows.append(row)
    if not any(row["kind"] == "random" for row in rows):
        raise ModelError(f"{path}: no random error case")
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rhinocal.calibration_range",
                                     description="Calibrate the model with element errors of growing size.")
    parser.add_argument("blocks", help="BLOCKS.json with the block figures of one corner and sample")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--noise", choices=("on", "off"), default="on")
    parser.add_argument("--table", required=True, help="file for the table of the cases")
    options = parser.parse_args(argv)
    try:
        blocks = read_blocks(options.blocks)
        limits = row_limits()
        rows = [case_row(case, blocks, options.seed, options.noise == "on") for case in error_cases()]
        write_table(options.table, rows, Path(options.blocks).name)
        reached = calibration_range(rows, limits)
    except (ModelError, LinearityError, SpectrumError, OSError) as error:
        sys.exit(f"calibration_range: {error}")
    for row in rows:
        print(f"case {row['case']}: weights {row['weight_min']} to {row['weight_max']}, "
              f"DNL {row['dnl_before_lsb']:.3f} / {row['dnl_after_lsb']:.3f} LSB, "
              f"INL {row['inl_before_lsb']:.3f} / {row['inl_after_lsb']:.3f} LSB, "
              f"missing {row['missing_before']} / {row['missing_after']}, "
              f"SNDR {row['sndr_before_db']:.2f} / {row['sndr_after_db']:.2f} dB before / after")
    print(f"calibration_range_units = {reached:g}")


if __name__ == "__main__":
    main()
