v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {1 x 4 tile of t8_cell for the replica row, column c is bit c} 0 -1000 0 0 0.4 0.4 {}
C {t8_cell.sym} 200 -800 0 0 {name=xr0c0}
C {devices/lab_pin.sym} 140 -840 0 0 {name=l1 sig_type=std_logic lab=WWL0}
C {devices/lab_pin.sym} 140 -820 0 0 {name=l2 sig_type=std_logic lab=RWL0}
C {devices/lab_pin.sym} 260 -840 0 1 {name=l3 sig_type=std_logic lab=WBL0}
C {devices/lab_pin.sym} 260 -820 0 1 {name=l4 sig_type=std_logic lab=WBLB0}
C {devices/lab_pin.sym} 260 -800 0 1 {name=l5 sig_type=std_logic lab=RBL0}
C {devices/lab_pin.sym} 140 -780 0 0 {name=l6 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 140 -760 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {t8_cell.sym} 460 -800 0 0 {name=xr0c1}
C {devices/lab_pin.sym} 400 -840 0 0 {name=l8 sig_type=std_logic lab=WWL0}
C {devices/lab_pin.sym} 400 -820 0 0 {name=l9 sig_type=std_logic lab=RWL0}
C {devices/lab_pin.sym} 520 -840 0 1 {name=l10 sig_type=std_logic lab=WBL1}
C {devices/lab_pin.sym} 520 -820 0 1 {name=l11 sig_type=std_logic lab=WBLB1}
C {devices/lab_pin.sym} 520 -800 0 1 {name=l12 sig_type=std_logic lab=RBL1}
C {devices/lab_pin.sym} 400 -780 0 0 {name=l13 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 400 -760 0 0 {name=l14 sig_type=std_logic lab=VSS}
C {t8_cell.sym} 720 -800 0 0 {name=xr0c2}
C {devices/lab_pin.sym} 660 -840 0 0 {name=l15 sig_type=std_logic lab=WWL0}
C {devices/lab_pin.sym} 660 -820 0 0 {name=l16 sig_type=std_logic lab=RWL0}
C {devices/lab_pin.sym} 780 -840 0 1 {name=l17 sig_type=std_logic lab=WBL2}
C {devices/lab_pin.sym} 780 -820 0 1 {name=l18 sig_type=std_logic lab=WBLB2}
C {devices/lab_pin.sym} 780 -800 0 1 {name=l19 sig_type=std_logic lab=RBL2}
C {devices/lab_pin.sym} 660 -780 0 0 {name=l20 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 660 -760 0 0 {name=l21 sig_type=std_logic lab=VSS}
C {t8_cell.sym} 980 -800 0 0 {name=xr0c3}
C {devices/lab_pin.sym} 920 -840 0 0 {name=l22 sig_type=std_logic lab=WWL0}
C {devices/lab_pin.sym} 920 -820 0 0 {name=l23 sig_type=std_logic lab=RWL0}
C {devices/lab_pin.sym} 1040 -840 0 1 {name=l24 sig_type=std_logic lab=WBL3}
C {devices/lab_pin.sym} 1040 -820 0 1 {name=l25 sig_type=std_logic lab=WBLB3}
C {devices/lab_pin.sym} 1040 -800 0 1 {name=l26 sig_type=std_logic lab=RBL3}
C {devices/lab_pin.sym} 920 -780 0 0 {name=l27 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 920 -760 0 0 {name=l28 sig_type=std_logic lab=VSS}
C {devices/ipin.sym} -200 -900 0 0 {name=p1 sim_pinnumber=1 lab=WWL0}
C {devices/ipin.sym} -200 -870 0 0 {name=p2 sim_pinnumber=2 lab=RWL0}
C {devices/iopin.sym} -200 -840 0 0 {name=p3 sim_pinnumber=3 lab=WBL0}
C {devices/iopin.sym} -200 -810 0 0 {name=p4 sim_pinnumber=4 lab=WBL1}
C {devices/iopin.sym} -200 -780 0 0 {name=p5 sim_pinnumber=5 lab=WBL2}
C {devices/iopin.sym} -200 -750 0 0 {name=p6 sim_pinnumber=6 lab=WBL3}
C {devices/iopin.sym} -200 -720 0 0 {name=p7 sim_pinnumber=7 lab=WBLB0}
C {devices/iopin.sym} -200 -690 0 0 {name=p8 sim_pinnumber=8 lab=WBLB1}
C {devices/iopin.sym} -200 -660 0 0 {name=p9 sim_pinnumber=9 lab=WBLB2}
C {devices/iopin.sym} -200 -630 0 0 {name=p10 sim_pinnumber=10 lab=WBLB3}
C {devices/iopin.sym} -200 -600 0 0 {name=p11 sim_pinnumber=11 lab=RBL0}
C {devices/iopin.sym} -200 -570 0 0 {name=p12 sim_pinnumber=12 lab=RBL1}
C {devices/iopin.sym} -200 -540 0 0 {name=p13 sim_pinnumber=13 lab=RBL2}
C {devices/iopin.sym} -200 -510 0 0 {name=p14 sim_pinnumber=14 lab=RBL3}
C {devices/iopin.sym} -200 -480 0 0 {name=p15 sim_pinnumber=15 lab=VDD}
C {devices/iopin.sym} -200 -450 0 0 {name=p16 sim_pinnumber=16 lab=VSS}
