"""Read bitline margin of the slack bench's word 15 read"""

import os
import sys

import numpy as np

from measure.access import crossings

COLUMNS = ("a", "b")


class MeasureError(Exception):
    pass


def numbers(path):
    """All numbers of a wrdata file as rows."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path} is missing")
    try:
        return np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasureError(f"{path} is not numeric: {error}") from None


def load(path, columns):
    """Read a wrdata file of (scale, value) pairs into one scale and the value columns."""
    data = numbers(path)
    if data.shape[0] < 2 or data.shape[1] != 2 * columns:
        raise MeasureError(f"{path} holds {data.shape}, expected {2 * columns} columns")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path} holds a value that is not finite")
    scale = data[:, 0]
    if np.any(np.diff(scale) < 0):
        raise MeasureError(f"{path} has a scale that runs backwards")
    return scale, [data[:, 2 * index + 1] for index in range(columns)]


def value_at(time, signal, when):
    if when < time[0] or when > time[-1]:
        raise MeasureError(f"time {when:.4g} s lies outside the waveform")
    return float(np.interp(when, time, signal))


def sampled_trip(time, ramp, sae, q, vdd):
    """Bitline level at which a column's latch turns from reading 1 to reading 0.

    The bitline ramps down while SAE clocks the latch. Q is read halfway between rises of SAE,
    and the trip point lies halfway between the ramp's levels at the last rise read as 1 and
    the first read as 0. The first rise is left out, because the latch still settles from the
    operating point then."""
    half = vdd / 2
    rises = crossings(time, sae, half, rising=True)[1:]
    if len(rises) < 3:
        raise MeasureError(f"SAE rose {len(rises)} times on the trip ramp")
    reads = np.array([value_at(time, q, when) > half for when in (rises[:-1] + rises[1:]) / 2])
    turns = np.nonzero(reads[1:] != reads[:-1])[0]
    if len(turns) != 1 or not reads[0] or reads[-1]:
        raise MeasureError(f"the latch turned {len(turns)} times on the trip ramp, not once from 1 to 0")
    index = turns[0]
    return (value_at(time, ramp, rises[index]) + value_at(time, ramp, rises[index + 1])) / 2


def trip_points(path, vdd):
    time, (ramp, sae, q_a, q_b) = load(path, 4)
    return {"a": sampled_trip(time, ramp, sae, q_a, vdd), "b": sampled_trip(time, ramp, sae, q_b, vdd)}


def load_marks(path):
    """Held code, supply, RDEN and SAE times of the word 15 read, misreads.

    wrdata writes the vector beside the first points of the plot's scale and pads it to the
    scale's length, so only the first five rows are the marks."""
    data = numbers(path)
    if data.shape[0] < 5 or data.shape[1] != 2 or not np.all(np.isfinite(data[:5])):
        raise MeasureError(f"{path} does not hold the marks vector")
    marks = data[:5, 1]
    code, vdd, start, fire, misreads = marks
    if not 0 < vdd < 5:
        raise MeasureError(f"{path} gives a supply of {vdd:g} V")
    if not start < fire < start + 20e-9:
        raise MeasureError(f"{path} puts SAE {fire - start:.3g} s after RDEN")
    return {"code": int(round(code)), "vdd": float(vdd), "start": float(start),
            "fire": float(fire), "misreads": int(round(misreads))}


def word_read(time, bitlines, sae, trips, marks):
    """Margin and trip-to-SAE time of each column in the word 15 read."""
    vdd = marks["vdd"]
    start = marks["start"]
    fires = crossings(time, sae, vdd / 2, rising=True)
    fires = fires[(fires > start) & (fires < start + 20e-9)]
    if len(fires) < 1 or abs(fires[0] - marks["fire"]) > 5e-12:
        raise MeasureError("SAE in the waveform does not match the deck's word 15 read")
    fire = fires[0]
    figures = {}
    for tag, bitline in zip(COLUMNS, bitlines):
        figures[f"margin_{tag}_mv"] = 1e3 * (trips[tag] - value_at(time, bitline, fire))
        falls = crossings(time, bitline, trips[tag], rising=False)
        falls = falls[(falls > start) & (falls < fire)]
        if len(falls) != 1:
            raise MeasureError(f"column {tag} crossed its trip point {len(falls)} times before SAE")
        figures[f"trip_to_sae_{tag}_ps"] = 1e12 * (fire - falls[0])
    return figures


def measure(folder, kind):
    """Figures of a margin or drift run in folder."""
    print(f"reading the {kind} run in {folder}")
    marks = load_marks(os.path.join(folder, f"{kind}_marks.txt"))
    trips = trip_points(os.path.join(folder, f"{kind}_trip.txt"), marks["vdd"])
    time, (rbl_a, rbl_b, sae, _) = load(os.path.join(folder, f"{kind}_run.txt"), 4)
    figures = word_read(time, [rbl_a, rbl_b], sae, trips, marks)
    worst_margin = min(figures["margin_a_mv"], figures["margin_b_mv"])
    worst_time = min(figures["trip_to_sae_a_ps"], figures["trip_to_sae_b_ps"])
    figures["trip_a_mv"] = 1e3 * trips["a"]
    figures["trip_b_mv"] = 1e3 * trips["b"]
    if kind == "drift":
        figures["drift_errors"] = marks["misreads"]
        figures["drift_margin_mv"] = worst_margin
        figures["drift_trip_to_sae_ps"] = worst_time
    else:
        figures["rbl_margin_mv"] = worst_margin
        figures["trip_to_sae_ps"] = worst_time
    return figures


def main():
    kind = "drift" if sys.argv[1:] == ["drift"] else "margin"
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        figures = measure(folder, kind)
    except MeasureError as error:
        print(f"{kind}: {error}", file=sys.stderr)
        return 1
    for figure, value in figures.items():
        print(f"{figure} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
