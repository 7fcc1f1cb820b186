# =============================================================================
# test_datasheet.py: the datasheet generator's log reader and statistics
# =============================================================================
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import datasheet  # noqa: E402

LOG = ROOT / "tests" / "cases" / "model_command.log"


def test_log_figures_keep_their_conditions():
    figures = datasheet.command_log(LOG)
    trimmed = {c: v for n, v, c in figures if n == "model_error_mv"}
    assert trimmed == {(1.62, -40.0, 0.0): 0.4945, (1.62, -40.0, 1e-4): 0.4352,
                       (1.98, 125.0, 1e-4): -0.3089}
    assert [v for n, v, _ in figures if n == "untrimmed_mv"] == [0.4945, 0.3743]


@pytest.mark.parametrize("bad", ["untrimmed_mv = nan", "untrimmed_mv = 1.2x",
                                 "model bench failed: SpiceError", "vn_uvrms = "])
def test_garbled_line_fails(tmp_path, bad):
    log = tmp_path / "command.log"
    log.write_text(LOG.read_text() + bad + "\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.command_log(log)


def test_missing_or_empty_log_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.command_log(tmp_path / "none.log")
    (tmp_path / "empty.log").write_text("* only a comment\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.command_log(tmp_path / "empty.log")


def test_typical_is_the_nominal_tt_median():
    values = [("ss_1v62_m40 temp=-40", 1.0, "dB"), ("tt_1v80_27 temp=27", 3.0, "dB"),
              ("tt_1v80_27 temp=125", 5.0, "dB"), ("tt_1v80_27 temp=27 sample 2", 9.0, "dB")]
    assert datasheet.typical(values) == 4.0
    assert datasheet.typical(values[3:]) == 9.0
    assert datasheet.typical(values[:1]) is None


@pytest.mark.parametrize("order", [1, -1])
def test_extremes_in_either_order(order):
    values = [("a", -2.0, "mV"), ("b", 3.0, "mV"), ("c", 1.0, "mV")][::order]
    (low_where, low, _), (high_where, high, _) = datasheet.extremes(values)
    assert (low_where, low, high_where, high) == ("a", -2.0, "b", 3.0)
