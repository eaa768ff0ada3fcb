#!/usr/bin/env python3
"""Shape of the model's delay and leakage laws from model bench runs at tt"""

# Give it the run folders of `signoff sim signoff/tonwell8.toml model --corner tt` at several
# supplies and temperatures (at least five points, both ends of both ranges). Each holds
# model_params.txt. The laws are fitted by least squares on the logarithm of each delay.

import sys
from pathlib import Path

import numpy as np

# kit logic from CLK to RDEN, two-high stacks from a mid-chain tap of the delay line
FIGURES = {"logic": "clk_to_rden_ns", "stack": "tap_8_ns"}
# the bitline is judged against the stack law, which the delay line copies
CHECKED = {"data_bitline_ns": "stack", "sae_to_q_ns": "logic"}
LEAK = "standby_ref_ua"
LEAST_POINTS = 5
LEAST_OVERDRIVE = 0.05

# search range and coarse step: threshold at 27 C, alpha, threshold drift per C, mobility exponent
# The coarse search is refined at a fifth of its step around its best point.
RANGE = {"vt0": (0.10, 1.20, 0.02), "alpha": (0.80, 2.50, 0.05),
         "vt_tc": (-4.0e-3, 5.0e-4, 2.0e-4), "mobility_exp": (-0.5, 2.5, 0.1)}
REFINE = 5


def read_run(folder):
    path = Path(folder) / "model_params.txt"
    values = {}
    for line in path.read_text().splitlines():
        if line.startswith("#") or not line.strip():
            continue
        name, value = line.split()
        values[name] = float(value)
    return values


def log_shape(supply, celsius, vt0, alpha, vt_tc, mobility_exp):
    """Logarithm of V / (mu(T) (V - Vt(T))^alpha), NaN where the overdrive is too small."""
    overdrive = supply - vt0 - vt_tc * (celsius - 27.0)
    overdrive = np.where(overdrive > LEAST_OVERDRIVE, overdrive, np.nan)
    return (np.log(supply) + mobility_exp * np.log((celsius + 273.15) / 300.15)
            - alpha * np.log(overdrive))


def search(supplies, temperatures, target, grid):
    mesh = np.meshgrid(*grid.values(), indexing="ij")
    shapes = np.stack([log_shape(v, t, *mesh) for v, t in zip(supplies, temperatures)], axis=-1)
    residual = target - shapes - np.mean(target - shapes, axis=-1, keepdims=True)
    error = np.sum(residual ** 2, axis=-1)
    if np.all(np.isnan(error)):
        raise ValueError("no law on the grid fits these points")
    best = np.unravel_index(np.nanargmin(error), error.shape)
    law = {name: float(mesh[index][best]) for index, name in enumerate(grid)}
    return law, float(np.max(np.abs(np.expm1(residual[best])))) * 100


def fit_law(supplies, temperatures, delays):
    """Grid least squares of log delay; the law and its worst error in percent."""
    if len(delays) < LEAST_POINTS:
        raise ValueError(f"a law needs at least {LEAST_POINTS} points, not {len(delays)}")
    target = np.log(np.asarray(delays, dtype=float))
    coarse = {name: np.arange(low, high + step / 2, step) for name, (low, high, step) in RANGE.items()}
    law, _ = search(supplies, temperatures, target, coarse)
    fine = {name: law[name] + np.arange(-2 * REFINE, 2 * REFINE + 1) * step / REFINE
            for name, (_, _, step) in RANGE.items()}
    return search(supplies, temperatures, target, fine)


def law_error(supplies, temperatures, delays, law):
    """Worst error in percent of a given law on other points, with its own best scale."""
    target = np.log(np.asarray(delays, dtype=float))
    shapes = np.array([log_shape(v, t, **law) for v, t in zip(supplies, temperatures)])
    residual = target - shapes - np.mean(target - shapes)
    return float(np.max(np.abs(np.expm1(residual)))) * 100


def fit_leak(supplies, temperatures, currents):
    """I = I0 exp(T / leak_temp_c) exp(V / leak_vdd_v), least squares on log I."""
    rows = np.column_stack([np.ones(len(currents)), temperatures, supplies])
    slopes, *_ = np.linalg.lstsq(rows, np.log(currents), rcond=None)
    return 1 / slopes[1], 1 / slopes[2]


def main(folders):
    runs = [read_run(folder) for folder in folders]
    supplies = np.array([run["vdd_ref"] for run in runs])
    temperatures = np.array([run["temp_ref"] for run in runs])
    print(f"fit_model_shape: {len(runs)} runs", file=sys.stderr)

    laws = {}
    for name, figure in FIGURES.items():
        law, worst = fit_law(supplies, temperatures, [run[figure] for run in runs])
        laws[name] = law
        for key, value in law.items():
            print(f"{name}_{key} {value:.4g}")
        print(f"# {name} law fits {figure} within {worst:.2f}%")
    for figure, name in CHECKED.items():
        worst = law_error(supplies, temperatures, [run[figure] for run in runs], laws[name])
        print(f"# {name} law fits {figure} within {worst:.2f}%")

    leak_temp, leak_vdd = fit_leak(supplies, temperatures, [run[LEAK] for run in runs])
    print(f"leak_temp_c {leak_temp:.4g}")
    print(f"leak_vdd_v {leak_vdd:.4g}")


if __name__ == "__main__":
    main(sys.argv[1:])
