"""Sequencer testbench log"""

from pathlib import Path

import pytest

from lacoil import seqtb

CASES = Path(__file__).resolve().parent / "cases"


def read_case(name):
    return (CASES / name).read_text()


def test_clean_log():
    assert seqtb.read_log(read_case("seqtb_clean.log")) == (4, 0, 0)


def test_failing_log():
    summary = seqtb.read_log(read_case("seqtb_failing.log"))
    assert summary.checks == 5
    assert summary.failures == 3
    assert summary.unknown_outputs == 3


def test_cut_log_fails():
    with pytest.raises(ValueError, match="unreadable check"):
        seqtb.read_log(read_case("seqtb_cut.log"))


def test_missing_summary_fails():
    text = read_case("seqtb_clean.log").replace("summary unknown_outputs 0\n", "")
    with pytest.raises(ValueError, match="no summary of unknown_outputs"):
        seqtb.read_log(text)


@pytest.mark.parametrize("old, new", [
    ("summary failures 3", "summary failures 2"),
    ("summary unknown_outputs 3", "summary unknown_outputs 4"),
    ("check tt Q 40, READY: pass", "check tt Q 40, READY: FAIL"),
])
def test_summary_disagreeing_with_lines_fails(old, new):
    text = read_case("seqtb_failing.log").replace(old, new)
    with pytest.raises(ValueError, match="disagrees"):
        seqtb.read_log(text)


def test_simulator_error_fails():
    text = read_case("seqtb_clean.log") + "VVP ERROR: %cmp/u operand width mismatch\n"
    with pytest.raises(ValueError, match="error"):
        seqtb.read_log(text)


def test_log_without_checks_fails():
    text = "summary checks 0\nsummary failures 0\nsummary unknown_outputs 0\n"
    with pytest.raises(ValueError, match="no check"):
        seqtb.read_log(text)
