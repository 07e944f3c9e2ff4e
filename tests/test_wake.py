import json

import pytest

from mobra import programs, stimulus
from mobra.wake import CASES, RESET_DONE, RESET_NEW, RESET_OLD, main

VDD = 1.8
PERIOD = 10.0
EDGES = [3.0 + PERIOD * k for k in range(51)]
LABELS = {"before_park": 2, "wake": 10, "cancel_p1": 20, "cancel_p2": 28, "after_reset": 36,
          "same_edge_fast": 38, "same_edge_robust": 42, "zero_among_ones": 46}
NAMES = ["first_good_read_cycles", "first_good_read_cycles_cancel_p1", "first_good_read_cycles_cancel_p2",
         "rd_lost_bits", "reset_bits_bad",
         "bits_bad_same_edge_fast", "bits_bad_same_edge_robust", "bits_bad_zero_among_ones_fast"]
NOMINAL = dict(zip(NAMES, [2, 2, 2, 0, 0, 0, 0, 0]))
STEP = 0.1
PIN_LEAD = 5.0  # an rd pin settles this long before the edge at which its flop would capture it


def levels(word, volts=None):
    values = [VDD if word >> bit & 1 else 0.0 for bit in range(16)]
    for bit, value in (volts or {}).items():
        values[bit] = value
    return values


class Capture:
    """Piecewise-constant capture outputs of both ports, changing at chosen times."""

    def __init__(self, edges=EDGES):
        self.edges = edges
        self.changes = {}

    def hold(self, port, k, word, offset=0.0, volts=None):
        self.changes.setdefault(round(self.edges[k] + offset, 6), {})[port] = levels(word, volts)
        return self

    def both(self, k, word):
        return self.hold(0, k, word).hold(1, k, word)

    def drop(self, port, k):
        del self.changes[round(self.edges[k], 6)][port]
        return self

    def value(self, port, bit, t):
        level = 0.0
        for time in sorted(self.changes):
            if time < t and port in self.changes[time]:
                level = self.changes[time][port][bit]
        return level

    def write(self, path, wrap="v({})", extra=False, bits=range(16), pins=(), pin_lead=PIN_LEAD):
        """Flop outputs q*, or rd pins for the bits in pins, which show each word pin_lead ns early."""
        columns = [(f"rd{port}_{bit}", port, bit, pin_lead) if bit in pins else (f"q{port}_{bit}", port, bit, 0.0)
                   for port in (0, 1) for bit in bits]
        times = {0.0, self.edges[-1] + 1.0}
        for change in self.changes:
            for lead in {lead for *_, lead in columns}:
                times |= {change - lead, change - lead + STEP}
        header = ["time"] + [wrap.format(name) for name, *_ in columns] + (["v(clk)"] if extra else [])
        lines = [" ".join(header)]
        for t in sorted(time for time in times if time >= 0.0):
            fields = [t * 1e-9] + [self.value(port, bit, t + lead) for _, port, bit, lead in columns]
            lines.append(" ".join(f"{value:.9e}" for value in fields + ([VDD] if extra else [])))
        path.write_text("\n".join(lines) + "\n")
        return path


def nominal(edges=EDGES):
    capture = Capture(edges).both(4, 0xA5C3).both(12, 0x5A3C).both(22, 0xA5C3).both(30, 0x5A3C)
    capture.both(33, 0x0000).hold(0, 36, 0x6969).hold(1, 36, 0x0F0F).both(37, 0xFFFF)
    capture.both(40, 0x5A3C).both(41, 0xA5C3).both(44, 0x5A3C).both(45, 0xA5C3).both(48, 0x0000)
    return capture


def write_expect(tmp_path, edges=EDGES, labels=LABELS, drop=()):
    expect = {"reads": [], "t_stop_ns": edges[-1],
              "labels": {name: edges[k] for name, k in labels.items()},
              "edges_ns": edges}
    for key in drop:
        del expect[key]
    path = tmp_path / "wake.json"
    path.write_text(json.dumps(expect))
    return path


def arguments(expect, data, vdd=VDD):
    return ["--expect", str(expect), "--data", str(data)] + ([] if vdd is None else ["--vdd", str(vdd)])


def figures(tmp_path, capsys, capture, edges=EDGES, labels=LABELS, **options):
    data = capture.write(tmp_path / "capture.txt", **options)
    code = main(arguments(write_expect(tmp_path, edges, labels), data))
    out = capsys.readouterr()
    assert code == 0, out.err
    lines = out.out.splitlines()
    found = dict(line.split(" = ") for line in lines)
    assert list(found) == NAMES
    return {name: int(value) for name, value in found.items()}


def failure(capsys, argv):
    code = main(argv)
    out = capsys.readouterr()
    assert code != 0
    assert "first_good_read_cycles =" not in out.out
    assert out.err.startswith("error:")
    return code, out.err


@pytest.mark.parametrize("wrap, extra", [("v({})", False), ("{}", False), ("V({})", True)])
def test_nominal(tmp_path, capsys, wrap, extra):
    assert figures(tmp_path, capsys, nominal(), wrap=wrap, extra=extra) == NOMINAL


def test_output_lines(tmp_path, capsys):
    data = nominal().write(tmp_path / "capture.txt")
    assert main(arguments(write_expect(tmp_path), data)) == 0
    assert capsys.readouterr().out == ("first_good_read_cycles = 2\n"
                                       "first_good_read_cycles_cancel_p1 = 2\n"
                                       "first_good_read_cycles_cancel_p2 = 2\n"
                                       "rd_lost_bits = 0\n"
                                       "reset_bits_bad = 0\n"
                                       "bits_bad_same_edge_fast = 0\n"
                                       "bits_bad_same_edge_robust = 0\n"
                                       "bits_bad_zero_among_ones_fast = 0\n")


def test_supply_from_environment(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    data = nominal().write(tmp_path / "capture.txt")
    assert main(arguments(write_expect(tmp_path), data, vdd=None)) == 0
    assert "first_good_read_cycles = 2\n" in capsys.readouterr().out


@pytest.mark.parametrize("port0, port1, expected", [
    (12, 12, 2),
    (13, 12, 3),
    (12, 13, 3),
    (13, 13, 3),
    (11, 11, 1),
    (14, 12, 4),
])
def test_first_good_after_wake(tmp_path, capsys, port0, port1, expected):
    capture = nominal().drop(0, 12).drop(1, 12).hold(0, port0, 0x5A3C).hold(1, port1, 0x5A3C)
    found = figures(tmp_path, capsys, capture)
    assert found["first_good_read_cycles"] == expected
    assert found["first_good_read_cycles_cancel_p1"] == 2
    assert found["first_good_read_cycles_cancel_p2"] == 2
    if port0 == port1:
        assert found["rd_lost_bits"] == 0


@pytest.mark.parametrize("offset, expected", [(5.5, 2), (6.5, 3)])
def test_sample_at_six_tenths(tmp_path, capsys, offset, expected):
    capture = nominal().drop(0, 12).drop(1, 12).hold(0, 12, 0x5A3C, offset).hold(1, 12, 0x5A3C, offset)
    found = figures(tmp_path, capsys, capture)
    assert found["first_good_read_cycles"] == expected
    assert found["rd_lost_bits"] == 0


@pytest.mark.parametrize("offset, expected", [(11.0, 2), (13.0, 3)])
def test_sample_uses_following_period(tmp_path, capsys, offset, expected):
    edges = EDGES[:13] + [EDGES[12] + 2 * PERIOD + PERIOD * j for j in range(len(EDGES) - 13)]
    capture = nominal(edges).drop(0, 12).drop(1, 12).hold(0, 12, 0x5A3C, offset).hold(1, 12, 0x5A3C, offset)
    assert figures(tmp_path, capsys, capture, edges)["first_good_read_cycles"] == expected


@pytest.mark.parametrize("label, port0, port1, word, expected", [
    ("cancel_p1", 23, 22, 0xA5C3, 3),
    ("cancel_p1", 22, 23, 0xA5C3, 3),
    ("cancel_p2", 31, 30, 0x5A3C, 3),
    ("cancel_p2", 30, 31, 0x5A3C, 3),
    ("cancel_p2", 32, 32, 0x5A3C, 4),
])
def test_first_good_after_cancel(tmp_path, capsys, label, port0, port1, word, expected):
    start = LABELS[label] + 2
    capture = nominal().drop(0, start).drop(1, start).hold(0, port0, word).hold(1, port1, word)
    found = figures(tmp_path, capsys, capture)
    assert found[f"first_good_read_cycles_{label}"] == expected
    assert found["first_good_read_cycles"] == 2


def test_labelled_edge_not_counted(tmp_path, capsys):
    capture = nominal().drop(0, 30).drop(1, 30).both(27, 0x5A3C)
    found = figures(tmp_path, capsys, capture)
    assert found["first_good_read_cycles_cancel_p2"] == 1
    assert found["first_good_read_cycles_cancel_p1"] == 2


def test_cancel_words(tmp_path, capsys):
    capture = nominal().both(22, 0x5A3C).both(24, 0xA5C3).both(30, 0xA5C3).both(31, 0x5A3C)
    found = figures(tmp_path, capsys, capture)
    assert found["first_good_read_cycles_cancel_p1"] == 4
    assert found["first_good_read_cycles_cancel_p2"] == 3


@pytest.mark.parametrize("k, port, bit", [(4, 0, 0), (8, 1, 7), (11, 1, 15), (9, 0, 12)])
def test_single_lost_bit(tmp_path, capsys, k, port, bit):
    capture = nominal().hold(port, k, 0xA5C3 ^ 1 << bit)
    if k + 1 < 12:
        capture.hold(port, k + 1, 0xA5C3)
    found = figures(tmp_path, capsys, capture)
    assert found["rd_lost_bits"] == 1
    assert found["first_good_read_cycles"] == 2


def test_undecided_bit_is_lost(tmp_path, capsys):
    capture = nominal().hold(0, 8, 0xA5C3, volts={3: 0.5 * VDD}).hold(0, 9, 0xA5C3)
    assert figures(tmp_path, capsys, capture)["rd_lost_bits"] == 1


def test_lost_bits_add_up(tmp_path, capsys):
    capture = nominal().hold(0, 5, 0xA5C3 ^ 0x0011).hold(0, 6, 0xA5C3)
    capture.hold(1, 7, 0xA5C3, volts={2: 0.5 * VDD, 9: 0.5 * VDD, 14: 0.5 * VDD}).hold(1, 10, 0xA5C3)
    assert figures(tmp_path, capsys, capture)["rd_lost_bits"] == 2 + 3 * 3


def test_lost_bits_window_follows_late_wake(tmp_path, capsys):
    capture = nominal().drop(0, 12).drop(1, 12).both(13, 0x5A3C).hold(1, 12, 0xA5C3 ^ 0x8000)
    found = figures(tmp_path, capsys, capture)
    assert found["first_good_read_cycles"] == 3
    assert found["rd_lost_bits"] == 1


@pytest.mark.parametrize("port0, port1, bad", [
    (0x6969, 0x0F0F, 0),
    (0x6969, 0xF0F0, 0),
    (0x6969 ^ 0x0040, 0x0F0F, 1),
    (0x6969, 0x0F05, 2),
    (0x6969, 0xF0FA, 2),
    (0x6969, 0x0F00, 4),
    (0x6969, 0x0FF0, 8),
    (0x0F0F, 0x6969, 16),
])
def test_reset_bits(tmp_path, capsys, port0, port1, bad):
    capture = nominal().hold(0, 36, port0).hold(1, 36, port1)
    assert figures(tmp_path, capsys, capture)["reset_bits_bad"] == bad


def test_reset_undecided_bit(tmp_path, capsys):
    capture = nominal().hold(1, 36, 0xF0F0, volts={5: 0.5 * VDD})
    assert figures(tmp_path, capsys, capture)["reset_bits_bad"] == 1


@pytest.mark.parametrize("k", [35, 37])
def test_reset_sampled_at_its_edge(tmp_path, capsys, k):
    capture = nominal().hold(0, 36, 0x0000).hold(1, 36, 0x0000).hold(0, k, 0x6969).hold(1, k, 0x0F0F)
    capture.both(k + 1, 0x0000)
    assert figures(tmp_path, capsys, capture)["reset_bits_bad"] == 8 + 8


# CASES
NOMINAL_WORDS = {40: 0x5A3C, 41: 0xA5C3, 44: 0x5A3C, 45: 0xA5C3, 48: 0x0000}


@pytest.mark.parametrize("port, k, flip, name", [
    (0, 40, 0x0001, "bits_bad_same_edge_fast"),
    (1, 41, 0x8000, "bits_bad_same_edge_fast"),
    (1, 44, 0x0300, "bits_bad_same_edge_robust"),
    (0, 45, 0x0001, "bits_bad_same_edge_robust"),
    (1, 48, 0x0010, "bits_bad_zero_among_ones_fast"),
])
def test_case_bits(tmp_path, capsys, port, k, flip, name):
    found = figures(tmp_path, capsys, nominal().hold(port, k, NOMINAL_WORDS[k] ^ flip))
    assert found == NOMINAL | {name: bin(flip).count("1")}


@pytest.mark.parametrize("fast, robust", [(1, 3), (3, 1)])
def test_cases_counted_apart(tmp_path, capsys, fast, robust):
    capture = nominal().hold(0, 41, 0xA5C3 ^ (1 << fast) - 1).hold(1, 44, 0x5A3C ^ (1 << robust) - 1)
    found = figures(tmp_path, capsys, capture)
    assert found["bits_bad_same_edge_fast"] == fast
    assert found["bits_bad_same_edge_robust"] == robust
    assert found["bits_bad_zero_among_ones_fast"] == 0


def test_same_edge_read_of_the_old_word(tmp_path, capsys):
    assert figures(tmp_path, capsys, nominal().both(40, 0xA5C3))["bits_bad_same_edge_fast"] == 32


def test_case_read_one_edge_late(tmp_path, capsys):
    capture = nominal().drop(0, 48).drop(1, 48).both(49, 0x0000)
    assert figures(tmp_path, capsys, capture)["bits_bad_zero_among_ones_fast"] == 2 * bin(0xA5C3).count("1")


def test_case_undecided_bit(tmp_path, capsys):
    capture = nominal().hold(0, 48, 0x0000, volts={7: 0.5 * VDD})
    assert figures(tmp_path, capsys, capture)["bits_bad_zero_among_ones_fast"] == 1


# ONE BIT
# The critical slice has bit 0 of each port alone.

def test_one_bit_nominal(tmp_path, capsys):
    assert figures(tmp_path, capsys, nominal(), bits=[0]) == NOMINAL


@pytest.mark.parametrize("bits, bad", [([0], 0), (range(16), 15)])
def test_one_bit_ignores_the_other_bits(tmp_path, capsys, bits, bad):
    capture = nominal().hold(1, 40, 0x5A3C ^ 0xFFFE)
    assert figures(tmp_path, capsys, capture, bits=bits)["bits_bad_same_edge_fast"] == bad


@pytest.mark.parametrize("change, name, expected", [
    (lambda capture: capture.hold(1, 41, 0xA5C2), "bits_bad_same_edge_fast", 1),
    (lambda capture: capture.hold(0, 44, 0x5A3D), "bits_bad_same_edge_robust", 1),
    (lambda capture: capture.hold(1, 48, 0x0001), "bits_bad_zero_among_ones_fast", 1),
    (lambda capture: capture.hold(0, 8, 0xA5C2).hold(0, 9, 0xA5C3), "rd_lost_bits", 1),
    (lambda capture: capture.hold(0, 36, 0x6968), "reset_bits_bad", 1),
    (lambda capture: capture.drop(0, 12).drop(1, 12).both(13, 0x5A3C), "first_good_read_cycles", 3),
    (lambda capture: capture.drop(1, 22).hold(1, 24, 0xA5C3), "first_good_read_cycles_cancel_p1", 4),
])
def test_one_bit_wrong(tmp_path, capsys, change, name, expected):
    found = figures(tmp_path, capsys, change(nominal()), bits=[0])
    assert found[name] == expected


@pytest.mark.parametrize("k, port, name", [
    (44, 1, "bits_bad_same_edge_robust"),
    (48, 0, "bits_bad_zero_among_ones_fast"),
    (36, 1, "reset_bits_bad"),
])
def test_one_bit_undecided(tmp_path, capsys, k, port, name):
    word = {36: 0x0F0F} | NOMINAL_WORDS
    capture = nominal().hold(port, k, word[k], volts={0: 0.5 * VDD})
    assert figures(tmp_path, capsys, capture, bits=[0])[name] == 1


@pytest.mark.parametrize("bits, renamed, missing", [
    ([0], "v(q1_0)", "port 1 bit 0"),
    ([0], "v(q0_0)", "port 0 bit 0"),
    ([0, 3], None, "port 0 bit 1"),
])
def test_one_bit_missing_column(tmp_path, capsys, bits, renamed, missing):
    data = nominal().write(tmp_path / "capture.txt", bits=bits)
    if renamed:
        data.write_text(data.read_text().replace(renamed, "v(other)", 1))
    _, error = failure(capsys, arguments(write_expect(tmp_path), data))
    assert missing in error


# RD PINS
# Bits past 0 of the whole macro may be read at their rd pins, at the capture edge.

def test_pins_read_at_the_capture_edge(tmp_path, capsys):
    assert figures(tmp_path, capsys, nominal(), pins=range(1, 16)) == NOMINAL


def test_pins_settling_after_the_capture_edge(tmp_path, capsys):
    found = figures(tmp_path, capsys, nominal(), pins=range(1, 16), pin_lead=-1.0)
    assert found["first_good_read_cycles"] == 3
    assert found["bits_bad_zero_among_ones_fast"] == 2 * bin(0xA5C3 & 0xFFFE).count("1")


# MISSING OR BAD INPUT

def test_missing_data_file(tmp_path, capsys):
    failure(capsys, arguments(write_expect(tmp_path), tmp_path / "absent.txt"))


def test_missing_json(tmp_path, capsys):
    data = nominal().write(tmp_path / "capture.txt")
    failure(capsys, arguments(tmp_path / "absent.json", data))


@pytest.mark.parametrize("key", ["edges_ns", "labels"])
def test_json_without_key(tmp_path, capsys, key):
    data = nominal().write(tmp_path / "capture.txt")
    failure(capsys, arguments(write_expect(tmp_path, drop=[key]), data))


def test_json_garbled(tmp_path, capsys):
    data = nominal().write(tmp_path / "capture.txt")
    expect = tmp_path / "wake.json"
    expect.write_text("{\"edges_ns\": [")
    failure(capsys, arguments(expect, data))


@pytest.mark.parametrize("label", list(LABELS))
def test_missing_label(tmp_path, capsys, label):
    data = nominal().write(tmp_path / "capture.txt")
    labels = {name: k for name, k in LABELS.items() if name != label}
    _, error = failure(capsys, arguments(write_expect(tmp_path, labels=labels), data))
    assert label in error


def test_missing_column(tmp_path, capsys):
    data = nominal().write(tmp_path / "capture.txt")
    data.write_text(data.read_text().replace("v(q1_5)", "v(q1_x)", 1))
    _, error = failure(capsys, arguments(write_expect(tmp_path), data))
    assert "q1_5" in error


@pytest.mark.parametrize("port, k, word, volts, label", [
    (0, 30, 0x5A3C ^ 0x0100, None, "cancel_p2"),
    (1, 22, 0xA5C3, {15: 0.5 * VDD}, "cancel_p1"),
])
def test_word_never_correct(tmp_path, capsys, port, k, word, volts, label):
    data = nominal().hold(port, k, word, volts=volts).write(tmp_path / "capture.txt")
    _, error = failure(capsys, arguments(write_expect(tmp_path), data))
    assert label in error


def test_wrong_supply_never_correct(tmp_path, capsys):
    data = nominal().write(tmp_path / "capture.txt")
    failure(capsys, arguments(write_expect(tmp_path), data, vdd=3.3))


def test_data_too_short(tmp_path, capsys):
    data = nominal().write(tmp_path / "capture.txt")
    lines = data.read_text().splitlines()
    data.write_text("\n".join(line for line in lines if not line[0].isdigit() or float(line.split()[0]) < 4.6e-7) + "\n")
    failure(capsys, arguments(write_expect(tmp_path), data))


def test_no_supply(tmp_path, capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    data = nominal().write(tmp_path / "capture.txt")
    code, _ = failure(capsys, arguments(write_expect(tmp_path), data, vdd=None))
    assert code == 2


@pytest.mark.parametrize("text", ["", "high", "0", "-1.8"])
def test_bad_supply(tmp_path, capsys, monkeypatch, text):
    monkeypatch.setenv("SIGNOFF_VDD", text)
    data = nominal().write(tmp_path / "capture.txt")
    failure(capsys, arguments(write_expect(tmp_path), data, vdd=None))


def test_zero_supply_option(tmp_path, capsys):
    data = nominal().write(tmp_path / "capture.txt")
    code, _ = failure(capsys, arguments(write_expect(tmp_path), data, vdd=0))
    assert code == 1


# PROGRAM

def test_wake_program_labels(tmp_path):
    _, path = stimulus.write(programs.wake(), "wake", tmp_path)
    expect = json.loads(path.read_text())
    edges = expect["edges_ns"]
    index = {name: edges.index(expect["labels"][name]) for name in LABELS}
    assert index["before_park"] + 2 < index["wake"] < index["cancel_p1"] < index["cancel_p2"] < index["after_reset"]
    assert index["after_reset"] < index["same_edge_fast"] < index["same_edge_robust"] < index["zero_among_ones"]
    assert index["zero_among_ones"] + 3 < len(edges)


def test_wake_program_drives_the_slice():
    program = programs.wake()
    assert "wd" not in program.signals and program.signals["wd_0"] == 1
    assert set(program.signals) - {"wd_0"} == set(programs.WAKE_SIGNALS) - {"wd"}


def replay(program):
    """Bit 0 of every entry before each cycle's write, from the preloaded words on, and each cycle's values."""
    memory, before = dict(program.preload), []
    values = stimulus.resolve(program)
    for cycle in values:
        before.append(dict(memory))
        if cycle["we_in"] and cycle["rst_n"]:
            memory[cycle["wa"]] = cycle["wd_0"]
    return values, before


def test_wake_program_cases_match_the_check():
    program = programs.wake()
    values, before = replay(program)
    index = {cycle.label: k for k, cycle in enumerate(program.cycles) if cycle.label}

    for label, case, group, entry, words in CASES:
        for offset, word in enumerate(words):
            k = index[label] + offset
            assert (values[k]["re0_in"], values[k]["ra0"], values[k]["re1_in"], values[k]["ra1"]) == (1, entry, 1, entry)
            if case == "same_edge":
                assert (values[k]["we_in"], values[k]["wa"], values[k]["wd_0"]) == (1, entry, word & 1)
                assert before[k][entry] != word & 1
            else:
                assert before[k] == {e: int(e != entry) for e in range(16)}

            # the mode holds from the launch to the end of the evaluate phase
            for j in (k, k + 1):
                assert values[j]["robust"] == (group == "robust")
                assert program.cycles[j].period_ns == (10.0 if group == "robust" else 6.667)


def test_wake_program_reset_words_tell_apart():
    program = programs.wake()
    values, before = replay(program)
    reset = next(k for k in range(1, len(values)) if values[k - 1]["rst_n"] and not values[k]["rst_n"])
    assert (values[reset - 1]["wa"], values[reset - 1]["wd_0"]) == (6, RESET_DONE & 1)
    assert before[reset - 1][6] != RESET_DONE & 1
    assert (values[reset]["wa"], values[reset]["wd_0"]) == (7, RESET_NEW & 1)
    assert before[reset][7] == RESET_OLD & 1 != RESET_NEW & 1
