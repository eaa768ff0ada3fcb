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
C {sky130_fd_pr/pfet_01v8.sym} 400 -400 0 0 {name=MKP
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
C {lab_pin.sym} 420 -370 0 1 {name=l_MKP_D lab=KB}
C {lab_pin.sym} 380 -400 0 0 {name=l_MKP_G lab=RBL}
C {lab_pin.sym} 420 -430 0 1 {name=l_MKP_S lab=VDD}
C {lab_pin.sym} 420 -400 0 1 {name=l_MKP_B lab=VDD}
T {keeper inverter from RBL, so no keeper gate loads SN; L = 0.25, off in standby} 460 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -250 0 0 {name=MKN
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
C {lab_pin.sym} 420 -280 0 1 {name=l_MKN_D lab=KB}
C {lab_pin.sym} 380 -250 0 0 {name=l_MKN_G lab=RBL}
C {lab_pin.sym} 420 -220 0 1 {name=l_MKN_S lab=VSS}
C {lab_pin.sym} 420 -250 0 1 {name=l_MKN_B lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 -400 0 0 {name=MK
L=2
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
C {lab_pin.sym} 820 -370 0 1 {name=l_MK_D lab=RBL}
C {lab_pin.sym} 780 -400 0 0 {name=l_MK_G lab=KB}
C {lab_pin.sym} 820 -430 0 1 {name=l_MK_S lab=VDD}
C {lab_pin.sym} 820 -400 0 1 {name=l_MK_B lab=VDD}
T {keeper: one long device with no mid-node, holds 16 leaking cells, slows the fall by under 15% at fs} 860 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -400 0 0 {name=MPQ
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
C {lab_pin.sym} 1220 -370 0 1 {name=l_MPQ_D lab=PCH}
C {lab_pin.sym} 1180 -400 0 0 {name=l_MPQ_G lab=SEN}
C {lab_pin.sym} 1220 -430 0 1 {name=l_MPQ_S lab=VDD}
C {lab_pin.sym} 1220 -400 0 1 {name=l_MPQ_B lab=VDD}
T {header gate, low while SEN is high} 1260 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -400 0 0 {name=MNQ
L=0.5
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
C {lab_pin.sym} 1620 -430 0 1 {name=l_MNQ_D lab=PCH}
C {lab_pin.sym} 1580 -400 0 0 {name=l_MNQ_G lab=SEN}
C {lab_pin.sym} 1620 -370 0 1 {name=l_MNQ_S lab=VSS}
C {lab_pin.sym} 1620 -400 0 1 {name=l_MNQ_B lab=VSS}
T {long nMOS: a slow turn-on edge lets MSD hold SH at VSS} 1660 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -400 0 0 {name=MPS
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
C {lab_pin.sym} 2020 -370 0 1 {name=l_MPS_D lab=SH}
C {lab_pin.sym} 1980 -400 0 0 {name=l_MPS_G lab=PCH}
C {lab_pin.sym} 2020 -430 0 1 {name=l_MPS_S lab=VDD}
C {lab_pin.sym} 2020 -400 0 1 {name=l_MPS_B lab=VDD}
T {sense header, on from RDEN until RBL is precharged again, L = 0.25 for standby} 2060 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -400 0 0 {name=MSD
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
C {lab_pin.sym} 2420 -430 0 1 {name=l_MSD_D lab=SH}
C {lab_pin.sym} 2380 -400 0 0 {name=l_MSD_G lab=PCH}
C {lab_pin.sym} 2420 -370 0 1 {name=l_MSD_S lab=VSS}
C {lab_pin.sym} 2420 -400 0 1 {name=l_MSD_B lab=VSS}
T {holds SH at VSS while the header is off, so the header's turn-off cannot kick it above VDD} 2460 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 -400 0 0 {name=MIP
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
C {lab_pin.sym} 2820 -370 0 1 {name=l_MIP_D lab=SN}
C {lab_pin.sym} 2780 -400 0 0 {name=l_MIP_G lab=RBL}
C {lab_pin.sym} 2820 -430 0 1 {name=l_MIP_S lab=SH}
C {lab_pin.sym} 2820 -400 0 1 {name=l_MIP_B lab=VDD}
T {skewed inverter: wide pMOS under the header puts the trip high,} 2860 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 -400 0 0 {name=MIN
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
C {lab_pin.sym} 3220 -430 0 1 {name=l_MIN_D lab=SN}
C {lab_pin.sym} 3180 -400 0 0 {name=l_MIN_G lab=RBL}
C {lab_pin.sym} 3220 -370 0 1 {name=l_MIN_S lab=VSS}
C {lab_pin.sym} 3220 -400 0 1 {name=l_MIN_B lab=VSS}
T {with a narrow, long nMOS} 3260 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3600 -400 0 0 {name=MEP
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
C {lab_pin.sym} 3620 -370 0 1 {name=l_MEP_D lab=SAEB}
C {lab_pin.sym} 3580 -400 0 0 {name=l_MEP_G lab=SAE}
C {lab_pin.sym} 3620 -430 0 1 {name=l_MEP_S lab=VDD}
C {lab_pin.sym} 3620 -400 0 1 {name=l_MEP_B lab=VDD}
T {small SAE load: 16 columns share SAE, only this gate sits on it} 3660 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 -250 0 0 {name=MEN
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
C {lab_pin.sym} 3620 -280 0 1 {name=l_MEN_D lab=SAEB}
C {lab_pin.sym} 3580 -250 0 0 {name=l_MEN_G lab=SAE}
C {lab_pin.sym} 3620 -220 0 1 {name=l_MEN_S lab=VSS}
C {lab_pin.sym} 3620 -250 0 1 {name=l_MEN_B lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 4000 -400 0 0 {name=MXP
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
C {lab_pin.sym} 4020 -370 0 1 {name=l_MXP_D lab=MI}
C {lab_pin.sym} 3980 -400 0 0 {name=l_MXP_G lab=SN}
C {lab_pin.sym} 4020 -430 0 1 {name=l_MXP_S lab=VDD}
C {lab_pin.sym} 4020 -400 0 1 {name=l_MXP_B lab=VDD}
T {master input inverter: SN's only load beside the skewed inverter, its low trip point switches MA early} 4060 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4000 -250 0 0 {name=MXN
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
C {lab_pin.sym} 4020 -280 0 1 {name=l_MXN_D lab=MI}
C {lab_pin.sym} 3980 -250 0 0 {name=l_MXN_G lab=SN}
C {lab_pin.sym} 4020 -220 0 1 {name=l_MXN_S lab=VSS}
C {lab_pin.sym} 4020 -250 0 1 {name=l_MXN_B lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 4400 -400 0 0 {name=MGN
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
C {lab_pin.sym} 4420 -430 0 1 {name=l_MGN_D lab=MA}
C {lab_pin.sym} 4380 -400 0 0 {name=l_MGN_G lab=SAEB}
C {lab_pin.sym} 4420 -370 0 1 {name=l_MGN_S lab=MI}
C {lab_pin.sym} 4420 -400 0 1 {name=l_MGN_B lab=VSS}
T {master transmission gate, open while SAE is low} 4460 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4400 -250 0 0 {name=MGP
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
C {lab_pin.sym} 4420 -220 0 1 {name=l_MGP_D lab=MA}
C {lab_pin.sym} 4380 -250 0 0 {name=l_MGP_G lab=SAEL}
C {lab_pin.sym} 4420 -280 0 1 {name=l_MGP_S lab=MI}
C {lab_pin.sym} 4420 -250 0 1 {name=l_MGP_B lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 4800 -400 0 0 {name=MBP
L=0.25
W=1.26
nf=1
mult=1
ad=0.3654
pd=3.1
as=0.3654
ps=3.1
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 4820 -370 0 1 {name=l_MBP_D lab=MAB}
C {lab_pin.sym} 4780 -400 0 0 {name=l_MBP_G lab=MA}
C {lab_pin.sym} 4820 -430 0 1 {name=l_MBP_S lab=VDD}
C {lab_pin.sym} 4820 -400 0 1 {name=l_MBP_B lab=VDD}
T {master storage inverter, sized to drive the output stage through the slave gate} 4860 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4800 -250 0 0 {name=MBN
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
C {lab_pin.sym} 4820 -280 0 1 {name=l_MBN_D lab=MAB}
C {lab_pin.sym} 4780 -250 0 0 {name=l_MBN_G lab=MA}
C {lab_pin.sym} 4820 -220 0 1 {name=l_MBN_S lab=VSS}
C {lab_pin.sym} 4820 -250 0 1 {name=l_MBN_B lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 5200 -400 0 0 {name=MCP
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
C {lab_pin.sym} 5220 -370 0 1 {name=l_MCP_D lab=MF}
C {lab_pin.sym} 5180 -400 0 0 {name=l_MCP_G lab=MAB}
C {lab_pin.sym} 5220 -430 0 1 {name=l_MCP_S lab=VDD}
C {lab_pin.sym} 5220 -400 0 1 {name=l_MCP_B lab=VDD}
T {master feedback inverter; latch pMOS L = 0.25, off in standby} 5260 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5200 -250 0 0 {name=MCN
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
C {lab_pin.sym} 5220 -280 0 1 {name=l_MCN_D lab=MF}
C {lab_pin.sym} 5180 -250 0 0 {name=l_MCN_G lab=MAB}
C {lab_pin.sym} 5220 -220 0 1 {name=l_MCN_S lab=VSS}
C {lab_pin.sym} 5220 -250 0 1 {name=l_MCN_B lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 5600 -400 0 0 {name=MHN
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
C {lab_pin.sym} 5620 -430 0 1 {name=l_MHN_D lab=MA}
C {lab_pin.sym} 5580 -400 0 0 {name=l_MHN_G lab=SAEL}
C {lab_pin.sym} 5620 -370 0 1 {name=l_MHN_S lab=MF}
C {lab_pin.sym} 5620 -400 0 1 {name=l_MHN_B lab=VSS}
T {master feedback gate, closed while SAE is high; 0.84 um loads MF against the kick of MAB's edge} 5660 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5600 -250 0 0 {name=MHP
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
C {lab_pin.sym} 5620 -220 0 1 {name=l_MHP_D lab=MA}
C {lab_pin.sym} 5580 -250 0 0 {name=l_MHP_G lab=SAEB}
C {lab_pin.sym} 5620 -280 0 1 {name=l_MHP_S lab=MF}
C {lab_pin.sym} 5620 -250 0 1 {name=l_MHP_B lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 6000 -400 0 0 {name=MSN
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
C {lab_pin.sym} 6020 -430 0 1 {name=l_MSN_D lab=SL}
C {lab_pin.sym} 5980 -400 0 0 {name=l_MSN_G lab=SAEL}
C {lab_pin.sym} 6020 -370 0 1 {name=l_MSN_S lab=MAB}
C {lab_pin.sym} 6020 -400 0 1 {name=l_MSN_B lab=VSS}
T {slave transmission gate, open while SAE is high} 6060 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 6000 -250 0 0 {name=MSP
L=0.25
W=1.26
nf=1
mult=1
ad=0.3654
pd=3.1
as=0.3654
ps=3.1
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 6020 -220 0 1 {name=l_MSP_D lab=SL}
C {lab_pin.sym} 5980 -250 0 0 {name=l_MSP_G lab=SAEB}
C {lab_pin.sym} 6020 -280 0 1 {name=l_MSP_S lab=MAB}
C {lab_pin.sym} 6020 -250 0 1 {name=l_MSP_B lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 6400 -400 0 0 {name=MTP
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
C {lab_pin.sym} 6420 -370 0 1 {name=l_MTP_D lab=SLB}
C {lab_pin.sym} 6380 -400 0 0 {name=l_MTP_G lab=SL}
C {lab_pin.sym} 6420 -430 0 1 {name=l_MTP_S lab=VDD}
C {lab_pin.sym} 6420 -400 0 1 {name=l_MTP_B lab=VDD}
T {slave storage inverter} 6460 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 6400 -250 0 0 {name=MTN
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
C {lab_pin.sym} 6420 -280 0 1 {name=l_MTN_D lab=SLB}
C {lab_pin.sym} 6380 -250 0 0 {name=l_MTN_G lab=SL}
C {lab_pin.sym} 6420 -220 0 1 {name=l_MTN_S lab=VSS}
C {lab_pin.sym} 6420 -250 0 1 {name=l_MTN_B lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 6800 -400 0 0 {name=MFP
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
C {lab_pin.sym} 6820 -370 0 1 {name=l_MFP_D lab=SF}
C {lab_pin.sym} 6780 -400 0 0 {name=l_MFP_G lab=SLB}
C {lab_pin.sym} 6820 -430 0 1 {name=l_MFP_S lab=VDD}
C {lab_pin.sym} 6820 -400 0 1 {name=l_MFP_B lab=VDD}
T {slave feedback inverter} 6860 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 6800 -250 0 0 {name=MFN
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
C {lab_pin.sym} 6820 -280 0 1 {name=l_MFN_D lab=SF}
C {lab_pin.sym} 6780 -250 0 0 {name=l_MFN_G lab=SLB}
C {lab_pin.sym} 6820 -220 0 1 {name=l_MFN_S lab=VSS}
C {lab_pin.sym} 6820 -250 0 1 {name=l_MFN_B lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 7200 -400 0 0 {name=MLN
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
C {lab_pin.sym} 7220 -430 0 1 {name=l_MLN_D lab=SL}
C {lab_pin.sym} 7180 -400 0 0 {name=l_MLN_G lab=SAEB}
C {lab_pin.sym} 7220 -370 0 1 {name=l_MLN_S lab=SF}
C {lab_pin.sym} 7220 -400 0 1 {name=l_MLN_B lab=VSS}
T {slave feedback gate, closed while SAE is low} 7260 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 7200 -250 0 0 {name=MLP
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
C {lab_pin.sym} 7220 -220 0 1 {name=l_MLP_D lab=SL}
C {lab_pin.sym} 7180 -250 0 0 {name=l_MLP_G lab=SAEL}
C {lab_pin.sym} 7220 -280 0 1 {name=l_MLP_S lab=SF}
C {lab_pin.sym} 7220 -250 0 1 {name=l_MLP_B lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 7600 -400 0 0 {name=MOP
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
C {lab_pin.sym} 7620 -370 0 1 {name=l_MOP_D lab=Q}
C {lab_pin.sym} 7580 -400 0 0 {name=l_MOP_G lab=SL}
C {lab_pin.sym} 7620 -430 0 1 {name=l_MOP_S lab=VDD}
C {lab_pin.sym} 7620 -400 0 1 {name=l_MOP_B lab=VDD}
T {output driver: kit flop D, kit buffer and 10 fF; L = 0.2 pMOS, off in standby, keeps the drive} 7660 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 7600 -250 0 0 {name=MON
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
C {lab_pin.sym} 7620 -280 0 1 {name=l_MON_D lab=Q}
C {lab_pin.sym} 7580 -250 0 0 {name=l_MON_G lab=SL}
C {lab_pin.sym} 7620 -220 0 1 {name=l_MON_S lab=VSS}
C {lab_pin.sym} 7620 -250 0 1 {name=l_MON_B lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 8000 -400 0 0 {name=MLSP
L=0.2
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
C {lab_pin.sym} 8020 -370 0 1 {name=l_MLSP_D lab=SAEL}
C {lab_pin.sym} 7980 -400 0 0 {name=l_MLSP_G lab=SAEB}
C {lab_pin.sym} 8020 -430 0 1 {name=l_MLSP_S lab=VDD}
C {lab_pin.sym} 8020 -400 0 1 {name=l_MLSP_B lab=VDD}
T {local SAE buffer: the 0.84 um pMOS drives the capture edge into four gates, so the strap sees one small gate; L = 0.2, off in standby (1.1 nA/um at ff, 1.95 V, 125 C)} 8060 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 8000 -250 0 0 {name=MLSN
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
C {lab_pin.sym} 8020 -280 0 1 {name=l_MLSN_D lab=SAEL}
C {lab_pin.sym} 7980 -250 0 0 {name=l_MLSN_G lab=SAEB}
C {lab_pin.sym} 8020 -220 0 1 {name=l_MLSN_S lab=VSS}
C {lab_pin.sym} 8020 -250 0 1 {name=l_MLSN_B lab=VSS}
