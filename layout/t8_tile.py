#!/opt/eda/bin/python3
# t8_cell, t8_tile and t8_rtile layout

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

# rows of the cell: boundary contacts at 0 and HEIGHT, storage nodes between two gate rows
MIDDLE = 800
LOWER_GATE = 400
UPPER_GATE = 1200
WWL_TRACK = 700
RWL_TRACK = 1100

# diffusion columns (left edge, width)
READ = (300, 840)
LEFT_N = (1930, 420)
LEFT_P = (2870, 420)
RIGHT_P = (4310, 420)
RIGHT_N = (5250, 420)
CENTRE = 3800

# poly contacts
RWL_CONTACT = (0, UPPER_GATE)
WWL_LEFT = (1650, UPPER_GATE)
WWL_RIGHT = (WIDTH, LOWER_GATE)
Q_CONTACT = (3600, UPPER_GATE)
QB_CONTACT = (4000, LOWER_GATE)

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
SHORT_L = 150
LONG_L = 350
ENDCAP = 130


def centre(column):
    return column[0] + column[1] // 2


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

    def diff_contact(self, x, y):
        self.square("licon", x, y, CUT)
        self.square("li", x, y, CUT, CUT + 160)

    def poly_contact(self, x, y):
        self.square("licon", x, y, CUT)
        self.square("poly", x, y, CUT + 160, CUT + 100)
        self.square("npc", x, y, CUT + 200)
        self.square("li", x, y, CUT, CUT + 160)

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


def draw_cell(drawing):
    d = drawing

    # wells and implants
    d.box("nwell", NWELL[0], -325, NWELL[1], HEIGHT + 325)
    d.box("nsdm", 0, -300, NWELL[0], HEIGHT + 300)
    d.box("psdm", NWELL[0], -300, NWELL[1], HEIGHT + 300)
    d.box("nsdm", NWELL[1], -300, WIDTH, HEIGHT + 300)

    # diffusion columns, p columns only as far as the storage node
    extend = CUT // 2 + 60
    for column in (READ, LEFT_N, RIGHT_N):
        d.box("diff", column[0], -extend, column[0] + column[1], HEIGHT + extend)
    d.box("diff", LEFT_P[0], -extend, LEFT_P[0] + LEFT_P[1], MIDDLE + extend)
    d.box("diff", RIGHT_P[0], MIDDLE - extend, RIGHT_P[0] + RIGHT_P[1], HEIGHT + extend)

    # left inverter gate (QB): NRD, ND0, PL0
    wide_start = LEFT_P[0] - ENDCAP
    d.box("poly", READ[0] - ENDCAP, LOWER_GATE - SHORT_L // 2, wide_start, LOWER_GATE + SHORT_L // 2)
    d.box("poly", wide_start, LOWER_GATE - LONG_L // 2, QB_CONTACT[0] + 165, LOWER_GATE + LONG_L // 2)

    # right inverter gate (Q): PL1, ND1
    wide_end = RIGHT_P[0] + RIGHT_P[1] + ENDCAP
    d.box("poly", Q_CONTACT[0] - 165, UPPER_GATE - LONG_L // 2, wide_end, UPPER_GATE + LONG_L // 2)
    d.box("poly", wide_end, UPPER_GATE - SHORT_L // 2, RIGHT_N[0] + RIGHT_N[1] + ENDCAP,
          UPPER_GATE + SHORT_L // 2)

    # access gates (WWL) and read access gate (RWL)
    d.box("poly", WWL_LEFT[0], UPPER_GATE - SHORT_L // 2, LEFT_N[0] + LEFT_N[1] + ENDCAP,
          UPPER_GATE + SHORT_L // 2)
    d.box("poly", RIGHT_N[0] - ENDCAP, LOWER_GATE - SHORT_L // 2, WWL_RIGHT[0],
          LOWER_GATE + SHORT_L // 2)
    d.box("poly", RWL_CONTACT[0], UPPER_GATE - SHORT_L // 2, READ[0] + READ[1] + ENDCAP,
          UPPER_GATE + SHORT_L // 2)
    for x, y in (RWL_CONTACT, WWL_LEFT, WWL_RIGHT, Q_CONTACT, QB_CONTACT):
        d.poly_contact(x, y)

    # boundary contacts, each shared with the mirrored row
    for x in (centre(READ), centre(LEFT_N), centre(LEFT_P), centre(RIGHT_N)):
        d.diff_contact(x, 0)
    for x in (centre(READ), centre(LEFT_N), centre(RIGHT_P), centre(RIGHT_N)):
        d.diff_contact(x, HEIGHT)

    # storage node contacts
    for x in (centre(LEFT_N), centre(LEFT_P), centre(RIGHT_P), centre(RIGHT_N)):
        d.diff_contact(x, MIDDLE)

    # cross-coupling in local interconnect
    half = CUT // 2
    d.box("li", centre(LEFT_N) - half - 80, MIDDLE - half, Q_CONTACT[0] + half, MIDDLE + half)
    d.box("li", Q_CONTACT[0] - half, MIDDLE - half, Q_CONTACT[0] + half, Q_CONTACT[1] + half + 80)
    d.box("li", QB_CONTACT[0] - half, MIDDLE - half, centre(RIGHT_N) + half + 80, MIDDLE + half)
    d.box("li", QB_CONTACT[0] - half, QB_CONTACT[1] - half - 80, QB_CONTACT[0] + half, MIDDLE + half)

    # ground straps in local interconnect
    d.box("li", centre(READ) - half - 80, -half, centre(LEFT_N) + half + 80, half)
    d.box("li", centre(RIGHT_N) - half - 80, HEIGHT - half, WIDTH, HEIGHT + half)

    # wordline stubs down or up to the metal-1 tracks
    d.box("li", WWL_LEFT[0] - half, WWL_TRACK - half, WWL_LEFT[0] + half, WWL_LEFT[1] + half + 80)
    d.box("li", WWL_RIGHT[0] - half, WWL_RIGHT[1] - half - 80, WWL_RIGHT[0] + half, WWL_TRACK + half)
    d.box("li", RWL_CONTACT[0] - half, RWL_TRACK - half, RWL_CONTACT[0] + half,
          RWL_CONTACT[1] + half + 80)

    # wordline tracks in metal 1
    track = CUT + 60
    d.box("met1", -200, WWL_TRACK - track // 2, WIDTH + 200, WWL_TRACK + track // 2)
    d.box("met1", -200, RWL_TRACK - track // 2, WIDTH + 200, RWL_TRACK + track // 2)
    d.up_to_met1(WWL_LEFT[0], WWL_TRACK, pad=False)
    d.up_to_met1(WWL_RIGHT[0], WWL_TRACK, pad=False)
    d.up_to_met1(RWL_CONTACT[0], RWL_TRACK, pad=False)

    # bitlines and supplies in metal 2
    for x, y in ((RBL_X, HEIGHT), (WBL_X, HEIGHT), (VDD_RIGHT_X, HEIGHT), (VSS_RIGHT_X, HEIGHT),
                 (VSS_LEFT_X, 0), (VDD_LEFT_X, 0), (WBLB_X, 0)):
        d.up_to_met2(x, y)
    for x in (RBL_X, VSS_LEFT_X, WBL_X, VDD_LEFT_X, VDD_RIGHT_X, WBLB_X, VSS_RIGHT_X):
        d.box("met2", x - LINE // 2, -PAD // 2, x + LINE // 2, HEIGHT + PAD // 2)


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


def main(path):
    # The tile is chosen by the file's name, so each GDS holds one top cell.
    name = os.path.splitext(os.path.basename(path))[0]
    if name not in TILES:
        sys.exit(f"{path}: no tile named {name} (tiles: {', '.join(TILES)})")

    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("t8_cell")
    draw_cell(Drawing(layout, cell))
    tap = layout.create_cell("t8_tap")
    draw_tap(Drawing(layout, tap))
    draw_tile(layout, name, TILES[name], cell, tap)

    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    layout.write(path)
    print(f"wrote {path}")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/layout/t8_tile.gds")
