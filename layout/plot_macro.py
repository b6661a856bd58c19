#!/usr/bin/env python3
# ------------------------------------------------------------------------
# plot_macro.py  picture of the whole drawn macro
# ------------------------------------------------------------------------

import argparse

import klayout.db as db

import plot_column

# The macro's straps and spines are met3 and its supply stripes met4.
plot_column.STACK += [
    ("met3", (70, 20), "#20a0a0", 0.35),
    ("met4", (71, 20), "#a02070", 0.25),
]
plot_column.LABELS = []


def main():
    parser = argparse.ArgumentParser(description="Draw the whole macro from its GDS.")
    parser.add_argument("gds")
    parser.add_argument("--png", default="doc/macro_layout.png")
    args = parser.parse_args()

    layout = db.Layout()
    layout.read(args.gds)
    top = layout.cell("brulat")
    plot_column.draw(layout, top, top.bbox(), args.png, 10.0, "brulat", 5)


if __name__ == "__main__":
    main()
