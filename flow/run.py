#!/usr/bin/env python3
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

FLOW_DIR = Path(__file__).resolve().parent
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
CORES = 2

# a slack beyond this is OpenSTA's infinity, which means no path was timed
SLACK_LIMIT_NS = 1e6


class FlowError(Exception):
    pass


def read(path):
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    return path.read_text()


def last_count(log, pattern, what):
    found = re.findall(pattern, log, re.MULTILINE)
    if not found:
        raise FlowError(f"the route log has no {what}")
    return int(found[-1])


def drc_violations(report, log):
    markers = len(re.findall(r"^violation type:", report, re.MULTILINE))
    logged = last_count(log, r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.",
                        "count of routing violations")
    if markers != logged:
        raise FlowError(f"the DRC report lists {markers} violations, the route log {logged}")
    return markers


def antenna_violations(report, log):
    blocks = re.split(r"^Net: ", report, flags=re.MULTILINE)
    if blocks[0].strip():
        raise FlowError("the antenna report does not begin with a net")
    nets = sum("(VIOLATED)" in block for block in blocks[1:])
    logged = last_count(log, r"\[INFO ANT-0002\] Found (\d+) net violations\.",
                        "count of antenna violations")
    if nets != logged:
        raise FlowError(f"the antenna report lists {nets} violating nets, the route log {logged}")
    return nets


def slack(text, corner, check, line, report_name):
    try:
        value = float(text)
    except ValueError:
        raise FlowError(f"unreadable slack in the {report_name}: {line!r}") from None
    if not math.isfinite(value) or abs(value) > SLACK_LIMIT_NS:
        raise FlowError(f"no path was timed for {check} at the {corner} corner in the {report_name}")
    return value


def require_all(values, report_name):
    missing = [f"{check} at {corner}" for corner in CORNERS for check in CHECKS
               if (corner, check) not in values]
    if missing:
        raise FlowError(f"the {report_name} lacks " + ", ".join(missing))


def slacks(report):
    values = {}
    for line in report.splitlines():
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 3 or fields[0] not in CORNERS or fields[1] not in CHECKS:
            raise FlowError(f"unexpected line in the slack report: {line!r}")
        values[fields[0], fields[1]] = slack(fields[2], fields[0], fields[1], line, "slack report")
    require_all(values, "slack report")
    return values


def reset_slacks(report):
    """Worst slack of the paths from RST, each of which must end at a register clocked by CLK fall."""
    values = {}
    for line in report.splitlines():
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 5 or fields[0] not in CORNERS or fields[1] not in CHECKS or fields[3] not in ("rise", "fall"):
            raise FlowError(f"unexpected line in the RST slack report: {line!r}")
        corner, check, pin, edge, text = fields
        if edge != "fall":
            raise FlowError(f"{pin} takes RST at CLK rise, and RST is sampled at CLK fall")
        value = slack(text, corner, check, line, "RST slack report")
        values[corner, check] = min(value, values.get((corner, check), value))
    require_all(values, "RST slack report")
    return values


def figures(reports_dir, logs_dir):
    route_log = read(logs_dir / "5_2_route.log")
    drc = drc_violations(read(reports_dir / "5_route_drc.rpt"), route_log)
    antenna = antenna_violations(read(reports_dir / "drt_antennas.log"), route_log)
    corner_slacks = slacks(read(reports_dir / "6_corner_slack.rpt"))
    rst_slacks = reset_slacks(read(reports_dir / "6_reset_slack.rpt"))

    result = {
        "violations": drc + antenna,
        "route_drc_violations": drc,
        "antenna_violations": antenna,
    }
    for check in CHECKS:
        result[f"{check}_slack_ns"] = min(corner_slacks[corner, check] for corner in CORNERS)
        for corner in CORNERS:
            result[f"{check}_slack_{corner}_ns"] = corner_slacks[corner, check]
    for check in CHECKS:
        result[f"reset_{check}_slack_ns"] = min(rst_slacks[corner, check] for corner in CORNERS)
    return result


def run(command, log, step):
    with open(log, "a") as stream:
        stream.write("$ " + " ".join(command) + "\n")
        stream.flush()
        done = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT)
    if done.returncode:
        tail = log.read_text().splitlines()[-15:]
        raise FlowError(f"{step} exited with {done.returncode}, see {log}\n" + "\n".join(tail))


def main():
    root = Path.cwd()
    if not (root / "rtl" / "sinc3.sv").is_file():
        raise FlowError("rtl/sinc3.sv is missing, so the flow must run from the project's root")
    flow_home = os.environ.get("FLOW_HOME", "")
    if not (Path(flow_home) / "Makefile").is_file():
        raise FlowError("FLOW_HOME does not point at OpenROAD-flow-scripts' flow directory")

    base = Path(os.environ.get("SIGNOFF_DIR") or root / "build" / "flow").resolve()
    work = base / "orfs"
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    log = base / "flow.log"
    log.unlink(missing_ok=True)

    # Yosys's abc writes its scratch files under TMPDIR
    os.environ["TMPDIR"] = "/tmp"
    make = ["make", "-C", flow_home, f"DESIGN_CONFIG={FLOW_DIR / 'config.mk'}",
            f"WORK_HOME={work}", f"NUM_CORES={CORES}"]

    # synthesis to the routed and filled design, without lvs
    start = time.monotonic()
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    run(make, log, "the flow")
    run(make + ["run", f"RUN_SCRIPT={FLOW_DIR / 'slack.tcl'}", "RUN_LOG_NAME_STEM=6_corner_slack"],
        log, "timing of the routed design")
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    wall = time.monotonic() - start
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)

    stage = Path("sky130hd") / "sinc3" / "base"
    result = figures(work / "reports" / stage, work / "logs" / stage)
    print(f"flow run in {work}: {wall:.0f} s wall, {cpu:.0f} s CPU, at most {CORES} cores")
    print("violations sum the markers of 5_route_drc.rpt and the violating nets of drt_antennas.log")
    for name, value in result.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
