* tonwell8 macro bench
* Typed out by scripts/gen_benches.py: edit the script, not this file.

.include $ROOT/spice/t8_array.spice
.include $ROOT/spice/tonwell8.spice

* logic, bench core and their bridges
* The input threshold is one fixed voltage, because the recal bench moves the supply and
* a band between two thresholds gives an unknown state that Verilog counts as an extra
* clock edge on slow edges. Output edges and delays are those of a synthesised kit cell.
.model tonwell8_cal_model d_cosim simulation="$ROOT/build/cosim/tonwell8_cal.so" delay=300p
* Two d_cosim instances must pass cm_irreversible() different values, or ngspice crashes.
* The bench core is built by Verilator with no timing and acts only on the clock's edges.
.model t8_core_model d_cosim simulation="$ROOT/build/cosim/t8_core_macro.so"
+ delay=100p irreversible=2
.model t8_to_logic adc_bridge in_low=0.7 in_high=0.7 rise_delay=20p fall_delay=20p
.model t8_from_logic dac_bridge out_low=0 out_high={vdd} out_undef={(vdd)/2}
+ input_load=2f t_rise=100p t_fall=100p

* XSPICE lowers trtol to 1 when a deck holds code models, which triples the time points.
* The usual 7 is kept, since every bridge edge is a breakpoint of its own.
.options klu xtrtol=7
* A device whose terminal voltages have not moved since the last iteration keeps its
* evaluation (bypass), which took 14% off the transient of this deck at tt.
.options bypass=1

* supplies
* The supplies ramp up from zero and the run skips the operating point, which takes
* minutes on this many devices and leaves the latches metastable. The macro has its own
* source, so power counts the macro alone.
vmacro SUPPLY 0 pwl(0 0 20n {vdd})
rmacro SUPPLY VDD 0.5
vbench VBENCH 0 pwl(0 0 20n {vdd})
rbench VBENCH VDRIVE 0.5

* clock source, gated by the bench core
vclock CLOCK 0 pulse(0 {vdd} 10n 200p 200p 9.8n 20n)
rclock CLOCK CLOCK_R 50
xclock_buffer CLOCK_R 0 0 VDRIVE VDRIVE CLK_SRC sky130_fd_sc_hd__clkbuf_2

* bench core
xready_tap READY 0 0 VDRIVE VDRIVE READY_TAP sky130_fd_sc_hd__buf_1
abench_in [CLK_SRC READY_TAP] [clock_d ready_d] t8_to_logic
* d_cosim puts the first node of a list on the top bit of the vector.
acore [clock_d ready_d] [done_d d_odd_d d_even_d a3_d a2_d a1_d a0_d we_d ce_d recal_d rst_n_d
+ clk_on_d] t8_core_model
abench_out [clk_on_d rst_n_d recal_d ce_d we_d a0_d a1_d a2_d a3_d d_even_d d_odd_d done_d]
+ [CLK_ON_L RST_N_L RECAL_L CE_L WE_L A0_L A1_L A2_L A3_L D_EVEN_L D_ODD_L DONE_L]
+ t8_from_logic

* core registers
* Requests leave kit flip-flops a clock-to-Q after the rising edge of CLK, as from a
* core, and reset clears the control registers. The data is always a checkerboard or
* its inverse, so one flip-flop drives the even bits and one the odd bits, each pin
* through a driver of its own.
xdrive_clk CLK_SRC CLK_ON_L 0 0 VDRIVE VDRIVE CLK sky130_fd_sc_hd__and2_4
xreg_recal CLK RECAL_L RST_N_L 0 0 VDRIVE VDRIVE RECAL_Q sky130_fd_sc_hd__dfrtp_1
xreg_ce CLK CE_L RST_N_L 0 0 VDRIVE VDRIVE CE_Q sky130_fd_sc_hd__dfrtp_1
xreg_we CLK WE_L RST_N_L 0 0 VDRIVE VDRIVE WE_Q sky130_fd_sc_hd__dfrtp_1
xreg_a0 CLK A0_L 0 0 VDRIVE VDRIVE A0_Q sky130_fd_sc_hd__dfxtp_1
xreg_a1 CLK A1_L 0 0 VDRIVE VDRIVE A1_Q sky130_fd_sc_hd__dfxtp_1
xreg_a2 CLK A2_L 0 0 VDRIVE VDRIVE A2_Q sky130_fd_sc_hd__dfxtp_1
xreg_a3 CLK A3_L 0 0 VDRIVE VDRIVE A3_Q sky130_fd_sc_hd__dfxtp_1
xreg_d_even CLK D_EVEN_L 0 0 VDRIVE VDRIVE D_EVEN_Q sky130_fd_sc_hd__dfxtp_1
xreg_d_odd CLK D_ODD_L 0 0 VDRIVE VDRIVE D_ODD_Q sky130_fd_sc_hd__dfxtp_1

* input drivers
* Kit buffers give every input a real edge and source impedance.
xdrive_rst_n RST_N_L 0 0 VDRIVE VDRIVE RST_N sky130_fd_sc_hd__buf_2
xdrive_recal RECAL_Q 0 0 VDRIVE VDRIVE RECAL sky130_fd_sc_hd__buf_2
xdrive_ce CE_Q 0 0 VDRIVE VDRIVE CE sky130_fd_sc_hd__buf_2
xdrive_we WE_Q 0 0 VDRIVE VDRIVE WE sky130_fd_sc_hd__buf_2
xdrive_a0 A0_Q 0 0 VDRIVE VDRIVE A0 sky130_fd_sc_hd__buf_2
xdrive_a1 A1_Q 0 0 VDRIVE VDRIVE A1 sky130_fd_sc_hd__buf_2
xdrive_a2 A2_Q 0 0 VDRIVE VDRIVE A2 sky130_fd_sc_hd__buf_2
xdrive_a3 A3_Q 0 0 VDRIVE VDRIVE A3 sky130_fd_sc_hd__buf_2
xdrive_d0 D_EVEN_Q 0 0 VDRIVE VDRIVE D0 sky130_fd_sc_hd__buf_2
xdrive_d1 D_ODD_Q 0 0 VDRIVE VDRIVE D1 sky130_fd_sc_hd__buf_2
xdrive_d2 D_EVEN_Q 0 0 VDRIVE VDRIVE D2 sky130_fd_sc_hd__buf_2
xdrive_d3 D_ODD_Q 0 0 VDRIVE VDRIVE D3 sky130_fd_sc_hd__buf_2
xdrive_d4 D_EVEN_Q 0 0 VDRIVE VDRIVE D4 sky130_fd_sc_hd__buf_2
xdrive_d5 D_ODD_Q 0 0 VDRIVE VDRIVE D5 sky130_fd_sc_hd__buf_2
xdrive_d6 D_EVEN_Q 0 0 VDRIVE VDRIVE D6 sky130_fd_sc_hd__buf_2
xdrive_d7 D_ODD_Q 0 0 VDRIVE VDRIVE D7 sky130_fd_sc_hd__buf_2
xdrive_d8 D_EVEN_Q 0 0 VDRIVE VDRIVE D8 sky130_fd_sc_hd__buf_2
xdrive_d9 D_ODD_Q 0 0 VDRIVE VDRIVE D9 sky130_fd_sc_hd__buf_2
xdrive_d10 D_EVEN_Q 0 0 VDRIVE VDRIVE D10 sky130_fd_sc_hd__buf_2
xdrive_d11 D_ODD_Q 0 0 VDRIVE VDRIVE D11 sky130_fd_sc_hd__buf_2
xdrive_d12 D_EVEN_Q 0 0 VDRIVE VDRIVE D12 sky130_fd_sc_hd__buf_2
xdrive_d13 D_ODD_Q 0 0 VDRIVE VDRIVE D13 sky130_fd_sc_hd__buf_2
xdrive_d14 D_EVEN_Q 0 0 VDRIVE VDRIVE D14 sky130_fd_sc_hd__buf_2
xdrive_d15 D_ODD_Q 0 0 VDRIVE VDRIVE D15 sky130_fd_sc_hd__buf_2

* macro, each block's rail through a probe of its own
* The probes are zero-volt sources of the bench on the pins of tonwell8_core, which
* tonwell8 ties to its one VDD, so the circuit is the macro's and power by block
* needs no second run.
vrail_ctrl VDD VDD_CTRL 0
vrail_dec VDD VDD_DEC 0
vrail_array VDD VDD_ARRAY 0
vrail_delay VDD VDD_DELAY 0
vrail_read VDD VDD_READ 0
vrail_write VDD VDD_WRITE 0
vrail_logic VDD VDD_LOGIC 0
xdut VDD_CTRL VDD_DEC VDD_ARRAY VDD_DELAY VDD_READ VDD_WRITE VDD_LOGIC 0 CLK RST_N RECAL CE WE
+ A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8
+ Q9 Q10 Q11 Q12 Q13 Q14 Q15 READY CAL_FAIL CAL_CODE0 CAL_CODE1 CAL_CODE2 CAL_CODE3
+ tonwell8_core

* output loads: a kit flip-flop's D input (1.68 fF in the kit's Liberty for
* sky130_fd_sc_hd__dfxtp_1 at tt, 1.8 V, 25 C) and 10 fF of wire. The flip-flop itself
* is left out: its 24 devices a bit would add 384 to the deck, and the cost of loading
* a deck grows with the square of its devices.
cload0 Q0 0 11.68f
cload1 Q1 0 11.68f
cload2 Q2 0 11.68f
cload3 Q3 0 11.68f
cload4 Q4 0 11.68f
cload5 Q5 0 11.68f
cload6 Q6 0 11.68f
cload7 Q7 0 11.68f
cload8 Q8 0 11.68f
cload9 Q9 0 11.68f
cload10 Q10 0 11.68f
cload11 Q11 0 11.68f
cload12 Q12 0 11.68f
cload13 Q13 0 11.68f
cload14 Q14 0 11.68f
cload15 Q15 0 11.68f

* step bound while calibrating at 1.4 V
* A sine on a capacitor of its own holds ngspice's step to about 0.18 ns through
* its truncation error while READY is low, so that the calibration's reads are
* timed finely, and lets it grow once READY rises. It is off at 1.8 V and 1.95 V.
.param steplim_on = {vdd < 1.5 ? 1 : 0}
bsteplim STEPLIM 0 v = steplim_on * (v(READY) < 0.7 ? sin(2 * 3.14159265 * 600e6 * time) : 0)
csteplim STEPLIM 0 1p

.control
set num_threads=1
save v(CLK) v(RST_N) v(READY) v(CAL_FAIL) v(CAL_CODE0) v(CAL_CODE1) v(CAL_CODE2) v(CAL_CODE3)
+ v(CE) v(WE) v(RECAL) v(A0) v(A1) v(A2) v(A3) v(D0) v(D1) v(D2) v(D3) v(D4) v(D5) v(D6) v(D7)
+ v(D8) v(D9) v(D10) v(D11) v(D12) v(D13) v(D14) v(D15) v(Q0) v(Q1) v(Q2) v(Q3) v(Q4) v(Q5)
+ v(Q6) v(Q7) v(Q8) v(Q9) v(Q10) v(Q11) v(Q12) v(Q13) v(Q14) v(Q15) v(VDD) v(xdut.SAE)
+ v(xdut.RDEN) i(vmacro) v(xdut.PCH_N) v(xdut.SEN) v(xdut.RBL0) i(vrail_ctrl) i(vrail_dec)
+ i(vrail_array) i(vrail_delay) i(vrail_read) i(vrail_write) i(vrail_logic)
* DONE_L is saved as well, because the stop condition can only read a saved vector.
save v(DONE_L)
* The core raises DONE at the end of its standby window, which ends the run.
stop when v(DONE_L) > 0.7
* The step may grow to 1 ns once calibration is done (STEPLIM above).
tran 20p 3.2u 0 1n uic
shell python3 $ROOT/measure/cpu.py
* The raw time points are written, because linearize would pad a stopped run with
* zeros up to the nominal end.
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(CLK) v(RST_N) v(READY) v(CAL_FAIL) v(CAL_CODE0) v(CAL_CODE1) v(CAL_CODE2)
+ v(CAL_CODE3) v(CE) v(WE) v(RECAL) v(A0) v(A1) v(A2) v(A3) v(D0) v(D1) v(D2) v(D3) v(D4) v(D5)
+ v(D6) v(D7) v(D8) v(D9) v(D10) v(D11) v(D12) v(D13) v(D14) v(D15) v(Q0) v(Q1) v(Q2) v(Q3)
+ v(Q4) v(Q5) v(Q6) v(Q7) v(Q8) v(Q9) v(Q10) v(Q11) v(Q12) v(Q13) v(Q14) v(Q15) v(VDD)
+ v(xdut.SAE) v(xdut.RDEN) i(vmacro) v(xdut.PCH_N) v(xdut.SEN) v(xdut.RBL0) i(vrail_ctrl)
+ i(vrail_dec) i(vrail_array) i(vrail_delay) i(vrail_read) i(vrail_write) i(vrail_logic)
.endc

.end
