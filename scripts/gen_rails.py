#!/usr/bin/env python3
"""Rails bench deck writer"""

import re

CLOCK = 20.0          # ns
DECODE = 2.0          # ns from the clock edge to RDEN and WREN
WORDLINE = 0.5        # ns from an enable to its wordline
# t8_ctrl's SEN falls 7.24 ns after RDEN at ss, 1.4 V, -40 C (macro bench, kit cells extracted,
# signoff sim 2026-12-26); this bench holds it 5.0 ns, so its headers turn off earlier
SEN_AFTER_RDEN = 5.0  # ns
CYCLES = ["read 0", "read 1", "write 0", "write 1"]

# instance, schematic
BLOCKS = [("xrd", "xschem/t8_colrd.sch"), ("xsd", "xschem/t8_sdelay.sch"),
          ("xwr", "xschem/t8_colwr.sch")]


def inner_nets(path):
    """Labelled nets of a schematic, without its ports."""
    text = open(path).read()
    ports = set(re.findall(r"^C \{(?:ipin|opin|iopin)\.sym\}[^{]*\{name=\S+ lab=([^\s}]+)", text, re.M))
    labels = set(re.findall(r"^C \{lab_pin\.sym\}[^{]*\{name=\S+ lab=([^\s}]+)", text, re.M))
    nets = sorted(labels - ports)
    if not nets:
        raise SystemExit(f"gen_rails: no inner net found in {path}")
    return nets


def pwl(pulses):
    points = ["0 0"]
    for start, stop in pulses:
        points += [f"{start - 0.1:g}n 0", f"{start:g}n {{vdd}}", f"{stop - 0.1:g}n {{vdd}}", f"{stop:g}n 0"]
    lines = []
    for index in range(0, len(points), 6):
        lines.append(" ".join(points[index:index + 6]))
    return "pwl(" + "\n+ ".join(lines) + ")"


def wrap(words, first):
    lines, line = [], first
    for word in words:
        if len(line) + len(word) > 95:
            lines.append(line)
            line = "+"
        line += " " + word
    return lines + [line]


def deck():
    waves = {name: [] for name in ("rden", "pch", "pchw", "sen", "wren", "rwl0", "rwl1", "wwl0", "wwl1")}
    for cycle, access in enumerate(CYCLES):
        edge = cycle * CLOCK
        kind, word = access.split()
        enable = edge + DECODE
        fall = edge + CLOCK / 2 + 0.3
        if kind == "read":
            waves["pch"].append((edge + 1.0, edge + CLOCK / 2 + 0.7))
            waves["rden"].append((enable, fall))
            waves["sen"].append((enable, fall + SEN_AFTER_RDEN))
            waves[f"rwl{word}"].append((enable + WORDLINE, fall + 0.2))
        else:
            waves["pchw"].append((edge + 1.0, edge + CLOCK / 2 + 0.7))
            waves["wren"].append((enable, fall))
            waves[f"wwl{word}"].append((enable + WORDLINE, fall + 0.2))
    end = len(CYCLES) * CLOCK

    lines = ["* rails: inner nets of the read column, delay line and write column against the rails",
             "* Typed out by scripts/gen_rails.py: edit the script, not this file.", "",
             ".options klu", "",
             "vsupply vdd 0 {vdd}", "",
             "* read word 0, read word 1, then write both the other way, at 50 MHz",
             "* The enables come as t8_ctrl makes them, with the read column's precharge off through",
             "* the high phase of a read, the write column's through that of a write, and SEN held",
             f"* {SEN_AFTER_RDEN:g} ns after RDEN falls."]
    for name, pulses in waves.items():
        lines.append(f"v{name} {name}_in 0 {pwl(pulses)}")
    lines += [f"vwdata wdata_in 0 {pwl([(2 * CLOCK, 3 * CLOCK)])}",
              "vhigh high_in 0 {vdd}", "vlow low_in 0 0", "",
              "* drive every input through a kit buffer",
              "xbrden rden_in 0 0 vdd vdd RDEN sky130_fd_sc_hd__buf_4",
              "xbpch pch_in 0 0 vdd vdd PCH_N sky130_fd_sc_hd__buf_4",
              "xbpchw pchw_in 0 0 vdd vdd PCH_WN sky130_fd_sc_hd__buf_4",
              "xbsen sen_in 0 0 vdd vdd SEN sky130_fd_sc_hd__buf_4",
              "xbwren wren_in 0 0 vdd vdd WREN sky130_fd_sc_hd__buf_4"]
    for name in ("rwl0", "rwl1", "wwl0", "wwl1"):
        lines.append(f"xb{name} {name}_in 0 0 vdd vdd {name.upper()} sky130_fd_sc_hd__buf_4")
    lines += ["xbwdata wdata_in 0 0 vdd vdd WDATA sky130_fd_sc_hd__buf_2",
              "xbhigh high_in 0 0 vdd vdd HIGH sky130_fd_sc_hd__buf_2",
              "xblow low_in 0 0 vdd vdd LOW sky130_fd_sc_hd__buf_2", "",
              "* delay line at code 8, late enough at every corner for the bench's wordline",
              "xsd RDEN LOW LOW LOW HIGH SAE vdd 0 t8_sdelay",
              "* SAE load of the 15 other drawn columns: the local buffer's input, about 1.0 fF,",
              "* and 2.13 fF of extracted strap each",
              "csae SAE 0 47f", "",
              "* read and write column on four cells, Q into a kit flip-flop and 10 fF",
              "* Word 0 discharges the read bitline until it is written, word 1 the other way round.",
              "xrd RBL PCH_N SAE SEN Q vdd 0 t8_colrd",
              "xwr WBL WBLB WDATA WREN PCH_WN vdd 0 t8_colwr",
              "xcell0 WWL0 RWL0 WBL WBLB RBL vdd 0 t8_cell",
              "xcell1 WWL1 RWL1 WBL WBLB RBL vdd 0 t8_cell",
              "xcell2 LOW LOW WBL WBLB RBL vdd 0 t8_cell",
              "xcell3 LOW LOW WBL WBLB RBL vdd 0 t8_cell",
              "crbl RBL 0 9.4f", "cwbl WBL 0 9.4f", "cwblb WBLB 0 9.4f",
              "xflop SAE Q 0 0 vdd vdd qflop sky130_fd_sc_hd__dfxtp_1", "cq Q 0 10f",
              ".ic v(xcell0.QB)={vdd} v(xcell0.Q)=0 v(xcell1.QB)=0 v(xcell1.Q)={vdd}",
              ".ic v(xcell2.QB)={vdd} v(xcell2.Q)=0 v(xcell3.QB)=0 v(xcell3.Q)={vdd}", "",
              ".control", "set num_threads=1", "",
              "* every inner net of the three blocks, for measure/rails.py"]
    nets = ["vdd", "Q"]
    for instance, path in BLOCKS:
        nets += [f"{instance}.{net}" for net in inner_nets(path)]
    lines += wrap(nets, "save")
    lines += [f"tran 10p {end:g}n 0 10p", "set filetype=binary", "write rails.raw",
              "shell python3 $ROOT/measure/cpu.py", "",
              "* Q after each read",
              "let half = 0.5*v(vdd)[0]"]
    reads = [(cycle, access) for cycle, access in enumerate(CYCLES) if access.startswith("read")]
    checks = []
    for cycle, access in reads:
        name = f"q_cycle{cycle}"
        lines.append(f"meas tran {name} find v(Q) at={cycle * CLOCK + CLOCK - 1:g}n")
        # word 0 discharges the bitline, word 1 does not
        low = access == "read 0"
        checks.append(f"({name} {'lt' if low else 'gt'} half)")
    lines += ["let reads_ok = " + " & ".join(checks), "print reads_ok", ".endc", "", ".end"]
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    print("writing benches/rails.sp")
    with open("benches/rails.sp", "w") as handle:
        handle.write(deck())
