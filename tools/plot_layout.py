#!/usr/bin/env python3
"""Draws a GDS cell to a PNG with the kit's layer colours.

    python3 tools/plot_layout.py build/layout/cmult_core.gds doc/plots/core_layout.png
"""
import argparse
import os
from pathlib import Path

import klayout.lay as lay

# Metal 3 and the MIM layer are drawn as outlines, so that the devices under the capacitors stay visible.
OUTLINED = {(70, 20), (89, 44)}
HIDDEN = {(235, 4)}


def main():
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("gds", type=Path)
    parser.add_argument("png", type=Path)
    parser.add_argument("--width", type=int, default=900)
    parser.add_argument("--hide", default="", help="more layers to hide, as 64/20,81/4")
    args = parser.parse_args()
    hidden = HIDDEN | {tuple(int(n) for n in layer.split("/")) for layer in args.hide.split(",") if layer}

    view = lay.LayoutView()
    view.load_layout(str(args.gds), 0)
    view.load_layer_props(os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.max_hier()

    entry = view.begin_layers()
    while not entry.at_end():
        layer = entry.current().dup()
        key = (layer.source_layer, layer.source_datatype)
        if key in hidden or key[1] in (5, 16):
            layer.visible = False
        elif key in OUTLINED:
            layer.dither_pattern = 1
            layer.width = 1
        view.set_layer_properties(entry, layer)
        entry.next()

    view.zoom_fit()
    box = view.box()
    height = round(args.width * box.height() / box.width())
    args.png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(args.png), args.width, height)


if __name__ == "__main__":
    main()
