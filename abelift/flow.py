"""Figures of the sequencer's OpenROAD flow: routing and antenna violations, and slack at each corner.

Reads the detailed router's metrics and DRC report from the flow's work folder, and the logs of
flow/report.tcl, one a corner. Prints one 'name = value' line a figure and exits non-zero when a
report is missing or garbled.
"""

import json
import re
import sys
from pathlib import Path

DESIGN = "sequencer_block"
PLATFORM = "sky130hd"
CORNERS = ("slow", "fast")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class FlowError(Exception):
    pass


def read(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"no report {path}")
    return path.read_text()


def route_violations(metrics_text, drc_text):
    """Violations left by the detailed router, from its metrics, checked against its DRC report."""
    try:
        metrics = json.loads(metrics_text)
    except json.JSONDecodeError as error:
        raise FlowError(f"route metrics: {error}") from None
    key = "detailedroute__route__drc_errors"
    if not isinstance(metrics, dict) or key not in metrics:
        raise FlowError(f"the route metrics have no {key}")
    count = metrics[key]
    if isinstance(count, bool) or not isinstance(count, int) or count < 0:
        raise FlowError(f"{key} is {count!r}, not a count")
    listed = sum(1 for line in drc_text.splitlines() if line.startswith("violation type:"))
    if listed != count:
        raise FlowError(f"the DRC report lists {listed} violations and the metrics {count}")
    return count


def corner_figures(log_text, corner):
    """Setup and hold slack in ns and the antenna violations that flow/report.tcl printed for a corner."""
    wanted = {
        f"setup_slack_{corner}_ns": float,
        f"hold_slack_{corner}_ns": float,
        "antenna_violations": int,
    }
    figures = {}
    for line in log_text.splitlines():
        name, equals, value = line.partition(" = ")
        if not equals or name not in wanted:
            continue
        if name in figures:
            raise FlowError(f"{name} is printed twice in the {corner} log")
        pattern = r"\d+" if wanted[name] is int else NUMBER
        if not re.fullmatch(pattern, value.strip()):
            raise FlowError(f"{name} = {value!r} in the {corner} log is not a number")
        figures[name] = wanted[name](value.strip())
    missing = [name for name in wanted if name not in figures]
    if missing:
        raise FlowError(f"the {corner} log has no {', '.join(missing)}")
    return figures


def figures(work):
    work = Path(work)
    metrics = work / "logs" / PLATFORM / DESIGN / "base" / "5_2_route.json"
    drc = work / "reports" / PLATFORM / DESIGN / "base" / "5_route_drc.rpt"
    result = {"route_violations": route_violations(read(metrics), read(drc))}
    antenna = []
    for corner in CORNERS:
        found = corner_figures(read(work / f"report_{corner}.log"), corner)
        antenna.append(found.pop("antenna_violations"))
        result.update(found)
    result["antenna_violations"] = max(antenna)
    return result


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m abelift.flow WORK_FOLDER", file=sys.stderr)
        return 2
    try:
        found = figures(argv[0])
    except FlowError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
