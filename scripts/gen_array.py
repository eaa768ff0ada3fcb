#!/usr/bin/env python3
# t8_array netlist writer

import sys

WORDS = 16
BITS = 16
TILE = 4
REPLICA = WORDS

# Wire resistance between tiles, from the drawn pitches. The tiles' extraction holds the
# capacitance of every wire inside them and no resistance.
# Metal 1 and metal 2 sheet resistance: 125 mohm/sq, sky130A Magic tech file
# (libs.tech/magic/sky130A.tech, extract style ngspice, "resist (allm1)/metal1" and
# "resist (allm2)/metal2"; the kit's ngspice r+c models give rm1 = rm2 = 0.125 at typical).
SHEET_OHM = 0.125

# cell pitch 5.95 um x 1.60 um, a 1.50 um tap row under every four rows
CELL_WIDTH_UM = 5.95
CELL_HEIGHT_UM = 1.60
TAP_ROW_UM = 1.50

# wordline tracks: metal 1, 0.23 um wide (the bit cell's track is a contact plus 60 nm)
WORDLINE_WIDTH_UM = 0.23
# bitlines: metal 2, 0.26 um wide (the tile's line width)
BITLINE_WIDTH_UM = 0.26

# one tile step along a wordline: four cell pitches, 12.9 ohm
WORDLINE_OHM_PER_TILE = SHEET_OHM * TILE * CELL_WIDTH_UM / WORDLINE_WIDTH_UM

# one tile step along a read bitline: four rows and a tap row (7.90 um), 3.80 ohm
BITLINE_OHM_PER_TILE = SHEET_OHM * (TILE * CELL_HEIGHT_UM + TAP_ROW_UM) / BITLINE_WIDTH_UM

# from the last data tile's middle to the replica row: two rows, the replica tile's tap row and
# half its row (5.50 um), 2.64 ohm
REPLICA_STEP_UM = TILE / 2 * CELL_HEIGHT_UM + TAP_ROW_UM + CELL_HEIGHT_UM / 2
BITLINE_OHM_TO_REPLICA = SHEET_OHM * REPLICA_STEP_UM / BITLINE_WIDTH_UM


def wordline(kind, row, group):
    """Node of a wordline at a group of four columns, group 0 at the decoder."""
    return f"{kind}{row}" if group == 0 else f"{kind.lower()}{row}_{group}"


def read_bitline(bit, group):
    """Node of a read bitline at a group of four rows, group 0 at the sense end."""
    return f"RBL{bit}" if group == 0 else f"rbl{bit}_{group}"


def ports():
    names = [f"WWL{row}" for row in range(WORDS + 1)]
    names += [f"RWL{row}" for row in range(WORDS + 1)]
    names += [f"WBL{bit}" for bit in range(BITS)]
    names += [f"WBLB{bit}" for bit in range(BITS)]
    names += [f"RBL{bit}" for bit in range(BITS)]
    return names + ["VDD", "VSS"]


def wrap(words, width=100):
    lines, line = [], words[0]
    for word in words[1:]:
        if len(line) + len(word) + 1 > width:
            lines.append(line)
            line = "+ " + word
        else:
            line += " " + word
    return lines + [line]


def netlist():
    groups = WORDS // TILE
    out = ["* t8_array",
           "* Typed out by scripts/gen_array.py: edit the script, not this file.",
           "* Row 16 is the replica row, placed past row 15 at the far end of the read bitlines.",
           "* The extraction of t8_tile and of the replica row's t8_rtile carries the capacitance inside",
           "* each tile. Only the wire resistance between tiles is added here, from the drawn pitches",
           "* (cell 5.95 um x 1.60 um, a 1.50 um tap row every four rows), metal-1 wordlines 0.23 um",
           "* and metal-2 bitlines 0.26 um wide, at 0.125 ohm/sq.",
           ""]
    out += wrap([".subckt", "t8_array"] + ports())

    # place the data tiles
    out += ["", "* words 0 to 15"]
    for tile_row in range(groups):
        for tile_column in range(BITS // TILE):
            rows = range(tile_row * TILE, tile_row * TILE + TILE)
            bits = range(tile_column * TILE, tile_column * TILE + TILE)
            nets = [wordline("WWL", row, tile_column) for row in rows]
            nets += [wordline("RWL", row, tile_column) for row in rows]
            nets += [f"WBL{bit}" for bit in bits]
            nets += [f"WBLB{bit}" for bit in bits]
            nets += [read_bitline(bit, tile_row) for bit in bits]
            out += wrap([f"xtile_r{tile_row}c{tile_column}"] + nets + ["VDD", "VSS", "t8_tile"])

    # place the replica row, one 1 x 4 tile a group of four columns
    out += ["", "* replica row 16"]
    for group in range(BITS // TILE):
        bits = range(group * TILE, group * TILE + TILE)
        nets = [wordline("WWL", REPLICA, group), wordline("RWL", REPLICA, group)]
        nets += [f"WBL{bit}" for bit in bits]
        nets += [f"WBLB{bit}" for bit in bits]
        nets += [read_bitline(bit, groups) for bit in bits]
        out += wrap([f"xreplica_c{group}"] + nets + ["VDD", "VSS", "t8_rtile"])

    # add the wordline resistance between groups of four columns
    out += ["", "* wordline resistance, one tile a step"]
    for row in range(WORDS + 1):
        for kind in ("WWL", "RWL"):
            for group in range(1, BITS // TILE):
                out.append(f"r{kind.lower()}{row}_{group} {wordline(kind, row, group - 1)} "
                           f"{wordline(kind, row, group)} {WORDLINE_OHM_PER_TILE:.3g}")

    # add the read bitline resistance between groups of four rows
    out += ["", "* read bitline resistance, one tile a step, then on to the replica row"]
    for bit in range(BITS):
        for group in range(1, groups + 1):
            ohms = BITLINE_OHM_PER_TILE if group < groups else BITLINE_OHM_TO_REPLICA
            out.append(f"rrbl{bit}_{group} {read_bitline(bit, group - 1)} {read_bitline(bit, group)} {ohms:.3g}")

    out += ["", ".ends t8_array", ""]
    return "\n".join(out)


if __name__ == "__main__":
    sys.stdout.write(netlist())
