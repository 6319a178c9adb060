import math
import subprocess
from pathlib import Path

import numpy as np
import pytest

from rhinocal import calibration, model
from rhinocal.agreement import CORE, ramp_deck
from rhinocal.waves import WaveError

CASES = Path(__file__).parent / "cases"
UNIT = 12.4e-15

# elements and CE a little under their nominal sizes, as the extracted array has them, so that
# a plain search of the nominal element reads 22.5 units and no input sits on a half-unit step
ELEMENT_UNITS = 30.985
CE_UNITS = 7.995


def slightly_small_blocks(offset=0.0):
    units = [ELEMENT_UNITS] * 31 + [1.0, 2.0, 4.0, 8.0, 16.0, 1.0, CE_UNITS]
    return model.ideal_blocks(unit=UNIT, units=units, parasitic=300e-15, offset=offset)


def added_units(blocks, amounts):
    return calibration.perturbed_blocks(blocks, {(line, side): units * UNIT for line, units in amounts.items()
                                                 for side in "pn"})


def core_with(*statements):
    text = CORE.read_text()
    anchor = "* decoupling\n"
    return text.replace(anchor, "\n".join(statements) + "\n" + anchor)


# the bench patch and the core

def test_bench_patch_adds_three_lines_on_both_sides(tmp_path):
    patched = calibration.patched_core(tmp_path)
    assert patched == tmp_path / "adc_core.spice"
    added = calibration.added_elements(CORE.read_text(), patched.read_text())
    assert sorted(added) == [(14, "n"), (14, "p"), (15, "n"), (15, "p"), (16, "n"), (16, "p")]
    assert added[(15, "p")].split()[1:3] == ["TOPP", "BP15"]
    assert added[(15, "n")].split()[1:3] == ["TOPN", "BN15"]
    assert CORE.read_text().count("xerrp") == 0


def test_bench_patch_says_what_it_is():
    first = calibration.PATCH.read_text().splitlines()[0]
    assert first.startswith("bench perturbation, not a design change")


def test_stale_patch_fails(tmp_path):
    with pytest.raises(WaveError, match="does not apply"):
        calibration.patched_core(tmp_path, CASES / "calibration_stale.patch")
    with pytest.raises(WaveError, match="does not apply"):
        calibration.patched_core(tmp_path, tmp_path / "missing.patch")


def test_added_elements_known_answer():
    text = core_with("cerrp3 TOPP BP3 15f", "cerrn3 BN3 TOPN 15f")
    added = calibration.added_elements(CORE.read_text(), text)
    assert sorted(added) == [(3, "n"), (3, "p")]


@pytest.mark.parametrize("statements, message", [
    (["cerrp3 TOPP BP3 15f"], "one side only"),
    (["cerrp3 TOPN BP3 15f", "cerrn3 TOPP BN3 15f"], "own side's top plate"),
    (["cerrp3 TOPP BN3 15f", "cerrn3 TOPN BN3 15f"], "own side's top plate"),
    (["cerrp31 TOPP BP31 15f", "cerrn31 TOPN BN31 15f"], "not on an element"),
    (["rerrp3 TOPP BP3 1k", "rerrn3 TOPN BN3 1k"], "not a capacitor"),
    (["cerrp3 TOPP BP3 15f", "cerrq3 TOPP BP3 15f", "cerrn3 TOPN BN3 15f"], "two added elements"),
    ([], "adds no element"),
])
def test_added_elements_refuses(statements, message):
    with pytest.raises(WaveError, match=message):
        calibration.added_elements(CORE.read_text(), core_with(*statements))


def test_changed_core_line_fails():
    text = CORE.read_text().replace("cwvref VREF VSSA 80f", "cwvref VREF VSSA 40f")
    with pytest.raises(WaveError, match="may only add"):
        calibration.added_elements(CORE.read_text(), text)


def test_ramp_deck_takes_the_copy(tmp_path):
    copy = tmp_path / "adc_core.spice"
    (tmp_path / "header.spice").write_text(".param vcm=0.9\n")
    deck = ramp_deck(tmp_path / "header.spice", tmp_path / "cells.spice", copy)
    assert f".include {copy.resolve()}" in deck
    assert str(CORE) not in deck
    assert f".include {CORE}" in ramp_deck(tmp_path / "header.spice", tmp_path / "cells.spice")


# measurement of the added capacitance

def test_measurement_deck_reads_known_capacitors(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param vcm=0.9\n")
    added = {(4, "p"): "cerrp4 TOPP BP4 15f", (4, "n"): "cerrn4 BN4 TOPN 27f"}
    (tmp_path / "added.sp").write_text(calibration.measurement_deck(header, added))
    run = subprocess.run(["ngspice", "-b", "added.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert run.returncode == 0
    figures = {}
    for line in run.stdout.splitlines():
        words = line.split()
        if len(words) == 3 and words[1] == "=" and words[0].startswith("added_"):
            figures[words[0]] = float(words[2])
    capacitance = calibration.added_capacitance(figures, added)
    assert capacitance[(4, "p")] * 1e15 == pytest.approx(15, rel=1e-6)
    assert capacitance[(4, "n")] * 1e15 == pytest.approx(27, rel=1e-6)


@pytest.mark.parametrize("value", [-15e-15, 0.0, 2e-12, math.nan])
def test_implausible_capacitance_fails(value):
    added = {(4, "p"): "", (4, "n"): ""}
    with pytest.raises(WaveError, match="reads"):
        calibration.added_capacitance({"added_p4": 15e-15, "added_n4": value}, added)


def test_missing_capacitance_fails():
    with pytest.raises(WaveError, match="no capacitance"):
        calibration.added_capacitance({"added_p4": 15e-15}, {(4, "p"): "", (4, "n"): ""})


# model of the perturbed blocks

def test_perturbed_blocks_add_to_their_own_line_and_side():
    blocks = model.ideal_blocks(unit=UNIT)
    moved = calibration.perturbed_blocks(blocks, {(14, "p"): 2e-15, (14, "n"): 3e-15, (15, "p"): 1e-15})
    assert (moved.line_cap_p[14] - blocks.line_cap_p[14]) * 1e15 == pytest.approx(2, rel=1e-6)
    assert (moved.line_cap_n[14] - blocks.line_cap_n[14]) * 1e15 == pytest.approx(3, rel=1e-6)
    assert (moved.line_cap_p[15] - blocks.line_cap_p[15]) * 1e15 == pytest.approx(1, rel=1e-6)
    assert moved.line_cap_n[15] == blocks.line_cap_n[15]
    assert blocks.line_cap_p[14] / UNIT == pytest.approx(31)


def test_unit_capacitance_and_width():
    blocks = model.ideal_blocks(unit=UNIT)
    assert calibration.unit_capacitance(blocks) / UNIT == pytest.approx(1, rel=1e-9)

    # both sides move by a unit's share of 1001 units of VREF = 1.2 V
    assert calibration.unit_width(blocks) == pytest.approx(2 * 1.2 / 1001, rel=1e-9)
    halved = model.ideal_blocks(unit=UNIT, gain=0.5)
    assert calibration.unit_width(halved) == pytest.approx(4 * 1.2 / 1001, rel=1e-9)


def test_expected_weights_of_added_units():
    blocks = added_units(slightly_small_blocks(), {14: 1.27, 15: 2.27, 16: 0.25})
    own = calibration.expected_weights(blocks)
    assert own.ce_sixteenths == 124
    assert [own.whole[line] for line in (14, 15, 16)] == [32, 33, 31]
    assert [own.sixteenths[line] for line in (14, 15, 16)] == [32 * 16, 33 * 16, 31 * 16]
    assert own.whole[13] == own.whole[17] == 31


def test_holding_span_either_way():
    # whole values change at +0.3 and below -0.7 in the first case, mirrored in the second
    assert calibration.holding_span(lambda v: math.floor(v + 0.7), 2.0, 0.01) == pytest.approx((0.71, 0.3), abs=0.011)
    assert calibration.holding_span(lambda v: math.floor(0.7 - v), 2.0, 0.01) == pytest.approx((0.3, 0.71), abs=0.011)
    assert calibration.holding_span(lambda v: 5, 1.0, 0.1) == (None, None)
    assert calibration.holding_span(lambda v: math.floor(v + 0.7), 0.5, 0.01)[0] is None


def test_weight_margin_of_a_reading_above_centre():
    # T15 searches at 22.985 + 1.27 = 24.255 units, and its weight of 32 holds from 23.5 to 24.5
    blocks = added_units(slightly_small_blocks(), {14: 1.27})
    lower, upper = calibration.weight_margin(blocks, 14)
    assert lower == pytest.approx(0.76, abs=0.015)
    assert upper == pytest.approx(0.25, abs=0.015)


def test_offset_window_of_a_reading_above_centre():
    # with no offset CE moves to 8.0 at once, and the element reaches 32.5 when one of its
    # searches crosses a step, about 0.245 unit of offset either way
    blocks = added_units(slightly_small_blocks(), {14: 1.27})
    converter = model.Converter(blocks, noise=False)
    unit_volts = converter.line_step[model.BINARY].sum() / 31
    below, above = calibration.offset_window(blocks, 14)
    assert below == pytest.approx(0.245 * unit_volts, abs=12e-6)
    assert above == pytest.approx(0.245 * unit_volts, abs=12e-6)
    assert calibration.offset_window(blocks, 14, span=0.1e-3) == (None, None)


def test_offset_window_around_an_offset():
    # an offset of +0.1 unit leaves 0.145 unit above and 0.345 unit below
    unit_volts = model.Converter(slightly_small_blocks(), noise=False).line_step[model.BINARY].sum() / 31
    blocks = added_units(slightly_small_blocks(offset=0.1 * unit_volts), {14: 1.27})
    below, above = calibration.offset_window(blocks, 14)
    assert below == pytest.approx(0.345 * unit_volts, abs=12e-6)
    assert above == pytest.approx(0.145 * unit_volts, abs=12e-6)


# the controller's record of conversions

def test_decisions_read_back():
    levels, bits = calibration.read_decisions(CASES / "calibration_decisions.txt")
    assert list(levels) == [14, 14, 15, 15, 15, 16, 16, 17]
    assert list(bits) == [25, 30, 3, 8, 12, 0, 5, 2]


def test_decisions_garbled_missing_or_empty_fail(tmp_path):
    with pytest.raises(WaveError, match="unreadable"):
        calibration.read_decisions(CASES / "calibration_decisions_garbled.txt")
    with pytest.raises(WaveError, match="cannot read"):
        calibration.read_decisions(tmp_path / "missing.txt")
    empty = tmp_path / "decisions.txt"
    empty.write_text("")
    with pytest.raises(WaveError, match="no conversion"):
        calibration.read_decisions(empty)
    empty.write_text("conversion 32 4\n")
    with pytest.raises(WaveError, match="outside"):
        calibration.read_decisions(empty)
    empty.write_text("conversion -1 4\n")
    with pytest.raises(WaveError, match="unreadable"):
        calibration.read_decisions(empty)


def test_decisions_match_the_outputs():
    levels, bits = calibration.read_decisions(CASES / "calibration_decisions.txt")
    stored = model.prefix_sums([31] * 14 + [32, 33, 31] + [31] * 14)
    codes = [459, 464, 469, 474, 478, 499, 504, 532]
    matched = calibration.matched_decisions(levels, bits, stored, np.array(codes[:6]))
    assert list(matched[0]) == [14, 14, 15, 15, 15, 16]
    nominal = model.output_codes(levels, bits, model.NOMINAL_PREFIX)
    assert list(nominal) == [459, 464, 468, 473, 477, 496, 501, 529]


def test_decisions_against_other_codes_fail():
    levels, bits = calibration.read_decisions(CASES / "calibration_decisions.txt")
    with pytest.raises(WaveError, match="outputs read"):
        calibration.matched_decisions(levels, bits, model.NOMINAL_PREFIX, np.array([459, 464, 469]))
    with pytest.raises(WaveError, match="recorded conversions"):
        calibration.matched_decisions(levels[:2], bits[:2], model.NOMINAL_PREFIX, np.array([459, 464, 468]))


# ramp figures

def test_transitions_crossed():
    assert calibration.transitions_crossed([14, 15, 15, 16, 17], [14, 15, 16]) == [14, 15, 16]
    assert calibration.transitions_crossed([15, 15, 16, 16], [14, 15, 16]) == [15]
    assert calibration.transitions_crossed([17, 16, 15], [14, 15, 16]) == [15, 16]
    with pytest.raises(WaveError):
        calibration.transitions_crossed([], [14])


def test_step_error_known_answer_either_way():
    width = 2.4e-3
    inputs = np.array([0, 5, 10, 15]) * width
    assert calibration.step_error_max(inputs, [0, 5, 12, 17], width) == pytest.approx(2.0)
    assert calibration.step_error_max(inputs, [0, 7, 12, 17], width) == pytest.approx(2.0)
    assert calibration.step_error_max(inputs, [0, 5, 8, 13], width) == pytest.approx(2.0)
    assert calibration.step_error_max(inputs, [0, 5, 10, 15], width) == pytest.approx(0.0)
    assert calibration.step_error_max(inputs, [0, 5, 10, 15], width / 2) == pytest.approx(5.0)


@pytest.mark.parametrize("inputs, codes, width", [
    ([0.0], [3], 1e-3),
    ([0.0, 1e-3], [3, 4, 5], 1e-3),
    ([0.0, 1e-3], [3, 4], 0.0),
    ([0.0, 1e-3], [3, 4], -1e-3),
    ([0.0, math.nan], [3, 4], 1e-3),
])
def test_step_error_refuses(inputs, codes, width):
    with pytest.raises(WaveError):
        calibration.step_error_max(inputs, codes, width)
