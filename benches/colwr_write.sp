* colwr_write: write column writing 1 then 0 into a column of 17 cells

vsupply vdd 0 {vdd}

* two 50 MHz write cycles, WDATA from its flop ahead of the decode-ready edge
vwdata wdata_in 0 pwl(0 0 0.3n 0 0.4n {vdd} 20.3n {vdd} 20.4n 0)
vpch pch_in 0 pwl(0 0 0.9n 0 1.0n {vdd} 10.6n {vdd} 10.7n 0 20.9n 0 21.0n {vdd} 30.6n {vdd} 30.7n 0)
vwren wren_in 0 pwl(0 0 0.9n 0 1.0n {vdd} 10.2n {vdd} 10.3n 0 20.9n 0 21.0n {vdd} 30.2n {vdd} 30.3n 0)
* The write wordline rises with WREN, not a decoder delay later, so the cell fights the
* falling bitline from the start of the write.
vwwl wwl_in 0 pwl(0 0 0.9n 0 1.0n {vdd} 10.2n {vdd} 10.3n 0 20.9n 0 21.0n {vdd} 30.2n {vdd} 30.3n 0)

* drive every input through a kit buffer
xbwdata wdata_in 0 0 vdd vdd WDATA sky130_fd_sc_hd__buf_1
xbpch pch_in 0 0 vdd vdd PCH_N sky130_fd_sc_hd__buf_8
xbwren wren_in 0 0 vdd vdd WREN sky130_fd_sc_hd__buf_4
xbwwl wwl_in 0 0 vdd vdd WWL sky130_fd_sc_hd__buf_4

* write column under test
xdut WBL WBLB WDATA WREN PCH_N vdd 0 t8_colwr

* the other 15 write columns on WREN and PCH_N, their data held low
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

* column of 16 words and the replica cell, the written cell last
* write bitline wire of four drawn tiles and the replica tile (extracted: WBL 4 x 1.80 fF +
* 0.75 fF, WBLB 4 x 2.08 fF + 0.84 fF)
cwbl WBL 0 8.0f
cwblb WBLB 0 9.2f
xc0 0 0 WBL WBLB vdd vdd 0 t8_cell
xc1 0 0 WBL WBLB vdd vdd 0 t8_cell
xc2 0 0 WBL WBLB vdd vdd 0 t8_cell
xc3 0 0 WBL WBLB vdd vdd 0 t8_cell
xc4 0 0 WBL WBLB vdd vdd 0 t8_cell
xc5 0 0 WBL WBLB vdd vdd 0 t8_cell
xc6 0 0 WBL WBLB vdd vdd 0 t8_cell
xc7 0 0 WBL WBLB vdd vdd 0 t8_cell
xc8 0 0 WBL WBLB vdd vdd 0 t8_cell
xc9 0 0 WBL WBLB vdd vdd 0 t8_cell
xc10 0 0 WBL WBLB vdd vdd 0 t8_cell
xc11 0 0 WBL WBLB vdd vdd 0 t8_cell
xc12 0 0 WBL WBLB vdd vdd 0 t8_cell
xc13 0 0 WBL WBLB vdd vdd 0 t8_cell
xc14 0 0 WBL WBLB vdd vdd 0 t8_cell
xc15 0 0 WBL WBLB vdd vdd 0 t8_cell
xw WWL 0 WBL WBLB vdd vdd 0 t8_cell
* rest of the written row (estimate): 28 fF of metal-1 from four tiles' extraction and the
* access gates of 15 more cells, 2 fF each
cwwl WWL 0 58f

* stored data: a checkerboard down the column, the written cell at 0
.ic v(xc0.Q)=0 v(xc0.QB)={vdd}
.ic v(xc1.Q)={vdd} v(xc1.QB)=0
.ic v(xc2.Q)=0 v(xc2.QB)={vdd}
.ic v(xc3.Q)={vdd} v(xc3.QB)=0
.ic v(xc4.Q)=0 v(xc4.QB)={vdd}
.ic v(xc5.Q)={vdd} v(xc5.QB)=0
.ic v(xc6.Q)=0 v(xc6.QB)={vdd}
.ic v(xc7.Q)={vdd} v(xc7.QB)=0
.ic v(xc8.Q)=0 v(xc8.QB)={vdd}
.ic v(xc9.Q)={vdd} v(xc9.QB)=0
.ic v(xc10.Q)=0 v(xc10.QB)={vdd}
.ic v(xc11.Q)={vdd} v(xc11.QB)=0
.ic v(xc12.Q)=0 v(xc12.QB)={vdd}
.ic v(xc13.Q)={vdd} v(xc13.QB)=0
.ic v(xc14.Q)=0 v(xc14.QB)={vdd}
.ic v(xc15.Q)={vdd} v(xc15.QB)=0
.ic v(xw.Q)=0 v(xw.QB)={vdd}

.control
set num_threads=1
save v(vdd) v(WREN) v(WWL) v(WBL) v(WBLB) v(xw.Q)
tran 5p 32n 0 20p
let half = 0.5*v(vdd)[0]
let tenth = 0.1*v(vdd)[0]

* write windows, WREN's midpoint up to its midpoint down
meas tran wren_on1 when v(WREN)=$&half rise=1
meas tran wren_off1 when v(WREN)=$&half fall=1
meas tran wren_on2 when v(WREN)=$&half rise=2
meas tran wren_off2 when v(WREN)=$&half fall=2

* write 1: WBLB low; write 0: WBL low
meas tran t_write1 trig v(WREN) val=$&half rise=1 targ v(WBLB) val=$&tenth fall=1
meas tran t_write0 trig v(WREN) val=$&half rise=2 targ v(WBL) val=$&tenth fall=1 td=20n
meas tran wblb_low min v(WBLB) from=$&wren_on1 to=$&wren_off1
meas tran wbl_low min v(WBL) from=$&wren_on2 to=$&wren_off2

* the cell's flip, from its write wordline's midpoint
meas tran t_flip1 trig v(WWL) val=$&half rise=1 targ v(xw.Q) val=$&half rise=1
meas tran t_flip0 trig v(WWL) val=$&half rise=2 targ v(xw.Q) val=$&half fall=1 td=20n

let write1_ns = t_write1*1e9
let write0_ns = t_write0*1e9
let write_ns = max(write1_ns, write0_ns)
let wblb_low_mv = wblb_low*1000
let wbl_low_mv = wbl_low*1000
let flip1_ns = t_flip1*1e9
let flip0_ns = t_flip0*1e9
print write1_ns write0_ns write_ns wblb_low_mv wbl_low_mv flip1_ns flip0_ns
shell python3 $ROOT/measure/cpu.py
.endc

.end
