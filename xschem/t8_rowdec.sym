v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist t8_rowdec"
template="name=x1"
}
V {}
S {}
E {}
T {Typed out by scripts/gen_rowdec.py: edit the script, not this file.} -100 -110 0 0 0.1 0.1 {}
L 4 -100 -20 100 -20 {}
L 4 -100 680 100 680 {}
L 4 -100 -20 -100 680 {}
L 4 100 -20 100 680 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=A0 dir=in}
L 4 -120 0 -100 0 {}
T {A0} -95 -6 0 0 0.2 0.2 {}
B 5 -122.5 17.5 -117.5 22.5 {name=A1 dir=in}
L 4 -120 20 -100 20 {}
T {A1} -95 14 0 0 0.2 0.2 {}
B 5 -122.5 37.5 -117.5 42.5 {name=A2 dir=in}
L 4 -120 40 -100 40 {}
T {A2} -95 34 0 0 0.2 0.2 {}
B 5 -122.5 57.5 -117.5 62.5 {name=A3 dir=in}
L 4 -120 60 -100 60 {}
T {A3} -95 54 0 0 0.2 0.2 {}
B 5 -122.5 77.5 -117.5 82.5 {name=SEL_R dir=in}
L 4 -120 80 -100 80 {}
T {SEL_R} -95 74 0 0 0.2 0.2 {}
B 5 -122.5 97.5 -117.5 102.5 {name=RDEN dir=in}
L 4 -120 100 -100 100 {}
T {RDEN} -95 94 0 0 0.2 0.2 {}
B 5 -122.5 117.5 -117.5 122.5 {name=WREN dir=in}
L 4 -120 120 -100 120 {}
T {WREN} -95 114 0 0 0.2 0.2 {}
B 5 117.5 -2.5 122.5 2.5 {name=RWL0 dir=out}
L 4 100 0 120 0 {}
T {RWL0} 95 -6 0 1 0.2 0.2 {}
B 5 117.5 17.5 122.5 22.5 {name=RWL1 dir=out}
L 4 100 20 120 20 {}
T {RWL1} 95 14 0 1 0.2 0.2 {}
B 5 117.5 37.5 122.5 42.5 {name=RWL2 dir=out}
L 4 100 40 120 40 {}
T {RWL2} 95 34 0 1 0.2 0.2 {}
B 5 117.5 57.5 122.5 62.5 {name=RWL3 dir=out}
L 4 100 60 120 60 {}
T {RWL3} 95 54 0 1 0.2 0.2 {}
B 5 117.5 77.5 122.5 82.5 {name=RWL4 dir=out}
L 4 100 80 120 80 {}
T {RWL4} 95 74 0 1 0.2 0.2 {}
B 5 117.5 97.5 122.5 102.5 {name=RWL5 dir=out}
L 4 100 100 120 100 {}
T {RWL5} 95 94 0 1 0.2 0.2 {}
B 5 117.5 117.5 122.5 122.5 {name=RWL6 dir=out}
L 4 100 120 120 120 {}
T {RWL6} 95 114 0 1 0.2 0.2 {}
B 5 117.5 137.5 122.5 142.5 {name=RWL7 dir=out}
L 4 100 140 120 140 {}
T {RWL7} 95 134 0 1 0.2 0.2 {}
B 5 117.5 157.5 122.5 162.5 {name=RWL8 dir=out}
L 4 100 160 120 160 {}
T {RWL8} 95 154 0 1 0.2 0.2 {}
B 5 117.5 177.5 122.5 182.5 {name=RWL9 dir=out}
L 4 100 180 120 180 {}
T {RWL9} 95 174 0 1 0.2 0.2 {}
B 5 117.5 197.5 122.5 202.5 {name=RWL10 dir=out}
L 4 100 200 120 200 {}
T {RWL10} 95 194 0 1 0.2 0.2 {}
B 5 117.5 217.5 122.5 222.5 {name=RWL11 dir=out}
L 4 100 220 120 220 {}
T {RWL11} 95 214 0 1 0.2 0.2 {}
B 5 117.5 237.5 122.5 242.5 {name=RWL12 dir=out}
L 4 100 240 120 240 {}
T {RWL12} 95 234 0 1 0.2 0.2 {}
B 5 117.5 257.5 122.5 262.5 {name=RWL13 dir=out}
L 4 100 260 120 260 {}
T {RWL13} 95 254 0 1 0.2 0.2 {}
B 5 117.5 277.5 122.5 282.5 {name=RWL14 dir=out}
L 4 100 280 120 280 {}
T {RWL14} 95 274 0 1 0.2 0.2 {}
B 5 117.5 297.5 122.5 302.5 {name=RWL15 dir=out}
L 4 100 300 120 300 {}
T {RWL15} 95 294 0 1 0.2 0.2 {}
B 5 117.5 317.5 122.5 322.5 {name=RWL16 dir=out}
L 4 100 320 120 320 {}
T {RWL16} 95 314 0 1 0.2 0.2 {}
B 5 117.5 337.5 122.5 342.5 {name=WWL0 dir=out}
L 4 100 340 120 340 {}
T {WWL0} 95 334 0 1 0.2 0.2 {}
B 5 117.5 357.5 122.5 362.5 {name=WWL1 dir=out}
L 4 100 360 120 360 {}
T {WWL1} 95 354 0 1 0.2 0.2 {}
B 5 117.5 377.5 122.5 382.5 {name=WWL2 dir=out}
L 4 100 380 120 380 {}
T {WWL2} 95 374 0 1 0.2 0.2 {}
B 5 117.5 397.5 122.5 402.5 {name=WWL3 dir=out}
L 4 100 400 120 400 {}
T {WWL3} 95 394 0 1 0.2 0.2 {}
B 5 117.5 417.5 122.5 422.5 {name=WWL4 dir=out}
L 4 100 420 120 420 {}
T {WWL4} 95 414 0 1 0.2 0.2 {}
B 5 117.5 437.5 122.5 442.5 {name=WWL5 dir=out}
L 4 100 440 120 440 {}
T {WWL5} 95 434 0 1 0.2 0.2 {}
B 5 117.5 457.5 122.5 462.5 {name=WWL6 dir=out}
L 4 100 460 120 460 {}
T {WWL6} 95 454 0 1 0.2 0.2 {}
B 5 117.5 477.5 122.5 482.5 {name=WWL7 dir=out}
L 4 100 480 120 480 {}
T {WWL7} 95 474 0 1 0.2 0.2 {}
B 5 117.5 497.5 122.5 502.5 {name=WWL8 dir=out}
L 4 100 500 120 500 {}
T {WWL8} 95 494 0 1 0.2 0.2 {}
B 5 117.5 517.5 122.5 522.5 {name=WWL9 dir=out}
L 4 100 520 120 520 {}
T {WWL9} 95 514 0 1 0.2 0.2 {}
B 5 117.5 537.5 122.5 542.5 {name=WWL10 dir=out}
L 4 100 540 120 540 {}
T {WWL10} 95 534 0 1 0.2 0.2 {}
B 5 117.5 557.5 122.5 562.5 {name=WWL11 dir=out}
L 4 100 560 120 560 {}
T {WWL11} 95 554 0 1 0.2 0.2 {}
B 5 117.5 577.5 122.5 582.5 {name=WWL12 dir=out}
L 4 100 580 120 580 {}
T {WWL12} 95 574 0 1 0.2 0.2 {}
B 5 117.5 597.5 122.5 602.5 {name=WWL13 dir=out}
L 4 100 600 120 600 {}
T {WWL13} 95 594 0 1 0.2 0.2 {}
B 5 117.5 617.5 122.5 622.5 {name=WWL14 dir=out}
L 4 100 620 120 620 {}
T {WWL14} 95 614 0 1 0.2 0.2 {}
B 5 117.5 637.5 122.5 642.5 {name=WWL15 dir=out}
L 4 100 640 120 640 {}
T {WWL15} 95 634 0 1 0.2 0.2 {}
B 5 117.5 657.5 122.5 662.5 {name=WWL16 dir=out}
L 4 100 660 120 660 {}
T {WWL16} 95 654 0 1 0.2 0.2 {}
B 5 -122.5 137.5 -117.5 142.5 {name=VDD dir=inout}
L 4 -120 140 -100 140 {}
T {VDD} -95 134 0 0 0.2 0.2 {}
B 5 -122.5 157.5 -117.5 162.5 {name=VSS dir=inout}
L 4 -120 160 -100 160 {}
T {VSS} -95 154 0 0 0.2 0.2 {}
T {@symname} -40 -50 0 0 0.3 0.3 {}
T {@name} -40 -80 0 0 0.3 0.3 {}
