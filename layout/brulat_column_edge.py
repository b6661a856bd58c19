#!/usr/bin/env python3
# ------------------------------------------------------------------------
# brulat_column_edge.py  draws the edge column of 16 cells and its I/O
# ------------------------------------------------------------------------

import sys
from pathlib import Path

import klayout.db as db

from draw import box, contact, diff_contacts, label, layout, run, square, track, via, via2, via_stack, wire, write

OUT = Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds/brulat_column_edge.gds")

# cell pitch, um
WIDTH = 6.60
HEIGHT = 1.86
AXIS = 3.75                      # mirror line of the two half cells
WORDS = 16

# met2 tracks along the column; RBL and the write bitlines are drawn at the
# minimum width between their vias to cut their capacitance
VSS_LEFT, RBL, VSS_MID, WBL, VDD, WBLB, VSS_RIGHT = 0.25, 0.975, 1.50, 2.01, AXIS, 5.49, 6.325


# ------------------------------------------------------------------------
# Bit cell
# ------------------------------------------------------------------------
# The supply contacts lie on y = 0 and the bitline contacts on y = HEIGHT,
# so that a row flipped about either edge shares them with its neighbour.
# Half cell A (inverter with input QB and output Q, access device to WBL) is
# drawn once and mirrored about AXIS to give half cell B, so that the two
# inverters and access devices match shape for shape.
cell = layout.create_cell("brulat_bitcell")
half = layout.create_cell("brulat_bitcell_half")

# pull-down 0.65/0.15 and access 0.42/0.15 on one diffusion, widened below
# the Q contact; the step lies 0.26 from the pull-down gate
box(half, "diff", 1.57, -0.145, 2.22, 0.66)
box(half, "diff", 1.80, 0.66, 2.22, HEIGHT + 0.145)
# pull-up 0.42/0.35, long so that the access device wins the write at fs
box(half, "diff", 2.74, -0.145, 3.16, 0.89)

# input gate: 0.15 over the NMOS, 0.35 over the PMOS, head near the axis
box(half, "poly", 1.44, 0.25, 2.61, 0.40)
box(half, "poly", 2.61, 0.25, 3.645, 0.60)
square(half, "licon", 3.48, 0.425, 0.17)
box(half, "npc", 3.295, 0.24, AXIS, 0.61)

# write word line across both access devices, contacted on the axis
box(half, "poly", 1.67, 0.97, AXIS, 1.12)
box(half, "poly", 3.585, 0.97, AXIS, 1.24)

# source, output and bitline contacts
for x, y in ((1.895, 0.0), (2.01, 0.765), (2.01, HEIGHT), (2.95, 0.0), (2.95, 0.765)):
    square(half, "licon", x, y, 0.17)
box(half, "li", 1.73, -0.085, 2.06, 0.085)
box(half, "li", 1.845, 0.68, 3.115, 0.85)
box(half, "li", 2.785, -0.085, AXIS, 0.085)
box(half, "li", 1.845, HEIGHT - 0.085, 2.175, HEIGHT + 0.085)
via_stack(half, WBL, HEIGHT)
track(half, "met2", WBL, 0.0, HEIGHT, 0.14)

# well and implants of the half
box(half, "nwell", 2.56, -0.33, AXIS, HEIGHT)
box(half, "psdm", 2.56, -0.33, 3.42, HEIGHT)
box(half, "psdm", 3.42, 0.33, AXIS, HEIGHT)
box(half, "nsdm", 1.445, -0.33, 2.56, HEIGHT)

cell.insert(db.DCellInstArray(half.cell_index(), db.DTrans()))
cell.insert(db.DCellInstArray(half.cell_index(), db.DTrans(db.DTrans.M90, 2 * AXIS, 0)))

# read buffer: N1 (gate QB, 0.65/0.15) under N2 (gate RWL, 0.65/0.15) on its
# own diffusion under the RBL track. N2 sits 0.06 from the RBL contact, which
# keeps the drain junction on RBL small.
box(cell, "diff", 0.65, -0.145, 1.30, HEIGHT + 0.145)
box(cell, "poly", 0.52, 0.25, 1.44, 0.40)
box(cell, "poly", 0.21, 1.565, 1.43, 1.715)
contact(cell, 0.375, 1.475, "li", poly=True)
square(cell, "mcon", 0.375, 1.475, 0.17)
square(cell, "licon", 0.975, 0.0, 0.17)
square(cell, "licon", 0.975, HEIGHT, 0.17)
box(cell, "li", 0.81, HEIGHT - 0.085, 1.14, HEIGHT + 0.085)
via_stack(cell, RBL, HEIGHT)
box(cell, "nsdm", 0.525, -0.33, 1.445, HEIGHT)

# Cross-coupling: Q runs in li over the axis to the head of gate B; QB comes
# down in li beside PB and crosses back in met1 to the head of gate A.
box(cell, "li", 3.115, 0.68, 4.105, 0.85)
box(cell, "li", 3.935, 0.26, 4.105, 0.85)
box(cell, "li", 3.315, 0.34, 3.645, 0.51)
box(cell, "li", 4.275, 0.34, 4.445, 0.85)
square(cell, "mcon", 3.48, 0.425, 0.17)
square(cell, "mcon", 4.36, 0.425, 0.17)
box(cell, "met1", 3.335, 0.31, 4.505, 0.54)

# word lines in met1 across the whole pitch
contact(cell, AXIS, 1.105, "li")
square(cell, "mcon", AXIS, 1.105, 0.17)
box(cell, "npc", AXIS - 0.185, 0.92, AXIS + 0.185, 1.29)
box(cell, "met1", 0.0, 0.99, WIDTH, 1.22)
box(cell, "met1", 0.0, 1.36, WIDTH, 1.59)

# taps on the supply edge, shared with the flipped neighbour
box(cell, "tap", 0.125, -0.205, 0.375, 0.205)
box(cell, "tap", 6.20, -0.205, 6.45, 0.205)
box(cell, "tap", 3.545, -0.125, 3.955, 0.125)
for x in (VSS_LEFT, AXIS, VSS_RIGHT):
    square(cell, "licon", x, 0.0, 0.17)
box(cell, "psdm", 0.0, -0.33, 0.50, 0.33)
box(cell, "psdm", 6.075, -0.33, WIDTH, 0.33)       # meets the next column's
box(cell, "nsdm", 3.42, -0.33, 4.08, 0.33)
box(cell, "nsdm", 4.94, -0.33, 6.055, HEIGHT)

# supply li and the tracks above them
box(cell, "li", 0.085, -0.085, 2.06, 0.085)
box(cell, "li", 5.44, -0.085, 6.49, 0.085)
for x in (VSS_LEFT, VSS_MID, VDD, VSS_RIGHT):
    via_stack(cell, x, 0.0)
for x in (VSS_LEFT, VSS_MID, VDD, VSS_RIGHT):
    track(cell, "met2", x, -0.16, HEIGHT + 0.16)
track(cell, "met2", RBL, 0.0, HEIGHT, 0.14)

# ------------------------------------------------------------------------
# Column I/O
# ------------------------------------------------------------------------
# Two rows below the cells. The upper row holds the precharge device and the
# output latch, its PMOS under a well that joins the cells' own. The lower
# row holds the LAT_EN inverter, the DOUT driver and the feedback inverter.
# Gates run vertically here and the row rails are met1. PRE_B and LAT_EN
# are labelled on the gates they drive.
io = layout.create_cell("brulat_colio")

# device widths, um
PRECHARGE_W                = 0.42          # xpch
INPUT_W                    = 1.68          # xpi1, xpi2
STACK_N_W                  = 0.84          # xni1, xni2
KEEPER_W                   = 0.42          # xpf1, xpf2, xnf1, xnf2
LATB_N_W, LATB_P_W         = 0.84, 0.42    # xlatn as two fingers, xlatp
FEEDBACK_N_W, FEEDBACK_P_W = 0.42, 0.42    # xfbn, xfbp
DRIVER_N_W, DRIVER_P_W     = 0.84, 1.68    # xdrv, drawn as two fingers
UPPER_ROW_W                = 1.26          # upper PMOS row, which the input pair overhangs

# Rows and tiers top down. The input stack's diffusion starts where its well
# stays 0.34 from the NMOS of row 0, and the other PMOS sit on the row's
# lower edge. The input pair reaches past the first tier of gate heads,
# down to the rbl line, where pi1 takes its gate contact, so that it grows
# without moving the rows below.
P_TOP     = -0.67
P_BOTTOM  = P_TOP - max(PRECHARGE_W, KEEPER_W, UPPER_ROW_W)
UPPER     = P_BOTTOM - 0.33
MIDDLE    = UPPER - 0.43
LOWER     = MIDDLE - 0.50
N_TOP     = LOWER - 0.30
N_BOTTOM  = N_TOP - max(STACK_N_W, KEEPER_W)
NF1_HEAD  = N_TOP - KEEPER_W - 0.29
RAIL      = N_BOTTOM - 0.42
N2_TOP    = RAIL - 0.30
N2_BOTTOM = N2_TOP - max(LATB_N_W / 2, FEEDBACK_N_W, DRIVER_N_W / 2)
TIER      = N2_BOTTOM - 0.275
P2_TOP    = TIER - 0.32
P2_BOTTOM = P2_TOP - max(LATB_P_W, FEEDBACK_P_W, DRIVER_P_W / 2)
VDD2      = P2_BOTTOM + 0.245

INPUT_BOTTOM = P_TOP - INPUT_W
if INPUT_BOTTOM < MIDDLE + 0.34:
    sys.exit(f"input pair of {INPUT_W} um runs into the gate contact of pi1")

# held's column and the precharge gate, at the least spacing from RBL's
# contact to keep the drain junction on RBL small
HELD     = 3.235
PRE_GATE = RBL + 0.23

# rails: VSS strap under the cells, upper VDD, shared VSS, lower VDD
run(io, "met1", -0.45, 0.09, 6.485)
run(io, "met1", -0.85, 0.50, 6.485)
box(io, "met1", 6.165, -1.28, 6.485, -0.72)
run(io, "met1", RAIL, 0.09, 6.00)
run(io, "met1", VDD2, 0.09, 6.485)
# The right VSS track ends at the strap, which frees its place below for the
# return of VDD to the lower row.
for x in (VSS_LEFT, VSS_MID, VSS_RIGHT):
    via(io, x, -0.45)
    track(io, "met2", x, -0.45, 0.0)
for x, y in ((VDD, -0.85), (VSS_RIGHT, -1.15), (VSS_RIGHT, VDD2), (VSS_LEFT, RAIL)):
    via(io, x, y)
track(io, "met2", VDD, -0.85, 0.0)
track(io, "met2", VSS_LEFT, RAIL, 0.0)
track(io, "met2", VSS_RIGHT, VDD2, -1.15)

# --- upper row: PMOS precharge and latch ---
# P: rbl | pre_b | vdd | rbl | pi | lat_b | held | lat_en | pf | back | vdd
# N:              vss | back | nf | lat_b | held | lat_en | ni | rbl | vss
box(io, "diff", 0.83, P_BOTTOM, 1.92, P_BOTTOM + PRECHARGE_W)
box(io, "diff", 1.63, INPUT_BOTTOM, 3.09, P_TOP)
box(io, "diff", 3.09, P_BOTTOM, 4.73, P_BOTTOM + KEEPER_W)
box(io, "diff", 3.09, INPUT_BOTTOM, HELD + 0.145, P_BOTTOM)
box(io, "diff", 1.79, N_TOP - KEEPER_W, 3.425, N_TOP)
box(io, "diff", 3.425, N_TOP - STACK_N_W, 4.71, N_TOP)
box(io, "nwell", 0.60, INPUT_BOTTOM - 0.19, 4.94, -0.49)
box(io, "nwell", 2.56, -0.50, 4.94, 0.0)
box(io, "psdm", 0.0, INPUT_BOTTOM - 0.135, 4.94, -0.33)
box(io, "nsdm", 1.665, N_BOTTOM - 0.125, 4.835, N_TOP + 0.125)

# gates: PMOS 0.18 long, NMOS 0.15; tiers of heads between the rows
box(io, "poly", PRE_GATE - 0.09, UPPER, PRE_GATE + 0.09, P_BOTTOM + PRECHARGE_W + 0.13)   # pre_b, precharge
box(io, "poly", 2.06, MIDDLE, 2.24, P_TOP + 0.13)                                         # rbl, pi1
box(io, "poly", 2.66, LOWER, 2.84, P_TOP + 0.13)                                          # lat_b, pi2
box(io, "poly", 3.66, LOWER, 3.84, P_BOTTOM + KEEPER_W + 0.13)                            # lat_en, pf2
box(io, "poly", 4.26, UPPER, 4.44, P_BOTTOM + KEEPER_W + 0.13)                            # back, pf1
box(io, "poly", 2.075, NF1_HEAD, 2.225, N_TOP + 0.13)                                      # back, nf1
box(io, "poly", 2.675, N_TOP - KEEPER_W - 0.13, 2.825, LOWER)                             # lat_b, nf2
box(io, "poly", 3.675, N_TOP - STACK_N_W - 0.13, 3.825, LOWER)                            # lat_en, ni2
box(io, "poly", 4.275, N_TOP - STACK_N_W - 0.13, 4.425, LOWER)                            # rbl, ni1
for x in (PRE_GATE, 4.35):
    contact(io, x, UPPER, "m1", poly=True)
contact(io, 2.15, MIDDLE, "m1", poly=True)
for x in (2.75, 3.75, 4.35):
    contact(io, x, LOWER, "m1", poly=True)
box(io, "npc", 2.565, LOWER - 0.185, 4.535, LOWER + 0.185)
box(io, "npc", 1.965, LOWER - 0.185, 2.565, MIDDLE + 0.185)
contact(io, 2.15, NF1_HEAD, "m1", poly=True)

# diffusion contacts
rbl_drain = diff_contacts(io, RBL, P_BOTTOM + PRECHARGE_W, PRECHARGE_W)
held_p = diff_contacts(io, HELD, P_BOTTOM + KEEPER_W, P_BOTTOM + KEEPER_W - INPUT_BOTTOM)
diff_contacts(io, HELD, N_TOP, KEEPER_W)
for x, rows in ((1.775, diff_contacts(io, 1.775, P_TOP, INPUT_W)),
                (4.585, diff_contacts(io, 4.585, P_BOTTOM + KEEPER_W, KEEPER_W))):
    box(io, "li", x - 0.085, rows[0], x + 0.085, -0.765)
    square(io, "mcon", x, -0.85, 0.17)
# The left source steps out in li to leave room for the head of nf1 below.
rows = diff_contacts(io, 1.935, N_TOP, KEEPER_W)
box(io, "li", 1.52, rows[-1] - 0.165, 2.02, rows[-1] + 0.165)
box(io, "li", 1.52, RAIL - 0.085, 1.69, rows[-1])
square(io, "mcon", 1.605, RAIL, 0.17)
rows = diff_contacts(io, 4.565, N_TOP, STACK_N_W)
box(io, "li", 4.48, RAIL - 0.085, 4.65, rows[-1])
square(io, "mcon", 4.565, RAIL, 0.17)
via_stack(io, RBL, rbl_drain[0])

# rbl in met1 to the gates of pi1 and ni1
via(io, RBL, MIDDLE)
track(io, "met2", RBL, MIDDLE, 0.0, 0.14)
box(io, "met1", 0.815, MIDDLE - 0.13, 4.495, MIDDLE + 0.13)
box(io, "met1", 4.205, LOWER - 0.115, 4.495, MIDDLE)

# Held runs in li from both drains down to a poly bar under the VSS rail,
# which joins the gates of the feedback inverter and both driver fingers.
# No metal and no via on held keeps the latch node light.
box(io, "li", HELD - 0.085, RAIL, HELD + 0.085, held_p[0])
contact(io, HELD, RAIL, "li", poly=True)

# ptaps of the rows on the shared VSS rail
for x in (0.60, 5.75):
    box(io, "tap", x - 0.125, RAIL - 0.205, x + 0.125, RAIL + 0.205)
    box(io, "psdm", x - 0.25, RAIL - 0.33, x + 0.25, RAIL + 0.33)
    contact(io, x, RAIL, "m1")

# --- lower row: LAT_EN inverter, DOUT driver and feedback inverter ---
# N: s | lat_en | lat_b | lat_en | s | held | dout | held | s | held | back
# P:              lat_b | lat_en | s | held | dout | held | s | held | back
# Diffusions hang from the row's upper edges and each contact takes the
# wider of its two devices.
contacts = [HELD + 0.70 * step for step in (-2, -1, 0, 1, 2)]
gates = [x + 0.35 for x in contacts[:-1]]
LATB_SOURCE = contacts[0] - 0.70
devices = [(LATB_N_W / 2, LATB_P_W), (DRIVER_N_W / 2, DRIVER_P_W / 2),
           (DRIVER_N_W / 2, DRIVER_P_W / 2), (FEEDBACK_N_W, FEEDBACK_P_W)]
for (n_width, p_width), left, right in zip(devices, contacts, contacts[1:]):
    box(io, "diff", left - 0.145, N2_TOP - n_width, right + 0.145, N2_TOP)
    box(io, "diff", left - 0.145, P2_TOP - p_width, right + 0.145, P2_TOP)
box(io, "nsdm", LATB_SOURCE - 0.27, N2_BOTTOM - 0.125, contacts[-1] + 0.27, N2_TOP + 0.125)
box(io, "psdm", contacts[0] - 0.27, P2_BOTTOM - 0.125, contacts[-1] + 0.27, P2_TOP + 0.125)
box(io, "nwell", 0.70, P2_BOTTOM - 0.18, 5.77, P2_TOP + 0.18)

# sources to both rails, drains joined across the gap
widths = [devices[0]] + [max(a, b) for a, b in zip(devices, devices[1:])] + [devices[-1]]
for index, (x, (n_width, p_width)) in enumerate(zip(contacts, widths)):
    n_rows = diff_contacts(io, x, N2_TOP, n_width)
    p_rows = diff_contacts(io, x, P2_TOP, p_width)
    if index % 2:
        box(io, "li", x - 0.085, n_rows[-1], x + 0.085, RAIL + 0.085)
        box(io, "li", x - 0.085, VDD2 - 0.085, x + 0.085, p_rows[0])
        square(io, "mcon", x, RAIL, 0.17)
        square(io, "mcon", x, VDD2, 0.17)
    else:
        box(io, "li", x - 0.085, p_rows[0], x + 0.085, n_rows[-1])

# gates, the three of held rising to the bar
for index, x in enumerate(gates):
    head = N2_TOP + 0.13 if index == 0 else RAIL
    box(io, "poly", x - 0.075, N2_BOTTOM - 0.075, x + 0.075, head)
    box(io, "poly", x - 0.09, P2_BOTTOM - 0.13, x + 0.09, N2_BOTTOM - 0.075)
box(io, "poly", gates[1] - 0.075, RAIL - 0.135, gates[-1] + 0.075, RAIL + 0.075)
contact(io, gates[0], TIER, "m1", poly=True, li_across=False)
contact(io, contacts[2], TIER, "m1only")

# The LAT_EN inverter's second NMOS finger stands left of the row with no
# PMOS under it. Its gate joins the first in poly across the gap. The ptap
# on its left stands far enough out to keep the two implants apart.
box(io, "diff", LATB_SOURCE - 0.145, N2_TOP - LATB_N_W / 2, contacts[0], N2_TOP)
rows = diff_contacts(io, LATB_SOURCE, N2_TOP, LATB_N_W / 2)
box(io, "li", LATB_SOURCE - 0.085, rows[-1], LATB_SOURCE + 0.085, RAIL + 0.085)
square(io, "mcon", LATB_SOURCE, RAIL, 0.17)
box(io, "poly", LATB_SOURCE + 0.275, TIER - 0.075, LATB_SOURCE + 0.425, N2_TOP + 0.13)
box(io, "poly", LATB_SOURCE + 0.275, TIER - 0.075, gates[0], TIER + 0.075)

# ntaps of the lower well on its rail
for x in (1.15, 5.32):
    box(io, "tap", x - 0.205, VDD2 - 0.125, x + 0.205, VDD2 + 0.125)
    box(io, "nsdm", x - 0.33, VDD2 - 0.25, x + 0.33, VDD2 + 0.25)
    square(io, "licon", x, VDD2, 0.17)
    box(io, "li", x - 0.205, VDD2 - 0.085, x + 0.205, VDD2 + 0.085)
    square(io, "mcon", x, VDD2, 0.17)

# met2 up to the latch: lat_b and lat_en to its shared gates, back to the
# keeper gates. Back rises right of the latch and reaches nf1 in met1 under
# its diffusion, so that it never crosses RBL.
LAT_B_Y = N2_TOP - LATB_N_W / 4
BACK_X  = 5.05
via_stack(io, contacts[0], LAT_B_Y)
via(io, gates[0], TIER)
via_stack(io, contacts[-1], TIER)
wire(io, "met2", [(contacts[0], LAT_B_Y), (2.75, LAT_B_Y), (2.75, LOWER)], 0.14)                    # lat_b
wire(io, "met2", [(gates[0], TIER), (3.75, TIER), (3.75, LOWER)], 0.14)                               # lat_en
wire(io, "met2", [(contacts[-1], TIER), (BACK_X, TIER), (BACK_X, UPPER), (4.35, UPPER)], 0.14)       # back
box(io, "met1", 1.99, NF1_HEAD - 0.13, BACK_X + 0.16, NF1_HEAD + 0.13)
for x, y in ((4.35, UPPER), (BACK_X, NF1_HEAD), (2.75, LOWER), (3.75, LOWER)):
    via(io, x, y)

# ------------------------------------------------------------------------
# Macro connections
# ------------------------------------------------------------------------
# PRE_B and LAT_EN rise to the macro's met3 spines, DOUT leaves on met2
# through the bottom edge, and two supply tracks reach that edge for the
# macro's lower straps. The DOUT via sits under the lat_en wire's tier, on
# the far side of it from the latch.
BOTTOM = P2_BOTTOM - 0.18
DOUT_VIA = VDD2 + 0.41
PRE_VIA = PRE_GATE + 0.245
LAT_VIA = 2.90

box(io, "met1", PRE_GATE, UPPER - 0.13, PRE_VIA + 0.16, UPPER + 0.13)
via(io, PRE_VIA, UPPER)
via2(io, PRE_VIA, UPPER)
via2(io, LAT_VIA, TIER)
box(io, "met1", contacts[2] - 0.16, DOUT_VIA - 0.13, contacts[2] + 0.16, TIER)
via(io, contacts[2], DOUT_VIA)
track(io, "met2", contacts[2], BOTTOM, DOUT_VIA)
track(io, "met2", VSS_LEFT, BOTTOM, RAIL)
track(io, "met2", VSS_RIGHT, BOTTOM, VDD2)

# ------------------------------------------------------------------------
# Column: cells flipped in pairs above the I/O
# ------------------------------------------------------------------------
# The body carries no labels, so that the macro can place it sixteen times.
body = layout.create_cell("brulat_column_body")
body.insert(db.DCellInstArray(io.cell_index(), db.DTrans()))
top = layout.create_cell("brulat_column_edge")
top.insert(db.DCellInstArray(body.cell_index(), db.DTrans()))
for row in range(WORDS):
    if row % 2:
        place = db.DTrans(db.DTrans.M0, 0, (row + 1) * HEIGHT)
        word = row * HEIGHT + (HEIGHT - 1.105)
        read = row * HEIGHT + (HEIGHT - 1.475)
    else:
        place = db.DTrans(0, row * HEIGHT)
        word = row * HEIGHT + 1.105
        read = row * HEIGHT + 1.475
    body.insert(db.DCellInstArray(cell.cell_index(), place))
    label(top, "met1", f"wwl{row}", 0.05, word)
    label(top, "met1", f"rwl{row}", 0.05, read)

# ports on metal
ports = {"wbl": WBL, "wblb": WBLB, "rbl": RBL, "vdd": VDD, "vss": VSS_LEFT}
for name, x in ports.items():
    label(top, "met2", name, x, WORDS * HEIGHT / 2 + 0.3)
label(top, "met1", "pre_b", PRE_GATE, UPPER)
label(top, "met1", "lat_en", gates[0], TIER)
label(top, "met1", "dout", contacts[2], TIER)

if __name__ == "__main__":
    write(OUT)
