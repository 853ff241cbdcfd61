# ---------------------------------------------------------------------------
# plot.py   picture of the drawn core for the datasheet
# ---------------------------------------------------------------------------

import os
import sys

import klayout.db as db
import klayout.lay as lay

LAYER_PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                                "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")


def main(gds, png, width=900):
    view = lay.LayoutView()
    view.load_layout(gds, 0)
    view.load_layer_props(LAYER_PROPERTIES)
    view.set_config("text-visible", "false")
    view.set_config("grid-visible", "false")
    view.set_config("background-color", "#ffffff")
    view.max_hier()

    # the core's outline with a small margin
    layout = view.cellview(0).layout()
    box = layout.top_cell().dbbox().enlarged(2.0, 2.0)
    view.zoom_box(db.DBox(box.left, box.bottom, box.right, box.top))
    height = int(width * box.height() / box.width())
    view.save_image(png, width, height)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: python3 layout/plot.py CORE.gds PICTURE.png")
    main(sys.argv[1], sys.argv[2])
