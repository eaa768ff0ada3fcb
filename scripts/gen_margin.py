#!/usr/bin/env python3
"""Margin and drift bench writer"""

import sys

from gen_array import BITLINE_OHM_PER_TILE, BITLINE_OHM_TO_REPLICA

ROWS = 17
REPLICA = 16
WORD = 15
TILE = 4              # rows and bit columns of t8_tile
START = 5.0           # ns of precharge before the first clock edge
CLOCK = 20.0          # ns
EDGE = 0.2            # ns
DECODE = 2.0          # ns from the clock edge to RDEN

# Column of the model bench's read-path decks, which scripts/gen_model.py types out from the
# pieces below. Column A is calibrated on its replica bit (0) and holds 0 in every data row but
# word 15, so leakage speeds its replica read and the code comes out as early as it can. Column B
# reads word 15 (0) with every other cell at 1, so no leakage helps it. Word 15 of column A holds
# 1, so the same read shows the keeper against 16 leaking cells.
DATA_A = [1 if row == WORD else 0 for row in range(ROWS)]
DATA_B = [0 if row == WORD else 1 for row in range(ROWS)]

# Place A and B on the tile's inner bit columns, whose read bitlines face each other in the
# drawn tile, so B discharges beside a bitline that stays high. The outer two are idle and hold
# 0, which turns on every read stack beside the column and loads the read wordline most.
BIT = {"a": 1, "b": 2}
DATA = {"a": DATA_A, "b": DATA_B}
IDLE_DATA = 0

# Loads of the 12 columns of the other three tiles: per column an NRA gate (1.5 fF) on a read
# wordline and two access gates (2 fF) on a write wordline, the replica row's as the others',
# with the wiring of the extracted tile, 6.30 fF a read wordline and 7.05 fF a write wordline
# across its four cells.
COLUMNS = 16
RWL_GATE_F = 1.5e-15
WWL_GATES_F = 2.0e-15
READ_WORDLINE_F_PER_CELL = 6.30e-15 / 4
WRITE_WORDLINE_F_PER_CELL = 7.05e-15 / 4

# SAE load of the 14 columns left out: each column's strap drives only its local SAE buffer's
# input inverter (0.42 um nMOS and pMOS, about 1.0 fF), and its extraction adds 2.13 fF of strap.
SAE_LOAD = "44f"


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


def level(bit):
    return "{vdd}" if bit else "0"


def bitlines(bit, bits=None):
    """Write bitline, its complement and the read bitline node of each tile row, sense end first."""
    for tag, column in (bits or BIT).items():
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


def tiles(bits=None):
    bits = bits or BIT
    lines = ["* words 0 to 15, four extracted tiles",
             "* Bit columns " + " and ".join(f"{bits[tag]} ({tag.upper()})" for tag in bits)
             + " are read, the other two stand precharged."]
    for group in range(ROWS // TILE):
        rows = range(group * TILE, group * TILE + TILE)
        nets = [f"WWL{row}" for row in rows] + [f"RWL{row}" for row in rows]
        columns = [bitlines(bit, bits) for bit in range(TILE)]
        nets += [write for write, _, _ in columns]
        nets += [write_bar for _, write_bar, _ in columns]
        nets += [reads[group] for _, _, reads in columns]
        lines.append(" ".join([f"xtile_r{group}"] + nets + ["vdd", "0", "t8_tile"]))

    lines.append("")
    lines.append("* read bitline resistance between tiles, as in the array")
    for tag in bits:
        _, _, reads = bitlines(bits[tag], bits)
        for group in range(1, len(reads)):
            lines.append(f"rrbl{tag}_{group} {reads[group - 1]} {reads[group]} "
                         f"{BITLINE_OHM_PER_TILE:.3g}")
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


def wordline_loads(read_wire=READ_WORDLINE_F_PER_CELL):
    left_out = COLUMNS - TILE
    read = left_out * (RWL_GATE_F + read_wire)
    write = left_out * (WWL_GATES_F + WRITE_WORDLINE_F_PER_CELL)
    lines = []
    for row in range(ROWS):
        lines.append(f"crwl{row} RWL{row} 0 {read * 1e15:.3g}f")
        lines.append(f"cwwl{row} WWL{row} 0 {write * 1e15:.3g}f")
    return lines


def replica_row(data=None, bits=None):
    """Row 16, an extracted t8_rtile one pitch past tile row 3 on the read bitlines."""
    lines = ["* replica row 16, one extracted replica tile"]
    bits = bits or BIT
    columns = [bitlines(bit, bits) for bit in range(TILE)]
    far = {}
    for tag in bits:
        _, _, reads = columns[bits[tag]]
        far[tag] = f"rbl{tag}_{ROWS // TILE}"
        lines.append(f"rrbl{tag}_{ROWS // TILE} {reads[-1]} {far[tag]} {BITLINE_OHM_TO_REPLICA:.3g}")
    nets = [f"WWL{REPLICA}", f"RWL{REPLICA}"]
    nets += [write for write, _, _ in columns]
    nets += [write_bar for _, write_bar, _ in columns]
    for bit in range(TILE):
        tags = [tag for tag in bits if bits[tag] == bit]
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


# Control path of the model bench's read-path decks: t8_ctrl's loads left out of the slice
PATH_SETTLE = 0.4     # ns from a rising edge to a new request, about a flop's clock-to-Q
# Strap loads of the 14 columns left out: the gate loads of the schematic estimate, 77 fF on the
# precharge (28.7 fF on the read columns' PCH_N and 48.3 fF on the write columns' PCH_WN, as
# their gate widths, 1 um and 1.68 um a column), 110 fF on WREN and 20 fF on SEN, plus the
# wiring of the drawn slices, a column 1.98 fF on PCH_N, 2.22 fF on PCH_WN, 2.14 fF on WREN and
# 1.91 fF on SEN.
PCHN_LOAD = "56f"
PCHWN_LOAD = "79f"
WREN_LOAD = "140f"
SEN_LOAD = "47f"
CONTROL_INPUTS = ["ready", "ce", "we", "a0", "a1", "a2", "a3", "cal_sel", "cal_we", "cal_re",
                  "cal_pat", "code_in0", "code_in1", "code_in2", "code_in3"]


def path_periphery():
    data = " ".join(["DLOW"] * 16)
    wdata = " ".join(["wdata0", "WDA", "WDB"] + [f"wdata{bit}" for bit in range(3, 16)])
    rows = " ".join(f"RWL{row}" for row in range(ROWS))
    wwls = " ".join(f"WWL{row}" for row in range(ROWS))
    lines = ["* control, row decoder, delay line, as in the macro",
             f"xctrl CLK READY CE WE A0 A1 A2 A3 {data}",
             "+ CAL_SEL CAL_WE CAL_RE CAL_PAT CODE_IN0 CODE_IN1 CODE_IN2 CODE_IN3 AQ0 AQ1 AQ2 AQ3",
             f"+ SELR RDEN WREN PCHN PCHWN SEN {wdata}",
             "+ CODE0 CODE1 CODE2 CODE3 vdd 0 t8_ctrl",
             f"xdec AQ0 AQ1 AQ2 AQ3 SELR RDEN WREN {rows}",
             f"+ {wwls} vdd 0 t8_rowdec",
             "xsd RDEN CODE0 CODE1 CODE2 CODE3 SAE vdd 0 t8_sdelay",
             "",
             "* loads of the columns left out (estimate)",
             f"csae SAE 0 {SAE_LOAD}",
             f"cpchn PCHN 0 {PCHN_LOAD}",
             f"cpchwn PCHWN 0 {PCHWN_LOAD}",
             f"csen SEN 0 {SEN_LOAD}",
             f"cwren WREN 0 {WREN_LOAD}"]
    lines += wordline_loads()
    lines.append("")
    return lines



# Slice of the margin and drift benches. Column A sits on tile bit column 2, a discharging
# column of the replica's checkerboard (data bits 2, 6, 10, 14), and faces bit column 1, which
# holds 1 in the replica row and stays high. Column B sits on bit column 3, whose replica bit
# holds 1, so B never takes part in calibration, as the odd data bits never do in the macro.
SLICE_BITS = {"a": 2, "b": 3}

# Both columns read 0 in word 15, so both discharge in the slack reads. Column A holds 0 in
# words 1 to 14, which speeds its replica read at hot corners and so gives the earliest code,
# and it reads 1 in word 0 against those leaking cells. Column B holds 1 in every other cell,
# so no leakage helps its read of word 15. The idle columns hold 0 in the data rows and the
# checkerboard in the replica row.
SLICE_DATA = {0: [0] * REPLICA + [0],
              1: [0] * REPLICA + [1],
              2: [1] + [0] * (WORD - 1) + [0, 0],
              3: [1] * WORD + [0, 1]}

# Edges after the clock edge, ns, from the model bench's control and decoder run at
# ss_1v40_m40 (address flops 0.94 to 1.16 ns after CLK, SEL_R 1.30, RDEN 2.31 to 2.43 with a
# 0.52 ns edge, PCH_N off 1.03 after the rising edge and on 3.46 after the falling one, RDEN
# low 0.98 after it). Each source edge leads by its kit buffer's delay, about 0.3 ns there.
ADDRESS_AT = 0.75
SELECT_AT = 1.0
CODE_AT = 0.75
RDEN_AT = 2.0
RDEN_EDGE = 0.5
RDEN_LOW_AT = CLOCK / 2 + 0.7
PRECHARGE_OFF_AT = 0.75
PRECHARGE_ON_AT = CLOCK / 2 + 3.2
SENSE_OFF_AT = PRECHARGE_ON_AT + 3.0
SAMPLE_BEFORE = 0.6     # ns before the next edge, where Q is read
STOP_BEFORE = 0.5       # ns before the next edge, where the run halts

CYCLES = 2 * 16 + 3 + 16    # sweep, two word reads and a step read, slack reads
SLACK_READS = 16            # at most; the search stopped after 6 in every run so far
SLACK_PARTS = 64            # the search ends when each column's bound is this fine

# Trip point: both bitlines ramp down from 0.65 of the supply by 0.45 of it every 400 ns, as in a
# read, while SAE is forced every 10 ns, so each column's latch samples its own sense inverter
# every 16 mV at 1.4 V. Near the trip point both devices of the sense inverter are below threshold
# at ss_1v40_m40 and its output settles over microseconds, so the level found lags the static trip
# point in the direction of the read: 595 mV there against 792 mV from a rising ramp of 40 ns.
# The ramp ends at 0.30 of the supply after 310 ns, because every trip point of the margin and
# drift runs lay between 0.38 and 0.63 of it (clean-clone run of 288a3c1).
# The ramp halts once both latches read 0 and runs on for three more rises of SAE, so that the
# trip point's reading still sees each latch hold 0 after it turned. At the trip points of the
# clean-clone run of 288a3c1 that would have simulated 53% of the ramp on average.
# SAE's clock is smooth, with edges of 0.44 ns from 10 to 90%, because ngspice restarts with a
# short step after every corner of a PWL source: on a tt sample the PWL clock's halted ramp took
# 894 time points and this one 499. The ramp's steps are at most TRIP_STEP, shorter than an edge,
# since with steps of up to 5 ns the solver stepped across edges and a latch took a wrong value.
RAMP_TOP = 0.65
RAMP_SLOPE = 0.45 / 400.0
TRIP_TIME = 310.0
RAMP_BOTTOM = RAMP_TOP - RAMP_SLOPE * TRIP_TIME
SAE_PERIOD = 10.0
TRIP_CONFIRM = 3.5 * SAE_PERIOD
TRIP_STEP = 0.4


def slice_stimulus(cycles):
    """Sources of the slice: replica reads at codes 0, 0, 1, 1, ..., one read a cycle."""
    waves = {name: Wave("0") for name in ("a0", "a1", "a2", "a3", "c0", "c1", "c2", "c3",
                                          "rdend", "rdens", "pchn", "sen")}
    waves["selr"] = Wave("1")
    for cycle in range(cycles):
        edge = edge_time(cycle)
        code = min(cycle // 2, 15)
        for bit in range(4):
            waves[f"c{bit}"].set(edge + CODE_AT, str((code >> bit) & 1))
        waves["pchn"].set(edge + PRECHARGE_OFF_AT, "1")
        waves["pchn"].set(edge + PRECHARGE_ON_AT, "0")
        waves["sen"].pulse(edge + RDEN_AT, edge + SENSE_OFF_AT)
        for name in ("rdend", "rdens"):
            waves[name].points += [(edge + RDEN_AT, "0"), (edge + RDEN_AT + RDEN_EDGE, "1"),
                                   (edge + RDEN_LOW_AT, "1"), (edge + RDEN_LOW_AT + EDGE, "0")]
    nets = {"a0": "A0", "a1": "A1", "a2": "A2", "a3": "A3", "selr": "SELR", "c0": "C0",
            "c1": "C1", "c2": "C2", "c3": "C3", "rdend": "RDEN_DEC", "rdens": "RDEN_SD",
            "pchn": "PCHN", "sen": "SEN"}
    lines = []
    for name in nets:
        lines += waves[name].spice(name, f"{name}_in")
    lines += ["vlow low_in 0 0",
              "", "* buffer every input"]
    for name, net in nets.items():
        lines.append(f"xb{name} {name}_in 0 0 vdd vdd {net} sky130_fd_sc_hd__buf_2")
    lines.append("xblow low_in 0 0 vdd vdd LOW sky130_fd_sc_hd__buf_2")
    return lines


def slice_circuit():
    lines = ["", "* row decoder and delay line, each with its own RDEN",
             "xdec A0 A1 A2 A3 SELR RDEN_DEC LOW " + " ".join(f"RWL{row}" for row in range(ROWS))
             + " " + " ".join(f"WWL{row}" for row in range(ROWS)) + " vdd 0 t8_rowdec",
             "xsd RDEN_SD C0 C1 C2 C3 SAE vdd 0 t8_sdelay",
             f"csae SAE 0 {SAE_LOAD}",
             "* SAE forced from the bench only while the trip point is found",
             "rsaeforce sae_force SAE 1e12",
             "* The trip point's SAE clock rises at 5 ns and every 10 ns after, with edges of",
             "* 0.44 ns from 10 to 90%. It is smooth, because every corner of a PWL source is a",
             "* breakpoint after which ngspice restarts with a short step.",
             f"bsaeforce sae_force 0 v = v(vsup) * 0.5 * (1 + tanh(8 * sin(2 * 3.14159265 * (time - "
             f"{SAE_PERIOD / 2:g}e-9) / {SAE_PERIOD:g}e-9)))",
             "",
             f"* wordline loads of the other {COLUMNS - TILE} columns (estimate)"]
    lines += wordline_loads()
    lines.append("")
    lines += tiles(SLICE_BITS)
    lines += tile_data(SLICE_DATA)
    lines += replica_row(SLICE_DATA, SLICE_BITS)
    for tag in SLICE_BITS:
        lines += [f"* column {tag} periphery",
                  f"xrd{tag} RBL{tag} PCHN SAE SEN Q{tag} vdd 0 t8_colrd",
                  f"xwr{tag} WBL{tag} WBLB{tag} LOW LOW PCHN vdd 0 t8_colwr",
                  f"xff{tag} LOW Q{tag} 0 0 vdd vdd qf{tag} sky130_fd_sc_hd__dfxtp_1",
                  f"cq{tag} Q{tag} 0 10f",
                  f"rforce{tag} force RBL{tag} 1e12",
                  ""]
    return lines


def bits_of(name, bit):
    """Control expression for bit of the code held in the vector name, in volts."""
    return f"vs*(floor({name}/{2 ** bit}) - 2*floor({name}/{2 ** (bit + 1)}))"


def halt(cycle):
    """Run on to just before the edge that ends cycle (a control expression)."""
    return ["delete all",
            f"let tstop = {START}e-9 + {CLOCK}e-9*({cycle} + 1) - {STOP_BEFORE}e-9",
            "stop when time > $&tstop",
            "resume"]


def read_q(cycle, names):
    """Q of both columns at the end of cycle into the vectors names."""
    lines = [f"let tq = {START}e-9 + {CLOCK}e-9*({cycle} + 1) - {SAMPLE_BEFORE}e-9"]
    for tag, name in zip(SLICE_BITS, names):
        lines.append(f"meas tran {name} find v(Q{tag}) at=$&tq")
    return lines


def edges(cycle):
    """Times of the enable's rise and of SAE and RWL15 in cycle, into trden, tsae, trwl."""
    return [f"let tc = {START}e-9 + {CLOCK}e-9*({cycle})",
            "meas tran trden when v(RDEN_SD)=$&half rise=1 td=$&tc",
            "meas tran tsae when v(SAE)=$&half rise=1 td=$&tc"]


def calibration(max_step="1n"):
    """The calibration's rule on the replica row: A reads 0 and B reads 1, twice a code."""
    return [
        "* sweep the code on the replica row",
        "* The run halts after each code's second read and goes on only while no code has",
        "* passed, so the longer codes are never simulated.",
        f"stop when time > {(edge_time(2) - STOP_BEFORE) * 1e-9:.7g}",
        f"tran 20p {fmt(edge_time(CYCLES))} 0 {max_step}",
        "let vs = v(vdd)[0]",
        "let half = vs/2",
        "let pass = -1",
        "let code = 0",
        "while code < 16",
        "  let first = 2*code",
        "  let second = first + 1",
        *["  " + line for line in read_q("first", ["first_a", "first_b"])],
        *["  " + line for line in read_q("second", ["second_a", "second_b"])],
        "  if first_a < half & second_a < half & first_b > half & second_b > half",
        "    let pass = code",
        "    break",
        "  end",
        "  if code = 15",
        "    break",
        "  end",
        "  let code = code + 1",
        *["  " + line for line in halt("2*code + 1")],
        "end",
        "",
        "* hold the first code read right twice, plus one",
        "let cal = pass + 1",
        "if pass < 0",
        "  let cal = 15",
        "end",
        "if cal > 15",
        "  let cal = 15",
        "end",
        "let last = code",
        "let start = 2*code + 2",
        ""]


def held_reads():
    """Word 0, word 15, a delay-line read one code up, then the slack search on word 15.

    Starts halted before cycle start, with the code last applied in last and the held code
    in cal."""
    step_code = "cal + 1 - 2*floor(cal/15)"
    lines = [
        "* read word 0, then word 15, at the held code",
        f"let tsel = {START}e-9 + {CLOCK}e-9*start + {SELECT_AT}e-9",
        f"let tsel2 = tsel + {EDGE}e-9",
        "alter @vselr[pwl] = [ 0 $&vs $&tsel $&vs $&tsel2 0 ]",
        f"let taddr = {START}e-9 + {CLOCK}e-9*(start + 1) + {ADDRESS_AT}e-9",
        f"let taddr2 = taddr + {EDGE}e-9"]
    lines += [f"alter @va{bit}[pwl] = [ 0 0 $&taddr 0 $&taddr2 $&vs ]" for bit in range(4)]
    lines += [f"let tcode = {START}e-9 + {CLOCK}e-9*start + {CODE_AT}e-9",
              f"let tcode2 = tcode + {EDGE}e-9"]
    for bit in range(4):
        lines += [f"let old = {bits_of('last', bit)}",
                  f"let new = {bits_of('cal', bit)}",
                  f"alter @vc{bit}[pwl] = [ 0 $&old $&tcode $&old $&tcode2 $&new ]"]
    lines += halt("start + 1")
    lines += read_q("start", ["word0_a", "word0_b"]) + read_q("start + 1", ["word15_a", "word15_b"])
    lines += ["let misreads = 0"]
    for name, wrong in (("word0_a", "<"), ("word0_b", "<"), ("word15_a", ">"), ("word15_b", ">")):
        lines += [f"if {name} {wrong} half", "  let misreads = misreads + 1", "end"]
    lines += edges("start + 1")
    lines += ["meas tran trwl when v(RWL15)=$&half rise=1 td=$&tc",
              "let sae_held = tsae - trden",
              "let rwl_read = trwl - trden",
              "let sae_read = tsae",
              "let read_start = trden",
              "",
              "* time one code up on the delay line alone, with no wordline",
              "* At code 15 the step is taken from code 14 instead.",
              "alter @vrdend[pwl] = [ 0 0 1 0 ]",
              f"let step_code = {step_code}",
              f"let tcode = {START}e-9 + {CLOCK}e-9*(start + 2) + {CODE_AT}e-9",
              f"let tcode2 = tcode + {EDGE}e-9"]
    for bit in range(4):
        lines += [f"let old = {bits_of('cal', bit)}",
                  f"let new = {bits_of('step_code', bit)}",
                  f"alter @vc{bit}[pwl] = [ 0 $&old $&tcode $&old $&tcode2 $&new ]"]
    lines += halt("start + 2") + edges("start + 2")
    lines += ["let sae_step = tsae - trden",
              "",
              "* find each column's slack on word 15",
              "* Each read delays the decoder's RDEN by the middle of the wider of the two",
              "* columns' bounds and narrows both, because every read judges both columns.",
              "* No column can read right once the wordline rises after SAE.",
              f"let tcode = {START}e-9 + {CLOCK}e-9*(start + 3) + {CODE_AT}e-9",
              f"let tcode2 = tcode + {EDGE}e-9"]
    for bit in range(4):
        lines += [f"let old = {bits_of('step_code', bit)}",
                  f"let new = {bits_of('cal', bit)}",
                  f"alter @vc{bit}[pwl] = [ 0 $&old $&tcode $&old $&tcode2 $&new ]"]
    lines += ["let lo_a = 0",
              "let lo_b = 0",
              "let hi_a = sae_held",
              "let hi_b = sae_held",
              "let rwl_a = rwl_read",
              "let rwl_b = rwl_read",
              f"let fine = sae_held/{SLACK_PARTS}",
              "let cycle = start + 3",
              "let reads = 0",
              "let sae_sum = 0",
              f"while reads < {SLACK_READS}",
              "  let wide_a = hi_a - lo_a",
              "  let wide_b = hi_b - lo_b",
              "  if wide_a <= fine & wide_b <= fine",
              "    break",
              "  end",
              "  let late = (lo_b + hi_b)/2",
              "  if wide_a > wide_b",
              "    let late = (lo_a + hi_a)/2",
              "  end",
              f"  let trise = {START}e-9 + {CLOCK}e-9*cycle + {RDEN_AT}e-9 + late",
              f"  let trise2 = trise + {RDEN_EDGE}e-9",
              f"  let tfall = {START}e-9 + {CLOCK}e-9*cycle + {RDEN_LOW_AT}e-9",
              f"  let tfall2 = tfall + {EDGE}e-9",
              "  alter @vrdend[pwl] = [ 0 0 $&trise 0 $&trise2 $&vs $&tfall $&vs $&tfall2 0 ]",
              *["  " + line for line in halt("cycle")],
              *["  " + line for line in read_q("cycle", ["read_a", "read_b"])],
              *["  " + line for line in edges("cycle")],
              "  meas tran trwl when v(RWL15)=$&half rise=1 td=$&tc",
              "  let rwl = trwl - trden",
              "  let sae_sum = sae_sum + tsae - trden",
              "  echo \"slack read $&reads: RDEN late $&late s, RWL15 $&rwl s, Q $&read_a $&read_b\"",
              "  if read_a < half",
              "    if late > lo_a",
              "      let lo_a = late",
              "      let rwl_a = rwl",
              "    end",
              "  else",
              "    if late < hi_a",
              "      let hi_a = late",
              "    end",
              "  end",
              "  if read_b < half",
              "    if late > lo_b",
              "      let lo_b = late",
              "      let rwl_b = rwl",
              "    end",
              "  else",
              "    if late < hi_b",
              "      let hi_b = late",
              "    end",
              "  end",
              "  let cycle = cycle + 1",
              "  let reads = reads + 1",
              "end",
              "",
              "* print the figures of the held code",
              "* A column that misread at the held code has no slack.",
              "let slack_a_ps = 1e12*(rwl_a - rwl_read)",
              "if word15_a > half",
              "  let slack_a_ps = 0",
              "end",
              "let slack_b_ps = 1e12*(rwl_b - rwl_read)",
              "if word15_b > half",
              "  let slack_b_ps = 0",
              "end",
              "if slack_b_ps < slack_a_ps",
              "  let slack_ps = slack_b_ps",
              "else",
              "  let slack_ps = slack_a_ps",
              "end",
              "* Take the step against the mean SAE delay of the slack reads: against the word 15",
              "* read alone it moved by a tenth with the sense headers' timing at ss_1v40_m40.",
              "let step_ps = 1e12*abs(sae_step - sae_sum/reads)",
              "let slack_steps = slack_ps/step_ps",
              "let sae_ps = 1e12*sae_held",
              "let slack_reads = reads",
              "echo \"code = $&cal\"",
              "echo \"pass_code = $&pass\"",
              "echo \"misreads = $&misreads\"",
              "print slack_a_ps slack_b_ps slack_ps step_ps slack_steps sae_ps slack_reads",
              ""]
    return lines


def trip(path):
    return ["* find each column's sense trip point",
            "* Both bitlines ramp down with every input held, the precharge off and the sense",
            "* header on, while SAE is forced to a fast clock, so each latch reads its own sense",
            "* inverter at every step of the ramp.",
            "delete all"] + \
        [f"alter @v{name}[pwl] = [ 0 0 1 0 ]" for name in
         ("a0", "a1", "a2", "a3", "selr", "rdend", "rdens", "c0", "c1", "c2", "c3")] + \
        ["alter @vpchn[pwl] = [ 0 $&vs 1 $&vs ]",
         "alter @vsen[pwl] = [ 0 $&vs 1 $&vs ]",
         "alter rforcea = 1",
         "alter rforceb = 1",
         "alter rsaeforce = 1",
         f"stop when time > {fmt(2.5 * SAE_PERIOD)} when v(Qa) < $&half when v(Qb) < $&half",
         f"tran 20p {fmt(TRIP_TIME)} 0 {fmt(TRIP_STEP)}",
         "let turned = time[length(time) - 1]",
         f"if turned < {TRIP_TIME - 1:g}e-9",
         "  delete all",
         f"  let tend = turned + {TRIP_CONFIRM:g}e-9",
         "  stop when time > $&tend",
         "  resume",
         "end",
         f"wrdata {path} v(force) v(SAE) v(Qa) v(Qb)"]


def slice_header(title):
    return [title,
            "* Typed out by scripts/gen_margin.py: edit the script, not this file.",
            "",
            "* Most cells stand still in every read, so a device whose terminal voltages have not",
            "* moved since the last iteration keeps its evaluation (bypass). The operating point",
            "* goes to gmin stepping at once (noopiter): on a nominal ss_1v40_m40 sample plain",
            "* Newton iteration gave up after its 100 iterations, and without them the operating",
            "* point took 126 iterations in place of 227, 7.5 CPU-s less, with every printed",
            "* figure as it was (scratch copies, 2026-12-27).",
            ".options klu bypass=1 noopiter",
            "",
            "* supply",
            "vsup vsup 0 {vdd}",
            "rsup vsup vdd 0.5",
            f"vforce force 0 pwl(0 {{{RAMP_TOP:g}*vdd}} {fmt(TRIP_TIME)} {{{RAMP_BOTTOM:.5g}*vdd}})",
            ""]


def saved():
    return "save RBLa RBLb SAE RDEN_SD RWL15 Qa Qb vdd force"


def marks(path):
    """The held code, the supply and the word 15 read's RDEN and SAE times, for the post script."""
    return ["let marks = vector(5)",
            "let marks[0] = cal",
            "let marks[1] = vs",
            "let marks[2] = read_start",
            "let marks[3] = sae_read",
            "let marks[4] = misreads",
            f"wrdata {path} marks"]


def margin_deck():
    lines = slice_header("* margin: sense slack and read bitline margin at the calibrated sense delay")
    lines += ["* inputs, edges at the macro's times after the clock edge"]
    lines += slice_stimulus(CYCLES)
    lines += slice_circuit()
    lines += [".control", "set num_threads=1", saved(), ""]
    lines += calibration() + held_reads()
    lines += ["wrdata margin_run.txt v(RBLa) v(RBLb) v(SAE) v(RDEN_SD)"]
    lines += marks("margin_marks.txt") + [""]
    lines += trip("margin_trip.txt")
    lines += ["shell python3 $ROOT/measure/cpu.py", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def drift_deck():
    lines = slice_header("* drift: word 15 read at one end of the temperature range with the code from the other")
    lines += ["* inputs, edges at the macro's times after the clock edge"]
    lines += slice_stimulus(CYCLES)
    lines += slice_circuit()
    lines += ["* temperature of the present analysis", "btemp tsense 0 v=temper", "rtemp tsense 0 1meg", ""]
    lines += [".control", "set num_threads=1", saved() + " tsense", ""]
    lines += calibration()
    lines += ["* move to the other end of the temperature range and hold the code",
              "* The cells take their data from the initial conditions again at the new temperature.",
              "let first_temp = v(tsense)[0]",
              "let other = -40",
              "if first_temp < 0",
              "  let other = 125",
              "end",
              "echo \"first_temp = $&first_temp\"",
              "set held = \"$&cal\"",
              "set passed = \"$&pass\"",
              "delete all",
              "option temp = $&other",
              ]
    for bit in range(4):
        lines.append(f"let new = {bits_of('cal', bit)}")
        lines.append(f"alter @vc{bit}[pwl] = [ 0 $&new 1 $&new ]")
    lines += [f"stop when time > {(edge_time(0) - STOP_BEFORE) * 1e-9:.7g}",
              f"tran 20p {fmt(edge_time(SLACK_READS + 3))} 0 1n",
              "",
              "* carry the code into the new analysis's plot",
              "let vs = v(vdd)[0]",
              "let half = vs/2",
              "let cal = $held",
              "let pass = $passed",
              "let last = cal",
              "let start = 0",
              ""]
    lines += held_reads()
    lines += ["wrdata drift_run.txt v(RBLa) v(RBLb) v(SAE) v(RDEN_SD)"]
    lines += marks("drift_marks.txt") + [""]
    lines += trip("drift_trip.txt")
    lines += ["shell python3 $ROOT/measure/cpu.py", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def search_deck(sense_offset_ps=0, column_a_ps=250, column_b_ps=100):
    """Known-answer deck for the calibration and the slack search, on ideal stand-ins.

    The wordline follows the decoder's RDEN by 100 ps and SAE follows the delay line's RDEN
    by 200 ps plus 100 ps a code plus sense_offset_ps. A column reads its 0 when its wordline
    rose its own time (column_a_ps, column_b_ps) before SAE."""
    lines = ["* search: known-answer deck for the slack search",
             ".param vdd=1.8",
             "vsup vdd 0 {vdd}"]
    sources = [line for line in slice_stimulus(CYCLES) if not line.startswith(("xb", "* buffer"))]
    lines += sources
    nets = {"a0": "A0", "a1": "A1", "a2": "A2", "a3": "A3", "selr": "SELR", "c0": "C0",
            "c1": "C1", "c2": "C2", "c3": "C3", "rdend": "RDEN_DEC", "rdens": "RDEN_SD"}
    lines += [f"e{name} {net} 0 {name}_in 0 1" for name, net in nets.items()]
    lines += ["twl RDEN_DEC 0 RWL15 0 z0=50 td=100p", "rwl RWL15 0 50"]
    for code in range(16):
        lines += [f"ttap{code} RDEN_SD 0 tap{code} 0 z0=50 td={200 + 100 * code + sense_offset_ps}p",
                  f"rtap{code} tap{code} 0 50"]
    lines.append("bcode code 0 v = (v(C0) > 0.9) + 2*(v(C1) > 0.9) + 4*(v(C2) > 0.9) + 8*(v(C3) > 0.9)")
    choice = "v(tap15)"
    for code in range(14, -1, -1):
        choice = f"(v(code) < {code + 0.5} ? v(tap{code}) : {choice})"
    lines.append(f"bsae SAE 0 v = {choice}")
    lines += ["bwa wa 0 v = (v(SELR) > 0.9 || v(A0) > 0.9) ? v(RWL15) : 0",
              "bwb wb 0 v = (v(SELR) < 0.9 && v(A0) > 0.9) ? v(RWL15) : 0",
              f"tcola wa 0 la 0 z0=50 td={column_a_ps}p", "rla la 0 50",
              f"tcolb wb 0 lb 0 z0=50 td={column_b_ps}p", "rlb lb 0 50",
              "abridge [la lb SAE] [da db clk] toadc",
              ".model toadc adc_bridge(in_low=0.89 in_high=0.91 rise_delay=1e-12 fall_delay=1e-12)",
              "ainva da dna inv", "ainvb db dnb inv",
              ".model inv d_inverter(rise_delay=1e-12 fall_delay=1e-12 input_load=1e-15)",
              "affa dna clk NULL NULL qda NULL flop", "affb dnb clk NULL NULL qdb NULL flop",
              ".model flop d_dff(clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 "
              "rise_delay=1e-12 fall_delay=1e-12 data_load=1e-15 clk_load=1e-15)",
              "adac [qda qdb] [Qa Qb] toanalog",
              ".model toanalog dac_bridge(out_low=0 out_high=1.8 t_rise=10p t_fall=10p)",
              ".control", "set num_threads=1", "save RDEN_SD RWL15 SAE Qa Qb vdd", ""]
    # The bridges act at the analog time points, so a fine step keeps their edges exact.
    lines += calibration("2p") + held_reads() + [".endc", ".end"]
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    for name, text in (("margin", margin_deck()), ("drift", drift_deck())):
        out = f"benches/{name}.sp"
        print(f"writing {out}")
        with open(out, "w") as handle:
            handle.write(text)
