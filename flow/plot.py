#!/usr/bin/env python3
# ============================================================================
# plot.py   picture of the routed sequencer for the docs
# ============================================================================

import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS = os.path.join(ROOT, "build", "flow", "results", "ihp-sg13g2", "gulpix_seq", "base", "6_final.gds")
PNG = os.path.join(ROOT, "doc", "seq_routed.png")

# (layer, datatype), colour, dither pattern, name, drawn bottom up
# Poly, implants and wells are left out, because the filler rows would hide
# the cells and their wiring.
STYLE = [
    ((1, 0),   0xc8e6c8, 0,  "Activ"),
    ((8, 0),   0x2060ff, 5,  "Metal1"),
    ((10, 0),  0xe060e0, 9,  "Metal2"),
    ((30, 0),  0x30c0c0, 10, "Metal3"),
    ((50, 0),  0x8080ff, 11, "Metal4"),
    ((67, 0),  0xa0a0a0, 12, "Metal5"),
    ((126, 0), 0x604020, 13, "TopMetal1"),
    ((134, 0), 0x800080, 14, "TopMetal2"),
]


def main(arguments):
    parser = argparse.ArgumentParser(description="picture of the routed sequencer")
    parser.add_argument("--gds", default=GDS)
    parser.add_argument("--png", default=PNG)
    parser.add_argument("--width", type=int, default=700)
    options = parser.parse_args(arguments)
    if not os.path.isfile(options.gds):
        sys.exit(f"plot.py: {options.gds} is missing; run make flow first")

    view = lay.LayoutView()
    view.load_layout(options.gds, True)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.clear_layers()
    for (layer, datatype), colour, pattern, name in STYLE:
        props = lay.LayerPropertiesNode()
        props.source = f"{name} {layer}/{datatype}@1"
        props.fill_color = props.frame_color = colour
        props.dither_pattern = pattern
        props.transparent = True
        view.insert_layer(view.end_layers(), props)

    layout = view.active_cellview().layout()
    view.max_hier()
    view.zoom_fit()
    box = layout.top_cell().dbbox()
    height = int(options.width * box.height() / box.width())
    view.save_image_with_options(options.png, options.width, height, 0, 0, 0, db.DBox(), False)
    print(f"wrote {os.path.relpath(options.png, ROOT)} ({os.path.getsize(options.png) // 1024} kB)")


if __name__ == "__main__":
    main(sys.argv[1:])
