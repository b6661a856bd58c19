#!/usr/bin/env python3
# ------------------------------------------------------------------------
# brulat_wdrv.py  write bitline driver of one column
# ------------------------------------------------------------------------

import sys

from draw import box, contact, diff_contacts, label, layout, run, square, track, via, via_stack, write

WIDTH = 6.60

# met2 tracks shared with the array and the pins
WBL, WBLB, DIN = 2.01, 5.49, 2.45
VSS_STRAP      = 0.45
VDD_PAD        = 5.60

# Rows bottom up: bitline drivers (NMOS, PMOS) under the latch (PMOS, NMOS),
# both tiers on one VDD rail and each on its own VSS rail.
VSS_LOW   = 0.96                  # its taps' psdm clears the array's edge implants
NB_BASE   = VSS_LOW + 0.45
GATE_B    = NB_BASE + 1.20 + 0.28
PB_BASE   = GATE_B + 0.32          # poly contacts keep 0.235 from PMOS diffusion
VDD       = PB_BASE + 1.68 + 0.40
PA_BASE   = VDD + 0.43
ROW1      = PA_BASE + 0.84 + 0.32  # PMOS-side gate heads and the WE line
ROW2      = ROW1 + 0.54
ROW3      = ROW2 + 0.54            # NMOS-side gate heads
NA_BASE   = ROW3 + 0.28
VSS_HIGH  = NA_BASE + 0.84 + 0.40
TOP       = VSS_HIGH + 0.36
RAIL_W    = 0.48


# ------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------
def strip(cell, kind, terminals, widths, base, contacted):
    """Diffusion from the left terminal to the right one, bottom edges on base.

    Each device spans its two terminals, so that a terminal between devices
    of different width steps at the wider one's contact edge.
    """
    for left, right, width in zip(terminals, terminals[1:], widths):
        box(cell, "diff", left - 0.145, base, right + 0.145, base + width)
    implant = "nsdm" if kind == "n" else "psdm"
    box(cell, implant, terminals[0] - 0.27, base - 0.125, terminals[-1] + 0.27, base + max(widths) + 0.125)
    rows = {}
    for index, x in enumerate(terminals):
        if not contacted[index]:
            continue
        near = [widths[i] for i in (index - 1, index) if 0 <= i < len(widths)]
        width = max(near)
        rows[x] = diff_contacts(cell, x, base + width, width)
    return rows


def gate(cell, x, y0, y1, length):
    box(cell, "poly", x - length / 2, y0, x + length / 2, y1)


def ptap(cell, x, y):
    box(cell, "tap", x - 0.205, y - 0.125, x + 0.205, y + 0.125)
    box(cell, "psdm", x - 0.33, y - 0.25, x + 0.33, y + 0.25)
    contact(cell, x, y, "m1")


def ntap(cell, x, y):
    box(cell, "tap", x - 0.205, y - 0.125, x + 0.205, y + 0.125)
    box(cell, "nsdm", x - 0.33, y - 0.25, x + 0.33, y + 0.25)
    contact(cell, x, y, "m1")


def source(cell, x, rows, rail):
    """li from a source's contacts to a rail, with its mcon."""
    box(cell, "li", x - 0.085, min(rail - 0.085, rows[-1]), x + 0.085, max(rail + 0.085, rows[0]))
    square(cell, "mcon", x, rail, 0.17)


cell = layout.create_cell("brulat_wdrv")

# ------------------------------------------------------------------------
# Rails and well
# ------------------------------------------------------------------------
run(cell, "met1", VSS_LOW, 0.0, WIDTH, RAIL_W)
run(cell, "met1", VDD, 0.0, WIDTH, RAIL_W)
run(cell, "met1", VSS_HIGH, 0.0, WIDTH, RAIL_W)
box(cell, "nwell", 0.0, PB_BASE - 0.18, WIDTH, PA_BASE + 0.84 + 0.18)

for x in (1.00, 3.90, 6.10):
    ptap(cell, x, VSS_LOW)
for x in (0.90, 3.60, 6.00):
    ntap(cell, x, VDD)
for x in (0.70, 2.80, 5.50):
    ptap(cell, x, VSS_HIGH)

# ------------------------------------------------------------------------
# Bitline drivers and data inverter
# ------------------------------------------------------------------------
# N: wbl | data_n | vss | data_n | data     vss | data | wblb
# P: wbl | data_n | vdd | data_n | data     vdd | data | wblb
left = [WBL, 2.71, 3.41]
right = [4.79, WBLB]
nb_left = strip(cell, "n", left, [1.20, 0.42], NB_BASE, [1, 1, 1])
pb_left = strip(cell, "p", left, [1.68, 0.84], PB_BASE, [1, 1, 1])
nb_right = strip(cell, "n", right, [1.20], NB_BASE, [1, 1])
pb_right = strip(cell, "p", right, [1.68], PB_BASE, [1, 1])

for x, n_rows, p_rows in ((WBL, nb_left[WBL], pb_left[WBL]), (3.41, nb_left[3.41], pb_left[3.41]),
                          (WBLB, nb_right[WBLB], pb_right[WBLB])):
    box(cell, "li", x - 0.085, n_rows[-1], x + 0.085, p_rows[-1])
source(cell, 2.71, nb_left[2.71], VSS_LOW)
source(cell, 4.79, nb_right[4.79], VSS_LOW)
source(cell, 2.71, pb_left[2.71], VDD)
source(cell, 4.79, pb_right[4.79], VDD)

# gates: the two data_n gates join in a block that fills the gap between them
for x, top in ((2.36, PB_BASE + 1.68), (3.06, PB_BASE + 0.84), (5.14, PB_BASE + 1.68)):
    gate(cell, x, NB_BASE - 0.13, GATE_B, 0.15)
    gate(cell, x, GATE_B, top + 0.13, 0.18)
box(cell, "poly", 2.36 - 0.09, GATE_B - 0.165, 3.06 + 0.09, GATE_B + 0.165)
contact(cell, 2.80, GATE_B, "m2", poly=True, li_across=False)
contact(cell, 5.14, GATE_B, "m1", poly=True, li_across=False)

# data from its drain to the wblb gate and up to the keeper
square(cell, "mcon", 3.41, GATE_B, 0.17)
box(cell, "met1", 3.25, GATE_B - 0.13, 5.30, GATE_B + 0.13)
via(cell, 3.85, GATE_B)

# bitlines down to the array
for x, rows in ((WBL, nb_left[WBL]), (WBLB, nb_right[WBLB])):
    via_stack(cell, x, rows[-1])
    track(cell, "met2", x, 0.0, rows[-1], 0.14)

# ------------------------------------------------------------------------
# WE inverter and data latch
# ------------------------------------------------------------------------
# P: we_n | we | vdd | we_n | n1 | din | data_n | we   | n1 | data | vdd
# N: we_n | we | vss | we   | n2 | din | data_n | we_n | n2 | data | vss
# The input and keeper enables swap between the PMOS and NMOS of their
# columns, so those gates are cut in the gap and contacted on both sides.
terminals = [0.70, 1.40, 2.10, 2.80, 3.50, 4.20]
contacted = [1, 1, 0, 1, 0, 1]
pa = strip(cell, "p", terminals, [0.84] * 5, PA_BASE, contacted)
na = strip(cell, "n", terminals, [0.42, 0.42, 0.42, 0.84, 0.84], NA_BASE, contacted)
PA_TOP = PA_BASE + 0.84

for x in (0.70, 2.80):
    box(cell, "li", x - 0.085, pa[x][-1], x + 0.085, na[x][-1])
for x in (1.40, 4.20):
    source(cell, x, pa[x], VDD)
    source(cell, x, na[x], VSS_HIGH)

# poly: full columns for we, din and data, cut columns for the enables
for x, n_width in ((1.05, 0.42), (2.45, 0.42), (3.85, 0.84)):
    gate(cell, x, PA_BASE - 0.13, ROW2, 0.18)
    gate(cell, x, ROW2, NA_BASE + n_width + 0.13, 0.15)
gate(cell, 1.75, PA_BASE - 0.13, ROW1, 0.18)
gate(cell, 1.75, ROW2 - 0.075, NA_BASE + 0.42 + 0.13, 0.15)
gate(cell, 3.15, PA_BASE - 0.13, ROW1, 0.18)
gate(cell, 3.15, ROW3, NA_BASE + 0.84 + 0.13, 0.15)
box(cell, "poly", 1.05, ROW2 - 0.075, 1.825, ROW2 + 0.075)

# heads: we_n and we on the PMOS side, we, din and data in the middle,
# we_n on the NMOS side
contact(cell, 1.75, ROW1, "li", poly=True, li_across=False)
contact(cell, 3.15, ROW1, "m1", poly=True, li_across=False)
contact(cell, 1.05, ROW2, "m1", poly=True, li_across=False)
contact(cell, DIN, ROW2, "m2", poly=True, li_across=False)
contact(cell, 3.85, ROW2, "m2", poly=True, li_across=False)
contact(cell, 3.15, ROW3, "m1", poly=True, li_across=False)
box(cell, "npc", 0.865, ROW1 - 0.185, 4.035, ROW3 + 0.185)

# we_n: li to the PMOS head, met1 to the NMOS head
box(cell, "li", 0.615, ROW1 - 0.085, 1.835, ROW1 + 0.085)
square(cell, "mcon", 0.70, ROW3, 0.17)
box(cell, "met1", 0.54, ROW3 - 0.13, 3.31, ROW3 + 0.13)

# WE line across the cell, down from the middle head
run(cell, "met1", ROW1, 0.0, WIDTH)
box(cell, "met1", 0.92, ROW1, 1.18, ROW2)

# data_n down to the bitline drivers, data up from them, din to the top
DATA_N_VIA = (pa[2.80][0] + pa[2.80][-1]) / 2
via_stack(cell, 2.80, DATA_N_VIA)
track(cell, "met2", 2.80, GATE_B, DATA_N_VIA, 0.14)
track(cell, "met2", 3.85, GATE_B, ROW2, 0.14)
track(cell, "met2", DIN, ROW2, TOP, 0.28)

# ------------------------------------------------------------------------
# Supply pads for the straps above
# ------------------------------------------------------------------------
track(cell, "met2", VSS_STRAP, VSS_LOW - 0.20, VSS_HIGH + 0.20, 0.40)
for y in (VSS_LOW, VSS_HIGH):
    square(cell, "via", VSS_STRAP, y, 0.15)
square(cell, "met2", VDD_PAD, VDD, 0.40)
square(cell, "via", VDD_PAD, VDD, 0.15)

# ------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------
label(cell, "met2", "wbl", WBL, 0.10)
label(cell, "met2", "wblb", WBLB, 0.10)
label(cell, "met2", "din", DIN, TOP - 0.10)
label(cell, "met1", "we", 6.30, ROW1)
label(cell, "met1", "vdd", 6.30, VDD)
label(cell, "met1", "vss", 6.30, VSS_LOW)
label(cell, "met1", "vss", 6.30, VSS_HIGH)

if __name__ == "__main__":
    write(sys.argv[1] if len(sys.argv) > 1 else "build/gds/brulat_wdrv.gds")
