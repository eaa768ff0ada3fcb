v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist t8_rtile"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -140 80 -140 {}
L 4 80 -140 80 120 {}
L 4 80 120 -80 120 {}
L 4 -80 120 -80 -140 {}
L 4 -100 -100 -80 -100 {}
L 4 -100 -80 -80 -80 {}
L 4 -100 60 -80 60 {}
L 4 -100 80 -80 80 {}
L 4 80 -120 100 -120 {}
L 4 80 -100 100 -100 {}
L 4 80 -80 100 -80 {}
L 4 80 -60 100 -60 {}
L 4 80 -40 100 -40 {}
L 4 80 -20 100 -20 {}
L 4 80 0 100 0 {}
L 4 80 20 100 20 {}
L 4 80 40 100 40 {}
L 4 80 60 100 60 {}
L 4 80 80 100 80 {}
L 4 80 100 100 100 {}
B 5 -102.5 -102.5 -97.5 -97.5 {name=WWL0 dir=in}
B 5 -102.5 -82.5 -97.5 -77.5 {name=RWL0 dir=in}
B 5 97.5 -122.5 102.5 -117.5 {name=WBL0 dir=inout}
B 5 97.5 -102.5 102.5 -97.5 {name=WBL1 dir=inout}
B 5 97.5 -82.5 102.5 -77.5 {name=WBL2 dir=inout}
B 5 97.5 -62.5 102.5 -57.5 {name=WBL3 dir=inout}
B 5 97.5 -42.5 102.5 -37.5 {name=WBLB0 dir=inout}
B 5 97.5 -22.5 102.5 -17.5 {name=WBLB1 dir=inout}
B 5 97.5 -2.5 102.5 2.5 {name=WBLB2 dir=inout}
B 5 97.5 17.5 102.5 22.5 {name=WBLB3 dir=inout}
B 5 97.5 37.5 102.5 42.5 {name=RBL0 dir=inout}
B 5 97.5 57.5 102.5 62.5 {name=RBL1 dir=inout}
B 5 97.5 77.5 102.5 82.5 {name=RBL2 dir=inout}
B 5 97.5 97.5 102.5 102.5 {name=RBL3 dir=inout}
B 5 -102.5 57.5 -97.5 62.5 {name=VDD dir=inout}
B 5 -102.5 77.5 -97.5 82.5 {name=VSS dir=inout}
T {@name} -80 -160 0 0 0.2 0.2 {}
T {t8_rtile} -35 -10 0 0 0.25 0.25 {}
T {WWL0} -75 -107 0 0 0.15 0.15 {}
T {RWL0} -75 -87 0 0 0.15 0.15 {}
T {WBL0} 75 -127 0 1 0.15 0.15 {}
T {WBL1} 75 -107 0 1 0.15 0.15 {}
T {WBL2} 75 -87 0 1 0.15 0.15 {}
T {WBL3} 75 -67 0 1 0.15 0.15 {}
T {WBLB0} 75 -47 0 1 0.15 0.15 {}
T {WBLB1} 75 -27 0 1 0.15 0.15 {}
T {WBLB2} 75 -7 0 1 0.15 0.15 {}
T {WBLB3} 75 13 0 1 0.15 0.15 {}
T {RBL0} 75 33 0 1 0.15 0.15 {}
T {RBL1} 75 53 0 1 0.15 0.15 {}
T {RBL2} 75 73 0 1 0.15 0.15 {}
T {RBL3} 75 93 0 1 0.15 0.15 {}
T {VDD} -75 53 0 0 0.15 0.15 {}
T {VSS} -75 73 0 0 0.15 0.15 {}
