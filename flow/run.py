"""Runs the readout logic through the stock OpenROAD flow and prints its slack and violations.

    python3 flow/run.py

The flow works in $SIGNOFF_DIR/flow under the sign-off command, else in build/flow.
"""

import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
TIMING_SCRIPT = ROOT / "flow" / "final_timing.tcl"
CORNERS = ("slow", "fast")
STAGE = Path("sky130hd") / "event_readout" / "base"
WORK_FOLDERS = ("logs", "objects", "reports", "results")
TOOLS = ("make", "yosys", "openroad", "klayout")

SLACK_LINE = re.compile(r"^\s*(-?\d+\.\d+)\s+slack \((MET|VIOLATED)\)\s*$")
ROUTE_VIOLATIONS = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
ANTENNA_NETS = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations\.")


class FlowError(Exception):
    pass


def worst_slack(text):
    """The least slack of an OpenSTA report_checks report."""
    slacks = []
    for line in text.splitlines():
        if "slack (" not in line:
            continue
        match = SLACK_LINE.match(line)
        if not match:
            raise FlowError(f"slack line '{line.strip()}' cannot be read")
        value, verdict = match.groups()
        if value.startswith("-") != (verdict == "VIOLATED"):
            raise FlowError(f"slack line '{line.strip()}' contradicts itself")
        slacks.append(float(value))
    if not slacks:
        raise FlowError("the report holds no timed path")
    return min(slacks)


def last_count(pattern, text, what):
    found = pattern.findall(text)
    if not found:
        raise FlowError(f"the route log gives no {what}")
    return int(found[-1])


def route_violations(drc_report, route_log):
    """Detailed-route DRC count, from the router's report and checked against its log."""
    entries = 0
    for line in drc_report.splitlines():
        if line.startswith("violation type:"):
            entries += 1
        elif line.strip() and not line[0].isspace():
            raise FlowError(f"DRC report line '{line.strip()}' cannot be read")
    logged = last_count(ROUTE_VIOLATIONS, route_log, "violation count")
    if entries != logged:
        raise FlowError(f"the DRC report lists {entries} violations and the route log {logged}")
    return entries


def read_report(path):
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    return path.read_text(errors="replace")


def figures(work):
    """The five figures from the reports of a finished run in work."""
    reports = work / "reports" / STAGE
    route_log = read_report(work / "logs" / STAGE / "5_2_route.log")
    values = {}
    for corner in CORNERS:
        values[f"setup_{corner}_ns"] = worst_slack(read_report(reports / f"final_{corner}_setup.rpt"))
        values[f"hold_{corner}_ns"] = worst_slack(read_report(reports / f"final_{corner}_hold.rpt"))
    drc = route_violations(read_report(reports / "5_route_drc.rpt"), route_log)
    antennas = last_count(ANTENNA_NETS, route_log, "antenna check")
    values["violations"] = drc + antennas
    return values


def run_step(step, command, environment, log, work):
    with open(log, "w") as output:
        done = subprocess.run(command, cwd=work, env=environment, stdout=output,
                              stderr=subprocess.STDOUT)
    if done.returncode != 0:
        tail = log.read_text(errors="replace").splitlines()[-40:]
        raise FlowError(f"{step} exited with status {done.returncode}, see {log}:\n"
                        + "\n".join(tail))


def run_flow(work):
    flow_home = os.environ.get("FLOW_HOME", "")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        raise FlowError("FLOW_HOME does not hold the OpenROAD flow's Makefile")
    pdk_root = os.environ.get("PDK_ROOT", "")
    if not pdk_root or not (Path(pdk_root) / "sky130A").is_dir():
        raise FlowError("PDK_ROOT does not hold sky130A")
    for tool in TOOLS:
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} is not on PATH")

    # every run starts from the sources
    work.mkdir(parents=True, exist_ok=True)
    for name in WORK_FOLDERS:
        shutil.rmtree(work / name, ignore_errors=True)

    # Yosys's abc hangs under a long TMPDIR
    environment = dict(os.environ, TMPDIR="/tmp")
    make = ["make", "-f", str(Path(flow_home) / "Makefile"), f"DESIGN_CONFIG={CONFIG}",
            f"WORK_HOME={work}", "NUM_CORES=2"]
    run_step("the flow", make + ["finish"], environment, work / "flow.log", work)

    for corner in CORNERS:
        timing = ["run", f"RUN_SCRIPT={TIMING_SCRIPT}", f"RUN_LOG_NAME_STEM=7_timing_{corner}"]
        run_step(f"timing at the {corner} corner", make + timing, dict(environment, TIMING_CORNER=corner),
                 work / f"timing_{corner}.log", work)


def main():
    start = time.monotonic()
    signoff_dir = os.environ.get("SIGNOFF_DIR")
    work = Path(signoff_dir) / "flow" if signoff_dir else ROOT / "build" / "flow"
    try:
        run_flow(work.resolve())
        values = figures(work.resolve())
    except FlowError as error:
        print(f"flow/run.py: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:g}" if name == "violations" else f"{name} = {value:.4f}")
    print(f"run_s = {time.monotonic() - start:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
