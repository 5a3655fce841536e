#!/usr/bin/env python3
# ============================================================================
# plot_layout.py: a drawn cell's GDS rendered to PNG
# ============================================================================
"""Render one cell of a GDS with the kit's layer colours.

    plot_layout.py CELL.gds CELL OUT.png [--scale PIXELS_PER_UM]
"""
import argparse
import os

import klayout.db as db
import klayout.lay as lay

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
LAYER_PROPERTIES = os.path.join(PDK_ROOT, "sky130A/libs.tech/klayout/tech/sky130A.lyp")

# Drawing layers shown (GDS layer, datatype); implants, markers and labels stay hidden.
SHOWN = {(64, 20), (65, 20), (65, 44), (66, 20), (66, 44), (67, 20), (67, 44),
         (68, 20), (68, 44), (69, 20), (69, 44), (70, 20)}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("cell")
    parser.add_argument("out")
    parser.add_argument("--scale", type=float, default=30.0, help="pixels per um")
    args = parser.parse_args()

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(args.gds, True)
    view.load_layer_props(LAYER_PROPERTIES)
    layout = view.cellview(0).layout()
    view.select_cell(layout.cell(args.cell).cell_index(), 0)
    view.max_hier()

    for node in view.each_layer():
        node.visible = (node.source_layer, node.source_datatype) in SHOWN

    box = layout.cell(args.cell).dbbox()
    width = int(round(box.width() * args.scale))
    height = int(round(box.height() * args.scale))
    view.zoom_box(box)
    view.save_image_with_options(args.out, width, height, 0, 0, 0, box, False)


if __name__ == "__main__":
    main()
