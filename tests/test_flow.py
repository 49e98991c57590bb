import importlib.util
from pathlib import Path

import pytest

spec = importlib.util.spec_from_file_location("flow_run", Path(__file__).resolve().parents[1] / "flow" / "run.py")
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)


def report(setup="0.0799", hold="0.2557", slew="0", cap="0"):
    return (f"[INFO ORD-0030] Using 1 thread(s).\nworst slack max {setup}\nworst slack min {hold}\n"
            f"max slew violations {slew}\nmax capacitance violations {cap}\n")


POWER = """Group                  Internal  Switching    Leakage      Total
                          Power      Power      Power      Power (Watts)
----------------------------------------------------------------
Sequential             4.80e-04   1.10e-06   3.20e-09   4.81e-04  48.4%
----------------------------------------------------------------
Total                  7.81e-04   2.14e-04   9.40e-09   9.95e-04 100.0%
                          78.6%      21.4%       0.0%
"""


def test_known_report():
    found = flow.parse_sta(report(setup="-0.125", hold="0.25", slew="3", cap="1"))
    assert found == {"setup_slack_ns": -0.125, "hold_slack_ns": 0.25, "slew_violations": 3,
                     "capacitance_violations": 1}


def test_power_in_mw():
    assert flow.parse_power_mw(POWER) == pytest.approx(0.995)


@pytest.mark.parametrize("first, second", [("slow", "fast"), ("fast", "slow")])
def test_worst_of_both_corners_in_either_order(first, second):
    corners = {first: flow.parse_sta(report(setup="0.5", hold="0.02", slew="1")),
               second: flow.parse_sta(report(setup="-0.3", hold="0.4", cap="2"))}
    figures = flow.judge(corners, route=4)
    assert figures == {"setup_slack_ns": -0.3, "hold_slack_ns": 0.02, "violations": 7}


def test_typical_corner_is_not_judged():
    corners = {name: flow.parse_sta(report()) for name in ("slow", "fast")}
    corners["typical"] = flow.parse_sta(report(setup="-9", hold="-9", slew="9"))
    assert flow.judge(corners, route=0)["setup_slack_ns"] == pytest.approx(0.0799)


def test_missing_corner_fails():
    with pytest.raises(flow.FlowError):
        flow.judge({"slow": flow.parse_sta(report())}, route=0)


@pytest.mark.parametrize("text", [
    report().replace("worst slack min 0.2557\n", ""),
    report(setup="INF?"),
    report(hold="INF"),
    report() + "worst slack max 0.5\n",
    "Warning: There are 40 unclocked register/latch pins.\n" + report(),
    "Warning: There is 1 unconstrained endpoint.\n" + report(),
    "Error: constraint.sdc line 3, clock cnt_clk not found.\n" + report(),
    "",
])
def test_missing_garbled_or_unsound_report_fails(text):
    with pytest.raises(flow.FlowError):
        flow.parse_sta(text)


def test_route_violations():
    assert flow.route_violations({"detailedroute__route__drc_errors": 2,
                                  "detailedroute__antenna__violating__nets": 1}) == 3
    with pytest.raises(flow.FlowError):
        flow.route_violations({"detailedroute__route__drc_errors": 0})


def test_garbled_power_fails():
    with pytest.raises(flow.FlowError):
        flow.parse_power_mw(POWER.replace("9.95e-04 100.0%", "n/a 100.0%"))
    with pytest.raises(flow.FlowError):
        flow.parse_power_mw("")
