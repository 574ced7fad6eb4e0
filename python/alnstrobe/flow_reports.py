# ---------------------------------------------------------------------------
# flow_reports.py    figures from the stock flow's reports
# ---------------------------------------------------------------------------

import json
import re
from pathlib import Path

CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")


class FlowReportError(Exception):
    pass


def _read(path):
    path = Path(path)
    if not path.is_file():
        raise FlowReportError(f"{path}: missing")
    return path.read_text()


def _metrics(path):
    text = _read(path)
    try:
        return json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowReportError(f"{path}: not JSON ({error})")


# Corner slacks
# One row for each corner and check, as corner_report.tcl writes them.
ROW = re.compile(r"^(\w+)\s+(\w+)\s+(-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)$")


def corner_slacks(path):
    text = _read(path)
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    if not lines or lines[0].split() != ["corner", "check", "slack_ns"]:
        raise FlowReportError(f"{path}: no header")

    slacks = {}
    for line in lines[1:]:
        match = ROW.match(line)
        if not match:
            raise FlowReportError(f"{path}: unparsed line '{line}'")
        corner, check, value = match.groups()
        if corner not in CORNERS or check not in CHECKS:
            raise FlowReportError(f"{path}: unknown corner or check in '{line}'")
        if (corner, check) in slacks:
            raise FlowReportError(f"{path}: {corner} {check} given twice")
        slacks[corner, check] = float(value)

    missing = [f"{c} {k}" for c in CORNERS for k in CHECKS if (c, k) not in slacks]
    if missing:
        raise FlowReportError(f"{path}: no slack for {', '.join(missing)}")
    return slacks


# Derate
# Read back from the SDC that the flow wrote with its final design.
DERATE = re.compile(r"^set_timing_derate\s+(.*)$")


def derate_pct(sdc_path):
    text = _read(sdc_path)
    early = late = None
    for line in text.splitlines():
        match = DERATE.match(line.strip())
        if not match:
            continue
        words = match.group(1).split()
        try:
            factor = float(words[-1])
        except ValueError:
            raise FlowReportError(f"{sdc_path}: unparsed derate '{line.strip()}'")
        if set(words[:-1]) - {"-early", "-late"}:
            raise FlowReportError(f"{sdc_path}: derate on a subset '{line.strip()}'")
        if "-early" in words:
            early = factor if early is None else max(early, factor)
        if "-late" in words:
            late = factor if late is None else min(late, factor)
    if early is None or late is None:
        raise FlowReportError(f"{sdc_path}: no early and late derate")

    # the smaller of the two margins is the one the flow can claim
    return round(100.0 * min(1.0 - early, late - 1.0), 3)


# Routing violations
# DRC markers of the last detailed-routing pass and nets over the antenna
# ratio, both from the route stage's metrics.
def route_violations(metrics_path):
    metrics = _metrics(metrics_path)
    total = 0
    for key in ("detailedroute__route__drc_errors",
                "detailedroute__antenna__violating__nets"):
        value = metrics.get(key)
        if not isinstance(value, int) or value < 0:
            raise FlowReportError(f"{metrics_path}: no count for {key}")
        total += value
    return total


# CPU and wall time
# Every stage log ends with the flow's own time line.
TIME = re.compile(r"^Elapsed time: (?:(\d+):)?(\d+):(\d+(?:\.\d+)?)\[h:\]min:sec\. "
                  r"CPU time: user (\d+(?:\.\d+)?) sys (\d+(?:\.\d+)?) ")


def flow_minutes(log_dir):
    log_dir = Path(log_dir)
    logs = sorted(log_dir.glob("*.log"))
    if not logs:
        raise FlowReportError(f"{log_dir}: no stage logs")
    unfinished = [log.name for log in logs if log.name.endswith(".tmp.log")]
    if unfinished:
        raise FlowReportError(f"{log_dir}: unfinished stages {', '.join(unfinished)}")

    wall = cpu = 0.0
    for log in logs:
        found = [TIME.match(line) for line in log.read_text().splitlines()]
        found = [match for match in found if match]
        if len(found) != 1:
            raise FlowReportError(f"{log}: {len(found)} time lines, not one")
        hours, minutes, seconds, user, system = found[0].groups()
        wall += 3600 * int(hours or 0) + 60 * int(minutes) + float(seconds)
        cpu += float(user) + float(system)
    return wall / 60.0, cpu / 60.0


# Cells and area
def design_size(metrics_path):
    metrics = _metrics(metrics_path)
    cells = metrics.get("finish__design__instance__count__stdcell")
    area = metrics.get("finish__design__instance__area__stdcell")
    if not isinstance(cells, int) or not isinstance(area, (int, float)):
        raise FlowReportError(f"{metrics_path}: no cell count or area")
    return cells, float(area)


# Figures as the bench prints them
def figures(work):
    work = Path(work)
    base = Path("ihp-sg13g2") / "alnstrobe_logic" / "base"
    reports = work / "reports" / base
    results = work / "results" / base
    logs = work / "logs" / base

    readers = {
        "slacks": lambda: corner_slacks(reports / "6_corner_slack.rpt"),
        "route_violations": lambda: route_violations(logs / "5_2_route.json"),
        "derate_pct": lambda: derate_pct(results / "6_final.sdc"),
        "minutes": lambda: flow_minutes(logs),
        "size": lambda: design_size(logs / "6_report.json"),
    }
    found, errors = {}, []
    for name, reader in readers.items():
        try:
            found[name] = reader()
        except FlowReportError as error:
            errors.append(str(error))

    lines = []
    if "slacks" in found:
        for corner in CORNERS:
            for check in CHECKS:
                value = found["slacks"][corner, check]
                lines.append(f"{check}_slack_{corner}_ns = {value:.4f}")
    if "route_violations" in found:
        lines.append(f"route_violations = {found['route_violations']}")
    if "derate_pct" in found:
        lines.append(f"derate_pct = {found['derate_pct']:g}")
    if "minutes" in found:
        wall, cpu = found["minutes"]
        lines.append(f"wall_min = {wall:.2f}")
        lines.append(f"cpu_min = {cpu:.2f}")
    if "size" in found:
        cells, area = found["size"]
        lines.append(f"cells = {cells}")
        lines.append(f"area_um2 = {area:.0f}")
    return lines, errors
