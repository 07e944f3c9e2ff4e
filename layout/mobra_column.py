# Layout of mobra_column: eight mobra_cell entries and the port-0 mobra_lbl head, drawn from SKY130 layers (um).
#
# Entry k is one mobra_cell, 3.22 wide and 5.76 high, placed by translation (never mirrored) at y = 5.76 k.
# The head sits on top at y = 46.08 and is 5.30 high, so the column outline is (0, 0) to (3.22, 51.38).
# Columns abut left to right at a 3.22 pitch, and the two halves of the macro abut end to end.
#
# Met2 tracks, 0.14 wide with 0.26 landing pads at the vias, run the full height at these x centres:
# wbl 0.23, vdd 0.69, lbl0 1.15, vss 1.61, lbl1 2.07, vdd 2.53, wblb 2.99.
# Each local bit line has a supply track on both sides. lbl0 and lbl1 stop 0.07 short of both column
# ends, so abutted halves keep their own local bit lines.
#
# Met1 lines run the full width. Entry k, from y = 5.76 k: rwl1 0.65-0.88, rwl0 1.04-1.27, wwl 2.70-2.93,
# vdd 4.57-4.89. Head, from y = 46.08: robust_n -0.03-0.20, keep0 0.38-0.61, vdd 1.58-1.90, pch_b 3.65-3.88,
# sleep 4.87-5.10. Each entry has its own nwell (4.07 up to its top edge) with an ntap, and a ptap at its
# bottom edge; the head's nwell joins that of entry 7.

import argparse
import os

import klayout.db as db

DIFF, TAP, NWELL, POLY = (65, 20), (65, 44), (64, 20), (66, 20)
LICON, LI, MCON, MET1, VIA, MET2 = (66, 44), (67, 20), (67, 44), (68, 20), (68, 44), (69, 20)
NSDM, PSDM, NPC, HVTP, LVTN = (93, 44), (94, 20), (95, 20), (78, 44), (125, 44)
MET1_LABEL, MET2_LABEL, BOUNDARY = (68, 5), (69, 5), (235, 4)

WIDTH, HEIGHT, HEAD_HEIGHT, ENTRIES = 3.22, 5.76, 5.30, 8
XC = WIDTH / 2
PITCH = 0.46  # met2 track pitch
TRACKS = {"wbl": XC - 3 * PITCH, "vdd": XC - 2 * PITCH, "lbl0": XC - PITCH, "vss": XC,
          "lbl1": XC + PITCH, "vdd_right": XC + 2 * PITCH, "wblb": XC + 3 * PITCH}

layout = db.Layout()
layout.dbu = 0.001


def box(cell, layer, x1, y1, x2, y2):
    cell.shapes(layout.layer(*layer)).insert(db.DBox(x1, y1, x2, y2))


def region(x1, y1, x2, y2):
    return db.Region(db.DBox(x1, y1, x2, y2).to_itype(layout.dbu))


def square(cell, layer, x, y, size):
    box(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def pair(cell, layer, left, y1, right, y2):
    # offsets from the centre line, drawn with the mirror image
    box(cell, layer, XC + left, y1, XC + right, y2)
    box(cell, layer, XC - right, y1, XC - left, y2)


def diff_contact(cell, x, y, mcon=False):
    square(cell, LICON, x, y, 0.17)
    box(cell, LI, x - 0.085, y - 0.165, x + 0.085, y + 0.165)
    if mcon:
        square(cell, MCON, x, y, 0.17)


def poly_contact(cell, x, y, npc=True):
    square(cell, LICON, x, y, 0.17)
    box(cell, LI, x - 0.085, y - 0.165, x + 0.085, y + 0.165)
    square(cell, MCON, x, y, 0.17)
    if npc:
        box(cell, NPC, x - 0.185, y - 0.185, x + 0.185, y + 0.185)  # npc opens the poly under a contact


def via_stack(cell, x, y):
    square(cell, VIA, x, y, 0.15)
    box(cell, MET2, x - 0.13, y - 0.16, x + 0.13, y + 0.16)


def line(cell, layer, y1, y2):
    box(cell, layer, 0, y1, WIDTH, y2)


# ENTRY
def draw_entry():
    cell = layout.create_cell("mobra_cell")
    c_bottom = 1.45
    c_top = c_bottom + 0.84
    a_bottom = c_top + 0.81
    a_top = a_bottom + 0.42
    q_y = a_top + 0.285
    qb_y = q_y + 0.39
    b_bottom = qb_y + 0.325
    b_top = b_bottom + 0.42
    c_mid, a_mid, b_mid = c_bottom + 0.42, a_bottom + 0.21, b_bottom + 0.21
    well_bottom = a_top + 0.55

    # wells, taps and implants
    box(cell, NWELL, 0, well_bottom, WIDTH, HEIGHT)
    box(cell, TAP, XC - 0.6, 0.15, XC + 0.6, 0.44)
    box(cell, TAP, XC - 0.5, b_top + 0.32, XC + 0.5, b_top + 0.61)
    box(cell, PSDM, 0, 0, WIDTH, 0.565)  # p+ for the substrate tap
    box(cell, NSDM, 0, c_bottom - 0.13, WIDTH, well_bottom)  # n+ source and drain of every NMOS
    box(cell, PSDM, 0, well_bottom, WIDTH, b_top + 0.15)  # p+ source and drain of the latch pull-ups
    box(cell, NSDM, 0, b_top + 0.15, WIDTH, HEIGHT)  # n+ for the well tap
    box(cell, LVTN, 0, c_bottom - 0.18, WIDTH, c_top + 0.18)  # low threshold for the four read-stack devices
    box(cell, HVTP, 0, b_bottom - 0.18, WIDTH, b_top + 0.18)  # high threshold for the two long-L pull-ups

    # read stacks: lbl0 | rwl0 | mid0 | q | vss | q | mid1 | rwl1 | lbl1
    box(cell, DIFF, XC - 0.935, c_bottom, XC + 0.935, c_top)
    pair(cell, POLY, 0.14, c_bottom - 0.28, 0.29, c_top + 0.13)
    box(cell, POLY, XC - 0.29, c_bottom - 0.28, XC + 0.29, c_bottom - 0.13)
    box(cell, POLY, XC - 0.65, c_bottom - 0.46, XC - 0.50, c_top + 0.13)
    box(cell, POLY, XC - 0.77, c_bottom - 0.46, XC - 0.50, c_bottom - 0.13)
    box(cell, POLY, XC + 0.50, c_bottom - 0.85, XC + 0.65, c_top + 0.13)
    box(cell, POLY, XC + 0.50, c_bottom - 0.85, XC + 0.77, c_bottom - 0.52)
    poly_contact(cell, XC - 0.635, c_bottom - 0.295)
    poly_contact(cell, XC + 0.635, c_bottom - 0.685)
    for x in (-0.79, 0, 0.79):
        diff_contact(cell, XC + x, c_mid, mcon=True)

    # write access and pull-downs: wbl | wwl | q | qb | vss | q | qb | wwl | wblb
    box(cell, DIFF, XC - 1.175, a_bottom, XC + 1.175, a_top)
    pair(cell, POLY, 0.74, c_top + 0.36, 0.89, a_top + 0.13)
    pair(cell, POLY, 0.68, c_top + 0.36, 0.95, c_top + 0.69)
    poly_contact(cell, XC - 0.815, c_top + 0.525)
    poly_contact(cell, XC + 0.815, c_top + 0.525)
    box(cell, POLY, XC + 0.14, c_top + 0.13, XC + 0.29, b_bottom - 0.13)
    box(cell, POLY, XC - 0.29, a_bottom - 0.13, XC - 0.14, b_bottom - 0.13)
    for x in (-1.03, 0, 1.03):
        diff_contact(cell, XC + x, a_mid, mcon=True)
    for x in (-0.6, 0.6):
        diff_contact(cell, XC + x, a_mid)

    # latch pull-ups: q | qb | vdd | q | qb
    box(cell, DIFF, XC - 1.425, b_bottom, XC + 1.425, b_top)
    pair(cell, POLY, 0.14, b_bottom - 0.13, 1.14, b_top + 0.13)
    for x in (-1.28, 0, 1.28):
        diff_contact(cell, XC + x, b_mid, mcon=x == 0)

    # cross-coupling: li joins each storage node's drains, met1 takes it to the other side's gate
    box(cell, POLY, XC + 0.11, q_y - 0.165, XC + 0.38, q_y + 0.165)
    box(cell, POLY, XC - 0.38, qb_y - 0.165, XC - 0.11, b_bottom - 0.13)
    poly_contact(cell, XC + 0.245, q_y, npc=False)
    poly_contact(cell, XC - 0.245, qb_y, npc=False)
    box(cell, NPC, XC - 0.43, q_y - 0.185, XC + 0.43, qb_y + 0.185)  # one npc over both contacts, too close for two
    pair(cell, LI, 0.515, a_mid - 0.165, 0.685, b_mid + 0.085)
    pair(cell, LI, 0.515, b_mid - 0.085, 1.365, b_mid + 0.085)
    square(cell, MCON, XC - 0.6, q_y, 0.17)
    square(cell, MCON, XC + 0.6, qb_y, 0.17)
    box(cell, MET1, XC - 0.745, q_y - 0.115, XC + 0.39, q_y + 0.115)
    box(cell, MET1, XC - 0.39, qb_y - 0.115, XC + 0.745, qb_y + 0.115)

    # tap ties
    diff_contact(cell, XC, 0.295)
    box(cell, LI, XC - 0.085, 0.13, XC + 0.085, c_mid)
    diff_contact(cell, XC, b_top + 0.465)
    box(cell, LI, XC - 0.085, b_mid, XC + 0.085, b_top + 0.63)

    # word lines and rails
    line(cell, MET1, c_bottom - 0.80, c_bottom - 0.57)  # rwl1
    line(cell, MET1, c_bottom - 0.41, c_bottom - 0.18)  # rwl0
    line(cell, MET1, c_top + 0.41, c_top + 0.64)  # wwl
    line(cell, MET1, b_mid - 0.16, b_mid + 0.16)  # vdd
    for x in (-0.92, 0.92):
        via_stack(cell, XC + x, b_mid)

    # bit-line drops
    pair(cell, MET1, 0.33, c_mid - 0.16, 0.935, c_mid + 0.16)
    box(cell, MET1, XC - 0.145, c_mid - 0.16, XC + 0.145, c_mid + 0.16)
    pair(cell, MET1, 0.885, a_mid - 0.16, 1.51, a_mid + 0.16)
    box(cell, MET1, XC - 0.145, a_mid - 0.16, XC + 0.145, a_mid + 0.16)
    for x in (-PITCH, 0, PITCH):
        via_stack(cell, XC + x, c_mid)
    for x in (-3 * PITCH, 0, 3 * PITCH):
        via_stack(cell, XC + x, a_mid)
    return cell


# HEAD
def draw_head():
    cell = layout.create_cell("mobra_lbl")
    well_top = 3.86

    # wells, taps and implants
    box(cell, NWELL, 0, 0, WIDTH, well_top)
    box(cell, TAP, 1.80, 3.36, 2.80, 3.65)
    box(cell, TAP, 1.40, 4.345, 2.20, 4.635)
    box(cell, NSDM, 1.675, 3.235, WIDTH, 3.775)  # n+ for the well tap
    p_plus = region(0, 0.295, WIDTH, 3.565) - region(1.675, 3.235, WIDTH, 3.775)
    cell.shapes(layout.layer(*PSDM)).insert(p_plus)  # p+ source and drain of the four PMOS, clear of the well tap
    box(cell, NSDM, 0.225, 4.155, 1.195, 4.825)  # n+ source and drain of the sleep NMOS
    box(cell, PSDM, 1.275, 4.22, 2.325, 4.76)  # p+ for the substrate tap

    # keeper legs, both lbl on the left: B (lbl | keep | leg_b) under A (lbl | keep | vdd)
    box(cell, DIFF, 0.35, 0.84, 1.92, 1.26)
    box(cell, DIFF, 0.35, 1.53, 1.92, 1.95)
    box(cell, POLY, 0.635, 0.33, 1.635, 2.08)
    poly_contact(cell, 1.135, 0.495)
    for y in (1.05, 1.74):
        diff_contact(cell, 0.495, y)
        diff_contact(cell, 1.775, y, mcon=y > 1.5)

    # robust switch: leg_b | robust_n | vdd
    box(cell, DIFF, 2.25, 0.42, 2.97, 1.26)
    box(cell, POLY, 2.535, -0.08, 2.685, 1.39)
    box(cell, POLY, 2.475, -0.08, 2.745, 0.25)
    poly_contact(cell, 2.61, 0.085)
    diff_contact(cell, 2.395, 1.05)
    diff_contact(cell, 2.825, 1.05)
    box(cell, LI, 1.69, 0.965, 2.48, 1.135)
    box(cell, LI, 2.74, 0.885, 2.91, 1.825)
    square(cell, MCON, 2.825, 1.74, 0.17)

    # precharge: lbl | pch_b | vdd
    box(cell, DIFF, 0.35, 2.44, 1.42, 3.44)
    box(cell, POLY, 0.635, 2.31, 1.135, 3.93)
    poly_contact(cell, 0.885, 3.765)
    diff_contact(cell, 0.495, 2.94)
    diff_contact(cell, 1.275, 2.94)
    diff_contact(cell, 2.30, 3.505)
    box(cell, LI, 1.19, 1.655, 1.36, 3.59)
    box(cell, LI, 1.19, 1.655, 1.86, 1.825)
    box(cell, LI, 1.19, 3.42, 2.385, 3.59)

    # sleep: lbl | sleep | vss
    box(cell, DIFF, 0.35, 4.28, 1.07, 4.70)
    box(cell, POLY, 0.635, 4.15, 0.785, 5.15)
    box(cell, POLY, 0.575, 4.82, 0.845, 5.15)
    square(cell, LICON, 0.71, 4.985, 0.17)
    box(cell, LI, 0.545, 4.90, 0.875, 5.07)
    square(cell, MCON, 0.71, 4.985, 0.17)
    box(cell, NPC, 0.525, 4.80, 0.895, 5.17)  # npc opens the poly under a contact
    diff_contact(cell, 0.495, 4.49)
    diff_contact(cell, 0.925, 4.49)
    diff_contact(cell, 1.80, 4.49)
    box(cell, LI, 0.84, 4.405, 1.885, 4.575)
    square(cell, MCON, XC, 4.49, 0.17)
    box(cell, MET1, XC - 0.145, 4.33, XC + 0.145, 4.65)
    via_stack(cell, XC, 4.49)

    # lbl0 spine and its drop to the track
    box(cell, LI, 0.41, 0.885, 0.58, 4.655)
    square(cell, MCON, 0.495, 1.05, 0.17)
    box(cell, MET1, 0.35, 0.89, 1.28, 1.21)
    via_stack(cell, TRACKS["lbl0"], 1.05)

    # control lines and vdd rail
    line(cell, MET1, -0.03, 0.20)  # robust_n
    line(cell, MET1, 0.38, 0.61)  # keep0
    line(cell, MET1, 1.58, 1.90)  # vdd
    line(cell, MET1, 3.65, 3.88)  # pch_b
    line(cell, MET1, 4.87, 5.10)  # sleep
    via_stack(cell, TRACKS["vdd"], 1.74)
    via_stack(cell, TRACKS["vdd_right"], 1.74)
    return cell


# COLUMN
def draw_column():
    top = layout.create_cell("mobra_column")
    entry, head = draw_entry(), draw_head()
    for k in range(ENTRIES):
        top.insert(db.DCellInstArray(entry.cell_index(), db.DTrans(0, k * HEIGHT)))
    head_y = ENTRIES * HEIGHT
    top.insert(db.DCellInstArray(head.cell_index(), db.DTrans(0, head_y)))
    column_top = head_y + HEAD_HEIGHT

    for name, x in TRACKS.items():
        low, high = (0.07, column_top - 0.07) if name.startswith("lbl") else (0, column_top)
        box(top, MET2, x - 0.07, low, x + 0.07, high)
    box(top, BOUNDARY, 0, 0, WIDTH, column_top)

    # PORT LABELS
    def label(layer, text, x, y):
        top.shapes(layout.layer(*layer)).insert(db.DText(text, db.DTrans(x, y)))

    for k in range(ENTRIES):
        y = k * HEIGHT
        label(MET1_LABEL, f"rwl1_{k}", 0.3, y + 0.765)
        label(MET1_LABEL, f"rwl0_{k}", 0.3, y + 1.155)
        label(MET1_LABEL, f"wwl{k}", 0.3, y + 2.815)
    for text, y in (("robust_n", 0.085), ("keep0", 0.495), ("pch_b", 3.765), ("sleep", 4.985)):
        label(MET1_LABEL, text, 0.3, head_y + y)
    for name in ("wbl", "vdd", "lbl0", "vss", "lbl1", "wblb"):
        label(MET2_LABEL, name, TRACKS[name], HEIGHT / 2)
    return top


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="build/layout/mobra_column.gds")
    out = parser.parse_args().out
    draw_column()
    os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
    layout.write(out)


if __name__ == "__main__":
    main()
