import argparse
import json
import sys

from mobra.stimulus import Cycle, Program, edge_times, format_ns, write

SIGNALS = {
    "ra0": 4, "re0": 1,
    "ra1": 4, "re1": 1,
    "wa": 4, "we": 1, "wd": 16,
    "robust": 1,
    "hold": 1, "sleep": 1,
}

# The read addresses and enables come from dfxtp_1, since the read-latch hold race is against them.
FLOPS = frozenset({"ra0", "re0", "ra1", "re1"})

PERIOD_NS = 6.667        # 150 MHz
ROBUST_PERIOD_NS = 10.0  # 100 MHz
LONG_PERIOD_NS = 200.0
ENTRIES = 16


def checker(entry: int) -> int:
    return 0x5555 if entry % 2 == 0 else 0xAAAA


def inverse(word: int) -> int:
    return word ^ 0xFFFF


def inverse_checker(entry: int) -> int:
    return inverse(checker(entry))


def access(values: dict, write, reads, enable="{}") -> dict:
    """Sets the enables, address and data of one cycle; write is (entry, word), reads the entry of each port or None."""
    values[enable.format("we")] = 0 if write is None else 1
    if write is not None:
        values["wa"], values["wd"] = write
    for port, entry in enumerate(reads):
        values[enable.format(f"re{port}")] = 0 if entry is None else 1
        if entry is not None:
            values[f"ra{port}"] = entry
    return values


def on_slice(program: Program) -> Program:
    """The program as the critical slice sees it: only bit 0 of the write data has a pin."""
    for cycle in program.cycles:
        if "wd" in cycle.values:
            cycle.values["wd"] &= 1
    program.signals["wd"] = 1
    return program


def step(period_ns: float = PERIOD_NS, write=None, reads=(None, None), group="", case="", label="",
         high_ns=None, **values) -> Cycle:
    return Cycle(period_ns, access(values, write, reads), high_ns=high_ns, group=group, case=case, label=label)


def idle(count: int, period_ns: float = PERIOD_NS, group="", **values) -> list[Cycle]:
    return [step(period_ns, group=group, **values) for _ in range(count)]


def start(group="") -> list[Cycle]:
    cycles = idle(2, group=group)
    cycles[0].values = dict.fromkeys(SIGNALS, 0)
    return cycles


def fill_pass(word_of, period_ns: float, group: str, trailing_read=True) -> list[Cycle]:
    """Cycle j writes entry j and reads entry j - 1 on both ports."""
    cycles = []
    for j in range(ENTRIES + 1 if trailing_read else ENTRIES):
        write = (j, word_of(j)) if j < ENTRIES else None
        reads = (j - 1, j - 1) if j >= 1 else (None, None)
        cycles.append(step(period_ns, write, reads, group=group))
    return cycles


def same_edge(period_ns: float, group: str) -> list[Cycle]:
    return [
        step(period_ns, (3, checker(3)), (3, 3), group=group, case="same_edge"),
        step(period_ns, (3, inverse_checker(3)), (3, 3), group=group, case="same_edge"),
    ]


# PROGRAMS

def pattern() -> Program:
    cycles = start()
    for entry, word in ((0, 0xA5C3), (5, 0x5A3C), (10, 0xFFFF), (15, 0x0000)):
        cycles.append(step(write=(entry, word)))
    for reads in ((0, 5), (5, 0), (15, 10), (10, 15)):
        cycles.append(step(reads=reads))
    cycles += idle(2)
    return Program(dict(SIGNALS), cycles, FLOPS)


def checkerboard() -> Program:
    # fast mode
    cycles = start("fast")
    cycles += fill_pass(checker, PERIOD_NS, "fast")

    # The edge at which the read of entry 5 evaluates and the write of entry 6 ends.
    cycles[2 + 7].label = "race"
    cycles += fill_pass(inverse_checker, PERIOD_NS, "fast")
    cycles += same_edge(PERIOD_NS, "fast")
    cycles.append(step(write=(0, 0x0000), group="fast", case="zero_among_ones"))
    for entry in range(1, ENTRIES):
        cycles.append(step(write=(entry, 0xFFFF), group="fast", case="zero_among_ones"))
    cycles.append(step(reads=(0, 0), group="fast", case="zero_among_ones"))
    cycles += idle(2, group="fast")

    # robust mode
    cycles += idle(2, ROBUST_PERIOD_NS, group="robust", robust=1)
    cycles += fill_pass(checker, ROBUST_PERIOD_NS, "robust")
    cycles += fill_pass(inverse_checker, ROBUST_PERIOD_NS, "robust")
    cycles += same_edge(ROBUST_PERIOD_NS, "robust")
    cycles += idle(2, ROBUST_PERIOD_NS, group="robust")
    return Program(dict(SIGNALS), cycles, FLOPS)


def power() -> Program:
    cycles = start()
    cycles += fill_pass(checker, PERIOD_NS, "", trailing_read=False)

    # Entry i takes the inverse of its checker word, so wd flips every cycle.
    # Ports 0 and 1 read entries i + 2 and i + 3, which the window has not
    # written yet and which hold checker words of alternating parity.
    for i in range(12):
        cycles.append(step(write=(i, inverse_checker(i)), reads=(i + 2, i + 3),
                           label="power_start" if i == 0 else ""))

    cycles += idle(2)
    cycles[-2].label = "power_stop"
    return Program(dict(SIGNALS), cycles, FLOPS)


def leakage() -> Program:
    cycles = start()
    for entry in range(ENTRIES):
        cycles.append(step(write=(entry, checker(entry))))
    cycles += idle(2)

    # precharged idle, clock stopped low
    cycles.append(step(LONG_PERIOD_NS, high_ns=3.333, label="idle"))
    cycles += idle(2)

    # park
    cycles.append(step(label="hold", hold=1))
    cycles.append(step(sleep=1))

    # write inputs toggling while parked
    for i in range(20):
        cycles.append(step(label="toggle" if i == 0 else "",
                           wa=0b0101 if i % 2 == 0 else 0b1010,
                           wd=0x5555 if i % 2 == 0 else 0xAAAA))

    # parked, clock stopped high; last, so that the transient ends in the settled parked state that the
    # bench splits by device
    cycles.append(step(LONG_PERIOD_NS, high_ns=199.9, label="parked"))
    return Program(dict(SIGNALS), cycles, FLOPS)


def read_access() -> Program:
    cycles = start()
    for period_ns, group, mode in ((PERIOD_NS, "fast", 0), (ROBUST_PERIOD_NS, "robust", 1)):
        cycles += idle(2, period_ns, group=group, robust=mode)
        cycles.append(step(period_ns, (0, 0x0000), group=group))
        cycles.append(step(period_ns, (15, 0xFFFF), group=group))
        cycles.append(step(period_ns, (9, 0x0000), reads=(0, 0), group=group))
        cycles.append(step(period_ns, reads=(15, 15), group=group))
        cycles.append(step(period_ns, reads=(0, 0), group=group, label=f"{group}_settled"))
        cycles.append(step(period_ns, (9, 0xFFFF), (9, 9), group=group, label=f"{group}_zero"))
        cycles.append(step(period_ns, group=group, label=f"{group}_written"))
        cycles += idle(2, period_ns, group=group)
    return on_slice(Program(dict(SIGNALS), cycles, FLOPS))


WAKE_SIGNALS = {
    "ra0": 4, "ra1": 4, "wa": 4, "wd": 16, "robust": 1,
    "re0_in": 1, "re1_in": 1, "we_in": 1, "park": 1, "rst_n": 1,
}
WAKE_FLOPS = frozenset({"ra0", "ra1", "re0_in", "re1_in"})


def pipeline(write=None, reads=(None, None), label="", **values) -> Cycle:
    """One cycle of the pipeline in front of the sequencer, which gates its enables."""
    return Cycle(PERIOD_NS, access(values, write, reads, "{}_in"), label=label)


def wake() -> Program:
    # Reset parks the macro; the first wake is taken from park low after reset.
    cycles = [pipeline(**dict.fromkeys(WAKE_SIGNALS, 0)), pipeline(park=1)]
    cycles += [pipeline(rst_n=1) for _ in range(3)]
    cycles += [pipeline(park=0) for _ in range(3)]

    # A5C3 read on both ports before park
    cycles.append(pipeline(write=(3, 0xA5C3)))
    cycles.append(pipeline(write=(12, 0x5A3C)))
    cycles.append(pipeline(write=(7, 0x0F0F)))
    cycles.append(pipeline(reads=(3, 3), label="before_park"))
    cycles += [pipeline() for _ in range(3)]

    # Park, then wake with a read of 5A3C held pending until it is taken at the wake edge.
    cycles.append(pipeline(park=1, label="park"))
    cycles += [pipeline() for _ in range(5)]
    cycles.append(pipeline(reads=(12, 12)))
    cycles.append(pipeline(park=0, reads=(12, 12)))
    cycles.append(pipeline(reads=(12, 12), label="wake"))
    cycles += [pipeline() for _ in range(4)]

    # park withdrawn at P1, read of A5C3 held pending
    cycles.append(pipeline(park=1))
    cycles.append(pipeline(park=0, reads=(3, 3)))
    cycles.append(pipeline(reads=(3, 3), label="cancel_p1"))
    cycles += [pipeline() for _ in range(4)]

    # park withdrawn at P2, read of 5A3C held pending
    cycles.append(pipeline(park=1))
    cycles.append(pipeline())
    cycles.append(pipeline(park=0, reads=(12, 12)))
    cycles.append(pipeline(reads=(12, 12), label="cancel_p2"))
    cycles += [pipeline() for _ in range(4)]

    # Reset launched with a write while another write is in flight, then both entries read
    # until the end, since the sequencer parks and wakes on its own.
    cycles.append(pipeline(write=(6, 0x9696)))
    cycles.append(pipeline(write=(7, 0x3CA5), rst_n=0, label="reset"))
    cycles.append(pipeline(rst_n=0))
    cycles.append(pipeline(rst_n=1, reads=(6, 7)))
    cycles += [pipeline(reads=(6, 7)) for _ in range(7)]
    cycles.append(pipeline(reads=(6, 7), label="after_reset"))
    cycles += [pipeline(reads=(6, 7)) for _ in range(2)]
    return Program(dict(WAKE_SIGNALS), cycles, WAKE_FLOPS)


def droop() -> Program:
    """Entry 0 reads a just-written 0 while entries 1 to 7 hold 1s and port 1 discharges its line in the same half."""
    cycles = start()
    for group, mode, evaluate_ns in (("robust", 1, 20.0), ("fast", 0, None)):
        cycles += idle(2, group=group, robust=mode)
        for entry in range(8):
            cycles.append(step(write=(entry, 0xFFFF), group=group))
        cycles.append(step(write=(0, 0x0000), group=group))
        cycles.append(step(reads=(0, 1), group=group))
        if evaluate_ns is None:
            cycles.append(step(group=group, label=f"droop_{group}"))
        else:
            cycles.append(step(evaluate_ns + PERIOD_NS / 2, high_ns=evaluate_ns, group=group, label=f"droop_{group}"))
        cycles += idle(2, group=group)
    return on_slice(Program(dict(SIGNALS), cycles, FLOPS))


PROGRAMS = {
    "pattern": pattern,
    "checkerboard": checkerboard,
    "power": power,
    "leakage": leakage,
    "read_access": read_access,
    "wake": wake,
    "droop": droop,
}


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m mobra.programs",
                                     description="Write ngspice input sources and expected reads of test programs.")
    parser.add_argument("names", nargs="+", metavar="NAME", help=f"one of: {', '.join(PROGRAMS)}")
    parser.add_argument("--out", default="build/stim", help="output folder (default build/stim)")
    args = parser.parse_args(argv)

    unknown = [name for name in args.names if name not in PROGRAMS]
    if unknown:
        parser.error(f"unknown program {', '.join(unknown)}")

    for name in args.names:
        program = PROGRAMS[name]()
        try:
            include_path, expect_path = write(program, name, args.out)
        except ValueError as error:
            print(f"error: {name}: {error}", file=sys.stderr)
            return 1
        reads = len(json.loads(expect_path.read_text())["reads"])
        print(f"{include_path} {expect_path}: {len(program.cycles)} cycles, {reads} reads, "
              f"t_stop {format_ns(edge_times(program)[-1])}s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
