"""Route violations and corner slack read from the stock flow's reports."""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "logic_flow"
sys.path.insert(0, str(ROOT / "benches"))
import logic_flow  # noqa: E402
from logic_flow import FlowError  # noqa: E402


def text(name):
    return (CASES / name).read_text()


def test_slack_met_takes_hold_at_both_corners():
    slack = logic_flow.corner_slack(text("slack_met.rpt"))
    assert slack == {"slow": pytest.approx(0.2746), "fast": pytest.approx(0.1179)}


def test_slack_worst_check_differs_between_corners():
    # setup is the worse check at slow, hold at fast
    slack = logic_flow.corner_slack(text("slack_mixed.rpt"))
    assert slack == {"slow": pytest.approx(0.1207), "fast": pytest.approx(0.1179)}


def test_slack_negative_setup_kept_with_sign():
    slack = logic_flow.corner_slack(text("slack_negative.rpt"))
    assert slack == {"slow": pytest.approx(-0.5793), "fast": pytest.approx(-0.5084)}


def test_slack_corners_not_swapped():
    lines = text("slack_mixed.rpt").splitlines()
    swapped = "\n".join(line.replace("slow", "cold").replace("fast", "slow").replace("cold", "fast") for line in lines)
    slack = logic_flow.corner_slack(swapped)
    assert slack == {"slow": pytest.approx(0.1179), "fast": pytest.approx(0.1207)}


@pytest.mark.parametrize("drop", ["slow setup", "slow hold", "fast setup", "fast hold"])
def test_slack_missing_line_fails(drop):
    lines = [line for line in text("slack_met.rpt").splitlines() if not line.startswith(drop)]
    with pytest.raises(FlowError, match="lacks"):
        logic_flow.corner_slack("\n".join(lines))


@pytest.mark.parametrize("line", ["slow hold nan", "slow hold", "slow hold 0.27 ns", "typical hold 0.2746",
                                  "slow recovery 0.2746"])
def test_slack_garbled_line_fails(line):
    lines = [entry for entry in text("slack_met.rpt").splitlines() if not entry.startswith("slow hold")]
    with pytest.raises(FlowError):
        logic_flow.corner_slack("\n".join(lines + [line]))


def test_slack_twice_fails():
    with pytest.raises(FlowError, match="twice"):
        logic_flow.corner_slack(text("slack_met.rpt") + "fast hold 0.5000\n")


def test_slack_unconstrained_fails():
    unconstrained = text("slack_met.rpt").replace("fast hold 0.1179", "fast hold 1000000000000000019884624838656.0000")
    with pytest.raises(FlowError, match="no constrained"):
        logic_flow.corner_slack(unconstrained)


def test_empty_slack_report_fails():
    with pytest.raises(FlowError, match="lacks"):
        logic_flow.corner_slack("")


def test_route_clean():
    assert logic_flow.route_violations(text("route_clean.json"), text("route_clean_drc.rpt")) == 0


def test_route_violations_counted():
    assert logic_flow.route_violations(text("route_violations.json"), text("route_violations_drc.rpt")) == 29


def test_route_report_and_metrics_disagree_fails():
    with pytest.raises(FlowError, match="29 violations and the metrics 0"):
        logic_flow.route_violations(text("route_clean.json"), text("route_violations_drc.rpt"))


def test_route_metrics_missing_key_fails():
    metrics = text("route_clean.json").replace("detailedroute__route__drc_errors\"", "detailedroute__route__drc\"")
    with pytest.raises(FlowError, match="unreadable"):
        logic_flow.route_violations(metrics, "")


def test_route_metrics_truncated_fails():
    with pytest.raises(FlowError, match="unreadable"):
        logic_flow.route_violations(text("route_clean.json")[:200], "")


def test_route_report_garbled_fails():
    garbled = text("route_violations_drc.rpt").replace("\tbbox = ", "bbox ", 1)
    with pytest.raises(FlowError, match="garbled"):
        logic_flow.route_violations(text("route_violations.json"), garbled)


def test_missing_report_fails(tmp_path):
    with pytest.raises(FlowError, match="missing report"):
        logic_flow.read(tmp_path / "6_corner_slack.rpt")
