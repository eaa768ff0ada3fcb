v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist t8_cell"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -60 40 -60 {}
L 4 40 -60 40 60 {}
L 4 40 60 -40 60 {}
L 4 -40 60 -40 -60 {}
L 4 -60 -40 -40 -40 {}
L 4 -60 -20 -40 -20 {}
L 4 40 -40 60 -40 {}
L 4 40 -20 60 -20 {}
L 4 40 0 60 0 {}
L 4 -60 20 -40 20 {}
L 4 -60 40 -40 40 {}
B 5 -62.5 -42.5 -57.5 -37.5 {name=WWL dir=in}
B 5 -62.5 -22.5 -57.5 -17.5 {name=RWL dir=in}
B 5 57.5 -42.5 62.5 -37.5 {name=WBL dir=inout}
B 5 57.5 -22.5 62.5 -17.5 {name=WBLB dir=inout}
B 5 57.5 -2.5 62.5 2.5 {name=RBL dir=inout}
B 5 -62.5 17.5 -57.5 22.5 {name=VDD dir=inout}
B 5 -62.5 37.5 -57.5 42.5 {name=VSS dir=inout}
T {@name} -40 -80 0 0 0.2 0.2 {}
T {t8_cell} -20 -10 0 0 0.25 0.25 {}
T {WWL} -35 -47 0 0 0.15 0.15 {}
T {RWL} -35 -27 0 0 0.15 0.15 {}
T {VDD} -35 13 0 0 0.15 0.15 {}
T {VSS} -35 33 0 0 0.15 0.15 {}
T {WBL} 35 -47 0 1 0.15 0.15 {}
T {WBLB} 35 -27 0 1 0.15 0.15 {}
T {RBL} 35 -7 0 1 0.15 0.15 {}
