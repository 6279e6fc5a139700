"""Trim search flow figures"""

import json
import re
import sys
from pathlib import Path

from .spice import BenchError, report, run_bench

CORNERS = ("slow", "fast")
CHECKS = {"max": "setup", "min": "hold"}
PLATFORM = "ihp-sg13g2"
DESIGN = "trim_search"
VARIANT = "base"
CORNER_REPORT = "6_corner_checks.rpt"
FINISH_METRICS = "6_report.json"
FINISH_SLACKS = {"setup": "finish__timing__setup__ws", "hold": "finish__timing__hold__ws"}
ROUTE_METRICS = "5_2_route.json"
ROUTE_ERRORS = "detailedroute__route__drc_errors"
ROUTE_REPORT = "5_route_drc.rpt"

# the corner report prints 4 digits, the metrics more
SLACK_AGREEMENT_NS = 1e-3

SECTION = re.compile(r"^corner (\S+) report_checks -path_delay (\S+)\s*$")
SLACK = re.compile(r"^\s*(\S+)\s+slack \((MET|VIOLATED)\)\s*$")
PATH_CORNER = re.compile(r"^Corner:\s*(\S*)\s*$")
PATH_TYPE = re.compile(r"^Path Type:\s*(\S*)\s*$")


def split_sections(text):
    """Lines of the corner report under each (corner, max or min) heading."""
    sections = {}
    current = None
    for line in text.splitlines():
        heading = SECTION.match(line)
        if heading:
            current = (heading[1], heading[2])
            if current[1] not in CHECKS:
                raise BenchError(f"unknown path delay {current[1]} in heading: {line.strip()}")
            if current in sections:
                raise BenchError(f"corner {current[0]} has its {current[1]} paths twice")
            sections[current] = []
        elif current is not None:
            sections[current].append(line)
    return sections


def section_slack(lines, corner, delay):
    """Worst slack of one section, refused unless every path in it belongs to that corner and check."""
    slacks = []
    for line in lines:
        if "No paths found" in line:
            raise BenchError(f"no {delay} paths at the {corner} corner")
        path_corner = PATH_CORNER.match(line)
        if path_corner and path_corner[1] != corner:
            raise BenchError(f"a path of corner {path_corner[1] or '(none)'} under corner {corner}")
        path_type = PATH_TYPE.match(line)
        if path_type and path_type[1] != delay:
            raise BenchError(f"a {path_type[1] or '(none)'} path among the {delay} paths at the {corner} corner")
        if "slack" not in line:
            continue

        # read the slack and its verdict, which must agree
        found = SLACK.match(line)
        if not found:
            raise BenchError(f"unread slack line at the {corner} corner: {line.strip()}")
        try:
            slack = float(found[1])
        except ValueError:
            raise BenchError(f"garbled slack at the {corner} corner: {line.strip()}") from None
        if slack != slack or abs(slack) == float("inf"):
            raise BenchError(f"slack {found[1]} at the {corner} corner is no number")
        violated = found[2] == "VIOLATED"
        if (violated and slack > 0) or (not violated and slack < 0):
            raise BenchError(f"slack {found[1]} at the {corner} corner is marked {found[2]}")

        # A violation that rounds to zero counts as one step of the last printed digit below it.
        if violated and slack == 0:
            slack = -10.0 ** -len(found[1].partition(".")[2])
        slacks.append(slack)

    if not slacks:
        raise BenchError(f"no slack among the {delay} paths at the {corner} corner")
    return min(slacks)


def corner_slacks(text, corners=CORNERS):
    """Worst setup and hold slack at each corner: {"setup": {corner: ns}, "hold": {...}}."""
    sections = split_sections(text)
    slacks = {check: {} for check in CHECKS.values()}
    for corner in corners:
        for delay, check in CHECKS.items():
            if (corner, delay) not in sections:
                raise BenchError(f"the corner report has no {delay} paths at the {corner} corner")
            slacks[check][corner] = section_slack(sections[(corner, delay)], corner, delay)
    extra = sorted({corner for corner, _ in sections} - set(corners))
    if extra:
        raise BenchError(f"the corner report has corners {', '.join(extra)} beyond {', '.join(corners)}")
    return slacks


def worst(slacks):
    """The corner with the least slack and that slack, the first listed corner on a tie."""
    if not slacks:
        raise BenchError("no corner to pick the worst from")
    corner = min(slacks, key=lambda name: slacks[name])
    return corner, slacks[corner]


def check_worst(check, slack, metrics):
    """Refuse a worst slack that differs from the flow's own worst over all corners."""
    key = FINISH_SLACKS[check]
    if key not in metrics:
        raise BenchError(f"the final metrics have no {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or value != value:
        raise BenchError(f"{key} is {value!r}, not a slack")
    if abs(value - slack) > SLACK_AGREEMENT_NS:
        raise BenchError(f"the worst {check} slack over the corners is {slack:.4f} ns, the flow's {key} {value:.4f} ns")


def route_violations(metrics):
    """Detailed routing violations left at the end, from the route step's metrics."""
    if ROUTE_ERRORS not in metrics:
        raise BenchError(f"the route metrics have no {ROUTE_ERRORS}")
    count = metrics[ROUTE_ERRORS]
    if isinstance(count, bool) or not isinstance(count, int) or count < 0:
        raise BenchError(f"{ROUTE_ERRORS} is {count!r}, not a count")
    return count


def check_route_report(text, count):
    """Refuse a routing report whose violations differ in number from the metrics."""
    listed = sum(1 for line in text.splitlines() if line.startswith("violation type:"))
    if listed != count:
        raise BenchError(f"the routing report lists {listed} violations, the metrics {count}")


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error.strerror}") from None


def read_metrics(path):
    try:
        return json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise BenchError(f"garbled metrics in {path}: {error}") from None


def flow_figures(work, figures):
    """Print the slacks and the routing violations of the flow run in the folder work."""
    work = Path(work)
    reports = work / "reports" / PLATFORM / DESIGN / VARIANT
    logs = work / "logs" / PLATFORM / DESIGN / VARIANT

    # slacks at each corner, then the worst, held to the flow's own
    slacks = corner_slacks(read_text(reports / CORNER_REPORT))
    finish = read_metrics(logs / FINISH_METRICS)
    for check, by_corner in slacks.items():
        for corner in CORNERS:
            figures.add(f"{check}_slack_{corner}_ns", by_corner[corner], 4)
    for check, by_corner in slacks.items():
        corner, slack = worst(by_corner)
        check_worst(check, slack, finish)
        figures.add(f"{check}_slack_ns", slack, 4, quiet=True)
        report(f"{check}_slack_ns: {slack:.4f}, worst at the {corner} corner")

    # violations left after detailed routing
    violations = route_violations(read_metrics(logs / ROUTE_METRICS))
    check_route_report(read_text(reports / ROUTE_REPORT), violations)
    figures.add("route_violations", violations, 0)


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m pixelbench.flow WORK_FOLDER", file=sys.stderr)
        return 2
    return run_bench("flow", lambda figures: flow_figures(argv[1], figures))


if __name__ == "__main__":
    sys.exit(main(sys.argv))
