* sdelay_power: energy of the delay line in a read and a write cycle, at codes 5 and 6

* one supply for each delay line, one for the columns
vline5 vdd5 0 {vdd}
vline6 vdd6 0 {vdd}
vcol vdd_col 0 {vdd}

* a read, a rest of 1 us, two reads, a write and a read
* RDEN rises after the decode-ready edge and falls with CLK, as t8_ctrl drives it.
vrden5 RDEN5 0 pwl(0 0 0.9n 0 1.05n {vdd} 10.25n {vdd} 10.4n 0
+ 1020.9n 0 1021.05n {vdd} 1030.25n {vdd} 1030.4n 0 1040.9n 0 1041.05n {vdd} 1050.25n {vdd} 1050.4n 0
+ 1080.9n 0 1081.05n {vdd} 1090.25n {vdd} 1090.4n 0)
vrden6 RDEN6 0 pwl(0 0 0.9n 0 1.05n {vdd} 10.25n {vdd} 10.4n 0
+ 1020.9n 0 1021.05n {vdd} 1030.25n {vdd} 1030.4n 0 1040.9n 0 1041.05n {vdd} 1050.25n {vdd} 1050.4n 0
+ 1080.9n 0 1081.05n {vdd} 1090.25n {vdd} 1090.4n 0)
vpch pch_n 0 pwl(0 0 0.9n 0 1.0n {vdd} 10.6n {vdd} 10.7n 0
+ 1020.9n 0 1021.0n {vdd} 1030.6n {vdd} 1030.7n 0 1040.9n 0 1041.0n {vdd} 1050.6n {vdd} 1050.7n 0
+ 1060.9n 0 1061.0n {vdd} 1070.6n {vdd} 1070.7n 0 1080.9n 0 1081.0n {vdd} 1090.6n {vdd} 1090.7n 0)
vhigh HIGH 0 {vdd}
vlow LOW 0 0

* code 5 and code 6
xdelay5 RDEN5 HIGH LOW HIGH LOW SAE5 vdd5 0 t8_sdelay
xdelay6 RDEN6 LOW HIGH HIGH LOW SAE6 vdd6 0 t8_sdelay

* SAE load of the macro: 16 drawn columns, whose extraction holds the strap
* Every bitline stays precharged, so the columns only load SAE.
xcol5_0 rbl5_0 pch_n SAE5 pch_n q5_0 vdd_col 0 t8_colrd
xcol5_1 rbl5_1 pch_n SAE5 pch_n q5_1 vdd_col 0 t8_colrd
xcol5_2 rbl5_2 pch_n SAE5 pch_n q5_2 vdd_col 0 t8_colrd
xcol5_3 rbl5_3 pch_n SAE5 pch_n q5_3 vdd_col 0 t8_colrd
xcol5_4 rbl5_4 pch_n SAE5 pch_n q5_4 vdd_col 0 t8_colrd
xcol5_5 rbl5_5 pch_n SAE5 pch_n q5_5 vdd_col 0 t8_colrd
xcol5_6 rbl5_6 pch_n SAE5 pch_n q5_6 vdd_col 0 t8_colrd
xcol5_7 rbl5_7 pch_n SAE5 pch_n q5_7 vdd_col 0 t8_colrd
xcol5_8 rbl5_8 pch_n SAE5 pch_n q5_8 vdd_col 0 t8_colrd
xcol5_9 rbl5_9 pch_n SAE5 pch_n q5_9 vdd_col 0 t8_colrd
xcol5_10 rbl5_10 pch_n SAE5 pch_n q5_10 vdd_col 0 t8_colrd
xcol5_11 rbl5_11 pch_n SAE5 pch_n q5_11 vdd_col 0 t8_colrd
xcol5_12 rbl5_12 pch_n SAE5 pch_n q5_12 vdd_col 0 t8_colrd
xcol5_13 rbl5_13 pch_n SAE5 pch_n q5_13 vdd_col 0 t8_colrd
xcol5_14 rbl5_14 pch_n SAE5 pch_n q5_14 vdd_col 0 t8_colrd
xcol5_15 rbl5_15 pch_n SAE5 pch_n q5_15 vdd_col 0 t8_colrd
xcol6_0 rbl6_0 pch_n SAE6 pch_n q6_0 vdd_col 0 t8_colrd
xcol6_1 rbl6_1 pch_n SAE6 pch_n q6_1 vdd_col 0 t8_colrd
xcol6_2 rbl6_2 pch_n SAE6 pch_n q6_2 vdd_col 0 t8_colrd
xcol6_3 rbl6_3 pch_n SAE6 pch_n q6_3 vdd_col 0 t8_colrd
xcol6_4 rbl6_4 pch_n SAE6 pch_n q6_4 vdd_col 0 t8_colrd
xcol6_5 rbl6_5 pch_n SAE6 pch_n q6_5 vdd_col 0 t8_colrd
xcol6_6 rbl6_6 pch_n SAE6 pch_n q6_6 vdd_col 0 t8_colrd
xcol6_7 rbl6_7 pch_n SAE6 pch_n q6_7 vdd_col 0 t8_colrd
xcol6_8 rbl6_8 pch_n SAE6 pch_n q6_8 vdd_col 0 t8_colrd
xcol6_9 rbl6_9 pch_n SAE6 pch_n q6_9 vdd_col 0 t8_colrd
xcol6_10 rbl6_10 pch_n SAE6 pch_n q6_10 vdd_col 0 t8_colrd
xcol6_11 rbl6_11 pch_n SAE6 pch_n q6_11 vdd_col 0 t8_colrd
xcol6_12 rbl6_12 pch_n SAE6 pch_n q6_12 vdd_col 0 t8_colrd
xcol6_13 rbl6_13 pch_n SAE6 pch_n q6_13 vdd_col 0 t8_colrd
xcol6_14 rbl6_14 pch_n SAE6 pch_n q6_14 vdd_col 0 t8_colrd
xcol6_15 rbl6_15 pch_n SAE6 pch_n q6_15 vdd_col 0 t8_colrd
crbl5_0 rbl5_0 0 9.4f
crbl5_1 rbl5_1 0 9.4f
crbl5_2 rbl5_2 0 9.4f
crbl5_3 rbl5_3 0 9.4f
crbl5_4 rbl5_4 0 9.4f
crbl5_5 rbl5_5 0 9.4f
crbl5_6 rbl5_6 0 9.4f
crbl5_7 rbl5_7 0 9.4f
crbl5_8 rbl5_8 0 9.4f
crbl5_9 rbl5_9 0 9.4f
crbl5_10 rbl5_10 0 9.4f
crbl5_11 rbl5_11 0 9.4f
crbl5_12 rbl5_12 0 9.4f
crbl5_13 rbl5_13 0 9.4f
crbl5_14 rbl5_14 0 9.4f
crbl5_15 rbl5_15 0 9.4f
crbl6_0 rbl6_0 0 9.4f
crbl6_1 rbl6_1 0 9.4f
crbl6_2 rbl6_2 0 9.4f
crbl6_3 rbl6_3 0 9.4f
crbl6_4 rbl6_4 0 9.4f
crbl6_5 rbl6_5 0 9.4f
crbl6_6 rbl6_6 0 9.4f
crbl6_7 rbl6_7 0 9.4f
crbl6_8 rbl6_8 0 9.4f
crbl6_9 rbl6_9 0 9.4f
crbl6_10 rbl6_10 0 9.4f
crbl6_11 rbl6_11 0 9.4f
crbl6_12 rbl6_12 0 9.4f
crbl6_13 rbl6_13 0 9.4f
crbl6_14 rbl6_14 0 9.4f
crbl6_15 rbl6_15 0 9.4f

.options klu

.control
set num_threads=1
save v(RDEN5) v(RDEN6) v(SAE5) v(SAE6) v(vdd5) i(vline5) i(vline6) i(vrden5) i(vrden6)
tran 10p 1100n 0 100p
let supply = v(vdd5)[0]
let half = 0.5*supply

* energy of the second of two reads and of the write, in pJ
meas tran q_read5 integ i(vline5) from=1040n to=1060n
meas tran q_read6 integ i(vline6) from=1040n to=1060n
meas tran q_write5 integ i(vline5) from=1060n to=1080n
meas tran q_write6 integ i(vline6) from=1060n to=1080n
let read_code5_pj = -q_read5*supply*1e12
let read_code6_pj = -q_read6*supply*1e12
let write_code5_pj = -q_write5*supply*1e12
let write_code6_pj = -q_write6*supply*1e12
print read_code5_pj read_code6_pj write_code5_pj write_code6_pj

* charge that RDEN's driver puts into IN on a rising edge, as a capacitance in fF
meas tran q_in5 integ i(vrden5) from=1040.8n to=1045n
meas tran q_in6 integ i(vrden6) from=1040.8n to=1045n
let in_code5_ff = -q_in5/supply*1e15
let in_code6_ff = -q_in6/supply*1e15
print in_code5_ff in_code6_ff

* RDEN to SAE in the first read after the rest and in the next one
meas tran t_rest5 trig v(RDEN5) val=$&half rise=2 targ v(SAE5) val=$&half rise=2
meas tran t_next5 trig v(RDEN5) val=$&half rise=3 targ v(SAE5) val=$&half rise=3
meas tran t_rest6 trig v(RDEN6) val=$&half rise=2 targ v(SAE6) val=$&half rise=2
meas tran t_next6 trig v(RDEN6) val=$&half rise=3 targ v(SAE6) val=$&half rise=3
let sae_rest_code5_ps = t_rest5*1e12
let sae_next_code5_ps = t_next5*1e12
let sae_rest_code6_ps = t_rest6*1e12
let sae_next_code6_ps = t_next6*1e12
print sae_rest_code5_ps sae_next_code5_ps sae_rest_code6_ps sae_next_code6_ps
shell python3 $ROOT/measure/cpu.py
.endc

.end
