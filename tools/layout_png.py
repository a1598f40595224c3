# ----------------------------------------------------------------------------
# layout_png.py    PNG view of a drawn cell, for the documentation
# ----------------------------------------------------------------------------
"""Render a GDS file's top cell to a PNG with the kit's layer colours.

usage: layout_png.py GDS LYP PNG [WIDTH]

make layout-png runs it on build/gds/lo_core.gds to write doc/lo_core_layout.png.
"""

import sys

import klayout.lay as lay


def main(argv):
    if len(argv) not in (4, 5):
        sys.exit(__doc__)
    gds, lyp, png = argv[1:4]
    width = int(argv[4]) if len(argv) == 5 else 1200
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    view.load_layer_props(lyp)
    view.max_hier()
    box = view.active_cellview().layout().top_cell().dbbox()
    height = max(1, round(width * box.height() / box.width()))
    view.resize(width, height)
    view.zoom_box(box.enlarged(box.width() * 0.01, box.height() * 0.01))
    view.save_image(png, width, height)
    print(f"wrote {png}, {width} by {height} pixels")


if __name__ == "__main__":
    main(sys.argv)
