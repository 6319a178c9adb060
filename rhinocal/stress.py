"""Terminal-pair voltages of the MOS devices in a run, each device against the rating of its family."""

import re
from pathlib import Path

import numpy as np

from .waves import WaveError

PAIRS = (("g", "d"), ("g", "s"), ("d", "s"), ("g", "b"), ("d", "b"), ("s", "b"))

# (model pattern, rating in volts, figure). A MOS model that matches no pattern stops the scan, so
# no device passes unjudged. The 1.8 V devices are held to 1.98 V, the top of the supply range.
# The kit's symbol library lists g5v0d10v5 as 5 V from gate and 10.5 V from drain to source
# ("XSCHEM Device symbols for the Google-Skywater SKY130 Process Design Kit (PDK)", section
# "Device list"); the 5 V gate rating is applied to every pair of those devices.
RATINGS = (
    (r"sky130_fd_pr__[np]fet_01v8(_lvt|_hvt)?", 1.98, "device_v_max"),
    (r"sky130_fd_pr__[np]fet_g5v0d10v5", 5.0, "device_v_max_thick"),
)

REPORTED = 8

# a node counts as beyond a rail once it is this far outside; VDDA itself moves by about a millivolt
RAIL_MARGIN = 0.01


def rating(model):
    for pattern, volts, _ in RATINGS:
        if re.fullmatch(pattern, model):
            return volts
    raise WaveError(f"no voltage rating for the MOS model {model}")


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


def stressed_devices(circuits, top, cells):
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
                rating(model)
                found.append((prefix + name, model, dict(zip("dgsb", resolved))))

    walk(top, "", {}, False)
    if not found:
        raise WaveError(f"no MOS device found in {', '.join(cells)}")
    return found


def excursions(time, values, level):
    """(start, duration) of each interval in which values exceed level, crossings placed by linear interpolation."""
    values = np.asarray(values, float)
    above = values > level
    if not above.any():
        return []

    def crossing(index):
        first, second = values[index], values[index + 1]
        return time[index] + (level - first) / (second - first) * (time[index + 1] - time[index])

    starts = [crossing(index) for index in np.nonzero(~above[:-1] & above[1:])[0]]
    stops = [crossing(index) for index in np.nonzero(above[:-1] & ~above[1:])[0]]
    if above[0]:
        starts.insert(0, time[0])
    if above[-1]:
        stops.append(time[-1])
    return [(float(start), float(stop - start)) for start, stop in zip(starts, stops)]


def pair_voltages(columns, devices):
    """(path, rating, pair, |voltage| over time) for every pair of every device."""
    missing = sorted({node for _, _, nodes in devices for node in nodes.values()
                      if node != "0" and node not in columns})
    if missing:
        raise WaveError(f"nodes not saved: {' '.join(missing[:8])}{' ...' if len(missing) > 8 else ''}")
    zero = np.zeros_like(columns["time"])
    for path, model, nodes in devices:
        volts = rating(model)
        for first, second in PAIRS:
            gap = np.abs(columns.get(nodes[first], zero) - columns.get(nodes[second], zero))
            yield path, volts, first + second, gap


def device_stress(columns, devices):
    """({rating: (largest pair voltage, device, pair, time)}, pairs beyond their rating).

    Each pair beyond its rating is (peak, device, pair, time of the peak, its excursions above the
    rating), largest peak first.
    """
    time = columns["time"]
    worst, beyond = {}, []
    for path, volts, pair, gap in pair_voltages(columns, devices):
        index = int(np.argmax(gap))
        peak = float(gap[index])
        if peak > worst.get(volts, (-1.0,))[0]:
            worst[volts] = (peak, path, pair, float(time[index]))
        if peak > volts:
            beyond.append((peak, path, pair, float(time[index]), excursions(time, gap, volts)))
    beyond.sort(key=lambda item: -item[0])
    return worst, beyond


def rail_excess(columns, node, supply):
    """How far a node lies above the supply or below ground over time, negative while it is between them.

    The supply is VDDA for every node, so a node on VCCD reads as beyond it wherever VCCD is above VDDA.
    """
    if node == "0":
        return np.full_like(columns["time"], -np.inf)
    return np.maximum(columns[node] - columns[supply], -columns[node])


def beyond_rails(columns, nodes, supply, margin=RAIL_MARGIN):
    """(node, largest excess, time of it, excursions more than margin beyond a rail) of each of the nodes that
    goes further than margin beyond a rail, largest excess first."""
    time = columns["time"]
    found = []
    for node in sorted(set(nodes) - {"0", supply}):
        excess = rail_excess(columns, node, supply)
        index = int(np.argmax(excess))
        if excess[index] > margin:
            found.append((node, float(excess[index]), float(time[index]), excursions(time, excess, margin)))
    found.sort(key=lambda item: -item[1])
    return found


def netlist_text(folder):
    parts = []
    for name in ("cells.spice", "run.sp"):
        try:
            parts.append((Path(folder) / name).read_text())
        except OSError as error:
            raise WaveError(f"cannot read {Path(folder) / name}: {error}") from None
    return "\n".join(parts)


def report(columns, folder, cells, supply="vdda"):
    """Prints the largest pair voltage of each rating present, the pairs beyond their rating, the nodes beyond
    the rails and the supply's range."""
    devices = stressed_devices(*parse_netlist(netlist_text(folder)), cells)
    worst, beyond = device_stress(columns, devices)
    nodes = {path: terminals for path, _, terminals in devices}
    time = columns["time"]
    for _, volts, name in RATINGS:
        if volts in worst:
            value, device, pair, moment = worst[volts]
            print(f"{name} = {value:.4f}")
            print(f"{name} set by {device} ({pair[0]} to {pair[1]}) at {moment * 1e6:.4f} us, rated {volts:g} V")
    if supply not in columns:
        raise WaveError(f"no vector {supply}")

    # pairs beyond their rating, and the terminals that were beyond a rail at the peak
    inside, culprits = 0, set()
    for number, (peak, device, pair, moment, spans) in enumerate(beyond):
        terminals = [nodes[device][terminal] for terminal in pair]
        outside = {node: float(np.interp(moment, time, rail_excess(columns, node, supply))) for node in terminals}
        culprits |= {node for node, excess in outside.items() if excess > RAIL_MARGIN}
        inside += max(outside.values()) <= RAIL_MARGIN
        if number >= REPORTED:
            continue
        levels = ", ".join(f"{terminal} {np.interp(moment, time, columns[node]) if node != '0' else 0.0:.3f} V"
                           for terminal, node in zip(pair, terminals))
        longest = max(duration for _, duration in spans)
        total = sum(duration for _, duration in spans)
        print(f"beyond its rating: {device} {pair[0]} to {pair[1]}, {peak:.4f} V at {moment * 1e6:.4f} us ({levels}), "
              f"{len(spans)} excursions, longest {longest * 1e9:.3f} ns, {total * 1e9:.3f} ns in all")
    if beyond:
        print(f"beyond its rating: {len(beyond)} pairs, {inside} of them with both terminals within "
              f"{RAIL_MARGIN * 1e3:g} mV of the rails at their peak")

    # nodes that took a pair beyond its rating by leaving the rails
    for node, excess, moment, spans in beyond_rails(columns, culprits, supply)[:REPORTED]:
        side = "above VDDA" if np.interp(moment, time, columns[node]) > 0 else "below VSSA"
        longest = max(duration for _, duration in spans)
        total = sum(duration for _, duration in spans)
        print(f"beyond the rails: {node} {excess:.4f} V {side} at {moment * 1e6:.4f} us, {len(spans)} excursions past "
              f"{RAIL_MARGIN * 1e3:g} mV, longest {longest * 1e9:.3f} ns, {total * 1e9:.3f} ns in all")

    level = RATINGS[0][1]
    line = f"{supply} from {columns[supply].min():.4f} to {columns[supply].max():.4f} V"
    spans = excursions(time, columns[supply], level)
    if spans:
        line += (f", above {level:g} V in {len(spans)} excursions, longest {max(d for _, d in spans) * 1e9:.3f} ns, "
                 f"{sum(d for _, d in spans) * 1e9:.3f} ns in all")
    print(line)
