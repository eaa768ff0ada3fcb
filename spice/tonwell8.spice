* tonwell8 macro

.subckt tonwell8_core VDD_CTRL VDD_DEC VDD_ARRAY VDD_DELAY VDD_READ
+ VDD_WRITE VDD_LOGIC VSS CLK RST_N RECAL CE WE A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10
+ D11 D12 D13 D14 D15 Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 READY CAL_FAIL
+ CAL_CODE0 CAL_CODE1 CAL_CODE2 CAL_CODE3

* control: request muxes, input flops, decode-ready edge, phase gates, the read columns'
* precharge (PCH_N) and the write columns' (PCH_WN)
xctrl CLK READY_I CE WE A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ CAL_SEL CAL_WE CAL_RE CAL_PAT CODE_IN0 CODE_IN1 CODE_IN2 CODE_IN3 AQ0 AQ1 AQ2 AQ3 SEL_R RDEN
+ WREN PCH_N PCH_WN SEN WDATA0 WDATA1 WDATA2 WDATA3 WDATA4 WDATA5 WDATA6 WDATA7 WDATA8 WDATA9 WDATA10
+ WDATA11 WDATA12 WDATA13 WDATA14 WDATA15 CODE0 CODE1 CODE2 CODE3 VDD_CTRL VSS t8_ctrl

* row decoder and wordline drivers
xrowdec AQ0 AQ1 AQ2 AQ3 SEL_R RDEN WREN RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10
+ RWL11 RWL12 RWL13 RWL14 RWL15 RWL16 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10
+ WWL11 WWL12 WWL13 WWL14 WWL15 WWL16 VDD_DEC VSS t8_rowdec

* bitcell array with the replica row
xarray WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ WWL16 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ RWL16 WBL0 WBL1 WBL2 WBL3 WBL4 WBL5 WBL6 WBL7 WBL8 WBL9 WBL10 WBL11 WBL12 WBL13 WBL14 WBL15
+ WBLB0 WBLB1 WBLB2 WBLB3 WBLB4 WBLB5 WBLB6 WBLB7 WBLB8 WBLB9 WBLB10 WBLB11 WBLB12 WBLB13
+ WBLB14 WBLB15 RBL0 RBL1 RBL2 RBL3 RBL4 RBL5 RBL6 RBL7 RBL8 RBL9 RBL10 RBL11 RBL12 RBL13 RBL14
+ RBL15 VDD_ARRAY VSS t8_array

* sense-enable delay line, launched by reads only
xdelay RDEN CODE0 CODE1 CODE2 CODE3 SAE VDD_DELAY VSS t8_sdelay

* read columns, sense headers on from RDEN until the bitlines are precharged again
xcolrd0 RBL0 PCH_N SAE SEN Q0 VDD_READ VSS t8_colrd
xcolrd1 RBL1 PCH_N SAE SEN Q1 VDD_READ VSS t8_colrd
xcolrd2 RBL2 PCH_N SAE SEN Q2 VDD_READ VSS t8_colrd
xcolrd3 RBL3 PCH_N SAE SEN Q3 VDD_READ VSS t8_colrd
xcolrd4 RBL4 PCH_N SAE SEN Q4 VDD_READ VSS t8_colrd
xcolrd5 RBL5 PCH_N SAE SEN Q5 VDD_READ VSS t8_colrd
xcolrd6 RBL6 PCH_N SAE SEN Q6 VDD_READ VSS t8_colrd
xcolrd7 RBL7 PCH_N SAE SEN Q7 VDD_READ VSS t8_colrd
xcolrd8 RBL8 PCH_N SAE SEN Q8 VDD_READ VSS t8_colrd
xcolrd9 RBL9 PCH_N SAE SEN Q9 VDD_READ VSS t8_colrd
xcolrd10 RBL10 PCH_N SAE SEN Q10 VDD_READ VSS t8_colrd
xcolrd11 RBL11 PCH_N SAE SEN Q11 VDD_READ VSS t8_colrd
xcolrd12 RBL12 PCH_N SAE SEN Q12 VDD_READ VSS t8_colrd
xcolrd13 RBL13 PCH_N SAE SEN Q13 VDD_READ VSS t8_colrd
xcolrd14 RBL14 PCH_N SAE SEN Q14 VDD_READ VSS t8_colrd
xcolrd15 RBL15 PCH_N SAE SEN Q15 VDD_READ VSS t8_colrd

* write columns
xcolwr0 WBL0 WBLB0 WDATA0 WREN PCH_WN VDD_WRITE VSS t8_colwr
xcolwr1 WBL1 WBLB1 WDATA1 WREN PCH_WN VDD_WRITE VSS t8_colwr
xcolwr2 WBL2 WBLB2 WDATA2 WREN PCH_WN VDD_WRITE VSS t8_colwr
xcolwr3 WBL3 WBLB3 WDATA3 WREN PCH_WN VDD_WRITE VSS t8_colwr
xcolwr4 WBL4 WBLB4 WDATA4 WREN PCH_WN VDD_WRITE VSS t8_colwr
xcolwr5 WBL5 WBLB5 WDATA5 WREN PCH_WN VDD_WRITE VSS t8_colwr
xcolwr6 WBL6 WBLB6 WDATA6 WREN PCH_WN VDD_WRITE VSS t8_colwr
xcolwr7 WBL7 WBLB7 WDATA7 WREN PCH_WN VDD_WRITE VSS t8_colwr
xcolwr8 WBL8 WBLB8 WDATA8 WREN PCH_WN VDD_WRITE VSS t8_colwr
xcolwr9 WBL9 WBLB9 WDATA9 WREN PCH_WN VDD_WRITE VSS t8_colwr
xcolwr10 WBL10 WBLB10 WDATA10 WREN PCH_WN VDD_WRITE VSS t8_colwr
xcolwr11 WBL11 WBLB11 WDATA11 WREN PCH_WN VDD_WRITE VSS t8_colwr
xcolwr12 WBL12 WBLB12 WDATA12 WREN PCH_WN VDD_WRITE VSS t8_colwr
xcolwr13 WBL13 WBLB13 WDATA13 WREN PCH_WN VDD_WRITE VSS t8_colwr
xcolwr14 WBL14 WBLB14 WDATA14 WREN PCH_WN VDD_WRITE VSS t8_colwr
xcolwr15 WBL15 WBLB15 WDATA15 WREN PCH_WN VDD_WRITE VSS t8_colwr

* taps into the logic
* Kit cells keep the bridges off the analog nets, so no bridge loads Q or CLK. The calibration
* reads Q only while READY is low, so the taps hold Q's copy low while READY is high and the
* logic's inputs stand still through the core's reads.
* The logic's clock is gated while READY is high and RECAL is low, because the calibration
* holds its code then. RECAL opens the gate in the cycle before the edge that samples it, and
* reset drops READY, so the logic sees every edge that it acts on. RECAL_SEEN, the logic's
* register of RECAL, keeps the gate open until the logic has seen RECAL fall, so a RECAL held
* past READY's return leaves the next one a rise.
xtap_clk_enable RECAL RECAL_SEEN READY_I VSS VSS VDD_LOGIC VDD_LOGIC CLK_ENABLE
+ sky130_fd_sc_hd__or3b_1
xtap_clk CLK CLK_ENABLE VSS VSS VDD_LOGIC VDD_LOGIC CLK_TAP sky130_fd_sc_hd__dlclkp_1
xtap_rst RST_N VSS VSS VDD_LOGIC VDD_LOGIC RST_TAP sky130_fd_sc_hd__buf_1
xtap_recal RECAL VSS VSS VDD_LOGIC VDD_LOGIC RECAL_TAP sky130_fd_sc_hd__buf_1
xtap_q0 READY_I Q0 VSS VSS VDD_LOGIC VDD_LOGIC Q_TAP0 sky130_fd_sc_hd__nor2b_1
xtap_q1 READY_I Q1 VSS VSS VDD_LOGIC VDD_LOGIC Q_TAP1 sky130_fd_sc_hd__nor2b_1
xtap_q2 READY_I Q2 VSS VSS VDD_LOGIC VDD_LOGIC Q_TAP2 sky130_fd_sc_hd__nor2b_1
xtap_q3 READY_I Q3 VSS VSS VDD_LOGIC VDD_LOGIC Q_TAP3 sky130_fd_sc_hd__nor2b_1
xtap_q4 READY_I Q4 VSS VSS VDD_LOGIC VDD_LOGIC Q_TAP4 sky130_fd_sc_hd__nor2b_1
xtap_q5 READY_I Q5 VSS VSS VDD_LOGIC VDD_LOGIC Q_TAP5 sky130_fd_sc_hd__nor2b_1
xtap_q6 READY_I Q6 VSS VSS VDD_LOGIC VDD_LOGIC Q_TAP6 sky130_fd_sc_hd__nor2b_1
xtap_q7 READY_I Q7 VSS VSS VDD_LOGIC VDD_LOGIC Q_TAP7 sky130_fd_sc_hd__nor2b_1
xtap_q8 READY_I Q8 VSS VSS VDD_LOGIC VDD_LOGIC Q_TAP8 sky130_fd_sc_hd__nor2b_1
xtap_q9 READY_I Q9 VSS VSS VDD_LOGIC VDD_LOGIC Q_TAP9 sky130_fd_sc_hd__nor2b_1
xtap_q10 READY_I Q10 VSS VSS VDD_LOGIC VDD_LOGIC Q_TAP10 sky130_fd_sc_hd__nor2b_1
xtap_q11 READY_I Q11 VSS VSS VDD_LOGIC VDD_LOGIC Q_TAP11 sky130_fd_sc_hd__nor2b_1
xtap_q12 READY_I Q12 VSS VSS VDD_LOGIC VDD_LOGIC Q_TAP12 sky130_fd_sc_hd__nor2b_1
xtap_q13 READY_I Q13 VSS VSS VDD_LOGIC VDD_LOGIC Q_TAP13 sky130_fd_sc_hd__nor2b_1
xtap_q14 READY_I Q14 VSS VSS VDD_LOGIC VDD_LOGIC Q_TAP14 sky130_fd_sc_hd__nor2b_1
xtap_q15 READY_I Q15 VSS VSS VDD_LOGIC VDD_LOGIC Q_TAP15 sky130_fd_sc_hd__nor2b_1

* calibration logic
* d_cosim puts the first node of a list on the top bit of the vector.
abridge_in [Q_TAP15 Q_TAP14 Q_TAP13 Q_TAP12 Q_TAP11 Q_TAP10 Q_TAP9 Q_TAP8 Q_TAP7 Q_TAP6 Q_TAP5 Q_TAP4 Q_TAP3 Q_TAP2 Q_TAP1 Q_TAP0 RECAL_TAP RST_TAP CLK_TAP] [q_d15 q_d14 q_d13 q_d12 q_d11 q_d10 q_d9 q_d8 q_d7 q_d6 q_d5 q_d4 q_d3 q_d2 q_d1 q_d0 recal_d rst_n_d clk_d] t8_to_logic
acal [q_d15 q_d14 q_d13 q_d12 q_d11 q_d10 q_d9 q_d8 q_d7 q_d6 q_d5 q_d4 q_d3 q_d2 q_d1 q_d0 recal_d rst_n_d clk_d] [recal_seen_d fail_d ready_d code_d3 code_d2 code_d1 code_d0 cal_pat_d cal_re_d cal_we_d cal_sel_d] tonwell8_cal_model
abridge_out [recal_seen_d fail_d ready_d code_d3 code_d2 code_d1 code_d0 cal_pat_d cal_re_d cal_we_d cal_sel_d] [RECAL_SEEN FAIL_L READY_L CODE_L3 CODE_L2 CODE_L1 CODE_L0 CAL_PAT_L CAL_RE_L CAL_WE_L CAL_SEL_L] t8_from_logic

* buffers from the logic into the blocks
xlogic_cal_sel CAL_SEL_L VSS VSS VDD_LOGIC VDD_LOGIC CAL_SEL sky130_fd_sc_hd__buf_2
xlogic_cal_we CAL_WE_L VSS VSS VDD_LOGIC VDD_LOGIC CAL_WE sky130_fd_sc_hd__buf_2
xlogic_cal_re CAL_RE_L VSS VSS VDD_LOGIC VDD_LOGIC CAL_RE sky130_fd_sc_hd__buf_2
xlogic_cal_pat CAL_PAT_L VSS VSS VDD_LOGIC VDD_LOGIC CAL_PAT sky130_fd_sc_hd__buf_2
xlogic_code_in0 CODE_L0 VSS VSS VDD_LOGIC VDD_LOGIC CODE_IN0 sky130_fd_sc_hd__buf_2
xlogic_code_in1 CODE_L1 VSS VSS VDD_LOGIC VDD_LOGIC CODE_IN1 sky130_fd_sc_hd__buf_2
xlogic_code_in2 CODE_L2 VSS VSS VDD_LOGIC VDD_LOGIC CODE_IN2 sky130_fd_sc_hd__buf_2
xlogic_code_in3 CODE_L3 VSS VSS VDD_LOGIC VDD_LOGIC CODE_IN3 sky130_fd_sc_hd__buf_2
xlogic_ready_i READY_L VSS VSS VDD_LOGIC VDD_LOGIC READY_I sky130_fd_sc_hd__buf_2
xlogic_cal_fail FAIL_L VSS VSS VDD_LOGIC VDD_LOGIC CAL_FAIL sky130_fd_sc_hd__buf_2

* status outputs
xout_ready READY_I VSS VSS VDD_LOGIC VDD_LOGIC READY sky130_fd_sc_hd__buf_2
xout_code0 CODE_IN0 VSS VSS VDD_LOGIC VDD_LOGIC CAL_CODE0 sky130_fd_sc_hd__buf_2
xout_code1 CODE_IN1 VSS VSS VDD_LOGIC VDD_LOGIC CAL_CODE1 sky130_fd_sc_hd__buf_2
xout_code2 CODE_IN2 VSS VSS VDD_LOGIC VDD_LOGIC CAL_CODE2 sky130_fd_sc_hd__buf_2
xout_code3 CODE_IN3 VSS VSS VDD_LOGIC VDD_LOGIC CAL_CODE3 sky130_fd_sc_hd__buf_2

.ends tonwell8_core

* macro with one supply
* Each block's rail is a pin of tonwell8_core, so a bench can take the energy of each block
* from its own rail without an element in the macro.
.subckt tonwell8 VDD VSS CLK RST_N RECAL CE WE A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10
+ D11 D12 D13 D14 D15 Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 READY CAL_FAIL
+ CAL_CODE0 CAL_CODE1 CAL_CODE2 CAL_CODE3
xcore VDD VDD VDD VDD VDD VDD VDD VSS CLK RST_N RECAL CE WE A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7
+ D8 D9 D10 D11 D12 D13 D14 D15 Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 READY
+ CAL_FAIL CAL_CODE0 CAL_CODE1 CAL_CODE2 CAL_CODE3 tonwell8_core
.ends tonwell8
