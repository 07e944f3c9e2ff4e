import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from mobra.readcheck import CheckError

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "scripts" / "sequencer_flow" / "config.mk"
DESIGN_PATH = Path("sky130hd") / "mobra_sequencer" / "base"  # platform, design and flow variant
CORNERS = ("slow", "fast")
SIDES = ("max", "min")  # setup, hold
THREADS = 2
FLOW_FOLDERS = ("logs", "objects", "reports", "results")

NUMBER = r"[-+]?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"
SLACK_LINE = re.compile(rf"worst slack (max|min) ({NUMBER})")
CORNER_LINE = re.compile(r"corner (\S+)")
ROUTER_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")


def read_text(path) -> str:
    try:
        return Path(path).read_text()
    except OSError as error:
        raise CheckError(f"{path}: {error.strerror or error}") from None


# SLACK AT EACH CORNER

def corner_slacks(path, corners=CORNERS) -> dict[str, dict[str, float]]:
    """{corner: {"max": setup slack, "min": hold slack}} in ns, from the report of each corner's slack."""
    found: dict[str, dict[str, float]] = {}
    corner = None
    for number, line in enumerate(read_text(path).splitlines(), 1):
        text = line.strip()
        if not text:
            continue
        where = f"{path}:{number}"
        heading = CORNER_LINE.fullmatch(text)
        if heading:
            corner = heading.group(1)
            if corner in found:
                raise CheckError(f"{where}: corner {corner} given twice")
            found[corner] = {}
            continue
        slack = SLACK_LINE.fullmatch(text)
        if slack is None or corner is None:
            raise CheckError(f"{where}: unreadable line {text!r}")
        side = slack.group(1)
        if side in found[corner]:
            raise CheckError(f"{where}: {side} slack of corner {corner} given twice")
        found[corner][side] = float(slack.group(2))

    for corner in corners:
        if corner not in found:
            raise CheckError(f"{path}: no slack for corner {corner}")
        for side in SIDES:
            if side not in found[corner]:
                raise CheckError(f"{path}: no {side} slack for corner {corner}")
    unknown = sorted(set(found) - set(corners))
    if unknown:
        raise CheckError(f"{path}: corner {', '.join(unknown)} is not one of {', '.join(corners)}")
    return found


def worst_slack(slacks: dict[str, dict[str, float]], side: str) -> float:
    return min(sides[side] for sides in slacks.values())


# ROUTING VIOLATIONS

def route_violations(drc_report, route_log) -> int:
    """Violations listed in the final detailed route's DRC report, checked against the router's own count."""
    listed = sum(1 for line in read_text(drc_report).splitlines() if line.startswith("violation type:"))
    counts = ROUTER_COUNT.findall(read_text(route_log))
    if not counts:
        raise CheckError(f"{route_log}: the detailed router printed no count of violations")
    if int(counts[-1]) != listed:
        raise CheckError(f"{drc_report} lists {listed} violations where the router counted {counts[-1]} "
                         f"in {route_log}")
    return listed


# FIGURES

def figures(work) -> list[tuple[str, str]]:
    reports = Path(work) / "reports" / DESIGN_PATH
    logs = Path(work) / "logs" / DESIGN_PATH
    slacks = corner_slacks(reports / "6_corners.rpt")
    return [
        ("setup_slack_ns", f"{worst_slack(slacks, 'max'):.4f}"),
        ("hold_slack_ns", f"{worst_slack(slacks, 'min'):.4f}"),
        ("route_violations", str(route_violations(reports / "5_route_drc.rpt", logs / "5_2_route.log"))),
    ]


# FLOW

def default_work() -> Path:
    signoff_dir = os.environ.get("SIGNOFF_DIR")
    return Path(signoff_dir) if signoff_dir else ROOT / "build" / "sequencer_flow"


def run_flow(work: Path, flow_home: Path) -> None:
    if not (flow_home / "Makefile").is_file():
        raise CheckError(f"no flow Makefile under {flow_home}")

    # Stale results would let make skip steps, so every run starts from synthesis.
    for folder in FLOW_FOLDERS:
        shutil.rmtree(work / folder, ignore_errors=True)
    work.mkdir(parents=True, exist_ok=True)

    command = ["make", "-C", str(flow_home), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
               f"NUM_CORES={THREADS}", "finish"]
    log = work / "flow.log"
    try:
        with open(log, "w") as out:
            status = subprocess.run(command, stdout=out, stderr=subprocess.STDOUT, cwd=ROOT,
                                    env=dict(os.environ, TMPDIR="/tmp")).returncode
    except OSError as error:
        raise CheckError(f"cannot run the flow: {error}") from None
    if status != 0:
        tail = read_text(log).splitlines()[-20:]
        raise CheckError(f"the flow stopped with status {status} (log {log}):\n" + "\n".join(tail))


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m mobra.sequencer_flow",
                                     description="Run the sequencer through the stock OpenROAD flow on sky130hd "
                                                 "and print its worst slack at both corners and its routing "
                                                 "violations.")
    parser.add_argument("--work", type=Path, default=None,
                        help="the flow's WORK_HOME (default: $SIGNOFF_DIR, else build/sequencer_flow)")
    parser.add_argument("--reports-only", action="store_true",
                        help="read the reports of an earlier run without running the flow")
    given = parser.parse_args(argv)
    work = (given.work or default_work()).resolve()
    flow_home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))

    try:
        if not given.reports_only:
            run_flow(work, flow_home)
        printed = figures(work)
    except CheckError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in printed:
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
