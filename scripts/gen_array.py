#!/usr/bin/env python3
# t8_array netlist writer

import sys

WORDS = 16
BITS = 16
TILE = 4
REPLICA = WORDS

# Wire estimates, from an assumed cell pitch of 3.7 um along the wordlines (metal-1)
# and 2.7 um along the bitlines (metal-2), minimum-width lines at 0.2 fF/um with the
# coupling to neighbours counted as to ground, and 0.125 ohm/sq on both metals.
WORDLINE_F_PER_CELL = 0.75e-15
BITLINE_F_PER_CELL = 0.55e-15
WORDLINE_OHM_PER_CELL = 3.3
BITLINE_OHM_PER_CELL = 2.4

# The tiles are drawn, and their extraction carries the capacitance of every wire inside them, so
# no t8_tile_load or replica row capacitor goes beside them. The extraction holds no resistance,
# so the series resistance between tiles stays an estimate. Set False to simulate the tiles'
# schematics with the estimates of t8_tile_load (spice/t8_tile_load.spice) beside each data tile
# and wire capacitors on the replica row.
TILE_DRAWN = True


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
           "* Wire estimates: cell pitch 3.7 um along the wordlines (metal-1) and 2.7 um along",
           "* the bitlines (metal-2), 0.2 fF/um and 0.125 ohm/sq."]
    if TILE_DRAWN:
        out += ["* The tiles are drawn: the extraction of t8_tile and of the replica row's t8_rtile carries",
                "* the capacitance inside each tile, and only the resistance between tiles is added here."]
    else:
        out += ["* The wiring inside each data tile is a t8_tile_load beside it (spice/t8_tile_load.spice),",
                "* because the tile's schematic holds devices only. The replica row's t8_rtile gets",
                "* estimated wire capacitors."]
    out.append("")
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
            if not TILE_DRAWN:
                out += wrap([f"xwires_r{tile_row}c{tile_column}"] + nets + ["VDD", "VSS", "t8_tile_load"])

    # place the replica row, one 1 x 4 tile a group of four columns
    out += ["", "* replica row 16"]
    for group in range(BITS // TILE):
        bits = range(group * TILE, group * TILE + TILE)
        nets = [wordline("WWL", REPLICA, group), wordline("RWL", REPLICA, group)]
        nets += [f"WBL{bit}" for bit in bits]
        nets += [f"WBLB{bit}" for bit in bits]
        nets += [read_bitline(bit, groups) for bit in bits]
        out += wrap([f"xreplica_c{group}"] + nets + ["VDD", "VSS", "t8_rtile"])

    # add the replica row's wire capacitance, which the drawn tile's extraction holds
    if not TILE_DRAWN:
        out += ["", "* replica row wire capacitance (estimate)"]
        for group in range(BITS // TILE):
            for kind in ("WWL", "RWL"):
                node = wordline(kind, REPLICA, group)
                out.append(f"c{kind.lower()}{REPLICA}_{group} {node} VSS {TILE * WORDLINE_F_PER_CELL:.3g}")
        for bit in range(BITS):
            for node in (f"WBL{bit}", f"WBLB{bit}", read_bitline(bit, groups)):
                name = node.lower().split("_")[0]
                out.append(f"c{name}_{REPLICA} {node} VSS {BITLINE_F_PER_CELL:.3g}")

    # add the wordline resistance between groups of four columns
    out += ["", "* wordline resistance, four cell pitches a step (estimate)"]
    for row in range(WORDS + 1):
        for kind in ("WWL", "RWL"):
            for group in range(1, BITS // TILE):
                out.append(f"r{kind.lower()}{row}_{group} {wordline(kind, row, group - 1)} "
                           f"{wordline(kind, row, group)} {TILE * WORDLINE_OHM_PER_CELL:.3g}")

    # add the read bitline resistance between groups of four rows
    out += ["", "* read bitline resistance, four cell pitches a step, one to the replica row (estimate)"]
    for bit in range(BITS):
        for group in range(1, groups + 1):
            ohms = (TILE if group < groups else 1) * BITLINE_OHM_PER_CELL
            out.append(f"rrbl{bit}_{group} {read_bitline(bit, group - 1)} {read_bitline(bit, group)} {ohms:.3g}")

    out += ["", ".ends t8_array", ""]
    return "\n".join(out)


if __name__ == "__main__":
    sys.stdout.write(netlist())
