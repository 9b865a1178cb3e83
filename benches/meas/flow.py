# ==============================================================================
#  flow.py              the logic's OpenROAD flow and its routed figures
# ==============================================================================
import os
import re
import time
from pathlib import Path

from .common import ROOT, MeasureError, emit, run_process, thread_child_cpu

CORNERS = ("slow", "fast")
STAGES = "ihp-sg13g2/synth_logic/base"

SLACK_LINE = re.compile(r"^(setup|hold)_slack_ns\s+(\S+)\s+(\S+)$")
VIOLATIONS_LINE = re.compile(r"Number of violations\s*=\s*(\S+?)\.?\s*$")


def _text(path):
    try:
        return Path(path).read_text()
    except OSError as err:
        raise MeasureError(f"cannot read {path}: {err.strerror}") from None


def _number(word, path):
    try:
        value = float(word)
    except ValueError:
        raise MeasureError(f"{path}: '{word}' is not a number") from None
    if value != value or value in (float("inf"), float("-inf")):
        raise MeasureError(f"{path}: '{word}' is not finite")
    return value


# ------------------------------------------------------------------------------
#  Slack by corner
# ------------------------------------------------------------------------------
def read_corner_slack(path):
    """Slack in ns by (check, corner) from 6_corners.rpt; every check at every
    corner exactly once, and no other line."""
    slack = {}
    for line in _text(path).splitlines():
        if not line.strip():
            continue
        match = SLACK_LINE.match(line.strip())
        if not match:
            raise MeasureError(f"{path}: unread line '{line.strip()}'")
        check, corner, word = match.groups()
        if corner not in CORNERS:
            raise MeasureError(f"{path}: unknown corner {corner}")
        if (check, corner) in slack:
            raise MeasureError(f"{path}: {check} at {corner} given twice")
        slack[check, corner] = _number(word, path)
    for check in ("setup", "hold"):
        for corner in CORNERS:
            if (check, corner) not in slack:
                raise MeasureError(f"{path}: no {check} slack at {corner}")
    return slack


def worst_slack(slack, check):
    """The worse (smaller) slack of CHECK over the slow and fast corners."""
    return min(slack[check, corner] for corner in CORNERS)


# ------------------------------------------------------------------------------
#  Routing
# ------------------------------------------------------------------------------
def read_route_violations(path):
    """The detailed router's last violation count in its log."""
    counts = []
    for line in _text(path).splitlines():
        if "Number of violations" not in line:
            continue
        match = VIOLATIONS_LINE.search(line)
        if not match:
            raise MeasureError(f"{path}: unread line '{line.strip()}'")
        count = _number(match.group(1), path)
        if count < 0 or count != int(count):
            raise MeasureError(f"{path}: violation count {match.group(1)} is not a count")
        counts.append(int(count))
    if not counts:
        raise MeasureError(f"{path}: no violation count from the detailed router")
    return counts[-1]


# ------------------------------------------------------------------------------
#  Size and power
# ------------------------------------------------------------------------------
def read_cell_usage(path):
    """Cell count and area (um2) of the logic from the final report's cell
    usage table, fill and tap cells left out."""
    rows = {}
    for line in _text(path).splitlines():
        match = re.match(r"^\s+([A-Za-z][A-Za-z -]*?)\s+(\d+)\s+([-+.0-9eE]+)\s*$", line)
        if match:
            rows[match.group(1)] = (int(match.group(2)), _number(match.group(3), path))
    if "Total" not in rows:
        raise MeasureError(f"{path}: no cell usage table")
    count, area = rows["Total"]
    for physical in ("Fill cell", "Tap cell"):
        if physical in rows:
            count -= rows[physical][0]
            area -= rows[physical][1]
    return count, area


def read_power(path):
    """Total power in W from an OpenSTA power report."""
    for line in _text(path).splitlines():
        words = line.split()
        if words and words[0] == "Total":
            if len(words) < 5:
                raise MeasureError(f"{path}: unread line '{line.strip()}'")
            return _number(words[4], path)
    raise MeasureError(f"{path}: no Total line")


# ------------------------------------------------------------------------------
#  Bench
# ------------------------------------------------------------------------------
def figures(work):
    """Every figure and note of a finished flow in WORK."""
    work = Path(work)
    reports = work / "reports" / STAGES
    logs = work / "logs" / STAGES
    slack = read_corner_slack(reports / "6_corners.rpt")
    cells, area = read_cell_usage(logs / "6_report.log")
    return {
        "setup_slack_ns": worst_slack(slack, "setup"),
        "hold_slack_ns": worst_slack(slack, "hold"),
        "route_violations": read_route_violations(logs / "5_2_route.log"),
        "slack": slack,
        "cells": cells,
        "area_um2": area,
        "power_w": {corner: read_power(reports / f"6_power_125mhz_{corner}.rpt")
                    for corner in CORNERS},
    }


def main():
    work = Path(os.environ.get("FLOW_WORK", ROOT / "build/flow"))
    start = time.monotonic()
    status = run_process(["bash", str(ROOT / "flow/run.sh"), str(work)], cwd=ROOT)
    wall = time.monotonic() - start
    cpu = thread_child_cpu()
    print(f"# flow: {cpu:.0f} s of CPU in its processes, {wall:.0f} s of wall time, "
          f"NUM_CORES {os.environ.get('NUM_CORES', '4')}", flush=True)
    if status != 0:
        raise MeasureError(f"flow/run.sh ended with status {status}")

    found = figures(work)
    for corner in CORNERS:
        print(f"# {corner}: setup slack {found['slack']['setup', corner]:.4f} ns, "
              f"hold slack {found['slack']['hold', corner]:.4f} ns, "
              f"power at 125 MHz {found['power_w'][corner] * 1e3:.3f} mW")
    print(f"# logic: {found['cells']} cells, {found['area_um2']:.0f} um2")
    emit("setup_slack_ns", found["setup_slack_ns"])
    emit("hold_slack_ns", found["hold_slack_ns"])
    emit("route_violations", found["route_violations"])
