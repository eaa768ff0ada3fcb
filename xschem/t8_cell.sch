v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {8T bitcell} 0 -520 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -300 0 0 {name=PL0
L=0.35
W=0.42
nf=1
ad=0.1218 as=0.1218
pd=1.42 ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -270 0 1 {name=l1 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 180 -300 0 0 {name=l2 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 220 -330 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 -300 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {Minimum W with L 0.35 keeps the pull-up weak against NA at fs.
At L 0.15 it would leak 195 nA/um at ff, 125 C.} 260 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 650 -300 0 0 {name=PL1
L=0.35
W=0.42
nf=1
ad=0.1218 as=0.1218
pd=1.42 ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 670 -270 0 1 {name=l5 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 630 -300 0 0 {name=l6 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 670 -330 0 1 {name=l7 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 670 -300 0 1 {name=l8 sig_type=std_logic lab=VDD}
T {Minimum W with L 0.35 keeps the pull-up weak against NA at fs.
At L 0.15 it would leak 195 nA/um at ff, 125 C.} 710 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -150 0 0 {name=ND0
L=0.15
W=0.42
nf=1
ad=0.1218 as=0.1218
pd=1.42 ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -180 0 1 {name=l9 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 180 -150 0 0 {name=l10 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 220 -120 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 -150 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {Minimum size, because the decoupled read port
needs no cell ratio over NA.} 260 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 650 -150 0 0 {name=ND1
L=0.15
W=0.42
nf=1
ad=0.1218 as=0.1218
pd=1.42 ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 670 -180 0 1 {name=l13 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 630 -150 0 0 {name=l14 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 670 -120 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 670 -150 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {Minimum size, because the decoupled read port
needs no cell ratio over NA.} 710 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=NA0
L=0.15
W=0.42
nf=1
ad=0.1218 as=0.1218
pd=1.42 ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l17 sig_type=std_logic lab=WBL}
C {devices/lab_pin.sym} 180 0 0 0 {name=l18 sig_type=std_logic lab=WWL}
C {devices/lab_pin.sym} 220 30 0 1 {name=l19 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 220 0 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {Minimum size still overpowers PL
in a write at fs, 1.4 V, -40 C.} 260 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 650 0 0 0 {name=NA1
L=0.15
W=0.42
nf=1
ad=0.1218 as=0.1218
pd=1.42 ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 670 -30 0 1 {name=l21 sig_type=std_logic lab=WBLB}
C {devices/lab_pin.sym} 630 0 0 0 {name=l22 sig_type=std_logic lab=WWL}
C {devices/lab_pin.sym} 670 30 0 1 {name=l23 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 670 0 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {Minimum size still overpowers PL
in a write at fs, 1.4 V, -40 C.} 710 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -300 0 0 {name=NRA
L=0.15
W=0.84
nf=1
ad=0.2436 as=0.2436
pd=2.26 ps=2.26
nrd=0.3452 nrs=0.3452
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 -330 0 1 {name=l25 sig_type=std_logic lab=RBL}
C {devices/lab_pin.sym} 1080 -300 0 0 {name=l26 sig_type=std_logic lab=RWL}
C {devices/lab_pin.sym} 1120 -270 0 1 {name=l27 sig_type=std_logic lab=STACK}
C {devices/lab_pin.sym} 1120 -300 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {W 0.84 pulls 35 fF of RBL down by 0.45 VDD
in about 0.3 ns at ss, 1.4 V, -40 C.} 1160 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -150 0 0 {name=NRD
L=0.15
W=0.84
nf=1
ad=0.2436 as=0.2436
pd=2.26 ps=2.26
nrd=0.3452 nrs=0.3452
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 -180 0 1 {name=l29 sig_type=std_logic lab=STACK}
C {devices/lab_pin.sym} 1080 -150 0 0 {name=l30 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 1120 -120 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1120 -150 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {Sized as NRA. Off, or in series with an off NRA,
in hold, so L 0.15 leaks little.} 1160 -170 0 0 0.2 0.2 {}
C {devices/ipin.sym} 0 -400 0 0 {name=p1 sim_pinnumber=1 lab=WWL}
C {devices/ipin.sym} 0 -360 0 0 {name=p2 sim_pinnumber=2 lab=RWL}
C {devices/iopin.sym} 0 -320 0 0 {name=p3 sim_pinnumber=3 lab=WBL}
C {devices/iopin.sym} 0 -280 0 0 {name=p4 sim_pinnumber=4 lab=WBLB}
C {devices/iopin.sym} 0 -240 0 0 {name=p5 sim_pinnumber=5 lab=RBL}
C {devices/iopin.sym} 0 -200 0 0 {name=p6 sim_pinnumber=6 lab=VDD}
C {devices/iopin.sym} 0 -160 0 0 {name=p7 sim_pinnumber=7 lab=VSS}
