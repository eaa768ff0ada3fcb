* snm_tile: hold butterfly of an inner cell of the drawn t8_tile

* tile in hold with its bitlines precharged
vsup vdd 0 {vdd}
vwwl wwl 0 0
vrwl rwl 0 0
xdut wwl wwl wwl wwl rwl rwl rwl rwl vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd 0 t8_tile

* force one storage node of row 1, column 1 at a time
* Both halves of the butterfly come from the same instance and the same mismatch draw.
vsweep sweep 0 0
eforce force 0 sweep 0 {vdd}
rq force xdut.xr1c1.q 1
rqb force xdut.xr1c1.qb 1e12

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save xdut.xr1c1.q xdut.xr1c1.qb

* sweep Q and record QB
dc vsweep 0 1 0.002
wrdata snm_q_sweep.txt v(xdut.xr1c1.q) v(xdut.xr1c1.qb)

* sweep QB and record Q
alter rq 1e12
alter rqb 1
dc vsweep 0 1 0.002
wrdata snm_qb_sweep.txt v(xdut.xr1c1.qb) v(xdut.xr1c1.q)
shell python3 $ROOT/measure/cpu.py
.endc
.end
