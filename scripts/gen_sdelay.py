#!/usr/bin/env python3
"""Sense-enable delay line schematic writer"""

import sys

# Tap 0 is IN itself, and each segment ends on the next tap: (stage pairs, MIM load side in um
# on each falling node). The loads were trimmed at tt so that from tap 2 on every tap is about
# 25% later than the one before. Taps 1 and 2 step by 44% and 30% because one unloaded pair is
# the shortest segment there is.
SEGMENTS = [
    (1, 0), (1, 0), (1, 1.2), (1, 1.21), (1, 2.21),
    (1, 2.63), (1, 3.54), (1, 4), (2, 2.93), (2, 3.4),
    (2, 4.26), (3, 3.65), (4, 3.55), (4, 4.17), (5, 4.34),
]

# Stack nMOS copy the read port of t8_cell (NRA over NRD).
STACK_W = 0.84
STACK_L = 0.15
# Every pMOS that is off in standby takes L = 0.25, because at ff, 1.95 V, 125 C a pfet_01v8
# leaks 195 nA/um at L = 0.15 and 0.05 nA/um at L = 0.25.
OFF_L = 0.25
# Off pMOS in the chain's own path take L = 0.2, which leaks 1.1 nA/um there and keeps the
# last tap within 20 ns of RDEN at ss, 1.4 V, -40 C.
FAST_L = 0.2
# Pulse stages: only the device that sets each stage's delay is long (MND1 pulls SAED down,
# MPD2 pulls SAEDD up). Long reset devices dumped their channel charge onto SAED and SAEDD as
# they turned off, 0.26 V beyond a rail at ff, 1.95 V, -40 C. The MIM on SAED takes MND1's
# charge when SAE falls. The pulse stays 0.37 ns from DN low to DONE high there.
PULSE_FALL_L = 0.6
PULSE_RISE_L = 0.35
PULSE_SIDE = 1.2
SELECT_W = 1.68

# SAE driver: header, tap pull-ups and the pull-down that ends the pulse
# Twice the widths that the schematic's 50 fF of SAE needed: the drawn strip carries SAE along
# its length. At ss, 1.4 V, -40 C the macro read in 9.20 ns with three times the widths and in
# 8.84 ns with these, and the first widths let the calibration settle on code 1, one step above
# the shortest tap, which then misread a word.
DONE_WP = 16.0
DRIVE_WP = 8.0
DRIVE_WN = 4.0
EN_WP = 1.0
EN_WN = 1.68

# Segments from FIRST_GO on have their own GO, which also feeds their rising stages. The three
# single stages before it are too early for any GO: they are held by their static enable, and
# their rising pMOS sit on VDD.
FIRST_GO = 4

# The segment enables run beside START and the GO lines in the drawn strip, and START's fall at
# the end of a read coupled EN15 267 mV below VSS at ff, 1.95 V, 125 C through a 0.42 um pull-down,
# so every enable is driven by twice that.
EN_HOLD_WP = 0.84
EN_HOLD_WN = 0.84
GO_WP = 1.5
GO_WN = 1.0
# IN reaches the GO starters from segment FIRST_LATE on through a buffer of its own (START), so
# that their gates and the wire along the chain stay off IN, which also drives the first stage
# and the tap select. The edge reaches the segments before FIRST_LATE within a few stages, so
# their starters take IN itself. START's nMOS is as wide as its pMOS, so that the late
# segments still reset about as early as they did straight from IN.
FIRST_LATE = 8
START_WP = 4.0
START_WN = 4.0
EARLY_WP = 2.0
PRE_WP = 0.42

PORTS = [("ipin", "IN"), ("ipin", "CODE0"), ("ipin", "CODE1"), ("ipin", "CODE2"),
         ("ipin", "CODE3"), ("opin", "SAE"), ("iopin", "VDD"), ("iopin", "VSS")]


class Sheet:
    def __init__(self):
        self.lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}",
                      "S {}", "E {}"]
        self.labels = 0

    def text(self, words, x, y, size=0.2):
        self.lines.append(f"T {{{words}}} {x} {y} 0 0 {size} {size} {{}}")

    def label(self, net, x, y, flip):
        self.labels += 1
        self.lines.append(f"C {{lab_pin.sym}} {x} {y} 0 {flip} {{name=l{self.labels} lab={net}}}")

    def port(self, kind, net, x, y):
        self.labels += 1
        self.lines.append(f"C {{{kind}.sym}} {x} {y} 0 0 {{name=p{self.labels} lab={net}}}")

    def mos(self, kind, name, x, y, drain, gate, source, width, length, note=None):
        """Place one transistor with numeric junction areas and label its pins."""
        model = "nfet_01v8" if kind == "n" else "pfet_01v8"
        area = f"{width * 0.29:.4g}"
        perimeter = f"{2 * (width + 0.29):.4g}"
        self.lines.append(
            f"C {{sky130_fd_pr/{model}.sym}} {x} {y} 0 0 {{name={name}\nL={length:g}\nW={width:g}\n"
            f"nf=1\nmult=1\nad={area}\npd={perimeter}\nas={area}\nps={perimeter}\n"
            f"nrd=0\nnrs=0\nsa=0 sb=0 sd=0\nmodel={model}\nspiceprefix=X\n}}")
        body = "VSS" if kind == "n" else "VDD"
        top, bottom = (drain, source) if kind == "n" else (source, drain)
        self.label(top, x + 20, y - 30, 1)
        self.label(gate, x - 20, y, 0)
        self.label(bottom, x + 20, y + 30, 1)
        self.label(body, x + 20, y, 1)
        if note:
            self.text(note, x + 60, y - 20)

    def cap(self, name, x, y, top, side):
        self.lines.append(
            f"C {{sky130_fd_pr/cap_mim_m3_1.sym}} {x} {y} 0 0 "
            f"{{name={name} model=cap_mim_m3_1 W={side:g} L={side:g} MF=1 spiceprefix=X}}")
        self.label(top, x, y - 30, 1)
        self.label("VSS", x, y + 30, 1)

    def inverter(self, name, x, y, output, source, wp, wn, note=None, lp=0.15):
        self.mos("p", f"MP{name}", x, y, output, source, "VDD", wp, lp, note)
        self.mos("n", f"MN{name}", x, y + 150, output, source, "VSS", wn, 0.15)

    def gate(self, name, x, y, output, a, b, wp, wn, note=None):
        """Two-input NAND, input a on the top nMOS."""
        self.mos("p", f"MPA{name}", x, y, output, a, "VDD", wp, OFF_L, note)
        self.mos("p", f"MPB{name}", x + 100, y, output, b, "VDD", wp, OFF_L)
        self.mos("n", f"MNA{name}", x, y + 150, output, a, f"S{name}", wn, 0.15)
        self.mos("n", f"MNB{name}", x, y + 250, f"S{name}", b, "VSS", wn, 0.15)

    def nor(self, name, x, y, output, a, b, wp, wn, note=None):
        self.mos("p", f"MPA{name}", x, y, f"T{name}", a, "VDD", wp, OFF_L, note)
        self.mos("p", f"MPB{name}", x, y + 100, output, b, f"T{name}", wp, OFF_L)
        self.mos("n", f"MNA{name}", x, y + 250, output, a, "VSS", wn, 0.15)
        self.mos("n", f"MNB{name}", x + 100, y + 250, output, b, "VSS", wn, 0.15)


def build():
    sheet = Sheet()
    sheet.text("Typed out by scripts/gen_sdelay.py: edit the script, not this file.", 0, -640)
    sheet.text("t8_sdelay sense-enable delay line", 0, -700, 0.5)
    for index, (kind, net) in enumerate(PORTS):
        sheet.port(kind, net, -400, -500 + 40 * index)

    # decode the code into segment enables
    # EN<s> is high when the code is s or more, so every segment after the selected tap stays
    # stopped. The code is static through a read, so these nets never switch in one.
    sheet.inverter("C0", 0, 800, "CODEB0", "CODE0", 0.84, 0.42, "code decoder, static during a read", OFF_L)
    sheet.inverter("C1", 200, 800, "CODEB1", "CODE1", 0.84, 0.42, lp=OFF_L)
    sheet.inverter("C2", 400, 800, "CODEB2", "CODE2", 0.84, 0.42, lp=OFF_L)
    sheet.inverter("C3", 600, 800, "CODEB3", "CODE3", 0.84, 0.42, lp=OFF_L)
    x, y = 0, -1400
    for name, a, b, kind in (("L1", "CODE0", "CODE1", "or"), ("L3", "CODE0", "CODE1", "and"),
                             ("H1", "CODE2", "CODE3", "or"), ("H3", "CODE2", "CODE3", "and")):
        if kind == "or":
            sheet.nor(name, x, y, f"{name}B", a, b, 0.84, 0.42,
                      "segment enables, static during a read" if name == "L1" else None)
        else:
            sheet.gate(name, x, y, f"{name}B", a, b, 0.42, 0.42)
        sheet.inverter(f"V{name}", x + 200, y, name, f"{name}B", 0.84, 0.42, lp=OFF_L)
        x += 400
    enables = {4: "H1", 8: "CODE3", 12: "H3"}
    low = {1: ("L1", "L1B"), 2: ("CODE1", "CODEB1"), 3: ("L3", "L3B")}
    for segment in range(1, 16):
        if segment in enables:
            continue
        group, step = divmod(segment, 4)
        term, term_b = low[step]
        if group == 0:
            sheet.gate(f"E{segment}", x, y, f"EN{segment}", "H1B", term_b, EN_HOLD_WP, EN_HOLD_WN)
        elif group < 3:
            high, higher_b = ("H1", "CODEB3") if group == 1 else ("CODE3", "H3B")
            sheet.gate(f"X{segment}", x, y, f"X{segment}", high, term, 0.42, 0.42)
            sheet.gate(f"E{segment}", x + 200, y, f"EN{segment}", higher_b, f"X{segment}",
                       EN_HOLD_WP, EN_HOLD_WN)
        else:
            sheet.gate(f"X{segment}", x, y, f"X{segment}", "H3", term, 0.42, 0.42)
            sheet.inverter(f"E{segment}", x + 200, y, f"EN{segment}", f"X{segment}", 2 * EN_HOLD_WP,
                           EN_HOLD_WN, lp=OFF_L)
        enables[segment] = f"EN{segment}"
        x += 400

    # start each enabled segment
    # GO<s> resets segment s while low and is the rail of its rising stages, so a stopped
    # segment and every segment in standby hold their nodes with no pMOS left floating.
    sheet.inverter("SB", 0, -1000, "STARTB", "IN", 2.0, 1.0, "IN buffered for the late GO starters")
    sheet.inverter("SR", 200, -1000, "START", "STARTB", START_WP, START_WN, "off in standby", FAST_L)
    x, y = 0, -400
    for segment in range(FIRST_GO, 16):
        go = f"GO{segment}"
        start = "IN" if segment < FIRST_LATE else "START"
        sheet.mos("p", f"MPST{segment}", x, y, f"GOB{segment}", start, "VDD", 0.42, 0.15,
                  "start: IN high and the segment enabled" if segment == FIRST_GO else None)
        sheet.mos("p", f"MQST{segment}", x + 100, y, f"GOB{segment}", enables[segment], "VDD", 0.42, 0.15)
        sheet.mos("n", f"MNST{segment}", x, y + 150, f"GOB{segment}", start, f"SG{segment}", 0.84, 0.15)
        sheet.mos("n", f"MMST{segment}", x, y + 250, f"SG{segment}", enables[segment], "VSS", 0.84, 0.15)
        sheet.inverter(f"GO{segment}", x + 250, y, go, f"GOB{segment}", GO_WP, GO_WN,
                       "rail of the rising stages, off in standby" if segment == FIRST_GO else None,
                       FAST_L)
        x += 450

    # enable the SAE driver
    # ENB drives the wide header of the SAE driver, so a slow edge here lets the header fight
    # the pull-down that ends the pulse. Both pMOS have no drain-source voltage in standby.
    sheet.mos("p", "MPAEN", x, y, "ENB", "IN", "VDD", EN_WP, 0.15, "SAE enable: IN high and not DONE")
    sheet.mos("p", "MPBEN", x + 100, y, "ENB", "DONE_N", "VDD", EN_WP, 0.15)
    sheet.mos("n", "MNAEN", x, y + 150, "ENB", "IN", "SEN", EN_WN, 0.15)
    sheet.mos("n", "MNBEN", x, y + 250, "SEN", "DONE_N", "VSS", EN_WN, 0.15)

    # chain of stage pairs
    # The lower stack device is on through a read, as NRD is by a stored 0. A pMOS on every
    # falling node resets the chain in parallel while GO is low, so the chain is ready long before
    # the next read. From stage 4 on, GO also drives the lower device, so that the reset pull-ups
    # do not fight pull-downs still held on by stages that have not reset yet (that fight drew
    # about 9 pC a read). The first three fall before any GO could rise, so their reset and lower
    # devices take the static enable instead: they reset one after another behind IN, and are
    # held while stopped.
    x = 0
    previous = "IN"
    stage = 0
    taps = ["IN"]
    for segment, (pairs, side) in enumerate(SEGMENTS, start=1):
        go = f"GO{segment}"
        for _ in range(pairs):
            stage += 1
            fall, rise = f"F{stage}", f"R{stage}"
            first = stage == 1
            sheet.mos("p", f"MPF{stage}", x, 0, fall, previous, "VDD", 0.84, 0.15,
                      "stack copies NRA over NRD, so the chain tracks the read bitline" if first else None)
            weak = stage <= 3
            sheet.mos("p", f"MQF{stage}", x + 100, 0, fall, enables[segment] if weak else go, "VDD",
                      0.42, 0.5 if weak else 0.15, "reset, or hold while stopped" if first else None)
            sheet.mos("n", f"MNF{stage}", x, 150, fall, previous, f"SF{stage}", STACK_W, STACK_L)
            sheet.mos("n", f"MMF{stage}", x, 250, f"SF{stage}", enables[segment] if weak else go,
                      "VSS", STACK_W, STACK_L)
            if weak:
                sheet.mos("p", f"MPR{stage}", x + 250, 0, rise, fall, "VDD", EARLY_WP, FAST_L,
                          "pull-up straight from VDD, off in standby" if first else None)
            else:
                sheet.mos("p", f"MPR{stage}", x + 250, 0, rise, fall, go, 1.26, 0.15,
                          "strong pull-up from the segment's GO" if stage == 4 else None)
            sheet.mos("n", f"MNR{stage}", x + 250, 150, rise, fall, "VSS", 0.42, 2 * STACK_L,
                      "weak, it only acts on reset: one long device, no stack node to float" if first else None)
            if side:
                sheet.cap(f"C{stage}", x + 150, 450, fall, side)
            previous = rise
            x += 400
        taps.append(previous)

    # decode the tap
    x = 800
    for group, (low, high) in (("LO", ("CODE0", "CODE1")), ("HI", ("CODE2", "CODE3"))):
        for value in range(4):
            a = low if value & 1 else low.replace("CODE", "CODEB")
            b = high if value & 2 else high.replace("CODE", "CODEB")
            sheet.gate(f"{group}{value}", x, 800, f"{group}B{value}", a, b, 0.42, 0.42)
            x += 250
    x, y = 0, 1100
    for tap in range(16):
        if tap < 4:
            sheet.inverter(f"G{tap}", 3400 + 200 * tap, 800, f"HIS{tap}", f"HIB{tap}", 0.42, 0.42,
                           "group select: turns the keeper off" if tap == 0 else None, OFF_L)
        sheet.nor(f"K{tap}", x, y, f"PICK{tap}", f"LOB{tap % 4}", f"HIB{tap // 4}", 0.84, 0.42)
        x += 200

    # select the tap on four precharged nodes
    # The pick device sits above the tap device, so an unselected tap that rises shares no
    # charge with its node. The keeper holds the three unselected nodes and is off on the
    # selected one, so the tap never fights it. Copies of the pick's NOR pull-downs hold the
    # stack node of every unselected tap at VSS. Floating, it was pushed 0.34 V below VSS by
    # the tap's falling gate.
    x, y = 0, 1500
    for group in range(4):
        node = f"DN{group}"
        sheet.mos("p", f"MPP{group}", x, y, node, "IN", "VDD", PRE_WP, 0.15,
                  "precharge from IN, narrow: the tap holds it low until the chain resets" if group == 0 else None)
        sheet.mos("p", f"MKS{group}", x + 100, y, node, f"HIS{group}", "VDD", 0.42, 0.5,
                  "keeper of an unselected node" if group == 0 else None)
        x += 250
        for tap in range(4 * group, 4 * group + 4):
            sheet.mos("n", f"MK{tap}", x, y, node, f"PICK{tap}", f"SK{tap}", SELECT_W, 0.15,
                      "select stack, wide for speed" if tap == 0 else None)
            sheet.mos("n", f"MT{tap}", x, y + 100, f"SK{tap}", taps[tap], "VSS", SELECT_W, 0.15)
            sheet.mos("n", f"ML{tap}", x, y + 200, f"SK{tap}", f"LOB{tap % 4}", "VSS", 0.42, 0.15,
                      "hold the stack node while unpicked" if tap == 0 else None)
            sheet.mos("n", f"MH{tap}", x, y + 300, f"SK{tap}", f"HIB{tap // 4}", "VSS", 0.42, 0.15)
            x += 150

    # drive SAE
    # SAE rises one stage after a node falls, through the DONE device that ends the pulse.
    x, y = 0, 1900
    sheet.mos("p", "MPE", x, y, "SU", "ENB", "VDD", DONE_WP, OFF_L,
              "SAE driver: 16 latches and wire, off in standby")
    for group in range(4):
        sheet.mos("p", f"MPO{group}", x + 100 * group, y + 100, "SAE", f"DN{group}", "SU", DRIVE_WP, 0.15)
    sheet.mos("n", "MNE", x + 500, y + 150, "SAE", "DONE", "VSS", DRIVE_WN, 0.15)
    sheet.mos("n", "MNO0", x, y + 250, "SAE", "DN0", "SO1", 0.42, 0.15)
    sheet.mos("n", "MNO1", x, y + 350, "SO1", "DN1", "SO2", 0.42, 0.15)
    sheet.mos("n", "MNO2", x, y + 450, "SO2", "DN2", "SO3", 0.42, 0.15)
    sheet.mos("n", "MNO3", x, y + 550, "SO3", "DN3", "VSS", 0.42, 0.15)

    # flag a fired node
    x = 800
    sheet.mos("p", "MPS0", x, y, "SEL", "DN0", "VDD", 0.42, OFF_L, "SEL: some node is low")
    sheet.mos("p", "MPS1", x + 100, y, "SEL", "DN1", "VDD", 0.42, OFF_L)
    sheet.mos("p", "MPS2", x + 200, y, "SEL", "DN2", "VDD", 0.42, OFF_L)
    sheet.mos("p", "MPS3", x + 300, y, "SEL", "DN3", "VDD", 0.42, OFF_L)
    sheet.mos("n", "MNS0", x, y + 150, "SEL", "DN0", "SS1", 0.42, 0.15)
    sheet.mos("n", "MNS1", x, y + 250, "SS1", "DN1", "SS2", 0.42, 0.15)
    sheet.mos("n", "MNS2", x, y + 350, "SS2", "DN2", "SS3", 0.42, 0.15)
    sheet.mos("n", "MNS3", x, y + 450, "SS3", "DN3", "VSS", 0.42, 0.15)

    # end the pulse
    # DONE rises two stages after SAE and holds until IN is low and every node has
    # recharged, so a tap still high while the chain resets cannot fire SAE again. Each hold
    # device of DONE_N is in series with one that is off while the set or clear path acts, so
    # neither path fights the hold at any corner. DR is held at VDD once SEL is high and both
    # clear devices are off. Floating, it was lifted 0.35 V above VDD as SEL turned MPN2 off.
    # SELB falls at mid-rail, before MPN2 turns off, so DR never floats.
    x = 1300
    sheet.mos("p", "MPD1", x, y, "SAED", "SAE", "VDD", 0.42, 0.15, "pulse width: long on the set edges")
    sheet.mos("n", "MND1", x, y + 150, "SAED", "SAE", "VSS", 0.42, PULSE_FALL_L)
    sheet.mos("p", "MPD2", x + 200, y, "SAEDD", "SAED", "VDD", 0.42, PULSE_RISE_L, "off in standby: long")
    sheet.mos("n", "MND2", x + 200, y + 150, "SAEDD", "SAED", "VSS", 0.42, 0.15)
    sheet.cap("CD1", x, y + 400, "SAED", PULSE_SIDE)
    sheet.mos("p", "MPN1", x + 400, y, "DR", "IN", "VDD", 1.68, 0.15, "clear: IN low and SEL low")
    sheet.mos("p", "MPN2", x + 400, y + 100, "DONE_N", "SEL", "DR", 1.68, 0.15)
    sheet.mos("p", "MPN3", x + 1000, y, "DR", "SELB", "VDD", 0.42, OFF_L,
              "hold DR at VDD while SEL is high")
    sheet.inverter("SL", x + 1200, y, "SELB", "SEL", 0.42, 0.42)
    sheet.mos("n", "MNN", x + 400, y + 250, "DONE_N", "SAEDD", "VSS", 0.84, 0.15, "set")
    sheet.mos("p", "MPKS", x + 600, y, "KU", "SAEDD", "VDD", 0.42, OFF_L, "hold high, off while set")
    sheet.mos("p", "MPK", x + 600, y + 100, "DONE_N", "DONE", "KU", 0.42, OFF_L)
    sheet.mos("n", "MNK", x + 600, y + 250, "DONE_N", "DONE", "KD", 0.42, 0.15,
              "hold low, off while IN and SEL are low")
    sheet.mos("n", "MNKI", x + 600, y + 350, "KD", "IN", "VSS", 0.42, 0.15)
    sheet.mos("n", "MNKS", x + 700, y + 350, "KD", "SEL", "VSS", 0.42, 0.15)
    sheet.inverter("DN", x + 800, y, "DONE", "DONE_N", 1.0, 0.5, "off in standby: long", OFF_L)
    return sheet


if __name__ == "__main__":
    out = sys.argv[1] if len(sys.argv) > 1 else "xschem/t8_sdelay.sch"
    print(f"writing {out}")
    with open(out, "w") as handle:
        handle.write("\n".join(build().lines) + "\n")
