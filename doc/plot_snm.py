#!/usr/bin/env python3
"""Hold butterfly plot"""

# Reads the snm bench's sweeps from the folders that
#   signoff sim signoff/tonwell8.toml snm --corner ss_1v40_m40 --at vdd=1.4 --samples 0 \
#     --out build/datasheet/snm_ss
#   signoff sim signoff/tonwell8.toml snm --corner sf_1v40_125 --at vdd=1.4 --samples 0 \
#     --out build/datasheet/snm_sf
# leave, and writes doc/snm_butterfly.png.

import glob
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from measure import snm

RUNS = [("build/datasheet/snm_ss", "ss_1v40_m40", "tab:blue"),
        ("build/datasheet/snm_sf", "sf_1v40_125", "tab:red")]


def run_folder(out):
    """The one run folder under a signoff sim --out folder."""
    found = glob.glob(os.path.join(out, "spec", "snm", "*", snm.Q_SWEEP))
    if len(found) != 1:
        sys.exit(f"expected one snm run under {out}, found {len(found)}")
    return os.path.dirname(found[0])


def main():
    figure, axes = plt.subplots(figsize=(4.2, 4.0), dpi=110)
    for out, corner, colour in RUNS:
        folder = run_folder(out)
        print(f"reading {folder}")
        q_sweep = snm.read_curve(os.path.join(folder, snm.Q_SWEEP))
        qb_sweep = snm.read_curve(os.path.join(folder, snm.QB_SWEEP))
        margin = 1e3 * snm.hold_snm(q_sweep, qb_sweep)
        axes.plot(q_sweep[0], q_sweep[1], color=colour, lw=1.2,
                  label=f"{corner}, hold SNM {margin:.0f} mV")
        axes.plot(qb_sweep[1], qb_sweep[0], color=colour, lw=1.2, ls="--")
    axes.set_xlabel("Q (V)")
    axes.set_ylabel("QB (V)")
    axes.set_xlim(0, 1.4)
    axes.set_ylim(0, 1.4)
    axes.set_aspect("equal")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7, loc="center right", bbox_to_anchor=(1.0, 0.75))
    axes.set_title("t8_cell hold butterfly, 1.4 V, schematic, nominal", fontsize=8)
    figure.tight_layout()

    # write the picture
    out = "doc/snm_butterfly.png"
    figure.savefig(out)
    print(f"wrote {out}, {os.path.getsize(out)} bytes")


if __name__ == "__main__":
    main()
