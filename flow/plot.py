#!/usr/bin/env python3
# ============================================================================
# plot.py   picture of the routed sequencer for the docs
# ============================================================================

import argparse
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from layout.plot import save_picture  # noqa: E402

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

    save_picture(options.gds, options.png, STYLE, options.width, texts=False)

if __name__ == "__main__":
    main(sys.argv[1:])
