# ==============================================================================
# test_flow.py                  Report reading of the layout flow script
# ==============================================================================

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("flow_run", ROOT / "flow" / "run.py")
flow_run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow_run)
FlowError = flow_run.FlowError


def case(name):
    return (CASES / name).read_text()


# ------------------------------------------------------------------------------
# Timing logs
# ------------------------------------------------------------------------------

def test_slack_of_good_log():
    assert flow_run.read_slack(case("flow_timing.log")) == {"setup": 37.695, "hold": 0.142}


@pytest.mark.parametrize("name, message", [
    ("flow_timing_no_hold.log", "hold slack: 0 lines"),
    ("flow_timing_garbled.log", "no number"),
    ("flow_timing_untimed.log", "no number"),
    ("flow_timing_unconstrained.log", "unconstrained endpoints"),
    ("flow_timing_unannotated.log", "2 unannotated drivers"),
])
def test_slack_of_bad_log_fails(name, message):
    with pytest.raises(FlowError, match=message):
        flow_run.read_slack(case(name))


def test_missing_report_fails(tmp_path):
    with pytest.raises(FlowError, match="missing report"):
        flow_run.read_file(tmp_path / "timing_slow.log")


# ------------------------------------------------------------------------------
# Routing and antenna logs
# ------------------------------------------------------------------------------

def test_route_takes_last_count():
    assert flow_run.read_route_violations(case("flow_route.log")) == 2


@pytest.mark.parametrize("name, message", [
    ("flow_route_garbled.log", "unreadable line"),
    ("flow_route_unfinished.log", "did not complete"),
])
def test_bad_route_log_fails(name, message):
    with pytest.raises(FlowError, match=message):
        flow_run.read_route_violations(case(name))


def test_antenna_count():
    assert flow_run.read_antenna_violations(case("flow_antenna.log")) == 2


def test_garbled_antenna_count_fails():
    with pytest.raises(FlowError, match="no number"):
        flow_run.read_antenna_violations(case("flow_antenna_garbled.log"))


def test_missing_antenna_count_fails():
    with pytest.raises(FlowError, match="0 lines"):
        flow_run.read_antenna_violations(case("flow_timing.log"))


# ------------------------------------------------------------------------------
# Printed figures
# ------------------------------------------------------------------------------

def figures(slack, route=0, antenna=0):
    lines = flow_run.figure_lines(slack, route, antenna)
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in lines}


@pytest.mark.parametrize("slow, fast", [
    ({"setup": 12.5, "hold": -0.031}, {"setup": 40.25, "hold": 0.2}),
    ({"setup": 40.25, "hold": 0.2}, {"setup": 12.5, "hold": -0.031}),
])
def test_worst_of_either_corner(slow, fast):
    result = figures({"slow": slow, "fast": fast})
    assert result["setup_slack_ns"] == 12.5
    assert result["hold_slack_ns"] == -0.031
    assert result["setup_slack_slow_ns"] == slow["setup"]
    assert result["hold_slack_fast_ns"] == fast["hold"]


def test_violations_add_up():
    result = figures({"slow": {"setup": 1.0, "hold": 1.0}}, route=3, antenna=2)
    assert (result["route_violations"], result["antenna_violations"], result["violations"]) == (3, 2, 5)
