"""Sequencer testbench log"""

import re
from typing import NamedTuple

CHECK = re.compile(r"^check (?P<name>[^:]+): (?P<status>pass|FAIL) \(.*\)$")
UNKNOWN = re.compile(r"^unknown (CODE|DRST|READY|NOOSC) at [0-9.]+ us, .+$")
SUMMARY = re.compile(r"^summary (?P<name>checks|failures|unknown_outputs) (?P<value>[0-9]+)$")
ERROR = re.compile(r"error|^watchdog", re.IGNORECASE)
FIGURES = ("checks", "failures", "unknown_outputs")


class Summary(NamedTuple):
    checks: int
    failures: int
    unknown_outputs: int


def read_log(text):
    """Count the checks, failures and unknown outputs of a testbench log, and raise ValueError unless the
    bench's own summary agrees with the lines above it"""
    checks = failures = unknown_outputs = 0
    summary = {}
    for number, line in enumerate(text.splitlines(), 1):
        if ERROR.search(line):
            raise ValueError(f"line {number} reports an error: {line}")

        if line.startswith("check "):
            match = CHECK.match(line)
            if not match:
                raise ValueError(f"line {number} is an unreadable check: {line}")
            checks += 1
            failures += match["status"] == "FAIL"
        elif line.startswith("unknown "):
            if not UNKNOWN.match(line):
                raise ValueError(f"line {number} is an unreadable unknown output: {line}")
            unknown_outputs += 1
        elif line.startswith("summary"):
            match = SUMMARY.match(line)
            if not match:
                raise ValueError(f"line {number} is an unreadable summary: {line}")
            if match["name"] in summary:
                raise ValueError(f"line {number} repeats the summary of {match['name']}")
            summary[match["name"]] = int(match["value"])

    missing = [name for name in FIGURES if name not in summary]
    if missing:
        raise ValueError(f"the log has no summary of {', '.join(missing)}")
    counted = Summary(checks, failures, unknown_outputs)
    stated = Summary(*(summary[name] for name in FIGURES))
    if stated != counted:
        raise ValueError(f"the summary {tuple(stated)} disagrees with the lines above it {tuple(counted)}")
    if checks == 0:
        raise ValueError("the log holds no check")
    return counted
