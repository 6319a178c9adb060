"""Synthetic wrdata tables of the converter's outputs, with known codes and sampling instants."""

import numpy as np

SUPPLY = 1.8
CYCLE = 62.5e-9


def table(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    with open(path, "w") as stream:
        stream.write(" ".join(names) + "\n")
        np.savetxt(stream, rows, fmt="%.9e")


def write_raw(path, columns):
    """An ngspice binary raw file of real vectors, time first."""
    names = list(columns)
    rows = np.column_stack([np.asarray(columns[name], float) for name in names])
    header = ["Title: synthetic", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {rows.shape[0]}", "Variables:"]
    header += [f"\t{index}\t{name}\t{'time' if name == 'time' else 'voltage'}" for index, name in enumerate(names)]
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + rows.astype("<f8").tobytes())


def converter_waves(path, found, inputs, cal_done_at=2e-6, first_valid=3e-6, extra=None):
    """One VALID pulse a microsecond, DOUT held from each pulse, SAMPLE falling 10.5 cycles before each pulse."""
    time = np.arange(0, first_valid + len(found) * 1e-6 + 1e-6, 1e-9)
    valid = np.zeros_like(time)
    sample = np.zeros_like(time)
    bits = np.zeros((10, len(time)))
    vinp = np.full_like(time, 0.9)
    vinn = np.full_like(time, 0.9)
    for index, (code, value) in enumerate(zip(found, inputs)):
        start = first_valid + index * 1e-6
        valid[(time >= start) & (time < start + CYCLE)] = SUPPLY
        falls = start - 10.5 * CYCLE
        sample[(time >= falls - 5.5 * CYCLE) & (time < falls)] = SUPPLY
        window = time >= start
        for bit in range(10):
            bits[bit][window] = SUPPLY * ((code >> bit) & 1)
        held = (time >= falls - 300e-9) & (time < falls + 300e-9)
        vinp[held], vinn[held] = 0.9 + value / 2, 0.9 - value / 2
    columns = {"time": time, "v(valid)": valid, "v(sample_ctl)": sample, "v(vinp_src)": vinp, "v(vinn_src)": vinn,
               "v(cal_done)": SUPPLY * (time > cal_done_at), "v(en)": SUPPLY * (time > 1e-6)}
    columns |= {f"v(dout{bit})": bits[bit] for bit in range(10)}
    columns |= extra or {}
    table(path, columns)
    return columns
