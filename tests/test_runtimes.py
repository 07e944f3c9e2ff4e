import pytest

from mobra import runtimes
from mobra.runtimes import RunError, count_devices, evaluate, logical_lines, read_runs, stop_time, table

DECK = """* run at {corner}, 1.8 V, 27 C
.subckt pair a b vdd vss
Xn a b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xp a b vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42
+ l=0.15
.ends pair
.subckt quad a b vdd vss
X1 a b vdd vss pair
X2 b a vdd vss pair
.ends quad
Xtop a b vdd 0 quad
Xcell a 0 0 vdd vdd q sky130_fd_sc_hd__inv_1
.param t_idle=100n t_step=2.5n vdd=1.8
.tran 100p {{t_idle+4*t_step}} 0 1n
"""
CELLS = """.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends
"""
LOG = """Total elapsed time (seconds) = {elapsed}
Transient timepoints = {points}
"""


def make_run(spec, bench, folder, corner, elapsed, points, deck=DECK):
    path = spec / bench / folder
    path.mkdir(parents=True)
    (path / "run.sp").write_text(deck.format(corner=corner))
    (path / "cells.spice").write_text(CELLS)
    (path / "run.log").write_text(LOG.format(elapsed=elapsed, points=points))
    return path


def test_devices_are_counted_through_every_level():
    lines = logical_lines(DECK.format(corner="tt") + CELLS)
    assert count_devices(lines) == 4 + 2


def test_unknown_subcircuit_fails():
    with pytest.raises(RunError, match="unknown subcircuit nonesuch"):
        count_devices(logical_lines("Xa a b nonesuch\n"))


def test_stop_time_from_parameters():
    assert stop_time(logical_lines(DECK.format(corner="tt"))) == pytest.approx(110e-9)
    assert stop_time(logical_lines(".tran 100p 250n\n")) == pytest.approx(250e-9)


@pytest.mark.parametrize("switch, stop_ns", [(0, 100), (1, 40)])
def test_stop_time_from_a_parameter_expression(switch, stop_ns):
    deck = (f".param SWITCH={switch}\n.param t_end={{t_stop - SWITCH*(t_stop - t_early)}}\n"
            ".param t_stop=100n t_early={t_stop/2 - 10n}\n.tran 100p {t_end} 0 1n uic\n")
    assert stop_time(logical_lines(deck)) == pytest.approx(stop_ns * 1e-9)


def test_parameter_line_split_by_a_tab():
    assert stop_time(logical_lines(".param\tt_a=30n\n.tran 100p {t_a+10n}\n")) == pytest.approx(40e-9)


def test_expression_over_an_unreadable_parameter_fails():
    deck = ".param t_a='t_b*2' t_end={t_a+1n}\n.tran 100p {t_end}\n"
    with pytest.raises(RunError, match="unknown parameter t_end"):
        stop_time(logical_lines(deck))


@pytest.mark.parametrize("expression, value", [("t_a-t_b", 7e-9), ("t_b-t_a", -7e-9), ("2*t_a/4", 5e-9),
                                                ("t_a+190n", 200e-9)])
def test_expressions(expression, value):
    assert evaluate(expression, {"t_a": 10e-9, "t_b": 3e-9}) == pytest.approx(value)


@pytest.mark.parametrize("deck, message", [(".param t=1n\n", "no .tran line"),
                                           (".tran 100p {t_gone}\n", "unknown parameter t_gone"),
                                           (".tran 100p 12x\n", "cannot read the number")])
def test_bad_stop_time_fails(deck, message):
    with pytest.raises(RunError, match=message):
        stop_time(logical_lines(deck))


def test_table_sums_runs_and_takes_the_nominal_corner_runs(tmp_path):
    spec = tmp_path / "spec"
    make_run(spec, "access", "ss_temp_125", "ss", 90.0, 300)
    make_run(spec, "access", "ss", "ss", 60.0, 200)
    make_run(spec, "access", "tt", "tt", 30.0, 100)
    make_run(spec, "power", "tt", "tt", 120.0, 400)
    rows = table(read_runs(spec))
    assert rows[2] == "| access | 6 | 110 | 100 | 30 | 60 | 3 | 3.0 |"
    assert rows[3] == "| power | 6 | 110 | 400 | 120 | - | 1 | 2.0 |"
    assert rows[4] == "| all ngspice runs | | | | | | 4 | 5.0 |"


@pytest.mark.parametrize("order", [(5, 9), (9, 5)])
def test_largest_deck_is_reported_in_either_order(tmp_path, order):
    spec = tmp_path / "spec"
    for k, stop in enumerate(order):
        make_run(spec, "bench", f"tt_{k}", "tt", 1.0, 10, deck=DECK.replace("{{t_idle+4*t_step}}", f"{stop}n"))
    assert table(read_runs(spec))[2].split(" | ")[2] == "9"


def test_missing_rusage_fails(tmp_path):
    path = make_run(tmp_path / "spec", "bench", "tt", "tt", 1.0, 10)
    (path / "run.log").write_text("Total elapsed time (seconds) = 3.0\n")
    with pytest.raises(RunError, match="no rusage line for timepoints"):
        read_runs(tmp_path / "spec")


def test_deck_without_corner_fails(tmp_path):
    path = make_run(tmp_path / "spec", "bench", "tt", "tt", 1.0, 10)
    (path / "run.sp").write_text("title\n.tran 1n 10n\n")
    with pytest.raises(RunError, match="names no corner"):
        read_runs(tmp_path / "spec")


def test_command_line_fails_on_an_empty_folder(tmp_path, capsys):
    (tmp_path / "spec").mkdir()
    assert runtimes.main([str(tmp_path)]) == 1
    assert "no runs" in capsys.readouterr().err
