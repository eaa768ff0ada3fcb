* colrd_hold: keeper hold of a precharged read bitline that a read leaves high

vsupply vdd 0 {vdd}

* one 50 MHz read of a stored 1, the access phase from 2 ns to 12 ns
vpch pch_in 0 pwl(0 0 1.9n 0 2.0n {vdd} 11.9n {vdd} 12.0n 0)
vsen sen_in 0 pwl(0 0 0.9n 0 1.0n {vdd} 14.9n {vdd} 15.0n 0)
vrwl rwl_in 0 pwl(0 0 2.9n 0 3.0n {vdd} 11.4n {vdd} 11.5n 0)
vsae sae_in 0 pwl(0 0 7.9n 0 8.0n {vdd} 9.9n {vdd} 10.0n 0)
* slow ramp for the trip point of the skewed inverter
vramp RBLT 0 pwl(0 {vdd} 2n {vdd} 12n 0)

* drive every input through a kit buffer
xbpch pch_in 0 0 vdd vdd PCH_N sky130_fd_sc_hd__buf_8
xbsen sen_in 0 0 vdd vdd SEN sky130_fd_sc_hd__buf_4
xbrwl rwl_in 0 0 vdd vdd RWL sky130_fd_sc_hd__buf_4
xbsae sae_in 0 0 vdd vdd SAE sky130_fd_sc_hd__buf_8

* held column: the read cell stores 1, the other 15 words and the replica cell leak
* Each unselected cell holds QB high, so its read stack leaks through the off NRA alone.
xh RBLH PCH_N SAE SEN QH vdd 0 t8_colrd
cqh QH 0 12f
* read bitline wire of four drawn tiles and the replica tile (4 x 1.64 fF + 0.68 fF extracted)
crblh RBLH 0 7.2f
xc0 0 0 vdd vdd RBLH vdd 0 t8_cell
xc1 0 0 vdd vdd RBLH vdd 0 t8_cell
xc2 0 0 vdd vdd RBLH vdd 0 t8_cell
xc3 0 0 vdd vdd RBLH vdd 0 t8_cell
xc4 0 0 vdd vdd RBLH vdd 0 t8_cell
xc5 0 0 vdd vdd RBLH vdd 0 t8_cell
xc6 0 0 vdd vdd RBLH vdd 0 t8_cell
xc7 0 0 vdd vdd RBLH vdd 0 t8_cell
xc8 0 0 vdd vdd RBLH vdd 0 t8_cell
xc9 0 0 vdd vdd RBLH vdd 0 t8_cell
xc10 0 0 vdd vdd RBLH vdd 0 t8_cell
xc11 0 0 vdd vdd RBLH vdd 0 t8_cell
xc12 0 0 vdd vdd RBLH vdd 0 t8_cell
xc13 0 0 vdd vdd RBLH vdd 0 t8_cell
xc14 0 0 vdd vdd RBLH vdd 0 t8_cell
xc15 0 0 vdd vdd RBLH vdd 0 t8_cell
xc16 0 RWL vdd vdd RBLH vdd 0 t8_cell

* trip column: bitline ramped by the bench
xt RBLT PCH_N SAE SEN QT vdd 0 t8_colrd
cqt QT 0 12f

.ic v(xc0.QB)={vdd} v(xc0.Q)=0
.ic v(xc1.QB)={vdd} v(xc1.Q)=0
.ic v(xc2.QB)={vdd} v(xc2.Q)=0
.ic v(xc3.QB)={vdd} v(xc3.Q)=0
.ic v(xc4.QB)={vdd} v(xc4.Q)=0
.ic v(xc5.QB)={vdd} v(xc5.Q)=0
.ic v(xc6.QB)={vdd} v(xc6.Q)=0
.ic v(xc7.QB)={vdd} v(xc7.Q)=0
.ic v(xc8.QB)={vdd} v(xc8.Q)=0
.ic v(xc9.QB)={vdd} v(xc9.Q)=0
.ic v(xc10.QB)={vdd} v(xc10.Q)=0
.ic v(xc11.QB)={vdd} v(xc11.Q)=0
.ic v(xc12.QB)={vdd} v(xc12.Q)=0
.ic v(xc13.QB)={vdd} v(xc13.Q)=0
.ic v(xc14.QB)={vdd} v(xc14.Q)=0
.ic v(xc15.QB)={vdd} v(xc15.Q)=0
.ic v(xc16.QB)=0 v(xc16.Q)={vdd}

.control
set num_threads=1
save v(vdd) v(RBLH) v(RBLT) v(xt.SN) v(QH)
tran 2p 14n

* trip point on the ramp, lowest held level over the access phase
let half = 0.5*v(vdd)[0]
meas tran trip find v(RBLT) when v(xt.SN)=$&half rise=1
meas tran rbl_min min v(RBLH) from=2n to=12n
meas tran q_end find v(QH) at=13n

let trip_mv = trip*1000
let rbl_min_mv = rbl_min*1000
let hold_margin_mv = (rbl_min - trip)*1000
let q_high = q_end gt half
print trip_mv rbl_min_mv hold_margin_mv q_high
shell python3 $ROOT/measure/cpu.py
.endc

.end
