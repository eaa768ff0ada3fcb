#!/usr/bin/env python3
"""Margin bench writer"""

import sys

ROWS = 17
REPLICA = 16
WORD = 15
START = 5.0           # ns of precharge before the first clock edge
CLOCK = 20.0          # ns
EDGE = 0.2            # ns
SETTLE = 0.3          # ns from the clock edge to a new address, code or data
DECODE = 2.0          # ns from the clock edge to RDEN or WREN
WRITES = ROWS
SWEEP = 32            # replica reads, two for each code
MEASURE = 2           # word 0, then word 15, after the last code of the sweep

# Column A is calibrated on its replica bit (0) and holds 0 in every data row but word 15, so
# leakage speeds its replica read and the code comes out as early as it can. Column B reads
# word 15 (0) with every other cell at 1, so no leakage helps it. Word 15 of column A holds 1,
# so the same read shows the keeper against 16 leaking cells.
DATA_A = [1 if row == WORD else 0 for row in range(ROWS)]
DATA_B = [0 if row == WORD else 1 for row in range(ROWS)]

# Estimated loads of the 14 columns that the bench leaves out: per column an NRA gate
# (1.5 fF) and 3.7 um of metal-1 (0.75 fF) on a read wordline, two access gates (2 fF) and
# wire on a write wordline, and about 3.5 fF of latch clock gates on SAE.
RWL_LOAD = "31f"
WWL_LOAD = "38f"
SAE_LOAD = "50f"
BITLINE_C = "0.55f"   # per cell pitch, as in the array
BITLINE_R = "2.4"

# Trip point ramp and the inputs held during it: precharge off, no access.
TRIP_RAMP = 400.0     # ns, from 0.35 to 0.75 of the supply
HOLD = [("a0", 0), ("a1", 0), ("a2", 0), ("a3", 0), ("selr", 0), ("rden", 0), ("wren", 0),
        ("pchn", "$&vs"), ("clk", 0), ("wda", 0), ("wdb", 0),
        ("c0", 0), ("c1", 0), ("c2", 0), ("c3", 0)]


def edge_time(cycle):
    return START + CLOCK * cycle


def fmt(value):
    return f"{value:.7g}n"


class Wave:
    """PWL of a logic input that changes SETTLE after chosen clock edges."""

    def __init__(self, initial):
        self.points = [(0.0, initial)]

    def set(self, time, value):
        last = self.points[-1][1]
        if value != last:
            self.points.append((time, last))
            self.points.append((time + EDGE, value))

    def pulse(self, start, stop):
        self.set(start, "1")
        self.set(stop, "0")

    def spice(self, name, node):
        words = []
        for time, value in self.points:
            level = "0" if value == "0" else "{vdd}"
            words.append(f"{fmt(time)} {level}")
        lines = [f"v{name} {node} 0 pwl("]
        for index in range(0, len(words), 6):
            lines.append("+ " + " ".join(words[index:index + 6]))
        lines[-1] += ")"
        return lines


def stimulus():
    address = [Wave("0") for _ in range(4)]
    select = Wave("0")
    code = [Wave("0") for _ in range(4)]
    data_a, data_b = Wave("0"), Wave("0")
    rden, wren = Wave("0"), Wave("0")
    precharge = Wave("0")
    clock = Wave("0")

    cycles = WRITES + SWEEP + MEASURE
    for cycle in range(cycles):
        edge = edge_time(cycle)
        clock.pulse(edge, edge + CLOCK / 2)
        precharge.set(edge, "1")
        precharge.set(edge + CLOCK / 2 + 0.4, "0")
        change = edge + SETTLE
        if cycle < WRITES:
            row = cycle
            for bit in range(4):
                address[bit].set(change, str((row >> bit) & 1) if row < REPLICA else "0")
            select.set(change, "1" if row == REPLICA else "0")
            data_a.set(change, str(DATA_A[row]))
            data_b.set(change, str(DATA_B[row]))
            wren.pulse(edge + DECODE, edge + CLOCK / 2)
            continue
        sweep_code = min((cycle - WRITES) // 2, 15)
        for bit in range(4):
            code[bit].set(change, str((sweep_code >> bit) & 1))
        select.set(change, "1")
        rden.pulse(edge + DECODE, edge + CLOCK / 2)

    waves = [("a0", "a0_in", address[0]), ("a1", "a1_in", address[1]),
             ("a2", "a2_in", address[2]), ("a3", "a3_in", address[3]),
             ("selr", "selr_in", select), ("rden", "rden_in", rden), ("wren", "wren_in", wren),
             ("pchn", "pchn_in", precharge), ("clk", "clk_in", clock),
             ("wda", "wda_in", data_a), ("wdb", "wdb_in", data_b),
             ("c0", "c0_in", code[0]), ("c1", "c1_in", code[1]),
             ("c2", "c2_in", code[2]), ("c3", "c3_in", code[3])]
    lines = []
    for name, node, wave in waves:
        lines += wave.spice(name, node)
    lines.append("")
    lines.append("* buffer every input")
    for name, node, _ in waves:
        lines.append(f"xb{name} {node} 0 0 vdd vdd {name.upper()} sky130_fd_sc_hd__buf_2")
    return lines


def column(tag):
    lines = [f"* column {tag}"]
    for row in range(ROWS):
        lines.append(f"x{tag}{row} WWL{row} RWL{row} WBL{tag} WBLB{tag} rbl{tag}_{row} vdd 0 t8_cell")
    lines.append(f"rrbl{tag}_s RBL{tag} rbl{tag}_0 {BITLINE_R}")
    for row in range(ROWS):
        lines.append(f"crbl{tag}_{row} rbl{tag}_{row} 0 {BITLINE_C}")
        if row:
            lines.append(f"rrbl{tag}_{row} rbl{tag}_{row - 1} rbl{tag}_{row} {BITLINE_R}")
    lines.append(f"cwbl{tag} WBL{tag} 0 {{{ROWS}*{BITLINE_C[:-1]}e-15}}")
    lines.append(f"cwblb{tag} WBLB{tag} 0 {{{ROWS}*{BITLINE_C[:-1]}e-15}}")
    lines.append(f"xrd{tag} RBL{tag} PCHN SAE Q{tag} vdd 0 t8_colrd")
    lines.append(f"xwr{tag} WBL{tag} WBLB{tag} WD{tag.upper()} WREN PCHN vdd 0 t8_colwr")
    lines.append(f"xff{tag} CLK Q{tag} 0 0 vdd vdd qf{tag} sky130_fd_sc_hd__dfxtp_1")
    lines.append(f"xqb{tag} Q{tag} 0 0 vdd vdd qb{tag} sky130_fd_sc_hd__buf_2")
    lines.append(f"cq{tag} Q{tag} 0 10f")
    lines.append("* sense trip point: forced only in the last transient")
    lines.append(f"rforce{tag} force RBL{tag} 1e12")
    lines.append("")
    return lines


def control():
    first_read = WRITES
    end = edge_time(WRITES + SWEEP + MEASURE)
    lines = [".control", "set num_threads=1",
             "save RBLa RBLb SAE RDEN Qa vdd xrda.SN xrdb.SN force",
             "",
             "* sweep the code on the replica row",
             "* The run halts after each code's second read. At the first code read as 0 twice it",
             "* turns the address and code sources to word 0 and then word 15 with one code more,",
             "* so the longer codes are never simulated.",
             f"stop when time > {(edge_time(first_read + 2) - 0.5) * 1e-9:.6g}",
             f"tran 20p {fmt(end)} 0 1n",
             "let vs = v(vdd)[0]",
             "let half = vs/2",
             "let pass = -1",
             "let code = 0",
             "let next = 0",
             "while code < 16",
             f"  let tfirst = {START}e-9 + {CLOCK}e-9*({first_read} + 2*code) + {CLOCK - 1}e-9",
             f"  let tsecond = tfirst + {CLOCK}e-9",
             "  meas tran qfirst find v(Qa) at=$&tfirst",
             "  meas tran qsecond find v(Qa) at=$&tsecond",
             "  let next = code + 1",
             "  if qfirst < half",
             "    if qsecond < half",
             "      let pass = code",
             "      break",
             "    end",
             "  end",
             "  let code = code + 1",
             "  if code < 16",
             "    delete all",
             f"    let tnext = tsecond + {2 * CLOCK + 0.5}e-9",
             "    stop when time > $&tnext",
             "    resume",
             "  end",
             "end",
             "",
             "* apply the calibration rule: first code read as 0 twice, plus one",
             "let cal = pass + 1",
             "if pass < 0",
             "  let cal = 15",
             "end",
             "if cal > 15",
             "  let cal = 15",
             "end",
             "echo \"pass_code = $&pass\"",
             "",
             "* read word 0, then word 15, with the calibrated code",
             f"let tword0 = {START}e-9 + {CLOCK}e-9*({first_read} + 2*next) + {SETTLE}e-9",
             f"let tword15 = tword0 + {CLOCK}e-9",
             f"let tedge = {EDGE}e-9",
             "let tend = tword15 + 19e-9",
             "let tword0ramp = tword0 + tedge",
             "let tword15ramp = tword15 + tedge",
             "let old = vs*(next - 2*floor(next/2))",
             "let new = vs*(cal - 2*floor(cal/2))",
             "alter @vc0[pwl] = [ 0 $&old $&tword0 $&old $&tword0ramp $&new ]",
             "let old = vs*(floor(next/2) - 2*floor(next/4))",
             "let new = vs*(floor(cal/2) - 2*floor(cal/4))",
             "alter @vc1[pwl] = [ 0 $&old $&tword0 $&old $&tword0ramp $&new ]",
             "let old = vs*(floor(next/4) - 2*floor(next/8))",
             "let new = vs*(floor(cal/4) - 2*floor(cal/8))",
             "alter @vc2[pwl] = [ 0 $&old $&tword0 $&old $&tword0ramp $&new ]",
             "let old = vs*floor(next/8)",
             "let new = vs*floor(cal/8)",
             "alter @vc3[pwl] = [ 0 $&old $&tword0 $&old $&tword0ramp $&new ]",
             "alter @vselr[pwl] = [ 0 $&vs $&tword0 $&vs $&tword0ramp 0 ]",
             "alter @va0[pwl] = [ 0 0 $&tword15 0 $&tword15ramp $&vs ]",
             "alter @va1[pwl] = [ 0 0 $&tword15 0 $&tword15ramp $&vs ]",
             "alter @va2[pwl] = [ 0 0 $&tword15 0 $&tword15ramp $&vs ]",
             "alter @va3[pwl] = [ 0 0 $&tword15 0 $&tword15ramp $&vs ]",
             "delete all",
             "stop when time > $&tend",
             "resume",
             "wrdata margin_run.txt v(Qa) v(SAE) v(RDEN) v(RBLa) v(RBLb)",
             "let coded = vector(1)",
             "let coded[0] = cal",
             "let supply = vector(1)",
             "let supply[0] = vs",
             "wrdata margin_code.txt coded supply",
             "",
             "* find each column's sense trip point",
             "* A slow ramp forced on both bitlines, with every input held, stands in for a dc",
             "* sweep, which needs gmin stepping at every point with this many latches. The ramp",
             f"* takes {TRIP_RAMP:g} ns, because the output lags a fast ramp and moves the crossing up.",
             "delete all",
         ] + [f"alter @v{name}[pwl] = [ 0 {level} 1 {level} ]" for name, level in HOLD] + [
             "alter rforcea = 1",
             "alter rforceb = 1",
             f"tran 1n {fmt(TRIP_RAMP)} 0 5n",
             "wrdata margin_trip.txt v(force) v(xrda.SN) v(xrdb.SN)",
             ".endc"]
    return lines


def deck():
    lines = ["* margin: read bitline margin at the calibrated sense delay",
             "* Typed out by scripts/gen_margin.py: edit the script, not this file.",
             "",
             "* supply",
             "vsup vsup 0 {vdd}",
             "rsup vsup vdd 0.5",
             f"vforce force 0 pwl(0 {{0.35*vdd}} {fmt(TRIP_RAMP)} {{0.75*vdd}})",
             ""]
    lines += ["* inputs, 200 ps edges"]
    lines += stimulus()
    lines += ["", "* row decoder, delay line"]
    rows = " ".join(f"RWL{row}" for row in range(ROWS)) + " " + " ".join(f"WWL{row}" for row in range(ROWS))
    lines.append(f"xdec A0 A1 A2 A3 SELR RDEN WREN {rows} vdd 0 t8_rowdec")
    lines.append("xsd RDEN C0 C1 C2 C3 SAE vdd 0 t8_sdelay")
    lines.append(f"csae SAE 0 {SAE_LOAD}")
    lines.append("")
    lines.append("* wordline loads of the other 14 columns (estimate)")
    for row in range(ROWS):
        lines.append(f"crwl{row} RWL{row} 0 {RWL_LOAD}")
        lines.append(f"cwwl{row} WWL{row} 0 {WWL_LOAD}")
    lines.append("")
    lines += column("a")
    lines += column("b")
    lines += control()
    lines.append(".end")
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    out = sys.argv[1] if len(sys.argv) > 1 else "benches/margin.sp"
    print(f"writing {out}")
    with open(out, "w") as handle:
        handle.write(deck())
