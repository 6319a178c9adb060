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
