"""Flow report tests"""

from pathlib import Path

import pytest

from lacoil import flow_reports

CASES = Path(__file__).resolve().parent / "cases"


def case(name):
    return (CASES / name).read_text()


def test_checks_give_the_worst_slack_of_each_corner():
    worst, antenna = flow_reports.read_checks(case("flow_checks.rpt"))
    print(f"worst slacks {worst}, antenna nets {antenna}")
    assert worst == {("slow", "setup"): 512.3046, ("slow", "hold"): 0.3817,
                     ("fast", "setup"): 521.0912, ("fast", "hold"): 0.0764}
    assert antenna == 0


def test_checks_keep_a_violated_hold_and_the_antenna_count():
    worst, antenna = flow_reports.read_checks(case("flow_checks_violated.rpt"))
    print(f"fast hold {worst['fast', 'hold']}, antenna nets {antenna}, expected -0.0421 and 2")
    assert worst["fast", "hold"] == -0.0421
    assert antenna == 2


@pytest.mark.parametrize("old, new", [
    ("corner fast hold\n", ""),
    ("antenna_nets 0\n", ""),
    ("antenna_nets 0", "antenna_nets none"),
    ("    0.0764 (MET)", "    0.0764"),
    ("    0.0764 (MET)", "    0.0764 (VIOLATED)"),
    ("0.2625    0.0764", "0.2625    0.0864"),
    ("CODE[3] (out)   ", "CODE[3] out     "),
    ("corner slow setup\n", "corner slow setup\nError: no paths\n"),
    ("corner fast setup\n", "corner typical setup\n"),
])
def test_checks_refuse_a_garbled_report(old, new):
    text = case("flow_checks.rpt")
    assert old in text
    print(f"replace {old!r} with {new!r}")
    with pytest.raises(flow_reports.ReportError):
        flow_reports.read_checks(text.replace(old, new, 1))


def test_checks_refuse_a_corner_without_endpoints():
    lines = case("flow_checks.rpt").splitlines()
    start = lines.index("corner fast hold")
    stop = lines.index("antenna_nets 0")
    text = "\n".join(lines[:start + 1] + lines[stop:])
    with pytest.raises(flow_reports.ReportError, match="no timed endpoint"):
        flow_reports.read_checks(text)


def test_checks_refuse_an_empty_report():
    with pytest.raises(flow_reports.ReportError):
        flow_reports.read_checks("")


def test_route_metrics_give_the_final_drc_count():
    count = flow_reports.read_route_drc(case("flow_route_metrics.json"))
    print(f"routing DRC {count}, expected 3 (the last iteration's, not the first's 57)")
    assert count == 3


@pytest.mark.parametrize("text", [
    "",
    '{"detailedroute__route__drc_errors": 3',
    '{"detailedroute__route__drc_errors__iter:0": 57}',
    '{"detailedroute__route__drc_errors": "none"}',
    '{"detailedroute__route__drc_errors": -1}',
    "[3]",
])
def test_route_metrics_refuse_a_garbled_file(text):
    with pytest.raises(flow_reports.ReportError):
        flow_reports.read_route_drc(text)


def test_a_missing_report_fails(tmp_path):
    with pytest.raises(flow_reports.ReportError, match="missing"):
        flow_reports.read_report(tmp_path / "6_lacoil_checks.rpt", "final checks report")
