# Butterfly SNM tests

import math
import os
import subprocess
import sys

import numpy as np
import pytest

from measure import snm

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
VDD = 1.4


def inverter(x, trip, gain):
    return np.clip(VDD / 2 - gain * (x - trip), 0, VDD)


def butterfly(trip_q, trip_qb, gain, points=1401):
    """Q sweep through the inverter that drives QB (trip_qb), and the QB sweep through the other."""
    x = np.linspace(0, VDD, points)
    return (x, inverter(x, trip_qb, gain)), (x, inverter(x, trip_q, gain))


def square(trip_q, trip_qb, gain):
    """Closed-form lobes of two clipped linear inverters of equal gain.

    Each lobe is bounded by two rail margins a and b (trip point less half the
    transition width, or its complement), and its square has the side
    (max(a, b) + gain * min(a, b)) / (1 + gain).
    """
    half = VDD / (2 * gain)

    def side(a, b):
        return (max(a, b) + gain * min(a, b)) / (1 + gain)

    return (side(trip_qb - half, VDD - trip_q - half),
            side(VDD - trip_qb - half, trip_q - half))


def run_post(folder):
    print(f"running measure.snm on {os.path.basename(folder)}")
    env = dict(os.environ, SIGNOFF_DIR=folder)
    return subprocess.run([sys.executable, "-m", "measure.snm"], cwd=ROOT, env=env,
                          capture_output=True, text=True)


def test_symmetric_known_answer():
    gain = 10
    expected = VDD * (gain - 1) / (2 * gain)
    result = snm.hold_snm(*butterfly(0.7, 0.7, gain))
    print(f"symmetric butterfly: {result * 1e3:.2f} mV, expected {expected * 1e3:.2f} mV")
    assert result == pytest.approx(expected, abs=1e-3)


def test_factor_of_two():
    # a square side taken as the full diagonal, or as half of it, misses by sqrt(2)
    gain = 10
    expected = VDD * (gain - 1) / (2 * gain)
    result = snm.hold_snm(*butterfly(0.7, 0.7, gain))
    assert abs(result - expected * math.sqrt(2)) > 0.2
    assert abs(result - expected / math.sqrt(2)) > 0.1
    ideal = snm.hold_snm(*butterfly(0.7, 0.7, 1e4))
    assert ideal == pytest.approx(VDD / 2, abs=2e-3)


@pytest.mark.parametrize("trip_q, trip_qb", [(0.6, 0.75), (0.75, 0.6), (0.5, 0.9), (0.9, 0.5)])
def test_asymmetric_lobes_pick_smaller(trip_q, trip_qb):
    gain = 8
    first, second = snm.lobe_margins(*butterfly(trip_q, trip_qb, gain))
    expected_first, expected_second = square(trip_q, trip_qb, gain)
    print(f"trips {trip_q} V and {trip_qb} V: lobes {first * 1e3:.1f} mV and {second * 1e3:.1f} mV")
    assert first == pytest.approx(expected_first, abs=1e-3)
    assert second == pytest.approx(expected_second, abs=1e-3)
    assert abs(first - second) > 0.1
    assert snm.hold_snm(*butterfly(trip_q, trip_qb, gain)) == pytest.approx(
        min(expected_first, expected_second), abs=1e-3)


def test_swapped_curves_keep_the_margin():
    q_sweep, qb_sweep = butterfly(0.6, 0.75, 8)
    forward = snm.lobe_margins(q_sweep, qb_sweep)
    reverse = snm.lobe_margins(qb_sweep, q_sweep)
    assert forward[0] == pytest.approx(reverse[1], abs=1e-6)
    assert forward[1] == pytest.approx(reverse[0], abs=1e-6)


def test_monostable_cell_has_no_margin():
    # Q never falls below 0.9 V, so the state with Q low is lost
    x = np.linspace(0, VDD, 1401)
    q_sweep = (x, inverter(x, 0.7, 10))
    qb_sweep = (x, np.maximum(inverter(x, 0.7, 10), 0.9))
    first, second = snm.lobe_margins(q_sweep, qb_sweep)
    print(f"monostable butterfly: lobes {first * 1e3:.1f} mV and {second * 1e3:.1f} mV")
    assert min(first, second) < 1e-3
    assert max(first, second) > 0.5
    assert snm.hold_snm(q_sweep, qb_sweep) < 1e-3


def test_post_prints_figure():
    result = run_post(os.path.join(CASES, "snm_pwl"))
    print(result.stdout)
    assert result.returncode == 0
    lines = [line for line in result.stdout.splitlines() if line.startswith("hold_snm_mv = ")]
    assert len(lines) == 1
    expected = min(square(0.6, 0.75, 8))
    assert float(lines[0].split("=")[1]) == pytest.approx(expected * 1e3, abs=2.0)


@pytest.mark.parametrize("case", ["snm_missing", "snm_garbled", "snm_truncated", "snm_absent"])
def test_post_fails_on_bad_input(case):
    result = run_post(os.path.join(CASES, case))
    print(result.stderr)
    assert result.returncode != 0
    assert "hold_snm_mv" not in result.stdout


def test_post_fails_without_folder():
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, "-m", "measure.snm"], cwd=ROOT, env=env,
                            capture_output=True, text=True)
    assert result.returncode != 0


@pytest.mark.parametrize("text", ["", " v-sweep v(xdut.q) v(xdut.qb)\n",
                                  " 0 0 1.4\n" * 20,
                                  " v-sweep v(xdut.q) v(xdut.qb)\n" + " 0 0 1.4\n" * 20])
def test_read_curve_rejects(text, tmp_path):
    path = tmp_path / "snm_q_sweep.txt"
    path.write_text(text)
    with pytest.raises(snm.CurveError):
        snm.read_curve(str(path))
