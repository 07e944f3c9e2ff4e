"""Parked leakage of the macro, split by block and by device type.

In the settled parked state every MOS device takes the power

    P = Id * Vds + (Igidl + Isub) * Vdb - Ibd * Vdb + Igisl * Vsb - Ibs * Vsb
      (Vdb = Vds - Vbs, Vsb = -Vbs; Ibd and Ibs flow from the body, the others into it)

from the circuit: its channel current across its drain-source voltage, its gate-induced drain and
source leakage and substrate current into the body, and its two junction currents. The kit's models
carry no gate tunnelling current (igcmod and igbmod are 0). With every node settled and no current
through the capacitors, these powers add up to VDD * I(VDD), so each device's share of the supply
current is

    I = P / VDD

and the shares sum to the measured current. ngspice gives the voltages from the device's drain and
source terminals, but the channel, GIDL and substrate currents in the model's own frame, which swaps
drain and source when Vds < 0 (an extracted netlist names either end the drain). There

    P = Id * |Vds| + (Igisl - Ibd) * Vdb + (Igidl + Isub - Ibs) * Vsb

An on device in a leakage path has almost no voltage across it, so a path's current is charged to the
off device that sets it, which is what the budget counts.

Two commands:
    probes   walks the macro's subcircuits from the SPICE sources, with each drawn block taken from its
             extracted netlist (--netlist), and writes the control block that prints the currents and
             voltages of every device at the end of the leakage bench's transient
    report   reads that file, and the bench's measure of the supply current over the settled window from
             its log, and prints the split, each figure in uA; it fails when a device or the measure is
             missing, a line does not parse, or the shares do not add up to the supply current

The supply current is the measured average, not the value at the transient's last point: ngspice
shortens the last step to land on the stop time, and the capacitor currents of so short a step are
noise of some microamperes.
"""
import argparse
import math
import os
import re
import sys
from collections import defaultdict
from dataclasses import dataclass
from pathlib import Path

KIT_PREFIX = "sky130_fd_pr__"
PARAMETERS = ("id", "vds", "vbs", "ibd", "ibs", "igidl", "igisl", "isub")
# The blocks of the architecture's block table that the split names, each with the devices under it.
BLOCKS = ("mobra_column", "mobra_merge", "mobra_wdrv", "mobra_decoder", "mobra_latch", "mobra_clkgen")
# The shares must explain the supply current to this fraction: what is left is current through the
# macro's input pins, and what the window's average differs from the last point.
BALANCE = 0.02


class LeakageError(ValueError):
    pass


# SUBCIRCUITS

@dataclass
class Instance:
    name: str  # lower case, as ngspice names it
    cell: str


def subcircuits(paths) -> dict[str, list[Instance]]:
    """Every subcircuit in the files, with its instances in order. A later file's definition of a
    subcircuit replaces an earlier one's, as an extracted netlist replaces the schematic."""
    found: dict[str, list[Instance]] = {}
    current = None
    for path in paths:
        for number, line in enumerate(Path(path).read_text().splitlines(), 1):
            text = line.split("$", 1)[0].strip()
            if not text or text.startswith("*"):
                continue
            if text.startswith("+"):
                raise LeakageError(f"{path}:{number}: continuation lines are not read")
            words = text.split()
            head = words[0].lower()
            if head == ".subckt":
                current = words[1].lower()
                found[current] = []
            elif head == ".ends":
                current = None
            elif head.startswith("x") and current is not None:
                cell = [w for w in words[1:] if "=" not in w][-1].lower()
                found[current].append(Instance(head, cell))
    return found


@dataclass
class Device:
    vector: str  # ngspice's name of the MOS device inside the kit subcircuit
    block: str
    kind: str  # the kit device, such as pfet_01v8_hvt


def devices(cells: dict[str, list[Instance]], top: str, instance: str) -> list[Device]:
    """Every kit device under the top instance, with the block that holds it."""
    if top not in cells:
        raise LeakageError(f"no subcircuit {top}")
    found = []

    def walk(cell, path, block):
        for inst in cells[cell]:
            if inst.cell.startswith(KIT_PREFIX):
                kind = inst.cell[len(KIT_PREFIX):]
                found.append(Device(f"m.{path}.{inst.name}.m{inst.cell}", block or cell, kind))
            elif inst.cell in cells:
                walk(inst.cell, f"{path}.{inst.name}", block or (inst.cell if inst.cell in BLOCKS else None))
            else:
                raise LeakageError(f"{cell}: instance {inst.name} of unknown subcircuit {inst.cell}")

    walk(top, instance, None)
    if not found:
        raise LeakageError(f"no kit devices under {top}")
    return found


def probe_block(found: list[Device], out: str) -> str:
    lines = [
        "* Generated by python3 -m mobra.leakage probes from the SPICE sources; do not edit.",
        "* In batch mode ngspice runs the analysis again after this block wherever the deck has measures,",
        "* so the block ends with quit.",
        ".control",
        "run",
    ]
    for k, device in enumerate(found):
        lines.append("print " + " ".join(f"@{device.vector}[{p}]" for p in PARAMETERS) + (" >> " if k else " > ") + out)
    lines += ["rusage all", "quit", ".endc", ""]
    return "\n".join(lines)


# REPORT

LINE = re.compile(r"^\s*(\S+)\s*=\s*(\S+)\s*$")
VECTOR = re.compile(r"^@(m\.\S+)\[(\w+)\]$")


def read_text(path) -> str:
    try:
        return Path(path).read_text()
    except OSError as error:
        raise LeakageError(f"cannot read {path}: {error.strerror}") from None


def read_measure(path, name: str) -> float:
    """A measure's value from an ngspice log, such as 'parked_current = -1.79e-07 from= ... to= ...'."""
    pattern = re.compile(rf"^{re.escape(name)}\s*=\s*(\S+)", re.IGNORECASE)
    found = [match.group(1) for line in read_text(path).splitlines() if (match := pattern.match(line))]
    if len(found) != 1:
        raise LeakageError(f"{path}: {len(found)} values of {name}, not one")
    try:
        value = float(found[0])
    except ValueError:
        raise LeakageError(f"{path}: {name} = {found[0]!r} is not a number") from None
    if not math.isfinite(value):
        raise LeakageError(f"{path}: {name} = {found[0]!r} is not a finite number")
    return value


def read_values(path) -> dict[str, dict[str, float]]:
    """Each device's parameters from the printed file."""
    text = read_text(path)
    values: dict[str, dict[str, float]] = defaultdict(dict)
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        match = LINE.match(line)
        if not match:
            raise LeakageError(f"{path}:{number}: cannot read {line.strip()!r}")
        name, value = match.groups()
        try:
            number_value = float(value)
        except ValueError:
            raise LeakageError(f"{path}:{number}: {value!r} is not a number") from None
        if not math.isfinite(number_value):
            raise LeakageError(f"{path}:{number}: {value!r} is not a finite number")
        vector = VECTOR.match(name.lower())
        if not vector:
            raise LeakageError(f"{path}:{number}: {name!r} is not a device parameter")
        device, parameter = vector.groups()
        if parameter in values[device]:
            raise LeakageError(f"{path}:{number}: a second value of {name}")
        values[device][parameter] = number_value
    if not values:
        raise LeakageError(f"{path}: no device values")
    return values


def power(p: dict[str, float]) -> float:
    vdb = p["vds"] - p["vbs"]
    vsb = -p["vbs"]
    if p["vds"] < 0:
        return -p["id"] * p["vds"] + (p["igisl"] - p["ibd"]) * vdb + (p["igidl"] + p["isub"] - p["ibs"]) * vsb
    return p["id"] * p["vds"] + (p["igidl"] + p["isub"] - p["ibd"]) * vdb + (p["igisl"] - p["ibs"]) * vsb


def split(found: list[Device], supply_a: float, values: dict[str, dict[str, float]], vdd: float):
    """Shares of the supply current in amperes: (by block, by device type, total of the shares)."""
    if not vdd > 0:
        raise LeakageError(f"supply {vdd!r} V is not a positive voltage")
    by_block: dict[str, float] = defaultdict(float)
    by_kind: dict[str, float] = defaultdict(float)
    for device in found:
        p = values.get(device.vector.lower())
        if p is None:
            raise LeakageError(f"no values for {device.vector}")
        missing = [name for name in PARAMETERS if name not in p]
        if missing:
            raise LeakageError(f"{device.vector}: no {', '.join(missing)}")
        share = power(p) / vdd
        by_block[device.block] += share
        by_kind[device.kind] += share
    extra = set(values) - {d.vector.lower() for d in found}
    if extra:
        raise LeakageError(f"values for {len(extra)} devices that the sources do not hold, such as {min(extra)}")
    total = sum(by_block.values())
    measured = -supply_a  # the source's branch current is negative when it delivers
    if not measured > 0:
        raise LeakageError(f"supply current {supply_a!r} A: the source delivers nothing")
    if abs(total - measured) > BALANCE * measured:
        raise LeakageError(f"the shares add up to {total * 1e6:.4g} uA, the supply gives {measured * 1e6:.4g} uA")
    return dict(by_block), dict(by_kind), total


# COMMAND LINE

def spice_files(folder) -> list[Path]:
    files = sorted(Path(folder).glob("*.sp"))
    if not files:
        raise LeakageError(f"no SPICE sources in {folder}")
    return files


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m mobra.leakage", description=__doc__.split("\n")[0])
    parser.add_argument("command", choices=("probes", "report"))
    parser.add_argument("--spice", default="spice", help="folder of the macro's subcircuits")
    parser.add_argument("--netlist", action="append", default=[],
                        help="a netlist whose subcircuits replace the sources' (the extracted column, or the run's cells)")
    parser.add_argument("--top", default="mobra_top")
    parser.add_argument("--instance", default="xdut", help="the bench's instance of the top")
    parser.add_argument("--out", help="probes: the control block to write")
    parser.add_argument("--file", default="leakage_devices.txt", help="the file that the control block prints to")
    parser.add_argument("--data", help="report: that file, as the bench wrote it")
    parser.add_argument("--log", help="report: the bench's ngspice log")
    parser.add_argument("--current", default="parked_current",
                        help="report: the log's measure of the supply current, in amperes as the source gives it")
    parser.add_argument("--vdd", type=float, help="report: supply in volts (default: SIGNOFF_VDD)")
    args = parser.parse_args(argv)
    try:
        paths = spice_files(args.spice) + [Path(name) for name in args.netlist]
        for path in paths:
            if not path.is_file():
                raise LeakageError(f"no netlist {path}")
        found = devices(subcircuits(paths), args.top.lower(), args.instance.lower())
        if args.command == "probes":
            if not args.out:
                parser.error("probes needs --out")
            os.makedirs(os.path.dirname(args.out) or ".", exist_ok=True)
            Path(args.out).write_text(probe_block(found, args.file))
            print(f"{args.out}: {len(found)} devices")
            return 0
        if not args.data or not args.log:
            parser.error("report needs --data and --log")
        vdd = args.vdd
        if vdd is None:
            text = os.environ.get("SIGNOFF_VDD", "")
            try:
                vdd = float(text)
            except ValueError:
                raise LeakageError(f"no supply given: use --vdd or set SIGNOFF_VDD (it is {text!r})") from None
        supply = read_measure(args.log, args.current)
        values = read_values(args.data)
        by_block, by_kind, total = split(found, supply, values, vdd)
    except LeakageError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"leak_devices = {len(found)}")
    for block in sorted(by_block):
        print(f"block_{block.removeprefix('mobra_')}_ua = {by_block[block] * 1e6:.5g}")
    for kind in sorted(by_kind):
        print(f"type_{kind}_ua = {by_kind[kind] * 1e6:.5g}")
    print(f"leak_shares_ua = {total * 1e6:.5g}")
    print(f"leak_supply_ua = {-supply * 1e6:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
