#!/usr/bin/env python3
"""Margin bench writer"""

import sys

ROWS = 17
REPLICA = 16
WORD = 15
TILE = 4              # rows and bit columns of t8_tile
START = 5.0           # ns of precharge before the first clock edge
CLOCK = 20.0          # ns
EDGE = 0.2            # ns
SETTLE = 0.3          # ns from the clock edge to a new address or code
DECODE = 2.0          # ns from the clock edge to RDEN
SWEEP = 32            # replica reads, two for each code
MEASURE = 2           # word 0, then word 15, after the last code of the sweep

# Column A is calibrated on its replica bit (0) and holds 0 in every data row but word 15, so
# leakage speeds its replica read and the code comes out as early as it can. Column B reads
# word 15 (0) with every other cell at 1, so no leakage helps it. Word 15 of column A holds 1,
# so the same read shows the keeper against 16 leaking cells.
DATA_A = [1 if row == WORD else 0 for row in range(ROWS)]
DATA_B = [0 if row == WORD else 1 for row in range(ROWS)]

# Place A and B on the tile's inner bit columns, whose read bitlines face each other in the
# drawn tile, so B discharges beside a bitline that stays high. The outer two are idle and hold
# 0, which turns on every read stack beside the column and loads the read wordline most.
BIT = {"a": 1, "b": 2}
DATA = {"a": DATA_A, "b": DATA_B}
IDLE_DATA = 0

# Estimated loads of the 12 columns of the other three tiles: per column an NRA gate (1.5 fF)
# and 3.7 um of metal-1 (0.75 fF) on a read wordline, and two access gates (2 fF) and the same
# wire on a write wordline, the replica row's as the others'. SAE still carries about 3.5 fF of
# latch clock gates for each of the 14 columns that have no t8_colrd here.
COLUMNS = 16
RWL_GATE_F = 1.5e-15
WWL_GATES_F = 2.0e-15
WORDLINE_F_PER_CELL = 0.75e-15
SAE_LOAD = "50f"

# Read bitline resistance between tiles and one pitch on to the replica row, as in
# scripts/gen_array.py. The extraction holds capacitance only.
BITLINE_F_PER_CELL = 0.55e-15
BITLINE_OHM_PER_CELL = 2.4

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
    code = [Wave("0") for _ in range(4)]
    rden = Wave("0")
    precharge = Wave("0")
    clock = Wave("0")

    # The stored data come from initial conditions, so the write path idles with WREN low and
    # the replica row is selected from the start.
    select = Wave("1")
    wren = Wave("0")
    data_a, data_b = Wave("0"), Wave("0")

    for cycle in range(SWEEP + MEASURE):
        edge = edge_time(cycle)
        clock.pulse(edge, edge + CLOCK / 2)
        precharge.set(edge, "1")
        precharge.set(edge + CLOCK / 2 + 0.4, "0")
        sweep_code = min(cycle // 2, 15)
        for bit in range(4):
            code[bit].set(edge + SETTLE, str((sweep_code >> bit) & 1))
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


def level(bit):
    return "{vdd}" if bit else "0"


def bitlines(bit):
    """Write bitline, its complement and the read bitline node of each tile row, sense end first."""
    for tag, column in BIT.items():
        if column == bit:
            reads = [f"RBL{tag}"] + [f"rbl{tag}_{group}" for group in range(1, ROWS // TILE)]
            return f"WBL{tag}", f"WBLB{tag}", reads
    return "vdd", "vdd", ["vdd"] * (ROWS // TILE)


def stored(bit, row, data=None):
    if data is not None:
        return data[bit][row]
    for tag, column in BIT.items():
        if column == bit:
            return DATA[tag][row]
    return IDLE_DATA


def tiles():
    lines = ["* words 0 to 15, four extracted tiles",
             "* Bit columns " + " and ".join(f"{BIT[tag]} ({tag.upper()})" for tag in BIT)
             + " are read, the other two stand precharged."]
    for group in range(ROWS // TILE):
        rows = range(group * TILE, group * TILE + TILE)
        nets = [f"WWL{row}" for row in rows] + [f"RWL{row}" for row in rows]
        columns = [bitlines(bit) for bit in range(TILE)]
        nets += [write for write, _, _ in columns]
        nets += [write_bar for _, write_bar, _ in columns]
        nets += [reads[group] for _, _, reads in columns]
        lines.append(" ".join([f"xtile_r{group}"] + nets + ["vdd", "0", "t8_tile"]))

    lines.append("")
    lines.append("* read bitline resistance between tiles (estimate)")
    for tag in BIT:
        _, _, reads = bitlines(BIT[tag])
        for group in range(1, len(reads)):
            lines.append(f"rrbl{tag}_{group} {reads[group - 1]} {reads[group]} "
                         f"{TILE * BITLINE_OHM_PER_CELL:.3g}")
    lines.append("")
    return lines


def tile_data(data=None):
    """Initial conditions of every stored bit in the tiles, by the extraction's flat names."""
    # The schematic tile names a storage node xr0c1.q, not xr0c1_q. ngspice stops at an .ic on a
    # missing node that is set to {vdd}, so this deck cannot run with --schematic.
    lines = ["* stored data, words 0 to 15"]
    for group in range(ROWS // TILE):
        words = []
        for row in range(TILE):
            for bit in range(TILE):
                value = stored(bit, group * TILE + row, data)
                cell = f"xtile_r{group}.xr{row}c{bit}_"
                words += [f"v({cell}q)={level(value)}", f"v({cell}qb)={level(1 - value)}"]
        lines += [".ic " + " ".join(words[index:index + 4]) for index in range(0, len(words), 4)]
    lines.append("")
    return lines


def wordline_loads():
    left_out = COLUMNS - TILE
    read = left_out * (RWL_GATE_F + WORDLINE_F_PER_CELL)
    write = left_out * (WWL_GATES_F + WORDLINE_F_PER_CELL)
    lines = []
    for row in range(ROWS):
        lines.append(f"crwl{row} RWL{row} 0 {read * 1e15:.3g}f")
        lines.append(f"cwwl{row} WWL{row} 0 {write * 1e15:.3g}f")
    return lines


def replica_row(data=None):
    """Row 16, an extracted t8_rtile one pitch past tile row 3 on the read bitlines."""
    lines = ["* replica row 16, one extracted replica tile"]
    columns = [bitlines(bit) for bit in range(TILE)]
    far = {}
    for tag in BIT:
        _, _, reads = columns[BIT[tag]]
        far[tag] = f"rbl{tag}_{ROWS // TILE}"
        lines.append(f"rrbl{tag}_{ROWS // TILE} {reads[-1]} {far[tag]} {BITLINE_OHM_PER_CELL:.3g}")
    nets = [f"WWL{REPLICA}", f"RWL{REPLICA}"]
    nets += [write for write, _, _ in columns]
    nets += [write_bar for _, write_bar, _ in columns]
    for bit in range(TILE):
        tags = [tag for tag in BIT if BIT[tag] == bit]
        nets.append(far[tags[0]] if tags else "vdd")
    lines.append(" ".join(["xreplica"] + nets + ["vdd", "0", "t8_rtile"]))

    # set the stored data
    words = []
    for bit in range(TILE):
        value = stored(bit, REPLICA, data)
        words += [f"v(xreplica.xr0c{bit}_q)={level(value)}", f"v(xreplica.xr0c{bit}_qb)={level(1 - value)}"]
    lines += [".ic " + " ".join(words[index:index + 4]) for index in range(0, len(words), 4)]
    lines.append("")
    return lines


def column(tag):
    lines = [f"* column {tag} periphery"]
    lines.append(f"xrd{tag} RBL{tag} PCHN SAE PCHN Q{tag} vdd 0 t8_colrd")
    lines.append(f"xwr{tag} WBL{tag} WBLB{tag} WD{tag.upper()} WREN PCHN vdd 0 t8_colwr")
    lines.append(f"xff{tag} CLK Q{tag} 0 0 vdd vdd qf{tag} sky130_fd_sc_hd__dfxtp_1")
    lines.append(f"xqb{tag} Q{tag} 0 0 vdd vdd qb{tag} sky130_fd_sc_hd__buf_2")
    lines.append(f"cq{tag} Q{tag} 0 10f")
    lines.append("* sense trip point: forced only in the last transient")
    lines.append(f"rforce{tag} force RBL{tag} 1e12")
    lines.append("")
    return lines


def word15_address():
    """Address sources stepping from word 0 to word 15 at tword15."""
    return [f"alter @va{bit}[pwl] = [ 0 0 $&tword15 0 $&tword15ramp $&vs ]" for bit in range(4)]


def calibration_rule():
    """Held code from the pass code: one step more, 15 when no code passes."""
    return ["let cal = pass + 1",
            "if pass < 0",
            "  let cal = 15",
            "end",
            "if cal > 15",
            "  let cal = 15",
            "end"]


def sweep(saved):
    end = edge_time(SWEEP + MEASURE)
    return [".control", "set num_threads=1",
             "save " + saved,
             "",
             "* sweep the code on the replica row",
             "* The run halts after each code's second read. At the first code read as 0 twice it",
             "* turns the address and code sources to word 0 and then word 15 with one code more,",
             "* so the longer codes are never simulated.",
             f"stop when time > {(edge_time(2) - 0.5) * 1e-9:.6g}",
             f"tran 20p {fmt(end)} 0 1n",
             "let vs = v(vdd)[0]",
             "let half = vs/2",
             "let pass = -1",
             "let code = 0",
             "let next = 0",
             "while code < 16",
             f"  let tfirst = {START}e-9 + {CLOCK}e-9*2*code + {CLOCK - 1}e-9",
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
         ] + calibration_rule() + ["echo \"pass_code = $&pass\"", ""]


def measure():
    return [
             "* read word 0, then word 15, with the calibrated code",
             f"let tword0 = {START}e-9 + {CLOCK}e-9*2*next + {SETTLE}e-9",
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
             ] + word15_address() + [
             "delete all",
             "stop when time > $&tend",
             "resume",
             "wrdata margin_run.txt v(Qa) v(SAE) v(RDEN) v(RBLa) v(RBLb)",
             "let coded = vector(1)",
             "let coded[0] = cal",
             "let supply = vector(1)",
             "let supply[0] = vs",
             "wrdata margin_code.txt coded supply",
             ""]


def trip(path, held=HOLD):
    return [
             "* find each column's sense trip point",
             "* A slow ramp forced on both bitlines, with every input held, stands in for a dc",
             "* sweep, which needs gmin stepping at every point with this many latches. The ramp",
             f"* takes {TRIP_RAMP:g} ns, because the output lags a fast ramp and moves the crossing up.",
             "delete all",
         ] + [f"alter @v{name}[pwl] = [ 0 {level} 1 {level} ]" for name, level in held] + [
             "alter rforcea = 1",
             "alter rforceb = 1",
             f"tran 1n {fmt(TRIP_RAMP)} 0 5n",
             f"wrdata {path} v(force) v(xrda.SN) v(xrdb.SN)",
             ".endc"]


def control():
    return sweep("RBLa RBLb SAE RDEN Qa vdd xrda.SN xrdb.SN force") + measure() + trip("margin_trip.txt")


def drift_control():
    """Calibrate at the run's temperature, then read word 15 at the other end of the range."""
    return sweep("RBLa RBLb SAE RDEN Qa Qb vdd xrda.SN xrdb.SN force tsense") + [
        "* move to the other end of the temperature range and hold the code",
        "* The cells take their data from the initial conditions again at the new temperature.",
        "let first = v(tsense)[0]",
        "let other = -40",
        "if first < 0",
        "  let other = 125",
        "end",
        "echo \"first_temp = $&first\"",
        "set sweep_plot = $curplot",
        "option temp = $&other",
        "let bit0 = vs*(cal - 2*floor(cal/2))",
        "let bit1 = vs*(floor(cal/2) - 2*floor(cal/4))",
        "let bit2 = vs*(floor(cal/4) - 2*floor(cal/8))",
        "let bit3 = vs*floor(cal/8)",
        "alter @vc0[pwl] = [ 0 $&bit0 1 $&bit0 ]",
        "alter @vc1[pwl] = [ 0 $&bit1 1 $&bit1 ]",
        "alter @vc2[pwl] = [ 0 $&bit2 1 $&bit2 ]",
        "alter @vc3[pwl] = [ 0 $&bit3 1 $&bit3 ]",
        "alter @vselr[pwl] = [ 0 0 1 0 ]",
        "",
        "* read word 0, then word 15",
        f"let tword15 = {edge_time(1) + SETTLE}e-9",
        f"let tword15ramp = tword15 + {EDGE}e-9",
        ] + word15_address() + [
        "delete all",
        f"tran 20p {fmt(edge_time(1) + CLOCK - 1)} 0 1n",
        "wrdata drift_run.txt v(Qa) v(Qb) v(SAE) v(RDEN) v(RBLb)",
        "",
        "* return to the sweep's plot, which holds the code and the supply",
        "setplot $sweep_plot",
        "let coded = vector(1)",
        "let coded[0] = cal",
        "let supply = vector(1)",
        "let supply[0] = vs",
        "wrdata drift_code.txt coded supply",
        "",
    ] + trip("drift_trip.txt")


# Path deck: the macro's control, decoder and delay line around the same tile column. Column A
# is data bit 1 and column B data bit 2, so the checkerboard gives the replica row 1 in A and
# 0 in B, and B discharges in the calibration as in every word read. Every data word holds 1
# in A and 0 in B. The idle bit columns hold 0 in the data rows and the checkerboard in the
# replica row.
PATH_DATA = {0: [0] * REPLICA + [0], 1: [1] * ROWS, 2: [0] * ROWS, 3: [0] * REPLICA + [1]}
PATH_SETTLE = 0.4     # ns from a rising edge to a new request, about a flop's clock-to-Q
WRITE_CYCLE = 2       # replica write, after two idle cycles
FIRST_READ = 3        # code c reads in cycles 3 + 2c and 4 + 2c
READ_ORDER = [0, 15, 1, 14, 2, 13, 3, 12, 4, 11, 5, 10, 6, 9, 7, 8]
PCHN_LOAD = "77f"
WREN_LOAD = "110f"
CONTROL_INPUTS = ["ready", "ce", "we", "a0", "a1", "a2", "a3", "cal_sel", "cal_we", "cal_re",
                  "cal_pat", "code_in0", "code_in1", "code_in2", "code_in3"]


def judge_edge(code):
    """Rising edge after the second replica read of a code."""
    return FIRST_READ + 2 * code + 2


def path_stimulus():
    waves = {name: Wave("0") for name in CONTROL_INPUTS}

    def change(name, cycle, value):
        waves[name].set(edge_time(cycle) + PATH_SETTLE, value)

    # write the checkerboard, then read the replica row at every code
    change("cal_sel", WRITE_CYCLE - 1, "1")
    change("cal_we", WRITE_CYCLE - 1, "1")
    change("cal_pat", WRITE_CYCLE - 1, "1")
    change("cal_we", WRITE_CYCLE, "0")
    change("cal_pat", WRITE_CYCLE, "0")
    change("cal_re", FIRST_READ - 1, "1")
    for code in range(16):
        for bit in range(4):
            change(f"code_in{bit}", FIRST_READ - 1 + 2 * code, str((code >> bit) & 1))

    lines = [f"vclock clock_in 0 pulse(0 {{vdd}} {fmt(START - 0.1)} 200p 200p "
             f"{fmt(CLOCK / 2 - 0.2)} {fmt(CLOCK)})",
             "xbclock clock_in 0 0 vdd vdd CLK sky130_fd_sc_hd__clkbuf_4"]
    for name in CONTROL_INPUTS:
        lines += waves[name].spice(name, f"{name}_in")
    lines += ["", "* buffer every input"]
    for name in CONTROL_INPUTS:
        lines.append(f"xb{name} {name}_in 0 0 vdd vdd {name.upper()} sky130_fd_sc_hd__buf_2")
    lines.append("xbdlow 0 0 0 vdd vdd DLOW sky130_fd_sc_hd__buf_2")
    return lines


def path_periphery():
    data = " ".join(["DLOW"] * 16)
    wdata = " ".join(["wdata0", "WDA", "WDB"] + [f"wdata{bit}" for bit in range(3, 16)])
    rows = " ".join(f"RWL{row}" for row in range(ROWS))
    wwls = " ".join(f"WWL{row}" for row in range(ROWS))
    lines = ["* control, row decoder, delay line, as in the macro",
             f"xctrl CLK READY CE WE A0 A1 A2 A3 {data}",
             "+ CAL_SEL CAL_WE CAL_RE CAL_PAT CODE_IN0 CODE_IN1 CODE_IN2 CODE_IN3 AQ0 AQ1 AQ2 AQ3",
             f"+ SELR RDEN WREN PCHN {wdata}",
             "+ CODE0 CODE1 CODE2 CODE3 vdd 0 t8_ctrl",
             f"xdec AQ0 AQ1 AQ2 AQ3 SELR RDEN WREN {rows}",
             f"+ {wwls} vdd 0 t8_rowdec",
             "xsd RDEN CODE0 CODE1 CODE2 CODE3 SAE vdd 0 t8_sdelay",
             "",
             "* loads of the columns left out (estimate)",
             f"csae SAE 0 {SAE_LOAD}",
             f"cpchn PCHN 0 {PCHN_LOAD}",
             f"cwren WREN 0 {WREN_LOAD}"]
    lines += wordline_loads()
    lines.append("")
    return lines


def path_sweep():
    last = judge_edge(15) + len(READ_ORDER) + 2
    return [".control", "set num_threads=1",
            "save RBLa RBLb SAE RDEN Qa Qb vdd xrda.SN xrdb.SN force",
            "",
            "* sweep the code on the replica row",
            "* The run halts at each code's judging edge. At the first code that reads the",
            "* checkerboard twice it holds the code one step up and hands over to the core, so",
            "* the longer codes are never simulated.",
            f"stop when time > {(edge_time(judge_edge(0)) + 0.1) * 1e-9:.7g}",
            f"tran 20p {fmt(edge_time(last))} 0 1n",
            "let vs = v(vdd)[0]",
            "let half = vs/2",
            "let pass = -1",
            "let code = 0",
            "while code < 16",
            f"  let judge = {START}e-9 + {CLOCK}e-9*({judge_edge(0)} + 2*code)",
            f"  let tfirst = judge - {CLOCK + 0.2}e-9",
            "  let tsecond = judge - 0.2e-9",
            "  let ka = -1",
            "  let kb = -1",
            "  let ra = -1",
            "  let rb = -1",
            "  meas tran ka find v(Qa) at=$&tfirst",
            "  meas tran kb find v(Qa) at=$&tsecond",
            "  meas tran ra find v(Qb) at=$&tfirst",
            "  meas tran rb find v(Qb) at=$&tsecond",
            "  echo \"code $&code read $&ka $&kb $&ra $&rb\"",
            "  if ka > half & kb > half & ra > -0.5 & ra < half & rb > -0.5 & rb < half",
            "    let pass = code",
            "    break",
            "  end",
            "  if code = 15",
            "    break",
            "  end",
            "  let code = code + 1",
            "  delete all",
            f"  let tnext = judge + {2 * CLOCK + 0.1}e-9",
            "  stop when time > $&tnext",
            "  resume",
            "end",
            "",
            "* apply the calibration rule: first code read correctly twice, plus one",
        ] + calibration_rule() + ["echo \"pass code $&pass, held code $&cal\"", ""]


def path_reads():
    """Hand over to the core at the judging edge and read every word in READ_ORDER."""
    lines = ["* hand over to the core at the judging edge",
             "* The cycle that starts at this edge still reads the replica row with the next code.",
             f"let tnew = judge + {PATH_SETTLE}e-9",
             f"let tramp = tnew + {EDGE}e-9",
             "alter @vcal_sel[pwl] = [ 0 $&vs $&tnew $&vs $&tramp 0 ]",
             "alter @vcal_re[pwl] = [ 0 $&vs $&tnew $&vs $&tramp 0 ]",
             "alter @vready[pwl] = [ 0 0 $&tnew 0 $&tramp $&vs ]"]
    for bit in range(4):
        lines.append(f"let old = vs*(floor(code/{2 ** bit}) - 2*floor(code/{2 ** (bit + 1)}))")
        lines.append(f"let new = vs*(floor(cal/{2 ** bit}) - 2*floor(cal/{2 ** (bit + 1)}))")
        lines.append(f"alter @vcode_in{bit}[pwl] = [ 0 $&old $&tnew $&old $&tramp $&new ]")

    # one request a cycle, each address unlike the one before
    lines += ["", "* read every word with the held code"]
    count = len(READ_ORDER)
    for index in range(1, count + 1):
        lines.append(f"let t{index} = tnew + {CLOCK * index:g}e-9")
        lines.append(f"let r{index} = t{index} + {EDGE}e-9")
    lines.append(f"alter @vce[pwl] = [ 0 0 $&tnew 0 $&tramp $&vs $&t{count} $&vs $&r{count} 0 ]")
    for bit in range(4):
        points = ["0", "0"]
        last = 0
        for index, word in enumerate(READ_ORDER):
            value = (word >> bit) & 1
            if value != last:
                start, ramp = ("tnew", "tramp") if index == 0 else (f"t{index}", f"r{index}")
                before, after = ("$&vs", "0") if last else ("0", "$&vs")
                points += [f"$&{start}", before, f"$&{ramp}", after]
                last = value
        lines.append(f"alter @va{bit}[pwl] = [ " + " ".join(points) + " ]")
    lines += ["delete all",
              f"let tend = judge + {CLOCK * (count + 1) + 0.5}e-9",
              "stop when time > $&tend",
              "resume",
              "wrdata margin_path_run.txt v(Qa) v(Qb) v(SAE) v(RDEN) v(RBLa) v(RBLb)",
              "let held = vector(1)",
              "let held[0] = cal",
              "let supply = vector(1)",
              "let supply[0] = vs",
              "wrdata margin_path_code.txt held supply",
              ""]
    return lines


def path_trip():
    return [
        "* find each column's sense trip point",
        "* A slow ramp forced on both bitlines, with every input low, stands in for a dc sweep,",
        "* as in the margin deck. The clock stops high, because PCH_N is low while it is low and",
        "* that turns off the sense inverter's header.",
        "delete all",
        "alter @vclock[pulse] = [ $&vs $&vs 1 1n 1n 1 2 ]",
    ] + [f"alter @v{name}[pwl] = [ 0 0 1 0 ]" for name in CONTROL_INPUTS] + [
        "alter rforcea = 1",
        "alter rforceb = 1",
        f"tran 1n {fmt(TRIP_RAMP)} 0 5n",
        "wrdata margin_path_trip.txt v(force) v(xrda.SN) v(xrdb.SN)",
        "shell python3 $ROOT/measure/cpu.py",
        ".endc"]


def header(title):
    return [title,
            "* Typed out by scripts/gen_margin.py: edit the script, not this file.",
            "",
            "* Most cells stand still in every read, so a device whose terminal voltages have not",
            "* moved since the last iteration keeps its evaluation (bypass).",
            ".options klu bypass=1",
            "",
            "* supply",
            "vsup vsup 0 {vdd}",
            "rsup vsup vdd 0.5",
            f"vforce force 0 pwl(0 {{0.35*vdd}} {fmt(TRIP_RAMP)} {{0.75*vdd}})",
            ""]


def path_deck():
    lines = header("* margin_path: read bitline margin of every word on the macro's own control path")
    lines += ["* clock and requests, a flop's clock-to-Q after the rising edge"]
    lines += path_stimulus()
    lines.append("")
    lines += path_periphery()
    lines += tiles()
    lines += tile_data(PATH_DATA)
    lines += replica_row(PATH_DATA)
    lines += column("a")
    lines += column("b")
    lines += path_sweep() + path_reads() + path_trip()
    lines.append(".end")
    return "\n".join(lines) + "\n"


def column_circuit():
    """Decoder, delay line, the array's column and both columns' periphery."""
    lines = ["", "* row decoder, delay line"]
    rows = " ".join(f"RWL{row}" for row in range(ROWS)) + " " + " ".join(f"WWL{row}" for row in range(ROWS))
    lines.append(f"xdec A0 A1 A2 A3 SELR RDEN WREN {rows} vdd 0 t8_rowdec")
    lines.append("xsd RDEN C0 C1 C2 C3 SAE vdd 0 t8_sdelay")
    lines.append(f"csae SAE 0 {SAE_LOAD}")
    lines.append("")

    # add the wordline loads of the columns left out
    lines.append(f"* wordline loads of the other {COLUMNS - TILE} columns (estimate)")
    lines += wordline_loads()
    lines.append("")

    # place the array, then the periphery of both columns
    lines += tiles()
    lines += tile_data()
    lines += replica_row()
    lines += column("a")
    lines += column("b")
    return lines


def deck(kind="margin"):
    title = {"margin": "* margin: read bitline margin at the calibrated sense delay",
             "drift": "* drift: word 15 read at one end of the temperature range with the code from the other"}
    lines = header(title[kind])
    lines += ["* inputs, 200 ps edges"]
    lines += stimulus()
    lines += column_circuit()
    if kind == "drift":
        lines += ["* temperature of the present analysis", "btemp tsense 0 v=temper", "rtemp tsense 0 1meg", ""]
        lines += drift_control()
    else:
        lines += control()
    lines.append(".end")
    return "\n".join(lines) + "\n"


# Fixed deck: no sweep. The code comes from the deck parameter {code} through DC sources, and
# the two measured reads (word 0, then word 15) are the first two cycles.
FIXED_CYCLES = MEASURE


def fixed_stimulus():
    address = [Wave("0") for _ in range(4)]
    rden = Wave("0")
    precharge = Wave("0")
    clock = Wave("0")
    for cycle in range(FIXED_CYCLES):
        edge = edge_time(cycle)
        clock.pulse(edge, edge + CLOCK / 2)
        precharge.set(edge, "1")
        precharge.set(edge + CLOCK / 2 + 0.4, "0")
        rden.pulse(edge + DECODE, edge + CLOCK / 2)
        if cycle == FIXED_CYCLES - 1:
            for bit in range(4):
                address[bit].set(edge + SETTLE, str((WORD >> bit) & 1))

    waves = [("a0", "a0_in", address[0]), ("a1", "a1_in", address[1]),
             ("a2", "a2_in", address[2]), ("a3", "a3_in", address[3]),
             ("selr", "selr_in", Wave("0")), ("rden", "rden_in", rden), ("wren", "wren_in", Wave("0")),
             ("pchn", "pchn_in", precharge), ("clk", "clk_in", clock),
             ("wda", "wda_in", Wave("0")), ("wdb", "wdb_in", Wave("0"))]
    lines = []
    for name, node, wave in waves:
        lines += wave.spice(name, node)
    lines += ["", "* forced code, bit by bit from {code}"]
    for bit in range(4):
        lines.append(f"vc{bit} c{bit}_in 0 {{vdd*(floor(code/{2 ** bit}) - 2*floor(code/{2 ** (bit + 1)}))}}")
    lines.append("vcode coded 0 {code}")
    lines.append("rcode coded 0 1meg")
    lines.append("")
    lines.append("* buffer every input")
    names = [(name, node) for name, node, _ in waves] + [(f"c{bit}", f"c{bit}_in") for bit in range(4)]
    for name, node in names:
        lines.append(f"xb{name} {node} 0 0 vdd vdd {name.upper()} sky130_fd_sc_hd__buf_2")
    return lines


def fixed_control():
    end = edge_time(FIXED_CYCLES) - 1
    held = [(name, level) for name, level in HOLD if name not in ("c0", "c1", "c2", "c3")]
    return [".control", "set num_threads=1",
            "save RBLa RBLb SAE RDEN Qa Qb vdd coded xrda.SN xrdb.SN force",
            "",
            "* read word 0, then word 15, with the forced code",
            f"tran 20p {fmt(end)} 0 1n",
            "let vs = v(vdd)[0]",
            "wrdata margin_fixed_run.txt v(Qa) v(Qb) v(SAE) v(RDEN) v(RBLa) v(RBLb)",
            "let forced = vector(1)",
            "let forced[0] = v(coded)[0]",
            "let supply = vector(1)",
            "let supply[0] = vs",
            "wrdata margin_fixed_code.txt forced supply",
            ""] + trip("margin_fixed_trip.txt", held)


def fixed_deck():
    lines = header("* margin_fixed: read bitline margin of word 15 at a forced sense-delay code")
    lines += ["* inputs, 200 ps edges"]
    lines += fixed_stimulus()
    lines += column_circuit()
    lines += fixed_control()
    lines.append(".end")
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    for kind in ("margin", "drift"):
        out = f"benches/{kind}.sp"
        print(f"writing {out}")
        with open(out, "w") as handle:
            handle.write(deck(kind))
    print("writing benches/margin_path.sp")
    with open("benches/margin_path.sp", "w") as handle:
        handle.write(path_deck())
    print("writing benches/margin_fixed.sp")
    with open("benches/margin_fixed.sp", "w") as handle:
        handle.write(fixed_deck())
