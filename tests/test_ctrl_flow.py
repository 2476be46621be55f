"""The flow script's report readers: known answers, worst of two in both orders, and bad input."""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import ctrl_flow  # noqa: E402

TWO_MARKERS = """violation type: Short
    srcs: net1 net2
    bbox = ( 10, 10 ) - ( 11, 11 ) on Layer met1
violation type: Metal Spacing
    srcs: net3
"""


def test_drc_markers_counted(tmp_path):
    report = tmp_path / "5_route_drc.rpt"
    report.write_text(TWO_MARKERS)
    assert ctrl_flow.count_drc(report, {"detailedroute__route__drc_errors": 2}) == 2


def test_drc_report_against_metrics_disagreeing_fails(tmp_path):
    report = tmp_path / "5_route_drc.rpt"
    report.write_text(TWO_MARKERS)
    with pytest.raises(ctrl_flow.FlowError, match="lists 2"):
        ctrl_flow.count_drc(report, {"detailedroute__route__drc_errors": 0})


def test_missing_drc_report_fails(tmp_path):
    with pytest.raises(ctrl_flow.FlowError, match="no routing DRC report"):
        ctrl_flow.count_drc(tmp_path / "absent.rpt", {"detailedroute__route__drc_errors": 0})


def test_antenna_nets_and_missing_metric(tmp_path):
    report = tmp_path / "drt_antennas.log"
    report.write_text("")
    assert ctrl_flow.count_antenna(report, {"detailedroute__antenna__violating__nets": 0}) == 0
    with pytest.raises(ctrl_flow.FlowError, match="hold no"):
        ctrl_flow.count_antenna(report, {})
    report.write_text("net x: PAR violated\n")
    with pytest.raises(ctrl_flow.FlowError, match="lists violations"):
        ctrl_flow.count_antenna(report, {"detailedroute__antenna__violating__nets": 0})


@pytest.mark.parametrize("setup, hold, worst", [("442.7", "0.195", 0.195), ("0.5", "3.25", 0.5),
                                                ("-1.2", "0.3", -1.2)])
def test_slack_is_the_smaller_of_setup_and_hold(setup, hold, worst):
    text = f"ctrl_flow setup_ns {setup}\nctrl_flow hold_ns {hold}\n"
    assert ctrl_flow.parse_slack(text) == pytest.approx(worst)


def test_slack_missing_garbled_or_unconstrained_fails():
    with pytest.raises(ctrl_flow.FlowError, match="0 hold"):
        ctrl_flow.parse_slack("ctrl_flow setup_ns 1.0\n")
    with pytest.raises(ctrl_flow.FlowError, match="unreadable"):
        ctrl_flow.parse_slack("ctrl_flow setup_ns abc\nctrl_flow hold_ns 1.0\n")
    with pytest.raises(ctrl_flow.FlowError, match="no constrained"):
        ctrl_flow.parse_slack("ctrl_flow setup_ns 1e30\nctrl_flow hold_ns 1.0\n")
