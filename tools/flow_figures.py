"""Figures of the sequencer's flow: route violations, and the worst slack and code arrival over
the corners that tools/flow_sta.tcl timed."""

import json
import math
import re
import sys
from pathlib import Path

CORNERS = ["slow", "fast"]
CORNER_FIGURES = ["setup_slack_ns", "hold_slack_ns", "code_arrival_min_ns", "code_arrival_max_ns"]
LINE = re.compile(r"^(\w+) = (\S+)$")


class FlowError(Exception):
    pass


def corner_figures(text, corner):
    """The four figures that the timing script printed for one corner."""
    found = {}
    named = None
    for line in text.splitlines():
        match = LINE.match(line.strip())
        if not match:
            continue
        name, value = match[1], match[2]
        if name == "corner":
            named = value
        elif name in CORNER_FIGURES:
            if name in found:
                raise FlowError(f"{name} printed twice for the {corner} corner")
            try:
                found[name] = float(value)
            except ValueError:
                raise FlowError(f"{name} = {value} is not a number ({corner} corner)") from None
            if not math.isfinite(found[name]):
                raise FlowError(f"{name} is {value} at the {corner} corner")
    if named != corner:
        raise FlowError(f"the timing log names corner {named}, expected {corner}")
    if missing := [name for name in CORNER_FIGURES if name not in found]:
        raise FlowError(f"no {', '.join(missing)} for the {corner} corner")
    return found


def route_violations(text):
    """Violations left after detailed routing, from the route stage's metrics."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowError(f"the route metrics are not JSON ({error})") from None
    count = metrics.get("detailedroute__route__drc_errors") if isinstance(metrics, dict) else None
    if not isinstance(count, int) or isinstance(count, bool) or count < 0:
        raise FlowError(f"no violation count in the route metrics (found {count!r})")
    return count


def worst(corners):
    """Least slack, earliest and latest code arrival over the corners."""
    values = list(corners.values())
    return {
        "setup_slack_ns": min(value["setup_slack_ns"] for value in values),
        "hold_slack_ns": min(value["hold_slack_ns"] for value in values),
        "code_arrival_min_ns": min(value["code_arrival_min_ns"] for value in values),
        "code_arrival_max_ns": max(value["code_arrival_max_ns"] for value in values),
    }


def figures(route_metrics, logs):
    """All figures, from the route metrics file and a timing log for each corner."""
    if sorted(logs) != sorted(CORNERS):
        raise FlowError(f"timing logs for {', '.join(sorted(logs))}, expected {', '.join(CORNERS)}")
    paths = [Path(route_metrics), *(Path(path) for path in logs.values())]
    if missing := [str(path) for path in paths if not path.is_file()]:
        raise FlowError(f"missing {', '.join(missing)}")
    result = {"route_violations": route_violations(Path(route_metrics).read_text())}
    corners = {corner: corner_figures(Path(path).read_text(), corner) for corner, path in logs.items()}
    result |= worst(corners)
    return result, corners


def main(argv):
    if len(argv) < 2 or not all("=" in item for item in argv[1:]):
        print("usage: flow_figures.py ROUTE_METRICS CORNER=TIMING_LOG ...", file=sys.stderr)
        return 2
    logs = dict(item.split("=", 1) for item in argv[1:])
    try:
        result, corners = figures(argv[0], logs)
    except FlowError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for corner, values in corners.items():
        print(f"{corner}: " + ", ".join(f"{name} {value:g}" for name, value in values.items()))
    for name, value in result.items():
        print(f"{name} = {value:g}" if name != "route_violations" else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
