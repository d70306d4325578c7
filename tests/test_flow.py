import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("flow_run", ROOT / "flow" / "run.py")
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)


def case(name):
    return (CASES / name).read_text()


# KNOWN ANSWER
def test_routed_sequencer():
    result = flow.figures(case("flow_report_pass.txt"), case("flow_route_clean.json"))
    assert result["slack_slow_ns"] == pytest.approx(0.1225)
    assert result["slack_fast_ns"] == pytest.approx(0.1614)
    assert result["route_violations"] == 0
    assert result["hold_fast_ns"] == pytest.approx(0.1614)
    assert result["setup_fast_ns"] == pytest.approx(0.2373)
    assert result["cells"] == 65


# WORST OF SETUP AND HOLD
# The slow corner is set by hold in one case and by setup in the other, and the fast corner
# the other way round.
def test_worst_slack_both_orders():
    passing = flow.figures(case("flow_report_pass.txt"), case("flow_route_clean.json"))
    failing = flow.figures(case("flow_report_hold_fails.txt"), case("flow_route_clean.json"))
    assert passing["slack_slow_ns"] == pytest.approx(0.1225)     # setup
    assert passing["slack_fast_ns"] == pytest.approx(0.1614)     # hold
    assert failing["slack_slow_ns"] == pytest.approx(-0.1213)    # hold
    assert failing["slack_fast_ns"] == pytest.approx(-0.0400)    # setup


def test_violations_left():
    assert flow.parse_route(case("flow_route_left.json")) == 2


# MISSING OR GARBLED
@pytest.mark.parametrize("name", ["flow_report_missing.txt", "flow_report_garbled.txt",
                                  "flow_report_unconstrained.txt"])
def test_bad_timing_report(name):
    with pytest.raises(flow.FlowError):
        flow.parse_timing(case(name))


def test_empty_timing_report():
    with pytest.raises(flow.FlowError):
        flow.parse_timing("")


@pytest.mark.parametrize("name", ["flow_route_missing.json", "flow_route_garbled.json"])
def test_bad_route_report(name):
    with pytest.raises(flow.FlowError):
        flow.parse_route(case(name))
