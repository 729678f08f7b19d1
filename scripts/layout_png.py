"""Layout pictures of the drawn cells"""

import os
import pathlib
import sys

import klayout.db as db
import klayout.lay as lay

LONG_SIDE = 800


def layer_properties():
    """The kit's KLayout layer colours, if the kit has them."""
    pdk = os.environ.get("PDK_ROOT", "")
    path = pathlib.Path(pdk, "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
    return path if pdk and path.is_file() else None


def picture(cell, properties):
    gds = pathlib.Path("build/gds") / f"{cell}.gds"
    if not gds.is_file():
        sys.exit(f"layout_png: {gds} is missing; run make layout first")
    png = pathlib.Path("doc") / f"{cell}.png"

    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell(cell)
    if top is None:
        sys.exit(f"layout_png: {gds} has no cell {cell}")
    box = top.dbbox()
    if box.empty() or box.width() <= 0 or box.height() <= 0:
        sys.exit(f"layout_png: cell {cell} in {gds} is empty")

    # Size from the cell's aspect, with a small margin
    scale = LONG_SIDE / max(box.width(), box.height())
    width = max(int(box.width() * scale), 100)
    height = max(int(box.height() * scale), 100)

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    index = view.load_layout(str(gds), False)
    view.active_cellview_index = index
    view.select_cell(top.cell_index(), index)
    if properties:
        view.load_layer_props(str(properties))
    view.max_hier()
    view.zoom_box(box.enlarged(box.width() * 0.01, box.height() * 0.01))
    png.parent.mkdir(exist_ok=True)
    view.save_image_with_options(str(png), width, height, 0, 1, 0, db.DBox(), False)
    print(f"layout_png: {png}, {width} x {height} px, {png.stat().st_size // 1024} kB")


def main(cells):
    if not cells:
        sys.exit("usage: layout_png.py CELL [CELL ...]")
    properties = layer_properties()
    if properties:
        print(f"layout_png: colours from {properties}")
    else:
        print("layout_png: kit layer colours not found, plain colours")
    for cell in cells:
        picture(cell, properties)


if __name__ == "__main__":
    main(sys.argv[1:])
