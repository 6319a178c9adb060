"""Block runs of the model bench at one corner and mismatch sample, then the model on their results."""

import json
import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

from .offset import OffsetError, offset, read_trials
from .sampling import harmonics
from .waves import WaveError, edges, read_raw

ROOT = Path(__file__).resolve().parents[1]
TEMPLATES = ROOT / "benches" / "model"
LINES = 38

# sampler record of benches/model/sampling.sp
SAMPLER_CYCLES = 4
SAMPLER_SAMPLES = 9
SAMPLER_ORDERS = 3
HOLD_READ_S = 30e-9

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(.*?)\s*$")
FAILURE_LINE = re.compile(r"^\s*error\b|timestep too small|simulation\(s\) aborted", re.IGNORECASE)


class BenchError(Exception):
    pass


def render(template, header, netlist):
    """Deck text with the run's header and cell netlist in place of $SIGNOFF_HEADER and $SIGNOFF_NETLIST."""
    for token in ("$SIGNOFF_HEADER", "$SIGNOFF_NETLIST"):
        if token not in template:
            raise BenchError(f"template has no {token}")
    return template.replace("$SIGNOFF_HEADER", str(header)).replace("$SIGNOFF_NETLIST", str(netlist))


def at_trip(text, trip):
    """Deck text with the comparator's trip input in V in place of $COMPARATOR_TRIP."""
    if "$COMPARATOR_TRIP" not in text:
        raise BenchError("template has no $COMPARATOR_TRIP")
    if not math.isfinite(trip):
        raise BenchError(f"comparator trip of {trip} V")
    return text.replace("$COMPARATOR_TRIP", f"{trip:.9g}")


def check_log(text, source="log"):
    """Raises on the first line in which ngspice reports an error or an aborted analysis."""
    for number, line in enumerate(text.splitlines(), 1):
        if FAILURE_LINE.search(line):
            raise BenchError(f"{source}:{number}: {line.strip()}")


def read_figures(text, names, source="log"):
    """{name: value} for exactly the names asked, each printed once as 'name = number'."""
    check_log(text, source)
    wanted = set(names)
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        match = FIGURE_LINE.match(line)
        if not match or match.group(1) not in wanted:
            continue
        name, field = match.groups()
        if name in found:
            raise BenchError(f"{source}:{number}: {name} printed twice")
        if not re.fullmatch(NUMBER, field):
            raise BenchError(f"{source}:{number}: unreadable value of {name}: '{field}'")
        value = float(field)
        if not math.isfinite(value):
            raise BenchError(f"{source}:{number}: {name} is not finite")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        shown = ", ".join(missing[:6]) + (" ..." if len(missing) > 6 else "")
        raise BenchError(f"{source}: no value of {shown}")
    return found


def top_plates(figures):
    """Line capacitances and the rest of each top plate, in farads, from the top_plates deck's figures."""
    result = {}
    for side in "pn":
        lines = [figures[f"line_{side}{line}"] for line in range(LINES)]
        for line, value in enumerate(lines):
            if not 0 < value < 1e-9:
                raise BenchError(f"line {line} of side {side} reads {value:g} F, not a capacitance of the array")
        parasitic = figures[f"top_{side}"] - sum(lines)
        if not 0 < parasitic < sum(lines):
            raise BenchError(f"top plate {side}: {figures[f'top_{side}']:g} F in all against {sum(lines):g} F of lines")
        result[f"line_cap_{side}"] = lines
        result[f"top_parasitic_{side}"] = parasitic
    return result


def comparator_offset(path):
    """Offset in V as the model adds it to VP - VN before a decision, from the search's trials."""
    try:
        trip = offset(*read_trials(path))[0]
    except OffsetError as error:
        raise BenchError(f"offset: {error}") from None

    # the search finds the input INP - INN at which the decision turns, so the model's offset is its negative
    return -trip


def comparator_noise(figures):
    """Input-referred noise in V rms from the noise deck's figures in mV."""
    value = figures["noise_mv"] * 1e-3
    if not value > 0:
        raise BenchError(f"comparator noise of {value:g} V rms")
    return value


def held_samples(columns, threshold, count=SAMPLER_SAMPLES, delay=HOLD_READ_S):
    """(held differentials, source differentials at the sampling edges), one each a conversion."""
    for name in ("time", "topp", "topn", "sample", "vinp_src", "vinn_src"):
        if name not in columns:
            raise BenchError(f"sampler record has no vector {name}")
    time_s = columns["time"]
    falls = edges(time_s, columns["sample"], threshold, rising=False)
    if len(falls) != count:
        raise BenchError(f"{len(falls)} sampling edges, {count} expected")
    reads = falls + delay
    if reads[-1] > time_s[-1]:
        raise BenchError(f"the record ends at {time_s[-1]:.4g} s, before the last held value at {reads[-1]:.4g} s")
    held = np.interp(reads, time_s, columns["topp"] - columns["topn"])
    source = np.interp(falls, time_s, columns["vinp_src"] - columns["vinn_src"])
    return held, source


def sampler(held, source, cycles=SAMPLER_CYCLES, orders=SAMPLER_ORDERS):
    """(gain, third harmonic in dBc, source amplitude in V) of a coherent held record."""
    try:
        amplitudes = harmonics(held, cycles, orders)
        source_amplitude = harmonics(source, cycles, orders)[0]
    except WaveError as error:
        raise BenchError(f"sampler record: {error}") from None
    return amplitudes[0] / source_amplitude, 20 * math.log10(amplitudes[2] / amplitudes[0]), source_amplitude


def corner_value(name):
    field = os.environ.get(name, "")
    try:
        value = float(field)
    except ValueError:
        raise BenchError(f"{name} is '{field}', not a number") from None
    if not math.isfinite(value):
        raise BenchError(f"{name} is not finite")
    return value


def child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


# the settings that signoff gives its own decks, which a command bench must set itself
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""


def spice_environment(folder):
    """Environment for ngspice in folder, whose .spiceinit carries signoff's deck settings."""
    (folder / ".spiceinit").write_text(SPICEINIT)
    return dict(os.environ, HOME=str(folder))


def run_deck(folder, name, header, netlist, trip=None):
    """Writes and runs one deck of benches/model in the run folder, at the comparator's trip input if given."""
    text = render((TEMPLATES / f"{name}.sp").read_text(), header, netlist)
    return run_text(folder, name, text if trip is None else at_trip(text, trip))


def run_text(folder, name, text):
    """Writes the deck text as name.sp in the run folder and runs it; its log text."""
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(text)
    log.unlink(missing_ok=True)
    before = child_cpu()
    process = subprocess.run(["ngspice", "-b", deck.name, "-o", log.name], cwd=folder, env=spice_environment(folder),
                             stdout=subprocess.DEVNULL, stderr=subprocess.PIPE, text=True)
    print(f"deck {name}: {child_cpu() - before:.1f} s of CPU")
    if process.returncode != 0:
        raise BenchError(f"ngspice stopped on {deck.name} with exit {process.returncode}: {process.stderr.strip()[-400:]}")
    try:
        text = log.read_text(errors="replace")
    except OSError as error:
        raise BenchError(f"cannot read {log}: {error}") from None
    check_log(text, log.name)
    return text


def block_runs(folder, header, netlist, supply):
    for stale in ("offset_trials.txt", "sampling.raw", "blocks.json", "calibration_range.txt"):
        (folder / stale).unlink(missing_ok=True)

    blocks = {}
    names = [f"top_{side}" for side in "pn"] + [f"line_{side}{line}" for side in "pn" for line in range(LINES)]
    blocks.update(top_plates(read_figures(run_deck(folder, "top_plates", header, netlist), names, "top_plates.log")))

    run_deck(folder, "offset", header, netlist)
    blocks["comparator_offset"] = comparator_offset(folder / "offset_trials.txt")

    # the noise is taken at the trip point, where the preamplifier is balanced whatever the offset
    noise_log = run_deck(folder, "noise", header, netlist, trip=-blocks["comparator_offset"])
    blocks["comparator_noise"] = comparator_noise(read_figures(noise_log, ["noise_mv"], "noise.log"))

    run_deck(folder, "sampling", header, netlist)
    try:
        columns = read_raw(folder / "sampling.raw")
    except WaveError as error:
        raise BenchError(str(error)) from None
    gain, hd3, amplitude = sampler(*held_samples(columns, supply / 2))
    blocks.update(sampler_gain=gain, sampler_hd3_dbc=hd3, sampler_amplitude=amplitude)

    blocks.update(vref=corner_value("SIGNOFF_VREF"), vcm=corner_value("SIGNOFF_VCM"),
                  temperature_c=corner_value("SIGNOFF_TEMP"))
    return blocks


def main(argv):
    if len(argv) != 2:
        sys.exit("usage: python3 -m rhinocal.model_bench RUN_FOLDER")
    folder = Path(argv[1]).resolve()
    try:
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
    except KeyError as error:
        sys.exit(f"model_bench: {error.args[0]} is not set")
    seed = os.environ.get("SIGNOFF_SEED", "")
    try:
        blocks = block_runs(folder, header, netlist, corner_value("SIGNOFF_VCCD"))
    except (BenchError, OSError) as error:
        sys.exit(f"model_bench: {error}")
    (folder / "blocks.json").write_text(json.dumps(blocks, indent=1) + "\n")

    print(f"top_parasitic_p_ff = {blocks['top_parasitic_p'] * 1e15:.2f}")
    print(f"top_parasitic_n_ff = {blocks['top_parasitic_n'] * 1e15:.2f}")
    print(f"array_p_pf = {sum(blocks['line_cap_p']) * 1e12:.4f}")
    print(f"array_n_pf = {sum(blocks['line_cap_n']) * 1e12:.4f}")
    print(f"comparator_trip_mv = {-blocks['comparator_offset'] * 1e3:.4f}")
    print(f"comparator_noise_mv = {blocks['comparator_noise'] * 1e3:.4f}")
    print(f"sampler_gain = {blocks['sampler_gain']:.6f}")
    print(f"sampler_hd3_dbc = {blocks['sampler_hd3_dbc']:.2f}")
    sys.stdout.flush()

    # the typical corner without samples has no mismatch seed, and the model's noise takes 0 there
    model = subprocess.run([sys.executable, "-m", "rhinocal.model", str(folder / "blocks.json"),
                            "--seed", seed or "0", "--curves", str(folder / "curves")], cwd=ROOT)
    if model.returncode != 0:
        sys.exit(f"model_bench: the model stopped with exit {model.returncode}")

    # the same blocks with element errors of growing size
    cases = subprocess.run([sys.executable, "-m", "rhinocal.calibration_range", str(folder / "blocks.json"),
                            "--seed", seed or "0", "--table", str(folder / "calibration_range.txt")], cwd=ROOT)
    if cases.returncode != 0:
        sys.exit(f"model_bench: the calibration range stopped with exit {cases.returncode}")


if __name__ == "__main__":
    main(sys.argv)
