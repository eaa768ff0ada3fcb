* model_leak: standby current of one extracted data tile and one replica tile

* Each tile has its own cell supply and its own bitline supply, held at VDD as the precharge
* holds them in standby, so the two currents can be told apart.
vcell vcell 0 {vdd}
vbl vbl 0 {vdd}
vcell_r vcell_r 0 {vdd}
vbl_r vbl_r 0 {vdd}

* every wordline low
xtile 0 0 0 0 0 0 0 0 vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vbl vcell 0 t8_tile
xreplica 0 0 vbl_r vbl_r vbl_r vbl_r vbl_r vbl_r vbl_r vbl_r vbl_r vbl_r vbl_r vbl_r vcell_r 0 t8_rtile

* checkerboard in both tiles
.ic v(xtile.xr0c0_q)=0 v(xtile.xr0c0_qb)={vdd} v(xtile.xr0c1_q)={vdd} v(xtile.xr0c1_qb)=0
.ic v(xtile.xr0c2_q)=0 v(xtile.xr0c2_qb)={vdd} v(xtile.xr0c3_q)={vdd} v(xtile.xr0c3_qb)=0
.ic v(xtile.xr1c0_q)=0 v(xtile.xr1c0_qb)={vdd} v(xtile.xr1c1_q)={vdd} v(xtile.xr1c1_qb)=0
.ic v(xtile.xr1c2_q)=0 v(xtile.xr1c2_qb)={vdd} v(xtile.xr1c3_q)={vdd} v(xtile.xr1c3_qb)=0
.ic v(xtile.xr2c0_q)=0 v(xtile.xr2c0_qb)={vdd} v(xtile.xr2c1_q)={vdd} v(xtile.xr2c1_qb)=0
.ic v(xtile.xr2c2_q)=0 v(xtile.xr2c2_qb)={vdd} v(xtile.xr2c3_q)={vdd} v(xtile.xr2c3_qb)=0
.ic v(xtile.xr3c0_q)=0 v(xtile.xr3c0_qb)={vdd} v(xtile.xr3c1_q)={vdd} v(xtile.xr3c1_qb)=0
.ic v(xtile.xr3c2_q)=0 v(xtile.xr3c2_qb)={vdd} v(xtile.xr3c3_q)={vdd} v(xtile.xr3c3_qb)=0
.ic v(xreplica.xr0c0_q)=0 v(xreplica.xr0c0_qb)={vdd} v(xreplica.xr0c1_q)={vdd} v(xreplica.xr0c1_qb)=0
.ic v(xreplica.xr0c2_q)=0 v(xreplica.xr0c2_qb)={vdd} v(xreplica.xr0c3_q)={vdd} v(xreplica.xr0c3_qb)=0

.control
set num_threads=1
save i(vcell) i(vbl) i(vcell_r) i(vbl_r) vcell xtile.xr0c1_q xtile.xr0c0_q
tran 1n 200n 0 5n

* mean current once the initial conditions have settled
meas tran cell_a avg i(vcell) from=100n to=200n
meas tran bitline_a avg i(vbl) from=100n to=200n
meas tran cell_r avg i(vcell_r) from=100n to=200n
meas tran bitline_r avg i(vbl_r) from=100n to=200n
meas tran held_one find v(xtile.xr0c1_q) at=200n
meas tran held_zero find v(xtile.xr0c0_q) at=200n
let tile_ua = -(cell_a + bitline_a)*1e6
let replica_tile_ua = -(cell_r + bitline_r)*1e6
let data_held = 0
if held_one > 0.9*v(vcell)[0] & held_zero < 0.1*v(vcell)[0]
  let data_held = 1
end
print tile_ua replica_tile_ua data_held
.endc

.end
