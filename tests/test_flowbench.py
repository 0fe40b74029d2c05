import pytest

from conftest import CASES, ROOT
from ppgchannel import flowbench
from ppgchannel.flowbench import (FlowBenchError, agree_with_flow, count_drc_report, drc_violations,
                                  read_corner_slack, worst_slack)

FLOW_CASES = CASES / "flow"


def case(name):
    return (FLOW_CASES / name).read_text()


# SLACK
def test_corner_report_gives_each_slack():
    slack = read_corner_slack(case("corner_slack.rpt"))
    assert slack["setup_slack_slow_ns"] == pytest.approx(13.99639910254009)
    assert slack["hold_slack_slow_ns"] == pytest.approx(0.5643998761435158)
    assert slack["setup_slack_fast_ns"] == pytest.approx(15.355951611594238)
    assert slack["hold_slack_fast_ns"] == pytest.approx(0.2480659636808291)


def test_negative_slack_keeps_its_sign():
    slack = read_corner_slack(case("corner_slack_negative.rpt"))
    assert slack["setup_slack_slow_ns"] == pytest.approx(-0.8)
    assert slack["hold_slack_fast_ns"] == pytest.approx(-0.05)


@pytest.mark.parametrize("slow, fast, corner", [(1.5, 3.0, "slow"), (3.0, 1.5, "fast"), (-0.2, 0.4, "slow"),
                                                (0.4, -0.2, "fast")])
def test_worst_slack_is_the_least_in_either_order(slow, fast, corner):
    slack = {"setup_slack_slow_ns": slow, "setup_slack_fast_ns": fast}
    assert worst_slack(slack, "setup") == (corner, min(slow, fast))


def test_worst_hold_and_setup_come_from_their_own_corners():
    slack = read_corner_slack(case("corner_slack.rpt"))
    assert worst_slack(slack, "setup")[0] == "slow"
    assert worst_slack(slack, "hold")[0] == "fast"
    slack = read_corner_slack(case("corner_slack_hold_slow_worst.rpt"))
    assert worst_slack(slack, "hold") == ("slow", pytest.approx(0.12))


def test_corners_agree_with_the_flows_worst_slack():
    agree_with_flow(read_corner_slack(case("corner_slack.rpt")), case("final_metrics.json"))


def test_corners_that_disagree_with_the_flow_fail():
    slack = read_corner_slack(case("corner_slack.rpt"))
    with pytest.raises(FlowBenchError, match="hold"):
        agree_with_flow(slack | {"hold_slack_slow_ns": 0.12}, case("final_metrics.json"))
    with pytest.raises(FlowBenchError, match="setup"):
        agree_with_flow(slack | {"setup_slack_slow_ns": 2 * 13.9964}, case("final_metrics.json"))


@pytest.mark.parametrize("text", [
    "",
    "setup_slack_slow_ns 1.0\nhold_slack_slow_ns 0.2\nsetup_slack_fast_ns 2.0\n",
    "setup_slack_slow_ns 1.0\nhold_slack_slow_ns 0.2\nsetup_slack_fast_ns 2.0\nhold_slack_fast_ns fast\n",
    "setup_slack_slow_ns 1.0\nhold_slack_slow_ns 0.2\nsetup_slack_fast_ns 2.0\nhold_slack_fast_ns nan\n",
    "setup_slack_slow_ns 1e+30\nhold_slack_slow_ns 0.2\nsetup_slack_fast_ns 2.0\nhold_slack_fast_ns 0.1\n",
    "setup_slack_slow_ns 1.0\nhold_slack_slow_ns 0.2\nsetup_slack_fast_ns 2.0\nhold_slack_fast_ns 0.1\n"
    "hold_slack_fast_ns 0.3\n",
    "setup_slack_slow_ns 1.0 ns\nhold_slack_slow_ns 0.2\nsetup_slack_fast_ns 2.0\nhold_slack_fast_ns 0.1\n",
    "Error: worst_slack: no corner named slow\n",
])
def test_missing_or_garbled_slack_fails(text):
    with pytest.raises(FlowBenchError):
        read_corner_slack(text)


# ROUTING VIOLATIONS
def test_clean_route_has_no_violation():
    assert drc_violations("", case("route_metrics_clean.json")) == 0


def test_each_listed_violation_counts_once():
    assert count_drc_report(case("route_drc_three.rpt")) == 3
    assert drc_violations(case("route_drc_three.rpt"), case("route_metrics_three.json")) == 3


def test_empty_report_against_a_metric_with_violations_fails():
    with pytest.raises(FlowBenchError, match="3"):
        drc_violations("", case("route_metrics_three.json"))


@pytest.mark.parametrize("report, metrics", [
    ("violation type: Short\n\tsrcs: a b\n[ERROR DRT-0001] report cut short\n", "route_metrics_clean.json"),
    ("", None),
])
def test_garbled_route_reports_fail(report, metrics):
    metrics_text = case(metrics) if metrics else '{"detailedroute__route__net": 74}'
    with pytest.raises(FlowBenchError):
        drc_violations(report, metrics_text)


@pytest.mark.parametrize("metrics", ["", "{not json", '{"detailedroute__route__drc_errors": "none"}', "[0]"])
def test_unreadable_metrics_fail(metrics):
    with pytest.raises(FlowBenchError):
        drc_violations("", metrics)


# FLOW RUN
def test_missing_reports_fail(tmp_path):
    with pytest.raises(FlowBenchError, match="missing"):
        flowbench.figures(tmp_path)


def test_flow_without_its_home_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path))
    with pytest.raises(FlowBenchError, match="FLOW_HOME"):
        flowbench.run_flow(ROOT, tmp_path / "work", 1)
