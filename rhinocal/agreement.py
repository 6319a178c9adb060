"""The model with noise off against the typical transistor ramp, on the weights that the controller stored."""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import model, model_bench
from .ramp_fit import conversions
from .waves import WaveError, code_columns, read_table, run_post

ROOT = Path(__file__).resolve().parent.parent
CORE = ROOT / "spice" / "adc_core.spice"
ELEMENTS = 31


def ramp_deck(header, netlist, core=None):
    """The ramp bench's deck with the corner's header and cells, and its includes made absolute.

    core, when given, takes the place of spice/adc_core.spice.
    """
    lines = (ROOT / "benches" / "ramp.sp").read_text().splitlines()
    body = []
    replaced = False
    for line in lines[1:]:
        found = re.match(r"\.include\s+(\S+)\s*$", line, re.IGNORECASE)
        if found:
            path = (ROOT / "benches" / found.group(1)).resolve()
            if core is not None and path == CORE:
                path, replaced = Path(core).resolve(), True
            line = f".include {path}"
        body.append(line.replace("$ROOT", str(ROOT)))
    if core is not None and not replaced:
        raise WaveError("benches/ramp.sp does not include spice/adc_core.spice")

    # the corner's parameters come last, as signoff puts them, so they outrank the deck's defaults
    corner = [line for line in Path(header).read_text().splitlines() if line.lower().startswith(".param")]
    if not body or body[-1].strip().lower() != ".end":
        raise WaveError("benches/ramp.sp does not end with .end")
    return "\n".join([lines[0], f".include {header}", f".include {netlist}", *body[:-1], *corner, ".end"]) + "\n"


def run_ramp(folder, core=None):
    """Simulate the ramp deck in folder; the controller leaves weights.txt and decisions.txt there."""
    (folder / "ramp.sp").write_text(ramp_deck(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], core))
    environment = model_bench.spice_environment(folder)
    with open(folder / "ramp.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "ramp.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                env=environment)
    text = (folder / "ramp.log").read_text(errors="replace")
    if result.returncode != 0 or re.search(r"^\s*error", text, re.IGNORECASE | re.MULTILINE):
        raise WaveError(f"the ramp deck failed (exit {result.returncode}), see {folder / 'ramp.log'}")


def read_weights(path):
    """(measured weights in 1/16 unit by element, CE as 0, and the 31 prefix sums) from the controller's record."""
    measured, prefix = {}, {}
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise WaveError(f"cannot read {path}: {error}") from None
    for line in lines:
        words = line.split()
        if len(words) != 3 or words[0] not in ("weight", "prefix") or not all(w.isdigit() for w in words[1:]):
            raise WaveError(f"{path}: unreadable line {line!r}")
        table = measured if words[0] == "weight" else prefix
        table[int(words[1])] = int(words[2])
    if sorted(measured) != list(range(ELEMENTS + 1)):
        raise WaveError(f"{path}: weights of elements {sorted(measured)}, not CE and T1 to T31")
    if sorted(prefix) != list(range(1, ELEMENTS + 1)):
        raise WaveError(f"{path}: prefix sums {sorted(prefix)}, not 1 to 31")
    return measured, [prefix[k] for k in range(1, ELEMENTS + 1)]


def code_error_max(transistor, behavioural):
    """Largest absolute difference between two code sequences of equal length."""
    transistor, behavioural = np.asarray(transistor, int), np.asarray(behavioural, int)
    if len(transistor) == 0 or transistor.shape != behavioural.shape:
        raise WaveError(f"{len(transistor)} transistor codes against {len(behavioural)} from the model")
    return int(np.max(np.abs(transistor - behavioural)))


def whole_weights(prefix):
    """Whole-unit element weights from prefix sums."""
    return list(np.diff([0, *prefix]))


def near_step(value, excuse):
    """Whether a search input in units lies within excuse of a half-unit step."""
    return abs(value * 2 - round(value * 2)) / 2 <= excuse


def weight_differences(own, stored, inputs, excuse=0.05):
    """(elements whose whole weights differ, those of them excused).

    inputs holds each measurement's unrounded input in units, CE first. With silent
    devices a search is a plain floor to the half-unit grid, so an element is excused
    when one of its own inputs, or one of CE's, lies within excuse of a step.
    """
    if not len(own) == len(stored) == len(inputs) - 1:
        raise WaveError(f"{len(own)}, {len(stored)} and {len(inputs) - 1} weights cannot be compared")
    counterweight = any(near_step(value, excuse) for value in inputs[0])
    differing = [k for k in range(len(own)) if own[k] != stored[k]]
    excused = [k for k in differing if counterweight or any(near_step(value, excuse) for value in inputs[k + 1])]
    return differing, excused


def main(folder, supply):
    folder = Path(folder).resolve()
    try:
        blocks = model_bench.block_runs(folder, Path(os.environ["SIGNOFF_HEADER"]),
                                        Path(os.environ["SIGNOFF_NETLIST"]), supply)
    except model_bench.BenchError as error:
        raise WaveError(str(error)) from None
    run_ramp(folder)

    threshold = supply / 2
    needed = [*code_columns(), "v(cal_done)", "v(sample_ctl)", "v(vinp_src)", "v(vinn_src)"]
    inputs, found = conversions(read_table(folder / "ramp_waves.txt", needed), threshold)
    measured, prefix = read_weights(folder / "weights.txt")

    behavioural = model.convert_inputs(blocks, inputs, prefix, noise=False)
    print("transistor codes: " + " ".join(str(code) for code in found))
    print("model codes: " + " ".join(str(code) for code in behavioural))
    print(f"code_error_max = {code_error_max(found, behavioural)}")

    own = model.calibrated_weights(blocks, repeats=1, noise=False)
    differing, excused = weight_differences(own.whole, whole_weights(prefix), own.inputs)
    print("stored weights: " + " ".join(str(w) for w in whole_weights(prefix)))
    print("model weights: " + " ".join(str(w) for w in own.whole))
    print(f"weights_differing = {len(differing)}")
    print(f"weights_differing_unexcused = {len(differing) - len(excused)}")


if __name__ == "__main__":
    run_post(main, "agreement", sys.argv)
