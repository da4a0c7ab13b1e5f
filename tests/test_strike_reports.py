"""Comparison of a committed strike report with a new one."""

from pathlib import Path

import pytest

from umkeep.analysis import strike

CASES = Path(__file__).parent / "cases" / "strike" / "reports"


def test_equal_reports_agree():
    figures = strike.read_report(CASES / "typical.txt")
    assert strike.differences(figures, dict(figures), 0.02) == []


@pytest.mark.parametrize("new", [8.672 * 1.0199, 8.672 / 1.0199])
def test_figure_just_inside_the_tolerance(new):
    assert strike.differences({"dlxtp_1_qcrit_fc": 8.672}, {"dlxtp_1_qcrit_fc": new}, 0.02) == []


@pytest.mark.parametrize("old, new", [(8.672, 8.672 * 1.021), (8.672 * 1.021, 8.672)])
def test_figure_just_past_the_tolerance_either_way(old, new):
    found = strike.differences({"dlxtp_1_qcrit_fc": old}, {"dlxtp_1_qcrit_fc": new}, 0.02)
    assert len(found) == 1 and "dlxtp_1_qcrit_fc" in found[0]


def test_figure_in_one_report_only():
    found = strike.differences({"sense_ok": 1.0, "c2_1_qcrit_fc": 9.2}, {"sense_ok": 1.0}, 0.02)
    assert found == ["c2_1_qcrit_fc is only in the committed report"]
    found = strike.differences({"sense_ok": 1.0}, {"sense_ok": 1.0, "c2_1_qcrit_fc": 9.2}, 0.02)
    assert found == ["c2_1_qcrit_fc is only in the new report"]


def test_garbled_report_fails():
    with pytest.raises(strike.StrikeError, match="not a figure"):
        strike.read_report(CASES / "garbled.txt")


def test_missing_report_fails():
    with pytest.raises(strike.StrikeError, match="missing.txt"):
        strike.read_report(CASES / "missing.txt")
