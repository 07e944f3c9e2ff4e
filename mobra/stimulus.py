import json
import math
import re
from dataclasses import dataclass, field
from pathlib import Path

FIRST_EDGE_NS = 3.0   # settling time before cycle 0, clock low
RAMP_NS = 0.1
LAUNCH_NS = 0.4       # a buffered input moves this long after the clock source's edge, as a flop's Q would
SAMPLE_AT = 0.6       # capture output sampled this far into the capture cycle
ENTRIES = 16
PORTS = (0, 1)
POINTS_PER_LINE = 6
FLOP_CLOCK_PIN_FF = 1.794  # dfxtp_1 CLK, tt Liberty
WORD_BITS = 16
COLUMN_ENTRIES = 8  # entries 0 to 7 sit in a slice's upper column, 8 to 15 in its lower one
# A stored bit as the extracted column names it, in the whole macro and in the critical slice (bit 0 only):
# node q holds the bit.
MACRO_CELL_NODE = "xdut.xslice{bit}.x{column}.xcell{row}_{node}"
SLICE_CELL_NODE = "xdut.xslice.x{column}.xcell{row}_{node}"

NAME_PATTERN = re.compile(r"[a-z][a-z0-9_]*")


@dataclass
class Cycle:
    period_ns: float
    values: dict[str, int] = field(default_factory=dict)
    high_ns: float | None = None
    group: str = ""
    case: str = ""
    label: str = ""
    launch_ns: dict[str, float] = field(default_factory=dict)  # signals that move this long after the edge

    @property
    def high(self) -> float:
        return self.period_ns / 2 if self.high_ns is None else self.high_ns


@dataclass
class Program:
    signals: dict[str, int]  # name -> width in bits
    cycles: list[Cycle] = field(default_factory=list)
    flops: frozenset = frozenset()  # pins launched by dfxtp_1; the others come through buf_1
    clock_pins: int = 0  # flip-flops of the pipeline that are not simulated but load clk
    preload: dict[int, int] = field(default_factory=dict)  # entry -> word held from time 0, set by .ic
    cell_node: str = MACRO_CELL_NODE  # a stored bit's nodes, with {bit} for every bit of a word


# CHECKS AND CARRY-OVER

def resolve(program: Program) -> list[dict[str, int]]:
    """Full signal values of every cycle, after carry-over and range checks."""
    for name, width in program.signals.items():
        if not NAME_PATTERN.fullmatch(name):
            raise ValueError(f"signal name {name!r} is not a lower-case identifier")
        if not isinstance(width, int) or width < 1:
            raise ValueError(f"signal {name} has width {width!r}")
    if isinstance(program.clock_pins, bool) or not isinstance(program.clock_pins, int) or program.clock_pins < 0:
        raise ValueError(f"clock pin count {program.clock_pins!r} is not a count")
    unknown = sorted(set(program.flops) - {pin for _, _, pin in pins(program)})
    if unknown:
        raise ValueError(f"flop-launched pin {', '.join(unknown)} is not a pin of the program")
    if not program.cycles:
        raise ValueError("program has no cycles")
    for entry, word in program.preload.items():
        if isinstance(entry, bool) or not isinstance(entry, int) or not 0 <= entry < ENTRIES:
            raise ValueError(f"preloaded entry {entry!r} is not an entry")
        if isinstance(word, bool) or not isinstance(word, int) or not 0 <= word < 1 << WORD_BITS:
            raise ValueError(f"preloaded word {word!r} of entry {entry} does not fit {WORD_BITS} bits")

    labels = set()
    current: dict[str, int] = {}
    resolved = []
    for k, cycle in enumerate(program.cycles):
        if not cycle.period_ns > 2 * RAMP_NS:
            raise ValueError(f"cycle {k}: period {cycle.period_ns} ns is too short")
        if not RAMP_NS <= cycle.high <= cycle.period_ns - RAMP_NS:
            raise ValueError(f"cycle {k}: high time {cycle.high} ns does not fit the period")
        if cycle.label:
            if not NAME_PATTERN.fullmatch(cycle.label):
                raise ValueError(f"cycle {k}: label {cycle.label!r} is not a lower-case identifier")
            if cycle.label in labels:
                raise ValueError(f"cycle {k}: label {cycle.label} used twice")
            labels.add(cycle.label)

        for name, value in cycle.values.items():
            if name not in program.signals:
                raise ValueError(f"cycle {k}: unknown signal {name}")
            if isinstance(value, bool) or not isinstance(value, int):
                raise ValueError(f"cycle {k}: {name} = {value!r} is not an integer")
            if not 0 <= value < 1 << program.signals[name]:
                raise ValueError(f"cycle {k}: {name} = {value} does not fit {program.signals[name]} bits")

        # launch times
        for name, delay in cycle.launch_ns.items():
            if name not in program.signals:
                raise ValueError(f"cycle {k}: launch time of unknown signal {name}")
            if isinstance(delay, bool) or not isinstance(delay, (int, float)):
                raise ValueError(f"cycle {k}: launch of {name} at {delay!r} is not a time")
            if not RAMP_NS <= delay <= cycle.period_ns - RAMP_NS:
                raise ValueError(f"cycle {k}: launch of {name} at {delay} ns does not fit the period")
            if any(pin in program.flops for signal, _, pin in pins(program) if signal == name):
                raise ValueError(f"cycle {k}: {name} comes from a flop and has no launch time of its own")
            if name not in current or current[name] == cycle.values.get(name, current[name]):
                raise ValueError(f"cycle {k}: {name} has a launch time but does not move")

        current.update(cycle.values)

        missing = [name for name in program.signals if name not in current]
        if missing:
            raise ValueError(f"cycle {k}: no initial value for {', '.join(missing)}")
        resolved.append(dict(current))
    return resolved


# TIMES

def edge_times(program: Program) -> list[float]:
    """Rising edge of every cycle, then the end of the last cycle, in ns."""
    periods = [cycle.period_ns for cycle in program.cycles]
    return [round(FIRST_EDGE_NS + math.fsum(periods[:k]), 9) for k in range(len(periods) + 1)]


def format_ns(t: float) -> str:
    text = f"{t:.6f}".rstrip("0").rstrip(".")
    return "0" if text == "0" else text + "n"


def labels(program: Program) -> dict[str, float]:
    edges = edge_times(program)
    return {cycle.label: edges[k] for k, cycle in enumerate(program.cycles) if cycle.label}


# BEHAVIOURAL MODEL

def expected_reads(program: Program) -> list[dict]:
    resolved = resolve(program)
    edges = edge_times(program)
    memory: list[int | None] = [program.preload.get(entry) for entry in range(ENTRIES)]
    reads = []

    for k, values in enumerate(resolved):
        if values.get("we", 0):
            memory[values["wa"]] = values["wd"]

        for port in PORTS:
            if not values.get(f"re{port}", 0):
                continue
            entry = values.get(f"ra{port}")
            if entry is None:
                raise ValueError(f"cycle {k}: read port {port} enabled without an address signal")
            if memory[entry] is None:
                raise ValueError(f"cycle {k}: port {port} reads entry {entry}, which was never written")
            capture = k + 2
            if capture >= len(program.cycles):
                raise ValueError(f"cycle {k}: read on port {port} has no capture edge in the program")
            reads.append({
                "port": port,
                "entry": entry,
                "word": memory[entry],
                "cycle": k,
                "group": program.cycles[k].group,
                "case": program.cycles[k].case,
                "sample_ns": round(edges[capture] + SAMPLE_AT * program.cycles[capture].period_ns, 9),
                "capture_ns": edges[capture],
            })
    return reads


# WAVEFORMS

def clock_points(program: Program, edges: list[float]) -> list[tuple[float, str]]:
    half = RAMP_NS / 2
    points = [(0.0, "0")]
    for k, cycle in enumerate(program.cycles):
        rise, fall = edges[k], edges[k] + cycle.high
        points += [(rise - half, "0"), (rise + half, "{vdd}"), (fall - half, "{vdd}"), (fall + half, "0")]
    points.append((edges[-1], "0"))
    return points


def data_points(program: Program, edges: list[float], resolved: list[dict[str, int]],
                name: str, bit: int, pin: str) -> list[tuple[float, str]]:
    half = RAMP_NS / 2
    level = ["0", "{vdd}"]
    previous = resolved[0][name] >> bit & 1
    points = [(0.0, level[previous])]
    for k in range(1, len(resolved)):
        value = resolved[k][name] >> bit & 1
        if value == previous:
            continue
        # A flop's D moves on the falling edge before the one that launches it, so that its PWL corners
        # fall on the clock's own and add no breakpoints.
        if pin in program.flops:
            change = edges[k - 1] + program.cycles[k - 1].high
        else:
            change = edges[k] + program.cycles[k].launch_ns.get(name, LAUNCH_NS)
        points += [(change - half, level[previous]), (change + half, level[value])]
        previous = value
    points.append((edges[-1], level[previous]))
    return points


def pwl_source(source: str, node: str, points: list[tuple[float, str]]) -> list[str]:
    # A clock held high to within one ramp of the next edge gives a repeated
    # time point; drop it, since ngspice wants the PWL times to increase.
    kept = []
    for t, level in points:
        t = round(t, 6)
        if kept and t == kept[-1][0]:
            if level != kept[-1][1]:
                raise ValueError(f"{source}: step at {t} ns")
            continue
        kept.append((t, level))

    pairs = [f"{format_ns(t)} {level}" for t, level in kept]
    chunks = [" ".join(pairs[i:i + POINTS_PER_LINE]) for i in range(0, len(pairs), POINTS_PER_LINE)]
    lines = [f"{source} {node} 0 PWL({chunks[0]}"]
    lines += [f"+ {chunk}" for chunk in chunks[1:]]
    lines[-1] += ")"
    return lines


def pins(program: Program):
    for name, width in program.signals.items():
        if width == 1:
            yield name, 0, name
        else:
            for bit in range(width):
                yield name, bit, f"{name}_{bit}"


def driver(program: Program, pin: str) -> list[str]:
    """The source impedance and kit cell between a stimulus source and its pin."""
    lines = [f"Rsource_{pin} d_{pin} din_{pin} 200"]
    if pin in program.flops:
        lines.append(f"Xlaunch_{pin} clk din_{pin} 0 0 vdd vdd {pin} sky130_fd_sc_hd__dfxtp_1")
    else:
        lines.append(f"Xdrive_{pin} din_{pin} 0 0 vdd vdd {pin} sky130_fd_sc_hd__buf_1")
    return lines


def preload_lines(program: Program) -> list[str]:
    """Initial conditions that hold each preloaded word in its cells at time 0.

    Only q is set, and each cell's own inverter sets qb. With qb set as well, the operating point of the
    leakage deck at ff_hot fell back on gmin stepping and took 147 s against 43 s.
    """
    lines = []
    bits = range(WORD_BITS) if "{bit}" in program.cell_node else range(1)
    for entry, word in sorted(program.preload.items()):
        column = "upper" if entry < COLUMN_ENTRIES else "lower"
        row = entry % COLUMN_ENTRIES
        nodes = [(program.cell_node.format(bit=bit, column=column, row=row, node="q"), word >> bit & 1)
                 for bit in bits]
        lines.append(".ic " + " ".join(f"v({node})={['0', '{vdd}'][value]}" for node, value in nodes))
    return lines


# OUTPUT

def render(program: Program, name: str) -> str:
    resolved = resolve(program)
    edges = edge_times(program)
    lines = [f"* generated by python3 -m mobra.programs {name} (mobra/programs.py, mobra/stimulus.py), do not edit", ""]

    lines.append("* TIMES")
    lines.append(f".param t_stop={format_ns(edges[-1])}")
    for k, cycle in enumerate(program.cycles):
        if cycle.label:
            lines.append(f".param t_{cycle.label}={format_ns(edges[k])}")
            lines.append(f".param t_{cycle.label}_end={format_ns(edges[k + 1])}")

    lines += ["", "* CLOCK"]
    lines += pwl_source("Vclk", "clk_src", clock_points(program, edges))

    lines += ["", "* INPUTS"]
    for signal, bit, pin in pins(program):
        lines += pwl_source(f"Vd_{pin}", f"d_{pin}", data_points(program, edges, resolved, signal, bit, pin))

    lines += ["", "* DRIVERS"]
    for _, _, pin in pins(program):
        lines += driver(program, pin)

    if program.preload:
        lines += ["", "* CONTENTS AT TIME 0"]
        lines += preload_lines(program)

    if program.clock_pins:
        lines += ["", "* CLOCK PINS OF THE FLIP-FLOPS THAT BUF_1 STANDS IN FOR"]
        lines.append(f"Cflop_pins clk 0 {program.clock_pins * FLOP_CLOCK_PIN_FF:.3f}f")
    return "\n".join(lines) + "\n"


def write(program: Program, name: str, folder) -> tuple[Path, Path]:
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    netlist = render(program, name)
    expect = {
        "reads": expected_reads(program),
        "t_stop_ns": edge_times(program)[-1],
        "labels": labels(program),
        "edges_ns": edge_times(program),
    }
    include_path = folder / f"{name}.inc"
    expect_path = folder / f"{name}.json"
    include_path.write_text(netlist)
    expect_path.write_text(json.dumps(expect, indent=1) + "\n")
    return include_path, expect_path
