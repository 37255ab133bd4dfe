import math
import re


class ReportError(Exception):
    pass


NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
SLACK = re.compile(rf"slack (max|min) (data|reset|output) (\S+) ({NUMBER}|INF|-INF|inf|-inf)")
WORST = re.compile(rf"worst (max|min) all ({NUMBER}|INF|-INF|inf|-inf)")
ELECTRICAL = re.compile(r"electrical (max_slew|max_capacitance|max_fanout) (\d+)")
ANTENNA = re.compile(r"antenna nets (\d+)")
PLACEMENT = re.compile(r"placement (passed|failed: .*)")


def _lines(text, prefix):
    return [line.strip() for line in text.splitlines() if line.startswith(prefix)]


def _parsed(text, prefix, pattern):
    found = []
    for line in _lines(text, prefix):
        match = pattern.fullmatch(line)
        if not match:
            raise ReportError(f"line not understood: {line!r}")
        found.append(match.groups())
    return found


def worst_slacks(text):
    """Worst setup (max) and hold (min) slack in ns of one corner's timing session, over every
    endpoint and the timer's own worst. Unconstrained endpoints (INF) are left out."""
    endpoints = {"max": [], "min": []}
    for side, _, _, value in _parsed(text, "slack ", SLACK):
        if math.isfinite(float(value)):
            endpoints[side].append(float(value))
    worst = _parsed(text, "worst ", WORST)
    found = {}
    for side in ("max", "min"):
        told = [float(value) for kind, value in worst if kind == side]
        if len(told) != 1 or not math.isfinite(told[0]):
            raise ReportError(f"the timer's worst {side} slack is missing, repeated or unbounded")
        if not endpoints[side]:
            raise ReportError(f"no endpoint has a {side} slack")
        found[side] = min(endpoints[side] + told)
    return {"setup": found["max"], "hold": found["min"]}


def electrical_violations(text):
    """Slew, capacitance and fanout violations of one corner, each count printed exactly once."""
    counts = {}
    for name, count in _parsed(text, "electrical ", ELECTRICAL):
        if name in counts:
            raise ReportError(f"electrical {name} printed twice")
        counts[name] = int(count)
    missing = {"max_slew", "max_capacitance", "max_fanout"} - counts.keys()
    if missing:
        raise ReportError(f"no count of {', '.join(sorted(missing))}")
    return sum(counts.values())


def drc_violations(report):
    """Violations in a DRC report of OpenROAD's detailed router; an empty report has none."""
    entries = sum(1 for line in report.splitlines() if line.startswith("violation type:"))
    if entries == 0 and report.strip():
        raise ReportError("the DRC report is not empty but lists no violation")
    return entries


def layout_violations(text, drc_report):
    """Router DRC, antenna nets and a failed placement check, from the first corner's session."""
    antenna = _parsed(text, "antenna ", ANTENNA)
    placement = _parsed(text, "placement ", PLACEMENT)
    if len(antenna) != 1 or len(placement) != 1:
        raise ReportError("the antenna or placement check printed no result, or more than one")
    return drc_violations(drc_report) + int(antenna[0][0]) + (placement[0][0] != "passed")
