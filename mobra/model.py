import argparse
import json
import math
import os
import sys
from pathlib import Path

from mobra.spicerun import ROOT, RunError, run

# BLOCK RUNS
SUPPLIES = (1.62, 1.98)
TEMPERATURES = (-40.0, 125.0)
STAGE_DECK = ROOT / "bench/model/stages.sp"
CURRENT_DECK = ROOT / "bench/model/currents.sp"
ACCESS_DECK = ROOT / "bench/read_access.sp"

STAGES = ("clock", "word_line", "bit_line", "merge", "output")
COLUMN_CURRENTS = ("stack_ua", "keep_a_ua", "keep_ab_ua", "hold_a_us", "hold_ab_us", "line_leak_na",
                   "on_n15_ua", "on_phvt15_ua", "on_plvt35_ua")

# RECORDS GRID
RECORD_SUPPLIES = (1.62, 1.8, 1.98)
RECORD_TEMPERATURES = (-40.0, 0.0, 27.0, 85.0, 125.0)

# EVALUATE PHASES
ROBUST_EVALUATE_NS = 20.0  # the droop bench's robust high phase
FAST_EVALUATE_NS = 3.3     # high phase at 150 MHz
UNSELECTED = 7             # stacks that leak into a line read as 0
ENTRIES_PER_LINE = 8
LINES = 64
CAPTURE_SETUP_NS = 0.1     # dfxtp_1 setup on rd, about 0.1 ns in the kit's Liberty at ss

# OFF DEVICES IN PARK
# Each device that is off with the full supply across it while parked, for one instance of its block:
# (block, instances, model, W um, L um, devices). Where the state depends on stored data, each side
# counts half. A series stack counts as its widest device, so the stacking effect is left out and the
# figure errs high. The kit's models are binned by width, so each size has its own off current.
PARKED = (
    ("cell", 256, "pfet_01v8_hvt", 0.42, 1.0, 1),    # pull-up on the 0 side
    ("cell", 256, "nfet_01v8", 0.42, 0.15, 2),       # pull-down and write access on the 1 side
    ("head", 64, "pfet_01v8", 1.0, 0.5, 1),          # precharge, line held low by sleep
    ("head", 64, "pfet_01v8", 0.42, 1.0, 2),         # keeper legs A and B
    ("word_driver", 48, "pfet_01v8_hvt", 3.0, 0.15, 1),
    ("word_driver", 48, "nfet_01v8", 1.26, 0.15, 1),  # final NAND3 stack
    ("predecoder", 3, "nfet_01v8", 0.84, 0.15, 4),   # enabled NAND3 stacks
    ("predecoder", 3, "pfet_01v8_hvt", 1.0, 0.15, 7),  # pull-ups of the low outputs
    ("predecoder", 3, "nfet_01v8", 0.65, 0.15, 4),
    ("predecoder", 3, "pfet_01v8_hvt", 0.42, 0.15, 2),
    ("merge", 32, "nfet_01v8", 1.0, 0.15, 1),        # set stack, enable low
    ("merge", 32, "nfet_01v8", 0.65, 0.15, 1),       # NAND stack, lines low
    ("merge", 32, "pfet_01v8_hvt", 1.5, 0.15, 1),    # half of the reset device and the driver's pull-up
    ("merge", 32, "nfet_01v8", 0.84, 0.15, 0.5),
    ("merge", 32, "pfet_01v8_hvt", 0.42, 0.15, 0.5),
    ("merge", 32, "nfet_01v8", 0.42, 0.15, 0.5),
    ("merge", 32, "pfet_01v8_hvt", 0.42, 1.0, 0.5),
    ("merge", 32, "nfet_01v8", 0.42, 1.0, 0.5),
    ("latch", 31, "pfet_01v8_hvt", 0.84, 0.35, 1),   # parked hold-delay input
    ("latch", 31, "nfet_01v8", 0.42, 0.35, 1),
    ("latch", 31, "pfet_01v8_hvt", 0.84, 0.15, 0.5),  # input stack
    ("latch", 31, "pfet_01v8_hvt", 1.0, 0.15, 1),    # q and q_b inverters
    ("latch", 31, "nfet_01v8", 0.65, 0.15, 1),
    ("latch", 31, "pfet_01v8_hvt", 0.42, 0.15, 0.5),  # feedback stack
    ("latch", 31, "nfet_01v8", 0.42, 0.15, 1),
    ("write_driver", 16, "pfet_01v8_hvt", 2.0, 0.15, 2),  # tristate pull-ups against the clamped lines
    ("write_driver", 16, "nfet_01v8", 0.42, 0.15, 1.5),
    ("write_driver", 16, "pfet_01v8_hvt", 0.42, 0.15, 0.5),
    ("clock", 1, "pfet_01v8_hvt", 2.0, 0.15, 39.75),  # half of every stage's width
    ("clock", 1, "nfet_01v8", 1.0, 0.15, 42.7),
)

# PRECHARGED IDLE
# The heads' PMOS see no voltage, each line leaks through its eight stacks and its sleep device, and the merge
# NAND's low-threshold pull-ups are off with the full supply across.
IDLE_EXCLUDED = ("head",)
IDLE_ADDED = (
    ("merge", 32, "pfet_01v8_lvt", 1.0, 0.35, 2),
)


def device_key(model: str, width: float, length: float) -> str:
    return f"{model.split('_01v8')[0][0]}{model.split('_01v8')[1].lstrip('_')}_w{width:g}_l{length:g}".replace(".", "p")


def off_devices() -> dict[str, tuple[str, float, float]]:
    return {device_key(m, w, l): (m, w, l) for _, _, m, w, l, _ in PARKED + IDLE_ADDED}


def off_device_lines(at_ns: float) -> list[str]:
    """One device of each parked size, gate at source and the full supply across, with its measure in nA."""
    lines = ["* OFF CURRENT OF EACH PARKED SIZE"]
    for key, (model, width, length) in sorted(off_devices().items()):
        geometry = f"w={width:g} l={length:g} ad={width * 0.29:.4g} as={width * 0.29:.4g} pd={2 * width + 0.58:.4g} ps={2 * width + 0.58:.4g}"
        if model.startswith("n"):
            lines += [f"Vm_{key} vdd d_{key} 0", f"X{key} d_{key} 0 0 0 sky130_fd_pr__{model} {geometry}"]
        else:
            lines += [f"Vm_{key} d_{key} 0 0", f"X{key} d_{key} vdd vdd vdd sky130_fd_pr__{model} {geometry}"]
        lines += [f".meas tran i_{key} find i(Vm_{key}) at={at_ns:g}n", f".meas tran off_{key}_na param='i_{key}*1e9'"]
    return lines


# EQUATIONS

def gate_resistance(vdd: float, on_n: float, on_p: float) -> float:
    """R = (V/2) (1/I_n + 1/I_p), the mean of pull-down and pull-up resistance of one micron (ohm um)."""
    return vdd / 2 * (1 / on_n + 1 / on_p)


def gate_delay(capacitance: float, resistance: float) -> float:
    """t = C R, with C the stage's load per micron of drive (F/um)."""
    return capacitance * resistance


def bit_line_delay(capacitance: float, vdd: float, stack: float, keeper: float) -> float:
    """t = C (V/2) / (I_stack - I_keeper): the line falls to half supply on the read stack's current less the keeper's.

    A keeper that matches the stack never lets the line fall, and the delay is infinite.
    """
    if stack <= keeper:
        return math.inf
    return capacitance * vdd / 2 / (stack - keeper)


def merge_delay(capacitance: float, vdd: float, on_p: float) -> float:
    """t = C V / I_p, the merge NAND's low-threshold pull-up charging its output."""
    return capacitance * vdd / on_p


def droop(leakage: float, conductance: float, capacitance: float, evaluate: float) -> float:
    """dV = (I/G) (1 - exp(-t G / C)): leakage into the line against the keeper's conductance, after t."""
    if conductance <= 0:
        return leakage * evaluate / capacitance
    return leakage / conductance * (1 - math.exp(-evaluate * conductance / capacitance))


def leakage_current(devices, off_per_um: dict[str, float]) -> float:
    """I = sum of W x I_off over the devices that are off, I_off per micron of that size."""
    return sum(instances * count * width * off_per_um[device_key(model, width, length)]
               for _, instances, model, width, length, count in devices)


# DEVICE CURRENTS IN SI UNITS

def amps(currents: dict[str, float]) -> dict[str, float]:
    """The block run's figures (uA, nA, uS) in A and S."""
    required = [*COLUMN_CURRENTS, *(f"off_{key}_na" for key in off_devices())]
    missing = [name for name in required if name not in currents]
    if missing:
        raise ValueError(f"block currents lack {', '.join(missing)}")
    si = {
        "stack": currents["stack_ua"] * 1e-6,
        "keep_a": currents["keep_a_ua"] * 1e-6,
        "keep_ab": currents["keep_ab_ua"] * 1e-6,
        "hold_a": currents["hold_a_us"] * 1e-6,
        "hold_ab": currents["hold_ab_us"] * 1e-6,
        "line_leak": currents["line_leak_na"] * 1e-9,
        "on_n": currents["on_n15_ua"] * 1e-6,
        "on_p": currents["on_phvt15_ua"] * 1e-6,
        "on_plvt": currents["on_plvt35_ua"] * 1e-6,
    }
    si["off"] = {key: currents[f"off_{key}_na"] * 1e-9 / width for key, (_, width, _) in off_devices().items()}
    for name in ("stack", "on_n", "on_p", "on_plvt"):
        if si[name] <= 0:
            raise ValueError(f"block current {name} is {si[name]:g} A, not positive")
    return si


# STAGES AGAINST CURRENTS

def stage_terms(stage: str, vdd: float, si: dict, keeper: float = None) -> tuple[float, float]:
    """The two terms of a stage's delay per unit of fitted capacitance, in s/F.

    clock, word line, output: t = C1 V/I_n + C2 V/I_p, the pull-down and pull-up halves of a static chain.
    bit line: t = C1 (V/2)/(I_stack - I_keeper) + C2 V/I_p, the line's fall and its overlap with the
    word line's pull-up.
    merge: t = C1 V/I_p,lvt + C2 V/I_n, the NAND's pull-up and the latch's set stack.
    """
    keeper = si["keep_a"] if keeper is None else keeper
    if stage in ("clock", "word_line", "output"):
        return vdd / si["on_n"], vdd / si["on_p"]
    if stage == "bit_line":
        return bit_line_delay(1.0, vdd, si["stack"], keeper), vdd / si["on_p"]
    if stage == "merge":
        return merge_delay(1.0, vdd, si["on_plvt"]), vdd / si["on_n"]
    raise ValueError(f"unknown stage {stage}")


def fit_scale(measured, basis) -> float:
    """c that minimises sum ((m - c b) / m)^2: c = sum(b/m) / sum((b/m)^2)."""
    pairs = list(zip(measured, basis))
    if not pairs or any(m <= 0 or not math.isfinite(m) for m, _ in pairs):
        raise ValueError("stage delays must be positive and finite")
    ratios = [b / m for m, b in pairs]
    return sum(ratios) / sum(r * r for r in ratios)


def fit_pair(measured, terms) -> tuple[float, float]:
    """(c1, c2) >= 0 that minimise sum ((m - c1 b1 - c2 b2) / m)^2, from the 2 x 2 normal equations.

    Where the best pair has a negative member, the other term is fitted alone.
    """
    if len(measured) != len(terms) or len(measured) < 2:
        raise ValueError("the fit needs a pair of terms for each of at least two delays")
    if any(m <= 0 or not math.isfinite(m) for m in measured):
        raise ValueError("stage delays must be positive and finite")
    rows = [(b1 / m, b2 / m) for m, (b1, b2) in zip(measured, terms)]
    s11 = sum(r1 * r1 for r1, _ in rows)
    s12 = sum(r1 * r2 for r1, r2 in rows)
    s22 = sum(r2 * r2 for _, r2 in rows)
    t1 = sum(r1 for r1, _ in rows)
    t2 = sum(r2 for _, r2 in rows)
    determinant = s11 * s22 - s12 * s12
    if determinant > 1e-12 * s11 * s22:
        c1 = (t1 * s22 - t2 * s12) / determinant
        c2 = (t2 * s11 - t1 * s12) / determinant
        if c1 >= 0 and c2 >= 0:
            return c1, c2
    alone = [fit_scale(measured, [b1 for b1, _ in terms]), fit_scale(measured, [b2 for _, b2 in terms])]
    errors = [sum((1 - c * b[k] / m) ** 2 for m, b in zip(measured, terms)) for k, c in enumerate(alone)]
    return (alone[0], 0.0) if errors[0] <= errors[1] else (0.0, alone[1])


def stage_delay(stage: str, pair: tuple[float, float], vdd: float, si: dict, keeper: float = None) -> float:
    b1, b2 = stage_terms(stage, vdd, si, keeper)
    return pair[0] * b1 + pair[1] * b2


def fit(points: list[dict]) -> dict[str, tuple[float, float]]:
    """The capacitance pair of each stage, fitted over the block runs' operating points.

    Each point holds vdd, its block currents and its measured fast-mode stage delays in ps.
    """
    if len(points) < 2:
        raise ValueError("the fit needs at least two operating points")
    capacitance = {}
    for stage in STAGES:
        measured = [point["stages"][f"stage_{stage}_ps"] * 1e-12 for point in points]
        terms = [stage_terms(stage, point["vdd"], amps(point["currents"])) for point in points]
        capacitance[stage] = fit_pair(measured, terms)
    return capacitance


def fit_residuals(points: list[dict], capacitance: dict) -> dict[str, float]:
    """Largest relative error of each fitted stage over the points, in percent."""
    worst = {}
    for stage in STAGES:
        errors = []
        for point in points:
            measured = point["stages"][f"stage_{stage}_ps"] * 1e-12
            model = stage_delay(stage, capacitance[stage], point["vdd"], amps(point["currents"]))
            errors.append(abs(model - measured) / measured * 100)
        worst[stage] = max(errors)
    return worst


# PREDICTIONS

def read_access(capacitance: dict, vdd: float, currents: dict[str, float], mode: str) -> dict[str, float]:
    """Stage delays and their sum in seconds; robust mode adds keeper leg B against the read stack."""
    si = amps(currents)
    keeper = {"fast": si["keep_a"], "robust": si["keep_ab"]}[mode]
    stages = {stage: stage_delay(stage, capacitance[stage], vdd, si, keeper) for stage in STAGES}
    stages["total"] = sum(stages.values())
    return stages


def line_droop(capacitance: dict[str, float], currents: dict[str, float], mode: str) -> float:
    """Droop in volts of a line read as 0, its seven unselected stacks holding 1."""
    si = amps(currents)
    leak = si["line_leak"] * UNSELECTED / ENTRIES_PER_LINE
    conductance = {"fast": si["hold_a"], "robust": si["hold_ab"]}[mode]
    evaluate = {"fast": FAST_EVALUATE_NS, "robust": ROBUST_EVALUATE_NS}[mode] * 1e-9
    return droop(leak, conductance, line_capacitance(capacitance), evaluate)


def line_capacitance(capacitance: dict) -> float:
    """The local bit line's capacitance, the fitted weight of the line's own term: t = C (V/2) / I."""
    return capacitance["bit_line"][0]


def parked_leakage(currents: dict[str, float]) -> float:
    return leakage_current(PARKED, amps(currents)["off"])


def idle_leakage(currents: dict[str, float]) -> float:
    """Precharged idle with every cell holding 1, the worst data for the read stacks."""
    si = amps(currents)
    kept = [entry for entry in PARKED if entry[0] not in IDLE_EXCLUDED] + list(IDLE_ADDED)
    return leakage_current(kept, si["off"]) + LINES * si["line_leak"]


def highest_clock(access: dict[str, float]) -> float:
    """f = 1 / max(2 t_set, t_access + t_setup) in Hz: the line must evaluate and set the latch within the high
    phase, and rd must reach the capturing flip-flop one setup time ahead of the next edge. Precharge is not
    modelled."""
    evaluate = access["clock"] + access["word_line"] + access["bit_line"] + access["merge"]
    return 1 / max(2 * evaluate, access["total"] + CAPTURE_SETUP_NS * 1e-9)


def worst_error(model: dict[str, float], transistors: dict[str, float]) -> float:
    """Largest relative error of the model over the modes, in percent."""
    if set(model) != set(transistors) or not model:
        raise ValueError("model and transistor figures name different modes")
    return max(abs(model[mode] - transistors[mode]) / transistors[mode] * 100 for mode in model)


# BENCH

def environment() -> dict:
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_CORNER")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise RunError(f"not run by signoff: {', '.join(missing)} unset")
    return {name: os.environ[name] for name in names}


def block_point(header: str, netlist: Path, folder: Path, vdd: float, temp: float, stages=True) -> dict:
    tag = f"v{vdd:g}_t{temp:g}"
    point = {"vdd": vdd, "temp": temp}
    required = [*COLUMN_CURRENTS, *(f"off_{key}_na" for key in off_devices())]
    point["currents"] = run(CURRENT_DECK, header, netlist, vdd, temp, folder / f"currents_{tag}", required,
                            off_device_lines(9.9))
    amps(point["currents"])
    if stages:
        required = [f"stage_{stage}_ps" for stage in STAGES]
        point["stages"] = run(STAGE_DECK, header, netlist, vdd, temp, folder / f"stages_{tag}", required)
    return point


def bench(records_temps=None, records_supplies=None) -> int:
    env = environment()
    folder = Path(env["SIGNOFF_DIR"])
    header = Path(env["SIGNOFF_HEADER"]).read_text()
    netlist = Path(env["SIGNOFF_NETLIST"])
    vdd, temp = float(env["SIGNOFF_VDD"]), float(env["SIGNOFF_TEMP"])

    # block runs at two supplies and two temperatures, and the block currents at the corner
    points = [block_point(header, netlist, folder, v, t) for v in SUPPLIES for t in TEMPERATURES]
    capacitance = fit(points)
    at_corner = next((p for p in points if p["vdd"] == vdd and p["temp"] == temp), None)
    if at_corner is None:
        at_corner = block_point(header, netlist, folder, vdd, temp, stages=False)

    # model at the corner
    access = {mode: read_access(capacitance, vdd, at_corner["currents"], mode) for mode in ("fast", "robust")}
    droop_v = {mode: line_droop(capacitance, at_corner["currents"], mode) for mode in ("fast", "robust")}
    parked = parked_leakage(at_corner["currents"])
    idle = idle_leakage(at_corner["currents"])

    # transistors: the critical slice's read access at the corner
    slice_figures = run(ACCESS_DECK, header, netlist, vdd, temp, folder / "read_access",
                        ("t_access_fast_ns", "t_access_robust_ns"))
    transistors = {"fast": slice_figures["t_access_fast_ns"], "robust": slice_figures["t_access_robust_ns"]}
    model_ns = {mode: access[mode]["total"] * 1e9 for mode in access}

    figures = {
        "read_access_error_pct": worst_error(model_ns, transistors),
        "access_fast_ns": model_ns["fast"],
        "access_robust_ns": model_ns["robust"],
        "slice_access_fast_ns": transistors["fast"],
        "slice_access_robust_ns": transistors["robust"],
        "droop_mv": droop_v["robust"] * 1e3,
        "droop_fast_mv": droop_v["fast"] * 1e3,
        "parked_ua": parked * 1e6,
        "idle_ua": idle * 1e6,
        "fmax_fast_mhz": highest_clock(access["fast"]) * 1e-6,
        "fmax_robust_mhz": highest_clock(access["robust"]) * 1e-6,
    }
    for stage, error in fit_residuals(points, capacitance).items():
        figures[f"fit_{stage}_pct"] = error
    for stage in STAGES:
        figures[f"stage_{stage}_ps"] = access["fast"][stage] * 1e12

    record = {"corner": env["SIGNOFF_CORNER"], "vdd": vdd, "temp": temp, "capacitance": capacitance,
              "points": points, "corner_currents": at_corner["currents"], "figures": figures}
    if records_temps:
        record["grid"] = [block_point(header, netlist, folder, v, t, stages=False)
                          for v in records_supplies for t in records_temps]
    (folder / "model.json").write_text(json.dumps(record, indent=1))

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m mobra.model",
                                     description="Model of read access, droop and leakage, fitted from block runs.")
    sub = parser.add_subparsers(dest="command", required=True)
    bench_parser = sub.add_parser("bench", help="block runs, fit and comparison at the corner that signoff sets")
    bench_parser.add_argument("--records", action="store_true",
                              help="also measure block currents on the records grid (supply and temperature); "
                                   "MOBRA_MODEL_RECORDS=1 does the same")
    args = parser.parse_args(argv)
    try:
        if args.records or os.environ.get("MOBRA_MODEL_RECORDS"):
            return bench(RECORD_TEMPERATURES, RECORD_SUPPLIES)
        return bench()
    except (RunError, ValueError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
