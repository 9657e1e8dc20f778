"""PNG of the drawn core for the documents, rendered with the kit's layer colours.

$PYTHON_EXE layout/picture.py build/layout/core.gds doc/core_layout.png
"""
import os
import sys

import klayout.lay as lay

WIDTH = 600


def main(gds, png):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    properties = os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    view.load_layer_props(properties)
    view.max_hier()
    box = view.cellview(0).cell.dbbox().enlarged(5, 5)
    height = int(WIDTH * box.height() / box.width())
    view.zoom_box(box)
    view.save_image(png, WIDTH, height)


if __name__ == "__main__":
    main(*sys.argv[1:3])
