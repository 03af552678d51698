#!/usr/bin/env python3
"""Clovane control logic flow bench."""
import argparse
import math
import os
import re
import subprocess
from pathlib import Path

from clovane.bench import BenchError, emit, run_bench

SCRIPT = Path("scripts/flow.sh")
ROUTE_LOG = Path("logs/sky130hd/clovane_ctrl/base/5_2_route.log")
CORNERS = ("slow", "fast")
ROUTE_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations\s*=\s*(\S+?)\.?\s*$")
SLACK_LINE = re.compile(r"^(setup|hold)\s+(\S+)\s+(\S+)\s*$")
# OpenSTA reports an unconstrained endpoint's slack as INF (1e30)
UNCONSTRAINED_NS = 1e6


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise BenchError(f"{what} is not a number: {text!r}") from None
    if not math.isfinite(value):
        raise BenchError(f"{what} is not finite: {text!r}")
    return value


def route_violations(text):
    """Violations left after detailed routing: the count of the router's last iteration."""
    counts = [m.group(1) for m in map(ROUTE_COUNT.search, text.splitlines()) if m]
    if not counts:
        raise BenchError("the route log holds no count of violations")
    if not re.fullmatch(r"\d+", counts[-1]):
        raise BenchError(f"violation count is not a count: {counts[-1]!r}")
    return int(counts[-1])


def slacks(text, corner):
    """Worst setup and hold slack over every output in one corner's timing report."""
    lines = [line.strip() for line in text.splitlines()]
    if f"corner {corner}" not in lines:
        raise BenchError(f"the report is not the {corner} corner's")
    for kind in ("unannotated", "partially unannotated"):
        if f"Found 0 {kind} drivers." not in lines:
            raise BenchError(f"the report does not show that no driver is {kind}")
    counts = [line.split()[1:] for line in lines if line.startswith("endpoints")]
    if len(counts) != 1 or len(counts[0]) != 1 or not counts[0][0].isdigit():
        raise BenchError(f"the report gives no single count of endpoints: {counts}")
    endpoints = int(counts[0][0])
    if endpoints == 0:
        raise BenchError("the report times no endpoint")

    values = {"setup": {}, "hold": {}}
    for line in lines:
        match = SLACK_LINE.match(line)
        if not match:
            continue
        check, port, text_value = match.groups()
        if port in values[check]:
            raise BenchError(f"{check} slack of {port} is given twice")
        value = number(text_value, f"{corner} {check} slack of {port}")
        if abs(value) >= UNCONSTRAINED_NS:
            raise BenchError(f"{port} is unconstrained for {check} at {corner}")
        values[check][port] = value
    worst = {}
    for check, ports in values.items():
        if len(ports) != endpoints:
            raise BenchError(f"{len(ports)} {check} slacks at {corner}, not {endpoints}")
        worst[check] = min(ports.values())
    return worst


def figures(work):
    """The bench's figures from a finished flow run in work."""
    def read(path):
        try:
            return (work / path).read_text()
        except OSError as exc:
            raise BenchError(f"cannot read {work / path}: {exc}") from exc

    result = {"route_violations": route_violations(read(ROUTE_LOG))}
    for corner in CORNERS:
        worst = slacks(read(f"sta_{corner}.rpt"), corner)
        result[f"setup_slack_{corner}_ns"] = worst["setup"]
        result[f"hold_slack_{corner}_ns"] = worst["hold"]
    return result


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", help="run folder (default: $SIGNOFF_DIR)")
    args = parser.parse_args()
    folder = args.folder or os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise BenchError("no run folder: give one or run through signoff")
    work = Path(folder).resolve() / "flow"
    print(f"flow: running {SCRIPT} into {work}", flush=True)
    proc = subprocess.run(["bash", str(SCRIPT), str(work)])
    if proc.returncode != 0:
        raise BenchError(f"{SCRIPT} exited with {proc.returncode}")
    emit(figures(work))


if __name__ == "__main__":
    run_bench("flow", main)
