"""OpenROAD flow reports"""

import json
import re
from pathlib import Path

# OpenSTA's end format, one endpoint a line: pin (cell or port direction), required, actual, slack
ENDPOINT = re.compile(r"^\S+ \([^()\s]+\)\s+(-?\d+\.\d+)\s+(-?\d+\.\d+)\s+(-?\d+\.\d+) \((MET|VIOLATED)\)$")
GROUP = re.compile(r"^(max_delay/setup|min_delay/hold) group \S+$")
SECTION = re.compile(r"^corner (\S+) (setup|hold)$")
ANTENNA = re.compile(r"^antenna_nets (\d+)$")
COLUMN_HEADS = re.compile(r"^(\s*Required\s+Actual|Endpoint\s+Delay\s+Delay\s+Slack|-+)$")
GROUP_CHECK = {"max_delay/setup": "setup", "min_delay/hold": "hold"}


class ReportError(ValueError):
    """A flow report that is missing, incomplete or not understood."""


def read_report(path, what):
    """Text of a report that the flow must have written."""
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"the {what} {path} is missing")
    return path.read_text()


def read_checks(text, corners=("slow", "fast")):
    """Worst slack by corner and check, and the antenna count, from the final checks report.

    The report holds a section 'corner NAME setup' or 'corner NAME hold' for each corner, each with
    OpenSTA's end-format endpoint lines, and one line 'antenna_nets N'. Any other line is an error.
    """
    slacks = {}
    antenna = None
    section = None
    for number, line in enumerate(text.splitlines(), start=1):
        line = line.rstrip()
        if not line.strip() or COLUMN_HEADS.match(line):
            continue
        if match := SECTION.match(line):
            section = (match[1], match[2])
            if section in slacks:
                raise ReportError(f"line {number}: section '{line}' appears twice")
            slacks[section] = []
        elif match := GROUP.match(line):
            if section is None or GROUP_CHECK[match[1]] != section[1]:
                raise ReportError(f"line {number}: '{line}' stands outside a {match[1]} section")
        elif match := ENDPOINT.match(line):
            if section is None:
                raise ReportError(f"line {number}: an endpoint before the first section")
            required, actual, slack = (float(value) for value in match.groups()[:3])
            expected = required - actual if section[1] == "setup" else actual - required
            digits = len(match[3].partition(".")[2])
            if abs(expected - slack) > 1.5 * 10.0 ** -digits:
                raise ReportError(f"line {number}: the slack does not follow from the two times: '{line}'")
            if (slack < 0) != (match[4] == "VIOLATED"):
                raise ReportError(f"line {number}: the slack's sign disagrees with {match[4]}")
            slacks[section].append(slack)
        elif match := ANTENNA.match(line):
            if antenna is not None:
                raise ReportError(f"line {number}: a second antenna count")
            antenna = int(match[1])
        else:
            raise ReportError(f"line {number}: not understood: '{line}'")

    # Require every corner and check, each with at least one timed endpoint
    worst = {}
    for corner in corners:
        for check in ("setup", "hold"):
            found = slacks.get((corner, check))
            if found is None:
                raise ReportError(f"no section for corner {corner} {check}")
            if not found:
                raise ReportError(f"corner {corner} {check} holds no timed endpoint")
            worst[corner, check] = min(found)
    extra = sorted(corner for corner, _ in slacks if corner not in corners)
    if extra:
        raise ReportError(f"the report holds corners that were not asked for: {', '.join(extra)}")
    if antenna is None:
        raise ReportError("no antenna count")
    return worst, antenna


def read_route_drc(text):
    """Routing DRC violations left by the detailed router, from its stage metrics (JSON)."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise ReportError(f"the route metrics are not JSON: {error}") from None
    if not isinstance(metrics, dict):
        raise ReportError("the route metrics are not a JSON object")
    count = metrics.get("detailedroute__route__drc_errors")
    if count is None:
        raise ReportError("the route metrics hold no detailedroute__route__drc_errors")
    if isinstance(count, bool) or not isinstance(count, int) or count < 0:
        raise ReportError(f"detailedroute__route__drc_errors is not a count: {count!r}")
    return count
