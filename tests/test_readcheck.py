import json
from pathlib import Path

import pytest
from command import run_module

from mobra.readcheck import CheckError, check, count

COLUMNS = [f"q{port}_{bit}" for port in (0, 1) for bit in range(16)]


def read(port, word, sample_ns, group="", case="", entry=0, cycle=0):
    return {"port": port, "entry": entry, "word": word, "cycle": cycle,
            "group": group, "case": case, "sample_ns": sample_ns}


def spaced_reads(words, group="", case="", start_ns=10.0):
    return [read(i % 2, word, start_ns + 10.0 * i, group, case, entry=i, cycle=i) for i, word in enumerate(words)]


def write_expect(tmp_path, reads) -> Path:
    path = tmp_path / "expect.json"
    path.write_text(json.dumps({"reads": reads, "t_stop_ns": 0.0, "labels": {}}))
    return path


def write_rows(tmp_path, header, rows) -> Path:
    path = tmp_path / "data.txt"
    lines = [" ".join(f"{name:<16}" for name in header)]
    lines += [" ".join(f"{value: .8e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def write_levels(tmp_path, reads, vdd, volts=None, wrap="v({})") -> Path:
    """Capture outputs hold each read's word from 1 ns before to 1 ns after its sample time.

    volts maps (read index, bit) to a voltage that replaces the correct level."""
    volts = volts or {}
    state = dict.fromkeys(COLUMNS, 0.0)
    rows = [(0.0, dict(state))]
    for index, entry in enumerate(reads):
        for bit in range(16):
            level = vdd if entry["word"] >> bit & 1 else 0.0
            state[f"q{entry['port']}_{bit}"] = volts.get((index, bit), level)
        rows += [(entry["sample_ns"] - 1.0, dict(state)), (entry["sample_ns"] + 1.0, dict(state))]
    rows.append((rows[-1][0] + 10.0, dict(state)))
    header = ["time"] + [wrap.format(name) for name in COLUMNS]
    return write_rows(tmp_path, header, [[t * 1e-9] + [values[name] for name in COLUMNS] for t, values in rows])


def run_cli(*args, vdd_env=None):
    return run_module("mobra.readcheck", *args, vdd=vdd_env)


def figures(stdout: str) -> dict[str, int]:
    pairs = [line.split(" = ") for line in stdout.splitlines() if "=" in line]
    return {name: int(value) for name, value in pairs}


# COUNTING

def pin_files(tmp_path, capture_ns=20.0, settle_ns=0.3, word=0x0001):
    """Port 0 bit 0 through a capture flop, bits 1 to 15 at the rd pins; the pins change settle_ns after the capture edge."""
    entry = {**read(0, word, capture_ns + 6.0), "capture_ns": capture_ns}
    header = ["time", "v(q0_0)"] + [f"v(rd0_{bit})" for bit in range(1, 16)]
    pins = [1.8 if word >> bit & 1 else 0.0 for bit in range(1, 16)]
    after = [1.8 - level for level in pins]
    rows = [[0.0, 0.0] + pins,
            [(capture_ns + settle_ns) * 1e-9, 0.0] + pins,
            [(capture_ns + settle_ns + 0.1) * 1e-9, 0.0] + after,
            [(capture_ns + 4.0) * 1e-9, 1.8 * (word & 1)] + after,
            [(capture_ns + 10.0) * 1e-9, 1.8 * (word & 1)] + after]
    return write_expect(tmp_path, [entry]), write_rows(tmp_path, header, rows)


@pytest.mark.parametrize("word", [0x0001, 0xFFFE, 0xA5C3])
def test_pins_are_read_at_the_capture_edge(tmp_path, word):
    expect, data = pin_files(tmp_path, word=word)
    results = check(expect, data, 1.8)
    assert results.groups[""] == [16, 0]


def test_pin_changing_before_the_capture_edge_is_wrong(tmp_path):
    expect, data = pin_files(tmp_path, settle_ns=-0.5, word=0x0001)
    results = check(expect, data, 1.8)
    assert results.groups[""] == [1, 15]


def test_pin_read_needs_a_capture_time(tmp_path):
    expect, data = pin_files(tmp_path)
    entry = json.loads(expect.read_text())["reads"][0]
    del entry["capture_ns"]
    write_expect(tmp_path, [entry])
    with pytest.raises(CheckError, match="has no capture_ns"):
        check(expect, data, 1.8)


def test_correct_reads_count_every_bit(tmp_path):
    reads = spaced_reads([0xA5C3, 0x5A3C, 0x0000, 0xFFFF])
    results = check(write_expect(tmp_path, reads), write_levels(tmp_path, reads, 1.8), 1.8)
    assert results.figures() == [("bits_ok", 64), ("bits_bad", 0)]


def test_wrong_bit_is_counted_wrong(tmp_path):
    reads = spaced_reads([0xA5C3, 0x5A3C])
    data = write_levels(tmp_path, reads, 1.8, volts={(1, 0): 1.8})  # bit 0 of 5a3c is 0
    results = check(write_expect(tmp_path, reads), data, 1.8)
    assert results.figures() == [("bits_ok", 31), ("bits_bad", 1)]
    assert results.reads[1].text() == "read port 1 entry 1 cycle 1: expected 5a3c got 5a3d"


def test_mid_rail_counts_wrong(tmp_path):
    reads = spaced_reads([0xA5C3])
    data = write_levels(tmp_path, reads, 1.8, volts={(0, 1): 0.9, (0, 2): 0.9})  # a 1 and a 0
    results = check(write_expect(tmp_path, reads), data, 1.8)
    assert results.figures() == [("bits_ok", 14), ("bits_bad", 2)]
    assert results.reads[0].text().endswith("expected a5c3 got a5cx")


@pytest.mark.parametrize("word, volts, vdd, bad", [
    (0x0001, 1.0, 1.2, 0),   # above 0.84 V
    (0x0001, 1.0, 1.8, 1),   # below 1.26 V
    (0x0000, 0.45, 1.8, 0),  # below 0.54 V
    (0x0000, 0.45, 1.2, 1),  # above 0.36 V
])
def test_thresholds_scale_with_vdd(tmp_path, word, volts, vdd, bad):
    reads = spaced_reads([word])
    data = write_levels(tmp_path, reads, vdd, volts={(0, 0): volts})
    results = check(write_expect(tmp_path, reads), data, vdd)
    assert results.figures() == [("bits_ok", 16 - bad), ("bits_bad", bad)]


@pytest.mark.parametrize("bad_first, bad_second", [(1, 3), (3, 1)])
def test_groups_are_counted_apart(tmp_path, bad_first, bad_second):
    first = spaced_reads([0xFFFF, 0xFFFF], group="fast")
    second = spaced_reads([0x0000, 0x0000, 0x0000], group="robust", start_ns=100.0)
    reads = first + second
    volts = {(0, bit): 0.0 for bit in range(bad_first)}
    volts.update({(len(first) + 2, bit): 1.8 for bit in range(bad_second)})
    results = check(write_expect(tmp_path, reads), write_levels(tmp_path, reads, 1.8, volts), 1.8)
    assert dict(results.figures()) == {
        "bits_ok_fast": 32 - bad_first, "bits_bad_fast": bad_first,
        "bits_ok_robust": 48 - bad_second, "bits_bad_robust": bad_second,
    }


def test_cases_are_counted_apart_from_their_group(tmp_path):
    reads = (spaced_reads([0x5555, 0xAAAA], group="fast")
             + spaced_reads([0xAAAA, 0xAAAA], group="fast", case="same_edge", start_ns=100.0)
             + spaced_reads([0x0000], case="wake", start_ns=200.0))
    volts = {(0, 1): 1.8, (2, 1): 0.0, (2, 3): 0.0, (4, 0): 1.8}
    results = check(write_expect(tmp_path, reads), write_levels(tmp_path, reads, 1.8, volts), 1.8)
    assert results.figures() == [
        ("bits_ok_fast", 31), ("bits_bad_fast", 1),
        ("bits_bad_same_edge_fast", 2),
        ("bits_bad_wake", 1),
    ]


# A GIVEN SET OF BITS

def one_bit_files(tmp_path, words, volts=None):
    """Reads of the given words on alternate ports, with bit 0 of each port alone in the data."""
    reads = spaced_reads(words)
    full = write_levels(tmp_path, reads, 1.8, volts)
    rows = load_fields(full)
    keep = [rows[0].index(name) for name in ("time", "v(q0_0)", "v(q1_0)")]
    save_fields(full, [[row[i] for i in keep] for row in rows])
    return write_expect(tmp_path, reads), full


@pytest.mark.parametrize("words, volts, bad", [
    ([0xA5C3, 0x5A3C, 0xFFFE], {}, 0),
    ([0xA5C3, 0x5A3C, 0xFFFE], {(1, 0): 1.8}, 1),
    ([0xA5C3, 0x5A3C, 0xFFFE], {(0, 0): 0.9, (2, 0): 0.9}, 2),
])
def test_one_bit_is_counted(tmp_path, words, volts, bad):
    expect, data = one_bit_files(tmp_path, words, volts)
    results = check(expect, data, 1.8, bits=(0,))
    assert results.figures() == [("bits_ok", 3 - bad), ("bits_bad", bad)]


def test_one_bit_read_text(tmp_path):
    expect, data = one_bit_files(tmp_path, [0xA5C3, 0x5A3C], {(1, 0): 0.9})
    results = check(expect, data, 1.8, bits=(0,))
    assert [result.text() for result in results.reads] == [
        "read port 0 entry 0 cycle 0: expected 1 got 1 in bit 0",
        "read port 1 entry 1 cycle 1: expected 0 got x in bit 0",
    ]


def test_one_bit_data_fails_for_sixteen_bits(tmp_path):
    expect, data = one_bit_files(tmp_path, [0xA5C3])
    with pytest.raises(CheckError, match="no column for port 0 bit 1"):
        check(expect, data, 1.8)


def test_one_bit_missing_column_fails(tmp_path):
    expect, data = one_bit_files(tmp_path, [0xA5C3, 0x5A3C])
    data.write_text(data.read_text().replace("v(q1_0)", "v(q1_1)", 1))
    with pytest.raises(CheckError, match="no column for port 1 bit 0"):
        check(expect, data, 1.8, bits=(0,))


def test_subset_of_sixteen_bits(tmp_path):
    reads = spaced_reads([0xA5C3, 0x5A3C])
    data = write_levels(tmp_path, reads, 1.8, volts={(0, 3): 1.8, (1, 9): 0.0})  # bit 3 of a5c3 is 0, bit 9 of 5a3c is 1
    assert check(write_expect(tmp_path, reads), data, 1.8, bits=(3, 0)).figures() == [("bits_ok", 3), ("bits_bad", 1)]
    assert check(write_expect(tmp_path, reads), data, 1.8, bits=(9,)).figures() == [("bits_ok", 1), ("bits_bad", 1)]


@pytest.mark.parametrize("bits", [(), (16,), (-1,), (0, 0)])
def test_bits_outside_the_word_are_refused(tmp_path, bits):
    expect, data = good_files(tmp_path)
    with pytest.raises(CheckError, match="not distinct bits"):
        check(expect, data, 1.8, bits=bits)


def test_count_takes_reads_directly(tmp_path):
    reads = spaced_reads([0x0000, 0xFFFF], group="fast", case="zero_among_ones")
    data = write_levels(tmp_path, reads, 1.8, volts={(1, 0): 0.0})
    assert count(reads, data, 1.8, (0,)).figures() == [("bits_bad_zero_among_ones_fast", 1)]
    assert count(reads, data, 1.8).figures() == [("bits_bad_zero_among_ones_fast", 1)]
    with pytest.raises(CheckError, match="not a positive voltage"):
        count(reads, data, 0.0)


# INTERPOLATION

def write_steps(tmp_path, steps) -> Path:
    return write_rows(tmp_path, ["time"] + COLUMNS, [[t * 1e-9] + [state[name] for name in COLUMNS] for t, state in steps])


def test_sample_between_rows_is_interpolated(tmp_path):
    # Bit 0 rises and bit 1 falls on port 0 between 9.0 and 10.2 ns, on port 1 between 29.8 and 31.0 ns.
    old = dict.fromkeys(COLUMNS, 0.0) | {"q0_1": 1.8, "q1_1": 1.8}
    half = old | {"q0_0": 1.8, "q0_1": 0.0}
    new = half | {"q1_0": 1.8, "q1_1": 0.0}
    data = write_steps(tmp_path, [(0.0, old), (9.0, old), (10.2, half), (29.8, half), (31.0, new), (40.0, new)])
    reads = [read(0, 0x0001, 10.0), read(1, 0x0002, 30.0)]  # 1.5 V and 0.3 V at both samples
    results = check(write_expect(tmp_path, reads), data, 1.8)
    assert results.figures() == [("bits_ok", 32), ("bits_bad", 0)]
    assert [result.bits[:2] for result in results.reads] == [[1, 0], [0, 1]]


def test_sample_halfway_through_an_edge_is_undecided(tmp_path):
    old = dict.fromkeys(COLUMNS, 0.0) | {"q0_1": 1.8}
    new = old | {"q0_0": 1.8, "q0_1": 0.0}
    data = write_steps(tmp_path, [(0.0, old), (9.0, old), (11.0, new), (20.0, new)])
    results = check(write_expect(tmp_path, [read(0, 0x0001, 10.0)]), data, 1.8)
    assert results.figures() == [("bits_ok", 14), ("bits_bad", 2)]
    assert results.reads[0].text().endswith("expected 0001 got 000x")


# COMMAND LINE

def load_fields(path):
    return [line.split() for line in path.read_text().splitlines()]


def save_fields(path, rows):
    path.write_text("".join(" ".join(row) + "\n" for row in rows))


def good_files(tmp_path):
    reads = spaced_reads([0xA5C3])
    return write_expect(tmp_path, reads), write_levels(tmp_path, reads, 1.8)


def test_command_line_reports_a_correct_read(tmp_path):
    expect, data = good_files(tmp_path)
    done = run_cli("--expect", expect, "--data", data, "--vdd", 1.8)
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout) == {"bits_ok": 16, "bits_bad": 0}
    assert "read port 0 entry 0 cycle 0: expected a5c3 got a5c3" in done.stdout


def test_command_line_takes_vdd_from_environment(tmp_path):
    expect, data = good_files(tmp_path)
    done = run_cli("--expect", expect, "--data", data, vdd_env="1.8")
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout) == {"bits_ok": 16, "bits_bad": 0}


def missing_data(tmp_path, expect, data):
    data.unlink()


def missing_expect(tmp_path, expect, data):
    expect.unlink()


def missing_column(tmp_path, expect, data):
    rows = load_fields(data)
    rows[0][rows[0].index("v(q0_5)")] = "v(q0_5b)"
    save_fields(data, rows)


def garbled_row(tmp_path, expect, data):
    rows = load_fields(data)
    rows[2][3] = "1.8V"
    save_fields(data, rows)


def short_row(tmp_path, expect, data):
    rows = load_fields(data)
    del rows[2][-1]
    save_fields(data, rows)


def sample_outside(tmp_path, expect, data):
    write_expect(tmp_path, [read(0, 0xA5C3, 500.0)])


def no_reads(tmp_path, expect, data):
    write_expect(tmp_path, [])


def time_backwards(tmp_path, expect, data):
    rows = load_fields(data)
    rows[2], rows[3] = rows[3], rows[2]
    save_fields(data, rows)


def nan_value(tmp_path, expect, data):
    rows = load_fields(data)
    rows[3][5] = "nan"
    save_fields(data, rows)


@pytest.mark.parametrize("fault, message", [
    (missing_data, "cannot read"),
    (missing_expect, "cannot read"),
    (missing_column, "no column for port 0 bit 5 (neither q0_5 nor rd0_5)"),
    (garbled_row, "garbled row"),
    (short_row, "32 fields, header has 33"),
    (sample_outside, "lies outside the data"),
    (no_reads, "no expected reads"),
    (time_backwards, "time goes backwards"),
    (nan_value, "value not finite"),
])
def test_command_line_fails_on_bad_input(tmp_path, fault, message):
    expect, data = good_files(tmp_path)
    fault(tmp_path, expect, data)
    done = run_cli("--expect", expect, "--data", data, "--vdd", 1.8)
    assert done.returncode != 0
    assert "bits_ok" not in done.stdout
    assert message in done.stderr


@pytest.mark.parametrize("vdd, message", [(None, "no supply given"), (0, "not a positive voltage")])
def test_command_line_fails_without_a_supply(tmp_path, vdd, message):
    expect, data = good_files(tmp_path)
    supply = ["--vdd", vdd] if vdd is not None else []
    done = run_cli("--expect", expect, "--data", data, *supply)
    assert done.returncode != 0
    assert "bits_ok" not in done.stdout
    assert message in done.stderr
