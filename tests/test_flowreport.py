import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

from flowreport import FlowError, reset_result, route_violations, worst_of, worst_slack  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
CORNERS = ("slow", "fast")


def case(name):
    return (CASES / name).read_text()


# corner reports
def test_worst_slack_read():
    text = case("flow_sta_slow.rpt")
    assert worst_slack(text, "max") == pytest.approx(1.7189)
    assert worst_slack(text, "min") == pytest.approx(0.3728)


def test_negative_slack_stays_negative():
    assert worst_slack(case("flow_sta_fast.rpt"), "min") == pytest.approx(-0.0412)


def test_garbled_report_raises():
    text = case("flow_sta_garbled.rpt")
    with pytest.raises(FlowError):
        worst_slack(text, "max")
    with pytest.raises(FlowError):
        worst_slack(text, "min")
    with pytest.raises(FlowError):
        worst_slack("", "max")


# worst over corners
def test_worst_of_slow_worse():
    assert worst_of({"slow": 1.2, "fast": 3.4}, CORNERS) == 1.2


def test_worst_of_fast_worse():
    assert worst_of({"slow": 0.37, "fast": -0.04}, CORNERS) == -0.04


def test_worst_of_from_reports():
    slow, fast = case("flow_sta_slow.rpt"), case("flow_sta_fast.rpt")
    setup = {"slow": worst_slack(slow, "max"), "fast": worst_slack(fast, "max")}
    hold = {"slow": worst_slack(slow, "min"), "fast": worst_slack(fast, "min")}
    assert worst_of(setup, CORNERS) == pytest.approx(1.7189)
    assert worst_of(hold, CORNERS) == pytest.approx(-0.0412)


def test_missing_corner_raises():
    with pytest.raises(FlowError, match="fast"):
        worst_of({"slow": 1.0}, CORNERS)
    with pytest.raises(FlowError):
        worst_of({"slow": 1.0, "fast": None}, CORNERS)


# detailed routing
def test_route_violations_last_iteration():
    assert route_violations(case("flow_route.log"), case("flow_route_drc.rpt")) == 2


def test_route_clean():
    log = "[INFO DRT-0199]   Number of violations = 0.\n[INFO DRT-0198] Complete detail routing.\n"
    assert route_violations(log, "") == 0


def test_route_report_mismatch_raises():
    with pytest.raises(FlowError):
        route_violations(case("flow_route.log"), "")


def test_route_log_unfinished_raises():
    with pytest.raises(FlowError):
        route_violations("[INFO DRT-0199]   Number of violations = 0.\n", "")
    with pytest.raises(FlowError):
        route_violations(case("flow_sta_slow.rpt"), "")


# reset test
def test_reset_result():
    assert reset_result("reset_unknowns = 3\nreset_failures = 1\n") == (3, 1)
    with pytest.raises(FlowError):
        reset_result("reset_unknowns = 0\n")
