# ============================================================================
# test_flow_run.py   slack and route figures read from the flow's reports
# ============================================================================

import os

import pytest

from flow.run import FlowError, count_route_violations, final_violations, parse_slack

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def slack_lines(values):
    return "".join(f"slack {corner} {check} {value}\n" for (corner, check), value in values.items())


# ----------------------------------------------------------------------------
# Route violations
# ----------------------------------------------------------------------------

def test_route_report_lists_three_violations():
    assert count_route_violations(case("route_drc.rpt")) == 3


def test_empty_route_report_is_clean():
    assert count_route_violations("") == 0
    assert count_route_violations("\n\n") == 0


def test_route_log_gives_its_last_count():
    assert final_violations(case("route.log")) == 3


@pytest.mark.parametrize("text", [
    "\tsrcs: net:_014_\n",
    "violation type: Short\nsomething else\n",
    "Number of violations = 3\n",
])
def test_garbled_route_report_fails(text):
    with pytest.raises(FlowError):
        count_route_violations(text)


def test_route_log_without_a_count_fails():
    with pytest.raises(FlowError):
        final_violations("[INFO DRT-0195] Start 0th optimization iteration.\n")


# ----------------------------------------------------------------------------
# Slack
# ----------------------------------------------------------------------------

def test_slack_log_gives_the_worst_corner():
    setup, hold, slack = parse_slack(case("slack.log"))
    assert setup == pytest.approx(78.245, abs=1e-3)
    assert hold == pytest.approx(0.121, abs=1e-3)
    assert slack[("slow", "hold")] == pytest.approx(0.312, abs=1e-3)


@pytest.mark.parametrize("worse", ["slow", "fast"])
def test_worst_slack_is_taken_from_either_corner(worse):
    better = "fast" if worse == "slow" else "slow"
    values = {(worse, "setup"): -0.4, (better, "setup"): 2.0,
              (worse, "hold"): 0.05, (better, "hold"): -0.2}
    setup, hold, _ = parse_slack(slack_lines(values))
    assert setup == -0.4
    assert hold == -0.2


@pytest.mark.parametrize("drop", [("slow", "setup"), ("slow", "hold"), ("fast", "setup"), ("fast", "hold")])
def test_missing_slack_fails(drop):
    values = {("slow", "setup"): 1.0, ("slow", "hold"): 0.1, ("fast", "setup"): 2.0, ("fast", "hold"): 0.2}
    del values[drop]
    with pytest.raises(FlowError):
        parse_slack(slack_lines(values))


@pytest.mark.parametrize("text", [
    "",
    "slack slow setup 1.0\nslack slow hold 0.1\nslack fast setup 2.0\nslack fast hold INF\n",
    "slack slow setup 1.0\nslack slow hold 0.1\nslack fast setup 1e+30\nslack fast hold 0.2\n",
    "slack slow setup 1.0\nslack slow hold 0.1\nslack fast setup 2.0\nslack fast hold nan\n",
    "slack slow setup 1.0\nslack slow hold 0.1\nslack fast setup 2.0\nslack fast hold 0.2\nslack fast hold 0.3\n",
    "slack slow setup 1.0\nslack slow hold 0.1\nslack typ setup 2.0\nslack fast hold 0.2\n",
])
def test_garbled_slack_fails(text):
    with pytest.raises(FlowError):
        parse_slack(text)


# ----------------------------------------------------------------------------
# Flow location
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("flow_home", [None, "", "nokit"])
def test_a_missing_flow_fails(monkeypatch, tmp_path, flow_home):
    from flow import run
    if flow_home is None:
        monkeypatch.delenv("FLOW_HOME", raising=False)
    else:
        monkeypatch.setenv("FLOW_HOME", str(tmp_path / flow_home) if flow_home else "")
    with pytest.raises(FlowError):
        run.main(["--work", os.path.join(run.ROOT, "build", "flow_test_unused")])
