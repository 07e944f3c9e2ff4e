import argparse
import bisect
import json
import math
import os
import sys
from dataclasses import dataclass, field

BITS = 16
ALL_BITS = tuple(range(BITS))
HIGH = 0.7  # fractions of vdd
LOW = 0.3


class CheckError(ValueError):
    pass


@dataclass
class ReadResult:
    read: dict
    bits: list  # sampled bit values, None where the level is undecided
    wrong: int
    positions: tuple = ALL_BITS  # the bit of the word that each sampled value stands for

    def text(self) -> str:
        head = f"read port {self.read['port']} entry {self.read['entry']} cycle {self.read['cycle']}: "
        if tuple(self.positions) == ALL_BITS:
            return head + f"expected {self.read['word']:04x} got {word_text(self.bits)}"
        expected = [self.read["word"] >> bit & 1 for bit in self.positions]
        places = ", ".join(str(bit) for bit in reversed(self.positions))
        plural = "s" if len(self.positions) > 1 else ""
        return head + f"expected {bit_text(expected)} got {bit_text(self.bits)} in bit{plural} {places}"


@dataclass
class Results:
    reads: list[ReadResult] = field(default_factory=list)
    groups: dict[str, list[int]] = field(default_factory=dict)  # group -> [ok, bad]
    cases: dict[tuple[str, str], list[int]] = field(default_factory=dict)  # (case, group) -> [ok, bad]

    def figures(self) -> list[tuple[str, int]]:
        figures = []
        for group, (ok, bad) in self.groups.items():
            suffix = f"_{group}" if group else ""
            figures += [(f"bits_ok{suffix}", ok), (f"bits_bad{suffix}", bad)]
        for (case, group), (ok, bad) in self.cases.items():
            suffix = f"_{case}_{group}" if group else f"_{case}"
            figures.append((f"bits_bad{suffix}", bad))
        return figures


def word_text(bits: list) -> str:
    digits = []
    for nibble in range(BITS // 4 - 1, -1, -1):
        chunk = bits[4 * nibble:4 * nibble + 4]
        if None in chunk:
            digits.append("x")
        else:
            digits.append(f"{sum(bit << i for i, bit in enumerate(chunk)):x}")
    return "".join(digits)


def bit_text(levels: list) -> str:
    """Sampled levels, most significant first, x where undecided."""
    return "".join("x" if level is None else str(level) for level in reversed(levels))


# INPUT FILES

def column_name(text: str) -> str:
    name = text.strip().lower()
    if name.startswith("v(") and name.endswith(")"):
        name = name[2:-1]
    return name


def load_json(path):
    try:
        with open(path) as handle:
            return json.load(handle)
    except OSError as error:
        raise CheckError(f"cannot read {path}: {error.strerror}") from None
    except json.JSONDecodeError as error:
        raise CheckError(f"{path}: not valid JSON ({error})") from None


def load_expect(path) -> list[dict]:
    expect = load_json(path)
    reads = expect.get("reads") if isinstance(expect, dict) else None
    if not isinstance(reads, list):
        raise CheckError(f"{path}: no list of reads")
    if not reads:
        raise CheckError(f"{path}: no expected reads")
    for read in reads:
        if not isinstance(read, dict) or read.get("port") not in (0, 1) \
                or not isinstance(read.get("word"), int) or not isinstance(read.get("sample_ns"), (int, float)):
            raise CheckError(f"{path}: malformed read {read!r}")
        read.setdefault("entry", "?")
        read.setdefault("cycle", "?")
        read.setdefault("group", "")
        read.setdefault("case", "")
    return reads


def header_names(path) -> list[str]:
    try:
        with open(path) as handle:
            header = handle.readline().split()
    except OSError as error:
        raise CheckError(f"cannot read {path}: {error.strerror}") from None
    if not header:
        raise CheckError(f"{path}: empty file")
    return [column_name(text) for text in header]


def bit_source(names, port: int, bit: int) -> tuple[str, str]:
    """The column that holds a read bit, and the time key at which to sample it.

    A bit with a capture flip-flop is read from the flop's output after it has settled; a bit whose rd pin
    is loaded by a kit input alone is read from the pin at the capture edge."""
    flop, pin = f"q{port}_{bit}", f"rd{port}_{bit}"
    if flop in names:
        return flop, "sample_ns"
    if pin in names:
        return pin, "capture_ns"
    raise CheckError(f"no column for port {port} bit {bit} (neither {flop} nor {pin})")


def load_data(path, wanted: list[str]) -> tuple[list[float], dict[str, list[float]]]:
    """Time scale in seconds and the wanted columns of an ngspice wrdata file."""
    try:
        handle = open(path)
    except OSError as error:
        raise CheckError(f"cannot read {path}: {error.strerror}") from None

    with handle:
        header = handle.readline().split()
        if not header:
            raise CheckError(f"{path}: empty file")
        names = [column_name(text) for text in header]
        missing = [name for name in wanted if name not in names]
        if missing:
            raise CheckError(f"{path}: no column for {', '.join(missing)}")
        index = {name: names.index(name) for name in wanted}

        times = []
        columns = {name: [] for name in wanted}
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != len(names):
                raise CheckError(f"{path}:{number}: {len(fields)} fields, header has {len(names)}")
            try:
                row = [float(text) for text in fields]
            except ValueError:
                raise CheckError(f"{path}:{number}: garbled row") from None
            if not all(math.isfinite(value) for value in row):
                raise CheckError(f"{path}:{number}: value not finite")
            if times and row[0] < times[-1]:
                raise CheckError(f"{path}:{number}: time goes backwards")
            times.append(row[0])
            for name, column in index.items():
                columns[name].append(row[column])

    if not times:
        raise CheckError(f"{path}: no data rows")
    return times, columns


def interpolate(times: list[float], values: list[float], t: float) -> float:
    i = bisect.bisect_right(times, t)
    if i == len(times):
        return values[-1]
    t0, t1 = times[i - 1], times[i]
    if t1 == t0:
        return values[i]
    return values[i - 1] + (values[i] - values[i - 1]) * (t - t0) / (t1 - t0)


# CHECK

def check(expect_json, data_file, vdd, bits=ALL_BITS) -> Results:
    if vdd is None or not vdd > 0:
        raise CheckError(f"supply {vdd!r} V is not a positive voltage")
    return count(load_expect(expect_json), data_file, vdd, bits, expect_json)


def count(reads, data_file, vdd, bits=ALL_BITS, origin="expected reads") -> Results:
    """Counts the given bits of each read; a bit that the data file lacks is an error."""
    if vdd is None or not vdd > 0:
        raise CheckError(f"supply {vdd!r} V is not a positive voltage")
    bits = tuple(sorted(bits))
    if not bits or not set(bits) <= set(ALL_BITS) or len(set(bits)) != len(bits):
        raise CheckError(f"bits {bits!r} are not distinct bits of a {BITS}-bit word")
    names = header_names(data_file)
    sources = {(port, bit): bit_source(names, port, bit) for port in {read["port"] for read in reads}
               for bit in bits}
    times, columns = load_data(data_file, sorted({column for column, _ in sources.values()}))

    for read in reads:
        for key in {key for (port, _), (_, key) in sources.items() if port == read["port"]}:
            if not isinstance(read.get(key), (int, float)):
                raise CheckError(f"{origin}: read {read!r} has no {key}")
            t = read[key] * 1e-9
            if not times[0] <= t <= times[-1]:
                raise CheckError(f"sample at {read[key]} ns lies outside the data, "
                                 f"{times[0] * 1e9:g} to {times[-1] * 1e9:g} ns")

    results = Results()
    for read in reads:
        levels = []
        wrong = 0
        for bit in bits:
            column, key = sources[(read["port"], bit)]
            v = interpolate(times, columns[column], read[key] * 1e-9)
            level = 1 if v > HIGH * vdd else 0 if v < LOW * vdd else None
            levels.append(level)
            if level != read["word"] >> bit & 1:
                wrong += 1
        results.reads.append(ReadResult(read, levels, wrong, bits))

        # Case reads are counted apart, so that they can never make up for a miss in the main pattern.
        if read["case"]:
            tally = results.cases.setdefault((read["case"], read["group"]), [0, 0])
        else:
            tally = results.groups.setdefault(read["group"], [0, 0])
        tally[0] += len(bits) - wrong
        tally[1] += wrong
    return results


def arguments(argv, module, description, expect):
    """The command line shared by the checks of captured data: (expectation file, data file, supply), or None."""
    parser = argparse.ArgumentParser(prog=f"python3 -m mobra.{module}", description=description)
    parser.add_argument("--expect", required=True, help=expect)
    parser.add_argument("--data", required=True, help="ngspice wrdata file with a q* or rd* column for every bit")
    parser.add_argument("--vdd", type=float, help="supply in volts (default: SIGNOFF_VDD)")
    args = parser.parse_args(argv)
    if args.vdd is not None:
        return args.expect, args.data, args.vdd
    text = os.environ.get("SIGNOFF_VDD")
    if not text:
        print("error: no supply given, use --vdd or set SIGNOFF_VDD", file=sys.stderr)
        return None
    try:
        return args.expect, args.data, float(text)
    except ValueError:
        print(f"error: SIGNOFF_VDD={text!r} is not a number", file=sys.stderr)
        return None


def command(argv, module, description, expect, lines) -> int:
    """Runs a check of captured data: lines(expectation, data, supply) gives what it prints."""
    given = arguments(argv, module, description, expect)
    if given is None:
        return 2
    try:
        printed = lines(*given)
    except CheckError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for line in printed:
        print(line)
    return 0


def report(expect, data, vdd) -> list[str]:
    results = check(expect, data, vdd)
    return [result.text() for result in results.reads] + [f"{name} = {value}" for name, value in results.figures()]


def main(argv=None) -> int:
    return command(argv, "readcheck", "Check captured read data of a simulation against the expected words.",
                   "expected reads, JSON from mobra.programs", report)


if __name__ == "__main__":
    sys.exit(main())
