"""Comparator decisions of the model and the weights and codes it expects, for the logic bench.

The model calibrates and converts each case with its own seeded noise, and every comparator
decision it takes is kept as the comp_out value of that strobe, before the controller's
inversion of exchanged measurements. tb/tb_model_vectors.sv feeds them to the controller and
compares its sums, means, weights, prefix sums, CAL_ERR and codes with the lines below.

    case NAME SEED REPEATS CONVERSIONS
    measure TARGET INDEX D1..D6         comp_out of the six strobes, B16 first
    weight TARGET SUM MEAN SIXTEENTHS   target 0 is CE
    prefix K P(K)
    cal_err E
    convert INDEX D1..D10 CODE
    end NAME
    cases COUNT
"""

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import model

FILE_NAME = "model_vectors.txt"
REPEATS = model.CAL_REPEATS
TARGETS = model.ELEMENTS + 1
MEASURE_STROBES = 6
CONVERT_STROBES = 10

UNIT = 12.4e-15
PARASITIC = 300e-15
NOISE = 0.6e-3
SPREAD = {2: 30.6, 6: 31.4, 11: 30.8, 19: 31.2, 24: 30.7, 28: 31.3}
STEPPED = {4: 30.0, 12: 30.0, 21: 30.0, 29: 30.0}


class VectorError(Exception):
    pass


@dataclass(frozen=True)
class Case:
    name: str
    seed: int
    elements: dict
    counterweight: float = 8.0
    offset_lsb: float = 0.0
    ramp: int = 16
    sine: int = 0


CASES = (
    Case("ideal", 1, {}),
    Case("spread", 2, SPREAD, 8.2),
    Case("stepped", 3, STEPPED, 8.2),
    Case("offset_high", 4, SPREAD, 8.2, offset_lsb=7.5),
    Case("offset_low", 5, SPREAD, 8.2, offset_lsb=-7.5),
    # T13 beyond the binary span saturates its mean
    Case("out_of_range", 6, {12: 40.0}),
    Case("conversion", 7, SPREAD, 8.2, offset_lsb=0.5, ramp=192, sine=128),
)


@dataclass(frozen=True)
class Vectors:
    name: str
    seed: int
    repeats: int
    measurements: np.ndarray
    conversions: np.ndarray
    sums: list
    means: list
    weights: list
    prefix: list
    error: int
    codes: list

    def __eq__(self, other):
        return all(np.array_equal(getattr(self, key), getattr(other, key)) for key in self.__dataclass_fields__)


def case_blocks(case):
    units = [31.0] * model.ELEMENTS + [1.0, 2.0, 4.0, 8.0, 16.0, 1.0, case.counterweight]
    for index, weight in case.elements.items():
        units[index] = weight
    blocks = model.ideal_blocks(unit=UNIT, units=units, parasitic=PARASITIC, noise=NOISE)
    offset = case.offset_lsb * model.Converter(blocks).lsb_top
    return model.Blocks(**{**blocks.__dict__, "comparator_offset": offset})


def case_inputs(case, blocks):
    """A ramp past both ends of the range, then a -1 dBFS sine of 7 cycles."""
    converter = model.Converter(blocks, noise=False)
    middle = model.MID_LEVEL * model.NOMINAL_WEIGHT
    ramp = np.linspace(-middle - 8, model.CODE_SPAN - middle + 8, case.ramp) * converter.lsb
    amplitude = 10 ** (model.SINE_DBFS / 20) * converter.full_scale / 2
    sine = amplitude * np.sin(2 * np.pi * 7 * np.arange(case.sine) / max(case.sine, 1))
    return np.concatenate([ramp, sine])


class Recorder(model.Converter):
    """The model's converter, keeping the result of every comparison it makes."""

    def __init__(self, *arguments, **options):
        super().__init__(*arguments, **options)
        self.decisions = []

    def compare(self, difference):
        result = super().compare(difference)
        self.decisions.append(np.array(result, bool))
        return result


class Replay(model.Converter):
    """The model's converter with every comparison answered from a list of decisions."""

    def __init__(self, measurements, conversions):
        super().__init__(model.ideal_blocks(), noise=False)
        self.pending = iter(np.asarray(measurements, bool).reshape(-1))
        self.columns = iter(np.asarray(conversions, bool).reshape(-1, CONVERT_STROBES).T)

    def sample(self, inputs):
        return np.zeros(len(np.atleast_1d(inputs)))

    def compare(self, difference):
        try:
            return next(self.columns).copy() if np.ndim(difference) else next(self.pending)
        except StopIteration:
            raise VectorError("the model asked for more decisions than the vectors hold") from None

    def finish(self):
        if next(self.pending, None) is not None or next(self.columns, None) is not None:
            raise VectorError("the model left decisions of the vectors unused")


def expected(name, seed, repeats, measurements, conversions):
    """Vectors whose results are the model's for exactly these decisions."""
    measurements = np.asarray(measurements, bool).reshape(-1, MEASURE_STROBES)
    conversions = np.asarray(conversions, bool).reshape(-1, CONVERT_STROBES)
    replay = Replay(measurements, conversions)
    calibration = replay.calibrate(repeats)
    codes = replay.convert(np.zeros(len(conversions)), calibration.prefix) if len(conversions) else []
    replay.finish()
    means = [model.mean_sixteenths(calibration.sums[0], 2, repeats)] + list(calibration.differences)
    return Vectors(name, seed, repeats, measurements.astype(np.int8), conversions.astype(np.int8),
                   [int(total) for total in calibration.sums], [int(mean) for mean in means],
                   [int(calibration.ce_sixteenths)] + [int(weight) for weight in calibration.sixteenths],
                   [int(value) for value in calibration.prefix], int(calibration.error), [int(code) for code in codes])


def record(case, repeats=REPEATS):
    """Calibration and conversions of one case by the model with noise, as vectors.

    The conversions use a fresh converter of the same seed, as model.convert_inputs does.
    """
    blocks = case_blocks(case)
    calibrating = Recorder(blocks, case.seed)
    calibration = calibrating.calibrate(repeats)
    measurements = np.array(calibrating.decisions, bool).reshape(-1, MEASURE_STROBES)

    converting = Recorder(blocks, case.seed)
    inputs = case_inputs(case, blocks)
    codes = converting.convert(inputs, calibration.prefix)
    conversions = np.array(converting.decisions, bool).reshape(CONVERT_STROBES, -1).T

    vectors = expected(case.name, case.seed, repeats, measurements, conversions)
    if vectors.weights[1:] != list(calibration.sixteenths) or vectors.codes != list(codes):
        raise VectorError(f"{case.name}: the replayed decisions disagree with the model's own run")
    return vectors


def measurement_order(repeats):
    """(target, repeat index) of every measurement, in the controller's order."""
    return [(target, index) for target in range(TARGETS) for index in range((4 if target == 0 else 2) * repeats)]


def bits(row):
    return "".join(str(int(bit)) for bit in row)


def case_lines(vectors):
    lines = [f"case {vectors.name} {vectors.seed} {vectors.repeats} {len(vectors.codes)}"]
    for (target, index), row in zip(measurement_order(vectors.repeats), vectors.measurements):
        lines.append(f"measure {target} {index} {bits(row)}")
    for target in range(TARGETS):
        lines.append(f"weight {target} {vectors.sums[target]} {vectors.means[target]} {vectors.weights[target]}")
    for level, value in enumerate(vectors.prefix, 1):
        lines.append(f"prefix {level} {value}")
    lines.append(f"cal_err {vectors.error}")
    for index, (row, code) in enumerate(zip(vectors.conversions, vectors.codes)):
        lines.append(f"convert {index} {bits(row)} {code}")
    lines.append(f"end {vectors.name}")
    return lines


def write_vectors(path, cases):
    lines = ["# generated by python3 -m rhinocal.logic_vectors"]
    for vectors in cases:
        lines += case_lines(vectors)
    lines.append(f"cases {len(cases)}")
    Path(path).write_text("\n".join(lines) + "\n")


# reading back, as strictly as the bench does

def integers(fields, count, line):
    if len(fields) != count or not all(field.isdigit() for field in fields):
        raise VectorError(f"line {line}: expected {count} counts, found {' '.join(fields) or 'none'}")
    return [int(field) for field in fields]


def decision_row(text, width, line):
    if len(text) != width or set(text) - {"0", "1"}:
        raise VectorError(f"line {line}: {text!r} is not {width} decisions")
    return [int(bit) for bit in text]


def read_case(header, records, line):
    name, seed, repeats, count = header[0], *integers(header[1:], 3, line)
    if not 1 <= repeats <= 7:
        raise VectorError(f"line {line}: CAL_REPEATS of {repeats}")
    order = measurement_order(repeats)
    fields = {tag: [] for tag in ("measure", "weight", "prefix", "cal_err", "convert")}
    for number, tag, rest in records:
        if tag not in fields:
            raise VectorError(f"line {number}: unknown record {tag!r} in case {name}")
        fields[tag].append((number, rest))

    measurements = []
    for position, (number, rest) in enumerate(fields["measure"]):
        if len(rest) != 3 or position >= len(order) or integers(rest[:2], 2, number) != list(order[position]):
            raise VectorError(f"line {number}: measurement out of order in case {name}")
        measurements.append(decision_row(rest[2], MEASURE_STROBES, number))
    if len(measurements) != len(order):
        raise VectorError(f"case {name}: {len(measurements)} measurements, not {len(order)}")

    weights = [integers(rest, 4, number) for number, rest in fields["weight"]]
    if [row[0] for row in weights] != list(range(TARGETS)):
        raise VectorError(f"case {name}: weights of targets 0 to {TARGETS - 1} expected")
    prefix = [integers(rest, 2, number) for number, rest in fields["prefix"]]
    if [row[0] for row in prefix] != list(range(1, model.ELEMENTS + 1)):
        raise VectorError(f"case {name}: prefix sums P(1) to P({model.ELEMENTS}) expected")
    if len(fields["cal_err"]) != 1:
        raise VectorError(f"case {name}: one cal_err record expected")
    (error,) = integers(fields["cal_err"][0][1], 1, fields["cal_err"][0][0])

    conversions, codes = [], []
    for index, (number, rest) in enumerate(fields["convert"]):
        if len(rest) != 3 or integers(rest[:1], 1, number) != [index]:
            raise VectorError(f"line {number}: conversion out of order in case {name}")
        conversions.append(decision_row(rest[1], CONVERT_STROBES, number))
        codes.append(integers(rest[2:], 1, number)[0])
    if len(codes) != count:
        raise VectorError(f"case {name}: {len(codes)} conversions, not {count}")

    return Vectors(name, seed, repeats, np.array(measurements, np.int8).reshape(-1, MEASURE_STROBES),
                   np.array(conversions, np.int8).reshape(-1, CONVERT_STROBES), [row[1] for row in weights],
                   [row[2] for row in weights], [row[3] for row in weights], [row[1] for row in prefix], error, codes)


def read_vectors(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise VectorError(f"cannot read {path}: {error}") from None
    cases, header, records, total = [], None, [], None
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        if total is not None:
            raise VectorError(f"line {number}: text after the cases record")
        tag, rest = fields[0], fields[1:]
        if tag == "case":
            if header is not None or len(rest) != 4:
                raise VectorError(f"line {number}: misplaced case record")
            header, header_line, records = rest, number, []
        elif tag == "end":
            if header is None or rest != header[:1]:
                raise VectorError(f"line {number}: end without its case")
            cases.append(read_case(header, records, header_line))
            header = None
        elif tag == "cases":
            if header is not None:
                raise VectorError(f"line {number}: cases record inside case {header[0]}")
            (total,) = integers(rest, 1, number)
        elif header is None:
            raise VectorError(f"line {number}: {tag!r} outside a case")
        else:
            records.append((number, tag, rest))
    if total is None:
        raise VectorError(f"{path}: no cases record, the file is incomplete")
    if total != len(cases) or not cases:
        raise VectorError(f"{path}: {len(cases)} cases read, {total} announced")
    return cases


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rhinocal.logic_vectors",
                                     description=f"Write the model's decisions and results to FOLDER/{FILE_NAME}.")
    parser.add_argument("folder")
    options = parser.parse_args(argv)
    try:
        folder = Path(options.folder)
        folder.mkdir(parents=True, exist_ok=True)
        write_vectors(folder / FILE_NAME, [record(case) for case in CASES])
    except (VectorError, model.ModelError, OSError) as error:
        sys.exit(f"logic_vectors: {error}")


if __name__ == "__main__":
    main()
