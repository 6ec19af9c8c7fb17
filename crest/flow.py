# Trim decoder place and route

import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

CONFIG = "flow/config.mk"
REPORT_SCRIPT = "flow/trim_ctrl_report.tcl"
WORK = "build/flow"
CORNERS = ("slow", "fast")
STAGES = ("synth", "floorplan", "place", "cts", "route", "finish")
ORFS_FOLDERS = ("logs", "objects", "reports", "results")
ROUTE_LOG = "logs/sky130hd/trim_ctrl/base/5_2_route.log"
STAGE_TIMEOUT = 1800

# A slack this large is OpenSTA's infinity: no path was timed.
SLACK_LIMIT_NS = 1e6

TIMING_LINE = re.compile(r"^trim_ctrl timing: (\S+) setup (\S+) hold (\S+)\s*$", re.M)
PORTS_LINE = re.compile(r"^trim_ctrl ports: (\d+) timed, (\d+) untimed(.*)$", re.M)
ANTENNA_LINE = re.compile(r"^\[INFO ANT-0002\] Found (\S+) net violations\.\s*$", re.M)
ROUTE_LINE = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\S+)\.\s*$", re.M)
DONE_LINE = re.compile(r"^trim_ctrl report done\s*$", re.M)


class FlowError(RuntimeError):
    pass


def read_count(text, what):
    if not re.fullmatch(r"\d+", text):
        raise FlowError(f"{what} '{text}' is not a count")
    return int(text)


def read_slack(text, what):
    try:
        value = float(text)
    except ValueError:
        raise FlowError(f"{what} '{text}' is not a number")
    if not math.isfinite(value) or abs(value) >= SLACK_LIMIT_NS:
        raise FlowError(f"{what} is {text}, so no path was timed")
    return value


def parse_timing(report, corners=CORNERS):
    """Return {corner: (setup, hold)} in ns from the report's timing lines, one for each corner."""
    slacks = {}
    for corner, setup, hold in TIMING_LINE.findall(report):
        if corner in slacks:
            raise FlowError(f"corner {corner} is reported twice")
        slacks[corner] = (read_slack(setup, f"setup slack at {corner}"),
                          read_slack(hold, f"hold slack at {corner}"))
    missing = [corner for corner in corners if corner not in slacks]
    if missing:
        raise FlowError(f"no timing line for corner {', '.join(missing)}")
    extra = sorted(set(slacks) - set(corners))
    if extra:
        raise FlowError(f"timing line for an unknown corner {', '.join(extra)}")
    return slacks


def worst_slack(slacks):
    """Return the worst setup and the worst hold slack over the corners."""
    return min(setup for setup, _ in slacks.values()), min(hold for _, hold in slacks.values())


def parse_ports(report):
    matches = PORTS_LINE.findall(report)
    if len(matches) != 1:
        raise FlowError(f"expected one ports line, found {len(matches)}")
    timed, untimed, names = matches[0]
    if int(timed) == 0:
        raise FlowError("no port is timed")
    if int(untimed) > 0:
        raise FlowError(f"{untimed} ports have no timed path:{names}")
    return int(timed)


def parse_antennas(report):
    matches = ANTENNA_LINE.findall(report)
    if len(matches) != 1:
        raise FlowError(f"expected one antenna line, found {len(matches)}")
    return read_count(matches[0], "antenna net violations")


def parse_route(log):
    """Return the violations left by the detailed router's last iteration."""
    matches = ROUTE_LINE.findall(log)
    if not matches:
        raise FlowError("the route log has no count of violations")
    return read_count(matches[-1], "routing violations")


def parse_report(report, route_log):
    if not DONE_LINE.search(report):
        raise FlowError("the report stopped before its end")
    slacks = parse_timing(report)
    timed = parse_ports(report)
    routing = parse_route(route_log)
    antennas = parse_antennas(report)
    setup, hold = worst_slack(slacks)
    return dict(slacks=slacks, timed=timed, routing=routing, antennas=antennas,
                setup=setup, hold=hold, violations=routing + antennas)


def make(flow_home, config, work, targets, log, extra=()):
    command = ["make", "-C", str(flow_home), f"DESIGN_CONFIG={config}", f"WORK_HOME={work}",
               *extra, *targets]
    with open(log, "a") as stream:
        try:
            result = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT,
                                    timeout=STAGE_TIMEOUT)
        except subprocess.TimeoutExpired:
            raise FlowError(f"make {' '.join(targets)} took longer than {STAGE_TIMEOUT} s")
    if result.returncode != 0:
        raise FlowError(f"make {' '.join(targets)} exited with {result.returncode}, see {log}")


def run_flow(flow_home, work):
    config = Path(CONFIG).resolve()
    script = Path(REPORT_SCRIPT).resolve()
    log = work / "flow.log"

    # Start from an empty run, because the flow's make skips stages whose files exist
    for folder in ORFS_FOLDERS:
        shutil.rmtree(work / folder, ignore_errors=True)
    log.write_text("")

    # Run the stock flow stage by stage
    for stage in STAGES:
        print(f"flow: {stage}", flush=True)
        make(flow_home, config, work, [stage], log)

    # Time the routed block and check its antennas
    print("flow: timing the routed block at slow and fast", flush=True)
    report = work / "report.log"
    report.write_text("")
    make(flow_home, config, work, ["run"], report,
         [f"RUN_SCRIPT={script}", "RUN_LOG_NAME_STEM=trim_ctrl_report"])

    route_log = work / ROUTE_LOG
    if not route_log.is_file():
        raise FlowError(f"{route_log} not found")
    return parse_report(report.read_text(), route_log.read_text())


def main():
    for tool in ("make", "yosys", "openroad"):
        if shutil.which(tool) is None:
            print(f"flow: {tool} is not on PATH", file=sys.stderr)
            return 1
    flow_home = Path(os.environ.get("FLOW_HOME", ""))
    if not os.environ.get("FLOW_HOME") or not (flow_home / "Makefile").is_file():
        print("flow: FLOW_HOME does not point at OpenROAD-flow-scripts' flow folder", file=sys.stderr)
        return 1
    if not os.environ.get("PDK_ROOT"):
        print("flow: PDK_ROOT is not set", file=sys.stderr)
        return 1

    work = Path(os.environ.get("SIGNOFF_DIR") or WORK).resolve()
    work.mkdir(parents=True, exist_ok=True)
    start = time.monotonic()
    try:
        result = run_flow(flow_home, work)
    except FlowError as error:
        print(f"flow: failed: {error}", file=sys.stderr)
        return 1

    # Print the corners, then the figures
    for corner, (setup, hold) in result["slacks"].items():
        print(f"flow: {corner} setup slack {setup:.4f} ns, hold slack {hold:.4f} ns")
    print(f"flow: {result['timed']} ports timed, {result['routing']} routing violations, "
          f"{result['antennas']} antenna nets, {time.monotonic() - start:.0f} s")
    print(f"setup_slack_ns = {result['setup']:.4f}")
    print(f"hold_slack_ns = {result['hold']:.4f}")
    print(f"violations = {result['violations']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
