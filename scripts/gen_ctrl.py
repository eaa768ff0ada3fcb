#!/usr/bin/env python3
"""Control block schematic writer"""

import os
import re
import sys

STDCELLS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                        "sky130A/libs.tech/xschem/sky130_stdcells")
POWER = "VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__"

INPUTS = (["CLK", "READY", "CE", "WE"] + [f"A{i}" for i in range(4)]
          + [f"D{i}" for i in range(16)]
          + ["CAL_SEL", "CAL_WE", "CAL_RE", "CAL_PAT"]
          + [f"CODE_IN{i}" for i in range(4)])
OUTPUTS = ([f"AQ{i}" for i in range(4)] + ["SEL_R", "RDEN", "WREN", "PCH_N", "PCH_WN", "SEN"]
           + [f"WDATA{i}" for i in range(16)] + [f"CODE{i}" for i in range(4)])
SUPPLIES = ["VDD", "VSS"]

# Wire estimate: 1 fF for each cell input that a net drives, and one more for an output's run to
# the block's edge. The routed calibration logic, a block of kit cells of about this size from the
# project's own flow (flow/cal_flow.sh), holds 0.9 fF of wire on a net of fanout 1, 2.0 to 2.8 fF
# at fanouts 2 to 4 and 11 to 17 fF at fanouts 8 to 16 in its extracted SPEF.
WIRE_FF_PER_SINK = 1.0
CELL_OUTPUTS = {"X", "Y", "Q", "Q_N", "GCLK"}


def pins(cell):
    """Pin name to (x, y) of a kit symbol."""
    text = open(os.path.join(STDCELLS, cell + ".sym")).read()
    found = {}
    for match in re.finditer(r"^B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\w+)", text, re.M):
        x1, y1, x2, y2 = (float(v) for v in match.groups()[:4])
        found[match.group(5)] = ((x1 + x2) / 2, (y1 + y2) / 2)
    return found


class Sheet:
    def __init__(self):
        self.lines = []
        self.labels = 0
        self.sinks = {}

    def text(self, words, x, y):
        self.lines.append(f"T {{{words}}} {x} {y} 0 0 0.25 0.25 {{}}")

    def label(self, net, x, y):
        self.labels += 1
        self.lines.append(f"C {{lab_pin.sym}} {x:g} {y:g} 0 0 {{name=l{self.labels} lab={net}}}")

    def cell(self, cell, name, x, y, nets, note=None):
        """Place a kit cell and label each pin with its net."""
        self.lines.append(f"C {{sky130_stdcells/{cell}.sym}} {x} {y} 0 0 {{name={name} {POWER}}}")
        where = pins(cell)
        for pin, net in nets.items():
            px, py = where[pin]
            self.label(net, x + px, y + py)
            if pin not in CELL_OUTPUTS:
                self.sinks[net] = self.sinks.get(net, 0) + 1
        if note:
            self.text(note, x - 60, y + 70)

    def port(self, kind, net, x, y):
        self.labels += 1
        self.lines.append(f"C {{{kind}.sym}} {x} {y} 0 0 {{name=p{self.labels} lab={net}}}")

    def wires(self, x, y):
        """A capacitor to VSS on every signal net, from the wire estimate."""
        loads = dict(self.sinks)
        for net in OUTPUTS:
            loads[net] = loads.get(net, 0) + 1
        for index, net in enumerate(sorted(n for n in loads if n not in SUPPLIES)):
            value = WIRE_FF_PER_SINK * loads[net]
            cx, cy = x + (index % 10) * 120, y + (index // 10) * 120
            self.lines.append(f"C {{devices/capa.sym}} {cx} {cy} 0 0 "
                              f"{{name=cw_{net.lower()} m=1 value={value:g}f}}")
            self.label(net, cx, cy - 30)
            self.label("VSS", cx, cy + 30)
        self.text(f"wire estimate: {WIRE_FF_PER_SINK:g} fF a driven cell input, "
                  "and one more for an output's run to the edge", x, y - 80)


def build():
    sheet = Sheet()
    sheet.text("Typed out by scripts/gen_ctrl.py: edit the script, not this file.", -600, -700)

    # ports
    for index, net in enumerate(INPUTS):
        sheet.port("ipin", net, -600, index * 40)
    for index, net in enumerate(OUTPUTS):
        sheet.port("opin", net, 3000, index * 40)
    for index, net in enumerate(SUPPLIES):
        sheet.port("iopin", net, -600, -200 - index * 40)

    # clock and select buffers
    # The data and code flops take the clock only when their value may change, because each
    # kit flip-flop draws about 45 fJ a cycle from its clock alone (extracted, tt). Both gates
    # take CLK itself, like the clock buffer, so their flops are clocked at about the same time
    # as the others. WDATA's settling against WREN's rise was not measured apart; the macro
    # bench's writes all land at its five corners.
    sheet.cell("clkbuf_4", "xclk", 0, -400, {"A": "CLK", "X": "CLKB"},
               "clkbuf_4: 8 flop clock pins, latch and phase gates")
    sheet.cell("and2_1", "xwrite_m", 300, -600, {"A": "WE_M", "B": "CE_M", "X": "WRITE_M"})
    sheet.cell("dlclkp_2", "xclk_data", 0, -800, {"CLK": "CLK", "GATE": "WRITE_M", "GCLK": "CLKD"},
               "dlclkp_2: the 16 data flops, in write cycles only")
    sheet.cell("dlclkp_1", "xclk_code", 0, -1000, {"CLK": "CLK", "GATE": "CAL_SEL", "GCLK": "CLKC"},
               "dlclkp_1: the 4 code flops, while the calibration runs")
    sheet.cell("buf_4", "xready", 0, -200, {"A": "READY", "X": "SEL_CORE"},
               "buf_4: 23 mux selects")
    sheet.cell("or2_1", "xcalce", 300, -200, {"A": "CAL_WE", "B": "CAL_RE", "X": "CAL_CE"})
    sheet.cell("inv_1", "xpatn", 300, -400, {"A": "CAL_PAT", "Y": "CAL_PAT_N"})

    # request muxes ahead of the input flops
    # S = 1 takes the core's request, S = 0 the calibration's
    requests = [("CE", "CAL_CE", "CE_M", "CE_Q"), ("WE", "CAL_WE", "WE_M", "WE_Q"),
                ("VSS", "CAL_SEL", "SEL_M", "SEL_R")]
    requests += [(f"A{i}", "VSS", f"A_M{i}", f"AQ{i}") for i in range(4)]
    requests += [(f"D{i}", "CAL_PAT" if i % 2 else "CAL_PAT_N", f"D_M{i}", f"WDATA{i}")
                 for i in range(16)]
    for row, (core, cal, muxed, captured) in enumerate(requests):
        y = row * 200
        sheet.cell("mux2_1", f"xmux_{muxed.lower()}", 600, y,
                   {"A0": cal, "A1": core, "S": "SEL_CORE", "X": muxed})
        sheet.cell("dfxtp_1", f"xff_{captured.lower()}", 1000, y,
                   {"CLK": "CLKD" if captured.startswith("WDATA") else "CLKB", "D": muxed,
                    "Q": captured})

    # delay code flops
    base = len(requests) * 200
    for bit in range(4):
        sheet.cell("dfxtp_1", f"xff_code{bit}", 1000, base + bit * 200,
                   {"CLK": "CLKC", "D": f"CODE_IN{bit}", "Q": f"CODE{bit}"})

    # decode-ready edge
    # The toggle flop changes its output at every edge, like an address bit that changes, and
    # the latch keeps the old value through the high phase, so the XOR rises one clock-to-Q and
    # one gate after the edge and falls once the latch opens in the low phase.
    sheet.cell("dfxtp_1", "xff_toggle", 1800, 0, {"CLK": "CLKB", "D": "TOGGLE_N", "Q": "TOGGLE"},
               "toggle flop: clock-to-Q of an address flop")
    sheet.cell("inv_1", "xtoggle_n", 1800, 200, {"A": "TOGGLE", "Y": "TOGGLE_N"})
    sheet.cell("dlxtn_1", "xlatch_old", 1800, 400, {"D": "TOGGLE", "GATE_N": "CLKB", "Q": "TOGGLE_OLD"},
               "holds the old toggle value while CLK is high")
    sheet.cell("xor2_1", "xready_edge", 2200, 0, {"A": "TOGGLE", "B": "TOGGLE_OLD", "X": "DECODED"},
               "xor2_1: one gate, like a predecoder stage")

    # phase gates
    sheet.cell("and4b_4", "xrden", 2200, 400,
               {"A_N": "WE_Q", "B": "CE_Q", "C": "DECODED", "D": "CLKB", "X": "RDEN"},
               "and4b_4: 17 row gates and the delay line")
    sheet.cell("and4_4", "xwren", 2200, 800,
               {"A": "WE_Q", "B": "CE_Q", "C": "DECODED", "D": "CLKB", "X": "WREN"},
               "and4_4: 17 row gates")

    # precharge, the read columns' (PCH_N) and the write columns' (PCH_WN) apart
    # Each goes off from the rising edge of a cycle of its own kind until its enable and the
    # decode-ready edge have fallen, so the other kind's precharge gates and strap stay still.
    # The read clock gate takes CLK like the others; the write columns' precharge takes the
    # data flops' gated clock.
    sheet.cell("and2b_1", "xread_m", 300, -1200, {"A_N": "WE_M", "B": "CE_M", "X": "READ_M"})
    sheet.cell("dlclkp_1", "xclk_read", 0, -1400, {"CLK": "CLK", "GATE": "READ_M", "GCLK": "CLKR"},
               "dlclkp_1: the read columns' precharge, in read cycles only")
    sheet.cell("and3b_1", "xrdec", 2600, 400, {"A_N": "WE_Q", "B": "CE_Q", "C": "DECODED", "X": "RDEC"})
    sheet.cell("and3_1", "xwdec", 2600, 600, {"A": "WE_Q", "B": "CE_Q", "C": "DECODED", "X": "WDEC"})
    sheet.cell("or2_1", "xpch_r", 3000, 400, {"A": "CLKR", "B": "RDEC", "X": "PCH_RPRE"})
    sheet.cell("or2_1", "xpch_w", 3000, 600, {"A": "CLKD", "B": "WDEC", "X": "PCH_WPRE"})
    sheet.cell("buf_4", "xpch_r_drive", 3400, 400, {"A": "PCH_RPRE", "X": "PCH_N"},
               "buf_4: 16 read precharge gates and their strap")
    sheet.cell("buf_4", "xpch_w_drive", 3400, 600, {"A": "PCH_WPRE", "X": "PCH_WN"},
               "buf_4: 32 write precharge gates and their strap")

    # sense header enable, reads only
    # SEN is RDEN or the read columns' precharge enable delayed by three delay cells, so it
    # rises before RDEN and falls three cells after PCH_N has turned the precharge on again:
    # PCH_N falls only once DECODED has fallen, and the bitline then takes about 1 ns to
    # precharge at ss, 1.4 V, -40 C, so the headers stay on until RBL is back at VDD. The
    # enable pulses in reads only, so the delay cells switch in reads alone.
    chain = ["PCH_RPRE"] + [f"PCH_RD{stage}" for stage in range(3)]
    for stage in range(3):
        sheet.cell("dlygate4sd3_1", f"xsen_delay{stage}", 2600 + 400 * stage, 1200,
                   {"A": chain[stage], "X": chain[stage + 1]},
                   "dlygate4sd3_1: about 0.6 ns each at ss" if stage == 0 else None)
    sheet.cell("or2_4", "xsen", 2600, 1600, {"A": "RDEN", "B": chain[-1], "X": "SEN"},
               "or2_4: 16 sense header gates")

    sheet.wires(0, 5600)

    header = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
    return "\n".join(header + sheet.lines) + "\n"


def symbol():
    """A box symbol with every port, as a primitive naming the subcircuit."""
    lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}",
             'K {type=primitive\nformat="@name @pinlist t8_ctrl"\ntemplate="name=x1"\n}',
             "V {}", "S {}", "E {}",
             "T {Typed out by scripts/gen_ctrl.py: edit the script, not this file.} -100 -80 0 0 0.1 0.1 {}"]
    height = max(len(INPUTS), len(OUTPUTS) + len(SUPPLIES)) * 20 + 20
    lines.append(f"B 4 -100 -20 100 {height} {{}}")
    for index, net in enumerate(INPUTS):
        y = index * 20
        lines.append(f"B 5 -122.5 {y - 2.5} -117.5 {y + 2.5} {{name={net} dir=in}}")
        lines.append(f"L 4 -120 {y} -100 {y} {{}}")
        lines.append(f"T {{{net}}} -95 {y - 5} 0 0 0.15 0.15 {{}}")
    for index, net in enumerate(OUTPUTS + SUPPLIES):
        y = index * 20
        direction = "inout" if net in SUPPLIES else "out"
        lines.append(f"B 5 117.5 {y - 2.5} 122.5 {y + 2.5} {{name={net} dir={direction}}}")
        lines.append(f"L 4 100 {y} 120 {y} {{}}")
        lines.append(f"T {{{net}}} 95 {y - 5} 0 1 0.15 0.15 {{}}")
    lines.append("T {@name} -100 -40 0 0 0.2 0.2 {}")
    lines.append("T {t8_ctrl} 0 -40 0 0 0.2 0.2 {}")
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    folder = sys.argv[1] if len(sys.argv) > 1 else "xschem"
    print("writing t8_ctrl.sch and t8_ctrl.sym into", folder)
    with open(os.path.join(folder, "t8_ctrl.sch"), "w") as out:
        out.write(build())
    with open(os.path.join(folder, "t8_ctrl.sym"), "w") as out:
        out.write(symbol())
