import numpy as np
import pytest

from rhinocal import sampling
from rhinocal.sampling import LSB_V, harmonics, held_values
from rhinocal.waves import WaveError, read_raw
from synthetic import write_raw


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
"""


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
    (folder / "cells.spice").write_text(NETLIST)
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
