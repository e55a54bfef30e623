import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from hayloft.wrdata import DataError, print_figures  # noqa: E402

STAGE = Path("sky130hd/lna_wake_seq/base")
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")

SLACK_LINE = re.compile(r"flow (setup|hold) (slow|fast) (-?\d+\.\d+)")
ANTENNA_LINE = re.compile(r"flow antenna_nets (\d+)")
BOX_LINE = re.compile(r"\s+bbox = \( *-?[\d.]+, *-?[\d.]+ *\) - \( *-?[\d.]+, *-?[\d.]+ *\) on Layer \S+")
ROUTER_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
ANTENNA_COUNT = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations\.")


def read(path):
    if not path.is_file():
        raise DataError(f"{path} is missing")
    return path.read_text()


def session(text):
    """Slack for each check and corner, and the antenna nets, from the lines that slack.tcl prints."""
    slack, antennas = {}, []
    for line in text.splitlines():
        if not line.startswith("flow "):
            continue
        if match := SLACK_LINE.fullmatch(line.strip()):
            key = (match[1], match[2])
            if key in slack:
                raise DataError(f"{match[1]} slack at {match[2]} is given twice")
            slack[key] = float(match[3])
        elif match := ANTENNA_LINE.fullmatch(line.strip()):
            antennas.append(int(match[1]))
        else:
            raise DataError(f"unparsed line in the slack log: {line!r}")
    missing = [f"{check} at {corner}" for check in CHECKS for corner in CORNERS if (check, corner) not in slack]
    if missing:
        raise DataError(f"the slack log has no slack for {', '.join(missing)}")
    if len(antennas) != 1:
        raise DataError(f"the slack log gives the antenna nets {len(antennas)} times, not once")
    return slack, antennas[0]


def route_drc(text):
    """Violations in the detailed router's DRC report, which is empty when the routing is clean."""
    count, boxed = 0, True
    for line in text.splitlines():
        if not line.strip():
            continue
        if line.startswith("violation type:"):
            if not boxed:
                raise DataError("a violation in the route DRC report has no bbox")
            count, boxed = count + 1, False
        elif count and line[0] in " \t":
            boxed = boxed or bool(BOX_LINE.fullmatch(line.rstrip()))
        else:
            raise DataError(f"unparsed line in the route DRC report: {line!r}")
    if not boxed:
        raise DataError("a violation in the route DRC report has no bbox")
    return count


def antenna_report(text):
    """Nets listed in the antenna report, which is empty when no net breaks the rule."""
    lines = [line for line in text.splitlines() if line.strip()]
    nets = sum(1 for line in lines if re.match(r"Net\b", line))
    if lines and not nets:
        raise DataError(f"unparsed line in the antenna report: {lines[0]!r}")
    return nets


def last_count(pattern, text, what):
    counts = pattern.findall(text)
    if not counts:
        raise DataError(f"the route log never gives the {what}")
    return int(counts[-1])


def figures(work):
    logs, reports = work / "logs" / STAGE, work / "reports" / STAGE
    slack, antenna_nets = session(read(work / "slack.log"))
    route_log = read(logs / "5_2_route.log")

    # DETAILED ROUTE
    drc = route_drc(read(reports / "5_route_drc.rpt"))
    logged = last_count(ROUTER_COUNT, route_log, "router's violation count")
    if drc != logged:
        raise DataError(f"the route DRC report lists {drc} violations but the route log gives {logged}")

    # ANTENNAS
    listed = antenna_report(read(reports / "drt_antennas.log"))
    logged = last_count(ANTENNA_COUNT, route_log, "antenna check")
    if not listed == logged == antenna_nets:
        raise DataError(
            f"antenna nets disagree: {listed} in the report, {logged} in the route log, "
            f"{antenna_nets} on the final database"
        )

    result = {
        "setup_slack_ns": min(slack["setup", corner] for corner in CORNERS),
        "hold_slack_ns": min(slack["hold", corner] for corner in CORNERS),
        "route_violations": drc + antenna_nets,
    }
    for check in CHECKS:
        for corner in CORNERS:
            result[f"{check}_slack_{corner}_ns"] = slack[check, corner]
    result["drc_violations"] = drc
    result["antenna_violations"] = antenna_nets
    return result


def main():
    if len(sys.argv) != 2:
        raise DataError("usage: figures.py WORK_FOLDER")
    print_figures(figures(Path(sys.argv[1])))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (DataError, OSError) as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
