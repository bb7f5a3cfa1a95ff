"""Draw each drawn block's GDS as a small PNG with the kit's layer colours.

usage: $PYTHON_EXE doc/plots/plot_layout.py
(each drawn block's build/gds/CELL.gds into its PNG in doc/plots, after make layout)
"""
import os
import sys

import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
LAYERS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                      "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
WIDTH = 900
BLOCKS = {"kistack_driver": "driver_layout.png", "kistack_fls": "fls_layout.png",
          "kistack10_driver": "driver10_layout.png", "kistack10_fls": "fls10_layout.png"}


def main(gds, png):
    if not os.path.exists(gds):
        raise SystemExit(f"plot_layout: {gds} does not exist; run make layout first")
    if not os.path.exists(LAYERS):
        raise SystemExit(f"plot_layout: the kit's layer colours {LAYERS} are missing")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    view.load_layer_props(LAYERS)
    view.max_hier()
    view.zoom_fit()

    # the longer side at WIDTH, keeping the block's aspect ratio
    box = view.active_cellview().cell.dbbox()
    scale = WIDTH / max(box.width(), box.height())
    width, height = max(200, round(box.width() * scale)), max(200, round(box.height() * scale))
    view.save_image(png, width, height)
    print(f"plot_layout: {png} ({width} x {height} px) from {gds}")


if __name__ == "__main__":
    if sys.argv[1:]:
        raise SystemExit("usage: $PYTHON_EXE doc/plots/plot_layout.py")
    for cell, image in BLOCKS.items():
        main(os.path.join(ROOT, "build/gds", cell + ".gds"), os.path.join(ROOT, "doc/plots", image))
