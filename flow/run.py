#!/usr/bin/env python3
import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "config.mk"
REPORT = ROOT / "flow" / "report.tcl"
NETLIST = ROOT / "build" / "syn" / "clads_seq.v"   # placed as it is, see config.mk
STAGES = Path("ihp-sg13g2") / "clads_seq" / "base"
TOOLS = ["make", "openroad", "yosys", "klayout"]
TIMEOUT_S = 1800

SLACK = re.compile(r"^slack (\w+) setup (\S+) hold (\S+)\s*$")
CELLS = re.compile(r"^cells (\d+) area (\S+)\s*$")
CORNERS = ("slow", "fast")
LARGEST_SLACK_NS = 1e3   # OpenSTA gives 1e30 where a corner has no constrained path
ROUTE_KEY = "detailedroute__route__drc_errors"


class FlowError(Exception):
    pass


def slack_value(text):
    try:
        value = float(text)
    except ValueError as error:
        raise FlowError(f"slack {text!r} is not a number") from error
    if not math.isfinite(value) or abs(value) > LARGEST_SLACK_NS:
        raise FlowError(f"slack {text} ns means no constrained path")
    return value


def parse_timing(text):
    """Return ({corner: (setup_ns, hold_ns)}, cells, area_um2) from report.tcl's output."""
    slacks = {}
    size = None
    for line in text.splitlines():
        if line.startswith("slack "):
            found = SLACK.match(line)
            if found is None:
                raise FlowError(f"unreadable slack line: {line!r}")
            corner = found.group(1)
            if corner in slacks:
                raise FlowError(f"two slack lines for the {corner} corner")
            slacks[corner] = (slack_value(found.group(2)), slack_value(found.group(3)))
        elif line.startswith("cells "):
            found = CELLS.match(line)
            if found is None or size is not None:
                raise FlowError(f"unreadable or repeated cell line: {line!r}")
            size = int(found.group(1)), float(found.group(2))
    if sorted(slacks) != sorted(CORNERS):
        raise FlowError(f"slack lines for {sorted(slacks)}, expected {list(CORNERS)}")
    if size is None or size[0] == 0:
        raise FlowError("no cell count in the timing report")
    return slacks, size[0], size[1]


def parse_route(text):
    """Return the violations left after detailed routing from the route stage's metrics."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowError(f"route metrics are not JSON: {error}") from error
    value = metrics.get(ROUTE_KEY) if isinstance(metrics, dict) else None
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise FlowError(f"route metrics lack a count under {ROUTE_KEY}")
    return value


def figures(timing_text, route_text):
    slacks, cells, area = parse_timing(timing_text)
    result = {}
    for corner in CORNERS:
        setup, hold = slacks[corner]
        result[f"slack_{corner}_ns"] = min(setup, hold)
    result["route_violations"] = parse_route(route_text)
    for corner in CORNERS:
        setup, hold = slacks[corner]
        result[f"setup_{corner}_ns"] = setup
        result[f"hold_{corner}_ns"] = hold
    result["cells"] = cells
    result["area_um2"] = area
    return result


def run(command, log, work, timeout):
    try:
        with open(log, "w") as output:
            done = subprocess.run(command, cwd=work, stdout=output, stderr=subprocess.STDOUT,
                                  timeout=timeout)
    except subprocess.TimeoutExpired as error:
        raise FlowError(f"time-out after {timeout} s: {' '.join(command)}") from error
    if done.returncode != 0:
        raise FlowError(f"exit {done.returncode}: {' '.join(command)}, see {log}")


def main():
    start = time.monotonic()
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    work.mkdir(parents=True, exist_ok=True)
    try:
        flow_home = os.environ.get("FLOW_HOME")
        if not flow_home or not (Path(flow_home) / "Makefile").is_file():
            raise FlowError("FLOW_HOME does not name an OpenROAD-flow-scripts flow folder")
        missing = [tool for tool in TOOLS if shutil.which(tool) is None]
        if missing:
            raise FlowError(f"not on the path: {', '.join(missing)}")
        if not NETLIST.is_file():
            raise FlowError(f"missing {NETLIST.relative_to(ROOT)}, run make seq first")

        # A stale stage would let make skip the run, so every stage starts afresh.
        for folder in ("logs", "objects", "reports", "results"):
            shutil.rmtree(work / folder, ignore_errors=True)

        make = ["make", "-f", str(Path(flow_home) / "Makefile"), f"DESIGN_CONFIG={CONFIG}",
                f"WORK_HOME={work}"]
        run(make + ["finish"], work / "flow.log", work, TIMEOUT_S)
        run(make + ["run", f"RUN_SCRIPT={REPORT}", "RUN_LOG_NAME_STEM=clads_report"],
            work / "report.log", work, 600)

        route = work / "logs" / STAGES / "5_2_route.json"
        if not route.is_file():
            raise FlowError(f"missing {route}")
        result = figures((work / "report.log").read_text(), route.read_text())
    except (FlowError, OSError) as error:
        print(f"flow did not run: {error}", file=sys.stderr)
        return 1

    for name, value in result.items():
        text = f"{value:.4f}" if isinstance(value, float) else str(value)
        print(f"{name} = {text}")
    print(f"run_minutes = {(time.monotonic() - start) / 60:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
