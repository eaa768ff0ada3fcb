"""Margin measurement on the macro's control path"""

import importlib.util
import os

import numpy as np
import pytest

from waves import inverter, pulses, write_pairs

from measure import margin_path

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

VDD = 1.4
TRIP_KEEP = 0.70
TRIP_READ = 0.66
PASS = 4
SLOW_WORD = 13
HALF_RISE = 10e-12


def delay(code):
    return 400e-12 * 1.25 ** code


def slope(word):
    """Bitline fall in V/s, slowest for one word."""
    return 0.8e9 if word == SLOW_WORD else 1.0e9








def build(folder, pass_code=PASS):
    """Write a run with a sweep, one handover read and 16 word reads."""
    os.makedirs(folder, exist_ok=True)
    vin = np.linspace(0, VDD, 701)
    write_pairs(os.path.join(folder, "margin_path_trip.txt"), vin / VDD * 400e-9,
                [vin, inverter(vin, TRIP_KEEP, VDD), inverter(vin, TRIP_READ, VDD)])

    # sweep, handover read, words
    code = min(pass_code + 1, 15)
    sweep = 2 * (pass_code + 1)
    count = sweep + 1 + len(margin_path.READ_ORDER)
    starts = 10e-9 + 20e-9 * np.arange(count)
    codes = [index // 2 for index in range(sweep)] + [code] * (count - sweep)
    fires = starts + np.array([delay(value) for value in codes])
    time = np.union1d(np.arange(0, starts[-1] + 19e-9, 100e-12),
                      np.concatenate([fires, fires + 2 * HALF_RISE]))
    rden = pulses(time, starts, 8e-9, VDD)
    sae = pulses(time, fires, 200e-12, VDD)

    # A holds 1 throughout; B reads 0 from the pass code on and in every word
    qa = np.full_like(time, VDD)
    qb = np.full_like(time, VDD)
    for index, fire in enumerate(fires):
        if index >= sweep - 2:
            qb[time > fire + 300e-12] = 0.0
    rbl_keep = np.full_like(time, VDD)
    rbl_read = np.full_like(time, VDD)
    for word, start in zip(margin_path.READ_ORDER, starts[sweep + 1:]):
        inside = (time >= start) & (time < start + 19e-9)
        rbl_read[inside] = np.clip(VDD - slope(word) * (time[inside] - start), 0, VDD)
    write_pairs(os.path.join(folder, "margin_path_run.txt"), time,
                [qa, qb, sae, rden, rbl_keep, rbl_read])
    np.savetxt(os.path.join(folder, "margin_path_code.txt"),
               [[0, code, 0, VDD], [1e-9, code, 1e-9, VDD]], fmt="%.6e")
    return code


def test_worst_word(tmp_path):
    print("the slowest word sets the margin and its trip-to-SAE time")
    code = build(str(tmp_path))
    figures = margin_path.run(str(tmp_path))
    at_sae = VDD - slope(SLOW_WORD) * (delay(code) + HALF_RISE)
    lead = delay(code) + HALF_RISE - (VDD - TRIP_READ) / slope(SLOW_WORD)
    assert figures["code"] == code
    assert figures["pass_code"] == PASS
    assert figures["worst_word"] == SLOW_WORD
    assert figures["read_errors"] == 0
    assert figures["rbl_margin_mv"] == pytest.approx(1e3 * (TRIP_READ - at_sae), abs=2.0)
    assert figures["trip_to_sae_ps"] == pytest.approx(1e12 * lead, abs=5.0)
    assert figures["min_trip_to_sae_ps"] <= figures["trip_to_sae_ps"]


def test_code_disagreement(tmp_path):
    print("a deck that held another code must fail")
    build(str(tmp_path))
    np.savetxt(os.path.join(tmp_path, "margin_path_code.txt"), [[0, PASS + 3, 0, VDD]],
               fmt="%.6e")
    with pytest.raises(margin_path.MeasureError):
        margin_path.run(str(tmp_path))


def test_deck_reads_every_word():
    print("the path deck holds the control path and no write of a data word")
    spec = importlib.util.spec_from_file_location(
        "gen_margin", os.path.join(ROOT, "scripts", "gen_margin.py"))
    generator = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(generator)
    assert generator.READ_ORDER == margin_path.READ_ORDER
    assert sorted(generator.READ_ORDER) == list(range(16))
    text = generator.path_deck()
    for block in ("t8_ctrl", "t8_rowdec", "t8_sdelay", "t8_rtile"):
        assert f" {block}\n" in text
    assert text.count(" t8_tile\n") == 4
    assert "xtile_r3.xr3c2_q" in text
    assert "vwe we_in 0 pwl(\n+ 0n 0)" in text
