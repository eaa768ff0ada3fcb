"""Margin of every word on the macro's control path"""

import os
import sys

import numpy as np

from measure.margin import (CODES, MeasureError, calibrate, crossings, load, load_code, report,
                            trip_points, value_at)

READ_ORDER = [0, 15, 1, 14, 2, 13, 3, 12, 4, 11, 5, 10, 6, 9, 7, 8]
READS_PER_CODE = 2

# The cycle at the handover edge reads the replica row once more, with the held code.
HANDOVER_READS = 1


def reads(time, rden, sae, vdd):
    """Every read in the run as (RDEN rise, RDEN fall, SAE rise or None, start of the next read)."""
    half = vdd / 2
    starts = crossings(time, rden, half, rising=True)
    ends = crossings(time, rden, half, rising=False)
    if len(ends) != len(starts) or np.any(ends <= starts):
        raise MeasureError("the run ends inside a read")
    fires = crossings(time, sae, half, rising=True)
    result = []
    for index, (start, end) in enumerate(zip(starts, ends)):
        stop = starts[index + 1] if index + 1 < len(starts) else time[-1]
        inside = fires[(fires > start) & (fires < end)]
        if len(inside) > 1:
            raise MeasureError(f"SAE fires {len(inside)} times in read {index}")
        fire = float(inside[0]) if len(inside) else None
        result.append((float(start), float(end), fire, float(stop)))
    return result


def word_read(time, rbl, trip, read):
    """Margin in volts at SAE and the time from the trip crossing to SAE, for one read."""
    start, _, fire, stop = read
    if fire is None:
        raise MeasureError(f"SAE did not fire in the read at {1e9 * start:.2f} ns")
    falls = crossings(time, rbl, trip, rising=False)
    falls = falls[(falls > start) & (falls < stop)]
    if not len(falls):
        raise MeasureError(f"the read bitline never reaches its trip point in the read at "
                           f"{1e9 * start:.2f} ns")
    return trip - value_at(time, rbl, fire), fire - falls[0]


def run(folder):
    print(f"reading the margin_path run in {folder}")
    trip_keep, trip_read = trip_points(os.path.join(folder, "margin_path_trip.txt"))
    used, vdd = load_code(os.path.join(folder, "margin_path_code.txt"))
    time, (qa, qb, sae, rden, rbl_keep, rbl_read) = load(
        os.path.join(folder, "margin_path_run.txt"), 6)
    half = vdd / 2

    # split the run into the sweep, the handover read and the word reads
    read_list = reads(time, rden, sae, vdd)
    sweep = read_list[:len(read_list) - len(READ_ORDER) - HANDOVER_READS]
    words = read_list[len(read_list) - len(READ_ORDER):]
    if not sweep or len(sweep) > CODES * READS_PER_CODE:
        raise MeasureError(f"the run holds {len(read_list)} reads, which make no sweep")

    # apply the rule: A reads 1 and B reads 0 in the checkerboard
    wrong = [0.0 if value_at(time, qa, stop) > half > value_at(time, qb, stop) else 1.0
             for _, _, _, stop in sweep]
    passed, code = calibrate(wrong, 0.5)
    if int(round(used)) != code:
        raise MeasureError(f"the deck held code {used:g}, the rule gives {code}")
    delays = [None if fire is None else fire - start for start, _, fire, _ in sweep]
    below = delays[READS_PER_CODE * (code - 1):READS_PER_CODE * code]
    if len(below) != READS_PER_CODE or any(value is None for value in below):
        raise MeasureError(f"SAE did not fire at code {code - 1}")
    below = float(np.mean(below))

    # B holds 0 in every word, so its bitline discharges in every read
    worst, errors, leads, keeper = None, 0, [], None
    for word, read in zip(READ_ORDER, words):
        margin, lead = word_read(time, rbl_read, trip_read, read)
        leads.append(lead)
        stop = read[3]
        errors += int(value_at(time, qa, stop) < half) + int(value_at(time, qb, stop) > half)
        window = (time >= read[0]) & (time <= read[1])
        low = float(np.min(rbl_keep[window])) - trip_keep
        keeper = low if keeper is None else min(keeper, low)
        if worst is None or margin < worst[0]:
            worst = (margin, lead, word, read)
    margin, lead, word, (start, _, fire, _) = worst

    # The guard step is the read's own SAE delay less the sweep's delay one code below.
    step = fire - start - below
    if step <= 0:
        raise MeasureError(f"the held code fires {1e12 * step:.0f} ps after the code below it")
    return {
        "rbl_margin_mv": 1e3 * margin,
        "trip_to_sae_ps": 1e12 * lead,
        "min_trip_to_sae_ps": 1e12 * min(leads),
        "worst_word": word,
        "code": code,
        "pass_code": passed,
        "read_errors": errors,
        "keeper_mv": 1e3 * keeper,
        "step_ps": 1e12 * step,
        "guard_mv": 1e3 * (value_at(time, rbl_read, fire - step) - value_at(time, rbl_read, fire)),
        "sae_ps": 1e12 * (fire - start),
        "trip_mv": 1e3 * trip_read,
    }


def main():
    return report("margin_path", run)


if __name__ == "__main__":
    sys.exit(main())
