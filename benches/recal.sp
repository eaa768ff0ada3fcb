* tonwell8 recal bench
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
.model t8_core_model d_cosim simulation="$ROOT/build/cosim/t8_core_recal.so"
+ delay=100p irreversible=2
.model t8_to_logic adc_bridge in_low=0.7 in_high=0.7 rise_delay=20p fall_delay=20p
.model t8_from_logic dac_bridge out_low=0 out_high={1.95+0} out_undef={(1.95+0)/2}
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
vmacro SUPPLY 0 pwl(0 0 20n {1.95+0} 0.44u {1.95+0} 0.64u {1.4+0})
rmacro SUPPLY VDD 0.5
vbench VBENCH 0 pwl(0 0 20n {1.95+0} 0.44u {1.95+0} 0.64u {1.4+0})
rbench VBENCH VDRIVE 0.5

* clock source, gated by the bench core
vclock CLOCK 0 pulse(0 {1.95+0} 10n 200p 200p 9.8n 20n)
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

* macro
xdut VDD 0 CLK RST_N RECAL CE WE A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14
+ D15 Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 READY CAL_FAIL CAL_CODE0 CAL_CODE1
+ CAL_CODE2 CAL_CODE3 tonwell8

* stored data
* Every word holds fill_value (measure/access.py) from the start, so no writes
* come before the supply step. The node that stores 1 starts at 0.4 V, below a
* junction's turn-on, and rises with the supply, which ramps from zero.
* The names are the extracted tile's (xr0c1_q); the schematic tile names the node
* xr0c1.q, so this deck cannot run with --schematic, as the margin deck cannot.
.ic v(xdut.xcore.xarray.xtile_r0c0.xr0c0_qb)=0.4 v(xdut.xcore.xarray.xtile_r0c0.xr0c0_q)=0
.ic v(xdut.xcore.xarray.xtile_r0c0.xr0c1_q)=0.4 v(xdut.xcore.xarray.xtile_r0c0.xr0c1_qb)=0
.ic v(xdut.xcore.xarray.xtile_r0c0.xr0c2_qb)=0.4 v(xdut.xcore.xarray.xtile_r0c0.xr0c2_q)=0
.ic v(xdut.xcore.xarray.xtile_r0c0.xr0c3_q)=0.4 v(xdut.xcore.xarray.xtile_r0c0.xr0c3_qb)=0
.ic v(xdut.xcore.xarray.xtile_r0c1.xr0c0_qb)=0.4 v(xdut.xcore.xarray.xtile_r0c1.xr0c0_q)=0
.ic v(xdut.xcore.xarray.xtile_r0c1.xr0c1_q)=0.4 v(xdut.xcore.xarray.xtile_r0c1.xr0c1_qb)=0
.ic v(xdut.xcore.xarray.xtile_r0c1.xr0c2_qb)=0.4 v(xdut.xcore.xarray.xtile_r0c1.xr0c2_q)=0
.ic v(xdut.xcore.xarray.xtile_r0c1.xr0c3_q)=0.4 v(xdut.xcore.xarray.xtile_r0c1.xr0c3_qb)=0
.ic v(xdut.xcore.xarray.xtile_r0c2.xr0c0_qb)=0.4 v(xdut.xcore.xarray.xtile_r0c2.xr0c0_q)=0
.ic v(xdut.xcore.xarray.xtile_r0c2.xr0c1_q)=0.4 v(xdut.xcore.xarray.xtile_r0c2.xr0c1_qb)=0
.ic v(xdut.xcore.xarray.xtile_r0c2.xr0c2_qb)=0.4 v(xdut.xcore.xarray.xtile_r0c2.xr0c2_q)=0
.ic v(xdut.xcore.xarray.xtile_r0c2.xr0c3_q)=0.4 v(xdut.xcore.xarray.xtile_r0c2.xr0c3_qb)=0
.ic v(xdut.xcore.xarray.xtile_r0c3.xr0c0_qb)=0.4 v(xdut.xcore.xarray.xtile_r0c3.xr0c0_q)=0
.ic v(xdut.xcore.xarray.xtile_r0c3.xr0c1_q)=0.4 v(xdut.xcore.xarray.xtile_r0c3.xr0c1_qb)=0
.ic v(xdut.xcore.xarray.xtile_r0c3.xr0c2_qb)=0.4 v(xdut.xcore.xarray.xtile_r0c3.xr0c2_q)=0
.ic v(xdut.xcore.xarray.xtile_r0c3.xr0c3_q)=0.4 v(xdut.xcore.xarray.xtile_r0c3.xr0c3_qb)=0
.ic v(xdut.xcore.xarray.xtile_r0c0.xr1c0_q)=0.4 v(xdut.xcore.xarray.xtile_r0c0.xr1c0_qb)=0
.ic v(xdut.xcore.xarray.xtile_r0c0.xr1c1_qb)=0.4 v(xdut.xcore.xarray.xtile_r0c0.xr1c1_q)=0
.ic v(xdut.xcore.xarray.xtile_r0c0.xr1c2_q)=0.4 v(xdut.xcore.xarray.xtile_r0c0.xr1c2_qb)=0
.ic v(xdut.xcore.xarray.xtile_r0c0.xr1c3_qb)=0.4 v(xdut.xcore.xarray.xtile_r0c0.xr1c3_q)=0
.ic v(xdut.xcore.xarray.xtile_r0c1.xr1c0_q)=0.4 v(xdut.xcore.xarray.xtile_r0c1.xr1c0_qb)=0
.ic v(xdut.xcore.xarray.xtile_r0c1.xr1c1_qb)=0.4 v(xdut.xcore.xarray.xtile_r0c1.xr1c1_q)=0
.ic v(xdut.xcore.xarray.xtile_r0c1.xr1c2_q)=0.4 v(xdut.xcore.xarray.xtile_r0c1.xr1c2_qb)=0
.ic v(xdut.xcore.xarray.xtile_r0c1.xr1c3_qb)=0.4 v(xdut.xcore.xarray.xtile_r0c1.xr1c3_q)=0
.ic v(xdut.xcore.xarray.xtile_r0c2.xr1c0_q)=0.4 v(xdut.xcore.xarray.xtile_r0c2.xr1c0_qb)=0
.ic v(xdut.xcore.xarray.xtile_r0c2.xr1c1_qb)=0.4 v(xdut.xcore.xarray.xtile_r0c2.xr1c1_q)=0
.ic v(xdut.xcore.xarray.xtile_r0c2.xr1c2_q)=0.4 v(xdut.xcore.xarray.xtile_r0c2.xr1c2_qb)=0
.ic v(xdut.xcore.xarray.xtile_r0c2.xr1c3_qb)=0.4 v(xdut.xcore.xarray.xtile_r0c2.xr1c3_q)=0
.ic v(xdut.xcore.xarray.xtile_r0c3.xr1c0_q)=0.4 v(xdut.xcore.xarray.xtile_r0c3.xr1c0_qb)=0
.ic v(xdut.xcore.xarray.xtile_r0c3.xr1c1_qb)=0.4 v(xdut.xcore.xarray.xtile_r0c3.xr1c1_q)=0
.ic v(xdut.xcore.xarray.xtile_r0c3.xr1c2_q)=0.4 v(xdut.xcore.xarray.xtile_r0c3.xr1c2_qb)=0
.ic v(xdut.xcore.xarray.xtile_r0c3.xr1c3_qb)=0.4 v(xdut.xcore.xarray.xtile_r0c3.xr1c3_q)=0
.ic v(xdut.xcore.xarray.xtile_r0c0.xr2c0_qb)=0.4 v(xdut.xcore.xarray.xtile_r0c0.xr2c0_q)=0
.ic v(xdut.xcore.xarray.xtile_r0c0.xr2c1_q)=0.4 v(xdut.xcore.xarray.xtile_r0c0.xr2c1_qb)=0
.ic v(xdut.xcore.xarray.xtile_r0c0.xr2c2_qb)=0.4 v(xdut.xcore.xarray.xtile_r0c0.xr2c2_q)=0
.ic v(xdut.xcore.xarray.xtile_r0c0.xr2c3_q)=0.4 v(xdut.xcore.xarray.xtile_r0c0.xr2c3_qb)=0
.ic v(xdut.xcore.xarray.xtile_r0c1.xr2c0_qb)=0.4 v(xdut.xcore.xarray.xtile_r0c1.xr2c0_q)=0
.ic v(xdut.xcore.xarray.xtile_r0c1.xr2c1_q)=0.4 v(xdut.xcore.xarray.xtile_r0c1.xr2c1_qb)=0
.ic v(xdut.xcore.xarray.xtile_r0c1.xr2c2_qb)=0.4 v(xdut.xcore.xarray.xtile_r0c1.xr2c2_q)=0
.ic v(xdut.xcore.xarray.xtile_r0c1.xr2c3_q)=0.4 v(xdut.xcore.xarray.xtile_r0c1.xr2c3_qb)=0
.ic v(xdut.xcore.xarray.xtile_r0c2.xr2c0_qb)=0.4 v(xdut.xcore.xarray.xtile_r0c2.xr2c0_q)=0
.ic v(xdut.xcore.xarray.xtile_r0c2.xr2c1_q)=0.4 v(xdut.xcore.xarray.xtile_r0c2.xr2c1_qb)=0
.ic v(xdut.xcore.xarray.xtile_r0c2.xr2c2_qb)=0.4 v(xdut.xcore.xarray.xtile_r0c2.xr2c2_q)=0
.ic v(xdut.xcore.xarray.xtile_r0c2.xr2c3_q)=0.4 v(xdut.xcore.xarray.xtile_r0c2.xr2c3_qb)=0
.ic v(xdut.xcore.xarray.xtile_r0c3.xr2c0_qb)=0.4 v(xdut.xcore.xarray.xtile_r0c3.xr2c0_q)=0
.ic v(xdut.xcore.xarray.xtile_r0c3.xr2c1_q)=0.4 v(xdut.xcore.xarray.xtile_r0c3.xr2c1_qb)=0
.ic v(xdut.xcore.xarray.xtile_r0c3.xr2c2_qb)=0.4 v(xdut.xcore.xarray.xtile_r0c3.xr2c2_q)=0
.ic v(xdut.xcore.xarray.xtile_r0c3.xr2c3_q)=0.4 v(xdut.xcore.xarray.xtile_r0c3.xr2c3_qb)=0
.ic v(xdut.xcore.xarray.xtile_r0c0.xr3c0_q)=0.4 v(xdut.xcore.xarray.xtile_r0c0.xr3c0_qb)=0
.ic v(xdut.xcore.xarray.xtile_r0c0.xr3c1_qb)=0.4 v(xdut.xcore.xarray.xtile_r0c0.xr3c1_q)=0
.ic v(xdut.xcore.xarray.xtile_r0c0.xr3c2_q)=0.4 v(xdut.xcore.xarray.xtile_r0c0.xr3c2_qb)=0
.ic v(xdut.xcore.xarray.xtile_r0c0.xr3c3_qb)=0.4 v(xdut.xcore.xarray.xtile_r0c0.xr3c3_q)=0
.ic v(xdut.xcore.xarray.xtile_r0c1.xr3c0_q)=0.4 v(xdut.xcore.xarray.xtile_r0c1.xr3c0_qb)=0
.ic v(xdut.xcore.xarray.xtile_r0c1.xr3c1_qb)=0.4 v(xdut.xcore.xarray.xtile_r0c1.xr3c1_q)=0
.ic v(xdut.xcore.xarray.xtile_r0c1.xr3c2_q)=0.4 v(xdut.xcore.xarray.xtile_r0c1.xr3c2_qb)=0
.ic v(xdut.xcore.xarray.xtile_r0c1.xr3c3_qb)=0.4 v(xdut.xcore.xarray.xtile_r0c1.xr3c3_q)=0
.ic v(xdut.xcore.xarray.xtile_r0c2.xr3c0_q)=0.4 v(xdut.xcore.xarray.xtile_r0c2.xr3c0_qb)=0
.ic v(xdut.xcore.xarray.xtile_r0c2.xr3c1_qb)=0.4 v(xdut.xcore.xarray.xtile_r0c2.xr3c1_q)=0
.ic v(xdut.xcore.xarray.xtile_r0c2.xr3c2_q)=0.4 v(xdut.xcore.xarray.xtile_r0c2.xr3c2_qb)=0
.ic v(xdut.xcore.xarray.xtile_r0c2.xr3c3_qb)=0.4 v(xdut.xcore.xarray.xtile_r0c2.xr3c3_q)=0
.ic v(xdut.xcore.xarray.xtile_r0c3.xr3c0_q)=0.4 v(xdut.xcore.xarray.xtile_r0c3.xr3c0_qb)=0
.ic v(xdut.xcore.xarray.xtile_r0c3.xr3c1_qb)=0.4 v(xdut.xcore.xarray.xtile_r0c3.xr3c1_q)=0
.ic v(xdut.xcore.xarray.xtile_r0c3.xr3c2_q)=0.4 v(xdut.xcore.xarray.xtile_r0c3.xr3c2_qb)=0
.ic v(xdut.xcore.xarray.xtile_r0c3.xr3c3_qb)=0.4 v(xdut.xcore.xarray.xtile_r0c3.xr3c3_q)=0
.ic v(xdut.xcore.xarray.xtile_r1c0.xr0c0_qb)=0.4 v(xdut.xcore.xarray.xtile_r1c0.xr0c0_q)=0
.ic v(xdut.xcore.xarray.xtile_r1c0.xr0c1_q)=0.4 v(xdut.xcore.xarray.xtile_r1c0.xr0c1_qb)=0
.ic v(xdut.xcore.xarray.xtile_r1c0.xr0c2_qb)=0.4 v(xdut.xcore.xarray.xtile_r1c0.xr0c2_q)=0
.ic v(xdut.xcore.xarray.xtile_r1c0.xr0c3_q)=0.4 v(xdut.xcore.xarray.xtile_r1c0.xr0c3_qb)=0
.ic v(xdut.xcore.xarray.xtile_r1c1.xr0c0_qb)=0.4 v(xdut.xcore.xarray.xtile_r1c1.xr0c0_q)=0
.ic v(xdut.xcore.xarray.xtile_r1c1.xr0c1_q)=0.4 v(xdut.xcore.xarray.xtile_r1c1.xr0c1_qb)=0
.ic v(xdut.xcore.xarray.xtile_r1c1.xr0c2_qb)=0.4 v(xdut.xcore.xarray.xtile_r1c1.xr0c2_q)=0
.ic v(xdut.xcore.xarray.xtile_r1c1.xr0c3_q)=0.4 v(xdut.xcore.xarray.xtile_r1c1.xr0c3_qb)=0
.ic v(xdut.xcore.xarray.xtile_r1c2.xr0c0_qb)=0.4 v(xdut.xcore.xarray.xtile_r1c2.xr0c0_q)=0
.ic v(xdut.xcore.xarray.xtile_r1c2.xr0c1_q)=0.4 v(xdut.xcore.xarray.xtile_r1c2.xr0c1_qb)=0
.ic v(xdut.xcore.xarray.xtile_r1c2.xr0c2_qb)=0.4 v(xdut.xcore.xarray.xtile_r1c2.xr0c2_q)=0
.ic v(xdut.xcore.xarray.xtile_r1c2.xr0c3_q)=0.4 v(xdut.xcore.xarray.xtile_r1c2.xr0c3_qb)=0
.ic v(xdut.xcore.xarray.xtile_r1c3.xr0c0_qb)=0.4 v(xdut.xcore.xarray.xtile_r1c3.xr0c0_q)=0
.ic v(xdut.xcore.xarray.xtile_r1c3.xr0c1_q)=0.4 v(xdut.xcore.xarray.xtile_r1c3.xr0c1_qb)=0
.ic v(xdut.xcore.xarray.xtile_r1c3.xr0c2_qb)=0.4 v(xdut.xcore.xarray.xtile_r1c3.xr0c2_q)=0
.ic v(xdut.xcore.xarray.xtile_r1c3.xr0c3_q)=0.4 v(xdut.xcore.xarray.xtile_r1c3.xr0c3_qb)=0
.ic v(xdut.xcore.xarray.xtile_r1c0.xr1c0_q)=0.4 v(xdut.xcore.xarray.xtile_r1c0.xr1c0_qb)=0
.ic v(xdut.xcore.xarray.xtile_r1c0.xr1c1_qb)=0.4 v(xdut.xcore.xarray.xtile_r1c0.xr1c1_q)=0
.ic v(xdut.xcore.xarray.xtile_r1c0.xr1c2_q)=0.4 v(xdut.xcore.xarray.xtile_r1c0.xr1c2_qb)=0
.ic v(xdut.xcore.xarray.xtile_r1c0.xr1c3_qb)=0.4 v(xdut.xcore.xarray.xtile_r1c0.xr1c3_q)=0
.ic v(xdut.xcore.xarray.xtile_r1c1.xr1c0_q)=0.4 v(xdut.xcore.xarray.xtile_r1c1.xr1c0_qb)=0
.ic v(xdut.xcore.xarray.xtile_r1c1.xr1c1_qb)=0.4 v(xdut.xcore.xarray.xtile_r1c1.xr1c1_q)=0
.ic v(xdut.xcore.xarray.xtile_r1c1.xr1c2_q)=0.4 v(xdut.xcore.xarray.xtile_r1c1.xr1c2_qb)=0
.ic v(xdut.xcore.xarray.xtile_r1c1.xr1c3_qb)=0.4 v(xdut.xcore.xarray.xtile_r1c1.xr1c3_q)=0
.ic v(xdut.xcore.xarray.xtile_r1c2.xr1c0_q)=0.4 v(xdut.xcore.xarray.xtile_r1c2.xr1c0_qb)=0
.ic v(xdut.xcore.xarray.xtile_r1c2.xr1c1_qb)=0.4 v(xdut.xcore.xarray.xtile_r1c2.xr1c1_q)=0
.ic v(xdut.xcore.xarray.xtile_r1c2.xr1c2_q)=0.4 v(xdut.xcore.xarray.xtile_r1c2.xr1c2_qb)=0
.ic v(xdut.xcore.xarray.xtile_r1c2.xr1c3_qb)=0.4 v(xdut.xcore.xarray.xtile_r1c2.xr1c3_q)=0
.ic v(xdut.xcore.xarray.xtile_r1c3.xr1c0_q)=0.4 v(xdut.xcore.xarray.xtile_r1c3.xr1c0_qb)=0
.ic v(xdut.xcore.xarray.xtile_r1c3.xr1c1_qb)=0.4 v(xdut.xcore.xarray.xtile_r1c3.xr1c1_q)=0
.ic v(xdut.xcore.xarray.xtile_r1c3.xr1c2_q)=0.4 v(xdut.xcore.xarray.xtile_r1c3.xr1c2_qb)=0
.ic v(xdut.xcore.xarray.xtile_r1c3.xr1c3_qb)=0.4 v(xdut.xcore.xarray.xtile_r1c3.xr1c3_q)=0
.ic v(xdut.xcore.xarray.xtile_r1c0.xr2c0_qb)=0.4 v(xdut.xcore.xarray.xtile_r1c0.xr2c0_q)=0
.ic v(xdut.xcore.xarray.xtile_r1c0.xr2c1_q)=0.4 v(xdut.xcore.xarray.xtile_r1c0.xr2c1_qb)=0
.ic v(xdut.xcore.xarray.xtile_r1c0.xr2c2_qb)=0.4 v(xdut.xcore.xarray.xtile_r1c0.xr2c2_q)=0
.ic v(xdut.xcore.xarray.xtile_r1c0.xr2c3_q)=0.4 v(xdut.xcore.xarray.xtile_r1c0.xr2c3_qb)=0
.ic v(xdut.xcore.xarray.xtile_r1c1.xr2c0_qb)=0.4 v(xdut.xcore.xarray.xtile_r1c1.xr2c0_q)=0
.ic v(xdut.xcore.xarray.xtile_r1c1.xr2c1_q)=0.4 v(xdut.xcore.xarray.xtile_r1c1.xr2c1_qb)=0
.ic v(xdut.xcore.xarray.xtile_r1c1.xr2c2_qb)=0.4 v(xdut.xcore.xarray.xtile_r1c1.xr2c2_q)=0
.ic v(xdut.xcore.xarray.xtile_r1c1.xr2c3_q)=0.4 v(xdut.xcore.xarray.xtile_r1c1.xr2c3_qb)=0
.ic v(xdut.xcore.xarray.xtile_r1c2.xr2c0_qb)=0.4 v(xdut.xcore.xarray.xtile_r1c2.xr2c0_q)=0
.ic v(xdut.xcore.xarray.xtile_r1c2.xr2c1_q)=0.4 v(xdut.xcore.xarray.xtile_r1c2.xr2c1_qb)=0
.ic v(xdut.xcore.xarray.xtile_r1c2.xr2c2_qb)=0.4 v(xdut.xcore.xarray.xtile_r1c2.xr2c2_q)=0
.ic v(xdut.xcore.xarray.xtile_r1c2.xr2c3_q)=0.4 v(xdut.xcore.xarray.xtile_r1c2.xr2c3_qb)=0
.ic v(xdut.xcore.xarray.xtile_r1c3.xr2c0_qb)=0.4 v(xdut.xcore.xarray.xtile_r1c3.xr2c0_q)=0
.ic v(xdut.xcore.xarray.xtile_r1c3.xr2c1_q)=0.4 v(xdut.xcore.xarray.xtile_r1c3.xr2c1_qb)=0
.ic v(xdut.xcore.xarray.xtile_r1c3.xr2c2_qb)=0.4 v(xdut.xcore.xarray.xtile_r1c3.xr2c2_q)=0
.ic v(xdut.xcore.xarray.xtile_r1c3.xr2c3_q)=0.4 v(xdut.xcore.xarray.xtile_r1c3.xr2c3_qb)=0
.ic v(xdut.xcore.xarray.xtile_r1c0.xr3c0_q)=0.4 v(xdut.xcore.xarray.xtile_r1c0.xr3c0_qb)=0
.ic v(xdut.xcore.xarray.xtile_r1c0.xr3c1_qb)=0.4 v(xdut.xcore.xarray.xtile_r1c0.xr3c1_q)=0
.ic v(xdut.xcore.xarray.xtile_r1c0.xr3c2_q)=0.4 v(xdut.xcore.xarray.xtile_r1c0.xr3c2_qb)=0
.ic v(xdut.xcore.xarray.xtile_r1c0.xr3c3_qb)=0.4 v(xdut.xcore.xarray.xtile_r1c0.xr3c3_q)=0
.ic v(xdut.xcore.xarray.xtile_r1c1.xr3c0_q)=0.4 v(xdut.xcore.xarray.xtile_r1c1.xr3c0_qb)=0
.ic v(xdut.xcore.xarray.xtile_r1c1.xr3c1_qb)=0.4 v(xdut.xcore.xarray.xtile_r1c1.xr3c1_q)=0
.ic v(xdut.xcore.xarray.xtile_r1c1.xr3c2_q)=0.4 v(xdut.xcore.xarray.xtile_r1c1.xr3c2_qb)=0
.ic v(xdut.xcore.xarray.xtile_r1c1.xr3c3_qb)=0.4 v(xdut.xcore.xarray.xtile_r1c1.xr3c3_q)=0
.ic v(xdut.xcore.xarray.xtile_r1c2.xr3c0_q)=0.4 v(xdut.xcore.xarray.xtile_r1c2.xr3c0_qb)=0
.ic v(xdut.xcore.xarray.xtile_r1c2.xr3c1_qb)=0.4 v(xdut.xcore.xarray.xtile_r1c2.xr3c1_q)=0
.ic v(xdut.xcore.xarray.xtile_r1c2.xr3c2_q)=0.4 v(xdut.xcore.xarray.xtile_r1c2.xr3c2_qb)=0
.ic v(xdut.xcore.xarray.xtile_r1c2.xr3c3_qb)=0.4 v(xdut.xcore.xarray.xtile_r1c2.xr3c3_q)=0
.ic v(xdut.xcore.xarray.xtile_r1c3.xr3c0_q)=0.4 v(xdut.xcore.xarray.xtile_r1c3.xr3c0_qb)=0
.ic v(xdut.xcore.xarray.xtile_r1c3.xr3c1_qb)=0.4 v(xdut.xcore.xarray.xtile_r1c3.xr3c1_q)=0
.ic v(xdut.xcore.xarray.xtile_r1c3.xr3c2_q)=0.4 v(xdut.xcore.xarray.xtile_r1c3.xr3c2_qb)=0
.ic v(xdut.xcore.xarray.xtile_r1c3.xr3c3_qb)=0.4 v(xdut.xcore.xarray.xtile_r1c3.xr3c3_q)=0
.ic v(xdut.xcore.xarray.xtile_r2c0.xr0c0_qb)=0.4 v(xdut.xcore.xarray.xtile_r2c0.xr0c0_q)=0
.ic v(xdut.xcore.xarray.xtile_r2c0.xr0c1_q)=0.4 v(xdut.xcore.xarray.xtile_r2c0.xr0c1_qb)=0
.ic v(xdut.xcore.xarray.xtile_r2c0.xr0c2_qb)=0.4 v(xdut.xcore.xarray.xtile_r2c0.xr0c2_q)=0
.ic v(xdut.xcore.xarray.xtile_r2c0.xr0c3_q)=0.4 v(xdut.xcore.xarray.xtile_r2c0.xr0c3_qb)=0
.ic v(xdut.xcore.xarray.xtile_r2c1.xr0c0_qb)=0.4 v(xdut.xcore.xarray.xtile_r2c1.xr0c0_q)=0
.ic v(xdut.xcore.xarray.xtile_r2c1.xr0c1_q)=0.4 v(xdut.xcore.xarray.xtile_r2c1.xr0c1_qb)=0
.ic v(xdut.xcore.xarray.xtile_r2c1.xr0c2_qb)=0.4 v(xdut.xcore.xarray.xtile_r2c1.xr0c2_q)=0
.ic v(xdut.xcore.xarray.xtile_r2c1.xr0c3_q)=0.4 v(xdut.xcore.xarray.xtile_r2c1.xr0c3_qb)=0
.ic v(xdut.xcore.xarray.xtile_r2c2.xr0c0_qb)=0.4 v(xdut.xcore.xarray.xtile_r2c2.xr0c0_q)=0
.ic v(xdut.xcore.xarray.xtile_r2c2.xr0c1_q)=0.4 v(xdut.xcore.xarray.xtile_r2c2.xr0c1_qb)=0
.ic v(xdut.xcore.xarray.xtile_r2c2.xr0c2_qb)=0.4 v(xdut.xcore.xarray.xtile_r2c2.xr0c2_q)=0
.ic v(xdut.xcore.xarray.xtile_r2c2.xr0c3_q)=0.4 v(xdut.xcore.xarray.xtile_r2c2.xr0c3_qb)=0
.ic v(xdut.xcore.xarray.xtile_r2c3.xr0c0_qb)=0.4 v(xdut.xcore.xarray.xtile_r2c3.xr0c0_q)=0
.ic v(xdut.xcore.xarray.xtile_r2c3.xr0c1_q)=0.4 v(xdut.xcore.xarray.xtile_r2c3.xr0c1_qb)=0
.ic v(xdut.xcore.xarray.xtile_r2c3.xr0c2_qb)=0.4 v(xdut.xcore.xarray.xtile_r2c3.xr0c2_q)=0
.ic v(xdut.xcore.xarray.xtile_r2c3.xr0c3_q)=0.4 v(xdut.xcore.xarray.xtile_r2c3.xr0c3_qb)=0
.ic v(xdut.xcore.xarray.xtile_r2c0.xr1c0_q)=0.4 v(xdut.xcore.xarray.xtile_r2c0.xr1c0_qb)=0
.ic v(xdut.xcore.xarray.xtile_r2c0.xr1c1_qb)=0.4 v(xdut.xcore.xarray.xtile_r2c0.xr1c1_q)=0
.ic v(xdut.xcore.xarray.xtile_r2c0.xr1c2_q)=0.4 v(xdut.xcore.xarray.xtile_r2c0.xr1c2_qb)=0
.ic v(xdut.xcore.xarray.xtile_r2c0.xr1c3_qb)=0.4 v(xdut.xcore.xarray.xtile_r2c0.xr1c3_q)=0
.ic v(xdut.xcore.xarray.xtile_r2c1.xr1c0_q)=0.4 v(xdut.xcore.xarray.xtile_r2c1.xr1c0_qb)=0
.ic v(xdut.xcore.xarray.xtile_r2c1.xr1c1_qb)=0.4 v(xdut.xcore.xarray.xtile_r2c1.xr1c1_q)=0
.ic v(xdut.xcore.xarray.xtile_r2c1.xr1c2_q)=0.4 v(xdut.xcore.xarray.xtile_r2c1.xr1c2_qb)=0
.ic v(xdut.xcore.xarray.xtile_r2c1.xr1c3_qb)=0.4 v(xdut.xcore.xarray.xtile_r2c1.xr1c3_q)=0
.ic v(xdut.xcore.xarray.xtile_r2c2.xr1c0_q)=0.4 v(xdut.xcore.xarray.xtile_r2c2.xr1c0_qb)=0
.ic v(xdut.xcore.xarray.xtile_r2c2.xr1c1_qb)=0.4 v(xdut.xcore.xarray.xtile_r2c2.xr1c1_q)=0
.ic v(xdut.xcore.xarray.xtile_r2c2.xr1c2_q)=0.4 v(xdut.xcore.xarray.xtile_r2c2.xr1c2_qb)=0
.ic v(xdut.xcore.xarray.xtile_r2c2.xr1c3_qb)=0.4 v(xdut.xcore.xarray.xtile_r2c2.xr1c3_q)=0
.ic v(xdut.xcore.xarray.xtile_r2c3.xr1c0_q)=0.4 v(xdut.xcore.xarray.xtile_r2c3.xr1c0_qb)=0
.ic v(xdut.xcore.xarray.xtile_r2c3.xr1c1_qb)=0.4 v(xdut.xcore.xarray.xtile_r2c3.xr1c1_q)=0
.ic v(xdut.xcore.xarray.xtile_r2c3.xr1c2_q)=0.4 v(xdut.xcore.xarray.xtile_r2c3.xr1c2_qb)=0
.ic v(xdut.xcore.xarray.xtile_r2c3.xr1c3_qb)=0.4 v(xdut.xcore.xarray.xtile_r2c3.xr1c3_q)=0
.ic v(xdut.xcore.xarray.xtile_r2c0.xr2c0_qb)=0.4 v(xdut.xcore.xarray.xtile_r2c0.xr2c0_q)=0
.ic v(xdut.xcore.xarray.xtile_r2c0.xr2c1_q)=0.4 v(xdut.xcore.xarray.xtile_r2c0.xr2c1_qb)=0
.ic v(xdut.xcore.xarray.xtile_r2c0.xr2c2_qb)=0.4 v(xdut.xcore.xarray.xtile_r2c0.xr2c2_q)=0
.ic v(xdut.xcore.xarray.xtile_r2c0.xr2c3_q)=0.4 v(xdut.xcore.xarray.xtile_r2c0.xr2c3_qb)=0
.ic v(xdut.xcore.xarray.xtile_r2c1.xr2c0_qb)=0.4 v(xdut.xcore.xarray.xtile_r2c1.xr2c0_q)=0
.ic v(xdut.xcore.xarray.xtile_r2c1.xr2c1_q)=0.4 v(xdut.xcore.xarray.xtile_r2c1.xr2c1_qb)=0
.ic v(xdut.xcore.xarray.xtile_r2c1.xr2c2_qb)=0.4 v(xdut.xcore.xarray.xtile_r2c1.xr2c2_q)=0
.ic v(xdut.xcore.xarray.xtile_r2c1.xr2c3_q)=0.4 v(xdut.xcore.xarray.xtile_r2c1.xr2c3_qb)=0
.ic v(xdut.xcore.xarray.xtile_r2c2.xr2c0_qb)=0.4 v(xdut.xcore.xarray.xtile_r2c2.xr2c0_q)=0
.ic v(xdut.xcore.xarray.xtile_r2c2.xr2c1_q)=0.4 v(xdut.xcore.xarray.xtile_r2c2.xr2c1_qb)=0
.ic v(xdut.xcore.xarray.xtile_r2c2.xr2c2_qb)=0.4 v(xdut.xcore.xarray.xtile_r2c2.xr2c2_q)=0
.ic v(xdut.xcore.xarray.xtile_r2c2.xr2c3_q)=0.4 v(xdut.xcore.xarray.xtile_r2c2.xr2c3_qb)=0
.ic v(xdut.xcore.xarray.xtile_r2c3.xr2c0_qb)=0.4 v(xdut.xcore.xarray.xtile_r2c3.xr2c0_q)=0
.ic v(xdut.xcore.xarray.xtile_r2c3.xr2c1_q)=0.4 v(xdut.xcore.xarray.xtile_r2c3.xr2c1_qb)=0
.ic v(xdut.xcore.xarray.xtile_r2c3.xr2c2_qb)=0.4 v(xdut.xcore.xarray.xtile_r2c3.xr2c2_q)=0
.ic v(xdut.xcore.xarray.xtile_r2c3.xr2c3_q)=0.4 v(xdut.xcore.xarray.xtile_r2c3.xr2c3_qb)=0
.ic v(xdut.xcore.xarray.xtile_r2c0.xr3c0_q)=0.4 v(xdut.xcore.xarray.xtile_r2c0.xr3c0_qb)=0
.ic v(xdut.xcore.xarray.xtile_r2c0.xr3c1_qb)=0.4 v(xdut.xcore.xarray.xtile_r2c0.xr3c1_q)=0
.ic v(xdut.xcore.xarray.xtile_r2c0.xr3c2_q)=0.4 v(xdut.xcore.xarray.xtile_r2c0.xr3c2_qb)=0
.ic v(xdut.xcore.xarray.xtile_r2c0.xr3c3_qb)=0.4 v(xdut.xcore.xarray.xtile_r2c0.xr3c3_q)=0
.ic v(xdut.xcore.xarray.xtile_r2c1.xr3c0_q)=0.4 v(xdut.xcore.xarray.xtile_r2c1.xr3c0_qb)=0
.ic v(xdut.xcore.xarray.xtile_r2c1.xr3c1_qb)=0.4 v(xdut.xcore.xarray.xtile_r2c1.xr3c1_q)=0
.ic v(xdut.xcore.xarray.xtile_r2c1.xr3c2_q)=0.4 v(xdut.xcore.xarray.xtile_r2c1.xr3c2_qb)=0
.ic v(xdut.xcore.xarray.xtile_r2c1.xr3c3_qb)=0.4 v(xdut.xcore.xarray.xtile_r2c1.xr3c3_q)=0
.ic v(xdut.xcore.xarray.xtile_r2c2.xr3c0_q)=0.4 v(xdut.xcore.xarray.xtile_r2c2.xr3c0_qb)=0
.ic v(xdut.xcore.xarray.xtile_r2c2.xr3c1_qb)=0.4 v(xdut.xcore.xarray.xtile_r2c2.xr3c1_q)=0
.ic v(xdut.xcore.xarray.xtile_r2c2.xr3c2_q)=0.4 v(xdut.xcore.xarray.xtile_r2c2.xr3c2_qb)=0
.ic v(xdut.xcore.xarray.xtile_r2c2.xr3c3_qb)=0.4 v(xdut.xcore.xarray.xtile_r2c2.xr3c3_q)=0
.ic v(xdut.xcore.xarray.xtile_r2c3.xr3c0_q)=0.4 v(xdut.xcore.xarray.xtile_r2c3.xr3c0_qb)=0
.ic v(xdut.xcore.xarray.xtile_r2c3.xr3c1_qb)=0.4 v(xdut.xcore.xarray.xtile_r2c3.xr3c1_q)=0
.ic v(xdut.xcore.xarray.xtile_r2c3.xr3c2_q)=0.4 v(xdut.xcore.xarray.xtile_r2c3.xr3c2_qb)=0
.ic v(xdut.xcore.xarray.xtile_r2c3.xr3c3_qb)=0.4 v(xdut.xcore.xarray.xtile_r2c3.xr3c3_q)=0
.ic v(xdut.xcore.xarray.xtile_r3c0.xr0c0_qb)=0.4 v(xdut.xcore.xarray.xtile_r3c0.xr0c0_q)=0
.ic v(xdut.xcore.xarray.xtile_r3c0.xr0c1_q)=0.4 v(xdut.xcore.xarray.xtile_r3c0.xr0c1_qb)=0
.ic v(xdut.xcore.xarray.xtile_r3c0.xr0c2_qb)=0.4 v(xdut.xcore.xarray.xtile_r3c0.xr0c2_q)=0
.ic v(xdut.xcore.xarray.xtile_r3c0.xr0c3_q)=0.4 v(xdut.xcore.xarray.xtile_r3c0.xr0c3_qb)=0
.ic v(xdut.xcore.xarray.xtile_r3c1.xr0c0_qb)=0.4 v(xdut.xcore.xarray.xtile_r3c1.xr0c0_q)=0
.ic v(xdut.xcore.xarray.xtile_r3c1.xr0c1_q)=0.4 v(xdut.xcore.xarray.xtile_r3c1.xr0c1_qb)=0
.ic v(xdut.xcore.xarray.xtile_r3c1.xr0c2_qb)=0.4 v(xdut.xcore.xarray.xtile_r3c1.xr0c2_q)=0
.ic v(xdut.xcore.xarray.xtile_r3c1.xr0c3_q)=0.4 v(xdut.xcore.xarray.xtile_r3c1.xr0c3_qb)=0
.ic v(xdut.xcore.xarray.xtile_r3c2.xr0c0_qb)=0.4 v(xdut.xcore.xarray.xtile_r3c2.xr0c0_q)=0
.ic v(xdut.xcore.xarray.xtile_r3c2.xr0c1_q)=0.4 v(xdut.xcore.xarray.xtile_r3c2.xr0c1_qb)=0
.ic v(xdut.xcore.xarray.xtile_r3c2.xr0c2_qb)=0.4 v(xdut.xcore.xarray.xtile_r3c2.xr0c2_q)=0
.ic v(xdut.xcore.xarray.xtile_r3c2.xr0c3_q)=0.4 v(xdut.xcore.xarray.xtile_r3c2.xr0c3_qb)=0
.ic v(xdut.xcore.xarray.xtile_r3c3.xr0c0_qb)=0.4 v(xdut.xcore.xarray.xtile_r3c3.xr0c0_q)=0
.ic v(xdut.xcore.xarray.xtile_r3c3.xr0c1_q)=0.4 v(xdut.xcore.xarray.xtile_r3c3.xr0c1_qb)=0
.ic v(xdut.xcore.xarray.xtile_r3c3.xr0c2_qb)=0.4 v(xdut.xcore.xarray.xtile_r3c3.xr0c2_q)=0
.ic v(xdut.xcore.xarray.xtile_r3c3.xr0c3_q)=0.4 v(xdut.xcore.xarray.xtile_r3c3.xr0c3_qb)=0
.ic v(xdut.xcore.xarray.xtile_r3c0.xr1c0_q)=0.4 v(xdut.xcore.xarray.xtile_r3c0.xr1c0_qb)=0
.ic v(xdut.xcore.xarray.xtile_r3c0.xr1c1_qb)=0.4 v(xdut.xcore.xarray.xtile_r3c0.xr1c1_q)=0
.ic v(xdut.xcore.xarray.xtile_r3c0.xr1c2_q)=0.4 v(xdut.xcore.xarray.xtile_r3c0.xr1c2_qb)=0
.ic v(xdut.xcore.xarray.xtile_r3c0.xr1c3_qb)=0.4 v(xdut.xcore.xarray.xtile_r3c0.xr1c3_q)=0
.ic v(xdut.xcore.xarray.xtile_r3c1.xr1c0_q)=0.4 v(xdut.xcore.xarray.xtile_r3c1.xr1c0_qb)=0
.ic v(xdut.xcore.xarray.xtile_r3c1.xr1c1_qb)=0.4 v(xdut.xcore.xarray.xtile_r3c1.xr1c1_q)=0
.ic v(xdut.xcore.xarray.xtile_r3c1.xr1c2_q)=0.4 v(xdut.xcore.xarray.xtile_r3c1.xr1c2_qb)=0
.ic v(xdut.xcore.xarray.xtile_r3c1.xr1c3_qb)=0.4 v(xdut.xcore.xarray.xtile_r3c1.xr1c3_q)=0
.ic v(xdut.xcore.xarray.xtile_r3c2.xr1c0_q)=0.4 v(xdut.xcore.xarray.xtile_r3c2.xr1c0_qb)=0
.ic v(xdut.xcore.xarray.xtile_r3c2.xr1c1_qb)=0.4 v(xdut.xcore.xarray.xtile_r3c2.xr1c1_q)=0
.ic v(xdut.xcore.xarray.xtile_r3c2.xr1c2_q)=0.4 v(xdut.xcore.xarray.xtile_r3c2.xr1c2_qb)=0
.ic v(xdut.xcore.xarray.xtile_r3c2.xr1c3_qb)=0.4 v(xdut.xcore.xarray.xtile_r3c2.xr1c3_q)=0
.ic v(xdut.xcore.xarray.xtile_r3c3.xr1c0_q)=0.4 v(xdut.xcore.xarray.xtile_r3c3.xr1c0_qb)=0
.ic v(xdut.xcore.xarray.xtile_r3c3.xr1c1_qb)=0.4 v(xdut.xcore.xarray.xtile_r3c3.xr1c1_q)=0
.ic v(xdut.xcore.xarray.xtile_r3c3.xr1c2_q)=0.4 v(xdut.xcore.xarray.xtile_r3c3.xr1c2_qb)=0
.ic v(xdut.xcore.xarray.xtile_r3c3.xr1c3_qb)=0.4 v(xdut.xcore.xarray.xtile_r3c3.xr1c3_q)=0
.ic v(xdut.xcore.xarray.xtile_r3c0.xr2c0_qb)=0.4 v(xdut.xcore.xarray.xtile_r3c0.xr2c0_q)=0
.ic v(xdut.xcore.xarray.xtile_r3c0.xr2c1_q)=0.4 v(xdut.xcore.xarray.xtile_r3c0.xr2c1_qb)=0
.ic v(xdut.xcore.xarray.xtile_r3c0.xr2c2_qb)=0.4 v(xdut.xcore.xarray.xtile_r3c0.xr2c2_q)=0
.ic v(xdut.xcore.xarray.xtile_r3c0.xr2c3_q)=0.4 v(xdut.xcore.xarray.xtile_r3c0.xr2c3_qb)=0
.ic v(xdut.xcore.xarray.xtile_r3c1.xr2c0_qb)=0.4 v(xdut.xcore.xarray.xtile_r3c1.xr2c0_q)=0
.ic v(xdut.xcore.xarray.xtile_r3c1.xr2c1_q)=0.4 v(xdut.xcore.xarray.xtile_r3c1.xr2c1_qb)=0
.ic v(xdut.xcore.xarray.xtile_r3c1.xr2c2_qb)=0.4 v(xdut.xcore.xarray.xtile_r3c1.xr2c2_q)=0
.ic v(xdut.xcore.xarray.xtile_r3c1.xr2c3_q)=0.4 v(xdut.xcore.xarray.xtile_r3c1.xr2c3_qb)=0
.ic v(xdut.xcore.xarray.xtile_r3c2.xr2c0_qb)=0.4 v(xdut.xcore.xarray.xtile_r3c2.xr2c0_q)=0
.ic v(xdut.xcore.xarray.xtile_r3c2.xr2c1_q)=0.4 v(xdut.xcore.xarray.xtile_r3c2.xr2c1_qb)=0
.ic v(xdut.xcore.xarray.xtile_r3c2.xr2c2_qb)=0.4 v(xdut.xcore.xarray.xtile_r3c2.xr2c2_q)=0
.ic v(xdut.xcore.xarray.xtile_r3c2.xr2c3_q)=0.4 v(xdut.xcore.xarray.xtile_r3c2.xr2c3_qb)=0
.ic v(xdut.xcore.xarray.xtile_r3c3.xr2c0_qb)=0.4 v(xdut.xcore.xarray.xtile_r3c3.xr2c0_q)=0
.ic v(xdut.xcore.xarray.xtile_r3c3.xr2c1_q)=0.4 v(xdut.xcore.xarray.xtile_r3c3.xr2c1_qb)=0
.ic v(xdut.xcore.xarray.xtile_r3c3.xr2c2_qb)=0.4 v(xdut.xcore.xarray.xtile_r3c3.xr2c2_q)=0
.ic v(xdut.xcore.xarray.xtile_r3c3.xr2c3_q)=0.4 v(xdut.xcore.xarray.xtile_r3c3.xr2c3_qb)=0
.ic v(xdut.xcore.xarray.xtile_r3c0.xr3c0_q)=0.4 v(xdut.xcore.xarray.xtile_r3c0.xr3c0_qb)=0
.ic v(xdut.xcore.xarray.xtile_r3c0.xr3c1_qb)=0.4 v(xdut.xcore.xarray.xtile_r3c0.xr3c1_q)=0
.ic v(xdut.xcore.xarray.xtile_r3c0.xr3c2_q)=0.4 v(xdut.xcore.xarray.xtile_r3c0.xr3c2_qb)=0
.ic v(xdut.xcore.xarray.xtile_r3c0.xr3c3_qb)=0.4 v(xdut.xcore.xarray.xtile_r3c0.xr3c3_q)=0
.ic v(xdut.xcore.xarray.xtile_r3c1.xr3c0_q)=0.4 v(xdut.xcore.xarray.xtile_r3c1.xr3c0_qb)=0
.ic v(xdut.xcore.xarray.xtile_r3c1.xr3c1_qb)=0.4 v(xdut.xcore.xarray.xtile_r3c1.xr3c1_q)=0
.ic v(xdut.xcore.xarray.xtile_r3c1.xr3c2_q)=0.4 v(xdut.xcore.xarray.xtile_r3c1.xr3c2_qb)=0
.ic v(xdut.xcore.xarray.xtile_r3c1.xr3c3_qb)=0.4 v(xdut.xcore.xarray.xtile_r3c1.xr3c3_q)=0
.ic v(xdut.xcore.xarray.xtile_r3c2.xr3c0_q)=0.4 v(xdut.xcore.xarray.xtile_r3c2.xr3c0_qb)=0
.ic v(xdut.xcore.xarray.xtile_r3c2.xr3c1_qb)=0.4 v(xdut.xcore.xarray.xtile_r3c2.xr3c1_q)=0
.ic v(xdut.xcore.xarray.xtile_r3c2.xr3c2_q)=0.4 v(xdut.xcore.xarray.xtile_r3c2.xr3c2_qb)=0
.ic v(xdut.xcore.xarray.xtile_r3c2.xr3c3_qb)=0.4 v(xdut.xcore.xarray.xtile_r3c2.xr3c3_q)=0
.ic v(xdut.xcore.xarray.xtile_r3c3.xr3c0_q)=0.4 v(xdut.xcore.xarray.xtile_r3c3.xr3c0_qb)=0
.ic v(xdut.xcore.xarray.xtile_r3c3.xr3c1_qb)=0.4 v(xdut.xcore.xarray.xtile_r3c3.xr3c1_q)=0
.ic v(xdut.xcore.xarray.xtile_r3c3.xr3c2_q)=0.4 v(xdut.xcore.xarray.xtile_r3c3.xr3c2_qb)=0
.ic v(xdut.xcore.xarray.xtile_r3c3.xr3c3_qb)=0.4 v(xdut.xcore.xarray.xtile_r3c3.xr3c3_q)=0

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

.control
set num_threads=1
save v(CLK) v(RST_N) v(READY) v(CAL_FAIL) v(CAL_CODE0) v(CAL_CODE1) v(CAL_CODE2) v(CAL_CODE3)
+ v(CE) v(WE) v(RECAL) v(A0) v(A1) v(A2) v(A3) v(D0) v(D1) v(D2) v(D3) v(D4) v(D5) v(D6) v(D7)
+ v(D8) v(D9) v(D10) v(D11) v(D12) v(D13) v(D14) v(D15) v(Q0) v(Q1) v(Q2) v(Q3) v(Q4) v(Q5)
+ v(Q6) v(Q7) v(Q8) v(Q9) v(Q10) v(Q11) v(Q12) v(Q13) v(Q14) v(Q15) v(VDD) v(xdut.xcore.SAE)
+ v(xdut.xcore.RDEN) i(vmacro)
* DONE_L is saved as well, because the stop condition can only read a saved vector.
save v(DONE_L)
* The core raises DONE at the end of its standby window, which ends the run.
stop when v(DONE_L) > 0.7
* A maximum step well above the print step lets quiet stretches pass quickly.
tran 50p 2.3u 0 1n uic
shell python3 $ROOT/measure/cpu.py
* The raw time points are written, because linearize would pad a stopped run with
* zeros up to the nominal end.
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(CLK) v(RST_N) v(READY) v(CAL_FAIL) v(CAL_CODE0) v(CAL_CODE1) v(CAL_CODE2)
+ v(CAL_CODE3) v(CE) v(WE) v(RECAL) v(A0) v(A1) v(A2) v(A3) v(D0) v(D1) v(D2) v(D3) v(D4) v(D5)
+ v(D6) v(D7) v(D8) v(D9) v(D10) v(D11) v(D12) v(D13) v(D14) v(D15) v(Q0) v(Q1) v(Q2) v(Q3)
+ v(Q4) v(Q5) v(Q6) v(Q7) v(Q8) v(Q9) v(Q10) v(Q11) v(Q12) v(Q13) v(Q14) v(Q15) v(VDD)
+ v(xdut.xcore.SAE) v(xdut.xcore.RDEN) i(vmacro)
.endc

.end
