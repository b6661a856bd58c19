#!/usr/bin/env python3
# ------------------------------------------------------------------------
# brulat.py  assembles the macro from its drawn blocks
# ------------------------------------------------------------------------

import math
import sys
from pathlib import Path

import klayout.db as db

from draw import LAYERS, box, label, layer, layout, place, via, via2, via3, write

import brulat_column_edge as column
import brulat_ralatch  # noqa: F401
import brulat_rdec  # noqa: F401
import brulat_timing  # noqa: F401
import brulat_wdec  # noqa: F401
import brulat_wdrv  # noqa: F401

OUT = Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds/brulat.gds")
LEF = Path(sys.argv[2] if len(sys.argv) > 2 else "build/lef/brulat.lef")

BITS = 16
WORDS = 16
PITCH = column.WIDTH
ROW = column.HEIGHT
ARRAY_WIDTH = BITS * PITCH
ARRAY_TOP = WORDS * ROW

top = layout.create_cell("brulat")
pins = []


# ------------------------------------------------------------------------
# Block ports, read from their labels
# ------------------------------------------------------------------------
def ports(cell):
    found = {}
    for name in ("met1", "met2"):
        for shape in cell.shapes(layer[name + "_label"]).each():
            found[shape.text.string] = (name, shape.text.x * layout.dbu, shape.text.y * layout.dbu)
    return found


def unlabelled(cell, name):
    """Copy of a block without its labels, for a block placed more than once."""
    copy = layout.create_cell(name)
    labels = {layer[key] for key in LAYERS if key.endswith("_label")}
    for index in layout.layer_indexes():
        if index not in labels:
            copy.shapes(index).insert(cell.shapes(index))
    for instance in cell.each_inst():
        copy.insert(instance.cell_inst)
    return copy


def stripes(cell, trans, name):
    """x of every labelled supply stripe of a placed block."""
    found = []
    for shape in cell.shapes(layer["met2_label"]).each():
        if shape.text.string == name:
            point = trans * db.DPoint(shape.text.x * layout.dbu, shape.text.y * layout.dbu)
            found.append(point.x)
    return found


def pin(name, metal, x0, y0, x1, y1, direction, use="SIGNAL"):
    box(top, metal, x0, y0, x1, y1)
    label(top, metal, name, (x0 + x1) / 2, (y0 + y1) / 2)
    pins.append((name, metal, db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)), direction, use))


def wwl_y(row):
    return row * ROW + 1.105 if row % 2 == 0 else (row + 1) * ROW - 1.105


def rwl_y(row):
    return row * ROW + 1.475 if row % 2 == 0 else (row + 1) * ROW - 1.475


def hline(metal, y, x0, x1, width):
    box(top, metal, x0, y - width / 2, x1, y + width / 2)


def vline(metal, x, y0, y1, width):
    box(top, metal, x - width / 2, y0, x + width / 2, y1)


def at(cell, trans, name):
    """A port of a placed block, in the macro's frame."""
    metal, x, y = ports(cell)[name]
    point = trans * db.DPoint(x, y)
    return point.x, point.y


# ------------------------------------------------------------------------
# Floorplan, in the array's frame
# ------------------------------------------------------------------------
# The read decoder abuts the array on the left, the write decoder stands a
# gap off on the right, and the write drivers sit above the upper straps.
# The timing block and the address latch are stacked left of the read
# decoder, the latch turned over so that its outputs face the timing
# block, with a routing channel between them and a gap beside the decoder.
WDEC_GAP = 0.80
TOP_VSS, TOP_VDD = 30.20, 31.30              # upper straps, met3
LOW_VDD = column.BOTTOM - 0.80               # lower straps, met3
LOW_VSS = column.BOTTOM - 1.90
WDRV_Y = 31.80
STRAP_W = 0.80
SPINE_W = 0.50
LINE_W = 0.28                                # signal met2
TRACK_W = 0.23                               # signal met1
PITCH_TRACK = 0.50

rdec_cell = layout.cell("brulat_rdec")
wdec_cell = layout.cell("brulat_wdec")
timing_cell = layout.cell("brulat_timing")
ralatch_cell = layout.cell("brulat_ralatch")
wdrv_cell = layout.cell("brulat_wdrv")

RDEC = db.DTrans(0, 0)
WDEC = db.DTrans(ARRAY_WIDTH + WDEC_GAP, 0)
CORNER_X = rdec_cell.dbbox().left - 5.87     # right edge of the timing block and latch
TIMING_Y = 7.60                              # top of the timing block
TIMING = db.DTrans(CORNER_X, TIMING_Y)
CHANNEL = [TIMING_Y + PITCH_TRACK * (index + 1) for index in range(10)]
LATCH_Y = CHANNEL[-1] + 0.60                 # outputs edge of the turned latch
RALATCH = db.DTrans(db.DTrans.M0, CORNER_X, LATCH_Y)
GAP_LINES = [CORNER_X + 1.40 + PITCH_TRACK * index for index in range(9)]
LAT_EN_X = CORNER_X + 0.90
PRE_B_X = rdec_cell.dbbox().left - 0.07
UNDER = [-1.30 - PITCH_TRACK * index for index in range(9)]
BOTTOM = TIMING.disp.y + timing_cell.dbbox().bottom - 1.00
LEFT = CORNER_X + ralatch_cell.dbbox().left - 1.90
TOP = WDRV_Y + wdrv_cell.dbbox().top

for cell, trans in ((rdec_cell, RDEC), (wdec_cell, WDEC), (timing_cell, TIMING), (ralatch_cell, RALATCH)):
    top.insert(db.DCellInstArray(cell.cell_index(), trans))

# ------------------------------------------------------------------------
# Array: the drawn column sixteen times, write drivers above
# ------------------------------------------------------------------------
body = layout.cell("brulat_column_body")
wdrv = unlabelled(wdrv_cell, "brulat_wdrv_body")
for bit in range(BITS):
    x = bit * PITCH
    place(top, body, x, 0)
    place(top, wdrv, x, WDRV_Y)

    # supply tracks to the straps
    vline("met2", x + column.VSS_MID, ARRAY_TOP, TOP_VSS + 0.14, 0.26)
    via2(top, x + column.VSS_MID, TOP_VSS)
    vline("met2", x + column.VDD, ARRAY_TOP, TOP_VDD + 0.14, 0.26)
    via2(top, x + column.VDD, TOP_VDD)
    vline("met2", x + column.VSS_RIGHT, LOW_VDD - 0.14, column.BOTTOM, 0.26)
    via2(top, x + column.VSS_RIGHT, LOW_VDD)
    vline("met2", x + column.VSS_LEFT, LOW_VSS - 0.14, column.BOTTOM, 0.26)
    via2(top, x + column.VSS_LEFT, LOW_VSS)

    # write bitlines up to the driver
    for name, track_x in (("wbl", column.WBL), ("wblb", column.WBLB)):
        vline("met2", x + track_x, ARRAY_TOP - 0.30, WDRV_Y + 0.30, 0.20)

    # data in at the top edge, data out at the bottom edge
    din_x = x + ports(wdrv_cell)["din"][1]
    pin(f"din{bit}", "met2", din_x - 0.14, TOP - 0.60, din_x + 0.14, TOP, "INPUT")
    dout_x = x + column.contacts[2]
    vline("met2", dout_x, BOTTOM, column.BOTTOM, LINE_W)
    pin(f"dout{bit}", "met2", dout_x - 0.14, BOTTOM, dout_x + 0.14, BOTTOM + 0.60, "OUTPUT")

# write word lines across the gap to the write decoder
for row in range(WORDS):
    hline("met1", wwl_y(row), ARRAY_WIDTH - 0.10, ARRAY_WIDTH + WDEC_GAP + 0.10, 0.23)

# WE from the write decoder's pin along the drivers' rail
we_x, _ = at(wdec_cell, WDEC, "we")
we_y = WDRV_Y + ports(wdrv_cell)["we"][2]
hline("met1", we_y, ARRAY_WIDTH - 0.10, we_x + 0.16, 0.40)
via(top, we_x, we_y)
for name in ("we", "wa0", "wa1", "wa2", "wa3", "wclk"):
    x, y = at(wdec_cell, WDEC, name)
    vline("met2", x, y, TOP - 0.60, LINE_W)
    pin(name, "met2", x - 0.14, TOP - 0.60, x + 0.14, TOP, "INPUT")

# ------------------------------------------------------------------------
# Read clock spines
# ------------------------------------------------------------------------
# LAT_EN leaves the timing block above PRE_B but runs below it along the
# column I/O, so PRE_B crosses over in met3 and LAT_EN comes down in met2.
spine_end = (BITS - 1) * PITCH
lat_x, lat_y = at(timing_cell, TIMING, "lat_en")
hline("met2", lat_y, lat_x - 0.10, LAT_EN_X + 0.14, LINE_W)
vline("met2", LAT_EN_X, column.TIER - 0.14, lat_y + 0.14, LINE_W)
via2(top, LAT_EN_X, column.TIER)
hline("met3", column.TIER, LAT_EN_X - 0.25, spine_end + column.LAT_VIA + 0.25, SPINE_W)

pre_x, pre_y = at(timing_cell, TIMING, "pre_b")
hline("met2", pre_y, pre_x - 0.10, CORNER_X + 0.40, LINE_W)
via2(top, CORNER_X + 0.20, pre_y)
hline("met3", pre_y, CORNER_X - 0.05, PRE_B_X + 0.25, SPINE_W)
vline("met3", PRE_B_X, column.UPPER - 0.25, pre_y + 0.25, SPINE_W)
hline("met3", column.UPPER, PRE_B_X - 0.25, spine_end + column.PRE_VIA + 0.25, SPINE_W)

# ------------------------------------------------------------------------
# Read address and RWL_EN_B to the read decoder
# ------------------------------------------------------------------------
# Each line drops from its source into a channel track, runs right to its
# own line in the gap beside the decoder, and comes down to a track under
# the decoder that reaches its input.
sources = [("rwl_en_b", timing_cell, TIMING)] + [(name, ralatch_cell, RALATCH)
                                                 for bit in range(4) for name in (f"a{bit}", f"ab{bit}")]
for index, (name, cell, trans) in enumerate(sources):
    source_x, source_y = at(cell, trans, name)
    channel_y = CHANNEL[index + 1]
    vline("met2", source_x, min(source_y, channel_y) - 0.13, max(source_y, channel_y) + 0.13, LINE_W)
    via(top, source_x, channel_y)
    hline("met1", channel_y, source_x, GAP_LINES[index], TRACK_W)
    via(top, GAP_LINES[index], channel_y)
    vline("met2", GAP_LINES[index], UNDER[index] - 0.13, channel_y + 0.13, LINE_W)
    via(top, GAP_LINES[index], UNDER[index])
    sink_x, sink_y = at(rdec_cell, RDEC, name)
    hline("met1", UNDER[index], GAP_LINES[index], sink_x, TRACK_W)
    via(top, sink_x, UNDER[index])
    vline("met2", sink_x, UNDER[index] - 0.13, rdec_cell.dbbox().bottom + 0.10, LINE_W)

# ------------------------------------------------------------------------
# Read port pins on the left and bottom edges
# ------------------------------------------------------------------------
# RCLK_D runs from the timing block's top round the latch's outer side;
# RCLK feeds the latch at the edge and the timing block from below.
rclk_d_x, rclk_d_y = at(timing_cell, TIMING, "rclk_d")
outer_d, outer_clock = LEFT + 1.20, LEFT + 0.60
vline("met2", rclk_d_x, rclk_d_y - 0.10, CHANNEL[0] + 0.13, LINE_W)
via(top, rclk_d_x, CHANNEL[0])
hline("met1", CHANNEL[0], outer_d - 0.16, rclk_d_x + 0.16, TRACK_W)
via(top, outer_d, CHANNEL[0])
latch_d_x, latch_d_y = at(ralatch_cell, RALATCH, "rclk_d")
vline("met1", outer_d, CHANNEL[0], latch_d_y, TRACK_W)
via(top, outer_d, latch_d_y)
hline("met2", latch_d_y, outer_d, latch_d_x + 0.10, LINE_W)

for name in ("ra0", "ra1", "ra2", "ra3", "rclk"):
    x, y = at(ralatch_cell, RALATCH, name)
    hline("met2", y, LEFT + 0.60, x + 0.10, LINE_W)
    pin(name, "met2", LEFT, y - 0.14, LEFT + 0.60, y + 0.14, "INPUT")
clock_y = at(ralatch_cell, RALATCH, "rclk")[1]
clock_x, clock_bottom = at(timing_cell, TIMING, "rclk")
vline("met1", outer_clock, BOTTOM + 0.40, clock_y, TRACK_W)
via(top, outer_clock, clock_y)
hline("met1", BOTTOM + 0.40, outer_clock - 0.115, clock_x + 0.16, TRACK_W)
via(top, clock_x, BOTTOM + 0.40)
vline("met2", clock_x, BOTTOM + 0.27, clock_bottom + 0.10, LINE_W)

speed_x, speed_y = at(timing_cell, TIMING, "speed")
vline("met2", speed_x, BOTTOM, speed_y + 0.10, LINE_W)
pin("speed", "met2", speed_x - 0.14, BOTTOM, speed_x + 0.14, BOTTOM + 0.60, "INPUT")


# ------------------------------------------------------------------------
# Inner nets that the model's block runs load, labelled so that a layout
# fault can still be probed by name
# ------------------------------------------------------------------------
label(top, "met3", "pre_b", PITCH / 2, column.UPPER)
label(top, "met3", "lat_en", PITCH / 2, column.TIER)
label(top, "met2", "rwl_en_b", GAP_LINES[0], (CHANNEL[1] + UNDER[0]) / 2)
label(top, "met2", "rbl0", column.RBL, ROW / 2)
for row in range(WORDS):
    label(top, "met1", f"rwl{row}", ARRAY_WIDTH / 2, rwl_y(row))
    label(top, "met1", f"wwl{row}", ARRAY_WIDTH / 2, wwl_y(row))
for bit in range(BITS):
    for name, track_x in (("wbl", column.WBL), ("wblb", column.WBLB)):
        label(top, "met2", f"{name}{bit}", bit * PITCH + track_x, ARRAY_TOP + 0.10)


# ------------------------------------------------------------------------
# Supplies
# ------------------------------------------------------------------------
# met3 straps above and below the array and across the write drivers, fed
# by met4 stripes that run the macro's height and carry the supply pins.
# The array's columns join the upper and lower straps of each supply.
strap_left = CORNER_X - 16.50
strap_right = WDEC.disp.x + wdec_cell.dbbox().right
for y in (TOP_VSS, TOP_VDD, LOW_VDD, LOW_VSS):
    hline("met3", y, strap_left, strap_right, STRAP_W)

WDRV_VSS, WDRV_VDD = WDRV_Y + 3.50, WDRV_Y + ports(wdrv_cell)["vdd"][2]
for y in (WDRV_VSS, WDRV_VDD):
    hline("met3", y, 0.0, ARRAY_WIDTH, STRAP_W)
for bit in range(BITS):
    via2(top, bit * PITCH + 0.45, WDRV_VSS)
    via2(top, bit * PITCH + 5.60, WDRV_VDD)

# blocks' stripes onto the straps, lengthened where a strap passes beyond
# the block's end
for cell, trans in ((rdec_cell, RDEC), (wdec_cell, WDEC), (timing_cell, TIMING), (ralatch_cell, RALATCH)):
    outline = trans * cell.dbbox()
    for name, straps in (("vss", (TOP_VSS, LOW_VSS)), ("vdd", (TOP_VDD, LOW_VDD))):
        for x in stripes(cell, trans, name):
            for y in straps:
                if outline.bottom - 1.2 < y < outline.top + 1.2:
                    if y > outline.top - 0.2:
                        vline("met2", x, outline.top - 0.3, y + 0.14, 0.52)
                    if y < outline.bottom + 0.2:
                        vline("met2", x, y - 0.14, outline.bottom + 0.3, 0.52)
                    via2(top, x, y)

SUPPLY_W = 1.60
stripe_pairs = [CORNER_X - 10.0, 30.0, 72.0, WDEC.disp.x + 20.0]
for x in stripe_pairs:
    for name, offset, straps in (("vdd", 0.0, (TOP_VDD, LOW_VDD, WDRV_VDD)), ("vss", 2.40, (TOP_VSS, LOW_VSS, WDRV_VSS))):
        pin(name, "met4", x + offset - SUPPLY_W / 2, BOTTOM, x + offset + SUPPLY_W / 2, TOP,
            "INOUT", "POWER" if name == "vdd" else "GROUND")
        for y in straps:
            if y in (WDRV_VSS, WDRV_VDD) and not 0 < x < ARRAY_WIDTH:
                continue
            for step in (-0.45, 0.0, 0.45):
                via3(top, x + offset + step, y)


# ------------------------------------------------------------------------
# LEF abstract
# ------------------------------------------------------------------------
# Pins are the labelled metal at the edge, and every other piece of metal
# lies under an obstruction of its layer: the outline less the pins.
LEF_LAYERS = {"li": "li1", "met1": "met1", "met2": "met2", "met3": "met3", "met4": "met4"}


def lef_text(size):
    def rect(item):
        return f"RECT {item.left:.3f} {item.bottom:.3f} {item.right:.3f} {item.top:.3f} ;"

    width, height = size
    lines = ["# Generated by layout/brulat.py (make layout) from the drawn macro. Do not edit.", "",
             "VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
             "MACRO brulat", "  CLASS BLOCK ;", "  ORIGIN 0 0 ;", "  FOREIGN brulat 0 0 ;",
             f"  SIZE {width:.3f} BY {height:.3f} ;", "  SYMMETRY X Y ;"]
    for name in sorted({pin[0] for pin in pins}, key=lambda text: (text.rstrip("0123456789"), len(text), text)):
        shapes = [pin for pin in pins if pin[0] == name]
        lines += [f"  PIN {name}", f"    DIRECTION {shapes[0][3]} ;", f"    USE {shapes[0][4]} ;", "    PORT"]
        for _, metal, item, _, _ in shapes:
            lines += [f"      LAYER {LEF_LAYERS[metal]} ;", f"        {rect(item)}"]
        lines += ["    END", f"  END {name}"]

    lines.append("  OBS")
    outline = db.Region(db.Box(0, 0, round(width / layout.dbu), round(height / layout.dbu)))
    for metal, name in LEF_LAYERS.items():
        used = db.Region(top.begin_shapes_rec(layer[metal]))
        if used.is_empty():
            continue
        free = outline.dup()
        for _, pin_metal, item, _, _ in pins:
            if pin_metal == metal:
                free -= db.Region(item.to_itype(layout.dbu))
        lines.append(f"    LAYER {name} ;")
        for piece in free.decompose_trapezoids_to_region(0).each():
            lines.append(f"      {rect(piece.bbox().to_dtype(layout.dbu))}")
    lines += ["  END", "END brulat", "", "END LIBRARY", ""]
    return "\n".join(lines)


def finish():
    """Moves the macro's lower-left corner to the origin, on a 0.01 um grid
    so that every shape stays on the manufacturing grid."""
    global pins
    grid = 0.01
    outline = top.dbbox()
    left, bottom = math.floor(outline.left / grid) * grid, math.floor(outline.bottom / grid) * grid
    shift = db.DTrans(-left, -bottom)
    top.transform(shift)
    pins = [(name, metal, item.transformed(shift), direction, use) for name, metal, item, direction, use in pins]
    return (math.ceil((outline.right - left) / grid) * grid, math.ceil((outline.top - bottom) / grid) * grid)


if __name__ == "__main__":
    size = finish()
    write(OUT)
    LEF.parent.mkdir(parents=True, exist_ok=True)
    LEF.write_text(lef_text(size))
    print(f"wrote {LEF}, {size[0]:.2f} by {size[1]:.2f} um")
