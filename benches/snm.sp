* snm: hold butterfly of one t8_cell

* cell in hold with its bitlines precharged
vsup vdd 0 {vdd}
vwwl wwl 0 0
vrwl rwl 0 0
xdut wwl rwl vdd vdd vdd vdd 0 t8_cell

* force one storage node at a time from a sweep scaled to the supply
* The resistors reach the inner nodes by their flattened names, so both halves of the
* butterfly come from the same instance and the same mismatch draw.
vsweep sweep 0 0
eforce force 0 sweep 0 {vdd}
rq force xdut.q 1
rqb force xdut.qb 1e12

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save xdut.q xdut.qb

* sweep Q and record QB
dc vsweep 0 1 0.002
wrdata snm_q_sweep.txt v(xdut.q) v(xdut.qb)

* sweep QB and record Q
alter rq 1e12
alter rqb 1
dc vsweep 0 1 0.002
wrdata snm_qb_sweep.txt v(xdut.qb) v(xdut.q)
shell python3 $ROOT/measure/cpu.py
.endc
.end
