#!/usr/bin/env python3
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
NICKNAME = "huarail_sequencer"
PLATFORM = "ihp-sg13g2"
CORNERS = ("slow", "fast")


class FlowError(Exception):
    pass


# REPORTS

def parse_slack(text):
    """Worst setup and hold slack over both corners from the output of slack.tcl, in ns."""
    slack = {}
    for corner, check, value in re.findall(r"(?m)^slack (\w+) (setup|hold) (\S+)\s*$", text):
        try:
            number = float(value)
        except ValueError:
            raise FlowError(f"unreadable {check} slack at {corner}: {value!r}") from None
        if not math.isfinite(number) or abs(number) > 1e6:
            raise FlowError(f"{check} slack at {corner} is {value}, so no path was timed")
        slack[corner, check] = number
    missing = [f"{check} at {corner}" for corner in CORNERS for check in ("setup", "hold")
               if (corner, check) not in slack]
    if missing:
        raise FlowError(f"no slack for {', '.join(missing)}")
    endpoints = re.search(r"(?m)^endpoints (\d+)\s*$", text)
    if not endpoints or int(endpoints[1]) == 0:
        raise FlowError("no timed endpoint")
    return slack


def worst(slack):
    """Worst setup and worst hold slack over the corners."""
    return (min(slack[corner, "setup"] for corner in CORNERS),
            min(slack[corner, "hold"] for corner in CORNERS))


def count_violations(path):
    """Violations in the detailed router's DRC report; an empty report is a clean route."""
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"no route report {path}")
    return len(re.findall(r"(?mi)^\s*violation type:", path.read_text()))


# FLOW

def run(command, log, env):
    with open(log, "w") as stream:
        status = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT, env=env).returncode
    if status:
        tail = Path(log).read_text().splitlines()[-30:]
        raise FlowError(f"{command[0]} stopped with status {status} (log {log}):\n" + "\n".join(tail))


def main():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise FlowError("FLOW_HOME does not point at the OpenROAD flow")
    for tool in ("make", "openroad", "yosys"):
        if not shutil.which(tool):
            raise FlowError(f"missing tool {tool}")

    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow")) / "orfs"
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    env = dict(os.environ, HUARAIL_ROOT=str(ROOT))
    env.setdefault("NUM_CORES", "1")
    make = ["make", "-C", flow_home, f"DESIGN_CONFIG={ROOT}/flow/config.mk", f"WORK_HOME={work}"]

    start = os.times()
    run(make + ["finish"], work / "flow.log", env)

    # The stock flow's corner libraries, as the flow itself used them
    query = subprocess.run(make + ["--no-print-directory", "print-SLOW_LIB_FILES", "print-FAST_LIB_FILES"],
                           capture_output=True, text=True, env=env)
    libraries = dict(re.findall(r"(?m)^(SLOW_LIB_FILES|FAST_LIB_FILES): (.+?)\s*$", query.stdout))
    if len(libraries) != 2:
        raise FlowError(f"the flow names no corner libraries:\n{query.stdout}{query.stderr}")

    results = work / "results" / PLATFORM / NICKNAME / "base"
    reports = work / "reports" / PLATFORM / NICKNAME / "base"
    env.update(libraries, FLOW_ODB=str(results / "6_final.odb"), FLOW_SPEF=str(results / "6_final.spef"),
               FLOW_SDC=str(ROOT / "flow" / "constraint.sdc"))
    for name in ("FLOW_ODB", "FLOW_SPEF"):
        if not Path(env[name]).is_file():
            raise FlowError(f"the flow wrote no {env[name]}")
    run(["openroad", "-no_init", "-no_splash", "-exit", str(ROOT / "flow" / "slack.tcl")], work / "slack.log", env)

    slack = parse_slack((work / "slack.log").read_text())
    violations = count_violations(reports / "5_route_drc.rpt")
    end = os.times()
    cpu = end.children_user + end.children_system - start.children_user - start.children_system

    for (corner, check), value in sorted(slack.items()):
        print(f"{check}_slack_{corner}_ns = {value:.4f}")
    setup, hold = worst(slack)
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"route_violations = {violations}")
    print(f"CPU time of the flow and timing: {cpu:.0f} s")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
