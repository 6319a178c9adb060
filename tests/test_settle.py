import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import numpy as np
import pytest

from rhinocal import settle
from rhinocal.waves import WaveError
from synthetic import table, write_raw

SUPPLY = 1.8
PERIOD = 62.5e-9
START = 62.5e-9
LSB = 2.3e-3
MOVE_DELAY = PERIOD / 2 + 5e-9
FIRST_STROBE_AFTER = PERIOD / 2 - 5e-9


def pulses(time, starts, width):
    level = np.zeros_like(time)
    for start in starts:
        level[(time >= start) & (time < start + width)] = SUPPLY
    return level


def settle_waves(path, residues=(0.5, -0.2), drift=0.0, return_to_mid=True, end=1.72e-6):
    """Two conversions, each with one 8-element move whose top plates settle with one time constant.

    residues are the signed values, in LSB, left at the strobe after the move of each conversion.
    """
    time = np.arange(0, end, 0.05e-9)
    conversions = [START, START + 16 * PERIOD]
    strobe = pulses(time, [begin + cycle * PERIOD for begin in conversions for cycle in range(6, 16)], PERIOD / 2)
    sample = pulses(time, conversions, 5.5 * PERIOD)
    lines = {name: np.zeros_like(time) for name in settle.MOVE_COLUMNS}
    difference = np.zeros_like(time)
    for begin, residue in zip(conversions, residues):
        moved = begin + 6 * PERIOD + MOVE_DELAY
        line = "v(dp_up)" if residue > 0 else "v(dp_down)"
        back = begin + 15 * PERIOD + MOVE_DELAY if return_to_mid else np.inf
        lines[line][(time >= moved) & (time < back)] = SUPPLY
        # a rising step leaves a negative residue and a falling one a positive residue
        step = -np.sign(residue) * settle.MOVED_UNITS * LSB
        constant = FIRST_STROBE_AFTER / np.log(settle.MOVED_UNITS / abs(residue))
        after = (time >= moved) & (time < begin + 16 * PERIOD)
        held = (time >= begin + 5.5 * PERIOD) & (time < begin + 16 * PERIOD)
        difference[held] = np.sign(residue) * 0.3
        difference[after] += step * (1 - np.exp(-(time[after] - moved) / constant))
        difference[after] += drift * LSB * (time[after] - moved) / PERIOD
    columns = {"time": time, "v(xcore.topp)": 0.9 + difference / 2, "v(xcore.topn)": 0.9 - difference / 2,
               "v(xcore.strobe)": strobe, "v(sample_ctl)": sample, **lines}
    table(path, columns)


CORE = """
.subckt adc_core VDDA VSSA IN OUT
XM3 OUT in_b VDDA VDDA sky130_fd_pr__pfet_01v8 L=0.15 W=8
XM4 OUT in_b VSSA VSSA sky130_fd_pr__nfet_01v8 L=0.15 W=1
.ends
"""


def core_run(folder, undershoot=0.0):
    """The netlist and raw file of one driver in adc_core, its output undershooting VSSA by undershoot."""
    time = np.linspace(0, 1e-6, 101)
    pulse = np.clip(1 - np.abs(time - 0.5e-6) / 0.1e-6, 0, None)
    write_raw(folder / "settle.raw", {"time": time, "v(vdda)": np.full_like(time, SUPPLY),
                                      "v(xcore.in_b)": np.full_like(time, SUPPLY), "v(out)": -undershoot * pulse})
    (folder / "cells.spice").write_text(CORE)
    (folder / "run.sp").write_text("title\nxcore vdda 0 in out adc_core\n.end\n")


def measured(path):
    columns = settle.read_table(path, ["v(xcore.topp)", "v(xcore.topn)", "v(xcore.strobe)", "v(sample_ctl)",
                                       *settle.MOVE_COLUMNS])
    time = columns["time"]
    moves = settle.move_times(time, [columns[name] for name in settle.MOVE_COLUMNS], SUPPLY / 2)
    strobes = settle.edges(time, columns["v(xcore.strobe)"], SUPPLY / 2)
    samples = settle.edges(time, columns["v(sample_ctl)"], SUPPLY / 2)
    return settle.residues(time, columns["v(xcore.topp)"] - columns["v(xcore.topn)"], strobes, samples, moves)


def test_known_residues_and_signs(tmp_path):
    settle_waves(tmp_path / "waves.txt", residues=(0.5, -0.2))
    results = measured(tmp_path / "waves.txt")
    assert len(results) == 2
    assert results[0][1] == pytest.approx(0.5, abs=0.01)
    assert results[1][1] == pytest.approx(-0.2, abs=0.01)
    assert results[0][2] == pytest.approx(LSB, rel=1e-3)


def test_return_to_mid_scale_is_left_out(tmp_path):
    settle_waves(tmp_path / "waves.txt")
    results = measured(tmp_path / "waves.txt")
    moments = [moment for moment, *_ in results]
    assert moments == pytest.approx([START + 6 * PERIOD + MOVE_DELAY, START + 22 * PERIOD + MOVE_DELAY], abs=0.1e-9)


@pytest.mark.parametrize("residues", [(0.5, -0.2), (0.2, -0.5)])
def test_worst_move_in_either_order(tmp_path, capsys, residues):
    settle_waves(tmp_path / "settle_waves.txt", residues=residues)
    core_run(tmp_path)
    settle.main(tmp_path, SUPPLY)
    assert "residue_lsb = 0.50" in capsys.readouterr().out


def test_small_residue(tmp_path, capsys):
    settle_waves(tmp_path / "settle_waves.txt", residues=(0.05, -0.08))
    core_run(tmp_path)
    settle.main(tmp_path, SUPPLY)
    assert "residue_lsb = 0.08" in capsys.readouterr().out


def test_device_voltage_of_the_core(tmp_path, capsys):
    settle_waves(tmp_path / "settle_waves.txt")
    core_run(tmp_path, undershoot=0.25)
    settle.main(tmp_path, SUPPLY)
    out = capsys.readouterr().out
    assert "device_v_max = 2.0500" in out
    assert "device_v_max set by xcore.xm3 (g to d)" in out


def test_core_without_its_raw_file_fails(tmp_path):
    settle_waves(tmp_path / "settle_waves.txt")
    core_run(tmp_path)
    (tmp_path / "settle.raw").unlink()
    with pytest.raises(WaveError, match="cannot read"):
        settle.main(tmp_path, SUPPLY)


def test_drifting_top_plates_fail(tmp_path):
    settle_waves(tmp_path / "settle_waves.txt", drift=0.2)
    with pytest.raises(WaveError, match="drift"):
        settle.main(tmp_path, SUPPLY)


def test_too_few_strobes_after_a_move_fail(tmp_path):
    settle_waves(tmp_path / "settle_waves.txt", end=START + 16 * PERIOD + 8 * PERIOD)
    with pytest.raises(WaveError, match="strobes after the move"):
        settle.main(tmp_path, SUPPLY)


def test_no_move_fails(tmp_path):
    time = np.arange(0, 1e-6, 1e-9)
    flat = np.zeros_like(time)
    table(tmp_path / "settle_waves.txt", {"time": time, "v(xcore.topp)": flat + 0.9, "v(xcore.topn)": flat + 0.9,
                                          "v(xcore.strobe)": flat, "v(sample_ctl)": flat,
                                          **{name: flat for name in settle.MOVE_COLUMNS}})
    with pytest.raises(WaveError, match="no element line moved"):
        settle.main(tmp_path, SUPPLY)


def test_missing_waves_exit_non_zero(tmp_path):
    with pytest.raises(SystemExit) as leaving:
        settle.run_post(settle.main, "settle", ["settle", str(tmp_path), "1.8"])
    assert leaving.value.code not in (0, None)


def test_garbled_waves_fail():
    with pytest.raises(WaveError):
        settle.main(Path(__file__).parent / "cases" / "garbled_settle", SUPPLY)
