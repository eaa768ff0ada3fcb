"""Waveform pieces for the margin measurement tests"""

import numpy as np


def pulses(time, starts, width, vdd, rise=20e-12):
    """Logic pulses with linear edges."""
    wave = np.zeros_like(time)
    for start in starts:
        wave = np.maximum(wave, np.clip((time - start) / rise, 0, 1)
                          * np.clip((start + width + rise - time) / rise, 0, 1))
    return vdd * wave


def inverter(vin, trip, vdd, gain=20.0):
    return np.clip(trip - gain * (vin - trip), 0, vdd)


def write_pairs(path, scale, columns):
    data = np.column_stack([value for column in columns for value in (scale, column)])
    np.savetxt(path, data, fmt="%.7e")
