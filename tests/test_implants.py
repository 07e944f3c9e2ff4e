import shutil
import subprocess
import sys

import klayout.db as db
from command import ROOT, run_module

DIFF, TAP, NSDM, PSDM = (65, 20), (65, 44), (93, 44), (94, 20)
TAP_BOX = (1.0, 1.0, 1.6, 1.17)


def write_cell(path, shapes, name="cell"):
    """A cell of (layer, box) shapes, in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    for layer, box in shapes:
        cell.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    layout.write(str(path))
    return f"{name}={path}"


def grown(box, by):
    return (box[0] - by, box[1] - by, box[2] + by, box[3] + by)


def n_tap(implant, psdm_beyond=True):
    """An n tap with its nsdm grown by implant, a p diffusion far off, and psdm from the nsdm's edge where asked."""
    nsdm = grown(TAP_BOX, implant)
    shapes = [(TAP, TAP_BOX), (NSDM, nsdm), (DIFF, (4.0, 1.0, 4.5, 1.42)), (PSDM, (3.8, 0.8, 4.7, 1.62))]
    if psdm_beyond:
        shapes.append((PSDM, (nsdm[2], nsdm[1], 3.8, nsdm[3])))
    return shapes


def check(*cells):
    return run_module("mobra.implants", *cells)


# RULES

def test_tap_with_implant_clear_of_both_rules_passes(tmp_path):
    result = check(write_cell(tmp_path / "cell.gds", n_tap(0.13)))
    assert result.returncode == 0, result.stdout
    assert result.stdout.startswith("PASS cell")


def test_short_enclosure_of_a_tap_fails_nsd_5b(tmp_path):
    result = check(write_cell(tmp_path / "cell.gds", n_tap(0.12, psdm_beyond=False)))
    assert result.returncode == 1
    assert result.stdout.splitlines() == ["FAIL cell: nsd.5b at 4 places, (0.94, 1.085), (1.3, 0.94), "
                                          "(1.3, 1.23), (1.66, 1.085)"]


def test_opposite_implant_at_the_enclosure_fails_psd_7(tmp_path):
    result = check(write_cell(tmp_path / "cell.gds", n_tap(0.125)))
    assert result.returncode == 1
    assert [line.split(" at ")[0] for line in result.stdout.splitlines()] == ["FAIL cell: psd.7"]


def test_diffusion_in_no_implant_fails(tmp_path):
    shapes = [(DIFF, (0, 0, 0.5, 0.42)), (TAP, TAP_BOX), (NSDM, grown(TAP_BOX, 0.13))]
    result = check(write_cell(tmp_path / "cell.gds", shapes))
    assert result.returncode == 1
    assert "FAIL cell: n/psd.9 at 1 places, (0.25, 0.21)" in result.stdout


def test_diffusion_under_both_implants_fails(tmp_path):
    diff = (0, 0, 0.5, 0.42)
    shapes = [(DIFF, diff), (NSDM, grown(diff, 0.13)), (PSDM, grown(diff, 0.13)), (TAP, TAP_BOX)]
    result = check(write_cell(tmp_path / "cell.gds", shapes))
    assert result.returncode == 1
    assert "n/psd.9" in result.stdout


# PLANTED FAULT

def draw_column(folder, source):
    column, pair = folder / "mobra_column.gds", folder / "mobra_column_pair.gds"
    for command in ([sys.executable, str(source), "--out", str(column)],
                    [sys.executable, str(ROOT / "layout" / "mobra_column_pair.py"), "--column", str(column),
                     "--out", str(pair)]):
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        assert done.returncode == 0, done.stderr
    return f"mobra_column={column}", f"mobra_column_pair={pair}"


def test_planted_short_n_tap_implant_is_found(tmp_path):
    copy = tmp_path / "copy"
    (copy / "layout").mkdir(parents=True)
    shutil.copy(ROOT / "layout" / "mobra_column.py", copy / "layout")
    applied = subprocess.run(["git", "apply", str(ROOT / "tests" / "faults" / "n_tap_implant_short.patch")],
                             cwd=copy, capture_output=True, text=True)
    assert applied.returncode == 0, applied.stderr
    result = check(*draw_column(tmp_path, copy / "layout" / "mobra_column.py"))
    assert result.returncode == 1
    found = [line.split(" places")[0] for line in result.stdout.splitlines() if "nsd.5b" in line]
    assert found == ["FAIL mobra_column: nsd.5b at 8", "FAIL mobra_column_pair: nsd.5b at 16"]


# INPUTS THAT CANNOT BE CHECKED

def test_missing_layout_is_an_error(tmp_path):
    result = check(f"cell={tmp_path / 'absent.gds'}")
    assert result.returncode == 2
    assert result.stdout.startswith("ERROR cannot read")


def test_missing_cell_is_an_error(tmp_path):
    path = write_cell(tmp_path / "cell.gds", n_tap(0.13)).split("=")[1]
    result = check(f"other={path}")
    assert result.returncode == 2
    assert "holds no cell other" in result.stdout


def test_cell_without_tap_is_an_error(tmp_path):
    result = check(write_cell(tmp_path / "cell.gds", [(DIFF, (0, 0, 0.5, 0.42)), (NSDM, (-0.2, -0.2, 0.7, 0.62))]))
    assert result.returncode == 2
    assert "no diff or no tap" in result.stdout


def test_argument_without_a_layout_is_an_error():
    result = check("mobra_column")
    assert result.returncode == 2
    assert "is not CELL=GDS" in result.stdout
