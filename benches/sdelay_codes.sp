* sdelay_codes: RDEN to SAE at codes 3, 6 and 9, and the delay of taps 1 to 13

vsupply vdd 0 {vdd}

* two reads, measured on the second
vrden rden_in 0 pwl(0 0 0.9n 0 1.0n {vdd} 10.2n {vdd} 10.3n 0 20.9n 0 21.0n {vdd} 30.2n {vdd} 30.3n 0)
vpch pch_in 0 pwl(0 0 0.9n 0 1.0n {vdd} 10.6n {vdd} 10.7n 0 20.9n 0 21.0n {vdd} 30.6n {vdd} 30.7n 0)
vsen sen_in 0 pwl(0 0 0.9n 0 1.0n {vdd} 15.2n {vdd} 15.3n 0 20.9n 0 21.0n {vdd} 35.2n {vdd} 35.3n 0)
vhigh high_in 0 {vdd}
vlow low_in 0 0
xbpch pch_in 0 0 vdd vdd PCH_N sky130_fd_sc_hd__buf_8
xbsen sen_in 0 0 vdd vdd SEN sky130_fd_sc_hd__buf_8
xbhigh high_in 0 0 vdd vdd HIGH sky130_fd_sc_hd__buf_2
xblow low_in 0 0 vdd vdd LOW sky130_fd_sc_hd__buf_2

* code 3, its own RDEN buffer and 16 columns
xbrden3 rden_in 0 0 vdd vdd RDEN3 sky130_fd_sc_hd__buf_4
xdelay3 RDEN3 HIGH HIGH LOW LOW SAE3 vdd 0 t8_sdelay
xcol3_0 rbl3_0 PCH_N SAE3 SEN q3_0 vdd 0 t8_colrd
crbl3_0 rbl3_0 0 9.4f
xcol3_1 rbl3_1 PCH_N SAE3 SEN q3_1 vdd 0 t8_colrd
crbl3_1 rbl3_1 0 9.4f
xcol3_2 rbl3_2 PCH_N SAE3 SEN q3_2 vdd 0 t8_colrd
crbl3_2 rbl3_2 0 9.4f
xcol3_3 rbl3_3 PCH_N SAE3 SEN q3_3 vdd 0 t8_colrd
crbl3_3 rbl3_3 0 9.4f
xcol3_4 rbl3_4 PCH_N SAE3 SEN q3_4 vdd 0 t8_colrd
crbl3_4 rbl3_4 0 9.4f
xcol3_5 rbl3_5 PCH_N SAE3 SEN q3_5 vdd 0 t8_colrd
crbl3_5 rbl3_5 0 9.4f
xcol3_6 rbl3_6 PCH_N SAE3 SEN q3_6 vdd 0 t8_colrd
crbl3_6 rbl3_6 0 9.4f
xcol3_7 rbl3_7 PCH_N SAE3 SEN q3_7 vdd 0 t8_colrd
crbl3_7 rbl3_7 0 9.4f
xcol3_8 rbl3_8 PCH_N SAE3 SEN q3_8 vdd 0 t8_colrd
crbl3_8 rbl3_8 0 9.4f
xcol3_9 rbl3_9 PCH_N SAE3 SEN q3_9 vdd 0 t8_colrd
crbl3_9 rbl3_9 0 9.4f
xcol3_10 rbl3_10 PCH_N SAE3 SEN q3_10 vdd 0 t8_colrd
crbl3_10 rbl3_10 0 9.4f
xcol3_11 rbl3_11 PCH_N SAE3 SEN q3_11 vdd 0 t8_colrd
crbl3_11 rbl3_11 0 9.4f
xcol3_12 rbl3_12 PCH_N SAE3 SEN q3_12 vdd 0 t8_colrd
crbl3_12 rbl3_12 0 9.4f
xcol3_13 rbl3_13 PCH_N SAE3 SEN q3_13 vdd 0 t8_colrd
crbl3_13 rbl3_13 0 9.4f
xcol3_14 rbl3_14 PCH_N SAE3 SEN q3_14 vdd 0 t8_colrd
crbl3_14 rbl3_14 0 9.4f
xcol3_15 rbl3_15 PCH_N SAE3 SEN q3_15 vdd 0 t8_colrd
crbl3_15 rbl3_15 0 9.4f

* code 6, its own RDEN buffer and 16 columns
xbrden6 rden_in 0 0 vdd vdd RDEN6 sky130_fd_sc_hd__buf_4
xdelay6 RDEN6 LOW HIGH HIGH LOW SAE6 vdd 0 t8_sdelay
xcol6_0 rbl6_0 PCH_N SAE6 SEN q6_0 vdd 0 t8_colrd
crbl6_0 rbl6_0 0 9.4f
xcol6_1 rbl6_1 PCH_N SAE6 SEN q6_1 vdd 0 t8_colrd
crbl6_1 rbl6_1 0 9.4f
xcol6_2 rbl6_2 PCH_N SAE6 SEN q6_2 vdd 0 t8_colrd
crbl6_2 rbl6_2 0 9.4f
xcol6_3 rbl6_3 PCH_N SAE6 SEN q6_3 vdd 0 t8_colrd
crbl6_3 rbl6_3 0 9.4f
xcol6_4 rbl6_4 PCH_N SAE6 SEN q6_4 vdd 0 t8_colrd
crbl6_4 rbl6_4 0 9.4f
xcol6_5 rbl6_5 PCH_N SAE6 SEN q6_5 vdd 0 t8_colrd
crbl6_5 rbl6_5 0 9.4f
xcol6_6 rbl6_6 PCH_N SAE6 SEN q6_6 vdd 0 t8_colrd
crbl6_6 rbl6_6 0 9.4f
xcol6_7 rbl6_7 PCH_N SAE6 SEN q6_7 vdd 0 t8_colrd
crbl6_7 rbl6_7 0 9.4f
xcol6_8 rbl6_8 PCH_N SAE6 SEN q6_8 vdd 0 t8_colrd
crbl6_8 rbl6_8 0 9.4f
xcol6_9 rbl6_9 PCH_N SAE6 SEN q6_9 vdd 0 t8_colrd
crbl6_9 rbl6_9 0 9.4f
xcol6_10 rbl6_10 PCH_N SAE6 SEN q6_10 vdd 0 t8_colrd
crbl6_10 rbl6_10 0 9.4f
xcol6_11 rbl6_11 PCH_N SAE6 SEN q6_11 vdd 0 t8_colrd
crbl6_11 rbl6_11 0 9.4f
xcol6_12 rbl6_12 PCH_N SAE6 SEN q6_12 vdd 0 t8_colrd
crbl6_12 rbl6_12 0 9.4f
xcol6_13 rbl6_13 PCH_N SAE6 SEN q6_13 vdd 0 t8_colrd
crbl6_13 rbl6_13 0 9.4f
xcol6_14 rbl6_14 PCH_N SAE6 SEN q6_14 vdd 0 t8_colrd
crbl6_14 rbl6_14 0 9.4f
xcol6_15 rbl6_15 PCH_N SAE6 SEN q6_15 vdd 0 t8_colrd
crbl6_15 rbl6_15 0 9.4f

* code 9, its own RDEN buffer and 16 columns
xbrden9 rden_in 0 0 vdd vdd RDEN9 sky130_fd_sc_hd__buf_4
xdelay9 RDEN9 HIGH LOW LOW HIGH SAE9 vdd 0 t8_sdelay
xcol9_0 rbl9_0 PCH_N SAE9 SEN q9_0 vdd 0 t8_colrd
crbl9_0 rbl9_0 0 9.4f
xcol9_1 rbl9_1 PCH_N SAE9 SEN q9_1 vdd 0 t8_colrd
crbl9_1 rbl9_1 0 9.4f
xcol9_2 rbl9_2 PCH_N SAE9 SEN q9_2 vdd 0 t8_colrd
crbl9_2 rbl9_2 0 9.4f
xcol9_3 rbl9_3 PCH_N SAE9 SEN q9_3 vdd 0 t8_colrd
crbl9_3 rbl9_3 0 9.4f
xcol9_4 rbl9_4 PCH_N SAE9 SEN q9_4 vdd 0 t8_colrd
crbl9_4 rbl9_4 0 9.4f
xcol9_5 rbl9_5 PCH_N SAE9 SEN q9_5 vdd 0 t8_colrd
crbl9_5 rbl9_5 0 9.4f
xcol9_6 rbl9_6 PCH_N SAE9 SEN q9_6 vdd 0 t8_colrd
crbl9_6 rbl9_6 0 9.4f
xcol9_7 rbl9_7 PCH_N SAE9 SEN q9_7 vdd 0 t8_colrd
crbl9_7 rbl9_7 0 9.4f
xcol9_8 rbl9_8 PCH_N SAE9 SEN q9_8 vdd 0 t8_colrd
crbl9_8 rbl9_8 0 9.4f
xcol9_9 rbl9_9 PCH_N SAE9 SEN q9_9 vdd 0 t8_colrd
crbl9_9 rbl9_9 0 9.4f
xcol9_10 rbl9_10 PCH_N SAE9 SEN q9_10 vdd 0 t8_colrd
crbl9_10 rbl9_10 0 9.4f
xcol9_11 rbl9_11 PCH_N SAE9 SEN q9_11 vdd 0 t8_colrd
crbl9_11 rbl9_11 0 9.4f
xcol9_12 rbl9_12 PCH_N SAE9 SEN q9_12 vdd 0 t8_colrd
crbl9_12 rbl9_12 0 9.4f
xcol9_13 rbl9_13 PCH_N SAE9 SEN q9_13 vdd 0 t8_colrd
crbl9_13 rbl9_13 0 9.4f
xcol9_14 rbl9_14 PCH_N SAE9 SEN q9_14 vdd 0 t8_colrd
crbl9_14 rbl9_14 0 9.4f
xcol9_15 rbl9_15 PCH_N SAE9 SEN q9_15 vdd 0 t8_colrd
crbl9_15 rbl9_15 0 9.4f

* code 15 for the taps, its own RDEN buffer and the SAE load of 16 columns (estimate)
* The chain stops after the selected tap, so only the longest code runs every tap.
xbrden15 rden_in 0 0 vdd vdd RDEN15 sky130_fd_sc_hd__buf_4
xdelay15 RDEN15 HIGH HIGH HIGH HIGH SAE15 vdd 0 t8_sdelay
* SAE load of 16 drawn columns: the local buffer's input, about 1.0 fF, and 2.13 fF of
* extracted strap each
csae15 SAE15 0 50f

.control
set num_threads=1
save v(RDEN3) v(RDEN6) v(RDEN9) v(RDEN15) v(SAE3) v(SAE6) v(SAE9) v(vdd) v(xdelay15.R1) v(xdelay15.R2) v(xdelay15.R3) v(xdelay15.R4) v(xdelay15.R5) v(xdelay15.R6) v(xdelay15.R7) v(xdelay15.R8) v(xdelay15.R10) v(xdelay15.R12) v(xdelay15.R14) v(xdelay15.R17) v(xdelay15.R21) v(xdelay15.R25) v(xdelay15.R30)
tran 5p 40n 0 20p
let half = 0.5*v(vdd)[0]

* RDEN to SAE
meas tran t_code3 trig v(RDEN3) val=$&half rise=2 targ v(SAE3) val=$&half rise=2
let sae_code3_ps = t_code3*1e12
meas tran t_code6 trig v(RDEN6) val=$&half rise=2 targ v(SAE6) val=$&half rise=2
let sae_code6_ps = t_code6*1e12
meas tran t_code9 trig v(RDEN9) val=$&half rise=2 targ v(SAE9) val=$&half rise=2
let sae_code9_ps = t_code9*1e12
print sae_code3_ps sae_code6_ps sae_code9_ps

* RDEN to each tap, and each tap over the one before
* Taps 14 and 15 come after RDEN falls at ss, so they are left out.
meas tran t_tap1 trig v(RDEN15) val=$&half rise=2 targ v(xdelay15.R1) val=$&half rise=2
let tap1_ps = t_tap1*1e12
meas tran t_tap2 trig v(RDEN15) val=$&half rise=2 targ v(xdelay15.R2) val=$&half rise=2
let tap2_ps = t_tap2*1e12
meas tran t_tap3 trig v(RDEN15) val=$&half rise=2 targ v(xdelay15.R3) val=$&half rise=2
let tap3_ps = t_tap3*1e12
meas tran t_tap4 trig v(RDEN15) val=$&half rise=2 targ v(xdelay15.R4) val=$&half rise=2
let tap4_ps = t_tap4*1e12
meas tran t_tap5 trig v(RDEN15) val=$&half rise=2 targ v(xdelay15.R5) val=$&half rise=2
let tap5_ps = t_tap5*1e12
meas tran t_tap6 trig v(RDEN15) val=$&half rise=2 targ v(xdelay15.R6) val=$&half rise=2
let tap6_ps = t_tap6*1e12
meas tran t_tap7 trig v(RDEN15) val=$&half rise=2 targ v(xdelay15.R7) val=$&half rise=2
let tap7_ps = t_tap7*1e12
meas tran t_tap8 trig v(RDEN15) val=$&half rise=2 targ v(xdelay15.R8) val=$&half rise=2
let tap8_ps = t_tap8*1e12
meas tran t_tap9 trig v(RDEN15) val=$&half rise=2 targ v(xdelay15.R10) val=$&half rise=2
let tap9_ps = t_tap9*1e12
meas tran t_tap10 trig v(RDEN15) val=$&half rise=2 targ v(xdelay15.R12) val=$&half rise=2
let tap10_ps = t_tap10*1e12
meas tran t_tap11 trig v(RDEN15) val=$&half rise=2 targ v(xdelay15.R14) val=$&half rise=2
let tap11_ps = t_tap11*1e12
meas tran t_tap12 trig v(RDEN15) val=$&half rise=2 targ v(xdelay15.R17) val=$&half rise=2
let tap12_ps = t_tap12*1e12
meas tran t_tap13 trig v(RDEN15) val=$&half rise=2 targ v(xdelay15.R21) val=$&half rise=2
let tap13_ps = t_tap13*1e12
let step2 = t_tap2/t_tap1
let step3 = t_tap3/t_tap2
let step4 = t_tap4/t_tap3
let step5 = t_tap5/t_tap4
let step6 = t_tap6/t_tap5
let step7 = t_tap7/t_tap6
let step8 = t_tap8/t_tap7
let step9 = t_tap9/t_tap8
let step10 = t_tap10/t_tap9
let step11 = t_tap11/t_tap10
let step12 = t_tap12/t_tap11
let step13 = t_tap13/t_tap12
print tap1_ps tap2_ps tap3_ps tap4_ps tap5_ps tap6_ps tap7_ps tap8_ps tap9_ps tap10_ps tap11_ps tap12_ps tap13_ps
print step2 step3 step4 step5 step6 step7 step8 step9 step10 step11 step12 step13
shell python3 $ROOT/measure/cpu.py
.endc

.end
