#!/usr/bin/env python3
"""Type out xschem/t8_rowdec.sch and xschem/t8_rowdec.sym."""
import sys
from pathlib import Path

HEADER = "v {xschem version=3.4.5 file_version=1.2}\n"

INPUTS = ["A0", "A1", "A2", "A3", "SEL_R", "RDEN", "WREN"]
OUTPUT_PORTS = [f"RWL{k}" for k in range(17)] + [f"WWL{k}" for k in range(17)]
PORTS = INPUTS + OUTPUT_PORTS + ["VDD", "VSS"]

# device widths in um, L = 0.15 unless LENGTH names it
# A pMOS that is off in standby takes a longer gate and more width, because at ff, 1.95 V, 125 C a
# pfet_01v8 leaks 195 nA/um at L = 0.15 and 0.05 nA/um at L = 0.25. The address path and the
# enable inverters take L = 0.2 (1.1 nA/um there) to keep their speed, and the enable inverters
# also carry the selected wordline's current.
SIZE = {
    "comp_p": 1.8, "comp_n": 0.65,
    "pre_nand_p": 1.26, "pre_nand_n": 1.0,
    "pre_inv_p": 3.6, "pre_inv_n": 1.0,
    "en_nand_p": 1.0, "en_nand_n": 4.0,
    "en_inv_p": 20.0, "en_inv_n": 2.5,
    "row_p": 0.84, "row_n": 1.2,
    "rwl_p": 3.0, "rwl_n": 1.5,
    "wwl_p": 4.0, "wwl_n": 2.0,
}


LENGTH = {"comp_p": 0.2, "pre_nand_p": 0.2, "pre_inv_p": 0.2, "en_inv_p": 0.2}

DUMMY = 12


def junction(width):
    area = round(width * 0.29, 4)
    perimeter = round(2 * (width + 0.29), 4)
    return f"ad={area} as={area} pd={perimeter} ps={perimeter}"


class Sheet:
    def __init__(self):
        self.lines = []
        self.count = {}

    def name(self, prefix):
        self.count[prefix] = self.count.get(prefix, 0) + 1
        return f"{prefix}{self.count[prefix]}"

    def label(self, x, y, net, flip=0):
        self.lines.append(
            f"C {{devices/lab_pin.sym}} {x} {y} 0 {flip} {{name={self.name('l')} lab={net}}}")

    def text(self, x, y, words, size=0.25):
        self.lines.append(f"T {{{words}}} {x} {y} 0 0 {size} {size} {{}}")

    def mos(self, kind, x, y, drain, gate, source, width, note=None, length=0.15):
        model = "nfet_01v8" if kind == "n" else "pfet_01v8"
        bulk = "VSS" if kind == "n" else "VDD"
        name = self.name("MN" if kind == "n" else "MP")
        self.lines.append(
            f"C {{sky130_fd_pr/{model}.sym}} {x} {y} 0 0 {{name={name} L={length} W={width} nf=1 "
            f"{junction(width)} nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model={model} spiceprefix=X}}")
        # the pfet symbol has its source on top
        top, bottom = (drain, source) if kind == "n" else (source, drain)
        self.label(x + 20, y - 30, top, 1)
        self.label(x - 20, y, gate, 0)
        self.label(x + 20, y + 30, bottom, 1)
        self.label(x + 20, y, bulk, 1)
        if note:
            self.text(x - 30, y + 40, note, 0.2)

    def cap(self, x, y, net, value, note=None):
        self.lines.append(
            f"C {{devices/capa.sym}} {x} {y} 0 0 {{name={self.name('C')} m=1 value={value}}}")
        self.label(x, y - 30, net, 0)
        self.label(x, y + 30, "VSS", 0)
        if note:
            self.text(x + 15, y - 10, note, 0.2)

    def port(self, kind, x, y, net):
        self.lines.append(
            f"C {{devices/{kind}.sym}} {x} {y} 0 0 {{name={self.name('p')} lab={net}}}")

    # gates: devices side by side from (x, y), 110 apart
    def inverter(self, x, y, a, out, kind, notes=(None, None), supply="VDD"):
        self.mos("p", x, y, out, a, supply, SIZE[kind + "_p"], notes[0],
                 LENGTH.get(kind + "_p", 0.15))
        self.mos("n", x + 110, y, out, a, "VSS", SIZE[kind + "_n"], notes[1])

    def nand(self, x, y, inputs, out, kind, stem, notes=(None, None)):
        # inputs[0] is placed next to the output
        for i, a in enumerate(inputs):
            self.mos("p", x + 110 * i, y, out, a, "VDD", SIZE[kind + "_p"],
                     notes[0] if i == 0 else None, LENGTH.get(kind + "_p", 0.15))
        nodes = [out] + [f"{stem}_S{i + 1}" for i in range(len(inputs) - 1)] + ["VSS"]
        for i, a in enumerate(inputs):
            self.mos("n", x + 110 * (len(inputs) + i), y, nodes[i], a, nodes[i + 1],
                     SIZE[kind + "_n"], notes[1] if i == 0 else None)


def schematic():
    sheet = Sheet()

    # ports
    for i, net in enumerate(INPUTS):
        sheet.port("ipin", -900, -1600 + 40 * i, net)
    sheet.port("iopin", -900, -1300, "VDD")
    sheet.port("iopin", -900, -1260, "VSS")
    for k in range(17):
        sheet.port("opin", -700, -1600 + 40 * k, f"RWL{k}")
        sheet.port("opin", -600, -1600 + 40 * k, f"WWL{k}")

    # address and select complements
    sheet.text(-900, -820, "Complements", 0.4)
    for i, net in enumerate(["A0", "A1", "A2", "A3", "SEL_R"]):
        notes = ("1.8/0.2 um: off in standby", "0.65 um: drives 2 predecode gates") if i == 0 else (None, None)
        sheet.inverter(-900, -700 + 140 * i, net, f"{net}_N", "comp", notes)

    # predecoders
    sheet.text(-500, -820, "Predecoders", 0.4)
    low = [("A0_N", "A1_N"), ("A0", "A1_N"), ("A0_N", "A1"), ("A0", "A1")]
    high = [("A2_N", "A3_N"), ("A2", "A3_N"), ("A2_N", "A3"), ("A2", "A3")]
    for group, pairs in (("PA", low), ("PB", high)):
        for j, pair in enumerate(pairs):
            y = -700 + 140 * (j + (0 if group == "PA" else 4))
            first = group == "PA" and j == 0
            sheet.nand(-500, y, pair, f"{group}{j}_N", "pre_nand", f"{group}{j}",
                       ("1.26/0.2 um parallel, off in standby", "1.0 um 2-stack") if first
                       else (None, None))
            sheet.inverter(-60, y, f"{group}{j}_N", f"{group}{j}", "pre_inv",
                           ("3.6/0.2 um: 8 row gates and 5 fF, off in standby", "1.0 um") if first else (None, None))
            sheet.cap(200, y, f"{group}{j}", "5f", "est. 50 um met1 along 17 rows" if first else None)

    # enables split by SEL_R
    sheet.text(-500, 540, "Enables, split between data rows and the replica row", 0.4)
    sheet.text(-500, 570, "SEL_R acts here rather than in the predecoder, so the data and replica "
               "wordlines see the same gates after RDEN and WREN.", 0.25)
    enables = [("RDEN", "SEL_R_N", "RDEN_DATA"), ("RDEN", "SEL_R", "RDEN_REP"),
               ("WREN", "SEL_R_N", "WREN_DATA"), ("WREN", "SEL_R", "WREN_REP")]
    for i, (enable, select, out) in enumerate(enables):
        y = 700 + 160 * i
        first = i == 0
        sheet.nand(-500, y, (enable, select), f"{out}_N", "en_nand", out,
                   ("1.0 um parallel", "4.0 um 2-stack for the wider inverter") if first
                   else (None, None))
        sheet.inverter(-60, y, f"{out}_N", out, "en_inv",
                       ("20/0.2 um: off in standby, also feeds the selected driver", "2.5 um") if first else (None, None))
        sheet.cap(200, y, out, "6f", "est. 60 um met2 along 17 rows" if first else None)

    # dummy loads copy 15 data row gate inputs onto each replica enable
    sheet.text(-500, 1340, "Replica enable loads", 0.4)
    sheet.text(-500, 1370, "These stand in for 15 row gate inputs. A gate with its source and drain "
               "on a rail loads more than a stacked input, so 12 are used, which keeps row 16 "
               "within 3 ps of row 0 after RDEN at ss and tt. An off pMOS with both junctions on "
               "the enable stands in for the sources of 15 wordline drivers.", 0.25)
    for i, out in enumerate(("RDEN_REP", "WREN_REP")):
        y = 1460 + 140 * i
        sheet.mos("n", -500, y, "VSS", out, "VSS", round(DUMMY * SIZE["row_n"], 3),
                  "12 row gate nMOS" if i == 0 else None)
        sheet.mos("p", -390, y, "VDD", out, "VDD", round(DUMMY * SIZE["row_p"], 3),
                  "12 row gate pMOS" if i == 0 else None)
        driver = SIZE["rwl_p" if i == 0 else "wwl_p"]
        sheet.mos("p", -280, y, out, "VDD", out, round(7.5 * driver, 3),
                  "source junctions of 15 drivers" if i == 0 else None)

    # row gates and wordline drivers
    sheet.text(500, -1760, "Row gates and wordline drivers", 0.4)
    sheet.text(500, -1720, "Each row repeats row 0. The enable arrives last, so it takes the nMOS "
               "next to the output. Each driver's pMOS draws from its enable rather than VDD, "
               "so in standby it has no drain-source voltage and leaks nothing.", 0.25)
    for k in range(17):
        y = -1600 + 200 * k
        if k < 16:
            read = ("RDEN_DATA", f"PB{k // 4}", f"PA{k % 4}")
            write = ("WREN_DATA", f"PB{k // 4}", f"PA{k % 4}")
        else:
            read = ("RDEN_REP", "VDD", "VDD")
            write = ("WREN_REP", "VDD", "VDD")
        first = k == 0
        sheet.nand(500, y, read, f"RWL{k}_N", "row", f"RWL{k}",
                   ("0.84 um parallel", "1.2 um 3-stack, enable on top") if first else (None, None))
        sheet.inverter(1180, y, f"RWL{k}_N", f"RWL{k}", "rwl",
                       ("3.0 um: 16 NRA gates, about 30 fF", "1.5 um") if first else (None, None),
                       read[0])
        sheet.nand(1480, y, write, f"WWL{k}_N", "row", f"WWL{k}")
        sheet.inverter(2160, y, f"WWL{k}_N", f"WWL{k}", "wwl",
                       ("4.0 um: 32 access gates, about 40 fF", "2.0 um") if first else (None, None),
                       write[0])
        if k == 16:
            sheet.text(500, y + 70, "replica row, its other stack inputs held on", 0.25)

    notice = "T {Typed out by scripts/gen_rowdec.py: edit the script, not this file.} -900 -900 0 0 0.25 0.25 {}"
    body = "\n".join([notice] + sheet.lines)
    return HEADER + "G {}\nK {}\nV {}\nS {}\nE {}\n" + body + "\n"


def symbol():
    height = 20 * len(OUTPUT_PORTS)
    lines = [HEADER.strip(), "G {}",
             'K {type=primitive\nformat="@name @pinlist t8_rowdec"\ntemplate="name=x1"\n}',
             "V {}", "S {}", "E {}",
             "T {Typed out by scripts/gen_rowdec.py: edit the script, not this file.} -100 -110 0 0 0.1 0.1 {}",
             "L 4 -100 -20 100 -20 {}", f"L 4 -100 {height} 100 {height} {{}}",
             f"L 4 -100 -20 -100 {height} {{}}", f"L 4 100 -20 100 {height} {{}}"]
    places = {net: ("left", 20 * i) for i, net in enumerate(INPUTS + ["VDD", "VSS"])}
    places.update({net: ("right", 20 * i) for i, net in enumerate(OUTPUT_PORTS)})
    for net in PORTS:
        side, y = places[net]
        direction = "in" if net in INPUTS else ("out" if net in OUTPUT_PORTS else "inout")
        x = -120 if side == "left" else 120
        lines.append(f"B 5 {x - 2.5} {y - 2.5} {x + 2.5} {y + 2.5} {{name={net} dir={direction}}}")
        if side == "left":
            lines.append(f"L 4 -120 {y} -100 {y} {{}}")
            lines.append(f"T {{{net}}} -95 {y - 6} 0 0 0.2 0.2 {{}}")
        else:
            lines.append(f"L 4 100 {y} 120 {y} {{}}")
            lines.append(f"T {{{net}}} 95 {y - 6} 0 1 0.2 0.2 {{}}")
    lines.append("T {@symname} -40 -50 0 0 0.3 0.3 {}")
    lines.append("T {@name} -40 -80 0 0 0.3 0.3 {}")
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    out = Path(sys.argv[1])
    (out / "t8_rowdec.sch").write_text(schematic())
    (out / "t8_rowdec.sym").write_text(symbol())
    print("wrote", out / "t8_rowdec.sch", out / "t8_rowdec.sym")
