from pathlib import Path

import pytest

from mobra.sequencer_check import CheckError, failure_lines, main, read_counts

CASES = Path(__file__).resolve().parent / "cases" / "sequencer"
BENCH_NAMES = ("checks_run", "checks_failed")
RESET_NAMES = ("outputs_judged", "unknown_after_reset")


def text(name):
    return (CASES / name).read_text()


def test_bench_counts_read_exactly():
    assert read_counts(text("bench_failed.log"), BENCH_NAMES) == {"checks_run": 69453, "checks_failed": 3}


def test_reset_counts_read_exactly():
    assert read_counts(text("reset_unknown.log"), RESET_NAMES) == {"outputs_judged": 246, "unknown_after_reset": 2}


@pytest.mark.parametrize("name, names", [
    ("bench_truncated.log", BENCH_NAMES),
    ("bench_garbled.log", BENCH_NAMES),
    ("bench_twice.log", BENCH_NAMES),
    ("reset_colon.log", RESET_NAMES),
    ("bench_failed.log", RESET_NAMES),
])
def test_bad_logs_fail(name, names):
    with pytest.raises(CheckError):
        read_counts(text(name), names)


def test_empty_log_fails():
    with pytest.raises(CheckError):
        read_counts("", BENCH_NAMES)


def test_failure_lines_kept():
    lines = failure_lines(text("bench_failed.log") + text("reset_unknown.log"))
    assert len(lines) == 4
    assert lines[0].startswith("FAIL at 10000 ps")
    assert lines[-1].startswith("UNKNOWN at 28000 ps")


def test_missing_netlist_exits_non_zero(tmp_path, capsys):
    assert main(["--netlist", str(tmp_path / "absent.v"), "--out", str(tmp_path / "out")]) != 0
    assert capsys.readouterr().out == ""
