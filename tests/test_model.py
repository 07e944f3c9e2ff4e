import math

import pytest

from mobra import model
from mobra.spicerun import RunError, expand, figures, header_at, log_errors, require


def block_currents(**changes):
    currents = {
        "stack_ua": 200.0, "keep_a_ua": 10.0, "keep_ab_ua": 20.0, "hold_a_us": 20.0, "hold_ab_us": 60.0,
        "line_leak_na": 8.0, "on_n15_ua": 400.0, "on_phvt15_ua": 100.0, "on_plvt35_ua": 150.0,
    }
    for key, (_, width, _) in model.off_devices().items():
        currents[f"off_{key}_na"] = 0.1 * width
    currents.update(changes)
    return currents


# EQUATIONS

def test_gate_resistance():
    assert model.gate_resistance(1.8, 400e-6, 100e-6) == pytest.approx(0.9 * (2500 + 10000))


def test_bit_line_delay_is_swing_over_net_current():
    assert model.bit_line_delay(10e-15, 1.8, 100e-6, 10e-6) == pytest.approx(100e-12)


def test_bit_line_delay_infinite_when_keeper_wins():
    assert model.bit_line_delay(10e-15, 1.8, 10e-6, 10e-6) == math.inf
    assert model.bit_line_delay(10e-15, 1.8, 10e-6, 20e-6) == math.inf


def test_merge_delay():
    assert model.merge_delay(5e-15, 1.8, 90e-6) == pytest.approx(100e-12)


def test_droop_settles_at_leakage_over_conductance():
    assert model.droop(1e-9, 1e-6, 10e-15, 20e-9) == pytest.approx(1e-3 * (1 - math.exp(-2)))
    assert model.droop(1e-9, 1e-6, 10e-15, 1.0) == pytest.approx(1e-3)


def test_droop_without_keeper_is_linear():
    assert model.droop(1e-9, 0.0, 10e-15, 20e-9) == pytest.approx(2e-3)


def test_leakage_current_sums_width_times_current():
    devices = (("a", 10, "nfet_01v8", 0.5, 0.15, 2), ("b", 4, "pfet_01v8_hvt", 1.0, 1.0, 0.5))
    off = {"n_w0p5_l0p15": 3e-9, "phvt_w1_l1": 5e-9}
    assert model.leakage_current(devices, off) == pytest.approx(10 * 2 * 0.5 * 3e-9 + 4 * 0.5 * 1.0 * 5e-9)


def test_device_keys_name_type_width_and_length():
    assert model.device_key("pfet_01v8_hvt", 0.42, 1.0) == "phvt_w0p42_l1"
    assert model.device_key("nfet_01v8", 1.26, 0.15) == "n_w1p26_l0p15"
    assert model.device_key("pfet_01v8", 1.0, 0.5) == "p_w1_l0p5"


# FIT

def test_fit_scale_recovers_a_known_factor():
    basis = [1.0, 2.0, 3.0]
    assert model.fit_scale([2.5 * b for b in basis], basis) == pytest.approx(2.5)


def test_fit_pair_recovers_known_weights():
    terms = [(1.0, 2.0), (2.0, 1.0), (3.0, 5.0), (4.0, 1.5)]
    measured = [0.3 * b1 + 0.7 * b2 for b1, b2 in terms]
    assert model.fit_pair(measured, terms) == pytest.approx((0.3, 0.7))


def test_fit_pair_falls_back_to_one_term_rather_than_a_negative_weight():
    terms = [(1.0, 1.0), (2.0, 1.0), (3.0, 1.0)]
    measured = [2.0 * b1 for b1, _ in terms]
    c1, c2 = model.fit_pair([m * f for m, f in zip(measured, (1.0, 1.02, 0.99))], terms)
    assert c1 > 0 and c2 >= 0


def test_fit_refuses_a_missing_or_bad_delay():
    with pytest.raises(ValueError):
        model.fit_pair([1.0, 0.0], [(1.0, 1.0), (2.0, 1.0)])
    with pytest.raises(ValueError):
        model.fit_pair([1.0, math.nan], [(1.0, 1.0), (2.0, 1.0)])
    with pytest.raises(ValueError):
        model.fit_pair([1.0], [(1.0, 1.0)])


def test_fit_over_points_reproduces_its_own_model():
    capacitance = {stage: (2e-15, 1e-15) for stage in model.STAGES}
    points = []
    for vdd, on_n in ((1.62, 300.0), (1.98, 450.0), (1.62, 250.0), (1.98, 420.0)):
        currents = block_currents(on_n15_ua=on_n, stack_ua=on_n / 2)
        access = model.read_access(capacitance, vdd, currents, "fast")
        stages = {f"stage_{stage}_ps": access[stage] * 1e12 for stage in model.STAGES}
        points.append({"vdd": vdd, "currents": currents, "stages": stages})
    fitted = model.fit(points)
    for stage in model.STAGES:
        assert fitted[stage] == pytest.approx(capacitance[stage], rel=1e-6)
    assert max(model.fit_residuals(points, fitted).values()) < 1e-6


# PREDICTIONS

def test_robust_mode_is_slower_by_the_second_leg():
    capacitance = {stage: (1e-15, 0.0) for stage in model.STAGES}
    currents = block_currents()
    fast = model.read_access(capacitance, 1.8, currents, "fast")
    robust = model.read_access(capacitance, 1.8, currents, "robust")
    assert robust["bit_line"] == pytest.approx(1e-15 * 0.9 / 180e-6)
    assert fast["bit_line"] == pytest.approx(1e-15 * 0.9 / 190e-6)
    assert robust["total"] - fast["total"] == pytest.approx(robust["bit_line"] - fast["bit_line"])


def test_line_droop_uses_seven_of_eight_stacks():
    capacitance = {stage: (10e-15, 0.0) for stage in model.STAGES}
    droop = model.line_droop(capacitance, block_currents(), "robust")
    assert droop == pytest.approx(7e-9 / 60e-6 * (1 - math.exp(-20e-9 * 60e-6 / 10e-15)))


def test_parked_leakage_counts_every_table_entry():
    expected = sum(n * count * w * 0.1e-9 for _, n, _, w, _, count in model.PARKED)
    assert model.parked_leakage(block_currents()) == pytest.approx(expected)


def test_worst_error_picks_the_larger_in_either_order():
    transistors = {"fast": 2.0, "robust": 2.0}
    assert model.worst_error({"fast": 2.2, "robust": 2.1}, transistors) == pytest.approx(10.0)
    assert model.worst_error({"fast": 2.1, "robust": 2.2}, transistors) == pytest.approx(10.0)
    assert model.worst_error({"fast": 1.7, "robust": 2.1}, transistors) == pytest.approx(15.0)


def test_worst_error_needs_the_same_modes():
    with pytest.raises(ValueError):
        model.worst_error({"fast": 2.0}, {"fast": 2.0, "robust": 2.0})


def test_missing_or_bad_block_current_fails():
    currents = block_currents()
    del currents["keep_ab_ua"]
    with pytest.raises(ValueError):
        model.amps(currents)
    with pytest.raises(ValueError):
        model.amps(block_currents(stack_ua=-1.0))


def test_highest_clock():
    access = {"clock": 1e-9, "word_line": 0.5e-9, "bit_line": 0.5e-9, "merge": 0.5e-9, "output": 0.5e-9, "total": 3e-9}
    assert model.highest_clock(access) == pytest.approx(1 / 5e-9)


# BLOCK-RUN OUTPUT

def test_figures_read_numbers_and_skip_garbled_lines():
    log = "stack_ua            =  1.95682e+02\nkeep_a_ua = 6.7\nline_leak_na = 1.2.3\nnoise\nhold_a_us = failed\n"
    values = figures(log)
    assert values == {"stack_ua": 195.682, "keep_a_ua": 6.7}
    with pytest.raises(RunError):
        require(values, ["stack_ua", "line_leak_na"], "run")


def test_header_takes_the_point_and_fails_without_its_lines():
    header = "* ss\n.option seed=1\n.temp -40\n.param vdd=1.62\n"
    assert header_at(header, 1.98, 125) == ["* ss", ".option seed=1", ".temp 125", ".param vdd=1.98"]
    with pytest.raises(RunError):
        header_at("* ss\n.temp -40\n", 1.98, 125)


def test_expand_drops_files_that_the_netlist_holds(tmp_path):
    (tmp_path / "cell.sp").write_text(".subckt mobra_cell a b\n.ends mobra_cell\n")
    (tmp_path / "rig.sp").write_text(".include cell.sp\n.subckt rig a\n.ends rig\n")
    (tmp_path / "deck.sp").write_text("title\n.include rig.sp\nX1 a rig\n")
    assert expand(tmp_path / "deck.sp", {"mobra_cell"}) == ["title", ".subckt rig a", ".ends rig", "X1 a rig"]
    (tmp_path / "bad.sp").write_text("title\n.include missing.sp\n")
    with pytest.raises(RunError):
        expand(tmp_path / "bad.sp", set())


def test_bench_outside_signoff_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert model.main(["bench"]) == 1


def test_log_errors_void_a_run_that_ngspice_ended_with_0():
    log = ("Error: measure  bad  trig(TRIG) : out of interval\n"
           " .meas tran bad trig v(a) val=2 rise=1 targ v(a) val=0.5 rise=1 failed!\n"
           "good                =  5.000000e-01\n")
    assert len(log_errors(log)) == 2
    assert log_errors("doAnalyses: TRAN:  Timestep too small; time = 1e-9\n")
    assert log_errors("good = 0.5\nTotal analysis time (seconds) = 3.4\n") == []
