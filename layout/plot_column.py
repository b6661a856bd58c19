#!/usr/bin/env python3
# ------------------------------------------------------------------------
# plot_column.py  pictures of the drawn edge column
# ------------------------------------------------------------------------

import argparse

import klayout.db as db
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402
from matplotlib.patches import Patch  # noqa: E402

# layer, colour and opacity, drawn bottom first
STACK = [
    ("nwell", (64, 20), "#e8d8a0", 0.5),
    ("diff",  (65, 20), "#3c9a3c", 0.6),
    ("tap",   (65, 44), "#1f6f1f", 0.6),
    ("poly",  (66, 20), "#d03030", 0.6),
    ("li",    (67, 20), "#8a5ad0", 0.45),
    ("met1",  (68, 20), "#3070d0", 0.35),
    ("met2",  (69, 20), "#d08a20", 0.35),
]
CUTS = [(66, 44), (67, 44), (68, 44)]
LABELS = [(68, 5), (69, 5)]
PITCH = 1.86


def regions(layout, top, clip):
    shapes = {}
    for name, (number, datatype), colour, alpha in STACK:
        index = layout.find_layer(number, datatype)
        region = db.Region() if index is None else db.Region(top.begin_shapes_rec(index))
        shapes[name] = region.merged() & clip
    cuts = db.Region()
    for number, datatype in CUTS:
        index = layout.find_layer(number, datatype)
        if index is not None:
            cuts += db.Region(top.begin_shapes_rec(index))
    return shapes, cuts & clip


def outlines(region, dbu):
    polygons = []
    for polygon in region.each():
        for part in polygon.decompose_trapezoids():
            polygons.append([(point.x * dbu, point.y * dbu) for point in part.each_point()])
    return polygons


def labels(layout, top, clip):
    texts = []
    for number, datatype in LABELS:
        index = layout.find_layer(number, datatype)
        if index is None:
            continue
        found = top.begin_shapes_rec(index)
        while not found.at_end():
            shape = found.shape()
            if shape.is_text():
                text = shape.text.transformed(found.trans())
                if clip.bbox().contains(text.trans.disp.to_p()):
                    texts.append((text.x * layout.dbu, text.y * layout.dbu, text.string))
            found.next()
    return texts


def draw(layout, top, clip, path, width, title, font):
    dbu = layout.dbu
    shapes, cuts = regions(layout, top, db.Region(clip))
    box = clip.to_dtype(dbu)
    height = (width - 1.5) * box.height() / box.width() + 0.9
    figure, axes = plt.subplots(figsize=(width, height), dpi=90)

    for name, _, colour, alpha in STACK:
        axes.add_collection(PolyCollection(outlines(shapes[name], dbu), facecolors=colour,
                                           edgecolors="none", alpha=alpha))
    axes.add_collection(PolyCollection(outlines(cuts, dbu), facecolors="0.1", edgecolors="none"))

    for x, y, text in labels(layout, top, clip):
        axes.text(x, y, text, fontsize=font, ha="left", va="center")

    axes.set_xlim(box.left, box.right)
    axes.set_ylim(box.bottom, box.top)
    axes.set_aspect("equal")
    axes.set_xlabel("um", fontsize=8)
    axes.tick_params(labelsize=7)
    axes.set_title(title, fontsize=9)
    handles = [Patch(facecolor=colour, alpha=alpha, label=name) for name, _, colour, alpha in STACK]
    axes.legend(handles=handles, fontsize=6, loc="upper left", bbox_to_anchor=(1.01, 1.0), frameon=False)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description="Draw the column and a pair of bit cells from the GDS.")
    parser.add_argument("gds")
    parser.add_argument("--column", default="doc/column_layout.png")
    parser.add_argument("--cell", default="doc/bitcell_layout.png")
    args = parser.parse_args()

    layout = db.Layout()
    layout.read(args.gds)
    top = layout.cell("brulat_column_edge")

    # whole column
    whole = top.bbox()
    draw(layout, top, whole, args.column, 4.5, "brulat_column_edge", 5)

    # mirrored pair of rows 0 and 1, with the supply rows above and below
    pair = db.DBox(whole.left * layout.dbu, -0.45, whole.right * layout.dbu, 2 * PITCH + 0.45).to_itype(layout.dbu)
    draw(layout, top, pair, args.cell, 7.5, "Bit cells 0 and 1, mirrored pair", 7)


if __name__ == "__main__":
    main()
