* sdelay_power: supply charge of the delay line in a read and a write cycle

* supply of the delay line alone
vdelay VDD 0 {vdd}

* read at 0, write at 20 ns, read at 40 ns
* RDEN rises after the decode-ready edge and falls with CLK, as t8_ctrl drives it.
vrden RDEN 0 pwl(0 0 0.9n 0 1.05n {vdd} 10.25n {vdd} 10.4n 0 40.9n 0 41.05n {vdd} 50.25n {vdd} 50.4n 0)

* code 6, the typical calibrated code
vcode0 CODE0 0 0
vcode1 CODE1 0 {vdd}
vcode2 CODE2 0 {vdd}
vcode3 CODE3 0 0

xdelay RDEN CODE0 CODE1 CODE2 CODE3 SAE VDD 0 t8_sdelay

* SAE load of 16 columns
csae SAE 0 30f

* half supply, the measuring level
vhalf HALF 0 {vdd/2}

.control
set num_threads=1
tran 10p 60n 0 20p

* charge in pC of the second read and of the write, high and low phase
meas tran read_high integ i(vdelay) from=40n to=50n
meas tran read_low integ i(vdelay) from=50n to=60n
meas tran write_high integ i(vdelay) from=20n to=30n
meas tran write_low integ i(vdelay) from=30n to=40n
let read_high_pc = -read_high*1e12
let read_low_pc = -read_low*1e12
let write_pc = -(write_high+write_low)*1e12
print read_high_pc read_low_pc write_pc

* SAE delay and the reset of stage 20
let half = v(HALF)[0]
meas tran sae_ns trig v(RDEN) val=$&half rise=2 targ v(SAE) val=$&half rise=2
meas tran reset_ns trig v(RDEN) val=$&half fall=2 targ v(xdelay.F20) val=$&half rise=2
let sae_ps = sae_ns*1e12
let reset_ps = reset_ns*1e12
print sae_ps reset_ps
.endc

.end
