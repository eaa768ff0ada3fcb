#!/usr/bin/env python3
"""Access time and calibrated code over supply and temperature"""

# Transistor points: the macro bench's t_access_ns and cal_code in the clean-clone sign-off run
# of 2026-12-25 (commit fb6ffd6, extracted tiles), and the margin bench's code at the corners and
# crossings (signoff sim, 2026-12-25, extracted tiles, nominal devices). Model curves: the CSV
# that scripts/model_sweep.py writes, when its path is given. The plot of 2026-12-25 read the
# model bench's parameter files of that day at the five corners, each made by
#   signoff sim signoff/tonwell8.toml model --corner CORNER --out build/datasheet/model_CORNER
# and then
#   python3 scripts/model_sweep.py tt=build/datasheet/model_tt/spec/model/tt/model_params.txt ...
#   python3 doc/plot_corners.py build/datasheet/model_sweep.csv
# Writes doc/access_code.png.

import csv
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

# corner, supply, temperature, access ns, code
MACRO = [("tt", 1.8, 27, 1.902, 5), ("ss_1v40_m40", 1.4, -40, 5.669, 6),
         ("ff_1v95_125", 1.95, 125, 1.495, 5), ("fs_1v40_m40", 1.4, -40, 3.748, 5),
         ("sf_1v40_125", 1.4, 125, 3.242, 5)]

# point, supply, temperature, code
MARGIN = [("tt", 1.8, 27, 5), ("ss", 1.4, -40, 5), ("ff", 1.95, 125, 5), ("fs", 1.4, -40, 5),
          ("sf", 1.4, 125, 5), ("ss", 1.4, 125, 5), ("ff", 1.95, -40, 5), ("fs", 1.4, 125, 5),
          ("sf", 1.4, -40, 5), ("ff", 1.4, 125, 5)]

COLOURS = {-40: "tab:blue", 27: "tab:green", 125: "tab:red"}
LINES = {"tt": "-", "ss_1v40_m40": "-", "ff_1v95_125": "-", "fs_1v40_m40": "--", "sf_1v40_125": "--"}


def model_points(path):
    with open(path) as handle:
        rows = [row for row in csv.reader(line for line in handle if not line.startswith("#"))]
    header, rows = rows[0], rows[1:]
    if header != ["corner", "vdd_v", "temp_c", "code", "cal_fail", "access_ns"] or not rows:
        sys.exit(f"{path} is not a model sweep")
    return [(corner, float(vdd), float(temp), int(code), float(access))
            for corner, vdd, temp, code, _, access in rows]


def main():
    model = model_points(sys.argv[1]) if len(sys.argv) > 1 else []
    figure, (access_axes, code_axes) = plt.subplots(1, 2, figsize=(7.2, 3.4), dpi=110)

    # model curves, one a corner's parameter file
    for corner in dict.fromkeys(point[0] for point in model):
        points = sorted((vdd, temp, access, code) for name, vdd, temp, code, access in model if name == corner)
        colour = COLOURS[int(points[0][1])]
        style = LINES.get(corner, ":")
        access_axes.plot([p[0] for p in points], [p[2] for p in points], color=colour, lw=1, ls=style,
                         label=f"model, {corner} parameters")
        code_axes.plot([p[0] for p in points], [p[3] + 0.08 * (style == "--") for p in points],
                       color=colour, lw=1, ls=style, drawstyle="steps-mid")

    # transistor points
    for corner, vdd, temp, access, code in MACRO:
        access_axes.plot(vdd, access, "o", color=COLOURS[temp], ms=5)
        access_axes.annotate(corner, (vdd, access), xytext=(4, 3), textcoords="offset points", fontsize=6)
        code_axes.plot(vdd, code, "o", color=COLOURS[temp], ms=6, mfc="none")
    for point, vdd, temp, code in MARGIN:
        code_axes.plot(vdd + 0.01, code, "x", color=COLOURS[temp], ms=5)
    access_axes.plot([], [], "o", color="0.4", label="macro bench, extracted tiles")
    code_axes.plot([], [], "o", color="0.4", mfc="none", label="macro bench")
    code_axes.plot([], [], "x", color="0.4", label="margin bench, corners and crossings")
    if model:
        code_axes.plot([], [], color="0.4", lw=1, label="model")

    access_axes.axhline(8, color="k", lw=0.8, ls="--")
    access_axes.text(1.42, 7.5, "limit 8 ns", fontsize=7)
    access_axes.set_xlabel("supply (V)")
    access_axes.set_ylabel("read access, CLK to Q (ns)")
    access_axes.set_ylim(0, 12)
    code_axes.set_xlabel("supply (V)")
    code_axes.set_ylabel("calibrated code")
    code_axes.set_ylim(0, 15)
    code_axes.set_yticks(range(0, 16, 3))
    for axes in (access_axes, code_axes):
        axes.set_xlim(1.35, 2.0)
        axes.grid(alpha=0.3)
        axes.legend(fontsize=6, loc="upper right")
    figure.suptitle("colour: -40 C blue, 27 C green, 125 C red. Each model curve is at its corner's own temperature.", fontsize=7)
    figure.tight_layout()

    # write the picture
    out = "doc/access_code.png"
    figure.savefig(out)
    print(f"wrote {out}, {os.path.getsize(out)} bytes")


if __name__ == "__main__":
    main()
