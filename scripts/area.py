#!/opt/eda/bin/python3
# Macro area from the drawn blocks

import os
import re
import sys

import klayout.db as db

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
LIBERTY = f"{PDK_ROOT}/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
LOGIC_DEF = "build/flow/results/sky130hd/tonwell8_cal/base/6_final.def"

DRAWN = ["t8_tile", "t8_rtile", "t8_colrd", "t8_colwr", "t8_colslice", "t8_sdelay"]

# floorplan pitches: 16 columns of 5.95 um, rows of 1.60 um with a 1.50 um tap row under every
# four rows and under the replica row
COLUMNS = 16
COLUMN_UM = 5.95
ROW_UM = 1.60
TAP_ROW_UM = 1.50
TILE_ROWS = 4
TILES_DOWN = 4

# custom devices not yet drawn, per micrometre of device width, as the datasheet counts them
CUSTOM_UM2_PER_UM = 2.0


def measure(name):
    """Width and height in um of a block's top cell, or None without its GDS."""
    path = f"build/layout/{name}.gds"
    if not os.path.exists(path):
        return None
    layout = db.Layout()
    layout.read(path)
    cell = layout.cell(name)
    if cell is None:
        sys.exit(f"{path} holds no top cell {name}")
    box = cell.dbbox()
    return box.width(), box.height()


def liberty_areas():
    areas, cell = {}, None
    with open(LIBERTY) as handle:
        for line in handle:
            found = re.match(r'\s*cell\s*\(\s*"?([\w]+)"?\s*\)', line)
            if found:
                cell = found.group(1)
                continue
            found = re.match(r"\s*area\s*:\s*([\d.]+)", line)
            if found and cell and cell not in areas:
                areas[cell] = float(found.group(1))
    return areas


def kit_cells(path):
    """Kit cells instantiated in a SPICE netlist, by name."""
    cells = []
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if words and words[0][0] in "xX" and words[-1].startswith("sky130_fd_sc_hd__"):
                cells.append(words[-1])
    return cells


def die_size(path):
    """Width and height in um of a routed block's die, from its DEF."""
    with open(path) as handle:
        text = handle.read()
    units = re.search(r"UNITS\s+DISTANCE\s+MICRONS\s+(\d+)", text)
    die = re.search(r"DIEAREA\s*\(\s*(-?\d+)\s+(-?\d+)\s*\)\s*\(\s*(-?\d+)\s+(-?\d+)\s*\)", text)
    if not units or not die:
        sys.exit(f"{path} gives no DIEAREA in microns")
    x1, y1, x2, y2 = (int(value) / int(units.group(1)) for value in die.groups())
    return x2 - x1, y2 - y1


def device_width(path):
    """Summed channel width in um of the MOSFETs in a SPICE netlist."""
    total = 0.0
    with open(path) as handle:
        lines = handle.read().replace("\n+", " ").splitlines()
    for line in lines:
        words = line.split()
        if not words or not words[0].upper().startswith("XM"):
            continue
        values = dict(word.split("=", 1) for word in words if "=" in word)
        total += float(values["W"]) * float(values.get("mult", 1)) * float(values.get("m", 1))
    return total


def utilisation():
    with open("flow/config.mk") as handle:
        found = re.search(r"CORE_UTILIZATION\s*=\s*(\d+)", handle.read())
    if not found:
        sys.exit("flow/config.mk sets no CORE_UTILIZATION")
    return int(found.group(1)) / 100


def number(value, digits=0):
    return f"{value:,.{digits}f}"


def main():
    sizes = {}
    for name in DRAWN:
        sizes[name] = measure(name)
        state = "read" if sizes[name] else "not drawn yet, no GDS"
        print(f"build/layout/{name}.gds: {state}", file=sys.stderr, flush=True)

    # drawn blocks
    print("| block | width (um) | height (um) | area (um2) |")
    print("|---|---|---|---|")
    for name, size in sizes.items():
        if size is None:
            print(f"| {name} | not drawn | | |")
        else:
            print(f"| {name} | {size[0]:.2f} | {size[1]:.3f} | {number(size[0] * size[1], 2)} |")
    print()

    # stack of the drawn blocks
    width = COLUMNS * COLUMN_UM
    parts = []
    array_height = TILES_DOWN * (TILE_ROWS * ROW_UM + TAP_ROW_UM)
    parts.append(("array, 4 x 4 t8_tile", array_height * width,
                  f"{array_height:.2f} um at the tile pitch x {width:.2f} um"))
    replica_height = ROW_UM + TAP_ROW_UM
    parts.append(("replica row, 4 t8_rtile", replica_height * width,
                  f"{replica_height:.2f} um x {width:.2f} um"))
    missing = []
    if sizes["t8_colslice"]:
        slice_height = sizes["t8_colslice"][1]
        parts.append(("column slices, 8 t8_colslice", slice_height * width,
                      f"{slice_height:.3f} um, the drawn t8_colslice, x {width:.2f} um"))
    elif sizes["t8_colrd"] and sizes["t8_colwr"]:
        slice_height = sizes["t8_colrd"][1] + sizes["t8_colwr"][1]
        parts.append(("column slices, 16 t8_colwr over t8_colrd", slice_height * width,
                      f"{slice_height:.3f} um, the drawn t8_colwr and t8_colrd, x {width:.2f} um"))
    else:
        missing.append("column slices")
    if sizes["t8_sdelay"]:
        strip_width = max(width, sizes["t8_sdelay"][0])
        parts.append(("delay-line strip, t8_sdelay", sizes["t8_sdelay"][1] * strip_width,
                      f"{sizes['t8_sdelay'][1]:.3f} um x {strip_width:.2f} um"))
    else:
        missing.append("delay-line strip")

    # blocks not yet drawn
    decoder_width = device_width("build/netlist/t8_rowdec.spice")
    parts.append(("row decoder, t8_rowdec (estimate)", decoder_width * CUSTOM_UM2_PER_UM,
                  f"{decoder_width:.1f} um of device width at {CUSTOM_UM2_PER_UM} um2 a micrometre"))
    areas = liberty_areas()
    control = kit_cells("build/netlist/t8_ctrl.spice") + kit_cells("spice/tonwell8.spice")
    unknown = sorted({cell for cell in control if cell not in areas})
    if unknown:
        sys.exit(f"no Liberty area for {', '.join(unknown)}")
    control_area = sum(areas[cell] for cell in control)
    placed = utilisation()
    parts.append(("control, t8_ctrl and the macro's kit cells (estimate)", control_area / placed,
                  f"{len(control)} kit cells, {number(control_area)} um2 at the kit's Liberty areas, "
                  f"placed at the flow's {placed:.0%} utilisation"))
    if os.path.exists(LOGIC_DEF):
        die_width, die_height = die_size(LOGIC_DEF)
        parts.append(("calibration logic, tonwell8_cal (routed)", die_width * die_height,
                      f"die of the stock flow's routed block, {die_width:.3f} um x {die_height:.3f} um"))
    else:
        missing.append("calibration logic, which has not been routed (flow/cal_flow.sh netlist)")

    print("| part | area (um2) | basis |")
    print("|---|---|---|")
    for name, area, basis in parts:
        print(f"| {name} | {number(area)} | {basis} |")
    total = sum(area for _, area, _ in parts)
    basis = "the parts above, before routing between the blocks"
    if missing:
        basis += "; not counted: " + ", ".join(missing)
    print(f"| total | {number(total)} | {basis} |")


if __name__ == "__main__":
    main()
