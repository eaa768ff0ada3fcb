* margin_path: read bitline margin of every word on the macro's own control path
* Typed out by scripts/gen_margin.py: edit the script, not this file.

* Most cells stand still in every read, so a device whose terminal voltages have not
* moved since the last iteration keeps its evaluation (bypass).
.options klu bypass=1

* supply
vsup vsup 0 {vdd}
rsup vsup vdd 0.5
vforce force 0 pwl(0 {0.35*vdd} 400n {0.75*vdd})

* clock and requests, a flop's clock-to-Q after the rising edge
vclock clock_in 0 pulse(0 {vdd} 4.9n 200p 200p 9.8n 20n)
xbclock clock_in 0 0 vdd vdd CLK sky130_fd_sc_hd__clkbuf_4
vready ready_in 0 pwl(
+ 0n 0)
vce ce_in 0 pwl(
+ 0n 0)
vwe we_in 0 pwl(
+ 0n 0)
va0 a0_in 0 pwl(
+ 0n 0)
va1 a1_in 0 pwl(
+ 0n 0)
va2 a2_in 0 pwl(
+ 0n 0)
va3 a3_in 0 pwl(
+ 0n 0)
vcal_sel cal_sel_in 0 pwl(
+ 0n 0 25.4n 0 25.6n {vdd})
vcal_we cal_we_in 0 pwl(
+ 0n 0 25.4n 0 25.6n {vdd} 45.4n {vdd} 45.6n 0)
vcal_re cal_re_in 0 pwl(
+ 0n 0 45.4n 0 45.6n {vdd})
vcal_pat cal_pat_in 0 pwl(
+ 0n 0 25.4n 0 25.6n {vdd} 45.4n {vdd} 45.6n 0)
vcode_in0 code_in0_in 0 pwl(
+ 0n 0 85.4n 0 85.6n {vdd} 125.4n {vdd} 125.6n 0 165.4n 0
+ 165.6n {vdd} 205.4n {vdd} 205.6n 0 245.4n 0 245.6n {vdd} 285.4n {vdd}
+ 285.6n 0 325.4n 0 325.6n {vdd} 365.4n {vdd} 365.6n 0 405.4n 0
+ 405.6n {vdd} 445.4n {vdd} 445.6n 0 485.4n 0 485.6n {vdd} 525.4n {vdd}
+ 525.6n 0 565.4n 0 565.6n {vdd} 605.4n {vdd} 605.6n 0 645.4n 0
+ 645.6n {vdd})
vcode_in1 code_in1_in 0 pwl(
+ 0n 0 125.4n 0 125.6n {vdd} 205.4n {vdd} 205.6n 0 285.4n 0
+ 285.6n {vdd} 365.4n {vdd} 365.6n 0 445.4n 0 445.6n {vdd} 525.4n {vdd}
+ 525.6n 0 605.4n 0 605.6n {vdd})
vcode_in2 code_in2_in 0 pwl(
+ 0n 0 205.4n 0 205.6n {vdd} 365.4n {vdd} 365.6n 0 525.4n 0
+ 525.6n {vdd})
vcode_in3 code_in3_in 0 pwl(
+ 0n 0 365.4n 0 365.6n {vdd})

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
+ SELR RDEN WREN PCHN wdata0 WDA WDB wdata3 wdata4 wdata5 wdata6 wdata7 wdata8 wdata9 wdata10 wdata11 wdata12 wdata13 wdata14 wdata15
+ CODE0 CODE1 CODE2 CODE3 vdd 0 t8_ctrl
xdec AQ0 AQ1 AQ2 AQ3 SELR RDEN WREN RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 RWL16
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 WWL16 vdd 0 t8_rowdec
xsd RDEN CODE0 CODE1 CODE2 CODE3 SAE vdd 0 t8_sdelay

* loads of the columns left out (estimate)
csae SAE 0 50f
cpchn PCHN 0 77f
cwren WREN 0 110f
crwl0 RWL0 0 27f
cwwl0 WWL0 0 33f
crwl1 RWL1 0 27f
cwwl1 WWL1 0 33f
crwl2 RWL2 0 27f
cwwl2 WWL2 0 33f
crwl3 RWL3 0 27f
cwwl3 WWL3 0 33f
crwl4 RWL4 0 27f
cwwl4 WWL4 0 33f
crwl5 RWL5 0 27f
cwwl5 WWL5 0 33f
crwl6 RWL6 0 27f
cwwl6 WWL6 0 33f
crwl7 RWL7 0 27f
cwwl7 WWL7 0 33f
crwl8 RWL8 0 27f
cwwl8 WWL8 0 33f
crwl9 RWL9 0 27f
cwwl9 WWL9 0 33f
crwl10 RWL10 0 27f
cwwl10 WWL10 0 33f
crwl11 RWL11 0 27f
cwwl11 WWL11 0 33f
crwl12 RWL12 0 27f
cwwl12 WWL12 0 33f
crwl13 RWL13 0 27f
cwwl13 WWL13 0 33f
crwl14 RWL14 0 27f
cwwl14 WWL14 0 33f
crwl15 RWL15 0 27f
cwwl15 WWL15 0 33f
crwl16 RWL16 0 27f
cwwl16 WWL16 0 33f

* words 0 to 15, four extracted tiles
* Bit columns 1 (A) and 2 (B) are read, the other two stand precharged.
xtile_r0 WWL0 WWL1 WWL2 WWL3 RWL0 RWL1 RWL2 RWL3 vdd WBLa WBLb vdd vdd WBLBa WBLBb vdd vdd RBLa RBLb vdd vdd 0 t8_tile
xtile_r1 WWL4 WWL5 WWL6 WWL7 RWL4 RWL5 RWL6 RWL7 vdd WBLa WBLb vdd vdd WBLBa WBLBb vdd vdd rbla_1 rblb_1 vdd vdd 0 t8_tile
xtile_r2 WWL8 WWL9 WWL10 WWL11 RWL8 RWL9 RWL10 RWL11 vdd WBLa WBLb vdd vdd WBLBa WBLBb vdd vdd rbla_2 rblb_2 vdd vdd 0 t8_tile
xtile_r3 WWL12 WWL13 WWL14 WWL15 RWL12 RWL13 RWL14 RWL15 vdd WBLa WBLb vdd vdd WBLBa WBLBb vdd vdd rbla_3 rblb_3 vdd vdd 0 t8_tile

* read bitline resistance between tiles (estimate)
rrbla_1 RBLa rbla_1 9.6
rrbla_2 rbla_1 rbla_2 9.6
rrbla_3 rbla_2 rbla_3 9.6
rrblb_1 RBLb rblb_1 9.6
rrblb_2 rblb_1 rblb_2 9.6
rrblb_3 rblb_2 rblb_3 9.6

* stored data, words 0 to 15
.ic v(xtile_r0.xr0c0_q)=0 v(xtile_r0.xr0c0_qb)={vdd} v(xtile_r0.xr0c1_q)={vdd} v(xtile_r0.xr0c1_qb)=0
.ic v(xtile_r0.xr0c2_q)=0 v(xtile_r0.xr0c2_qb)={vdd} v(xtile_r0.xr0c3_q)=0 v(xtile_r0.xr0c3_qb)={vdd}
.ic v(xtile_r0.xr1c0_q)=0 v(xtile_r0.xr1c0_qb)={vdd} v(xtile_r0.xr1c1_q)={vdd} v(xtile_r0.xr1c1_qb)=0
.ic v(xtile_r0.xr1c2_q)=0 v(xtile_r0.xr1c2_qb)={vdd} v(xtile_r0.xr1c3_q)=0 v(xtile_r0.xr1c3_qb)={vdd}
.ic v(xtile_r0.xr2c0_q)=0 v(xtile_r0.xr2c0_qb)={vdd} v(xtile_r0.xr2c1_q)={vdd} v(xtile_r0.xr2c1_qb)=0
.ic v(xtile_r0.xr2c2_q)=0 v(xtile_r0.xr2c2_qb)={vdd} v(xtile_r0.xr2c3_q)=0 v(xtile_r0.xr2c3_qb)={vdd}
.ic v(xtile_r0.xr3c0_q)=0 v(xtile_r0.xr3c0_qb)={vdd} v(xtile_r0.xr3c1_q)={vdd} v(xtile_r0.xr3c1_qb)=0
.ic v(xtile_r0.xr3c2_q)=0 v(xtile_r0.xr3c2_qb)={vdd} v(xtile_r0.xr3c3_q)=0 v(xtile_r0.xr3c3_qb)={vdd}
.ic v(xtile_r1.xr0c0_q)=0 v(xtile_r1.xr0c0_qb)={vdd} v(xtile_r1.xr0c1_q)={vdd} v(xtile_r1.xr0c1_qb)=0
.ic v(xtile_r1.xr0c2_q)=0 v(xtile_r1.xr0c2_qb)={vdd} v(xtile_r1.xr0c3_q)=0 v(xtile_r1.xr0c3_qb)={vdd}
.ic v(xtile_r1.xr1c0_q)=0 v(xtile_r1.xr1c0_qb)={vdd} v(xtile_r1.xr1c1_q)={vdd} v(xtile_r1.xr1c1_qb)=0
.ic v(xtile_r1.xr1c2_q)=0 v(xtile_r1.xr1c2_qb)={vdd} v(xtile_r1.xr1c3_q)=0 v(xtile_r1.xr1c3_qb)={vdd}
.ic v(xtile_r1.xr2c0_q)=0 v(xtile_r1.xr2c0_qb)={vdd} v(xtile_r1.xr2c1_q)={vdd} v(xtile_r1.xr2c1_qb)=0
.ic v(xtile_r1.xr2c2_q)=0 v(xtile_r1.xr2c2_qb)={vdd} v(xtile_r1.xr2c3_q)=0 v(xtile_r1.xr2c3_qb)={vdd}
.ic v(xtile_r1.xr3c0_q)=0 v(xtile_r1.xr3c0_qb)={vdd} v(xtile_r1.xr3c1_q)={vdd} v(xtile_r1.xr3c1_qb)=0
.ic v(xtile_r1.xr3c2_q)=0 v(xtile_r1.xr3c2_qb)={vdd} v(xtile_r1.xr3c3_q)=0 v(xtile_r1.xr3c3_qb)={vdd}
.ic v(xtile_r2.xr0c0_q)=0 v(xtile_r2.xr0c0_qb)={vdd} v(xtile_r2.xr0c1_q)={vdd} v(xtile_r2.xr0c1_qb)=0
.ic v(xtile_r2.xr0c2_q)=0 v(xtile_r2.xr0c2_qb)={vdd} v(xtile_r2.xr0c3_q)=0 v(xtile_r2.xr0c3_qb)={vdd}
.ic v(xtile_r2.xr1c0_q)=0 v(xtile_r2.xr1c0_qb)={vdd} v(xtile_r2.xr1c1_q)={vdd} v(xtile_r2.xr1c1_qb)=0
.ic v(xtile_r2.xr1c2_q)=0 v(xtile_r2.xr1c2_qb)={vdd} v(xtile_r2.xr1c3_q)=0 v(xtile_r2.xr1c3_qb)={vdd}
.ic v(xtile_r2.xr2c0_q)=0 v(xtile_r2.xr2c0_qb)={vdd} v(xtile_r2.xr2c1_q)={vdd} v(xtile_r2.xr2c1_qb)=0
.ic v(xtile_r2.xr2c2_q)=0 v(xtile_r2.xr2c2_qb)={vdd} v(xtile_r2.xr2c3_q)=0 v(xtile_r2.xr2c3_qb)={vdd}
.ic v(xtile_r2.xr3c0_q)=0 v(xtile_r2.xr3c0_qb)={vdd} v(xtile_r2.xr3c1_q)={vdd} v(xtile_r2.xr3c1_qb)=0
.ic v(xtile_r2.xr3c2_q)=0 v(xtile_r2.xr3c2_qb)={vdd} v(xtile_r2.xr3c3_q)=0 v(xtile_r2.xr3c3_qb)={vdd}
.ic v(xtile_r3.xr0c0_q)=0 v(xtile_r3.xr0c0_qb)={vdd} v(xtile_r3.xr0c1_q)={vdd} v(xtile_r3.xr0c1_qb)=0
.ic v(xtile_r3.xr0c2_q)=0 v(xtile_r3.xr0c2_qb)={vdd} v(xtile_r3.xr0c3_q)=0 v(xtile_r3.xr0c3_qb)={vdd}
.ic v(xtile_r3.xr1c0_q)=0 v(xtile_r3.xr1c0_qb)={vdd} v(xtile_r3.xr1c1_q)={vdd} v(xtile_r3.xr1c1_qb)=0
.ic v(xtile_r3.xr1c2_q)=0 v(xtile_r3.xr1c2_qb)={vdd} v(xtile_r3.xr1c3_q)=0 v(xtile_r3.xr1c3_qb)={vdd}
.ic v(xtile_r3.xr2c0_q)=0 v(xtile_r3.xr2c0_qb)={vdd} v(xtile_r3.xr2c1_q)={vdd} v(xtile_r3.xr2c1_qb)=0
.ic v(xtile_r3.xr2c2_q)=0 v(xtile_r3.xr2c2_qb)={vdd} v(xtile_r3.xr2c3_q)=0 v(xtile_r3.xr2c3_qb)={vdd}
.ic v(xtile_r3.xr3c0_q)=0 v(xtile_r3.xr3c0_qb)={vdd} v(xtile_r3.xr3c1_q)={vdd} v(xtile_r3.xr3c1_qb)=0
.ic v(xtile_r3.xr3c2_q)=0 v(xtile_r3.xr3c2_qb)={vdd} v(xtile_r3.xr3c3_q)=0 v(xtile_r3.xr3c3_qb)={vdd}

* replica row 16, one extracted replica tile
rrbla_4 rbla_3 rbla_4 2.4
rrblb_4 rblb_3 rblb_4 2.4
xreplica WWL16 RWL16 vdd WBLa WBLb vdd vdd WBLBa WBLBb vdd vdd rbla_4 rblb_4 vdd vdd 0 t8_rtile
.ic v(xreplica.xr0c0_q)=0 v(xreplica.xr0c0_qb)={vdd} v(xreplica.xr0c1_q)={vdd} v(xreplica.xr0c1_qb)=0
.ic v(xreplica.xr0c2_q)=0 v(xreplica.xr0c2_qb)={vdd} v(xreplica.xr0c3_q)={vdd} v(xreplica.xr0c3_qb)=0

* column a periphery
xrda RBLa PCHN SAE PCHN Qa vdd 0 t8_colrd
xwra WBLa WBLBa WDA WREN PCHN vdd 0 t8_colwr
xffa CLK Qa 0 0 vdd vdd qfa sky130_fd_sc_hd__dfxtp_1
xqba Qa 0 0 vdd vdd qba sky130_fd_sc_hd__buf_2
cqa Qa 0 10f
* sense trip point: forced only in the last transient
rforcea force RBLa 1e12

* column b periphery
xrdb RBLb PCHN SAE PCHN Qb vdd 0 t8_colrd
xwrb WBLb WBLBb WDB WREN PCHN vdd 0 t8_colwr
xffb CLK Qb 0 0 vdd vdd qfb sky130_fd_sc_hd__dfxtp_1
xqbb Qb 0 0 vdd vdd qbb sky130_fd_sc_hd__buf_2
cqb Qb 0 10f
* sense trip point: forced only in the last transient
rforceb force RBLb 1e12

.control
set num_threads=1
save RBLa RBLb SAE RDEN Qa Qb vdd xrda.SN xrdb.SN force

* sweep the code on the replica row
* The run halts at each code's judging edge. At the first code that reads the
* checkerboard twice it holds the code one step up and hands over to the core, so
* the longer codes are never simulated.
stop when time > 1.051e-07
tran 20p 1065n 0 1n
let vs = v(vdd)[0]
let half = vs/2
let pass = -1
let code = 0
while code < 16
  let judge = 5.0e-9 + 20.0e-9*(5 + 2*code)
  let tfirst = judge - 20.2e-9
  let tsecond = judge - 0.2e-9
  let ka = -1
  let kb = -1
  let ra = -1
  let rb = -1
  meas tran ka find v(Qa) at=$&tfirst
  meas tran kb find v(Qa) at=$&tsecond
  meas tran ra find v(Qb) at=$&tfirst
  meas tran rb find v(Qb) at=$&tsecond
  echo "code $&code read $&ka $&kb $&ra $&rb"
  if ka > half & kb > half & ra > -0.5 & ra < half & rb > -0.5 & rb < half
    let pass = code
    break
  end
  if code = 15
    break
  end
  let code = code + 1
  delete all
  let tnext = judge + 40.1e-9
  stop when time > $&tnext
  resume
end

* apply the calibration rule: first code read correctly twice, plus one
let cal = pass + 1
if pass < 0
  let cal = 15
end
if cal > 15
  let cal = 15
end
echo "pass code $&pass, held code $&cal"

* hand over to the core at the judging edge
* The cycle that starts at this edge still reads the replica row with the next code.
let tnew = judge + 0.4e-9
let tramp = tnew + 0.2e-9
alter @vcal_sel[pwl] = [ 0 $&vs $&tnew $&vs $&tramp 0 ]
alter @vcal_re[pwl] = [ 0 $&vs $&tnew $&vs $&tramp 0 ]
alter @vready[pwl] = [ 0 0 $&tnew 0 $&tramp $&vs ]
let old = vs*(floor(code/1) - 2*floor(code/2))
let new = vs*(floor(cal/1) - 2*floor(cal/2))
alter @vcode_in0[pwl] = [ 0 $&old $&tnew $&old $&tramp $&new ]
let old = vs*(floor(code/2) - 2*floor(code/4))
let new = vs*(floor(cal/2) - 2*floor(cal/4))
alter @vcode_in1[pwl] = [ 0 $&old $&tnew $&old $&tramp $&new ]
let old = vs*(floor(code/4) - 2*floor(code/8))
let new = vs*(floor(cal/4) - 2*floor(cal/8))
alter @vcode_in2[pwl] = [ 0 $&old $&tnew $&old $&tramp $&new ]
let old = vs*(floor(code/8) - 2*floor(code/16))
let new = vs*(floor(cal/8) - 2*floor(cal/16))
alter @vcode_in3[pwl] = [ 0 $&old $&tnew $&old $&tramp $&new ]

* read every word with the held code
let t1 = tnew + 20e-9
let r1 = t1 + 0.2e-9
let t2 = tnew + 40e-9
let r2 = t2 + 0.2e-9
let t3 = tnew + 60e-9
let r3 = t3 + 0.2e-9
let t4 = tnew + 80e-9
let r4 = t4 + 0.2e-9
let t5 = tnew + 100e-9
let r5 = t5 + 0.2e-9
let t6 = tnew + 120e-9
let r6 = t6 + 0.2e-9
let t7 = tnew + 140e-9
let r7 = t7 + 0.2e-9
let t8 = tnew + 160e-9
let r8 = t8 + 0.2e-9
let t9 = tnew + 180e-9
let r9 = t9 + 0.2e-9
let t10 = tnew + 200e-9
let r10 = t10 + 0.2e-9
let t11 = tnew + 220e-9
let r11 = t11 + 0.2e-9
let t12 = tnew + 240e-9
let r12 = t12 + 0.2e-9
let t13 = tnew + 260e-9
let r13 = t13 + 0.2e-9
let t14 = tnew + 280e-9
let r14 = t14 + 0.2e-9
let t15 = tnew + 300e-9
let r15 = t15 + 0.2e-9
let t16 = tnew + 320e-9
let r16 = t16 + 0.2e-9
alter @vce[pwl] = [ 0 0 $&tnew 0 $&tramp $&vs $&t16 $&vs $&r16 0 ]
alter @va0[pwl] = [ 0 0 $&t1 0 $&r1 $&vs $&t3 $&vs $&r3 0 $&t5 0 $&r5 $&vs $&t7 $&vs $&r7 0 $&t9 0 $&r9 $&vs $&t11 $&vs $&r11 0 $&t13 0 $&r13 $&vs $&t15 $&vs $&r15 0 ]
alter @va1[pwl] = [ 0 0 $&t1 0 $&r1 $&vs $&t2 $&vs $&r2 0 $&t3 0 $&r3 $&vs $&t5 $&vs $&r5 0 $&t6 0 $&r6 $&vs $&t7 $&vs $&r7 0 $&t9 0 $&r9 $&vs $&t10 $&vs $&r10 0 $&t11 0 $&r11 $&vs $&t13 $&vs $&r13 0 $&t14 0 $&r14 $&vs $&t15 $&vs $&r15 0 ]
alter @va2[pwl] = [ 0 0 $&t1 0 $&r1 $&vs $&t2 $&vs $&r2 0 $&t3 0 $&r3 $&vs $&t4 $&vs $&r4 0 $&t5 0 $&r5 $&vs $&t6 $&vs $&r6 0 $&t7 0 $&r7 $&vs $&t9 $&vs $&r9 0 $&t10 0 $&r10 $&vs $&t11 $&vs $&r11 0 $&t12 0 $&r12 $&vs $&t13 $&vs $&r13 0 $&t14 0 $&r14 $&vs $&t15 $&vs $&r15 0 ]
alter @va3[pwl] = [ 0 0 $&t1 0 $&r1 $&vs $&t2 $&vs $&r2 0 $&t3 0 $&r3 $&vs $&t4 $&vs $&r4 0 $&t5 0 $&r5 $&vs $&t6 $&vs $&r6 0 $&t7 0 $&r7 $&vs $&t8 $&vs $&r8 0 $&t9 0 $&r9 $&vs $&t10 $&vs $&r10 0 $&t11 0 $&r11 $&vs $&t12 $&vs $&r12 0 $&t13 0 $&r13 $&vs $&t14 $&vs $&r14 0 $&t15 0 $&r15 $&vs ]
delete all
let tend = judge + 340.5e-9
stop when time > $&tend
resume
wrdata margin_path_run.txt v(Qa) v(Qb) v(SAE) v(RDEN) v(RBLa) v(RBLb)
let held = vector(1)
let held[0] = cal
let supply = vector(1)
let supply[0] = vs
wrdata margin_path_code.txt held supply

* find each column's sense trip point
* A slow ramp forced on both bitlines, with every input low, stands in for a dc sweep,
* as in the margin deck. The clock stops high, because PCH_N is low while it is low and
* that turns off the sense inverter's header.
delete all
alter @vclock[pulse] = [ $&vs $&vs 1 1n 1n 1 2 ]
alter @vready[pwl] = [ 0 0 1 0 ]
alter @vce[pwl] = [ 0 0 1 0 ]
alter @vwe[pwl] = [ 0 0 1 0 ]
alter @va0[pwl] = [ 0 0 1 0 ]
alter @va1[pwl] = [ 0 0 1 0 ]
alter @va2[pwl] = [ 0 0 1 0 ]
alter @va3[pwl] = [ 0 0 1 0 ]
alter @vcal_sel[pwl] = [ 0 0 1 0 ]
alter @vcal_we[pwl] = [ 0 0 1 0 ]
alter @vcal_re[pwl] = [ 0 0 1 0 ]
alter @vcal_pat[pwl] = [ 0 0 1 0 ]
alter @vcode_in0[pwl] = [ 0 0 1 0 ]
alter @vcode_in1[pwl] = [ 0 0 1 0 ]
alter @vcode_in2[pwl] = [ 0 0 1 0 ]
alter @vcode_in3[pwl] = [ 0 0 1 0 ]
alter rforcea = 1
alter rforceb = 1
tran 1n 400n 0 5n
wrdata margin_path_trip.txt v(force) v(xrda.SN) v(xrdb.SN)
shell python3 $ROOT/measure/cpu.py
.endc
.end
