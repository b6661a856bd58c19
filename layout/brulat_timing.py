#!/usr/bin/env python3
# ------------------------------------------------------------------------
# brulat_timing.py  read clock delay chain and spine drivers
# ------------------------------------------------------------------------

import sys

import klayout.db as db

from draw import box, diff_contacts, label, layout, pin_stack, square, track_via, write

PREFIX = "brulat_timing"

# ------------------------------------------------------------------------
# Row template
# ------------------------------------------------------------------------
# Rows are flipped in pairs about their rails. Gates run vertically at a
# 0.42 um column pitch, so that every contact and gate owns a met2 column.
# Every pin rises to met2 at one of three levels (NMOS drains, gate heads,
# PMOS drains), and met1 tracks lie between the levels.
PITCH    = 0.42
EDGE     = 0.28              # first column from the cell's side
N_BOTTOM = 0.42
N_PIN    = 0.63
GATE     = 1.59
P_PIN    = 3.51
P_TOP    = 3.72
HEIGHT   = 4.135             # rail to rail
WELL     = 1.75              # nwell edge
IMPLANT  = 1.60              # nsdm and psdm boundary
TRACKS   = (N_PIN, 1.11, GATE, 2.07, 2.55, 3.03, P_PIN)


# ------------------------------------------------------------------------
# Gate cells
# ------------------------------------------------------------------------
# A cell is a list of columns. A contact column gives the NMOS and PMOS
# nets ("vss", "vdd", a pin name, or None where the diffusion runs on with
# no contact). A gate column gives its input, the two widths and lengths.
# Gates on one input share a poly bar at the gate level and one contact.

class Gate:
    def __init__(self, name, columns):
        self.cell = layout.create_cell(f"{PREFIX}_{name}")
        self.pins = {}
        cell = self.cell
        xs = [EDGE + PITCH * index for index in range(len(columns))]
        self.width = xs[-1] + EDGE
        gates = [(x, column) for x, column in zip(xs, columns) if column[0] == "g"]
        n_width = max(column[2] for _, column in gates)
        p_width = max(column[3] for _, column in gates)

        box(cell, "diff", xs[0] - 0.145, N_BOTTOM, xs[-1] + 0.145, N_BOTTOM + n_width)
        box(cell, "diff", xs[0] - 0.145, P_TOP - p_width, xs[-1] + 0.145, P_TOP)

        heads = {}
        for x, column in gates:
            _, net, _, _, n_length, p_length = column
            box(cell, "poly", x - n_length / 2, N_BOTTOM - 0.13, x + n_length / 2, GATE)
            box(cell, "poly", x - p_length / 2, GATE, x + p_length / 2, P_TOP + 0.13)
            heads.setdefault(net, []).append(x)
        for net, places in heads.items():
            x = places[0]
            box(cell, "poly", places[0] - 0.135, GATE - 0.165, places[-1] + 0.135, GATE + 0.165)
            square(cell, "licon", x, GATE, 0.17)
            box(cell, "li", x - 0.085, GATE - 0.17, x + 0.085, GATE + 0.17)
            square(cell, "npc", x, GATE, 0.37)
            pin_stack(cell, x, GATE)
            self.pins.setdefault(net, []).append((x, GATE))

        for x, column in zip(xs, columns):
            if column[0] != "c":
                continue
            _, n_net, p_net = column
            if n_net is not None:
                rows = diff_contacts(cell, x, N_BOTTOM + n_width, n_width)
                if n_net == "vss":
                    box(cell, "li", x - 0.085, 0.0, x + 0.085, rows[0])
                else:
                    box(cell, "li", x - 0.085, N_PIN - 0.17, x + 0.085, N_PIN + 0.17)
                    pin_stack(cell, x, N_PIN)
                    self.pins.setdefault(n_net, []).append((x, N_PIN))
            if p_net is not None:
                rows = diff_contacts(cell, x, P_TOP, p_width)
                if p_net == "vdd":
                    box(cell, "li", x - 0.085, rows[-1], x + 0.085, HEIGHT)
                else:
                    box(cell, "li", x - 0.085, P_PIN - 0.17, x + 0.085, P_PIN + 0.17)
                    pin_stack(cell, x, P_PIN)
                    self.pins.setdefault(p_net, []).append((x, P_PIN))


class Space:
    def __init__(self, width):
        self.width = width


def inverter(name, n_width, p_width, fingers=1, length=None):
    n_length = length or 0.15
    p_length = length or 0.18
    columns = [("c", "vss", "vdd")]
    for finger in range(fingers):
        columns.append(("g", "a", n_width, p_width, n_length, p_length))
        columns.append(("c", "y", "y") if finger % 2 == 0 else ("c", "vss", "vdd"))
    return Gate(name, columns)


INV1 = inverter("inv1", 0.42, 0.84)
INV2 = inverter("inv2", 0.84, 1.68)
INV4 = inverter("inv4", 0.84, 1.68, fingers=2)
INV8 = inverter("inv8", 0.84, 1.68, fingers=4)
LONG = inverter("long", 0.42, 0.42, length=0.55)
DELAY = inverter("delay", 0.42, 0.42, length=0.22)
SKEW = inverter("skew", 0.42, 1.68, fingers=2)
NAND2 = Gate("nand2", [("c", "y", "vdd"), ("g", "a", 0.84, 0.84, 0.15, 0.18), ("c", None, "y"),
                       ("g", "b", 0.84, 0.84, 0.15, 0.18), ("c", "vss", "vdd")])
GAP = Space(2 * INV1.width)
GAP_ROW0 = Space(4 * INV1.width - (INV4.width - INV2.width))
NOR2 = Gate("nor2", [("c", "y", "vdd"), ("g", "a", 0.42, 1.68, 0.15, 0.18), ("c", "vss", None),
                     ("g", "b", 0.42, 1.68, 0.15, 0.18), ("c", "y", "y")])


# ------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------
# Rows from the bottom, left to right. Even rows stand upright on a VSS
# rail and odd rows hang mirrored from the next VSS rail, so that each pair
# shares one VDD rail and one nwell. Each row ends at its entry in ENDS,
# which keeps both spine drivers against the right edge. The clock and
# T_p rows end in empty space, so that their cells keep the columns the
# risers between rows were placed around.
ROWS = [
    [("xspeed", INV1, "speed speed_b"), ("xin", INV4, "rclk rclk_b"),
     ("xpf", NAND2, "rclk_b speed tp_fast"), ("xgate", NOR2, "rclk_b speed long0"), ("gap", GAP_ROW0, "")],
    [("xdly2", DELAY, "dly1 tl_b"), ("xdly1", DELAY, "tp_b dly1"), ("xpm", NAND2, "tp_fast tp_low tp_b"),
     ("xpl", NAND2, "long1 speed_b tp_low"), ("xl1", LONG, "long0 long1"), ("gap", GAP, "")],
    [("xlatd1", INV1, "tl_b tl_d"), ("xlatd2", INV1, "tl_d tl_late"),
     ("xpre1", NAND2, "rclk_b tp_b pre_or"), ("xpre2", INV1, "pre_or pre_n"), ("xpre3", SKEW, "pre_n pre_b")],
    [("xdly3", INV2, "tl_b rclk_d"), ("xrwl1", NOR2, "rclk_b tp_b rwl_and"), ("xrwl2", INV4, "rwl_and rwl_en_b"),
     ("xlat1", NOR2, "rclk_b tl_late lat_and"), ("xlat2", INV2, "lat_and lat_n"), ("xlat3", INV8, "lat_n lat_en")],
]

core = layout.create_cell(f"{PREFIX}_core")

# The precharge row runs one finger past the others, so that its skewed
# driver takes the extra width without moving the risers.
ENDS = [13.44, 13.44, 14.28, 13.44]
RIGHT = max(ENDS)
pins = {}
for number, row in enumerate(ROWS):
    x = ENDS[number] - sum(gate.width for _, gate, _ in row)
    for name, gate, nets in row:
        if isinstance(gate, Space):
            x += gate.width
            continue
        local = ("a", "b", "y") if len(nets.split()) == 3 else ("a", "y")
        mapping = dict(zip(local, nets.split()))
        if number % 2:
            core.insert(db.DCellInstArray(gate.cell.cell_index(), db.DTrans(db.DTrans.M0, x, (number + 1) * HEIGHT)))
        else:
            core.insert(db.DCellInstArray(gate.cell.cell_index(), db.DTrans(x, number * HEIGHT)))
        for pin, places in gate.pins.items():
            for px, py in places:
                y = (number + 1) * HEIGHT - py if number % 2 else number * HEIGHT + py
                pins.setdefault(mapping[pin], []).append((round(x + px, 3), round(y, 3), number))
        x += gate.width


# ------------------------------------------------------------------------
# Frame and ports
# ------------------------------------------------------------------------
BOTTOM = -0.33
TOP    = len(ROWS) * HEIGHT + 0.33
EAST   = RIGHT + 0.20
STUB   = 0.28


def track_y(row, index):
    return (row + 1) * HEIGHT - TRACKS[index] if row % 2 else row * HEIGHT + TRACKS[index]


def column(net, side):
    """x of a net's pin column, and the pin's y nearest that side"""
    places = pins[net]
    x = places[0][0]
    ys = [y for px, y, _ in places if px == x]
    return x, (min(ys) if side == "bottom" else max(ys))


# met2 stubs: (net, x0, y0, x1, y1)
STUBS = []
for net in ("rclk", "speed"):
    x, y = column(net, "bottom")
    STUBS.append((net, x - STUB / 2, BOTTOM, x + STUB / 2, y))
for net in ("rclk_d", "rwl_en_b"):
    x, y = column(net, "top")
    STUBS.append((net, x - STUB / 2, y, x + STUB / 2, TOP))
for net, row, index in (("pre_b", 2, 6), ("lat_en", 3, 3)):
    x, _ = column(net, "top")
    y = track_y(row, index)
    STUBS.append((net, x - 0.13, y - STUB / 2, EAST, y + STUB / 2))


# ------------------------------------------------------------------------
# Signal routing
# ------------------------------------------------------------------------
# Each net takes one met1 track (row, index) in every row that holds its
# pins, and a met2 riser at the given x joins the tracks of a net that
# spans rows. Pins drop to their track in met2 on their own column.
ROUTES = {
    "lat_and":  [(3, 1)],
    "rclk_b":   [(0, 1), (2, 1), (3, 3), 2.1],
    "tp_b":     [(1, 1), (2, 3), (3, 4), 5.88],
    "speed":    [(0, 3)],
    "pre_or":   [(2, 4)],
    "rwl_and":  [(3, 1)],
    "dly1":     [(1, 3)],
    "long1":    [(1, 1)],
    "tp_low":   [(1, 3)],
    "tl_d":     [(2, 4)],
    "pre_n":    [(2, 1)],
    "lat_n":    [(3, 3)],
    "speed_b":  [(0, 0), (1, 4), 1.68],
    "tp_fast":  [(0, 0), (1, 5), 5.32],
    "long0":    [(0, 0), (1, 5), 6.72],
    "tl_late":  [(2, 5), (3, 3), 8.56],
    "tl_b":     [(1, 0), (2, 2), (3, 2), 0.7],
}


for net, places in pins.items():
    route = ROUTES.get(net, [])
    tracks = [entry for entry in route if isinstance(entry, tuple)]
    risers = [entry for entry in route if not isinstance(entry, tuple)]
    levels = {}
    for x, y, row in places:
        levels.setdefault((x, row), []).append(y)
        if tracks:
            ours = [track for track in tracks if track[0] == row] or tracks
            levels[(x, row)].append(track_y(*ours[0]))
    for row, index in tracks:
        y = track_y(row, index)
        xs = [x for x, _, r in places if r == row or len(tracks) == 1] + risers
        box(core, "met1", min(xs) - 0.16, y - 0.13, max(xs) + 0.16, y + 0.13)
        # A riser one column from a pin of its own net shares the pin's via,
        # because two vias at 0.14 um would merge into one oversized cut.
        placed = []
        for x in sorted(set(xs)):
            if placed and x - placed[-1] < 0.32:
                box(core, "met2", placed[-1] - 0.13, y - 0.16, x + 0.13, y + 0.16)
                continue
            track_via(core, x, y)
            placed.append(x)
    for x in risers:
        levels[(x, None)] = [track_y(*track) for track in tracks]
    for (x, _), ys in levels.items():
        box(core, "met2", x - 0.07, min(ys), x + 0.07, max(ys))

# ------------------------------------------------------------------------
# Rails, taps and wells
# ------------------------------------------------------------------------
VSS_X = -1.80                # supply stripes left of the rows
VDD_X = -0.95
STRIPE = 0.60

for number in range(len(ROWS) + 1):
    y = number * HEIGHT
    supply = "vdd" if number % 2 else "vss"
    box(core, "tap", 0.0, y - 0.145, RIGHT, y + 0.145)
    box(core, "nsdm" if supply == "vdd" else "psdm", -0.13, y - 0.27, RIGHT + 0.13, y + 0.27)
    box(core, "li", 0.0, y - 0.085, RIGHT, y + 0.085)
    for index in range(int((RIGHT - 0.6) / 0.46) + 1):
        x = 0.3 + 0.46 * index
        square(core, "licon", x, y, 0.17)
        square(core, "mcon", x, y, 0.17)
    box(core, "met1", VSS_X - STRIPE / 2, y - 0.24, RIGHT, y + 0.24)
    x = VDD_X if supply == "vdd" else VSS_X
    for dx in (-0.16, 0.16):
        square(core, "via", x + dx, y, 0.15)

for number in range(len(ROWS)):
    base = number * HEIGHT
    if number % 2:
        box(core, "nsdm", -0.13, (number + 1) * HEIGHT - IMPLANT, RIGHT + 0.13, (number + 1) * HEIGHT - 0.27)
        box(core, "psdm", -0.13, base + 0.27, RIGHT + 0.13, (number + 1) * HEIGHT - IMPLANT)
        box(core, "nwell", -0.20, base - (HEIGHT - WELL), RIGHT + 0.20, (number + 1) * HEIGHT - WELL)
    else:
        box(core, "nsdm", -0.13, base + 0.27, RIGHT + 0.13, base + IMPLANT)
        box(core, "psdm", -0.13, base + IMPLANT, RIGHT + 0.13, base + HEIGHT - 0.27)

for x in (VSS_X, VDD_X):
    box(core, "met2", x - STRIPE / 2, BOTTOM, x + STRIPE / 2, TOP)

for net, x0, y0, x1, y1 in STUBS:
    box(core, "met2", x0, y0, x1, y1)

# ------------------------------------------------------------------------
# Top cell
# ------------------------------------------------------------------------
# The core is shifted so that the block's upper right corner is the origin.
top = layout.create_cell(PREFIX)
SHIFT_X, SHIFT_Y = -EAST, -TOP
top.insert(db.DCellInstArray(core.cell_index(), db.DTrans(SHIFT_X, SHIFT_Y)))

PORTS = {}
for net, x0, y0, x1, y1 in STUBS:
    if y1 == TOP:
        x, y = (x0 + x1) / 2, TOP - 0.1
    elif y0 == BOTTOM:
        x, y = (x0 + x1) / 2, BOTTOM + 0.1
    else:
        x, y = EAST - 0.1, (y0 + y1) / 2
    PORTS[net] = (round(x + SHIFT_X, 3), round(y + SHIFT_Y, 3))
for net, x in (("vss", VSS_X), ("vdd", VDD_X)):
    PORTS[net] = (round(x + SHIFT_X, 3), round(TOP - 0.1 + SHIFT_Y, 3))
for net, (x, y) in PORTS.items():
    label(top, "met2", net, x, y)

if __name__ == "__main__":
    write(sys.argv[1] if len(sys.argv) > 1 else "build/gds/brulat_timing.gds")
