#!/opt/eda/bin/python3
# t8_tile and t8_rtile layout

import os
import sys

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44),
    "met2": (69, 20), "met1_label": (68, 5), "met2_label": (69, 5),
}

# cell pitch and tap row, in nm
WIDTH = 5950
HEIGHT = 1600
TAP_ROW = 1500

# wordline tracks of the cell
WWL_TRACK = 700
RWL_TRACK = 1100

# vertical metal-2 lines
RBL_X = 720
VSS_LEFT_X = 1430
WBL_X = 2140
VDD_LEFT_X = 3080
VDD_RIGHT_X = 4520
WBLB_X = 5460
VSS_RIGHT_X = WIDTH

NWELL = (2690, 4910)
CUT = 170
VIA = 150
PAD = 320
LINE = 260


class Drawing:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell

    def box(self, layer, x1, y1, x2, y2):
        index = self.layout.layer(*LAYERS[layer])
        self.cell.shapes(index).insert(db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def square(self, layer, x, y, size_x, size_y=None):
        size_y = size_x if size_y is None else size_y
        self.box(layer, x - size_x // 2, y - size_y // 2, x + size_x // 2, y + size_y // 2)

    def up_to_met1(self, x, y, pad=True):
        self.square("mcon", x, y, CUT)
        if pad:
            self.square("met1", x, y, PAD)

    def up_to_met2(self, x, y):
        self.up_to_met1(x, y)
        self.square("via", x, y, VIA)

    def label(self, layer, text, x, y):
        index = self.layout.layer(*LAYERS[layer])
        self.cell.shapes(index).insert(db.Text(text, db.Trans(db.Point(x, y))))


def draw_tap(drawing):
    d = drawing
    tap_y = -TAP_ROW // 2
    vss_rail = -480
    vdd_rail = -1020
    half = CUT // 2

    # well and implants
    # The well tap's implant stops 0.38 um short of the n-type implant of the rows on either
    # side, because the four implant pieces must not meet at a corner.
    well_tap = (NWELL[0] + 380, NWELL[1] - 380)
    d.box("nwell", NWELL[0], -TAP_ROW, NWELL[1], 0)
    d.box("psdm", 0, -TAP_ROW + 300, well_tap[0], -300)
    d.box("nsdm", well_tap[0], -TAP_ROW + 300, well_tap[1], -300)
    d.box("psdm", well_tap[1], -TAP_ROW + 300, WIDTH, -300)

    # substrate taps under the ground lines
    for x in (VSS_LEFT_X, VSS_RIGHT_X):
        d.box("tap", x - 230, tap_y - 205, x + 230, tap_y + 205)
        d.square("licon", x, tap_y, CUT)
        d.box("li", x - half, tap_y - half - 80, x + half, vss_rail + half)
        d.up_to_met2(x, vss_rail)

    # well tap, joined to the supply lines by the rail
    d.box("tap", well_tap[0] + 125, tap_y - 205, well_tap[1] - 125, tap_y + 205)
    for x in (well_tap[0] + 230, well_tap[1] - 230):
        d.square("licon", x, tap_y, CUT)
        d.box("li", x - half, vdd_rail - half, x + half, tap_y + half + 80)
        d.up_to_met1(x, vdd_rail, pad=False)
    for x in (VDD_LEFT_X, VDD_RIGHT_X):
        d.square("via", x, vdd_rail, VIA)

    # rails in metal 1
    d.box("met1", 0, vss_rail - PAD // 2, WIDTH, vss_rail + PAD // 2)
    d.box("met1", 0, vdd_rail - PAD // 2, WIDTH, vdd_rail + PAD // 2)

    # lines through the tap row
    for x in (RBL_X, VSS_LEFT_X, WBL_X, VDD_LEFT_X, VDD_RIGHT_X, WBLB_X, VSS_RIGHT_X):
        d.box("met2", x - LINE // 2, -TAP_ROW, x + LINE // 2, 0)


# rows of each tile, by cell name
TILES = {"t8_tile": 4, "t8_rtile": 1}


def draw_tile(layout, name, rows, cell, tap):
    tile = layout.create_cell(name)

    # place the cells, mirrored so neighbours share contacts, rails and wells
    for column in range(4):
        flip_x = column % 2 == 1
        x = (column + 1) * WIDTH if flip_x else column * WIDTH
        mirror = db.Trans.M90 if flip_x else db.Trans.R0
        tile.insert(db.CellInstArray(tap.cell_index(), db.Trans(mirror, db.Vector(x, 0))))
        for row in range(rows):
            flip_y = row % 2 == 1
            y = (row + 1) * HEIGHT if flip_y else row * HEIGHT
            if flip_x and flip_y:
                rotation = db.Trans.R180
            elif flip_x:
                rotation = db.Trans.M90
            elif flip_y:
                rotation = db.Trans.M0
            else:
                rotation = db.Trans.R0
            tile.insert(db.CellInstArray(cell.cell_index(), db.Trans(rotation, db.Vector(x, y))))

    # label the ports on metal
    d = Drawing(layout, tile)
    for row in range(rows):
        flip_y = row % 2 == 1
        base = row * HEIGHT
        wwl = base + (HEIGHT - WWL_TRACK if flip_y else WWL_TRACK)
        rwl = base + (HEIGHT - RWL_TRACK if flip_y else RWL_TRACK)
        d.label("met1_label", f"WWL{row}", WIDTH // 2, wwl)
        d.label("met1_label", f"RWL{row}", WIDTH // 2, rwl)
    for column in range(4):
        flip_x = column % 2 == 1
        base = column * WIDTH

        def place(x):
            return base + (WIDTH - x if flip_x else x)

        y = HEIGHT // 2
        d.label("met2_label", f"WBL{column}", place(WBL_X), y)
        d.label("met2_label", f"WBLB{column}", place(WBLB_X), y)
        d.label("met2_label", f"RBL{column}", place(RBL_X), y)
    d.label("met1_label", "VSS", WIDTH // 2, -480)
    d.label("met1_label", "VDD", WIDTH // 2, -1020)


def main(path, cell_path):
    # The tile is chosen by the file's name, so each GDS holds one top cell.
    name = os.path.splitext(os.path.basename(path))[0]
    if name not in TILES:
        sys.exit(f"{path}: no tile named {name} (tiles: {', '.join(TILES)})")

    layout = db.Layout()
    layout.dbu = 0.001

    # read the bit cell that Magic wrote from layout/t8_cell.mag
    layout.read(cell_path)
    cell = layout.cell("t8_cell")
    if cell is None:
        sys.exit(f"{cell_path} holds no t8_cell")
    tap = layout.create_cell("t8_tap")
    draw_tap(Drawing(layout, tap))
    draw_tile(layout, name, TILES[name], cell, tap)

    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    layout.write(path)
    print(f"wrote {path}")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/layout/t8_tile.gds",
         sys.argv[2] if len(sys.argv) > 2 else "build/layout/t8_cell.gds")
