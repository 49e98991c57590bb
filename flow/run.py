#!/usr/bin/env python3
"""The controller through the stock OpenROAD flow, then timed one Liberty corner at a time."""
import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
HERE = Path(__file__).resolve().parent
DESIGN = HERE / "pll_ctrl"
LIBRARY = "sky130A/libs.ref/sky130_fd_sc_hd/lib"
CORNERS = {
    "slow": "sky130_fd_sc_hd__ss_100C_1v60.lib",
    "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib",
    "typical": "sky130_fd_sc_hd__tt_025C_1v80.lib",
}
JUDGED = ("slow", "fast")
FLOW_CORES = 2


class FlowError(Exception):
    pass


def number(pattern, text, what):
    """The one number that a pattern finds in a report; none or several is an error."""
    found = re.findall(pattern, text, re.MULTILINE)
    if len(found) != 1:
        raise FlowError(f"{what}: {len(found)} matches in the report")
    try:
        value = float(found[0])
    except ValueError:
        raise FlowError(f"{what}: not a number: {found[0]}") from None
    if not math.isfinite(value):
        raise FlowError(f"{what}: {found[0]}, so nothing was timed")
    return value


def parse_sta(text):
    """Slacks and design-rule counts of one corner's timing report."""
    problem = re.search(r"^(Warning: There .*|Error.*)$", text, re.MULTILINE)
    if problem:
        raise FlowError(f"timing set-up: {problem.group(1).strip()}")
    return {
        "setup_slack_ns": number(r"^worst slack max (\S+)$", text, "setup slack"),
        "hold_slack_ns": number(r"^worst slack min (\S+)$", text, "hold slack"),
        "slew_violations": number(r"^max slew violations (\S+)$", text, "slew violations"),
        "capacitance_violations": number(r"^max capacitance violations (\S+)$", text,
                                         "capacitance violations"),
    }


def parse_power_mw(text):
    """Total power of the typical corner's power report, in mW."""
    return 1e3 * number(r"^Total\s+\S+\s+\S+\s+\S+\s+(\S+)\s+100\.0%$", text, "total power")


def route_violations(metrics):
    """Design-rule and antenna violations that detailed routing leaves."""
    keys = ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets")
    missing = [key for key in keys if key not in metrics]
    if missing:
        raise FlowError(f"route metrics: no {', '.join(missing)}")
    return sum(int(metrics[key]) for key in keys)


def judge(corners, route):
    """Worst slack over the judged corners, and every violation the flow and the timing found."""
    missing = [name for name in JUDGED if name not in corners]
    if missing:
        raise FlowError(f"no timing of the {', '.join(missing)} corner")
    return {
        "setup_slack_ns": min(corners[name]["setup_slack_ns"] for name in JUDGED),
        "hold_slack_ns": min(corners[name]["hold_slack_ns"] for name in JUDGED),
        "violations": route + sum(corners[name]["slew_violations"] + corners[name]["capacitance_violations"]
                                  for name in JUDGED),
    }


def run(command, log, env):
    with open(log, "w") as out:
        result = subprocess.run(command, stdout=out, stderr=subprocess.STDOUT, env=env)
    if result.returncode != 0:
        tail = "".join(Path(log).read_text().splitlines(keepends=True)[-15:])
        raise FlowError(f"{command[0]} exited with {result.returncode} ({log}):\n{tail}")
    return Path(log).read_text()


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow")).resolve()
    work.mkdir(parents=True, exist_ok=True)
    env = dict(os.environ)
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not env.get(name):
            raise FlowError(f"{name} is not set")

    # the stock flow, all of it in the run's own folder
    run(["make", "-f", f"{env['FLOW_HOME']}/Makefile", f"DESIGN_CONFIG={DESIGN / 'config.mk'}",
         f"WORK_HOME={work}", f"NUM_CORES={FLOW_CORES}"], work / "flow.log", env)
    results = work / "results/sky130hd/pll_ctrl/base"
    logs = work / "logs/sky130hd/pll_ctrl/base"
    route = route_violations(json.loads((logs / "5_2_route.json").read_text()))
    report = json.loads((logs / "6_report.json").read_text())

    corners = {}
    for name, lib in CORNERS.items():
        corner_env = dict(env, FLOW_ODB=str(results / "6_final.odb"), FLOW_SPEF=str(results / "6_final.spef"),
                          FLOW_SDC=str(DESIGN / "constraint.sdc"), FLOW_CORNER=name,
                          FLOW_LIB=f"{env['PDK_ROOT']}/{LIBRARY}/{lib}")
        text = run(["openroad", "-exit", "-no_init", "-threads", "1", str(HERE / "sta.tcl")],
                   work / f"sta_{name}.log", corner_env)
        corners[name] = parse_sta(text)
        print(f"{name}: setup {corners[name]['setup_slack_ns']:.4f} ns, hold {corners[name]['hold_slack_ns']:.4f} ns")
        if name == "typical":
            power = parse_power_mw(text)

    figures = judge(corners, route)
    print(f"route violations: {route}")
    print(f"setup_slack_ns = {figures['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {figures['hold_slack_ns']:.4f}")
    print(f"violations = {figures['violations']:.0f}")
    print(f"area_um2 = {report['finish__design__instance__area']:.1f}")
    print(f"core_area_um2 = {report['finish__design__core__area']:.1f}")
    print(f"power_mw = {power:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, OSError, KeyError, ValueError) as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
