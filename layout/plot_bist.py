#!/usr/bin/env python3
# ------------------------------------------------------------------------
# plot_bist.py  picture of the routed self-test controller
# ------------------------------------------------------------------------

import argparse
import os

import klayout.db as db
import klayout.lay as lay

# layer and datatype of the drawing layers shown, from the kit's layer map
SHOWN = [(64, 20), (65, 20), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (72, 20)]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--pixels", type=int, default=600)
    args = parser.parse_args()

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(args.gds, True)
    view.load_layer_props(os.path.join(os.environ["FLOW_HOME"], "platforms/sky130hd/sky130hd.lyp"))

    shown = {db.LayerInfo(number, datatype) for number, datatype in SHOWN}
    layers = view.begin_layers()
    while not layers.at_end():
        props = layers.current()
        info = view.cellview(0).layout().get_info(props.layer_index()) if props.layer_index() >= 0 else None
        props.visible = info is not None and db.LayerInfo(info.layer, info.datatype) in shown
        view.set_layer_properties(layers, props)
        layers.next()

    view.max_hier()
    view.zoom_fit()
    view.save_image(args.png, args.pixels, args.pixels)


if __name__ == "__main__":
    main()
