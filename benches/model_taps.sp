* model_taps: RDEN to SAE at each of the 16 codes
* Typed out by scripts/gen_model.py: edit the script, not this file.

.options klu bypass=1

* supply
vsup vsup 0 {vdd}
rsup vsup vdd 0.5

* one read a code, the code changed while RDEN is low
vrden rden_in 0 pwl(
+ 0n 0 2n 0 2.2n {vdd} 22n {vdd} 22.2n 0 27n 0
+ 27.2n {vdd} 47n {vdd} 47.2n 0 52n 0 52.2n {vdd} 72n {vdd}
+ 72.2n 0 77n 0 77.2n {vdd} 97n {vdd} 97.2n 0 102n 0
+ 102.2n {vdd} 122n {vdd} 122.2n 0 127n 0 127.2n {vdd} 147n {vdd}
+ 147.2n 0 152n 0 152.2n {vdd} 172n {vdd} 172.2n 0 177n 0
+ 177.2n {vdd} 197n {vdd} 197.2n 0 202n 0 202.2n {vdd} 222n {vdd}
+ 222.2n 0 227n 0 227.2n {vdd} 247n {vdd} 247.2n 0 252n 0
+ 252.2n {vdd} 272n {vdd} 272.2n 0 277n 0 277.2n {vdd} 297n {vdd}
+ 297.2n 0 302n 0 302.2n {vdd} 322n {vdd} 322.2n 0 327n 0
+ 327.2n {vdd} 347n {vdd} 347.2n 0 352n 0 352.2n {vdd} 372n {vdd}
+ 372.2n 0 377n 0 377.2n {vdd} 397n {vdd} 397.2n 0)
vpchn pchn_in 0 pwl(
+ 0n 0 1.9n 0 2.1n {vdd} 22.4n {vdd} 22.6n 0 26.9n 0
+ 27.1n {vdd} 47.4n {vdd} 47.6n 0 51.9n 0 52.1n {vdd} 72.4n {vdd}
+ 72.6n 0 76.9n 0 77.1n {vdd} 97.4n {vdd} 97.6n 0 101.9n 0
+ 102.1n {vdd} 122.4n {vdd} 122.6n 0 126.9n 0 127.1n {vdd} 147.4n {vdd}
+ 147.6n 0 151.9n 0 152.1n {vdd} 172.4n {vdd} 172.6n 0 176.9n 0
+ 177.1n {vdd} 197.4n {vdd} 197.6n 0 201.9n 0 202.1n {vdd} 222.4n {vdd}
+ 222.6n 0 226.9n 0 227.1n {vdd} 247.4n {vdd} 247.6n 0 251.9n 0
+ 252.1n {vdd} 272.4n {vdd} 272.6n 0 276.9n 0 277.1n {vdd} 297.4n {vdd}
+ 297.6n 0 301.9n 0 302.1n {vdd} 322.4n {vdd} 322.6n 0 326.9n 0
+ 327.1n {vdd} 347.4n {vdd} 347.6n 0 351.9n 0 352.1n {vdd} 372.4n {vdd}
+ 372.6n 0 376.9n 0 377.1n {vdd} 397.4n {vdd} 397.6n 0)
vsen sen_in 0 pwl(
+ 0n 0 2n 0 2.2n {vdd} 402n {vdd} 402.2n 0)
vc0 c0_in 0 pwl(
+ 0n 0 24.5n 0 24.7n {vdd} 49.5n {vdd} 49.7n 0 74.5n 0
+ 74.7n {vdd} 99.5n {vdd} 99.7n 0 124.5n 0 124.7n {vdd} 149.5n {vdd}
+ 149.7n 0 174.5n 0 174.7n {vdd} 199.5n {vdd} 199.7n 0 224.5n 0
+ 224.7n {vdd} 249.5n {vdd} 249.7n 0 274.5n 0 274.7n {vdd} 299.5n {vdd}
+ 299.7n 0 324.5n 0 324.7n {vdd} 349.5n {vdd} 349.7n 0 374.5n 0
+ 374.7n {vdd})
vc1 c1_in 0 pwl(
+ 0n 0 49.5n 0 49.7n {vdd} 99.5n {vdd} 99.7n 0 149.5n 0
+ 149.7n {vdd} 199.5n {vdd} 199.7n 0 249.5n 0 249.7n {vdd} 299.5n {vdd}
+ 299.7n 0 349.5n 0 349.7n {vdd})
vc2 c2_in 0 pwl(
+ 0n 0 99.5n 0 99.7n {vdd} 199.5n {vdd} 199.7n 0 299.5n 0
+ 299.7n {vdd})
vc3 c3_in 0 pwl(
+ 0n 0 199.5n 0 199.7n {vdd})

* buffer every input
xbrden rden_in 0 0 vdd vdd RDEN sky130_fd_sc_hd__buf_4
xbpchn pchn_in 0 0 vdd vdd PCHN sky130_fd_sc_hd__buf_8
xbsen sen_in 0 0 vdd vdd SEN sky130_fd_sc_hd__buf_4
xbc0 c0_in 0 0 vdd vdd C0 sky130_fd_sc_hd__buf_2
xbc1 c1_in 0 0 vdd vdd C1 sky130_fd_sc_hd__buf_2
xbc2 c2_in 0 0 vdd vdd C2 sky130_fd_sc_hd__buf_2
xbc3 c3_in 0 0 vdd vdd C3 sky130_fd_sc_hd__buf_2

* delay line into two columns and the SAE load of the other 14 (estimate)
xsd RDEN C0 C1 C2 C3 SAE vdd 0 t8_sdelay
csae SAE 0 44f
xrda rbla PCHN SAE SEN qa vdd 0 t8_colrd
crbla rbla 0 9.4f
cqa qa 0 10f
xrdb rblb PCHN SAE SEN qb vdd 0 t8_colrd
crblb rblb 0 9.4f
cqb qb 0 10f

.control
set num_threads=1
save RDEN SAE vdd
tran 20p 402n 0 1n
let half = 0.5*v(vdd)[0]

* RDEN to SAE in each read, -1 where SAE never crossed
let sae0 = -1
meas tran sae0 trig v(RDEN) val=$&half rise=1 td=1n targ v(SAE) val=$&half rise=1 td=1n
let tap_0_ns = sae0*1e9
print tap_0_ns
let sae1 = -1
meas tran sae1 trig v(RDEN) val=$&half rise=1 td=26n targ v(SAE) val=$&half rise=1 td=26n
let tap_1_ns = sae1*1e9
print tap_1_ns
let sae2 = -1
meas tran sae2 trig v(RDEN) val=$&half rise=1 td=51n targ v(SAE) val=$&half rise=1 td=51n
let tap_2_ns = sae2*1e9
print tap_2_ns
let sae3 = -1
meas tran sae3 trig v(RDEN) val=$&half rise=1 td=76n targ v(SAE) val=$&half rise=1 td=76n
let tap_3_ns = sae3*1e9
print tap_3_ns
let sae4 = -1
meas tran sae4 trig v(RDEN) val=$&half rise=1 td=101n targ v(SAE) val=$&half rise=1 td=101n
let tap_4_ns = sae4*1e9
print tap_4_ns
let sae5 = -1
meas tran sae5 trig v(RDEN) val=$&half rise=1 td=126n targ v(SAE) val=$&half rise=1 td=126n
let tap_5_ns = sae5*1e9
print tap_5_ns
let sae6 = -1
meas tran sae6 trig v(RDEN) val=$&half rise=1 td=151n targ v(SAE) val=$&half rise=1 td=151n
let tap_6_ns = sae6*1e9
print tap_6_ns
let sae7 = -1
meas tran sae7 trig v(RDEN) val=$&half rise=1 td=176n targ v(SAE) val=$&half rise=1 td=176n
let tap_7_ns = sae7*1e9
print tap_7_ns
let sae8 = -1
meas tran sae8 trig v(RDEN) val=$&half rise=1 td=201n targ v(SAE) val=$&half rise=1 td=201n
let tap_8_ns = sae8*1e9
print tap_8_ns
let sae9 = -1
meas tran sae9 trig v(RDEN) val=$&half rise=1 td=226n targ v(SAE) val=$&half rise=1 td=226n
let tap_9_ns = sae9*1e9
print tap_9_ns
let sae10 = -1
meas tran sae10 trig v(RDEN) val=$&half rise=1 td=251n targ v(SAE) val=$&half rise=1 td=251n
let tap_10_ns = sae10*1e9
print tap_10_ns
let sae11 = -1
meas tran sae11 trig v(RDEN) val=$&half rise=1 td=276n targ v(SAE) val=$&half rise=1 td=276n
let tap_11_ns = sae11*1e9
print tap_11_ns
let sae12 = -1
meas tran sae12 trig v(RDEN) val=$&half rise=1 td=301n targ v(SAE) val=$&half rise=1 td=301n
let tap_12_ns = sae12*1e9
print tap_12_ns
let sae13 = -1
meas tran sae13 trig v(RDEN) val=$&half rise=1 td=326n targ v(SAE) val=$&half rise=1 td=326n
let tap_13_ns = sae13*1e9
print tap_13_ns
let sae14 = -1
meas tran sae14 trig v(RDEN) val=$&half rise=1 td=351n targ v(SAE) val=$&half rise=1 td=351n
let tap_14_ns = sae14*1e9
print tap_14_ns
let sae15 = -1
meas tran sae15 trig v(RDEN) val=$&half rise=1 td=376n targ v(SAE) val=$&half rise=1 td=376n
let tap_15_ns = sae15*1e9
print tap_15_ns

* SAE for counting its pulses
set wr_singlescale
set wr_vecnames
wrdata model_taps_sae.txt v(SAE) v(vdd)
.endc

.end
