import argparse
import os
import re
import sys

import klayout.db as db

COLUMN = "mobra_column"
PAIR = "mobra_column_pair"
BOUNDARY = (235, 4)
SIDES = ("left", "right")
SHARED = re.compile(r"(wwl\d+|rwl[01]_\d+|pch_b|robust|sleep|vdd|vss)")  # nets that run across every column


def fail(message):
    sys.exit(f"mobra_column_pair: {message}")


def read_column(path):
    if not os.path.isfile(path):
        fail(f"no column layout at {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        fail(f"cannot read {path}: {error}")
    if not layout.has_cell(COLUMN):
        fail(f"{path} holds no cell {COLUMN}")
    return layout


def pitch(layout, column):
    outline = column.dbbox_per_layer(layout.layer(*BOUNDARY))
    if outline.empty():
        fail(f"{COLUMN} has no outline on layer {BOUNDARY[0]}/{BOUNDARY[1]}")
    return outline.width()


def pin_name(name, side):
    return name if SHARED.fullmatch(name) else f"{name}_{side}"


def draw_pair(layout):
    column = layout.cell(COLUMN)
    step = pitch(layout, column)
    pair = layout.create_cell(PAIR)
    for index, side in enumerate(SIDES):
        place = db.DTrans(index * step, 0)
        pair.insert(db.DCellInstArray(column.cell_index(), place))

        # Only the top cell's labels name ports, so the column's labels are repeated here. Per-bit nets are named
        # apart in each column, so that a short between neighbours fails LVS.
        for layer in layout.layer_indexes():
            for shape in column.shapes(layer).each(db.Shapes.STexts):
                moved = shape.dtext.transformed(place)
                moved.string = pin_name(moved.string, side)
                pair.shapes(layer).insert(moved)
    return pair


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--column", default="build/layout/mobra_column.gds")
    parser.add_argument("--out", default="build/layout/mobra_column_pair.gds")
    arguments = parser.parse_args()
    layout = read_column(arguments.column)
    draw_pair(layout)
    os.makedirs(os.path.dirname(arguments.out) or ".", exist_ok=True)
    layout.write(arguments.out)


if __name__ == "__main__":
    main()
