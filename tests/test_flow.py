# Flow report reader tests

import pytest

from conftest import CASES
from ortiva.flow import FlowError, read_corner_slack, read_route_violations, read_worst_slack

SLOW = CASES / "flow_slack_slow.rpt"
FAST = CASES / "flow_slack_fast.rpt"
NEGATIVE = CASES / "flow_slack_negative.rpt"


def test_corner_slack():
    assert read_corner_slack(SLOW) == (77.6752, 0.6834)
    assert read_corner_slack(NEGATIVE) == (-1.25, -0.031)


@pytest.mark.parametrize("slow, fast, setup, hold", [
    (SLOW, FAST, 77.6752, 0.2102),
    (FAST, SLOW, 77.6752, 0.2102),
    (SLOW, NEGATIVE, -1.25, -0.031),
    (NEGATIVE, FAST, -1.25, -0.031),
])
def test_worst_over_corners(slow, fast, setup, hold):
    worst_setup, worst_hold, by_corner = read_worst_slack({"slow": slow, "fast": fast})
    assert (worst_setup, worst_hold) == (setup, hold)
    assert by_corner["fast"] == read_corner_slack(fast)


@pytest.mark.parametrize("name", [
    "flow_slack_missing.rpt",
    "flow_slack_truncated.rpt",
    "flow_slack_garbled.rpt",
    "flow_slack_unconstrained.rpt",
])
def test_bad_slack_report(name):
    with pytest.raises(FlowError):
        read_worst_slack({"slow": SLOW, "fast": CASES / name})


def test_route_violations():
    assert read_route_violations(CASES / "flow_route.log") == 0
    assert read_route_violations(CASES / "flow_route_left.log") == 3


@pytest.mark.parametrize("name", [
    "flow_route_missing.log",
    "flow_route_truncated.log",
    "flow_route_garbled.log",
])
def test_bad_route_log(name):
    with pytest.raises(FlowError):
        read_route_violations(CASES / name)
