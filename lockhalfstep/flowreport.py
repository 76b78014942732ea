"""Figures of the logic's OpenROAD flow, read from its reports and logs."""

import re

CORNERS = ("slow", "fast")
RULE = "=" * 20
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class FlowReportError(RuntimeError):
    """A report, section or figure is missing or cannot be read."""


def sections(text):
    """Title and body of each section of a report written as ORFS writes its own: a rule of
    '=' signs, the title, a rule of '-' signs, then the body up to the next '=' rule."""
    lines = text.splitlines()
    found = {}
    index = 0
    while index < len(lines):
        if not lines[index].startswith(RULE):
            index += 1
            continue
        if index + 2 >= len(lines) or not lines[index + 2].startswith("-" * 20):
            raise FlowReportError(f"section header at line {index + 1} has no title and rule under it")
        title = lines[index + 1].strip()
        if not title:
            raise FlowReportError(f"section at line {index + 1} has no title")
        if title in found:
            raise FlowReportError(f"section '{title}' appears twice")
        start = index = index + 3
        while index < len(lines) and not lines[index].startswith(RULE):
            index += 1
        found[title] = "\n".join(lines[start:index])
    if not found:
        raise FlowReportError("the report holds no section")
    return found


def section(found, title):
    if title not in found:
        raise FlowReportError(f"the report has no section '{title}'")
    return found[title]


def worst_slack(body):
    """The smallest slack (ns) in a report_checks -format slack_only table, over its groups."""
    lines = [line for line in body.splitlines() if line.strip()]
    if not lines or lines[0].split() != ["Group", "Slack"]:
        raise FlowReportError("no slack table (Group, Slack) in the section")
    slacks = []
    for line in lines[1:]:
        if set(line.strip()) == {"-"}:
            continue
        match = re.fullmatch(rf"(.+?)\s+({NUMBER})", line.strip())
        if not match:
            raise FlowReportError(f"cannot read the slack row '{line.strip()}'")
        slacks.append(float(match.group(2)))
    if not slacks:
        raise FlowReportError("the slack table has no group")
    return min(slacks)


def crossing_paths(body):
    """Paths in a report_checks section, split into those whose required time comes from a
    set_max_delay (bound) and those timed by the clocks' own relation (unbound)."""
    text = body.strip()
    if text == "No paths found.":
        return 0, 0
    paths = re.split(r"^(?=Startpoint: )", text, flags=re.MULTILINE)
    if paths[0].strip():
        raise FlowReportError("text before the first path in the crossing section")
    bound = unbound = 0
    for path in paths[1:]:
        if not re.search(rf"^\s*{NUMBER}\s+slack \((MET|VIOLATED)\)\s*$", path, flags=re.MULTILINE):
            raise FlowReportError("a crossing path has no slack line")
        if re.search(rf"^\s*{NUMBER}\s+{NUMBER}\s+max_delay\s*$", path, flags=re.MULTILINE):
            bound += 1
        else:
            unbound += 1
    if bound + unbound == 0:
        raise FlowReportError("the crossing section holds no path")
    return bound, unbound


def last_count(text, pattern, what):
    counts = re.findall(pattern, text)
    if not counts:
        raise FlowReportError(f"the log has no {what}")
    return int(counts[-1])


def router_violations(log):
    """Violations left by the detailed router, from its last count in the route log."""
    return last_count(log, r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", "router violation count")


def antenna_violations(log):
    """Nets that break the antenna rule, from the last antenna check in the route log."""
    return last_count(log, r"\[INFO ANT-0002\] Found (\d+) net violations\.", "antenna check")


def total_power_mw(report):
    """Total power (mW) from the Total row of an OpenSTA report_power table in watts."""
    if "Power (Watts)" not in report:
        raise FlowReportError("the power report has no table in watts")
    rows = re.findall(rf"^Total\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+100\.0%\s*$",
                      report, flags=re.MULTILINE)
    if len(rows) != 1:
        raise FlowReportError(f"the power report has {len(rows)} Total rows, not one")
    internal, switching, leakage, total = (float(value) for value in rows[0])
    if total <= 0:
        raise FlowReportError("the power report's total is not positive")
    if abs(internal + switching + leakage - total) > 1e-3 * abs(total) + 1e-12:
        raise FlowReportError("the power report's total is not the sum of its parts")
    return total * 1e3


def figures(checks, route_log, power):
    """Every figure of the flow bench from the corner report, the route log and the power
    report. Fails when a corner's crossing has no path under the Gray bound, or has one that
    the bound misses."""
    found = sections(checks)
    result = {}
    gray = []
    for corner in CORNERS:
        result[f"setup_slack_{corner}_ns"] = worst_slack(section(found, f"{corner} setup"))
        result[f"hold_slack_{corner}_ns"] = worst_slack(section(found, f"{corner} hold"))
        bound, unbound = crossing_paths(section(found, f"{corner} crossing"))
        if bound == 0:
            raise FlowReportError(f"no div_clk to ref_clk path at {corner} is under the Gray max-delay bound")
        if unbound:
            raise FlowReportError(f"{unbound} div_clk to ref_clk paths at {corner} are timed without the Gray bound")
        gray.append(bound)
    result["route_violations"] = router_violations(route_log)
    result["antenna_violations"] = antenna_violations(route_log)
    result["power_mw"] = total_power_mw(power)
    result["gray_paths"] = min(gray)
    return result
