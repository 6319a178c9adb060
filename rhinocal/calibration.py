"""Calibration of real element errors: the typical ramp on a copy of the core with capacitance added to three lines."""

import os
import re
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np

from . import model, model_bench
from .agreement import CORE, code_error_max, read_weights, run_ramp, whole_weights
from .ramp_fit import conversions
from .waves import WaveError, code_columns, read_table, run_post

ROOT = Path(__file__).resolve().parent.parent
PATCH = ROOT / "benches" / "calibration" / "element_errors.patch"
ELEMENTS = 31
LEVELS = 32

# whole weight that each perturbed line was sized for, by line index
INTENDED = {14: 32, 15: 33, 16: 31}

MEASURE_HZ = 1e6
MARGIN_SPAN = 1.5
MARGIN_STEP = 0.01
MARGIN_LEAST = 0.2
OFFSET_SPAN = 2e-3
OFFSET_STEP = 10e-6

TOP_NETS = {"topp": "p", "topn": "n"}
LINE_NET = re.compile(r"b([pn])(\d+)", re.IGNORECASE)


def patched_core(folder, patch=PATCH, core=CORE):
    """The core netlist with the patch applied, as adc_core.spice in folder."""
    target = Path(folder) / "adc_core.spice"
    target.unlink(missing_ok=True)
    result = subprocess.run(["patch", "--fuzz=0", "--no-backup-if-mismatch", "--silent", "-o", str(target),
                             str(core), str(patch)], capture_output=True, text=True)
    if result.returncode != 0 or not target.is_file():
        raise WaveError(f"{patch} does not apply to {core}: {(result.stdout + result.stderr).strip()[-400:]}")
    return target


def statements(text):
    return [line.strip() for line in text.splitlines() if line.strip() and not line.lstrip().startswith("*")]


def added_elements(original, patched):
    """{(line, side): statement} of the elements that the patched text adds between a line and its own top plate."""
    before, after = statements(original), statements(patched)
    removed = [line for line in before if line not in after]
    if removed:
        raise WaveError(f"the perturbation changes the core's line {removed[0]!r}; it may only add elements")
    added = {}
    for statement in after:
        if statement in before:
            continue
        words = statement.split()
        if words[0][0].lower() not in "xc" or len(words) < 4:
            raise WaveError(f"added line {statement!r} is not a capacitor between two nets")
        nodes = [word.lower() for word in words[1:3]]
        tops = [node for node in nodes if node in TOP_NETS]
        lines = [found for found in map(LINE_NET.fullmatch, nodes) if found]
        if len(tops) != 1 or len(lines) != 1 or TOP_NETS[tops[0]] != lines[0].group(1).lower():
            raise WaveError(f"added element {words[0]} does not join a line to its own side's top plate")
        key = (int(lines[0].group(2)), lines[0].group(1).lower())
        if not 0 <= key[0] < ELEMENTS:
            raise WaveError(f"added element {words[0]} sits on line {key[0]}, not on an element T1 to T31")
        if key in added:
            raise WaveError(f"line {key[0]} of side {key[1]} carries two added elements")
        added[key] = statement
    if not added:
        raise WaveError("the perturbation adds no element")
    one_sided = sorted({line for line, _ in added if (line, "p") not in added or (line, "n") not in added})
    if one_sided:
        raise WaveError(f"lines {one_sided} carry added capacitance on one side only")
    return added


def measurement_deck(header, added, frequency=MEASURE_HZ):
    """An .ac deck that prints the capacitance of each added element as added_SIDELINE in farads."""
    deck = ["added capacitance of the calibration bench", f".include {header}",
            "vtopp TOPP 0 dc {vcm} ac 1", "vtopn TOPN 0 dc {vcm} ac 1"]
    for line, side in sorted(added):
        deck.append(f"vb{side}{line} B{side.upper()}{line} 0 0")
    deck += [added[key] for key in sorted(added)]
    deck += [".control", f"ac lin 1 {frequency:g} {frequency:g}"]
    for line, side in sorted(added):
        deck.append(f"let added_{side}{line} = imag(i(vb{side}{line})) / (2 * pi * {frequency:g})")
        deck.append(f"print added_{side}{line}")
    deck += [".endc", ".end"]
    return "\n".join(deck) + "\n"


def added_capacitance(figures, added):
    """{(line, side): farads} from the measurement deck's figures."""
    result = {}
    for line, side in added:
        value = figures.get(f"added_{side}{line}")
        if value is None:
            raise WaveError(f"no capacitance read for the element added to line {line} of side {side}")
        if not 0 < value < 1e-12:
            raise WaveError(f"the element added to line {line} of side {side} reads {value:g} F")
        result[(line, side)] = value
    return result


def perturbed_blocks(blocks, capacitance):
    """Blocks with the added capacitance on each line."""
    lines = {"p": blocks.line_cap_p.copy(), "n": blocks.line_cap_n.copy()}
    for (line, side), value in capacitance.items():
        lines[side][line] += value
    return replace(blocks, line_cap_p=lines["p"], line_cap_n=lines["n"])


def unit_capacitance(blocks):
    """Mean capacitance of one binary unit over both sides."""
    return (blocks.line_cap_p[model.BINARY].sum() + blocks.line_cap_n[model.BINARY].sum()) / 62


def unit_width(blocks):
    """Input-referred width in V of one binary unit, the code step within a level."""
    converter = model.Converter(blocks, noise=False)
    return float(converter.line_step[model.BINARY].sum() / 31 / converter.gain)


def expected_weights(blocks):
    """The model's own calibration with CAL_REPEATS = 1 and noise off, as the transistor ramp runs it."""
    return model.calibrated_weights(blocks, repeats=1, noise=False)


def holding_span(whole_of, span, step):
    """(how far down, how far up) a quantity may move before whole_of gives another value; None past span."""
    start = whole_of(0.0)
    reach = []
    for sign in (-1, 1):
        found = None
        for count in range(1, int(round(span / step)) + 1):
            if whole_of(sign * count * step) != start:
                found = count * step
                break
        reach.append(found)
    return tuple(reach)


def weight_margin(blocks, line, span=MARGIN_SPAN, step=MARGIN_STEP):
    """(units the line may lose, units it may gain) on both sides before its expected whole weight changes."""
    unit = unit_capacitance(blocks)

    def whole_of(units):
        moved = perturbed_blocks(blocks, {(line, side): units * unit for side in "pn"})
        return expected_weights(moved).whole[line]

    return holding_span(whole_of, span, step)


def offset_window(blocks, line, span=OFFSET_SPAN, step=OFFSET_STEP):
    """(volts below, volts above) the comparator offset of the block runs within which the line's weight holds."""
    def whole_of(shift):
        return expected_weights(replace(blocks, comparator_offset=blocks.comparator_offset + shift)).whole[line]

    return holding_span(whole_of, span, step)


def read_decisions(path):
    """(levels, binary codes) of every conversion in the controller's record."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise WaveError(f"cannot read {path}: {error}") from None
    levels, bits = [], []
    for line in lines:
        words = line.split()
        if len(words) != 3 or words[0] != "conversion" or not all(word.isdigit() for word in words[1:]):
            raise WaveError(f"{path}: unreadable line {line!r}")
        level, code = int(words[1]), int(words[2])
        if level >= LEVELS or code >= LEVELS:
            raise WaveError(f"{path}: level {level} and binary code {code} lie outside 0 to 31")
        levels.append(level)
        bits.append(code)
    if not levels:
        raise WaveError(f"{path}: no conversion")
    return np.array(levels), np.array(bits)


def matched_decisions(levels, bits, prefix, found):
    """The first len(found) decisions, checked against the codes that the outputs gave."""
    if len(levels) < len(found):
        raise WaveError(f"{len(levels)} recorded conversions, {len(found)} codes read")
    levels, bits = levels[:len(found)], bits[:len(found)]
    codes = model.output_codes(levels, bits, prefix)
    if not np.array_equal(codes, found):
        raise WaveError(f"the recorded decisions give codes {list(codes)}, the outputs read {list(found)}")
    return levels, bits


def transitions_crossed(levels, lines):
    """The lines whose transition, from level line to line + 1, the conversions pass over."""
    levels = np.asarray(levels, int)
    if len(levels) == 0:
        raise WaveError("no conversion to look for transitions in")
    return [line for line in lines if levels.min() <= line < levels.max()]


def step_error_max(inputs, codes, width):
    """Largest deviation, in codes, of the code step between consecutive conversions from their input step."""
    inputs, codes = np.asarray(inputs, float), np.asarray(codes, float)
    if len(inputs) < 2 or inputs.shape != codes.shape:
        raise WaveError(f"{len(inputs)} inputs and {len(codes)} codes give no steps")
    if not (width > 0 and np.isfinite(width)) or not np.all(np.isfinite(inputs)):
        raise WaveError(f"a code width of {width!r} V or an input that is not finite")
    return float(np.max(np.abs(np.diff(codes) - np.diff(inputs) / width)))


def element(line):
    return f"T{line + 1}"


def reach_text(value, span, scale=1.0, digits=2):
    return f"over {span * scale:g}" if value is None else f"{value * scale:.{digits}f}"


def main(folder, supply):
    folder = Path(folder).resolve()
    header, netlist = Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])
    try:
        blocks = model.checked_blocks(model_bench.block_runs(folder, header, netlist, supply))

        # added elements and their capacitance at this corner
        core = patched_core(folder)
        added = added_elements(CORE.read_text(), core.read_text())
        names = [f"added_{side}{line}" for line, side in sorted(added)]
        text = model_bench.run_text(folder, "added", measurement_deck(header, added))
        capacitance = added_capacitance(model_bench.read_figures(text, names, "added.log"), added)
    except (model_bench.BenchError, model.ModelError) as error:
        raise WaveError(str(error)) from None

    # weights that the added capacitance should give
    perturbed = perturbed_blocks(blocks, capacitance)
    unit = unit_capacitance(blocks)
    own = expected_weights(perturbed)
    lines = sorted({line for line, _ in added})
    narrow = []
    for line in lines:
        lower, upper = weight_margin(perturbed, line)
        below, above = offset_window(perturbed, line)
        shown = ", ".join(f"{capacitance[(line, side)] * 1e15:.3f} fF on side {side}" for side in "pn")
        print(f"{element(line)} (line {line}): {shown}, "
              f"{(capacitance[(line, 'p')] + capacitance[(line, 'n')]) / 2 / unit:.3f} unit added; "
              f"search inputs {own.inputs[line + 1][0]:.4f} and {own.inputs[line + 1][1]:.4f} units, "
              f"reading {own.sixteenths[line] / 16:.4f} units, whole weight {own.whole[line]}; "
              f"the weight holds for {reach_text(lower, MARGIN_SPAN)} unit less and "
              f"{reach_text(upper, MARGIN_SPAN)} unit more, and for {reach_text(below, OFFSET_SPAN, 1e3)} mV "
              f"less and {reach_text(above, OFFSET_SPAN, 1e3)} mV more comparator offset")
        if min(MARGIN_SPAN if reach is None else reach for reach in (lower, upper)) < MARGIN_LEAST:
            narrow.append(line)
    print(f"comparator offset of the block runs: {perturbed.comparator_offset * 1e3:.4f} mV")
    print("counterweight search inputs: " + " ".join(f"{value:.4f}" for value in own.inputs[0]) +
          f" units, W(CE) {own.ce_sixteenths / 16:.4f} units")
    if lines != sorted(INTENDED) or any(own.whole[line] != INTENDED[line] for line in lines):
        raise WaveError(f"the added capacitance gives whole weights {[own.whole[line] for line in lines]} on lines "
                        f"{lines}, not the {INTENDED} that it was sized for")
    if narrow:
        raise WaveError(f"the expected weights of lines {narrow} change within {MARGIN_LEAST} unit")
    sys.stdout.flush()

    before = model_bench.child_cpu()
    run_ramp(folder, core)
    print(f"deck ramp: {model_bench.child_cpu() - before:.1f} s of CPU")

    threshold = supply / 2
    needed = [*code_columns(), "v(cal_done)", "v(sample_ctl)", "v(vinp_src)", "v(vinn_src)"]
    inputs, found = conversions(read_table(folder / "ramp_waves.txt", needed), threshold)
    measured, prefix = read_weights(folder / "weights.txt")
    levels, bits = matched_decisions(*read_decisions(folder / "decisions.txt"), prefix, found)
    stored = whole_weights(prefix)

    # weights
    print("stored weights: " + " ".join(str(weight) for weight in stored))
    print("model weights: " + " ".join(str(weight) for weight in own.whole))
    print("stored readings, CE first, in 1/16 unit: " + " ".join(str(measured[k]) for k in range(ELEMENTS + 1)))
    print("model readings, CE first, in 1/16 unit: " + " ".join(str(value) for value in [own.ce_sixteenths,
                                                                                          *own.sixteenths]))
    for line in lines:
        print(f"{element(line)}: stored {stored[line]}, expected {own.whole[line]}")
    print(f"stored_weights_expected = {sum(stored[line] == own.whole[line] for line in lines)}")
    print(f"weights_differing = {sum(stored[line] != own.whole[line] for line in range(ELEMENTS))}")

    # codes against the model
    behavioural = model.convert_inputs(perturbed, inputs, prefix, noise=False)
    print("levels: " + " ".join(str(level) for level in levels))
    print("transistor codes: " + " ".join(str(code) for code in found))
    print("model codes: " + " ".join(str(code) for code in behavioural))
    print(f"code_error_max = {code_error_max(found, behavioural)}")
    print(f"transitions_crossed = {len(transitions_crossed(levels, lines))}")

    # the same decisions read with nominal and with stored weights
    width = unit_width(perturbed)
    nominal = model.output_codes(levels, bits, model.NOMINAL_PREFIX)
    print("codes with nominal weights: " + " ".join(str(code) for code in nominal))
    print(f"unit_mv = {width * 1e3:.5f}")
    print(f"step_error_nominal = {step_error_max(inputs, nominal, width):.3f}")
    print(f"step_error_stored = {step_error_max(inputs, found, width):.3f}")


if __name__ == "__main__":
    run_post(main, "calibration", sys.argv)
