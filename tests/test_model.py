"""Tests of the model bench's measurements and of the model in Icarus"""

import os
import re
import shutil
import subprocess

import numpy as np
import pytest

from measure import model

CASES = os.path.join(os.path.dirname(__file__), "cases")
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SOURCES = [os.path.join(CASES, "model_check.sv"), *map(str, model.RTL)]
RUN_TAPS = [0.695067, 0.7699489, 0.815242, 1.068177, 1.306292, 1.641223, 2.067668, 2.680779,
            3.328907, 4.196566, 5.230199, 6.722562, 8.386656, 10.48916, 13.28852, 16.65274]


def read(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


# figures printed by a deck
def test_figures_of_a_run():
    names = [f"tap_{code}_ns" for code in range(16)]
    values = model.figures(read("model_taps.log"), names)
    print("read", len(values), "tap delays")
    assert [values[name] for name in names] == pytest.approx(RUN_TAPS, rel=1e-6)


def test_garbled_figure_fails():
    with pytest.raises(model.BenchError, match="tap_9_ns"):
        model.figures(read("model_taps_garbled.log"), [f"tap_{code}_ns" for code in range(16)])


def test_missing_figure_fails():
    with pytest.raises(model.BenchError, match="tap_12_ns"):
        model.figures(read("model_taps_truncated.log"), [f"tap_{code}_ns" for code in range(16)])


def test_failed_measure_fails():
    with pytest.raises(model.BenchError, match="clk_qa"):
        model.positive({"clk_qa": -1.0}, "read path")


def test_latch_setup_may_be_slightly_negative():
    assert model.settled({"latch_setup_ns": -0.0016}, "column") == {"latch_setup_ns": -0.0016}
    with pytest.raises(model.BenchError, match="latch_setup_ns"):
        model.settled({"latch_setup_ns": -1e9}, "column")


# delay line steps
def test_geometric_taps_step_by_their_ratio():
    taps = [0.2 * 1.25 ** code for code in range(16)]
    smallest, largest = model.tap_steps(taps)
    print(f"steps {smallest:.3f} to {largest:.3f} %")
    assert smallest == pytest.approx(25.0)
    assert largest == pytest.approx(25.0)


def test_one_short_step_is_the_smallest():
    taps = [0.2 * 1.25 ** code for code in range(16)]
    taps[9] = taps[8] * 1.05
    smallest, largest = model.tap_steps(taps)
    assert smallest == pytest.approx(5.0)
    assert largest > 25.0


def test_reversed_taps_step_down():
    taps = [0.2 * 1.25 ** code for code in range(16)][::-1]
    smallest, _ = model.tap_steps(taps)
    assert smallest == pytest.approx(-20.0)


def test_missing_tap_fails():
    with pytest.raises(model.BenchError):
        model.tap_steps(RUN_TAPS[:15])
    with pytest.raises(model.BenchError):
        model.tap_steps(RUN_TAPS[:15] + [-1.0])


# access error
def test_access_error_is_relative_to_the_transistors():
    assert model.access_error(5.5, 5.0) == pytest.approx(10.0)
    assert model.access_error(4.5, 5.0) == pytest.approx(10.0)
    assert model.access_error(5.0, 5.5) == pytest.approx(100 * 0.5 / 5.5)


def test_access_error_needs_both_times():
    with pytest.raises(model.BenchError):
        model.access_error(5.0, 0.0)
    with pytest.raises(model.BenchError):
        model.access_error(-1.0, 5.0)


def test_later_toggle_phase_is_kept():
    for first, second in ((0.80, 0.85), (0.85, 0.80)):
        values = {"clk_to_rden_ns": first, "clk_to_rden_next_ns": second, "wren_to_wwl_ns": 0.3}
        kept = model.later_edge(values, ["clk_to_rden_ns"])
        assert kept == {"clk_to_rden_ns": 0.85, "wren_to_wwl_ns": 0.3}


# SAE pulses
def test_pulses_cross_half_the_supply():
    time = np.arange(0, 100e-9, 10e-12)
    supply = np.full_like(time, 1.4)
    wave = 1.4 * ((time % 20e-9) < 2e-9) * (time > 1e-9)
    assert model.pulses(wave, supply) == 5
    assert model.pulses(0.45 * wave, supply) == 0


# parameter file
def parameter_inputs(rise, fall):
    corner = {"vdd": 1.4, "temp": -40.0}
    wordline = {"clk_to_rden_ns": 2.28, "rden_fall_ns": 0.95, "rden_to_rwl_ns": 0.65,
                "rden_to_rwl16_ns": 0.66, "clk_to_wren_ns": 3.07, "wren_to_wwl_ns": 0.99}
    bitline = {"data_bitline_ns": 0.60, "replica_bitline_ns": 0.59, "sae_to_q_rise_ns": rise,
               "sae_to_q_fall_ns": fall, "cell_write_ns": 0.50, "latch_setup_ns": 0.01}
    return corner, RUN_TAPS, wordline, bitline, 0.0023


def test_output_delay_is_the_slower_edge():
    for rise, fall in ((0.46, 0.73), (0.73, 0.46)):
        values = model.parameters(*parameter_inputs(rise, fall))
        assert values["sae_to_q_ns"] == pytest.approx(0.73)


def test_parameters_fill_the_model():
    values = model.parameters(*parameter_inputs(0.46, 0.73))
    with open(model.RTL[0]) as handle:
        count = int(re.search(r"localparam int NAMES = (\d+);", handle.read())[1])
    print(f"{len(values)} parameters for a model that reads {count}")
    assert len(values) == count
    assert values["replica_wordline_ns"] == pytest.approx(0.66)
    assert values["tap_15_ns"] == pytest.approx(RUN_TAPS[15])


def test_model_log_must_report_every_parameter():
    good = "tonwell8_model: 40 parameters from params.txt\n"
    model.check_model_log(good, 40)
    with pytest.raises(model.BenchError):
        model.check_model_log(good, 41)
    with pytest.raises(model.BenchError):
        model.check_model_log(good + "VVP ERROR: %cmp/u operand width mismatch\n", 40)


def test_missing_wave_file_fails(tmp_path):
    with pytest.raises(model.BenchError):
        model.load_columns(tmp_path / "model_taps_sae.txt")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("time v(sae) v(vdd)\n0 0 1.4\n1e-9 x 1.4\n")
    with pytest.raises(model.BenchError):
        model.load_columns(garbled)


def test_runner_needs_the_signoff_environment():
    with pytest.raises(model.BenchError, match="SIGNOFF_HEADER"):
        model.Runner({"SIGNOFF_DIR": "/tmp", "SIGNOFF_VDD": "1.4", "SIGNOFF_TEMP": "-40",
                      "SIGNOFF_NETLIST": "cells.spice", "SIGNOFF_CORNER": "ss_1v40_m40"})


# the model itself, in Icarus
@pytest.fixture(scope="session")
def image(tmp_path_factory):
    # a missing simulator must fail, not skip
    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus Verilog is not installed"
    path = tmp_path_factory.mktemp("model") / "model_check.vvp"
    print("compiling the model check with iverilog -g2012")
    subprocess.run(["iverilog", "-g2012", "-o", str(path), *SOURCES], check=True,
                   capture_output=True, text=True)
    return path


def simulate(image, parameters, *plusargs):
    arguments = [f"+model_params={os.path.join(CASES, parameters)}", *plusargs]
    print("running", " ".join(arguments))
    return subprocess.run(["vvp", "-n", str(image), *arguments], capture_output=True, text=True)


def test_model_reads_back_at_its_access_time(image):
    # replica trip 0.5 + 1.0 + 0.2 = 1.7 ns passes first at tap 7, so code 8 is held, and
    # CLK to Q is 2.0 + 2.384 + 0.5 ns
    done = simulate(image, "model_params.txt", "+expect_code=8", "+expect_access=4.884186")
    print(done.stdout)
    assert done.returncode == 0
    assert "done errors=0" in done.stdout


def test_slow_data_bitline_reads_ones(image):
    done = simulate(image, "model_params_slow_data.txt", "+expect_code=8", "+expect_miss=1")
    print(done.stdout)
    assert "done errors=0" in done.stdout


def test_forced_replica_pass_sets_the_code(image):
    # a replica forced to pass from code 4 holds code 5, whose 1.22 ns tap is short of the
    # data row's 1.7 ns trip, so the data read misses
    done = simulate(image, "model_params.txt", "+expect_code=5", "+force_pass=65520",
                    "+expect_miss=1")
    print(done.stdout)
    assert "done errors=0" in done.stdout


def test_wrong_expectation_is_caught(image):
    done = simulate(image, "model_params.txt", "+expect_code=8", "+expect_access=9.768")
    assert "done errors=1" in done.stdout


@pytest.mark.parametrize("parameters", ["model_params_missing.txt", "model_params_garbled.txt"])
def test_bad_parameter_file_stops_the_model(image, parameters):
    done = simulate(image, parameters)
    print(done.stdout, done.stderr)
    assert done.returncode != 0 or "FATAL" in done.stdout + done.stderr
    assert "done errors" not in done.stdout


# shape fit of the delay laws
def shape_fit():
    import importlib.util
    spec = importlib.util.spec_from_file_location(
        "fit_model_shape", os.path.join(ROOT, "scripts", "fit_model_shape.py"))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def alpha_power(supply, celsius, vt0=0.5, drift=-0.0009, alpha=1.4, exponent=1.6):
    mobility = ((celsius + 273.15) / 300.15) ** (-exponent)
    return supply / (mobility * (supply - vt0 - drift * (celsius - 27)) ** alpha)


SHAPE_POINTS = [(1.8, 27), (1.4, 27), (1.95, 27), (1.8, -40), (1.8, 125), (1.4, -40), (1.4, 125)]


def test_shape_fit_recovers_a_known_law():
    fit = shape_fit()
    supplies, temperatures = zip(*SHAPE_POINTS)
    delays = [0.8 * alpha_power(v, t) for v, t in SHAPE_POINTS]
    law, worst = fit.fit_law(supplies, temperatures, delays)
    print(law, f"worst {worst:.3f}%")
    assert worst < 0.5

    # threshold and alpha trade off over this range, so the law is judged on a point of its own
    scale = np.mean([np.log(d) - fit.log_shape(v, t, **law) for (v, t), d in zip(SHAPE_POINTS, delays)])
    predicted = np.exp(scale + fit.log_shape(1.6, 80.0, **law))
    assert predicted == pytest.approx(0.8 * alpha_power(1.6, 80.0), rel=0.01)


def test_shape_fit_shows_a_point_off_the_law():
    fit = shape_fit()
    supplies, temperatures = zip(*SHAPE_POINTS)
    delays = [alpha_power(v, t) for v, t in SHAPE_POINTS]
    delays[5] *= 2
    _, worst = fit.fit_law(supplies, temperatures, delays)
    print(f"worst {worst:.1f}% with one delay doubled")
    assert worst > 5


def test_shape_fit_needs_enough_points():
    fit = shape_fit()
    with pytest.raises(ValueError):
        fit.fit_law([1.8, 1.4], [27, 27], [1.0, 1.5])


def test_leak_fit_reads_its_growth():
    fit = shape_fit()
    supplies, temperatures = zip(*SHAPE_POINTS)
    currents = [0.01 * np.exp((t - 27) / 30.0) * np.exp((v - 1.8) / 0.5) for v, t in SHAPE_POINTS]
    leak_temp, leak_vdd = fit.fit_leak(np.array(supplies), np.array(temperatures), currents)
    assert (leak_temp, leak_vdd) == pytest.approx((30.0, 0.5))
