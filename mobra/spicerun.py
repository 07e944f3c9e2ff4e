import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
INCLUDE = re.compile(r"^\.include\s+(\S+)\s*$", re.IGNORECASE)
SUBCKT = re.compile(r"^\.subckt\s+(\S+)", re.IGNORECASE)
KIT_NAME = re.compile(r"\bsky130_fd_sc_hd__\w+")

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""


class RunError(Exception):
    pass


def subckt_names(text: str) -> set[str]:
    return {match.group(1).lower() for line in text.splitlines() if (match := SUBCKT.match(line.strip()))}


def expand(path: Path, skip: set[str], seen=None) -> list[str]:
    """The deck with its includes inlined, less every file whose subcircuits the netlist already holds."""
    seen = set() if seen is None else seen
    lines = []
    for line in path.read_text().splitlines():
        match = INCLUDE.match(line.strip())
        if not match:
            lines.append(line)
            continue
        target = (path.parent / match.group(1).strip("'\"")).resolve()
        if not target.is_file():
            raise RunError(f"{path}: included file {target} is missing")
        if target in seen:
            continue
        seen.add(target)
        text = target.read_text()
        defined = subckt_names(text)
        if defined and defined <= skip:
            continue
        lines += expand(target, skip, seen)
    return lines


def kit_subckts(names: set[str]) -> list[str]:
    """The kit's standard cells that the deck instantiates, copied from the kit's SPICE library."""
    wanted = {name.lower() for name in names}
    lines, keep = [], False
    for line in KIT_CELLS.read_text().splitlines():
        match = SUBCKT.match(line.strip())
        if match:
            keep = match.group(1).lower() in wanted
            wanted.discard(match.group(1).lower()) if keep else None
        if keep:
            lines.append(line)
        if keep and line.strip().lower().startswith(".ends"):
            keep = False
    if wanted:
        raise RunError(f"kit cells not found: {', '.join(sorted(wanted))}")
    return lines


def header_at(header: str, vdd: float, temp: float) -> list[str]:
    """The corner's header with its supply and temperature replaced."""
    lines = []
    found = set()
    for line in header.splitlines():
        if line.strip().lower().startswith(".temp"):
            line, _ = f".temp {temp:g}", found.add("temp")
        elif re.match(r"^\.param\s+vdd\s*=", line.strip(), re.IGNORECASE):
            line, _ = f".param vdd={vdd:g}", found.add("vdd")
        lines.append(line)
    if found != {"temp", "vdd"}:
        raise RunError("the header has no .temp or no .param vdd line")
    return lines


def assemble(deck: Path, header: str, netlist: Path, vdd: float, temp: float, extra=()) -> str:
    netlist_text = netlist.read_text()
    body = expand(deck.resolve(), subckt_names(netlist_text))
    title, body = body[0], body[1:]
    used = set(KIT_NAME.findall("\n".join(body))) | set(KIT_NAME.findall(netlist_text))
    defined = subckt_names(netlist_text) | subckt_names("\n".join(body))
    kit = kit_subckts({name for name in used if name.lower() not in defined}) if used else []
    return "\n".join([title, *header_at(header, vdd, temp), f".include {netlist}", *kit, *extra, *body, ".end", ""])


def figures(log: str) -> dict[str, float]:
    values = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match:
            values[match.group(1).lower()] = float(match.group(2))
    return values


def run(deck: Path, header: str, netlist: Path, vdd: float, temp: float, folder: Path, required,
        extra=()) -> dict[str, float]:
    """Runs one deck, with extra lines ahead of its body, in its own folder and returns its figures.

    Every name in required must be printed."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "run.sp").write_text(assemble(deck, header, netlist, vdd, temp, extra))
    with open(folder / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    text = (folder / "run.log").read_text(errors="replace")
    if result.returncode != 0:
        raise RunError(f"{folder}: ngspice exited with {result.returncode}")
    trouble = log_errors(text)
    if trouble:
        raise RunError(f"{folder}: {trouble[0]}")
    return require(figures(text), required, folder)


def log_errors(log: str) -> list[str]:
    """Lines of an ngspice log that void the run: an error, a failed measure or a transient that gave up.

    ngspice can print these and still exit with 0."""
    return [line.strip() for line in log.splitlines()
            if line.lstrip().startswith("Error") or "failed!" in line or "Timestep too small" in line]


def require(values: dict[str, float], required, where) -> dict[str, float]:
    missing = [name for name in required if name not in values]
    if missing:
        raise RunError(f"{where}: no value for {', '.join(missing)}")
    return values
