"""Routing violations and corner slacks of sar_controller after the OpenROAD flow.

Read from the flow's WORK_HOME:
- route_violations: the detailed router's last "Number of violations" in logs/.../5_2_route.log,
  which must agree with the entries of its final DRC report, reports/.../5_route_drc.rpt.
- slack_slow_ns, slack_fast_ns: the lesser of "worst slack max" (setup, recovery, gating) and
  "worst slack min" (hold, removal) in reports/.../6_slack_slow.rpt and 6_slack_fast.rpt, which
  flow/corner_slack.tcl writes from the routed layout and its extracted SPEF, one corner loaded
  at a time, with the SDC's 5% derate.
"""

import re
import sys
from pathlib import Path

PLATFORM = "sky130hd"
DESIGN = "sar_controller"
VARIANT = "base"
CORNERS = ("slow", "fast")

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
ROUTE_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\S+?)\.?\s*$")
DRC_ENTRY = re.compile(r"^\s*violation type:", re.IGNORECASE)
WORST_SLACK = re.compile(rf"^worst slack (max|min) (\S+)\s*$")


class FlowReportError(Exception):
    pass


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowReportError(f"cannot read {path}: {error}") from None


def count(text, path):
    if not re.fullmatch(r"\d+", text):
        raise FlowReportError(f"{path}: unreadable violation count '{text}'")
    return int(text)


def route_violations(log_path, drc_path):
    """Violations left by the last iteration of the detailed router, checked against its DRC report."""
    counts = [match.group(1) for match in map(ROUTE_COUNT.search, read(log_path).splitlines()) if match]
    if not counts:
        raise FlowReportError(f"{log_path}: no 'Number of violations' line from the detailed router")
    violations = count(counts[-1], log_path)
    entries = sum(1 for line in read(drc_path).splitlines() if DRC_ENTRY.match(line))
    if entries != violations:
        raise FlowReportError(f"{log_path} ends with {violations} violations but {drc_path} lists {entries}")
    return violations


def worst_slack(path):
    """The lesser of the worst setup-side and hold-side slacks of one corner's report, in ns."""
    found = {}
    for line in read(path).splitlines():
        match = WORST_SLACK.match(line.strip())
        if not match:
            continue
        side, text = match.groups()
        if side in found:
            raise FlowReportError(f"{path}: 'worst slack {side}' given twice")
        if not re.fullmatch(NUMBER, text):
            raise FlowReportError(f"{path}: unreadable slack '{line.strip()}'")
        found[side] = float(text)
    missing = [side for side in ("max", "min") if side not in found]
    if missing:
        raise FlowReportError(f"{path}: no 'worst slack {' or '.join(missing)}' line")
    return min(found.values())


def figures(work):
    work = Path(work)
    logs = work / "logs" / PLATFORM / DESIGN / VARIANT
    reports = work / "reports" / PLATFORM / DESIGN / VARIANT
    result = {"route_violations": route_violations(logs / "5_2_route.log", reports / "5_route_drc.rpt")}
    for corner in CORNERS:
        result[f"slack_{corner}_ns"] = worst_slack(reports / f"6_slack_{corner}.rpt")
    return result


def main(argv):
    if len(argv) != 2:
        sys.exit("usage: python3 -m rhinocal.flow_report FLOW_WORK_HOME")
    try:
        result = figures(argv[1])
    except FlowReportError as error:
        sys.exit(f"flow_report: {error}")
    print(f"route_violations = {result['route_violations']}")
    for corner in CORNERS:
        print(f"slack_{corner}_ns = {result[f'slack_{corner}_ns']:.3f}")


if __name__ == "__main__":
    main(sys.argv)
