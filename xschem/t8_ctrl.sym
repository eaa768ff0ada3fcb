v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist t8_ctrl"
template="name=x1"
}
V {}
S {}
E {}
T {Typed out by scripts/gen_ctrl.py: edit the script, not this file.} -100 -80 0 0 0.1 0.1 {}
B 4 -100 -20 100 660 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=CLK dir=in}
L 4 -120 0 -100 0 {}
T {CLK} -95 -5 0 0 0.15 0.15 {}
B 5 -122.5 17.5 -117.5 22.5 {name=READY dir=in}
L 4 -120 20 -100 20 {}
T {READY} -95 15 0 0 0.15 0.15 {}
B 5 -122.5 37.5 -117.5 42.5 {name=CE dir=in}
L 4 -120 40 -100 40 {}
T {CE} -95 35 0 0 0.15 0.15 {}
B 5 -122.5 57.5 -117.5 62.5 {name=WE dir=in}
L 4 -120 60 -100 60 {}
T {WE} -95 55 0 0 0.15 0.15 {}
B 5 -122.5 77.5 -117.5 82.5 {name=A0 dir=in}
L 4 -120 80 -100 80 {}
T {A0} -95 75 0 0 0.15 0.15 {}
B 5 -122.5 97.5 -117.5 102.5 {name=A1 dir=in}
L 4 -120 100 -100 100 {}
T {A1} -95 95 0 0 0.15 0.15 {}
B 5 -122.5 117.5 -117.5 122.5 {name=A2 dir=in}
L 4 -120 120 -100 120 {}
T {A2} -95 115 0 0 0.15 0.15 {}
B 5 -122.5 137.5 -117.5 142.5 {name=A3 dir=in}
L 4 -120 140 -100 140 {}
T {A3} -95 135 0 0 0.15 0.15 {}
B 5 -122.5 157.5 -117.5 162.5 {name=D0 dir=in}
L 4 -120 160 -100 160 {}
T {D0} -95 155 0 0 0.15 0.15 {}
B 5 -122.5 177.5 -117.5 182.5 {name=D1 dir=in}
L 4 -120 180 -100 180 {}
T {D1} -95 175 0 0 0.15 0.15 {}
B 5 -122.5 197.5 -117.5 202.5 {name=D2 dir=in}
L 4 -120 200 -100 200 {}
T {D2} -95 195 0 0 0.15 0.15 {}
B 5 -122.5 217.5 -117.5 222.5 {name=D3 dir=in}
L 4 -120 220 -100 220 {}
T {D3} -95 215 0 0 0.15 0.15 {}
B 5 -122.5 237.5 -117.5 242.5 {name=D4 dir=in}
L 4 -120 240 -100 240 {}
T {D4} -95 235 0 0 0.15 0.15 {}
B 5 -122.5 257.5 -117.5 262.5 {name=D5 dir=in}
L 4 -120 260 -100 260 {}
T {D5} -95 255 0 0 0.15 0.15 {}
B 5 -122.5 277.5 -117.5 282.5 {name=D6 dir=in}
L 4 -120 280 -100 280 {}
T {D6} -95 275 0 0 0.15 0.15 {}
B 5 -122.5 297.5 -117.5 302.5 {name=D7 dir=in}
L 4 -120 300 -100 300 {}
T {D7} -95 295 0 0 0.15 0.15 {}
B 5 -122.5 317.5 -117.5 322.5 {name=D8 dir=in}
L 4 -120 320 -100 320 {}
T {D8} -95 315 0 0 0.15 0.15 {}
B 5 -122.5 337.5 -117.5 342.5 {name=D9 dir=in}
L 4 -120 340 -100 340 {}
T {D9} -95 335 0 0 0.15 0.15 {}
B 5 -122.5 357.5 -117.5 362.5 {name=D10 dir=in}
L 4 -120 360 -100 360 {}
T {D10} -95 355 0 0 0.15 0.15 {}
B 5 -122.5 377.5 -117.5 382.5 {name=D11 dir=in}
L 4 -120 380 -100 380 {}
T {D11} -95 375 0 0 0.15 0.15 {}
B 5 -122.5 397.5 -117.5 402.5 {name=D12 dir=in}
L 4 -120 400 -100 400 {}
T {D12} -95 395 0 0 0.15 0.15 {}
B 5 -122.5 417.5 -117.5 422.5 {name=D13 dir=in}
L 4 -120 420 -100 420 {}
T {D13} -95 415 0 0 0.15 0.15 {}
B 5 -122.5 437.5 -117.5 442.5 {name=D14 dir=in}
L 4 -120 440 -100 440 {}
T {D14} -95 435 0 0 0.15 0.15 {}
B 5 -122.5 457.5 -117.5 462.5 {name=D15 dir=in}
L 4 -120 460 -100 460 {}
T {D15} -95 455 0 0 0.15 0.15 {}
B 5 -122.5 477.5 -117.5 482.5 {name=CAL_SEL dir=in}
L 4 -120 480 -100 480 {}
T {CAL_SEL} -95 475 0 0 0.15 0.15 {}
B 5 -122.5 497.5 -117.5 502.5 {name=CAL_WE dir=in}
L 4 -120 500 -100 500 {}
T {CAL_WE} -95 495 0 0 0.15 0.15 {}
B 5 -122.5 517.5 -117.5 522.5 {name=CAL_RE dir=in}
L 4 -120 520 -100 520 {}
T {CAL_RE} -95 515 0 0 0.15 0.15 {}
B 5 -122.5 537.5 -117.5 542.5 {name=CAL_PAT dir=in}
L 4 -120 540 -100 540 {}
T {CAL_PAT} -95 535 0 0 0.15 0.15 {}
B 5 -122.5 557.5 -117.5 562.5 {name=CODE_IN0 dir=in}
L 4 -120 560 -100 560 {}
T {CODE_IN0} -95 555 0 0 0.15 0.15 {}
B 5 -122.5 577.5 -117.5 582.5 {name=CODE_IN1 dir=in}
L 4 -120 580 -100 580 {}
T {CODE_IN1} -95 575 0 0 0.15 0.15 {}
B 5 -122.5 597.5 -117.5 602.5 {name=CODE_IN2 dir=in}
L 4 -120 600 -100 600 {}
T {CODE_IN2} -95 595 0 0 0.15 0.15 {}
B 5 -122.5 617.5 -117.5 622.5 {name=CODE_IN3 dir=in}
L 4 -120 620 -100 620 {}
T {CODE_IN3} -95 615 0 0 0.15 0.15 {}
B 5 117.5 -2.5 122.5 2.5 {name=AQ0 dir=out}
L 4 100 0 120 0 {}
T {AQ0} 95 -5 0 1 0.15 0.15 {}
B 5 117.5 17.5 122.5 22.5 {name=AQ1 dir=out}
L 4 100 20 120 20 {}
T {AQ1} 95 15 0 1 0.15 0.15 {}
B 5 117.5 37.5 122.5 42.5 {name=AQ2 dir=out}
L 4 100 40 120 40 {}
T {AQ2} 95 35 0 1 0.15 0.15 {}
B 5 117.5 57.5 122.5 62.5 {name=AQ3 dir=out}
L 4 100 60 120 60 {}
T {AQ3} 95 55 0 1 0.15 0.15 {}
B 5 117.5 77.5 122.5 82.5 {name=SEL_R dir=out}
L 4 100 80 120 80 {}
T {SEL_R} 95 75 0 1 0.15 0.15 {}
B 5 117.5 97.5 122.5 102.5 {name=RDEN dir=out}
L 4 100 100 120 100 {}
T {RDEN} 95 95 0 1 0.15 0.15 {}
B 5 117.5 117.5 122.5 122.5 {name=WREN dir=out}
L 4 100 120 120 120 {}
T {WREN} 95 115 0 1 0.15 0.15 {}
B 5 117.5 137.5 122.5 142.5 {name=PCH_N dir=out}
L 4 100 140 120 140 {}
T {PCH_N} 95 135 0 1 0.15 0.15 {}
B 5 117.5 157.5 122.5 162.5 {name=PCH_WN dir=out}
L 4 100 160 120 160 {}
T {PCH_WN} 95 155 0 1 0.15 0.15 {}
B 5 117.5 177.5 122.5 182.5 {name=SEN dir=out}
L 4 100 180 120 180 {}
T {SEN} 95 175 0 1 0.15 0.15 {}
B 5 117.5 197.5 122.5 202.5 {name=WDATA0 dir=out}
L 4 100 200 120 200 {}
T {WDATA0} 95 195 0 1 0.15 0.15 {}
B 5 117.5 217.5 122.5 222.5 {name=WDATA1 dir=out}
L 4 100 220 120 220 {}
T {WDATA1} 95 215 0 1 0.15 0.15 {}
B 5 117.5 237.5 122.5 242.5 {name=WDATA2 dir=out}
L 4 100 240 120 240 {}
T {WDATA2} 95 235 0 1 0.15 0.15 {}
B 5 117.5 257.5 122.5 262.5 {name=WDATA3 dir=out}
L 4 100 260 120 260 {}
T {WDATA3} 95 255 0 1 0.15 0.15 {}
B 5 117.5 277.5 122.5 282.5 {name=WDATA4 dir=out}
L 4 100 280 120 280 {}
T {WDATA4} 95 275 0 1 0.15 0.15 {}
B 5 117.5 297.5 122.5 302.5 {name=WDATA5 dir=out}
L 4 100 300 120 300 {}
T {WDATA5} 95 295 0 1 0.15 0.15 {}
B 5 117.5 317.5 122.5 322.5 {name=WDATA6 dir=out}
L 4 100 320 120 320 {}
T {WDATA6} 95 315 0 1 0.15 0.15 {}
B 5 117.5 337.5 122.5 342.5 {name=WDATA7 dir=out}
L 4 100 340 120 340 {}
T {WDATA7} 95 335 0 1 0.15 0.15 {}
B 5 117.5 357.5 122.5 362.5 {name=WDATA8 dir=out}
L 4 100 360 120 360 {}
T {WDATA8} 95 355 0 1 0.15 0.15 {}
B 5 117.5 377.5 122.5 382.5 {name=WDATA9 dir=out}
L 4 100 380 120 380 {}
T {WDATA9} 95 375 0 1 0.15 0.15 {}
B 5 117.5 397.5 122.5 402.5 {name=WDATA10 dir=out}
L 4 100 400 120 400 {}
T {WDATA10} 95 395 0 1 0.15 0.15 {}
B 5 117.5 417.5 122.5 422.5 {name=WDATA11 dir=out}
L 4 100 420 120 420 {}
T {WDATA11} 95 415 0 1 0.15 0.15 {}
B 5 117.5 437.5 122.5 442.5 {name=WDATA12 dir=out}
L 4 100 440 120 440 {}
T {WDATA12} 95 435 0 1 0.15 0.15 {}
B 5 117.5 457.5 122.5 462.5 {name=WDATA13 dir=out}
L 4 100 460 120 460 {}
T {WDATA13} 95 455 0 1 0.15 0.15 {}
B 5 117.5 477.5 122.5 482.5 {name=WDATA14 dir=out}
L 4 100 480 120 480 {}
T {WDATA14} 95 475 0 1 0.15 0.15 {}
B 5 117.5 497.5 122.5 502.5 {name=WDATA15 dir=out}
L 4 100 500 120 500 {}
T {WDATA15} 95 495 0 1 0.15 0.15 {}
B 5 117.5 517.5 122.5 522.5 {name=CODE0 dir=out}
L 4 100 520 120 520 {}
T {CODE0} 95 515 0 1 0.15 0.15 {}
B 5 117.5 537.5 122.5 542.5 {name=CODE1 dir=out}
L 4 100 540 120 540 {}
T {CODE1} 95 535 0 1 0.15 0.15 {}
B 5 117.5 557.5 122.5 562.5 {name=CODE2 dir=out}
L 4 100 560 120 560 {}
T {CODE2} 95 555 0 1 0.15 0.15 {}
B 5 117.5 577.5 122.5 582.5 {name=CODE3 dir=out}
L 4 100 580 120 580 {}
T {CODE3} 95 575 0 1 0.15 0.15 {}
B 5 117.5 597.5 122.5 602.5 {name=VDD dir=inout}
L 4 100 600 120 600 {}
T {VDD} 95 595 0 1 0.15 0.15 {}
B 5 117.5 617.5 122.5 622.5 {name=VSS dir=inout}
L 4 100 620 120 620 {}
T {VSS} 95 615 0 1 0.15 0.15 {}
T {@name} -100 -40 0 0 0.2 0.2 {}
T {t8_ctrl} 0 -40 0 0 0.2 0.2 {}
