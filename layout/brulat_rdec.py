#!/usr/bin/env python3
# ------------------------------------------------------------------------
# brulat_rdec.py  read address decoder and RWL drivers
# ------------------------------------------------------------------------

import sys

import klayout.db as db

from draw import box, label, layout, square, via_stack, write

# Gates run horizontally, so a device's width is its extent in x. Every
# band is 1.86 high; odd bands are mirrored, so that sources on the band
# edges are shared with the neighbour.
PITCH    = 1.86
ROWS     = 16
BOTTOM   = -0.80
TOP      = ROWS * PITCH + 0.80
NAND_W   = 0.84
ROW_NAND_N = 1.68                        # row NAND NMOS stack, twice the predecoder's
ROW_NAND_P = 1.47                        # row NAND PMOS pair
DRIVE_P  = 1.47                          # RWL driver PMOS, four fingers
DRIVE_N  = 0.63                          # RWL driver NMOS, four fingers
GAP_P    = 0.80                          # row NAND PMOS to driver PMOS, room for an ntap
A_PAD    = 1.36                          # NAND input a (next to the output)
B_PAD    = 0.50                          # NAND input b
OUT_Y    = 0.93                          # predecoder output track
RWL_Y    = 1.475
FINGERS  = (0.235, 0.695, 1.165, 1.625)  # folded devices, sources on 0, 0.93, 1.86
DRAINS   = (0.465, 1.395)
STRIPE   = 0.52                          # vdd and vss stripes
LINE     = 0.40                          # predecoded line pitch
INPUT    = 0.55                          # address line pitch


# ------------------------------------------------------------------------
# Primitives
# ------------------------------------------------------------------------

def licon_row(cell, x0, x1, y):
    """licons across a diffusion from x0 to x1 at height y, with their li"""
    count = int((x1 - x0 - 0.29) / 0.34 + 1e-6) + 1
    centre = (x0 + x1) / 2
    xs = [centre + 0.34 * (index - (count - 1) / 2) for index in range(count)]
    for x in xs:
        square(cell, "licon", x, y, 0.17)
    box(cell, "li", xs[0] - 0.175, y - 0.085, xs[-1] + 0.175, y + 0.085)
    return xs


def licons_at(cell, xs, y):
    """licons at the given x, with their li"""
    for x in xs:
        square(cell, "licon", x, y, 0.17)
    box(cell, "li", xs[0] - 0.175, y - 0.085, xs[-1] + 0.175, y + 0.085)


def mcon_row(cell, xs, y):
    """mcons at their own pitch along a licon row's li, under one met1 strip"""
    count = int((xs[-1] - xs[0] + 0.18) / 0.36 + 1e-6) + 1
    centre = (xs[0] + xs[-1]) / 2
    ms = [centre + 0.36 * (index - (count - 1) / 2) for index in range(count)]
    for x in ms:
        square(cell, "mcon", x, y, 0.17)
    box(cell, "met1", ms[0] - 0.145, y - 0.13, ms[-1] + 0.145, y + 0.13)


def poly_contact(cell, x, y, upright=True, metal=True):
    """licon on a poly pad, with npc, li and optionally mcon and met1"""
    square(cell, "licon", x, y, 0.17)
    square(cell, "npc", x, y, 0.37)
    if upright:
        box(cell, "poly", x - 0.135, y - 0.165, x + 0.135, y + 0.165)
        box(cell, "li", x - 0.085, y - 0.17, x + 0.085, y + 0.17)
    else:
        box(cell, "poly", x - 0.165, y - 0.135, x + 0.165, y + 0.135)
        box(cell, "li", x - 0.17, y - 0.085, x + 0.17, y + 0.085)
    if metal:
        square(cell, "mcon", x, y, 0.17)
        if upright:
            box(cell, "met1", x - 0.13, y - 0.16, x + 0.13, y + 0.16)
        else:
            box(cell, "met1", x - 0.16, y - 0.13, x + 0.16, y + 0.13)


def via_upright(cell, x, y):
    """via from a met1 stub (0.26 tall) to a met2 track (0.26 wide)"""
    square(cell, "via", x, y, 0.15)
    box(cell, "met1", x - 0.16, y - 0.13, x + 0.16, y + 0.13)
    box(cell, "met2", x - 0.13, y - 0.16, x + 0.13, y + 0.16)


def ptap(cell, x, y):
    box(cell, "tap", x - 0.125, y - 0.205, x + 0.125, y + 0.205)
    square(cell, "licon", x, y, 0.17)
    box(cell, "psdm", x - 0.26, y - 0.33, x + 0.25, y + 0.33)


def ntap(cell, x, y, width=0.25, height=0.41):
    box(cell, "tap", x - width / 2, y - height / 2, x + width / 2, y + height / 2)
    square(cell, "licon", x, y, 0.17)
    box(cell, "nsdm", x - width / 2 - 0.14, y - height / 2 - 0.125, x + width / 2 + 0.14, y + height / 2 + 0.125)


def transistors(cell, kind, x0, x1, y0, y1):
    """diffusion and its implant, which reaches 0.135 on the right to meet a tap's"""
    box(cell, "diff", x0, y0, x1, y1)
    box(cell, "nsdm" if kind == "n" else "psdm", x0 - 0.125, y0 - 0.125, x1 + 0.135, y1 + 0.125)


# ------------------------------------------------------------------------
# NAND2
# ------------------------------------------------------------------------
# NMOS stack vss | b | n1 | a | y on the lower half of the band, PMOS pair
# vdd | b | y | a | vdd across it. Both inputs are contacted left of the
# NMOS, where the met1 stubs land. The vss contacts sit at vss_x, on the
# lower edge over the source and on the upper edge over a ptap.

def nand2(cell, left, vss_x, n_width=NAND_W, p_width=NAND_W):
    n_right = left + n_width
    p_left = n_right + 0.685
    p_right = p_left + p_width
    xa, xb = left - 0.205, left - 0.65

    transistors(cell, "n", left, n_right, -0.145, 0.935)
    licon_row(cell, left, n_right, 0.0)
    licon_row(cell, left, n_right, 0.79)
    transistors(cell, "p", p_left, p_right, -0.145, PITCH + 0.145)
    for y in (0.0, 0.93, PITCH):
        licon_row(cell, p_left, p_right, y)

    # input b: lower NMOS gate, first PMOS gate
    box(cell, "poly", xb - 0.075, 0.14, n_right + 0.61, 0.29)
    box(cell, "poly", xb - 0.135, 0.14, xb + 0.135, B_PAD)
    box(cell, "poly", n_right + 0.46, 0.14, n_right + 0.61, 0.555)
    box(cell, "poly", n_right + 0.46, 0.375, p_right + 0.13, 0.555)
    poly_contact(cell, xb, B_PAD)

    # input a: upper NMOS gate, second PMOS gate
    box(cell, "poly", xa - 0.075, 0.50, n_right + 0.25, 0.65)
    box(cell, "poly", xa - 0.075, 0.50, xa + 0.075, A_PAD)
    box(cell, "poly", n_right + 0.10, 0.50, n_right + 0.25, 1.485)
    box(cell, "poly", n_right + 0.10, 1.305, p_right + 0.13, 1.485)
    poly_contact(cell, xa, A_PAD)
    box(cell, "npc", xb - 0.185, B_PAD - 0.185, xa + 0.185, A_PAD + 0.185)

    # output: both drains in li
    box(cell, "li", left + 0.165, 0.705, p_right - 0.165, 1.015)

    ptap(cell, vss_x, PITCH)
    box(cell, "li", vss_x - 0.175, PITCH - 0.085, vss_x + 0.175, PITCH + 0.085)
    box(cell, "li", vss_x - 0.175, -0.085, n_right - 0.1, 0.085)
    return {"xa": xa, "xb": xb, "p_left": p_left, "p_right": p_right}


# ------------------------------------------------------------------------
# Row cell: NAND2 and RWL driver
# ------------------------------------------------------------------------
# The driver is folded into four fingers a side, sources on rows 0, 0.93
# and 1.86 and drains between, so that it is only 1.47 + 0.63 um wide. Its
# NMOS sits next to the array, away from the well. The NAND's vss contacts
# move out over its input pads, which leaves the width between the NAND
# and the driver's PMOS free for the predecoded lines.
row = layout.create_cell("brulat_rdec_row")
drive_n_left = -0.665 - DRIVE_N
drive_n_right = drive_n_left + DRIVE_N
drive_p_left = drive_n_left - 0.52 - DRIVE_P
drive_p_right = drive_p_left + DRIVE_P
ROW_NAND = drive_p_left - GAP_P - 0.685 - ROW_NAND_N - ROW_NAND_P
ROW_VSS_LEFT = ROW_NAND - 0.65
ROW_VDD = drive_p_left + 0.42
ROW_VSS = drive_n_right - 0.21

nand = nand2(row, ROW_NAND, ROW_VSS_LEFT, ROW_NAND_N, ROW_NAND_P)
ROW_A, ROW_B = nand["xa"], nand["xb"]
for y in (0.0, PITCH):
    box(row, "li", nand["p_left"] + 0.06, y - 0.085, drive_p_right - 0.06, y + 0.085)
ntap(row, nand["p_right"] + GAP_P / 2, PITCH)

transistors(row, "p", drive_p_left, drive_p_right, -0.145, PITCH + 0.145)
transistors(row, "n", drive_n_left, drive_n_right, -0.145, PITCH + 0.145)
drive_rows = (0.0, DRAINS[0], 0.93, DRAINS[1], PITCH)
p_rows = {y: licon_row(row, drive_p_left, drive_p_right, y) for y in drive_rows}
n_rows = {y: licon_row(row, drive_n_left, drive_n_right, y) for y in drive_rows if y != 0.93}
# The middle source keeps one contact, clear of the drain link in the gap.
n_rows[0.93] = licon_row(row, drive_n_right - 0.42, drive_n_right, 0.93)

# gates: inner fingers reach the input contact, all four join in the gap
join = drive_p_right + 0.26
contact = drive_p_left - 0.32
for index, y in enumerate(FINGERS):
    start = contact - 0.135 if index in (1, 2) else drive_p_left - 0.13
    box(row, "poly", start, y - 0.09, join + 0.075, y + 0.09)
    box(row, "poly", join - 0.075, y - 0.075, drive_n_right + 0.13, y + 0.075)
box(row, "poly", join - 0.075, FINGERS[0] - 0.09, join + 0.075, FINGERS[-1] + 0.09)
poly_contact(row, contact, 0.93, metal=False)
box(row, "li", nand["p_right"] - 0.3, 0.845, contact, 1.015)

# drains joined in li across the gap and in met1 up to the RWL
for y in DRAINS:
    box(row, "li", p_rows[y][0] - 0.175, y - 0.085, n_rows[y][-1] + 0.175, y + 0.085)
    square(row, "mcon", join, y, 0.17)
box(row, "li", join - 0.085, DRAINS[0], join + 0.085, DRAINS[1])
square(row, "mcon", n_rows[DRAINS[1]][0], DRAINS[1], 0.17)
box(row, "met1", join - 0.16, DRAINS[0] - 0.13, join + 0.16, RWL_Y + 0.115)
box(row, "met1", join - 0.16, DRAINS[1] - 0.13, n_rows[DRAINS[1]][0] + 0.145, RWL_Y + 0.115)
box(row, "met1", join - 0.16, RWL_Y - 0.115, 0.0, RWL_Y + 0.115)

# The ptap's implant runs to x = 0 to merge with the array's, and its li
# ends over the contact to stay clear of the array's li.
ptap(row, drive_n_right + 0.395, 0.0)
box(row, "psdm", drive_n_right + 0.135, -0.33, 0.0, 0.33)
box(row, "li", n_rows[0.0][-1], -0.085, drive_n_right + 0.395, 0.085)
box(row, "li", drive_n_right + 0.31, -0.165, drive_n_right + 0.48, 0.165)

for x in (ROW_VSS_LEFT, ROW_VDD, ROW_VSS):
    for y in (0.0, PITCH):
        via_stack(row, x, y)
for x in (ROW_VDD, ROW_VSS):
    via_stack(row, x, 0.93)
ROW_WELL = (nand["p_left"] - 0.18, drive_p_right + 0.18)


# ------------------------------------------------------------------------
# Predecoder
# ------------------------------------------------------------------------
# A predecoder pair takes two bands: its NAND2 upright in the lower one and
# the second gate mirrored in the upper one, NMOS over NMOS and PMOS over
# PMOS, so that one vss and one vdd stripe serve the whole column. The NAND
# output climbs in li on the right to the second gate's input; the second
# gate's output leaves in met1 on OUT_Y of its band.
PRE_N = 0.0
PRE_P = PRE_N + NAND_W + 0.685
PRE_VSS = PRE_N - 0.65
PRE_VDD = PRE_P + 0.16                   # as far left as the NAND PMOS li allows
ENABLE = (-0.32, 1.35)                   # en contact, in the gate's frame
GATE_P_W = 2.87                          # one of the two chains of the group gate


def vss_edges(cell, xs):
    """vss li on both edges from an NMOS out to the vss stripe"""
    for y in (0.0, PITCH):
        box(cell, "li", PRE_VSS - 0.175, y - 0.085, xs[0], y + 0.085)


# group gate, a NOR of sel_b and en_b
# The PMOS stack is folded into two chains, vdd | sel | n1 | en | y and
# back, whose n1 rows are joined in li on the right so that the chains are
# parallel device for device. The NMOS pair is vss | sel | y | en | vss.
# sel runs straight through near the lower edge and en near the middle.
gate = layout.create_cell("brulat_rdec_gate")
gate_p_right = PRE_P + GATE_P_W
n1_link = gate_p_right + 0.135
SELECT = gate_p_right + 0.475
enable_join = PRE_P - 0.15

transistors(gate, "n", PRE_N, PRE_N + NAND_W, -0.145, PITCH + 0.145)
gate_n_rows = {y: licon_row(gate, PRE_N, PRE_N + NAND_W, y) for y in (0.0, 0.93, PITCH)}
vss_edges(gate, gate_n_rows[0.0])
transistors(gate, "p", PRE_P, gate_p_right, -0.145, PITCH + 0.145)
# edge contacts on the NAND PMOS's own pitch, which they meet on the edges
for y in (0.0, PITCH):
    licons_at(gate, [PRE_P + 0.25 + 0.34 * index for index in range(4)], y)
for y in DRAINS:
    xs = licon_row(gate, PRE_P, gate_p_right, y)
    box(gate, "li", xs[-1], y - 0.085, n1_link + 0.085, y + 0.085)
box(gate, "li", n1_link - 0.085, DRAINS[0] - 0.085, n1_link + 0.085, DRAINS[1] + 0.085)
gate_p_out = licon_row(gate, PRE_P, gate_p_right - 0.34, 0.93)

box(gate, "poly", SELECT - 0.075, FINGERS[0] - 0.09, SELECT + 0.075, FINGERS[3] + 0.09)
box(gate, "poly", PRE_P - 0.13, FINGERS[3] - 0.09, SELECT + 0.075, FINGERS[3] + 0.09)
box(gate, "poly", enable_join - 0.075, FINGERS[0] - 0.09, SELECT + 0.075, FINGERS[0] + 0.09)
box(gate, "poly", PRE_N - 0.13, 0.16, enable_join + 0.075, 0.31)
poly_contact(gate, SELECT, 0.93, metal=False)

for y in FINGERS[1:3]:
    box(gate, "poly", enable_join - 0.075, y - 0.09, gate_p_right + 0.13, y + 0.09)
box(gate, "poly", enable_join - 0.075, FINGERS[1] - 0.09, enable_join + 0.075, FINGERS[2] + 0.09)
box(gate, "poly", ENABLE[0] - 0.165, 1.075, enable_join + 0.075, 1.225)
box(gate, "poly", ENABLE[0] - 0.165, 1.075, ENABLE[0] + 0.165, ENABLE[1])
poly_contact(gate, *ENABLE, upright=False)

box(gate, "li", gate_n_rows[0.93][0] - 0.175, 0.845, gate_p_out[-1] + 0.175, 1.015)
mcon_row(gate, gate_n_rows[0.93], 0.93)

# inv2, two fingers a side, input joined on the right like the group gate
inv2 = layout.create_cell("brulat_rdec_inv2")
INVERT = PRE_P + 0.84 + 0.32
transistors(inv2, "n", PRE_N, PRE_N + 0.42, -0.145, PITCH + 0.145)
transistors(inv2, "p", PRE_P, PRE_P + 0.84, -0.145, PITCH + 0.145)
inv_n_rows = {y: licon_row(inv2, PRE_N, PRE_N + 0.42, y) for y in (0.0, 0.93, PITCH)}
inv_p_rows = {y: licon_row(inv2, PRE_P, PRE_P + 0.84, y) for y in (0.0, 0.93, PITCH)}
vss_edges(inv2, inv_n_rows[0.0])
for y in (0.465, 1.395):
    box(inv2, "poly", PRE_N - 0.13, y - 0.075, PRE_N + 0.87, y + 0.075)
    box(inv2, "poly", PRE_N + 0.72, y - 0.09, INVERT + 0.075, y + 0.09)
box(inv2, "poly", INVERT - 0.075, 0.375, INVERT + 0.075, 1.485)
poly_contact(inv2, INVERT, 0.93, metal=False)
box(inv2, "li", inv_n_rows[0.93][0] - 0.175, 0.845, inv_p_rows[0.93][-1] + 0.175, 1.015)
mcon_row(inv2, inv_n_rows[0.93], 0.93)


def pair(name, second, input_x):
    cell = layout.create_cell(name)
    nand = nand2(cell, PRE_N, PRE_VSS)
    cell.insert(db.DCellInstArray(second.cell_index(), db.DTrans(db.DTrans.M0, 0, 2 * PITCH)))

    # The ntap sits right of the NAND PMOS, 0.27 clear of the PMOS of the
    # pair below, and is drawn wide and short to stay under the output.
    tap_x = nand["p_right"] + 0.48
    ntap(cell, tap_x, 0.54, 0.41, 0.25)
    box(cell, "li", nand["p_right"] - 0.2, -0.085, tap_x + 0.085, 0.085)
    box(cell, "li", tap_x - 0.085, 0.0, tap_x + 0.085, 0.625)
    box(cell, "li", tap_x - 0.17, 0.455, tap_x + 0.17, 0.625)

    # NAND output up to the second gate's input
    box(cell, "li", nand["p_right"] - 0.3, 0.845, input_x + 0.085, 1.015)
    box(cell, "li", input_x - 0.085, 0.845, input_x + 0.085, 2 * PITCH - 0.93)

    for y in (0.0, PITCH, 2 * PITCH):
        via_stack(cell, PRE_VSS, y)
        via_stack(cell, PRE_VDD, y)
    return cell


low = pair("brulat_rdec_low", inv2, INVERT)
high = pair("brulat_rdec_high", gate, SELECT)
PRE_WELL = (PRE_P - 0.18, gate_p_right + 0.18)


# ------------------------------------------------------------------------
# Block
# ------------------------------------------------------------------------
# Left to right: the predecoder column under its address lines, then the
# rows, with the predecoded lines over the row NANDs.
top = layout.create_cell("brulat_rdec")

LINES = [ROW_VSS_LEFT + STRIPE / 2 + 0.27 + LINE * index for index in range(8)]   # low0..3, high0..3
ENABLE_X = PRE_VSS + STRIPE / 2 + 0.28
ADDRESS = ["a0", "ab0", "a1", "ab1", "a2", "ab2", "a3", "ab3"]
ADDRESS_X = [ENABLE_X + INPUT * (index + 1) for index in range(2)]
ADDRESS_X += [PRE_VDD + STRIPE / 2 + 0.28 + INPUT * index for index in range(6)]
PRE_X = ROW_VSS_LEFT - STRIPE / 2 - 0.14 - (ADDRESS_X[-1] + 0.14)


def band(r):
    if r % 2:
        return db.DTrans(db.DTrans.M0, 0, (r + 1) * PITCH)
    return db.DTrans(0, r * PITCH)


def local_y(r, y):
    return (r + 1) * PITCH - y if r % 2 else r * PITCH + y


# rows and their stubs to the predecoded lines
for r in range(ROWS):
    top.insert(db.DCellInstArray(row.cell_index(), band(r)))
    for line, pad, y in ((LINES[4 + r // 4], ROW_A, A_PAD), (LINES[r % 4], ROW_B, B_PAD)):
        via_upright(top, line, local_y(r, y))
        box(top, "met1", line, local_y(r, y) - 0.13, pad, local_y(r, y) + 0.13)
    label(top, "met1", f"rwl{r}", -0.10, local_y(r, RWL_Y))
box(top, "nwell", ROW_WELL[0], -0.33, ROW_WELL[1], ROWS * PITCH + 0.33)

# predecoder pairs, low0..3 then high0..3
INPUTS = {}
ENABLE_VIAS = []
for slot in range(8):
    base = 2 * slot * PITCH
    group = slot % 4
    top.insert(db.DCellInstArray((low if slot < 4 else high).cell_index(), db.DTrans(PRE_X, base)))
    if slot < 4:
        a_in, b_in = ("a1" if group & 2 else "ab1"), ("a0" if group & 1 else "ab0")
    else:
        a_in, b_in = ("a3" if group & 2 else "ab3"), ("a2" if group & 1 else "ab2")
        y = base + 2 * PITCH - ENABLE[1]
        ENABLE_VIAS.append(y)
        box(top, "met1", PRE_X + ENABLE[0], y - 0.13, PRE_X + ENABLE_X, y + 0.13)
        via_upright(top, PRE_X + ENABLE_X, y)
    INPUTS.setdefault(a_in, []).append((base + A_PAD, PRE_X + PRE_N - 0.205))
    INPUTS.setdefault(b_in, []).append((base + B_PAD, PRE_X + PRE_N - 0.65))
    out = base + PITCH + OUT_Y
    box(top, "met1", PRE_X + PRE_N + 0.21, out - 0.13, LINES[slot], out + 0.13)
    via_upright(top, LINES[slot], out)
box(top, "nwell", PRE_X + PRE_WELL[0], -0.33, PRE_X + PRE_WELL[1], ROWS * PITCH + 0.33)

# predecoded lines
for slot, x in enumerate(LINES):
    group = slot % 4
    ys = [(2 * slot + 1) * PITCH + OUT_Y]
    if slot < 4:
        ys += [local_y(r, B_PAD) for r in range(ROWS) if r % 4 == group]
    else:
        ys += [local_y(r, A_PAD) for r in range(ROWS) if r // 4 == group]
    box(top, "met2", x - 0.13, min(ys) - 0.16, x + 0.13, max(ys) + 0.16)

# address and enable inputs: met2 from the bottom edge to their stubs
for name, x in zip(ADDRESS, ADDRESS_X):
    x += PRE_X
    for y, pad in INPUTS[name]:
        via_upright(top, x, y)
        box(top, "met1", pad, y - 0.13, x, y + 0.13)
    box(top, "met2", x - 0.14, BOTTOM, x + 0.14, max(y for y, _ in INPUTS[name]) + 0.16)
    label(top, "met2", name, x, BOTTOM + 0.2)
box(top, "met2", PRE_X + ENABLE_X - 0.14, BOTTOM, PRE_X + ENABLE_X + 0.14, max(ENABLE_VIAS) + 0.16)
label(top, "met2", "rwl_en_b", PRE_X + ENABLE_X, BOTTOM + 0.2)

# supply stripes, vss joined over the rows and vdd under them
VSS = [PRE_X + PRE_VSS, ROW_VSS_LEFT, ROW_VSS]
VDD = [PRE_X + PRE_VDD, ROW_VDD]
for name, xs in (("vss", VSS), ("vdd", VDD)):
    for x in xs:
        box(top, "met2", x - STRIPE / 2, BOTTOM, x + STRIPE / 2, TOP)
        label(top, "met2", name, x, TOP - 0.3)
for xs, y in ((VSS, ROWS * PITCH + 0.45), (VDD, -0.45)):
    box(top, "met1", xs[0] - 0.16, y - 0.15, xs[-1] + 0.16, y + 0.15)
    for x in xs:
        square(top, "via", x, y, 0.15)

if __name__ == "__main__":
    write(sys.argv[1] if len(sys.argv) > 1 else "build/gds/brulat_rdec.gds")
