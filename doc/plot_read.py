#!/usr/bin/env python3
"""Read bitline and SAE plot"""

# Reads the margin bench's run of word 15 from the folder that
#   signoff sim signoff/tonwell8.toml margin --corner ss_1v40_m40 --samples 0 \
#     --out build/datasheet/margin_ss
# leaves, and writes doc/read_ss.png.

import glob
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from measure import margin

OUT = "build/datasheet/margin_ss"


def main():
    found = glob.glob(os.path.join(OUT, "spec", "margin", "*", "margin_run.txt"))
    if len(found) != 1:
        sys.exit(f"expected one margin run under {OUT}, found {len(found)}")
    folder = os.path.dirname(found[0])
    print(f"reading {folder}")
    code, vdd = margin.load_code(os.path.join(folder, "margin_code.txt"))
    time, (q, sae, rden, rbl_keep, rbl_read) = margin.load(os.path.join(folder, "margin_run.txt"), 5)
    _, trip_read = margin.trip_points(os.path.join(folder, "margin_trip.txt"))

    # take the last read, word 15, from 1 ns before RDEN
    start, _, fire = margin.last_read(time, rden, sae, vdd)
    window = (time > start - 1e-9) & (time < start + 5e-9)
    at = 1e9 * (time[window] - start)
    at_sae = margin.value_at(time, rbl_read, fire)

    # draw the waveforms
    figure, axes = plt.subplots(figsize=(5.6, 3.4), dpi=110)
    axes.plot(at, rden[window], color="0.6", lw=1, label="RDEN")
    axes.plot(at, rbl_read[window], color="tab:blue", lw=1.4, label="RBL, reading 0")
    axes.plot(at, rbl_keep[window], color="tab:green", lw=1.0, label="RBL, reading 1 (keeper)")
    axes.plot(at, sae[window], color="tab:red", lw=1.2, label="SAE")
    axes.plot(at, q[window], color="tab:purple", lw=1.0, ls=":", label="Q of the kept column")
    axes.axhline(trip_read, color="k", lw=0.8, ls="--")
    axes.text(4.9, trip_read + 0.03, f"sense trip point {1e3 * trip_read:.0f} mV", ha="right", fontsize=7)
    fire_ns = 1e9 * (fire - start)
    axes.annotate("", xy=(fire_ns, at_sae), xytext=(fire_ns, trip_read),
                  arrowprops=dict(arrowstyle="<->", lw=0.8))
    axes.text(fire_ns + 0.08, (at_sae + trip_read) / 2,
              f"margin {1e3 * (trip_read - at_sae):.0f} mV", fontsize=7, va="center")
    axes.set_xlabel("time from RDEN (ns)")
    axes.set_ylabel("V")
    axes.set_xlim(-1, 5)
    axes.set_ylim(-0.05, vdd + 0.1)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=6.5, loc="lower right", bbox_to_anchor=(1.0, 0.12))
    axes.set_title(f"word 15 read at ss_1v40_m40, code {code:.0f}, extracted tiles, nominal", fontsize=8)
    figure.tight_layout()

    # write the picture
    out = "doc/read_ss.png"
    figure.savefig(out)
    print(f"wrote {out}, {os.path.getsize(out)} bytes")


if __name__ == "__main__":
    main()
