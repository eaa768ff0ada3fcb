* leak: array standby current with the precharge on

.include $ROOT/spice/t8_array.spice
.include $ROOT/spice/t8_tile_load.spice

* supplies: array, columns, bench drivers
vsup vdd 0 {vdd}
varray vdd vdd_array 0
vcolumn vdd_column 0 {vdd}
vbench vdd_bench 0 {vdd}

* write 0 to one row a cycle, then stand by with the precharge on
vpch pch_in 0 pwl(
+ 0 0 2n 0 2.2n {vdd} 5n {vdd} 5.2n 0 6n 0
+ 6.2n {vdd} 9n {vdd} 9.2n 0 10n 0 10.2n {vdd} 13n {vdd}
+ 13.2n 0 14n 0 14.2n {vdd} 17n {vdd} 17.2n 0 18n 0
+ 18.2n {vdd} 21n {vdd} 21.2n 0 22n 0 22.2n {vdd} 25n {vdd}
+ 25.2n 0 26n 0 26.2n {vdd} 29n {vdd} 29.2n 0 30n 0
+ 30.2n {vdd} 33n {vdd} 33.2n 0 34n 0 34.2n {vdd} 37n {vdd}
+ 37.2n 0 38n 0 38.2n {vdd} 41n {vdd} 41.2n 0 42n 0
+ 42.2n {vdd} 45n {vdd} 45.2n 0 46n 0 46.2n {vdd} 49n {vdd}
+ 49.2n 0 50n 0 50.2n {vdd} 53n {vdd} 53.2n 0 54n 0
+ 54.2n {vdd} 57n {vdd} 57.2n 0 58n 0 58.2n {vdd} 61n {vdd}
+ 61.2n 0 62n 0 62.2n {vdd} 65n {vdd} 65.2n 0 66n 0
+ 66.2n {vdd} 69n {vdd} 69.2n 0)
vwren wren_in 0 pwl(
+ 0 0 2.2n 0 2.4n {vdd} 4.8n {vdd} 5.0n 0 6.2n 0
+ 6.4n {vdd} 8.8n {vdd} 9.0n 0 10.2n 0 10.4n {vdd} 12.8n {vdd}
+ 13.0n 0 14.2n 0 14.4n {vdd} 16.8n {vdd} 17.0n 0 18.2n 0
+ 18.4n {vdd} 20.8n {vdd} 21.0n 0 22.2n 0 22.4n {vdd} 24.8n {vdd}
+ 25.0n 0 26.2n 0 26.4n {vdd} 28.8n {vdd} 29.0n 0 30.2n 0
+ 30.4n {vdd} 32.8n {vdd} 33.0n 0 34.2n 0 34.4n {vdd} 36.8n {vdd}
+ 37.0n 0 38.2n 0 38.4n {vdd} 40.8n {vdd} 41.0n 0 42.2n 0
+ 42.4n {vdd} 44.8n {vdd} 45.0n 0 46.2n 0 46.4n {vdd} 48.8n {vdd}
+ 49.0n 0 50.2n 0 50.4n {vdd} 52.8n {vdd} 53.0n 0 54.2n 0
+ 54.4n {vdd} 56.8n {vdd} 57.0n 0 58.2n 0 58.4n {vdd} 60.8n {vdd}
+ 61.0n 0 62.2n 0 62.4n {vdd} 64.8n {vdd} 65.0n 0 66.2n 0
+ 66.4n {vdd} 68.8n {vdd} 69.0n 0)
vwwl0 wwl0_in 0 pwl(0 0 2.5n 0 2.7n {vdd} 4.5n {vdd} 4.7n 0)
vwwl1 wwl1_in 0 pwl(0 0 6.5n 0 6.7n {vdd} 8.5n {vdd} 8.7n 0)
vwwl2 wwl2_in 0 pwl(0 0 10.5n 0 10.7n {vdd} 12.5n {vdd} 12.7n 0)
vwwl3 wwl3_in 0 pwl(0 0 14.5n 0 14.7n {vdd} 16.5n {vdd} 16.7n 0)
vwwl4 wwl4_in 0 pwl(0 0 18.5n 0 18.7n {vdd} 20.5n {vdd} 20.7n 0)
vwwl5 wwl5_in 0 pwl(0 0 22.5n 0 22.7n {vdd} 24.5n {vdd} 24.7n 0)
vwwl6 wwl6_in 0 pwl(0 0 26.5n 0 26.7n {vdd} 28.5n {vdd} 28.7n 0)
vwwl7 wwl7_in 0 pwl(0 0 30.5n 0 30.7n {vdd} 32.5n {vdd} 32.7n 0)
vwwl8 wwl8_in 0 pwl(0 0 34.5n 0 34.7n {vdd} 36.5n {vdd} 36.7n 0)
vwwl9 wwl9_in 0 pwl(0 0 38.5n 0 38.7n {vdd} 40.5n {vdd} 40.7n 0)
vwwl10 wwl10_in 0 pwl(0 0 42.5n 0 42.7n {vdd} 44.5n {vdd} 44.7n 0)
vwwl11 wwl11_in 0 pwl(0 0 46.5n 0 46.7n {vdd} 48.5n {vdd} 48.7n 0)
vwwl12 wwl12_in 0 pwl(0 0 50.5n 0 50.7n {vdd} 52.5n {vdd} 52.7n 0)
vwwl13 wwl13_in 0 pwl(0 0 54.5n 0 54.7n {vdd} 56.5n {vdd} 56.7n 0)
vwwl14 wwl14_in 0 pwl(0 0 58.5n 0 58.7n {vdd} 60.5n {vdd} 60.7n 0)
vwwl15 wwl15_in 0 pwl(0 0 62.5n 0 62.7n {vdd} 64.5n {vdd} 64.7n 0)
vwwl16 wwl16_in 0 pwl(0 0 66.5n 0 66.7n {vdd} 68.5n {vdd} 68.7n 0)
vlow low_in 0 0

* kit drivers
xbwwl0 wwl0_in 0 0 vdd_bench vdd_bench WWL0 sky130_fd_sc_hd__buf_2
xbwwl1 wwl1_in 0 0 vdd_bench vdd_bench WWL1 sky130_fd_sc_hd__buf_2
xbwwl2 wwl2_in 0 0 vdd_bench vdd_bench WWL2 sky130_fd_sc_hd__buf_2
xbwwl3 wwl3_in 0 0 vdd_bench vdd_bench WWL3 sky130_fd_sc_hd__buf_2
xbwwl4 wwl4_in 0 0 vdd_bench vdd_bench WWL4 sky130_fd_sc_hd__buf_2
xbwwl5 wwl5_in 0 0 vdd_bench vdd_bench WWL5 sky130_fd_sc_hd__buf_2
xbwwl6 wwl6_in 0 0 vdd_bench vdd_bench WWL6 sky130_fd_sc_hd__buf_2
xbwwl7 wwl7_in 0 0 vdd_bench vdd_bench WWL7 sky130_fd_sc_hd__buf_2
xbwwl8 wwl8_in 0 0 vdd_bench vdd_bench WWL8 sky130_fd_sc_hd__buf_2
xbwwl9 wwl9_in 0 0 vdd_bench vdd_bench WWL9 sky130_fd_sc_hd__buf_2
xbwwl10 wwl10_in 0 0 vdd_bench vdd_bench WWL10 sky130_fd_sc_hd__buf_2
xbwwl11 wwl11_in 0 0 vdd_bench vdd_bench WWL11 sky130_fd_sc_hd__buf_2
xbwwl12 wwl12_in 0 0 vdd_bench vdd_bench WWL12 sky130_fd_sc_hd__buf_2
xbwwl13 wwl13_in 0 0 vdd_bench vdd_bench WWL13 sky130_fd_sc_hd__buf_2
xbwwl14 wwl14_in 0 0 vdd_bench vdd_bench WWL14 sky130_fd_sc_hd__buf_2
xbwwl15 wwl15_in 0 0 vdd_bench vdd_bench WWL15 sky130_fd_sc_hd__buf_2
xbwwl16 wwl16_in 0 0 vdd_bench vdd_bench WWL16 sky130_fd_sc_hd__buf_2
* sense headers off: no read in this bench
xbsen low_in 0 0 vdd_bench vdd_bench sen sky130_fd_sc_hd__buf_2
xbrwl0 low_in 0 0 vdd_bench vdd_bench RWL0 sky130_fd_sc_hd__buf_2
xbrwl1 low_in 0 0 vdd_bench vdd_bench RWL1 sky130_fd_sc_hd__buf_2
xbrwl2 low_in 0 0 vdd_bench vdd_bench RWL2 sky130_fd_sc_hd__buf_2
xbrwl3 low_in 0 0 vdd_bench vdd_bench RWL3 sky130_fd_sc_hd__buf_2
xbrwl4 low_in 0 0 vdd_bench vdd_bench RWL4 sky130_fd_sc_hd__buf_2
xbrwl5 low_in 0 0 vdd_bench vdd_bench RWL5 sky130_fd_sc_hd__buf_2
xbrwl6 low_in 0 0 vdd_bench vdd_bench RWL6 sky130_fd_sc_hd__buf_2
xbrwl7 low_in 0 0 vdd_bench vdd_bench RWL7 sky130_fd_sc_hd__buf_2
xbrwl8 low_in 0 0 vdd_bench vdd_bench RWL8 sky130_fd_sc_hd__buf_2
xbrwl9 low_in 0 0 vdd_bench vdd_bench RWL9 sky130_fd_sc_hd__buf_2
xbrwl10 low_in 0 0 vdd_bench vdd_bench RWL10 sky130_fd_sc_hd__buf_2
xbrwl11 low_in 0 0 vdd_bench vdd_bench RWL11 sky130_fd_sc_hd__buf_2
xbrwl12 low_in 0 0 vdd_bench vdd_bench RWL12 sky130_fd_sc_hd__buf_2
xbrwl13 low_in 0 0 vdd_bench vdd_bench RWL13 sky130_fd_sc_hd__buf_2
xbrwl14 low_in 0 0 vdd_bench vdd_bench RWL14 sky130_fd_sc_hd__buf_2
xbrwl15 low_in 0 0 vdd_bench vdd_bench RWL15 sky130_fd_sc_hd__buf_2
xbrwl16 low_in 0 0 vdd_bench vdd_bench RWL16 sky130_fd_sc_hd__buf_2
xbwren wren_in 0 0 vdd_bench vdd_bench wren sky130_fd_sc_hd__buf_8
xbpch pch_in 0 0 vdd_bench vdd_bench pch_n sky130_fd_sc_hd__buf_8
xbwdata low_in 0 0 vdd_bench vdd_bench wdata sky130_fd_sc_hd__buf_4
xbsae low_in 0 0 vdd_bench vdd_bench sae sky130_fd_sc_hd__buf_4

* array
xarray WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ WWL16 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ RWL16 WBL0 WBL1 WBL2 WBL3 WBL4 WBL5 WBL6 WBL7 WBL8 WBL9 WBL10 WBL11 WBL12 WBL13 WBL14 WBL15
+ WBLB0 WBLB1 WBLB2 WBLB3 WBLB4 WBLB5 WBLB6 WBLB7 WBLB8 WBLB9 WBLB10 WBLB11 WBLB12 WBLB13 WBLB14
+ WBLB15 RBL0 RBL1 RBL2 RBL3 RBL4 RBL5 RBL6 RBL7 RBL8 RBL9 RBL10 RBL11 RBL12 RBL13 RBL14 RBL15
+ vdd_array 0 t8_array

* columns, each bitline through an ammeter
xcolwr0 cwbl0 cwblb0 wdata wren pch_n vdd_column 0 t8_colwr
xcolrd0 crbl0 pch_n sae sen q0 vdd_column 0 t8_colrd
vwbl0 cwbl0 WBL0 0
vwblb0 cwblb0 WBLB0 0
vrbl0 crbl0 RBL0 0
cq0 q0 0 10f
xcolwr1 cwbl1 cwblb1 wdata wren pch_n vdd_column 0 t8_colwr
xcolrd1 crbl1 pch_n sae sen q1 vdd_column 0 t8_colrd
vwbl1 cwbl1 WBL1 0
vwblb1 cwblb1 WBLB1 0
vrbl1 crbl1 RBL1 0
cq1 q1 0 10f
xcolwr2 cwbl2 cwblb2 wdata wren pch_n vdd_column 0 t8_colwr
xcolrd2 crbl2 pch_n sae sen q2 vdd_column 0 t8_colrd
vwbl2 cwbl2 WBL2 0
vwblb2 cwblb2 WBLB2 0
vrbl2 crbl2 RBL2 0
cq2 q2 0 10f
xcolwr3 cwbl3 cwblb3 wdata wren pch_n vdd_column 0 t8_colwr
xcolrd3 crbl3 pch_n sae sen q3 vdd_column 0 t8_colrd
vwbl3 cwbl3 WBL3 0
vwblb3 cwblb3 WBLB3 0
vrbl3 crbl3 RBL3 0
cq3 q3 0 10f
xcolwr4 cwbl4 cwblb4 wdata wren pch_n vdd_column 0 t8_colwr
xcolrd4 crbl4 pch_n sae sen q4 vdd_column 0 t8_colrd
vwbl4 cwbl4 WBL4 0
vwblb4 cwblb4 WBLB4 0
vrbl4 crbl4 RBL4 0
cq4 q4 0 10f
xcolwr5 cwbl5 cwblb5 wdata wren pch_n vdd_column 0 t8_colwr
xcolrd5 crbl5 pch_n sae sen q5 vdd_column 0 t8_colrd
vwbl5 cwbl5 WBL5 0
vwblb5 cwblb5 WBLB5 0
vrbl5 crbl5 RBL5 0
cq5 q5 0 10f
xcolwr6 cwbl6 cwblb6 wdata wren pch_n vdd_column 0 t8_colwr
xcolrd6 crbl6 pch_n sae sen q6 vdd_column 0 t8_colrd
vwbl6 cwbl6 WBL6 0
vwblb6 cwblb6 WBLB6 0
vrbl6 crbl6 RBL6 0
cq6 q6 0 10f
xcolwr7 cwbl7 cwblb7 wdata wren pch_n vdd_column 0 t8_colwr
xcolrd7 crbl7 pch_n sae sen q7 vdd_column 0 t8_colrd
vwbl7 cwbl7 WBL7 0
vwblb7 cwblb7 WBLB7 0
vrbl7 crbl7 RBL7 0
cq7 q7 0 10f
xcolwr8 cwbl8 cwblb8 wdata wren pch_n vdd_column 0 t8_colwr
xcolrd8 crbl8 pch_n sae sen q8 vdd_column 0 t8_colrd
vwbl8 cwbl8 WBL8 0
vwblb8 cwblb8 WBLB8 0
vrbl8 crbl8 RBL8 0
cq8 q8 0 10f
xcolwr9 cwbl9 cwblb9 wdata wren pch_n vdd_column 0 t8_colwr
xcolrd9 crbl9 pch_n sae sen q9 vdd_column 0 t8_colrd
vwbl9 cwbl9 WBL9 0
vwblb9 cwblb9 WBLB9 0
vrbl9 crbl9 RBL9 0
cq9 q9 0 10f
xcolwr10 cwbl10 cwblb10 wdata wren pch_n vdd_column 0 t8_colwr
xcolrd10 crbl10 pch_n sae sen q10 vdd_column 0 t8_colrd
vwbl10 cwbl10 WBL10 0
vwblb10 cwblb10 WBLB10 0
vrbl10 crbl10 RBL10 0
cq10 q10 0 10f
xcolwr11 cwbl11 cwblb11 wdata wren pch_n vdd_column 0 t8_colwr
xcolrd11 crbl11 pch_n sae sen q11 vdd_column 0 t8_colrd
vwbl11 cwbl11 WBL11 0
vwblb11 cwblb11 WBLB11 0
vrbl11 crbl11 RBL11 0
cq11 q11 0 10f
xcolwr12 cwbl12 cwblb12 wdata wren pch_n vdd_column 0 t8_colwr
xcolrd12 crbl12 pch_n sae sen q12 vdd_column 0 t8_colrd
vwbl12 cwbl12 WBL12 0
vwblb12 cwblb12 WBLB12 0
vrbl12 crbl12 RBL12 0
cq12 q12 0 10f
xcolwr13 cwbl13 cwblb13 wdata wren pch_n vdd_column 0 t8_colwr
xcolrd13 crbl13 pch_n sae sen q13 vdd_column 0 t8_colrd
vwbl13 cwbl13 WBL13 0
vwblb13 cwblb13 WBLB13 0
vrbl13 crbl13 RBL13 0
cq13 q13 0 10f
xcolwr14 cwbl14 cwblb14 wdata wren pch_n vdd_column 0 t8_colwr
xcolrd14 crbl14 pch_n sae sen q14 vdd_column 0 t8_colrd
vwbl14 cwbl14 WBL14 0
vwblb14 cwblb14 WBLB14 0
vrbl14 crbl14 RBL14 0
cq14 q14 0 10f
xcolwr15 cwbl15 cwblb15 wdata wren pch_n vdd_column 0 t8_colwr
xcolrd15 crbl15 pch_n sae sen q15 vdd_column 0 t8_colrd
vwbl15 cwbl15 WBL15 0
vwblb15 cwblb15 WBLB15 0
vrbl15 crbl15 RBL15 0
cq15 q15 0 10f

* cell devices alone at Vds = vdd, Vgs = 0
vpl pl_drain 0 0
xpl pl_drain vdd vdd vdd sky130_fd_pr__pfet_01v8 L=0.35 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
vnd nd_drain 0 {vdd}
xnd nd_drain 0 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
vnra nra_drain 0 {vdd}
xnra nra_drain 0 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* KLU gives the same currents to five digits as the default solver, in under half the time.
.options klu

.control
set num_threads=1
save vdd i(varray) i(vcolumn) i(vpl) i(vnd) i(vnra)
save i(vwbl0) i(vwblb0) i(vrbl0)
save i(vwbl1) i(vwblb1) i(vrbl1)
save i(vwbl2) i(vwblb2) i(vrbl2)
save i(vwbl3) i(vwblb3) i(vrbl3)
save i(vwbl4) i(vwblb4) i(vrbl4)
save i(vwbl5) i(vwblb5) i(vrbl5)
save i(vwbl6) i(vwblb6) i(vrbl6)
save i(vwbl7) i(vwblb7) i(vrbl7)
save i(vwbl8) i(vwblb8) i(vrbl8)
save i(vwbl9) i(vwblb9) i(vrbl9)
save i(vwbl10) i(vwblb10) i(vrbl10)
save i(vwbl11) i(vwblb11) i(vrbl11)
save i(vwbl12) i(vwblb12) i(vrbl12)
save i(vwbl13) i(vwblb13) i(vrbl13)
save i(vwbl14) i(vwblb14) i(vrbl14)
save i(vwbl15) i(vwblb15) i(vrbl15)
* Cells inside a tile go by the extraction's flat names (xr0c0_q), because the data tiles and
* the replica row's tiles are drawn, so a --schematic run of this bench has no such nodes.
save xarray.xtile_r0c0.xr0c0_q xarray.xtile_r0c0.xr1c1_q xarray.xtile_r0c0.xr2c2_q xarray.xtile_r0c0.xr3c3_q
save xarray.xtile_r1c1.xr0c0_q xarray.xtile_r1c1.xr1c1_q xarray.xtile_r1c1.xr2c2_q xarray.xtile_r1c1.xr3c3_q
save xarray.xtile_r2c2.xr0c0_q xarray.xtile_r2c2.xr1c1_q xarray.xtile_r2c2.xr2c2_q xarray.xtile_r2c2.xr3c3_q
save xarray.xtile_r3c3.xr0c0_q xarray.xtile_r3c3.xr1c1_q xarray.xtile_r3c3.xr2c2_q xarray.xtile_r3c3.xr3c3_q
save xarray.xreplica_c3.xr0c3_q
tran 100p 250n 0 2n

* sum the array supply and every bitline
let bitlines = 0
let bitlines = bitlines + i(vwbl0) + i(vwblb0) + i(vrbl0)
let bitlines = bitlines + i(vwbl1) + i(vwblb1) + i(vrbl1)
let bitlines = bitlines + i(vwbl2) + i(vwblb2) + i(vrbl2)
let bitlines = bitlines + i(vwbl3) + i(vwblb3) + i(vrbl3)
let bitlines = bitlines + i(vwbl4) + i(vwblb4) + i(vrbl4)
let bitlines = bitlines + i(vwbl5) + i(vwblb5) + i(vrbl5)
let bitlines = bitlines + i(vwbl6) + i(vwblb6) + i(vrbl6)
let bitlines = bitlines + i(vwbl7) + i(vwblb7) + i(vrbl7)
let bitlines = bitlines + i(vwbl8) + i(vwblb8) + i(vrbl8)
let bitlines = bitlines + i(vwbl9) + i(vwblb9) + i(vrbl9)
let bitlines = bitlines + i(vwbl10) + i(vwblb10) + i(vrbl10)
let bitlines = bitlines + i(vwbl11) + i(vwblb11) + i(vrbl11)
let bitlines = bitlines + i(vwbl12) + i(vwblb12) + i(vrbl12)
let bitlines = bitlines + i(vwbl13) + i(vwblb13) + i(vrbl13)
let bitlines = bitlines + i(vwbl14) + i(vwblb14) + i(vrbl14)
let bitlines = bitlines + i(vwbl15) + i(vwblb15) + i(vrbl15)
let total = i(varray) + bitlines
let column = -i(vcolumn)
meas tran array_avg avg total from=150n to=250n
meas tran column_avg avg column from=150n to=250n

* check that one cell of every row and column holds 0
let last = length(time) - 1
let q_sum = 0
let q_sum = q_sum + v(xarray.xtile_r0c0.xr0c0_q)[last]
let q_sum = q_sum + v(xarray.xtile_r0c0.xr1c1_q)[last]
let q_sum = q_sum + v(xarray.xtile_r0c0.xr2c2_q)[last]
let q_sum = q_sum + v(xarray.xtile_r0c0.xr3c3_q)[last]
let q_sum = q_sum + v(xarray.xtile_r1c1.xr0c0_q)[last]
let q_sum = q_sum + v(xarray.xtile_r1c1.xr1c1_q)[last]
let q_sum = q_sum + v(xarray.xtile_r1c1.xr2c2_q)[last]
let q_sum = q_sum + v(xarray.xtile_r1c1.xr3c3_q)[last]
let q_sum = q_sum + v(xarray.xtile_r2c2.xr0c0_q)[last]
let q_sum = q_sum + v(xarray.xtile_r2c2.xr1c1_q)[last]
let q_sum = q_sum + v(xarray.xtile_r2c2.xr2c2_q)[last]
let q_sum = q_sum + v(xarray.xtile_r2c2.xr3c3_q)[last]
let q_sum = q_sum + v(xarray.xtile_r3c3.xr0c0_q)[last]
let q_sum = q_sum + v(xarray.xtile_r3c3.xr1c1_q)[last]
let q_sum = q_sum + v(xarray.xtile_r3c3.xr2c2_q)[last]
let q_sum = q_sum + v(xarray.xtile_r3c3.xr3c3_q)[last]
let q_sum = q_sum + v(xarray.xreplica_c3.xr0c3_q)[last]
let vs = v(vdd)[0]
if q_sum < 0.1*vs
  let array_ua = array_avg*1e6
  let cell_na = array_avg*1e9/272
  let column_ua = column_avg*1e6
  echo "array_ua = $&array_ua"
  echo "cell_na = $&cell_na"
  echo "column_ua = $&column_ua"
else
  echo "leak: the write of 0 failed, the sampled Q nodes add up to $&q_sum V"
end

* off current of each cell device
meas tran pl_avg avg i(vpl) from=150n to=250n
meas tran nd_avg avg i(vnd) from=150n to=250n
meas tran nra_avg avg i(vnra) from=150n to=250n
let pl_na = pl_avg*1e9
let nd_na = -nd_avg*1e9
let nra_na = -nra_avg*1e9
echo "ioff_pl_na = $&pl_na"
echo "ioff_nd_na = $&nd_na"
echo "ioff_nra_na = $&nra_na"
shell python3 $ROOT/measure/cpu.py
.endc
.end
