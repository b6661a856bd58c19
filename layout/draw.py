# ------------------------------------------------------------------------
# draw.py  layers and drawing primitives shared by the layout scripts
# ------------------------------------------------------------------------
# Every script draws into the one layout here, so that the macro's script
# can import the blocks' scripts and place their cells.

import klayout.db as db

# sky130A GDS layer map
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20), "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "via3": (70, 44), "met4": (71, 20),
    "li_label": (67, 5), "met1_label": (68, 5), "met2_label": (69, 5), "met3_label": (70, 5),
    "met4_label": (71, 5),
}

layout = db.Layout()
layout.dbu = 0.001
layer = {name: layout.layer(*number) for name, number in LAYERS.items()}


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


def via2(cell, x, y):
    """via2 with met2 and met3 pads."""
    square(cell, "via2", x, y, 0.20)
    box(cell, "met2", x - 0.185, y - 0.14, x + 0.185, y + 0.14)
    square(cell, "met3", x, y, 0.50)          # 0.24 um² of met3 alone


def via3(cell, x, y):
    """via3 with met3 and met4 pads."""
    square(cell, "via3", x, y, 0.20)
    square(cell, "met3", x, y, 0.50)
    square(cell, "met4", x, y, 0.50)


def diff_contacts(cell, x, edge, width):
    """licons centred across a diffusion of the given width below edge, with their li; top first."""
    count = int((width - 0.29) / 0.35 + 1e-6) + 1
    rows = [edge - width / 2 + 0.175 * (count - 1) - 0.35 * index for index in range(count)]
    for y in rows:
        square(cell, "licon", x, y, 0.17)
    box(cell, "li", x - 0.085, rows[-1] - 0.165, x + 0.085, rows[0] + 0.165)
    return rows


def via_stack(cell, x, y):
    """mcon and via on an li line, up to met2."""
    square(cell, "mcon", x, y, 0.17)
    via(cell, x, y)


def pin_stack(cell, x, y):
    """mcon and via on a gate or diffusion pin, with pads along a vertical met2 riser."""
    square(cell, "mcon", x, y, 0.17)
    box(cell, "met1", x - 0.13, y - 0.17, x + 0.13, y + 0.17)
    square(cell, "via", x, y, 0.15)
    box(cell, "met2", x - 0.13, y - 0.16, x + 0.13, y + 0.16)


def track_via(cell, x, y):
    """via from a met1 track up to a vertical met2 riser."""
    square(cell, "via", x, y, 0.15)
    box(cell, "met2", x - 0.13, y - 0.16, x + 0.13, y + 0.16)


def track(cell, name, x, y0, y1, width=0.26):
    box(cell, name, x - width / 2, y0, x + width / 2, y1)


def run(cell, name, y, x0, x1, width=0.26):
    box(cell, name, x0, y - width / 2, x1, y + width / 2)


def wire(cell, name, points, width=0.26):
    """Manhattan path with square ends."""
    for (xa, ya), (xb, yb) in zip(points, points[1:]):
        box(cell, name, min(xa, xb) - width / 2, min(ya, yb) - width / 2, max(xa, xb) + width / 2, max(ya, yb) + width / 2)


def label(cell, name, text, x, y):
    cell.shapes(layer[name + "_label"]).insert(db.DText(text, x, y))


def place(parent, child, x, y, rotation=0, mirror=False):
    parent.insert(db.DCellInstArray(child.cell_index(), db.DTrans(rotation, mirror, x, y)))


def write(path):
    from pathlib import Path
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))
    print(f"wrote {path}")
