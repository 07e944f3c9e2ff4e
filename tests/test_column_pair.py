import subprocess
import sys

import klayout.db as db
import pytest
from command import ROOT

SCRIPT = ROOT / "layout" / "mobra_column_pair.py"
LABEL = (69, 5)


def write_column(path, outline=(0, 0, 2.0, 5.0), labels=(("wbl", 0.2, 1.0), ("vdd", 0.5, 1.0), ("rwl0_3", 0.3, 2.0)),
                 name="mobra_column"):
    """A stand-in column: one met1 box, an outline on 235/4 and the given met2 labels."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    cell.shapes(layout.layer(68, 20)).insert(db.DBox(0, 0, 1.0, 1.0))
    if outline:
        cell.shapes(layout.layer(235, 4)).insert(db.DBox(*outline))
    for text, x, y in labels:
        cell.shapes(layout.layer(*LABEL)).insert(db.DText(text, db.DTrans(x, y)))
    layout.write(str(path))
    return path


def draw(column, out):
    return subprocess.run([sys.executable, str(SCRIPT), "--column", str(column), "--out", str(out)],
                          cwd=ROOT, capture_output=True, text=True)


def read_pair(path):
    layout = db.Layout()
    layout.read(str(path))
    pair = layout.cell("mobra_column_pair")
    places = sorted((inst.cell.name, inst.dcplx_trans.disp.x, inst.dcplx_trans.disp.y) for inst in pair.each_inst())
    texts = sorted((shape.dtext.string, round(shape.dtext.x, 3), round(shape.dtext.y, 3))
                   for shape in pair.shapes(layout.layer(*LABEL)).each(db.Shapes.STexts))
    return places, texts


# PLACEMENT AND PINS

def test_columns_abut_at_the_outline_width(tmp_path):
    result = draw(write_column(tmp_path / "column.gds"), tmp_path / "pair.gds")
    assert result.returncode == 0, result.stderr
    places, texts = read_pair(tmp_path / "pair.gds")
    assert places == [("mobra_column", 0.0, 0.0), ("mobra_column", 2.0, 0.0)]
    assert texts == [("rwl0_3", 0.3, 2.0), ("rwl0_3", 2.3, 2.0), ("vdd", 0.5, 1.0), ("vdd", 2.5, 1.0),
                     ("wbl_left", 0.2, 1.0), ("wbl_right", 2.2, 1.0)]


def test_outline_off_the_origin_sets_the_pitch(tmp_path):
    result = draw(write_column(tmp_path / "column.gds", outline=(0.5, 0, 3.72, 5.0)), tmp_path / "pair.gds")
    assert result.returncode == 0, result.stderr
    places, _ = read_pair(tmp_path / "pair.gds")
    assert [x for _, x, _ in places] == pytest.approx([0.0, 3.22])


def test_head_nets_are_kept_apart(tmp_path):
    labels = (("keep_a", 0.5, 4.0), ("pch_b", 0.3, 4.5), ("sleep", 0.3, 4.8))
    result = draw(write_column(tmp_path / "column.gds", labels=labels), tmp_path / "pair.gds")
    assert result.returncode == 0, result.stderr
    _, texts = read_pair(tmp_path / "pair.gds")
    assert [text for text, _, _ in texts] == ["keep_a_left", "keep_a_right", "pch_b", "pch_b", "sleep", "sleep"]


# MISSING INPUT

def test_missing_column_fails(tmp_path):
    result = draw(tmp_path / "absent.gds", tmp_path / "pair.gds")
    assert result.returncode != 0
    assert "no column layout" in result.stderr
    assert not (tmp_path / "pair.gds").exists()


def test_garbled_column_fails(tmp_path):
    (tmp_path / "column.gds").write_bytes(b"not a stream file\n")
    result = draw(tmp_path / "column.gds", tmp_path / "pair.gds")
    assert result.returncode != 0
    assert "mobra_column_pair:" in result.stderr
    assert not (tmp_path / "pair.gds").exists()


def test_other_cell_fails(tmp_path):
    result = draw(write_column(tmp_path / "column.gds", name="mobra_cell"), tmp_path / "pair.gds")
    assert result.returncode != 0
    assert "holds no cell mobra_column" in result.stderr


def test_missing_outline_fails(tmp_path):
    result = draw(write_column(tmp_path / "column.gds", outline=None), tmp_path / "pair.gds")
    assert result.returncode != 0
    assert "has no outline" in result.stderr
    assert not (tmp_path / "pair.gds").exists()
