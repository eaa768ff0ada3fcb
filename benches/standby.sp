* standby: supply current of each periphery block in standby

* one supply for each block, one for the bench's buffers
vbench vdd_bench 0 {vdd}
vrowdec vdd_rowdec 0 {vdd}
vsdelay vdd_sdelay 0 {vdd}
vcolrd vdd_colrd 0 {vdd}
vcolwr vdd_colwr 0 {vdd}
vctrl vdd_ctrl 0 {vdd}

* one read at 20 ns, then standby
* Even columns read a discharged bitline, so Q holds 0 on even columns and 1 on odd ones.
vclk clk_in 0 pwl(0 0 20n 0 20.1n {vdd} 30n {vdd} 30.1n 0)
vrden rden_in 0 pwl(0 0 20.9n 0 21.0n {vdd} 30.2n {vdd} 30.3n 0)
vpch pch_in 0 pwl(0 0 19.9n 0 20.0n {vdd} 30.6n {vdd} 30.7n 0)
vsen sen_in 0 pwl(0 0 20.9n 0 21.0n {vdd} 35.2n {vdd} 35.3n 0)
vrwl rwl_in 0 pwl(0 0 20.1n 0 20.2n {vdd} 30.2n {vdd} 30.3n 0)
vhigh high_in 0 {vdd}
vlow low_in 0 0

* drive every input through a kit buffer
xbclk clk_in 0 0 vdd_bench vdd_bench CLK sky130_fd_sc_hd__buf_4
xbrden rden_in 0 0 vdd_bench vdd_bench RDEN sky130_fd_sc_hd__buf_4
xbpch pch_in 0 0 vdd_bench vdd_bench PCH_N sky130_fd_sc_hd__buf_8
xbsen sen_in 0 0 vdd_bench vdd_bench SEN sky130_fd_sc_hd__buf_4
xbrwl rwl_in 0 0 vdd_bench vdd_bench RWL sky130_fd_sc_hd__buf_4
xbhigh high_in 0 0 vdd_bench vdd_bench HIGH sky130_fd_sc_hd__buf_4
xblow low_in 0 0 vdd_bench vdd_bench LOW sky130_fd_sc_hd__buf_4

* row decoder at address 5, wordline loads of 16 columns (estimate)
xrowdec HIGH LOW HIGH LOW LOW RDEN LOW RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 RWL16 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 WWL16 vdd_rowdec 0 t8_rowdec
crwl0 RWL0 0 35f
cwwl0 WWL0 0 43f
crwl1 RWL1 0 35f
cwwl1 WWL1 0 43f
crwl2 RWL2 0 35f
cwwl2 WWL2 0 43f
crwl3 RWL3 0 35f
cwwl3 WWL3 0 43f
crwl4 RWL4 0 35f
cwwl4 WWL4 0 43f
crwl5 RWL5 0 35f
cwwl5 WWL5 0 43f
crwl6 RWL6 0 35f
cwwl6 WWL6 0 43f
crwl7 RWL7 0 35f
cwwl7 WWL7 0 43f
crwl8 RWL8 0 35f
cwwl8 WWL8 0 43f
crwl9 RWL9 0 35f
cwwl9 WWL9 0 43f
crwl10 RWL10 0 35f
cwwl10 WWL10 0 43f
crwl11 RWL11 0 35f
cwwl11 WWL11 0 43f
crwl12 RWL12 0 35f
cwwl12 WWL12 0 43f
crwl13 RWL13 0 35f
cwwl13 WWL13 0 43f
crwl14 RWL14 0 35f
cwwl14 WWL14 0 43f
crwl15 RWL15 0 35f
cwwl15 WWL15 0 43f
crwl16 RWL16 0 35f
cwwl16 WWL16 0 43f

* delay line at code 6, loaded by the 16 columns
xsdelay RDEN LOW HIGH HIGH LOW SAE vdd_sdelay 0 t8_sdelay
csae SAE 0 8f

* 16 read columns, a read port stand-in on even columns
xcolrd0 rbl0 PCH_N SAE SEN q0 vdd_colrd 0 t8_colrd
crbl0 rbl0 0 9.4f
cq0 q0 0 12f
xport0 rbl0 RWL rs0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdata0 rs0 HIGH 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcolrd1 rbl1 PCH_N SAE SEN q1 vdd_colrd 0 t8_colrd
crbl1 rbl1 0 9.4f
cq1 q1 0 12f
xcolrd2 rbl2 PCH_N SAE SEN q2 vdd_colrd 0 t8_colrd
crbl2 rbl2 0 9.4f
cq2 q2 0 12f
xport2 rbl2 RWL rs2 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdata2 rs2 HIGH 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcolrd3 rbl3 PCH_N SAE SEN q3 vdd_colrd 0 t8_colrd
crbl3 rbl3 0 9.4f
cq3 q3 0 12f
xcolrd4 rbl4 PCH_N SAE SEN q4 vdd_colrd 0 t8_colrd
crbl4 rbl4 0 9.4f
cq4 q4 0 12f
xport4 rbl4 RWL rs4 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdata4 rs4 HIGH 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcolrd5 rbl5 PCH_N SAE SEN q5 vdd_colrd 0 t8_colrd
crbl5 rbl5 0 9.4f
cq5 q5 0 12f
xcolrd6 rbl6 PCH_N SAE SEN q6 vdd_colrd 0 t8_colrd
crbl6 rbl6 0 9.4f
cq6 q6 0 12f
xport6 rbl6 RWL rs6 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdata6 rs6 HIGH 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcolrd7 rbl7 PCH_N SAE SEN q7 vdd_colrd 0 t8_colrd
crbl7 rbl7 0 9.4f
cq7 q7 0 12f
xcolrd8 rbl8 PCH_N SAE SEN q8 vdd_colrd 0 t8_colrd
crbl8 rbl8 0 9.4f
cq8 q8 0 12f
xport8 rbl8 RWL rs8 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdata8 rs8 HIGH 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcolrd9 rbl9 PCH_N SAE SEN q9 vdd_colrd 0 t8_colrd
crbl9 rbl9 0 9.4f
cq9 q9 0 12f
xcolrd10 rbl10 PCH_N SAE SEN q10 vdd_colrd 0 t8_colrd
crbl10 rbl10 0 9.4f
cq10 q10 0 12f
xport10 rbl10 RWL rs10 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdata10 rs10 HIGH 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcolrd11 rbl11 PCH_N SAE SEN q11 vdd_colrd 0 t8_colrd
crbl11 rbl11 0 9.4f
cq11 q11 0 12f
xcolrd12 rbl12 PCH_N SAE SEN q12 vdd_colrd 0 t8_colrd
crbl12 rbl12 0 9.4f
cq12 q12 0 12f
xport12 rbl12 RWL rs12 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdata12 rs12 HIGH 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcolrd13 rbl13 PCH_N SAE SEN q13 vdd_colrd 0 t8_colrd
crbl13 rbl13 0 9.4f
cq13 q13 0 12f
xcolrd14 rbl14 PCH_N SAE SEN q14 vdd_colrd 0 t8_colrd
crbl14 rbl14 0 9.4f
cq14 q14 0 12f
xport14 rbl14 RWL rs14 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdata14 rs14 HIGH 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcolrd15 rbl15 PCH_N SAE SEN q15 vdd_colrd 0 t8_colrd
crbl15 rbl15 0 9.4f
cq15 q15 0 12f

* 16 write columns, data alternating
xcolwr0 wbl0 wblb0 LOW LOW PCH_N vdd_colwr 0 t8_colwr
cwbl0 wbl0 0 9.4f
cwblb0 wblb0 0 9.4f
xcolwr1 wbl1 wblb1 HIGH LOW PCH_N vdd_colwr 0 t8_colwr
cwbl1 wbl1 0 9.4f
cwblb1 wblb1 0 9.4f
xcolwr2 wbl2 wblb2 LOW LOW PCH_N vdd_colwr 0 t8_colwr
cwbl2 wbl2 0 9.4f
cwblb2 wblb2 0 9.4f
xcolwr3 wbl3 wblb3 HIGH LOW PCH_N vdd_colwr 0 t8_colwr
cwbl3 wbl3 0 9.4f
cwblb3 wblb3 0 9.4f
xcolwr4 wbl4 wblb4 LOW LOW PCH_N vdd_colwr 0 t8_colwr
cwbl4 wbl4 0 9.4f
cwblb4 wblb4 0 9.4f
xcolwr5 wbl5 wblb5 HIGH LOW PCH_N vdd_colwr 0 t8_colwr
cwbl5 wbl5 0 9.4f
cwblb5 wblb5 0 9.4f
xcolwr6 wbl6 wblb6 LOW LOW PCH_N vdd_colwr 0 t8_colwr
cwbl6 wbl6 0 9.4f
cwblb6 wblb6 0 9.4f
xcolwr7 wbl7 wblb7 HIGH LOW PCH_N vdd_colwr 0 t8_colwr
cwbl7 wbl7 0 9.4f
cwblb7 wblb7 0 9.4f
xcolwr8 wbl8 wblb8 LOW LOW PCH_N vdd_colwr 0 t8_colwr
cwbl8 wbl8 0 9.4f
cwblb8 wblb8 0 9.4f
xcolwr9 wbl9 wblb9 HIGH LOW PCH_N vdd_colwr 0 t8_colwr
cwbl9 wbl9 0 9.4f
cwblb9 wblb9 0 9.4f
xcolwr10 wbl10 wblb10 LOW LOW PCH_N vdd_colwr 0 t8_colwr
cwbl10 wbl10 0 9.4f
cwblb10 wblb10 0 9.4f
xcolwr11 wbl11 wblb11 HIGH LOW PCH_N vdd_colwr 0 t8_colwr
cwbl11 wbl11 0 9.4f
cwblb11 wblb11 0 9.4f
xcolwr12 wbl12 wblb12 LOW LOW PCH_N vdd_colwr 0 t8_colwr
cwbl12 wbl12 0 9.4f
cwblb12 wblb12 0 9.4f
xcolwr13 wbl13 wblb13 HIGH LOW PCH_N vdd_colwr 0 t8_colwr
cwbl13 wbl13 0 9.4f
cwblb13 wblb13 0 9.4f
xcolwr14 wbl14 wblb14 LOW LOW PCH_N vdd_colwr 0 t8_colwr
cwbl14 wbl14 0 9.4f
cwblb14 wblb14 0 9.4f
xcolwr15 wbl15 wblb15 HIGH LOW PCH_N vdd_colwr 0 t8_colwr
cwbl15 wbl15 0 9.4f
cwblb15 wblb15 0 9.4f

* control, idle with code 6, kit cells only
xctrl CLK HIGH LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW HIGH HIGH LOW
+ caq0 caq1 caq2 caq3 csel crden cwren cpch cpchw csen
+ cwd0 cwd1 cwd2 cwd3 cwd4 cwd5 cwd6 cwd7 cwd8 cwd9 cwd10 cwd11 cwd12 cwd13 cwd14 cwd15
+ ccode0 ccode1 ccode2 ccode3 vdd_ctrl 0 t8_ctrl

.control
set num_threads=1
save i(vrowdec) i(vsdelay) i(vcolrd) i(vcolwr) i(vctrl) v(q0) v(q1) v(SAE) v(vdd_bench)
tran 20p 200n 0 100p

* average each supply over the last 20 ns, in uA
meas tran avg_rowdec avg i(vrowdec) from=180n to=200n
meas tran avg_sdelay avg i(vsdelay) from=180n to=200n
meas tran avg_colrd avg i(vcolrd) from=180n to=200n
meas tran avg_colwr avg i(vcolwr) from=180n to=200n
meas tran avg_ctrl avg i(vctrl) from=180n to=200n
let rowdec_ua = -avg_rowdec*1e6
let sdelay_ua = -avg_sdelay*1e6
let colrd_ua = -avg_colrd*1e6
let colwr_ua = -avg_colwr*1e6
let ctrl_kit_ua = -avg_ctrl*1e6
let periphery_ua = rowdec_ua + sdelay_ua + colrd_ua + colwr_ua
print rowdec_ua sdelay_ua colrd_ua colwr_ua ctrl_kit_ua periphery_ua

* check that the read set both values of Q and that SAE fired once
let half = 0.5*v(vdd_bench)[0]
meas tran sae_at trig at=0 targ v(SAE) val=$&half rise=1
meas tran q_even find v(q0) at=199n
meas tran q_odd find v(q1) at=199n
let q_even_low = q_even lt half
let q_odd_high = q_odd gt half
print q_even_low q_odd_high
shell python3 $ROOT/measure/cpu.py
.endc

.end
