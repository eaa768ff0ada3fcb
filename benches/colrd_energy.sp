* colrd_energy: energy of 16 read columns in a read, a write and a read

* Even columns read a discharged bitline. The columns have their own supply.

vbench vdd 0 {vdd}
vcol vdd_col 0 {vdd}

* cycles start at 0, 20 and 40 ns; the second is a write
vpch pch_in 0 pwl(0 0 0.9n 0 1.0n {vdd} 10.6n {vdd} 10.7n 0 20.9n 0 21.0n {vdd} 30.6n {vdd} 30.7n 0 40.9n 0 41.0n {vdd} 50.6n {vdd} 50.7n 0)
* SEN in reads only, as t8_ctrl makes it at ss, 1.4 V, -40 C
vsen sen_in 0 pwl(0 0 0.9n 0 1.0n {vdd} 15.2n {vdd} 15.3n 0 40.9n 0 41.0n {vdd} 55.2n {vdd} 55.3n 0)
vrwl rwl_in 0 pwl(0 0 1.4n 0 1.5n {vdd} 10.2n {vdd} 10.3n 0 41.4n 0 41.5n {vdd} 50.2n {vdd} 50.3n 0)
vsae sae_in 0 pwl(0 0 4.9n 0 5.0n {vdd} 6.4n {vdd} 6.5n 0 44.9n 0 45.0n {vdd} 46.4n {vdd} 46.5n 0)
* drive every input through a kit buffer
xbpch pch_in 0 0 vdd vdd PCH_N sky130_fd_sc_hd__buf_8
xbsen sen_in 0 0 vdd vdd SEN sky130_fd_sc_hd__buf_4
xbrwl rwl_in 0 0 vdd vdd RWL sky130_fd_sc_hd__buf_8
xbsae sae_in 0 0 vdd vdd SAE sky130_fd_sc_hd__buf_8

* 16 read columns of 16 cells, Q into a kit flip-flop and 10 fF
xcol0 rbl0 PCH_N SAE SEN q0 vdd_col 0 t8_colrd
crbl0 rbl0 0 9.4f
xflop0 SAE q0 0 0 vdd vdd qf0 sky130_fd_sc_hd__dfxtp_1
cq0 q0 0 10f
xc0_0 0 RWL vdd vdd rbl0 vdd 0 t8_cell
xc0_1 0 0 vdd vdd rbl0 vdd 0 t8_cell
xc0_2 0 0 vdd vdd rbl0 vdd 0 t8_cell
xc0_3 0 0 vdd vdd rbl0 vdd 0 t8_cell
xc0_4 0 0 vdd vdd rbl0 vdd 0 t8_cell
xc0_5 0 0 vdd vdd rbl0 vdd 0 t8_cell
xc0_6 0 0 vdd vdd rbl0 vdd 0 t8_cell
xc0_7 0 0 vdd vdd rbl0 vdd 0 t8_cell
xc0_8 0 0 vdd vdd rbl0 vdd 0 t8_cell
xc0_9 0 0 vdd vdd rbl0 vdd 0 t8_cell
xc0_10 0 0 vdd vdd rbl0 vdd 0 t8_cell
xc0_11 0 0 vdd vdd rbl0 vdd 0 t8_cell
xc0_12 0 0 vdd vdd rbl0 vdd 0 t8_cell
xc0_13 0 0 vdd vdd rbl0 vdd 0 t8_cell
xc0_14 0 0 vdd vdd rbl0 vdd 0 t8_cell
xc0_15 0 0 vdd vdd rbl0 vdd 0 t8_cell
xcol1 rbl1 PCH_N SAE SEN q1 vdd_col 0 t8_colrd
crbl1 rbl1 0 9.4f
xflop1 SAE q1 0 0 vdd vdd qf1 sky130_fd_sc_hd__dfxtp_1
cq1 q1 0 10f
xc1_0 0 RWL vdd vdd rbl1 vdd 0 t8_cell
xc1_1 0 0 vdd vdd rbl1 vdd 0 t8_cell
xc1_2 0 0 vdd vdd rbl1 vdd 0 t8_cell
xc1_3 0 0 vdd vdd rbl1 vdd 0 t8_cell
xc1_4 0 0 vdd vdd rbl1 vdd 0 t8_cell
xc1_5 0 0 vdd vdd rbl1 vdd 0 t8_cell
xc1_6 0 0 vdd vdd rbl1 vdd 0 t8_cell
xc1_7 0 0 vdd vdd rbl1 vdd 0 t8_cell
xc1_8 0 0 vdd vdd rbl1 vdd 0 t8_cell
xc1_9 0 0 vdd vdd rbl1 vdd 0 t8_cell
xc1_10 0 0 vdd vdd rbl1 vdd 0 t8_cell
xc1_11 0 0 vdd vdd rbl1 vdd 0 t8_cell
xc1_12 0 0 vdd vdd rbl1 vdd 0 t8_cell
xc1_13 0 0 vdd vdd rbl1 vdd 0 t8_cell
xc1_14 0 0 vdd vdd rbl1 vdd 0 t8_cell
xc1_15 0 0 vdd vdd rbl1 vdd 0 t8_cell
xcol2 rbl2 PCH_N SAE SEN q2 vdd_col 0 t8_colrd
crbl2 rbl2 0 9.4f
xflop2 SAE q2 0 0 vdd vdd qf2 sky130_fd_sc_hd__dfxtp_1
cq2 q2 0 10f
xc2_0 0 RWL vdd vdd rbl2 vdd 0 t8_cell
xc2_1 0 0 vdd vdd rbl2 vdd 0 t8_cell
xc2_2 0 0 vdd vdd rbl2 vdd 0 t8_cell
xc2_3 0 0 vdd vdd rbl2 vdd 0 t8_cell
xc2_4 0 0 vdd vdd rbl2 vdd 0 t8_cell
xc2_5 0 0 vdd vdd rbl2 vdd 0 t8_cell
xc2_6 0 0 vdd vdd rbl2 vdd 0 t8_cell
xc2_7 0 0 vdd vdd rbl2 vdd 0 t8_cell
xc2_8 0 0 vdd vdd rbl2 vdd 0 t8_cell
xc2_9 0 0 vdd vdd rbl2 vdd 0 t8_cell
xc2_10 0 0 vdd vdd rbl2 vdd 0 t8_cell
xc2_11 0 0 vdd vdd rbl2 vdd 0 t8_cell
xc2_12 0 0 vdd vdd rbl2 vdd 0 t8_cell
xc2_13 0 0 vdd vdd rbl2 vdd 0 t8_cell
xc2_14 0 0 vdd vdd rbl2 vdd 0 t8_cell
xc2_15 0 0 vdd vdd rbl2 vdd 0 t8_cell
xcol3 rbl3 PCH_N SAE SEN q3 vdd_col 0 t8_colrd
crbl3 rbl3 0 9.4f
xflop3 SAE q3 0 0 vdd vdd qf3 sky130_fd_sc_hd__dfxtp_1
cq3 q3 0 10f
xc3_0 0 RWL vdd vdd rbl3 vdd 0 t8_cell
xc3_1 0 0 vdd vdd rbl3 vdd 0 t8_cell
xc3_2 0 0 vdd vdd rbl3 vdd 0 t8_cell
xc3_3 0 0 vdd vdd rbl3 vdd 0 t8_cell
xc3_4 0 0 vdd vdd rbl3 vdd 0 t8_cell
xc3_5 0 0 vdd vdd rbl3 vdd 0 t8_cell
xc3_6 0 0 vdd vdd rbl3 vdd 0 t8_cell
xc3_7 0 0 vdd vdd rbl3 vdd 0 t8_cell
xc3_8 0 0 vdd vdd rbl3 vdd 0 t8_cell
xc3_9 0 0 vdd vdd rbl3 vdd 0 t8_cell
xc3_10 0 0 vdd vdd rbl3 vdd 0 t8_cell
xc3_11 0 0 vdd vdd rbl3 vdd 0 t8_cell
xc3_12 0 0 vdd vdd rbl3 vdd 0 t8_cell
xc3_13 0 0 vdd vdd rbl3 vdd 0 t8_cell
xc3_14 0 0 vdd vdd rbl3 vdd 0 t8_cell
xc3_15 0 0 vdd vdd rbl3 vdd 0 t8_cell
xcol4 rbl4 PCH_N SAE SEN q4 vdd_col 0 t8_colrd
crbl4 rbl4 0 9.4f
xflop4 SAE q4 0 0 vdd vdd qf4 sky130_fd_sc_hd__dfxtp_1
cq4 q4 0 10f
xc4_0 0 RWL vdd vdd rbl4 vdd 0 t8_cell
xc4_1 0 0 vdd vdd rbl4 vdd 0 t8_cell
xc4_2 0 0 vdd vdd rbl4 vdd 0 t8_cell
xc4_3 0 0 vdd vdd rbl4 vdd 0 t8_cell
xc4_4 0 0 vdd vdd rbl4 vdd 0 t8_cell
xc4_5 0 0 vdd vdd rbl4 vdd 0 t8_cell
xc4_6 0 0 vdd vdd rbl4 vdd 0 t8_cell
xc4_7 0 0 vdd vdd rbl4 vdd 0 t8_cell
xc4_8 0 0 vdd vdd rbl4 vdd 0 t8_cell
xc4_9 0 0 vdd vdd rbl4 vdd 0 t8_cell
xc4_10 0 0 vdd vdd rbl4 vdd 0 t8_cell
xc4_11 0 0 vdd vdd rbl4 vdd 0 t8_cell
xc4_12 0 0 vdd vdd rbl4 vdd 0 t8_cell
xc4_13 0 0 vdd vdd rbl4 vdd 0 t8_cell
xc4_14 0 0 vdd vdd rbl4 vdd 0 t8_cell
xc4_15 0 0 vdd vdd rbl4 vdd 0 t8_cell
xcol5 rbl5 PCH_N SAE SEN q5 vdd_col 0 t8_colrd
crbl5 rbl5 0 9.4f
xflop5 SAE q5 0 0 vdd vdd qf5 sky130_fd_sc_hd__dfxtp_1
cq5 q5 0 10f
xc5_0 0 RWL vdd vdd rbl5 vdd 0 t8_cell
xc5_1 0 0 vdd vdd rbl5 vdd 0 t8_cell
xc5_2 0 0 vdd vdd rbl5 vdd 0 t8_cell
xc5_3 0 0 vdd vdd rbl5 vdd 0 t8_cell
xc5_4 0 0 vdd vdd rbl5 vdd 0 t8_cell
xc5_5 0 0 vdd vdd rbl5 vdd 0 t8_cell
xc5_6 0 0 vdd vdd rbl5 vdd 0 t8_cell
xc5_7 0 0 vdd vdd rbl5 vdd 0 t8_cell
xc5_8 0 0 vdd vdd rbl5 vdd 0 t8_cell
xc5_9 0 0 vdd vdd rbl5 vdd 0 t8_cell
xc5_10 0 0 vdd vdd rbl5 vdd 0 t8_cell
xc5_11 0 0 vdd vdd rbl5 vdd 0 t8_cell
xc5_12 0 0 vdd vdd rbl5 vdd 0 t8_cell
xc5_13 0 0 vdd vdd rbl5 vdd 0 t8_cell
xc5_14 0 0 vdd vdd rbl5 vdd 0 t8_cell
xc5_15 0 0 vdd vdd rbl5 vdd 0 t8_cell
xcol6 rbl6 PCH_N SAE SEN q6 vdd_col 0 t8_colrd
crbl6 rbl6 0 9.4f
xflop6 SAE q6 0 0 vdd vdd qf6 sky130_fd_sc_hd__dfxtp_1
cq6 q6 0 10f
xc6_0 0 RWL vdd vdd rbl6 vdd 0 t8_cell
xc6_1 0 0 vdd vdd rbl6 vdd 0 t8_cell
xc6_2 0 0 vdd vdd rbl6 vdd 0 t8_cell
xc6_3 0 0 vdd vdd rbl6 vdd 0 t8_cell
xc6_4 0 0 vdd vdd rbl6 vdd 0 t8_cell
xc6_5 0 0 vdd vdd rbl6 vdd 0 t8_cell
xc6_6 0 0 vdd vdd rbl6 vdd 0 t8_cell
xc6_7 0 0 vdd vdd rbl6 vdd 0 t8_cell
xc6_8 0 0 vdd vdd rbl6 vdd 0 t8_cell
xc6_9 0 0 vdd vdd rbl6 vdd 0 t8_cell
xc6_10 0 0 vdd vdd rbl6 vdd 0 t8_cell
xc6_11 0 0 vdd vdd rbl6 vdd 0 t8_cell
xc6_12 0 0 vdd vdd rbl6 vdd 0 t8_cell
xc6_13 0 0 vdd vdd rbl6 vdd 0 t8_cell
xc6_14 0 0 vdd vdd rbl6 vdd 0 t8_cell
xc6_15 0 0 vdd vdd rbl6 vdd 0 t8_cell
xcol7 rbl7 PCH_N SAE SEN q7 vdd_col 0 t8_colrd
crbl7 rbl7 0 9.4f
xflop7 SAE q7 0 0 vdd vdd qf7 sky130_fd_sc_hd__dfxtp_1
cq7 q7 0 10f
xc7_0 0 RWL vdd vdd rbl7 vdd 0 t8_cell
xc7_1 0 0 vdd vdd rbl7 vdd 0 t8_cell
xc7_2 0 0 vdd vdd rbl7 vdd 0 t8_cell
xc7_3 0 0 vdd vdd rbl7 vdd 0 t8_cell
xc7_4 0 0 vdd vdd rbl7 vdd 0 t8_cell
xc7_5 0 0 vdd vdd rbl7 vdd 0 t8_cell
xc7_6 0 0 vdd vdd rbl7 vdd 0 t8_cell
xc7_7 0 0 vdd vdd rbl7 vdd 0 t8_cell
xc7_8 0 0 vdd vdd rbl7 vdd 0 t8_cell
xc7_9 0 0 vdd vdd rbl7 vdd 0 t8_cell
xc7_10 0 0 vdd vdd rbl7 vdd 0 t8_cell
xc7_11 0 0 vdd vdd rbl7 vdd 0 t8_cell
xc7_12 0 0 vdd vdd rbl7 vdd 0 t8_cell
xc7_13 0 0 vdd vdd rbl7 vdd 0 t8_cell
xc7_14 0 0 vdd vdd rbl7 vdd 0 t8_cell
xc7_15 0 0 vdd vdd rbl7 vdd 0 t8_cell
xcol8 rbl8 PCH_N SAE SEN q8 vdd_col 0 t8_colrd
crbl8 rbl8 0 9.4f
xflop8 SAE q8 0 0 vdd vdd qf8 sky130_fd_sc_hd__dfxtp_1
cq8 q8 0 10f
xc8_0 0 RWL vdd vdd rbl8 vdd 0 t8_cell
xc8_1 0 0 vdd vdd rbl8 vdd 0 t8_cell
xc8_2 0 0 vdd vdd rbl8 vdd 0 t8_cell
xc8_3 0 0 vdd vdd rbl8 vdd 0 t8_cell
xc8_4 0 0 vdd vdd rbl8 vdd 0 t8_cell
xc8_5 0 0 vdd vdd rbl8 vdd 0 t8_cell
xc8_6 0 0 vdd vdd rbl8 vdd 0 t8_cell
xc8_7 0 0 vdd vdd rbl8 vdd 0 t8_cell
xc8_8 0 0 vdd vdd rbl8 vdd 0 t8_cell
xc8_9 0 0 vdd vdd rbl8 vdd 0 t8_cell
xc8_10 0 0 vdd vdd rbl8 vdd 0 t8_cell
xc8_11 0 0 vdd vdd rbl8 vdd 0 t8_cell
xc8_12 0 0 vdd vdd rbl8 vdd 0 t8_cell
xc8_13 0 0 vdd vdd rbl8 vdd 0 t8_cell
xc8_14 0 0 vdd vdd rbl8 vdd 0 t8_cell
xc8_15 0 0 vdd vdd rbl8 vdd 0 t8_cell
xcol9 rbl9 PCH_N SAE SEN q9 vdd_col 0 t8_colrd
crbl9 rbl9 0 9.4f
xflop9 SAE q9 0 0 vdd vdd qf9 sky130_fd_sc_hd__dfxtp_1
cq9 q9 0 10f
xc9_0 0 RWL vdd vdd rbl9 vdd 0 t8_cell
xc9_1 0 0 vdd vdd rbl9 vdd 0 t8_cell
xc9_2 0 0 vdd vdd rbl9 vdd 0 t8_cell
xc9_3 0 0 vdd vdd rbl9 vdd 0 t8_cell
xc9_4 0 0 vdd vdd rbl9 vdd 0 t8_cell
xc9_5 0 0 vdd vdd rbl9 vdd 0 t8_cell
xc9_6 0 0 vdd vdd rbl9 vdd 0 t8_cell
xc9_7 0 0 vdd vdd rbl9 vdd 0 t8_cell
xc9_8 0 0 vdd vdd rbl9 vdd 0 t8_cell
xc9_9 0 0 vdd vdd rbl9 vdd 0 t8_cell
xc9_10 0 0 vdd vdd rbl9 vdd 0 t8_cell
xc9_11 0 0 vdd vdd rbl9 vdd 0 t8_cell
xc9_12 0 0 vdd vdd rbl9 vdd 0 t8_cell
xc9_13 0 0 vdd vdd rbl9 vdd 0 t8_cell
xc9_14 0 0 vdd vdd rbl9 vdd 0 t8_cell
xc9_15 0 0 vdd vdd rbl9 vdd 0 t8_cell
xcol10 rbl10 PCH_N SAE SEN q10 vdd_col 0 t8_colrd
crbl10 rbl10 0 9.4f
xflop10 SAE q10 0 0 vdd vdd qf10 sky130_fd_sc_hd__dfxtp_1
cq10 q10 0 10f
xc10_0 0 RWL vdd vdd rbl10 vdd 0 t8_cell
xc10_1 0 0 vdd vdd rbl10 vdd 0 t8_cell
xc10_2 0 0 vdd vdd rbl10 vdd 0 t8_cell
xc10_3 0 0 vdd vdd rbl10 vdd 0 t8_cell
xc10_4 0 0 vdd vdd rbl10 vdd 0 t8_cell
xc10_5 0 0 vdd vdd rbl10 vdd 0 t8_cell
xc10_6 0 0 vdd vdd rbl10 vdd 0 t8_cell
xc10_7 0 0 vdd vdd rbl10 vdd 0 t8_cell
xc10_8 0 0 vdd vdd rbl10 vdd 0 t8_cell
xc10_9 0 0 vdd vdd rbl10 vdd 0 t8_cell
xc10_10 0 0 vdd vdd rbl10 vdd 0 t8_cell
xc10_11 0 0 vdd vdd rbl10 vdd 0 t8_cell
xc10_12 0 0 vdd vdd rbl10 vdd 0 t8_cell
xc10_13 0 0 vdd vdd rbl10 vdd 0 t8_cell
xc10_14 0 0 vdd vdd rbl10 vdd 0 t8_cell
xc10_15 0 0 vdd vdd rbl10 vdd 0 t8_cell
xcol11 rbl11 PCH_N SAE SEN q11 vdd_col 0 t8_colrd
crbl11 rbl11 0 9.4f
xflop11 SAE q11 0 0 vdd vdd qf11 sky130_fd_sc_hd__dfxtp_1
cq11 q11 0 10f
xc11_0 0 RWL vdd vdd rbl11 vdd 0 t8_cell
xc11_1 0 0 vdd vdd rbl11 vdd 0 t8_cell
xc11_2 0 0 vdd vdd rbl11 vdd 0 t8_cell
xc11_3 0 0 vdd vdd rbl11 vdd 0 t8_cell
xc11_4 0 0 vdd vdd rbl11 vdd 0 t8_cell
xc11_5 0 0 vdd vdd rbl11 vdd 0 t8_cell
xc11_6 0 0 vdd vdd rbl11 vdd 0 t8_cell
xc11_7 0 0 vdd vdd rbl11 vdd 0 t8_cell
xc11_8 0 0 vdd vdd rbl11 vdd 0 t8_cell
xc11_9 0 0 vdd vdd rbl11 vdd 0 t8_cell
xc11_10 0 0 vdd vdd rbl11 vdd 0 t8_cell
xc11_11 0 0 vdd vdd rbl11 vdd 0 t8_cell
xc11_12 0 0 vdd vdd rbl11 vdd 0 t8_cell
xc11_13 0 0 vdd vdd rbl11 vdd 0 t8_cell
xc11_14 0 0 vdd vdd rbl11 vdd 0 t8_cell
xc11_15 0 0 vdd vdd rbl11 vdd 0 t8_cell
xcol12 rbl12 PCH_N SAE SEN q12 vdd_col 0 t8_colrd
crbl12 rbl12 0 9.4f
xflop12 SAE q12 0 0 vdd vdd qf12 sky130_fd_sc_hd__dfxtp_1
cq12 q12 0 10f
xc12_0 0 RWL vdd vdd rbl12 vdd 0 t8_cell
xc12_1 0 0 vdd vdd rbl12 vdd 0 t8_cell
xc12_2 0 0 vdd vdd rbl12 vdd 0 t8_cell
xc12_3 0 0 vdd vdd rbl12 vdd 0 t8_cell
xc12_4 0 0 vdd vdd rbl12 vdd 0 t8_cell
xc12_5 0 0 vdd vdd rbl12 vdd 0 t8_cell
xc12_6 0 0 vdd vdd rbl12 vdd 0 t8_cell
xc12_7 0 0 vdd vdd rbl12 vdd 0 t8_cell
xc12_8 0 0 vdd vdd rbl12 vdd 0 t8_cell
xc12_9 0 0 vdd vdd rbl12 vdd 0 t8_cell
xc12_10 0 0 vdd vdd rbl12 vdd 0 t8_cell
xc12_11 0 0 vdd vdd rbl12 vdd 0 t8_cell
xc12_12 0 0 vdd vdd rbl12 vdd 0 t8_cell
xc12_13 0 0 vdd vdd rbl12 vdd 0 t8_cell
xc12_14 0 0 vdd vdd rbl12 vdd 0 t8_cell
xc12_15 0 0 vdd vdd rbl12 vdd 0 t8_cell
xcol13 rbl13 PCH_N SAE SEN q13 vdd_col 0 t8_colrd
crbl13 rbl13 0 9.4f
xflop13 SAE q13 0 0 vdd vdd qf13 sky130_fd_sc_hd__dfxtp_1
cq13 q13 0 10f
xc13_0 0 RWL vdd vdd rbl13 vdd 0 t8_cell
xc13_1 0 0 vdd vdd rbl13 vdd 0 t8_cell
xc13_2 0 0 vdd vdd rbl13 vdd 0 t8_cell
xc13_3 0 0 vdd vdd rbl13 vdd 0 t8_cell
xc13_4 0 0 vdd vdd rbl13 vdd 0 t8_cell
xc13_5 0 0 vdd vdd rbl13 vdd 0 t8_cell
xc13_6 0 0 vdd vdd rbl13 vdd 0 t8_cell
xc13_7 0 0 vdd vdd rbl13 vdd 0 t8_cell
xc13_8 0 0 vdd vdd rbl13 vdd 0 t8_cell
xc13_9 0 0 vdd vdd rbl13 vdd 0 t8_cell
xc13_10 0 0 vdd vdd rbl13 vdd 0 t8_cell
xc13_11 0 0 vdd vdd rbl13 vdd 0 t8_cell
xc13_12 0 0 vdd vdd rbl13 vdd 0 t8_cell
xc13_13 0 0 vdd vdd rbl13 vdd 0 t8_cell
xc13_14 0 0 vdd vdd rbl13 vdd 0 t8_cell
xc13_15 0 0 vdd vdd rbl13 vdd 0 t8_cell
xcol14 rbl14 PCH_N SAE SEN q14 vdd_col 0 t8_colrd
crbl14 rbl14 0 9.4f
xflop14 SAE q14 0 0 vdd vdd qf14 sky130_fd_sc_hd__dfxtp_1
cq14 q14 0 10f
xc14_0 0 RWL vdd vdd rbl14 vdd 0 t8_cell
xc14_1 0 0 vdd vdd rbl14 vdd 0 t8_cell
xc14_2 0 0 vdd vdd rbl14 vdd 0 t8_cell
xc14_3 0 0 vdd vdd rbl14 vdd 0 t8_cell
xc14_4 0 0 vdd vdd rbl14 vdd 0 t8_cell
xc14_5 0 0 vdd vdd rbl14 vdd 0 t8_cell
xc14_6 0 0 vdd vdd rbl14 vdd 0 t8_cell
xc14_7 0 0 vdd vdd rbl14 vdd 0 t8_cell
xc14_8 0 0 vdd vdd rbl14 vdd 0 t8_cell
xc14_9 0 0 vdd vdd rbl14 vdd 0 t8_cell
xc14_10 0 0 vdd vdd rbl14 vdd 0 t8_cell
xc14_11 0 0 vdd vdd rbl14 vdd 0 t8_cell
xc14_12 0 0 vdd vdd rbl14 vdd 0 t8_cell
xc14_13 0 0 vdd vdd rbl14 vdd 0 t8_cell
xc14_14 0 0 vdd vdd rbl14 vdd 0 t8_cell
xc14_15 0 0 vdd vdd rbl14 vdd 0 t8_cell
xcol15 rbl15 PCH_N SAE SEN q15 vdd_col 0 t8_colrd
crbl15 rbl15 0 9.4f
xflop15 SAE q15 0 0 vdd vdd qf15 sky130_fd_sc_hd__dfxtp_1
cq15 q15 0 10f
xc15_0 0 RWL vdd vdd rbl15 vdd 0 t8_cell
xc15_1 0 0 vdd vdd rbl15 vdd 0 t8_cell
xc15_2 0 0 vdd vdd rbl15 vdd 0 t8_cell
xc15_3 0 0 vdd vdd rbl15 vdd 0 t8_cell
xc15_4 0 0 vdd vdd rbl15 vdd 0 t8_cell
xc15_5 0 0 vdd vdd rbl15 vdd 0 t8_cell
xc15_6 0 0 vdd vdd rbl15 vdd 0 t8_cell
xc15_7 0 0 vdd vdd rbl15 vdd 0 t8_cell
xc15_8 0 0 vdd vdd rbl15 vdd 0 t8_cell
xc15_9 0 0 vdd vdd rbl15 vdd 0 t8_cell
xc15_10 0 0 vdd vdd rbl15 vdd 0 t8_cell
xc15_11 0 0 vdd vdd rbl15 vdd 0 t8_cell
xc15_12 0 0 vdd vdd rbl15 vdd 0 t8_cell
xc15_13 0 0 vdd vdd rbl15 vdd 0 t8_cell
xc15_14 0 0 vdd vdd rbl15 vdd 0 t8_cell
xc15_15 0 0 vdd vdd rbl15 vdd 0 t8_cell

.ic v(xc0_0.QB)={vdd} v(xc0_0.Q)=0
.ic v(xc0_1.QB)=0 v(xc0_1.Q)={vdd}
.ic v(xc0_2.QB)=0 v(xc0_2.Q)={vdd}
.ic v(xc0_3.QB)=0 v(xc0_3.Q)={vdd}
.ic v(xc0_4.QB)=0 v(xc0_4.Q)={vdd}
.ic v(xc0_5.QB)=0 v(xc0_5.Q)={vdd}
.ic v(xc0_6.QB)=0 v(xc0_6.Q)={vdd}
.ic v(xc0_7.QB)=0 v(xc0_7.Q)={vdd}
.ic v(xc0_8.QB)=0 v(xc0_8.Q)={vdd}
.ic v(xc0_9.QB)=0 v(xc0_9.Q)={vdd}
.ic v(xc0_10.QB)=0 v(xc0_10.Q)={vdd}
.ic v(xc0_11.QB)=0 v(xc0_11.Q)={vdd}
.ic v(xc0_12.QB)=0 v(xc0_12.Q)={vdd}
.ic v(xc0_13.QB)=0 v(xc0_13.Q)={vdd}
.ic v(xc0_14.QB)=0 v(xc0_14.Q)={vdd}
.ic v(xc0_15.QB)=0 v(xc0_15.Q)={vdd}
.ic v(xc1_0.QB)=0 v(xc1_0.Q)={vdd}
.ic v(xc1_1.QB)=0 v(xc1_1.Q)={vdd}
.ic v(xc1_2.QB)=0 v(xc1_2.Q)={vdd}
.ic v(xc1_3.QB)=0 v(xc1_3.Q)={vdd}
.ic v(xc1_4.QB)=0 v(xc1_4.Q)={vdd}
.ic v(xc1_5.QB)=0 v(xc1_5.Q)={vdd}
.ic v(xc1_6.QB)=0 v(xc1_6.Q)={vdd}
.ic v(xc1_7.QB)=0 v(xc1_7.Q)={vdd}
.ic v(xc1_8.QB)=0 v(xc1_8.Q)={vdd}
.ic v(xc1_9.QB)=0 v(xc1_9.Q)={vdd}
.ic v(xc1_10.QB)=0 v(xc1_10.Q)={vdd}
.ic v(xc1_11.QB)=0 v(xc1_11.Q)={vdd}
.ic v(xc1_12.QB)=0 v(xc1_12.Q)={vdd}
.ic v(xc1_13.QB)=0 v(xc1_13.Q)={vdd}
.ic v(xc1_14.QB)=0 v(xc1_14.Q)={vdd}
.ic v(xc1_15.QB)=0 v(xc1_15.Q)={vdd}
.ic v(xc2_0.QB)={vdd} v(xc2_0.Q)=0
.ic v(xc2_1.QB)=0 v(xc2_1.Q)={vdd}
.ic v(xc2_2.QB)=0 v(xc2_2.Q)={vdd}
.ic v(xc2_3.QB)=0 v(xc2_3.Q)={vdd}
.ic v(xc2_4.QB)=0 v(xc2_4.Q)={vdd}
.ic v(xc2_5.QB)=0 v(xc2_5.Q)={vdd}
.ic v(xc2_6.QB)=0 v(xc2_6.Q)={vdd}
.ic v(xc2_7.QB)=0 v(xc2_7.Q)={vdd}
.ic v(xc2_8.QB)=0 v(xc2_8.Q)={vdd}
.ic v(xc2_9.QB)=0 v(xc2_9.Q)={vdd}
.ic v(xc2_10.QB)=0 v(xc2_10.Q)={vdd}
.ic v(xc2_11.QB)=0 v(xc2_11.Q)={vdd}
.ic v(xc2_12.QB)=0 v(xc2_12.Q)={vdd}
.ic v(xc2_13.QB)=0 v(xc2_13.Q)={vdd}
.ic v(xc2_14.QB)=0 v(xc2_14.Q)={vdd}
.ic v(xc2_15.QB)=0 v(xc2_15.Q)={vdd}
.ic v(xc3_0.QB)=0 v(xc3_0.Q)={vdd}
.ic v(xc3_1.QB)=0 v(xc3_1.Q)={vdd}
.ic v(xc3_2.QB)=0 v(xc3_2.Q)={vdd}
.ic v(xc3_3.QB)=0 v(xc3_3.Q)={vdd}
.ic v(xc3_4.QB)=0 v(xc3_4.Q)={vdd}
.ic v(xc3_5.QB)=0 v(xc3_5.Q)={vdd}
.ic v(xc3_6.QB)=0 v(xc3_6.Q)={vdd}
.ic v(xc3_7.QB)=0 v(xc3_7.Q)={vdd}
.ic v(xc3_8.QB)=0 v(xc3_8.Q)={vdd}
.ic v(xc3_9.QB)=0 v(xc3_9.Q)={vdd}
.ic v(xc3_10.QB)=0 v(xc3_10.Q)={vdd}
.ic v(xc3_11.QB)=0 v(xc3_11.Q)={vdd}
.ic v(xc3_12.QB)=0 v(xc3_12.Q)={vdd}
.ic v(xc3_13.QB)=0 v(xc3_13.Q)={vdd}
.ic v(xc3_14.QB)=0 v(xc3_14.Q)={vdd}
.ic v(xc3_15.QB)=0 v(xc3_15.Q)={vdd}
.ic v(xc4_0.QB)={vdd} v(xc4_0.Q)=0
.ic v(xc4_1.QB)=0 v(xc4_1.Q)={vdd}
.ic v(xc4_2.QB)=0 v(xc4_2.Q)={vdd}
.ic v(xc4_3.QB)=0 v(xc4_3.Q)={vdd}
.ic v(xc4_4.QB)=0 v(xc4_4.Q)={vdd}
.ic v(xc4_5.QB)=0 v(xc4_5.Q)={vdd}
.ic v(xc4_6.QB)=0 v(xc4_6.Q)={vdd}
.ic v(xc4_7.QB)=0 v(xc4_7.Q)={vdd}
.ic v(xc4_8.QB)=0 v(xc4_8.Q)={vdd}
.ic v(xc4_9.QB)=0 v(xc4_9.Q)={vdd}
.ic v(xc4_10.QB)=0 v(xc4_10.Q)={vdd}
.ic v(xc4_11.QB)=0 v(xc4_11.Q)={vdd}
.ic v(xc4_12.QB)=0 v(xc4_12.Q)={vdd}
.ic v(xc4_13.QB)=0 v(xc4_13.Q)={vdd}
.ic v(xc4_14.QB)=0 v(xc4_14.Q)={vdd}
.ic v(xc4_15.QB)=0 v(xc4_15.Q)={vdd}
.ic v(xc5_0.QB)=0 v(xc5_0.Q)={vdd}
.ic v(xc5_1.QB)=0 v(xc5_1.Q)={vdd}
.ic v(xc5_2.QB)=0 v(xc5_2.Q)={vdd}
.ic v(xc5_3.QB)=0 v(xc5_3.Q)={vdd}
.ic v(xc5_4.QB)=0 v(xc5_4.Q)={vdd}
.ic v(xc5_5.QB)=0 v(xc5_5.Q)={vdd}
.ic v(xc5_6.QB)=0 v(xc5_6.Q)={vdd}
.ic v(xc5_7.QB)=0 v(xc5_7.Q)={vdd}
.ic v(xc5_8.QB)=0 v(xc5_8.Q)={vdd}
.ic v(xc5_9.QB)=0 v(xc5_9.Q)={vdd}
.ic v(xc5_10.QB)=0 v(xc5_10.Q)={vdd}
.ic v(xc5_11.QB)=0 v(xc5_11.Q)={vdd}
.ic v(xc5_12.QB)=0 v(xc5_12.Q)={vdd}
.ic v(xc5_13.QB)=0 v(xc5_13.Q)={vdd}
.ic v(xc5_14.QB)=0 v(xc5_14.Q)={vdd}
.ic v(xc5_15.QB)=0 v(xc5_15.Q)={vdd}
.ic v(xc6_0.QB)={vdd} v(xc6_0.Q)=0
.ic v(xc6_1.QB)=0 v(xc6_1.Q)={vdd}
.ic v(xc6_2.QB)=0 v(xc6_2.Q)={vdd}
.ic v(xc6_3.QB)=0 v(xc6_3.Q)={vdd}
.ic v(xc6_4.QB)=0 v(xc6_4.Q)={vdd}
.ic v(xc6_5.QB)=0 v(xc6_5.Q)={vdd}
.ic v(xc6_6.QB)=0 v(xc6_6.Q)={vdd}
.ic v(xc6_7.QB)=0 v(xc6_7.Q)={vdd}
.ic v(xc6_8.QB)=0 v(xc6_8.Q)={vdd}
.ic v(xc6_9.QB)=0 v(xc6_9.Q)={vdd}
.ic v(xc6_10.QB)=0 v(xc6_10.Q)={vdd}
.ic v(xc6_11.QB)=0 v(xc6_11.Q)={vdd}
.ic v(xc6_12.QB)=0 v(xc6_12.Q)={vdd}
.ic v(xc6_13.QB)=0 v(xc6_13.Q)={vdd}
.ic v(xc6_14.QB)=0 v(xc6_14.Q)={vdd}
.ic v(xc6_15.QB)=0 v(xc6_15.Q)={vdd}
.ic v(xc7_0.QB)=0 v(xc7_0.Q)={vdd}
.ic v(xc7_1.QB)=0 v(xc7_1.Q)={vdd}
.ic v(xc7_2.QB)=0 v(xc7_2.Q)={vdd}
.ic v(xc7_3.QB)=0 v(xc7_3.Q)={vdd}
.ic v(xc7_4.QB)=0 v(xc7_4.Q)={vdd}
.ic v(xc7_5.QB)=0 v(xc7_5.Q)={vdd}
.ic v(xc7_6.QB)=0 v(xc7_6.Q)={vdd}
.ic v(xc7_7.QB)=0 v(xc7_7.Q)={vdd}
.ic v(xc7_8.QB)=0 v(xc7_8.Q)={vdd}
.ic v(xc7_9.QB)=0 v(xc7_9.Q)={vdd}
.ic v(xc7_10.QB)=0 v(xc7_10.Q)={vdd}
.ic v(xc7_11.QB)=0 v(xc7_11.Q)={vdd}
.ic v(xc7_12.QB)=0 v(xc7_12.Q)={vdd}
.ic v(xc7_13.QB)=0 v(xc7_13.Q)={vdd}
.ic v(xc7_14.QB)=0 v(xc7_14.Q)={vdd}
.ic v(xc7_15.QB)=0 v(xc7_15.Q)={vdd}
.ic v(xc8_0.QB)={vdd} v(xc8_0.Q)=0
.ic v(xc8_1.QB)=0 v(xc8_1.Q)={vdd}
.ic v(xc8_2.QB)=0 v(xc8_2.Q)={vdd}
.ic v(xc8_3.QB)=0 v(xc8_3.Q)={vdd}
.ic v(xc8_4.QB)=0 v(xc8_4.Q)={vdd}
.ic v(xc8_5.QB)=0 v(xc8_5.Q)={vdd}
.ic v(xc8_6.QB)=0 v(xc8_6.Q)={vdd}
.ic v(xc8_7.QB)=0 v(xc8_7.Q)={vdd}
.ic v(xc8_8.QB)=0 v(xc8_8.Q)={vdd}
.ic v(xc8_9.QB)=0 v(xc8_9.Q)={vdd}
.ic v(xc8_10.QB)=0 v(xc8_10.Q)={vdd}
.ic v(xc8_11.QB)=0 v(xc8_11.Q)={vdd}
.ic v(xc8_12.QB)=0 v(xc8_12.Q)={vdd}
.ic v(xc8_13.QB)=0 v(xc8_13.Q)={vdd}
.ic v(xc8_14.QB)=0 v(xc8_14.Q)={vdd}
.ic v(xc8_15.QB)=0 v(xc8_15.Q)={vdd}
.ic v(xc9_0.QB)=0 v(xc9_0.Q)={vdd}
.ic v(xc9_1.QB)=0 v(xc9_1.Q)={vdd}
.ic v(xc9_2.QB)=0 v(xc9_2.Q)={vdd}
.ic v(xc9_3.QB)=0 v(xc9_3.Q)={vdd}
.ic v(xc9_4.QB)=0 v(xc9_4.Q)={vdd}
.ic v(xc9_5.QB)=0 v(xc9_5.Q)={vdd}
.ic v(xc9_6.QB)=0 v(xc9_6.Q)={vdd}
.ic v(xc9_7.QB)=0 v(xc9_7.Q)={vdd}
.ic v(xc9_8.QB)=0 v(xc9_8.Q)={vdd}
.ic v(xc9_9.QB)=0 v(xc9_9.Q)={vdd}
.ic v(xc9_10.QB)=0 v(xc9_10.Q)={vdd}
.ic v(xc9_11.QB)=0 v(xc9_11.Q)={vdd}
.ic v(xc9_12.QB)=0 v(xc9_12.Q)={vdd}
.ic v(xc9_13.QB)=0 v(xc9_13.Q)={vdd}
.ic v(xc9_14.QB)=0 v(xc9_14.Q)={vdd}
.ic v(xc9_15.QB)=0 v(xc9_15.Q)={vdd}
.ic v(xc10_0.QB)={vdd} v(xc10_0.Q)=0
.ic v(xc10_1.QB)=0 v(xc10_1.Q)={vdd}
.ic v(xc10_2.QB)=0 v(xc10_2.Q)={vdd}
.ic v(xc10_3.QB)=0 v(xc10_3.Q)={vdd}
.ic v(xc10_4.QB)=0 v(xc10_4.Q)={vdd}
.ic v(xc10_5.QB)=0 v(xc10_5.Q)={vdd}
.ic v(xc10_6.QB)=0 v(xc10_6.Q)={vdd}
.ic v(xc10_7.QB)=0 v(xc10_7.Q)={vdd}
.ic v(xc10_8.QB)=0 v(xc10_8.Q)={vdd}
.ic v(xc10_9.QB)=0 v(xc10_9.Q)={vdd}
.ic v(xc10_10.QB)=0 v(xc10_10.Q)={vdd}
.ic v(xc10_11.QB)=0 v(xc10_11.Q)={vdd}
.ic v(xc10_12.QB)=0 v(xc10_12.Q)={vdd}
.ic v(xc10_13.QB)=0 v(xc10_13.Q)={vdd}
.ic v(xc10_14.QB)=0 v(xc10_14.Q)={vdd}
.ic v(xc10_15.QB)=0 v(xc10_15.Q)={vdd}
.ic v(xc11_0.QB)=0 v(xc11_0.Q)={vdd}
.ic v(xc11_1.QB)=0 v(xc11_1.Q)={vdd}
.ic v(xc11_2.QB)=0 v(xc11_2.Q)={vdd}
.ic v(xc11_3.QB)=0 v(xc11_3.Q)={vdd}
.ic v(xc11_4.QB)=0 v(xc11_4.Q)={vdd}
.ic v(xc11_5.QB)=0 v(xc11_5.Q)={vdd}
.ic v(xc11_6.QB)=0 v(xc11_6.Q)={vdd}
.ic v(xc11_7.QB)=0 v(xc11_7.Q)={vdd}
.ic v(xc11_8.QB)=0 v(xc11_8.Q)={vdd}
.ic v(xc11_9.QB)=0 v(xc11_9.Q)={vdd}
.ic v(xc11_10.QB)=0 v(xc11_10.Q)={vdd}
.ic v(xc11_11.QB)=0 v(xc11_11.Q)={vdd}
.ic v(xc11_12.QB)=0 v(xc11_12.Q)={vdd}
.ic v(xc11_13.QB)=0 v(xc11_13.Q)={vdd}
.ic v(xc11_14.QB)=0 v(xc11_14.Q)={vdd}
.ic v(xc11_15.QB)=0 v(xc11_15.Q)={vdd}
.ic v(xc12_0.QB)={vdd} v(xc12_0.Q)=0
.ic v(xc12_1.QB)=0 v(xc12_1.Q)={vdd}
.ic v(xc12_2.QB)=0 v(xc12_2.Q)={vdd}
.ic v(xc12_3.QB)=0 v(xc12_3.Q)={vdd}
.ic v(xc12_4.QB)=0 v(xc12_4.Q)={vdd}
.ic v(xc12_5.QB)=0 v(xc12_5.Q)={vdd}
.ic v(xc12_6.QB)=0 v(xc12_6.Q)={vdd}
.ic v(xc12_7.QB)=0 v(xc12_7.Q)={vdd}
.ic v(xc12_8.QB)=0 v(xc12_8.Q)={vdd}
.ic v(xc12_9.QB)=0 v(xc12_9.Q)={vdd}
.ic v(xc12_10.QB)=0 v(xc12_10.Q)={vdd}
.ic v(xc12_11.QB)=0 v(xc12_11.Q)={vdd}
.ic v(xc12_12.QB)=0 v(xc12_12.Q)={vdd}
.ic v(xc12_13.QB)=0 v(xc12_13.Q)={vdd}
.ic v(xc12_14.QB)=0 v(xc12_14.Q)={vdd}
.ic v(xc12_15.QB)=0 v(xc12_15.Q)={vdd}
.ic v(xc13_0.QB)=0 v(xc13_0.Q)={vdd}
.ic v(xc13_1.QB)=0 v(xc13_1.Q)={vdd}
.ic v(xc13_2.QB)=0 v(xc13_2.Q)={vdd}
.ic v(xc13_3.QB)=0 v(xc13_3.Q)={vdd}
.ic v(xc13_4.QB)=0 v(xc13_4.Q)={vdd}
.ic v(xc13_5.QB)=0 v(xc13_5.Q)={vdd}
.ic v(xc13_6.QB)=0 v(xc13_6.Q)={vdd}
.ic v(xc13_7.QB)=0 v(xc13_7.Q)={vdd}
.ic v(xc13_8.QB)=0 v(xc13_8.Q)={vdd}
.ic v(xc13_9.QB)=0 v(xc13_9.Q)={vdd}
.ic v(xc13_10.QB)=0 v(xc13_10.Q)={vdd}
.ic v(xc13_11.QB)=0 v(xc13_11.Q)={vdd}
.ic v(xc13_12.QB)=0 v(xc13_12.Q)={vdd}
.ic v(xc13_13.QB)=0 v(xc13_13.Q)={vdd}
.ic v(xc13_14.QB)=0 v(xc13_14.Q)={vdd}
.ic v(xc13_15.QB)=0 v(xc13_15.Q)={vdd}
.ic v(xc14_0.QB)={vdd} v(xc14_0.Q)=0
.ic v(xc14_1.QB)=0 v(xc14_1.Q)={vdd}
.ic v(xc14_2.QB)=0 v(xc14_2.Q)={vdd}
.ic v(xc14_3.QB)=0 v(xc14_3.Q)={vdd}
.ic v(xc14_4.QB)=0 v(xc14_4.Q)={vdd}
.ic v(xc14_5.QB)=0 v(xc14_5.Q)={vdd}
.ic v(xc14_6.QB)=0 v(xc14_6.Q)={vdd}
.ic v(xc14_7.QB)=0 v(xc14_7.Q)={vdd}
.ic v(xc14_8.QB)=0 v(xc14_8.Q)={vdd}
.ic v(xc14_9.QB)=0 v(xc14_9.Q)={vdd}
.ic v(xc14_10.QB)=0 v(xc14_10.Q)={vdd}
.ic v(xc14_11.QB)=0 v(xc14_11.Q)={vdd}
.ic v(xc14_12.QB)=0 v(xc14_12.Q)={vdd}
.ic v(xc14_13.QB)=0 v(xc14_13.Q)={vdd}
.ic v(xc14_14.QB)=0 v(xc14_14.Q)={vdd}
.ic v(xc14_15.QB)=0 v(xc14_15.Q)={vdd}
.ic v(xc15_0.QB)=0 v(xc15_0.Q)={vdd}
.ic v(xc15_1.QB)=0 v(xc15_1.Q)={vdd}
.ic v(xc15_2.QB)=0 v(xc15_2.Q)={vdd}
.ic v(xc15_3.QB)=0 v(xc15_3.Q)={vdd}
.ic v(xc15_4.QB)=0 v(xc15_4.Q)={vdd}
.ic v(xc15_5.QB)=0 v(xc15_5.Q)={vdd}
.ic v(xc15_6.QB)=0 v(xc15_6.Q)={vdd}
.ic v(xc15_7.QB)=0 v(xc15_7.Q)={vdd}
.ic v(xc15_8.QB)=0 v(xc15_8.Q)={vdd}
.ic v(xc15_9.QB)=0 v(xc15_9.Q)={vdd}
.ic v(xc15_10.QB)=0 v(xc15_10.Q)={vdd}
.ic v(xc15_11.QB)=0 v(xc15_11.Q)={vdd}
.ic v(xc15_12.QB)=0 v(xc15_12.Q)={vdd}
.ic v(xc15_13.QB)=0 v(xc15_13.Q)={vdd}
.ic v(xc15_14.QB)=0 v(xc15_14.Q)={vdd}
.ic v(xc15_15.QB)=0 v(xc15_15.Q)={vdd}

.control
set num_threads=1
save v(vdd) i(vcol) v(q0) v(q1)
tran 10p 60n

* energy of each cycle, in pJ
meas tran e_read1 integ i(vcol) from=0 to=20n
meas tran e_write integ i(vcol) from=20n to=40n
meas tran e_read2 integ i(vcol) from=40n to=60n
let vd = v(vdd)[0]
let read_pj = -e_read1*vd*1e12
let write_pj = -e_write*vd*1e12
let read2_pj = -e_read2*vd*1e12
meas tran q0r find v(q0) at=15n
meas tran q1r find v(q1) at=15n
print read_pj write_pj read2_pj q0r q1r
shell python3 $ROOT/measure/cpu.py
.endc

.end
