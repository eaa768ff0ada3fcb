* cosim: calibration logic through d_cosim against a replica that passes from code 5

* logic and bridges
* d_cosim maps the first node of each list to the most significant bit of
* its vector, so din and dout are listed from bit 18 and bit 9 down.
.model cal_logic d_cosim simulation="$ROOT/build/cosim/tonwell8_cal.so" delay=300p
.model to_logic adc_bridge in_low={0.35*vdd} in_high={0.65*vdd} rise_delay=20p fall_delay=20p
.model from_logic dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ input_load=2f t_rise=100p t_fall=100p

* supply
vsupply SUPPLY 0 {vdd}
rsupply SUPPLY VDD 0.5

* clock, 50 MHz, first rising edge at 10 ns
vclock CLOCK_SOURCE 0 pulse(0 {vdd} 10n 200p 200p 9.8n 20n)
rclock CLOCK_SOURCE CLK 50
xclock_drive CLK 0 0 VDD VDD CLK_BUF sky130_fd_sc_hd__buf_2

* reset released after two cycles, recal held low
vreset RESET_SOURCE 0 pwl(0 0 45n 0 45.2n {vdd})
rreset RESET_SOURCE RST_N 50
xreset_drive RST_N 0 0 VDD VDD RST_N_BUF sky130_fd_sc_hd__buf_2
vrecal RECAL_SOURCE 0 0
rrecal RECAL_SOURCE RECAL 50
xrecal_drive RECAL 0 0 VDD VDD RECAL_BUF sky130_fd_sc_hd__buf_2

* replica stand-in
* Even bits read 1 (SAE too early on a discharging bitline) until code 5, odd
* bits always read 1. The code changes only after the edge that samples q.
xpass_low CODE0 CODE1 0 0 VDD VDD CODE_LOW sky130_fd_sc_hd__or2_1
xpass CODE2 CODE_LOW CODE3 0 0 VDD VDD PASS sky130_fd_sc_hd__a21o_1
xeven PASS 0 0 VDD VDD Q_EVEN sky130_fd_sc_hd__inv_1
xq0 Q_EVEN 0 0 VDD VDD Q0 sky130_fd_sc_hd__buf_2
xq1 VDD 0 0 VDD VDD Q1 sky130_fd_sc_hd__buf_2
xq2 Q_EVEN 0 0 VDD VDD Q2 sky130_fd_sc_hd__buf_2
xq3 VDD 0 0 VDD VDD Q3 sky130_fd_sc_hd__buf_2
xq4 Q_EVEN 0 0 VDD VDD Q4 sky130_fd_sc_hd__buf_2
xq5 VDD 0 0 VDD VDD Q5 sky130_fd_sc_hd__buf_2
xq6 Q_EVEN 0 0 VDD VDD Q6 sky130_fd_sc_hd__buf_2
xq7 VDD 0 0 VDD VDD Q7 sky130_fd_sc_hd__buf_2
xq8 Q_EVEN 0 0 VDD VDD Q8 sky130_fd_sc_hd__buf_2
xq9 VDD 0 0 VDD VDD Q9 sky130_fd_sc_hd__buf_2
xq10 Q_EVEN 0 0 VDD VDD Q10 sky130_fd_sc_hd__buf_2
xq11 VDD 0 0 VDD VDD Q11 sky130_fd_sc_hd__buf_2
xq12 Q_EVEN 0 0 VDD VDD Q12 sky130_fd_sc_hd__buf_2
xq13 VDD 0 0 VDD VDD Q13 sky130_fd_sc_hd__buf_2
xq14 Q_EVEN 0 0 VDD VDD Q14 sky130_fd_sc_hd__buf_2
xq15 VDD 0 0 VDD VDD Q15 sky130_fd_sc_hd__buf_2

* logic inputs
abridge_in [CLK_BUF RST_N_BUF RECAL_BUF Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15]
+ [clk_d rst_n_d recal_d q_d0 q_d1 q_d2 q_d3 q_d4 q_d5 q_d6 q_d7 q_d8 q_d9 q_d10 q_d11 q_d12
+ q_d13 q_d14 q_d15] to_logic

acal [q_d15 q_d14 q_d13 q_d12 q_d11 q_d10 q_d9 q_d8 q_d7 q_d6 q_d5 q_d4 q_d3 q_d2 q_d1 q_d0
+ recal_d rst_n_d clk_d] [recal_seen_d fail_d ready_d code_d3 code_d2 code_d1 code_d0 cal_pat_d
+ cal_re_d cal_we_d cal_sel_d] cal_logic

* logic outputs
abridge_out [cal_sel_d cal_we_d cal_re_d cal_pat_d code_d0 code_d1 code_d2 code_d3 ready_d fail_d
+ recal_seen_d] [CAL_SEL_L CAL_WE_L CAL_RE_L CAL_PAT_L CODE_L0 CODE_L1 CODE_L2 CODE_L3 READY_L
+ FAIL_L RECAL_SEEN_L] from_logic
xsel CAL_SEL_L 0 0 VDD VDD CAL_SEL sky130_fd_sc_hd__buf_2
xwe CAL_WE_L 0 0 VDD VDD CAL_WE sky130_fd_sc_hd__buf_2
xre CAL_RE_L 0 0 VDD VDD CAL_RE sky130_fd_sc_hd__buf_2
xpat CAL_PAT_L 0 0 VDD VDD CAL_PAT sky130_fd_sc_hd__buf_2
xcode0 CODE_L0 0 0 VDD VDD CODE0 sky130_fd_sc_hd__buf_2
xcode1 CODE_L1 0 0 VDD VDD CODE1 sky130_fd_sc_hd__buf_2
xcode2 CODE_L2 0 0 VDD VDD CODE2 sky130_fd_sc_hd__buf_2
xcode3 CODE_L3 0 0 VDD VDD CODE3 sky130_fd_sc_hd__buf_2
xready READY_L 0 0 VDD VDD READY sky130_fd_sc_hd__buf_2
xfail FAIL_L 0 0 VDD VDD FAIL sky130_fd_sc_hd__buf_2

.control
set num_threads=1
save v(CLK) v(RST_N) v(READY) v(FAIL) v(CODE0) v(CODE1) v(CODE2) v(CODE3) v(CAL_RE) v(CAL_WE)
+ v(CAL_SEL) v(CAL_PAT) v(Q0) v(Q1) v(VDD)
tran 20p 1.4u

* count edges from reset release to ready
meas tran supply avg v(VDD) from=1n to=5n
let half = 0.5*supply
meas tran t_release when v(RST_N)=$&half rise=1
meas tran t_ready when v(READY)=$&half rise=1
let first_edge = 10.1n + 20n*ceil((t_release - 10.1n)/20n)
let cal_cycles = floor((t_ready - first_edge)/20n) + 1
echo "cal_cycles = $&cal_cycles"

* read the held code and flag
let t_hold = t_ready + 5n
meas tran v_code0 find v(CODE0) at=$&t_hold
meas tran v_code1 find v(CODE1) at=$&t_hold
meas tran v_code2 find v(CODE2) at=$&t_hold
meas tran v_code3 find v(CODE3) at=$&t_hold
meas tran v_fail find v(FAIL) at=$&t_hold
let cal_code = (v_code0 gt half) + 2*(v_code1 gt half) + 4*(v_code2 gt half) + 8*(v_code3 gt half)
let cal_fail = v_fail gt half
echo "cal_code = $&cal_code"
echo "cal_fail = $&cal_fail"

* check that the logic writes once and then only reads
meas tran t_write when v(CAL_WE)=$&half rise=1
meas tran t_first_read when v(CAL_RE)=$&half rise=1
let write_before_read = t_write lt t_first_read
echo "write_before_read = $&write_before_read"
shell python3 $ROOT/measure/cpu.py
.endc

.end
