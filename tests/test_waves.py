import numpy as np
import pytest

from rhinocal.waves import WaveError, code_columns, codes, edges, read_raw, read_table
from synthetic import SUPPLY, converter_waves, write_raw


def test_codes_read_back_in_bit_order(tmp_path):
    found = [0, 1, 2, 512, 1023, 496, 465, 527]
    converter_waves(tmp_path / "w.txt", found, np.zeros(len(found)))
    columns = read_table(tmp_path / "w.txt", code_columns())
    times, read = codes(columns, SUPPLY / 2)
    assert read.tolist() == found
    assert times[0] == pytest.approx(3e-6, abs=2e-9)


def test_edges_by_direction():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    signal = np.array([0.0, 2.0, 2.0, 0.0, 0.0])
    assert edges(time, signal, 1.0).tolist() == [0.5]
    assert edges(time, signal, 1.0, rising=False).tolist() == [2.5]


def test_missing_column_fails(tmp_path):
    converter_waves(tmp_path / "w.txt", [1, 2, 3], [0, 0, 0])
    with pytest.raises(WaveError, match="no column"):
        read_table(tmp_path / "w.txt", ["v(nothere)"])


def test_missing_file_fails(tmp_path):
    with pytest.raises(WaveError, match="cannot read"):
        read_table(tmp_path / "absent.txt", [])


def test_garbled_file_fails():
    from pathlib import Path
    with pytest.raises(WaveError):
        read_table(Path(__file__).parent / "cases" / "garbled_waves.txt", ["v(valid)"])


def test_post_usage_and_faults_exit(tmp_path):
    from rhinocal.waves import run_post

    def main(folder, supply):
        raise WaveError("nothing here")

    for argv in (["x"], ["x", str(tmp_path), "1.8"], ["x", str(tmp_path), "volts"]):
        with pytest.raises(SystemExit) as stop:
            run_post(main, "test", argv)
        assert stop.value.code != 0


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
