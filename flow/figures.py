import json
import re
import sys
from pathlib import Path

LOGS = Path("logs/sky130hd/sequencer/base")
REPORTS = Path("reports/sky130hd/sequencer/base")

# A path's slack line and its verdict, in report_checks -format full.
SLACK = re.compile(r"^\s*(-?\d+(?:\.\d+)?)\s+slack \((MET|VIOLATED)\)\s*$", re.M)
PATH_TYPE = re.compile(r"^Path Type: (\w+)\s*$", re.M)
WORST = re.compile(r"^worst slack (max|min) (-?\d+(?:\.\d+)?)\s*$", re.M)
SIDE = {"setup": "max", "hold": "min"}

# Listings that flow/sta.tcl adds after the worst paths, each under its own
# title line, and the launch and capture edges of the half-period ones.
TITLES = ("range_request to ready", "rising to falling edge", "falling to rising edge")
HALF_PERIOD = {"rising to falling edge": ("rise", "fall"), "falling to rising edge": ("fall", "rise")}
CLOCK_EDGE = re.compile(r"^\s*-?\d+(?:\.\d+)?\s+-?\d+(?:\.\d+)?\s+clock clk \((rise|fall) edge\)\s*$", re.M)


class ReportError(Exception):
    pass


def paths(text):
    """Slacks of every path in a report_checks text, each checked against its verdict."""
    slacks = []
    for match in SLACK.finditer(text):
        value = float(match.group(1))
        if (value >= 0) != (match.group(2) == "MET"):
            raise ReportError(f"slack {value} reported as {match.group(2)}")
        slacks.append(value)
    return slacks


def listing(text, title):
    """Text under one of flow/sta.tcl's title lines, up to the next title or the worst slack."""
    start = re.search(rf"^{re.escape(title)}$", text, re.M)
    if not start:
        raise ReportError(f"no {title} listing")
    ends = [re.compile(rf"^{re.escape(other)}$", re.M) for other in TITLES if other != title] + [WORST]
    rest = text[start.end():]
    stop = len(rest)
    for end in ends:
        found = end.search(rest)
        if found:
            stop = min(stop, found.start())
    return rest[:stop]


def half_period_path(text, title):
    """Check that a half-period listing holds a path from the edge its title names to the other."""
    section = listing(text, title)
    if not re.search(r"^Startpoint: ", section, re.M):
        raise ReportError(f"no path timed {title}")
    edges = CLOCK_EDGE.findall(section)
    if tuple(edges[:2]) != HALF_PERIOD[title]:
        raise ReportError(f"the path listed {title} runs from {' to '.join(edges[:2]) or 'no'} edge")


def worst_slack(text, check):
    """Worst slack in ns of an STA report written by flow/sta.tcl for setup or hold."""
    side = SIDE[check]
    header = re.search(r"^check (\w+)\s*$", text, re.M)
    if not header or header.group(1) != check:
        raise ReportError(f"not a {check} report")
    if re.search(r"^unannotated load on ", text, re.M):
        raise ReportError("a loaded net has no parasitics")
    partial = re.search(r"^Found (\d+) partially unannotated drivers\.", text, re.M)
    if not partial:
        raise ReportError("no parasitic annotation summary")
    if int(partial.group(1)):
        raise ReportError("partly annotated nets")
    if re.search(r"^Warning: There (?:is|are) \d+ ", text, re.M):
        raise ReportError("check_setup found unconstrained or unclocked points")

    types = PATH_TYPE.findall(text)
    if not types:
        raise ReportError("no timed paths")
    if any(kind != side for kind in types):
        raise ReportError(f"a {check} report holds paths of type {set(types) - {side}}")
    slacks = paths(text)
    if len(slacks) != len(types):
        raise ReportError("a path has no readable slack")

    # The range_request to ready bound is a setup figure. Hold on it is false.
    section = listing(text, "range_request to ready")
    if check == "setup":
        if not re.search(r"^Startpoint: range_request\b", section, re.M) or \
                not re.search(r"^Endpoint: ready\b", section, re.M) or \
                not re.search(r"\bmax_delay\s*$", section, re.M):
            raise ReportError("the range_request to ready max delay is not timed")
    for title in HALF_PERIOD:
        half_period_path(text, title)

    worst = WORST.findall(text)
    if len(worst) != 1 or worst[0][0] != side:
        raise ReportError(f"no worst {side} slack")
    value = float(worst[0][1])
    if abs(value - min(slacks)) > 2e-4:
        raise ReportError(f"worst slack {value} differs from the worst path {min(slacks)}")
    return value


def route_violations(metrics, drc_report):
    """Detailed router's violation count, from its metrics and its DRC report, which must agree."""
    try:
        count = json.loads(metrics)["detailedroute__route__drc_errors"]
    except (ValueError, KeyError, TypeError) as error:
        raise ReportError(f"no violation count in the route metrics ({error})") from None
    if not isinstance(count, int) or isinstance(count, bool) or count < 0:
        raise ReportError(f"violation count {count!r} is not a count")
    listed = len(re.findall(r"^\s*violation type:", drc_report, re.M))
    if listed != count:
        raise ReportError(f"metrics give {count} violations, the DRC report lists {listed}")
    return count


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}") from None


def figures(work):
    work = Path(work)
    return {
        "setup_slack_ns": worst_slack(read(work / "sta/setup.rpt"), "setup"),
        "hold_slack_ns": worst_slack(read(work / "sta/hold.rpt"), "hold"),
        "route_violations": route_violations(read(work / LOGS / "5_2_route.json"),
                                             read(work / REPORTS / "5_route_drc.rpt")),
    }


def main(argv):
    try:
        values = figures(argv[1])
    except ReportError as error:
        print(f"flow figures: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
