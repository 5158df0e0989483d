"""Draws the pixel's GDS as a small PNG for the README (make picture)."""

import os
import sys

import klayout.db as db
import klayout.lay as lay

WIDTH = 640


def main(gds, png):
    layers = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    if not os.path.isfile(gds):
        sys.exit(f"picture.py: no layout at {gds}; run make layout first")
    if not os.path.isfile(layers):
        sys.exit(f"picture.py: the kit's layer properties are missing ({layers})")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    index = view.load_layout(gds, True)
    view.load_layer_props(layers)
    layout = view.cellview(index).layout()
    top = layout.top_cell()
    if top is None or top.name != "pixel":
        sys.exit(f"picture.py: {gds} has no single top cell named pixel")
    view.select_cell(top.cell_index(), index)
    view.max_hier()
    view.zoom_fit()

    box = top.dbbox()
    height = max(1, round(WIDTH * box.height() / box.width()))
    view.save_image_with_options(png, WIDTH, height, 0, 0, 0, db.DBox(), False)
    print(f"{png}: {WIDTH} x {height} pixels of {box.width():.2f} um by {box.height():.2f} um")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: picture.py LAYOUT.gds PICTURE.png")
    main(sys.argv[1], sys.argv[2])
