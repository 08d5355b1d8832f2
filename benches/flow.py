#!/usr/bin/env python3
"""Controller through the stock OpenROAD flow: routing violations, and slack at the slow and fast corners."""

import os
import re
import signal
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "flow/run.sh"
WORK = ROOT / "build/flow"
ROUTE_LOG = Path("logs/ihp-sg13g2/ctrl/base/5_2_route.log")
DRC_REPORT = Path("reports/ihp-sg13g2/ctrl/base/5_route_drc.rpt")
CORNERS = ("slow", "fast")

# The whole flow takes about a minute here, so this only stops a hung tool.
TIME_LIMIT_S = 15 * 60

VIOLATIONS = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?\s*$")
DRC_ENTRY = re.compile(r"^\s*violation type: \S")
GROUP_ROW = re.compile(r"^(\S.*?)\s+(-?\d+\.\d+)$")


class FlowError(Exception):
    pass


def read(path):
    try:
        return Path(path).read_text(errors="replace")
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error}") from error


def route_violations(text):
    """Violations left by the detailed router: its count after the last iteration."""
    counts = []
    for number, line in enumerate(text.splitlines(), start=1):
        if "Number of violations" not in line:
            continue
        match = VIOLATIONS.match(line.strip())
        if not match:
            raise FlowError(f"route log line {number}: unparsed violation count")
        counts.append(int(match.group(1)))
    if not counts:
        raise FlowError("route log has no violation count")
    if "[INFO DRT-0198] Complete detail routing." not in text:
        raise FlowError("route log does not say that detailed routing completed")
    return counts[-1]


def report_violations(text):
    """Violations listed in the detailed router's final DRC report, which is empty when it is clean."""
    return sum(1 for line in text.splitlines() if DRC_ENTRY.match(line))


def group_slacks(lines, start):
    """Rows of one 'report_checks -format slack_only' table from lines[start]."""
    rest = [line.strip() for line in lines[start:]]
    while rest and not rest[0]:
        rest.pop(0)
    if len(rest) < 3 or rest[0].split() != ["Group", "Slack"] or set(rest[1]) != {"-"}:
        raise FlowError(f"line {start + 1}: no slack table")
    slacks = []
    for line in rest[2:]:
        if not line:
            break
        match = GROUP_ROW.match(line)
        if not match:
            raise FlowError(f"unparsed slack row: {line!r}")
        slacks.append(float(match.group(2)))
    if not slacks:
        raise FlowError(f"line {start + 1}: empty slack table")
    return slacks


def worst_slacks(text, corner):
    """Worst setup and hold slack in ns from the OpenSTA log of flow/slack.tcl at one corner."""
    lines = text.splitlines()
    if f"corner {corner}" not in lines:
        raise FlowError(f"slack log is not of the {corner} corner")
    units = [line.split() for line in lines if line.strip().startswith("time ")]
    if units != [["time", "1ns"]]:
        raise FlowError("slack log does not give time in ns")
    worst = {}
    for check in ("setup", "hold"):
        markers = [index for index, line in enumerate(lines) if line.strip() == f"== {check}"]
        if len(markers) != 1:
            raise FlowError(f"slack log has {len(markers)} {check} sections")
        worst[check] = min(group_slacks(lines, markers[0] + 1))
    return worst


def read_figures(work):
    logged = route_violations(read(Path(work) / ROUTE_LOG))
    reported = report_violations(read(Path(work) / DRC_REPORT))
    if logged != reported:
        raise FlowError(f"route log counts {logged} violations, DRC report lists {reported}")
    figures = {"route_violations": logged}
    for corner in CORNERS:
        slacks = worst_slacks(read(Path(work) / f"slack_{corner}.log"), corner)
        figures[f"setup_slack_{corner}_ns"] = slacks["setup"]
        figures[f"hold_slack_{corner}_ns"] = slacks["hold"]
    return figures


def run_flow(log_path):
    with open(log_path, "w") as log:
        process = subprocess.Popen(["bash", str(SCRIPT)], cwd=ROOT, stdout=log, stderr=subprocess.STDOUT,
                                   start_new_session=True)
        try:
            status = process.wait(timeout=TIME_LIMIT_S)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGTERM)
            try:
                process.wait(timeout=30)
            except subprocess.TimeoutExpired:
                os.killpg(process.pid, signal.SIGKILL)
                process.wait()
            raise FlowError(f"flow timed out after {TIME_LIMIT_S} s, see {log_path}")
    if status != 0:
        tail = read(log_path).splitlines()[-20:]
        raise FlowError(f"flow failed with status {status}, see {log_path}:\n" + "\n".join(tail))


def main():
    log_path = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build")) / "flow.log"
    log_path.parent.mkdir(parents=True, exist_ok=True)
    try:
        run_flow(log_path)
        figures = read_figures(WORK)
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    print(f"route_violations = {figures['route_violations']}")
    for corner in CORNERS:
        print(f"setup_slack_{corner}_ns = {figures[f'setup_slack_{corner}_ns']:.4f}")
        print(f"hold_slack_{corner}_ns = {figures[f'hold_slack_{corner}_ns']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
