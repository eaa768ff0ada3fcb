# Hold static noise margin

import math
import os
import sys

import numpy as np

Q_SWEEP = "snm_q_sweep.txt"
QB_SWEEP = "snm_qb_sweep.txt"


class CurveError(ValueError):
    pass


def read_curve(path):
    """Return (forced, response) node voltages of one sweep written by wrdata."""
    if not os.path.isfile(path):
        raise CurveError(f"{path}: missing")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if len(lines) < 11:
        raise CurveError(f"{path}: {len(lines)} lines, too few for a transfer curve")
    header, rows = lines[0], lines[1:]
    if len(header) != 3 or any(_is_number(word) for word in header):
        raise CurveError(f"{path}: expected a header of three vector names, got {' '.join(header)}")
    try:
        table = np.array([[float(word) for word in row] for row in rows])
    except ValueError as error:
        raise CurveError(f"{path}: {error}") from None
    if table.ndim != 2 or table.shape[1] != 3:
        raise CurveError(f"{path}: every row must hold three numbers")
    if not np.all(np.isfinite(table)):
        raise CurveError(f"{path}: holds a value that is not finite")
    forced, response = table[:, 1], table[:, 2]
    if np.any(np.diff(forced) <= 0):
        raise CurveError(f"{path}: the forced node does not rise monotonically")
    return forced, response


def _is_number(word):
    try:
        float(word)
    except ValueError:
        return False
    return True


def _rotated(x, y):
    """Points in the (Q, QB) plane, turned by 45 degrees and sorted along u."""
    u = (x - y) / math.sqrt(2)
    v = (x + y) / math.sqrt(2)
    order = np.argsort(u)
    u, v = u[order], v[order]
    if np.any(np.diff(u) <= 0):
        raise CurveError("a transfer curve is not monotonic along the rotated axis")
    return u, v


def lobe_margins(q_sweep, qb_sweep):
    """Side in volts of the largest square in each lobe of the butterfly.

    q_sweep holds (Q, QB) with Q forced, qb_sweep holds (QB, Q) with QB forced.
    A side of zero or less means that lobe is missing and the cell has one stable state.
    """
    q_forced, qb_response = q_sweep
    qb_forced, q_response = qb_sweep
    u_first, v_first = _rotated(np.asarray(q_forced), np.asarray(qb_response))
    u_second, v_second = _rotated(np.asarray(q_response), np.asarray(qb_forced))

    # compare both curves on the u range they share
    low, high = max(u_first[0], u_second[0]), min(u_first[-1], u_second[-1])
    if high <= low:
        raise CurveError("the two transfer curves do not overlap")
    count = max(len(u_first), len(u_second)) * 4
    u = np.linspace(low, high, count)
    gap = np.interp(u, u_first, v_first) - np.interp(u, u_second, v_second)

    # the diagonal of the square lies along v
    return gap.max() / math.sqrt(2), -gap.min() / math.sqrt(2)


def hold_snm(q_sweep, qb_sweep):
    return min(lobe_margins(q_sweep, qb_sweep))


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("snm: no run folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        print(f"snm: reading the butterfly in {folder}")
        q_sweep = read_curve(os.path.join(folder, Q_SWEEP))
        qb_sweep = read_curve(os.path.join(folder, QB_SWEEP))
        first, second = lobe_margins(q_sweep, qb_sweep)
    except CurveError as error:
        print(f"snm: {error}", file=sys.stderr)
        return 1
    print(f"snm: lobes of {first * 1e3:.1f} mV and {second * 1e3:.1f} mV")
    print(f"hold_snm_mv = {min(first, second) * 1e3:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
