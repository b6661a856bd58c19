#!/usr/bin/env python3
# ------------------------------------------------------------------------
# brulat_column_edge.py  draws the edge column of 16 cells and its I/O
# ------------------------------------------------------------------------

import sys
from pathlib import Path

import klayout.db as db

OUT = Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds/brulat_column_edge.gds")

# ------------------------------------------------------------------------
# Layers of the sky130A GDS map
# ------------------------------------------------------------------------
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20), "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via": (68, 44), "met2": (69, 20),
    "met1_label": (68, 5), "met2_label": (69, 5),
}

layout = db.Layout()
layout.dbu = 0.001
layer = {name: layout.layer(*number) for name, number in LAYERS.items()}

# cell pitch, um
WIDTH = 6.60
HEIGHT = 1.86
AXIS = 3.75                      # mirror line of the two half cells
WORDS = 16

# met2 tracks along the column; RBL and the write bitlines are drawn at the
# minimum width between their vias to cut their capacitance
VSS_LEFT, RBL, VSS_MID, WBL, VDD, WBLB, VSS_RIGHT = 0.25, 0.975, 1.50, 2.01, AXIS, 5.49, 6.325


# ------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------
def box(cell, name, x0, y0, x1, y1):
    cell.shapes(layer[name]).insert(db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def square(cell, name, x, y, size):
    box(cell, name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def contact(cell, x, y, top="li", poly=False, li_across=True):
    """Cut stack at (x, y) from diffusion (or poly) up to li, met1 or met2."""
    if top != "m1only":
        square(cell, "licon", x, y, 0.17)
        if li_across:
            box(cell, "li", x - 0.17, y - 0.085, x + 0.17, y + 0.085)
        else:
            box(cell, "li", x - 0.085, y - 0.17, x + 0.085, y + 0.17)
    if poly:
        if li_across:
            box(cell, "poly", x - 0.165, y - 0.135, x + 0.165, y + 0.135)
        else:
            box(cell, "poly", x - 0.135, y - 0.165, x + 0.135, y + 0.165)
        square(cell, "npc", x, y, 0.37)
    if top in ("m1", "m2", "m1only"):
        square(cell, "mcon", x, y, 0.17)
        box(cell, "met1", x - 0.16, y - 0.13, x + 0.16, y + 0.13)
    if top == "m2":
        via(cell, x, y)


def via(cell, x, y):
    """via with met1 and met2 pads, 0.085 over the cut at the sides."""
    square(cell, "via", x, y, 0.15)
    box(cell, "met1", x - 0.16, y - 0.13, x + 0.16, y + 0.13)
    box(cell, "met2", x - 0.16, y - 0.13, x + 0.16, y + 0.13)


def via_stack(cell, x, y):
    """mcon and via on an li line, up to met2."""
    square(cell, "mcon", x, y, 0.17)
    via(cell, x, y)


def track(cell, name, x, y0, y1, width=0.26):
    box(cell, name, x - width / 2, y0, x + width / 2, y1)


def run(cell, name, y, x0, x1, width=0.26):
    box(cell, name, x0, y - width / 2, x1, y + width / 2)


def wire(cell, name, points, width=0.26):
    """Manhattan path of met2 or li with square ends."""
    for (xa, ya), (xb, yb) in zip(points, points[1:]):
        box(cell, name, min(xa, xb) - width / 2, min(ya, yb) - width / 2, max(xa, xb) + width / 2, max(ya, yb) + width / 2)


def label(cell, name, text, x, y):
    cell.shapes(layer[name + "_label"]).insert(db.DText(text, x, y))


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
box(cell, "psdm", 6.075, -0.33, 6.575, 0.33)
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
# row holds the PRE_B and LAT_EN buffers, the DOUT driver and the feedback
# inverter. Gates run vertically here and the row rails are met1.
io = layout.create_cell("brulat_colio")

# rails: VSS strap under the cells, upper VDD, shared VSS, lower VDD
run(io, "met1", -0.45, 0.09, 6.485)
run(io, "met1", -0.85, 0.50, 6.485)
box(io, "met1", 6.165, -1.28, 6.485, -0.72)
run(io, "met1", -4.75, 0.09, 6.00)
run(io, "met1", -10.25, 0.09, 6.485)
# The right VSS track ends at the strap, which frees its place below for the
# return of VDD to the lower row.
for x in (VSS_LEFT, VSS_MID, VSS_RIGHT):
    via(io, x, -0.45)
    track(io, "met2", x, -0.45, 0.0)
for x, y in ((VDD, -0.85), (VSS_RIGHT, -1.15), (VSS_RIGHT, -10.25), (VSS_LEFT, -4.75)):
    via(io, x, y)
track(io, "met2", VDD, -0.85, 0.0)
track(io, "met2", VSS_LEFT, -4.75, 0.0)
track(io, "met2", VSS_RIGHT, -10.25, -1.15)

# --- upper row: PMOS precharge and latch ---
# P: rbl | pre_loc | vdd | rbl | pi | lat_b | held | lat_loc | pf | back | vdd
# N:              vss | back | nf | lat_b | held | lat_loc | ni | rbl | vss
# The precharge device stays 0.84 wide to keep its drain junction off RBL.
# The input stack steps out to 1.26 at the shared VDD contact, up to where
# its well stays 0.34 from the NMOS of row 0.
box(io, "diff", 0.83, -1.84, 3.09, -1.00)             # precharge, 0.84 wide
box(io, "diff", 1.775, -1.93, 3.09, -0.67)            # input stack, 1.26 wide
box(io, "diff", 3.09, -1.84, 4.73, -1.42)             # keeper, 0.42 wide
box(io, "diff", 1.79, -3.91, 3.425, -3.49)            # keeper, 0.42 wide
box(io, "diff", 3.425, -4.33, 4.71, -3.49)            # 0.84 wide
box(io, "nwell", 0.60, -2.12, 4.94, -0.49)
box(io, "nwell", 2.56, -0.50, 4.94, 0.0)
box(io, "psdm", 0.0, -2.065, 4.94, -0.33)
box(io, "nsdm", 1.665, -4.455, 4.835, -3.365)

# gates: PMOS 0.18 long, NMOS 0.15; tiers of heads between the rows
UPPER, MIDDLE, LOWER = -2.26, -2.69, -3.19
box(io, "poly", 1.33, UPPER, 1.51, -0.87)             # pre_loc, precharge
box(io, "poly", 2.06, UPPER, 2.24, -0.54)             # rbl, pi1
box(io, "poly", 2.66, LOWER, 2.84, -0.54)             # lat_b, pi2
box(io, "poly", 3.66, LOWER, 3.84, -1.29)             # lat_loc, pf2
box(io, "poly", 4.26, UPPER, 4.44, -1.29)             # back, pf1
box(io, "poly", 2.075, -4.04, 2.225, LOWER)           # back, nf1
box(io, "poly", 2.675, -4.04, 2.825, LOWER)           # lat_b, nf2
box(io, "poly", 3.675, -4.46, 3.825, LOWER)           # lat_loc, ni2
box(io, "poly", 4.275, -4.46, 4.425, LOWER)           # rbl, ni1
for x in (1.42, 2.15, 4.35):
    contact(io, x, UPPER, "m1", poly=True)
for x in (2.15, 2.75, 3.75, 4.35):
    contact(io, x, LOWER, "m1", poly=True)
box(io, "npc", 1.965, LOWER - 0.185, 4.535, LOWER + 0.185)

# diffusion contacts
for y in (-1.245, -1.595):
    square(io, "licon", RBL, y, 0.17)
    square(io, "licon", 1.775, y, 0.17)
for x in (3.235, 4.585):
    square(io, "licon", x, -1.63, 0.17)
for x in (1.935, 3.235):
    square(io, "licon", x, -3.70, 0.17)
for y in (-4.085, -3.735):
    square(io, "licon", 4.565, y, 0.17)
box(io, "li", 0.89, -1.76, 1.06, -1.08)
box(io, "li", 1.69, -1.76, 1.86, -0.765)
box(io, "li", 4.50, -1.795, 4.67, -0.765)
box(io, "li", 3.15, -3.865, 3.32, -1.465)              # held
box(io, "li", 1.85, -4.835, 2.02, -3.535)
box(io, "li", 4.48, -4.835, 4.65, -3.57)
via_stack(io, RBL, -1.42)
for x in (1.775, 4.585):
    square(io, "mcon", x, -0.85, 0.17)
for x in (1.935, 4.565):
    square(io, "mcon", x, -4.75, 0.17)

# rbl in met1 to the gates of pi1 and ni1
via(io, RBL, MIDDLE)
track(io, "met2", RBL, MIDDLE, 0.0, 0.14)
box(io, "met1", 0.815, MIDDLE - 0.13, 4.495, MIDDLE + 0.13)
box(io, "met1", 2.005, MIDDLE, 2.295, UPPER + 0.115)
box(io, "met1", 4.205, LOWER - 0.115, 4.495, MIDDLE)

# held down to the lower row
via_stack(io, 3.235, LOWER)

# ptaps of the rows between the wells
for x in (0.70, 5.75):
    box(io, "tap", x - 0.125, -4.955, x + 0.125, -4.545)
    box(io, "psdm", x - 0.25, -5.08, x + 0.25, -4.42)
    contact(io, x, -4.75, "m1")

# --- lower row: buffers, driver and feedback inverter ---
# A: pre_n | pre_b | s | pre_n | pre_loc      (PRE_B buffers)
# D: lat_b | lat_en | s | held | dout         (LAT_EN buffer, DOUT driver)
# E: lat_loc | lat_b | s | held | back        (LAT_EN buffer, feedback)
TOP_N, BOTTOM_N, TOP_P, BOTTOM_P = -6.12, -6.54, -8.20, -9.04
for x0, x1 in ((0.305, 1.995), (2.305, 3.995), (4.305, 5.995)):
    box(io, "diff", x0, BOTTOM_N, x1, TOP_N)
    box(io, "diff", x0, BOTTOM_P, x1, TOP_P)
# DOUT driver 0.84 and 1.68 wide, stepped 0.25 before its gate
box(io, "diff", 3.155, BOTTOM_N, 3.995, -5.70)
box(io, "diff", 3.155, -9.88, 3.995, TOP_P)
box(io, "nsdm", 0.18, -6.665, 6.12, -5.575)
box(io, "psdm", 0.18, -9.165, 6.12, -8.075)
box(io, "psdm", 3.03, -10.005, 4.12, -9.165)
box(io, "nwell", 0.125, -10.555, 6.175, -8.02)

TIERS = {"1": -6.85, "2": -7.35, "3": -7.85}
GATES = {0.80: ("3", -5.99, -9.17), 1.50: ("1", -5.99, -9.17), 2.80: ("3", -5.99, -9.17),
         3.50: ("2", -5.57, -10.01), 4.80: ("1", -5.99, -9.17), 5.50: ("2", -5.99, -9.17)}
for x, (tier, top, bottom) in GATES.items():
    box(io, "poly", x - 0.075, BOTTOM_N - 0.075, x + 0.075, top)
    box(io, "poly", x - 0.09, bottom, x + 0.09, BOTTOM_N - 0.075)
    contact(io, x, TIERS[tier], "li" if x == 1.50 else "m1", poly=True, li_across=False)

# drains joined across the gap, sources to the rails
for x in (0.45, 1.85, 2.45, 3.85, 4.45, 5.85):
    square(io, "licon", x, -6.33, 0.17)
    for y in (-8.445, -8.795):
        square(io, "licon", x, y, 0.17)
    box(io, "li", x - 0.085, -8.96, x + 0.085, -6.165)
for y in (-5.91, -9.145, -9.495):
    square(io, "licon", 3.85, y, 0.17)
box(io, "li", 3.765, -9.66, 3.935, -5.745)
for x in (1.15, 3.15, 5.15):
    square(io, "licon", x, -6.33, 0.17)
    for y in (-8.445, -8.795):
        square(io, "licon", x, y, 0.17)
    box(io, "li", x - 0.085, -6.495, x + 0.085, -4.665)
    box(io, "li", x - 0.085, -10.335, x + 0.085, -8.28)
    square(io, "mcon", x, -4.75, 0.17)
    square(io, "mcon", x, -10.25, 0.17)

# ntaps of the lower well under its rail
for x in (1.15, 5.15):
    box(io, "tap", x - 0.205, -10.375, x + 0.205, -10.125)
    box(io, "nsdm", x - 0.33, -10.50, x + 0.33, -10.00)
    square(io, "licon", x, -10.25, 0.17)
    box(io, "li", x - 0.205, -10.335, x + 0.205, -10.165)

# links in the gap: pre_n in li, lat_b and held in met1
box(io, "li", 0.365, TIERS["1"] - 0.085, 1.585, TIERS["1"] + 0.085)
via_stack(io, 1.85, TIERS["1"])
via_stack(io, 2.45, TIERS["1"])
box(io, "met1", 2.29, TIERS["1"] - 0.13, 4.945, TIERS["1"] + 0.13)
box(io, "met1", 3.355, TIERS["2"] - 0.115, 5.645, TIERS["2"] + 0.115)
via(io, 4.0, TIERS["2"])
contact(io, 3.85, TIERS["3"], "m1only")
via_stack(io, 4.45, TIERS["3"])
via_stack(io, 5.85, TIERS["3"])

# met2 between the rows, jogged so that no two cross
wire(io, "met2", [(1.85, TIERS["1"]), (1.85, -5.15), (1.42, -5.15), (1.42, UPPER)])          # pre_loc
wire(io, "met2", [(2.45, TIERS["1"]), (2.45, -5.15), (2.75, -5.15), (2.75, LOWER)])          # lat_b
wire(io, "met2", [(4.00, TIERS["2"]), (4.00, -5.60), (3.235, -5.60), (3.235, LOWER)])        # held
wire(io, "met2", [(4.45, TIERS["3"]), (4.45, -5.15), (3.75, -5.15), (3.75, LOWER)])          # lat_loc
wire(io, "met2", [(5.85, TIERS["3"]), (5.85, -5.15), (4.95, -5.15), (4.95, MIDDLE),
                  (2.15, MIDDLE), (2.15, LOWER)])                                             # back
wire(io, "met2", [(4.35, MIDDLE), (4.35, UPPER)])
for x in (1.42, 4.35):
    via(io, x, UPPER)
for x in (2.15, 2.75, 3.75):
    via(io, x, LOWER)

# ------------------------------------------------------------------------
# Column: cells flipped in pairs above the I/O
# ------------------------------------------------------------------------
top = layout.create_cell("brulat_column_edge")
top.insert(db.DCellInstArray(io.cell_index(), db.DTrans()))
for row in range(WORDS):
    if row % 2:
        place = db.DTrans(db.DTrans.M0, 0, (row + 1) * HEIGHT)
        word = row * HEIGHT + (HEIGHT - 1.105)
        read = row * HEIGHT + (HEIGHT - 1.475)
    else:
        place = db.DTrans(0, row * HEIGHT)
        word = row * HEIGHT + 1.105
        read = row * HEIGHT + 1.475
    top.insert(db.DCellInstArray(cell.cell_index(), place))
    label(top, "met1", f"wwl{row}", 0.05, word)
    label(top, "met1", f"rwl{row}", 0.05, read)

# ports on metal
ports = {"wbl": WBL, "wblb": WBLB, "rbl": RBL, "vdd": VDD, "vss": VSS_LEFT}
for name, x in ports.items():
    label(top, "met2", name, x, WORDS * HEIGHT / 2 + 0.3)
label(top, "met1", "pre_b", 0.80, TIERS["3"])
label(top, "met1", "lat_en", 2.80, TIERS["3"])
label(top, "met1", "dout", 3.85, TIERS["3"])

OUT.parent.mkdir(parents=True, exist_ok=True)
layout.write(str(OUT))
print(f"wrote {OUT}")
