"""Read bitline margin measurement"""

import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

from waves import inverter, pulses, write_pairs

from measure import margin

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")

VDD = 1.8
TRIP_KEEP = 0.99
TRIP_READ = 0.95
PASS = 5
SLOPE = 4e9            # V/s, 4 mV/ps
FALL_START = 50e-12    # s after RDEN
KEEP_LOW = 1.70
HALF_RISE = 10e-12     # s from a pulse's start to its 50% point


def delay(code):
    return 100e-12 * 1.25 ** code








def build(folder, pass_code=PASS, dips=None):
    """Write the three files of a margin run with known answers."""
    os.makedirs(folder, exist_ok=True)

    # transfer curves of both sense inverters on a slow ramp
    vin = np.linspace(0, VDD, 721)
    ramp = vin / VDD * 30e-9
    write_pairs(os.path.join(folder, "margin_trip.txt"), ramp,
                [vin, inverter(vin, TRIP_KEEP, VDD), inverter(vin, TRIP_READ, VDD)])

    # replica sweep, two reads a code up to the pass code, then word 0 and word 15
    code = min(pass_code + 1, 15) if pass_code >= 0 else 15
    reads = 2 * (pass_code + 1) if pass_code >= 0 else 32
    starts = 10e-9 + 20e-9 * np.arange(reads + 2)
    fires = [start + delay(index // 2) for index, start in enumerate(starts[:reads])]
    fires += [starts[-2] + delay(code), starts[-1] + delay(code)]
    edges = np.concatenate([starts, starts + 8e-9, fires, np.add(fires, 200e-12)])
    word = starts[-1]
    time = np.union1d(np.arange(0, word + 19e-9, 250e-12),
                      np.concatenate([edges, edges + 2 * HALF_RISE,
                                      np.arange(word - 0.1e-9, word + 3.5e-9, 5e-12)]))
    rden = pulses(time, starts, 8e-9, VDD)
    sae = pulses(time, fires, 200e-12, VDD)
    q = np.full_like(time, VDD)
    for index, fire in enumerate(fires[:reads]):
        level = 0.0 if 0 <= pass_code <= index // 2 else VDD
        q[time > fire + 300e-12] = level
    rbl_read = np.clip(VDD - SLOPE * (time - word - FALL_START), 0, VDD)
    rbl_read[time < word] = VDD
    rbl_keep = np.full_like(time, VDD)
    for offset, low in dips or [(2e-9, KEEP_LOW), (5e-9, KEEP_LOW + 0.05)]:
        rbl_keep = np.minimum(rbl_keep, low + np.abs(time - word - offset) * 1e8)
    write_pairs(os.path.join(folder, "margin_run.txt"), time, [q, sae, rden, rbl_keep, rbl_read])
    np.savetxt(os.path.join(folder, "margin_code.txt"), [[0, code, 0, VDD], [1e-9, code, 1e-9, VDD]],
               fmt="%.6e")
    return code


def bitline(after_rden):
    return float(np.clip(VDD - SLOPE * (after_rden - FALL_START), 0, VDD))


def expected(code):
    at_sae = bitline(delay(code) + HALF_RISE)
    step = delay(code) - delay(code - 1)
    return {
        "rbl_margin_mv": 1e3 * (TRIP_READ - at_sae),
        "guard_mv": 1e3 * (bitline(delay(code - 1) + HALF_RISE) - at_sae),
        "step_ps": 1e12 * step,
        "keeper_mv": 1e3 * (KEEP_LOW - TRIP_KEEP),
        "code": code,
    }


def test_committed_case():
    print("known ramp and step in tests/cases/margin_good")
    figures = margin.run(os.path.join(CASES, "margin_good"))
    want = expected(PASS + 1)
    assert figures["code"] == want["code"]
    assert figures["pass_code"] == PASS
    assert figures["rbl_margin_mv"] == pytest.approx(want["rbl_margin_mv"], abs=1.0)
    assert figures["guard_mv"] == pytest.approx(want["guard_mv"], abs=1.0)
    assert figures["step_ps"] == pytest.approx(want["step_ps"], abs=0.5)
    assert figures["keeper_mv"] == pytest.approx(want["keeper_mv"], abs=1.0)
    assert figures["trip_mv"] == pytest.approx(1e3 * TRIP_READ, abs=0.5)


def test_sign_and_scale():
    print("margin is trip minus bitline, in mV, at the rising edge of SAE")
    figures = margin.run(os.path.join(CASES, "margin_good"))
    # the bitline at the falling edge of SAE would be 0.8 V lower
    at_fall = bitline(delay(PASS + 1) + 200e-12 + 3 * HALF_RISE)
    assert abs(figures["rbl_margin_mv"] - 1e3 * (TRIP_READ - at_fall)) > 400
    assert figures["rbl_margin_mv"] > 0
    assert figures["guard_mv"] > 0
    # a factor of 2 in either figure would be far outside this band
    assert 0.9 < figures["rbl_margin_mv"] / expected(PASS + 1)["rbl_margin_mv"] < 1.1
    assert 0.9 < figures["guard_mv"] / expected(PASS + 1)["guard_mv"] < 1.1


def test_trip_uses_own_column():
    print("each column has its own trip point")
    vin = np.linspace(0, VDD, 1801)
    assert margin.trip_point(vin, inverter(vin, 0.8, VDD)) == pytest.approx(0.8, abs=1e-3)
    assert margin.trip_point(vin, inverter(vin, 1.1, VDD)) == pytest.approx(1.1, abs=1e-3)


@pytest.mark.parametrize("order", ["deep first", "deep last"])
def test_keeper_picks_lowest(tmp_path, order):
    print(f"keeper figure takes the lowest dip, {order}")
    dips = [(2e-9, KEEP_LOW), (5e-9, KEEP_LOW + 0.05)]
    if order == "deep last":
        dips = [(2e-9, KEEP_LOW + 0.05), (5e-9, KEEP_LOW)]
    build(str(tmp_path), dips=dips)
    figures = margin.run(str(tmp_path))
    assert figures["keeper_mv"] == pytest.approx(1e3 * (KEEP_LOW - TRIP_KEEP), abs=1.0)


def test_calibration_rule():
    print("first code read as 0 twice, plus one guard step")
    high, low = VDD, 0.0
    # one read of a pair passing is not enough, in either order
    reads = [high] * 10
    reads[6:8] = [low, high]
    reads[4:6] = [high, low]
    reads[8:10] = [low, low]
    assert margin.calibrate(reads, VDD / 2) == (4, 5)
    assert margin.calibrate([high, high, low, low], VDD / 2) == (1, 2)
    assert margin.calibrate([high] * 32, VDD / 2) == (-1, 15)
    assert margin.calibrate([high] * 30 + [low, low], VDD / 2) == (15, 15)
    with pytest.raises(margin.MeasureError):
        margin.calibrate([low] * 31, VDD / 2)
    with pytest.raises(margin.MeasureError):
        margin.calibrate([high, high, low, low, low, low], VDD / 2)
    with pytest.raises(margin.MeasureError):
        margin.calibrate([high] * 12, VDD / 2)


@pytest.mark.parametrize("pass_code", [3, 9, -1])
def test_other_codes(tmp_path, pass_code):
    print(f"pass at code {pass_code}")
    code = build(str(tmp_path), pass_code=pass_code)
    figures = margin.run(str(tmp_path))
    want = expected(code)
    assert figures["code"] == code
    assert figures["pass_code"] == pass_code
    assert figures["rbl_margin_mv"] == pytest.approx(want["rbl_margin_mv"], abs=1.0)
    assert figures["step_ps"] == pytest.approx(want["step_ps"], abs=0.5)


def test_code_disagreement(tmp_path):
    print("a deck that read with another code must fail")
    build(str(tmp_path))
    np.savetxt(os.path.join(tmp_path, "margin_code.txt"), [[0, PASS + 2, 0, VDD]], fmt="%.6e")
    with pytest.raises(margin.MeasureError):
        margin.run(str(tmp_path))


@pytest.mark.parametrize("name", ["margin_trip.txt", "margin_run.txt", "margin_code.txt"])
def test_missing_file(tmp_path, name):
    print(f"missing {name}")
    shutil.copytree(os.path.join(CASES, "margin_good"), tmp_path, dirs_exist_ok=True)
    os.remove(os.path.join(tmp_path, name))
    with pytest.raises(margin.MeasureError):
        margin.run(str(tmp_path))


def test_garbled_case():
    print("garbled file in tests/cases/margin_garbled")
    with pytest.raises(margin.MeasureError):
        margin.run(os.path.join(CASES, "margin_garbled"))


def test_truncated_columns(tmp_path):
    print("a run file with a column missing")
    build(str(tmp_path))
    path = os.path.join(tmp_path, "margin_run.txt")
    data = np.loadtxt(path)
    np.savetxt(path, data[:, :8])
    with pytest.raises(margin.MeasureError):
        margin.run(str(tmp_path))


def test_sae_never_fires(tmp_path):
    print("no SAE in the measured read")
    build(str(tmp_path))
    path = os.path.join(tmp_path, "margin_run.txt")
    data = np.loadtxt(path)
    last = data[:, 0] > data[-1, 0] - 19e-9
    data[last, 3] = 0.0
    np.savetxt(path, data)
    with pytest.raises(margin.MeasureError):
        margin.run(str(tmp_path))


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
    build(os.path.join(CASES, "margin_good"))
    garbled = os.path.join(CASES, "margin_garbled")
    shutil.copytree(os.path.join(CASES, "margin_good"), garbled, dirs_exist_ok=True)
    with open(os.path.join(garbled, "margin_run.txt"), "w") as handle:
        handle.write("0.0 1.8 0.0 1.8 0.0 nan 0.0 1.8 0.0\n1e-9 x 1e-9 1.8\n")

    # mark every case file as typed out here
    for folder in ("margin_good", "margin_garbled"):
        for name in ("margin_code.txt", "margin_run.txt", "margin_trip.txt"):
            path = os.path.join(CASES, folder, name)
            with open(path) as handle:
                text = handle.read()
            with open(path, "w") as handle:
                handle.write("# Typed out by tests/test_margin.py: edit the script, not this file.\n" + text)


def test_trip_to_sae():
    print("time from the bitline's trip crossing to SAE")
    figures = margin.run(os.path.join(CASES, "margin_good"))
    assert figures["trip_to_sae_ps"] == pytest.approx(figures["sae_ps"] - figures["trip_ps"], abs=0.01)
    assert figures["trip_to_sae_ps"] > 0


def build_drift(folder, qa_end, qb_end, bitline_at_sae):
    """Write the three files of a drift run: word 0, then word 15 read at SAE."""
    os.makedirs(folder, exist_ok=True)
    vin = np.linspace(0, VDD, 721)
    write_pairs(os.path.join(folder, "drift_trip.txt"), vin / VDD * 30e-9,
                [vin, inverter(vin, TRIP_KEEP, VDD), inverter(vin, TRIP_READ, VDD)])
    time = np.linspace(0, 44e-9, 4401)
    rden = pulses(time, [7e-9, 27e-9], 8e-9, VDD)
    sae = pulses(time, [9e-9, 29e-9], 2e-9, VDD)
    rbl = np.where(time > 27e-9, bitline_at_sae, VDD)
    qa = np.where(time > 30e-9, qa_end, 0.0)
    qb = np.where(time > 30e-9, qb_end, VDD)
    write_pairs(os.path.join(folder, "drift_run.txt"), time, [qa, qb, sae, rden, rbl])
    np.savetxt(os.path.join(folder, "drift_code.txt"), [[0, 6, 0, VDD], [1e-9, 6, 1e-9, VDD]],
               fmt="%.7e")


def test_drift_reads(tmp_path):
    print("drift run: word 15 holds 1 in column A and 0 in column B")
    build_drift(str(tmp_path / "good"), VDD, 0.0, 0.2)
    figures = margin.drift(str(tmp_path / "good"))
    assert figures["drift_errors"] == 0
    assert figures["drift_code"] == 6
    assert figures["drift_margin_mv"] == pytest.approx(1e3 * (TRIP_READ - 0.2), abs=1.0)
    assert figures["drift_sae_ps"] == pytest.approx(2000, abs=25)
    build_drift(str(tmp_path / "wrong"), 0.0, VDD, 1.2)
    figures = margin.drift(str(tmp_path / "wrong"))
    assert figures["drift_errors"] == 2
    assert figures["drift_margin_mv"] < 0


def build_fixed(folder, qa, qb, code=5):
    """Forced-code run: word 0, then word 15, whose bitline falls at SLOPE from FALL_START."""
    os.makedirs(folder, exist_ok=True)
    vin = np.linspace(0, VDD, 721)
    write_pairs(os.path.join(folder, "margin_fixed_trip.txt"), vin / VDD * 30e-9,
                [vin, inverter(vin, TRIP_KEEP, VDD), inverter(vin, TRIP_READ, VDD)])
    starts = np.array([7e-9, 27e-9])
    fires = starts + delay(code)
    time = np.union1d(np.arange(0, 44e-9, 100e-12),
                      np.concatenate([starts, fires, fires + 2 * HALF_RISE,
                                      np.arange(26.9e-9, 31e-9, 5e-12)]))
    rden = pulses(time, starts, 8e-9, VDD)
    sae = pulses(time, fires, 200e-12, VDD)
    rbl_read = np.clip(VDD - SLOPE * (time - starts[-1] - FALL_START), 0, VDD)
    rbl_read[time < starts[-1]] = VDD
    rbl_keep = np.minimum(VDD, KEEP_LOW + np.abs(time - starts[-1] - 2e-9) * 1e8)
    write_pairs(os.path.join(folder, "margin_fixed_run.txt"), time,
                [np.full_like(time, qa), np.full_like(time, qb), sae, rden, rbl_keep, rbl_read])
    np.savetxt(os.path.join(folder, "margin_fixed_code.txt"),
               [[0, code, 0, VDD], [1e-9, code, 1e-9, VDD]], fmt="%.6e")


@pytest.mark.parametrize("code", [3, 7])
def test_fixed_code(tmp_path, code):
    print(f"forced code {code}: margin at its own SAE, keeper, read errors")
    build_fixed(str(tmp_path / "good"), VDD, 0.0, code)
    figures = margin.fixed(str(tmp_path / "good"))
    assert figures["code"] == code
    assert figures["read_errors"] == 0
    assert figures["rbl_margin_mv"] == pytest.approx(1e3 * (TRIP_READ - bitline(delay(code) + HALF_RISE)), abs=1.0)
    assert figures["keeper_mv"] == pytest.approx(1e3 * (KEEP_LOW - TRIP_KEEP), abs=1.0)
    assert figures["sae_ps"] == pytest.approx(1e12 * delay(code), abs=15)
    build_fixed(str(tmp_path / "wrong"), 0.0, VDD, code)
    assert margin.fixed(str(tmp_path / "wrong"))["read_errors"] == 2


@pytest.mark.parametrize("name", ["margin_fixed_trip.txt", "margin_fixed_run.txt", "margin_fixed_code.txt"])
def test_fixed_missing_file(tmp_path, name):
    print(f"forced-code run without {name}")
    build_fixed(str(tmp_path), VDD, 0.0)
    os.remove(os.path.join(tmp_path, name))
    with pytest.raises(margin.MeasureError):
        margin.fixed(str(tmp_path))
