v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist t8_sdelay"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -20 80 160 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=IN dir=in}
L 4 -100 0 -80 0 {}
T {IN} -75 -5 0 0 0.15 0.15 {}
B 5 -102.5 17.5 -97.5 22.5 {name=CODE0 dir=in}
L 4 -100 20 -80 20 {}
T {CODE0} -75 15 0 0 0.15 0.15 {}
B 5 -102.5 37.5 -97.5 42.5 {name=CODE1 dir=in}
L 4 -100 40 -80 40 {}
T {CODE1} -75 35 0 0 0.15 0.15 {}
B 5 -102.5 57.5 -97.5 62.5 {name=CODE2 dir=in}
L 4 -100 60 -80 60 {}
T {CODE2} -75 55 0 0 0.15 0.15 {}
B 5 -102.5 77.5 -97.5 82.5 {name=CODE3 dir=in}
L 4 -100 80 -80 80 {}
T {CODE3} -75 75 0 0 0.15 0.15 {}
B 5 97.5 97.5 102.5 102.5 {name=SAE dir=out}
L 4 80 100 100 100 {}
T {SAE} 75 95 0 1 0.15 0.15 {}
B 5 97.5 117.5 102.5 122.5 {name=VDD dir=inout}
L 4 80 120 100 120 {}
T {VDD} 75 115 0 1 0.15 0.15 {}
B 5 97.5 137.5 102.5 142.5 {name=VSS dir=inout}
L 4 80 140 100 140 {}
T {VSS} 75 135 0 1 0.15 0.15 {}
T {@name} -80 -40 0 0 0.2 0.2 {}
T {t8_sdelay} -30 165 0 0 0.2 0.2 {}
