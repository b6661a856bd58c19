#!/usr/bin/env python3
# ------------------------------------------------------------------------
# brulat_wdec.py  write decoder and word-line drivers
# ------------------------------------------------------------------------

import sys

import klayout.db as db

from draw import box, contact, diff_contacts, label, layout, run, square, track, via, via_stack, write

HEIGHT = 1.86
WORDS  = 16


# ------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------
def snap(value):
    return round(value / 0.005) * 0.005


def licon_row(cell, x0, x1, y):
    """licons along y between the diffusion edges x0 and x1, with their li."""
    first, last = x0 + 0.145, x1 - 0.145
    count = int((last - first) / 0.34 + 1e-6) + 1
    step = (last - first) / (count - 1) if count > 1 else 0.0
    xs = [snap(first + step * index) for index in range(count)] if count > 1 else [snap((x0 + x1) / 2)]
    for x in xs:
        square(cell, "licon", x, y, 0.17)
    box(cell, "li", xs[0] - 0.165, y - 0.085, xs[-1] + 0.165, y + 0.085)
    return xs


def mcon_row(cell, x0, x1, y):
    count = int((x1 - x0) / 0.36 + 1e-6) + 1
    step = (x1 - x0) / (count - 1) if count > 1 else 0.0
    for index in range(count):
        square(cell, "mcon", snap(x0 + step * index), y, 0.17)


def tap(cell, kind, x, y, upright=False):
    """tap with its licon and li, 0.41 along x (or along y if upright)."""
    along, across = (0.125, 0.205) if upright else (0.205, 0.125)
    box(cell, "tap", x - along, y - across, x + along, y + across)
    implant = "psdm" if kind == "p" else "nsdm"
    box(cell, implant, x - along - 0.125, y - across - 0.125, x + along + 0.125, y + across + 0.125)
    square(cell, "licon", x, y, 0.17)
    box(cell, "li", x - 0.085, y - 0.17, x + 0.085, y + 0.17)


# ------------------------------------------------------------------------
# Row cell: select NAND2 and word-line driver
# ------------------------------------------------------------------------
# Gates run along x and the rows flip about both edges, so the supply
# contacts on y = 0 and y = HEIGHT are shared with the neighbours.
#   driver NMOS  vss | en_b 3.0 | wwl | sel 1.0 | vss
#   driver PMOS  wwl | en_b 1.0 | mid | sel 1.0 | vdd
#   select PMOS  vdd | hi 0.84  | sel | lo 0.84 | vdd
#   select NMOS  vss | hi 0.84  | n1  | lo 0.84 | sel
row = layout.create_cell("brulat_wdec_row")

# columns, um
DN0, DN1, DN_SEL = 0.50, 3.50, 2.50      # driver NMOS, sel part from DN_SEL
DP0, DP1         = 4.02, 5.02            # driver PMOS
PAD_X            = 5.35                  # en_b and sel heads, en_b track
SP0, SP1         = 5.86, 6.70            # select PMOS
SN0, SN1         = 7.22, 8.06            # select NMOS
IN_X             = 8.34                  # lo and hi heads
WELL0, WELL1     = 3.84, 6.88
VSS_A, VDD_X, VSS_B = 2.00, 6.27, 7.63   # supply stripes
LO_TRACKS        = [8.80, 9.22, 9.64, 10.06]
HI_TRACKS        = [10.48, 10.90, 11.32, 11.74]
TRACK_W          = 0.26

# rows, um
Y_EN, Y_SEL  = 0.55, 1.48                # driver gates
Y_HI, Y_LO   = 0.55, 1.36                # select gates
Y_WWL        = 1.105                     # NMOS drain, the word line
Y_WWL_P      = 0.31                      # PMOS drain
Y_SEL_P      = 0.955
Y_SEL_N      = 1.59

# driver NMOS: wide en_b finger, narrow sel finger on the right
box(row, "diff", DN0, -0.125, DN1, 1.25)
box(row, "diff", DN_SEL, 1.25, DN1, HEIGHT + 0.125)
box(row, "nsdm", DN0 - 0.125, -0.25, DN1 + 0.125, 1.375)
box(row, "nsdm", DN_SEL - 0.125, 1.375, DN1 + 0.125, HEIGHT + 0.25)
licon_row(row, DN0, DN1, 0.0)
licon_row(row, DN0, DN1, Y_WWL)
licon_row(row, DN_SEL, DN1, HEIGHT)
mcon_row(row, DN0 + 0.20, DN1 - 0.20, Y_WWL)
box(row, "met1", 0.0, Y_WWL - 0.115, DP0 + 0.66, Y_WWL + 0.115)

# ptap on the upper edge beside the sel finger
tap(row, "p", 1.20, HEIGHT)
box(row, "li", 1.20, HEIGHT - 0.085, DN1 - 0.145, HEIGHT + 0.085)

# driver PMOS
box(row, "diff", DP0, Y_WWL_P - 0.125, DP1, HEIGHT + 0.125)
box(row, "psdm", DP0 - 0.125, -0.25, DP1 + 0.125, HEIGHT + 0.25)
licon_row(row, DP0, DP1, Y_WWL_P)
licon_row(row, DP0, DP1, HEIGHT)
box(row, "li", 4.435, Y_WWL_P, 4.605, Y_WWL + 0.085)
square(row, "mcon", 4.52, Y_WWL, 0.17)

# select PMOS
box(row, "diff", SP0, -0.125, SP1, HEIGHT + 0.125)
box(row, "psdm", SP0 - 0.125, -0.25, SP1 + 0.125, HEIGHT + 0.25)
licon_row(row, SP0, SP1, 0.0)
licon_row(row, SP0, SP1, Y_SEL_P)
licon_row(row, SP0, SP1, HEIGHT)

# select NMOS
box(row, "diff", SN0, -0.125, SN1, Y_SEL_N + 0.125)
box(row, "nsdm", SN0 - 0.125, -0.25, SN1 + 0.125, HEIGHT)
licon_row(row, SN0, SN1, 0.0)
licon_row(row, SN0, SN1, Y_SEL_N)

# well with its tap between the driver and select PMOS
box(row, "nwell", WELL0, -0.40, WELL1, HEIGHT + 0.40)
tap(row, "n", 5.44, 0.0, upright=True)

# gates: NMOS 0.15 and PMOS 0.18 long, the step between the diffusions
box(row, "poly", DN0 - 0.13, Y_EN - 0.075, WELL0, Y_EN + 0.075)
box(row, "poly", WELL0 - 0.05, Y_EN - 0.09, PAD_X, Y_EN + 0.09)
box(row, "poly", DN_SEL - 0.13, Y_SEL - 0.075, WELL0, Y_SEL + 0.075)
box(row, "poly", WELL0 - 0.05, Y_SEL - 0.09, PAD_X, Y_SEL + 0.09)
for y in (Y_HI, Y_LO):
    box(row, "poly", SP0 - 0.13, y - 0.09, WELL1 + 0.05, y + 0.09)
    box(row, "poly", WELL1, y - 0.075, IN_X, y + 0.075)
contact(row, PAD_X, Y_EN, "m2", poly=True, li_across=False)
contact(row, PAD_X, Y_SEL, "li", poly=True, li_across=True)
contact(row, IN_X, Y_HI, "m1", poly=True, li_across=False)
contact(row, IN_X, Y_LO, "m1", poly=True, li_across=False)

# sel in li: head, select PMOS drain, select NMOS drain
box(row, "li", PAD_X, Y_SEL - 0.085, 5.785, Y_SEL + 0.085)
box(row, "li", 5.615, Y_SEL_P - 0.085, 5.785, Y_SEL + 0.085)
box(row, "li", 5.615, Y_SEL_P - 0.085, SP0 + 0.23, Y_SEL_P + 0.085)
box(row, "li", SP1 - 0.23, Y_SEL_P - 0.085, 7.085, Y_SEL_P + 0.085)
box(row, "li", 6.915, Y_SEL_P - 0.085, 7.085, Y_SEL_N + 0.085)
box(row, "li", 6.915, Y_SEL_N - 0.085, SN0 + 0.23, Y_SEL_N + 0.085)

# supplies: vdd rows joined in li, then up to the stripes
box(row, "li", DP0 + 0.06, HEIGHT - 0.085, SP1 - 0.06, HEIGHT + 0.085)
box(row, "li", 5.44, -0.085, SP0 + 0.23, 0.085)
box(row, "li", SN0 + 0.06, -0.085, 8.61, 0.085)
tap(row, "p", 8.61, 0.0)
for x, y in ((VSS_A, 0.0), (VSS_A, HEIGHT), (VDD_X, 0.0), (VDD_X, HEIGHT), (VSS_B, 0.0)):
    via_stack(row, x, y)

# select inputs in met1 under the predecode tracks
run(row, "met1", Y_HI, IN_X - 0.16, HI_TRACKS[-1] + 0.20)
run(row, "met1", Y_LO, IN_X - 0.16, LO_TRACKS[-1] + 0.20)

# met2 through the row: stripes, en_b and the predecode tracks
for x in (VSS_A, VDD_X, VSS_B):
    track(row, "met2", x, 0.0, HEIGHT, 0.50)
track(row, "met2", PAD_X, 0.0, HEIGHT, 0.30)
for x in LO_TRACKS + HI_TRACKS:
    track(row, "met2", x, 0.0, HEIGHT, TRACK_W)


# ------------------------------------------------------------------------
# Gate cells of the address, predecode and enable paths
# ------------------------------------------------------------------------
# One row template: VSS rail, NMOS from NB, gate heads on GATE_Y, drain pins
# on PIN_Y, PMOS from PB, VDD rail. Gate pins are left by met2 downwards and
# drain pins upwards, so that a pin never meets its neighbour's via.
VSS_Y, VDD_Y   = 0.30, 4.64
NB, PB         = 0.70, 2.56
GATE_Y, PIN_Y  = 2.24, 2.64
N_TRACKS       = [0.82, 1.28, 1.74]
P_TRACKS       = [3.10, 3.56, 4.02]
ROW_PITCH      = 5.00
FIRST          = 0.65              # first terminal, right of the cell's taps
LAST_MARGIN    = 0.25


def cell_taps(cell, x):
    for y in (VSS_Y, VDD_Y):
        box(cell, "tap", x - 0.205, y - 0.125, x + 0.205, y + 0.125)
        square(cell, "licon", x, y, 0.17)
        box(cell, "li", x - 0.085, y - 0.17, x + 0.085, y + 0.17)
        square(cell, "mcon", x, y, 0.17)


def gate_cell(name, gates, p_terms, n_terms, output):
    """Static gate from a list of (net, Lp, Ln, Wp, Wn) and terminal nets per side."""
    cell = layout.create_cell(name)
    xs = [FIRST]
    for net, lp, ln, wp, wn in gates:
        xs.append(snap(xs[-1] + (0.70 if max(lp, ln) <= 0.18 else 1.00)))
    pins = {}
    for terms, base, index in ((p_terms, PB, 3), (n_terms, NB, 4)):
        for left, right, gate in zip(xs, xs[1:], gates):
            box(cell, "diff", left - 0.145, base, right + 0.145, base + gate[index])
        for k, (x, net) in enumerate(zip(xs, terms)):
            if net is None:
                continue
            width = max(gates[i][index] for i in (k - 1, k) if 0 <= i < len(gates))
            rows = diff_contacts(cell, x, base + width, width)
            if net in ("vdd", "vss"):
                rail = VDD_Y if net == "vdd" else VSS_Y
                box(cell, "li", x - 0.085, min(rail - 0.085, rows[-1]), x + 0.085, max(rail + 0.085, rows[0]))
                square(cell, "mcon", x, rail, 0.17)
            else:
                box(cell, "li", x - 0.085, min(PIN_Y - 0.085, rows[-1]), x + 0.085, max(PIN_Y + 0.085, rows[0]))
                square(cell, "mcon", x, PIN_Y, 0.17)
                pins.setdefault(net, []).append(x)
    drains = pins.pop(output)
    box(cell, "met1", min(drains) - 0.16, PIN_Y - 0.13, max(drains) + 0.16, PIN_Y + 0.13)
    gate_pins = []
    for left, right, (net, lp, ln, wp, wn) in zip(xs, xs[1:], gates):
        x = snap((left + right) / 2)
        box(cell, "poly", x - ln / 2, NB - 0.13, x + ln / 2, GATE_Y)
        box(cell, "poly", x - lp / 2, GATE_Y, x + lp / 2, PB + wp + 0.13)
        contact(cell, x, GATE_Y, "m1", poly=True, li_across=False)
        gate_pins.append((net, x))
    cell_taps(cell, 0.25)
    cell.width = snap(xs[-1] + LAST_MARGIN)
    cell.gate_pins = gate_pins
    cell.drains = sorted(drains)
    return cell


P18, N15 = 0.18, 0.15
inv1 = gate_cell("brulat_wdec_inv1", [("a", P18, N15, 0.84, 0.42)], ["vdd", "y"], ["vss", "y"], "y")
inv2 = gate_cell("brulat_wdec_inv2", [("a", P18, N15, 1.68, 0.84)], ["vdd", "y"], ["vss", "y"], "y")
nor2 = gate_cell("brulat_wdec_nor", [("a", P18, N15, 0.84, 0.42), ("b", P18, N15, 0.84, 0.42)],
                 ["vdd", None, "y"], ["vss", "y", "vss"], "y")
nand2 = gate_cell("brulat_wdec_nand2", [("a", P18, N15, 0.84, 0.84), ("b", P18, N15, 0.84, 0.84)],
                  ["y", "vdd", "y"], ["y", None, "vss"], "y")
nand3 = gate_cell("brulat_wdec_nand3", [("a", P18, N15, 0.84, 1.26), ("b", P18, N15, 0.84, 1.26),
                                        ("c", P18, N15, 0.84, 1.26)],
                  ["y", "vdd", "y", "vdd"], ["y", None, None, "vss"], "y")
slow = gate_cell("brulat_wdec_slow", [("a", 0.50, 0.50, 0.84, 0.42)], ["vdd", "y"], ["vss", "y"], "y")
slow_nand = gate_cell("brulat_wdec_slow_nand", [("clk", 0.50, 0.50, 0.84, 0.42), ("en", P18, N15, 0.42, 0.84)],
                      ["y", "vdd", "y"], ["vss", None, "y"], "y")

# Enable NAND: 15 PMOS fingers of 1.6 on WCLK and one of 1.0 on hold, over
# six NMOS fingers of 1.0 on hold and three on WCLK. The NMOS fingers meet
# their gates on bars in the gap, and n1 joins in met1 across the NMOS.
enable = layout.create_cell("brulat_wdec_enable")
# NMOS terminal j lies under PMOS terminal j + 7, so the two en_b drains of
# the NMOS meet PMOS en_b drains in li.
E_P0, E_N0 = 1.45, 5.05
p_x = [E_P0] + [snap(E_P0 + 0.10 + 0.5 * t) for t in range(1, 17)]
n_x = [snap(E_N0 + 0.5 * j) for j in range(10)]
box(enable, "diff", p_x[0] - 0.145, PB, p_x[1] + 0.145, PB + 1.00)
box(enable, "diff", p_x[1] - 0.145, PB, p_x[-1] + 0.145, PB + 1.60)
box(enable, "diff", n_x[0] - 0.145, NB, n_x[-1] + 0.145, NB + 1.00)
for t, x in enumerate(p_x):
    width = 1.00 if t == 0 else 1.60
    rows = diff_contacts(enable, x, PB + width, width)
    if t % 2:
        box(enable, "li", x - 0.085, rows[-1], x + 0.085, VDD_Y + 0.085)
        square(enable, "mcon", x, VDD_Y, 0.17)
    else:
        box(enable, "li", x - 0.085, PIN_Y - 0.085, x + 0.085, rows[0])
        square(enable, "mcon", x, PIN_Y, 0.17)
for j, x in enumerate(n_x):
    rows = diff_contacts(enable, x, NB + 1.00, 1.00)
    if j in (1, 3, 5):
        box(enable, "li", x - 0.085, VSS_Y - 0.085, x + 0.085, rows[0])
        square(enable, "mcon", x, VSS_Y, 0.17)
    elif j in (7, 9):
        box(enable, "li", x - 0.085, rows[-1], x + 0.085, PIN_Y + 0.085)
    else:
        square(enable, "mcon", x, rows[1], 0.17)
box(enable, "met1", n_x[0] - 0.16, 1.20 - 0.13, n_x[8] + 0.16, 1.20 + 0.13)
box(enable, "met1", p_x[0] - 0.16, PIN_Y - 0.13, p_x[-1] + 0.16, PIN_Y + 0.13)

N_BAR, P_BAR = 1.95, 2.35
for t in range(16):
    x = p_x[t] + 0.25
    box(enable, "poly", x - 0.09, P_BAR if t else N_BAR, x + 0.09, PB + (1.00 if t == 0 else 1.60) + 0.13)
for j in range(9):
    x = n_x[j] + 0.25
    box(enable, "poly", x - 0.075, NB - 0.13, x + 0.075, N_BAR + 0.075)
box(enable, "poly", p_x[0] + 0.25 - 0.09, N_BAR - 0.075, n_x[5] + 0.25 + 0.075, N_BAR + 0.075)
box(enable, "poly", n_x[6] + 0.25 - 0.075, N_BAR - 0.075, n_x[8] + 0.25 + 0.075, N_BAR + 0.075)
box(enable, "poly", p_x[1] + 0.25 - 0.09, P_BAR - 0.075, p_x[-1] + 0.50, P_BAR + 0.075)
# the last WCLK gate runs through both bars
box(enable, "poly", n_x[8] + 0.25 - 0.075, N_BAR, n_x[8] + 0.25 + 0.075, P_BAR)
E_WCLK = (p_x[-1] + 0.50, P_BAR)
E_HOLD = (3.00, 1.30)
contact(enable, *E_WCLK, "m1", poly=True, li_across=False)
contact(enable, *E_HOLD, "m1", poly=True, li_across=False)
box(enable, "poly", E_HOLD[0] - 0.075, E_HOLD[1], E_HOLD[0] + 0.075, N_BAR)
for x in (0.25, 3.45):
    cell_taps(enable, x)
enable.width = snap(E_WCLK[0] + 0.45)
enable.gate_pins = []
enable.drains = []


# ------------------------------------------------------------------------
# Decoder
# ------------------------------------------------------------------------
top = layout.create_cell("brulat_wdec")

# block frame, um
BOTTOM, TOP = -6.60, 34.60
ARRAY_TOP   = WORDS * HEIGHT
PX          = 13.70                  # gate cells start here
PERIPHERY_VSS, PERIPHERY_VDD = 12.55, 13.25
RAIL_END    = snap(PX + 14.45)
ROW_BASES   = {n: (n - 1) * ROW_PITCH for n in range(1, 7)}
ENABLE_BASE = -5.70
SIDE = {name: snap(RAIL_END + offset) for name, offset in
        (("hold2", 0.45), ("we", 0.95), ("wa0", 1.85), ("wa1", 2.75), ("wa2", 3.65), ("wa3", 4.55), ("wclk", 5.45))}


def tvia(x, y):
    """via on a met1 track, met2 pad along y for a vertical wire."""
    square(top, "via", x, y, 0.15)
    box(top, "met1", x - 0.16, y - 0.13, x + 0.16, y + 0.13)
    box(top, "met2", x - 0.13, y - 0.16, x + 0.13, y + 0.16)


def pin_via(x, y):
    via(top, x, y)


def connect(track_y, pins, extra=()):
    """Pins (x, y) dropped in met2 onto one met1 track, plus plain x points on it."""
    xs = [x for x, _ in pins] + list(extra)
    box(top, "met1", min(xs) - 0.16, track_y - 0.13, max(xs) + 0.16, track_y + 0.13)
    for x, y in pins:
        pin_via(x, y)
        track(top, "met2", x, min(y, track_y), max(y, track_y), 0.14)
    placed = []
    for x in sorted(xs):
        if all(abs(x - other) >= 0.32 for other in placed):
            tvia(x, track_y)
            placed.append(x)
    xs = sorted(set(xs))
    for a, b in zip(xs, xs[1:]):
        if b - a < 0.60:
            box(top, "met2", a - 0.13, track_y - 0.16, b + 0.13, track_y + 0.16)


def straight(x, y0, y1):
    pin_via(x, y0)
    pin_via(x, y1)
    track(top, "met2", x, y0, y1, 0.14)


def row_background(x0, x1, base):
    run(top, "met1", base + VSS_Y, x0, x1, 0.48)
    run(top, "met1", base + VDD_Y, x0, x1, 0.48)


def row_bands(x0, x1, base):
    box(top, "psdm", x0, base + 0.05, x1, base + 0.55)
    box(top, "nsdm", x0, base + NB - 0.125, x1, base + 1.96 + 0.125)
    box(top, "psdm", x0, base + PB - 0.125, x1, base + 4.24 + 0.125)
    box(top, "nsdm", x0, base + 4.39, x1, base + 4.89)
    box(top, "nwell", x0, base + PB - 0.18, x1, base + VDD_Y + 0.31)


def put(cell, x, base):
    """Place a gate cell; return its gate pins by net and its drain pin."""
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(0, False, snap(x), snap(base))))
    gates = {net: (snap(x + gx), base + GATE_Y) for net, gx in cell.gate_pins}
    out = (snap(x + cell.drains[-1]), base + PIN_Y) if cell.drains else None
    return gates, out


# --- word rows ---
for r in range(WORDS):
    if r % 2:
        top.insert(db.DCellInstArray(row.cell_index(), db.DTrans(db.DTrans.M0, 0, snap((r + 1) * HEIGHT))))
        word = (r + 1) * HEIGHT - Y_WWL
        flip = lambda y, r=r: (r + 1) * HEIGHT - y
    else:
        top.insert(db.DCellInstArray(row.cell_index(), db.DTrans(0, snap(r * HEIGHT))))
        word = r * HEIGHT + Y_WWL
        flip = lambda y, r=r: r * HEIGHT + y
    # row = 4 hi + lo
    for x, y in ((LO_TRACKS[r % 4], Y_LO), (HI_TRACKS[r // 4], Y_HI)):
        square(top, "via", x, snap(flip(y)), 0.15)
    label(top, "met1", f"wwl{r}", 0.05, word)

# --- gate rows ---
# Rows bottom up: WE buffer; address NORs and wet; true address and the
# first hold-off stage; low predecode NANDs; high predecode NANDs and the
# second hold-off stage; predecode drivers. Nets that skip a row rise
# through lanes in it, clear of its pins.
for base in ROW_BASES.values():
    row_background(PERIPHERY_VSS - 0.25, RAIL_END + 0.20, base)
    row_bands(PX - 0.20, RAIL_END + 0.10, base)


def at(row_number, cell, x):
    return put(cell, PX + x, ROW_BASES[row_number])


wen_inv = at(1, inv1, 0.0)
nor_1 = at(2, nor2, 0.0)
nor_0 = at(2, nor2, 2.3)
wet_inv = at(2, inv1, 6.0)
nor_3 = at(2, nor2, 9.2)
nor_2 = at(2, nor2, 11.5)
a1t_inv = at(3, inv1, 0.0)
a0t_inv = at(3, inv1, 2.5)
hold1_gate = at(3, slow_nand, 4.3)
a3t_inv = at(3, inv1, 9.2)
a2t_inv = at(3, inv1, 11.6)
lo_nand = [at(4, nand2, 2.4 * k) for k in range(4)]
hi_nand = [at(5, nand3, 0.35 + 3.0 * k) for k in range(4)]
hold2_gate = at(5, slow, 12.35)
lo_inv = [at(6, inv2, 0.35 + 3.2 * k) for k in range(4)]
hi_inv = [at(6, inv2, 1.95 + 3.2 * k) for k in range(4)]


def track_y(row_number, zone, index):
    return ROW_BASES[row_number] + (N_TRACKS if zone == "n" else P_TRACKS)[index]


def drain(gate, x=None):
    """Drain pin of a placed gate, optionally moved along its drain bar."""
    out = gate[1]
    return out if x is None else (PX + x, out[1])


def lane(x, y0, y1):
    track(top, "met2", PX + x, y0, y1, 0.14)


# channel 0: we
connect(track_y(1, "n", 0), [wen_inv[0]["a"]], [SIDE["we"]])

# channel 1-2: wen and the write addresses
wen_pins = [nor_1[0]["a"], nor_0[0]["a"], wet_inv[0]["a"], nor_3[0]["a"], nor_2[0]["a"]]
connect(track_y(1, "p", 0), wen_pins + [drain(wen_inv)])
connect(track_y(1, "p", 1), [nor_1[0]["b"]], [SIDE["wa1"]])
connect(track_y(1, "p", 2), [nor_0[0]["b"]], [SIDE["wa0"]])
connect(track_y(2, "n", 0), [nor_3[0]["b"]], [SIDE["wa3"]])
connect(track_y(2, "n", 1), [nor_2[0]["b"]], [SIDE["wa2"]])

# channel 2-3: a_n into the inverters, wet and wclk into the first
# hold-off stage
a_n = {"a1n": nor_1, "a0n": nor_0, "a3n": nor_3, "a2n": nor_2}
a_t_inv = {"a1n": a1t_inv, "a0n": a0t_inv, "a3n": a3t_inv, "a2n": a2t_inv}
for name, nor in a_n.items():
    connect(track_y(3, "n", 0), [a_t_inv[name][0]["a"]], [drain(nor)[0]])
connect(track_y(3, "n", 1), [hold1_gate[0]["en"]], [drain(wet_inv)[0]])
connect(track_y(3, "n", 2), [hold1_gate[0]["clk"]], [SIDE["wclk"]])

# channel 3-4: low predecode inputs; wet and hold1 step over to their lanes
T = {k: track_y(3, "p", k) for k in range(3)}
T.update({3 + k: track_y(4, "n", k) for k in range(3)})
lo_sinks = {"a1n": [(0, "a"), (1, "a")], "a1t": [(2, "a"), (3, "a")],
            "a0n": [(0, "b"), (2, "b")], "a0t": [(1, "b"), (3, "b")]}
lo_sources = {"a1n": drain(nor_1), "a0n": drain(nor_0), "a1t": drain(a1t_inv), "a0t": drain(a0t_inv)}
lo_track = {"a1n": 0, "a0n": 1, "a1t": 2, "a0t": 3}
for name, sinks in lo_sinks.items():
    connect(T[lo_track[name]], [lo_nand[k][0][pin] for k, pin in sinks] + [lo_sources[name]])
WET_LANE, HOLD1_LANE = 10.00, 14.00
connect(T[4], [drain(wet_inv)], [PX + WET_LANE])
connect(T[0], [drain(hold1_gate, 4.3 + 2.35)], [PX + HOLD1_LANE])

# channel 4-5: high predecode inputs from their lanes; a3t, a3n, a2t and
# a2n rise straight from row 3 or 2
H = {k: track_y(4, "p", k) for k in range(3)}
H.update({3 + k: track_y(5, "n", k) for k in range(3)})
hi_sinks = {"a3n": [(0, "a"), (1, "a")], "a3t": [(2, "a"), (3, "a")],
            "a2n": [(0, "b"), (2, "b")], "a2t": [(1, "b"), (3, "b")]}
hi_sources = {"a3n": drain(nor_3), "a3t": drain(a3t_inv), "a2n": drain(nor_2), "a2t": drain(a2t_inv)}
hi_track = {"a3n": 0, "a2n": 1, "a3t": 2, "a2t": 3}
for name, sinks in hi_sinks.items():
    connect(H[hi_track[name]], [hi_nand[k][0][pin] for k, pin in sinks] + [hi_sources[name]])
connect(H[4], [hi_nand[k][0]["c"] for k in range(4)], [PX + WET_LANE])
lane(WET_LANE, T[4], H[4])
connect(H[2], [hold2_gate[0]["a"]], [PX + HOLD1_LANE])
lane(HOLD1_LANE, T[0], H[2])

# channel 5-6: low predecode straight up from row 4, high from row 5;
# hold2 out to the side
LO_LANES = [0.60, 3.30, 6.30, 9.20]
A, B, C = track_y(5, "p", 0), track_y(5, "p", 1), track_y(5, "p", 2)
for k in range(4):
    connect(A, [lo_inv[k][0]["a"], drain(lo_nand[k], LO_LANES[k])])
    connect(B, [hi_inv[k][0]["a"], drain(hi_nand[k], 0.35 + 3.0 * k + 2.05)])
connect(C, [drain(hold2_gate)], [SIDE["hold2"]])

# predecoded lines over the array into their tracks
for j, (inv, x) in enumerate(zip(lo_inv + hi_inv, LO_TRACKS + HI_TRACKS)):
    y = 30.40 + 0.40 * j
    out = drain(inv)
    pin_via(*out)
    track(top, "met2", out[0], out[1], y, 0.14)
    tvia(out[0], y)
    run(top, "met1", y, x - 0.16, out[0] + 0.16)
    tvia(x, y)
    track(top, "met2", x, ARRAY_TOP, y + 0.16, TRACK_W)

# --- enable row under the array ---
ENABLE_X = 0.35
put(enable, ENABLE_X, ENABLE_BASE)
row_background(0.32, PERIPHERY_VDD + 0.25, ENABLE_BASE)
row_bands(0.0, ENABLE_X + enable.width + 0.10, ENABLE_BASE)
box(top, "nwell", WELL0, ENABLE_BASE + VDD_Y, WELL1, 0.0)
en_b_pin = (PAD_X, ENABLE_BASE + PIN_Y)
pin_via(*en_b_pin)
track(top, "met2", PAD_X, en_b_pin[1], 0.0, 0.30)
hold_pad = (ENABLE_X + E_HOLD[0], ENABLE_BASE + E_HOLD[1])
wclk_pad = (ENABLE_X + E_WCLK[0], ENABLE_BASE + E_WCLK[1])
connect(-6.00, [hold_pad], [SIDE["hold2"]])
connect(-6.40, [wclk_pad], [SIDE["wclk"]])

# --- side columns: pins from the top edge, hold2 loop ---
inputs = {"we": track_y(1, "n", 0), "wa0": track_y(1, "p", 2), "wa1": track_y(1, "p", 1),
          "wa2": track_y(2, "n", 1), "wa3": track_y(2, "n", 0), "wclk": -6.40}
for name, y in inputs.items():
    track(top, "met2", SIDE[name], y - 0.16, TOP, 0.28)
    label(top, "met2", name, SIDE[name], TOP - 0.20)
track(top, "met2", SIDE["hold2"], -6.00 - 0.16, track_y(5, "p", 2) + 0.16, 0.14)

# --- supplies ---
for x in (VSS_A, VDD_X, VSS_B, PERIPHERY_VSS, PERIPHERY_VDD):
    box(top, "met2", x - 0.25, BOTTOM, x + 0.25, TOP)
for base in list(ROW_BASES.values()) + [ENABLE_BASE]:
    square(top, "via", PERIPHERY_VSS, base + VSS_Y, 0.15)
    square(top, "via", PERIPHERY_VDD, base + VDD_Y, 0.15)
for x in (VSS_A, VSS_B):
    square(top, "via", x, ENABLE_BASE + VSS_Y, 0.15)
square(top, "via", VDD_X, ENABLE_BASE + VDD_Y, 0.15)
run(top, "met1", 33.75, VSS_A - 0.25, PERIPHERY_VSS + 0.25, 0.30)
run(top, "met1", 34.25, VDD_X - 0.25, PERIPHERY_VDD + 0.25, 0.30)
for x in (VSS_A, VSS_B, PERIPHERY_VSS):
    square(top, "via", x, 33.75, 0.15)
for x in (VDD_X, PERIPHERY_VDD):
    square(top, "via", x, 34.25, 0.15)
label(top, "met2", "vss", VSS_A, TOP - 0.20)
label(top, "met2", "vdd", VDD_X, TOP - 0.20)

if __name__ == "__main__":
    write(sys.argv[1] if len(sys.argv) > 1 else "build/gds/brulat_wdec.gds")
