* model_wordline: clock to RDEN and WREN, and to the read and write wordlines
* Typed out by scripts/gen_model.py: edit the script, not this file.

.options klu bypass=1

* supply
vsup vsup 0 {vdd}
rsup vsup vdd 0.5

* clock and requests, a flop's clock-to-Q after the rising edge
* Any code serves: here the delay line is only RDEN's load.
.param held_code=8
vclock clock_in 0 pulse(0 {vdd} 4.9n 200p 200p 9.8n 20n)
xbclock clock_in 0 0 vdd vdd CLK sky130_fd_sc_hd__clkbuf_4
vready ready_in 0 pwl(
+ 0n {vdd} 65.4n {vdd} 65.6n 0)
vce ce_in 0 pwl(
+ 0n {vdd})
vwe we_in 0 pwl(
+ 0n 0 45.4n 0 45.6n {vdd} 65.4n {vdd} 65.6n 0)
va0 a0_in 0 pwl(
+ 0n 0 5.4n 0 5.6n {vdd} 25.4n {vdd} 25.6n 0 45.4n 0
+ 45.6n {vdd})
va1 a1_in 0 pwl(
+ 0n {vdd})
va2 a2_in 0 pwl(
+ 0n {vdd})
va3 a3_in 0 pwl(
+ 0n {vdd})
vcal_sel cal_sel_in 0 pwl(
+ 0n 0 65.4n 0 65.6n {vdd})
vcal_we cal_we_in 0 pwl(
+ 0n 0)
vcal_re cal_re_in 0 pwl(
+ 0n 0 65.4n 0 65.6n {vdd})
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

.control
set num_threads=1
save CLK RDEN WREN RWL14 RWL15 RWL16 WWL15 vdd
tran 20p 97n 0 1n
let half = 0.5*v(vdd)[0]
let clk_rden = -1
meas tran clk_rden trig v(CLK) val=$&half rise=1 td=24n targ v(RDEN) val=$&half rise=1 td=24n
let clk_rden_next = -1
meas tran clk_rden_next trig v(CLK) val=$&half rise=1 td=44n targ v(RDEN) val=$&half rise=1 td=44n
let clk_fall_rden = -1
meas tran clk_fall_rden trig v(CLK) val=$&half fall=1 td=24n targ v(RDEN) val=$&half fall=1 td=24n
let clk_fall_rden_next = -1
meas tran clk_fall_rden_next trig v(CLK) val=$&half fall=1 td=44n targ v(RDEN) val=$&half fall=1 td=44n
let rden_rwl = -1
meas tran rden_rwl trig v(RDEN) val=$&half rise=1 td=24n targ v(RWL15) val=$&half rise=1 td=24n
let rden_rwl_next = -1
meas tran rden_rwl_next trig v(RDEN) val=$&half rise=1 td=44n targ v(RWL14) val=$&half rise=1 td=44n
let clk_wren = -1
meas tran clk_wren trig v(CLK) val=$&half rise=1 td=64n targ v(WREN) val=$&half rise=1 td=64n
let wren_wwl = -1
meas tran wren_wwl trig v(WREN) val=$&half rise=1 td=64n targ v(WWL15) val=$&half rise=1 td=64n
let rden_rwl16 = -1
meas tran rden_rwl16 trig v(RDEN) val=$&half rise=1 td=84n targ v(RWL16) val=$&half rise=1 td=84n
let clk_to_rden_ns = clk_rden*1e9
let clk_to_rden_next_ns = clk_rden_next*1e9
let rden_fall_ns = clk_fall_rden*1e9
let rden_fall_next_ns = clk_fall_rden_next*1e9
let rden_to_rwl_ns = rden_rwl*1e9
let rden_to_rwl_next_ns = rden_rwl_next*1e9
let clk_to_wren_ns = clk_wren*1e9
let wren_to_wwl_ns = wren_wwl*1e9
let rden_to_rwl16_ns = rden_rwl16*1e9
print clk_to_rden_ns clk_to_rden_next_ns rden_fall_ns rden_fall_next_ns
print rden_to_rwl_ns rden_to_rwl_next_ns clk_to_wren_ns wren_to_wwl_ns rden_to_rwl16_ns
.endc

.end
