"""Draw a drawn block's GDS as a small PNG with the kit's layer colours.

usage: $PYTHON_EXE doc/plots/fls_layout.py [CELL.gds [OUT.png]]
(default build/gds/kistack_fls.gds into doc/plots/fls_layout.png, after make layout)
"""
import os
import sys

import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
LAYERS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                      "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
WIDTH = 1200


def main(gds, png):
    if not os.path.exists(gds):
        raise SystemExit(f"fls_layout: {gds} does not exist; run make layout first")
    if not os.path.exists(LAYERS):
        raise SystemExit(f"fls_layout: the kit's layer colours {LAYERS} are missing")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    view.load_layer_props(LAYERS)
    view.max_hier()
    view.zoom_fit()

    # keep the block's aspect ratio
    box = view.active_cellview().cell.dbbox()
    height = max(200, round(WIDTH * box.height() / box.width()))
    view.save_image(png, WIDTH, height)
    print(f"fls_layout: {png} ({WIDTH} x {height} px) from {gds}")


if __name__ == "__main__":
    arguments = sys.argv[1:]
    gds = arguments[0] if arguments else os.path.join(ROOT, "build/gds/kistack_fls.gds")
    png = arguments[1] if len(arguments) > 1 else os.path.join(ROOT, "doc/plots/fls_layout.png")
    main(gds, png)
