import argparse
import json
import sys

from mobra.stimulus import SLICE_CELL_NODE, Cycle, Program, edge_times, format_ns, write

SIGNALS = {
    "ra0": 4, "re0": 1,
    "ra1": 4, "re1": 1,
    "wa": 4, "we": 1, "wd": 16,
    "robust": 1,
    "hold": 1, "sleep": 1,
}

# Only ra0_1 comes from a dfxtp_1, since the read-latch hold race is timed against its latch. Every other
# input comes through buf_1, which moves it at about the time a flop's Q would and costs 4 devices in place of 24.
# The read addresses and enables still load clk with the clock pins of the flip-flops that would launch them.
FLOPS = frozenset({"ra0_1"})
READ_CLOCK_PINS = 9

PERIOD_NS = 6.667        # 150 MHz
ROBUST_PERIOD_NS = 10.0  # 100 MHz
LONG_PERIOD_NS = 200.0
PARK_SETTLE_NS = 1300.0  # the extracted macro takes about a microsecond to settle once parked
ENTRIES = 16

# Launch of the droop program's late select after the edge. The lower line has settled at the rail by
# then, and in fast mode the dip that follows is over at ss before the 3.3 ns phase ends.
DROOP_LATE_NS = {"robust": 3.0, "fast": 2.2}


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
    program.preload = {entry: word & 1 for entry, word in program.preload.items()}
    program.cell_node = SLICE_CELL_NODE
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


def checker_contents() -> dict[int, int]:
    """Every entry holding its checker word, as a fill pass leaves the array."""
    return {entry: checker(entry) for entry in range(ENTRIES)}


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
    return Program(dict(SIGNALS), cycles, FLOPS, READ_CLOCK_PINS)


def checkerboard() -> Program:
    words = [(entry, checker(entry)) for entry in range(ENTRIES)]
    words += [(entry, inverse_checker(entry)) for entry in range(ENTRIES)]

    # fast mode
    # Cycle j writes words[j] and reads the entry of words[j - 1], so the last read of the checkerboard
    # shares a cycle with the first write of the inverse. No idle cycle leads the first write, because
    # whatever the operating point leaves in the latches lands only in entries that are written again
    # before they are read.
    cycles = [step(write=words[0], group="fast", **dict.fromkeys(SIGNALS, 0))]
    for j in range(1, len(words)):
        cycles.append(step(write=words[j], reads=(words[j - 1][0],) * 2, group="fast"))
    cycles.append(step(reads=(words[-1][0],) * 2, group="fast"))

    # The edge at which the read of entry 5 evaluates and the write of entry 6 ends, where ra0_1 rises, and
    # the one at which the read of entry 3 evaluates, where it falls.
    cycles[7].label = "race"
    cycles[5].label = "address_fall"
    cycles[ENTRIES].label = "write_inverse"
    # The read of entry 9 after entry 8 in the inverse pass, at which rd0_0 rises as in the critical slice's
    # settled read.
    cycles[ENTRIES + 11].label = "stage_read"

    # mode change
    # The robust pin moves just after the edge that launches it, so no read evaluates at that edge. The
    # cycle ahead of it carries the first write of the robust pass at the fast period, which makes it
    # the second write of entry 0 in fast mode that flips every bit.
    cycles.append(step(write=words[0], group="robust", label="write_checker"))

    # robust mode
    cycles.append(step(ROBUST_PERIOD_NS, words[1], (words[0][0],) * 2, group="robust", robust=1))
    for j in range(2, len(words)):
        cycles.append(step(ROBUST_PERIOD_NS, words[j], (words[j - 1][0],) * 2, group="robust"))
    cycles.append(step(ROBUST_PERIOD_NS, reads=(words[-1][0],) * 2, group="robust"))
    cycles += idle(2, ROBUST_PERIOD_NS, group="robust")
    return Program(dict(SIGNALS), cycles, FLOPS, READ_CLOCK_PINS)


def power() -> Program:
    # The entries hold their checker words from time 0. Only the last cycle of a fill pass is simulated
    # (write 15, read 14 on both ports), so that the window starts from the inputs and outputs a fill
    # pass leaves.
    cycles = start()
    cycles.append(step(write=(ENTRIES - 1, checker(ENTRIES - 1)), reads=(ENTRIES - 2, ENTRIES - 2)))

    # Entry i takes the inverse of its checker word, so wd flips every cycle.
    # Ports 0 and 1 read entries i + 2 and i + 3, which the window has not
    # written yet and which hold checker words of alternating parity.
    for i in range(12):
        cycles.append(step(write=(i, inverse_checker(i)), reads=(i + 2, i + 3),
                           label="power_start" if i == 0 else ""))

    cycles += idle(2)
    cycles[-2].label = "power_stop"
    return Program(dict(SIGNALS), cycles, FLOPS, READ_CLOCK_PINS, preload=checker_contents())


def leakage() -> Program:
    # The entries hold their checker words from time 0, and the write inputs stay where a fill pass
    # leaves them. One read sets every output latch before idle: rd0 holds 5555 and rd1 AAAA through idle
    # and park, where otherwise each latch would keep the state that the operating point gave it.
    cycles = start()
    cycles.append(step(reads=(0, 1), wa=ENTRIES - 1, wd=checker(ENTRIES - 1)))
    cycles += idle(2)

    # precharged idle, clock stopped low
    cycles.append(step(LONG_PERIOD_NS, high_ns=3.333, label="idle"))
    cycles += idle(2)

    # park
    cycles.append(step(label="hold", hold=1))
    cycles.append(step(sleep=1))

    # write inputs toggling while parked, averaged over six cycles after the first
    for i in range(8):
        cycles.append(step(label={1: "toggle_from", 7: "toggle_to"}.get(i, ""),
                           wa=0b0101 if i % 2 == 0 else 0b1010,
                           wd=0x5555 if i % 2 == 0 else 0xAAAA))

    # parked, clock stopped high; last, so that the transient ends in the settled parked state that the
    # bench splits by device
    cycles.append(step(PARK_SETTLE_NS + 100.0, high_ns=PARK_SETTLE_NS + 99.9, label="parked"))
    return Program(dict(SIGNALS), cycles, FLOPS, READ_CLOCK_PINS, preload=checker_contents())


def read_access() -> Program:
    # Each label names the edge at which the timed read evaluates. The settled read of entry 9 is
    # followed by a read of entry 6, so that edge also launches ra0_1 rising for the read-latch hold race.
    # The read of entry 9 is launched as the read of entry 6 evaluates, with ra0_1 falling.
    zero, one, written = 6, 9, 15

    # fast mode
    cycles = [step(write=(zero, 0x0000), group="fast", **dict.fromkeys(SIGNALS, 0))]
    cycles.append(step(write=(one, 0xFFFF), reads=(zero, zero), group="fast"))
    cycles.append(step(write=(written, 0x0000), reads=(one, one), group="fast", label="address_fall"))
    cycles.append(step(reads=(zero, zero), group="fast", label="fast_settled"))
    cycles.append(step(write=(written, 0xFFFF), reads=(written, written), group="fast", label="fast_zero"))

    # The robust pin moves just after the edge that launches it, so no read evaluates at that edge.
    cycles.append(step(write=(written, 0x0000), group="fast", label="fast_written"))

    # robust mode
    cycles.append(step(ROBUST_PERIOD_NS, reads=(zero, zero), group="robust", robust=1))
    cycles.append(step(ROBUST_PERIOD_NS, reads=(one, one), group="robust"))
    cycles.append(step(ROBUST_PERIOD_NS, reads=(zero, zero), group="robust", label="robust_settled"))
    cycles.append(step(ROBUST_PERIOD_NS, (written, 0xFFFF), (written, written), group="robust",
                       label="robust_zero"))
    cycles += idle(2, ROBUST_PERIOD_NS, group="robust")
    cycles[-2].label = "robust_written"
    return on_slice(Program(dict(SIGNALS), cycles, FLOPS, READ_CLOCK_PINS))


WAKE_SIGNALS = {
    "ra0": 4, "ra1": 4, "wa": 4, "wd": 16, "robust": 1,
    "re0_in": 1, "re1_in": 1, "we_in": 1, "park": 1, "rst_n": 1,
}


def pipeline(write=None, reads=(None, None), label="", period_ns=PERIOD_NS, **values) -> Cycle:
    """One cycle of the pipeline in front of the sequencer, which gates its enables."""
    return Cycle(period_ns, access(values, write, reads, "{}_in"), label=label)


def same_edge_pipeline(label, period_ns=PERIOD_NS, **values) -> list[Cycle]:
    """Entry 3 holds A5C3; each cycle writes it and reads it on both ports, so every bit falls, then rises."""
    return [
        pipeline((3, 0x5A3C), (3, 3), label, period_ns, **values),
        pipeline((3, 0xA5C3), (3, 3), period_ns=period_ns),
    ]


def wake_on_slice(program: Program) -> Program:
    """on_slice(), with the one bit of write data named as the slice's pin, wd_0."""
    program = on_slice(program)
    program.signals = {("wd_0" if name == "wd" else name): width for name, width in program.signals.items()}
    for cycle in program.cycles:
        if "wd" in cycle.values:
            cycle.values["wd_0"] = cycle.values.pop("wd")
    return program


def wake() -> Program:
    # Reset parks the macro, which wakes on its own once rst_n rises, since park is low.
    cycles = [pipeline(**dict.fromkeys(WAKE_SIGNALS, 0)), pipeline(rst_n=1), pipeline()]

    # A5C3 read on both ports before park, after a read of 5A3C
    cycles.append(pipeline(write=(3, 0xA5C3)))
    cycles.append(pipeline(write=(12, 0x5A3C)))
    cycles.append(pipeline(write=(7, 0x0F0F), reads=(12, 12)))
    cycles.append(pipeline(write=(6, 0x9696), reads=(3, 3), label="before_park"))

    # Park, then wake with a read of 5A3C held pending until it is taken at the wake edge.
    # Sleep is high for two cycles before that edge.
    cycles.append(pipeline(park=1, label="park"))
    cycles += [pipeline() for _ in range(2)]
    cycles.append(pipeline(reads=(12, 12)))
    cycles.append(pipeline(park=0, reads=(12, 12)))
    cycles.append(pipeline(reads=(12, 12), label="wake"))

    # Park withdrawn at P1, read of A5C3 held pending. Each request follows the last read of the case
    # before it, since P0 only gates the enables.
    cycles.append(pipeline(park=1))
    cycles.append(pipeline(park=0, reads=(3, 3)))
    cycles.append(pipeline(reads=(3, 3), label="cancel_p1"))

    # park withdrawn at P2, read of 5A3C held pending
    cycles.append(pipeline(park=1))
    cycles.append(pipeline())
    cycles.append(pipeline(park=0, reads=(12, 12)))
    cycles.append(pipeline(reads=(12, 12), label="cancel_p2"))

    # Reset launched with a write while another write is in flight. Both entries are read until the
    # sequencer has parked and woken on its own, and checked one cycle past the first capture.
    cycles.append(pipeline(write=(6, 0x6969)))
    cycles.append(pipeline(write=(7, 0xF0F0), rst_n=0))
    cycles.append(pipeline(rst_n=0))
    cycles += [pipeline(reads=(6, 7), rst_n=1) for _ in range(2)]

    # Zero among ones: entry 0 holds 0000 and the others FFFF. The entries that no case writes hold
    # their words from time 0, through the park and the reset above. The fill writes FFFF to those that
    # the cases wrote, and then to two that already hold it, in the free cycles of the write port from
    # here on: entry 6 only once it has been read, and entry 3 last, because the same-edge cases use it.
    fill = iter([(entry, 0xFFFF) for entry in (12, 6, 7, 1, 2, 3)])
    cycles.append(pipeline(next(fill), (6, 7)))
    cycles.append(pipeline(next(fill), (3, 3)))
    cycles.append(pipeline(next(fill), label="after_reset"))

    # Same-edge write and read, fast mode, then robust mode. The robust pin changes only after the
    # edge at which the last read of the other mode evaluates.
    cycles += same_edge_pipeline("same_edge_fast")
    cycles.append(pipeline(next(fill)))
    cycles += same_edge_pipeline("same_edge_robust", ROBUST_PERIOD_NS, robust=1)
    cycles.append(pipeline(next(fill), period_ns=ROBUST_PERIOD_NS))
    cycles.append(pipeline(next(fill), robust=0))
    if next(fill, None) is not None:
        raise ValueError("wake: the fill has more writes than free cycles")
    cycles.append(pipeline(reads=(0, 0), label="zero_among_ones"))
    cycles += [pipeline() for _ in range(2)]
    preload = {entry: 0x0000 if entry == 0 else 0xFFFF for entry in range(ENTRIES) if entry not in (3, 6, 7, 12)}
    return wake_on_slice(Program(dict(WAKE_SIGNALS), cycles, clock_pins=10, preload=preload))


def droop() -> Program:
    """Entries 0 and 8 read a just-written 0 while the other entries hold 1s, entry 8 late in the evaluate phase."""
    # The column rig has no input latches, so its pins are the selects of its word-line drivers and the
    # enables of the clock generator. The deck ties the write selects of entries 8 to 15 to those of
    # entries 0 to 7, and raises the word lines of entries 8 (port 0) and 9 (port 1) from sel_late.
    signals = {"robust": 1, "hold": 1, "sleep": 1, "enable0": 1, "enable1": 1,
               "sel_rwl0_0": 1, "sel_rwl1_1": 1, "sel_late": 1, "sel_wwl0": 1, "sel_wwl1_7": 1, "wd": 1}
    cycles = []
    for group, mode, high_ns in (("robust", 1, 20.0), ("fast", 0, None)):
        # Every entry takes 1 in one write with all write word lines raised, since more write cycles would
        # only add run time, then entries 0 and 8 take 0. The read selects move 0.4 ns after the
        # edge that starts the evaluate phase, still ahead of evl, and the enables a cycle earlier, so
        # that the reset pulses at that edge are whole.
        cycles.append(Cycle(PERIOD_NS, {"robust": mode, "enable0": 0, "enable1": 0, "sel_rwl0_0": 0, "sel_rwl1_1": 0,
                                        "sel_late": 0, "sel_wwl0": 1, "sel_wwl1_7": 1, "wd": 1}, group=group))
        cycles.append(Cycle(PERIOD_NS, {"enable0": 1, "enable1": 1, "sel_wwl1_7": 0, "wd": 0}, group=group))
        period_ns = PERIOD_NS if high_ns is None else high_ns + PERIOD_NS / 2
        cycles.append(Cycle(period_ns, {"sel_rwl0_0": 1, "sel_rwl1_1": 1, "sel_late": 1, "sel_wwl0": 0},
                            high_ns=high_ns, group=group, label=f"droop_{group}",
                            launch_ns={"sel_late": DROOP_LATE_NS[group]}))
    cycles[0].values.update(hold=0, sleep=0)
    return Program(signals, cycles)


def stages() -> Program:
    """Column rig: entry 0 holds 1 and is read on port 0 in fast mode, once, for the model's stage delays."""
    signals = dict.fromkeys(("robust", "hold", "sleep", "enable0", "enable1", "sel_rwl0_0", "sel_rwl1_1",
                             "sel_wwl0", "sel_wwl1_7", "wd"), 1)
    cycles = [
        Cycle(PERIOD_NS, {**dict.fromkeys(signals, 0), "sel_wwl0": 1, "sel_wwl1_7": 1, "wd": 1}),
        Cycle(PERIOD_NS, {"enable0": 1, "sel_wwl0": 0, "sel_wwl1_7": 0}),
        Cycle(PERIOD_NS, {"sel_rwl0_0": 1}, label="stage_read"),
        Cycle(PERIOD_NS, {"sel_rwl0_0": 0}),
    ]
    return Program(signals, cycles)


PROGRAMS = {
    "pattern": pattern,
    "checkerboard": checkerboard,
    "power": power,
    "leakage": leakage,
    "read_access": read_access,
    "wake": wake,
    "droop": droop,
    "stages": stages,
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
