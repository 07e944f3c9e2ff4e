import sys

from mobra.readcheck import (ALL_BITS, HIGH, LOW, CheckError, bit_source, command, count, header_names,
                             interpolate, load_data, load_json)

BEFORE = 0xA5C3
AFTER = 0x5A3C
RESET_DONE = 0x6969
RESET_OLD = 0x0F0F
RESET_NEW = 0xF0F0

# label, case, group, entry, and the word of each labelled or following cycle
CASES = (
    ("same_edge_fast", "same_edge", "fast", 3, (0x5A3C, 0xA5C3)),
    ("same_edge_robust", "same_edge", "robust", 3, (0x5A3C, 0xA5C3)),
    ("zero_among_ones", "zero_among_ones", "fast", 0, (0x0000,)),
)


def present_bits(names) -> tuple:
    """Bit 0 alone where the data has no column past it (the critical slice), otherwise all sixteen."""
    found = {bit for port in (0, 1) for bit in ALL_BITS if f"q{port}_{bit}" in names or f"rd{port}_{bit}" in names}
    return (0,) if found <= {0} else ALL_BITS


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
        self.expect_json, self.data_file, self.vdd = expect_json, data_file, vdd

        names = header_names(data_file)
        self.bits = present_bits(names)
        self.sources = {(port, bit): bit_source(names, port, bit) for port in (0, 1) for bit in self.bits}
        self.times, self.columns = load_data(data_file, sorted({column for column, _ in self.sources.values()}))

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

    def capture_times(self, k):
        """Times in ns at which the capture of edge k is read: a flop once settled, an rd pin at the edge."""
        if k + 1 >= len(self.edges):
            raise CheckError(f"edge {k} has no following cycle in the program")
        sample = self.edges[k] + 0.6 * (self.edges[k + 1] - self.edges[k])
        if not self.times[0] <= sample * 1e-9 <= self.times[-1]:
            raise CheckError(f"sample at {sample:g} ns lies outside the data")
        return {"sample_ns": sample, "capture_ns": self.edges[k]}

    def word(self, k, port):
        """The levels captured at edge k on a port, one for each bit of the data, None where undecided."""
        at = self.capture_times(k)
        levels = []
        for bit in self.bits:
            column, key = self.sources[(port, bit)]
            v = interpolate(self.times, self.columns[column], at[key] * 1e-9)
            levels.append(1 if v > HIGH * self.vdd else 0 if v < LOW * self.vdd else None)
        return levels

    def wrong_bits(self, levels, word):
        return sum(level != (word >> bit & 1) for bit, level in zip(self.bits, levels))

    def first_good(self, label, word, ports=(0, 1)):
        """Rising edges from the labelled edge to the one that captures word on the ports, before the next label."""
        start = self.edge_index(label)
        for count in range(1, self.next_label(start) - start + 1):
            if all(self.wrong_bits(self.word(start + count, port), word) == 0 for port in ports):
                return count
        raise CheckError(f"no capture of {word:04x} on port {ports} after {label}")


def case_figures(run):
    """Bits wrong in the same-edge and zero-among-ones reads, each captured two edges after its cycle."""
    reads = []
    for label, case, group, entry, words in CASES:
        start = run.edge_index(label)
        for offset, word in enumerate(words):
            k = start + offset
            reads += [{"port": port, "entry": entry, "word": word, "cycle": k, "group": group, "case": case,
                       **run.capture_times(k + 2)} for port in (0, 1)]
    return count(reads, run.data_file, run.vdd, run.bits, run.expect_json).figures()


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
        lost += sum(run.wrong_bits(run.word(k, port), BEFORE) for k in range(first, last))
    found.append(("rd_lost_bits", lost))

    # the write in flight completes, the one launched with reset lands whole or not at all
    k = run.edge_index("after_reset")
    done, launched = run.word(k, 0), run.word(k, 1)
    found.append(("reset_bits_bad", run.wrong_bits(done, RESET_DONE)
                  + min(run.wrong_bits(launched, RESET_OLD), run.wrong_bits(launched, RESET_NEW))))
    return found + case_figures(run)


def main(argv=None) -> int:
    return command(argv, "wake", "Cycles to the first good read after wake and bits wrong in its cases, "
                   "from captured read data.",
                   "wake program, JSON from mobra.programs",
                   lambda *given: [f"{name} = {value}" for name, value in figures(Run(*given))])


if __name__ == "__main__":
    sys.exit(main())
