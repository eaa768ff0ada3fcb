* colrd_hold: keeper hold of a precharged read bitline that a read leaves high

vsupply vdd 0 {vdd}

* data through the write port: every cell of the column takes 0, then the read row takes 1
vwbl wbl_in 0 pwl(0 0 2.9n 0 3.0n {vdd})
vwblb wblb_in 0 pwl(0 {vdd} 2.9n {vdd} 3.0n 0 5.9n 0 6.0n {vdd})
vwwla wwla_in 0 pwl(0 0 0.4n 0 0.5n {vdd} 2.4n {vdd} 2.5n 0)
vwwlr wwlr_in 0 pwl(0 0 0.4n 0 0.5n {vdd} 2.4n {vdd} 2.5n 0 3.4n 0 3.5n {vdd} 5.4n {vdd} 5.5n 0)

* one 50 MHz read of the stored 1, the access phase from 8 ns to 18 ns
vpch pch_in 0 pwl(0 0 7.9n 0 8.0n {vdd} 17.9n {vdd} 18.0n 0)
vsen sen_in 0 pwl(0 0 6.9n 0 7.0n {vdd})
vrwl rwl_in 0 pwl(0 0 8.9n 0 9.0n {vdd} 17.4n {vdd} 17.5n 0)
vsae sae_in 0 pwl(0 0 13.9n 0 14.0n {vdd} 15.9n {vdd} 16.0n 0)
* slow ramp for the trip point of the skewed inverter
vramp RBLT 0 pwl(0 {vdd} 8n {vdd} 18n 0)

* drive every input through a kit buffer
xbwbl wbl_in 0 0 vdd vdd WBL sky130_fd_sc_hd__buf_8
xbwblb wblb_in 0 0 vdd vdd WBLB sky130_fd_sc_hd__buf_8
xbwwla wwla_in 0 0 vdd vdd WWLA sky130_fd_sc_hd__buf_8
xbwwlr wwlr_in 0 0 vdd vdd WWLR sky130_fd_sc_hd__buf_4
xbpch pch_in 0 0 vdd vdd PCH_N sky130_fd_sc_hd__buf_8
xbsen sen_in 0 0 vdd vdd SEN sky130_fd_sc_hd__buf_4
xbrwl rwl_in 0 0 vdd vdd RWLR sky130_fd_sc_hd__buf_4
xbsae sae_in 0 0 vdd vdd SAE sky130_fd_sc_hd__buf_8

* held column: read column 0 of four drawn tiles and the replica tile
* Word 0 is read. Words 1 to 15 and the replica cell hold QB high, so each read stack leaks
* through its off NRA alone. Read bitlines 1 to 3 stay precharged.
xh RBLH PCH_N SAE SEN QH vdd 0 t8_colrd
cqh QH 0 12f
xtile_r0 WWLR WWLA WWLA WWLA RWLR 0 0 0 WBL WBL WBL WBL WBLB WBLB WBLB WBLB RBLH vdd vdd vdd vdd 0 t8_tile
xtile_r1 WWLA WWLA WWLA WWLA 0 0 0 0 WBL WBL WBL WBL WBLB WBLB WBLB WBLB rbl_1 vdd vdd vdd vdd 0 t8_tile
xtile_r2 WWLA WWLA WWLA WWLA 0 0 0 0 WBL WBL WBL WBL WBLB WBLB WBLB WBLB rbl_2 vdd vdd vdd vdd 0 t8_tile
xtile_r3 WWLA WWLA WWLA WWLA 0 0 0 0 WBL WBL WBL WBL WBLB WBLB WBLB WBLB rbl_3 vdd vdd vdd vdd 0 t8_tile
xreplica WWLA 0 WBL WBL WBL WBL WBLB WBLB WBLB WBLB rbl_4 vdd vdd vdd vdd 0 t8_rtile

* read bitline resistance between tiles, as in the array
rrbl_1 RBLH rbl_1 3.8
rrbl_2 rbl_1 rbl_2 3.8
rrbl_3 rbl_2 rbl_3 3.8
rrbl_4 rbl_3 rbl_4 2.64

* trip column: bitline ramped by the bench
xt RBLT PCH_N SAE SEN QT vdd 0 t8_colrd
cqt QT 0 12f

.control
set num_threads=1
save v(vdd) v(RBLH) v(RBLT) v(xt.SN) v(QH)
tran 10p 20n

* trip point on the ramp, lowest held level over the access phase
let half = 0.5*v(vdd)[0]
meas tran trip find v(RBLT) when v(xt.SN)=$&half rise=1
meas tran rbl_min min v(RBLH) from=8n to=18n
meas tran q_end find v(QH) at=19n

let trip_mv = trip*1000
let rbl_min_mv = rbl_min*1000
let hold_margin_mv = (rbl_min - trip)*1000
let q_high = q_end gt half
print trip_mv rbl_min_mv hold_margin_mv q_high
shell python3 $ROOT/measure/cpu.py
.endc

.end
