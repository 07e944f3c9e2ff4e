import json

import pytest
from command import run_module

from mobra.overshoot import line_name, measure, report
from mobra.readcheck import CheckError

VDD = 1.8
PERIOD = 10.0
EDGES = [3.0 + PERIOD * k for k in range(6)]
STEP = 0.05  # ns
LINES = [line_name(bit, port, half) for bit in range(16) for port in (0, 1) for half in ("hi", "lo")]


class Lines:
    """Every local bit line held at the supply, with triangular bumps of 0.4 ns at chosen times."""

    def __init__(self, level=VDD):
        self.level = level
        self.bumps = []  # (line, peak time in ns, height in V)
        self.reads = []

    def bump(self, line, t, height):
        self.bumps.append((line, t, height))
        return self

    def read(self, port, entry, word, cycle):
        self.reads.append({"port": port, "entry": entry, "word": word, "cycle": cycle, "group": "fast",
                           "case": "", "sample_ns": EDGES[cycle + 2] + 6.0, "capture_ns": EDGES[cycle + 2]})
        return self

    def value(self, line, t):
        v = self.level
        for name, peak, height in self.bumps:
            if name == line:
                v += height * max(0.0, 1 - abs(t - peak) / 0.2)
        return v

    def write(self, tmp_path, columns=LINES, edges=EDGES, stop=None):
        expect = tmp_path / "expect.json"
        expect.write_text(json.dumps({"reads": self.reads, "edges_ns": edges, "labels": {}}))
        stop = EDGES[-1] if stop is None else stop
        rows = [" ".join(["time"] + [f"v({name})" for name in columns])]
        for k in range(round(stop / STEP) + 1):
            t = k * STEP
            rows.append(" ".join(f"{value:.9e}" for value in [t * 1e-9] + [self.value(name, t) for name in columns]))
        data = tmp_path / "lines.txt"
        data.write_text("\n".join(rows) + "\n")
        return expect, data


def run_cli(*args):
    return run_module("mobra.overshoot", *args)


# KNOWN ANSWERS

def test_highest_line_in_percent_of_the_supply(tmp_path):
    # A dip below the rail and a start-up spike ahead of the first edge do not count.
    lines = Lines().read(0, 9, 0x0001, 0)
    lines.bump("xdut.xslice3.lbl1_hi", 27.0, 0.09).bump("xdut.xslice5.lbl0_lo", 15.0, -0.3)
    lines.bump("xdut.xslice7.lbl0_hi", 1.0, 0.5)
    run, _, _ = measure(*lines.write(tmp_path), VDD)
    assert run.percent(VDD) == pytest.approx(5.0, abs=1e-6)
    assert run.line == "xdut.xslice3.lbl1_hi"
    assert run.seconds == pytest.approx(27.0e-9, abs=1e-15)


def test_lines_below_the_rail_give_a_negative_figure(tmp_path):
    lines = Lines(level=VDD - 0.018).read(0, 9, 0x0001, 0)
    run, idle, _ = measure(*lines.write(tmp_path), VDD)
    assert run.percent(VDD) == pytest.approx(-1.0, abs=1e-6)
    assert idle.percent(VDD) == pytest.approx(-1.0, abs=1e-6)


def test_idle_half_is_the_other_half_of_the_same_port_and_bit(tmp_path):
    # Port 1 reads entry 9 (lower half) with bit 3 set in cycle 1, which evaluates from 23 to 33 ns.
    # Higher bumps on the evaluating half, the other port, a bit that reads 0, and the right line
    # outside the read must count only for the whole run.
    lines = Lines().read(1, 9, 0x0008, 1)
    lines.bump("xdut.xslice3.lbl1_hi", 28.0, 0.054)
    lines.bump("xdut.xslice3.lbl1_lo", 28.0, 0.108)
    lines.bump("xdut.xslice3.lbl0_hi", 28.0, 0.108)
    lines.bump("xdut.xslice4.lbl1_hi", 28.0, 0.108)
    lines.bump("xdut.xslice3.lbl1_hi", 35.0, 0.126)
    run, idle, read = measure(*lines.write(tmp_path), VDD)
    assert idle.percent(VDD) == pytest.approx(3.0, abs=1e-6)
    assert (idle.line, read["entry"]) == ("xdut.xslice3.lbl1_hi", 9)
    assert idle.seconds == pytest.approx(28.0e-9, abs=1e-15)
    assert run.percent(VDD) == pytest.approx(7.0, abs=1e-6)


def test_upper_entry_leaves_the_lower_half_idle(tmp_path):
    lines = Lines().read(0, 2, 0x8000, 2)
    lines.bump("xdut.xslice15.lbl0_lo", 38.0, 0.036).bump("xdut.xslice15.lbl0_hi", 38.0, 0.072)
    _, idle, _ = measure(*lines.write(tmp_path), VDD)
    assert idle.percent(VDD) == pytest.approx(2.0, abs=1e-6)
    assert idle.line == "xdut.xslice15.lbl0_lo"


@pytest.mark.parametrize("first, second", [(0.036, 0.072), (0.072, 0.036)])
def test_worst_idle_read_is_taken_in_either_order(tmp_path, first, second):
    lines = Lines().read(0, 9, 0x0001, 0).read(1, 12, 0x0100, 1)
    lines.bump("xdut.xslice0.lbl0_hi", 18.0, first).bump("xdut.xslice8.lbl1_hi", 28.0, second)
    _, idle, read = measure(*lines.write(tmp_path), VDD)
    assert idle.percent(VDD) == pytest.approx(4.0, abs=1e-6)
    assert read["port"] == (0 if first > second else 1)


@pytest.mark.parametrize("first, second", [(0.054, 0.126), (0.126, 0.054)])
def test_worst_line_is_taken_in_either_order(tmp_path, first, second):
    lines = Lines().read(0, 9, 0x0001, 0)
    lines.bump("xdut.xslice2.lbl0_lo", 35.0, first).bump("xdut.xslice11.lbl1_hi", 45.0, second)
    run, _, _ = measure(*lines.write(tmp_path), VDD)
    assert run.percent(VDD) == pytest.approx(7.0, abs=1e-6)
    assert run.line == ("xdut.xslice2.lbl0_lo" if first > second else "xdut.xslice11.lbl1_hi")


def test_report_names_the_lines(tmp_path):
    lines = Lines().read(1, 9, 0x0008, 1).bump("xdut.xslice3.lbl1_hi", 28.0, 0.054)
    printed = report(*lines.write(tmp_path), VDD)
    assert printed[-2:] == ["line_overshoot_pct = 3", "idle_overshoot_pct = 3"]
    assert printed[1] == ("highest idle line: xdut.xslice3.lbl1_hi 1.8540 V at 28.000 ns, 3.00% above the "
                          "supply, read port 1 entry 9 cycle 1 (fast)")


# FAILURES

@pytest.mark.parametrize("vdd", [0.0, -1.8, None])
def test_supply_must_be_positive(tmp_path, vdd):
    with pytest.raises(CheckError, match="not a positive voltage"):
        measure(*Lines().read(0, 9, 1, 0).write(tmp_path), vdd)


def test_no_read_of_a_one_fails(tmp_path):
    with pytest.raises(CheckError, match="no read reads a 1"):
        measure(*Lines().read(0, 9, 0x0000, 0).write(tmp_path), VDD)


@pytest.mark.parametrize("entry", [16, -1, "?", True])
def test_bad_entry_fails(tmp_path, entry):
    with pytest.raises(CheckError, match="not an entry"):
        measure(*Lines().read(0, entry, 1, 0).write(tmp_path), VDD)


def test_missing_line_fails(tmp_path):
    expect, data = Lines().read(0, 9, 1, 0).write(tmp_path, columns=LINES[:-1])
    with pytest.raises(CheckError, match="no column for xdut.xslice15.lbl1_lo"):
        measure(expect, data, VDD)


def test_data_short_of_the_run_fails(tmp_path):
    expect, data = Lines().read(0, 9, 1, 0).write(tmp_path, stop=EDGES[-1] - 1.0)
    with pytest.raises(CheckError, match="outside the data"):
        measure(expect, data, VDD)


def test_garbled_data_fails(tmp_path):
    expect, data = Lines().read(0, 9, 1, 0).write(tmp_path)
    rows = data.read_text().splitlines()
    rows[7] = rows[7].replace("e", "x", 2)
    data.write_text("\n".join(rows) + "\n")
    with pytest.raises(CheckError, match="garbled"):
        measure(expect, data, VDD)


def test_empty_data_fails(tmp_path):
    expect, data = Lines().read(0, 9, 1, 0).write(tmp_path)
    data.write_text("")
    with pytest.raises(CheckError, match="empty file"):
        measure(expect, data, VDD)


def test_bad_edges_fail(tmp_path):
    expect, data = Lines().read(0, 9, 1, 0).write(tmp_path, edges=[3.0, 13.0, 13.0, 23.0])
    with pytest.raises(CheckError, match="edges_ns"):
        measure(expect, data, VDD)


# COMMAND LINE

def test_command_line(tmp_path):
    lines = Lines().read(0, 9, 0x0001, 0).bump("xdut.xslice0.lbl0_hi", 18.0, 0.09)
    expect, data = lines.write(tmp_path)
    done = run_cli("--expect", expect, "--data", data, "--vdd", VDD)
    assert done.returncode == 0, done.stderr
    assert done.stdout.splitlines()[-2:] == ["line_overshoot_pct = 5", "idle_overshoot_pct = 5"]

    done = run_cli("--expect", expect, "--data", tmp_path / "nonesuch.txt", "--vdd", VDD)
    assert done.returncode == 1 and "cannot read" in done.stderr

    done = run_cli("--expect", expect, "--data", data)
    assert done.returncode == 2 and "no supply" in done.stderr
