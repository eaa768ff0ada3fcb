v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {t8_colwr column write path} 0 -620 0 0 0.5 0.5 {}
C {iopin.sym} -300 -400 0 0 {name=p1 lab=WBL}
C {iopin.sym} -300 -360 0 0 {name=p2 lab=WBLB}
C {ipin.sym} -300 -320 0 0 {name=p3 lab=WDATA}
C {ipin.sym} -300 -280 0 0 {name=p4 lab=WREN}
C {ipin.sym} -300 -240 0 0 {name=p5 lab=PCH_N}
C {iopin.sym} -300 -200 0 0 {name=p6 lab=VDD}
C {iopin.sym} -300 -160 0 0 {name=p7 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 -400 0 0 {name=MPL
L=0.15
W=0.84
nf=1
mult=1
ad=0.2436
pd=2.26
as=0.2436
ps=2.26
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -370 0 1 {name=l_MPL_D lab=WBL}
C {lab_pin.sym} -20 -400 0 0 {name=l_MPL_G lab=PCH_N}
C {lab_pin.sym} 20 -430 0 1 {name=l_MPL_S lab=VDD}
C {lab_pin.sym} 20 -400 0 1 {name=l_MPL_B lab=VDD}
T {precharge, 16 cells and wire in the low phase} 60 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -400 0 0 {name=MPR
L=0.15
W=0.84
nf=1
mult=1
ad=0.2436
pd=2.26
as=0.2436
ps=2.26
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 420 -370 0 1 {name=l_MPR_D lab=WBLB}
C {lab_pin.sym} 380 -400 0 0 {name=l_MPR_G lab=PCH_N}
C {lab_pin.sym} 420 -430 0 1 {name=l_MPR_S lab=VDD}
C {lab_pin.sym} 420 -400 0 1 {name=l_MPR_B lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 800 -400 0 0 {name=MIP
L=0.25
W=0.84
nf=1
mult=1
ad=0.2436
pd=2.26
as=0.2436
ps=2.26
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 820 -370 0 1 {name=l_MIP_D lab=WDATAB}
C {lab_pin.sym} 780 -400 0 0 {name=l_MIP_G lab=WDATA}
C {lab_pin.sym} 820 -430 0 1 {name=l_MIP_S lab=VDD}
C {lab_pin.sym} 820 -400 0 1 {name=l_MIP_B lab=VDD}
T {data inverter, long pMOS: off in standby when WDATA is 1} 860 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -250 0 0 {name=MIN
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 820 -280 0 1 {name=l_MIN_D lab=WDATAB}
C {lab_pin.sym} 780 -250 0 0 {name=l_MIN_G lab=WDATA}
C {lab_pin.sym} 820 -220 0 1 {name=l_MIN_S lab=VSS}
C {lab_pin.sym} 820 -250 0 1 {name=l_MIN_B lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 -200 0 0 {name=MLE
L=0.15
W=2
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -230 0 1 {name=l_MLE_D lab=WBL}
C {lab_pin.sym} -20 -200 0 0 {name=l_MLE_G lab=WREN}
C {lab_pin.sym} 20 -170 0 1 {name=l_MLE_S lab=LOWL}
C {lab_pin.sym} 20 -200 0 1 {name=l_MLE_B lab=VSS}
T {pull-down stack: below 0.1 VDD against the cell access} 60 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -100 0 0 {name=MLD
L=0.15
W=2
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -130 0 1 {name=l_MLD_D lab=LOWL}
C {lab_pin.sym} -20 -100 0 0 {name=l_MLD_G lab=WDATAB}
C {lab_pin.sym} 20 -70 0 1 {name=l_MLD_S lab=VSS}
C {lab_pin.sym} 20 -100 0 1 {name=l_MLD_B lab=VSS}
T {device, and a flip within 3 ns at fs_1v40_m40} 60 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -200 0 0 {name=MRE
L=0.15
W=2
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 420 -230 0 1 {name=l_MRE_D lab=WBLB}
C {lab_pin.sym} 380 -200 0 0 {name=l_MRE_G lab=WREN}
C {lab_pin.sym} 420 -170 0 1 {name=l_MRE_S lab=LOWR}
C {lab_pin.sym} 420 -200 0 1 {name=l_MRE_B lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 -100 0 0 {name=MRD
L=0.15
W=2
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 420 -130 0 1 {name=l_MRD_D lab=LOWR}
C {lab_pin.sym} 380 -100 0 0 {name=l_MRD_G lab=WDATA}
C {lab_pin.sym} 420 -70 0 1 {name=l_MRD_S lab=VSS}
C {lab_pin.sym} 420 -100 0 1 {name=l_MRD_B lab=VSS}
