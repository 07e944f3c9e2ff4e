"""Cost of every ngspice run of a signoff run folder, by bench.

Each run folder holds the deck that signoff simulated (run.sp, with the kit's cells in cells.spice) and its
log, whose control block ends with rusage. A run's cost follows its devices times its time points. Every
run is one ngspice thread, and signoff starts no more runs than there are jobs, so a run's elapsed time is
its CPU time.
"""
import argparse
import ast
import operator
import re
import sys
from dataclasses import dataclass
from pathlib import Path

KIT_DEVICE = "sky130_fd_pr__"
CORNER_LINE = re.compile(r"^\* run at ([A-Za-z0-9_]+),")
LOG_FIGURES = {
    "timepoints": re.compile(r"^Transient timepoints\s*=\s*(\d+)\s*$", re.M),
    "elapsed_s": re.compile(r"^Total elapsed time \(seconds\)\s*=\s*([0-9.eE+-]+)\s*$", re.M),
}
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class RunError(ValueError):
    pass


@dataclass
class Run:
    bench: str
    folder: str
    corner: str
    devices: int
    simulated_ns: float
    timepoints: int
    elapsed_s: float


# NETLIST

def logical_lines(text: str) -> list[str]:
    lines = []
    for line in text.splitlines():
        line = line.split("$", 1)[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())
    return lines


def instance_cell(words: list[str]) -> str:
    return [word for word in words[1:] if "=" not in word][-1].lower()


def count_devices(lines: list[str]) -> int:
    """Kit transistors, diodes and resistors under every top-level instance, through every subcircuit."""
    cells: dict[str, list[str]] = {}
    top: list[str] = []
    current = None
    for line in lines:
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            current = words[1].lower()
            cells[current] = []
        elif head == ".ends":
            current = None
        elif head.startswith("x"):
            (cells[current] if current is not None else top).append(instance_cell(words))

    memo: dict[str, int] = {}

    def devices(cell: str, path: tuple) -> int:
        if cell.startswith(KIT_DEVICE):
            return 1
        if cell not in cells:
            raise RunError(f"instance of unknown subcircuit {cell}")
        if cell in path:
            raise RunError(f"subcircuit {cell} instantiates itself")
        if cell not in memo:
            memo[cell] = sum(devices(child, path + (cell,)) for child in cells[cell])
        return memo[cell]

    return sum(devices(cell, ()) for cell in top)


def number(text: str) -> float:
    match = re.fullmatch(r"([0-9.]+(?:[eE][+-]?\d+)?)([fpnum]?)", text.strip().lower())
    if not match:
        raise RunError(f"cannot read the number {text!r}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv}


def evaluate(expression: str, params: dict[str, float]) -> float:
    """An ngspice brace expression of +, -, *, / over parameters and scaled numbers."""
    text = re.sub(r"(?<![A-Za-z_0-9.])([0-9.]+(?:[eE][+-]?\d+)?)([fpnum])(?![A-Za-z_])",
                  lambda m: repr(number(m.group(0))), expression)

    def value(node):
        if isinstance(node, ast.Expression):
            return value(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name):
            if node.id.lower() not in params:
                raise RunError(f"unknown parameter {node.id} in {expression!r}")
            return params[node.id.lower()]
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](value(node.left), value(node.right))
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, ast.USub):
            return -value(node.operand)
        raise RunError(f"cannot evaluate {expression!r}")

    try:
        return value(ast.parse(text, mode="eval"))
    except SyntaxError:
        raise RunError(f"cannot evaluate {expression!r}") from None


PARAM_ASSIGNMENT = re.compile(r"([A-Za-z_][A-Za-z_0-9]*)\s*=\s*(\{[^}]*\}|'[^']*'|\S+)")


def parameters(lines: list[str]) -> dict[str, float]:
    """The deck's .param values that are numbers, or brace expressions over such values.

    A later definition of a name replaces an earlier one. Parameters of other forms play no part in the stop
    time, so they are left out; an expression that needs one fails where it is evaluated.
    """
    texts: dict[str, str] = {}
    for line in lines:
        head, *rest = line.split(None, 1)
        if head.lower() == ".param" and rest:
            rest = rest[0]
            for name, text in PARAM_ASSIGNMENT.findall(rest):
                texts[name.lower()] = text
    values: dict[str, float] = {}
    for name, text in texts.items():
        try:
            values[name] = number(text)
        except RunError:
            pass
    pending = {name: text[1:-1] for name, text in texts.items()
               if name not in values and text.startswith("{") and text.endswith("}")}
    while pending:
        solved = {}
        for name, expression in pending.items():
            try:
                solved[name] = evaluate(expression, values)
            except RunError:
                pass
        if not solved:
            break
        values.update(solved)
        for name in solved:
            del pending[name]
    return values


def stop_time(lines: list[str]) -> float:
    """The transient's stop time in seconds, from the deck's .tran line and its parameters."""
    stop = None
    for line in lines:
        words = line.split()
        if words[0].lower() == ".tran":
            if len(words) < 3:
                raise RunError(f"a .tran line without a stop time: {line}")
            stop = words[2]
    if stop is None:
        raise RunError("no .tran line")
    if stop.startswith("{") and stop.endswith("}"):
        return evaluate(stop[1:-1], parameters(lines))
    return number(stop)


# RUNS

def read_run(folder: Path, bench: str) -> Run:
    deck, cells, log = folder / "run.sp", folder / "cells.spice", folder / "run.log"
    for path in (deck, log):
        if not path.is_file():
            raise RunError(f"{folder}: no {path.name}")
    text = deck.read_text()
    match = CORNER_LINE.match(text)
    if not match:
        raise RunError(f"{deck}: the first line names no corner")
    lines = logical_lines(text)
    if cells.is_file():
        lines += logical_lines(cells.read_text())
    figures = {}
    log_text = log.read_text()
    for name, pattern in LOG_FIGURES.items():
        found = pattern.findall(log_text)
        if not found:
            raise RunError(f"{log}: no rusage line for {name}; does the control block end with rusage?")
        figures[name] = found[-1]
    return Run(bench, folder.name, match.group(1), count_devices(lines), stop_time(lines) * 1e9,
               int(figures["timepoints"]), float(figures["elapsed_s"]))


def read_runs(spec: Path) -> list[Run]:
    if not spec.is_dir():
        raise RunError(f"no folder {spec}")
    runs = [read_run(log.parent, log.parent.parent.name) for log in sorted(spec.glob("*/*/run.log"))]
    if not runs:
        raise RunError(f"{spec}: no runs")
    return runs


def first_at(runs: list[Run], corner: str):
    """The nominal run at a corner (a folder named after the corner alone, else its first), or None."""
    at = [run for run in runs if run.corner == corner]
    named = [run for run in at if run.folder == corner]
    return (named or at or [None])[0]


def table(runs: list[Run]) -> list[str]:
    lines = ["| Bench | Devices | Simulated ns | Time points at tt | Seconds at tt | Seconds at ss | Runs | Sum, minutes |",
             "|---|---|---|---|---|---|---|---|"]
    total = 0.0
    for bench in sorted({run.bench for run in runs}):
        own = [run for run in runs if run.bench == bench]
        tt, ss = first_at(own, "tt"), first_at(own, "ss")
        seconds = sum(run.elapsed_s for run in own)
        total += seconds
        lines.append(f"| {bench} | {max(run.devices for run in own)} | {max(run.simulated_ns for run in own):.0f} | "
                     f"{tt.timepoints if tt else '-'} | {f'{tt.elapsed_s:.0f}' if tt else '-'} | "
                     f"{f'{ss.elapsed_s:.0f}' if ss else '-'} | {len(own)} | {seconds / 60:.1f} |")
    lines.append(f"| all ngspice runs | | | | | | {len(runs)} | {total / 60:.1f} |")
    return lines


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m mobra.runtimes",
                                     description="Devices, time points and seconds of every ngspice run, by bench.")
    parser.add_argument("folder", help="a signoff output folder, such as build/signoff/mobra")
    args = parser.parse_args(argv)
    try:
        runs = read_runs(Path(args.folder) / "spec")
    except (RunError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print("\n".join(table(runs)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
