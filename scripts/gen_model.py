#!/usr/bin/env python3
"""Model bench deck writer"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import gen_margin as margin  # noqa: E402

NOTICE = "* Typed out by scripts/gen_model.py: edit the script, not this file."
ROWS = margin.ROWS
REPLICA = margin.REPLICA
WORD = margin.WORD
CLOCK = margin.CLOCK
START = margin.START
EDGE = margin.EDGE
fmt = margin.fmt
edge_time = margin.edge_time

# Column A holds 1 in word 15 and 0 elsewhere, column B the inverse, so word 14 then word 15
# moves both outputs, one each way, and B discharges against cells that do not leak.
ACCESS_DATA = {0: [0] * REPLICA + [0], 1: margin.DATA_A[:REPLICA] + [1],
               2: margin.DATA_B[:REPLICA] + [0], 3: [0] * REPLICA + [1]}
WARM_WORD = 14

# delay line: one read a code
TAP_PERIOD = 25.0     # ns
TAP_HIGH = 20.0       # ns of RDEN, longer than the last tap at ss, 1.4 V, -40 C
TAP_FIRST = 2.0       # ns
CODE_LEAD = 2.5       # ns from a new code to the next RDEN

# bitline deck: SAE from a buffer well after the trip point
SAE_AFTER_RDEN = 6.0  # ns
SAE_WIDTH = 1.5       # ns

# sense header enable: t8_ctrl holds SEN high until three delay cells after the read precharge
# is back on, 7.24 ns after RDEN falls at ss, 1.4 V, -40 C (macro bench, kit cells extracted,
# signoff sim 2026-12-26); this bench holds it 5.0 ns, so its headers turn off earlier
SEN_AFTER_RDEN = 5.0  # ns


def supply():
    return ["* supply", "vsup vsup 0 {vdd}", "rsup vsup vdd 0.5", ""]


def taps_deck():
    code = [margin.Wave("0") for _ in range(4)]
    rden = margin.Wave("0")
    precharge = margin.Wave("0")
    sense = margin.Wave("0")
    for tap in range(16):
        start = TAP_FIRST + TAP_PERIOD * tap
        if tap:
            for bit in range(4):
                code[bit].set(start - CODE_LEAD, str((tap >> bit) & 1))
        rden.pulse(start, start + TAP_HIGH)
        precharge.pulse(start - 0.1, start + TAP_HIGH + 0.4)
    end = TAP_FIRST + TAP_PERIOD * 16
    # the reads come closer together than SEN's hold after RDEN, so SEN stays high
    sense.pulse(TAP_FIRST, end)

    lines = ["* model_taps: RDEN to SAE at each of the 16 codes", NOTICE, "",
             ".options klu bypass=1", ""] + supply()
    lines += ["* one read a code, the code changed while RDEN is low"]
    waves = [("rden", rden), ("pchn", precharge), ("sen", sense)]
    waves += [(f"c{bit}", code[bit]) for bit in range(4)]
    for name, wave in waves:
        lines += wave.spice(name, f"{name}_in")
    lines += ["", "* buffer every input"]
    lines.append("xbrden rden_in 0 0 vdd vdd RDEN sky130_fd_sc_hd__buf_4")
    lines.append("xbpchn pchn_in 0 0 vdd vdd PCHN sky130_fd_sc_hd__buf_8")
    lines.append("xbsen sen_in 0 0 vdd vdd SEN sky130_fd_sc_hd__buf_4")
    for bit in range(4):
        lines.append(f"xbc{bit} c{bit}_in 0 0 vdd vdd C{bit} sky130_fd_sc_hd__buf_2")
    lines += ["", "* delay line into two columns and the SAE load of the other 14 (estimate)",
              "xsd RDEN C0 C1 C2 C3 SAE vdd 0 t8_sdelay",
              f"csae SAE 0 {margin.SAE_LOAD}"]
    for tag in ("a", "b"):
        lines.append(f"xrd{tag} rbl{tag} PCHN SAE SEN q{tag} vdd 0 t8_colrd")
        lines.append(f"crbl{tag} rbl{tag} 0 9.4f")
        lines.append(f"cq{tag} q{tag} 0 10f")
    lines += ["", ".control", "set num_threads=1", "save RDEN SAE vdd",
              f"tran 20p {fmt(end)} 0 1n", "let half = 0.5*v(vdd)[0]", "",
              "* RDEN to SAE in each read, -1 where SAE never crossed"]
    for tap in range(16):
        start = TAP_FIRST + TAP_PERIOD * tap
        lines.append(f"let sae{tap} = -1")
        lines.append(f"meas tran sae{tap} trig v(RDEN) val=$&half rise=1 td={fmt(start - 1)} "
                     f"targ v(SAE) val=$&half rise=1 td={fmt(start - 1)}")
        lines.append(f"let tap_{tap}_ns = sae{tap}*1e9")
        lines.append(f"print tap_{tap}_ns")
    lines += ["", "* SAE for counting its pulses", "set wr_singlescale", "set wr_vecnames",
              "wrdata model_taps_sae.txt v(SAE) v(vdd)",
              ".endc", "", ".end"]
    return "\n".join(lines) + "\n"


def control_inputs(waves):
    lines = [f"vclock clock_in 0 pulse(0 {{vdd}} {fmt(START - 0.1)} 200p 200p "
             f"{fmt(CLOCK / 2 - 0.2)} {fmt(CLOCK)})",
             "xbclock clock_in 0 0 vdd vdd CLK sky130_fd_sc_hd__clkbuf_4"]
    for name in margin.CONTROL_INPUTS:
        if name.startswith("code_in"):
            bit = int(name[-1])
            value = f"{{vdd*(floor(held_code/{2 ** bit}) - 2*floor(held_code/{2 ** (bit + 1)}))}}"
            lines.append(f"v{name} {name}_in 0 {value}")
        else:
            lines += waves[name].spice(name, f"{name}_in")
    lines += ["", "* buffer every input"]
    for name in margin.CONTROL_INPUTS:
        lines.append(f"xb{name} {name}_in 0 0 vdd vdd {name.upper()} sky130_fd_sc_hd__buf_2")
    lines.append("xbdlow 0 0 0 vdd vdd DLOW sky130_fd_sc_hd__buf_2")
    return lines


def request(waves, name, cycle, value):
    waves[name].set(edge_time(cycle) + margin.PATH_SETTLE, value)


def address(waves, cycle, word):
    for bit in range(4):
        request(waves, f"a{bit}", cycle, str((word >> bit) & 1))


def wordline_deck():
    # word 15 and word 14 at edges of both toggle phases, a write of word 15, then the replica
    # row with READY low
    waves = {name: margin.Wave("0") for name in margin.CONTROL_INPUTS}
    waves["ready"] = margin.Wave("1")
    waves["ce"] = margin.Wave("1")
    for bit in range(4):
        waves[f"a{bit}"] = margin.Wave(str((WARM_WORD >> bit) & 1))
    address(waves, 0, WORD)
    address(waves, 1, WARM_WORD)
    address(waves, 2, WORD)
    request(waves, "we", 2, "1")
    request(waves, "we", 3, "0")
    request(waves, "ready", 3, "0")
    request(waves, "cal_sel", 3, "1")
    request(waves, "cal_re", 3, "1")
    end = edge_time(4) + CLOCK / 2 + 2

    lines = ["* model_wordline: clock to RDEN and WREN, and to the read and write wordlines", NOTICE,
             "", ".options klu bypass=1", ""] + supply()
    lines += ["* clock and requests, a flop's clock-to-Q after the rising edge",
              "* Any code serves: here the delay line is only RDEN's load.",
              ".param held_code=8"]
    lines += control_inputs(waves)
    lines += [""] + margin.path_periphery()
    lines += [".control", "set num_threads=1",
              "save CLK RDEN WREN RWL14 RWL15 RWL16 WWL15 vdd",
              f"tran 20p {fmt(end)} 0 1n", "let half = 0.5*v(vdd)[0]"]
    # each from one clock edge: (name, trigger, its edge, cycle, target, its edge)
    # The dummy toggle flop moves the other way at every edge, so RDEN is timed at two edges
    # and the later one is kept.
    measures = [
        ("clk_rden", "CLK", "rise", 1, "RDEN", "rise"),
        ("clk_rden_next", "CLK", "rise", 2, "RDEN", "rise"),
        ("clk_fall_rden", "CLK", "fall", 1, "RDEN", "fall"),
        ("clk_fall_rden_next", "CLK", "fall", 2, "RDEN", "fall"),
        ("rden_rwl", "RDEN", "rise", 1, "RWL15", "rise"),
        ("rden_rwl_next", "RDEN", "rise", 2, "RWL14", "rise"),
        ("clk_wren", "CLK", "rise", 3, "WREN", "rise"),
        ("wren_wwl", "WREN", "rise", 3, "WWL15", "rise"),
        ("rden_rwl16", "RDEN", "rise", 4, "RWL16", "rise"),
    ]
    for name, trig, trig_edge, cycle, targ, targ_edge in measures:
        delay = fmt(edge_time(cycle) - 1)
        lines.append(f"let {name} = -1")
        lines.append(f"meas tran {name} trig v({trig}) val=$&half {trig_edge}=1 td={delay} "
                     f"targ v({targ}) val=$&half {targ_edge}=1 td={delay}")
    lines += ["let clk_to_rden_ns = clk_rden*1e9",
              "let clk_to_rden_next_ns = clk_rden_next*1e9",
              "let rden_fall_ns = clk_fall_rden*1e9",
              "let rden_fall_next_ns = clk_fall_rden_next*1e9",
              "let rden_to_rwl_ns = rden_rwl*1e9",
              "let rden_to_rwl_next_ns = rden_rwl_next*1e9",
              "let clk_to_wren_ns = clk_wren*1e9",
              "let wren_to_wwl_ns = wren_wwl*1e9",
              "let rden_to_rwl16_ns = rden_rwl16*1e9",
              "print clk_to_rden_ns clk_to_rden_next_ns rden_fall_ns rden_fall_next_ns",
              "print rden_to_rwl_ns rden_to_rwl_next_ns clk_to_wren_ns wren_to_wwl_ns rden_to_rwl16_ns",
              ".endc", "", ".end"]
    return "\n".join(lines) + "\n"


def column(tag, data):
    return [f"* column {tag} periphery, Q into a kit flip-flop and 10 fF",
            f"xrd{tag} RBL{tag} PCHN SAE SEN Q{tag} vdd 0 t8_colrd",
            f"xwr{tag} WBL{tag} WBLB{tag} {data} WREN PCHWN vdd 0 t8_colwr",
            f"xff{tag} CLK Q{tag} 0 0 vdd vdd qf{tag} sky130_fd_sc_hd__dfxtp_1",
            f"xqb{tag} Q{tag} 0 0 vdd vdd qb{tag} sky130_fd_sc_hd__buf_2",
            f"cq{tag} Q{tag} 0 10f", ""]


def array(data_a, data_b):
    return (margin.tiles() + margin.tile_data(ACCESS_DATA) + margin.replica_row(ACCESS_DATA)
            + column("a", data_a) + column("b", data_b))


def bitline_deck():
    # word 14, word 15, the replica row, then a write of 1 into word 15 of column B
    names = ["a0", "a1", "a2", "a3", "selr", "rden", "wren", "pchn", "pchwn", "sen", "sae", "clk", "wdb"]
    waves = {name: margin.Wave("0") for name in names}
    for bit in range(4):
        waves[f"a{bit}"] = margin.Wave(str((WARM_WORD >> bit) & 1))
    for cycle in range(4):
        edge = edge_time(cycle)
        waves["clk"].pulse(edge, edge + CLOCK / 2)
        # the read columns' precharge goes off in reads, the write columns' in the write
        precharge = "pchwn" if cycle == 3 else "pchn"
        waves[precharge].set(edge, "1")
        waves[precharge].set(edge + CLOCK / 2 + 0.4, "0")
        enable = "wren" if cycle == 3 else "rden"
        waves[enable].pulse(edge + margin.DECODE, edge + CLOCK / 2)
        if cycle < 3:
            waves["sen"].pulse(edge + margin.DECODE, edge + CLOCK / 2 + SEN_AFTER_RDEN)
            sae = edge + margin.DECODE + SAE_AFTER_RDEN
            waves["sae"].pulse(sae, sae + SAE_WIDTH)
    for bit in range(4):
        waves[f"a{bit}"].set(edge_time(1) - 1, str((WORD >> bit) & 1))
        waves[f"a{bit}"].set(edge_time(2) - 1, "0")
        waves[f"a{bit}"].set(edge_time(3) - 1, str((WORD >> bit) & 1))
    waves["selr"].set(edge_time(2) - 1, "1")
    waves["selr"].set(edge_time(3) - 1, "0")
    waves["wdb"].set(edge_time(3) - 1, "1")
    end = edge_time(3) + CLOCK / 2 + 1

    lines = ["* model_bitline: read bitline to the sense trip point, farthest data row and replica row,"
             " and SAE to Q", NOTICE, "", ".options klu bypass=1", ""] + supply()
    lines += ["* inputs, 200 ps edges"]
    for name in names:
        lines += waves[name].spice(name, f"{name}_in")
    lines += ["", "* buffer every input"]
    for name in names:
        cell = {"sae": "sky130_fd_sc_hd__buf_8", "pchn": "sky130_fd_sc_hd__buf_4",
                "pchwn": "sky130_fd_sc_hd__buf_4",
                "sen": "sky130_fd_sc_hd__buf_4"}.get(name, "sky130_fd_sc_hd__buf_2")
        lines.append(f"xb{name} {name}_in 0 0 vdd vdd {name.upper()} {cell}")
    lines.append("xbdlow 0 0 0 vdd vdd DLOW sky130_fd_sc_hd__buf_2")
    rows = " ".join(f"RWL{row}" for row in range(ROWS)) + " " + " ".join(f"WWL{row}" for row in range(ROWS))
    lines += ["", "* row decoder",
              f"xdec A0 A1 A2 A3 SELR RDEN WREN {rows} vdd 0 t8_rowdec",
              f"csae SAE 0 {margin.SAE_LOAD}",
              f"* wordline loads of the other {margin.COLUMNS - margin.TILE} columns (estimate)"]
    lines += margin.wordline_loads() + [""]
    lines += array("DLOW", "WDB")
    lines += [".control", "set num_threads=1",
              "save RWL15 RWL16 WWL15 SAE xrdb.SN xrdb.MA Qa Qb vdd xtile_r3.xr3c2_q",
              f"tran 20p {fmt(end)} 0 1n", "let half = 0.5*v(vdd)[0]"]
    word15 = fmt(edge_time(1))
    replica = fmt(edge_time(2))
    write = fmt(edge_time(3))
    lines += ["let rwl_trip = -1",
              f"meas tran rwl_trip trig v(RWL15) val=$&half rise=1 td={word15} "
              f"targ v(xrdb.SN) val=$&half rise=1 td={word15}",
              "let rwl_trip16 = -1",
              f"meas tran rwl_trip16 trig v(RWL16) val=$&half rise=1 td={replica} "
              f"targ v(xrdb.SN) val=$&half rise=1 td={replica}",
              "let setup = -1",
              f"meas tran setup trig v(xrdb.SN) val=$&half rise=1 td={word15} "
              f"targ v(xrdb.MA) val=$&half fall=1 td={word15}",
              "let sae_qa = -1",
              f"meas tran sae_qa trig v(SAE) val=$&half rise=1 td={word15} "
              f"targ v(Qa) val=$&half rise=1 td={word15}",
              "let sae_qb = -1",
              f"meas tran sae_qb trig v(SAE) val=$&half rise=1 td={word15} "
              f"targ v(Qb) val=$&half fall=1 td={word15}",
              "let flip = -1",
              f"meas tran flip trig v(WWL15) val=$&half rise=1 td={write} "
              f"targ v(xtile_r3.xr3c2_q) val=$&half rise=1 td={write}",
              "let data_bitline_ns = rwl_trip*1e9",
              "let replica_bitline_ns = rwl_trip16*1e9",
              "let sae_to_q_rise_ns = sae_qa*1e9",
              "let sae_to_q_fall_ns = sae_qb*1e9",
              "let cell_write_ns = flip*1e9",
              "let latch_setup_ns = setup*1e9",
              "print data_bitline_ns replica_bitline_ns sae_to_q_rise_ns sae_to_q_fall_ns "
              "cell_write_ns latch_setup_ns",
              ".endc", "", ".end"]
    return "\n".join(lines) + "\n"


def access_deck():
    # read word 14 at the first two edges, then word 15 at the third
    # CAL_SEL is high up to the first edge, as in a calibration, so that t8_ctrl's gated code
    # flops take the held code there, two edges before the read of word 15.
    waves = {name: margin.Wave("0") for name in margin.CONTROL_INPUTS}
    waves["ready"] = margin.Wave("1")
    waves["ce"] = margin.Wave("1")
    waves["cal_sel"] = margin.Wave("1")
    request(waves, "cal_sel", 0, "0")
    for bit in range(4):
        waves[f"a{bit}"] = margin.Wave(str((WARM_WORD >> bit) & 1))
    address(waves, 1, WORD)
    end = edge_time(2) + CLOCK - 1

    lines = ["* model_access: clock to Q of word 15 on the macro's read path, at the model's code",
             NOTICE, "", ".options klu bypass=1", ""] + supply()
    lines += ["* clock and requests, a flop's clock-to-Q after the rising edge",
              "* The held code comes from the model, as .param held_code ahead of this deck."]
    lines += control_inputs(waves)
    lines += [""] + margin.path_periphery() + array("WDA", "WDB")
    lines += [".control", "set num_threads=1",
              "save CLK RDEN SAE Qa Qb vdd",
              f"tran 20p {fmt(end)} 0 1n", "let half = 0.5*v(vdd)[0]"]
    before = fmt(edge_time(2) - 0.5)
    lines += ["* both outputs as word 14 left them",
              "let qa_before = -1",
              "let qb_before = -1",
              f"meas tran qa_before find v(Qa) at={before}",
              f"meas tran qb_before find v(Qb) at={before}",
              "let word14_ok = 0",
              "if qa_before < half & qa_before > -0.5 & qb_before > half",
              "  let word14_ok = 1",
              "end",
              "", "* clock to each output of word 15",
              "let clk_qa = -1",
              "let clk_qb = -1",
              f"meas tran clk_qa trig v(CLK) val=$&half rise=1 td={before} "
              f"targ v(Qa) val=$&half rise=1 td={before}",
              f"meas tran clk_qb trig v(CLK) val=$&half rise=1 td={before} "
              f"targ v(Qb) val=$&half fall=1 td={before}",
              "", "* the read's stages, beside the model's",
              "let clk_rden = -1",
              "let rden_sae = -1",
              "let sae_qb = -1",
              f"meas tran clk_rden trig v(CLK) val=$&half rise=1 td={before} "
              f"targ v(RDEN) val=$&half rise=1 td={before}",
              f"meas tran rden_sae trig v(RDEN) val=$&half rise=1 td={before} "
              f"targ v(SAE) val=$&half rise=1 td={before}",
              f"meas tran sae_qb trig v(SAE) val=$&half rise=1 td={before} "
              f"targ v(Qb) val=$&half fall=1 td={before}",
              "let clk_to_q_rise_ns = clk_qa*1e9",
              "let clk_to_q_fall_ns = clk_qb*1e9",
              "let path_clk_to_rden_ns = clk_rden*1e9",
              "let path_rden_to_sae_ns = rden_sae*1e9",
              "let path_sae_to_q_ns = sae_qb*1e9",
              "print word14_ok clk_to_q_rise_ns clk_to_q_fall_ns",
              "print path_clk_to_rden_ns path_rden_to_sae_ns path_sae_to_q_ns",
              ".endc", "", ".end"]
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    for name, writer in (("taps", taps_deck), ("wordline", wordline_deck),
                         ("bitline", bitline_deck), ("access", access_deck)):
        out = f"benches/model_{name}.sp"
        print(f"writing {out}")
        with open(out, "w") as handle:
            handle.write(writer())
