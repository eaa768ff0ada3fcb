#!/opt/eda/bin/python3
"""Write the implant check's test layouts, one GDS a case, into the folder given.

Each case is one cell of boxes in nm on the kit's layer numbers. tests/test_implants.py names
the findings that scripts/implant_check.py should print for each."""

import os
import sys

import klayout.db as db

LAYERS = {"diff": (65, 20), "tap": (65, 44), "nsdm": (93, 44), "psdm": (94, 20)}

CASES = {
    # a p-tap that runs to psdm's bottom edge, as on a cell's edge
    "tap_on_edge": [("psdm", 0, 0, 1000, 1000), ("tap", 200, 0, 800, 500)],
    # a p-tap 0.1 um inside psdm
    "tap_short": [("psdm", 0, 0, 1000, 1000), ("tap", 200, 100, 800, 500)],
    # a p-tap 0.125 um inside psdm on every side
    "tap_enclosed": [("psdm", 0, 0, 1000, 1000), ("tap", 125, 125, 875, 500)],
    # a p-diffusion butted against an n-tap: the shared edge is exempt
    "butted": [("psdm", 0, 0, 1000, 1000), ("diff", 125, 125, 1000, 875),
               ("nsdm", 1000, 0, 2000, 1000), ("tap", 1000, 125, 1500, 875)],
    # an n-diffusion 0.05 um inside nsdm on its left
    "ndiff_short": [("nsdm", 0, 0, 1000, 1000), ("diff", 50, 200, 800, 800)],
    # implants only
    "no_diffusion": [("psdm", 0, 0, 1000, 1000)],
}


def main(folder):
    os.makedirs(folder, exist_ok=True)
    for name, boxes in CASES.items():
        layout = db.Layout()
        layout.dbu = 0.001
        cell = layout.create_cell(name)
        for layer, x1, y1, x2, y2 in boxes:
            cell.shapes(layout.layer(*LAYERS[layer])).insert(db.Box(x1, y1, x2, y2))
        layout.write(os.path.join(folder, name + ".gds"))


if __name__ == "__main__":
    main(sys.argv[1])
