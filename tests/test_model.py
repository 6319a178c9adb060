import json
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from rhinocal import model
from rhinocal.model import ModelError

ROOT = Path(__file__).resolve().parents[1]
NOMINAL = ROOT / "tests" / "cases" / "model_blocks_nominal.json"
# a binary unit keeps the ties of an ideal array exact, as the transistors would meet them
BINARY_UNIT = 2.0**-47


def units_with(elements):
    return [*elements, 1.0, 2.0, 4.0, 8.0, 16.0, 1.0, 8.0]


def test_ideal_array_calibrates_to_31_with_no_dnl():
    blocks = model.ideal_blocks(unit=BINARY_UNIT)
    results = model.evaluate(blocks, noise=False)
    calibration = results["calibration"]
    assert calibration.ce_sixteenths == 8 * 16
    assert calibration.sixteenths == [31 * 16] * 31
    assert calibration.whole == [31] * 31
    assert not calibration.error
    assert results["after"].peak_dnl == pytest.approx(0, abs=1e-12)
    assert results["after"].missing == 0
    assert results["after"].codes[-1] == 31 * 31 + 30
    assert results["sndr_after"] == pytest.approx(60.7, abs=0.1)


def test_quarter_unit_correction():
    # without the +4/16 on each element the weights read 30.75 (design-review case 1)
    blocks = model.ideal_blocks(unit=12.4e-15, parasitic=300e-15, noise=0.45e-3)
    raw, stored = [], []
    for seed in range(6):
        calibration = model.calibrated_weights(blocks, seed=seed)
        assert calibration.whole == [31] * 31
        raw += [calibration.ce_sixteenths + difference for difference in calibration.differences]
        stored += calibration.sixteenths
    assert np.mean(raw) / 16 == pytest.approx(30.75, abs=1 / 32)
    assert np.mean(stored) / 16 == pytest.approx(31.0, abs=1 / 32)


def test_elements_of_31_1_units_leave_no_narrow_code():
    # whole-unit prefix sums put the 0.1 LSB excess into the boundary code (design-review case 2)
    blocks = model.ideal_blocks(unit=BINARY_UNIT, units=units_with([31.1] * 31))
    results = model.evaluate(blocks, noise=False)
    assert results["calibration"].whole == [31] * 31
    after = results["after"]
    assert after.missing == 0
    assert 1 + after.dnl.min() > 0.9
    assert after.peak_dnl == pytest.approx(0.1, abs=0.01)


def test_spread_elements_within_half_an_lsb():
    elements = [31.0, 31.1, 31.4, 30.6] * 7 + [31.2, 30.8, 31.0]
    results = model.evaluate(model.ideal_blocks(unit=BINARY_UNIT, units=units_with(elements)), noise=False)
    assert results["calibration"].whole == [31] * 31
    assert results["after"].missing == 0
    assert results["after"].peak_dnl == pytest.approx(0.4, abs=0.01)


def test_noisy_calibration_of_a_spread_array():
    # elements within 0.2 unit of 31 stay 5 sigma from a rounding edge at 0.3 mV of noise
    elements = [31.0, 31.1, 31.2, 30.8, 30.9, 31.15, 30.85] * 4 + [31.0, 31.05, 30.95]
    blocks = model.ideal_blocks(unit=12.4e-15, units=units_with(elements), parasitic=300e-15, noise=0.3e-3)
    results = model.evaluate(blocks, seed=3)
    assert results["calibration"].whole == [31] * 31
    assert results["after"].missing == 0
    assert results["after"].peak_dnl < 0.5
    assert results["sndr_after"] > 59


@pytest.mark.parametrize("lsbs", [8, -8])
def test_offset_of_8_lsb_still_calibrates(lsbs):
    blocks = model.ideal_blocks(unit=12.4e-15, parasitic=300e-15, noise=0.3e-3)
    offset = lsbs * model.Converter(blocks).lsb_top
    for seed in range(3):
        calibration = model.calibrated_weights(model.ideal_blocks(unit=12.4e-15, parasitic=300e-15, noise=0.3e-3,
                                                                  offset=offset), seed=seed)
        assert not calibration.error
        assert calibration.whole == [31] * 31
        assert abs(np.mean(calibration.sixteenths) / 16 - 31) < 0.25


@pytest.mark.parametrize("offset", [8e-3, -8e-3])
def test_offset_cancels_in_the_mean(offset):
    # uncancelled, 8 mV would move every reading by 3.4 units
    elements = np.array([31.0, 31.1, 31.4, 30.6] * 7 + [31.2, 30.8, 31.0])
    blocks = model.ideal_blocks(unit=12.4e-15, units=units_with(elements), parasitic=300e-15, noise=0.2e-3,
                                offset=offset)
    calibration = model.calibrated_weights(blocks, seed=2)
    error = np.array(calibration.sixteenths) / 16 - elements
    assert not calibration.error
    assert np.max(np.abs(error)) < 0.3
    assert abs(np.mean(error)) < 0.1


def test_conversion_by_hand():
    # C_DAC = 1001 x 10 fF, C_P = 50 fF: LSB = 2 x 1.2 V x 10 fF / 10.06 pF = 2.38569 mV
    # +0.5 V is 209.58 LSB above the mid-scale trial: 705.58 = 22 x 31 + 23.58, code 705
    # -0.3 V is 125.75 LSB below it: 370.25 = 11 x 31 + 29.25, code 370
    # -1.0 V is 419.17 LSB below it: 76.83 = 2 x 31 + 14.83, code 76
    # with no C_P, LSB = 2.39760 mV and +0.5 V gives 704.54, code 704
    blocks = model.ideal_blocks(unit=10e-15, parasitic=50e-15)
    assert list(model.convert_inputs(blocks, [0.5, -0.3, -1.0], model.NOMINAL_PREFIX)) == [705, 370, 76]
    assert list(model.convert_inputs(model.ideal_blocks(unit=10e-15), [0.5], model.NOMINAL_PREFIX)) == [704]

    # T6 stored as 30 moves the codes of segments 6 and above down by one
    prefix = model.prefix_sums([31] * 5 + [30] + [31] * 25)
    assert list(model.convert_inputs(blocks, [0.5, -0.3, -1.0], prefix)) == [704, 369, 76]


def test_parasitic_on_one_side_only():
    blocks = model.ideal_blocks(unit=10e-15)
    lopsided = model.Blocks(**{**blocks.__dict__, "top_parasitic_p": 500e-15})
    converter = model.Converter(lopsided)
    expected = 1.2 * (10e-15 / 10.51e-12 + 10e-15 / 10.01e-12)
    assert converter.lsb_top == pytest.approx(expected, rel=1e-12)
    # T17 and B4 included beyond the mid-scale trial lower VP - VN by 35 of these units
    assert converter.trial_difference[17, 4] == pytest.approx(-35 * expected, rel=1e-12)


@pytest.mark.parametrize("offset, code", [(2e-3, 496), (-2e-3, 494)])
def test_offset_sign(offset, code):
    # -1.5 mV of input reads as +0.5 mV (0.21 LSB) with +2 mV of offset and as -3.5 mV (-1.46 LSB) with -2 mV
    blocks = model.ideal_blocks(unit=10e-15, offset=offset)
    assert list(model.convert_inputs(blocks, [-1.5e-3], model.NOMINAL_PREFIX)) == [code]
    results = model.evaluate(blocks, noise=False)
    assert results["offset"] == pytest.approx(offset, abs=0.02e-3)


def test_sampler_gain_third_harmonic_and_ktc():
    blocks = model.Blocks(**{**model.ideal_blocks(unit=10e-15).__dict__, "sampler_gain": 0.99,
                             "sampler_hd3_dbc": -60.0, "sampler_amplitude": 1.0})
    converter = model.Converter(blocks, noise=False)
    points, cycles = 4096, 1021
    held = converter.sample(np.sin(2 * np.pi * cycles * np.arange(points) / points))
    spectrum = np.abs(np.fft.rfft(held)) / (points / 2)
    # the fundamental of the held samples carries the measured gain, compression included
    assert spectrum[cycles] == pytest.approx(0.99, rel=1e-9)
    assert 20 * np.log10(spectrum[points - 3 * cycles] / spectrum[cycles]) == pytest.approx(-60, abs=0.01)

    noisy = model.Converter(model.ideal_blocks(unit=10e-15), seed=4)
    held = noisy.sample(np.zeros(100000))
    # kT/C at 300.15 K on 10.01 pF a side: sqrt(2 kT / C) = 28.8 uV
    assert np.std(held) == pytest.approx(np.sqrt(2 * 1.380649e-23 * 300.15 / 10.01e-12), rel=0.02)


def test_search_inputs_show_the_offset_in_both_polarities():
    # 1 mV against a unit step of 2 x 1.2 V x 10 fF / 10.01 pF = 2.3976 mV is 0.4171 unit
    figures = json.loads(NOMINAL.read_text())
    figures.update(line_cap_p=[10e-15 * units for units in model.NOMINAL_UNITS], top_parasitic_p=0.0,
                   line_cap_n=[10e-15 * units for units in model.NOMINAL_UNITS], top_parasitic_n=0.0,
                   comparator_offset=1e-3)
    calibration = model.calibrated_weights(figures, repeats=1, noise=False)
    assert calibration.inputs[0] == pytest.approx([8.4171, 7.5829], abs=1e-4)
    assert calibration.inputs[5] == pytest.approx([23.4171, 22.5829], abs=1e-4)
    # the plain searches read 8.0 and 23.0, the exchanged ones 7.5 and 22.5
    assert calibration.sums[0] == 2 * (16 + 15)
    assert calibration.sums[5] == 46 + 45
    assert calibration.readings == [31.0] * 31


def test_element_out_of_range_sets_cal_err():
    for element in (40.0, 7.0):
        elements = [31.0] * 31
        elements[12] = element
        calibration = model.calibrated_weights(model.ideal_blocks(unit=BINARY_UNIT, units=units_with(elements)),
                                               noise=False)
        assert calibration.error
    assert not model.calibrated_weights(model.ideal_blocks(unit=BINARY_UNIT), noise=False).error


@pytest.mark.parametrize("repeats", range(1, 8))
def test_reciprocal_divider_rounds_like_a_division(repeats):
    for total in range(63 * 4 * repeats + 1):
        assert model.mean_sixteenths(total, 2, repeats) == (2 * total + repeats // 2) // repeats
    for total in range(63 * 2 * repeats + 1):
        assert model.mean_sixteenths(total, 4, repeats) == (4 * total + repeats // 2) // repeats


def test_repeats_of_one():
    calibration = model.calibrated_weights(model.ideal_blocks(unit=BINARY_UNIT), repeats=1, noise=False)
    assert len(calibration.sums) == 32
    assert calibration.whole == [31] * 31


def test_prefix_sums_saturate():
    prefix = model.prefix_sums([40] * 31)
    assert prefix[24] == 1000
    assert prefix[25] == 1023 and prefix[-1] == 1023
    assert model.output_codes(np.array([31]), np.array([31]), prefix)[0] == 1023


def run(*arguments):
    return subprocess.run([sys.executable, "-m", "rhinocal.model", *map(str, arguments)], cwd=ROOT,
                          capture_output=True, text=True)


def test_command_line_on_nominal_blocks(tmp_path):
    finished = run(NOMINAL, "--seed", 2, "--curves", tmp_path)
    assert finished.returncode == 0, finished.stderr
    figures = dict(line.split(" = ") for line in finished.stdout.splitlines() if " = " in line)
    names = ["dnl_lsb", "missing_codes", "sndr_db", "dnl_before_lsb", "inl_before_lsb", "missing_codes_before",
             "sndr_before_db", "inl_lsb", "offset_mv", "cp_ff", "lsb_mv"]
    assert all(name in figures for name in names)
    assert float(figures["cp_ff"]) == pytest.approx(300.0)
    assert finished.stdout.splitlines()[-1].split()[1:] == ["31"] * 31
    for name in ("linearity_before.txt", "linearity_after.txt", "spectrum.txt"):
        text = (tmp_path / name).read_text()
        assert text.startswith("# generated by python3 -m rhinocal.model")
        assert np.loadtxt(tmp_path / name).shape[0] > 900


def test_command_line_is_repeatable():
    first, second = run(NOMINAL, "--seed", 5), run(NOMINAL, "--seed", 5)
    assert first.returncode == 0 and first.stdout == second.stdout


@pytest.mark.parametrize("change", [
    lambda figures: figures.pop("vref"),
    lambda figures: figures.update(line_cap_n=figures["line_cap_n"][:37]),
    lambda figures: figures.update(sampler_gain="1"),
    lambda figures: figures.update(comparator_noise=-1e-4),
    lambda figures: figures.update(corner="tt"),
])
def test_bad_blocks_fail(tmp_path, change):
    figures = json.loads(NOMINAL.read_text())
    change(figures)
    path = tmp_path / "blocks.json"
    path.write_text(json.dumps(figures))
    with pytest.raises(ModelError):
        model.read_blocks(path)
    finished = run(path)
    assert finished.returncode != 0
    assert "model:" in finished.stderr


def test_missing_or_garbled_file_fails(tmp_path):
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"vref": 1.2,')
    for path in (tmp_path / "absent.json", garbled):
        assert run(path).returncode != 0


def rtl_trace(folder, repeats, mode):
    """Lines of tests/cases/model_trace.sv run in Icarus on rtl/sar_controller.sv."""
    build = folder / "trace.vvp"
    subprocess.run(["iverilog", "-g2012", f"-Pmodel_trace.K={repeats}", f"-Pmodel_trace.MODE={mode}", "-o", build,
                    ROOT / "tests" / "cases" / "model_trace.sv", ROOT / "rtl" / "sar_controller.sv"], check=True)
    subprocess.run(["vvp", "-n", build], cwd=folder, check=True, capture_output=True)
    lines = [line.split() for line in (folder / "trace.txt").read_text().splitlines()]
    assert lines and not any("x" in "".join(line) for line in lines)
    return lines


def drive_bits(text):
    return np.array([int(bit) for bit in reversed(text)], np.int8)


@pytest.mark.parametrize("repeats, mode", [(1, 0), (7, 0), (7, 1), (7, 2)])
def test_same_drives_and_codes_as_the_controller(tmp_path, repeats, mode):
    lines = rtl_trace(tmp_path, repeats, mode)
    strobes = [(drive_bits(line[1]), drive_bits(line[2])) for line in lines if line[0] == "S"]
    decisions = iter([int(line[3]) for line in lines if line[0] == "S"])
    resets = [(drive_bits(line[1]), drive_bits(line[2])) for line in lines if line[0] == "R"]
    holds = [(drive_bits(line[1]), drive_bits(line[2])) for line in lines if line[0] == "H"]
    codes = [int(line[1]) for line in lines if line[0] == "V"]
    errors = [int(line[1]) for line in lines if line[0] == "E"]
    seen = []

    # the same decisions replayed through the model, with each drive and trial recorded
    class Replay(model.Converter):
        def top_plate_difference(self, held, drive, reference):
            if np.ndim(drive[0]) == 2:
                return np.arange(32 * 32, dtype=float)
            seen.append((drive, reference))
            return 0.0

        def sample(self, inputs):
            return np.zeros(len(inputs))

        def search_input(self, target, exchange, held=0.0):
            return 0.0

        def compare(self, difference):
            if np.ndim(difference):
                seen.append(divmod(int(difference[0]), 32))
                return np.array([next(decisions) == 1])
            return next(decisions) == 1

    replay = Replay(model.ideal_blocks(), noise=False)
    calibration = replay.calibrate(repeats)
    measured = len(seen)
    assert measured == 6 * 66 * repeats
    for index, (drive, reference) in enumerate(seen):
        assert all(np.array_equal(ours, theirs) for ours, theirs in zip(drive, strobes[index]))
        if index % 6 == 0:
            assert all(np.array_equal(ours, theirs) for ours, theirs in zip(reference, resets[index // 6]))
    assert errors == [int(calibration.error)]

    found = [int(replay.convert([0.0], calibration.prefix)[0]) for _ in codes]
    assert found == codes
    for index, (level, bits) in enumerate(seen[measured:]):
        drive = model.conversion_drive(level, bits)
        assert all(np.array_equal(ours[0], theirs) for ours, theirs in zip(drive, strobes[measured + index]))
    assert all(np.array_equal(dp, model.MID_DRIVE[0][0]) and np.array_equal(dn, model.MID_DRIVE[1][0])
               for dp, dn in holds)
