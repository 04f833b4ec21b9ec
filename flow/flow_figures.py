# =====================================================================
# flow_figures.py : figures of the routed logic from the flow's reports
# =====================================================================
# Reads what the stock OpenROAD flow wrote and prints, as "name = value":
#   setup_slack_ns    worst setup, recovery or gating slack of the final
#                     report's max checks, over every path group and corner
#   hold_slack_ns     worst hold or removal slack of its min checks
#   route_violations  DRC after detailed routing plus antenna nets
#   area_um2          standard-cell area; utilization_pct of the core
#   power_slow_mw, power_fast_mw   the final report's power at each corner,
#                     with the flow's default switching activity
# Any report that is missing, or a section that is missing or unread,
# stops the script with a message and exit status 1.

import argparse
import re
import sys

SLACK = re.compile(r"^\s*(-?\d+(?:\.\d+)?)\s+slack \((MET|VIOLATED)\)\s*$")
WORST = re.compile(r"^worst slack (max|min) (-?\d+(?:\.\d+)?)\s*$")
TOTAL = re.compile(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+%\s*$")
CORNER = re.compile(r"^Corner: (\S+)\s*$")
DRC_ITEM = re.compile(r"^\s*violation type:", re.I)
DRT_COUNT = re.compile(r"Number of violations = (\d+)\.?\s*$")
ANTENNA_NETS = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations\.?\s*$")
AREA = re.compile(r"^Design area (\d+(?:\.\d+)?) um\^2 (\d+(?:\.\d+)?)% utilization\.?\s*$")
RULE = re.compile(r"^=+\s*$")


class ReportError(Exception):
    pass


def read(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}")


def sections(text):
    """Sections of a metrics report: a rule, a title, a dashed line, a body."""
    found = {}
    lines = text.splitlines()
    i = 0
    while i < len(lines):
        if RULE.match(lines[i]) and i + 2 < len(lines) and lines[i + 2].startswith("---"):
            title = lines[i + 1].strip()
            j = i + 3
            while j < len(lines) and not RULE.match(lines[j]):
                j += 1
            found.setdefault(title, []).append(lines[i + 3:j])
            i = j
        else:
            i += 1
    return found


def titled(found, ending):
    """Bodies of every section whose title ends with the given words."""
    return [body for title, bodies in found.items() if title.endswith(ending) for body in bodies]


def path_slacks(bodies, what):
    """Slack of each path that report_checks printed; each body must show one."""
    if not bodies:
        raise ReportError(f"no '{what}' section in the final report")
    slacks = []
    for body in bodies:
        values = []
        for line in body:
            match = SLACK.match(line)
            if match:
                value = float(match.group(1))
                if (match.group(2) == "VIOLATED") != (value < 0):
                    raise ReportError(f"slack line contradicts its verdict: '{line.strip()}'")
                values.append(value)
        if not values:
            raise ReportError(f"a '{what}' section holds no slack line")
        slacks.extend(values)
    return slacks


def worst_slacks(found, kind):
    values = []
    for body in titled(found, "report_worst_slack"):
        for line in body:
            match = WORST.match(line)
            if match and match.group(1) == kind:
                values.append(float(match.group(2)))
    return values


def timing(text):
    found = sections(text)
    setup = path_slacks(titled(found, "report_checks -path_delay max"), "report_checks -path_delay max")
    setup += path_slacks(titled(found, "report_checks -path_delay max reg to reg"),
                         "report_checks -path_delay max reg to reg")
    worst_max = worst_slacks(found, "max")
    if not worst_max:
        raise ReportError("no 'worst slack max' line in the final report")
    setup += worst_max
    hold = path_slacks(titled(found, "report_checks -path_delay min"), "report_checks -path_delay min")
    hold += path_slacks(titled(found, "report_checks -path_delay min reg to reg"),
                        "report_checks -path_delay min reg to reg")
    hold += worst_slacks(found, "min")
    return min(setup), min(hold), found


def power(found, corners):
    bodies = titled(found, "report_power")
    if not bodies:
        raise ReportError("no 'report_power' section in the final report")
    totals = {}
    for body in bodies:
        corner = None
        for line in body:
            match = CORNER.match(line)
            if match:
                corner = match.group(1)
                continue
            match = TOTAL.match(line)
            if match:
                if corner is None:
                    raise ReportError("a power total with no corner before it")
                try:
                    parts = [float(x) for x in match.groups()]
                except ValueError:
                    raise ReportError(f"unread power total: '{line.strip()}'")
                if abs(parts[0] + parts[1] + parts[2] - parts[3]) > 0.02 * abs(parts[3]) + 1e-9:
                    raise ReportError(f"power parts do not add up to the total: '{line.strip()}'")
                totals[corner] = parts[3]
                corner = None
    for corner in corners:
        if corner not in totals:
            raise ReportError(f"no power total for corner {corner}")
    return totals


def drc_count(drc_text, route_log):
    items = sum(1 for line in drc_text.splitlines() if DRC_ITEM.match(line))
    counts = [int(m.group(1)) for m in map(DRT_COUNT.search, route_log.splitlines()) if m]
    if not counts:
        raise ReportError("the routing log prints no count of violations")
    if counts[-1] != items:
        raise ReportError(f"the DRC report lists {items} violations where the routing log ends at {counts[-1]}")
    return items


def antenna_nets(route_log):
    counts = [int(m.group(1)) for m in map(ANTENNA_NETS.search, route_log.splitlines()) if m]
    if not counts:
        raise ReportError("the routing log prints no antenna check")
    return counts[-1]


def area(report_log):
    found = [AREA.match(line) for line in report_log.splitlines()]
    found = [m for m in found if m]
    if not found:
        raise ReportError("the final report's log prints no design area")
    return float(found[-1].group(1)), float(found[-1].group(2))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--finish", required=True, help="the final metrics report (6_finish.rpt)")
    parser.add_argument("--route-log", required=True, help="the detailed routing log (5_2_route.log)")
    parser.add_argument("--drc", required=True, help="the detailed router's DRC report (5_route_drc.rpt)")
    parser.add_argument("--report-log", required=True, help="the final report's log (6_report.log)")
    parser.add_argument("--corners", default="slow fast", help="corners whose power is printed")
    args = parser.parse_args(argv)
    try:
        setup, hold, found = timing(read(args.finish))
        totals = power(found, args.corners.split())
        route_log = read(args.route_log)
        drc = drc_count(read(args.drc), route_log)
        antennas = antenna_nets(route_log)
        cells, utilization = area(read(args.report_log))
    except ReportError as error:
        print(f"flow_figures: {error}", file=sys.stderr)
        return 1
    print(f"setup_slack_ns = {setup:.3f}")
    print(f"hold_slack_ns = {hold:.3f}")
    print(f"route_violations = {drc + antennas}")
    print(f"drc_violations = {drc}")
    print(f"antenna_nets = {antennas}")
    print(f"area_um2 = {cells:.0f}")
    print(f"utilization_pct = {utilization:.1f}")
    for corner in args.corners.split():
        print(f"power_{corner}_mw = {totals[corner] * 1e3:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
