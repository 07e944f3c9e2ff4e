import json

import pytest
from command import run_module

from mobra.access import measure, report
from mobra.readcheck import CheckError

VDD = 1.8
PERIOD = 10.0
EDGES = [3.0 + PERIOD * k for k in range(10)]
CLOCK_DELAY = 0.2  # clk pin after the source edge
RAMP = 0.1
PINS = [f"rd{port}_{bit}" for port in (0, 1) for bit in range(16)]


class Wave:
    """Piecewise-linear level whose ramps are centred on the times at which it passes half supply."""

    def __init__(self, level=0.0):
        self.points = [(0.0, level)]

    def move(self, t, level):
        self.points += [(t - RAMP / 2, self.points[-1][1]), (t + RAMP / 2, level)]
        return self

    def at(self, t):
        for (t0, v0), (t1, v1) in zip(self.points, self.points[1:]):
            if t0 <= t <= t1:
                return v0 + (v1 - v0) * (t - t0) / (t1 - t0) if t1 > t0 else v1
        return self.points[-1][1]


def clock(edges=EDGES):
    wave = Wave()
    for edge in edges[:-1]:
        wave.move(edge + CLOCK_DELAY, VDD).move(edge + PERIOD / 2 + CLOCK_DELAY, 0.0)
    return wave


class Capture:
    """Reads on the rd pins: read i moves its changing bits delays[i] ns after the clk pin rises."""

    def __init__(self):
        self.reads = []
        self.pins = {pin: Wave() for pin in PINS}
        self.words = {0: 0, 1: 0}

    def read(self, port, word, cycle, delay=1.0, group="fast", bits=None):
        """bits maps a bit to a delay of its own, or to None where the pin is left as it was."""
        self.reads.append({"port": port, "entry": cycle % 16, "word": word, "cycle": cycle, "group": group,
                           "case": "", "sample_ns": EDGES[cycle + 2] + 6.0, "capture_ns": EDGES[cycle + 2]})
        clk_ns = EDGES[cycle + 1] + CLOCK_DELAY
        for bit in range(16):
            new = word >> bit & 1
            if new == self.words[port] >> bit & 1:
                continue
            own = (bits or {}).get(bit, delay)
            if own is not None:
                self.pins[f"rd{port}_{bit}"].move(clk_ns + own, VDD * new)
        self.words[port] = word
        return self

    def glitch(self, port, bit, cycle, low_ns, high_ns):
        """A dip to 0 and back, as the reset pulse gives a 1 read after a 1."""
        clk_ns = EDGES[cycle + 1] + CLOCK_DELAY
        self.pins[f"rd{port}_{bit}"].move(clk_ns + low_ns, 0.0).move(clk_ns + high_ns, VDD)
        return self

    def write(self, tmp_path, columns=None, edges=EDGES):
        expect = tmp_path / "expect.json"
        expect.write_text(json.dumps({"reads": self.reads, "edges_ns": edges, "labels": {}}))
        waves = {"clk": clock(), **self.pins}
        columns = columns or list(waves)
        times = sorted({round(t, 6) for name in columns for t, _ in waves[name].points} | {EDGES[-1] + 5.0})
        lines = [" ".join(["time"] + [f"v({name})" for name in columns])]
        lines += [" ".join(f"{value:.9e}" for value in [t * 1e-9] + [waves[name].at(t) for name in columns])
                  for t in times]
        data = tmp_path / "capture.txt"
        data.write_text("\n".join(lines) + "\n")
        return expect, data


def run_cli(*args):
    return run_module("mobra.access", *args)


# KNOWN ANSWERS

def test_access_runs_from_the_clk_pin_to_the_last_bit(tmp_path):
    capture = Capture().read(0, 0x0000, 0).read(0, 0xFFFF, 1, delay=1.2, bits={9: 1.5})
    worst = measure(*capture.write(tmp_path), VDD)["fast"]
    assert worst.ns == pytest.approx(1.5, abs=1e-3)
    assert (worst.read["cycle"], worst.bit) == (1, 9)


def test_falling_bits_are_timed(tmp_path):
    capture = Capture().read(1, 0xFFFF, 0).read(1, 0x0000, 1, delay=0.8, bits={3: 1.1})
    worst = measure(*capture.write(tmp_path), VDD)["fast"]
    assert worst.ns == pytest.approx(1.1, abs=1e-3)
    assert worst.bit == 3


@pytest.mark.parametrize("first, second", [(1.1, 1.6), (1.6, 1.1)])
def test_worst_read_is_taken_in_either_order(tmp_path, first, second):
    capture = Capture().read(0, 0x0000, 0).read(0, 0x5555, 1, delay=first).read(0, 0xAAAA, 2, delay=second)
    worst = measure(*capture.write(tmp_path), VDD)["fast"]
    assert worst.ns == pytest.approx(1.6, abs=1e-3)
    assert worst.read["cycle"] == (1 if first > second else 2)


@pytest.mark.parametrize("slow_port", [0, 1])
def test_worst_port_is_taken(tmp_path, slow_port):
    capture = Capture().read(0, 0x0000, 0).read(1, 0x0000, 0)
    capture.read(0, 0x00FF, 1, delay=1.9 if slow_port == 0 else 1.3)
    capture.read(1, 0xFF00, 1, delay=1.9 if slow_port == 1 else 1.3)
    worst = measure(*capture.write(tmp_path), VDD)["fast"]
    assert worst.ns == pytest.approx(1.9, abs=1e-3)
    assert worst.read["port"] == slow_port


def test_only_changing_reads_and_bits_are_timed(tmp_path):
    # The first read follows an unknown power-up level; the third repeats the second's word, so its late
    # recovery from the reset dip is not an access.
    capture = Capture().read(0, 0x0F0F, 0, delay=2.5).read(0, 0x00FF, 1, delay=1.0)
    capture.read(0, 0x00FF, 2).glitch(0, 0, 2, 0.3, 2.8)
    capture.glitch(0, 1, 1, 0.3, 2.2)  # bit 1 stays 1 in the second read
    worst = measure(*capture.write(tmp_path), VDD)["fast"]
    assert worst.ns == pytest.approx(1.0, abs=1e-3)


def test_groups_are_reported_apart(tmp_path):
    capture = Capture().read(0, 0x0000, 0).read(0, 0x5555, 1, delay=1.4)
    capture.read(0, 0xAAAA, 2, delay=2.1, group="robust")
    expect, data = capture.write(tmp_path)
    lines = report(expect, data, VDD)
    assert "t_access_fast_ns = 1.4" in lines
    assert "t_access_robust_ns = 2.1" in lines
    assert "worst fast access: port 0 entry 1 cycle 1, rd0_0 last, 1.4000 ns" in lines


@pytest.mark.parametrize("vdd", [0.0, -1.8, None])
def test_supply_must_be_positive(tmp_path, vdd):
    capture = Capture().read(0, 0x0000, 0).read(0, 0x0001, 1)
    with pytest.raises(CheckError, match="not a positive voltage"):
        measure(*capture.write(tmp_path), vdd)


# FAILURES

def test_bit_that_never_moves_fails(tmp_path):
    capture = Capture().read(0, 0x0000, 0).read(0, 0x0003, 1, bits={1: None})
    with pytest.raises(CheckError, match="rd0_1 does not settle"):
        measure(*capture.write(tmp_path), VDD)


def test_bit_after_the_capture_edge_fails(tmp_path):
    capture = Capture().read(0, 0x0000, 0).read(0, 0x0001, 1, delay=PERIOD + 0.5)
    with pytest.raises(CheckError, match="does not settle"):
        measure(*capture.write(tmp_path), VDD)


def test_bit_that_falls_back_fails(tmp_path):
    capture = Capture().read(0, 0x0000, 0).read(0, 0x0001, 1, delay=1.0)
    capture.pins["rd0_0"].move(EDGES[2] + 3.0, 0.0)
    with pytest.raises(CheckError, match="rd0_0 does not settle"):
        measure(*capture.write(tmp_path), VDD)


def test_missing_column_fails(tmp_path):
    capture = Capture().read(0, 0x0000, 0).read(0, 0x0001, 1)
    expect, data = capture.write(tmp_path, columns=["clk"] + PINS[:15])
    with pytest.raises(CheckError, match="no column for rd0_15"):
        measure(expect, data, VDD)


def test_garbled_data_fails(tmp_path):
    capture = Capture().read(0, 0x0000, 0).read(0, 0x0001, 1)
    expect, data = capture.write(tmp_path)
    lines = data.read_text().splitlines()
    lines[5] = lines[5].replace("e", "x", 3)
    data.write_text("\n".join(lines) + "\n")
    with pytest.raises(CheckError, match="garbled"):
        measure(expect, data, VDD)


@pytest.mark.parametrize("edges", [None, [], [3.0, 13.0, 13.0, 23.0] + EDGES[4:], ["3"] + EDGES[1:]])
def test_bad_edges_fail(tmp_path, edges):
    capture = Capture().read(0, 0x0000, 0).read(0, 0x0001, 1)
    expect, data = capture.write(tmp_path)
    content = json.loads(expect.read_text())
    content["edges_ns"] = edges
    expect.write_text(json.dumps(content))
    with pytest.raises(CheckError, match="edges_ns"):
        measure(expect, data, VDD)


def test_read_without_capture_edge_fails(tmp_path):
    capture = Capture().read(0, 0x0000, 0).read(0, 0x0001, 1)
    expect, data = capture.write(tmp_path, edges=EDGES[:3])
    with pytest.raises(CheckError, match="malformed read"):
        measure(expect, data, VDD)


def test_no_changing_read_fails(tmp_path):
    capture = Capture().read(0, 0x0001, 0).read(0, 0x0001, 1)
    with pytest.raises(CheckError, match="no read changes"):
        measure(*capture.write(tmp_path), VDD)


# COMMAND LINE

def test_command_line(tmp_path):
    capture = Capture().read(0, 0x0000, 0).read(0, 0x8001, 1, delay=1.25)
    expect, data = capture.write(tmp_path)
    done = run_cli("--expect", expect, "--data", data, "--vdd", VDD)
    assert done.returncode == 0, done.stderr
    assert done.stdout.splitlines()[-1] == "t_access_fast_ns = 1.25"

    done = run_cli("--expect", expect, "--data", tmp_path / "nonesuch.txt", "--vdd", VDD)
    assert done.returncode == 1 and "cannot read" in done.stderr

    done = run_cli("--expect", expect, "--data", data)
    assert done.returncode == 2 and "no supply" in done.stderr
