"""Read bitline margin measurement"""

import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

from waves import pulses, write_pairs

from measure import margin

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")

VDD = 1.4
TRIP_A = 0.68
TRIP_B = 0.72
RAMP_TIME = 40e-9
SAE_PERIOD = 2e-9
START = 20e-9          # RDEN of the word 15 read
FIRE = 1.7e-9          # SAE after RDEN
FALL_A = 0.7e-9        # each bitline starts to fall this long after RDEN
FALL_B = 0.9e-9
SLOPE = 2e9            # V/s, 2 mV/ps


def ramp_level(time):
    return VDD * (0.75 - 0.4 * time / RAMP_TIME)


def build(folder, trip_a=TRIP_A, trip_b=TRIP_B, fall_a=FALL_A, fall_b=FALL_B, kind="margin"):
    """Write the three files of a margin run with known answers."""
    os.makedirs(folder, exist_ok=True)

    # each latch reads 0 from the first SAE rise at which the ramp is below its trip point
    time = np.union1d(np.arange(0, RAMP_TIME, 20e-12), [RAMP_TIME])
    rises = np.arange(SAE_PERIOD / 2, RAMP_TIME, SAE_PERIOD)
    sae = pulses(time, rises, SAE_PERIOD / 2, VDD)
    ramp = ramp_level(time)
    outputs = []
    for trip in (trip_a, trip_b):
        q = np.zeros_like(time)
        for rise in rises:
            q[time > rise + 50e-12] = VDD if ramp_level(rise) > trip else 0.0
        outputs.append(q)
    write_pairs(os.path.join(folder, f"{kind}_trip.txt"), time, [ramp, sae] + outputs)

    # word 15 read: both bitlines fall linearly, SAE fires FIRE after RDEN
    time = np.union1d(np.arange(0, START + 20e-9, 100e-12), np.arange(START, START + 4e-9, 2e-12))
    rden = pulses(time, [START], 8e-9, VDD)
    sae = pulses(time, [START + FIRE], 1e-9, VDD)
    bitlines = [np.clip(VDD - SLOPE * np.clip(time - START - fall, 0, None), 0, VDD)
                for fall in (fall_a, fall_b)]
    write_pairs(os.path.join(folder, f"{kind}_run.txt"), time, bitlines + [sae, rden])
    fire = START + FIRE + 10e-12
    marks = [6, VDD, START + 10e-12, fire, 0]
    np.savetxt(os.path.join(folder, f"{kind}_marks.txt"),
               [[index * 1e-9, value] for index, value in enumerate(marks)], fmt="%.9e")


def expected(trip, fall):
    """Margin at SAE and time from the trip crossing to SAE for one column."""
    fire = FIRE + 10e-12
    at_sae = max(VDD - SLOPE * (fire - fall), 0.0)
    crossing = fall + (VDD - trip) / SLOPE
    return 1e3 * (trip - at_sae), 1e12 * (fire - crossing)


def test_committed_case():
    print("known trip points and bitline falls in tests/cases/margin_good")
    figures = margin.measure(os.path.join(CASES, "margin_good"), "margin")
    step = 1e3 * VDD * 0.4 * SAE_PERIOD / RAMP_TIME
    assert figures["trip_a_mv"] == pytest.approx(1e3 * TRIP_A, abs=step)
    assert figures["trip_b_mv"] == pytest.approx(1e3 * TRIP_B, abs=step)
    margin_a, time_a = expected(figures["trip_a_mv"] / 1e3, FALL_A)
    margin_b, time_b = expected(figures["trip_b_mv"] / 1e3, FALL_B)
    assert figures["margin_a_mv"] == pytest.approx(margin_a, abs=1.0)
    assert figures["trip_to_sae_b_ps"] == pytest.approx(time_b, abs=2.0)
    assert figures["rbl_margin_mv"] == pytest.approx(min(margin_a, margin_b), abs=1.0)
    assert figures["trip_to_sae_ps"] == pytest.approx(min(time_a, time_b), abs=2.0)


@pytest.mark.parametrize("order", ["a slower", "b slower"])
def test_worst_column(tmp_path, order):
    print(f"the worst of both columns, {order}")
    falls = (1.0e-9, 0.8e-9) if order == "a slower" else (0.8e-9, 1.0e-9)
    build(str(tmp_path), trip_a=0.7, trip_b=0.7, fall_a=falls[0], fall_b=falls[1])
    figures = margin.measure(str(tmp_path), "margin")
    trip = figures["trip_a_mv"] / 1e3
    slow_margin, slow_time = expected(trip, 1.0e-9)
    assert figures["trip_to_sae_ps"] == pytest.approx(slow_time, abs=2.0)
    # the slower column's 200 ps later fall costs 200 ps of time at SAE
    fast_time = expected(trip, 0.8e-9)[1]
    assert fast_time - figures["trip_to_sae_ps"] == pytest.approx(200, abs=3)
    assert figures["rbl_margin_mv"] == pytest.approx(slow_margin, abs=1.0)


def test_trip_scale_and_sign():
    print("a trip point twice as high is read twice as high")
    time = np.linspace(0, 400e-9, 80001)
    rises = np.arange(SAE_PERIOD / 2, 400e-9, SAE_PERIOD)
    sae = pulses(time, rises, SAE_PERIOD / 2, VDD)
    ramp = np.linspace(VDD, 0, len(time))
    for trip in (0.4, 0.8):
        q = np.where(ramp > trip, VDD, 0.0)
        assert margin.sampled_trip(time, ramp, sae, q, VDD) == pytest.approx(trip, abs=0.01)


def test_latch_turning_back(tmp_path):
    print("a latch that reads 0 and then 1 again on the ramp must fail")
    build(str(tmp_path))
    path = os.path.join(tmp_path, "margin_trip.txt")
    data = np.loadtxt(path)
    data[data[:, 0] > 35e-9, 5] = VDD
    np.savetxt(path, data)
    with pytest.raises(margin.MeasureError):
        margin.measure(str(tmp_path), "margin")


def test_marks_disagree(tmp_path):
    print("SAE in the marks that the waveform does not hold must fail")
    build(str(tmp_path))
    path = os.path.join(tmp_path, "margin_marks.txt")
    data = np.loadtxt(path)
    data[3, 1] += 100e-12
    np.savetxt(path, data)
    with pytest.raises(margin.MeasureError):
        margin.measure(str(tmp_path), "margin")


def test_drift_names(tmp_path):
    print("the drift run prints its errors and margin under its own names")
    build(str(tmp_path), kind="drift")
    figures = margin.measure(str(tmp_path), "drift")
    assert figures["drift_errors"] == 0
    assert figures["drift_margin_mv"] == pytest.approx(
        min(figures["margin_a_mv"], figures["margin_b_mv"]), abs=1e-9)
    assert "rbl_margin_mv" not in figures


@pytest.mark.parametrize("name", ["margin_trip.txt", "margin_run.txt", "margin_marks.txt"])
def test_missing_file(tmp_path, name):
    print(f"missing {name}")
    shutil.copytree(os.path.join(CASES, "margin_good"), tmp_path, dirs_exist_ok=True)
    os.remove(os.path.join(tmp_path, name))
    with pytest.raises(margin.MeasureError):
        margin.measure(str(tmp_path), "margin")


def test_garbled_case():
    print("garbled file in tests/cases/margin_garbled")
    with pytest.raises(margin.MeasureError):
        margin.measure(os.path.join(CASES, "margin_garbled"), "margin")


def test_truncated_columns(tmp_path):
    print("a run file with a column missing")
    build(str(tmp_path))
    path = os.path.join(tmp_path, "margin_run.txt")
    data = np.loadtxt(path)
    np.savetxt(path, data[:, :6])
    with pytest.raises(margin.MeasureError):
        margin.measure(str(tmp_path), "margin")


def test_post_exit_status():
    print("the post script exits non-zero on a garbled run and prints figures on a good one")
    env = dict(os.environ, SIGNOFF_DIR=os.path.join(CASES, "margin_garbled"))
    bad = subprocess.run([sys.executable, "-m", "measure.margin"], cwd=ROOT, env=env,
                         capture_output=True, text=True)
    assert bad.returncode != 0
    env["SIGNOFF_DIR"] = os.path.join(CASES, "margin_good")
    good = subprocess.run([sys.executable, "-m", "measure.margin"], cwd=ROOT, env=env,
                          capture_output=True, text=True)
    assert good.returncode == 0
    assert "rbl_margin_mv = " in good.stdout


if __name__ == "__main__":
    print("writing tests/cases/margin_good and tests/cases/margin_garbled")
    for folder in ("margin_good", "margin_garbled"):
        shutil.rmtree(os.path.join(CASES, folder), ignore_errors=True)
    build(os.path.join(CASES, "margin_good"))
    garbled = os.path.join(CASES, "margin_garbled")
    shutil.copytree(os.path.join(CASES, "margin_good"), garbled)
    with open(os.path.join(garbled, "margin_run.txt"), "w") as handle:
        handle.write("0.0 1.4 0.0 1.4 0.0 nan 0.0 1.4\n1e-9 x 1e-9 1.4\n")

    # mark every case file as typed out here
    for folder in ("margin_good", "margin_garbled"):
        for name in ("margin_marks.txt", "margin_run.txt", "margin_trip.txt"):
            path = os.path.join(CASES, folder, name)
            with open(path) as handle:
                text = handle.read()
            with open(path, "w") as handle:
                handle.write("# Typed out by tests/test_margin.py: edit the script, not this file.\n" + text)
