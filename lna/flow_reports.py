"""Figures of the logic's OpenROAD run, read from the router's and the timer's reports."""

import math
import re
from pathlib import Path

CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")

# a slack beyond this many ns means the timer found no path (it prints 1e30 s then)
SLACK_BOUND_NS = 1000.0

FINISHED = re.compile(r"\[INFO DRT-0198\] Complete detail routing\.")
COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
MARKER_LINES = (
    re.compile(r"^violation type: \S.*$"),
    re.compile(r"^\s+srcs:( \S+)*\s*$"),
    re.compile(r"^\s+bbox = \([-\d.]+, [-\d.]+\) - \([-\d.]+, [-\d.]+\) on Layer \S+$"),
)
SLACK = re.compile(r"^worst (setup|hold) slack (\w+) = (\S+) ns$")


class ReportError(Exception):
    pass


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path} is missing")
    return path.read_text()


def route_violations(drc_report, route_log):
    """Violations left after detailed routing.

    The router's DRC report holds one marker for each violation and is empty when none
    is left. Its count must agree with the last count in the router's log.
    """
    log = read_text(route_log)
    if not FINISHED.search(log):
        raise ReportError(f"{route_log} shows no finished detailed route")
    counts = COUNT.findall(log)
    if not counts:
        raise ReportError(f"{route_log} gives no violation count")
    logged = int(counts[-1])

    markers = 0
    for number, line in enumerate(read_text(drc_report).splitlines(), 1):
        if not line.strip():
            continue
        if not any(pattern.match(line) for pattern in MARKER_LINES):
            raise ReportError(f"{drc_report}:{number} is not a violation marker: {line!r}")
        markers += line.startswith("violation type:")
    if markers != logged:
        raise ReportError(f"{drc_report} lists {markers} violations, the router's log {logged}")
    return markers


def worst_slacks(timing_report):
    """Worst setup and hold slack in ns over both corners, from flow/logic_timing.tcl."""
    slacks = {}
    for number, line in enumerate(read_text(timing_report).splitlines(), 1):
        if not line.strip():
            continue
        match = SLACK.match(line.strip())
        if not match:
            raise ReportError(f"{timing_report}:{number} is not a slack line: {line!r}")
        check, corner, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise ReportError(f"{timing_report}:{number} has no number: {line!r}") from None
        if not math.isfinite(value) or abs(value) > SLACK_BOUND_NS:
            raise ReportError(f"{timing_report}:{number}: {check} at {corner} has no timed path")
        if (check, corner) in slacks:
            raise ReportError(f"{timing_report} gives {check} at {corner} twice")
        slacks[check, corner] = value

    missing = [f"{check} at {corner}" for check in CHECKS for corner in CORNERS
               if (check, corner) not in slacks]
    if missing:
        raise ReportError(f"{timing_report} lacks {', '.join(missing)}")
    extra = sorted({corner for _, corner in slacks} - set(CORNERS))
    if extra:
        raise ReportError(f"{timing_report} names unknown corners {', '.join(extra)}")
    return {check: min(slacks[check, corner] for corner in CORNERS) for check in CHECKS}
