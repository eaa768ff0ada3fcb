#!/opt/eda/bin/python3
"""Implant enclosure of diffusion and tap in drawn layouts (psd.5a, nsd.5a).

The kit's KLayout deck has no rule for how far psdm and nsdm enclose the diffusion and tap under
them. This check stands in for the two rules: in each file's top cell, flattened, psdm encloses
every part of diffusion and tap under it by 0.125 um, and nsdm likewise, except on an edge where
the diffusion or tap goes on under the other implant (a butted junction).

    scripts/implant_check.py FILE.gds ...

Prints each finding as CELL/RULE with its places in um, and exits 1 if there is one. A file that
can't be read, or that holds no diffusion or tap, exits 2.
"""

import sys

import klayout.db as db

DIFF, TAP = (65, 20), (65, 44)
NSDM, PSDM = (93, 44), (94, 20)
ENCLOSURE_NM = 125
RULES = (("psd.5a", PSDM, NSDM, "psdm"), ("nsd.5a", NSDM, PSDM, "nsdm"))


def merged(layout, top, number):
    index = layout.find_layer(*number)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def findings(path):
    """Return (cell name, [(rule, text, [(x, y) in um, ...]), ...]) for one file."""
    layout = db.Layout()
    layout.read(path)
    tops = layout.top_cells()
    if len(tops) != 1:
        raise ValueError(f"{path}: {len(tops)} top cells, not one")
    top = tops[0]
    diffusion = merged(layout, top, DIFF) + merged(layout, top, TAP)
    if diffusion.is_empty():
        raise ValueError(f"{path}: no diffusion or tap in {top.name}")
    scale = layout.dbu
    result = []
    for rule, own, other, name in RULES:
        implant, opposite = merged(layout, top, own), merged(layout, top, other)
        # edges where the diffusion or tap goes on under the other implant
        butted = (diffusion & opposite).edges()
        places = []
        for pair in implant.enclosing_check(diffusion & implant, ENCLOSURE_NM).each():
            if (db.Edges([pair.second]) - butted).is_empty():
                continue
            centre = pair.bbox().center()
            places.append((centre.x * scale, centre.y * scale))
        if places:
            text = f"min. enclosure of diffusion or tap by {name}: {ENCLOSURE_NM / 1000} um"
            result.append((rule, text, sorted(places)))
    return top.name, result


def main(paths):
    if not paths:
        sys.exit("usage: implant_check.py FILE.gds ...")
    found = False
    for path in paths:
        try:
            cell, items = findings(path)
        except (RuntimeError, ValueError) as error:
            print(f"implant check: {error}")
            sys.exit(2)
        for rule, text, places in items:
            found = True
            where = ", ".join(f"({x:.3f}, {y:.3f})" for x, y in places)
            print(f"{cell}/{rule}: {len(places)} of '{text}' at {where}")
        if not items:
            print(f"{cell}: psd.5a and nsd.5a clean ({path})")
    sys.exit(1 if found else 0)


if __name__ == "__main__":
    main(sys.argv[1:])
