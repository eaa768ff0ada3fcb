#!/usr/bin/env python3
"""Macro and recal bench writer"""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from measure.access import fill_value  # noqa: E402

BITS = 16
# block rails of tonwell8_core, in its port order
RAILS = ["ctrl", "dec", "array", "delay", "read", "write", "logic"]


def seq(prefix, count, suffix=""):
    return " ".join(f"{prefix}{i}{suffix}" for i in range(count))


def wrap(words):
    lines, line = [], ""
    for word in words.split():
        if len(line) + len(word) > 95:
            lines.append(line.rstrip())
            line = "+ "
        line += word + " "
    lines.append(line.rstrip())
    return "\n".join(lines)


# time steps
# The macro bench times the calibration's reads, and at 1.4 V ngspice's own step control is too
# coarse for them: RDEN rises over about 1.3 ns, and with steps of up to 1 ns ngspice stepped 0.2
# to 0.6 ns through RDEN's edge and the delay line at ss_1v40_m40, so the calibration's two reads
# of one code came out 0.335 delay steps apart (signoff sim at commit 96ecccb); with steps of at
# most 0.2 ns over the whole run they kept within 0.078 steps at ss_1v40_m40, 0.126 at fs_1v40_m40
# and 0.162 at sf_1v40_125 (signoff sim at commit fe57602). Only the calibration reads that figure,
# so the deck keeps the step short while READY is low and no longer: a 600 MHz sine on a capacitor
# of its own, gated off by READY, bounds the step through ngspice's truncation error to about
# 0.18 ns, and after calibration the step may grow to 1 ns. On the first 450 ns of the
# ss_1v40_m40 deck (scratch copies, 2026-12-27) the sine gave 0.113 steps in 270 time points a
# 50 ns against 300 with the 0.2 ns bound; 400 MHz gave 0.170 steps in 212, 900 MHz 0.015 steps in
# 365. At 1.8 V and 1.95 V the edges are fast, and 1 ns kept the calibration's reads within 0.047
# steps at tt and 0.092 at ff_1v95_125 (clean-clone run of eb125be), so the sine is off there.
# The recal bench counts cycles and bits only.
STEP_BOUND = ("{vdd < 1.5 ? 1 : 0}", "600e6")
# bench: (print step, maximum step, the deck's comment)
STEPS = {
    "macro": ("20p", "1n",
              "* The step may grow to 1 ns once calibration is done (STEPLIM above)."),
    "recal": ("50p", "1n", "* A maximum step well above the print step lets quiet stretches pass quickly."),
}


def deck(bench, supply, stop, logic_high):
    name = bench
    lines = [f"* tonwell8 {name} bench",
             "* Typed out by scripts/gen_benches.py: edit the script, not this file.",
             "",
             ".include $ROOT/spice/t8_array.spice",
             ".include $ROOT/spice/tonwell8.spice",
             "",
             "* logic, bench core and their bridges",
             "* The input threshold is one fixed voltage, because the recal bench moves the supply and",
             "* a band between two thresholds gives an unknown state that Verilog counts as an extra",
             "* clock edge on slow edges. Output edges and delays are those of a synthesised kit cell.",
             '.model tonwell8_cal_model d_cosim simulation="$ROOT/build/cosim/tonwell8_cal.so" delay=300p',
             "* Two d_cosim instances must pass cm_irreversible() different values, or ngspice crashes.",
             "* The bench core is built by Verilator with no timing and acts only on the clock's edges.",
             f'.model t8_core_model d_cosim simulation="$ROOT/build/cosim/t8_core_{name}.so"',
             "+ delay=100p irreversible=2",
             ".model t8_to_logic adc_bridge in_low=0.7 in_high=0.7 rise_delay=20p fall_delay=20p",
             f".model t8_from_logic dac_bridge out_low=0 out_high={{{logic_high}}} out_undef={{({logic_high})/2}}",
             "+ input_load=2f t_rise=100p t_fall=100p",
             "",
             "* XSPICE lowers trtol to 1 when a deck holds code models, which triples the time points.",
             "* The usual 7 is kept, since every bridge edge is a breakpoint of its own.",
             ".options klu xtrtol=7",
             "* A device whose terminal voltages have not moved since the last iteration keeps its",
             "* evaluation (bypass), which took 14% off the transient of this deck at tt.",
             ".options bypass=1",
             "",
             "* supplies",
             "* The supplies ramp up from zero and the run skips the operating point, which takes",
             "* minutes on this many devices and leaves the latches metastable. The macro has its own",
             "* source, so power counts the macro alone.",
             f"vmacro SUPPLY 0 {supply}",
             "rmacro SUPPLY VDD 0.5",
             f"vbench VBENCH 0 {supply}",
             "rbench VBENCH VDRIVE 0.5",
             ""]
    # core outputs, top bit last here
    launched = ["recal", "ce", "we"] + [f"a{i}" for i in range(4)] + ["d_even", "d_odd"]
    core_digital = ["clk_on_d", "rst_n_d"] + [f"{name}_d" for name in launched] + ["done_d"]
    core_analog = ["CLK_ON_L", "RST_N_L"] + [f"{name.upper()}_L" for name in launched] + ["DONE_L"]
    lines += ["* clock source, gated by the bench core",
              f"vclock CLOCK 0 pulse(0 {{{logic_high}}} 10n 200p 200p 9.8n 20n)",
              "rclock CLOCK CLOCK_R 50",
              "xclock_buffer CLOCK_R 0 0 VDRIVE VDRIVE CLK_SRC sky130_fd_sc_hd__clkbuf_2",
              "",
              "* bench core",
              "xready_tap READY 0 0 VDRIVE VDRIVE READY_TAP sky130_fd_sc_hd__buf_1",
              "abench_in [CLK_SRC READY_TAP] [clock_d ready_d] t8_to_logic",
              "* d_cosim puts the first node of a list on the top bit of the vector.",
              wrap("acore [clock_d ready_d] [" + " ".join(reversed(core_digital)) + "] t8_core_model"),
              wrap("abench_out [" + " ".join(core_digital) + "] [" + " ".join(core_analog)
                   + "] t8_from_logic"),
              "",
              "* core registers",
              "* Requests leave kit flip-flops a clock-to-Q after the rising edge of CLK, as from a",
              "* core, and reset clears the control registers. The data is always a checkerboard or",
              "* its inverse, so one flip-flop drives the even bits and one the odd bits, each pin",
              "* through a driver of its own.",
              "xdrive_clk CLK_SRC CLK_ON_L 0 0 VDRIVE VDRIVE CLK sky130_fd_sc_hd__and2_4"]
    for name in launched:
        if name in ("recal", "ce", "we"):
            lines.append(f"xreg_{name} CLK {name.upper()}_L RST_N_L 0 0 VDRIVE VDRIVE {name.upper()}_Q "
                         "sky130_fd_sc_hd__dfrtp_1")
        else:
            lines.append(f"xreg_{name} CLK {name.upper()}_L 0 0 VDRIVE VDRIVE {name.upper()}_Q "
                         "sky130_fd_sc_hd__dfxtp_1")
    lines += ["", "* input drivers", "* Kit buffers give every input a real edge and source impedance.",
              "xdrive_rst_n RST_N_L 0 0 VDRIVE VDRIVE RST_N sky130_fd_sc_hd__buf_2"]
    pins = ["RECAL", "CE", "WE"] + [f"A{i}" for i in range(4)]
    for pin in pins:
        lines.append(f"xdrive_{pin.lower()} {pin}_Q 0 0 VDRIVE VDRIVE {pin} sky130_fd_sc_hd__buf_2")
    for bit in range(BITS):
        source = "D_ODD_Q" if bit % 2 else "D_EVEN_Q"
        lines.append(f"xdrive_d{bit} {source} 0 0 VDRIVE VDRIVE D{bit} sky130_fd_sc_hd__buf_2")
    signals = ("CLK RST_N RECAL CE WE " + seq("A", 4) + " " + seq("D", BITS) + " "
               + seq("Q", BITS) + " READY CAL_FAIL " + seq("CAL_CODE", 4))
    if bench == "macro":
        lines += ["",
                  "* macro, each block's rail through a probe of its own",
                  "* The probes are zero-volt sources of the bench on the pins of tonwell8_core, which",
                  "* tonwell8 ties to its one VDD, so the circuit is the macro's and power by block",
                  "* needs no second run."]
        lines += [f"vrail_{rail} VDD VDD_{rail.upper()} 0" for rail in RAILS]
        lines.append(wrap("xdut " + " ".join(f"VDD_{rail.upper()}" for rail in RAILS) + " 0 "
                          + signals + " tonwell8_core"))
        core = "xdut"
    else:
        lines += ["", "* macro", wrap("xdut VDD 0 " + signals + " tonwell8")]
        core = "xdut.xcore"
    if bench == "recal":
        lines += ["",
                  "* stored data",
                  "* Every word holds fill_value (measure/access.py) from the start, so no writes",
                  "* come before the supply step. The node that stores 1 starts at 0.4 V, below a",
                  "* junction's turn-on, and rises with the supply, which ramps from zero.",
                  "* The names are the extracted tile's (xr0c1_q); the schematic tile names the node",
                  "* xr0c1.q, so this deck cannot run with --schematic, as the margin deck cannot."]
        for word in range(16):
            for bit in range(BITS):
                cell = (f"{core}.xarray.xtile_r{word // 4}c{bit // 4}"
                        f".xr{word % 4}c{bit % 4}")
                high, low = ("q", "qb") if (fill_value(word) >> bit) & 1 else ("qb", "q")
                lines.append(f".ic v({cell}_{high})=0.4 v({cell}_{low})=0")
    lines += [
              "",
              "* output loads: a kit flip-flop's D input (1.68 fF in the kit's Liberty for",
              "* sky130_fd_sc_hd__dfxtp_1 at tt, 1.8 V, 25 C) and 10 fF of wire. The flip-flop itself",
              "* is left out: its 24 devices a bit would add 384 to the deck, and the cost of loading",
              "* a deck grows with the square of its devices."]
    for bit in range(BITS):
        lines.append(f"cload{bit} Q{bit} 0 11.68f")
    waves = ("v(CLK) v(RST_N) v(READY) v(CAL_FAIL) " + seq("v(CAL_CODE", 4, ")") + " v(CE) v(WE) v(RECAL) "
             + seq("v(A", 4, ")") + " " + seq("v(D", BITS, ")") + " " + seq("v(Q", BITS, ")")
             + f" v(VDD) v({core}.SAE) v({core}.RDEN) i(vmacro)")
    if bench == "macro":
        # the read column's precharge and sense header enables and one read bitline, to read
        # that the headers stay on until the bitline is precharged again
        waves += f" v({core}.PCH_N) v({core}.SEN) v({core}.RBL0)"
        waves += " " + " ".join(f"i(vrail_{rail})" for rail in RAILS)
    if bench == "macro":
        gain, frequency = STEP_BOUND
        lines += ["",
                  "* step bound while calibrating at 1.4 V",
                  "* A sine on a capacitor of its own holds ngspice's step to about 0.18 ns through",
                  "* its truncation error while READY is low, so that the calibration's reads are",
                  "* timed finely, and lets it grow once READY rises. It is off at 1.8 V and 1.95 V.",
                  ".param steplim_on = " + gain,
                  f"bsteplim STEPLIM 0 v = steplim_on * (v(READY) < 0.7 ? sin(2 * 3.14159265 * {frequency} * time) : 0)",
                  "csteplim STEPLIM 0 1p"]
    lines += ["",
              ".control",
              "set num_threads=1",
              wrap("save " + waves),
              "* DONE_L is saved as well, because the stop condition can only read a saved vector.",
              "save v(DONE_L)",
              "* The core raises DONE at the end of its standby window, which ends the run.",
              "stop when v(DONE_L) > 0.7",
              STEPS[bench][2],
              f"tran {STEPS[bench][0]} {stop} 0 {STEPS[bench][1]} uic",
              "shell python3 $ROOT/measure/cpu.py",
              "* The raw time points are written, because linearize would pad a stopped run with",
              "* zeros up to the nominal end.",
              "set wr_singlescale",
              "set wr_vecnames",
              wrap("wrdata waves.txt " + waves),
              ".endc",
              "",
              ".end"]
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    folder = sys.argv[1] if len(sys.argv) > 1 else "benches"
    benches = {
        "macro": deck("macro", "pwl(0 0 20n {vdd})", "3.2u", "vdd"),
        # the supply steps from 1.95 V to 1.4 V in 0.2 us while the clock is stopped
        "recal": deck("recal", "pwl(0 0 20n {1.95+0} 0.44u {1.95+0} 0.64u {1.4+0})", "2.3u", "1.95+0"),
    }
    for name, text in benches.items():
        print(f"writing {folder}/{name}.sp")
        with open(f"{folder}/{name}.sp", "w") as handle:
            handle.write(text)
