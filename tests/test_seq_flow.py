import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "flow"))
import flow  # noqa: E402


def slack_log(slow_setup, slow_hold, fast_setup, fast_hold, endpoints=88):
    return (f"finish\nslack slow setup {slow_setup}\nslack slow hold {slow_hold}\n"
            f"slack fast setup {fast_setup}\nslack fast hold {fast_hold}\nendpoints {endpoints}\n")


def test_slack_known_answer():
    slack = flow.parse_slack(slack_log("21.6897", "0.5852", "23.4676", "0.0998"))
    assert slack["slow", "setup"] == pytest.approx(21.6897)
    assert slack["fast", "hold"] == pytest.approx(0.0998)
    assert flow.worst(slack) == pytest.approx((21.6897, 0.0998))


def test_worst_slack_in_both_orders():
    slow_worse = flow.parse_slack(slack_log("-1.5", "0.2", "3.0", "0.4"))
    fast_worse = flow.parse_slack(slack_log("3.0", "0.4", "-1.5", "0.2"))
    assert flow.worst(slow_worse) == pytest.approx((-1.5, 0.2))
    assert flow.worst(fast_worse) == pytest.approx((-1.5, 0.2))
    mixed = flow.parse_slack(slack_log("2.0", "-0.05", "1.0", "0.3"))
    assert flow.worst(mixed) == pytest.approx((1.0, -0.05))


@pytest.mark.parametrize("text", [
    "",
    slack_log("21.6", "0.5", "23.4", "0.1").replace("slack fast hold 0.1\n", ""),
    slack_log("21.6", "0.5", "23.4", "abc"),
    slack_log("21.6", "0.5", "inf", "0.1"),
    slack_log("1e+30", "0.5", "23.4", "0.1"),
    slack_log("21.6", "0.5", "23.4", "0.1", endpoints=0),
    slack_log("21.6", "0.5", "23.4", "0.1").replace("endpoints 88\n", ""),
])
def test_garbled_slack_fails(text):
    with pytest.raises(flow.FlowError):
        flow.parse_slack(text)


def test_route_violations(tmp_path):
    report = tmp_path / "5_route_drc.rpt"
    report.write_text("")
    assert flow.count_violations(report) == 0
    report.write_text(
        "violation type: Short\n\tsrcs: net12 net40\n\tbbox = ( 10.1, 2.2 ) - ( 10.3, 2.4 ) on Layer Metal2\n"
        "violation type: Metal2.a\n\tsrcs: net7\n\tbbox = ( 1.0, 2.0 ) - ( 1.2, 2.1 ) on Layer Metal2\n")
    assert flow.count_violations(report) == 2


def test_missing_route_report_fails(tmp_path):
    with pytest.raises(flow.FlowError):
        flow.count_violations(tmp_path / "5_route_drc.rpt")
