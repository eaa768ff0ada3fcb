* tonwell8 macro bench
* written by scripts/gen_benches.py, do not edit

.include $ROOT/spice/t8_array.spice
.include $ROOT/spice/t8_tile_load.spice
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
acore [clock_d ready_d] [d_d15 d_d14 d_d13 d_d12 d_d11 d_d10 d_d9 d_d8 d_d7 d_d6 d_d5 d_d4 d_d3
+ d_d2 d_d1 d_d0 a_d3 a_d2 a_d1 a_d0 we_d ce_d recal_d rst_n_d clk_on_d] t8_core_model
abench_out [clk_on_d rst_n_d recal_d ce_d we_d a_d0 a_d1 a_d2 a_d3 d_d0 d_d1 d_d2 d_d3 d_d4
+ d_d5 d_d6 d_d7 d_d8 d_d9 d_d10 d_d11 d_d12 d_d13 d_d14 d_d15] [CLK_ON_L RST_N_L RECAL_L CE_L
+ WE_L A_L0 A_L1 A_L2 A_L3 D_L0 D_L1 D_L2 D_L3 D_L4 D_L5 D_L6 D_L7 D_L8 D_L9 D_L10 D_L11 D_L12
+ D_L13 D_L14 D_L15] t8_from_logic

* input drivers
* Kit buffers give every input a real edge and source impedance.
xdrive_clk CLK_SRC CLK_ON_L 0 0 VDRIVE VDRIVE CLK sky130_fd_sc_hd__and2_4
xdrive_rst_n RST_N_L 0 0 VDRIVE VDRIVE RST_N sky130_fd_sc_hd__buf_2
xdrive_recal RECAL_L 0 0 VDRIVE VDRIVE RECAL sky130_fd_sc_hd__buf_2
xdrive_ce CE_L 0 0 VDRIVE VDRIVE CE sky130_fd_sc_hd__buf_2
xdrive_we WE_L 0 0 VDRIVE VDRIVE WE sky130_fd_sc_hd__buf_2
xdrive_a0 A_L0 0 0 VDRIVE VDRIVE A0 sky130_fd_sc_hd__buf_2
xdrive_a1 A_L1 0 0 VDRIVE VDRIVE A1 sky130_fd_sc_hd__buf_2
xdrive_a2 A_L2 0 0 VDRIVE VDRIVE A2 sky130_fd_sc_hd__buf_2
xdrive_a3 A_L3 0 0 VDRIVE VDRIVE A3 sky130_fd_sc_hd__buf_2
xdrive_d0 D_L0 0 0 VDRIVE VDRIVE D0 sky130_fd_sc_hd__buf_2
xdrive_d1 D_L1 0 0 VDRIVE VDRIVE D1 sky130_fd_sc_hd__buf_2
xdrive_d2 D_L2 0 0 VDRIVE VDRIVE D2 sky130_fd_sc_hd__buf_2
xdrive_d3 D_L3 0 0 VDRIVE VDRIVE D3 sky130_fd_sc_hd__buf_2
xdrive_d4 D_L4 0 0 VDRIVE VDRIVE D4 sky130_fd_sc_hd__buf_2
xdrive_d5 D_L5 0 0 VDRIVE VDRIVE D5 sky130_fd_sc_hd__buf_2
xdrive_d6 D_L6 0 0 VDRIVE VDRIVE D6 sky130_fd_sc_hd__buf_2
xdrive_d7 D_L7 0 0 VDRIVE VDRIVE D7 sky130_fd_sc_hd__buf_2
xdrive_d8 D_L8 0 0 VDRIVE VDRIVE D8 sky130_fd_sc_hd__buf_2
xdrive_d9 D_L9 0 0 VDRIVE VDRIVE D9 sky130_fd_sc_hd__buf_2
xdrive_d10 D_L10 0 0 VDRIVE VDRIVE D10 sky130_fd_sc_hd__buf_2
xdrive_d11 D_L11 0 0 VDRIVE VDRIVE D11 sky130_fd_sc_hd__buf_2
xdrive_d12 D_L12 0 0 VDRIVE VDRIVE D12 sky130_fd_sc_hd__buf_2
xdrive_d13 D_L13 0 0 VDRIVE VDRIVE D13 sky130_fd_sc_hd__buf_2
xdrive_d14 D_L14 0 0 VDRIVE VDRIVE D14 sky130_fd_sc_hd__buf_2
xdrive_d15 D_L15 0 0 VDRIVE VDRIVE D15 sky130_fd_sc_hd__buf_2

* macro
xdut VDD 0 CLK RST_N RECAL CE WE A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14
+ D15 Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 READY CAL_FAIL CAL_CODE0 CAL_CODE1
+ CAL_CODE2 CAL_CODE3 tonwell8

* output loads: a kit flip-flop's D input and 10 fF
xload0 CLK Q0 0 0 VDRIVE VDRIVE LOAD_Q0 sky130_fd_sc_hd__dfxtp_1
cload0 Q0 0 10f
xload1 CLK Q1 0 0 VDRIVE VDRIVE LOAD_Q1 sky130_fd_sc_hd__dfxtp_1
cload1 Q1 0 10f
xload2 CLK Q2 0 0 VDRIVE VDRIVE LOAD_Q2 sky130_fd_sc_hd__dfxtp_1
cload2 Q2 0 10f
xload3 CLK Q3 0 0 VDRIVE VDRIVE LOAD_Q3 sky130_fd_sc_hd__dfxtp_1
cload3 Q3 0 10f
xload4 CLK Q4 0 0 VDRIVE VDRIVE LOAD_Q4 sky130_fd_sc_hd__dfxtp_1
cload4 Q4 0 10f
xload5 CLK Q5 0 0 VDRIVE VDRIVE LOAD_Q5 sky130_fd_sc_hd__dfxtp_1
cload5 Q5 0 10f
xload6 CLK Q6 0 0 VDRIVE VDRIVE LOAD_Q6 sky130_fd_sc_hd__dfxtp_1
cload6 Q6 0 10f
xload7 CLK Q7 0 0 VDRIVE VDRIVE LOAD_Q7 sky130_fd_sc_hd__dfxtp_1
cload7 Q7 0 10f
xload8 CLK Q8 0 0 VDRIVE VDRIVE LOAD_Q8 sky130_fd_sc_hd__dfxtp_1
cload8 Q8 0 10f
xload9 CLK Q9 0 0 VDRIVE VDRIVE LOAD_Q9 sky130_fd_sc_hd__dfxtp_1
cload9 Q9 0 10f
xload10 CLK Q10 0 0 VDRIVE VDRIVE LOAD_Q10 sky130_fd_sc_hd__dfxtp_1
cload10 Q10 0 10f
xload11 CLK Q11 0 0 VDRIVE VDRIVE LOAD_Q11 sky130_fd_sc_hd__dfxtp_1
cload11 Q11 0 10f
xload12 CLK Q12 0 0 VDRIVE VDRIVE LOAD_Q12 sky130_fd_sc_hd__dfxtp_1
cload12 Q12 0 10f
xload13 CLK Q13 0 0 VDRIVE VDRIVE LOAD_Q13 sky130_fd_sc_hd__dfxtp_1
cload13 Q13 0 10f
xload14 CLK Q14 0 0 VDRIVE VDRIVE LOAD_Q14 sky130_fd_sc_hd__dfxtp_1
cload14 Q14 0 10f
xload15 CLK Q15 0 0 VDRIVE VDRIVE LOAD_Q15 sky130_fd_sc_hd__dfxtp_1
cload15 Q15 0 10f

.control
set num_threads=1
save v(CLK) v(RST_N) v(READY) v(CAL_FAIL) v(CAL_CODE0) v(CAL_CODE1) v(CAL_CODE2) v(CAL_CODE3)
+ v(CE) v(WE) v(RECAL) v(A0) v(A1) v(A2) v(A3) v(D0) v(D1) v(D2) v(D3) v(D4) v(D5) v(D6) v(D7)
+ v(D8) v(D9) v(D10) v(D11) v(D12) v(D13) v(D14) v(D15) v(Q0) v(Q1) v(Q2) v(Q3) v(Q4) v(Q5)
+ v(Q6) v(Q7) v(Q8) v(Q9) v(Q10) v(Q11) v(Q12) v(Q13) v(Q14) v(Q15) v(VDD) v(xdut.SAE)
+ v(xdut.RDEN) i(vmacro)
* A maximum step well above the print step lets quiet stretches pass quickly.
tran 50p 2.7u 0 1n uic
shell python3 $ROOT/measure/cpu.py
set wr_singlescale
set wr_vecnames
linearize
wrdata waves.txt v(CLK) v(RST_N) v(READY) v(CAL_FAIL) v(CAL_CODE0) v(CAL_CODE1) v(CAL_CODE2)
+ v(CAL_CODE3) v(CE) v(WE) v(RECAL) v(A0) v(A1) v(A2) v(A3) v(D0) v(D1) v(D2) v(D3) v(D4) v(D5)
+ v(D6) v(D7) v(D8) v(D9) v(D10) v(D11) v(D12) v(D13) v(D14) v(D15) v(Q0) v(Q1) v(Q2) v(Q3)
+ v(Q4) v(Q5) v(Q6) v(Q7) v(Q8) v(Q9) v(Q10) v(Q11) v(Q12) v(Q13) v(Q14) v(Q15) v(VDD)
+ v(xdut.SAE) v(xdut.RDEN) i(vmacro)
.endc

.end
