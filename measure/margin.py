"""Read bitline margin at the calibrated sense delay"""

import os
import sys

import numpy as np

CODES = 16
READS_PER_CODE = 2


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


def crossings(time, signal, level, rising):
    """Every time the signal crosses level in one direction, linearly interpolated."""
    above = signal >= level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    first, second = signal[index], signal[index + 1]
    fraction = (level - first) / (second - first)
    return time[index] + fraction * (time[index + 1] - time[index])


def value_at(time, signal, when):
    if when < time[0] or when > time[-1]:
        raise MeasureError(f"time {when:.4g} s lies outside the waveform")
    return float(np.interp(when, time, signal))


def trip_point(vin, vout):
    """Input at which the inverter's output equals its input (the switching threshold)."""
    difference = vout - vin
    index = np.nonzero((difference[:-1] > 0) & (difference[1:] <= 0))[0]
    if len(index) != 1:
        raise MeasureError(f"the transfer curve crosses its input {len(index)} times, not once")
    i = index[0]
    fraction = difference[i] / (difference[i] - difference[i + 1])
    return float(vin[i] + fraction * (vin[i + 1] - vin[i]))


def trip_points(path):
    """Trip points of both sense inverters from a slow ramp forced on both bitlines."""
    _, (trip_in, out_keep, out_read) = load(path, 3)
    return trip_point(trip_in, out_keep), trip_point(trip_in, out_read)


def calibrate(reads, threshold):
    """Apply the calibration rule to the replica reads, two for each code in order.

    The sweep may end at the first passing code. Returns the pass code (-1 when none
    passes) and the calibrated code."""
    reads = np.asarray(reads, dtype=float)
    if reads.ndim != 1 or len(reads) % READS_PER_CODE or not 0 < len(reads) <= CODES * READS_PER_CODE:
        raise MeasureError(f"{reads.shape} replica reads do not make whole codes")
    for code in range(len(reads) // READS_PER_CODE):
        pair = reads[READS_PER_CODE * code:READS_PER_CODE * (code + 1)]
        if np.all(pair < threshold):
            if len(reads) != READS_PER_CODE * (code + 1):
                raise MeasureError(f"the sweep went on past the pass code {code}")
            return code, min(code + 1, CODES - 1)
    if len(reads) != CODES * READS_PER_CODE:
        raise MeasureError(f"the sweep ended after {len(reads)} reads with no pass")
    return -1, CODES - 1


def sweep(time, q, sae, rden, vdd, measured=2):
    """Per replica read: Q after the read and the delay from RDEN to SAE (None when SAE never fires).

    The last reads of the run are the measured word reads, not part of the sweep."""
    half = vdd / 2
    starts = crossings(time, rden, half, rising=True)
    ends = crossings(time, rden, half, rising=False)
    if len(ends) != len(starts):
        raise MeasureError("the run ends inside a read")
    if len(starts) <= measured:
        raise MeasureError(f"the run holds {len(starts)} reads, too few for a sweep")
    fires = crossings(time, sae, half, rising=True)
    reads, delays = [], []
    for index, start in enumerate(starts[:-measured]):
        stop = starts[index + 1] if index + 1 < len(starts) else time[-1]
        reads.append(value_at(time, q, stop))
        inside = fires[(fires > start) & (fires < ends[index])]
        if len(inside) > 1:
            raise MeasureError(f"SAE fires {len(inside)} times in read {index}")
        delays.append(float(inside[0] - start) if len(inside) else None)
    return np.array(reads), delays


def code_delay(delays, code):
    """Mean RDEN to SAE delay of one code over its reads."""
    values = delays[READS_PER_CODE * code:READS_PER_CODE * (code + 1)]
    if any(value is None for value in values):
        raise MeasureError(f"SAE did not fire at code {code}")
    return float(np.mean(values))


def last_read(time, rden, sae, vdd):
    """Start and end of the last RDEN pulse and the one rise of SAE inside it."""
    half = vdd / 2
    starts = crossings(time, rden, half, rising=True)
    ends = crossings(time, rden, half, rising=False)
    if len(starts) < 1 or len(ends) < len(starts):
        raise MeasureError("the measured read has no complete RDEN pulse")
    start, stop = starts[-1], ends[-1]
    fires = crossings(time, sae, half, rising=True)
    fires = fires[(fires > start) & (fires < stop)]
    if len(fires) != 1:
        raise MeasureError(f"SAE fires {len(fires)} times in the measured read")
    return start, stop, fires[0]


def margin(read_time, rbl_keep, rbl_read, sae, rden, trip_keep, trip_read, below, vdd):
    """Figures of the word read: the last RDEN pulse in the waveform is the measured read.

    below is the RDEN to SAE delay of the code under the calibrated one."""
    start, stop, fire = last_read(read_time, rden, sae, vdd)
    step = fire - start - below
    if step <= 0:
        raise MeasureError(f"the calibrated code fires {1e12 * step:.0f} ps after the code below it")
    at_sae = value_at(read_time, rbl_read, fire)
    before = value_at(read_time, rbl_read, fire - step)
    falls = crossings(read_time, rbl_read, trip_read, rising=False)
    falls = falls[(falls > start) & (falls < stop)]
    window = (read_time >= start) & (read_time <= stop)
    figures = {
        "rbl_margin_mv": 1e3 * (trip_read - at_sae),
        "guard_mv": 1e3 * (before - at_sae),
        "step_ps": 1e12 * step,
        "keeper_mv": 1e3 * (float(np.min(rbl_keep[window])) - trip_keep),
        "sae_ps": 1e12 * (fire - start),
    }
    if len(falls):
        # the drop that one step gives where the bitline crosses the trip point
        figures["trip_ps"] = 1e12 * (falls[0] - start)
        figures["trip_to_sae_ps"] = 1e12 * (fire - falls[0])
        figures["step_mv"] = 1e3 * (value_at(read_time, rbl_read, falls[0] - step) - trip_read)
    return figures


def run(folder):
    print(f"reading the margin run in {folder}")
    trip_keep, trip_read = trip_points(os.path.join(folder, "margin_trip.txt"))

    used, vdd = load_code(os.path.join(folder, "margin_code.txt"))
    time, (q, sae, rden, rbl_keep, rbl_read) = load(os.path.join(folder, "margin_run.txt"), 5)
    reads, delays = sweep(time, q, sae, rden, vdd)
    passed, code = calibrate(reads, vdd / 2)

    if int(round(used)) != code:
        raise MeasureError(f"the deck read with code {used:g}, the rule gives {code}")
    below = code_delay(delays, code - 1)

    # The guard step is the read's own SAE delay less the sweep's delay one code below.
    figures = margin(time, rbl_keep, rbl_read, sae, rden, trip_keep, trip_read, below, vdd)

    # column A turns from 0 (word 0) to 1 (word 15), which times the latch and output driver
    start = crossings(time, rden, vdd / 2, rising=True)[-1]
    fire = start + 1e-12 * figures["sae_ps"]
    rises = crossings(time, q, vdd / 2, rising=True)
    rises = rises[rises > fire]
    if len(rises):
        figures["sae_to_q_ps"] = 1e12 * (rises[0] - fire)
    figures["code"] = code
    figures["pass_code"] = passed
    figures["trip_mv"] = 1e3 * trip_read
    return figures


def load_code(path):
    """The code and the supply that the deck used.

    wrdata repeats each scalar along the plot's scale, so every row must agree."""
    data = numbers(path)
    if data.shape[1] != 4 or not np.all(np.isfinite(data)) or np.ptp(data[:, 1]) or np.ptp(data[:, 3]):
        raise MeasureError(f"{path} does not hold one code and one supply")
    code, vdd = float(data[0, 1]), float(data[0, 3])
    if not 0 < vdd < 5:
        raise MeasureError(f"{path} gives a supply of {vdd:g} V")
    return code, vdd


def drift(folder):
    """Word 15 read at the other end of the temperature range with the code held from the first."""
    print(f"reading the drift run in {folder}")
    used, vdd = load_code(os.path.join(folder, "drift_code.txt"))
    time, (qa, qb, sae, rden, rbl_read) = load(os.path.join(folder, "drift_run.txt"), 5)
    _, trip_read = trip_points(os.path.join(folder, "drift_trip.txt"))

    # the last RDEN pulse reads word 15, which holds 1 in column A and 0 in column B
    half = vdd / 2
    start, _, fire = last_read(time, rden, sae, vdd)
    settled = time[-1]
    errors = int(value_at(time, qa, settled) < half) + int(value_at(time, qb, settled) > half)
    return {
        "drift_errors": errors,
        "drift_margin_mv": 1e3 * (trip_read - value_at(time, rbl_read, fire)),
        "drift_code": int(round(used)),
        "drift_sae_ps": 1e12 * (fire - start),
    }


def fixed(folder):
    """Word 15 read at a code forced by the deck, with no calibration sweep."""
    print(f"reading the forced-code run in {folder}")
    used, vdd = load_code(os.path.join(folder, "margin_fixed_code.txt"))
    time, (qa, qb, sae, rden, rbl_keep, rbl_read) = load(os.path.join(folder, "margin_fixed_run.txt"), 6)
    trip_keep, trip_read = trip_points(os.path.join(folder, "margin_fixed_trip.txt"))

    # the last RDEN pulse reads word 15, which holds 1 in column A and 0 in column B
    half = vdd / 2
    start, stop, fire = last_read(time, rden, sae, vdd)
    settled = time[-1]
    window = (time >= start) & (time <= stop)
    figures = {
        "rbl_margin_mv": 1e3 * (trip_read - value_at(time, rbl_read, fire)),
        "keeper_mv": 1e3 * (float(np.min(rbl_keep[window])) - trip_keep),
        "read_errors": int(value_at(time, qa, settled) < half) + int(value_at(time, qb, settled) > half),
        "sae_ps": 1e12 * (fire - start),
        "code": int(round(used)),
    }
    falls = crossings(time, rbl_read, trip_read, rising=False)
    falls = falls[(falls > start) & (falls < stop)]
    if len(falls):
        figures["trip_ps"] = 1e12 * (falls[0] - start)
    return figures


def report(name, measure):
    """Print the figures of the run in $SIGNOFF_DIR, one "name = value" a line."""
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        figures = measure(folder)
    except MeasureError as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    for figure, value in figures.items():
        print(f"{figure} = {value:.6g}")
    return 0


def main():
    if sys.argv[1:] == ["drift"]:
        return report("drift", drift)
    if sys.argv[1:] == ["fixed"]:
        return report("fixed", fixed)
    return report("margin", run)


if __name__ == "__main__":
    sys.exit(main())
