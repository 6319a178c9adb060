import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).parent.parent / "scripts" / "datasheet.py"
spec = importlib.util.spec_from_file_location("datasheet", SCRIPT)
datasheet = importlib.util.module_from_spec(spec)
spec.loader.exec_module(datasheet)

KEYS = ("dnl_before_lsb", "dnl_lsb", "inl_before_lsb", "inl_lsb", "missing_codes_before", "missing_codes",
        "sndr_before_db", "sndr_db")


def run(dnl, sndr):
    figures = dict.fromkeys(KEYS, 0.0)
    figures.update(dnl_lsb=dnl, sndr_db=sndr)
    return figures


@pytest.mark.parametrize("order", [1, -1])
def test_model_summary_takes_the_worst_either_way(order):
    runs = [("tt_sample_1", run(0.1, 60.0)), ("tt_sample_2", run(0.3, 57.0))][::order]
    runs += [("ss_sample_1", run(0.2, 59.0)), ("ff_sample_1", run(0.05, 61.0))]
    rows = datasheet.model_summary(dict(runs))
    tt = rows[0]
    assert tt[0] == "tt" and tt[1] == "2"
    assert tt[3] == "0.3" and tt[9] == "57"


def test_model_summary_fails_on_a_missing_corner_or_figure():
    with pytest.raises(datasheet.DatasheetError):
        datasheet.model_summary({"tt_sample_1": run(0.1, 60.0), "ss_sample_1": run(0.1, 60.0)})
    broken = run(0.1, 60.0)
    del broken["sndr_db"]
    with pytest.raises(datasheet.DatasheetError):
        datasheet.model_summary({"tt_sample_1": broken, "ss_sample_1": run(0.1, 60.0), "ff_sample_1": run(0.1, 60.0)})


def test_printed_figures(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("deck offset: 6.1 s of CPU\ndnl_lsb = 0.0819\nsndr_db = -1.5e1\nweights: 31 31\n")
    assert datasheet.printed_figures(log) == {"dnl_lsb": 0.0819, "sndr_db": -15.0}


def test_calibration_range_section(tmp_path):
    table = Path(__file__).parent / "cases" / "calibration_range_tt.txt"
    for name, reached in (("tt_sample_1", 0.5), ("tt_sample_2", 0.25), ("ss_sample_1", 1.0)):
        folder = tmp_path / "spec" / "model" / name
        folder.mkdir(parents=True)
        (folder / "calibration_range.txt").write_text(table.read_text())
        (folder / "command.log").write_text(f"dnl_lsb = 0.08\ncalibration_range_units = {reached}\n")
    text = "\n".join(datasheet.calibration_range_section(tmp_path, tmp_path, "test run"))
    assert (tmp_path / "calibration_range.png").exists()
    assert "met up to 0.5 unit rms in this run, and up to 0.25 unit rms in the worst of the 3 runs" in text
    assert "Run tt_sample_1 of the model bench in the test run" in text
    # random 1 misses on its 2 missing codes, the gradient on SNDR
    assert text.count("     - missed") == 3
    assert text.count("     - met") == 3


@pytest.mark.parametrize("order", [1, -1])
def test_worst_range_takes_the_smallest_either_way(order):
    runs = [("tt_sample_1", {"calibration_range_units": 0.5}), ("tt_sample_2", {"calibration_range_units": 0.07}),
            ("ff_sample_1", {"calibration_range_units": 0.25})][::order]
    assert datasheet.worst_range(dict(runs)) == 0.07


def test_worst_range_fails_on_a_run_without_it():
    runs = {"tt_sample_1": {"calibration_range_units": 0.5}, "tt_sample_2": {"dnl_lsb": 0.08}}
    with pytest.raises(datasheet.DatasheetError, match="tt_sample_2"):
        datasheet.worst_range(runs)


def test_reach_of_no_size():
    assert datasheet.reach(0.25) == "up to 0.25 unit rms"
    assert datasheet.reach(0.0) == "at no size of the random errors"


def test_calibration_range_section_without_a_table_fails(tmp_path):
    (tmp_path / "spec" / "model" / "tt_sample_1").mkdir(parents=True)
    with pytest.raises(datasheet.plot_calibration_range.ModelError):
        datasheet.calibration_range_section(tmp_path, tmp_path, "test run")


@pytest.mark.parametrize("order", [1, -1])
def test_merit_lines_take_the_worst_sndr_either_way(order):
    sndr = [{"row": "sndr", "where": "tt sample 1", "value": "60.2", "unit": "dB"},
            {"row": "sndr", "where": "ff sample 3", "value": "59.0", "unit": "dB"}][::order]
    text = " ".join(datasheet.merit_lines({"value": "45.0"}, sndr))
    # 45 uW, 59.0 dB: ENOB 9.509, Walden 45e-6 / (2^9.509 * 1e6) = 61.8 fJ, Schreier 59.0 + 100.46 dB
    assert "59.00 dB (ff sample 3" in text
    assert "61.8 fJ" in text
    assert "159.5 dB" in text


def test_merit_lines_without_power_or_sndr_fail():
    with pytest.raises(datasheet.DatasheetError):
        datasheet.merit_lines(None, [{"row": "sndr", "where": "tt", "value": "60", "unit": "dB"}])
    with pytest.raises(datasheet.DatasheetError):
        datasheet.merit_lines({"value": "45.0"}, [])
    with pytest.raises(ValueError):
        datasheet.merit_lines({"value": "garbled"}, [{"row": "sndr", "where": "tt", "value": "60", "unit": "dB"}])
