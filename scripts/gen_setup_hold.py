#!/usr/bin/env python3
"""Setup and hold bench writer"""

START = 5.0           # ns to the first source clock edge
CLOCK = 20.0          # ns
EDGE = 0.2            # ns, source edges ahead of the kit drivers
JUDGE = 6.0           # ns from a source clock edge to reading the flop
LOW, HIGH = -3.0, 3.0 # ns, bracket of every search
STEPS = 9             # bisections after the two bracket runs, 12 ps at the end

# input, the flop output that captures it
INPUTS = [("ce", "xctrl.CE_Q"), ("we", "xctrl.WE_Q"), ("a0", "AQ0"), ("d0", "WDATA0")]

# estimated loads of the blocks that t8_ctrl drives in the macro
LOADS = [("AQ0 AQ1 AQ2 AQ3", "12f", "inverter and two predecode gates of t8_rowdec, and wire"),
         ("SEL_R", "30f", "replica enables of t8_rowdec"),
         ("RDEN", "60f", "17 row gates and the delay line's input"),
         ("WREN", "110f", "as in the model bench's read-path decks"),
         ("PCH_N", "29f", "16 read precharge gates of t8_colrd"),
         ("PCH_WN", "48f", "32 write precharge gates of t8_colwr"),
         ("SEN", "25f", "16 sense header gates of t8_colrd, and wire"),
         (" ".join(f"WDATA{bit}" for bit in range(16)), "6f", "one t8_colwr data input and wire"),
         ("CODE0 CODE1 CODE2 CODE3", "25f", "tap mux selects of t8_sdelay")]


def edge(cycle):
    return START + CLOCK * cycle


def fmt(value):
    return f"{value:.7g}n"


def netlist():
    wdata = " ".join(f"WDATA{bit}" for bit in range(16))
    lines = ["* setup_hold: setup and hold of CE, WE, A and D against CLK at t8_ctrl's input flops",
             "* Typed out by scripts/gen_setup_hold.py: edit the script, not this file.",
             "",
             "* supplies",
             "vsup vsup 0 {vdd}",
             "rsup vsup vdd 0.5",
             "vbench vbench 0 {vdd}",
             "rbench vbench vdrive 0.5",
             "",
             "* clock, driven as in the macro bench",
             f"vclock clock 0 pulse(0 {{vdd}} {fmt(START - EDGE / 2)} {EDGE * 1000:g}p {EDGE * 1000:g}p "
             f"{fmt(CLOCK / 2 - EDGE)} {fmt(CLOCK)})",
             "rclock clock clock_r 50",
             "xclock_buffer clock_r 0 0 vdrive vdrive clock_src sky130_fd_sc_hd__clkbuf_2",
             "xdrive_clk clock_src vdrive 0 0 vdrive vdrive CLK sky130_fd_sc_hd__and2_4",
             "xtap_clk CLK 0 0 vdd vdd clock_tap sky130_fd_sc_hd__buf_2",
             "",
             "* inputs under test, each through a kit driver",
             "* The control loop rewrites every source before each transient, in units of the",
             "* supply, so that its levels need no number from a run."]
    for name, _ in INPUTS:
        lines.append(f"v{name} {name}_unit 0 pwl(0 0 1 0)")
        lines.append(f"e{name} {name}_src 0 {name}_unit 0 {{vdd}}")
        lines.append(f"xdrive_{name} {name}_src 0 0 vdrive vdrive {name.upper()} sky130_fd_sc_hd__buf_2")
    lines += ["",
              "* inputs held: READY high, so the core's requests are taken, the rest low",
              "xdrive_ready vdrive 0 0 vdrive vdrive READY sky130_fd_sc_hd__buf_2",
              "xdrive_low 0 0 0 vdrive vdrive DLOW sky130_fd_sc_hd__buf_2",
              "",
              "* control block"]
    inputs = ["CLK", "READY", "CE", "WE", "A0"] + ["DLOW"] * 3 + ["D0"] + ["DLOW"] * 15
    inputs += ["DLOW"] * 8
    lines.append("xctrl " + " ".join(inputs))
    lines.append(f"+ AQ0 AQ1 AQ2 AQ3 SEL_R RDEN WREN PCH_N PCH_WN SEN {wdata}")
    lines.append("+ CODE0 CODE1 CODE2 CODE3 vdd 0 t8_ctrl")
    lines += ["", "* loads of the next stages (estimate)"]
    for nets, value, reason in LOADS:
        lines.append(f"* {reason}")
        for net in nets.split():
            lines.append(f"cl_{net.lower()} {net} 0 {value}")
    lines.append("")
    return lines


def source(name, setup, hold):
    """PWL of one input: setup rise at edge 1 and fall at edge 2, hold fall at edge 3 and rise at edge 4.

    setup and hold are the names of the control vectors that hold the source offsets in ns."""
    points = [("0", "0"),
              (f"{edge(1)}e-9-{setup}*1e-9", "0"), (f"{edge(1) + EDGE}e-9-{setup}*1e-9", "1"),
              (f"{edge(2)}e-9-{setup}*1e-9", "1"), (f"{edge(2) + EDGE}e-9-{setup}*1e-9", "0"),
              (f"{edge(2) + CLOCK / 2}e-9", "0"), (f"{edge(2) + CLOCK / 2 + EDGE}e-9", "1"),
              (f"{edge(3)}e-9+{hold}*1e-9", "1"), (f"{edge(3) + EDGE}e-9+{hold}*1e-9", "0"),
              (f"{edge(4)}e-9+{hold}*1e-9", "0"), (f"{edge(4) + EDGE}e-9+{hold}*1e-9", "1")]
    lines = []
    words = []
    for index, (time, level) in enumerate(points):
        if time == "0":
            words += ["0", level]
            continue
        lines.append(f"  let p{index} = {time}")
        words += [f"$&p{index}", level]
    lines.append(f"  alter @v{name}[pwl] = [ " + " ".join(words) + " ]")
    return lines


def control():
    saved = " ".join(["CLK"] + [name.upper() for name, _ in INPUTS] + [node for _, node in INPUTS])
    end = edge(4) + JUDGE + 0.5
    lines = [".control", "set num_threads=1", f"save {saved} READY", "",
             "* A failed measure keeps its old value, so every one starts from a value it cannot",
             "* take (times below 0, voltages below -10 V) and is checked."]
    for name, _ in INPUTS:
        for kind in ("setup", "hold"):
            lines += [f"let lo_{kind}_{name} = {LOW}", f"let hi_{kind}_{name} = {HIGH}",
                      f"let ok_{kind}_{name} = 1", f"let pin_{kind}_{name} = 0"]
    lines += ["let step = 0",
              f"while step < {STEPS + 2}",
              "  * try the low end, then the high end, then bisect"]
    for name, _ in INPUTS:
        for kind in ("setup", "hold"):
            lines += [f"  let at_{kind}_{name} = (lo_{kind}_{name} + hi_{kind}_{name})/2",
                      "  if step = 0",
                      f"    let at_{kind}_{name} = lo_{kind}_{name}",
                      "  end",
                      "  if step = 1",
                      f"    let at_{kind}_{name} = hi_{kind}_{name}",
                      "  end"]
    for name, _ in INPUTS:
        lines += source(name, f"at_setup_{name}", f"at_hold_{name}")
    lines += [f"  tran 20p {fmt(end)} 0 1n",
              "  let vs = v(READY)[length(v(READY)) - 1]",
              "  let half = vs/2",
              "",
              "  * read each flop after edges 1 to 4 and the pin edges around them"]
    lines += [f"  let clk{k} = -1" for k in range(1, 5)]
    lines += [f"  meas tran clk{k} when v(CLK)=half rise={k + 1}" for k in range(1, 5)]
    lines += ["  if clk1 < 0 | clk2 < 0 | clk3 < 0 | clk4 < 0", "    echo \"error: CLK has too few rising edges\"", "    quit 1", "  end"]
    for name, node in INPUTS:
        pin = name.upper()
        lines += ["  let q1 = -100", "  let q2 = -100", "  let q3 = -100", "  let q4 = -100"]
        for k in range(1, 5):
            lines.append(f"  meas tran q{k} find v({node}) at={edge(k) + JUDGE}e-9")
        lines += ["  let x1 = -1", "  let x2 = -1", "  let x3 = -1", "  let x4 = -1",
                  f"  meas tran x1 when v({pin})=half rise=1",
                  f"  meas tran x2 when v({pin})=half fall=1",
                  f"  meas tran x3 when v({pin})=half fall=2",
                  f"  meas tran x4 when v({pin})=half rise=3",
                  "  if q1 < -10 | q2 < -10 | q3 < -10 | q4 < -10 | x1 < 0 | x2 < 0 | x3 < 0 | x4 < 0",
                  f"    echo \"error: a measure of {name} failed\"",
                  "    quit 1",
                  "  end",
                  "  * In a let, > and < would redirect the output, so the comparisons are gt and lt.",
                  "  let setup_pass = (q1 gt half) & (q2 lt half)",
                  "  let hold_pass = (q3 gt half) & (q4 lt half)",
                  "  let setup_pin = 1e9*(clk1 - x1)",
                  "  if 1e9*(clk2 - x2) > setup_pin",
                  "    let setup_pin = 1e9*(clk2 - x2)",
                  "  end",
                  "  let hold_pin = 1e9*(x3 - clk3)",
                  "  if 1e9*(x4 - clk4) > hold_pin",
                  "    let hold_pin = 1e9*(x4 - clk4)",
                  "  end"]
        for kind in ("setup", "hold"):
            lines += [f"  if step = 0 & {kind}_pass = 1",
                      f"    echo \"error: {kind} of {name} passes at the low end of the bracket\"",
                      f"    let ok_{kind}_{name} = 0",
                      "  end",
                      f"  if step = 1 & {kind}_pass = 0",
                      f"    echo \"error: {kind} of {name} fails at the high end of the bracket\"",
                      f"    let ok_{kind}_{name} = 0",
                      "  end",
                      f"  if {kind}_pass",
                      f"    let hi_{kind}_{name} = at_{kind}_{name}",
                      f"    let pin_{kind}_{name} = {kind}_pin",
                      "  else",
                      f"    let lo_{kind}_{name} = at_{kind}_{name}",
                      "  end"]
    lines += ["  destroy all", "  let step = step + 1", "end", "",
              "* print the pin offsets at the passing end of each search"]
    for name, _ in INPUTS:
        for kind in ("setup", "hold"):
            lines += [f"if ok_{kind}_{name}",
                      f"  echo \"{kind}_{name}_ns = $&pin_{kind}_{name}\"",
                      "end"]
    lines += ["shell python3 $ROOT/measure/cpu.py", ".endc", ".end"]
    return lines


def deck():
    return "\n".join(netlist() + control()) + "\n"


if __name__ == "__main__":
    print("writing benches/setup_hold.sp")
    with open("benches/setup_hold.sp", "w") as handle:
        handle.write(deck())
