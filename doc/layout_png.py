#!/opt/eda/bin/python3
# Layout pictures of the column slices and the delay line

import os
import sys

import klayout.db as db
import klayout.lay as lay

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
LAYER_PROPERTIES = f"{PDK_ROOT}/sky130A/libs.tech/klayout/tech/sky130A.lyp"

COLUMN_UM = 5.95
TAP_ROW_UM = 1.50
WIDTH_PX = 800
HEIGHT_PX = 600
MARGIN_PX = 20
# a gap between the tile and the delay line, so that the two read as separate blocks
GAP_UM = 3.0


def read_block(name):
    """A block's GDS as its own layout, or None without the file."""
    path = f"build/layout/{name}.gds"
    if not os.path.exists(path):
        return None
    layout = db.Layout()
    layout.read(path)
    if layout.cell(name) is None:
        sys.exit(f"{path} holds no top cell {name}")
    return layout


class Picture:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)

    def add(self, block):
        """Copy a block's top cell and everything under it into the picture."""
        source = block.top_cell()
        copy = self.layout.create_cell(source.name)
        copy.copy_tree(source)
        return copy

    def place(self, cell, x, y):
        self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))


def slice_picture(blocks):
    # place two slices, four columns, under the tile's tap row
    picture = Picture("t8_tile_with_slices")
    picture.place(picture.add(blocks["t8_tile"]), 0, 0)
    columns = picture.add(blocks["t8_colslice"])
    for pair in range(2):
        picture.place(columns, pair * 2 * COLUMN_UM, -TAP_ROW_UM - columns.dbbox().top)
    return picture.layout


def sdelay_picture(blocks):
    # place the delay line to the right of the tile, bottoms level
    picture = Picture("t8_tile_with_sdelay")
    tile = picture.add(blocks["t8_tile"])
    line = picture.add(blocks["t8_sdelay"])
    picture.place(tile, 0, 0)
    picture.place(line, tile.dbbox().right + GAP_UM - line.dbbox().left,
                  tile.dbbox().bottom - line.dbbox().bottom)
    return picture.layout


def draw(picture, path):
    view = lay.LayoutView()
    view.show_layout(picture, False)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    if os.path.exists(LAYER_PROPERTIES):
        view.load_layer_props(LAYER_PROPERTIES)
    view.zoom_fit()

    # size the picture to the layout's aspect
    box = picture.top_cell().dbbox()
    scale = min((WIDTH_PX - 2 * MARGIN_PX) / box.width(), (HEIGHT_PX - 2 * MARGIN_PX) / box.height())
    width = int(scale * box.width()) + 2 * MARGIN_PX
    height = int(scale * box.height()) + 2 * MARGIN_PX
    view.save_image(path, width, height)
    print(f"wrote {path} ({width} x {height} px, {os.path.getsize(path) / 1000:.0f} kB)")


PICTURES = {
    "doc/layout_slice.png": (["t8_tile", "t8_colslice"], slice_picture),
    "doc/layout_sdelay.png": (["t8_tile", "t8_sdelay"], sdelay_picture),
}


def main():
    failed = False
    for path, (names, compose) in PICTURES.items():
        blocks = {name: read_block(name) for name in names}
        missing = [name for name, layout in blocks.items() if layout is None]
        if missing:
            print(f"{path} not drawn: no GDS of {', '.join(missing)} in build/layout (make layout)")
            failed = True
            continue
        draw(compose(blocks), path)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
