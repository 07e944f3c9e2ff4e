import sys

from mobra.readcheck import BITS, HIGH, LOW, CheckError, command, interpolate, load_data, load_json

BEFORE = 0xA5C3
AFTER = 0x5A3C
RESET_DONE = 0x9696
RESET_OLD = 0x0F0F
RESET_NEW = 0x3CA5


def captured(times, columns, t_ns, port, vdd):
    """The word held by a port's capture flip-flops at t_ns, None in a bit whose level is undecided."""
    bits = []
    for bit in range(BITS):
        v = interpolate(times, columns[f"q{port}_{bit}"], t_ns * 1e-9)
        bits.append(1 if v > HIGH * vdd else 0 if v < LOW * vdd else None)
    return bits


def wrong_bits(bits, word):
    return sum(level != (word >> bit & 1) for bit, level in enumerate(bits))


class Run:
    def __init__(self, expect_json, data_file, vdd):
        if vdd is None or not vdd > 0:
            raise CheckError(f"supply {vdd!r} V is not a positive voltage")
        expect = load_json(expect_json)
        try:
            self.edges = [float(t) for t in expect["edges_ns"]]
            self.labels = {name: float(t) for name, t in expect["labels"].items()}
        except (KeyError, TypeError, ValueError, AttributeError):
            raise CheckError(f"{expect_json}: no edges or labels") from None
        self.vdd = vdd
        wanted = [f"q{port}_{bit}" for port in (0, 1) for bit in range(BITS)]
        self.times, self.columns = load_data(data_file, wanted)

    def edge_index(self, label):
        if label not in self.labels:
            raise CheckError(f"the program has no cycle labelled {label}")
        k = min(range(len(self.edges)), key=lambda k: abs(self.edges[k] - self.labels[label]))
        if abs(self.edges[k] - self.labels[label]) > 1e-6:
            raise CheckError(f"label {label} lies on no edge")
        return k

    def next_label(self, k):
        """Edge index of the first labelled cycle after edge k, or the last cycle."""
        later = [self.edge_index(label) for label in self.labels if self.edge_index(label) > k]
        return min(later, default=len(self.edges) - 2)

    def sample(self, k):
        """Sample time after edge k, where the capture flip-flops have settled."""
        if k + 1 >= len(self.edges):
            raise CheckError(f"edge {k} has no following cycle in the program")
        t = self.edges[k] + 0.6 * (self.edges[k + 1] - self.edges[k])
        if not self.times[0] <= t * 1e-9 <= self.times[-1]:
            raise CheckError(f"sample at {t:g} ns lies outside the data")
        return t

    def word(self, k, port):
        return captured(self.times, self.columns, self.sample(k), port, self.vdd)

    def first_good(self, label, word, ports=(0, 1)):
        """Rising edges from the labelled edge to the one that captures word on the ports, before the next label."""
        start = self.edge_index(label)
        for count in range(1, self.next_label(start) - start + 1):
            if all(wrong_bits(self.word(start + count, port), word) == 0 for port in ports):
                return count
        raise CheckError(f"no capture of {word:04x} on port {ports} after {label}")


def figures(run):
    found = [
        ("first_good_read_cycles", run.first_good("wake", AFTER)),
        ("first_good_read_cycles_cancel_p1", run.first_good("cancel_p1", BEFORE)),
        ("first_good_read_cycles_cancel_p2", run.first_good("cancel_p2", AFTER)),
    ]

    # rd must keep A5C3 from its capture until the first read after wake is captured
    first = run.edge_index("before_park") + 2
    lost = 0
    for port in (0, 1):
        last = run.edge_index("wake") + run.first_good("wake", AFTER, (port,))
        lost += sum(wrong_bits(run.word(k, port), BEFORE) for k in range(first, last))
    found.append(("rd_lost_bits", lost))

    # the write in flight completes, the one launched with reset lands whole or not at all
    k = run.edge_index("after_reset")
    done, launched = run.word(k, 0), run.word(k, 1)
    found.append(("reset_bits_bad", wrong_bits(done, RESET_DONE)
                  + min(wrong_bits(launched, RESET_OLD), wrong_bits(launched, RESET_NEW))))
    return found


def main(argv=None) -> int:
    return command(argv, "wake", "Cycles to the first good read after wake, from captured read data.",
                   "wake program, JSON from mobra.programs",
                   lambda *given: [f"{name} = {value}" for name, value in figures(Run(*given))])


if __name__ == "__main__":
    sys.exit(main())
