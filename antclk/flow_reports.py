"""Figures of the logic's run through the stock OpenROAD flow, read from the flow's own reports."""

import json
import math
import re
from pathlib import Path

CORNERS = ("slow", "fast")
DESIGN = Path("sky130hd") / "antclk_logic" / "base"

CORNER_LINE = re.compile(r"corner (\S+)")
SLACK_LINE = re.compile(r"worst slack (max|min) (\S+)")
CHECKS = {"max": "setup", "min": "hold"}

# The per-corner report has four digits; the final report's json carries the worst in full.
SLACK_AGREEMENT_NS = 1e-3


class ReportError(RuntimeError):
    pass


def read_text(path):
    try:
        return Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise ReportError(f"cannot read {path}: {error}") from error


def finite(text, path):
    try:
        value = float(text)
    except (TypeError, ValueError) as error:
        raise ReportError(f"{path}: {text!r} is not a number") from error
    if not math.isfinite(value):
        raise ReportError(f"{path}: {text!r} is not a finite number")
    return value


def read_metrics(path):
    try:
        metrics = json.loads(read_text(path))
    except ValueError as error:
        raise ReportError(f"{path}: not JSON ({error})") from error
    if not isinstance(metrics, dict):
        raise ReportError(f"{path}: not a table of metrics")
    return metrics


def metric(metrics, key, path):
    value = metrics.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ReportError(f"{path}: no number under {key}")
    return finite(value, path)


def corner_slack(path):
    """{corner: {"setup": ns, "hold": ns}} from the report that flow/corner_slack.tcl writes."""
    slack = {}
    corner = None
    for number, line in enumerate(read_text(path).splitlines(), 1):
        line = line.strip()
        if not line:
            continue
        heading = CORNER_LINE.fullmatch(line)
        value = SLACK_LINE.fullmatch(line)
        if heading:
            corner = heading.group(1)
            if corner in slack:
                raise ReportError(f"{path}:{number}: corner {corner} twice")
            slack[corner] = {}
        elif value and corner is not None:
            check = CHECKS[value.group(1)]
            if check in slack[corner]:
                raise ReportError(f"{path}:{number}: {check} slack twice at {corner}")
            slack[corner][check] = finite(value.group(2), path)
        else:
            raise ReportError(f"{path}:{number}: unread line {line!r}")
    if sorted(slack) != sorted(CORNERS):
        raise ReportError(f"{path}: corners {sorted(slack)}, not {sorted(CORNERS)}")
    for corner, checks in slack.items():
        if sorted(checks) != sorted(CHECKS.values()):
            raise ReportError(f"{path}: {corner} lacks {set(CHECKS.values()) - set(checks)}")
    return slack


def drc_count(path):
    """Violations in detailed routing's DRC report: a record per violation, empty when clean."""
    count = 0
    for number, line in enumerate(read_text(path).splitlines(), 1):
        if not line.strip():
            continue
        if line.startswith("violation type:"):
            count += 1
        elif not (count and line[0].isspace()):
            raise ReportError(f"{path}:{number}: unread line {line.strip()!r}")
    return count


def route_violations(drc_report, route_metrics):
    """The router's violations, where its DRC report and its metrics agree."""
    count = drc_count(drc_report)
    reported = metric(read_metrics(route_metrics), "detailedroute__route__drc_errors",
                      route_metrics)
    if reported != count:
        raise ReportError(f"{drc_report} holds {count} violations, {route_metrics} "
                          f"{reported:g}")
    return count


def power_mw(path):
    """{corner: total power in mW} from the final report's report_power section."""
    lines = read_text(path).splitlines()
    try:
        start = next(index for index, line in enumerate(lines)
                     if line.strip() == "finish report_power")
    except StopIteration:
        raise ReportError(f"{path}: no report_power section") from None
    power = {}
    corner = None
    for line in lines[start + 1:]:
        words = line.split()
        if line.startswith("=====") and power:
            break
        if words[:1] == ["Corner:"] and len(words) == 2:
            corner = words[1]
        elif words[:1] == ["Total"] and corner is not None and corner not in power:
            if len(words) < 5:
                raise ReportError(f"{path}: unread power line {line.strip()!r}")
            power[corner] = finite(words[4], path) * 1e3
    if sorted(power) != sorted(CORNERS):
        raise ReportError(f"{path}: power at {sorted(power)}, not {sorted(CORNERS)}")
    return power


def figures(work):
    """The bench's figures from a flow run folder (flow/run.sh's argument)."""
    work = Path(work)
    logs = work / "logs" / DESIGN
    reports = work / "reports" / DESIGN
    final_metrics = logs / "6_report.json"
    final = read_metrics(final_metrics)

    slack = corner_slack(reports / "6_corner_slack.rpt")
    found = {"route_violations": route_violations(reports / "5_route_drc.rpt",
                                                  logs / "5_2_route.json")}
    for check, key in (("setup", "finish__timing__setup__ws"),
                       ("hold", "finish__timing__hold__ws")):
        worst = min(slack[corner][check] for corner in CORNERS)
        whole = metric(final, key, final_metrics)
        if abs(worst - whole) > SLACK_AGREEMENT_NS:
            raise ReportError(f"worst {check} slack {worst} ns over the corners, {whole} ns in "
                              f"{final_metrics}")
        found[f"{check}_slack_ns"] = worst
        for corner in CORNERS:
            found[f"{check}_slack_{corner}_ns"] = slack[corner][check]

    found["area_um2"] = metric(final, "finish__design__instance__area__stdcell", final_metrics)
    found["std_cells"] = int(metric(final, "finish__design__instance__count__stdcell",
                                    final_metrics))
    for corner, value in power_mw(reports / "6_finish.rpt").items():
        found[f"power_{corner}_mw"] = value
    return found
