import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCH_DIR = ROOT / "bench" / "sequencer"
RTL = ROOT / "rtl" / "mobra_sequencer.sv"
NETLIST = ROOT / "build" / "sequencer" / "mobra_sequencer.v"
CELL_MODELS = ("primitives.v", "sky130_fd_sc_hd.v")
# The timing models of the cells feed their flip-flops through specify blocks, which Icarus leaves undriven,
# so the functional models with unit delays are simulated.
CELL_DEFINES = ("-DFUNCTIONAL", "-DUNIT_DELAY=#1")
TIMEOUT_S = 300

BENCH = ("mobra_sequencer_tb", ("mobra_checks_pkg.sv", "mobra_park_model.sv", "mobra_sequencer_tb.sv"),
         ("checks_run", "checks_failed"))
RESET = ("mobra_sequencer_reset_tb", ("mobra_sequencer_reset_tb.sv",), ("outputs_judged", "unknown_after_reset"))

FAILURE_LINES = 5
CANDIDATE = re.compile(r"\s*(\w+)\s*[=:]")


class CheckError(RuntimeError):
    pass


# LOG PARSING

def read_counts(text: str, names) -> dict:
    """Each name's count from a simulation log, which must print every name once, as 'name = N'."""
    counts = {}
    for line in text.splitlines():
        found = CANDIDATE.match(line)
        if not found or found[1] not in names:
            continue
        name = found[1]
        value = re.fullmatch(rf"{name} = (\d+)", line.strip())
        if not value:
            raise CheckError(f"unreadable line for {name}: {line.strip()!r}")
        if name in counts:
            raise CheckError(f"{name} is printed twice")
        counts[name] = int(value[1])
    missing = [name for name in names if name not in counts]
    if missing:
        raise CheckError(f"no line for {', '.join(missing)}")
    return counts


def failure_lines(text: str) -> list[str]:
    return [line for line in text.splitlines() if line.startswith(("FAIL", "UNKNOWN"))][:FAILURE_LINES]


# SIMULATION

def cell_models(pdk_root: Path) -> list[Path]:
    folder = pdk_root / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "verilog"
    return [folder / name for name in CELL_MODELS]


def simulate(label: str, top: str, sources: list[Path], defines, out_dir: Path) -> str:
    """Compiles and runs one bench, and returns its log."""
    for source in sources:
        if not source.is_file():
            raise CheckError(f"{source} is missing")
    image = out_dir / f"{label}.vvp"
    compile_log = out_dir / f"{label}.compile.log"
    sim_log = out_dir / f"{label}.log"
    steps = (
        (["iverilog", "-g2012", *defines, "-s", top, "-o", str(image), *map(str, sources)], compile_log),
        (["vvp", "-n", str(image)], sim_log),
    )
    for argv, log in steps:
        try:
            with open(log, "w") as stream:
                done = subprocess.run(argv, stdout=stream, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL,
                                      timeout=TIMEOUT_S)
        except subprocess.TimeoutExpired:
            raise CheckError(f"{argv[0]} of {label} ran past {TIMEOUT_S} s, see {log}") from None
        if done.returncode != 0:
            raise CheckError(f"{argv[0]} of {label} exited with {done.returncode}, see {log}")
    return sim_log.read_text(errors="replace")


def run_all(netlist: Path, pdk_root: Path, out_dir: Path) -> dict:
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise CheckError(f"{tool} is not on the path")
    for path in (RTL, netlist, *cell_models(pdk_root)):
        if not path.is_file():
            raise CheckError(f"{path} is missing")
    out_dir.mkdir(parents=True, exist_ok=True)
    designs = {
        "rtl": ([RTL], ()),
        "netlist": ([netlist, *cell_models(pdk_root)], CELL_DEFINES),
    }
    totals = {"checks_failed": 0, "checks_run": 0, "unknown_after_reset": 0}
    for design, (design_sources, defines) in designs.items():
        for kind, (top, bench_sources, names) in (("bench", BENCH), ("reset", RESET)):
            label = f"{kind}_{design}"
            log = simulate(label, top, [BENCH_DIR / name for name in bench_sources] + design_sources, defines, out_dir)
            try:
                counts = read_counts(log, names)
            except CheckError as error:
                raise CheckError(f"{label}: {error}, see {out_dir / label}.log") from None
            judged = counts.get("checks_run", counts.get("outputs_judged"))
            if judged == 0:
                raise CheckError(f"{label} judged nothing, see {out_dir / label}.log")
            for name in totals:
                totals[name] += counts.get(name, 0)
            for line in failure_lines(log):
                print(f"{label}: {line}", file=sys.stderr)
    return totals


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m mobra.sequencer_check",
                                     description="Run the sequencer's Icarus bench and reset test on the RTL and "
                                                 "on the synthesised netlist, and print their counts.")
    parser.add_argument("--netlist", type=Path, default=NETLIST, help="synthesised netlist in kit cells")
    parser.add_argument("--out", type=Path, default=None,
                        help="folder for compiled images and logs (default $SIGNOFF_DIR, else build/sequencer/icarus)")
    given = parser.parse_args(argv)

    out_dir = given.out or Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "sequencer" / "icarus")
    pdk_root = Path(os.environ.get("PDK_ROOT") or "/opt/pdk")
    try:
        totals = run_all(given.netlist, pdk_root, out_dir)
    except CheckError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in totals.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
