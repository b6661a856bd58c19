#!/usr/bin/env python3
# ------------------------------------------------------------------------
# brulat_ralatch.py  read address latch and its local clock gate
# ------------------------------------------------------------------------

import sys

import klayout.db as db

from draw import box, diff_contacts, label, layout, pin_stack, square, track_via, write

PREFIX = "brulat_ralatch"

# ------------------------------------------------------------------------
# Row template
# ------------------------------------------------------------------------
# Rows are flipped in pairs about their rails and gates run vertically at a
# 0.42 um column pitch, so that every contact and gate owns a met2 column.
# Pins rise to met2 at four levels: NMOS drains, NMOS gate heads, PMOS gate
# heads and PMOS drains. The latch gates its two halves from different
# clocks, so a gate column may carry one net below and another above.
PITCH    = 0.42
EDGE     = 0.28
N_BOTTOM = 0.42
N_PIN    = 0.63
GATE_N   = 2.07
GATE_P   = 2.63
P_PIN    = 4.84
P_TOP    = 5.05
HEIGHT   = 5.465
WELL     = 2.30
IMPLANT  = 2.30
TRACKS   = (N_PIN, 1.11, 1.59, GATE_N, GATE_P, 3.11, 3.59, 4.07, P_PIN)


# ------------------------------------------------------------------------
# Gate cells
# ------------------------------------------------------------------------
# A contact column gives its NMOS and PMOS nets ("vss", "vdd", a pin, or
# None where the diffusion runs on uncontacted). A gate column gives its
# NMOS and PMOS inputs, widths and lengths, and a width of 0 leaves that
# side without a device. Gates on one input share a poly bar and a contact.
# A split gate takes its NMOS head one column aside, over an uncontacted
# diffusion column, so that neither head blocks the other's
# met2 column.

class Gate:
    def __init__(self, name, columns):
        self.cell = layout.create_cell(f"{PREFIX}_{name}")
        self.pins = {}
        cell = self.cell
        xs = [EDGE + PITCH * index for index in range(len(columns))]
        self.width = xs[-1] + EDGE

        # diffusion runs, one per side and group of devices
        widths = {}
        for side, index in (("n", 3), ("p", 4)):
            member = []
            for position, column in enumerate(columns):
                if column[0] == "g":
                    member.append(column[index] > 0)
                else:
                    near = [columns[k] for k in (position - 1, position + 1) if 0 <= k < len(columns)]
                    member.append(any(c[0] == "g" and c[index] > 0 for c in near))
            position = 0
            while position < len(columns):
                if not member[position]:
                    position += 1
                    continue
                end = position
                while end + 1 < len(columns) and member[end + 1]:
                    end += 1
                width = max(c[index] for c in columns[position:end + 1] if c[0] == "g")
                for k in range(position, end + 1):
                    widths[(side, k)] = width
                if side == "n":
                    box(cell, "diff", xs[position] - 0.145, N_BOTTOM, xs[end] + 0.145, N_BOTTOM + width)
                else:
                    box(cell, "diff", xs[position] - 0.145, P_TOP - width, xs[end] + 0.145, P_TOP)
                position = end + 1

        # gates and their heads
        heads = {}
        for position, (x, column) in enumerate(zip(xs, columns)):
            if column[0] != "g":
                continue
            shift = -PITCH if columns[position - 1] == ("c", None, None) else PITCH
            _, n_net, p_net, n_width, p_width, n_length, p_length = column
            shared = n_net == p_net or not n_width or not p_width
            n_head = GATE_N
            p_head = GATE_N if shared else GATE_P
            if n_width:
                box(cell, "poly", x - n_length / 2, N_BOTTOM - 0.13, x + n_length / 2, n_head)
                if not shared:
                    heads.setdefault((n_net, n_head), [])
                    heads.setdefault((n_net, n_head), []).append(x + shift)
                heads.setdefault((n_net, n_head), []).append(x)
            if p_width:
                box(cell, "poly", x - p_length / 2, p_head, x + p_length / 2, P_TOP + 0.13)
                heads.setdefault((p_net, p_head), []).append(x)
        for (net, y), places in heads.items():
            x = places[0]
            places = sorted(set(places))
            box(cell, "poly", places[0] - 0.135, y - 0.165, places[-1] + 0.135, y + 0.165)
            square(cell, "licon", x, y, 0.17)
            box(cell, "li", x - 0.085, y - 0.17, x + 0.085, y + 0.17)
            pin_stack(cell, x, y)
            self.pins.setdefault(net, []).append((x, y))
        # one npc box over every head, since the two head levels sit closer than npc spacing
        places = [(x, y) for pins in self.pins.values() for x, y in pins if y in (GATE_N, GATE_P)]
        box(cell, "npc", min(x for x, _ in places) - 0.185, min(y for _, y in places) - 0.185,
            max(x for x, _ in places) + 0.185, max(y for _, y in places) + 0.185)

        # source and drain contacts
        for position, (x, column) in enumerate(zip(xs, columns)):
            if column[0] != "c":
                continue
            _, n_net, p_net = column
            if n_net is not None and ("n", position) in widths:
                width = widths[("n", position)]
                rows = diff_contacts(cell, x, N_BOTTOM + width, width)
                if n_net == "vss":
                    box(cell, "li", x - 0.085, 0.0, x + 0.085, rows[0])
                else:
                    box(cell, "li", x - 0.085, N_PIN - 0.17, x + 0.085, N_PIN + 0.17)
                    pin_stack(cell, x, N_PIN)
                    self.pins.setdefault(n_net, []).append((x, N_PIN))
            if p_net is not None and ("p", position) in widths:
                width = widths[("p", position)]
                rows = diff_contacts(cell, x, P_TOP, width)
                if p_net == "vdd":
                    box(cell, "li", x - 0.085, rows[-1], x + 0.085, HEIGHT)
                else:
                    box(cell, "li", x - 0.085, P_PIN - 0.17, x + 0.085, P_PIN + 0.17)
                    pin_stack(cell, x, P_PIN)
                    self.pins.setdefault(p_net, []).append((x, P_PIN))


INV1 = Gate("inv1", [("c", "vss", "vdd"), ("g", "a", "a", 0.42, 0.84, 0.15, 0.18), ("c", "y", "y")])
# clock gate, with the RCLK NMOS in two fingers and no PMOS over the outer one
# The NMOS stop at 1.37 um, the widest that keeps the shared gate contact
# 0.19 um off their diffusion.
NOR = Gate("nor", [("c", "vss", None), ("g", "a", "a", 1.37, 0.0, 0.15, 0.18), ("c", "y", "vdd"),
                   ("g", "a", "a", 1.37, 1.68, 0.15, 0.18), ("c", "vss", None),
                   ("g", "b", "b", 1.37, 1.68, 0.15, 0.18), ("c", "y", "y")])
# CLOSE driver: three PMOS fingers of 2.52 over two NMOS fingers of 0.42
CLOSE = Gate("close", [("c", "vss", "vdd"), ("g", "a", "a", 0.42, 2.52, 0.15, 0.18), ("c", "y", "y"),
                       ("g", "a", "a", 0.42, 2.52, 0.15, 0.18), ("c", "vss", "vdd"),
                       ("g", "a", "a", 0.0, 2.52, 0.15, 0.18), ("c", None, "y")])
INPUT = Gate("input", [("c", "vss", "vdd"), ("g", "d", "d", 0.84, 2.10, 0.15, 0.18), ("c", None, None),
                       ("c", None, None), ("g", "open", "close", 0.84, 2.10, 0.15, 0.18), ("c", "store", "store")])
KEEPER = Gate("keeper", [("c", "store", "store"), ("g", "close", "open", 0.42, 0.42, 0.30, 0.30), ("c", None, None),
                         ("c", None, None), ("g", "back", "back", 0.42, 0.42, 0.30, 0.30), ("c", "vss", "vdd")])

# ------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------
# Bits 2 and 3 share the bottom row, and the two clock gate stages lead the
# rows of bits 0 and 1. The output inverters of all four bits form the top
# row, so that their drains rise straight to the top edge. Rows are aligned
# on the left, where the inputs enter.


def bit(number):
    return [(f"xin{number}", INPUT, f"d=ra{number} open=open close=close store=store{number}"),
            (f"xkeep{number}", KEEPER, f"back=back{number} close=close open=open store=store{number}"),
            (f"xfwd{number}", INV1, f"a=store{number} y=back{number}")]


ROWS = [
    bit(2) + bit(3),
    [("xopen", NOR, "a=rclk b=rclk_d y=open")] + bit(0),
    [("xclose", CLOSE, "a=open y=close")] + bit(1),
    [cell for number in range(4) for cell in ((f"xq{number}", INV1, f"a=store{number} y=a{number}"),
                                               (f"xqb{number}", INV1, f"a=back{number} y=ab{number}"))],
]

core = layout.create_cell(f"{PREFIX}_core")
RIGHT = max(sum(gate.width for _, gate, _ in row) for row in ROWS)
WEST = -0.60
ENTRY = -0.35
INPUTS = ("ra0", "ra1", "ra2", "ra3", "rclk", "rclk_d")
pins = {}
for number, row in enumerate(ROWS):
    x = 0.0
    for name, gate, nets in row:
        mapping = dict(pair.split("=") for pair in nets.split())
        if number % 2:
            core.insert(db.DCellInstArray(gate.cell.cell_index(), db.DTrans(db.DTrans.M0, x, (number + 1) * HEIGHT)))
        else:
            core.insert(db.DCellInstArray(gate.cell.cell_index(), db.DTrans(x, number * HEIGHT)))
        for pin, places in gate.pins.items():
            for px, py in places:
                y = (number + 1) * HEIGHT - py if number % 2 else number * HEIGHT + py
                pins.setdefault(mapping[pin], []).append((round(x + px, 3), round(y, 3), number))
        x += gate.width

# Each input enters on its row's track through a via left of the rows,
# listed as a pin with no level of its own.
for net in INPUTS:
    pins[net].append((ENTRY, None, pins[net][0][2]))

# ------------------------------------------------------------------------
# Frame and ports
# ------------------------------------------------------------------------
BOTTOM = -0.33
TOP    = len(ROWS) * HEIGHT + 0.33
STUB   = 0.28


def track_y(row, index):
    return (row + 1) * HEIGHT - TRACKS[index] if row % 2 else row * HEIGHT + TRACKS[index]


def column(net, side):
    places = [place for place in pins[net] if place[1] is not None]
    x = places[0][0]
    ys = [y for px, y, _ in places if px == x]
    return x, (min(ys) if side == "bottom" else max(ys))


STUBS = []
for number in range(4):
    for net in (f"a{number}", f"ab{number}"):
        x, y = column(net, "top")
        STUBS.append((net, x - STUB / 2, y, x + STUB / 2, TOP))


# ------------------------------------------------------------------------
# Signal routing
# ------------------------------------------------------------------------
# Each net takes one met1 track (row, index) in every row that holds its
# pins, and a met2 riser at the given x joins the tracks of a net that
# spans rows. Pins drop to their track in met2 on their own column, and
# the inputs run on their track to a via left of the rows.
ROUTES = {
    "open":     [(0, 2), (1, 2), (2, 2), 3.36],
    "ra3":      [(0, 1)],
    "store3":   [(0, 1), (3, 2), 12.74],
    "store0":   [(1, 1), (3, 2), 7.3],
    "rclk_d":   [(1, 4)],
    "close":    [(0, 5), (1, 5), (2, 5), 4.2],
    "rclk":     [(1, 1)],
    "ra0":      [(1, 7)],
    "store1":   [(2, 1), (3, 4), 6.02],
    "back3":    [(0, 2), (3, 3), 11.34],
    "back2":    [(0, 6), (3, 4), 10.1],
    "store2":   [(0, 7), (3, 1), 11.78],
    "ra2":      [(0, 4)],
    "ra1":      [(2, 4)],
    "back1":    [(2, 2), (3, 5), 7.7],
    "back0":    [(1, 2), (3, 6), 8.68],
}


for net, places in pins.items():
    route = ROUTES.get(net, [])
    tracks = [entry for entry in route if isinstance(entry, tuple)]
    risers = [entry for entry in route if not isinstance(entry, tuple)]
    levels = {}
    for x, y, row in places:
        if y is None:
            y = track_y(*tracks[0])
            STUBS.append((net, WEST, y - STUB / 2, x + 0.13, y + STUB / 2))
        levels.setdefault((x, row), []).append(y)
        if tracks:
            ours = [track for track in tracks if track[0] == row] or tracks
            levels[(x, row)].append(track_y(*ours[0]))
    for row, index in tracks:
        y = track_y(row, index)
        xs = [x for x, _, r in places if r == row or len(tracks) == 1] + risers
        box(core, "met1", min(xs) - 0.16, y - 0.13, max(xs) + 0.16, y + 0.13)
        for x in set(xs):
            track_via(core, x, y)
    for x in risers:
        levels[(x, None)] = [track_y(*track) for track in tracks]
    for (x, _), ys in levels.items():
        box(core, "met2", x - 0.07, min(ys), x + 0.07, max(ys))

# ------------------------------------------------------------------------
# Rails, taps and wells
# ------------------------------------------------------------------------
VSS_X  = RIGHT + 0.70        # supply stripes right of the rows
VDD_X  = RIGHT + 1.50
STRIPE = 0.60
EAST   = VDD_X + STRIPE / 2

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
    box(core, "met1", 0.0, y - 0.24, EAST, y + 0.24)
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
    else:
        x, y = WEST + 0.1, (y0 + y1) / 2
    PORTS[net] = (round(x + SHIFT_X, 3), round(y + SHIFT_Y, 3))
for net, x in (("vss", VSS_X), ("vdd", VDD_X)):
    PORTS[net] = (round(x + SHIFT_X, 3), round(TOP - 0.1 + SHIFT_Y, 3))
for net, (x, y) in PORTS.items():
    label(top, "met2", net, x, y)

if __name__ == "__main__":
    write(sys.argv[1] if len(sys.argv) > 1 else "build/gds/brulat_ralatch.gds")
