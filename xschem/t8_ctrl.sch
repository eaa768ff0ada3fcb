v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by scripts/gen_ctrl.py: edit the script, not this file.} -600 -700 0 0 0.25 0.25 {}
C {ipin.sym} -600 0 0 0 {name=p1 lab=CLK}
C {ipin.sym} -600 40 0 0 {name=p2 lab=READY}
C {ipin.sym} -600 80 0 0 {name=p3 lab=CE}
C {ipin.sym} -600 120 0 0 {name=p4 lab=WE}
C {ipin.sym} -600 160 0 0 {name=p5 lab=A0}
C {ipin.sym} -600 200 0 0 {name=p6 lab=A1}
C {ipin.sym} -600 240 0 0 {name=p7 lab=A2}
C {ipin.sym} -600 280 0 0 {name=p8 lab=A3}
C {ipin.sym} -600 320 0 0 {name=p9 lab=D0}
C {ipin.sym} -600 360 0 0 {name=p10 lab=D1}
C {ipin.sym} -600 400 0 0 {name=p11 lab=D2}
C {ipin.sym} -600 440 0 0 {name=p12 lab=D3}
C {ipin.sym} -600 480 0 0 {name=p13 lab=D4}
C {ipin.sym} -600 520 0 0 {name=p14 lab=D5}
C {ipin.sym} -600 560 0 0 {name=p15 lab=D6}
C {ipin.sym} -600 600 0 0 {name=p16 lab=D7}
C {ipin.sym} -600 640 0 0 {name=p17 lab=D8}
C {ipin.sym} -600 680 0 0 {name=p18 lab=D9}
C {ipin.sym} -600 720 0 0 {name=p19 lab=D10}
C {ipin.sym} -600 760 0 0 {name=p20 lab=D11}
C {ipin.sym} -600 800 0 0 {name=p21 lab=D12}
C {ipin.sym} -600 840 0 0 {name=p22 lab=D13}
C {ipin.sym} -600 880 0 0 {name=p23 lab=D14}
C {ipin.sym} -600 920 0 0 {name=p24 lab=D15}
C {ipin.sym} -600 960 0 0 {name=p25 lab=CAL_SEL}
C {ipin.sym} -600 1000 0 0 {name=p26 lab=CAL_WE}
C {ipin.sym} -600 1040 0 0 {name=p27 lab=CAL_RE}
C {ipin.sym} -600 1080 0 0 {name=p28 lab=CAL_PAT}
C {ipin.sym} -600 1120 0 0 {name=p29 lab=CODE_IN0}
C {ipin.sym} -600 1160 0 0 {name=p30 lab=CODE_IN1}
C {ipin.sym} -600 1200 0 0 {name=p31 lab=CODE_IN2}
C {ipin.sym} -600 1240 0 0 {name=p32 lab=CODE_IN3}
C {opin.sym} 3000 0 0 0 {name=p33 lab=AQ0}
C {opin.sym} 3000 40 0 0 {name=p34 lab=AQ1}
C {opin.sym} 3000 80 0 0 {name=p35 lab=AQ2}
C {opin.sym} 3000 120 0 0 {name=p36 lab=AQ3}
C {opin.sym} 3000 160 0 0 {name=p37 lab=SEL_R}
C {opin.sym} 3000 200 0 0 {name=p38 lab=RDEN}
C {opin.sym} 3000 240 0 0 {name=p39 lab=WREN}
C {opin.sym} 3000 280 0 0 {name=p40 lab=PCH_N}
C {opin.sym} 3000 320 0 0 {name=p41 lab=PCH_WN}
C {opin.sym} 3000 360 0 0 {name=p42 lab=SEN}
C {opin.sym} 3000 400 0 0 {name=p43 lab=WDATA0}
C {opin.sym} 3000 440 0 0 {name=p44 lab=WDATA1}
C {opin.sym} 3000 480 0 0 {name=p45 lab=WDATA2}
C {opin.sym} 3000 520 0 0 {name=p46 lab=WDATA3}
C {opin.sym} 3000 560 0 0 {name=p47 lab=WDATA4}
C {opin.sym} 3000 600 0 0 {name=p48 lab=WDATA5}
C {opin.sym} 3000 640 0 0 {name=p49 lab=WDATA6}
C {opin.sym} 3000 680 0 0 {name=p50 lab=WDATA7}
C {opin.sym} 3000 720 0 0 {name=p51 lab=WDATA8}
C {opin.sym} 3000 760 0 0 {name=p52 lab=WDATA9}
C {opin.sym} 3000 800 0 0 {name=p53 lab=WDATA10}
C {opin.sym} 3000 840 0 0 {name=p54 lab=WDATA11}
C {opin.sym} 3000 880 0 0 {name=p55 lab=WDATA12}
C {opin.sym} 3000 920 0 0 {name=p56 lab=WDATA13}
C {opin.sym} 3000 960 0 0 {name=p57 lab=WDATA14}
C {opin.sym} 3000 1000 0 0 {name=p58 lab=WDATA15}
C {opin.sym} 3000 1040 0 0 {name=p59 lab=CODE0}
C {opin.sym} 3000 1080 0 0 {name=p60 lab=CODE1}
C {opin.sym} 3000 1120 0 0 {name=p61 lab=CODE2}
C {opin.sym} 3000 1160 0 0 {name=p62 lab=CODE3}
C {iopin.sym} -600 -200 0 0 {name=p63 lab=VDD}
C {iopin.sym} -600 -240 0 0 {name=p64 lab=VSS}
C {sky130_stdcells/clkbuf_4.sym} 0 -400 0 0 {name=xclk VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -40 -400 0 0 {name=l65 lab=CLK}
C {lab_pin.sym} 40 -400 0 0 {name=l66 lab=CLKB}
T {clkbuf_4: 8 flop clock pins, latch and phase gates} -60 -330 0 0 0.25 0.25 {}
C {sky130_stdcells/and2_1.sym} 300 -600 0 0 {name=xwrite_m VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 240 -620 0 0 {name=l67 lab=WE_M}
C {lab_pin.sym} 240 -580 0 0 {name=l68 lab=CE_M}
C {lab_pin.sym} 360 -600 0 0 {name=l69 lab=WRITE_M}
C {sky130_stdcells/dlclkp_2.sym} 0 -800 0 0 {name=xclk_data VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -90 -810 0 0 {name=l70 lab=CLK}
C {lab_pin.sym} -90 -790 0 0 {name=l71 lab=WRITE_M}
C {lab_pin.sym} 90 -810 0 0 {name=l72 lab=CLKD}
T {dlclkp_2: the 16 data flops, in write cycles only} -60 -730 0 0 0.25 0.25 {}
C {sky130_stdcells/dlclkp_1.sym} 0 -1000 0 0 {name=xclk_code VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -90 -1010 0 0 {name=l73 lab=CLK}
C {lab_pin.sym} -90 -990 0 0 {name=l74 lab=CAL_SEL}
C {lab_pin.sym} 90 -1010 0 0 {name=l75 lab=CLKC}
T {dlclkp_1: the 4 code flops, while the calibration runs} -60 -930 0 0 0.25 0.25 {}
C {sky130_stdcells/buf_4.sym} 0 -200 0 0 {name=xready VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -40 -200 0 0 {name=l76 lab=READY}
C {lab_pin.sym} 40 -200 0 0 {name=l77 lab=SEL_CORE}
T {buf_4: 23 mux selects} -60 -130 0 0 0.25 0.25 {}
C {sky130_stdcells/or2_1.sym} 300 -200 0 0 {name=xcalce VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 240 -220 0 0 {name=l78 lab=CAL_WE}
C {lab_pin.sym} 240 -180 0 0 {name=l79 lab=CAL_RE}
C {lab_pin.sym} 360 -200 0 0 {name=l80 lab=CAL_CE}
C {sky130_stdcells/inv_1.sym} 300 -400 0 0 {name=xpatn VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 260 -400 0 0 {name=l81 lab=CAL_PAT}
C {lab_pin.sym} 340 -400 0 0 {name=l82 lab=CAL_PAT_N}
C {sky130_stdcells/mux2_1.sym} 600 0 0 0 {name=xmux_ce_m VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 560 -20 0 0 {name=l83 lab=CAL_CE}
C {lab_pin.sym} 560 20 0 0 {name=l84 lab=CE}
C {lab_pin.sym} 560 60 0 0 {name=l85 lab=SEL_CORE}
C {lab_pin.sym} 640 0 0 0 {name=l86 lab=CE_M}
C {sky130_stdcells/dfxtp_1.sym} 1000 0 0 0 {name=xff_ce_q VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 910 -10 0 0 {name=l87 lab=CLKB}
C {lab_pin.sym} 910 10 0 0 {name=l88 lab=CE_M}
C {lab_pin.sym} 1090 -10 0 0 {name=l89 lab=CE_Q}
C {sky130_stdcells/mux2_1.sym} 600 200 0 0 {name=xmux_we_m VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 560 180 0 0 {name=l90 lab=CAL_WE}
C {lab_pin.sym} 560 220 0 0 {name=l91 lab=WE}
C {lab_pin.sym} 560 260 0 0 {name=l92 lab=SEL_CORE}
C {lab_pin.sym} 640 200 0 0 {name=l93 lab=WE_M}
C {sky130_stdcells/dfxtp_1.sym} 1000 200 0 0 {name=xff_we_q VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 910 190 0 0 {name=l94 lab=CLKB}
C {lab_pin.sym} 910 210 0 0 {name=l95 lab=WE_M}
C {lab_pin.sym} 1090 190 0 0 {name=l96 lab=WE_Q}
C {sky130_stdcells/mux2_1.sym} 600 400 0 0 {name=xmux_sel_m VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 560 380 0 0 {name=l97 lab=CAL_SEL}
C {lab_pin.sym} 560 420 0 0 {name=l98 lab=VSS}
C {lab_pin.sym} 560 460 0 0 {name=l99 lab=SEL_CORE}
C {lab_pin.sym} 640 400 0 0 {name=l100 lab=SEL_M}
C {sky130_stdcells/dfxtp_1.sym} 1000 400 0 0 {name=xff_sel_r VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 910 390 0 0 {name=l101 lab=CLKB}
C {lab_pin.sym} 910 410 0 0 {name=l102 lab=SEL_M}
C {lab_pin.sym} 1090 390 0 0 {name=l103 lab=SEL_R}
C {sky130_stdcells/mux2_1.sym} 600 600 0 0 {name=xmux_a_m0 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 560 580 0 0 {name=l104 lab=VSS}
C {lab_pin.sym} 560 620 0 0 {name=l105 lab=A0}
C {lab_pin.sym} 560 660 0 0 {name=l106 lab=SEL_CORE}
C {lab_pin.sym} 640 600 0 0 {name=l107 lab=A_M0}
C {sky130_stdcells/dfxtp_1.sym} 1000 600 0 0 {name=xff_aq0 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 910 590 0 0 {name=l108 lab=CLKB}
C {lab_pin.sym} 910 610 0 0 {name=l109 lab=A_M0}
C {lab_pin.sym} 1090 590 0 0 {name=l110 lab=AQ0}
C {sky130_stdcells/mux2_1.sym} 600 800 0 0 {name=xmux_a_m1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 560 780 0 0 {name=l111 lab=VSS}
C {lab_pin.sym} 560 820 0 0 {name=l112 lab=A1}
C {lab_pin.sym} 560 860 0 0 {name=l113 lab=SEL_CORE}
C {lab_pin.sym} 640 800 0 0 {name=l114 lab=A_M1}
C {sky130_stdcells/dfxtp_1.sym} 1000 800 0 0 {name=xff_aq1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 910 790 0 0 {name=l115 lab=CLKB}
C {lab_pin.sym} 910 810 0 0 {name=l116 lab=A_M1}
C {lab_pin.sym} 1090 790 0 0 {name=l117 lab=AQ1}
C {sky130_stdcells/mux2_1.sym} 600 1000 0 0 {name=xmux_a_m2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 560 980 0 0 {name=l118 lab=VSS}
C {lab_pin.sym} 560 1020 0 0 {name=l119 lab=A2}
C {lab_pin.sym} 560 1060 0 0 {name=l120 lab=SEL_CORE}
C {lab_pin.sym} 640 1000 0 0 {name=l121 lab=A_M2}
C {sky130_stdcells/dfxtp_1.sym} 1000 1000 0 0 {name=xff_aq2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 910 990 0 0 {name=l122 lab=CLKB}
C {lab_pin.sym} 910 1010 0 0 {name=l123 lab=A_M2}
C {lab_pin.sym} 1090 990 0 0 {name=l124 lab=AQ2}
C {sky130_stdcells/mux2_1.sym} 600 1200 0 0 {name=xmux_a_m3 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 560 1180 0 0 {name=l125 lab=VSS}
C {lab_pin.sym} 560 1220 0 0 {name=l126 lab=A3}
C {lab_pin.sym} 560 1260 0 0 {name=l127 lab=SEL_CORE}
C {lab_pin.sym} 640 1200 0 0 {name=l128 lab=A_M3}
C {sky130_stdcells/dfxtp_1.sym} 1000 1200 0 0 {name=xff_aq3 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 910 1190 0 0 {name=l129 lab=CLKB}
C {lab_pin.sym} 910 1210 0 0 {name=l130 lab=A_M3}
C {lab_pin.sym} 1090 1190 0 0 {name=l131 lab=AQ3}
C {sky130_stdcells/mux2_1.sym} 600 1400 0 0 {name=xmux_d_m0 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 560 1380 0 0 {name=l132 lab=CAL_PAT_N}
C {lab_pin.sym} 560 1420 0 0 {name=l133 lab=D0}
C {lab_pin.sym} 560 1460 0 0 {name=l134 lab=SEL_CORE}
C {lab_pin.sym} 640 1400 0 0 {name=l135 lab=D_M0}
C {sky130_stdcells/dfxtp_1.sym} 1000 1400 0 0 {name=xff_wdata0 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 910 1390 0 0 {name=l136 lab=CLKD}
C {lab_pin.sym} 910 1410 0 0 {name=l137 lab=D_M0}
C {lab_pin.sym} 1090 1390 0 0 {name=l138 lab=WDATA0}
C {sky130_stdcells/mux2_1.sym} 600 1600 0 0 {name=xmux_d_m1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 560 1580 0 0 {name=l139 lab=CAL_PAT}
C {lab_pin.sym} 560 1620 0 0 {name=l140 lab=D1}
C {lab_pin.sym} 560 1660 0 0 {name=l141 lab=SEL_CORE}
C {lab_pin.sym} 640 1600 0 0 {name=l142 lab=D_M1}
C {sky130_stdcells/dfxtp_1.sym} 1000 1600 0 0 {name=xff_wdata1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 910 1590 0 0 {name=l143 lab=CLKD}
C {lab_pin.sym} 910 1610 0 0 {name=l144 lab=D_M1}
C {lab_pin.sym} 1090 1590 0 0 {name=l145 lab=WDATA1}
C {sky130_stdcells/mux2_1.sym} 600 1800 0 0 {name=xmux_d_m2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 560 1780 0 0 {name=l146 lab=CAL_PAT_N}
C {lab_pin.sym} 560 1820 0 0 {name=l147 lab=D2}
C {lab_pin.sym} 560 1860 0 0 {name=l148 lab=SEL_CORE}
C {lab_pin.sym} 640 1800 0 0 {name=l149 lab=D_M2}
C {sky130_stdcells/dfxtp_1.sym} 1000 1800 0 0 {name=xff_wdata2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 910 1790 0 0 {name=l150 lab=CLKD}
C {lab_pin.sym} 910 1810 0 0 {name=l151 lab=D_M2}
C {lab_pin.sym} 1090 1790 0 0 {name=l152 lab=WDATA2}
C {sky130_stdcells/mux2_1.sym} 600 2000 0 0 {name=xmux_d_m3 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 560 1980 0 0 {name=l153 lab=CAL_PAT}
C {lab_pin.sym} 560 2020 0 0 {name=l154 lab=D3}
C {lab_pin.sym} 560 2060 0 0 {name=l155 lab=SEL_CORE}
C {lab_pin.sym} 640 2000 0 0 {name=l156 lab=D_M3}
C {sky130_stdcells/dfxtp_1.sym} 1000 2000 0 0 {name=xff_wdata3 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 910 1990 0 0 {name=l157 lab=CLKD}
C {lab_pin.sym} 910 2010 0 0 {name=l158 lab=D_M3}
C {lab_pin.sym} 1090 1990 0 0 {name=l159 lab=WDATA3}
C {sky130_stdcells/mux2_1.sym} 600 2200 0 0 {name=xmux_d_m4 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 560 2180 0 0 {name=l160 lab=CAL_PAT_N}
C {lab_pin.sym} 560 2220 0 0 {name=l161 lab=D4}
C {lab_pin.sym} 560 2260 0 0 {name=l162 lab=SEL_CORE}
C {lab_pin.sym} 640 2200 0 0 {name=l163 lab=D_M4}
C {sky130_stdcells/dfxtp_1.sym} 1000 2200 0 0 {name=xff_wdata4 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 910 2190 0 0 {name=l164 lab=CLKD}
C {lab_pin.sym} 910 2210 0 0 {name=l165 lab=D_M4}
C {lab_pin.sym} 1090 2190 0 0 {name=l166 lab=WDATA4}
C {sky130_stdcells/mux2_1.sym} 600 2400 0 0 {name=xmux_d_m5 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 560 2380 0 0 {name=l167 lab=CAL_PAT}
C {lab_pin.sym} 560 2420 0 0 {name=l168 lab=D5}
C {lab_pin.sym} 560 2460 0 0 {name=l169 lab=SEL_CORE}
C {lab_pin.sym} 640 2400 0 0 {name=l170 lab=D_M5}
C {sky130_stdcells/dfxtp_1.sym} 1000 2400 0 0 {name=xff_wdata5 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 910 2390 0 0 {name=l171 lab=CLKD}
C {lab_pin.sym} 910 2410 0 0 {name=l172 lab=D_M5}
C {lab_pin.sym} 1090 2390 0 0 {name=l173 lab=WDATA5}
C {sky130_stdcells/mux2_1.sym} 600 2600 0 0 {name=xmux_d_m6 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 560 2580 0 0 {name=l174 lab=CAL_PAT_N}
C {lab_pin.sym} 560 2620 0 0 {name=l175 lab=D6}
C {lab_pin.sym} 560 2660 0 0 {name=l176 lab=SEL_CORE}
C {lab_pin.sym} 640 2600 0 0 {name=l177 lab=D_M6}
C {sky130_stdcells/dfxtp_1.sym} 1000 2600 0 0 {name=xff_wdata6 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 910 2590 0 0 {name=l178 lab=CLKD}
C {lab_pin.sym} 910 2610 0 0 {name=l179 lab=D_M6}
C {lab_pin.sym} 1090 2590 0 0 {name=l180 lab=WDATA6}
C {sky130_stdcells/mux2_1.sym} 600 2800 0 0 {name=xmux_d_m7 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 560 2780 0 0 {name=l181 lab=CAL_PAT}
C {lab_pin.sym} 560 2820 0 0 {name=l182 lab=D7}
C {lab_pin.sym} 560 2860 0 0 {name=l183 lab=SEL_CORE}
C {lab_pin.sym} 640 2800 0 0 {name=l184 lab=D_M7}
C {sky130_stdcells/dfxtp_1.sym} 1000 2800 0 0 {name=xff_wdata7 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 910 2790 0 0 {name=l185 lab=CLKD}
C {lab_pin.sym} 910 2810 0 0 {name=l186 lab=D_M7}
C {lab_pin.sym} 1090 2790 0 0 {name=l187 lab=WDATA7}
C {sky130_stdcells/mux2_1.sym} 600 3000 0 0 {name=xmux_d_m8 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 560 2980 0 0 {name=l188 lab=CAL_PAT_N}
C {lab_pin.sym} 560 3020 0 0 {name=l189 lab=D8}
C {lab_pin.sym} 560 3060 0 0 {name=l190 lab=SEL_CORE}
C {lab_pin.sym} 640 3000 0 0 {name=l191 lab=D_M8}
C {sky130_stdcells/dfxtp_1.sym} 1000 3000 0 0 {name=xff_wdata8 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 910 2990 0 0 {name=l192 lab=CLKD}
C {lab_pin.sym} 910 3010 0 0 {name=l193 lab=D_M8}
C {lab_pin.sym} 1090 2990 0 0 {name=l194 lab=WDATA8}
C {sky130_stdcells/mux2_1.sym} 600 3200 0 0 {name=xmux_d_m9 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 560 3180 0 0 {name=l195 lab=CAL_PAT}
C {lab_pin.sym} 560 3220 0 0 {name=l196 lab=D9}
C {lab_pin.sym} 560 3260 0 0 {name=l197 lab=SEL_CORE}
C {lab_pin.sym} 640 3200 0 0 {name=l198 lab=D_M9}
C {sky130_stdcells/dfxtp_1.sym} 1000 3200 0 0 {name=xff_wdata9 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 910 3190 0 0 {name=l199 lab=CLKD}
C {lab_pin.sym} 910 3210 0 0 {name=l200 lab=D_M9}
C {lab_pin.sym} 1090 3190 0 0 {name=l201 lab=WDATA9}
C {sky130_stdcells/mux2_1.sym} 600 3400 0 0 {name=xmux_d_m10 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 560 3380 0 0 {name=l202 lab=CAL_PAT_N}
C {lab_pin.sym} 560 3420 0 0 {name=l203 lab=D10}
C {lab_pin.sym} 560 3460 0 0 {name=l204 lab=SEL_CORE}
C {lab_pin.sym} 640 3400 0 0 {name=l205 lab=D_M10}
C {sky130_stdcells/dfxtp_1.sym} 1000 3400 0 0 {name=xff_wdata10 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 910 3390 0 0 {name=l206 lab=CLKD}
C {lab_pin.sym} 910 3410 0 0 {name=l207 lab=D_M10}
C {lab_pin.sym} 1090 3390 0 0 {name=l208 lab=WDATA10}
C {sky130_stdcells/mux2_1.sym} 600 3600 0 0 {name=xmux_d_m11 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 560 3580 0 0 {name=l209 lab=CAL_PAT}
C {lab_pin.sym} 560 3620 0 0 {name=l210 lab=D11}
C {lab_pin.sym} 560 3660 0 0 {name=l211 lab=SEL_CORE}
C {lab_pin.sym} 640 3600 0 0 {name=l212 lab=D_M11}
C {sky130_stdcells/dfxtp_1.sym} 1000 3600 0 0 {name=xff_wdata11 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 910 3590 0 0 {name=l213 lab=CLKD}
C {lab_pin.sym} 910 3610 0 0 {name=l214 lab=D_M11}
C {lab_pin.sym} 1090 3590 0 0 {name=l215 lab=WDATA11}
C {sky130_stdcells/mux2_1.sym} 600 3800 0 0 {name=xmux_d_m12 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 560 3780 0 0 {name=l216 lab=CAL_PAT_N}
C {lab_pin.sym} 560 3820 0 0 {name=l217 lab=D12}
C {lab_pin.sym} 560 3860 0 0 {name=l218 lab=SEL_CORE}
C {lab_pin.sym} 640 3800 0 0 {name=l219 lab=D_M12}
C {sky130_stdcells/dfxtp_1.sym} 1000 3800 0 0 {name=xff_wdata12 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 910 3790 0 0 {name=l220 lab=CLKD}
C {lab_pin.sym} 910 3810 0 0 {name=l221 lab=D_M12}
C {lab_pin.sym} 1090 3790 0 0 {name=l222 lab=WDATA12}
C {sky130_stdcells/mux2_1.sym} 600 4000 0 0 {name=xmux_d_m13 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 560 3980 0 0 {name=l223 lab=CAL_PAT}
C {lab_pin.sym} 560 4020 0 0 {name=l224 lab=D13}
C {lab_pin.sym} 560 4060 0 0 {name=l225 lab=SEL_CORE}
C {lab_pin.sym} 640 4000 0 0 {name=l226 lab=D_M13}
C {sky130_stdcells/dfxtp_1.sym} 1000 4000 0 0 {name=xff_wdata13 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 910 3990 0 0 {name=l227 lab=CLKD}
C {lab_pin.sym} 910 4010 0 0 {name=l228 lab=D_M13}
C {lab_pin.sym} 1090 3990 0 0 {name=l229 lab=WDATA13}
C {sky130_stdcells/mux2_1.sym} 600 4200 0 0 {name=xmux_d_m14 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 560 4180 0 0 {name=l230 lab=CAL_PAT_N}
C {lab_pin.sym} 560 4220 0 0 {name=l231 lab=D14}
C {lab_pin.sym} 560 4260 0 0 {name=l232 lab=SEL_CORE}
C {lab_pin.sym} 640 4200 0 0 {name=l233 lab=D_M14}
C {sky130_stdcells/dfxtp_1.sym} 1000 4200 0 0 {name=xff_wdata14 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 910 4190 0 0 {name=l234 lab=CLKD}
C {lab_pin.sym} 910 4210 0 0 {name=l235 lab=D_M14}
C {lab_pin.sym} 1090 4190 0 0 {name=l236 lab=WDATA14}
C {sky130_stdcells/mux2_1.sym} 600 4400 0 0 {name=xmux_d_m15 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 560 4380 0 0 {name=l237 lab=CAL_PAT}
C {lab_pin.sym} 560 4420 0 0 {name=l238 lab=D15}
C {lab_pin.sym} 560 4460 0 0 {name=l239 lab=SEL_CORE}
C {lab_pin.sym} 640 4400 0 0 {name=l240 lab=D_M15}
C {sky130_stdcells/dfxtp_1.sym} 1000 4400 0 0 {name=xff_wdata15 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 910 4390 0 0 {name=l241 lab=CLKD}
C {lab_pin.sym} 910 4410 0 0 {name=l242 lab=D_M15}
C {lab_pin.sym} 1090 4390 0 0 {name=l243 lab=WDATA15}
C {sky130_stdcells/dfxtp_1.sym} 1000 4600 0 0 {name=xff_code0 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 910 4590 0 0 {name=l244 lab=CLKC}
C {lab_pin.sym} 910 4610 0 0 {name=l245 lab=CODE_IN0}
C {lab_pin.sym} 1090 4590 0 0 {name=l246 lab=CODE0}
C {sky130_stdcells/dfxtp_1.sym} 1000 4800 0 0 {name=xff_code1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 910 4790 0 0 {name=l247 lab=CLKC}
C {lab_pin.sym} 910 4810 0 0 {name=l248 lab=CODE_IN1}
C {lab_pin.sym} 1090 4790 0 0 {name=l249 lab=CODE1}
C {sky130_stdcells/dfxtp_1.sym} 1000 5000 0 0 {name=xff_code2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 910 4990 0 0 {name=l250 lab=CLKC}
C {lab_pin.sym} 910 5010 0 0 {name=l251 lab=CODE_IN2}
C {lab_pin.sym} 1090 4990 0 0 {name=l252 lab=CODE2}
C {sky130_stdcells/dfxtp_1.sym} 1000 5200 0 0 {name=xff_code3 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 910 5190 0 0 {name=l253 lab=CLKC}
C {lab_pin.sym} 910 5210 0 0 {name=l254 lab=CODE_IN3}
C {lab_pin.sym} 1090 5190 0 0 {name=l255 lab=CODE3}
C {sky130_stdcells/dfxtp_1.sym} 1800 0 0 0 {name=xff_toggle VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1710 -10 0 0 {name=l256 lab=CLKB}
C {lab_pin.sym} 1710 10 0 0 {name=l257 lab=TOGGLE_N}
C {lab_pin.sym} 1890 -10 0 0 {name=l258 lab=TOGGLE}
T {toggle flop: clock-to-Q of an address flop} 1740 70 0 0 0.25 0.25 {}
C {sky130_stdcells/inv_1.sym} 1800 200 0 0 {name=xtoggle_n VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1760 200 0 0 {name=l259 lab=TOGGLE}
C {lab_pin.sym} 1840 200 0 0 {name=l260 lab=TOGGLE_N}
C {sky130_stdcells/dlxtn_1.sym} 1800 400 0 0 {name=xlatch_old VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1710 390 0 0 {name=l261 lab=TOGGLE}
C {lab_pin.sym} 1710 410 0 0 {name=l262 lab=CLKB}
C {lab_pin.sym} 1890 390 0 0 {name=l263 lab=TOGGLE_OLD}
T {holds the old toggle value while CLK is high} 1740 470 0 0 0.25 0.25 {}
C {sky130_stdcells/xor2_1.sym} 2200 0 0 0 {name=xready_edge VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 2140 -20 0 0 {name=l264 lab=TOGGLE}
C {lab_pin.sym} 2140 20 0 0 {name=l265 lab=TOGGLE_OLD}
C {lab_pin.sym} 2260 0 0 0 {name=l266 lab=DECODED}
T {xor2_1: one gate, like a predecoder stage} 2140 70 0 0 0.25 0.25 {}
C {sky130_stdcells/and4b_4.sym} 2200 400 0 0 {name=xrden VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 2140 340 0 0 {name=l267 lab=WE_Q}
C {lab_pin.sym} 2140 380 0 0 {name=l268 lab=CE_Q}
C {lab_pin.sym} 2140 420 0 0 {name=l269 lab=DECODED}
C {lab_pin.sym} 2140 460 0 0 {name=l270 lab=CLKB}
C {lab_pin.sym} 2260 400 0 0 {name=l271 lab=RDEN}
T {and4b_4: 17 row gates and the delay line} 2140 470 0 0 0.25 0.25 {}
C {sky130_stdcells/and4_4.sym} 2200 800 0 0 {name=xwren VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 2140 740 0 0 {name=l272 lab=WE_Q}
C {lab_pin.sym} 2140 780 0 0 {name=l273 lab=CE_Q}
C {lab_pin.sym} 2140 820 0 0 {name=l274 lab=DECODED}
C {lab_pin.sym} 2140 860 0 0 {name=l275 lab=CLKB}
C {lab_pin.sym} 2260 800 0 0 {name=l276 lab=WREN}
T {and4_4: 17 row gates} 2140 870 0 0 0.25 0.25 {}
C {sky130_stdcells/and2b_1.sym} 300 -1200 0 0 {name=xread_m VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 240 -1220 0 0 {name=l277 lab=WE_M}
C {lab_pin.sym} 240 -1180 0 0 {name=l278 lab=CE_M}
C {lab_pin.sym} 360 -1200 0 0 {name=l279 lab=READ_M}
C {sky130_stdcells/dlclkp_1.sym} 0 -1400 0 0 {name=xclk_read VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -90 -1410 0 0 {name=l280 lab=CLK}
C {lab_pin.sym} -90 -1390 0 0 {name=l281 lab=READ_M}
C {lab_pin.sym} 90 -1410 0 0 {name=l282 lab=CLKR}
T {dlclkp_1: the read columns' precharge, in read cycles only} -60 -1330 0 0 0.25 0.25 {}
C {sky130_stdcells/and3b_1.sym} 2600 400 0 0 {name=xrdec VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 2540 360 0 0 {name=l283 lab=WE_Q}
C {lab_pin.sym} 2540 400 0 0 {name=l284 lab=CE_Q}
C {lab_pin.sym} 2540 440 0 0 {name=l285 lab=DECODED}
C {lab_pin.sym} 2660 400 0 0 {name=l286 lab=RDEC}
C {sky130_stdcells/and3_1.sym} 2600 600 0 0 {name=xwdec VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 2540 560 0 0 {name=l287 lab=WE_Q}
C {lab_pin.sym} 2540 600 0 0 {name=l288 lab=CE_Q}
C {lab_pin.sym} 2540 640 0 0 {name=l289 lab=DECODED}
C {lab_pin.sym} 2660 600 0 0 {name=l290 lab=WDEC}
C {sky130_stdcells/or2_1.sym} 3000 400 0 0 {name=xpch_r VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 2940 380 0 0 {name=l291 lab=CLKR}
C {lab_pin.sym} 2940 420 0 0 {name=l292 lab=RDEC}
C {lab_pin.sym} 3060 400 0 0 {name=l293 lab=PCH_RPRE}
C {sky130_stdcells/or2_1.sym} 3000 600 0 0 {name=xpch_w VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 2940 580 0 0 {name=l294 lab=CLKD}
C {lab_pin.sym} 2940 620 0 0 {name=l295 lab=WDEC}
C {lab_pin.sym} 3060 600 0 0 {name=l296 lab=PCH_WPRE}
C {sky130_stdcells/buf_4.sym} 3400 400 0 0 {name=xpch_r_drive VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 3360 400 0 0 {name=l297 lab=PCH_RPRE}
C {lab_pin.sym} 3440 400 0 0 {name=l298 lab=PCH_N}
T {buf_4: 16 read precharge gates and their strap} 3340 470 0 0 0.25 0.25 {}
C {sky130_stdcells/buf_4.sym} 3400 600 0 0 {name=xpch_w_drive VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 3360 600 0 0 {name=l299 lab=PCH_WPRE}
C {lab_pin.sym} 3440 600 0 0 {name=l300 lab=PCH_WN}
T {buf_4: 32 write precharge gates and their strap} 3340 670 0 0 0.25 0.25 {}
C {sky130_stdcells/dlygate4sd3_1.sym} 2600 1200 0 0 {name=xsen_delay0 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 2560 1200 0 0 {name=l301 lab=PCH_RPRE}
C {lab_pin.sym} 2640 1200 0 0 {name=l302 lab=PCH_RD0}
T {dlygate4sd3_1: about 0.6 ns each at ss} 2540 1270 0 0 0.25 0.25 {}
C {sky130_stdcells/dlygate4sd3_1.sym} 3000 1200 0 0 {name=xsen_delay1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 2960 1200 0 0 {name=l303 lab=PCH_RD0}
C {lab_pin.sym} 3040 1200 0 0 {name=l304 lab=PCH_RD1}
C {sky130_stdcells/dlygate4sd3_1.sym} 3400 1200 0 0 {name=xsen_delay2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 3360 1200 0 0 {name=l305 lab=PCH_RD1}
C {lab_pin.sym} 3440 1200 0 0 {name=l306 lab=PCH_RD2}
C {sky130_stdcells/or2_4.sym} 2600 1600 0 0 {name=xsen VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 2540 1580 0 0 {name=l307 lab=RDEN}
C {lab_pin.sym} 2540 1620 0 0 {name=l308 lab=PCH_RD2}
C {lab_pin.sym} 2660 1600 0 0 {name=l309 lab=SEN}
T {or2_4: 16 sense header gates} 2540 1670 0 0 0.25 0.25 {}
C {devices/capa.sym} 0 5600 0 0 {name=cw_a0 m=1 value=1f}
C {lab_pin.sym} 0 5570 0 0 {name=l310 lab=A0}
C {lab_pin.sym} 0 5630 0 0 {name=l311 lab=VSS}
C {devices/capa.sym} 120 5600 0 0 {name=cw_a1 m=1 value=1f}
C {lab_pin.sym} 120 5570 0 0 {name=l312 lab=A1}
C {lab_pin.sym} 120 5630 0 0 {name=l313 lab=VSS}
C {devices/capa.sym} 240 5600 0 0 {name=cw_a2 m=1 value=1f}
C {lab_pin.sym} 240 5570 0 0 {name=l314 lab=A2}
C {lab_pin.sym} 240 5630 0 0 {name=l315 lab=VSS}
C {devices/capa.sym} 360 5600 0 0 {name=cw_a3 m=1 value=1f}
C {lab_pin.sym} 360 5570 0 0 {name=l316 lab=A3}
C {lab_pin.sym} 360 5630 0 0 {name=l317 lab=VSS}
C {devices/capa.sym} 480 5600 0 0 {name=cw_aq0 m=1 value=1f}
C {lab_pin.sym} 480 5570 0 0 {name=l318 lab=AQ0}
C {lab_pin.sym} 480 5630 0 0 {name=l319 lab=VSS}
C {devices/capa.sym} 600 5600 0 0 {name=cw_aq1 m=1 value=1f}
C {lab_pin.sym} 600 5570 0 0 {name=l320 lab=AQ1}
C {lab_pin.sym} 600 5630 0 0 {name=l321 lab=VSS}
C {devices/capa.sym} 720 5600 0 0 {name=cw_aq2 m=1 value=1f}
C {lab_pin.sym} 720 5570 0 0 {name=l322 lab=AQ2}
C {lab_pin.sym} 720 5630 0 0 {name=l323 lab=VSS}
C {devices/capa.sym} 840 5600 0 0 {name=cw_aq3 m=1 value=1f}
C {lab_pin.sym} 840 5570 0 0 {name=l324 lab=AQ3}
C {lab_pin.sym} 840 5630 0 0 {name=l325 lab=VSS}
C {devices/capa.sym} 960 5600 0 0 {name=cw_a_m0 m=1 value=1f}
C {lab_pin.sym} 960 5570 0 0 {name=l326 lab=A_M0}
C {lab_pin.sym} 960 5630 0 0 {name=l327 lab=VSS}
C {devices/capa.sym} 1080 5600 0 0 {name=cw_a_m1 m=1 value=1f}
C {lab_pin.sym} 1080 5570 0 0 {name=l328 lab=A_M1}
C {lab_pin.sym} 1080 5630 0 0 {name=l329 lab=VSS}
C {devices/capa.sym} 0 5720 0 0 {name=cw_a_m2 m=1 value=1f}
C {lab_pin.sym} 0 5690 0 0 {name=l330 lab=A_M2}
C {lab_pin.sym} 0 5750 0 0 {name=l331 lab=VSS}
C {devices/capa.sym} 120 5720 0 0 {name=cw_a_m3 m=1 value=1f}
C {lab_pin.sym} 120 5690 0 0 {name=l332 lab=A_M3}
C {lab_pin.sym} 120 5750 0 0 {name=l333 lab=VSS}
C {devices/capa.sym} 240 5720 0 0 {name=cw_cal_ce m=1 value=1f}
C {lab_pin.sym} 240 5690 0 0 {name=l334 lab=CAL_CE}
C {lab_pin.sym} 240 5750 0 0 {name=l335 lab=VSS}
C {devices/capa.sym} 360 5720 0 0 {name=cw_cal_pat m=1 value=9f}
C {lab_pin.sym} 360 5690 0 0 {name=l336 lab=CAL_PAT}
C {lab_pin.sym} 360 5750 0 0 {name=l337 lab=VSS}
C {devices/capa.sym} 480 5720 0 0 {name=cw_cal_pat_n m=1 value=8f}
C {lab_pin.sym} 480 5690 0 0 {name=l338 lab=CAL_PAT_N}
C {lab_pin.sym} 480 5750 0 0 {name=l339 lab=VSS}
C {devices/capa.sym} 600 5720 0 0 {name=cw_cal_re m=1 value=1f}
C {lab_pin.sym} 600 5690 0 0 {name=l340 lab=CAL_RE}
C {lab_pin.sym} 600 5750 0 0 {name=l341 lab=VSS}
C {devices/capa.sym} 720 5720 0 0 {name=cw_cal_sel m=1 value=2f}
C {lab_pin.sym} 720 5690 0 0 {name=l342 lab=CAL_SEL}
C {lab_pin.sym} 720 5750 0 0 {name=l343 lab=VSS}
C {devices/capa.sym} 840 5720 0 0 {name=cw_cal_we m=1 value=2f}
C {lab_pin.sym} 840 5690 0 0 {name=l344 lab=CAL_WE}
C {lab_pin.sym} 840 5750 0 0 {name=l345 lab=VSS}
C {devices/capa.sym} 960 5720 0 0 {name=cw_ce m=1 value=1f}
C {lab_pin.sym} 960 5690 0 0 {name=l346 lab=CE}
C {lab_pin.sym} 960 5750 0 0 {name=l347 lab=VSS}
C {devices/capa.sym} 1080 5720 0 0 {name=cw_ce_m m=1 value=3f}
C {lab_pin.sym} 1080 5690 0 0 {name=l348 lab=CE_M}
C {lab_pin.sym} 1080 5750 0 0 {name=l349 lab=VSS}
C {devices/capa.sym} 0 5840 0 0 {name=cw_ce_q m=1 value=4f}
C {lab_pin.sym} 0 5810 0 0 {name=l350 lab=CE_Q}
C {lab_pin.sym} 0 5870 0 0 {name=l351 lab=VSS}
C {devices/capa.sym} 120 5840 0 0 {name=cw_clk m=1 value=4f}
C {lab_pin.sym} 120 5810 0 0 {name=l352 lab=CLK}
C {lab_pin.sym} 120 5870 0 0 {name=l353 lab=VSS}
C {devices/capa.sym} 240 5840 0 0 {name=cw_clkb m=1 value=11f}
C {lab_pin.sym} 240 5810 0 0 {name=l354 lab=CLKB}
C {lab_pin.sym} 240 5870 0 0 {name=l355 lab=VSS}
C {devices/capa.sym} 360 5840 0 0 {name=cw_clkc m=1 value=4f}
C {lab_pin.sym} 360 5810 0 0 {name=l356 lab=CLKC}
C {lab_pin.sym} 360 5870 0 0 {name=l357 lab=VSS}
C {devices/capa.sym} 480 5840 0 0 {name=cw_clkd m=1 value=17f}
C {lab_pin.sym} 480 5810 0 0 {name=l358 lab=CLKD}
C {lab_pin.sym} 480 5870 0 0 {name=l359 lab=VSS}
C {devices/capa.sym} 600 5840 0 0 {name=cw_clkr m=1 value=1f}
C {lab_pin.sym} 600 5810 0 0 {name=l360 lab=CLKR}
C {lab_pin.sym} 600 5870 0 0 {name=l361 lab=VSS}
C {devices/capa.sym} 720 5840 0 0 {name=cw_code0 m=1 value=1f}
C {lab_pin.sym} 720 5810 0 0 {name=l362 lab=CODE0}
C {lab_pin.sym} 720 5870 0 0 {name=l363 lab=VSS}
C {devices/capa.sym} 840 5840 0 0 {name=cw_code1 m=1 value=1f}
C {lab_pin.sym} 840 5810 0 0 {name=l364 lab=CODE1}
C {lab_pin.sym} 840 5870 0 0 {name=l365 lab=VSS}
C {devices/capa.sym} 960 5840 0 0 {name=cw_code2 m=1 value=1f}
C {lab_pin.sym} 960 5810 0 0 {name=l366 lab=CODE2}
C {lab_pin.sym} 960 5870 0 0 {name=l367 lab=VSS}
C {devices/capa.sym} 1080 5840 0 0 {name=cw_code3 m=1 value=1f}
C {lab_pin.sym} 1080 5810 0 0 {name=l368 lab=CODE3}
C {lab_pin.sym} 1080 5870 0 0 {name=l369 lab=VSS}
C {devices/capa.sym} 0 5960 0 0 {name=cw_code_in0 m=1 value=1f}
C {lab_pin.sym} 0 5930 0 0 {name=l370 lab=CODE_IN0}
C {lab_pin.sym} 0 5990 0 0 {name=l371 lab=VSS}
C {devices/capa.sym} 120 5960 0 0 {name=cw_code_in1 m=1 value=1f}
C {lab_pin.sym} 120 5930 0 0 {name=l372 lab=CODE_IN1}
C {lab_pin.sym} 120 5990 0 0 {name=l373 lab=VSS}
C {devices/capa.sym} 240 5960 0 0 {name=cw_code_in2 m=1 value=1f}
C {lab_pin.sym} 240 5930 0 0 {name=l374 lab=CODE_IN2}
C {lab_pin.sym} 240 5990 0 0 {name=l375 lab=VSS}
C {devices/capa.sym} 360 5960 0 0 {name=cw_code_in3 m=1 value=1f}
C {lab_pin.sym} 360 5930 0 0 {name=l376 lab=CODE_IN3}
C {lab_pin.sym} 360 5990 0 0 {name=l377 lab=VSS}
C {devices/capa.sym} 480 5960 0 0 {name=cw_d0 m=1 value=1f}
C {lab_pin.sym} 480 5930 0 0 {name=l378 lab=D0}
C {lab_pin.sym} 480 5990 0 0 {name=l379 lab=VSS}
C {devices/capa.sym} 600 5960 0 0 {name=cw_d1 m=1 value=1f}
C {lab_pin.sym} 600 5930 0 0 {name=l380 lab=D1}
C {lab_pin.sym} 600 5990 0 0 {name=l381 lab=VSS}
C {devices/capa.sym} 720 5960 0 0 {name=cw_d10 m=1 value=1f}
C {lab_pin.sym} 720 5930 0 0 {name=l382 lab=D10}
C {lab_pin.sym} 720 5990 0 0 {name=l383 lab=VSS}
C {devices/capa.sym} 840 5960 0 0 {name=cw_d11 m=1 value=1f}
C {lab_pin.sym} 840 5930 0 0 {name=l384 lab=D11}
C {lab_pin.sym} 840 5990 0 0 {name=l385 lab=VSS}
C {devices/capa.sym} 960 5960 0 0 {name=cw_d12 m=1 value=1f}
C {lab_pin.sym} 960 5930 0 0 {name=l386 lab=D12}
C {lab_pin.sym} 960 5990 0 0 {name=l387 lab=VSS}
C {devices/capa.sym} 1080 5960 0 0 {name=cw_d13 m=1 value=1f}
C {lab_pin.sym} 1080 5930 0 0 {name=l388 lab=D13}
C {lab_pin.sym} 1080 5990 0 0 {name=l389 lab=VSS}
C {devices/capa.sym} 0 6080 0 0 {name=cw_d14 m=1 value=1f}
C {lab_pin.sym} 0 6050 0 0 {name=l390 lab=D14}
C {lab_pin.sym} 0 6110 0 0 {name=l391 lab=VSS}
C {devices/capa.sym} 120 6080 0 0 {name=cw_d15 m=1 value=1f}
C {lab_pin.sym} 120 6050 0 0 {name=l392 lab=D15}
C {lab_pin.sym} 120 6110 0 0 {name=l393 lab=VSS}
C {devices/capa.sym} 240 6080 0 0 {name=cw_d2 m=1 value=1f}
C {lab_pin.sym} 240 6050 0 0 {name=l394 lab=D2}
C {lab_pin.sym} 240 6110 0 0 {name=l395 lab=VSS}
C {devices/capa.sym} 360 6080 0 0 {name=cw_d3 m=1 value=1f}
C {lab_pin.sym} 360 6050 0 0 {name=l396 lab=D3}
C {lab_pin.sym} 360 6110 0 0 {name=l397 lab=VSS}
C {devices/capa.sym} 480 6080 0 0 {name=cw_d4 m=1 value=1f}
C {lab_pin.sym} 480 6050 0 0 {name=l398 lab=D4}
C {lab_pin.sym} 480 6110 0 0 {name=l399 lab=VSS}
C {devices/capa.sym} 600 6080 0 0 {name=cw_d5 m=1 value=1f}
C {lab_pin.sym} 600 6050 0 0 {name=l400 lab=D5}
C {lab_pin.sym} 600 6110 0 0 {name=l401 lab=VSS}
C {devices/capa.sym} 720 6080 0 0 {name=cw_d6 m=1 value=1f}
C {lab_pin.sym} 720 6050 0 0 {name=l402 lab=D6}
C {lab_pin.sym} 720 6110 0 0 {name=l403 lab=VSS}
C {devices/capa.sym} 840 6080 0 0 {name=cw_d7 m=1 value=1f}
C {lab_pin.sym} 840 6050 0 0 {name=l404 lab=D7}
C {lab_pin.sym} 840 6110 0 0 {name=l405 lab=VSS}
C {devices/capa.sym} 960 6080 0 0 {name=cw_d8 m=1 value=1f}
C {lab_pin.sym} 960 6050 0 0 {name=l406 lab=D8}
C {lab_pin.sym} 960 6110 0 0 {name=l407 lab=VSS}
C {devices/capa.sym} 1080 6080 0 0 {name=cw_d9 m=1 value=1f}
C {lab_pin.sym} 1080 6050 0 0 {name=l408 lab=D9}
C {lab_pin.sym} 1080 6110 0 0 {name=l409 lab=VSS}
C {devices/capa.sym} 0 6200 0 0 {name=cw_decoded m=1 value=4f}
C {lab_pin.sym} 0 6170 0 0 {name=l410 lab=DECODED}
C {lab_pin.sym} 0 6230 0 0 {name=l411 lab=VSS}
C {devices/capa.sym} 120 6200 0 0 {name=cw_d_m0 m=1 value=1f}
C {lab_pin.sym} 120 6170 0 0 {name=l412 lab=D_M0}
C {lab_pin.sym} 120 6230 0 0 {name=l413 lab=VSS}
C {devices/capa.sym} 240 6200 0 0 {name=cw_d_m1 m=1 value=1f}
C {lab_pin.sym} 240 6170 0 0 {name=l414 lab=D_M1}
C {lab_pin.sym} 240 6230 0 0 {name=l415 lab=VSS}
C {devices/capa.sym} 360 6200 0 0 {name=cw_d_m10 m=1 value=1f}
C {lab_pin.sym} 360 6170 0 0 {name=l416 lab=D_M10}
C {lab_pin.sym} 360 6230 0 0 {name=l417 lab=VSS}
C {devices/capa.sym} 480 6200 0 0 {name=cw_d_m11 m=1 value=1f}
C {lab_pin.sym} 480 6170 0 0 {name=l418 lab=D_M11}
C {lab_pin.sym} 480 6230 0 0 {name=l419 lab=VSS}
C {devices/capa.sym} 600 6200 0 0 {name=cw_d_m12 m=1 value=1f}
C {lab_pin.sym} 600 6170 0 0 {name=l420 lab=D_M12}
C {lab_pin.sym} 600 6230 0 0 {name=l421 lab=VSS}
C {devices/capa.sym} 720 6200 0 0 {name=cw_d_m13 m=1 value=1f}
C {lab_pin.sym} 720 6170 0 0 {name=l422 lab=D_M13}
C {lab_pin.sym} 720 6230 0 0 {name=l423 lab=VSS}
C {devices/capa.sym} 840 6200 0 0 {name=cw_d_m14 m=1 value=1f}
C {lab_pin.sym} 840 6170 0 0 {name=l424 lab=D_M14}
C {lab_pin.sym} 840 6230 0 0 {name=l425 lab=VSS}
C {devices/capa.sym} 960 6200 0 0 {name=cw_d_m15 m=1 value=1f}
C {lab_pin.sym} 960 6170 0 0 {name=l426 lab=D_M15}
C {lab_pin.sym} 960 6230 0 0 {name=l427 lab=VSS}
C {devices/capa.sym} 1080 6200 0 0 {name=cw_d_m2 m=1 value=1f}
C {lab_pin.sym} 1080 6170 0 0 {name=l428 lab=D_M2}
C {lab_pin.sym} 1080 6230 0 0 {name=l429 lab=VSS}
C {devices/capa.sym} 0 6320 0 0 {name=cw_d_m3 m=1 value=1f}
C {lab_pin.sym} 0 6290 0 0 {name=l430 lab=D_M3}
C {lab_pin.sym} 0 6350 0 0 {name=l431 lab=VSS}
C {devices/capa.sym} 120 6320 0 0 {name=cw_d_m4 m=1 value=1f}
C {lab_pin.sym} 120 6290 0 0 {name=l432 lab=D_M4}
C {lab_pin.sym} 120 6350 0 0 {name=l433 lab=VSS}
C {devices/capa.sym} 240 6320 0 0 {name=cw_d_m5 m=1 value=1f}
C {lab_pin.sym} 240 6290 0 0 {name=l434 lab=D_M5}
C {lab_pin.sym} 240 6350 0 0 {name=l435 lab=VSS}
C {devices/capa.sym} 360 6320 0 0 {name=cw_d_m6 m=1 value=1f}
C {lab_pin.sym} 360 6290 0 0 {name=l436 lab=D_M6}
C {lab_pin.sym} 360 6350 0 0 {name=l437 lab=VSS}
C {devices/capa.sym} 480 6320 0 0 {name=cw_d_m7 m=1 value=1f}
C {lab_pin.sym} 480 6290 0 0 {name=l438 lab=D_M7}
C {lab_pin.sym} 480 6350 0 0 {name=l439 lab=VSS}
C {devices/capa.sym} 600 6320 0 0 {name=cw_d_m8 m=1 value=1f}
C {lab_pin.sym} 600 6290 0 0 {name=l440 lab=D_M8}
C {lab_pin.sym} 600 6350 0 0 {name=l441 lab=VSS}
C {devices/capa.sym} 720 6320 0 0 {name=cw_d_m9 m=1 value=1f}
C {lab_pin.sym} 720 6290 0 0 {name=l442 lab=D_M9}
C {lab_pin.sym} 720 6350 0 0 {name=l443 lab=VSS}
C {devices/capa.sym} 840 6320 0 0 {name=cw_pch_n m=1 value=1f}
C {lab_pin.sym} 840 6290 0 0 {name=l444 lab=PCH_N}
C {lab_pin.sym} 840 6350 0 0 {name=l445 lab=VSS}
C {devices/capa.sym} 960 6320 0 0 {name=cw_pch_rd0 m=1 value=1f}
C {lab_pin.sym} 960 6290 0 0 {name=l446 lab=PCH_RD0}
C {lab_pin.sym} 960 6350 0 0 {name=l447 lab=VSS}
C {devices/capa.sym} 1080 6320 0 0 {name=cw_pch_rd1 m=1 value=1f}
C {lab_pin.sym} 1080 6290 0 0 {name=l448 lab=PCH_RD1}
C {lab_pin.sym} 1080 6350 0 0 {name=l449 lab=VSS}
C {devices/capa.sym} 0 6440 0 0 {name=cw_pch_rd2 m=1 value=1f}
C {lab_pin.sym} 0 6410 0 0 {name=l450 lab=PCH_RD2}
C {lab_pin.sym} 0 6470 0 0 {name=l451 lab=VSS}
C {devices/capa.sym} 120 6440 0 0 {name=cw_pch_rpre m=1 value=2f}
C {lab_pin.sym} 120 6410 0 0 {name=l452 lab=PCH_RPRE}
C {lab_pin.sym} 120 6470 0 0 {name=l453 lab=VSS}
C {devices/capa.sym} 240 6440 0 0 {name=cw_pch_wn m=1 value=1f}
C {lab_pin.sym} 240 6410 0 0 {name=l454 lab=PCH_WN}
C {lab_pin.sym} 240 6470 0 0 {name=l455 lab=VSS}
C {devices/capa.sym} 360 6440 0 0 {name=cw_pch_wpre m=1 value=1f}
C {lab_pin.sym} 360 6410 0 0 {name=l456 lab=PCH_WPRE}
C {lab_pin.sym} 360 6470 0 0 {name=l457 lab=VSS}
C {devices/capa.sym} 480 6440 0 0 {name=cw_rdec m=1 value=1f}
C {lab_pin.sym} 480 6410 0 0 {name=l458 lab=RDEC}
C {lab_pin.sym} 480 6470 0 0 {name=l459 lab=VSS}
C {devices/capa.sym} 600 6440 0 0 {name=cw_rden m=1 value=2f}
C {lab_pin.sym} 600 6410 0 0 {name=l460 lab=RDEN}
C {lab_pin.sym} 600 6470 0 0 {name=l461 lab=VSS}
C {devices/capa.sym} 720 6440 0 0 {name=cw_ready m=1 value=1f}
C {lab_pin.sym} 720 6410 0 0 {name=l462 lab=READY}
C {lab_pin.sym} 720 6470 0 0 {name=l463 lab=VSS}
C {devices/capa.sym} 840 6440 0 0 {name=cw_read_m m=1 value=1f}
C {lab_pin.sym} 840 6410 0 0 {name=l464 lab=READ_M}
C {lab_pin.sym} 840 6470 0 0 {name=l465 lab=VSS}
C {devices/capa.sym} 960 6440 0 0 {name=cw_sel_core m=1 value=23f}
C {lab_pin.sym} 960 6410 0 0 {name=l466 lab=SEL_CORE}
C {lab_pin.sym} 960 6470 0 0 {name=l467 lab=VSS}
C {devices/capa.sym} 1080 6440 0 0 {name=cw_sel_m m=1 value=1f}
C {lab_pin.sym} 1080 6410 0 0 {name=l468 lab=SEL_M}
C {lab_pin.sym} 1080 6470 0 0 {name=l469 lab=VSS}
C {devices/capa.sym} 0 6560 0 0 {name=cw_sel_r m=1 value=1f}
C {lab_pin.sym} 0 6530 0 0 {name=l470 lab=SEL_R}
C {lab_pin.sym} 0 6590 0 0 {name=l471 lab=VSS}
C {devices/capa.sym} 120 6560 0 0 {name=cw_sen m=1 value=1f}
C {lab_pin.sym} 120 6530 0 0 {name=l472 lab=SEN}
C {lab_pin.sym} 120 6590 0 0 {name=l473 lab=VSS}
C {devices/capa.sym} 240 6560 0 0 {name=cw_toggle m=1 value=3f}
C {lab_pin.sym} 240 6530 0 0 {name=l474 lab=TOGGLE}
C {lab_pin.sym} 240 6590 0 0 {name=l475 lab=VSS}
C {devices/capa.sym} 360 6560 0 0 {name=cw_toggle_n m=1 value=1f}
C {lab_pin.sym} 360 6530 0 0 {name=l476 lab=TOGGLE_N}
C {lab_pin.sym} 360 6590 0 0 {name=l477 lab=VSS}
C {devices/capa.sym} 480 6560 0 0 {name=cw_toggle_old m=1 value=1f}
C {lab_pin.sym} 480 6530 0 0 {name=l478 lab=TOGGLE_OLD}
C {lab_pin.sym} 480 6590 0 0 {name=l479 lab=VSS}
C {devices/capa.sym} 600 6560 0 0 {name=cw_wdata0 m=1 value=1f}
C {lab_pin.sym} 600 6530 0 0 {name=l480 lab=WDATA0}
C {lab_pin.sym} 600 6590 0 0 {name=l481 lab=VSS}
C {devices/capa.sym} 720 6560 0 0 {name=cw_wdata1 m=1 value=1f}
C {lab_pin.sym} 720 6530 0 0 {name=l482 lab=WDATA1}
C {lab_pin.sym} 720 6590 0 0 {name=l483 lab=VSS}
C {devices/capa.sym} 840 6560 0 0 {name=cw_wdata10 m=1 value=1f}
C {lab_pin.sym} 840 6530 0 0 {name=l484 lab=WDATA10}
C {lab_pin.sym} 840 6590 0 0 {name=l485 lab=VSS}
C {devices/capa.sym} 960 6560 0 0 {name=cw_wdata11 m=1 value=1f}
C {lab_pin.sym} 960 6530 0 0 {name=l486 lab=WDATA11}
C {lab_pin.sym} 960 6590 0 0 {name=l487 lab=VSS}
C {devices/capa.sym} 1080 6560 0 0 {name=cw_wdata12 m=1 value=1f}
C {lab_pin.sym} 1080 6530 0 0 {name=l488 lab=WDATA12}
C {lab_pin.sym} 1080 6590 0 0 {name=l489 lab=VSS}
C {devices/capa.sym} 0 6680 0 0 {name=cw_wdata13 m=1 value=1f}
C {lab_pin.sym} 0 6650 0 0 {name=l490 lab=WDATA13}
C {lab_pin.sym} 0 6710 0 0 {name=l491 lab=VSS}
C {devices/capa.sym} 120 6680 0 0 {name=cw_wdata14 m=1 value=1f}
C {lab_pin.sym} 120 6650 0 0 {name=l492 lab=WDATA14}
C {lab_pin.sym} 120 6710 0 0 {name=l493 lab=VSS}
C {devices/capa.sym} 240 6680 0 0 {name=cw_wdata15 m=1 value=1f}
C {lab_pin.sym} 240 6650 0 0 {name=l494 lab=WDATA15}
C {lab_pin.sym} 240 6710 0 0 {name=l495 lab=VSS}
C {devices/capa.sym} 360 6680 0 0 {name=cw_wdata2 m=1 value=1f}
C {lab_pin.sym} 360 6650 0 0 {name=l496 lab=WDATA2}
C {lab_pin.sym} 360 6710 0 0 {name=l497 lab=VSS}
C {devices/capa.sym} 480 6680 0 0 {name=cw_wdata3 m=1 value=1f}
C {lab_pin.sym} 480 6650 0 0 {name=l498 lab=WDATA3}
C {lab_pin.sym} 480 6710 0 0 {name=l499 lab=VSS}
C {devices/capa.sym} 600 6680 0 0 {name=cw_wdata4 m=1 value=1f}
C {lab_pin.sym} 600 6650 0 0 {name=l500 lab=WDATA4}
C {lab_pin.sym} 600 6710 0 0 {name=l501 lab=VSS}
C {devices/capa.sym} 720 6680 0 0 {name=cw_wdata5 m=1 value=1f}
C {lab_pin.sym} 720 6650 0 0 {name=l502 lab=WDATA5}
C {lab_pin.sym} 720 6710 0 0 {name=l503 lab=VSS}
C {devices/capa.sym} 840 6680 0 0 {name=cw_wdata6 m=1 value=1f}
C {lab_pin.sym} 840 6650 0 0 {name=l504 lab=WDATA6}
C {lab_pin.sym} 840 6710 0 0 {name=l505 lab=VSS}
C {devices/capa.sym} 960 6680 0 0 {name=cw_wdata7 m=1 value=1f}
C {lab_pin.sym} 960 6650 0 0 {name=l506 lab=WDATA7}
C {lab_pin.sym} 960 6710 0 0 {name=l507 lab=VSS}
C {devices/capa.sym} 1080 6680 0 0 {name=cw_wdata8 m=1 value=1f}
C {lab_pin.sym} 1080 6650 0 0 {name=l508 lab=WDATA8}
C {lab_pin.sym} 1080 6710 0 0 {name=l509 lab=VSS}
C {devices/capa.sym} 0 6800 0 0 {name=cw_wdata9 m=1 value=1f}
C {lab_pin.sym} 0 6770 0 0 {name=l510 lab=WDATA9}
C {lab_pin.sym} 0 6830 0 0 {name=l511 lab=VSS}
C {devices/capa.sym} 120 6800 0 0 {name=cw_wdec m=1 value=1f}
C {lab_pin.sym} 120 6770 0 0 {name=l512 lab=WDEC}
C {lab_pin.sym} 120 6830 0 0 {name=l513 lab=VSS}
C {devices/capa.sym} 240 6800 0 0 {name=cw_we m=1 value=1f}
C {lab_pin.sym} 240 6770 0 0 {name=l514 lab=WE}
C {lab_pin.sym} 240 6830 0 0 {name=l515 lab=VSS}
C {devices/capa.sym} 360 6800 0 0 {name=cw_we_m m=1 value=3f}
C {lab_pin.sym} 360 6770 0 0 {name=l516 lab=WE_M}
C {lab_pin.sym} 360 6830 0 0 {name=l517 lab=VSS}
C {devices/capa.sym} 480 6800 0 0 {name=cw_we_q m=1 value=4f}
C {lab_pin.sym} 480 6770 0 0 {name=l518 lab=WE_Q}
C {lab_pin.sym} 480 6830 0 0 {name=l519 lab=VSS}
C {devices/capa.sym} 600 6800 0 0 {name=cw_wren m=1 value=1f}
C {lab_pin.sym} 600 6770 0 0 {name=l520 lab=WREN}
C {lab_pin.sym} 600 6830 0 0 {name=l521 lab=VSS}
C {devices/capa.sym} 720 6800 0 0 {name=cw_write_m m=1 value=1f}
C {lab_pin.sym} 720 6770 0 0 {name=l522 lab=WRITE_M}
C {lab_pin.sym} 720 6830 0 0 {name=l523 lab=VSS}
T {wire estimate: 1 fF a driven cell input, and one more for an output's run to the edge} 0 5520 0 0 0.25 0.25 {}
