import bisect
import sys
from dataclasses import dataclass

from mobra.access import load_expect
from mobra.readcheck import BITS, CheckError, command, load_data

PORTS = (0, 1)
HALVES = ("hi", "lo")  # entries 0 to 7, entries 8 to 15
HALF_ENTRIES = 8
SLACK_S = 1e-12  # the last time point may print a hair short of the stop time


@dataclass
class Peak:
    line: str
    volts: float
    seconds: float

    def percent(self, vdd: float) -> float:
        return (self.volts - vdd) / vdd * 100

    def text(self, vdd: float) -> str:
        return f"{self.line} {self.volts:.4f} V at {self.seconds * 1e9:.3f} ns, {self.percent(vdd):.2f}% above the supply"


def line_name(bit: int, port: int, half: str) -> str:
    return f"xdut.xslice{bit}.lbl{port}_{half}"


def other_half(entry) -> str:
    """The half of the column that does not hold the entry."""
    if isinstance(entry, bool) or not isinstance(entry, int) or not 0 <= entry < 2 * HALF_ENTRIES:
        raise CheckError(f"entry {entry!r} is not an entry of the macro")
    return HALVES[1 - entry // HALF_ENTRIES]


def highest(times: list[float], values: list[float], line: str, start: float, stop: float) -> Peak:
    """The highest sample of a line from start to stop, in seconds."""
    if start < times[0] or stop > times[-1] + SLACK_S:
        raise CheckError(f"{line}: {start * 1e9:g} to {stop * 1e9:g} ns lies outside the data, "
                         f"{times[0] * 1e9:g} to {times[-1] * 1e9:g} ns")
    first, last = bisect.bisect_left(times, start), bisect.bisect_right(times, stop)
    if first >= last:
        raise CheckError(f"{line}: no time point from {start * 1e9:g} to {stop * 1e9:g} ns")
    k = max(range(first, last), key=values.__getitem__)
    return Peak(line, values[k], times[k])


# MEASUREMENT

def measure(expect_json, data_file, vdd) -> tuple[Peak, Peak, dict]:
    """Highest local bit line over the run, and highest line of an idle half with the read that left it idle."""
    if vdd is None or not vdd > 0:
        raise CheckError(f"supply {vdd!r} V is not a positive voltage")
    reads, edges = load_expect(expect_json)
    lines = [line_name(bit, port, half) for bit in range(BITS) for port in PORTS for half in HALVES]
    times, columns = load_data(data_file, lines)

    # whole run, from the first clock edge
    start, stop = edges[0] * 1e-9, edges[-1] * 1e-9
    run = max((highest(times, columns[line], line, start, stop) for line in lines), key=lambda peak: peak.volts)

    # The line of the same port and bit in the other half floats on its keeper while a read of a 1 pulls
    # the merge high, from the edge at which the read evaluates to the one at which it is captured.
    idle, idle_read = None, None
    for read in reads:
        half = other_half(read["entry"])
        start, stop = edges[read["cycle"] + 1] * 1e-9, edges[read["cycle"] + 2] * 1e-9
        for bit in range(BITS):
            if not read["word"] >> bit & 1:
                continue
            line = line_name(bit, read["port"], half)
            peak = highest(times, columns[line], line, start, stop)
            if idle is None or peak.volts > idle.volts:
                idle, idle_read = peak, read

    if idle is None:
        raise CheckError(f"{expect_json}: no read reads a 1, so no half is left idle")
    return run, idle, idle_read


def report(expect, data, vdd) -> list[str]:
    run, idle, read = measure(expect, data, vdd)
    group = f" ({read['group']})" if read["group"] else ""
    return [
        f"highest line: {run.text(vdd)}",
        f"highest idle line: {idle.text(vdd)}, read port {read['port']} entry {read['entry']} "
        f"cycle {read['cycle']}{group}",
        f"line_overshoot_pct = {run.percent(vdd):.5g}",
        f"idle_overshoot_pct = {idle.percent(vdd):.5g}",
    ]


def main(argv=None) -> int:
    return command(argv, "overshoot", "Peaks of the local bit lines above the supply, in percent of the supply.",
                   "expected reads and edges_ns, JSON from mobra.programs", report)


if __name__ == "__main__":
    sys.exit(main())
