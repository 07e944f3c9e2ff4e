import shutil
from pathlib import Path

import pytest

from mobra.readcheck import CheckError
from mobra.sequencer_flow import DESIGN_PATH, corner_slacks, figures, main, route_violations, worst_slack

CASES = Path(__file__).resolve().parent / "cases" / "sequencer_flow"


def work_tree(root, corners="corners.rpt", drc="route_drc_two.rpt", log="route_two.log"):
    """A flow's output tree holding the given cases under the names that the flow writes."""
    reports = root / "reports" / DESIGN_PATH
    logs = root / "logs" / DESIGN_PATH
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    for case, target in ((corners, reports / "6_corners.rpt"), (drc, reports / "5_route_drc.rpt"),
                         (log, logs / "5_2_route.log")):
        if case is not None:
            shutil.copy(CASES / case, target)
    return root


# SLACK

@pytest.mark.parametrize("case", ["corners.rpt", "corners_swapped.rpt"])
def test_worse_slack_in_either_order(case):
    slacks = corner_slacks(CASES / case)
    assert slacks == {"slow": {"max": -0.0123, "min": 0.8522}, "fast": {"max": 2.0711, "min": 0.2771}}
    assert worst_slack(slacks, "max") == -0.0123
    assert worst_slack(slacks, "min") == 0.2771


def test_missing_corner_fails():
    with pytest.raises(CheckError, match="no slack for corner fast"):
        corner_slacks(CASES / "corners_one.rpt")


def test_garbled_value_fails():
    with pytest.raises(CheckError, match="unreadable line 'worst slack max 2.07.11'"):
        corner_slacks(CASES / "corners_garbled.rpt")


def test_unconstrained_slack_fails():
    with pytest.raises(CheckError, match="unreadable line"):
        corner_slacks(CASES / "corners_unconstrained.rpt")


def test_missing_report_fails(tmp_path):
    with pytest.raises(CheckError, match="6_corners.rpt"):
        corner_slacks(tmp_path / "6_corners.rpt")


def test_empty_report_fails(tmp_path):
    (tmp_path / "6_corners.rpt").write_text("\n")
    with pytest.raises(CheckError, match="no slack for corner slow"):
        corner_slacks(tmp_path / "6_corners.rpt")


# ROUTING

def test_violations_counted():
    assert route_violations(CASES / "route_drc_two.rpt", CASES / "route_two.log") == 2


def test_clean_route(tmp_path):
    (tmp_path / "5_route_drc.rpt").write_text("")
    assert route_violations(tmp_path / "5_route_drc.rpt", CASES / "route_clean.log") == 0


def test_report_against_router_count_fails():
    with pytest.raises(CheckError, match="lists 2 violations where the router counted 0"):
        route_violations(CASES / "route_drc_two.rpt", CASES / "route_clean.log")


def test_router_count_missing_fails(tmp_path):
    (tmp_path / "5_2_route.log").write_text("[INFO DRT-0198] Complete detail routing.\n")
    with pytest.raises(CheckError, match="no count of violations"):
        route_violations(CASES / "route_drc_two.rpt", tmp_path / "5_2_route.log")


# WHOLE TREE

def test_figures_of_a_tree(tmp_path):
    assert figures(work_tree(tmp_path)) == [
        ("setup_slack_ns", "-0.0123"), ("hold_slack_ns", "0.2771"), ("route_violations", "2")]


def test_printed_lines(tmp_path, capsys):
    assert main(["--work", str(work_tree(tmp_path)), "--reports-only"]) == 0
    assert capsys.readouterr().out.splitlines() == [
        "setup_slack_ns = -0.0123", "hold_slack_ns = 0.2771", "route_violations = 2"]


@pytest.mark.parametrize("missing", ["corners", "drc", "log"])
def test_missing_file_in_tree_fails(tmp_path, capsys, missing):
    assert main(["--work", str(work_tree(tmp_path, **{missing: None})), "--reports-only"]) == 1
    printed = capsys.readouterr()
    assert printed.out == ""
    assert printed.err.startswith("error: ")


def test_missing_flow_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "nokit"))
    assert main(["--work", str(tmp_path / "work")]) == 1
    assert "no flow Makefile" in capsys.readouterr().err
