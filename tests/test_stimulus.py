import json
import subprocess
import sys
from pathlib import Path

import pytest

from mobra import programs
from mobra.stimulus import SLICE_CELL_NODE, Cycle, Program, edge_times, expected_reads, render, resolve, write

ROOT = Path(__file__).resolve().parent.parent

PORT_SIGNALS = {"ra0": 4, "re0": 1, "ra1": 4, "re1": 1, "wa": 4, "we": 1, "wd": 16}
ZERO = dict.fromkeys(PORT_SIGNALS, 0)


def parse_include(text: str) -> tuple[dict, dict]:
    """Parameters in ns and PWL points (ns, level) of every source, by node."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+"):
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    params, sources = {}, {}
    for line in lines:
        if line.startswith(".param"):
            name, value = line.split()[1].split("=")
            params[name] = float(value.rstrip("n"))
        elif line.startswith("V"):
            source, node, ground, rest = line.split(None, 3)
            assert ground == "0" and source == "V" + (node if node != "clk_src" else "clk")
            fields = rest.removeprefix("PWL(").removesuffix(")").split()
            times = [0.0 if text == "0" else float(text.rstrip("n")) for text in fields[0::2]]
            sources[node] = list(zip(times, fields[1::2]))
    return params, sources


def tiny() -> Program:
    signals = {"a": 1, "b": 2}
    return Program(signals, [
        Cycle(10.0, {"a": 0, "b": 0}),
        Cycle(20.0, {"a": 1}, high_ns=4.0, label="first"),
        Cycle(4.0, {"b": 2}),
        Cycle(8.0, {"a": 0}, label="last"),
    ], frozenset({"a"}))


# WAVEFORMS

def test_clock_edges_of_tiny_program():
    params, sources = parse_include(render(tiny(), "tiny"))
    assert edge_times(tiny()) == [3.0, 13.0, 33.0, 37.0, 45.0]
    assert sources["clk_src"] == [
        (0.0, "0"),
        (2.95, "0"), (3.05, "{vdd}"), (7.95, "{vdd}"), (8.05, "0"),
        (12.95, "0"), (13.05, "{vdd}"), (16.95, "{vdd}"), (17.05, "0"),
        (32.95, "0"), (33.05, "{vdd}"), (34.95, "{vdd}"), (35.05, "0"),
        (36.95, "0"), (37.05, "{vdd}"), (40.95, "{vdd}"), (41.05, "0"),
        (45.0, "0"),
    ]


def test_flop_data_moves_on_the_falling_edge_of_the_previous_cycle():
    params, sources = parse_include(render(tiny(), "tiny"))
    assert sources["d_a"] == [
        (0.0, "0"),
        (7.95, "0"), (8.05, "{vdd}"),  # edge 3 and half of 10
        (34.95, "{vdd}"), (35.05, "0"),  # edge 33 and half of 4
        (45.0, "0"),
    ]
    clock_times = {t for t, _ in sources["clk_src"]}
    assert all(t in clock_times for t, _ in sources["d_a"])


def test_flops_are_chosen_by_pin():
    program = tiny()
    program.flops = frozenset({"b_1"})
    lines = render(program, "tiny").splitlines()
    assert "Xlaunch_b_1 clk din_b_1 0 0 vdd vdd b_1 sky130_fd_sc_hd__dfxtp_1" in lines
    assert "Xdrive_b_0 din_b_0 0 0 vdd vdd b_0 sky130_fd_sc_hd__buf_1" in lines
    assert "Xdrive_a din_a 0 0 vdd vdd a sky130_fd_sc_hd__buf_1" in lines


def test_buffered_data_moves_after_the_edge():
    params, sources = parse_include(render(tiny(), "tiny"))
    assert sources["d_b_0"] == [(0.0, "0"), (45.0, "0")]
    assert sources["d_b_1"] == [(0.0, "0"), (33.35, "0"), (33.45, "{vdd}"), (45.0, "{vdd}")]  # edge 33 and 0.4


def test_launch_time_of_a_cycle_moves_only_that_change():
    program = tiny()
    program.cycles[2].launch_ns = {"b": 2.5}
    program.cycles[3].values["b"] = 0
    params, sources = parse_include(render(program, "tiny"))
    assert sources["d_b_1"] == [(0.0, "0"), (35.45, "0"), (35.55, "{vdd}"),  # edge 33 and 2.5
                                (37.35, "{vdd}"), (37.45, "0"), (45.0, "0")]  # edge 37 and 0.4


@pytest.mark.parametrize("launch, message", [
    ({"c": 1.0}, "unknown signal c"),
    ({"b": 3.95}, "does not fit"),
    ({"b": 0.05}, "does not fit"),
    ({"b": "1n"}, "not a time"),
    ({"a": 1.0}, "from a flop"),
])
def test_bad_launch_times_are_refused(launch, message):
    program = tiny()
    program.cycles[2].values["a"] = 0
    program.cycles[2].launch_ns = launch
    with pytest.raises(ValueError, match=message):
        render(program, "tiny")


def test_launch_time_of_a_signal_that_stays_is_refused():
    program = tiny()
    program.cycles[1].launch_ns = {"b": 1.0}
    with pytest.raises(ValueError, match="b has a launch time but does not move"):
        render(program, "tiny")
    program = tiny()
    program.cycles[0].launch_ns = {"a": 1.0}
    program.flops = frozenset()
    with pytest.raises(ValueError, match="a has a launch time but does not move"):
        render(program, "tiny")


def test_drivers_follow_the_launch_of_each_signal():
    lines = render(tiny(), "tiny").splitlines()
    assert "Xlaunch_a clk din_a 0 0 vdd vdd a sky130_fd_sc_hd__dfxtp_1" in lines
    assert "Xdrive_b_1 din_b_1 0 0 vdd vdd b_1 sky130_fd_sc_hd__buf_1" in lines
    assert "Rsource_b_0 d_b_0 din_b_0 200" in lines
    assert not any(line.startswith(("Xlaunch_b", "Xdrive_a")) for line in lines)


def test_clock_pins_of_flops_not_simulated():
    assert "Cflop_pins" not in render(tiny(), "tiny")
    program = tiny()
    program.clock_pins = 9
    assert "Cflop_pins clk 0 16.146f" in render(program, "tiny").splitlines()
    for name, count in (("checkerboard", 9), ("read_access", 9), ("wake", 10), ("droop", 0)):
        assert programs.PROGRAMS[name]().clock_pins == count
    program.clock_pins = -1
    with pytest.raises(ValueError, match="not a count"):
        render(program, "tiny")


def test_flop_that_is_no_signal_is_refused():
    program = tiny()
    program.flops = frozenset({"a", "b"})
    with pytest.raises(ValueError, match="pin b is not a pin"):
        render(program, "tiny")


def test_label_and_stop_parameters():
    params, sources = parse_include(render(tiny(), "tiny"))
    assert params == {"t_stop": 45.0, "t_first": 13.0, "t_first_end": 33.0, "t_last": 37.0, "t_last_end": 45.0}


def test_first_line_and_source_form():
    text = render(tiny(), "tiny")
    assert text.splitlines()[0] == "* generated by python3 -m mobra.programs tiny (mobra/programs.py, mobra/stimulus.py), do not edit"
    assert "Vd_b_1 d_b_1 0 PWL(0 0 33.35n 0 33.45n {vdd} 45n {vdd})" in text
    assert "Vclk clk_src 0 PWL(0 0 2.95n 0 3.05n {vdd} " in text


def test_clock_held_high_to_the_next_edge():
    program = Program({"a": 1}, [Cycle(200.0, {"a": 0}, high_ns=199.9), Cycle(10.0)])
    params, sources = parse_include(render(program, "held"))
    clock = sources["clk_src"]
    assert [t for t, level in clock] == [0.0, 2.95, 3.05, 202.85, 202.95, 203.05, 207.95, 208.05, 213.0]
    assert all(t1 > t0 for (t0, _), (t1, _) in zip(clock, clock[1:]))


# PROGRAM CHECKS

@pytest.mark.parametrize("cycles", [
    [Cycle(10.0, {"a": 0, "b": 0, "c": 1})],  # unknown signal
    [Cycle(10.0, {"a": 2, "b": 0})],  # too wide for one bit
    [Cycle(10.0, {"a": 0, "b": 4})],
    [Cycle(10.0, {"a": 0, "b": -1})],
    [Cycle(10.0, {"a": 0})],  # no initial b
    [Cycle(10.0, {"a": 0, "b": 0}), Cycle(10.0, {"c": 1})],
    [Cycle(10.0, {"a": 0, "b": 0}, label="x"), Cycle(10.0, label="x")],
    [Cycle(10.0, {"a": 0, "b": 0}, high_ns=10.0)],
    [],
])
def test_bad_programs_are_refused(cycles):
    with pytest.raises(ValueError):
        render(Program({"a": 1, "b": 2}, cycles), "bad")


def test_values_carry_over():
    program = Program(dict(PORT_SIGNALS), [
        Cycle(10.0, {**ZERO, "we": 1, "wa": 7, "wd": 0x1234}),
        Cycle(10.0, {"wd": 0x4321}),  # still writing entry 7
        Cycle(10.0, {"we": 0, "re1": 1, "ra1": 7}),
        Cycle(10.0, {"re1": 0}),
        Cycle(10.0),
    ])
    reads = expected_reads(program)
    assert [(read["port"], read["entry"], read["word"]) for read in reads] == [(1, 7, 0x4321)]


# BEHAVIOURAL MODEL

def test_same_cycle_write_then_read_returns_new_word():
    program = Program(dict(PORT_SIGNALS), [
        Cycle(10.0, {**ZERO, "we": 1, "wa": 3, "wd": 0x00FF}),
        Cycle(10.0, {"wd": 0xBEEF, "re0": 1, "ra0": 3, "re1": 1, "ra1": 3}),
        Cycle(10.0, {"we": 0, "re0": 0, "re1": 0}),
        Cycle(10.0),
    ])
    reads = expected_reads(program)
    assert [(read["port"], read["word"], read["cycle"]) for read in reads] == [(0, 0xBEEF, 1), (1, 0xBEEF, 1)]


def test_reading_an_unwritten_entry_fails():
    program = Program(dict(PORT_SIGNALS), [
        Cycle(10.0, {**ZERO, "we": 1, "wa": 3, "wd": 0x00FF}),
        Cycle(10.0, {"we": 0, "re0": 1, "ra0": 4}),
        Cycle(10.0, {"re0": 0}),
        Cycle(10.0),
    ])
    with pytest.raises(ValueError, match="never written"):
        expected_reads(program)


def test_read_needs_two_trailing_cycles():
    cycles = [
        Cycle(10.0, {**ZERO, "we": 1, "wa": 3, "wd": 0x00FF}),
        Cycle(10.0, {"we": 0, "re0": 1, "ra0": 3}),
        Cycle(10.0, {"re0": 0}),
    ]
    with pytest.raises(ValueError, match="capture"):
        expected_reads(Program(dict(PORT_SIGNALS), cycles))
    assert len(expected_reads(Program(dict(PORT_SIGNALS), cycles + [Cycle(10.0)]))) == 1


def test_sample_time_lies_in_the_capture_cycle():
    program = Program(dict(PORT_SIGNALS), [
        Cycle(10.0, {**ZERO, "we": 1, "wa": 1, "wd": 1, "re0": 1, "ra0": 1}, group="g", case="c"),
        Cycle(20.0, {"we": 0, "re0": 0}),
        Cycle(30.0),
        Cycle(40.0),
    ])
    [read] = expected_reads(program)
    assert read["sample_ns"] == pytest.approx(33.0 + 0.6 * 30.0)
    assert read["capture_ns"] == pytest.approx(33.0)
    assert (read["group"], read["case"]) == ("g", "c")


def ic_lines(text: str) -> dict[str, str]:
    """Every node of the .ic lines with its level."""
    levels = {}
    for line in text.splitlines():
        if line.startswith(".ic"):
            for item in line.split()[1:]:
                node, level = item.split("=")
                assert node.startswith("v(") and node.endswith(")") and node[2:-1] not in levels
                levels[node[2:-1]] = level
    return levels


def test_preloaded_word_is_read_without_a_write():
    program = Program(dict(PORT_SIGNALS), [
        Cycle(10.0, {**ZERO, "re0": 1, "ra0": 9}),
        Cycle(10.0, {"re0": 0}),
        Cycle(10.0),
    ], preload={9: 0x1234})
    [read] = expected_reads(program)
    assert (read["entry"], read["word"]) == (9, 0x1234)


def test_preload_holds_each_bit():
    program = Program(dict(PORT_SIGNALS), [Cycle(10.0, ZERO)], preload={2: 0x0001, 9: 0x8000})
    levels = ic_lines(render(program, "preload"))
    assert len(levels) == 2 * 16
    assert levels["xdut.xslice0.xupper.xcell2_q"] == "{vdd}"
    assert levels["xdut.xslice1.xupper.xcell2_q"] == "0"
    assert levels["xdut.xslice15.xlower.xcell1_q"] == "{vdd}"  # entry 9 is row 1 of the lower column
    assert levels["xdut.xslice14.xlower.xcell1_q"] == "0"


def test_slice_preload_holds_bit_0_alone():
    program = programs.on_slice(Program(dict(PORT_SIGNALS), [Cycle(10.0, ZERO)], preload={0: 0xFFFE, 15: 0x0001}))
    assert program.cell_node == SLICE_CELL_NODE and program.preload == {0: 0, 15: 1}
    assert ic_lines(render(program, "preload")) == {"xdut.xslice.xupper.xcell0_q": "0",
                                                    "xdut.xslice.xlower.xcell7_q": "{vdd}"}


@pytest.mark.parametrize("preload", [{16: 0}, {-1: 0}, {True: 0}, {3: 0x10000}, {3: -1}, {3: 1.0}])
def test_bad_preloads_are_refused(preload):
    with pytest.raises(ValueError, match="preloaded"):
        render(Program(dict(PORT_SIGNALS), [Cycle(10.0, ZERO)], preload=preload), "bad")


# PROGRAMS

def test_pattern_reads():
    reads = expected_reads(programs.pattern())
    assert len(reads) * 16 == 128
    port0 = [read["word"] for read in reads if read["port"] == 0]
    port1 = [read["word"] for read in reads if read["port"] == 1]
    assert port0 == [0xA5C3, 0x5A3C, 0x0000, 0xFFFF]
    assert port1 == [0x5A3C, 0xA5C3, 0xFFFF, 0x0000]
    assert {read["group"] for read in reads} == {""}


def test_checkerboard_reads():
    reads = expected_reads(programs.checkerboard())
    assert {read["case"] for read in reads} == {""}
    checker = [(e, 0x5555 if e % 2 == 0 else 0xAAAA) for e in range(16)]
    for group in ("fast", "robust"):
        core = [read for read in reads if read["group"] == group]
        assert len(core) * 16 == 1024
        for port in (0, 1):
            words = [(read["entry"], read["word"]) for read in core if read["port"] == port]
            assert words == checker + [(e, w ^ 0xFFFF) for e, w in checker]


def test_checkerboard_periods_and_robust_switch():
    program = programs.checkerboard()
    values = resolve(program)
    switch = next(k for k, cycle in enumerate(program.cycles) if cycle.values.get("robust") == 1)
    assert all(cycle.period_ns == 6.667 for cycle in program.cycles[:switch])
    assert all(cycle.period_ns == 10.0 and cycle.group == "robust" for cycle in program.cycles[switch:])

    # 32 writes with the reads one cycle behind, then one cycle whose edge evaluates no read
    assert switch == 32 + 1 + 1
    assert values[switch - 1]["re0"] == values[switch - 1]["re1"] == 0
    assert all(values[k]["re0"] and values[k]["re1"] for k in range(1, switch - 1))
    assert len(program.cycles) - switch == 31 + 1 + 2

    reads = expected_reads(program)
    assert max(read["cycle"] for read in reads if read["group"] == "fast") == switch - 2
    assert min(read["cycle"] for read in reads if read["group"] == "robust") == switch


def test_checkerboard_measured_cycles():
    program = programs.checkerboard()
    values = resolve(program)
    index = {cycle.label: k for k, cycle in enumerate(program.cycles) if cycle.label}

    # the race edge evaluates the read of entry 5, ends the write of entry 6 and launches ra0 = 6
    race = index["race"]
    assert (values[race - 1]["ra0"], values[race - 1]["wa"], values[race]["ra0"]) == (5, 6, 6)
    assert values[race - 1]["re0"] == values[race - 1]["we"] == 1

    # the write margin takes two writes of entry 0 at 150 MHz in fast mode, each flipping every bit
    for label in ("write_inverse", "write_checker"):
        k = index[label]
        assert (values[k]["we"], values[k]["wa"], values[k]["robust"]) == (1, 0, 0)
        assert program.cycles[k].period_ns == programs.PERIOD_NS
        before = [v["wd"] for v in values[:k] if v["we"] and v["wa"] == 0][-1]
        assert values[k]["wd"] ^ before == 0xFFFF


def test_read_access_cases():
    program = programs.read_access()
    values = resolve(program)
    reads = expected_reads(program)
    index = {cycle.label: k for k, cycle in enumerate(program.cycles) if cycle.label}

    # each label is the edge at which the read launched one cycle earlier evaluates, on both ports
    for group in ("fast", "robust"):
        timed = {case: [read for read in reads if read["cycle"] == index[f"{group}_{case}"] - 1]
                 for case in ("settled", "zero", "written")}
        for case, (before, after) in {"settled": (0, 1), "zero": (1, 0), "written": (0, 1)}.items():
            assert sorted(read["port"] for read in timed[case]) == [0, 1]
            assert all(read["word"] == after and read["group"] == group for read in timed[case])
            earlier = [read for read in reads if read["cycle"] == index[f"{group}_{case}"] - 2]
            assert [read["word"] for read in earlier] == [before, before]

        # the written read is launched with the write of its 1 over a 0
        k = index[f"{group}_written"] - 1
        assert (values[k]["we"], values[k]["wa"], values[k]["wd"]) == (1, values[k]["ra0"], 1)
        assert [v["wd"] for v in values[:k] if v["we"] and v["wa"] == values[k]["wa"]][-1] == 0

    # the races are taken where ra0 bit 1 rises from the settled read to the next one
    k = index["fast_settled"]
    assert (values[k - 1]["ra0"] >> 1 & 1, values[k]["ra0"] >> 1 & 1) == (0, 1)

    # the robust pin moves at an edge that evaluates no read
    switch = next(k for k, cycle in enumerate(program.cycles) if cycle.values.get("robust") == 1)
    assert values[switch - 1]["re0"] == values[switch - 1]["re1"] == 0
    assert {read["group"] for read in reads if read["cycle"] < switch} == {"fast"}


def test_power_window():
    program = programs.power()
    params, sources = parse_include(render(program, "power"))
    assert params["t_power_stop"] - params["t_power_start"] == pytest.approx(12 * 6.667)

    start = next(k for k, cycle in enumerate(program.cycles) if cycle.label == "power_start")
    window = [cycle.values for cycle in program.cycles[start:start + 12]]
    assert all(values["we"] == values["re0"] == values["re1"] == 1 for values in window)
    assert all(values["wa"] not in (values["ra0"], values["ra1"]) for values in window)
    assert [values["wd"] for values in window] == [0xAAAA, 0x5555] * 6

    reads = [read for read in expected_reads(program) if read["cycle"] >= start]
    for port in (0, 1):
        words = [read["word"] for read in reads if read["port"] == port]
        assert len(words) == 12
        assert all(a ^ b == 0xFFFF for a, b in zip(words, words[1:]))

    # the array holds its checker words from time 0, and the cycle before the window is a fill pass's last
    assert program.preload == {entry: programs.checker(entry) for entry in range(16)}
    before = program.cycles[start - 1].values
    assert (before["we"], before["wa"], before["wd"], before["ra0"], before["ra1"]) == (1, 15, 0xAAAA, 14, 14)


def test_leakage_program():
    program = programs.leakage()
    # the array holds its checker words from time 0, and one read sets every output latch before idle
    assert program.preload == {entry: programs.checker(entry) for entry in range(16)}
    assert [(read["port"], read["entry"], read["word"]) for read in expected_reads(program)] == \
        [(0, 0, 0x5555), (1, 1, 0xAAAA)]
    assert all(values["we"] == 0 for values in resolve(program))
    params, sources = parse_include(render(program, "leakage"))
    assert params["t_idle_end"] - params["t_idle"] == pytest.approx(200.0)
    assert params["t_parked_end"] - params["t_parked"] == pytest.approx(1400.0)  # settling and the window

    clock = sources["clk_src"]
    level = lambda t: next(value for time, value in reversed(clock) if time <= t)
    assert level(params["t_idle"] + 100.0) == "0"
    assert level(params["t_parked"] + 100.0) == "{vdd}"
    assert level(params["t_parked"] + 1390.0) == "{vdd}"

    # the transient ends in the settled parked state, where the bench splits the current by device
    assert program.cycles[-1].label == "parked"
    assert params["t_parked_end"] == pytest.approx(params["t_stop"])
    toggle = next(k for k, cycle in enumerate(program.cycles) if cycle.label == "toggle_from") - 1
    pairs = [(cycle.values["wa"], cycle.values["wd"]) for cycle in program.cycles[toggle:toggle + 8]]
    assert pairs == [(0b0101, 0x5555), (0b1010, 0xAAAA)] * 4
    assert program.cycles[toggle + 8].label == "parked"

    # the toggling window holds whole pairs of cycles, so it averages both data changes alike
    assert params["t_toggle_to"] - params["t_toggle_from"] == pytest.approx(6 * programs.PERIOD_NS)
    assert sources["d_hold"][-1] == (params["t_stop"], "{vdd}")
    assert sources["d_sleep"][-1] == (params["t_stop"], "{vdd}")
    assert sources["d_we"][-1][1] == "0"


@pytest.mark.parametrize("name", list(programs.PROGRAMS))
def test_program_sources_are_monotonic(name):
    program = programs.PROGRAMS[name]()
    params, sources = parse_include(render(program, name))
    assert len(sources) == 1 + sum(program.signals.values())
    for points in sources.values():
        times = [t for t, _ in points]
        assert times[0] == 0.0 and times[-1] == params["t_stop"]
        assert all(t1 > t0 for t0, t1 in zip(times, times[1:]))


def test_slice_programs_drive_bit_0_of_the_write_data_alone():
    for name in ("read_access",):
        program = programs.PROGRAMS[name]()
        assert program.signals["wd"] == 1
        assert all(cycle.values.get("wd", 0) in (0, 1) for cycle in program.cycles)
    assert programs.PROGRAMS["pattern"]().signals["wd"] == 16


def test_droop_program_on_the_column_rig():
    program = programs.droop()
    values = resolve(program)
    assert program.flops == frozenset()
    assert program.signals["wd"] == 1 and "wa" not in program.signals
    assert expected_reads(program) == []

    index = {cycle.label: k for k, cycle in enumerate(program.cycles) if cycle.label}
    assert list(index) == ["droop_robust", "droop_fast"]
    for label, mode, high_ns in (("droop_robust", 1, 20.0), ("droop_fast", 0, programs.PERIOD_NS / 2)):
        k = index[label]
        assert program.cycles[k].high == pytest.approx(high_ns)
        assert values[k - 2]["robust"] == values[k]["robust"] == mode

        # every entry takes 1, then entries 0 and 8 take 0, in the two cycles before the evaluate phase
        writes = [(v["sel_wwl0"], v["sel_wwl1_7"], v["wd"]) for v in values[k - 2:k + 1]]
        assert writes == [(1, 1, 1), (1, 0, 0), (0, 0, 0)]

        # both ports read in the evaluate phase, their enables up from the cycle before
        assert values[k]["sel_rwl0_0"] == values[k]["sel_rwl1_1"] == values[k]["sel_late"] == 1
        assert [(v["enable0"], v["enable1"]) for v in values[k - 2:k + 1]] == [(0, 0), (1, 1), (1, 1)]

    raised = [k for k, v in enumerate(values) if v["sel_rwl0_0"] or v["sel_rwl1_1"] or v["sel_late"]]
    assert raised == list(index.values())


def test_droop_late_select_rises_inside_the_evaluate_phase():
    params, sources = parse_include(render(programs.droop(), "droop"))
    late = sources["d_sel_late"]
    rises = [t for (_, before), (t, level) in zip(late, late[1:]) if (before, level) == ("0", "{vdd}")]
    assert rises == pytest.approx([params["t_droop_robust"] + 3.05, params["t_droop_fast"] + 2.25])
    assert sources["d_sel_rwl0_0"][2][0] == pytest.approx(params["t_droop_robust"] + 0.45)


# FILES

def test_write_and_command_line(tmp_path):
    include_path, expect_path = write(tiny(), "tiny", tmp_path / "stim")
    expect = json.loads(expect_path.read_text())
    assert expect == {"reads": [], "t_stop_ns": 45.0, "labels": {"first": 13.0, "last": 37.0},
                      "edges_ns": [3.0, 13.0, 33.0, 37.0, 45.0]}
    assert include_path.read_text().startswith("* generated by python3 -m mobra.programs tiny ")

    out = tmp_path / "cli"
    done = subprocess.run([sys.executable, "-m", "mobra.programs", "pattern", "power", "--out", str(out)],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert sorted(path.name for path in out.iterdir()) == ["pattern.inc", "pattern.json", "power.inc", "power.json"]
    assert len(json.loads((out / "pattern.json").read_text())["reads"]) == 8

    done = subprocess.run([sys.executable, "-m", "mobra.programs", "nonesuch", "--out", str(out)],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode != 0
