from pathlib import Path

import pytest

from mobra.datasheet import table

CASES = Path(__file__).parent / "cases" / "datasheet"


def rows():
    lines = table([CASES / "demo.toml"], [CASES / "report.json"], CASES / "pending")
    return {line.split(" | ")[0].strip("| "): line for line in lines[2:]}


def test_margin_of_a_maximum_and_a_minimum():
    by_name = rows()
    assert "| 1.302 ns |" in by_name["access"] and "| ss temp=-40 |" in by_name["access"]
    assert "| 2623 ps |" in by_name["margin"]


def test_source_and_status():
    by_name = rows()
    assert "| model | open |" in by_name["model_leak"]
    assert "| -1.5 uA |" in by_name["model_leak"]
    assert "critical slice, extracted column, other blocks schematic | pass |" in by_name["access"]
    assert by_name["spread"].endswith("| stretch |")


def test_a_row_missing_from_every_report_fails(tmp_path):
    config = tmp_path / "extra.toml"
    config.write_text((CASES / "demo.toml").read_text() + '\n[[spec]]\nname = "absent"\nfigure = "power.power_mw"\nmax = 3\n')
    with pytest.raises(ValueError):
        table([config], [CASES / "report.json"], CASES / "pending")
