import sys
from dataclasses import dataclass

from mobra.readcheck import BITS, CheckError, command, load_data, load_json
from mobra.stimulus import RAMP_NS

HALF = 0.5  # fraction of vdd


@dataclass
class Access:
    read: dict
    bit: int
    ns: float  # clk pin to the last changing rd bit, both at half supply

    def text(self) -> str:
        return (f"worst {self.read['group'] or 'read'} access: port {self.read['port']} entry {self.read['entry']} "
                f"cycle {self.read['cycle']}, rd{self.read['port']}_{self.bit} last, {self.ns:.4f} ns")


# INPUT FILES

def load_expect(path) -> tuple[list[dict], list[float]]:
    expect = load_json(path)
    if not isinstance(expect, dict):
        raise CheckError(f"{path}: not an expectation file")
    reads, edges = expect.get("reads"), expect.get("edges_ns")
    if not isinstance(reads, list) or not reads:
        raise CheckError(f"{path}: no expected reads")
    if not isinstance(edges, list) or len(edges) < 2 \
            or not all(isinstance(t, (int, float)) and not isinstance(t, bool) for t in edges) \
            or any(t1 <= t0 for t0, t1 in zip(edges, edges[1:])):
        raise CheckError(f"{path}: edges_ns is not a rising list of times")
    for read in reads:
        if not isinstance(read, dict) or read.get("port") not in (0, 1) \
                or not isinstance(read.get("word"), int) or not isinstance(read.get("cycle"), int) \
                or not 0 <= read["cycle"] < len(edges) - 2:
            raise CheckError(f"{path}: malformed read {read!r}")
        read.setdefault("entry", "?")
        read.setdefault("group", "")
    return reads, edges


# CROSSINGS

def crossings(times: list[float], values: list[float], level: float, start: float, stop: float):
    """Times in [start, stop] at which the waveform passes level, each with True where it rises."""
    found = []
    for i in range(1, len(times)):
        v0, v1 = values[i - 1], values[i]
        if (v0 < level) == (v1 < level):
            continue
        t = times[i - 1] + (level - v0) / (v1 - v0) * (times[i] - times[i - 1])
        if start <= t <= stop:
            found.append((t, v1 > v0))
    return found


def clock_edge(times, clock, level, edge_ns, stop_ns) -> float:
    """The clk pin's rising crossing that follows the source edge at edge_ns."""
    start = (edge_ns - RAMP_NS / 2) * 1e-9
    rising = [t for t, up in crossings(times, clock, level, start, stop_ns * 1e-9) if up]
    if not rising:
        raise CheckError(f"clk does not rise after the edge at {edge_ns:g} ns")
    return rising[0]


# MEASUREMENT

def measure(expect_json, data_file, vdd) -> dict[str, Access]:
    """Worst access of each group, over every read that changes its port's rd output."""
    if vdd is None or not vdd > 0:
        raise CheckError(f"supply {vdd!r} V is not a positive voltage")
    reads, edges = load_expect(expect_json)
    ports = sorted({read["port"] for read in reads})
    pins = [f"rd{port}_{bit}" for port in ports for bit in range(BITS)]
    times, columns = load_data(data_file, ["clk"] + pins)
    level = HALF * vdd

    worst: dict[str, Access] = {}
    previous: dict[int, int] = {}
    for read in sorted(reads, key=lambda read: read["cycle"]):
        port, word = read["port"], read["word"]
        before = previous.get(port)
        previous[port] = word

        # The first read of a port follows whatever rd held at power-up, so it is not timed.
        if before is None or before == word:
            continue
        evaluate_ns, capture_ns = edges[read["cycle"] + 1], edges[read["cycle"] + 2]
        if not times[0] <= (evaluate_ns - RAMP_NS / 2) * 1e-9 < capture_ns * 1e-9 <= times[-1]:
            raise CheckError(f"read at cycle {read['cycle']} lies outside the data, "
                             f"{times[0] * 1e9:g} to {times[-1] * 1e9:g} ns")
        clock = clock_edge(times, columns["clk"], level, evaluate_ns, capture_ns)

        for bit in range(BITS):
            if not (before ^ word) >> bit & 1:
                continue
            passes = crossings(times, columns[f"rd{port}_{bit}"], level, clock, capture_ns * 1e-9)
            if not passes or passes[-1][1] != bool(word >> bit & 1):
                raise CheckError(f"read port {port} entry {read['entry']} cycle {read['cycle']}: "
                                 f"rd{port}_{bit} does not settle at its new level before the capture edge")
            access = Access(read, bit, (passes[-1][0] - clock) * 1e9)
            if read["group"] not in worst or access.ns > worst[read["group"]].ns:
                worst[read["group"]] = access

    if not worst:
        raise CheckError(f"{expect_json}: no read changes its port's output")
    return worst


def report(expect, data, vdd) -> list[str]:
    worst = measure(expect, data, vdd)
    lines = [access.text() for access in worst.values()]
    for group, access in worst.items():
        name = f"t_access_{group}_ns" if group else "t_access_ns"
        lines.append(f"{name} = {access.ns:.5g}")
    return lines


def main(argv=None) -> int:
    return command(argv, "access", "Read access of the captured rd pins: clk pin to the last changing bit, worst read.",
                   "expected reads and edges_ns, JSON from mobra.programs", report)


if __name__ == "__main__":
    sys.exit(main())
