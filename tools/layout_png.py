# ----------------------------------------------------------------------------
# layout_png.py - renders a GDS cell to a small PNG
# ----------------------------------------------------------------------------
"""Usage: python3 tools/layout_png.py build/layout/CELL.gds doc/layout-CELL.png"""

import os
import sys

import klayout.lay as lay

LAYER_PROPERTIES = "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
LONG_SIDE_PX     = 900
MAX_BYTES        = 200_000


def render(gds, png, long_side):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(gds, True)
    properties = os.path.join(os.environ.get("PDK_ROOT", ""), LAYER_PROPERTIES)
    if os.path.isfile(properties):
        view.load_layer_props(properties)
    view.max_hier()

    box = view.active_cellview().layout().top_cell().dbbox().enlarged(0.5, 0.5)
    if box.width() >= box.height():
        width, height = long_side, max(1, round(long_side * box.height() / box.width()))
    else:
        width, height = max(1, round(long_side * box.width() / box.height())), long_side
    view.resize(width, height)
    view.zoom_box(box)
    view.save_image(png, width, height)


def main(gds, png):
    os.makedirs(os.path.dirname(os.path.abspath(png)), exist_ok=True)

    # Shrink until the file fits, because dense hatching compresses poorly
    long_side = LONG_SIDE_PX
    render(gds, png, long_side)
    while os.path.getsize(png) > MAX_BYTES and long_side > 200:
        long_side = int(long_side * 0.8)
        render(gds, png, long_side)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    main(sys.argv[1], sys.argv[2])
