* sense_setup: earliest SAE that still reads a discharged bitline

vsupply vdd 0 {vdd}

* one cell discharges the bitline from 3 ns, SAE at ts
.param ts=8n
vpch pch_in 0 pwl(0 0 1.9n 0 2.0n {vdd})
vsen sen_in 0 pwl(0 0 0.9n 0 1.0n {vdd})
vrwl rwl_in 0 pwl(0 0 2.9n 0 3.0n {vdd})
vsae sae_in 0 pwl(0 0 {ts-0.1n} 0 {ts} {vdd} {ts+1.5n} {vdd} {ts+1.6n} 0)
* drive every input through a kit buffer
xbpch pch_in 0 0 vdd vdd PCH_N sky130_fd_sc_hd__buf_8
xbsen sen_in 0 0 vdd vdd SEN sky130_fd_sc_hd__buf_4
xbrwl rwl_in 0 0 vdd vdd RWL sky130_fd_sc_hd__buf_4
xbsae sae_in 0 0 vdd vdd SAE sky130_fd_sc_hd__buf_8
* SAE load of the 15 other drawn columns: the local buffer's input, about 1.0 fF, and 2.13 fF of
* extracted strap each
csae SAE 0 47f

* read column on 16 cells, Q into a kit flip-flop and 10 fF
xd RBLD PCH_N SAE SEN QD vdd 0 t8_colrd
crbld RBLD 0 9.4f
xflop SAE QD 0 0 vdd vdd qf sky130_fd_sc_hd__dfxtp_1
cqd QD 0 10f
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
.control
set num_threads=1
save v(vdd) v(RBLD) v(SAE) v(QD) v(xd.SN)

* bisect SAE between the wordline and 3 ns after it; a late SAE reads Q low
let lo = 3.0e-9
let hi = 6.0e-9
let mid = 0

* check that the latest SAE reads right
alterparam ts = $&hi
reset
tran 5p 9n
let half = 0.5*v(vdd)[0]
meas tran q_late find v(QD) at=8.9n
let late_ok = q_late lt half
print late_ok

repeat 9
  let mid = (lo + hi)/2
  alterparam ts = $&mid
  reset
  tran 5p 9n
  let half = 0.5*v(vdd)[0]
  meas tran qend find v(QD) at=8.9n
  if qend lt half
    let hi = mid
  else
    let lo = mid
  end
end

* the earliest SAE that read right, against the bitline at 0.55 VDD and SN at mid-rail
alterparam ts = $&hi
reset
tran 5p 9n
let half = 0.5*v(vdd)[0]
let v55 = 0.55*v(vdd)[0]
meas tran t_cross when v(RBLD)=$&v55 fall=1
meas tran t_sae when v(SAE)=$&half rise=1
meas tran t_sn when v(xd.SN)=$&half rise=1
let sae_after_55_ps = (t_sae - t_cross)*1e12
let sae_after_sn_ps = (t_sae - t_sn)*1e12
print sae_after_55_ps sae_after_sn_ps
shell python3 $ROOT/measure/cpu.py
.endc
.end
