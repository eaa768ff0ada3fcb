* sdelay_read: three reads of the delay line at code 5

vsupply vdd 0 {vdd}

* three reads at 50 MHz
* RDEN rises a decode-ready delay after CLK and falls with CLK, as t8_ctrl makes it.
vrden rden_in 0 pwl(0 0 0.9n 0 1.0n {vdd} 10.2n {vdd} 10.3n 0
+ 20.9n 0 21.0n {vdd} 30.2n {vdd} 30.3n 0 40.9n 0 41.0n {vdd} 50.2n {vdd} 50.3n 0)
vpch pch_in 0 pwl(0 0 0.9n 0 1.0n {vdd} 10.6n {vdd} 10.7n 0
+ 20.9n 0 21.0n {vdd} 30.6n {vdd} 30.7n 0 40.9n 0 41.0n {vdd} 50.6n {vdd} 50.7n 0)
* SEN from RDEN's rise to 5.0 ns after its fall
vsen sen_in 0 pwl(0 0 0.9n 0 1.0n {vdd} 15.2n {vdd} 15.3n 0
+ 20.9n 0 21.0n {vdd} 35.2n {vdd} 35.3n 0 40.9n 0 41.0n {vdd} 55.2n {vdd} 55.3n 0)
vcode0 c0_in 0 {vdd}
vcode1 c1_in 0 0
vcode2 c2_in 0 {vdd}
vcode3 c3_in 0 0

* drive every input through a kit buffer
xbrden rden_in 0 0 vdd vdd RDEN sky130_fd_sc_hd__buf_4
xbpch pch_in 0 0 vdd vdd PCH_N sky130_fd_sc_hd__buf_8
xbsen sen_in 0 0 vdd vdd SEN sky130_fd_sc_hd__buf_4
xbc0 c0_in 0 0 vdd vdd C0 sky130_fd_sc_hd__buf_2
xbc1 c1_in 0 0 vdd vdd C1 sky130_fd_sc_hd__buf_2
xbc2 c2_in 0 0 vdd vdd C2 sky130_fd_sc_hd__buf_2
xbc3 c3_in 0 0 vdd vdd C3 sky130_fd_sc_hd__buf_2

xdelay RDEN C0 C1 C2 C3 SAE vdd 0 t8_sdelay

* SAE load of 16 columns
* Every bitline stays precharged, so the columns only load SAE and hold Q at 0.
xcol0 rbl0 PCH_N SAE SEN q0 vdd 0 t8_colrd
xcol1 rbl1 PCH_N SAE SEN q1 vdd 0 t8_colrd
xcol2 rbl2 PCH_N SAE SEN q2 vdd 0 t8_colrd
xcol3 rbl3 PCH_N SAE SEN q3 vdd 0 t8_colrd
xcol4 rbl4 PCH_N SAE SEN q4 vdd 0 t8_colrd
xcol5 rbl5 PCH_N SAE SEN q5 vdd 0 t8_colrd
xcol6 rbl6 PCH_N SAE SEN q6 vdd 0 t8_colrd
xcol7 rbl7 PCH_N SAE SEN q7 vdd 0 t8_colrd
xcol8 rbl8 PCH_N SAE SEN q8 vdd 0 t8_colrd
xcol9 rbl9 PCH_N SAE SEN q9 vdd 0 t8_colrd
xcol10 rbl10 PCH_N SAE SEN q10 vdd 0 t8_colrd
xcol11 rbl11 PCH_N SAE SEN q11 vdd 0 t8_colrd
xcol12 rbl12 PCH_N SAE SEN q12 vdd 0 t8_colrd
xcol13 rbl13 PCH_N SAE SEN q13 vdd 0 t8_colrd
xcol14 rbl14 PCH_N SAE SEN q14 vdd 0 t8_colrd
xcol15 rbl15 PCH_N SAE SEN q15 vdd 0 t8_colrd
crbl0 rbl0 0 9.4f
crbl1 rbl1 0 9.4f
crbl2 rbl2 0 9.4f
crbl3 rbl3 0 9.4f
crbl4 rbl4 0 9.4f
crbl5 rbl5 0 9.4f
crbl6 rbl6 0 9.4f
crbl7 rbl7 0 9.4f
crbl8 rbl8 0 9.4f
crbl9 rbl9 0 9.4f
crbl10 rbl10 0 9.4f
crbl11 rbl11 0 9.4f
crbl12 rbl12 0 9.4f
crbl13 rbl13 0 9.4f
crbl14 rbl14 0 9.4f
crbl15 rbl15 0 9.4f


* KLU gives the same SAE times to the picosecond as the default solver, in less time.
.options klu

.control
set num_threads=1
save v(RDEN) v(SAE) v(vdd)
tran 5p 60n 0 20p

* count SAE pulses at half supply
let half = 0.5*v(vdd)[0]
let high = v(SAE) gt half
let points = length(high)
let edges = high[1,points-1] - high[0,points-2]
let sae_pulses = (mean(edges gt 0.5))*(points-1)
print sae_pulses

* RDEN to SAE in the first read, and in the last one where it fired
meas tran t_first trig v(RDEN) val=$&half rise=1 targ v(SAE) val=$&half rise=1
let rden_to_sae_ps = t_first*1e12
print rden_to_sae_ps
if sae_pulses > 2.5
  meas tran t_last trig v(RDEN) val=$&half rise=3 targ v(SAE) val=$&half rise=3
  let rden_to_sae_last_ps = t_last*1e12
  print rden_to_sae_last_ps
end
shell python3 $ROOT/measure/cpu.py
.endc

.end
