# ----------------------------------------------------------------------
# render.py   KLayout entry: GDS in, PNG picture out
# ----------------------------------------------------------------------

import os
import sys

import pya


def main(gds_path, png_path, size):
    view = pya.LayoutView()
    view.load_layout(gds_path, True)
    props = os.path.join(os.environ.get("KLAYOUT_PATH", ""), "tech", "sg13g2.lyp")
    if os.path.exists(props):
        view.load_layer_props(props)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.max_hier()
    box = view.cellview(0).layout().top_cell().dbbox().enlarged(1.0, 1.0)
    width = int(size)
    height = min(4 * width, max(200, int(width * box.height() / box.width())))
    view.zoom_box(box)
    view.save_image(png_path, width, height)


try:
    main(gds, png, size)  # noqa: F821 (set by klayout -rd)
except Exception as error:  # noqa: BLE001
    print(f"quarp render: {error}", file=sys.stderr)
    sys.exit(1)
