* model_access: clock to Q of word 15 on the macro's read path, at the model's code
* Typed out by scripts/gen_model.py: edit the script, not this file.

.options klu bypass=1

* supply
vsup vsup 0 {vdd}
rsup vsup vdd 0.5

* clock and requests, a flop's clock-to-Q after the rising edge
* The held code comes from the model, as .param held_code ahead of this deck.
vclock clock_in 0 pulse(0 {vdd} 4.9n 200p 200p 9.8n 20n)
xbclock clock_in 0 0 vdd vdd CLK sky130_fd_sc_hd__clkbuf_4
vready ready_in 0 pwl(
+ 0n {vdd})
vce ce_in 0 pwl(
+ 0n {vdd})
vwe we_in 0 pwl(
+ 0n 0)
va0 a0_in 0 pwl(
+ 0n 0 25.4n 0 25.6n {vdd})
va1 a1_in 0 pwl(
+ 0n {vdd})
va2 a2_in 0 pwl(
+ 0n {vdd})
va3 a3_in 0 pwl(
+ 0n {vdd})
vcal_sel cal_sel_in 0 pwl(
+ 0n {vdd} 5.4n {vdd} 5.6n 0)
vcal_we cal_we_in 0 pwl(
+ 0n 0)
vcal_re cal_re_in 0 pwl(
+ 0n 0)
vcal_pat cal_pat_in 0 pwl(
+ 0n 0)
vcode_in0 code_in0_in 0 {vdd*(floor(held_code/1) - 2*floor(held_code/2))}
vcode_in1 code_in1_in 0 {vdd*(floor(held_code/2) - 2*floor(held_code/4))}
vcode_in2 code_in2_in 0 {vdd*(floor(held_code/4) - 2*floor(held_code/8))}
vcode_in3 code_in3_in 0 {vdd*(floor(held_code/8) - 2*floor(held_code/16))}

* buffer every input
xbready ready_in 0 0 vdd vdd READY sky130_fd_sc_hd__buf_2
xbce ce_in 0 0 vdd vdd CE sky130_fd_sc_hd__buf_2
xbwe we_in 0 0 vdd vdd WE sky130_fd_sc_hd__buf_2
xba0 a0_in 0 0 vdd vdd A0 sky130_fd_sc_hd__buf_2
xba1 a1_in 0 0 vdd vdd A1 sky130_fd_sc_hd__buf_2
xba2 a2_in 0 0 vdd vdd A2 sky130_fd_sc_hd__buf_2
xba3 a3_in 0 0 vdd vdd A3 sky130_fd_sc_hd__buf_2
xbcal_sel cal_sel_in 0 0 vdd vdd CAL_SEL sky130_fd_sc_hd__buf_2
xbcal_we cal_we_in 0 0 vdd vdd CAL_WE sky130_fd_sc_hd__buf_2
xbcal_re cal_re_in 0 0 vdd vdd CAL_RE sky130_fd_sc_hd__buf_2
xbcal_pat cal_pat_in 0 0 vdd vdd CAL_PAT sky130_fd_sc_hd__buf_2
xbcode_in0 code_in0_in 0 0 vdd vdd CODE_IN0 sky130_fd_sc_hd__buf_2
xbcode_in1 code_in1_in 0 0 vdd vdd CODE_IN1 sky130_fd_sc_hd__buf_2
xbcode_in2 code_in2_in 0 0 vdd vdd CODE_IN2 sky130_fd_sc_hd__buf_2
xbcode_in3 code_in3_in 0 0 vdd vdd CODE_IN3 sky130_fd_sc_hd__buf_2
xbdlow 0 0 0 vdd vdd DLOW sky130_fd_sc_hd__buf_2

* control, row decoder, delay line, as in the macro
xctrl CLK READY CE WE A0 A1 A2 A3 DLOW DLOW DLOW DLOW DLOW DLOW DLOW DLOW DLOW DLOW DLOW DLOW DLOW DLOW DLOW DLOW
+ CAL_SEL CAL_WE CAL_RE CAL_PAT CODE_IN0 CODE_IN1 CODE_IN2 CODE_IN3 AQ0 AQ1 AQ2 AQ3
+ SELR RDEN WREN PCHN PCHWN SEN wdata0 WDA WDB wdata3 wdata4 wdata5 wdata6 wdata7 wdata8 wdata9 wdata10 wdata11 wdata12 wdata13 wdata14 wdata15
+ CODE0 CODE1 CODE2 CODE3 vdd 0 t8_ctrl
xdec AQ0 AQ1 AQ2 AQ3 SELR RDEN WREN RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 RWL16
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 WWL16 vdd 0 t8_rowdec
xsd RDEN CODE0 CODE1 CODE2 CODE3 SAE vdd 0 t8_sdelay

* loads of the columns left out (estimate)
csae SAE 0 44f
cpchn PCHN 0 56f
cpchwn PCHWN 0 79f
csen SEN 0 47f
cwren WREN 0 140f
crwl0 RWL0 0 36.9f
cwwl0 WWL0 0 45.1f
crwl1 RWL1 0 36.9f
cwwl1 WWL1 0 45.1f
crwl2 RWL2 0 36.9f
cwwl2 WWL2 0 45.1f
crwl3 RWL3 0 36.9f
cwwl3 WWL3 0 45.1f
crwl4 RWL4 0 36.9f
cwwl4 WWL4 0 45.1f
crwl5 RWL5 0 36.9f
cwwl5 WWL5 0 45.1f
crwl6 RWL6 0 36.9f
cwwl6 WWL6 0 45.1f
crwl7 RWL7 0 36.9f
cwwl7 WWL7 0 45.1f
crwl8 RWL8 0 36.9f
cwwl8 WWL8 0 45.1f
crwl9 RWL9 0 36.9f
cwwl9 WWL9 0 45.1f
crwl10 RWL10 0 36.9f
cwwl10 WWL10 0 45.1f
crwl11 RWL11 0 36.9f
cwwl11 WWL11 0 45.1f
crwl12 RWL12 0 36.9f
cwwl12 WWL12 0 45.1f
crwl13 RWL13 0 36.9f
cwwl13 WWL13 0 45.1f
crwl14 RWL14 0 36.9f
cwwl14 WWL14 0 45.1f
crwl15 RWL15 0 36.9f
cwwl15 WWL15 0 45.1f
crwl16 RWL16 0 36.9f
cwwl16 WWL16 0 45.1f

* words 0 to 15, four extracted tiles
* Bit columns 1 (A) and 2 (B) are read, the other two stand precharged.
xtile_r0 WWL0 WWL1 WWL2 WWL3 RWL0 RWL1 RWL2 RWL3 vdd WBLa WBLb vdd vdd WBLBa WBLBb vdd vdd RBLa RBLb vdd vdd 0 t8_tile
xtile_r1 WWL4 WWL5 WWL6 WWL7 RWL4 RWL5 RWL6 RWL7 vdd WBLa WBLb vdd vdd WBLBa WBLBb vdd vdd rbla_1 rblb_1 vdd vdd 0 t8_tile
xtile_r2 WWL8 WWL9 WWL10 WWL11 RWL8 RWL9 RWL10 RWL11 vdd WBLa WBLb vdd vdd WBLBa WBLBb vdd vdd rbla_2 rblb_2 vdd vdd 0 t8_tile
xtile_r3 WWL12 WWL13 WWL14 WWL15 RWL12 RWL13 RWL14 RWL15 vdd WBLa WBLb vdd vdd WBLBa WBLBb vdd vdd rbla_3 rblb_3 vdd vdd 0 t8_tile

* read bitline resistance between tiles, as in the array
rrbla_1 RBLa rbla_1 3.8
rrbla_2 rbla_1 rbla_2 3.8
rrbla_3 rbla_2 rbla_3 3.8
rrblb_1 RBLb rblb_1 3.8
rrblb_2 rblb_1 rblb_2 3.8
rrblb_3 rblb_2 rblb_3 3.8

* stored data, words 0 to 15
.ic v(xtile_r0.xr0c0_q)=0 v(xtile_r0.xr0c0_qb)={vdd} v(xtile_r0.xr0c1_q)=0 v(xtile_r0.xr0c1_qb)={vdd}
.ic v(xtile_r0.xr0c2_q)={vdd} v(xtile_r0.xr0c2_qb)=0 v(xtile_r0.xr0c3_q)=0 v(xtile_r0.xr0c3_qb)={vdd}
.ic v(xtile_r0.xr1c0_q)=0 v(xtile_r0.xr1c0_qb)={vdd} v(xtile_r0.xr1c1_q)=0 v(xtile_r0.xr1c1_qb)={vdd}
.ic v(xtile_r0.xr1c2_q)={vdd} v(xtile_r0.xr1c2_qb)=0 v(xtile_r0.xr1c3_q)=0 v(xtile_r0.xr1c3_qb)={vdd}
.ic v(xtile_r0.xr2c0_q)=0 v(xtile_r0.xr2c0_qb)={vdd} v(xtile_r0.xr2c1_q)=0 v(xtile_r0.xr2c1_qb)={vdd}
.ic v(xtile_r0.xr2c2_q)={vdd} v(xtile_r0.xr2c2_qb)=0 v(xtile_r0.xr2c3_q)=0 v(xtile_r0.xr2c3_qb)={vdd}
.ic v(xtile_r0.xr3c0_q)=0 v(xtile_r0.xr3c0_qb)={vdd} v(xtile_r0.xr3c1_q)=0 v(xtile_r0.xr3c1_qb)={vdd}
.ic v(xtile_r0.xr3c2_q)={vdd} v(xtile_r0.xr3c2_qb)=0 v(xtile_r0.xr3c3_q)=0 v(xtile_r0.xr3c3_qb)={vdd}
.ic v(xtile_r1.xr0c0_q)=0 v(xtile_r1.xr0c0_qb)={vdd} v(xtile_r1.xr0c1_q)=0 v(xtile_r1.xr0c1_qb)={vdd}
.ic v(xtile_r1.xr0c2_q)={vdd} v(xtile_r1.xr0c2_qb)=0 v(xtile_r1.xr0c3_q)=0 v(xtile_r1.xr0c3_qb)={vdd}
.ic v(xtile_r1.xr1c0_q)=0 v(xtile_r1.xr1c0_qb)={vdd} v(xtile_r1.xr1c1_q)=0 v(xtile_r1.xr1c1_qb)={vdd}
.ic v(xtile_r1.xr1c2_q)={vdd} v(xtile_r1.xr1c2_qb)=0 v(xtile_r1.xr1c3_q)=0 v(xtile_r1.xr1c3_qb)={vdd}
.ic v(xtile_r1.xr2c0_q)=0 v(xtile_r1.xr2c0_qb)={vdd} v(xtile_r1.xr2c1_q)=0 v(xtile_r1.xr2c1_qb)={vdd}
.ic v(xtile_r1.xr2c2_q)={vdd} v(xtile_r1.xr2c2_qb)=0 v(xtile_r1.xr2c3_q)=0 v(xtile_r1.xr2c3_qb)={vdd}
.ic v(xtile_r1.xr3c0_q)=0 v(xtile_r1.xr3c0_qb)={vdd} v(xtile_r1.xr3c1_q)=0 v(xtile_r1.xr3c1_qb)={vdd}
.ic v(xtile_r1.xr3c2_q)={vdd} v(xtile_r1.xr3c2_qb)=0 v(xtile_r1.xr3c3_q)=0 v(xtile_r1.xr3c3_qb)={vdd}
.ic v(xtile_r2.xr0c0_q)=0 v(xtile_r2.xr0c0_qb)={vdd} v(xtile_r2.xr0c1_q)=0 v(xtile_r2.xr0c1_qb)={vdd}
.ic v(xtile_r2.xr0c2_q)={vdd} v(xtile_r2.xr0c2_qb)=0 v(xtile_r2.xr0c3_q)=0 v(xtile_r2.xr0c3_qb)={vdd}
.ic v(xtile_r2.xr1c0_q)=0 v(xtile_r2.xr1c0_qb)={vdd} v(xtile_r2.xr1c1_q)=0 v(xtile_r2.xr1c1_qb)={vdd}
.ic v(xtile_r2.xr1c2_q)={vdd} v(xtile_r2.xr1c2_qb)=0 v(xtile_r2.xr1c3_q)=0 v(xtile_r2.xr1c3_qb)={vdd}
.ic v(xtile_r2.xr2c0_q)=0 v(xtile_r2.xr2c0_qb)={vdd} v(xtile_r2.xr2c1_q)=0 v(xtile_r2.xr2c1_qb)={vdd}
.ic v(xtile_r2.xr2c2_q)={vdd} v(xtile_r2.xr2c2_qb)=0 v(xtile_r2.xr2c3_q)=0 v(xtile_r2.xr2c3_qb)={vdd}
.ic v(xtile_r2.xr3c0_q)=0 v(xtile_r2.xr3c0_qb)={vdd} v(xtile_r2.xr3c1_q)=0 v(xtile_r2.xr3c1_qb)={vdd}
.ic v(xtile_r2.xr3c2_q)={vdd} v(xtile_r2.xr3c2_qb)=0 v(xtile_r2.xr3c3_q)=0 v(xtile_r2.xr3c3_qb)={vdd}
.ic v(xtile_r3.xr0c0_q)=0 v(xtile_r3.xr0c0_qb)={vdd} v(xtile_r3.xr0c1_q)=0 v(xtile_r3.xr0c1_qb)={vdd}
.ic v(xtile_r3.xr0c2_q)={vdd} v(xtile_r3.xr0c2_qb)=0 v(xtile_r3.xr0c3_q)=0 v(xtile_r3.xr0c3_qb)={vdd}
.ic v(xtile_r3.xr1c0_q)=0 v(xtile_r3.xr1c0_qb)={vdd} v(xtile_r3.xr1c1_q)=0 v(xtile_r3.xr1c1_qb)={vdd}
.ic v(xtile_r3.xr1c2_q)={vdd} v(xtile_r3.xr1c2_qb)=0 v(xtile_r3.xr1c3_q)=0 v(xtile_r3.xr1c3_qb)={vdd}
.ic v(xtile_r3.xr2c0_q)=0 v(xtile_r3.xr2c0_qb)={vdd} v(xtile_r3.xr2c1_q)=0 v(xtile_r3.xr2c1_qb)={vdd}
.ic v(xtile_r3.xr2c2_q)={vdd} v(xtile_r3.xr2c2_qb)=0 v(xtile_r3.xr2c3_q)=0 v(xtile_r3.xr2c3_qb)={vdd}
.ic v(xtile_r3.xr3c0_q)=0 v(xtile_r3.xr3c0_qb)={vdd} v(xtile_r3.xr3c1_q)={vdd} v(xtile_r3.xr3c1_qb)=0
.ic v(xtile_r3.xr3c2_q)=0 v(xtile_r3.xr3c2_qb)={vdd} v(xtile_r3.xr3c3_q)=0 v(xtile_r3.xr3c3_qb)={vdd}

* replica row 16, one extracted replica tile
rrbla_4 rbla_3 rbla_4 2.64
rrblb_4 rblb_3 rblb_4 2.64
xreplica WWL16 RWL16 vdd WBLa WBLb vdd vdd WBLBa WBLBb vdd vdd rbla_4 rblb_4 vdd vdd 0 t8_rtile
.ic v(xreplica.xr0c0_q)=0 v(xreplica.xr0c0_qb)={vdd} v(xreplica.xr0c1_q)={vdd} v(xreplica.xr0c1_qb)=0
.ic v(xreplica.xr0c2_q)=0 v(xreplica.xr0c2_qb)={vdd} v(xreplica.xr0c3_q)={vdd} v(xreplica.xr0c3_qb)=0

* column a periphery, Q into a kit flip-flop and 10 fF
xrda RBLa PCHN SAE SEN Qa vdd 0 t8_colrd
xwra WBLa WBLBa WDA WREN PCHWN vdd 0 t8_colwr
xffa CLK Qa 0 0 vdd vdd qfa sky130_fd_sc_hd__dfxtp_1
xqba Qa 0 0 vdd vdd qba sky130_fd_sc_hd__buf_2
cqa Qa 0 10f

* column b periphery, Q into a kit flip-flop and 10 fF
xrdb RBLb PCHN SAE SEN Qb vdd 0 t8_colrd
xwrb WBLb WBLBb WDB WREN PCHWN vdd 0 t8_colwr
xffb CLK Qb 0 0 vdd vdd qfb sky130_fd_sc_hd__dfxtp_1
xqbb Qb 0 0 vdd vdd qbb sky130_fd_sc_hd__buf_2
cqb Qb 0 10f

.control
set num_threads=1
save CLK RDEN SAE Qa Qb vdd
tran 20p 64n 0 1n
let half = 0.5*v(vdd)[0]
* both outputs as word 14 left them
let qa_before = -1
let qb_before = -1
meas tran qa_before find v(Qa) at=44.5n
meas tran qb_before find v(Qb) at=44.5n
let word14_ok = 0
if qa_before < half & qa_before > -0.5 & qb_before > half
  let word14_ok = 1
end

* clock to each output of word 15
let clk_qa = -1
let clk_qb = -1
meas tran clk_qa trig v(CLK) val=$&half rise=1 td=44.5n targ v(Qa) val=$&half rise=1 td=44.5n
meas tran clk_qb trig v(CLK) val=$&half rise=1 td=44.5n targ v(Qb) val=$&half fall=1 td=44.5n

* the read's stages, beside the model's
let clk_rden = -1
let rden_sae = -1
let sae_qb = -1
meas tran clk_rden trig v(CLK) val=$&half rise=1 td=44.5n targ v(RDEN) val=$&half rise=1 td=44.5n
meas tran rden_sae trig v(RDEN) val=$&half rise=1 td=44.5n targ v(SAE) val=$&half rise=1 td=44.5n
meas tran sae_qb trig v(SAE) val=$&half rise=1 td=44.5n targ v(Qb) val=$&half fall=1 td=44.5n
let clk_to_q_rise_ns = clk_qa*1e9
let clk_to_q_fall_ns = clk_qb*1e9
let path_clk_to_rden_ns = clk_rden*1e9
let path_rden_to_sae_ns = rden_sae*1e9
let path_sae_to_q_ns = sae_qb*1e9
print word14_ok clk_to_q_rise_ns clk_to_q_fall_ns
print path_clk_to_rden_ns path_rden_to_sae_ns path_sae_to_q_ns
.endc

.end
