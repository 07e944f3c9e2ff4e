# Layout of mobra_column: eight mobra_cell entries and the port-0 mobra_lbl head, drawn from SKY130 layers (um).
#
# Entry k is one mobra_cell, 3.22 wide and 5.76 high, placed by translation (never mirrored) at y = 5.76 k.
# The head sits on top at y = 46.08 and is 4.60 high, so the column outline is (0, 0) to (3.22, 50.68).
# Columns abut left to right at a 3.22 pitch, and the two halves of the macro abut end to end.
#
# Met2 tracks, 0.14 wide with 0.26 landing pads at the vias, run the full height at these x centres:
# wbl 0.23, vdd 0.69, lbl0 1.15, vss 1.61, lbl1 2.07, vdd 2.53, wblb 2.99.
# Each local bit line has a supply track on both sides. lbl0 and lbl1 stop 0.07 short of both column
# ends, so abutted halves keep their own local bit lines.
#
# Met1 lines run the full width. Entry k, from y = 5.76 k: rwl1 0.65-0.88, rwl0 1.04-1.27, wwl 2.70-2.93,
# vdd 4.57-4.89. Head, from y = 46.08: vdd 0.35-0.67, pch_b 1.085-1.315, vdd 2.19-2.51, robust 3.765-3.995,
# sleep 4.135-4.365. Each entry has its own nwell (4.07 up to its top edge) with an ntap, and a ptap at its
# bottom edge; the head's nwell (up to 2.78) joins that of entry 7, and its ptap is tied to the sleep source.

import argparse
import os

import klayout.db as db

DIFF, TAP, NWELL, POLY = (65, 20), (65, 44), (64, 20), (66, 20)
LICON, LI, MCON, MET1, VIA, MET2 = (66, 44), (67, 20), (67, 44), (68, 20), (68, 44), (69, 20)
NSDM, PSDM, NPC, HVTP, LVTN = (93, 44), (94, 20), (95, 20), (78, 44), (125, 44)
MET1_LABEL, MET2_LABEL, BOUNDARY = (68, 5), (69, 5), (235, 4)

WIDTH, HEIGHT, HEAD_HEIGHT, ENTRIES = 3.22, 5.76, 4.60, 8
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


def poly_contact(cell, x, y, npc=True, mcon=True):
    square(cell, LICON, x, y, 0.17)
    box(cell, LI, x - 0.085, y - 0.165, x + 0.085, y + 0.165)
    if mcon:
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
    pre_bottom, p_bottom, n_bottom = 1.56, 2.14, 3.17
    p_top, n_top = p_bottom + 0.42, n_bottom + 0.42
    p_mid, n_mid = p_bottom + 0.21, n_bottom + 0.21
    gate_y, pch_y, lbl_y = 1.05, 1.20, p_mid + 0.53
    robust_y, sleep_y = n_mid + 0.50, n_mid + 0.87
    spine = 2.89  # li that joins every lbl drain on the right

    # wells, taps and implants
    box(cell, NWELL, 0, 0, WIDTH, 2.78)
    box(cell, PSDM, 0, 0, WIDTH, 2.86)  # p+ source and drain of the six PMOS
    n_plus = region(0, 2.86, WIDTH, HEAD_HEIGHT) - region(2.05, 3.735, 2.55, HEAD_HEIGHT)
    cell.shapes(layout.layer(*NSDM)).insert(n_plus)  # n+ source and drain of the four NMOS
    box(cell, PSDM, 2.05, 3.735, 2.55, HEAD_HEIGHT)  # p+ for the substrate tap
    box(cell, TAP, 2.175, 3.86, 2.425, 4.27)

    # keeper legs: lbl | keep_a | vdd | keep_b | lbl
    box(cell, DIFF, 0.185, 0.30, 3.035, 0.72)
    box(cell, POLY, 0.47, 0.17, 1.47, 0.85)
    box(cell, POLY, 1.75, 0.17, 2.75, 0.85)
    box(cell, POLY, 0.47, 0.85, 0.74, 1.215)
    box(cell, POLY, 1.75, 0.85, 2.02, 1.215)
    poly_contact(cell, 0.605, gate_y, mcon=False)
    poly_contact(cell, 1.885, gate_y, mcon=False, npc=False)
    for x in (0.33, XC, spine):
        diff_contact(cell, x, 0.51, mcon=x == XC)

    # precharge and control pull-ups: keep_a | lbl | vdd | robust | keep_b | lbl | vdd | pch_b | lbl
    box(cell, DIFF, 0.40, p_bottom, 1.89, p_top)
    box(cell, DIFF, 1.89, pre_bottom, 3.00, p_top)
    box(cell, POLY, 2.215, pre_bottom - 0.13, 2.715, p_top + 0.13)
    box(cell, POLY, 2.30, pch_y - 0.135, 2.63, pre_bottom - 0.13)
    poly_contact(cell, 2.465, pch_y, npc=False)
    box(cell, NPC, 1.70, 0.865, 2.65, 1.385)  # one npc over the keep_b and pch_b contacts, too close for two
    for x in (0.545, 1.035, 1.525, 2.015):
        diff_contact(cell, x, p_mid, mcon=x in (1.035, 2.015))
    for y in (1.80, 2.32):
        diff_contact(cell, 2.855, y)
    diff_contact(cell, 2.015, 1.80)
    box(cell, LI, 1.93, 1.80, 2.10, p_mid)

    # control pull-downs: keep_a | lbl | vss | robust | ctl_b | lbl | keep_b
    box(cell, DIFF, 0.40, n_bottom, 2.10, n_top)
    for x1, x2 in ((0.685, 0.835), (1.235, 1.385), (1.665, 1.815)):
        box(cell, POLY, x1, p_bottom - 0.13, x2, n_top + 0.13)
    for x in (0.545, 1.035, 1.955):
        diff_contact(cell, x, n_mid, mcon=x == 1.035)

    # control gate contacts
    box(cell, POLY, 0.75, lbl_y - 0.165, 1.02, lbl_y + 0.165)
    box(cell, POLY, 1.73, lbl_y - 0.165, 2.00, lbl_y + 0.165)
    poly_contact(cell, 0.885, lbl_y)
    poly_contact(cell, 1.865, lbl_y)
    box(cell, POLY, 1.175, robust_y - 0.165, 1.445, robust_y + 0.165)
    poly_contact(cell, 1.31, robust_y)

    # keep_a and keep_b, on li clear of both sides
    box(cell, LI, 0.46, gate_y, 0.63, n_mid)
    box(cell, LI, 1.44, gate_y - 0.085, 1.97, gate_y + 0.085)
    box(cell, LI, 1.44, gate_y - 0.085, 1.61, n_mid + 0.085)
    box(cell, LI, 1.44, n_mid - 0.085, 2.04, n_mid + 0.085)

    # sleep: vss | sleep | lbl, and the substrate tap on its source
    box(cell, DIFF, 2.37, n_bottom, 3.09, n_top)
    box(cell, POLY, 2.655, n_bottom - 0.13, 2.805, sleep_y - 0.085)
    box(cell, POLY, 2.625, sleep_y - 0.165, 2.895, sleep_y + 0.165)
    poly_contact(cell, 2.76, sleep_y)
    diff_contact(cell, 2.515, n_mid, mcon=True)
    diff_contact(cell, 2.945, n_mid)
    diff_contact(cell, 2.30, 4.065)
    box(cell, LI, 2.215, n_mid - 0.005, 2.60, n_mid + 0.165)
    box(cell, LI, 2.215, n_mid, 2.385, 4.065)

    # lbl spine and its drops to the track
    box(cell, LI, spine - 0.085, 0.51, spine + 0.085, n_mid)
    box(cell, LI, 0.245, -0.015, 0.415, 0.51)
    square(cell, MCON, 0.33, 0.07, 0.17)
    box(cell, MET1, 0.185, -0.07, 1.31, 0.21)
    via_stack(cell, TRACKS["lbl0"], 0.07)
    square(cell, MCON, spine, lbl_y, 0.17)
    box(cell, MET1, 0.74, lbl_y - 0.16, spine + 0.145, lbl_y + 0.16)
    via_stack(cell, TRACKS["lbl0"], lbl_y)

    # vss bar
    box(cell, MET1, 0.89, n_mid - 0.16, 2.66, n_mid + 0.16)
    via_stack(cell, TRACKS["vss"], n_mid)

    # control lines and vdd rails
    line(cell, MET1, 0.35, 0.67)  # vdd
    line(cell, MET1, pch_y - 0.115, pch_y + 0.115)  # pch_b
    line(cell, MET1, p_mid - 0.16, p_mid + 0.16)  # vdd
    line(cell, MET1, robust_y - 0.115, robust_y + 0.115)  # robust
    line(cell, MET1, sleep_y - 0.115, sleep_y + 0.115)  # sleep
    for y in (0.51, p_mid):
        via_stack(cell, TRACKS["vdd"], y)
        via_stack(cell, TRACKS["vdd_right"], y)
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
    for text, y in (("pch_b", 1.20), ("robust", 3.88), ("sleep", 4.25)):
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
