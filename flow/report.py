#!/usr/bin/env python3
"""Worst slack per corner and routing violations of the controller's flow run."""
import argparse
import re
import sys
from pathlib import Path

PLATFORM = "ihp-sg13g2"
DESIGN = "budrail_ctrl"
VARIANT = "base"
CORNERS = ("slow", "fast")
CHECKS_REPORT = "6_final_checks.rpt"
ROUTE_LOG = "5_2_route.log"

SECTION = re.compile(r"^={20,}\nfinish (?P<title>[^\n]+)\n-{20,}\n", re.M)
GROUP = re.compile(r"^(?P<kind>max_delay/setup|min_delay/hold) group \S+$")
ENDPOINT = re.compile(
    r"^(?P<endpoint>\S.*?)\s+(?P<required>-?\d+\.\d+)\s+(?P<actual>-?\d+\.\d+)"
    r"\s+(?P<slack>-?\d+\.\d+) \((?P<status>MET|VIOLATED)\)$")
TABLE_HEAD = (re.compile(r"^Required\s+Actual$"), re.compile(r"^Endpoint\s+Delay\s+Delay\s+Slack$"),
              re.compile(r"^-+$"))
UNROUTED = re.compile(r"^unrouted nets (\d+) of (\d+)$")
DRC = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.$")
ANTENNA = re.compile(r"^\[INFO ANT-0002\] Found (\d+) net violations\.$")
KIND = {"max": "max_delay/setup", "min": "min_delay/hold"}


class ReportError(Exception):
    pass


def read(path):
    if not path.is_file():
        raise ReportError(f"{path}: missing (has the flow run?)")
    return path.read_text()


def sections(text, source):
    found = {}
    marks = list(SECTION.finditer(text))
    for index, mark in enumerate(marks):
        end = marks[index + 1].start() if index + 1 < len(marks) else len(text)
        title = mark["title"].strip()
        if title in found:
            raise ReportError(f"{source}: section '{title}' appears twice")
        found[title] = text[mark.end():end]
    return found


def section(found, title, source):
    if title not in found:
        raise ReportError(f"{source}: no section '{title}'")
    return found[title]


def worst_slack(body, delay, where):
    """Least slack over every path group's worst endpoint in a report_checks -format end table."""
    worst = None
    kind = None
    for line in body.splitlines():
        line = line.strip()
        if not line:
            continue
        group = GROUP.match(line)
        if group:
            kind = group["kind"]
            if kind != KIND[delay]:
                raise ReportError(f"{where}: {kind} group under -path_delay {delay}")
            continue
        if any(pattern.match(line) for pattern in TABLE_HEAD):
            continue
        row = ENDPOINT.match(line)
        if not row:
            raise ReportError(f"{where}: cannot read '{line}'")
        if kind is None:
            raise ReportError(f"{where}: endpoint before any path group")
        slack = float(row["slack"])
        if (row["status"] == "MET") != (slack >= 0) and slack != 0:
            raise ReportError(f"{where}: slack {row['slack']} marked {row['status']}")
        if worst is None or slack < worst:
            worst = slack
    if worst is None:
        raise ReportError(f"{where}: no timed endpoint")
    return worst


def last_count(text, pattern, tag, source):
    counts = []
    for line in text.splitlines():
        if tag not in line:
            continue
        match = pattern.match(line.strip())
        if not match:
            raise ReportError(f"{source}: cannot read '{line.strip()}'")
        counts.append(int(match[1]))
    if not counts:
        raise ReportError(f"{source}: no {tag} line")
    return counts[-1]


def unrouted_nets(body, where):
    lines = [line.strip() for line in body.splitlines() if line.strip()]
    match = UNROUTED.match(lines[0]) if len(lines) == 1 else None
    if not match or int(match[1]) > int(match[2]):
        raise ReportError(f"{where}: cannot read {lines}")
    return int(match[1])


def figures(work):
    reports = work / "reports" / PLATFORM / DESIGN / VARIANT
    logs = work / "logs" / PLATFORM / DESIGN / VARIANT
    checks_path = reports / CHECKS_REPORT
    route_path = logs / ROUTE_LOG

    checks = sections(read(checks_path), checks_path)
    results = {}
    for check, delay in (("setup", "max"), ("hold", "min")):
        for corner in CORNERS:
            title = f"report_checks -path_delay {delay} -scenes {corner}"
            body = section(checks, title, checks_path)
            results[f"{check}_slack_{corner}_ns"] = worst_slack(body, delay, f"{checks_path} ({title})")

    # The antenna repair can rerun the router, so the last count of each is the final one.
    route = read(route_path)
    drc = last_count(route, DRC, "DRT-0199", route_path)
    antenna = last_count(route, ANTENNA, "ANT-0002", route_path)
    unrouted = unrouted_nets(section(checks, "unrouted nets", checks_path), checks_path)
    results["violations"] = drc + antenna + unrouted
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("work", nargs="?", default="build/flow", type=Path,
                        help="the flow's WORK_HOME (default build/flow)")
    args = parser.parse_args(argv)
    try:
        results = figures(args.work)
    except (ReportError, OSError) as error:
        print(f"flow report: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value}" if name == "violations" else f"{name} = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
