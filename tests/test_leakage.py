from pathlib import Path

import pytest

from mobra import leakage

CASES = Path(__file__).parent / "cases" / "leakage"
VDD = 2.0
# The device file's shares at 2 V, worked by hand: the top's gate NMOS 2 nW, the latch's gate PMOS 1 nW of
# channel and 1 nW of junction and GIDL, and the latch's own PMOS 1 nW.
BLOCKS = {"tiny_inv": 1.0e-9, "mobra_latch": 1.5e-9}
KINDS = {"nfet_01v8": 1.0e-9, "pfet_01v8_hvt": 1.0e-9, "pfet_01v8_lvt": 0.5e-9}


@pytest.fixture
def found():
    return leakage.devices(leakage.subcircuits([CASES / "blocks.sp"]), "tiny", "xd")


SUPPLY = -2.5e-9  # the bench's measure, as the source gives it


def devices_text():
    return (CASES / "devices.txt").read_text()


def log_file(tmp_path, text=f"parked_current      =  {SUPPLY:e} from=  1.0e-07 to=  1.9e-07\n"):
    path = tmp_path / "run.log"
    path.write_text("i_parked_ua         =  2.5e-03\n" + text)
    return path


def write(tmp_path, text):
    path = tmp_path / "devices.txt"
    path.write_text(text)
    return path


def test_devices_carry_their_block_and_type(found):
    named = {device.vector: (device.block, device.kind) for device in found}
    assert named == {
        "m.xd.xgate.xp.msky130_fd_pr__pfet_01v8_hvt": ("tiny_inv", "pfet_01v8_hvt"),
        "m.xd.xgate.xn.msky130_fd_pr__nfet_01v8": ("tiny_inv", "nfet_01v8"),
        "m.xd.xlat.xfwd.xp.msky130_fd_pr__pfet_01v8_hvt": ("mobra_latch", "pfet_01v8_hvt"),
        "m.xd.xlat.xfwd.xn.msky130_fd_pr__nfet_01v8": ("mobra_latch", "nfet_01v8"),
        "m.xd.xlat.xpull.msky130_fd_pr__pfet_01v8_lvt": ("mobra_latch", "pfet_01v8_lvt"),
    }


def test_split_gives_the_worked_shares(found):
    values = leakage.read_values(CASES / "devices.txt")
    by_block, by_kind, total = leakage.split(found, SUPPLY, values, VDD)
    assert by_block == pytest.approx(BLOCKS, rel=1e-9)
    assert by_kind == pytest.approx(KINDS, rel=1e-9)
    assert total == pytest.approx(2.5e-9, rel=1e-9)


def test_junction_and_gidl_add_power():
    p = dict.fromkeys(leakage.PARAMETERS, 0.0)
    p.update(vds=2.0, ibd=-1e-9)  # reverse-biased drain junction: current leaves the drain into the body
    assert leakage.power(p) == pytest.approx(2e-9)
    p.update(ibd=0.0, igidl=1e-9)
    assert leakage.power(p) == pytest.approx(2e-9)
    p.update(igidl=0.0, vds=0.0, vbs=-2.0, igisl=1e-9)
    assert leakage.power(p) == pytest.approx(2e-9)


def test_reversed_device_takes_its_channel_current_across_the_swapped_ends():
    # An off nfet_01v8 (W 0.42, L 0.15, ff, 125 C) with its drain at 0 V and its source at 1.98 V, as
    # ngspice printed it. The source at 1.98 V delivered 7.5756e-11 A.
    p = dict.fromkeys(leakage.PARAMETERS, 0.0)
    p.update(id=7.376597e-11, vds=-1.98, vbs=-1.98, ibd=-1.97408e-20, ibs=-1.99e-12)
    assert leakage.power(p) / 1.98 == pytest.approx(7.5756e-11, rel=1e-3)
    p.update(igidl=1e-12, igisl=0.0)  # GIDL of the model's drain, which is the source terminal
    assert leakage.power(p) / 1.98 == pytest.approx(7.6756e-11, rel=1e-3)


def test_supply_off_by_a_factor_of_two_fails(found):
    values = leakage.read_values(CASES / "devices.txt")
    with pytest.raises(leakage.LeakageError, match="add up"):
        leakage.split(found, 2 * SUPPLY, values, VDD)
    with pytest.raises(leakage.LeakageError, match="add up"):
        leakage.split(found, SUPPLY, values, 2 * VDD)


def test_supply_of_the_wrong_sign_fails(found):
    values = leakage.read_values(CASES / "devices.txt")
    with pytest.raises(leakage.LeakageError, match="delivers nothing"):
        leakage.split(found, -SUPPLY, values, VDD)


def test_missing_device_fails(found, tmp_path):
    text = "\n".join(line for line in devices_text().splitlines() if "xlat.xpull" not in line)
    values = leakage.read_values(write(tmp_path, text))
    with pytest.raises(leakage.LeakageError, match="no values for m.xd.xlat.xpull"):
        leakage.split(found, SUPPLY, values, VDD)


def test_missing_parameter_fails(found, tmp_path):
    text = "\n".join(line for line in devices_text().splitlines() if "xgate.xn.msky130_fd_pr__nfet_01v8[igidl]" not in line)
    values = leakage.read_values(write(tmp_path, text))
    with pytest.raises(leakage.LeakageError, match="no igidl"):
        leakage.split(found, SUPPLY, values, VDD)


def test_device_that_the_sources_do_not_hold_fails(found, tmp_path):
    text = devices_text() + "@m.xd.xother.msky130_fd_pr__nfet_01v8[id] = 0\n"
    values = leakage.read_values(write(tmp_path, text))
    with pytest.raises(leakage.LeakageError, match="do not hold"):
        leakage.split(found, SUPPLY, values, VDD)


@pytest.mark.parametrize("line, message", [
    ("@m.xd.xgate.xp.msky130_fd_pr__pfet_01v8_hvt[id] 1.0e-09", "cannot read"),
    ("@m.xd.xgate.xp.msky130_fd_pr__pfet_01v8_hvt[id] = nan-ish", "not a number"),
    ("v(y) = 1.8", "not a device parameter"),
    ("@m.xd.xother.msky130_fd_pr__nfet_01v8[id] = nan", "not a finite number"),
    ("@m.xd.xother.msky130_fd_pr__nfet_01v8[id] = inf", "not a finite number"),
    ("@m.xd.xgate.xp.msky130_fd_pr__pfet_01v8_hvt[id] = 2.0e-09", "second value"),
])
def test_garbled_line_fails(tmp_path, line, message):
    with pytest.raises(leakage.LeakageError, match=message):
        leakage.read_values(write(tmp_path, devices_text() + line + "\n"))


def test_empty_device_file_fails(tmp_path):
    with pytest.raises(leakage.LeakageError, match="no device values"):
        leakage.read_values(write(tmp_path, "\n"))


def test_measure_is_read_from_the_log(tmp_path):
    assert leakage.read_measure(log_file(tmp_path), "parked_current") == pytest.approx(SUPPLY)


@pytest.mark.parametrize("text, message", [
    ("", "0 values of parked_current"),
    ("parked_current = -1e-9\nparked_current = -2e-9\n", "2 values of parked_current"),
    ("parked_current = failed\n", "not a number"),
    ("parked_current = nan\n", "not a finite number"),
])
def test_missing_or_garbled_measure_fails(tmp_path, text, message):
    with pytest.raises(leakage.LeakageError, match=message):
        leakage.read_measure(log_file(tmp_path, text), "parked_current")


def test_missing_file_fails(tmp_path):
    with pytest.raises(leakage.LeakageError, match="cannot read"):
        leakage.read_values(tmp_path / "none.txt")


def test_unknown_subcircuit_fails(tmp_path):
    path = tmp_path / "top.sp"
    path.write_text(".subckt tiny a vdd vss\nXu a vdd vss nothing_here\n.ends tiny\n")
    with pytest.raises(leakage.LeakageError, match="unknown subcircuit nothing_here"):
        leakage.devices(leakage.subcircuits([path]), "tiny", "xd")


def test_continuation_line_fails(tmp_path):
    path = tmp_path / "top.sp"
    path.write_text(".subckt tiny a vdd vss\nXp a a vdd vdd sky130_fd_pr__pfet_01v8\n+ w=1 l=0.15\n.ends tiny\n")
    with pytest.raises(leakage.LeakageError, match="continuation"):
        leakage.subcircuits([path])


def test_probe_block_prints_every_parameter_of_every_device(found):
    block = leakage.probe_block(found, "out.txt")
    lines = block.splitlines()
    assert lines[lines.index(".control") + 1] == "run"
    prints = [line for line in lines if line.startswith("print @")]
    assert len(prints) == len(found)
    for k, (device, line) in enumerate(zip(found, prints)):
        for name in leakage.PARAMETERS:
            assert f"@{device.vector}[{name}]" in line
        assert line.endswith(">> out.txt" if k else " > out.txt")  # the first print starts the file afresh
    assert lines[-3:] == ["rusage all", "quit", ".endc"]


def test_command_prints_the_split(tmp_path, capsys, monkeypatch):
    spice = tmp_path / "spice"
    spice.mkdir()
    (spice / "blocks.sp").write_text((CASES / "blocks.sp").read_text())
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    code = leakage.main(["report", "--spice", str(spice), "--top", "tiny", "--instance", "xd",
                         "--data", str(CASES / "devices.txt"), "--log", str(log_file(tmp_path))])
    out = capsys.readouterr().out
    assert code == 0
    figures = dict(line.split(" = ") for line in out.splitlines())
    assert float(figures["block_latch_ua"]) == pytest.approx(1.5e-3)
    assert float(figures["block_tiny_inv_ua"]) == pytest.approx(1.0e-3)
    assert float(figures["type_pfet_01v8_lvt_ua"]) == pytest.approx(0.5e-3)
    assert float(figures["leak_shares_ua"]) == pytest.approx(float(figures["leak_supply_ua"]))
    assert figures["leak_devices"] == "5"


def test_command_without_a_supply_voltage_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    code = leakage.main(["report", "--spice", str(CASES), "--top", "tiny", "--instance", "xd",
                         "--data", str(CASES / "devices.txt"), "--log", str(log_file(tmp_path))])
    assert code == 1
    assert "no supply given" in capsys.readouterr().err


def test_macro_sources_give_every_block():
    spice = Path(__file__).parent.parent / "spice"
    found = leakage.devices(leakage.subcircuits(leakage.spice_files(spice)), "mobra_top", "xdut")
    blocks = {device.block for device in found}
    assert blocks == set(leakage.BLOCKS)
    assert sum(device.block == "mobra_column" for device in found) == 32 * (8 * 10 + 2 * 10)  # cells and both heads


def test_extracted_netlist_replaces_the_schematic(tmp_path):
    extracted = tmp_path / "mobra_latch.spice"
    extracted.write_text(
        "* mobra_latch, extracted\n"
        ".subckt mobra_latch d q vdd vss\n"
        "X0 q d vdd vdd sky130_fd_pr__pfet_01v8_hvt ad=0.1 pd=1.4 as=0.1 ps=1.4 w=0.84 l=0.15\n"
        "X1 q d vss vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.4 as=0.1 ps=1.4 w=0.42 l=0.15\n"
        "Cw0 d q 1.2e-16\n"
        ".ends mobra_latch\n")
    found = leakage.devices(leakage.subcircuits([CASES / "blocks.sp", extracted]), "tiny", "xd")
    latch = sorted(device.vector for device in found if device.block == "mobra_latch")
    assert latch == ["m.xd.xlat.x0.msky130_fd_pr__pfet_01v8_hvt", "m.xd.xlat.x1.msky130_fd_pr__nfet_01v8"]


def test_missing_netlist_fails(tmp_path, capsys):
    code = leakage.main(["probes", "--spice", str(CASES), "--top", "tiny", "--instance", "xd",
                         "--netlist", str(tmp_path / "absent.spice"), "--out", str(tmp_path / "probes.inc")])
    assert code == 1
    assert "no netlist" in capsys.readouterr().err
