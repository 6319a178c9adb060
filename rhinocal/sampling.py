"""Sampler figures from the sampling bench: hold droop, held-sample harmonics, gain and device voltages."""

import re
import sys
from pathlib import Path

import numpy as np

from .waves import WaveError, edges, run_post

CYCLES = 8
SAMPLES = 17
STRESSED_CELLS = ("bootstrap_switch", "cm_switch")
PAIRS = (("g", "d"), ("g", "s"), ("d", "s"), ("g", "b"), ("d", "b"), ("s", "b"))

# one LSB of the held differential, 2.4 V x C_U/(C_DAC + C_P) at the 5% bound of C_P
LSB_V = 2.28e-3

# the droop window opens this long after SAMPLE falls at the switches, once the boot nodes have
# discharged; the sampling edge itself belongs to the gain and harmonics, not to the droop
GUARD_S = 2e-9


def read_raw(path):
    """Vectors of an ngspice binary raw file by lower-case name, with v( ) taken off."""
    try:
        data = Path(path).read_bytes()
    except OSError as error:
        raise WaveError(f"cannot read {path}: {error}") from None
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise WaveError(f"{path}: not a binary raw file")
    header = data[:marker].decode("ascii", "replace").splitlines()
    try:
        variables = int(next(line for line in header if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in header if line.startswith("No. Points:")).split(":")[1])
        start = header.index("Variables:") + 1
    except (StopIteration, ValueError):
        raise WaveError(f"{path}: header without variables or points") from None
    if any(line.startswith("Flags:") and "complex" in line for line in header):
        raise WaveError(f"{path}: complex data, a transient was expected")
    rows = [line.split() for line in header[start:start + variables]]
    if len(rows) != variables or any(len(row) < 2 for row in rows):
        raise WaveError(f"{path}: {len(rows)} variable lines for {variables} variables")
    names = [row[1].lower() for row in rows]
    body = data[marker + len(b"Binary:\n"):]
    if len(body) < 8 * variables * points or points < 2:
        raise WaveError(f"{path}: {len(body)} bytes hold fewer than {points} points of {variables} vectors")
    values = np.frombuffer(body, dtype="<f8", count=variables * points).reshape(points, variables)
    if not np.all(np.isfinite(values)):
        raise WaveError(f"{path}: a value is not finite")
    columns = {}
    for index, name in enumerate(names):
        match = re.fullmatch(r"v\((.*)\)", name)
        columns[match.group(1) if match else name] = values[:, index]
    if "time" not in columns or np.any(np.diff(columns["time"]) <= 0):
        raise WaveError(f"{path}: no time vector, or time does not run forwards")
    return columns


def parse_netlist(text):
    """({subcircuit: (ports, instances)}, top-level instances); an instance is (name, nets, model)."""
    lines = []
    for raw in text.lower().splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    circuits, top, current = {}, [], None
    for line in lines:
        line = re.sub(r"\s*=\s*", "=", re.sub(r"'[^']*'|\{[^}]*\}", "x", line))
        words = [word for word in line.split() if "=" not in word]
        if not words:
            continue
        if words[0] == ".subckt":
            current = words[1]
            circuits[current] = (words[2:], [])
        elif words[0] == ".ends":
            current = None
        elif words[0][0] == "x" and len(words) > 2:
            instance = (words[0], words[1:-1], words[-1])
            (circuits[current][1] if current else top).append(instance)
    return circuits, top


def stressed_devices(circuits, top, cells=STRESSED_CELLS):
    """(path, model, {d, g, s, b: node}) of every MOS device inside an instance of the named cells."""
    found = []

    def walk(instances, prefix, netmap, inside):
        for name, nets, model in instances:
            resolved = [netmap.get(net, net if net == "0" else prefix + net) for net in nets]
            if model in circuits:
                ports, children = circuits[model]
                if len(ports) != len(nets):
                    raise WaveError(f"{prefix}{name}: {len(nets)} nets for the {len(ports)} ports of {model}")
                walk(children, f"{prefix}{name}.", dict(zip(ports, resolved)), inside or model in cells)
            elif inside and re.search(r"[np]fet", model):
                if len(nets) != 4:
                    raise WaveError(f"{prefix}{name}: {len(nets)} terminals on a MOS device")
                found.append((prefix + name, model, dict(zip("dgsb", resolved))))

    walk(top, "", {}, False)
    return found


def device_stress(columns, devices):
    """(largest terminal-pair voltage, device, pair, time) over the run."""
    if not devices:
        raise WaveError("no MOS device found in the stressed cells")
    missing = sorted({node for _, _, nodes in devices for node in nodes.values()
                      if node != "0" and node not in columns})
    if missing:
        raise WaveError(f"nodes not saved: {' '.join(missing[:8])}{' ...' if len(missing) > 8 else ''}")
    zero = np.zeros_like(columns["time"])
    worst = (-1.0, "", "", 0.0)
    for path, _, nodes in devices:
        for first, second in PAIRS:
            gap = np.abs(columns.get(nodes[first], zero) - columns.get(nodes[second], zero))
            index = int(np.argmax(gap))
            if gap[index] > worst[0]:
                worst = (float(gap[index]), path, first + second, float(columns["time"][index]))
    return worst


def held_values(time, differential, sample, strobe, threshold, start=0.0, guard=GUARD_S):
    """(falls, value at each first strobe, largest movement in each hold) for conversions after start."""
    falls = edges(time, sample, threshold, rising=False)
    strobes = edges(time, strobe, threshold)
    used, held, droop = [], [], []
    falls = falls[falls > start]
    for index, fall in enumerate(falls):
        later = strobes[strobes > fall + guard]
        if len(later) == 0:
            break
        if index + 1 < len(falls) and later[0] > falls[index + 1]:
            raise WaveError(f"no strobe between the sampling edges at {fall:.4g} s and {falls[index + 1]:.4g} s")
        window = (time > fall + guard) & (time < later[0])
        if np.count_nonzero(window) < 2:
            raise WaveError(f"no time points between the sampling edge at {fall:.4g} s and the strobe")
        opened = float(np.interp(fall + guard, time, differential))
        value = float(np.interp(later[0], time, differential))
        moved = np.append(differential[window], value) - opened
        used.append(float(fall))
        held.append(value)
        droop.append(float(np.max(np.abs(moved))))
    return np.array(used), np.array(held), np.array(droop)


def harmonics(samples, cycles, orders=5):
    """Amplitudes of harmonics 1 to orders of a coherent record, by least squares with DC."""
    samples = np.asarray(samples, float)
    count = len(samples)
    if not np.all(np.isfinite(samples)):
        raise WaveError("a held sample is not finite")
    if count < 2 * orders + 2 or np.gcd(cycles, count) != 1 or not 0 < cycles < count / 2:
        raise WaveError(f"{cycles} cycles in {count} samples cannot be fitted coherently")
    bins = {(order * cycles) % count for order in range(1, orders + 1)}
    bins |= {(-order * cycles) % count for order in range(1, orders + 1)}
    if len(bins) < 2 * orders:
        raise WaveError(f"harmonics of {cycles} cycles in {count} samples fold onto each other")
    phase = 2 * np.pi * cycles * np.arange(count) / count
    basis = [np.ones(count)]
    for order in range(1, orders + 1):
        basis += [np.cos(order * phase), np.sin(order * phase)]
    solution = np.linalg.lstsq(np.column_stack(basis), samples, rcond=None)[0]
    amplitudes = np.hypot(solution[1::2], solution[2::2])
    if amplitudes[0] <= 1e-9 * max(1.0, np.max(np.abs(samples))):
        raise WaveError("no signal at the fundamental")
    return amplitudes


def netlist_text(folder):
    parts = []
    for name in ("cells.spice", "run.sp"):
        try:
            parts.append((folder / name).read_text())
        except OSError as error:
            raise WaveError(f"cannot read {folder / name}: {error}") from None
    return "\n".join(parts)


def main(folder, supply):
    folder = Path(folder)
    columns = read_raw(folder / "sampling.raw")
    for name in ("topp", "topn", "sample", "strobe", "cm_en", "vinp_src", "vinn_src"):
        if name not in columns:
            raise WaveError(f"sampling.raw: no vector {name}")
    threshold = supply / 2
    time = columns["time"]

    # the held record starts after the calibration tie of conversion 0
    ties = edges(time, columns["cm_en"], threshold, rising=False)
    if len(ties) == 0:
        raise WaveError("CM_EN never fell, so the calibration tie is missing")
    differential = columns["topp"] - columns["topn"]
    falls, held, droop = held_values(time, differential, columns["sample"], columns["strobe"], threshold, ties[0])
    if len(held) < SAMPLES:
        raise WaveError(f"{len(held)} held samples, {SAMPLES} needed")
    falls, held, droop = falls[:SAMPLES], held[:SAMPLES], droop[:SAMPLES]
    source = np.interp(falls, time, columns["vinp_src"] - columns["vinn_src"])

    amplitudes = harmonics(held, CYCLES)
    source_amplitude = harmonics(source, CYCLES)[0]
    value, device, pair, moment = device_stress(columns, stressed_devices(*parse_netlist(netlist_text(folder))))

    print(f"held samples: {len(held)}, first sampling edge at {falls[0] * 1e6:.4f} us")
    print(f"hold_droop_lsb = {droop.max() / LSB_V:.4f}")
    print(f"hd2_dbc = {20 * np.log10(amplitudes[1] / amplitudes[0]):.2f}")
    print(f"hd3_dbc = {20 * np.log10(amplitudes[2] / amplitudes[0]):.2f}")
    print(f"held_amplitude_v = {amplitudes[0]:.5f}")
    print(f"gain = {amplitudes[0] / source_amplitude:.5f}")
    print(f"device_v_max = {value:.4f}")
    print(f"device_v_max set by {device} ({pair[0]} to {pair[1]}) at {moment * 1e6:.4f} us")


if __name__ == "__main__":
    run_post(main, "sampling", sys.argv)
