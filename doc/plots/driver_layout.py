"""Writes doc/plots/driver_layout.png from the drawn kistack_driver.

Run `make layout` first, then `$PYTHON_EXE doc/plots/driver_layout.py`.
"""
import os
import sys

import klayout.db as db
import klayout.lay as lay

GDS = "build/gds/kistack_driver.gds"
OUTPUT = os.path.join(os.path.dirname(__file__), "driver_layout.png")

# layer, colour, fill pattern index
LAYERS = [
    ((31, 0), 0x9fc5e8, 1),    # nwell
    ((1, 0), 0x93c47d, 1),     # active
    ((5, 0), 0xe06666, 1),     # poly
    ((128, 0), 0x8e7cc3, 1),   # rhigh body
    ((36, 0), 0xf6b26b, 0),    # mim
    ((50, 0), 0x76a5af, 5),    # metal4 tracks
    ((67, 0), 0x3d85c6, 9),    # metal5 spines and plates
    ((126, 0), 0xb45f06, 9),   # topmetal1
    ((134, 0), 0x741b47, 9),   # topmetal2 straps
]


def main():
    if not os.path.exists(GDS):
        sys.exit(f"{GDS} is missing; run make layout first")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(GDS, True)
    view.max_hier()
    for (layer, datatype), colour, pattern in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = pattern
        props.width = 1
        view.insert_layer(view.end_layers(), props)
    view.zoom_fit()
    view.save_image(OUTPUT, 700, 820)


if __name__ == "__main__":
    main()
