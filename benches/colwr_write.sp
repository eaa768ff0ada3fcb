* colwr_write: write column writing 0, 1 and 0 into word 0 of a column of drawn tiles

vsupply vdd 0 {vdd}

* three 50 MHz write cycles, WDATA from its flop ahead of the decode-ready edge
* The first write sets the cell, so the second and third each flip it.
vwdata wdata_in 0 pwl(0 0 20.3n 0 20.4n {vdd} 40.3n {vdd} 40.4n 0)
vpch pch_in 0 pwl(0 0 0.9n 0 1.0n {vdd} 10.6n {vdd} 10.7n 0 20.9n 0 21.0n {vdd} 30.6n {vdd} 30.7n 0
+ 40.9n 0 41.0n {vdd} 50.6n {vdd} 50.7n 0)
vwren wren_in 0 pwl(0 0 0.9n 0 1.0n {vdd} 10.2n {vdd} 10.3n 0 20.9n 0 21.0n {vdd} 30.2n {vdd} 30.3n 0
+ 40.9n 0 41.0n {vdd} 50.2n {vdd} 50.3n 0)
* The write wordline rises with WREN, not a decoder delay later, so the cell fights the
* falling bitline from the start of the write.
vwwl wwl_in 0 pwl(0 0 0.9n 0 1.0n {vdd} 10.2n {vdd} 10.3n 0 20.9n 0 21.0n {vdd} 30.2n {vdd} 30.3n 0
+ 40.9n 0 41.0n {vdd} 50.2n {vdd} 50.3n 0)

* drive every input through a kit buffer
xbwdata wdata_in 0 0 vdd vdd WDATA sky130_fd_sc_hd__buf_1
xbpch pch_in 0 0 vdd vdd PCH_N sky130_fd_sc_hd__buf_8
xbwren wren_in 0 0 vdd vdd WREN sky130_fd_sc_hd__buf_4
xbwwl wwl_in 0 0 vdd vdd WWL sky130_fd_sc_hd__buf_4

* write column under test
xdut WBL WBLB WDATA WREN PCH_N vdd 0 t8_colwr

* the other 15 write columns on WREN and PCH_N, their data held low
* Columns 1 to 3 share the tiles with the column under test.
xload1 wbl1 wblb1 0 WREN PCH_N vdd 0 t8_colwr
xload2 wbl2 wblb2 0 WREN PCH_N vdd 0 t8_colwr
xload3 wbl3 wblb3 0 WREN PCH_N vdd 0 t8_colwr
xload4 wbl4 wblb4 0 WREN PCH_N vdd 0 t8_colwr
xload5 wbl5 wblb5 0 WREN PCH_N vdd 0 t8_colwr
xload6 wbl6 wblb6 0 WREN PCH_N vdd 0 t8_colwr
xload7 wbl7 wblb7 0 WREN PCH_N vdd 0 t8_colwr
xload8 wbl8 wblb8 0 WREN PCH_N vdd 0 t8_colwr
xload9 wbl9 wblb9 0 WREN PCH_N vdd 0 t8_colwr
xload10 wbl10 wblb10 0 WREN PCH_N vdd 0 t8_colwr
xload11 wbl11 wblb11 0 WREN PCH_N vdd 0 t8_colwr
xload12 wbl12 wblb12 0 WREN PCH_N vdd 0 t8_colwr
xload13 wbl13 wblb13 0 WREN PCH_N vdd 0 t8_colwr
xload14 wbl14 wblb14 0 WREN PCH_N vdd 0 t8_colwr
xload15 wbl15 wblb15 0 WREN PCH_N vdd 0 t8_colwr

* rest of the straps (estimates): WREN to the row decoder's two write gates and 95 um of
* strap, PCH_N to the 16 read columns' precharge devices and its strap
cwren WREN 0 25f
cpch PCH_N 0 35f

* four drawn tiles and the replica tile, word 0 written, read ports idle
xtile_r0 WWL 0 0 0 0 0 0 0 WBL wbl1 wbl2 wbl3 WBLB wblb1 wblb2 wblb3 vdd vdd vdd vdd vdd 0 t8_tile
xtile_r1 0 0 0 0 0 0 0 0 WBL wbl1 wbl2 wbl3 WBLB wblb1 wblb2 wblb3 vdd vdd vdd vdd vdd 0 t8_tile
xtile_r2 0 0 0 0 0 0 0 0 WBL wbl1 wbl2 wbl3 WBLB wblb1 wblb2 wblb3 vdd vdd vdd vdd vdd 0 t8_tile
xtile_r3 0 0 0 0 0 0 0 0 WBL wbl1 wbl2 wbl3 WBLB wblb1 wblb2 wblb3 vdd vdd vdd vdd vdd 0 t8_tile
xreplica 0 0 WBL wbl1 wbl2 wbl3 WBLB wblb1 wblb2 wblb3 vdd vdd vdd vdd vdd 0 t8_rtile
* rest of the written row (estimate): three more tiles' metal 1, 21 fF from the tile's
* extraction, and the access gates of their 12 cells, 2 fF each
cwwl WWL 0 45f

.control
set num_threads=1
save v(vdd) v(WREN) v(WBL) v(WBLB)
tran 10p 52n
let half = 0.5*v(vdd)[0]
let tenth = 0.1*v(vdd)[0]

* write windows of the measured writes, WREN's midpoint up to its midpoint down
meas tran wren_on1 when v(WREN)=$&half rise=2
meas tran wren_off1 when v(WREN)=$&half fall=2
meas tran wren_on0 when v(WREN)=$&half rise=3
meas tran wren_off0 when v(WREN)=$&half fall=3

* write 1: WBLB low; write 0: WBL low
meas tran t_write1 trig v(WREN) val=$&half rise=2 targ v(WBLB) val=$&tenth fall=1 td=20n
meas tran t_write0 trig v(WREN) val=$&half rise=3 targ v(WBL) val=$&tenth fall=1 td=40n
meas tran wblb_low min v(WBLB) from=$&wren_on1 to=$&wren_off1
meas tran wbl_low min v(WBL) from=$&wren_on0 to=$&wren_off0

let write1_ns = t_write1*1e9
let write0_ns = t_write0*1e9
let write_ns = max(write1_ns, write0_ns)
let wblb_low_mv = wblb_low*1000
let wbl_low_mv = wbl_low*1000
print write1_ns write0_ns write_ns wblb_low_mv wbl_low_mv
shell python3 $ROOT/measure/cpu.py
.endc

.end
