"""Render a drawn block's GDS to a small PNG for the documents.

Usage: $PYTHON_EXE layout/plot_gds.py build/gds/CELL.gds doc/CELL.png
"""

import os
import sys

import klayout.db as db
import klayout.lay as lay

LYP = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")


def main():
    gds, png = sys.argv[1], sys.argv[2]
    size = int(sys.argv[3]) if len(sys.argv) > 3 else 800

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(gds, True)
    if os.path.exists(LYP):
        view.load_layer_props(LYP)
    view.max_hier()
    view.zoom_fit()

    box = view.box()
    height = max(1, round(size * box.height() / box.width()))
    view.save_image(png, size, height)


if __name__ == "__main__":
    main()
