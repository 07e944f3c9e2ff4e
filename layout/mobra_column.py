# Layout of mobra_column: eight mobra_cell entries and the bit-line heads of both ports, drawn from SKY130 layers (um).
#
# Entries are 3.22 wide and 3.76 high and mirrored in pairs. Entry 2k is drawn upward from its read stacks
# at y = 3.76 * 2k, and entry 2k + 1 is its mirror image above it, so that the two share an n well and an
# n-tap row, and each pair shares a p-tap row with the next. Every read stack keeps its side (lbl0 left).
# Each head is 4.315 high. The port-0 head lies upside down on entry 7 from y = 30.08, and the port-1 head,
# its mirror image left to right, lies above it from y = 34.395, so that their keeper rows meet with no tap
# between them. Each head has its own n tap under the vdd source of its control pull-ups. The column
# outline is (0, 0) to (3.22, 38.71), and columns abut left to right at a 3.22 pitch.
#
# Met2 tracks, 0.14 wide with landing pads at the vias, run the full height at these x centres:
# wbl 0.23, vdd 0.69, lbl0 1.15, vss 1.61, lbl1 2.07, vdd 2.53, wblb 2.99.
# Each local bit line has a supply track on both sides and stops 0.07 short of both column ends. Met3
# straps run the full height: vss 1.045-2.175 over both local bit lines, and vdd 0-0.745 and 2.475-3.22,
# with via2 down to the supply tracks in every entry.
#
# Met1 lines run the full width. Entry k, from its read-stack edge: rwl0 0.125-0.355, rwl1 1.145-1.375,
# wwl 1.885-2.115, vdd 3.15-3.41. Each head, from its outer edge: sleep 0.07-0.30, robust 0.44-0.67,
# vdd 1.91-2.23, pch_b 3.065-3.295, vdd 3.71-4.03. The array joins the two heads' pieces of pch_b, robust
# and sleep at its edge.

import argparse
import os

import klayout.db as db

DIFF, TAP, NWELL, POLY = (65, 20), (65, 44), (64, 20), (66, 20)
LICON, LI, MCON, MET1, VIA, MET2 = (66, 44), (67, 20), (67, 44), (68, 20), (68, 44), (69, 20)
VIA2, MET3 = (69, 44), (70, 20)
NSDM, PSDM, NPC, HVTP, LVTN = (93, 44), (94, 20), (95, 20), (78, 44), (125, 44)
TAP_IMPLANT = 0.13  # past each tap edge, since the opposite implant that meets it must clear the tap by 0.13
MET1_LABEL, MET2_LABEL, BOUNDARY = (68, 5), (69, 5), (235, 4)

WIDTH, ENTRIES = 3.22, 8
XC = WIDTH / 2
PITCH = 0.46  # met2 track pitch
TRACKS = {"wbl": XC - 3 * PITCH, "vdd": XC - 2 * PITCH, "lbl0": XC - PITCH, "vss": XC,
          "lbl1": XC + PITCH, "vdd_right": XC + 2 * PITCH, "wblb": XC + 3 * PITCH}

layout = db.Layout()
layout.dbu = 0.001


def box(cell, layer, x1, y1, x2, y2):
    cell.shapes(layout.layer(*layer)).insert(db.DBox(x1, y1, x2, y2))


def cbox(cell, layer, x1, y1, x2, y2):
    # x from the column's centre line
    box(cell, layer, XC + x1, y1, XC + x2, y2)


def region(x1, y1, x2, y2):
    return db.Region(db.DBox(x1, y1, x2, y2).to_itype(layout.dbu))


def implant_around(x1, y1, x2, y2):
    return region(x1 - TAP_IMPLANT, y1 - TAP_IMPLANT, x2 + TAP_IMPLANT, y2 + TAP_IMPLANT)


def square(cell, layer, x, y, size):
    box(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def csquare(cell, layer, x, y, size):
    square(cell, layer, XC + x, y, size)


def side_box(cell, layer, side, left, right, y1, y2):
    # an x range right of the centre line, or its mirror image left of it
    if side > 0:
        cbox(cell, layer, left, y1, right, y2)
    else:
        cbox(cell, layer, -right, y1, -left, y2)


def diff_contact(cell, x, y, mcon=False):
    square(cell, LICON, x, y, 0.17)
    box(cell, LI, x - 0.085, y - 0.165, x + 0.085, y + 0.165)
    if mcon:
        square(cell, MCON, x, y, 0.17)


def poly_contact(cell, x, y, npc=True, mcon=True, horizontal=False):
    square(cell, LICON, x, y, 0.17)
    if horizontal:
        box(cell, LI, x - 0.165, y - 0.085, x + 0.165, y + 0.085)
    else:
        box(cell, LI, x - 0.085, y - 0.165, x + 0.085, y + 0.165)
    if mcon:
        square(cell, MCON, x, y, 0.17)
    if npc:
        box(cell, NPC, x - 0.185, y - 0.185, x + 0.185, y + 0.185)  # npc opens the poly under a contact


def contact(cell, x, y, horizontal=False):
    # licon and li, from the centre line; li runs 0.08 past the licon along x or y
    csquare(cell, LICON, x, y, 0.17)
    if horizontal:
        cbox(cell, LI, x - 0.165, y - 0.085, x + 0.165, y + 0.085)
    else:
        cbox(cell, LI, x - 0.085, y - 0.165, x + 0.085, y + 0.165)


def gate_contact(cell, x, y, horizontal=False, mcon=True):
    contact(cell, x, y, horizontal)
    if mcon:
        csquare(cell, MCON, x, y, 0.17)


def via_stack(cell, x, y):
    square(cell, VIA, x, y, 0.15)
    box(cell, MET2, x - 0.13, y - 0.16, x + 0.13, y + 0.16)


def via(cell, x, y):
    via_stack(cell, XC + x, y)


def via2(cell, x, y):
    csquare(cell, VIA2, x, y, 0.2)
    cbox(cell, MET2, x - 0.14, y - 0.185, x + 0.14, y + 0.185)


def line(cell, layer, y1, y2):
    box(cell, layer, 0, y1, WIDTH, y2)


# ENTRY
# Drawn with its read stacks at the bottom edge, whose p-tap row it shares with the entry below, and its
# pull-ups at the top edge, whose n well and n tap it shares with the entry above.
RW0_Y = 0.24  # rw0 gate contact, 0.21 of poly from the mirrored one across the edge
C_BOTTOM = RW0_Y + 0.275
C_TOP = C_BOTTOM + 0.84
READ_Y = C_BOTTOM + 0.2  # read stack contacts and their vias
GATE_Y = C_TOP + 0.275  # rw1 and wwl contacts
A_BOTTOM = GATE_Y + 0.275
A_TOP = A_BOTTOM + 0.42
A_MID = A_BOTTOM + 0.21
CROSS_Y = A_TOP + 0.275  # q and qb gate contacts
Q_LANE = CROSS_Y + 0.34  # li from q to its gate contact
B_BOTTOM = CROSS_Y + 0.385
B_TOP = B_BOTTOM + 0.42
B_MID = B_BOTTOM + 0.21
VDD_Y = B_MID + 0.085  # vdd contact, raised clear of the q li
HEIGHT = B_TOP + 0.355  # half of an n-tap row, 0.27 from the pull-up gates
WELL_EDGE = A_TOP + 0.36
RWL0_LANE = (RW0_Y - 0.115, RW0_Y + 0.115)
RWL1_LANE = (GATE_Y - 0.485, GATE_Y - 0.255)
WWL_LANE = (GATE_Y + 0.255, GATE_Y + 0.485)
STRAP_Y = GATE_Y - 0.40  # via2 from the met3 straps to the supply tracks


def draw_entry():
    cell = layout.create_cell("mobra_cell")

    # read stacks: lbl0 | rwl0 | mid0 | q | vss | q | mid1 | rwl1 | lbl1
    cbox(cell, DIFF, -0.935, C_BOTTOM, 0.935, C_TOP)
    cbox(cell, POLY, -0.65, RW0_Y - 0.135, -0.50, C_TOP + 0.13)
    cbox(cell, POLY, -0.83, RW0_Y - 0.135, -0.50, RW0_Y + 0.135)  # wide and low, to keep the edge close
    cbox(cell, POLY, -0.29, C_BOTTOM - 0.28, -0.14, C_TOP + 0.13)
    cbox(cell, POLY, -0.29, C_BOTTOM - 0.28, 0.29, C_BOTTOM - 0.13)
    cbox(cell, POLY, 0.14, C_BOTTOM - 0.28, 0.29, B_BOTTOM)  # q, up to the pull-up
    cbox(cell, POLY, 0.50, C_BOTTOM - 0.13, 0.65, GATE_Y + 0.165)
    cbox(cell, POLY, 0.50, GATE_Y - 0.165, 0.77, GATE_Y + 0.165)
    for x in (-0.79, 0, 0.79):
        contact(cell, x, READ_Y)
        contact(cell, x, READ_Y + 0.34)  # two cuts, since both ports' read current may share the vss one
        cbox(cell, LI, x - 0.085, READ_Y, x + 0.085, READ_Y + 0.34)
    cbox(cell, LI, -0.085, 0, 0.085, A_MID)  # from the p tap on the edge to both vss sources
    gate_contact(cell, -0.665, RW0_Y, horizontal=True)
    cbox(cell, NPC, -0.85, 0, -0.48, RW0_Y + 0.185)  # meets the mirrored entry's
    gate_contact(cell, 0.635, GATE_Y, horizontal=True)
    cbox(cell, NPC, 0.45, GATE_Y - 0.185, 1.30, GATE_Y + 0.185)  # one npc with the wwl contact, too close for two

    # write access and pull-downs: wbl | wwl | q | qb | vss | q | qb | wwl | wblb
    cbox(cell, DIFF, -1.455, A_BOTTOM, 1.455, A_TOP)
    for side in (-1, 1):
        side_box(cell, POLY, side, 1.04, 1.19, GATE_Y - 0.165, A_TOP + 0.13)
        side_box(cell, POLY, side, 0.98, 1.25, GATE_Y - 0.165, GATE_Y + 0.165)
        gate_contact(cell, side * 1.115, GATE_Y)
    cbox(cell, NPC, -1.30, GATE_Y - 0.185, -0.93, GATE_Y + 0.185)
    cbox(cell, POLY, -0.29, A_BOTTOM - 0.13, -0.14, B_BOTTOM)  # qb, up to the pull-up
    for x in (-0.75, 0, 0.75):
        contact(cell, x, A_MID)
    for x in (-1.33, 1.33):
        contact(cell, x, A_MID, horizontal=True)

    # cross-coupling: qb crosses on met1, q on li above it
    cbox(cell, POLY, -0.38, CROSS_Y - 0.165, -0.11, B_BOTTOM - 0.13)
    cbox(cell, POLY, 0.11, CROSS_Y - 0.165, 0.38, B_BOTTOM - 0.13)
    gate_contact(cell, -0.245, CROSS_Y, horizontal=True)
    gate_contact(cell, 0.245, CROSS_Y, mcon=False)
    cbox(cell, NPC, -0.43, CROSS_Y - 0.185, 0.43, CROSS_Y + 0.185)  # one npc over both contacts
    cbox(cell, LI, 0.16, CROSS_Y, 0.33, Q_LANE + 0.085)
    cbox(cell, LI, -1.365, Q_LANE - 0.085, 0.33, Q_LANE + 0.085)
    cbox(cell, LI, -0.835, A_MID, -0.665, Q_LANE + 0.085)
    cbox(cell, LI, -1.365, Q_LANE - 0.085, -1.195, B_MID)
    cbox(cell, LI, 0.665, A_MID, 0.835, B_MID + 0.085)
    cbox(cell, LI, 0.665, B_MID - 0.085, 1.365, B_MID + 0.085)
    csquare(cell, MCON, 0.75, CROSS_Y, 0.17)
    cbox(cell, MET1, -0.39, CROSS_Y - 0.115, 0.895, CROSS_Y + 0.115)

    # latch pull-ups: q | qb | vdd | q | qb
    cbox(cell, DIFF, -1.425, B_BOTTOM, 1.425, B_TOP)
    cbox(cell, POLY, -1.14, B_BOTTOM - 0.13, -0.14, B_TOP + 0.13)
    cbox(cell, POLY, 0.14, B_BOTTOM - 0.13, 1.14, B_TOP + 0.13)
    for x in (-1.28, 1.28):
        contact(cell, x, B_MID)
    contact(cell, 0, VDD_Y, horizontal=True)
    cbox(cell, LI, -0.085, VDD_Y, 0.085, HEIGHT)  # to the n tap on the edge

    # word lines
    line(cell, MET1, *RWL0_LANE)
    line(cell, MET1, *RWL1_LANE)
    line(cell, MET1, *WWL_LANE)
    cbox(cell, MET1, 0.49, RWL1_LANE[0], 0.78, GATE_Y + 0.115)
    for side in (-1, 1):
        side_box(cell, MET1, side, 0.97, 1.26, GATE_Y - 0.115, WWL_LANE[1])

    # drops to the met2 tracks and the vdd rail
    for side in (-1, 1):
        side_box(cell, MET1, side, 0.30, 0.935, READ_Y - 0.13, READ_Y + 0.13)
        csquare(cell, MCON, side * 0.79, READ_Y, 0.17)
        via(cell, side * PITCH, READ_Y)
        side_box(cell, LI, side, 1.245, 1.415, A_MID, CROSS_Y + 0.085)
        side_box(cell, MET1, side, 1.185, 1.54, CROSS_Y - 0.13, CROSS_Y + 0.13)
        csquare(cell, MCON, side * 1.33, CROSS_Y, 0.17)
        via(cell, side * 3 * PITCH, CROSS_Y)
    cbox(cell, MET1, -0.16, READ_Y - 0.13, 0.16, READ_Y + 0.13)
    csquare(cell, MCON, 0, READ_Y, 0.17)
    via(cell, 0, READ_Y)
    line(cell, MET1, VDD_Y - 0.13, VDD_Y + 0.13)
    csquare(cell, MCON, 0, VDD_Y, 0.17)
    for side in (-1, 1):
        via(cell, side * 2 * PITCH, VDD_Y)

    # straps
    for x, y in ((0, STRAP_Y - 0.40), (0, STRAP_Y), (-1.03, STRAP_Y), (1.03, STRAP_Y)):
        via2(cell, x, y)
    cbox(cell, MET2, -0.14, READ_Y - 0.16, 0.14, STRAP_Y)  # one pad for the vss via and via2 cuts
    return cell


# HEAD
# Drawn from the keeper row at its inner edge to the sleep line at its outer edge.
K_BOTTOM = 0.235  # keeper gates 0.21 of poly from the other head's
K_TOP, K_MID = K_BOTTOM + 0.42, K_BOTTOM + 0.21
GATE_Y_KEEP = K_TOP + 0.33  # keeper gate contacts
PCH_Y = K_TOP + 0.48  # pch_b contact, 0.21 of poly from the keep_b gate
PRE_BOTTOM = PCH_Y + 0.32  # licon.9 with psdm.5a: 0.235 from p diffusion
P_BOTTOM = PRE_BOTTOM + 0.58
P_TOP, P_MID = P_BOTTOM + 0.42, P_BOTTOM + 0.21
LBL_Y = P_TOP + 0.32  # control gate contacts
N_BOTTOM = LBL_Y + 0.29
N_TOP, N_MID = N_BOTTOM + 0.42, N_BOTTOM + 0.21
ROBUST_Y = N_MID + 0.485
SLEEP_Y = ROBUST_Y + 0.37
HEAD_HEIGHT = SLEEP_Y + 0.185  # half a met1 spacing past the sleep line


def draw_head():
    cell = layout.create_cell("mobra_lbl")
    pre_bottom, p_bottom, n_bottom = PRE_BOTTOM, P_BOTTOM, N_BOTTOM
    p_top, n_top, p_mid, n_mid = P_TOP, N_TOP, P_MID, N_MID
    gate_y, pch_y, lbl_y, robust_y, sleep_y = GATE_Y_KEEP, PCH_Y, LBL_Y, ROBUST_Y, SLEEP_Y
    spine = 2.89  # li that joins every lbl drain on the right

    # wells, taps and implants
    box(cell, NWELL, 0, 0, WIDTH, p_top + 0.20)
    tap_n = (0.94, K_TOP + 0.27, 1.13, p_bottom - 0.27)
    n_tap_implant = implant_around(*tap_n)
    p_plus = region(0, 0, WIDTH, p_top + 0.29) - n_tap_implant
    cell.shapes(layout.layer(*PSDM)).insert(p_plus)  # p+ source and drain of the six PMOS, less the n tap
    cell.shapes(layout.layer(*NSDM)).insert(n_tap_implant)
    p_tap_y = n_top + 0.475
    tap_p = (2.175, p_tap_y - 0.205, 2.425, p_tap_y + 0.205)
    p_tap_implant = region(tap_p[0] - TAP_IMPLANT, tap_p[1] - TAP_IMPLANT, tap_p[2] + TAP_IMPLANT, HEAD_HEIGHT)
    n_plus = region(0, p_top + 0.29, WIDTH, HEAD_HEIGHT) - p_tap_implant
    cell.shapes(layout.layer(*NSDM)).insert(n_plus)  # n+ source and drain of the four NMOS
    cell.shapes(layout.layer(*PSDM)).insert(p_tap_implant)  # p+ for the substrate tap, out to the outer edge
    box(cell, TAP, *tap_p)

    # keeper legs: lbl | keep_a | vdd | keep_b | lbl
    box(cell, DIFF, 0.185, K_BOTTOM, 3.035, K_TOP)
    box(cell, POLY, 0.47, K_BOTTOM - 0.13, 1.47, K_TOP + 0.13)
    box(cell, POLY, 1.75, K_BOTTOM - 0.13, 2.75, K_TOP + 0.13)
    box(cell, POLY, 0.47, K_TOP + 0.13, 0.74, gate_y + 0.165)
    box(cell, POLY, 1.75, K_TOP + 0.13, 2.02, gate_y + 0.165)
    poly_contact(cell, 0.605, gate_y, mcon=False)
    poly_contact(cell, 1.885, gate_y, mcon=False, npc=False)
    for x in (0.33, XC, spine):
        diff_contact(cell, x, K_MID, mcon=x == XC)

    # n tap under the vdd source of the control pull-ups, tied to it on li
    box(cell, TAP, *tap_n)
    square(cell, LICON, 1.035, (tap_n[1] + tap_n[3]) / 2, 0.17)
    box(cell, LI, 0.95, tap_n[1] + 0.12, 1.12, p_mid)

    # precharge and control pull-ups: keep_a | lbl | vdd | robust | keep_b | lbl | vdd | pch_b | lbl
    box(cell, DIFF, 0.40, p_bottom, 1.89, p_top)
    box(cell, DIFF, 1.89, pre_bottom, 3.00, p_top)
    box(cell, POLY, 2.215, pre_bottom - 0.13, 2.715, p_top + 0.13)
    box(cell, POLY, 2.30, pch_y - 0.135, 2.63, pre_bottom - 0.13)
    poly_contact(cell, 2.465, pch_y, npc=False)
    box(cell, NPC, 1.70, gate_y - 0.185, 2.65, pch_y + 0.185)  # one npc over the keep_b and pch_b contacts, too close for two
    for x in (0.545, 1.035, 1.525, 2.015):
        diff_contact(cell, x, p_mid, mcon=x in (1.035, 2.015))
    for y in (pre_bottom + 0.24, pre_bottom + 0.76):
        diff_contact(cell, 2.855, y)
    diff_contact(cell, 2.015, pre_bottom + 0.24)
    box(cell, LI, 1.93, pre_bottom + 0.24, 2.10, p_mid)

    # control pull-downs: keep_a | lbl | vss | robust | ctl_b | lbl | keep_b
    box(cell, DIFF, 0.40, n_bottom, 2.10, n_top)
    for x1, x2 in ((0.685, 0.835), (1.235, 1.385), (1.665, 1.815)):
        box(cell, POLY, x1, p_bottom - 0.13, x2, n_top + 0.13)
    for x in (0.545, 1.035, 1.955):
        diff_contact(cell, x, n_mid, mcon=x == 1.035)

    # control gate contacts
    box(cell, POLY, 0.755, lbl_y - 0.165, 1.025, lbl_y + 0.165)
    box(cell, POLY, 1.73, lbl_y - 0.165, 2.00, lbl_y + 0.165)
    poly_contact(cell, 0.89, lbl_y)
    poly_contact(cell, 1.865, lbl_y)
    box(cell, POLY, 1.175, robust_y - 0.165, 1.445, robust_y + 0.165)
    poly_contact(cell, 1.31, robust_y, horizontal=True)

    # keep_a and keep_b, on li clear of both sides
    box(cell, LI, 0.465, gate_y, 0.635, n_mid)
    box(cell, LI, 1.44, gate_y - 0.085, 1.97, gate_y + 0.085)
    box(cell, LI, 1.44, gate_y - 0.085, 1.61, n_mid + 0.085)
    box(cell, LI, 1.44, n_mid - 0.085, 2.04, n_mid + 0.085)

    # sleep: vss | sleep | lbl, and the substrate tap on its source
    box(cell, DIFF, 2.37, n_bottom, 3.09, n_top)
    # The sleep gate is contacted beside the robust one and reaches its line on li, so that no npc
    # sets the outer edge.
    box(cell, POLY, 2.655, n_bottom - 0.13, 2.805, robust_y - 0.085)
    box(cell, POLY, 2.625, robust_y - 0.165, 2.895, robust_y + 0.165)
    poly_contact(cell, 2.76, robust_y, mcon=False, horizontal=True)
    box(cell, LI, 2.675, robust_y, 2.845, sleep_y + 0.085)
    square(cell, MCON, 2.76, sleep_y, 0.17)
    diff_contact(cell, 2.515, n_mid, mcon=True)
    diff_contact(cell, 2.945, n_mid)
    diff_contact(cell, 2.30, p_tap_y)
    box(cell, LI, 2.215, n_mid - 0.005, 2.60, n_mid + 0.165)
    box(cell, LI, 2.215, n_mid, 2.385, p_tap_y)

    # lbl spine and its drops to the track
    drop_y = K_MID - 0.44
    box(cell, LI, spine - 0.085, K_MID, spine + 0.085, n_mid)
    box(cell, LI, 0.245, drop_y - 0.085, 0.415, K_MID)
    square(cell, MCON, 0.33, drop_y, 0.17)
    box(cell, MET1, 0.185, drop_y - 0.14, 1.31, drop_y + 0.14)
    via_stack(cell, TRACKS["lbl0"], drop_y)
    square(cell, MCON, spine, lbl_y, 0.17)
    box(cell, MET1, 0.74, lbl_y - 0.16, spine + 0.145, lbl_y + 0.16)
    via_stack(cell, TRACKS["lbl0"], lbl_y)

    # vss bar
    box(cell, MET1, 0.89, n_mid - 0.16, 2.66, n_mid + 0.16)
    via_stack(cell, TRACKS["vss"], n_mid)

    # control lines and vdd rails
    line(cell, MET1, K_MID - 0.16, K_MID + 0.16)  # vdd
    line(cell, MET1, pch_y - 0.115, pch_y + 0.115)  # pch_b
    line(cell, MET1, p_mid - 0.16, p_mid + 0.16)  # vdd
    line(cell, MET1, robust_y - 0.115, robust_y + 0.115)  # robust
    line(cell, MET1, sleep_y - 0.115, sleep_y + 0.115)  # sleep
    for y in (K_MID, p_mid):
        via_stack(cell, TRACKS["vdd"], y)
        via_stack(cell, TRACKS["vdd_right"], y)
    return cell


# COLUMN
ARRAY_TOP = ENTRIES * HEIGHT
HEADS_MID = ARRAY_TOP + HEAD_HEIGHT
COLUMN_TOP = HEADS_MID + HEAD_HEIGHT


def entry_place(k):
    # the y of entry k's read-stack edge, and +1 where the entry is drawn upward from it
    return (k * HEIGHT, 1) if k % 2 == 0 else ((k + 1) * HEIGHT, -1)


def draw_column():
    top = layout.create_cell("mobra_column")
    entry, head = draw_entry(), draw_head()
    nsdm, psdm, nwell, lvtn, hvtp = (db.Region() for _ in range(5))

    def band(bands, y, direction, low, high):
        y1, y2 = sorted((y + direction * low, y + direction * high))
        bands.insert(db.DBox(0, y1, WIDTH, y2).to_itype(layout.dbu))

    for k in range(ENTRIES):
        y, direction = entry_place(k)
        mirrored = db.DTrans.M0 if direction < 0 else db.DTrans.R0
        top.insert(db.DCellInstArray(entry.cell_index(), db.DTrans(mirrored, 0, y)))
        band(nsdm, y, direction, 0, WELL_EDGE)
        band(psdm, y, direction, WELL_EDGE, HEIGHT)
        band(nwell, y, direction, WELL_EDGE, HEIGHT)
        band(lvtn, y, direction, C_BOTTOM - 0.18, C_TOP + 0.18)
        band(hvtp, y, direction, B_BOTTOM - 0.18, HEIGHT)

    # the port-0 head upside down on the entries, the port-1 head mirrored left to right above it
    top.insert(db.DCellInstArray(head.cell_index(), db.DTrans(db.DTrans.M0, 0, HEADS_MID)))
    top.insert(db.DCellInstArray(head.cell_index(), db.DTrans(db.DTrans.M90, WIDTH, HEADS_MID)))

    # P TAPS
    # On the read-stack edges between pairs, tied to both entries' vss contacts by li.
    for y in (2 * HEIGHT, 4 * HEIGHT, 6 * HEIGHT):
        cbox(top, TAP, -0.30, y - 0.145, 0.30, y + 0.145)
        csquare(top, LICON, 0, y, 0.17)
        tap_implant = implant_around(XC - 0.30, y - 0.145, XC + 0.30, y + 0.145)
        psdm += tap_implant
        nsdm -= tap_implant

    # N TAPS
    # Between two facing pull-up rows, in each pair.
    for y in [(2 * k + 1) * HEIGHT for k in range(ENTRIES // 2)]:
        cbox(top, TAP, -0.30, y - 0.085, 0.30, y + 0.085)
        csquare(top, LICON, 0, y, 0.17)
        tap_implant = implant_around(XC - 0.30, y - 0.085, XC + 0.30, y + 0.085)
        nsdm += tap_implant
        psdm -= tap_implant

    for layer, shapes in ((NSDM, nsdm), (PSDM, psdm), (NWELL, nwell), (LVTN, lvtn), (HVTP, hvtp)):
        top.shapes(layout.layer(*layer)).insert(shapes.merged())

    # MET2 TRACKS AND MET3 STRAPS
    # lbl0 and lbl1 stop short of both column ends, so that nothing beyond them joins the local bit lines.
    for name, x in TRACKS.items():
        low, high = (0.07, COLUMN_TOP - 0.07) if name.startswith("lbl") else (0, COLUMN_TOP)
        box(top, MET2, x - 0.07, low, x + 0.07, high)
    cbox(top, MET3, -0.565, 0, 0.565, COLUMN_TOP)  # vss, over both local bit lines
    box(top, MET3, 0, 0, XC - 0.865, COLUMN_TOP)  # vdd
    box(top, MET3, XC + 0.865, 0, WIDTH, COLUMN_TOP)  # vdd
    box(top, BOUNDARY, 0, 0, WIDTH, COLUMN_TOP)

    # PORT LABELS
    def label(layer, text, x, y):
        top.shapes(layout.layer(*layer)).insert(db.DText(text, db.DTrans(x, y)))

    for k in range(ENTRIES):
        y, direction = entry_place(k)
        label(MET1_LABEL, f"rwl0_{k}", 0.3, y + direction * RW0_Y)
        label(MET1_LABEL, f"rwl1_{k}", 0.3, y + direction * sum(RWL1_LANE) / 2)
        label(MET1_LABEL, f"wwl{k}", 0.3, y + direction * sum(WWL_LANE) / 2)
    for text, y in (("pch_b", PCH_Y), ("robust", ROBUST_Y), ("sleep", SLEEP_Y)):
        label(MET1_LABEL, text, 0.3, HEADS_MID - y)
        label(MET1_LABEL, text, 0.3, HEADS_MID + y)
    for name in ("wbl", "vdd", "lbl0", "vss", "lbl1", "wblb"):
        label(MET2_LABEL, name, TRACKS[name], 1.0)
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
