v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {t8_colrd column read path} 0 -620 0 0 0.5 0.5 {}
C {iopin.sym} -300 -400 0 0 {name=p1 lab=RBL}
C {ipin.sym} -300 -360 0 0 {name=p2 lab=PCH_N}
C {ipin.sym} -300 -320 0 0 {name=p3 lab=SAE}
C {ipin.sym} -300 -440 0 0 {name=p7 lab=SEN}
C {opin.sym} -300 -280 0 0 {name=p4 lab=Q}
C {iopin.sym} -300 -240 0 0 {name=p5 lab=VDD}
C {iopin.sym} -300 -200 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 -400 0 0 {name=MPC
L=0.15
W=1
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -370 0 1 {name=l_MPC_D lab=RBL}
C {lab_pin.sym} -20 -400 0 0 {name=l_MPC_G lab=PCH_N}
C {lab_pin.sym} 20 -430 0 1 {name=l_MPC_S lab=VDD}
C {lab_pin.sym} 20 -400 0 1 {name=l_MPC_B lab=VDD}
T {precharge, about 20 fF of bitline in the 10 ns low phase} 60 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -150 0 0 {name=MK1
L=1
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -120 0 1 {name=l_MK1_D lab=KEEP}
C {lab_pin.sym} -20 -150 0 0 {name=l_MK1_G lab=SN}
C {lab_pin.sym} 20 -180 0 1 {name=l_MK1_S lab=VDD}
C {lab_pin.sym} 20 -150 0 1 {name=l_MK1_B lab=VDD}
T {keeper, long stack: holds against 16 leaking cells,} 60 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -50 0 0 {name=MK2
L=1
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -20 0 1 {name=l_MK2_D lab=RBL}
C {lab_pin.sym} -20 -50 0 0 {name=l_MK2_G lab=SN}
C {lab_pin.sym} 20 -80 0 1 {name=l_MK2_S lab=KEEP}
C {lab_pin.sym} 20 -50 0 1 {name=l_MK2_B lab=VDD}
T {weak enough to slow the fall by under 15% at fs} 60 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -400 0 0 {name=MIP
L=0.15
W=2.4
nf=1
mult=1
ad=0.696
pd=5.38
as=0.696
ps=5.38
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 420 -370 0 1 {name=l_MIP_D lab=SN}
C {lab_pin.sym} 380 -400 0 0 {name=l_MIP_G lab=RBL}
C {lab_pin.sym} 420 -430 0 1 {name=l_MIP_S lab=SH}
C {lab_pin.sym} 420 -400 0 1 {name=l_MIP_B lab=VDD}
T {skewed inverter: wide pMOS under the header puts the trip near 0.55 VDD,} 460 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -250 0 0 {name=MIN
L=0.3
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
C {lab_pin.sym} 420 -280 0 1 {name=l_MIN_D lab=SN}
C {lab_pin.sym} 380 -250 0 0 {name=l_MIN_G lab=RBL}
C {lab_pin.sym} 420 -220 0 1 {name=l_MIN_S lab=VSS}
C {lab_pin.sym} 420 -250 0 1 {name=l_MIN_B lab=VSS}
T {with a narrow, long nMOS} 460 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -400 0 0 {name=MEP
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 820 -370 0 1 {name=l_MEP_D lab=SAEB}
C {lab_pin.sym} 780 -400 0 0 {name=l_MEP_G lab=SAE}
C {lab_pin.sym} 820 -430 0 1 {name=l_MEP_S lab=VDD}
C {lab_pin.sym} 820 -400 0 1 {name=l_MEP_B lab=VDD}
T {small SAE loads: 16 columns share SAE} 860 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -250 0 0 {name=MEN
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
C {lab_pin.sym} 820 -280 0 1 {name=l_MEN_D lab=SAEB}
C {lab_pin.sym} 780 -250 0 0 {name=l_MEN_G lab=SAE}
C {lab_pin.sym} 820 -220 0 1 {name=l_MEN_S lab=VSS}
C {lab_pin.sym} 820 -250 0 1 {name=l_MEN_B lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -450 0 0 {name=MAP1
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
C {lab_pin.sym} 1220 -420 0 1 {name=l_MAP1_D lab=APU}
C {lab_pin.sym} 1180 -450 0 0 {name=l_MAP1_G lab=SN}
C {lab_pin.sym} 1220 -480 0 1 {name=l_MAP1_S lab=VDD}
C {lab_pin.sym} 1220 -450 0 1 {name=l_MAP1_B lab=VDD}
T {master input, open while SAE is low} 1260 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -350 0 0 {name=MAP2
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 -320 0 1 {name=l_MAP2_D lab=MA}
C {lab_pin.sym} 1180 -350 0 0 {name=l_MAP2_G lab=SAE}
C {lab_pin.sym} 1220 -380 0 1 {name=l_MAP2_S lab=APU}
C {lab_pin.sym} 1220 -350 0 1 {name=l_MAP2_B lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -200 0 0 {name=MAN2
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
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 -230 0 1 {name=l_MAN2_D lab=MA}
C {lab_pin.sym} 1180 -200 0 0 {name=l_MAN2_G lab=SAEB}
C {lab_pin.sym} 1220 -170 0 1 {name=l_MAN2_S lab=APD}
C {lab_pin.sym} 1220 -200 0 1 {name=l_MAN2_B lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -100 0 0 {name=MAN1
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
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 -130 0 1 {name=l_MAN1_D lab=APD}
C {lab_pin.sym} 1180 -100 0 0 {name=l_MAN1_G lab=SN}
C {lab_pin.sym} 1220 -70 0 1 {name=l_MAN1_S lab=VSS}
C {lab_pin.sym} 1220 -100 0 1 {name=l_MAN1_B lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -400 0 0 {name=MBP
L=0.25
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1620 -370 0 1 {name=l_MBP_D lab=MAB}
C {lab_pin.sym} 1580 -400 0 0 {name=l_MBP_G lab=MA}
C {lab_pin.sym} 1620 -430 0 1 {name=l_MBP_S lab=VDD}
C {lab_pin.sym} 1620 -400 0 1 {name=l_MBP_B lab=VDD}
T {master storage inverter} 1660 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -250 0 0 {name=MBN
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
C {lab_pin.sym} 1620 -280 0 1 {name=l_MBN_D lab=MAB}
C {lab_pin.sym} 1580 -250 0 0 {name=l_MBN_G lab=MA}
C {lab_pin.sym} 1620 -220 0 1 {name=l_MBN_S lab=VSS}
C {lab_pin.sym} 1620 -250 0 1 {name=l_MBN_B lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -450 0 0 {name=MCP1
L=0.25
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2020 -420 0 1 {name=l_MCP1_D lab=CPU}
C {lab_pin.sym} 1980 -450 0 0 {name=l_MCP1_G lab=MAB}
C {lab_pin.sym} 2020 -480 0 1 {name=l_MCP1_S lab=VDD}
C {lab_pin.sym} 2020 -450 0 1 {name=l_MCP1_B lab=VDD}
T {master feedback, closed while SAE is high; latch pMOS are L = 0.25, off in standby} 2060 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -350 0 0 {name=MCP2
L=0.25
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2020 -320 0 1 {name=l_MCP2_D lab=MA}
C {lab_pin.sym} 1980 -350 0 0 {name=l_MCP2_G lab=SAEB}
C {lab_pin.sym} 2020 -380 0 1 {name=l_MCP2_S lab=CPU}
C {lab_pin.sym} 2020 -350 0 1 {name=l_MCP2_B lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -200 0 0 {name=MCN2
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
C {lab_pin.sym} 2020 -230 0 1 {name=l_MCN2_D lab=MA}
C {lab_pin.sym} 1980 -200 0 0 {name=l_MCN2_G lab=SAE}
C {lab_pin.sym} 2020 -170 0 1 {name=l_MCN2_S lab=CPD}
C {lab_pin.sym} 2020 -200 0 1 {name=l_MCN2_B lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -100 0 0 {name=MCN1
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
C {lab_pin.sym} 2020 -130 0 1 {name=l_MCN1_D lab=CPD}
C {lab_pin.sym} 1980 -100 0 0 {name=l_MCN1_G lab=MAB}
C {lab_pin.sym} 2020 -70 0 1 {name=l_MCN1_S lab=VSS}
C {lab_pin.sym} 2020 -100 0 1 {name=l_MCN1_B lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -450 0 0 {name=MSP1
L=0.2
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2420 -420 0 1 {name=l_MSP1_D lab=SPU}
C {lab_pin.sym} 2380 -450 0 0 {name=l_MSP1_G lab=MA}
C {lab_pin.sym} 2420 -480 0 1 {name=l_MSP1_S lab=VDD}
C {lab_pin.sym} 2420 -450 0 1 {name=l_MSP1_B lab=VDD}
T {slave input, open while SAE is high, L = 0.2 for speed: Q takes the} 2460 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -350 0 0 {name=MSP2
L=0.2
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2420 -320 0 1 {name=l_MSP2_D lab=SL}
C {lab_pin.sym} 2380 -350 0 0 {name=l_MSP2_G lab=SAEB}
C {lab_pin.sym} 2420 -380 0 1 {name=l_MSP2_S lab=SPU}
C {lab_pin.sym} 2420 -350 0 1 {name=l_MSP2_B lab=VDD}
T {value sensed at the rising edge and holds it} 2460 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -200 0 0 {name=MSN2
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
C {lab_pin.sym} 2420 -230 0 1 {name=l_MSN2_D lab=SL}
C {lab_pin.sym} 2380 -200 0 0 {name=l_MSN2_G lab=SAE}
C {lab_pin.sym} 2420 -170 0 1 {name=l_MSN2_S lab=SPD}
C {lab_pin.sym} 2420 -200 0 1 {name=l_MSN2_B lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -100 0 0 {name=MSN1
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
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2420 -130 0 1 {name=l_MSN1_D lab=SPD}
C {lab_pin.sym} 2380 -100 0 0 {name=l_MSN1_G lab=MA}
C {lab_pin.sym} 2420 -70 0 1 {name=l_MSN1_S lab=VSS}
C {lab_pin.sym} 2420 -100 0 1 {name=l_MSN1_B lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2800 -400 0 0 {name=MTP
L=0.25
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2820 -370 0 1 {name=l_MTP_D lab=SLB}
C {lab_pin.sym} 2780 -400 0 0 {name=l_MTP_G lab=SL}
C {lab_pin.sym} 2820 -430 0 1 {name=l_MTP_S lab=VDD}
C {lab_pin.sym} 2820 -400 0 1 {name=l_MTP_B lab=VDD}
T {slave storage inverter} 2860 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 -250 0 0 {name=MTN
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
C {lab_pin.sym} 2820 -280 0 1 {name=l_MTN_D lab=SLB}
C {lab_pin.sym} 2780 -250 0 0 {name=l_MTN_G lab=SL}
C {lab_pin.sym} 2820 -220 0 1 {name=l_MTN_S lab=VSS}
C {lab_pin.sym} 2820 -250 0 1 {name=l_MTN_B lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3200 -450 0 0 {name=MFP1
L=0.25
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 3220 -420 0 1 {name=l_MFP1_D lab=FPU}
C {lab_pin.sym} 3180 -450 0 0 {name=l_MFP1_G lab=SLB}
C {lab_pin.sym} 3220 -480 0 1 {name=l_MFP1_S lab=VDD}
C {lab_pin.sym} 3220 -450 0 1 {name=l_MFP1_B lab=VDD}
T {slave feedback, closed while SAE is low} 3260 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3200 -350 0 0 {name=MFP2
L=0.25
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 3220 -320 0 1 {name=l_MFP2_D lab=SL}
C {lab_pin.sym} 3180 -350 0 0 {name=l_MFP2_G lab=SAE}
C {lab_pin.sym} 3220 -380 0 1 {name=l_MFP2_S lab=FPU}
C {lab_pin.sym} 3220 -350 0 1 {name=l_MFP2_B lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3200 -200 0 0 {name=MFN2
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
C {lab_pin.sym} 3220 -230 0 1 {name=l_MFN2_D lab=SL}
C {lab_pin.sym} 3180 -200 0 0 {name=l_MFN2_G lab=SAEB}
C {lab_pin.sym} 3220 -170 0 1 {name=l_MFN2_S lab=FPD}
C {lab_pin.sym} 3220 -200 0 1 {name=l_MFN2_B lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3200 -100 0 0 {name=MFN1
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
C {lab_pin.sym} 3220 -130 0 1 {name=l_MFN1_D lab=FPD}
C {lab_pin.sym} 3180 -100 0 0 {name=l_MFN1_G lab=SLB}
C {lab_pin.sym} 3220 -70 0 1 {name=l_MFN1_S lab=VSS}
C {lab_pin.sym} 3220 -100 0 1 {name=l_MFN1_B lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3600 -400 0 0 {name=MOP
L=0.2
W=3.6
nf=1
mult=1
ad=1.044
pd=7.78
as=1.044
ps=7.78
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 3620 -370 0 1 {name=l_MOP_D lab=Q}
C {lab_pin.sym} 3580 -400 0 0 {name=l_MOP_G lab=SL}
C {lab_pin.sym} 3620 -430 0 1 {name=l_MOP_S lab=VDD}
C {lab_pin.sym} 3620 -400 0 1 {name=l_MOP_B lab=VDD}
T {output driver: kit flop D, kit buffer and 10 fF; L = 0.2 pMOS, off in standby, keeps the drive} 3660 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 -250 0 0 {name=MON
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
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 3620 -280 0 1 {name=l_MON_D lab=Q}
C {lab_pin.sym} 3580 -250 0 0 {name=l_MON_G lab=SL}
C {lab_pin.sym} 3620 -220 0 1 {name=l_MON_S lab=VSS}
C {lab_pin.sym} 3620 -250 0 1 {name=l_MON_B lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 -800 0 0 {name=MPS
L=0.25
W=4
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 420 -830 0 1 {name=l_MPS_T lab=VDD}
C {lab_pin.sym} 380 -800 0 0 {name=l_MPS_G lab=PCH}
C {lab_pin.sym} 420 -770 0 1 {name=l_MPS_U lab=SH}
C {lab_pin.sym} 420 -800 0 1 {name=l_MPS_B lab=VDD}
T {sense header, off while precharging: the sense pMOS is off in standby} 460 -820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -800 0 0 {name=MPQ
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 820 -830 0 1 {name=l_MPQ_T lab=VDD}
C {lab_pin.sym} 780 -800 0 0 {name=l_MPQ_G lab=SEN}
C {lab_pin.sym} 820 -770 0 1 {name=l_MPQ_U lab=PCH}
C {lab_pin.sym} 820 -800 0 1 {name=l_MPQ_B lab=VDD}
T {precharge complement} 860 -820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -650 0 0 {name=MNQ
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
C {lab_pin.sym} 820 -680 0 1 {name=l_MNQ_T lab=PCH}
C {lab_pin.sym} 780 -650 0 0 {name=l_MNQ_G lab=SEN}
C {lab_pin.sym} 820 -620 0 1 {name=l_MNQ_U lab=VSS}
C {lab_pin.sym} 820 -650 0 1 {name=l_MNQ_B lab=VSS}
