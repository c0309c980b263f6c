"""Routed logic reports"""

import re

# Lines of the reports that carry a figure
WORST_SLACK = re.compile(r"^worst slack (max|min) (\S+)\s*$")
DESIGN_AREA = re.compile(r"^Design area (\S+) um\^2 (\S+)% utilization\.\s*$")
POWER_TOTAL = re.compile(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)%\s*$")
ANTENNA = re.compile(r"^\[INFO ANT-0002\] Found (\S+) net violations\.\s*$")
DRC_MARKER = re.compile(r"^violation type:")
ROUTER_COUNT = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\S+)\.\s*$")


class FlowError(Exception):
    """A report that is missing, garbled or incomplete."""


def _number(text, what):
    """text as a float, or FlowError naming what it was."""
    try:
        value = float(text)
    except ValueError:
        raise FlowError(f"{what}: {text!r} is not a number") from None
    if value != value or value in (float("inf"), float("-inf")):
        raise FlowError(f"{what}: {text!r} is not finite")
    return value


def _one(pattern, text, what):
    """The groups of the single line of text that pattern matches."""
    found = [match.groups() for match in map(pattern.match, text.splitlines()) if match]
    if len(found) != 1:
        raise FlowError(f"{what}: {len(found)} lines found, exactly one expected")
    return found[0]


def worst_slacks(text):
    """Worst setup and hold slack in ps from one corner's report_worst_slack lines."""
    slacks = {}
    for line in text.splitlines():
        match = WORST_SLACK.match(line)
        if match:
            kind = "setup" if match.group(1) == "max" else "hold"
            if kind in slacks:
                raise FlowError(f"worst {kind} slack is reported twice")
            slacks[kind] = _number(match.group(2), f"worst {kind} slack")
    for kind in ("setup", "hold"):
        if kind not in slacks:
            raise FlowError(f"no worst {kind} slack in the report")
    return slacks


def design_area(text):
    """Standard-cell area in um^2 and utilisation in % from report_design_area."""
    area, utilisation = _one(DESIGN_AREA, text, "design area")
    return _number(area, "design area"), _number(utilisation, "utilisation")


def total_power(text):
    """Total power in W from report_power's table."""
    columns = _one(POWER_TOTAL, text, "total power")
    power = _number(columns[3], "total power")
    if power <= 0:
        raise FlowError(f"total power {power} W is not positive")
    return power


def antenna_violations(text):
    """Nets with an antenna violation, from the router's antenna check."""
    (count,) = _one(ANTENNA, text, "antenna check")
    value = _number(count, "antenna violations")
    if value < 0 or value != int(value):
        raise FlowError(f"antenna violations {count!r} is not a count")
    return int(value)


def drc_markers(report, route_log):
    """Markers in the detailed router's DRC report, which must agree with the router's last count.

    An empty report has no marker, so the count that the router printed at its last iteration confirms it.
    """
    markers = sum(1 for line in report.splitlines() if DRC_MARKER.match(line))
    counts = [match.group(1) for match in map(ROUTER_COUNT.match, route_log.splitlines()) if match]
    if not counts:
        raise FlowError("the router's log has no count of violations")
    last = _number(counts[-1], "router's violations")
    if last != markers:
        raise FlowError(f"the router counted {counts[-1]} violations at its end but its report holds {markers}")
    return markers


def worst(corners):
    """Worst setup and hold slack over corners, each with the corner that set it.

    corners maps a corner's name to its worst_slacks().
    """
    if not corners:
        raise FlowError("no corner was timed")
    result = {}
    for kind in ("setup", "hold"):
        name = min(corners, key=lambda corner: corners[corner][kind])
        result[kind] = (corners[name][kind], name)
    return result
