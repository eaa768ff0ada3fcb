v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {4 x 4 tile of t8_cell, row r is word r and column c is bit c} 0 -1000 0 0 0.4 0.4 {}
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
C {t8_cell.sym} 200 -620 0 0 {name=xr1c0}
C {devices/lab_pin.sym} 140 -660 0 0 {name=l29 sig_type=std_logic lab=WWL1}
C {devices/lab_pin.sym} 140 -640 0 0 {name=l30 sig_type=std_logic lab=RWL1}
C {devices/lab_pin.sym} 260 -660 0 1 {name=l31 sig_type=std_logic lab=WBL0}
C {devices/lab_pin.sym} 260 -640 0 1 {name=l32 sig_type=std_logic lab=WBLB0}
C {devices/lab_pin.sym} 260 -620 0 1 {name=l33 sig_type=std_logic lab=RBL0}
C {devices/lab_pin.sym} 140 -600 0 0 {name=l34 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 140 -580 0 0 {name=l35 sig_type=std_logic lab=VSS}
C {t8_cell.sym} 460 -620 0 0 {name=xr1c1}
C {devices/lab_pin.sym} 400 -660 0 0 {name=l36 sig_type=std_logic lab=WWL1}
C {devices/lab_pin.sym} 400 -640 0 0 {name=l37 sig_type=std_logic lab=RWL1}
C {devices/lab_pin.sym} 520 -660 0 1 {name=l38 sig_type=std_logic lab=WBL1}
C {devices/lab_pin.sym} 520 -640 0 1 {name=l39 sig_type=std_logic lab=WBLB1}
C {devices/lab_pin.sym} 520 -620 0 1 {name=l40 sig_type=std_logic lab=RBL1}
C {devices/lab_pin.sym} 400 -600 0 0 {name=l41 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 400 -580 0 0 {name=l42 sig_type=std_logic lab=VSS}
C {t8_cell.sym} 720 -620 0 0 {name=xr1c2}
C {devices/lab_pin.sym} 660 -660 0 0 {name=l43 sig_type=std_logic lab=WWL1}
C {devices/lab_pin.sym} 660 -640 0 0 {name=l44 sig_type=std_logic lab=RWL1}
C {devices/lab_pin.sym} 780 -660 0 1 {name=l45 sig_type=std_logic lab=WBL2}
C {devices/lab_pin.sym} 780 -640 0 1 {name=l46 sig_type=std_logic lab=WBLB2}
C {devices/lab_pin.sym} 780 -620 0 1 {name=l47 sig_type=std_logic lab=RBL2}
C {devices/lab_pin.sym} 660 -600 0 0 {name=l48 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 660 -580 0 0 {name=l49 sig_type=std_logic lab=VSS}
C {t8_cell.sym} 980 -620 0 0 {name=xr1c3}
C {devices/lab_pin.sym} 920 -660 0 0 {name=l50 sig_type=std_logic lab=WWL1}
C {devices/lab_pin.sym} 920 -640 0 0 {name=l51 sig_type=std_logic lab=RWL1}
C {devices/lab_pin.sym} 1040 -660 0 1 {name=l52 sig_type=std_logic lab=WBL3}
C {devices/lab_pin.sym} 1040 -640 0 1 {name=l53 sig_type=std_logic lab=WBLB3}
C {devices/lab_pin.sym} 1040 -620 0 1 {name=l54 sig_type=std_logic lab=RBL3}
C {devices/lab_pin.sym} 920 -600 0 0 {name=l55 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 920 -580 0 0 {name=l56 sig_type=std_logic lab=VSS}
C {t8_cell.sym} 200 -440 0 0 {name=xr2c0}
C {devices/lab_pin.sym} 140 -480 0 0 {name=l57 sig_type=std_logic lab=WWL2}
C {devices/lab_pin.sym} 140 -460 0 0 {name=l58 sig_type=std_logic lab=RWL2}
C {devices/lab_pin.sym} 260 -480 0 1 {name=l59 sig_type=std_logic lab=WBL0}
C {devices/lab_pin.sym} 260 -460 0 1 {name=l60 sig_type=std_logic lab=WBLB0}
C {devices/lab_pin.sym} 260 -440 0 1 {name=l61 sig_type=std_logic lab=RBL0}
C {devices/lab_pin.sym} 140 -420 0 0 {name=l62 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 140 -400 0 0 {name=l63 sig_type=std_logic lab=VSS}
C {t8_cell.sym} 460 -440 0 0 {name=xr2c1}
C {devices/lab_pin.sym} 400 -480 0 0 {name=l64 sig_type=std_logic lab=WWL2}
C {devices/lab_pin.sym} 400 -460 0 0 {name=l65 sig_type=std_logic lab=RWL2}
C {devices/lab_pin.sym} 520 -480 0 1 {name=l66 sig_type=std_logic lab=WBL1}
C {devices/lab_pin.sym} 520 -460 0 1 {name=l67 sig_type=std_logic lab=WBLB1}
C {devices/lab_pin.sym} 520 -440 0 1 {name=l68 sig_type=std_logic lab=RBL1}
C {devices/lab_pin.sym} 400 -420 0 0 {name=l69 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 400 -400 0 0 {name=l70 sig_type=std_logic lab=VSS}
C {t8_cell.sym} 720 -440 0 0 {name=xr2c2}
C {devices/lab_pin.sym} 660 -480 0 0 {name=l71 sig_type=std_logic lab=WWL2}
C {devices/lab_pin.sym} 660 -460 0 0 {name=l72 sig_type=std_logic lab=RWL2}
C {devices/lab_pin.sym} 780 -480 0 1 {name=l73 sig_type=std_logic lab=WBL2}
C {devices/lab_pin.sym} 780 -460 0 1 {name=l74 sig_type=std_logic lab=WBLB2}
C {devices/lab_pin.sym} 780 -440 0 1 {name=l75 sig_type=std_logic lab=RBL2}
C {devices/lab_pin.sym} 660 -420 0 0 {name=l76 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 660 -400 0 0 {name=l77 sig_type=std_logic lab=VSS}
C {t8_cell.sym} 980 -440 0 0 {name=xr2c3}
C {devices/lab_pin.sym} 920 -480 0 0 {name=l78 sig_type=std_logic lab=WWL2}
C {devices/lab_pin.sym} 920 -460 0 0 {name=l79 sig_type=std_logic lab=RWL2}
C {devices/lab_pin.sym} 1040 -480 0 1 {name=l80 sig_type=std_logic lab=WBL3}
C {devices/lab_pin.sym} 1040 -460 0 1 {name=l81 sig_type=std_logic lab=WBLB3}
C {devices/lab_pin.sym} 1040 -440 0 1 {name=l82 sig_type=std_logic lab=RBL3}
C {devices/lab_pin.sym} 920 -420 0 0 {name=l83 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 920 -400 0 0 {name=l84 sig_type=std_logic lab=VSS}
C {t8_cell.sym} 200 -260 0 0 {name=xr3c0}
C {devices/lab_pin.sym} 140 -300 0 0 {name=l85 sig_type=std_logic lab=WWL3}
C {devices/lab_pin.sym} 140 -280 0 0 {name=l86 sig_type=std_logic lab=RWL3}
C {devices/lab_pin.sym} 260 -300 0 1 {name=l87 sig_type=std_logic lab=WBL0}
C {devices/lab_pin.sym} 260 -280 0 1 {name=l88 sig_type=std_logic lab=WBLB0}
C {devices/lab_pin.sym} 260 -260 0 1 {name=l89 sig_type=std_logic lab=RBL0}
C {devices/lab_pin.sym} 140 -240 0 0 {name=l90 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 140 -220 0 0 {name=l91 sig_type=std_logic lab=VSS}
C {t8_cell.sym} 460 -260 0 0 {name=xr3c1}
C {devices/lab_pin.sym} 400 -300 0 0 {name=l92 sig_type=std_logic lab=WWL3}
C {devices/lab_pin.sym} 400 -280 0 0 {name=l93 sig_type=std_logic lab=RWL3}
C {devices/lab_pin.sym} 520 -300 0 1 {name=l94 sig_type=std_logic lab=WBL1}
C {devices/lab_pin.sym} 520 -280 0 1 {name=l95 sig_type=std_logic lab=WBLB1}
C {devices/lab_pin.sym} 520 -260 0 1 {name=l96 sig_type=std_logic lab=RBL1}
C {devices/lab_pin.sym} 400 -240 0 0 {name=l97 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 400 -220 0 0 {name=l98 sig_type=std_logic lab=VSS}
C {t8_cell.sym} 720 -260 0 0 {name=xr3c2}
C {devices/lab_pin.sym} 660 -300 0 0 {name=l99 sig_type=std_logic lab=WWL3}
C {devices/lab_pin.sym} 660 -280 0 0 {name=l100 sig_type=std_logic lab=RWL3}
C {devices/lab_pin.sym} 780 -300 0 1 {name=l101 sig_type=std_logic lab=WBL2}
C {devices/lab_pin.sym} 780 -280 0 1 {name=l102 sig_type=std_logic lab=WBLB2}
C {devices/lab_pin.sym} 780 -260 0 1 {name=l103 sig_type=std_logic lab=RBL2}
C {devices/lab_pin.sym} 660 -240 0 0 {name=l104 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 660 -220 0 0 {name=l105 sig_type=std_logic lab=VSS}
C {t8_cell.sym} 980 -260 0 0 {name=xr3c3}
C {devices/lab_pin.sym} 920 -300 0 0 {name=l106 sig_type=std_logic lab=WWL3}
C {devices/lab_pin.sym} 920 -280 0 0 {name=l107 sig_type=std_logic lab=RWL3}
C {devices/lab_pin.sym} 1040 -300 0 1 {name=l108 sig_type=std_logic lab=WBL3}
C {devices/lab_pin.sym} 1040 -280 0 1 {name=l109 sig_type=std_logic lab=WBLB3}
C {devices/lab_pin.sym} 1040 -260 0 1 {name=l110 sig_type=std_logic lab=RBL3}
C {devices/lab_pin.sym} 920 -240 0 0 {name=l111 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 920 -220 0 0 {name=l112 sig_type=std_logic lab=VSS}
C {devices/ipin.sym} -200 -900 0 0 {name=p1 sim_pinnumber=1 lab=WWL0}
C {devices/ipin.sym} -200 -870 0 0 {name=p2 sim_pinnumber=2 lab=WWL1}
C {devices/ipin.sym} -200 -840 0 0 {name=p3 sim_pinnumber=3 lab=WWL2}
C {devices/ipin.sym} -200 -810 0 0 {name=p4 sim_pinnumber=4 lab=WWL3}
C {devices/ipin.sym} -200 -780 0 0 {name=p5 sim_pinnumber=5 lab=RWL0}
C {devices/ipin.sym} -200 -750 0 0 {name=p6 sim_pinnumber=6 lab=RWL1}
C {devices/ipin.sym} -200 -720 0 0 {name=p7 sim_pinnumber=7 lab=RWL2}
C {devices/ipin.sym} -200 -690 0 0 {name=p8 sim_pinnumber=8 lab=RWL3}
C {devices/iopin.sym} -200 -660 0 0 {name=p9 sim_pinnumber=9 lab=WBL0}
C {devices/iopin.sym} -200 -630 0 0 {name=p10 sim_pinnumber=10 lab=WBL1}
C {devices/iopin.sym} -200 -600 0 0 {name=p11 sim_pinnumber=11 lab=WBL2}
C {devices/iopin.sym} -200 -570 0 0 {name=p12 sim_pinnumber=12 lab=WBL3}
C {devices/iopin.sym} -200 -540 0 0 {name=p13 sim_pinnumber=13 lab=WBLB0}
C {devices/iopin.sym} -200 -510 0 0 {name=p14 sim_pinnumber=14 lab=WBLB1}
C {devices/iopin.sym} -200 -480 0 0 {name=p15 sim_pinnumber=15 lab=WBLB2}
C {devices/iopin.sym} -200 -450 0 0 {name=p16 sim_pinnumber=16 lab=WBLB3}
C {devices/iopin.sym} -200 -420 0 0 {name=p17 sim_pinnumber=17 lab=RBL0}
C {devices/iopin.sym} -200 -390 0 0 {name=p18 sim_pinnumber=18 lab=RBL1}
C {devices/iopin.sym} -200 -360 0 0 {name=p19 sim_pinnumber=19 lab=RBL2}
C {devices/iopin.sym} -200 -330 0 0 {name=p20 sim_pinnumber=20 lab=RBL3}
C {devices/iopin.sym} -200 -300 0 0 {name=p21 sim_pinnumber=21 lab=VDD}
C {devices/iopin.sym} -200 -270 0 0 {name=p22 sim_pinnumber=22 lab=VSS}
