#!/usr/bin/env python3
"""Shape of the model's delay and leakage laws from model bench runs at tt"""

# Give it the run folders of `signoff sim signoff/tonwell8.toml model --corner tt` at 1.8 V and
# 27 C, at 1.4 V and 1.95 V (27 C), and at -40 C and 125 C (1.8 V). Each holds model_params.txt.

import math
import sys
from pathlib import Path

NOMINAL = (1.8, 27.0)
SUPPLIES = (1.4, 1.95)
TEMPERATURES = (-40.0, 125.0)
# kit logic from CLK to RDEN, two-high stacks from a mid-chain tap of the delay line
FIGURES = {"logic": "clk_to_rden_ns", "stack": "tap_8_ns"}
LEAK = "standby_ref_ua"
DRIFT_LOW, DRIFT_HIGH, DRIFT_STEP = -6e-3, 1e-3, 1e-4
TEXTBOOK_EXPONENT = 1.5


def read_run(folder):
    path = Path(folder) / "model_params.txt"
    values = {}
    for line in path.read_text().splitlines():
        if line.startswith("#") or not line.strip():
            continue
        name, value = line.split()
        values[name] = float(value)
    return (round(values["vdd_ref"], 3), round(values["temp_ref"], 1)), values


def bisect(function, low, high, steps=200):
    """A root of function between low and high, where its sign changes."""
    f_low = function(low)
    if f_low * function(high) > 0:
        raise ValueError("no sign change in the search range")
    for _ in range(steps):
        middle = (low + high) / 2
        f_middle = function(middle)
        if f_low * f_middle <= 0:
            high = middle
        else:
            low, f_low = middle, f_middle
    return (low + high) / 2


def fit_supply(delay):
    """Threshold and alpha from three supplies at 27 C: d = c V / (V - Vt)^alpha."""
    v0 = NOMINAL[0]
    low, high = SUPPLIES
    ratio_low = delay[low] / delay[v0]
    ratio_high = delay[high] / delay[v0]

    def alpha(vt):
        return math.log(ratio_low * v0 / low) / math.log((v0 - vt) / (low - vt))

    def mismatch(vt):
        return (high / v0) * ((v0 - vt) / (high - vt)) ** alpha(vt) - ratio_high

    vt = bisect(mismatch, 0.05, low - 0.05)
    return vt, alpha(vt)


def fit_temperature(delay, vt, alpha):
    """Threshold drift and mobility exponent from -40 C and 125 C at 1.8 V."""
    v0, t0 = NOMINAL

    def exponent(drift, celsius):
        ratio = delay[celsius] / delay[t0]
        overdrive = math.log((v0 - vt) / (v0 - vt - drift * (celsius - t0)))
        return (math.log(ratio) - alpha * overdrive) / math.log((celsius + 273.15) / (t0 + 273.15))

    # Two drifts can fit the two temperatures, so every root on the grid is found and the one
    # whose mobility exponent is nearest the textbook 1.5 is kept.
    cold, hot = TEMPERATURES

    def mismatch(drift):
        return exponent(drift, cold) - exponent(drift, hot)

    count = int(round((DRIFT_HIGH - DRIFT_LOW) / DRIFT_STEP))
    grid = [DRIFT_LOW + index * DRIFT_STEP for index in range(count + 1)]
    roots = [bisect(mismatch, low, high) for low, high in zip(grid, grid[1:])
             if mismatch(low) * mismatch(high) <= 0]
    if not roots:
        raise ValueError("no threshold drift fits both temperatures")
    drift = min(roots, key=lambda root: abs(exponent(root, hot) - TEXTBOOK_EXPONENT))
    return drift, exponent(drift, hot)


def main(folders):
    runs = dict(read_run(folder) for folder in folders)
    needed = [NOMINAL] + [(v, NOMINAL[1]) for v in SUPPLIES] + [(NOMINAL[0], t) for t in TEMPERATURES]
    missing = [point for point in needed if point not in runs]
    if missing:
        sys.exit(f"fit_model_shape: no run at {missing}")

    for law, figure in FIGURES.items():
        by_supply = {v: runs[(v, NOMINAL[1])][figure] for v in (NOMINAL[0], *SUPPLIES)}
        vt, alpha = fit_supply(by_supply)
        by_temperature = {t: runs[(NOMINAL[0], t)][figure] for t in (NOMINAL[1], *TEMPERATURES)}
        drift, exponent = fit_temperature(by_temperature, vt, alpha)
        print(f"{law}_vt0 {vt:.4g}")
        print(f"{law}_vt_tc {drift:.4g}")
        print(f"{law}_alpha {alpha:.4g}")
        print(f"{law}_mobility_exp {exponent:.4g}")

    leak = {point: runs[point][LEAK] for point in needed}
    hot = TEMPERATURES[1]
    print(f"leak_temp_c {(hot - NOMINAL[1]) / math.log(leak[(NOMINAL[0], hot)] / leak[NOMINAL]):.4g}")
    high = SUPPLIES[1]
    print(f"leak_vdd_v {(high - NOMINAL[0]) / math.log(leak[(high, NOMINAL[1])] / leak[NOMINAL]):.4g}")


if __name__ == "__main__":
    main(sys.argv[1:])
