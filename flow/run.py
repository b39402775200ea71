#!/usr/bin/env python3
# ============================================================================
# run.py : calsar through the stock OpenROAD flow
# ============================================================================
import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT      = Path(__file__).resolve().parent.parent
CONFIG    = ROOT / "flow" / "config.mk"
PLATFORM  = "ihp-sg13g2"
DESIGN    = "calsar"
CORNERS   = ("slow", "fast")
DERATE    = {"early": 0.95, "late": 1.05}
MAX_CORES = 2
LOG_TAIL  = 40            # lines of the flow's log shown when it stops

SLACK_LINE  = re.compile(r"^\s*(\S+)\s+slack \((MET|VIOLATED)\)\s*$")
CORNER_LINE = re.compile(r"^Corner:\s*(\S+)\s*$")
DERATE_LINE = re.compile(r"^\s*set_timing_derate\s+(.*)$")


class FlowError(Exception):
    pass


# ----------------------------------------------------------------------------
# Readers
# ----------------------------------------------------------------------------

def worst_slack(text, corner):
    """Smallest slack of a report_checks listing, in ns, checked to be of this corner."""
    slacks = []
    corners = set()
    paths = 0
    for line in text.splitlines():
        paths += line.startswith("Startpoint:")
        found = CORNER_LINE.match(line)
        if found:
            corners.add(found.group(1))
        if "slack (" not in line:
            continue
        found = SLACK_LINE.match(line)
        try:
            slack = float(found.group(1))
        except (AttributeError, ValueError):
            raise FlowError(f"unreadable slack line: {line.strip()}") from None
        if not math.isfinite(slack):
            raise FlowError(f"slack is not finite: {line.strip()}")
        slacks.append(slack)
    if not slacks:
        raise FlowError("no slack in the report")
    if len(slacks) != paths:
        raise FlowError(f"{paths} paths but {len(slacks)} slacks in the report")
    if corners != {corner}:
        raise FlowError(f"report is of corner {sorted(corners)}, not {corner}")
    return min(slacks)


def metric(text, name):
    """One number from an ORFS metrics file."""
    try:
        value = json.loads(text)[name]
    except json.JSONDecodeError as error:
        raise FlowError(f"metrics file is not JSON ({error})") from None
    except (KeyError, TypeError):
        raise FlowError(f"metric {name} is missing") from None
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise FlowError(f"metric {name} is not a number: {value!r}")
    return value


def route_violations(text):
    """DRC errors and antenna-violating nets left by the detailed router."""
    count = (metric(text, "detailedroute__route__drc_errors")
             + metric(text, "detailedroute__antenna__violating__nets"))
    if count != int(count) or count < 0:
        raise FlowError(f"violation count is not a whole number: {count}")
    return int(count)


def derates(text):
    """Early and late derate of an SDC, where each applies to all delays."""
    found = {}
    for line in text.splitlines():
        match = DERATE_LINE.match(line)
        if not match:
            continue
        words = match.group(1).split()
        if len(words) != 2 or words[0] not in ("-early", "-late"):
            raise FlowError(f"derate not on every delay: {line.strip()}")
        try:
            found[words[0][1:]] = float(words[1])
        except ValueError:
            raise FlowError(f"unreadable derate: {line.strip()}") from None
    for kind in ("early", "late"):
        if kind not in found:
            raise FlowError(f"no {kind} derate in the SDC")
    return found


# ----------------------------------------------------------------------------
# Flow run
# ----------------------------------------------------------------------------

def run_flow(work):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        raise FlowError("FLOW_HOME does not hold OpenROAD-flow-scripts")
    if shutil.which("make") is None:
        raise FlowError("make is not on PATH")

    # Yosys's abc hangs under a long TMPDIR, as signoff's run folders give.
    env = dict(os.environ)
    env["TMPDIR"] = "/tmp"
    env["NUM_CORES"] = str(min(len(os.sched_getaffinity(0)), MAX_CORES))

    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    command = ["make", "-f", str(Path(flow_home) / "Makefile"),
               f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", "finish"]
    log = work / "flow.log"
    start = time.monotonic()
    before = os.times()
    with open(log, "w") as out:
        status = subprocess.run(command, cwd=work, env=env, stdout=out,
                                stderr=subprocess.STDOUT).returncode
    after = os.times()
    wall = time.monotonic() - start
    cpu = (after.children_user - before.children_user
           + after.children_system - before.children_system)
    if status != 0:
        tail = log.read_text(errors="replace").splitlines()[-LOG_TAIL:]
        sys.stderr.write("\n".join(tail) + "\n")
        raise FlowError(f"the flow stopped with exit code {status}, log in {log}")
    print(f"flow: {wall:.0f} s wall, {cpu:.0f} s CPU on {env['NUM_CORES']} cores, in {work}")


def read_figures(work):
    logs = work / "logs" / PLATFORM / DESIGN / "base"
    reports = work / "reports" / PLATFORM / DESIGN / "base"
    results = work / "results" / PLATFORM / DESIGN / "base"

    def text(path):
        if not path.is_file():
            raise FlowError(f"{path} is missing")
        return path.read_text(errors="replace")

    # ---- derate of the SDC that the final report read
    sdc = results / "6_1_fill.sdc"
    for kind, value in derates(text(sdc)).items():
        if abs(value - DERATE[kind]) > 1e-6:
            raise FlowError(f"{kind} derate is {value} in {sdc}, not {DERATE[kind]}")

    # ---- detailed route: DRC errors and antenna violations
    figures = {"route_violations": route_violations(text(logs / "5_2_route.json"))}

    # ---- slacks of each corner, from the final report step
    for corner in CORNERS:
        for check in ("setup", "hold"):
            path = reports / f"6_{check}_{corner}.rpt"
            try:
                figures[f"{check}_slack_{corner}_ns"] = worst_slack(text(path), corner)
            except FlowError as error:
                raise FlowError(f"{path}: {error}") from None
    return figures


def main():
    run_folder = os.environ.get("SIGNOFF_DIR")
    work = Path(run_folder) / "orfs" if run_folder else ROOT / "build" / "flow"
    try:
        run_flow(work)
        figures = read_figures(work)
    except FlowError as error:
        sys.exit(f"flow: {error}")
    print(f"route_violations = {figures['route_violations']}")
    for corner in CORNERS:
        for check in ("setup", "hold"):
            name = f"{check}_slack_{corner}_ns"
            print(f"{name} = {figures[name]:.4f}")


if __name__ == "__main__":
    main()
