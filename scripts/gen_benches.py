#!/usr/bin/env python3
"""Macro and recal bench writer"""

import sys

BITS = 16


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


def deck(name, supply, stop, logic_high):
    lines = [f"* tonwell8 {name} bench",
             f"* written by scripts/gen_benches.py, do not edit",
             "",
             ".include $ROOT/spice/t8_array.spice",
             ".include $ROOT/spice/t8_tile_load.spice",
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
    core_digital = (["clk_on_d", "rst_n_d", "recal_d", "ce_d", "we_d"] + [f"a_d{i}" for i in range(4)]
                    + [f"d_d{i}" for i in range(BITS)])
    core_analog = ["CLK_ON_L", "RST_N_L", "RECAL_L", "CE_L", "WE_L"] + [f"A_L{i}" for i in range(4)]
    core_analog += [f"D_L{i}" for i in range(BITS)]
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
              "* input drivers",
              "* Kit buffers give every input a real edge and source impedance.",
              "xdrive_clk CLK_SRC CLK_ON_L 0 0 VDRIVE VDRIVE CLK sky130_fd_sc_hd__and2_4"]
    pins = ["RST_N", "RECAL", "CE", "WE"] + [f"A{i}" for i in range(4)] + [f"D{i}" for i in range(BITS)]
    for analog, pin in zip(core_analog[1:], pins):
        lines.append(f"xdrive_{pin.lower()} {analog} 0 0 VDRIVE VDRIVE {pin} sky130_fd_sc_hd__buf_2")
    lines += ["",
              "* macro",
              wrap("xdut VDD 0 CLK RST_N RECAL CE WE " + seq("A", 4) + " " + seq("D", BITS) + " "
                   + seq("Q", BITS) + " READY CAL_FAIL " + seq("CAL_CODE", 4) + " tonwell8"),
              "",
              "* output loads: a kit flip-flop's D input and 10 fF"]
    for bit in range(BITS):
        lines.append(f"xload{bit} CLK Q{bit} 0 0 VDRIVE VDRIVE LOAD_Q{bit} sky130_fd_sc_hd__dfxtp_1")
        lines.append(f"cload{bit} Q{bit} 0 10f")
    waves = ("v(CLK) v(RST_N) v(READY) v(CAL_FAIL) " + seq("v(CAL_CODE", 4, ")") + " v(CE) v(WE) v(RECAL) "
             + seq("v(A", 4, ")") + " " + seq("v(D", BITS, ")") + " " + seq("v(Q", BITS, ")")
             + " v(VDD) v(xdut.SAE) v(xdut.RDEN) i(vmacro)")
    lines += ["",
              ".control",
              "set num_threads=1",
              wrap("save " + waves),
              "* A maximum step well above the print step lets quiet stretches pass quickly.",
              f"tran 50p {stop} 0 1n uic",
              "shell python3 $ROOT/measure/cpu.py",
              "set wr_singlescale",
              "set wr_vecnames",
              "linearize",
              wrap("wrdata waves.txt " + waves),
              ".endc",
              "",
              ".end"]
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    folder = sys.argv[1] if len(sys.argv) > 1 else "benches"
    benches = {
        "macro": deck("macro", "pwl(0 0 20n {vdd})", "2.7u", "vdd"),
        # the supply steps from 1.95 V to 1.4 V in 1 us while the clock is stopped
        "recal": deck("recal", "pwl(0 0 20n {1.95+0} 1.9u {1.95+0} 2.9u {1.4+0})", "4.9u", "1.95+0"),
    }
    for name, text in benches.items():
        print(f"writing {folder}/{name}.sp")
        with open(f"{folder}/{name}.sp", "w") as handle:
            handle.write(text)
