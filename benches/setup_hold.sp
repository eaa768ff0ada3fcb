* setup_hold: setup and hold of CE, WE, A and D against CLK at t8_ctrl's input flops
* Typed out by scripts/gen_setup_hold.py: edit the script, not this file.

* supplies
vsup vsup 0 {vdd}
rsup vsup vdd 0.5
vbench vbench 0 {vdd}
rbench vbench vdrive 0.5

* clock, driven as in the macro bench
vclock clock 0 pulse(0 {vdd} 4.9n 200p 200p 9.8n 20n)
rclock clock clock_r 50
xclock_buffer clock_r 0 0 vdrive vdrive clock_src sky130_fd_sc_hd__clkbuf_2
xdrive_clk clock_src vdrive 0 0 vdrive vdrive CLK sky130_fd_sc_hd__and2_4
xtap_clk CLK 0 0 vdd vdd clock_tap sky130_fd_sc_hd__buf_2

* inputs under test, each through a kit driver
* The control loop rewrites every source before each transient, in units of the
* supply, so that its levels need no number from a run.
vce ce_unit 0 pwl(0 0 1 0)
ece ce_src 0 ce_unit 0 {vdd}
xdrive_ce ce_src 0 0 vdrive vdrive CE sky130_fd_sc_hd__buf_2
vwe we_unit 0 pwl(0 0 1 0)
ewe we_src 0 we_unit 0 {vdd}
xdrive_we we_src 0 0 vdrive vdrive WE sky130_fd_sc_hd__buf_2
va0 a0_unit 0 pwl(0 0 1 0)
ea0 a0_src 0 a0_unit 0 {vdd}
xdrive_a0 a0_src 0 0 vdrive vdrive A0 sky130_fd_sc_hd__buf_2
vd0 d0_unit 0 pwl(0 0 1 0)
ed0 d0_src 0 d0_unit 0 {vdd}
xdrive_d0 d0_src 0 0 vdrive vdrive D0 sky130_fd_sc_hd__buf_2

* inputs held: READY high, so the core's requests are taken, the rest low
xdrive_ready vdrive 0 0 vdrive vdrive READY sky130_fd_sc_hd__buf_2
xdrive_low 0 0 0 vdrive vdrive DLOW sky130_fd_sc_hd__buf_2

* control block
xctrl CLK READY CE WE A0 DLOW DLOW DLOW D0 DLOW DLOW DLOW DLOW DLOW DLOW DLOW DLOW DLOW DLOW DLOW DLOW DLOW DLOW DLOW DLOW DLOW DLOW DLOW DLOW DLOW DLOW DLOW
+ AQ0 AQ1 AQ2 AQ3 SEL_R RDEN WREN PCH_N PCH_WN SEN WDATA0 WDATA1 WDATA2 WDATA3 WDATA4 WDATA5 WDATA6 WDATA7 WDATA8 WDATA9 WDATA10 WDATA11 WDATA12 WDATA13 WDATA14 WDATA15
+ CODE0 CODE1 CODE2 CODE3 vdd 0 t8_ctrl

* loads of the next stages (estimate)
* inverter and two predecode gates of t8_rowdec, and wire
cl_aq0 AQ0 0 12f
cl_aq1 AQ1 0 12f
cl_aq2 AQ2 0 12f
cl_aq3 AQ3 0 12f
* replica enables of t8_rowdec
cl_sel_r SEL_R 0 30f
* 17 row gates and the delay line's input
cl_rden RDEN 0 60f
* as in the model bench's read-path decks
cl_wren WREN 0 110f
* 16 read precharge gates of t8_colrd
cl_pch_n PCH_N 0 29f
* 32 write precharge gates of t8_colwr
cl_pch_wn PCH_WN 0 48f
* 16 sense header gates of t8_colrd, and wire
cl_sen SEN 0 25f
* one t8_colwr data input and wire
cl_wdata0 WDATA0 0 6f
cl_wdata1 WDATA1 0 6f
cl_wdata2 WDATA2 0 6f
cl_wdata3 WDATA3 0 6f
cl_wdata4 WDATA4 0 6f
cl_wdata5 WDATA5 0 6f
cl_wdata6 WDATA6 0 6f
cl_wdata7 WDATA7 0 6f
cl_wdata8 WDATA8 0 6f
cl_wdata9 WDATA9 0 6f
cl_wdata10 WDATA10 0 6f
cl_wdata11 WDATA11 0 6f
cl_wdata12 WDATA12 0 6f
cl_wdata13 WDATA13 0 6f
cl_wdata14 WDATA14 0 6f
cl_wdata15 WDATA15 0 6f
* tap mux selects of t8_sdelay
cl_code0 CODE0 0 25f
cl_code1 CODE1 0 25f
cl_code2 CODE2 0 25f
cl_code3 CODE3 0 25f

.control
set num_threads=1
save CLK CE WE A0 D0 xctrl.CE_Q xctrl.WE_Q AQ0 WDATA0 READY

* A failed measure keeps its old value, so every one starts from a value it cannot
* take (times below 0, voltages below -10 V) and is checked.
let lo_setup_ce = -3.0
let hi_setup_ce = 3.0
let ok_setup_ce = 1
let pin_setup_ce = 0
let lo_hold_ce = -3.0
let hi_hold_ce = 3.0
let ok_hold_ce = 1
let pin_hold_ce = 0
let lo_setup_we = -3.0
let hi_setup_we = 3.0
let ok_setup_we = 1
let pin_setup_we = 0
let lo_hold_we = -3.0
let hi_hold_we = 3.0
let ok_hold_we = 1
let pin_hold_we = 0
let lo_setup_a0 = -3.0
let hi_setup_a0 = 3.0
let ok_setup_a0 = 1
let pin_setup_a0 = 0
let lo_hold_a0 = -3.0
let hi_hold_a0 = 3.0
let ok_hold_a0 = 1
let pin_hold_a0 = 0
let lo_setup_d0 = -3.0
let hi_setup_d0 = 3.0
let ok_setup_d0 = 1
let pin_setup_d0 = 0
let lo_hold_d0 = -3.0
let hi_hold_d0 = 3.0
let ok_hold_d0 = 1
let pin_hold_d0 = 0
let step = 0
while step < 11
  * try the low end, then the high end, then bisect
  let at_setup_ce = (lo_setup_ce + hi_setup_ce)/2
  if step = 0
    let at_setup_ce = lo_setup_ce
  end
  if step = 1
    let at_setup_ce = hi_setup_ce
  end
  let at_hold_ce = (lo_hold_ce + hi_hold_ce)/2
  if step = 0
    let at_hold_ce = lo_hold_ce
  end
  if step = 1
    let at_hold_ce = hi_hold_ce
  end
  let at_setup_we = (lo_setup_we + hi_setup_we)/2
  if step = 0
    let at_setup_we = lo_setup_we
  end
  if step = 1
    let at_setup_we = hi_setup_we
  end
  let at_hold_we = (lo_hold_we + hi_hold_we)/2
  if step = 0
    let at_hold_we = lo_hold_we
  end
  if step = 1
    let at_hold_we = hi_hold_we
  end
  let at_setup_a0 = (lo_setup_a0 + hi_setup_a0)/2
  if step = 0
    let at_setup_a0 = lo_setup_a0
  end
  if step = 1
    let at_setup_a0 = hi_setup_a0
  end
  let at_hold_a0 = (lo_hold_a0 + hi_hold_a0)/2
  if step = 0
    let at_hold_a0 = lo_hold_a0
  end
  if step = 1
    let at_hold_a0 = hi_hold_a0
  end
  let at_setup_d0 = (lo_setup_d0 + hi_setup_d0)/2
  if step = 0
    let at_setup_d0 = lo_setup_d0
  end
  if step = 1
    let at_setup_d0 = hi_setup_d0
  end
  let at_hold_d0 = (lo_hold_d0 + hi_hold_d0)/2
  if step = 0
    let at_hold_d0 = lo_hold_d0
  end
  if step = 1
    let at_hold_d0 = hi_hold_d0
  end
  let p1 = 25.0e-9-at_setup_ce*1e-9
  let p2 = 25.2e-9-at_setup_ce*1e-9
  let p3 = 45.0e-9-at_setup_ce*1e-9
  let p4 = 45.2e-9-at_setup_ce*1e-9
  let p5 = 55.0e-9
  let p6 = 55.2e-9
  let p7 = 65.0e-9+at_hold_ce*1e-9
  let p8 = 65.2e-9+at_hold_ce*1e-9
  let p9 = 85.0e-9+at_hold_ce*1e-9
  let p10 = 85.2e-9+at_hold_ce*1e-9
  alter @vce[pwl] = [ 0 0 $&p1 0 $&p2 1 $&p3 1 $&p4 0 $&p5 0 $&p6 1 $&p7 1 $&p8 0 $&p9 0 $&p10 1 ]
  let p1 = 25.0e-9-at_setup_we*1e-9
  let p2 = 25.2e-9-at_setup_we*1e-9
  let p3 = 45.0e-9-at_setup_we*1e-9
  let p4 = 45.2e-9-at_setup_we*1e-9
  let p5 = 55.0e-9
  let p6 = 55.2e-9
  let p7 = 65.0e-9+at_hold_we*1e-9
  let p8 = 65.2e-9+at_hold_we*1e-9
  let p9 = 85.0e-9+at_hold_we*1e-9
  let p10 = 85.2e-9+at_hold_we*1e-9
  alter @vwe[pwl] = [ 0 0 $&p1 0 $&p2 1 $&p3 1 $&p4 0 $&p5 0 $&p6 1 $&p7 1 $&p8 0 $&p9 0 $&p10 1 ]
  let p1 = 25.0e-9-at_setup_a0*1e-9
  let p2 = 25.2e-9-at_setup_a0*1e-9
  let p3 = 45.0e-9-at_setup_a0*1e-9
  let p4 = 45.2e-9-at_setup_a0*1e-9
  let p5 = 55.0e-9
  let p6 = 55.2e-9
  let p7 = 65.0e-9+at_hold_a0*1e-9
  let p8 = 65.2e-9+at_hold_a0*1e-9
  let p9 = 85.0e-9+at_hold_a0*1e-9
  let p10 = 85.2e-9+at_hold_a0*1e-9
  alter @va0[pwl] = [ 0 0 $&p1 0 $&p2 1 $&p3 1 $&p4 0 $&p5 0 $&p6 1 $&p7 1 $&p8 0 $&p9 0 $&p10 1 ]
  let p1 = 25.0e-9-at_setup_d0*1e-9
  let p2 = 25.2e-9-at_setup_d0*1e-9
  let p3 = 45.0e-9-at_setup_d0*1e-9
  let p4 = 45.2e-9-at_setup_d0*1e-9
  let p5 = 55.0e-9
  let p6 = 55.2e-9
  let p7 = 65.0e-9+at_hold_d0*1e-9
  let p8 = 65.2e-9+at_hold_d0*1e-9
  let p9 = 85.0e-9+at_hold_d0*1e-9
  let p10 = 85.2e-9+at_hold_d0*1e-9
  alter @vd0[pwl] = [ 0 0 $&p1 0 $&p2 1 $&p3 1 $&p4 0 $&p5 0 $&p6 1 $&p7 1 $&p8 0 $&p9 0 $&p10 1 ]
  tran 20p 91.5n 0 1n
  let vs = v(READY)[length(v(READY)) - 1]
  let half = vs/2

  * read each flop after edges 1 to 4 and the pin edges around them
  let clk1 = -1
  let clk2 = -1
  let clk3 = -1
  let clk4 = -1
  meas tran clk1 when v(CLK)=half rise=2
  meas tran clk2 when v(CLK)=half rise=3
  meas tran clk3 when v(CLK)=half rise=4
  meas tran clk4 when v(CLK)=half rise=5
  if clk1 < 0 | clk2 < 0 | clk3 < 0 | clk4 < 0
    echo "error: CLK has too few rising edges"
    quit 1
  end
  let q1 = -100
  let q2 = -100
  let q3 = -100
  let q4 = -100
  meas tran q1 find v(xctrl.CE_Q) at=31.0e-9
  meas tran q2 find v(xctrl.CE_Q) at=51.0e-9
  meas tran q3 find v(xctrl.CE_Q) at=71.0e-9
  meas tran q4 find v(xctrl.CE_Q) at=91.0e-9
  let x1 = -1
  let x2 = -1
  let x3 = -1
  let x4 = -1
  meas tran x1 when v(CE)=half rise=1
  meas tran x2 when v(CE)=half fall=1
  meas tran x3 when v(CE)=half fall=2
  meas tran x4 when v(CE)=half rise=3
  if q1 < -10 | q2 < -10 | q3 < -10 | q4 < -10 | x1 < 0 | x2 < 0 | x3 < 0 | x4 < 0
    echo "error: a measure of ce failed"
    quit 1
  end
  * In a let, > and < would redirect the output, so the comparisons are gt and lt.
  let setup_pass = (q1 gt half) & (q2 lt half)
  let hold_pass = (q3 gt half) & (q4 lt half)
  let setup_pin = 1e9*(clk1 - x1)
  if 1e9*(clk2 - x2) > setup_pin
    let setup_pin = 1e9*(clk2 - x2)
  end
  let hold_pin = 1e9*(x3 - clk3)
  if 1e9*(x4 - clk4) > hold_pin
    let hold_pin = 1e9*(x4 - clk4)
  end
  if step = 0 & setup_pass = 1
    echo "error: setup of ce passes at the low end of the bracket"
    let ok_setup_ce = 0
  end
  if step = 1 & setup_pass = 0
    echo "error: setup of ce fails at the high end of the bracket"
    let ok_setup_ce = 0
  end
  if setup_pass
    let hi_setup_ce = at_setup_ce
    let pin_setup_ce = setup_pin
  else
    let lo_setup_ce = at_setup_ce
  end
  if step = 0 & hold_pass = 1
    echo "error: hold of ce passes at the low end of the bracket"
    let ok_hold_ce = 0
  end
  if step = 1 & hold_pass = 0
    echo "error: hold of ce fails at the high end of the bracket"
    let ok_hold_ce = 0
  end
  if hold_pass
    let hi_hold_ce = at_hold_ce
    let pin_hold_ce = hold_pin
  else
    let lo_hold_ce = at_hold_ce
  end
  let q1 = -100
  let q2 = -100
  let q3 = -100
  let q4 = -100
  meas tran q1 find v(xctrl.WE_Q) at=31.0e-9
  meas tran q2 find v(xctrl.WE_Q) at=51.0e-9
  meas tran q3 find v(xctrl.WE_Q) at=71.0e-9
  meas tran q4 find v(xctrl.WE_Q) at=91.0e-9
  let x1 = -1
  let x2 = -1
  let x3 = -1
  let x4 = -1
  meas tran x1 when v(WE)=half rise=1
  meas tran x2 when v(WE)=half fall=1
  meas tran x3 when v(WE)=half fall=2
  meas tran x4 when v(WE)=half rise=3
  if q1 < -10 | q2 < -10 | q3 < -10 | q4 < -10 | x1 < 0 | x2 < 0 | x3 < 0 | x4 < 0
    echo "error: a measure of we failed"
    quit 1
  end
  * In a let, > and < would redirect the output, so the comparisons are gt and lt.
  let setup_pass = (q1 gt half) & (q2 lt half)
  let hold_pass = (q3 gt half) & (q4 lt half)
  let setup_pin = 1e9*(clk1 - x1)
  if 1e9*(clk2 - x2) > setup_pin
    let setup_pin = 1e9*(clk2 - x2)
  end
  let hold_pin = 1e9*(x3 - clk3)
  if 1e9*(x4 - clk4) > hold_pin
    let hold_pin = 1e9*(x4 - clk4)
  end
  if step = 0 & setup_pass = 1
    echo "error: setup of we passes at the low end of the bracket"
    let ok_setup_we = 0
  end
  if step = 1 & setup_pass = 0
    echo "error: setup of we fails at the high end of the bracket"
    let ok_setup_we = 0
  end
  if setup_pass
    let hi_setup_we = at_setup_we
    let pin_setup_we = setup_pin
  else
    let lo_setup_we = at_setup_we
  end
  if step = 0 & hold_pass = 1
    echo "error: hold of we passes at the low end of the bracket"
    let ok_hold_we = 0
  end
  if step = 1 & hold_pass = 0
    echo "error: hold of we fails at the high end of the bracket"
    let ok_hold_we = 0
  end
  if hold_pass
    let hi_hold_we = at_hold_we
    let pin_hold_we = hold_pin
  else
    let lo_hold_we = at_hold_we
  end
  let q1 = -100
  let q2 = -100
  let q3 = -100
  let q4 = -100
  meas tran q1 find v(AQ0) at=31.0e-9
  meas tran q2 find v(AQ0) at=51.0e-9
  meas tran q3 find v(AQ0) at=71.0e-9
  meas tran q4 find v(AQ0) at=91.0e-9
  let x1 = -1
  let x2 = -1
  let x3 = -1
  let x4 = -1
  meas tran x1 when v(A0)=half rise=1
  meas tran x2 when v(A0)=half fall=1
  meas tran x3 when v(A0)=half fall=2
  meas tran x4 when v(A0)=half rise=3
  if q1 < -10 | q2 < -10 | q3 < -10 | q4 < -10 | x1 < 0 | x2 < 0 | x3 < 0 | x4 < 0
    echo "error: a measure of a0 failed"
    quit 1
  end
  * In a let, > and < would redirect the output, so the comparisons are gt and lt.
  let setup_pass = (q1 gt half) & (q2 lt half)
  let hold_pass = (q3 gt half) & (q4 lt half)
  let setup_pin = 1e9*(clk1 - x1)
  if 1e9*(clk2 - x2) > setup_pin
    let setup_pin = 1e9*(clk2 - x2)
  end
  let hold_pin = 1e9*(x3 - clk3)
  if 1e9*(x4 - clk4) > hold_pin
    let hold_pin = 1e9*(x4 - clk4)
  end
  if step = 0 & setup_pass = 1
    echo "error: setup of a0 passes at the low end of the bracket"
    let ok_setup_a0 = 0
  end
  if step = 1 & setup_pass = 0
    echo "error: setup of a0 fails at the high end of the bracket"
    let ok_setup_a0 = 0
  end
  if setup_pass
    let hi_setup_a0 = at_setup_a0
    let pin_setup_a0 = setup_pin
  else
    let lo_setup_a0 = at_setup_a0
  end
  if step = 0 & hold_pass = 1
    echo "error: hold of a0 passes at the low end of the bracket"
    let ok_hold_a0 = 0
  end
  if step = 1 & hold_pass = 0
    echo "error: hold of a0 fails at the high end of the bracket"
    let ok_hold_a0 = 0
  end
  if hold_pass
    let hi_hold_a0 = at_hold_a0
    let pin_hold_a0 = hold_pin
  else
    let lo_hold_a0 = at_hold_a0
  end
  let q1 = -100
  let q2 = -100
  let q3 = -100
  let q4 = -100
  meas tran q1 find v(WDATA0) at=31.0e-9
  meas tran q2 find v(WDATA0) at=51.0e-9
  meas tran q3 find v(WDATA0) at=71.0e-9
  meas tran q4 find v(WDATA0) at=91.0e-9
  let x1 = -1
  let x2 = -1
  let x3 = -1
  let x4 = -1
  meas tran x1 when v(D0)=half rise=1
  meas tran x2 when v(D0)=half fall=1
  meas tran x3 when v(D0)=half fall=2
  meas tran x4 when v(D0)=half rise=3
  if q1 < -10 | q2 < -10 | q3 < -10 | q4 < -10 | x1 < 0 | x2 < 0 | x3 < 0 | x4 < 0
    echo "error: a measure of d0 failed"
    quit 1
  end
  * In a let, > and < would redirect the output, so the comparisons are gt and lt.
  let setup_pass = (q1 gt half) & (q2 lt half)
  let hold_pass = (q3 gt half) & (q4 lt half)
  let setup_pin = 1e9*(clk1 - x1)
  if 1e9*(clk2 - x2) > setup_pin
    let setup_pin = 1e9*(clk2 - x2)
  end
  let hold_pin = 1e9*(x3 - clk3)
  if 1e9*(x4 - clk4) > hold_pin
    let hold_pin = 1e9*(x4 - clk4)
  end
  if step = 0 & setup_pass = 1
    echo "error: setup of d0 passes at the low end of the bracket"
    let ok_setup_d0 = 0
  end
  if step = 1 & setup_pass = 0
    echo "error: setup of d0 fails at the high end of the bracket"
    let ok_setup_d0 = 0
  end
  if setup_pass
    let hi_setup_d0 = at_setup_d0
    let pin_setup_d0 = setup_pin
  else
    let lo_setup_d0 = at_setup_d0
  end
  if step = 0 & hold_pass = 1
    echo "error: hold of d0 passes at the low end of the bracket"
    let ok_hold_d0 = 0
  end
  if step = 1 & hold_pass = 0
    echo "error: hold of d0 fails at the high end of the bracket"
    let ok_hold_d0 = 0
  end
  if hold_pass
    let hi_hold_d0 = at_hold_d0
    let pin_hold_d0 = hold_pin
  else
    let lo_hold_d0 = at_hold_d0
  end
  destroy all
  let step = step + 1
end

* print the pin offsets at the passing end of each search
if ok_setup_ce
  echo "setup_ce_ns = $&pin_setup_ce"
end
if ok_hold_ce
  echo "hold_ce_ns = $&pin_hold_ce"
end
if ok_setup_we
  echo "setup_we_ns = $&pin_setup_we"
end
if ok_hold_we
  echo "hold_we_ns = $&pin_hold_we"
end
if ok_setup_a0
  echo "setup_a0_ns = $&pin_setup_a0"
end
if ok_hold_a0
  echo "hold_a0_ns = $&pin_hold_a0"
end
if ok_setup_d0
  echo "setup_d0_ns = $&pin_setup_d0"
end
if ok_hold_d0
  echo "hold_d0_ns = $&pin_hold_d0"
end
shell python3 $ROOT/measure/cpu.py
.endc
.end
