import numpy as np
import pytest

from rhinocal import sampling
from rhinocal.sampling import (LSB_V, WaveError, device_stress, harmonics, held_values, parse_netlist, read_raw,
                               stressed_devices)



def write_raw(path, columns):
    names = list(columns)
    rows = np.column_stack([np.asarray(columns[name], float) for name in names])
    header = ["Title: synthetic", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {rows.shape[0]}", "Variables:"]
    header += [f"\t{index}\t{name}\t{'time' if name == 'time' else 'voltage'}" for index, name in enumerate(names)]
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + rows.astype("<f8").tobytes())


def coherent(level_db, sign=1, count=17, cycles=8, amplitude=1.07):
    phase = 2 * np.pi * cycles * np.arange(count) / count + 0.4
    third = sign * amplitude * 10 ** (level_db / 20)
    return 0.01 + amplitude * np.sin(phase) + third * np.sin(3 * phase + 0.2)


def test_third_harmonic_known_answer_either_sign():
    for sign in (1, -1):
        amplitudes = harmonics(coherent(-70, sign), 8)
        assert 20 * np.log10(amplitudes[2] / amplitudes[0]) == pytest.approx(-70, abs=0.02)
        assert amplitudes[0] == pytest.approx(1.07, rel=1e-9)
        assert amplitudes[1] < 1e-12


def test_harmonic_fit_rejects_records_that_cannot_be_fitted():
    with pytest.raises(WaveError):
        harmonics(coherent(-70), 9)
    with pytest.raises(WaveError):
        harmonics(coherent(-70)[:8], 8)
    with pytest.raises(WaveError):
        harmonics(np.full(17, 0.9), 8)
    with pytest.raises(WaveError):
        harmonics(np.append(coherent(-70)[:-1], np.nan), 8)


def hold_record(drift_v, sign=1):
    """Three conversions: SAMPLE falls at 10, 20 and 30 ns, the first strobe 5 ns later, a linear drift between."""
    time = np.linspace(0, 40e-9, 8001)
    phase = time % 10e-9
    sample = np.where((phase > 1e-9) & (phase < 10e-9 - 1e-12) & (time < 31e-9), 1.8, 0.0)
    strobe = np.where((phase > 5e-9) & (phase < 6e-9) & (time > 10e-9), 1.8, 0.0)
    held = 0.3 * np.floor(time / 10e-9)
    since = np.clip(phase - sampling.GUARD_S, 0, 3e-9)
    return time, held + sign * drift_v * since / 3e-9, sample, strobe


def test_droop_known_answer_either_sign():
    for sign in (1, -1):
        time, differential, sample, strobe = hold_record(0.3 * LSB_V, sign)
        falls, held, droop = held_values(time, differential, sample, strobe, 0.9)
        assert falls == pytest.approx([10e-9, 20e-9, 30e-9], abs=1e-11)
        assert droop / LSB_V == pytest.approx([0.3, 0.3, 0.3], abs=0.002)
        assert held - sign * 0.3 * LSB_V == pytest.approx([0.3, 0.6, 0.9], abs=1e-6)


def test_droop_ignores_the_sampling_edge_itself():
    time, differential, sample, strobe = hold_record(0.0)
    for fall in (10e-9, 20e-9, 30e-9):
        differential[(time > fall) & (time < fall + 1e-9)] += 0.05
    _, _, droop = held_values(time, differential, sample, strobe, 0.9)
    assert np.max(droop) < 1e-9


def test_missing_strobe_fails():
    time, differential, sample, strobe = hold_record(0.0)
    strobe[(time > 20e-9) & (time < 30e-9)] = 0
    with pytest.raises(WaveError, match="no strobe"):
        held_values(time, differential, sample, strobe, 0.9)


NETLIST = """
.subckt bootstrap_switch VDDA VSSA SAMPLE VIN VOUT
XMS VOUT boot VIN cap_bot sky130_fd_pr__nfet_01v8 L=0.15 W=6 ad='int((nf+1)/2) * W/nf * 0.29'
XM3 cap_top boot VDDA cap_top sky130_fd_pr__pfet_01v8 L=0.15 W=1
+ nf=1
.ends
.subckt other A B
XM1 A B A 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1
.ends
xswp vdda 0 sample inp topp bootstrap_switch
xo inp vdda other
"""


def test_devices_found_inside_the_stressed_cells_only():
    devices = stressed_devices(*parse_netlist(NETLIST))
    assert [(path, nodes) for path, _, nodes in devices] == [
        ("xswp.xms", {"d": "topp", "g": "xswp.boot", "s": "inp", "b": "xswp.cap_bot"}),
        ("xswp.xm3", {"d": "xswp.cap_top", "g": "xswp.boot", "s": "vdda", "b": "xswp.cap_top"}),
    ]


def stress_columns(gate_drain, cap_top):
    time = np.linspace(0, 1e-6, 101)
    boot = np.full_like(time, 2.5)
    return {"time": time, "vdda": np.full_like(time, 1.8), "inp": np.full_like(time, 0.9),
            "topp": boot - gate_drain * (time == 0.5e-6), "xswp.boot": boot,
            "xswp.cap_bot": np.full_like(time, 0.9), "xswp.cap_top": np.full_like(time, cap_top)}


def test_worst_pair_found_in_both_orders():
    devices = stressed_devices(*parse_netlist(NETLIST))
    value, device, pair, moment = device_stress(stress_columns(2.2, 0.5), devices)
    assert (round(value, 6), device, pair, moment) == (2.2, "xswp.xms", "gd", pytest.approx(0.5e-6))
    value, device, pair, _ = device_stress(stress_columns(1.0, 0.2), devices)
    assert (round(value, 6), device) == (2.3, "xswp.xm3")
    assert pair in ("gd", "gb")


def test_unsaved_node_fails():
    devices = stressed_devices(*parse_netlist(NETLIST))
    columns = stress_columns(1.0, 2.5)
    del columns["xswp.cap_top"]
    with pytest.raises(WaveError, match="nodes not saved"):
        device_stress(columns, devices)


def test_raw_round_trip_and_garbled_files(tmp_path):
    time = np.linspace(0, 1e-6, 11)
    write_raw(tmp_path / "good.raw", {"time": time, "v(topp)": time * 2})
    columns = read_raw(tmp_path / "good.raw")
    assert columns["topp"] == pytest.approx(time * 2)
    with pytest.raises(WaveError, match="cannot read"):
        read_raw(tmp_path / "absent.raw")
    header = "Title: sampling bench, cut short\nPlotname: Transient Analysis\nFlags: real\n"
    header += "No. Variables: 3\nNo. Points: 40\nVariables:\n\t0\ttime\ttime\n\t1\tv(topp)\tvoltage\nBinary:\n"
    (tmp_path / "garbled.raw").write_bytes(header.encode() + bytes(10))
    with pytest.raises(WaveError):
        read_raw(tmp_path / "garbled.raw")
    data = (tmp_path / "good.raw").read_bytes()
    (tmp_path / "short.raw").write_bytes(data[:-40])
    with pytest.raises(WaveError, match="bytes hold fewer"):
        read_raw(tmp_path / "short.raw")


def synthetic_run(folder, hd3_db=-75.0, gain=0.995, drop_node=None):
    """A run folder with the bench's vectors: 18 conversions of 1 us, held values from a known sine."""
    step = 1e-9
    time = np.arange(0, 18.6e-6, step)
    start = time % 1e-6
    sample = np.where((time > 0.1e-6) & (start > 0.125e-6) & (start < 0.470e-6), 1.8, 0.0)
    strobe = np.where((time > 0.1e-6) & (start > 0.501e-6) & (start < 0.532e-6), 1.8, 0.0)
    cm_en = np.where((time > 0.56e-6) & (time < 0.62e-6), 1.8, 0.0)
    falls = np.arange(18) * 1e-6 + 0.470e-6
    source = 1.0696 * np.sin(2 * np.pi * 8 / 17 * 1e6 * (time - falls[0]))
    phase = 2 * np.pi * 8 / 17 * np.arange(18)
    held = gain * 1.0696 * np.sin(phase) + gain * 1.0696 * 10 ** (hd3_db / 20) * np.sin(3 * phase)
    index = np.clip(np.searchsorted(falls, time, side="right") - 1, 0, 17)
    differential = np.where(time < falls[0], 0.0, held[index])
    columns = {"time": time, "v(topp)": 0.9 + differential / 2, "v(topn)": 0.9 - differential / 2,
               "v(sample)": sample, "v(strobe)": strobe, "v(cm_en)": cm_en,
               "v(vinp_src)": 0.9 + source / 2, "v(vinn_src)": 0.9 - source / 2,
               "v(vdda)": np.full_like(time, 1.8), "v(inp)": 0.9 + source / 2, "v(xswp.boot)": 0.9 + differential / 2 + 1.5 * (sample > 0),
               "v(xswp.cap_bot)": 0.9 + differential / 2, "v(xswp.cap_top)": np.full_like(time, 1.8)}
    if drop_node:
        del columns[drop_node]
    write_raw(folder / "sampling.raw", columns)
    (folder / "cells.spice").write_text(NETLIST.split("xswp")[0])
    (folder / "run.sp").write_text("title\nxswp vdda 0 sample inp topp bootstrap_switch\n.end\n")


def figures(text):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in text.splitlines() if " = " in line}


def test_post_script_known_answer(tmp_path, capsys):
    synthetic_run(tmp_path)
    sampling.main(tmp_path, 1.8)
    found = figures(capsys.readouterr().out)
    assert found["hd3_dbc"] == pytest.approx(-75.0, abs=0.05)
    assert found["gain"] == pytest.approx(0.995, abs=2e-4)
    assert found["hold_droop_lsb"] == pytest.approx(0.0, abs=1e-3)
    columns = read_raw(tmp_path / "sampling.raw")
    pairs = [columns["xswp.boot"] - columns["topp"], columns["xswp.boot"] - columns["inp"],
             columns["topp"] - columns["inp"], columns["xswp.boot"] - columns["xswp.cap_bot"],
             columns["topp"] - columns["xswp.cap_bot"], columns["inp"] - columns["xswp.cap_bot"],
             columns["xswp.cap_top"] - columns["vdda"], columns["xswp.boot"] - columns["xswp.cap_top"]]
    assert found["device_v_max"] == pytest.approx(max(np.max(np.abs(pair)) for pair in pairs), abs=1e-4)
    assert found["device_v_max"] > 1.9


def test_post_script_fails_without_its_waves(tmp_path):
    synthetic_run(tmp_path, drop_node="v(xswp.cap_top)")
    with pytest.raises(WaveError, match="nodes not saved"):
        sampling.main(tmp_path, 1.8)
    (tmp_path / "sampling.raw").unlink()
    with pytest.raises(WaveError, match="cannot read"):
        sampling.main(tmp_path, 1.8)
    with pytest.raises(SystemExit) as stop:
        sampling.run_post(sampling.main, "sampling", ["x", str(tmp_path), "1.8"])
    assert stop.value.code != 0
