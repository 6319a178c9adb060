"""Behavioural model of the converter: sampler, both arrays, comparator, and the controller's calibration.

Line index is the controller's bit index of dp and dn: 0 to 30 are T1 to T31, 31 to 35
are B1 to B16 (line 31 + i weighs 2^i units), 36 is BT and 37 is CE. A control at 1
drives its bottom plate to VREF and at 0 to ground, so an element included in the code
(dp = 0, dn = 1) lowers top plate P and raises N, and comp_out is 1 when P is above N.

comparator_offset is added to VP - VN before each decision, so a positive offset says
"P above N" too early and the codes read high by about that voltage. The block runs give
only the size of the sampler's third harmonic, and the model takes the third-order term
as compressive. vcm is read and checked, but it cancels from the differential balance.
"""

import argparse
import json
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .linearity import LinearityError, histogram_linearity
from .spectrum import SpectrumError, coherent_cycles, sndr_db, spectrum_dbfs

LINES = 38
ELEMENTS = 31
BINARY = slice(31, 36)
TERMINATION = 36
COUNTERWEIGHT = 37
SWITCHED = 36
MID_LEVEL = 16
CODE_SPAN = 992
FULL_SCALE_CODES = CODE_SPAN + 1
NOMINAL_WEIGHT = 31
NOMINAL_UNITS = [31.0] * 31 + [1.0, 2.0, 4.0, 8.0, 16.0] + [1.0, 8.0]
CAL_REPEATS = 7
DIV_SHIFT = 16
SAMPLE_RATE = 1e6
SINE_FREQUENCY = 500e3
SINE_POINTS = 4096
SINE_DBFS = -1.0
RAMP_HITS = 1024
BOLTZMANN = 1.380649e-23

KEYS = {
    "line_cap_p": LINES, "line_cap_n": LINES, "top_parasitic_p": None, "top_parasitic_n": None,
    "vref": None, "vcm": None, "comparator_offset": None, "comparator_noise": None,
    "sampler_gain": None, "sampler_hd3_dbc": None, "sampler_amplitude": None, "temperature_c": None,
}


class ModelError(Exception):
    pass


@dataclass(frozen=True)
class Blocks:
    line_cap_p: np.ndarray
    line_cap_n: np.ndarray
    top_parasitic_p: float
    top_parasitic_n: float
    vref: float
    vcm: float
    comparator_offset: float
    comparator_noise: float
    sampler_gain: float
    sampler_hd3_dbc: float
    sampler_amplitude: float
    temperature_c: float


def number(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ModelError(f"{name} is {value!r}, not a finite number")
    return float(value)


def checked_blocks(figures):
    """Blocks from a mapping of the BLOCKS.json keys, every key present, known and in range."""
    if not isinstance(figures, dict):
        raise ModelError("the block figures are not a JSON object")
    missing = [key for key in KEYS if key not in figures]
    if missing:
        raise ModelError(f"missing key {', '.join(missing)}")
    unknown = [key for key in figures if key not in KEYS]
    if unknown:
        raise ModelError(f"unknown key {', '.join(unknown)}")
    values = {}
    for key, length in KEYS.items():
        if length is None:
            values[key] = number(key, figures[key])
            continue
        if not isinstance(figures[key], list) or len(figures[key]) != length:
            found = len(figures[key]) if isinstance(figures[key], list) else type(figures[key]).__name__
            raise ModelError(f"{key} must be a list of {length} capacitances, not {found}")
        values[key] = np.array([number(f"{key}[{index}]", value) for index, value in enumerate(figures[key])])
    for side in "pn":
        lines = values[f"line_cap_{side}"]
        if np.any(lines <= 0):
            raise ModelError(f"line_cap_{side}[{int(np.argmin(lines))}] is not a positive capacitance")
        if values[f"top_parasitic_{side}"] < 0:
            raise ModelError(f"top_parasitic_{side} is negative")
    for key in ("vref", "vcm", "sampler_gain", "sampler_amplitude"):
        if values[key] <= 0:
            raise ModelError(f"{key} must be positive")
    if values["comparator_noise"] < 0:
        raise ModelError("comparator_noise is negative")
    if values["sampler_hd3_dbc"] >= 0:
        raise ModelError("sampler_hd3_dbc must lie below the carrier (negative dBc)")
    if values["temperature_c"] <= -273.15:
        raise ModelError("temperature_c lies below absolute zero")
    return Blocks(**values)


def read_blocks(path):
    try:
        figures = json.loads(Path(path).read_text())
    except OSError as error:
        raise ModelError(f"cannot read {path}: {error}") from None
    except ValueError as error:
        raise ModelError(f"{path}: not JSON: {error}") from None
    try:
        return checked_blocks(figures)
    except ModelError as error:
        raise ModelError(f"{path}: {error}") from None


def ideal_blocks(unit=10e-15, units=None, parasitic=0.0, offset=0.0, noise=0.0, gain=1.0, hd3_dbc=-200.0):
    """Blocks of an array with the given weights in units on both sides, for tests and hand checks."""
    lines = np.array(NOMINAL_UNITS if units is None else units, float) * unit
    return Blocks(lines, lines.copy(), parasitic, parasitic, 1.2, 0.9, offset, noise, gain, hd3_dbc, 1.0, 27.0)


# array drive, as conversion_drive and calibration_drive of the controller

def conversion_drive(level, bits):
    """(dp, dn) for k = level elements and binary code bits, one row per conversion."""
    level, bits = np.atleast_1d(level), np.atleast_1d(bits)
    included = np.zeros((len(level), LINES), np.int8)
    included[:, :ELEMENTS] = np.arange(ELEMENTS) < level[:, None]
    included[:, BINARY] = (bits[:, None] >> np.arange(5)) & 1
    dp = 1 - included
    dp[:, SWITCHED:] = 0
    return dp, included


def calibration_drive(target, exchange, flip, bits, half):
    """(dp, dn) of one calibration cycle: target 0 is CE alone, target j is Tj against CE."""
    included = np.zeros(LINES, np.int8)
    used = np.zeros(LINES, np.int8)
    if flip:
        included[BINARY] = (bits >> np.arange(5)) & 1
    used[BINARY] = 1
    included[COUNTERWEIGHT] = (not flip) if target == 0 else flip
    used[COUNTERWEIGHT] = 1
    if target:
        included[target - 1] = not flip
        used[target - 1] = 1
    dp = (1 - included) ^ (used & exchange)
    dn = 1 - dp
    dp[TERMINATION] = exchange & flip & half
    dn[TERMINATION] = (1 - exchange) & flip & half
    return dp, dn


MID_DRIVE = conversion_drive(MID_LEVEL, 0)


# weight arithmetic of the controller

def mean_sixteenths(total, scale, repeats):
    """(scale * total + K/2) / K by the controller's multiply with the rounded-up reciprocal, 10 bits."""
    reciprocal = ((1 << DIV_SHIFT) + repeats - 1) // repeats
    return (((scale * total + repeats // 2) * reciprocal) >> DIV_SHIFT) & 0x3FF


def prefix_sums(whole):
    """P(1) to P(31) of whole weights, saturating at 1023."""
    prefix, running = [], 0
    for weight in whole:
        running = min(running + int(weight), 1023)
        prefix.append(running)
    return np.array(prefix)


NOMINAL_PREFIX = prefix_sums([NOMINAL_WEIGHT] * ELEMENTS)


@dataclass(frozen=True)
class Calibration:
    sums: list
    ce_sixteenths: int
    differences: list
    sixteenths: list
    whole: list
    prefix: np.ndarray
    error: bool
    inputs: list = None

    @property
    def readings(self):
        """Stored weights of T1 to T31 in units, kept to 1/16."""
        return [value / 16 for value in self.sixteenths]


def stored_weights(sums, repeats):
    """CE and T1..T31 from their half-unit sums, as the controller stores them."""
    ce = (mean_sixteenths(sums[0], 2, repeats) + 4) & 0x3FF
    differences = [mean_sixteenths(total, 4, repeats) for total in sums[1:]]
    sixteenths = [(ce + difference + 4) & 0x3FF for difference in differences]
    whole = [((value + 8) >> 4) & 0x7F for value in sixteenths]
    counts = [4 * repeats] + [2 * repeats] * ELEMENTS
    error = any(total == 0 or total == 63 * count for total, count in zip(sums, counts))
    return Calibration(list(sums), ce, differences, sixteenths, whole, prefix_sums(whole), error)


def output_codes(level, bits, prefix):
    """DOUT = P(k) + b, with P(0) = 0, clipped at 1023."""
    prefix = np.concatenate([[0], np.asarray(prefix, int)])
    return np.minimum(prefix[level] + bits, 1023)


class Converter:
    """Both arrays with their top plates, the sampler and the comparator, with seeded noise."""

    def __init__(self, blocks, seed=1, noise=True):
        self.blocks = blocks
        self.noise = noise
        self.random = np.random.default_rng(seed)
        self.total_p = blocks.line_cap_p.sum() + blocks.top_parasitic_p
        self.total_n = blocks.line_cap_n.sum() + blocks.top_parasitic_n
        kelvin = blocks.temperature_c + 273.15
        self.ktc_sigma = math.sqrt(BOLTZMANN * kelvin * (1 / self.total_p + 1 / self.total_n))
        ratio = 10 ** (blocks.sampler_hd3_dbc / 20)
        self.cubic = -4 * ratio / (1 + 3 * ratio) / blocks.sampler_amplitude**2
        # the gain is measured on the fundamental, which the cubic term compresses by 1 / (1 + 3 ratio)
        self.gain = blocks.sampler_gain * (1 + 3 * ratio)

        # differential step of each line, included against excluded
        self.line_step = blocks.vref * (blocks.line_cap_p / self.total_p + blocks.line_cap_n / self.total_n)
        self.lsb_top = self.line_step[:SWITCHED].sum() / CODE_SPAN
        self.lsb = self.lsb_top / self.gain
        self.full_scale = FULL_SCALE_CODES * self.lsb

        # VP - VN of every conversion trial (k, b) against the mid-scale trial held at sampling
        trials = np.arange(32)
        level, bits = np.repeat(trials, 32), np.tile(trials, 32)
        self.trial_difference = self.top_plate_difference(0.0, conversion_drive(level, bits), MID_DRIVE).reshape(32, 32)

    def gaussian(self, sigma, count=None):
        if not self.noise or sigma == 0:
            return 0.0 if count is None else np.zeros(count)
        return self.random.normal(0, sigma, count)

    def sample(self, inputs):
        """Held differential voltage: gain, compressive third-order term and kT/C of both sides."""
        inputs = np.atleast_1d(np.asarray(inputs, float))
        held = self.gain * (inputs + self.cubic * inputs**3)
        return held + self.gaussian(self.ktc_sigma, len(inputs))

    def top_plate_difference(self, held, drive, reference):
        """VP - VN after the bottom plates move from the reference drive to this one.

        Each top plate keeps its charge, so a bottom plate that rises by VREF lifts its
        side by VREF times the line's share of that side's total capacitance C_DAC + C_P.
        """
        (dp, dn), (dp_held, dn_held) = drive, reference
        charge_p = (dp - dp_held) @ self.blocks.line_cap_p
        charge_n = (dn - dn_held) @ self.blocks.line_cap_n
        return held + self.blocks.vref * (charge_p / self.total_p - charge_n / self.total_n)

    def compare(self, difference):
        difference = np.asarray(difference, float)
        noise = self.gaussian(self.blocks.comparator_noise, difference.shape or None)
        return difference + self.blocks.comparator_offset + noise > 0

    def search_input(self, target, exchange, held=0.0):
        """The value in binary units that a measurement digitises, offset included, before noise."""
        reset = calibration_drive(target, exchange, 0, 0, 0)
        flipped = self.top_plate_difference(held, calibration_drive(target, exchange, 1, 0, 0), reset)
        unit = self.line_step[BINARY].sum() / 31
        return float((flipped + self.blocks.comparator_offset) / unit * (-1 if exchange else 1))

    def measure(self, target, exchange):
        """Half-unit reading 0 to 63 of one measurement: tie, flip, B16 to B1 and BT."""
        reset = calibration_drive(target, exchange, 0, 0, 0)
        held = self.gaussian(self.ktc_sigma)
        reading, bits, half = 0, 0b10000, 0
        for trial in (16, 8, 4, 2, 1):
            drive = calibration_drive(target, exchange, 1, bits, half)
            decision = bool(self.compare(self.top_plate_difference(held, drive, reset))) ^ bool(exchange)
            if decision:
                reading += 2 * trial
            else:
                bits &= ~trial
            if trial > 1:
                bits |= trial >> 1
            else:
                half = 1
        drive = calibration_drive(target, exchange, 1, bits, half)
        if bool(self.compare(self.top_plate_difference(held, drive, reset))) ^ bool(exchange):
            reading += 1
        return reading

    def calibrate(self, repeats=CAL_REPEATS):
        """CE with 4K measurements, then T1..T31 with 2K each, odd ones exchanged."""
        if not 1 <= repeats <= 7:
            raise ModelError(f"CAL_REPEATS must lie between 1 and 7, not {repeats}")
        sums = []
        for target in range(ELEMENTS + 1):
            count = 4 * repeats if target == 0 else 2 * repeats
            sums.append(sum(self.measure(target, index & 1) for index in range(count)))
        calibration = stored_weights(sums, repeats)
        inputs = [[self.search_input(target, exchange) for exchange in (0, 1)] for target in range(ELEMENTS + 1)]
        return Calibration(**{**calibration.__dict__, "inputs": inputs})

    def search(self, inputs):
        """(k, b) of each conversion: 5 thermometer decisions from mid-scale, then B16 to B1."""
        held = self.sample(inputs)
        level = np.full(len(held), MID_LEVEL)
        bits = np.zeros(len(held), int)

        def above():
            return self.compare(held + self.trial_difference[level, bits])

        level = np.where(above(), 24, 8)
        for trial in (4, 2, 1):
            level = np.where(above(), level + trial, level - trial)
        level = np.where(above(), level, level - 1)

        bits = np.full(len(held), 16)
        for trial in (16, 8, 4, 2, 1):
            bits = np.where(above(), bits, bits & ~trial)
            if trial > 1:
                bits |= trial >> 1
        return level, bits

    def convert(self, inputs, prefix):
        return output_codes(*self.search(inputs), prefix)


def as_blocks(blocks):
    return blocks if isinstance(blocks, Blocks) else checked_blocks(blocks)


def convert_inputs(blocks, inputs, prefix, noise=False, seed=1):
    """Codes of the given differential inputs (V) with stored prefix sums P(1) to P(31).

    blocks is a Blocks or a mapping of the BLOCKS.json keys.
    """
    blocks = as_blocks(blocks)
    prefix = np.asarray(prefix)
    if prefix.shape != (ELEMENTS,) or np.any(prefix < 0) or np.any(prefix > 1023) or np.any(np.diff(prefix) < 0):
        raise ModelError("the prefix sums must be 31 rising values from 0 to 1023")
    return Converter(blocks, seed, noise).convert(inputs, prefix)


def calibrated_weights(blocks, repeats=CAL_REPEATS, noise=True, seed=1):
    """The controller's calibration of these blocks: CE and elements in 1/16 unit, whole weights, CAL_ERR.

    inputs holds, for CE and each element, the values that its plain and exchanged searches
    digitise in binary units, offset included, so that a reading near a half-unit step shows.
    """
    return Converter(as_blocks(blocks), seed, noise).calibrate(repeats)


def ramp_inputs(converter, hits=RAMP_HITS):
    """A slow ramp, hits samples per LSB, past both ends of the range by 8 LSB and the comparator offset."""
    margin = 8 + abs(converter.blocks.comparator_offset) / converter.lsb_top
    low, high = -MID_LEVEL * NOMINAL_WEIGHT - margin, FULL_SCALE_CODES - MID_LEVEL * NOMINAL_WEIGHT + margin
    count = int(math.ceil((high - low) * hits))
    return (low + (np.arange(count) + 0.5) / hits) * converter.lsb


def sine_inputs(converter, points=SINE_POINTS):
    """(inputs, cycles) of a coherent sine at SINE_DBFS of the differential full scale, near 500 kHz."""
    cycles = coherent_cycles(points, SAMPLE_RATE, SINE_FREQUENCY)
    amplitude = 10 ** (SINE_DBFS / 20) * converter.full_scale / 2
    return amplitude * np.sin(2 * np.pi * cycles * np.arange(points) / points), cycles


def evaluate(blocks, seed=1, noise=True, repeats=CAL_REPEATS):
    """Calibration, then linearity and SNDR with the calibrated and with nominal weights.

    The LSB is the mean step of the 36 switched lines, VREF (C_p / C_total,p + C_n / C_total,n)
    summed over them and divided by 992, and is referred to the input through the sampler
    gain. Full scale is 993 LSB peak to peak, and the sine has an amplitude of -1 dBFS about
    zero differential input. The offset is the input-referred shift of the transfer, minus
    the input at which the first decision turns.
    """
    converter = Converter(blocks, seed, noise)
    calibration = converter.calibrate(repeats)

    # one ramp and one sine, read out with both weight sets
    ramp = ramp_inputs(converter)
    ramp_level, ramp_bits = converter.search(ramp)
    sine, cycles = sine_inputs(converter)
    sine_level, sine_bits = converter.search(sine)

    results = {"calibration": calibration, "converter": converter, "cycles": cycles}
    for name, prefix in (("after", calibration.prefix), ("before", NOMINAL_PREFIX)):
        # a saturated P(31) leaves the codes above 1022 unreachable, and they count against it
        top = min(int(prefix[-1]) + ELEMENTS - 1, 1022)
        results[name] = histogram_linearity(output_codes(ramp_level, ramp_bits, prefix), top)
        codes = output_codes(sine_level, sine_bits, prefix)
        results[f"sndr_{name}"] = sndr_db(codes, cycles)
        results[f"spectrum_{name}"] = spectrum_dbfs(codes, FULL_SCALE_CODES)

    # the first decision turns where the ramp leaves level 15 and below
    step = ramp[1] - ramp[0]
    crossing = ramp[0] + (np.count_nonzero(ramp_level < MID_LEVEL) - 0.5) * step
    results["offset"] = -crossing
    return results


def write_curves(folder, results, source):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    first = f"# generated by python3 -m rhinocal.model from {source}\n"
    for name in ("before", "after"):
        linearity = results[name]
        rows = np.column_stack([linearity.codes, linearity.dnl, linearity.inl])
        np.savetxt(folder / f"linearity_{name}.txt", rows, fmt=["%d", "%.5f", "%.5f"],
                   header="code dnl_lsb inl_lsb", comments=first + "# ")
    frequency = np.arange(len(results["spectrum_after"])) * SAMPLE_RATE / SINE_POINTS
    rows = np.column_stack([frequency, results["spectrum_after"], results["spectrum_before"]])
    np.savetxt(folder / "spectrum.txt", rows, fmt=["%.1f", "%.3f", "%.3f"],
               header=f"frequency_hz after_dbfs before_dbfs (sine of {results['cycles']} cycles in {SINE_POINTS})",
               comments=first + "# ")


def report(results, blocks):
    after, before = results["after"], results["before"]
    converter, calibration = results["converter"], results["calibration"]
    figures = [
        ("dnl_lsb", after.peak_dnl, 4), ("missing_codes", after.missing, 0), ("sndr_db", results["sndr_after"], 3),
        ("dnl_before_lsb", before.peak_dnl, 4), ("inl_before_lsb", before.peak_inl, 4),
        ("missing_codes_before", before.missing, 0), ("sndr_before_db", results["sndr_before"], 3),
        ("inl_lsb", after.peak_inl, 4), ("offset_mv", results["offset"] * 1e3, 4),
        ("cp_ff", (blocks.top_parasitic_p + blocks.top_parasitic_n) / 2 * 1e15, 2),
        ("lsb_mv", converter.lsb * 1e3, 5), ("cal_err", int(calibration.error), 0),
    ]
    lines = [f"{name} = {round(value, digits) + 0.0:.{digits}f}" for name, value, digits in figures]
    lines.append("weights: " + " ".join(str(weight) for weight in calibration.whole))
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rhinocal.model",
                                     description="Calibrate the converter model and print its linearity and SNDR.")
    parser.add_argument("blocks", help="BLOCKS.json with the block figures of one corner and sample")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--noise", choices=("on", "off"), default="on")
    parser.add_argument("--repeats", type=int, default=CAL_REPEATS, choices=range(1, 8), metavar="K")
    parser.add_argument("--curves", help="folder for the DNL, INL and spectrum tables")
    options = parser.parse_args(argv)
    try:
        blocks = read_blocks(options.blocks)
        results = evaluate(blocks, options.seed, options.noise == "on", options.repeats)
        print(report(results, blocks))
        if options.curves:
            write_curves(options.curves, results, Path(options.blocks).name)
    except (ModelError, LinearityError, SpectrumError, OSError) as error:
        sys.exit(f"model: {error}")


if __name__ == "__main__":
    main()
