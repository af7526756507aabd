import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "flow"))

import logic_flow  # noqa: E402

CASES = ROOT / "tests" / "cases"


def timing(case):
    return (CASES / case).read_text()


# routing metrics

def test_route_violations_add_drc_and_antenna():
    assert logic_flow.read_route_violations(CASES / "flow_route_metrics.json") == 4


@pytest.mark.parametrize("case", ["flow_route_garbled.json", "flow_route_no_count.json",
                                  "flow_route_absent.json"])
def test_route_violations_unreadable(case):
    with pytest.raises(logic_flow.FlowError):
        logic_flow.read_route_violations(CASES / case)


# timing logs

def test_worst_slack_is_hold_when_setup_is_wide():
    assert logic_flow.read_worst_slack(timing("flow_timing_met.log")) == pytest.approx(0.4111)


def test_worst_slack_keeps_a_miss():
    assert logic_flow.read_worst_slack(timing("flow_timing_hold_miss.log")) == pytest.approx(-0.032)


@pytest.mark.parametrize("case", ["flow_timing_cut.log", "flow_timing_no_hold.log",
                                  "flow_timing_no_path.log", "flow_timing_unconstrained.log"])
def test_worst_slack_unreadable(case):
    with pytest.raises(logic_flow.FlowError):
        logic_flow.read_worst_slack(timing(case))


def test_worst_slack_garbled_number():
    text = timing("flow_timing_met.log").replace("worst slack min 0.4111", "worst slack min 0.41.1")
    with pytest.raises(logic_flow.FlowError):
        logic_flow.read_worst_slack(text)


def test_worst_slack_empty_log():
    with pytest.raises(logic_flow.FlowError):
        logic_flow.read_worst_slack("")


# the flow itself

def test_flow_without_flow_home(monkeypatch, capsys):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    assert logic_flow.main() == 1
    captured = capsys.readouterr()
    assert "FLOW_HOME" in captured.err
    assert "slack" not in captured.out
