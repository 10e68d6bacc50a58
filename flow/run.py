#!/usr/bin/env python3
"""Stock OpenROAD flow of lakhv_ctrl on sky130hd, printing its violations and each corner's slack."""

import argparse
import json
import math
import os
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "config.mk"
WORK = ROOT / "build" / "flow"
DESIGN = "lakhv_ctrl"
PLATFORM = "sky130hd"
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
DERATES = ("set_timing_derate -early 0.9500", "set_timing_derate -late 1.0500")

# Violation counts from the steps' metrics, each the sum of its keys
METRICS = {
    "route_drc": ("5_2_route.json", ["detailedroute__route__drc_errors"]),
    "antenna_nets": ("5_2_route.json", ["detailedroute__antenna__violating__nets"]),
    "placement": ("5_3_fillcell.json", ["design__violations"]),
    "slew_cap_fanout": ("6_report.json", ["finish__timing__drv__max_slew", "finish__timing__drv__max_cap",
                                          "finish__timing__drv__max_fanout"]),
    "timing_endpoints": ("6_report.json", ["finish__timing__drv__setup_violation_count",
                                           "finish__timing__drv__hold_violation_count"]),
}

# A slack this large is OpenSTA's infinity, which means no constrained path
NO_PATH_NS = 1e6


class FlowError(Exception):
    pass


def folders(work):
    tail = Path(PLATFORM) / DESIGN / "base"
    return {name: Path(work) / name / tail for name in ("logs", "reports", "results")}


def run_flow(work):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not os.environ.get("PDK_ROOT"):
        raise FlowError("FLOW_HOME and PDK_ROOT must be set")
    makefile = Path(flow_home) / "Makefile"
    if not makefile.is_file():
        raise FlowError(f"missing {makefile}")

    # Every run starts empty, so no step is skipped on a stale result
    shutil.rmtree(work, ignore_errors=True)
    Path(work).mkdir(parents=True)
    log = Path(work) / "flow.log"

    command = ["make", "-f", str(makefile), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", "all", "drc"]
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    start = time.monotonic()
    with open(log, "w") as output:
        status = subprocess.run(command, cwd=work, stdout=output, stderr=subprocess.STDOUT).returncode
    wall = time.monotonic() - start
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    if status != 0:
        raise FlowError(f"the flow failed with status {status}, see {log}")
    return cpu, wall


def count(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FlowError(f"{where} is not a count: {value!r}")
    if value < 0 or value != int(value):
        raise FlowError(f"{where} is not a count: {value!r}")
    return int(value)


def read_metrics(path):
    try:
        metrics = json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise FlowError(f"missing {path}") from None
    except json.JSONDecodeError as error:
        raise FlowError(f"{path} is not JSON: {error}") from None
    if not isinstance(metrics, dict):
        raise FlowError(f"{path} holds no metrics")
    return metrics


def read_violations(logs, reports):
    found = {}
    for name, (file, keys) in METRICS.items():
        metrics = read_metrics(Path(logs) / file)
        total = 0
        for key in keys:
            if key not in metrics:
                raise FlowError(f"{file} has no {key}")
            total += count(metrics[key], f"{file}:{key}")
        found[name] = total

    drc = Path(reports) / "6_drc_count.rpt"
    try:
        text = drc.read_text().strip()
    except FileNotFoundError:
        raise FlowError(f"missing {drc}") from None
    if not text.isdigit():
        raise FlowError(f"{drc} is not a count: {text!r}")
    found["gds_drc"] = int(text)
    return found


def read_slacks(path):
    """Worst slack in ns of each check and corner, from the lines of flow/corner_slack.tcl."""
    try:
        lines = Path(path).read_text().splitlines()
    except FileNotFoundError:
        raise FlowError(f"missing {path}") from None
    if not lines or lines[0].split() != ["unit", "ns"]:
        raise FlowError(f"{path} does not begin with its unit, ns")

    worst = {}
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != 5 or fields[0] not in CHECKS or fields[1] not in CORNERS:
            raise FlowError(f"{path}:{number}: unread line {line!r}")
        try:
            slack = float(fields[2])
        except ValueError:
            raise FlowError(f"{path}:{number}: slack {fields[2]!r} is not a number") from None
        if not math.isfinite(slack) or abs(slack) >= NO_PATH_NS:
            raise FlowError(f"{path}:{number}: no constrained path ({fields[2]})")
        key = (fields[0], fields[1])
        worst[key] = min(slack, worst.get(key, slack))

    missing = [f"{check} at {corner}" for corner in CORNERS for check in CHECKS if (check, corner) not in worst]
    if missing:
        raise FlowError(f"{path} has no path for " + ", ".join(missing))
    return worst


def check_derates(path):
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise FlowError(f"missing {path}") from None
    for line in DERATES:
        if line not in text.splitlines():
            raise FlowError(f"{path} lacks '{line}'")


def read_figures(work):
    where = folders(work)
    check_derates(where["results"] / "6_final.sdc")
    violations = read_violations(where["logs"], where["reports"])
    slacks = read_slacks(where["reports"] / "6_corner_slack.rpt")

    figures = {"violations": sum(violations.values())}
    figures.update(violations)
    for corner in CORNERS:
        for check in CHECKS:
            figures[f"{check}_slack_{corner}_ns"] = slacks[(check, corner)]
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", type=Path, default=WORK, help="the flow's folder, emptied first")
    parser.add_argument("--no-run", action="store_true", help="read the reports of the last run only")
    args = parser.parse_args(argv)
    work = args.work.resolve()

    try:
        timing = None if args.no_run else run_flow(work)
        figures = read_figures(work)
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    if timing:
        cpu, wall = timing
        print(f"cpu_min = {cpu / 60:.2f}")
        print(f"wall_min = {wall / 60:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
