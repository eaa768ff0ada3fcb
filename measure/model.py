"""Model bench: block runs for the model's parameters, the model in Icarus, the transistor read path"""

import json
import os
import re
import resource
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from measure import access

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
RTL = [ROOT / "rtl" / "tonwell8_model.sv", ROOT / "rtl" / "tonwell8_cal.sv"]
CODES = 16

# Taps 1 and 2 end on single unloaded stage pairs and the mux adds its own delay to every code,
# so the delay line's geometric step holds from code 3 on.
FIRST_STEP = 3
DECK_MINUTES = 10
BLOCK_DECKS = 4

# ngspice start-up file of the decks, as the sign-off writes for its own deck runs. Without the
# HSPICE-compatible mode the kit's models load about three times slower.
SPICEINIT = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10",
             "set ngbehavior=hsa"]

# The master latch's output can cross half the supply a little before its input does, so its
# setup time may be negative, but never by this much.
SETTLED_LIMIT_NS = 0.1

# Shape of the delay and leakage laws, typed in from scripts/fit_model_shape.py on this bench's
# runs at tt of 2026-12-25 (1.8 V and 27 C, 1.4 V and 1.95 V at 27 C, -40 C and 125 C at 1.8 V
# and at 1.4 V). The bench runs its blocks at the corner's own supply and temperature, where the
# shape cancels, so it only shapes the model away from that point.
LOGIC_SHAPE = {"logic_vt0": 0.868, "logic_vt_tc": -0.00136, "logic_alpha": 1.52,
               "logic_mobility_exp": 0.72}
STACK_SHAPE = {"stack_vt0": 0.876, "stack_vt_tc": -0.00084, "stack_alpha": 1.47,
               "stack_mobility_exp": 0.64}
LEAK_SHAPE = {"leak_temp_c": 68.88, "leak_vdd_v": 2.735}

# array of 16 data tiles and four replica tiles
DATA_TILES = 16
REPLICA_TILES = 4

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


class BenchError(Exception):
    pass


def figures(text, names):
    """Values printed as 'name = number', every name required and positive."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match[1].lower()] = match[2]
    values = {}
    for name in names:
        if name not in found:
            raise BenchError(f"no figure {name} in the run's output")
        try:
            value = float(found[name])
        except ValueError as error:
            raise BenchError(f"figure {name} is not a number: {found[name]}") from error
        if not np.isfinite(value):
            raise BenchError(f"figure {name} is not finite: {found[name]}")
        values[name] = value
    return values


def positive(values, what):
    for name, value in values.items():
        if value <= 0:
            raise BenchError(f"{what}: {name} = {value:g}, its measure failed")
    return values


def settled(values, what):
    """Figures that may be slightly negative: a failed measure leaves its -1 s start value."""
    for name, value in values.items():
        if value < -SETTLED_LIMIT_NS:
            raise BenchError(f"{what}: {name} = {value:g}, its measure failed")
    return values


def load_columns(path):
    """A wrdata file with a header line, as a dict of columns."""
    try:
        return access.load(path)
    except access.WaveError as error:
        raise BenchError(str(error)) from error


def pulses(wave, supply):
    """Rising crossings of half the supply."""
    above = wave >= supply / 2
    return int(np.count_nonzero(~above[:-1] & above[1:]))


def tap_steps(taps):
    """Smallest and largest rise of one code's delay over the code before, in percent."""
    taps = np.asarray(taps, dtype=float)
    if len(taps) != CODES or np.any(taps <= 0):
        raise BenchError("tap delays missing or not positive")
    steps = (taps[FIRST_STEP:] / taps[FIRST_STEP - 1:-1] - 1) * 100
    return float(steps.min()), float(steps.max())


def later_edge(values, names):
    """Keep the later of the two toggle phases for each name, dropping the _next figure."""
    kept = {name: value for name, value in values.items() if not name.endswith("_next_ns")}
    for name in names:
        kept[name] = max(values[name], values[name.replace("_ns", "_next_ns")])
    return kept


def access_error(model_ns, transistor_ns):
    if transistor_ns <= 0 or model_ns <= 0:
        raise BenchError("access times must be positive")
    return abs(model_ns - transistor_ns) / transistor_ns * 100


def parameters(corner, taps, wordline, bitline, leak):
    """The model's parameter file, from the block runs at one corner."""
    values = {"vdd_ref": corner["vdd"], "temp_ref": corner["temp"],
              "clk_to_rden_ns": wordline["clk_to_rden_ns"],
              "rden_fall_ns": wordline["rden_fall_ns"],
              "rden_to_rwl_ns": wordline["rden_to_rwl_ns"],
              "replica_wordline_ns": wordline["rden_to_rwl16_ns"],
              "clk_to_wren_ns": wordline["clk_to_wren_ns"],
              "wren_to_wwl_ns": wordline["wren_to_wwl_ns"],
              "data_bitline_ns": bitline["data_bitline_ns"],
              "replica_bitline_ns": bitline["replica_bitline_ns"],
              "sae_to_q_ns": max(bitline["sae_to_q_rise_ns"], bitline["sae_to_q_fall_ns"]),
              "latch_setup_ns": bitline["latch_setup_ns"],
              "cell_write_ns": bitline["cell_write_ns"],
              "standby_ref_ua": leak}
    values.update({f"tap_{code}_ns": taps[code] for code in range(CODES)})
    values.update(LOGIC_SHAPE)
    values.update(STACK_SHAPE)
    values.update(LEAK_SHAPE)
    return values


def check_model_log(log, count):
    """The model read every parameter, and Icarus raised nothing."""
    if f"tonwell8_model: {count} parameters from" not in log:
        raise BenchError(f"the model did not report reading {count} parameters")
    for line in log.splitlines():
        if re.search(r"VVP ERROR|FATAL|\bERROR\b", line):
            raise BenchError(f"model run: {line.strip()}")


def write_parameters(path, values):
    with open(path, "w") as handle:
        handle.write("# tonwell8_model parameters, written by measure/model.py\n")
        for name, value in values.items():
            handle.write(f"{name} {value:.6g}\n")


class Runner:
    """Runs the bench's decks in the sign-off folder of one corner."""

    def __init__(self, environ):
        missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST",
                                     "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_CORNER")
                   if not environ.get(name)]
        if missing:
            raise BenchError("environment lacks " + " ".join(missing))
        self.directory = Path(environ["SIGNOFF_DIR"])
        self.header = environ["SIGNOFF_HEADER"]
        self.netlist = environ["SIGNOFF_NETLIST"]
        self.corner = {"name": environ["SIGNOFF_CORNER"], "vdd": float(environ["SIGNOFF_VDD"]),
                       "temp": float(environ["SIGNOFF_TEMP"])}
        (self.directory / ".spiceinit").write_text("\n".join(SPICEINIT) + "\n")

    def deck(self, name, lines=()):
        """Run benches/model_NAME.sp behind the corner's header and netlist; its output."""
        title, body = (BENCHES / f"model_{name}.sp").read_text().split("\n", 1)
        text = "\n".join([title, f".include {self.header}", f".include {self.netlist}",
                          *lines, body])
        deck = self.directory / f"model_{name}.sp"
        deck.write_text(text)
        log = self.directory / f"model_{name}.log"
        print(f"model: running {deck.name}", flush=True)
        with open(log, "w") as handle:
            done = subprocess.run(["ngspice", "-b", deck.name], cwd=self.directory,
                                  stdout=handle, stderr=subprocess.STDOUT,
                                  timeout=DECK_MINUTES * 60)
        output = log.read_text()
        if done.returncode != 0:
            raise BenchError(f"ngspice stopped on {deck.name} with status {done.returncode}")
        for line in output.splitlines():
            if re.search(r"\berror\b|aborted|singular matrix|timestep too small", line, re.I):
                raise BenchError(f"{deck.name}: {line.strip()}")
        return output

    def taps(self):
        output = self.deck("taps")
        values = positive(figures(output, [f"tap_{code}_ns" for code in range(CODES)]),
                          "delay line")
        sae = load_columns(self.directory / "model_taps_sae.txt")
        count = pulses(sae["v(sae)"], sae["v(vdd)"])
        if count != CODES:
            raise BenchError(f"the delay line fired {count} SAE pulses in {CODES} reads")
        return [values[f"tap_{code}_ns"] for code in range(CODES)]

    def wordline(self):
        names = ["clk_to_rden_ns", "clk_to_rden_next_ns", "rden_fall_ns", "rden_fall_next_ns",
                 "rden_to_rwl_ns", "rden_to_rwl_next_ns", "clk_to_wren_ns", "wren_to_wwl_ns",
                 "rden_to_rwl16_ns"]
        values = positive(figures(self.deck("wordline"), names), "control and decoder")
        return later_edge(values, ["clk_to_rden_ns", "rden_fall_ns", "rden_to_rwl_ns"])

    def bitline(self):
        names = ["data_bitline_ns", "replica_bitline_ns", "sae_to_q_rise_ns", "sae_to_q_fall_ns",
                 "cell_write_ns"]
        output = self.deck("bitline")
        values = positive(figures(output, names), "bitline and column")
        values.update(settled(figures(output, ["latch_setup_ns"]), "bitline and column"))
        return values

    def leak(self):
        output = self.deck("leak")
        if figures(output, ["data_held"])["data_held"] != 1:
            raise BenchError("the leakage deck's cells lost their checkerboard")
        values = positive(figures(output, ["tile_ua", "replica_tile_ua"]), "leakage")
        return DATA_TILES * values["tile_ua"] + REPLICA_TILES * values["replica_tile_ua"]

    def access(self, code):
        output = self.deck("access", [f".param held_code={code}"])
        values = figures(output, ["word14_ok", "clk_to_q_rise_ns", "clk_to_q_fall_ns"])
        if values["word14_ok"] != 1:
            raise BenchError("the transistor path read word 14 wrongly, so word 15 moves no output")
        positive({name: values[name] for name in ("clk_to_q_rise_ns", "clk_to_q_fall_ns")},
                 "transistor read path")
        stages = positive(figures(output, ["path_clk_to_rden_ns", "path_rden_to_sae_ns",
                                           "path_sae_to_q_ns"]), "transistor read path")
        values.update(stages)
        return values

    def model(self, path, count):
        """The model in Icarus under cocotb; its figures."""
        from cocotb_tools.runner import get_results, get_runner

        build = self.directory / "model_build"
        result = self.directory / "model_result.json"
        if result.exists():
            result.unlink()
        print("model: running the model in Icarus", flush=True)
        simulator = get_runner("icarus")
        simulator.build(sources=[str(source) for source in RTL], hdl_toplevel="tonwell8_model",
                        build_args=["-g2012"], build_dir=str(build), timescale=("1ns", "1ps"),
                        log_file=str(self.directory / "model_build.log"))
        environ = {"MODEL_VDD": repr(self.corner["vdd"]), "MODEL_TEMP": repr(self.corner["temp"]),
                   "MODEL_RESULT": str(result), "PYTHONPATH": str(ROOT)}
        xml = simulator.test(test_module="measure.model_tb", hdl_toplevel="tonwell8_model",
                             build_dir=str(build), test_dir=str(self.directory),
                             plusargs=[f"+model_params={path}"], extra_env=environ,
                             log_file=str(self.directory / "model_sim.log"))
        tests, failed = get_results(Path(xml))
        if tests == 0 or failed:
            raise BenchError(f"model testbench: {failed} of {tests} tests failed (model_sim.log)")
        log = (self.directory / "model_sim.log").read_text()
        check_model_log(log, count)
        return json.loads(result.read_text())


def main():
    runner = Runner(os.environ)
    corner = runner.corner
    print(f"model: corner {corner['name']}, {corner['vdd']:g} V, {corner['temp']:g} C", flush=True)

    # block runs for the parameters
    # The four block decks share nothing but the start-up file, so they run side by side, each
    # ngspice on one thread in this corner's folder.
    with ThreadPoolExecutor(BLOCK_DECKS) as pool:
        running = [pool.submit(block) for block in (runner.taps, runner.wordline, runner.bitline,
                                                    runner.leak)]
    taps, wordline, bitline, leak = [one.result() for one in running]
    values = parameters(corner, taps, wordline, bitline, leak)
    path = runner.directory / "model_params.txt"
    write_parameters(path, values)

    # model, then transistors at the model's code
    model = runner.model(path, len(values))
    transistor = runner.access(model["code"])
    transistor_ns = max(transistor["clk_to_q_rise_ns"], transistor["clk_to_q_fall_ns"])
    step_min, step_max = tap_steps(taps)

    report = {"model_access_ns": model["access_ns"],
              "transistor_access_ns": transistor_ns,
              "access_err_pct": access_error(model["access_ns"], transistor_ns),
              "model_code": model["code"],
              "model_cal_cycles": model["cal_cycles"],
              "model_cal_fail": model["fail"],
              "model_read_errors": model["read_errors"],
              "model_write_ns": model["write_ns"],
              "model_standby_ua": model["standby_ua"],
              "transistor_q_rise_ns": transistor["clk_to_q_rise_ns"],
              "transistor_q_fall_ns": transistor["clk_to_q_fall_ns"],
              "path_clk_to_rden_ns": transistor["path_clk_to_rden_ns"],
              "path_rden_to_sae_ns": transistor["path_rden_to_sae_ns"],
              "path_sae_to_q_ns": transistor["path_sae_to_q_ns"],
              "tap_step_min_pct": step_min,
              "tap_step_max_pct": step_max}
    report.update({name: value for name, value in values.items()
                   if name.endswith("_ns") or name.endswith("_ua")})
    report["cpu_s"] = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime + \
        resource.getrusage(resource.RUSAGE_CHILDREN).ru_stime
    for name, value in report.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, subprocess.TimeoutExpired, OSError, RuntimeError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
