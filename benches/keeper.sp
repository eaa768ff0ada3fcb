* keeper: hold of a precharged read bitline, the keeper's share of the fall, and the sense delay

vsupply vdd 0 {vdd}

* precharge off from 2 ns to 12 ns, the access phase of a 50 MHz cycle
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

* column H: a bitline that must not discharge, 16 cells leaking
xh RBLH PCH_N SAE SEN QH vdd 0 t8_colrd
crblh RBLH 0 9.4f
cqh QH 0 12f
xch0 0 0 vdd vdd RBLH vdd 0 t8_cell
xch1 0 0 vdd vdd RBLH vdd 0 t8_cell
xch2 0 0 vdd vdd RBLH vdd 0 t8_cell
xch3 0 0 vdd vdd RBLH vdd 0 t8_cell
xch4 0 0 vdd vdd RBLH vdd 0 t8_cell
xch5 0 0 vdd vdd RBLH vdd 0 t8_cell
xch6 0 0 vdd vdd RBLH vdd 0 t8_cell
xch7 0 0 vdd vdd RBLH vdd 0 t8_cell
xch8 0 0 vdd vdd RBLH vdd 0 t8_cell
xch9 0 0 vdd vdd RBLH vdd 0 t8_cell
xch10 0 0 vdd vdd RBLH vdd 0 t8_cell
xch11 0 0 vdd vdd RBLH vdd 0 t8_cell
xch12 0 0 vdd vdd RBLH vdd 0 t8_cell
xch13 0 0 vdd vdd RBLH vdd 0 t8_cell
xch14 0 0 vdd vdd RBLH vdd 0 t8_cell
xch15 0 0 vdd vdd RBLH vdd 0 t8_cell

* column D: one cell discharges the bitline
xd RBLD PCH_N SAE SEN QD vdd 0 t8_colrd
crbld RBLD 0 9.4f
cqd QD 0 12f
xcd0 0 0 vdd vdd RBLD vdd 0 t8_cell
xcd1 0 0 vdd vdd RBLD vdd 0 t8_cell
xcd2 0 0 vdd vdd RBLD vdd 0 t8_cell
xcd3 0 0 vdd vdd RBLD vdd 0 t8_cell
xcd4 0 0 vdd vdd RBLD vdd 0 t8_cell
xcd5 0 0 vdd vdd RBLD vdd 0 t8_cell
xcd6 0 0 vdd vdd RBLD vdd 0 t8_cell
xcd7 0 0 vdd vdd RBLD vdd 0 t8_cell
xcd8 0 0 vdd vdd RBLD vdd 0 t8_cell
xcd9 0 0 vdd vdd RBLD vdd 0 t8_cell
xcd10 0 0 vdd vdd RBLD vdd 0 t8_cell
xcd11 0 0 vdd vdd RBLD vdd 0 t8_cell
xcd12 0 0 vdd vdd RBLD vdd 0 t8_cell
xcd13 0 0 vdd vdd RBLD vdd 0 t8_cell
xcd14 0 0 vdd vdd RBLD vdd 0 t8_cell
xcd15 0 RWL vdd vdd RBLD vdd 0 t8_cell

* column R: as D with its keeper held off, the reference for the keeper's share of the fall
xr RBLR PCH_N SAE SEN QR vdd 0 t8_colrd
crblr RBLR 0 9.4f
cqr QR 0 12f
vkeeper_off xr.KB 0 {vdd}
xcr0 0 0 vdd vdd RBLR vdd 0 t8_cell
xcr1 0 0 vdd vdd RBLR vdd 0 t8_cell
xcr2 0 0 vdd vdd RBLR vdd 0 t8_cell
xcr3 0 0 vdd vdd RBLR vdd 0 t8_cell
xcr4 0 0 vdd vdd RBLR vdd 0 t8_cell
xcr5 0 0 vdd vdd RBLR vdd 0 t8_cell
xcr6 0 0 vdd vdd RBLR vdd 0 t8_cell
xcr7 0 0 vdd vdd RBLR vdd 0 t8_cell
xcr8 0 0 vdd vdd RBLR vdd 0 t8_cell
xcr9 0 0 vdd vdd RBLR vdd 0 t8_cell
xcr10 0 0 vdd vdd RBLR vdd 0 t8_cell
xcr11 0 0 vdd vdd RBLR vdd 0 t8_cell
xcr12 0 0 vdd vdd RBLR vdd 0 t8_cell
xcr13 0 0 vdd vdd RBLR vdd 0 t8_cell
xcr14 0 0 vdd vdd RBLR vdd 0 t8_cell
xcr15 0 RWL vdd vdd RBLR vdd 0 t8_cell

* column T: bitline ramped by the bench
xt RBLT PCH_N SAE SEN QT vdd 0 t8_colrd
cqt QT 0 12f

.ic v(xch0.QB)={vdd} v(xch0.Q)=0
.ic v(xch1.QB)={vdd} v(xch1.Q)=0
.ic v(xch2.QB)={vdd} v(xch2.Q)=0
.ic v(xch3.QB)={vdd} v(xch3.Q)=0
.ic v(xch4.QB)={vdd} v(xch4.Q)=0
.ic v(xch5.QB)={vdd} v(xch5.Q)=0
.ic v(xch6.QB)={vdd} v(xch6.Q)=0
.ic v(xch7.QB)={vdd} v(xch7.Q)=0
.ic v(xch8.QB)={vdd} v(xch8.Q)=0
.ic v(xch9.QB)={vdd} v(xch9.Q)=0
.ic v(xch10.QB)={vdd} v(xch10.Q)=0
.ic v(xch11.QB)={vdd} v(xch11.Q)=0
.ic v(xch12.QB)={vdd} v(xch12.Q)=0
.ic v(xch13.QB)={vdd} v(xch13.Q)=0
.ic v(xch14.QB)={vdd} v(xch14.Q)=0
.ic v(xch15.QB)={vdd} v(xch15.Q)=0
.ic v(xcd0.QB)=0 v(xcd0.Q)={vdd}
.ic v(xcd1.QB)=0 v(xcd1.Q)={vdd}
.ic v(xcd2.QB)=0 v(xcd2.Q)={vdd}
.ic v(xcd3.QB)=0 v(xcd3.Q)={vdd}
.ic v(xcd4.QB)=0 v(xcd4.Q)={vdd}
.ic v(xcd5.QB)=0 v(xcd5.Q)={vdd}
.ic v(xcd6.QB)=0 v(xcd6.Q)={vdd}
.ic v(xcd7.QB)=0 v(xcd7.Q)={vdd}
.ic v(xcd8.QB)=0 v(xcd8.Q)={vdd}
.ic v(xcd9.QB)=0 v(xcd9.Q)={vdd}
.ic v(xcd10.QB)=0 v(xcd10.Q)={vdd}
.ic v(xcd11.QB)=0 v(xcd11.Q)={vdd}
.ic v(xcd12.QB)=0 v(xcd12.Q)={vdd}
.ic v(xcd13.QB)=0 v(xcd13.Q)={vdd}
.ic v(xcd14.QB)=0 v(xcd14.Q)={vdd}
.ic v(xcd15.QB)={vdd} v(xcd15.Q)=0
.ic v(xcr0.QB)=0 v(xcr0.Q)={vdd}
.ic v(xcr1.QB)=0 v(xcr1.Q)={vdd}
.ic v(xcr2.QB)=0 v(xcr2.Q)={vdd}
.ic v(xcr3.QB)=0 v(xcr3.Q)={vdd}
.ic v(xcr4.QB)=0 v(xcr4.Q)={vdd}
.ic v(xcr5.QB)=0 v(xcr5.Q)={vdd}
.ic v(xcr6.QB)=0 v(xcr6.Q)={vdd}
.ic v(xcr7.QB)=0 v(xcr7.Q)={vdd}
.ic v(xcr8.QB)=0 v(xcr8.Q)={vdd}
.ic v(xcr9.QB)=0 v(xcr9.Q)={vdd}
.ic v(xcr10.QB)=0 v(xcr10.Q)={vdd}
.ic v(xcr11.QB)=0 v(xcr11.Q)={vdd}
.ic v(xcr12.QB)=0 v(xcr12.Q)={vdd}
.ic v(xcr13.QB)=0 v(xcr13.Q)={vdd}
.ic v(xcr14.QB)=0 v(xcr14.Q)={vdd}
.ic v(xcr15.QB)={vdd} v(xcr15.Q)=0

.control
set num_threads=1
save v(vdd) v(PCH_N) v(RBLH) v(RBLD) v(RBLR) v(RBLT) v(RWL) v(xd.SN) v(xt.SN) v(QD) v(QH)
tran 2p 14n

* trip point, hold margin, fall to the trip point with and without the keeper
let half = 0.5*v(vdd)[0]
meas tran trip find v(RBLT) when v(xt.SN)=$&half rise=1
meas tran rblh_min min v(RBLH) from=2n to=12n
meas tran t_fall_d trig v(RWL) val=$&half rise=1 targ v(RBLD) val=$&trip fall=1
meas tran t_fall_r trig v(RWL) val=$&half rise=1 targ v(RBLR) val=$&trip fall=1

* trip crossing of the bitline, and 0.55 VDD, to SN at mid-rail
meas tran t_trip trig v(RBLD) val=$&trip fall=1 targ v(xd.SN) val=$&half rise=1
let v55 = 0.55*v(vdd)[0]
meas tran t_trip55 trig v(RBLD) val=$&v55 fall=1 targ v(xd.SN) val=$&half rise=1

* precharge of the discharged bitline to 0.95 VDD
let high = 0.95*v(vdd)[0]
meas tran t_pre trig v(PCH_N) val=$&half fall=1 targ v(RBLD) val=$&high rise=1

* Q of both reads
meas tran qd_end find v(QD) at=13n
meas tran qh_end find v(QH) at=13n

let trip_mv = trip*1000
let trip_ratio = trip/v(vdd)[0]
let hold_margin_mv = (rblh_min - trip)*1000
let fall_slowdown_pct = (t_fall_d/t_fall_r - 1)*100
let fall_ps = t_fall_d*1e12
let trip_to_sn_ps = t_trip*1e12
let v55_to_sn_ps = t_trip55*1e12
let precharge_ps = t_pre*1e12
print trip_mv trip_ratio hold_margin_mv fall_ps fall_slowdown_pct trip_to_sn_ps v55_to_sn_ps precharge_ps qd_end qh_end
shell python3 $ROOT/measure/cpu.py
.endc

.end
