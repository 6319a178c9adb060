import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import plot_calibration_range  # noqa: E402
from plot_calibration_range import PlotError  # noqa: E402

from rhinocal.model import ModelError  # noqa: E402

TABLE = Path(__file__).parent / "cases" / "calibration_range_tt.txt"


def run_folder(root, names, table=TABLE):
    for name in names:
        folder = root / "spec" / "model" / name
        folder.mkdir(parents=True)
        shutil.copy(table, folder / "calibration_range.txt")
    return root


def test_run_without_samples_comes_first(tmp_path):
    run_folder(tmp_path, ["tt_sample_1", "tt", "ss"])
    assert plot_calibration_range.model_run(tmp_path).name == "tt"


@pytest.mark.parametrize("names", [["tt_sample_10", "tt_sample_2", "ss_sample_1"],
                                   ["ss_sample_1", "tt_sample_2", "tt_sample_10"]])
def test_lowest_sample_at_tt(tmp_path, names):
    run_folder(tmp_path, names)
    assert plot_calibration_range.model_run(tmp_path).name == "tt_sample_2"


def test_no_run_at_tt_fails(tmp_path):
    with pytest.raises(PlotError, match="spec/model"):
        plot_calibration_range.model_run(tmp_path)
    run_folder(tmp_path, ["ss_sample_1", "ttx"])
    with pytest.raises(PlotError, match="no run at tt"):
        plot_calibration_range.model_run(tmp_path)


def test_plot_of_a_recorded_table(tmp_path):
    run_folder(tmp_path, ["tt"])
    out = tmp_path / "range.png"
    table, reached = plot_calibration_range.make(tmp_path, out)
    assert table.parent.name == "tt"
    assert reached == 0.5
    assert out.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_table_without_gradient_or_garbled_fails(tmp_path):
    lines = TABLE.read_text().splitlines()
    no_gradient = tmp_path / "no_gradient.txt"
    no_gradient.write_text("\n".join(line for line in lines if not line.startswith("gradient")) + "\n")
    run_folder(tmp_path / "a", ["tt"], no_gradient)
    with pytest.raises(PlotError, match="gradient"):
        plot_calibration_range.make(tmp_path / "a", tmp_path / "a.png")

    garbled = tmp_path / "garbled.txt"
    garbled.write_text(TABLE.read_text().replace("56.5981", "56.59.81"))
    run_folder(tmp_path / "b", ["tt"], garbled)
    with pytest.raises(ModelError):
        plot_calibration_range.make(tmp_path / "b", tmp_path / "b.png")
    assert not (tmp_path / "b.png").exists()
