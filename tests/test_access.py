"""Tests of the macro read-back and access-time measurement"""

import os
import re

import numpy as np
import pytest

from measure import access

CASES = os.path.join(os.path.dirname(__file__), "cases")
VDD = 1.8
PERIOD = 20e-9
STEP = 10e-12
EDGE = 100e-12


class Stimulus:
    """Synthetic macro pins: a clock, READY, requests and Q with chosen delays."""

    def __init__(self, cycles, standby=200e-9):
        self.time = np.arange(0, cycles * PERIOD + standby, STEP)
        self.waves = {"time": self.time, "v(vdd)": np.full_like(self.time, VDD),
                      "i(vmacro)": np.full_like(self.time, -100e-6)}
        clock = ((self.time % PERIOD) >= PERIOD / 2).astype(float)
        clock[self.time >= cycles * PERIOD] = 0.0
        self.waves["v(clk)"] = self.smooth(clock)
        for name in ["rst_n", "ready", "ce", "we", "recal", "cal_fail"] + [f"cal_code{i}" for i in range(4)]:
            self.waves[f"v({name})"] = np.zeros_like(self.time)
        for bit in range(4):
            self.waves[f"v(a{bit})"] = np.zeros_like(self.time)
        for bit in range(16):
            self.waves[f"v(d{bit})"] = np.zeros_like(self.time)
            self.waves[f"v(q{bit})"] = np.zeros_like(self.time)

    def smooth(self, levels):
        kernel = np.ones(int(EDGE / STEP)) / int(EDGE / STEP)
        return np.convolve(levels, kernel, mode="same") * VDD

    def edge(self, cycle):
        return cycle * PERIOD + PERIOD / 2

    def set_level(self, name, start, value):
        wave = self.waves[f"v({name})"]
        wave[self.time >= start] = VDD if value else 0.0

    def request(self, cycle, write, address, data=0, recal=False):
        """A request held from half a cycle before edge cycle to half a cycle after."""
        start, stop = self.edge(cycle) - PERIOD / 2, self.edge(cycle) + PERIOD / 2
        window = (self.time >= start) & (self.time < stop)
        self.waves["v(ce)"][window] = VDD
        self.waves["v(we)"][window] = VDD if write else 0.0
        self.waves["v(recal)"][window] = VDD if recal else 0.0
        for bit in range(4):
            self.waves[f"v(a{bit})"][window] = VDD if (address >> bit) & 1 else 0.0
        for bit in range(16):
            self.waves[f"v(d{bit})"][window] = VDD if (data >> bit) & 1 else 0.0

    def q(self, cycle, value, delay, slow_bit=None, slow_delay=None):
        """Q takes value at delay after edge cycle; one bit may be slower."""
        for bit in range(16):
            when = self.edge(cycle) + (slow_delay if bit == slow_bit else delay)
            self.set_level(f"q{bit}", when, (value >> bit) & 1)


def basic(first_delay=3e-9, second_delay=5e-9, second_value=0x5555):
    stimulus = Stimulus(12)
    stimulus.set_level("rst_n", 5e-9, 1)
    stimulus.set_level("ready", stimulus.edge(3) + 0.5e-9, 1)
    stimulus.request(4, True, 0, 0xAAAA)
    stimulus.request(5, True, 1, 0x5555)
    stimulus.request(6, False, 0)
    stimulus.q(6, 0xAAAA, first_delay)
    stimulus.request(7, False, 1)
    stimulus.q(7, second_value, second_delay)
    return stimulus


def test_access_time_known_delay():
    print("two reads with 3 ns and 5 ns delays")
    figures = access.macro_figures(basic().waves)
    assert figures["bits_ok"] == 32
    assert figures["bit_errors"] == 0
    assert figures["cal_cycles"] == 4
    assert figures["t_access_ns"] == pytest.approx(5.0, abs=0.05)


def test_worst_read_picked_in_either_order():
    print("the slower read first, then second")
    early = access.macro_figures(basic(5e-9, 3e-9).waves)
    late = access.macro_figures(basic(3e-9, 5e-9).waves)
    assert early["t_access_ns"] == pytest.approx(5.0, abs=0.05)
    assert late["t_access_ns"] == pytest.approx(5.0, abs=0.05)


def test_one_slow_bit_sets_the_access_time():
    print("one bit of sixteen twice as slow")
    stimulus = basic()
    stimulus.waves["v(q3)"][:] = 0
    stimulus.q(6, 0xAAAA, 3e-9, slow_bit=3, slow_delay=6e-9)
    stimulus.q(7, 0x5555, 3e-9)
    figures = access.macro_figures(stimulus.waves)
    assert figures["t_access_ns"] == pytest.approx(6.0, abs=0.05)


def test_wrong_bits_are_counted():
    print("a read that returns one wrong bit")
    figures = access.macro_figures(basic(second_value=0x5554).waves)
    assert figures["bit_errors"] == 1
    assert figures["bits_ok"] == 31


def test_late_data_is_an_error_not_an_access_time():
    print("data after the next edge")
    figures = access.macro_figures(basic(second_delay=25e-9).waves)
    assert figures["bit_errors"] == 16
    assert figures["t_access_ns"] == pytest.approx(3.0, abs=0.05)


def test_q_changing_in_a_write_cycle_is_a_hold_error():
    print("Q moves during a write")
    stimulus = basic()
    stimulus.request(8, True, 2, 0x1234)
    stimulus.set_level("q0", stimulus.edge(8) + 2e-9, 0)
    figures = access.macro_figures(stimulus.waves)
    assert figures["q_hold_errors"] == 1


def test_request_while_not_ready_is_ignored():
    print("a write before READY does not count")
    stimulus = basic()
    stimulus.request(2, True, 0, 0xFFFF)
    figures = access.macro_figures(stimulus.waves)
    assert figures["bits_ok"] == 32


def test_power_from_supply_current():
    print("100 uA at 1.8 V")
    figures = access.macro_figures(basic().waves)
    assert "power_uw" not in figures
    stimulus = basic()
    bench = access.Bench(stimulus.waves)
    assert access.power_uw(bench, 10e-9, 100e-9) == pytest.approx(180.0, rel=1e-3)


def test_standby_current_from_the_last_window():
    print("100 uA while clocked, 3 uA in the last 100 ns")
    stimulus = basic()
    stimulus.waves["i(vmacro)"][stimulus.time >= stimulus.time[-1] - 100e-9] = -3e-6
    figures = access.macro_figures(stimulus.waves)
    assert figures["standby_ua"] == pytest.approx(3.0, rel=0.01)


def test_standby_needs_a_stopped_clock():
    print("a clock that runs to the end")
    stimulus = Stimulus(12, standby=0)
    stimulus.set_level("rst_n", 5e-9, 1)
    with pytest.raises(access.WaveError):
        access.standby_ua(access.Bench(stimulus.waves))


def test_missing_wave_fails():
    print("no Q15")
    waves = basic().waves
    del waves["v(q15)"]
    with pytest.raises(access.WaveError):
        access.macro_figures(waves)


def test_missing_file_fails(tmp_path):
    print("no waves file")
    with pytest.raises(access.WaveError):
        access.load(str(tmp_path / "waves.txt"))


@pytest.mark.parametrize("name", ["access_garbled.txt", "access_columns.txt"])
def test_garbled_file_fails(name):
    print("garbled", name)
    with pytest.raises(access.WaveError):
        access.load(os.path.join(CASES, name))


def test_post_exits_non_zero_without_waves(tmp_path, monkeypatch):
    print("post script in an empty folder")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert access.main(["macro"]) == 1
    assert access.main(["nothing"]) == 2


def recal_run(handover_value=0xAAAA, ignored_taken=False):
    """Calibrated, a word written, recal with a write, a request while not ready, read-back."""
    stimulus = Stimulus(16)
    stimulus.set_level("rst_n", 5e-9, 1)
    stimulus.set_level("ready", stimulus.edge(2) + 0.5e-9, 1)
    stimulus.set_level("cal_code0", 0, 1)
    stimulus.request(3, True, 5, 0x5555)
    stimulus.request(4, True, 5, 0xAAAA, recal=True)
    stimulus.set_level("ready", stimulus.edge(4) + 0.5e-9, 0)
    stimulus.request(5, True, 6, 0x1234)
    stimulus.set_level("ready", stimulus.edge(9) + 0.5e-9, 1)
    stimulus.set_level("cal_code1", stimulus.edge(9), 1)
    stimulus.request(10, True, 6, 0x0F0F)
    stimulus.request(11, False, 5)
    stimulus.q(11, handover_value, 3e-9)
    stimulus.request(12, False, 6)
    stimulus.q(12, 0x1234 if ignored_taken else 0x0F0F, 3e-9)
    return stimulus


def test_recal_counts_cycles_and_checks_the_handover():
    print("recal at edge 4, ready again after edge 9")
    figures = access.recal_figures(recal_run().waves)
    assert figures["recal_cycles"] == 5
    assert figures["bits_ok"] == 32
    assert figures["write_with_recal_ok"] == 1
    assert figures["code_before"] == 1
    assert figures["code_after"] == 3


def test_recal_lost_write_is_caught():
    print("the write sent with recal is lost")
    figures = access.recal_figures(recal_run(handover_value=0x5555).waves)
    assert figures["write_with_recal_ok"] == 0
    assert figures["bits_ok"] == 16


def test_recal_without_a_recal_request_fails():
    print("no recal in the run")
    with pytest.raises(access.WaveError):
        access.recal_figures(basic().waves)


def test_writes_before_the_first_ready_are_not_recal_cases():
    print("a write held while the first calibration runs")
    stimulus = recal_run()
    stimulus.request(1, True, 5, 0xAAAA)
    figures = access.recal_figures(stimulus.waves)
    assert figures["ignored_after_recal_ok"] == 1


def test_recal_request_taken_while_not_ready_is_caught():
    print("a write while READY is low lands in the array")
    figures = access.recal_figures(recal_run(ignored_taken=True).waves)
    assert figures["ignored_after_recal_ok"] == 0
    clean = access.recal_figures(recal_run().waves)
    assert clean["ignored_after_recal_ok"] == 1


def alternating(stimulus, first=4, count=6):
    """Reads and writes alternating from cycle first on, after calibration."""
    stimulus.set_level("rst_n", 5e-9, 1)
    stimulus.set_level("ready", stimulus.edge(first - 1) + 0.5e-9, 1)
    for cycle in range(first, first + count):
        stimulus.request(cycle, cycle % 2 == 0, 0, 0xAAAA)
    return stimulus


def test_energy_by_block_known_currents():
    print("two rails of 50 uA and 20 uA at 1.8 V: 1.8 pJ and 0.72 pJ a 20 ns cycle")
    stimulus = alternating(Stimulus(12))
    stimulus.waves["i(vrail_delay)"] = np.full_like(stimulus.time, 50e-6)
    stimulus.waves["i(vrail_read)"] = np.full_like(stimulus.time, 20e-6)
    figures = access.macro_figures(stimulus.waves)
    assert figures["e_delay_pj"] == pytest.approx(1.8, rel=0.02)
    assert figures["e_read_pj"] == pytest.approx(0.72, rel=0.02)
    assert figures["power_uw"] == pytest.approx(180, rel=0.02)


def test_energy_by_block_counts_only_the_window():
    print("a rail that draws only outside the alternating phase has no energy in it")
    stimulus = alternating(Stimulus(14))
    current = np.zeros_like(stimulus.time)
    current[stimulus.time > stimulus.edge(11)] = 1e-3
    stimulus.waves["i(vrail_ctrl)"] = current
    figures = access.macro_figures(stimulus.waves)
    assert abs(figures["e_ctrl_pj"]) < 1e-3


def test_energy_by_block_absent_without_probes():
    print("a bench with no rail probes prints no block energy")
    figures = access.macro_figures(alternating(Stimulus(12)).waves)
    assert not [name for name in figures if name.startswith("e_")]


def calibration(taps, first_at_previous):
    """Reset, then two reads at each code with SAE at the code's tap, or the first read of each
    code after the first at the tap of the code below."""
    codes = len(taps)
    stimulus = Stimulus(3 * codes + 4)
    stimulus.set_level("rst_n", 5e-9, 1)
    for name in ("xdut.rden", "xdut.sae"):
        stimulus.waves[f"v({name})"] = np.zeros_like(stimulus.time)
    for code in range(codes):
        for bit in range(4):
            stimulus.set_level(f"cal_code{bit}", stimulus.edge(3 * code + 1) + 1e-9, (code >> bit) & 1)
        for read in range(2):
            edge = stimulus.edge(3 * code + 2 + read)
            start, stop = edge + 2e-9, edge + 12e-9
            tap = taps[code - 1] if read == 0 and code and first_at_previous else taps[code]
            window = (stimulus.time >= start) & (stimulus.time < stop)
            stimulus.waves["v(xdut.rden)"][window] = VDD
            stimulus.waves["v(xdut.sae)"][window & (stimulus.time >= start + tap)] = VDD
    stimulus.set_level("ready", stimulus.edge(3 * codes + 2) + 0.5e-9, 1)
    return stimulus


def test_calibration_reads_at_their_own_taps():
    bench = access.Bench(calibration([1.0e-9, 1.5e-9, 2.2e-9], False).waves)
    reads = access.calibration_reads(bench)
    assert [read["code"] for read in reads] == [0, 0, 1, 1, 2, 2]
    assert [read["delay"] for read in reads] == pytest.approx([1e-9, 1e-9, 1.5e-9, 1.5e-9, 2.2e-9, 2.2e-9],
                                                               abs=20e-12)
    assert access.cal_tap_error_steps(reads) == pytest.approx(0.0, abs=0.05)


def test_first_read_at_the_previous_tap_is_one_step_off():
    bench = access.Bench(calibration([1.0e-9, 1.5e-9, 2.2e-9], True).waves)
    assert access.cal_tap_error_steps(access.calibration_reads(bench)) == pytest.approx(1.0, abs=0.05)


def test_a_read_with_no_sae_is_an_error():
    stimulus = calibration([1.0e-9, 1.5e-9], False)
    stimulus.waves["v(xdut.sae)"][:] = 0.0
    with pytest.raises(access.WaveError):
        access.cal_tap_error_steps(access.calibration_reads(access.Bench(stimulus.waves)))


def test_no_clock_edge_while_the_supply_ramps_up():
    # Every node follows the supply as it ramps up, and the clock stands just above half of it
    # for the first 2 ns: that is no edge. The first edge is the one at 30 ns.
    stimulus = Stimulus(6)
    time = stimulus.time
    ramp = np.minimum(time / 20e-9, 1.0) * VDD
    stimulus.waves["v(vdd)"] = ramp
    clock = np.where(time < 30e-9, 0.0, stimulus.waves["v(clk)"])
    clock[(time > 0) & (time < 2e-9)] = ramp[(time > 0) & (time < 2e-9)] * 0.6
    stimulus.waves["v(clk)"] = clock
    bench = access.Bench(stimulus.waves)
    assert bench.edges[0] == pytest.approx(30e-9, abs=0.2e-9)


def test_recal_reads_of_unwritten_words_are_judged_against_the_stored_data():
    print("word 7 is never written in the run and holds its fill value from the start")
    stimulus = recal_run()
    stimulus.request(13, False, 7)
    stimulus.q(13, access.fill_value(7), 3e-9)
    figures = access.recal_figures(stimulus.waves)
    assert figures["bits_ok"] == 48
    wrong = recal_run()
    wrong.request(13, False, 7)
    wrong.q(13, access.fill_value(6), 3e-9)
    figures = access.recal_figures(wrong.waves)
    assert figures["bits_ok"] == 32


def test_recal_deck_stores_the_fill_value():
    print("the recal deck's initial conditions hold fill_value in every cell")
    pattern = re.compile(r"v\(xdut\.xcore\.xarray\.xtile_r(\d)c(\d)\.xr(\d)c(\d)_(qb?)\)=([0-9.]+)")
    stored = {}
    with open(os.path.join(os.path.dirname(__file__), "..", "benches", "recal.sp")) as handle:
        for line in handle:
            if line.startswith(".ic"):
                for tile_row, tile_col, row, col, node, value in pattern.findall(line):
                    word, bit = 4 * int(tile_row) + int(row), 4 * int(tile_col) + int(col)
                    stored[(word, bit, node)] = float(value)
    assert len(stored) == 2 * 16 * 16
    for word in range(16):
        for bit in range(16):
            one = (access.fill_value(word) >> bit) & 1
            assert (stored[(word, bit, "q")] > stored[(word, bit, "qb")]) == bool(one)
