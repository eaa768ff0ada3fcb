v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist t8_colrd"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -20 80 120 {}
B 5 97.5 -2.5 102.5 2.5 {name=RBL dir=inout}
L 4 80 0 100 0 {}
T {RBL} 75 -5 0 1 0.15 0.15 {}
B 5 -102.5 17.5 -97.5 22.5 {name=PCH_N dir=in}
L 4 -100 20 -80 20 {}
T {PCH_N} -75 15 0 0 0.15 0.15 {}
B 5 -102.5 37.5 -97.5 42.5 {name=SAE dir=in}
L 4 -100 40 -80 40 {}
T {SAE} -75 35 0 0 0.15 0.15 {}
B 5 -102.5 57.5 -97.5 62.5 {name=SEN dir=in}
L 4 -100 60 -80 60 {}
T {SEN} -75 55 0 0 0.15 0.15 {}
B 5 97.5 57.5 102.5 62.5 {name=Q dir=out}
L 4 80 60 100 60 {}
T {Q} 75 55 0 1 0.15 0.15 {}
B 5 97.5 77.5 102.5 82.5 {name=VDD dir=inout}
L 4 80 80 100 80 {}
T {VDD} 75 75 0 1 0.15 0.15 {}
B 5 97.5 97.5 102.5 102.5 {name=VSS dir=inout}
L 4 80 100 100 100 {}
T {VSS} 75 95 0 1 0.15 0.15 {}
T {@name} -80 -40 0 0 0.2 0.2 {}
T {t8_colrd} -30 125 0 0 0.2 0.2 {}
