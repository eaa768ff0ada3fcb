* model_bitline: read bitline to the sense trip point, farthest data row and replica row, and SAE to Q
* Typed out by scripts/gen_model.py: edit the script, not this file.

.options klu bypass=1

* supply
vsup vsup 0 {vdd}
rsup vsup vdd 0.5

* inputs, 200 ps edges
va0 a0_in 0 pwl(
+ 0n 0 24n 0 24.2n {vdd} 44n {vdd} 44.2n 0 64n 0
+ 64.2n {vdd})
va1 a1_in 0 pwl(
+ 0n {vdd} 44n {vdd} 44.2n 0 64n 0 64.2n {vdd})
va2 a2_in 0 pwl(
+ 0n {vdd} 44n {vdd} 44.2n 0 64n 0 64.2n {vdd})
va3 a3_in 0 pwl(
+ 0n {vdd} 44n {vdd} 44.2n 0 64n 0 64.2n {vdd})
vselr selr_in 0 pwl(
+ 0n 0 44n 0 44.2n {vdd} 64n {vdd} 64.2n 0)
vrden rden_in 0 pwl(
+ 0n 0 7n 0 7.2n {vdd} 15n {vdd} 15.2n 0 27n 0
+ 27.2n {vdd} 35n {vdd} 35.2n 0 47n 0 47.2n {vdd} 55n {vdd}
+ 55.2n 0)
vwren wren_in 0 pwl(
+ 0n 0 67n 0 67.2n {vdd} 75n {vdd} 75.2n 0)
vpchn pchn_in 0 pwl(
+ 0n 0 5n 0 5.2n {vdd} 15.4n {vdd} 15.6n 0 25n 0
+ 25.2n {vdd} 35.4n {vdd} 35.6n 0 45n 0 45.2n {vdd} 55.4n {vdd}
+ 55.6n 0)
vpchwn pchwn_in 0 pwl(
+ 0n 0 65n 0 65.2n {vdd} 75.4n {vdd} 75.6n 0)
vsen sen_in 0 pwl(
+ 0n 0 7n 0 7.2n {vdd} 20n {vdd} 20.2n 0 27n 0
+ 27.2n {vdd} 40n {vdd} 40.2n 0 47n 0 47.2n {vdd} 60n {vdd}
+ 60.2n 0)
vsae sae_in 0 pwl(
+ 0n 0 13n 0 13.2n {vdd} 14.5n {vdd} 14.7n 0 33n 0
+ 33.2n {vdd} 34.5n {vdd} 34.7n 0 53n 0 53.2n {vdd} 54.5n {vdd}
+ 54.7n 0)
vclk clk_in 0 pwl(
+ 0n 0 5n 0 5.2n {vdd} 15n {vdd} 15.2n 0 25n 0
+ 25.2n {vdd} 35n {vdd} 35.2n 0 45n 0 45.2n {vdd} 55n {vdd}
+ 55.2n 0 65n 0 65.2n {vdd} 75n {vdd} 75.2n 0)
vwdb wdb_in 0 pwl(
+ 0n 0 64n 0 64.2n {vdd})

* buffer every input
xba0 a0_in 0 0 vdd vdd A0 sky130_fd_sc_hd__buf_2
xba1 a1_in 0 0 vdd vdd A1 sky130_fd_sc_hd__buf_2
xba2 a2_in 0 0 vdd vdd A2 sky130_fd_sc_hd__buf_2
xba3 a3_in 0 0 vdd vdd A3 sky130_fd_sc_hd__buf_2
xbselr selr_in 0 0 vdd vdd SELR sky130_fd_sc_hd__buf_2
xbrden rden_in 0 0 vdd vdd RDEN sky130_fd_sc_hd__buf_2
xbwren wren_in 0 0 vdd vdd WREN sky130_fd_sc_hd__buf_2
xbpchn pchn_in 0 0 vdd vdd PCHN sky130_fd_sc_hd__buf_4
xbpchwn pchwn_in 0 0 vdd vdd PCHWN sky130_fd_sc_hd__buf_4
xbsen sen_in 0 0 vdd vdd SEN sky130_fd_sc_hd__buf_4
xbsae sae_in 0 0 vdd vdd SAE sky130_fd_sc_hd__buf_8
xbclk clk_in 0 0 vdd vdd CLK sky130_fd_sc_hd__buf_2
xbwdb wdb_in 0 0 vdd vdd WDB sky130_fd_sc_hd__buf_2
xbdlow 0 0 0 vdd vdd DLOW sky130_fd_sc_hd__buf_2

* row decoder
xdec A0 A1 A2 A3 SELR RDEN WREN RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 RWL16 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 WWL16 vdd 0 t8_rowdec
csae SAE 0 44f
* wordline loads of the other 12 columns (estimate)
crwl0 RWL0 0 36.9f
cwwl0 WWL0 0 45.1f
crwl1 RWL1 0 36.9f
cwwl1 WWL1 0 45.1f
crwl2 RWL2 0 36.9f
cwwl2 WWL2 0 45.1f
crwl3 RWL3 0 36.9f
cwwl3 WWL3 0 45.1f
crwl4 RWL4 0 36.9f
cwwl4 WWL4 0 45.1f
crwl5 RWL5 0 36.9f
cwwl5 WWL5 0 45.1f
crwl6 RWL6 0 36.9f
cwwl6 WWL6 0 45.1f
crwl7 RWL7 0 36.9f
cwwl7 WWL7 0 45.1f
crwl8 RWL8 0 36.9f
cwwl8 WWL8 0 45.1f
crwl9 RWL9 0 36.9f
cwwl9 WWL9 0 45.1f
crwl10 RWL10 0 36.9f
cwwl10 WWL10 0 45.1f
crwl11 RWL11 0 36.9f
cwwl11 WWL11 0 45.1f
crwl12 RWL12 0 36.9f
cwwl12 WWL12 0 45.1f
crwl13 RWL13 0 36.9f
cwwl13 WWL13 0 45.1f
crwl14 RWL14 0 36.9f
cwwl14 WWL14 0 45.1f
crwl15 RWL15 0 36.9f
cwwl15 WWL15 0 45.1f
crwl16 RWL16 0 36.9f
cwwl16 WWL16 0 45.1f

* words 0 to 15, four extracted tiles
* Bit columns 1 (A) and 2 (B) are read, the other two stand precharged.
xtile_r0 WWL0 WWL1 WWL2 WWL3 RWL0 RWL1 RWL2 RWL3 vdd WBLa WBLb vdd vdd WBLBa WBLBb vdd vdd RBLa RBLb vdd vdd 0 t8_tile
xtile_r1 WWL4 WWL5 WWL6 WWL7 RWL4 RWL5 RWL6 RWL7 vdd WBLa WBLb vdd vdd WBLBa WBLBb vdd vdd rbla_1 rblb_1 vdd vdd 0 t8_tile
xtile_r2 WWL8 WWL9 WWL10 WWL11 RWL8 RWL9 RWL10 RWL11 vdd WBLa WBLb vdd vdd WBLBa WBLBb vdd vdd rbla_2 rblb_2 vdd vdd 0 t8_tile
xtile_r3 WWL12 WWL13 WWL14 WWL15 RWL12 RWL13 RWL14 RWL15 vdd WBLa WBLb vdd vdd WBLBa WBLBb vdd vdd rbla_3 rblb_3 vdd vdd 0 t8_tile

* read bitline resistance between tiles, as in the array
rrbla_1 RBLa rbla_1 3.8
rrbla_2 rbla_1 rbla_2 3.8
rrbla_3 rbla_2 rbla_3 3.8
rrblb_1 RBLb rblb_1 3.8
rrblb_2 rblb_1 rblb_2 3.8
rrblb_3 rblb_2 rblb_3 3.8

* stored data, words 0 to 15
.ic v(xtile_r0.xr0c0_q)=0 v(xtile_r0.xr0c0_qb)={vdd} v(xtile_r0.xr0c1_q)=0 v(xtile_r0.xr0c1_qb)={vdd}
.ic v(xtile_r0.xr0c2_q)={vdd} v(xtile_r0.xr0c2_qb)=0 v(xtile_r0.xr0c3_q)=0 v(xtile_r0.xr0c3_qb)={vdd}
.ic v(xtile_r0.xr1c0_q)=0 v(xtile_r0.xr1c0_qb)={vdd} v(xtile_r0.xr1c1_q)=0 v(xtile_r0.xr1c1_qb)={vdd}
.ic v(xtile_r0.xr1c2_q)={vdd} v(xtile_r0.xr1c2_qb)=0 v(xtile_r0.xr1c3_q)=0 v(xtile_r0.xr1c3_qb)={vdd}
.ic v(xtile_r0.xr2c0_q)=0 v(xtile_r0.xr2c0_qb)={vdd} v(xtile_r0.xr2c1_q)=0 v(xtile_r0.xr2c1_qb)={vdd}
.ic v(xtile_r0.xr2c2_q)={vdd} v(xtile_r0.xr2c2_qb)=0 v(xtile_r0.xr2c3_q)=0 v(xtile_r0.xr2c3_qb)={vdd}
.ic v(xtile_r0.xr3c0_q)=0 v(xtile_r0.xr3c0_qb)={vdd} v(xtile_r0.xr3c1_q)=0 v(xtile_r0.xr3c1_qb)={vdd}
.ic v(xtile_r0.xr3c2_q)={vdd} v(xtile_r0.xr3c2_qb)=0 v(xtile_r0.xr3c3_q)=0 v(xtile_r0.xr3c3_qb)={vdd}
.ic v(xtile_r1.xr0c0_q)=0 v(xtile_r1.xr0c0_qb)={vdd} v(xtile_r1.xr0c1_q)=0 v(xtile_r1.xr0c1_qb)={vdd}
.ic v(xtile_r1.xr0c2_q)={vdd} v(xtile_r1.xr0c2_qb)=0 v(xtile_r1.xr0c3_q)=0 v(xtile_r1.xr0c3_qb)={vdd}
.ic v(xtile_r1.xr1c0_q)=0 v(xtile_r1.xr1c0_qb)={vdd} v(xtile_r1.xr1c1_q)=0 v(xtile_r1.xr1c1_qb)={vdd}
.ic v(xtile_r1.xr1c2_q)={vdd} v(xtile_r1.xr1c2_qb)=0 v(xtile_r1.xr1c3_q)=0 v(xtile_r1.xr1c3_qb)={vdd}
.ic v(xtile_r1.xr2c0_q)=0 v(xtile_r1.xr2c0_qb)={vdd} v(xtile_r1.xr2c1_q)=0 v(xtile_r1.xr2c1_qb)={vdd}
.ic v(xtile_r1.xr2c2_q)={vdd} v(xtile_r1.xr2c2_qb)=0 v(xtile_r1.xr2c3_q)=0 v(xtile_r1.xr2c3_qb)={vdd}
.ic v(xtile_r1.xr3c0_q)=0 v(xtile_r1.xr3c0_qb)={vdd} v(xtile_r1.xr3c1_q)=0 v(xtile_r1.xr3c1_qb)={vdd}
.ic v(xtile_r1.xr3c2_q)={vdd} v(xtile_r1.xr3c2_qb)=0 v(xtile_r1.xr3c3_q)=0 v(xtile_r1.xr3c3_qb)={vdd}
.ic v(xtile_r2.xr0c0_q)=0 v(xtile_r2.xr0c0_qb)={vdd} v(xtile_r2.xr0c1_q)=0 v(xtile_r2.xr0c1_qb)={vdd}
.ic v(xtile_r2.xr0c2_q)={vdd} v(xtile_r2.xr0c2_qb)=0 v(xtile_r2.xr0c3_q)=0 v(xtile_r2.xr0c3_qb)={vdd}
.ic v(xtile_r2.xr1c0_q)=0 v(xtile_r2.xr1c0_qb)={vdd} v(xtile_r2.xr1c1_q)=0 v(xtile_r2.xr1c1_qb)={vdd}
.ic v(xtile_r2.xr1c2_q)={vdd} v(xtile_r2.xr1c2_qb)=0 v(xtile_r2.xr1c3_q)=0 v(xtile_r2.xr1c3_qb)={vdd}
.ic v(xtile_r2.xr2c0_q)=0 v(xtile_r2.xr2c0_qb)={vdd} v(xtile_r2.xr2c1_q)=0 v(xtile_r2.xr2c1_qb)={vdd}
.ic v(xtile_r2.xr2c2_q)={vdd} v(xtile_r2.xr2c2_qb)=0 v(xtile_r2.xr2c3_q)=0 v(xtile_r2.xr2c3_qb)={vdd}
.ic v(xtile_r2.xr3c0_q)=0 v(xtile_r2.xr3c0_qb)={vdd} v(xtile_r2.xr3c1_q)=0 v(xtile_r2.xr3c1_qb)={vdd}
.ic v(xtile_r2.xr3c2_q)={vdd} v(xtile_r2.xr3c2_qb)=0 v(xtile_r2.xr3c3_q)=0 v(xtile_r2.xr3c3_qb)={vdd}
.ic v(xtile_r3.xr0c0_q)=0 v(xtile_r3.xr0c0_qb)={vdd} v(xtile_r3.xr0c1_q)=0 v(xtile_r3.xr0c1_qb)={vdd}
.ic v(xtile_r3.xr0c2_q)={vdd} v(xtile_r3.xr0c2_qb)=0 v(xtile_r3.xr0c3_q)=0 v(xtile_r3.xr0c3_qb)={vdd}
.ic v(xtile_r3.xr1c0_q)=0 v(xtile_r3.xr1c0_qb)={vdd} v(xtile_r3.xr1c1_q)=0 v(xtile_r3.xr1c1_qb)={vdd}
.ic v(xtile_r3.xr1c2_q)={vdd} v(xtile_r3.xr1c2_qb)=0 v(xtile_r3.xr1c3_q)=0 v(xtile_r3.xr1c3_qb)={vdd}
.ic v(xtile_r3.xr2c0_q)=0 v(xtile_r3.xr2c0_qb)={vdd} v(xtile_r3.xr2c1_q)=0 v(xtile_r3.xr2c1_qb)={vdd}
.ic v(xtile_r3.xr2c2_q)={vdd} v(xtile_r3.xr2c2_qb)=0 v(xtile_r3.xr2c3_q)=0 v(xtile_r3.xr2c3_qb)={vdd}
.ic v(xtile_r3.xr3c0_q)=0 v(xtile_r3.xr3c0_qb)={vdd} v(xtile_r3.xr3c1_q)={vdd} v(xtile_r3.xr3c1_qb)=0
.ic v(xtile_r3.xr3c2_q)=0 v(xtile_r3.xr3c2_qb)={vdd} v(xtile_r3.xr3c3_q)=0 v(xtile_r3.xr3c3_qb)={vdd}

* replica row 16, one extracted replica tile
rrbla_4 rbla_3 rbla_4 2.64
rrblb_4 rblb_3 rblb_4 2.64
xreplica WWL16 RWL16 vdd WBLa WBLb vdd vdd WBLBa WBLBb vdd vdd rbla_4 rblb_4 vdd vdd 0 t8_rtile
.ic v(xreplica.xr0c0_q)=0 v(xreplica.xr0c0_qb)={vdd} v(xreplica.xr0c1_q)={vdd} v(xreplica.xr0c1_qb)=0
.ic v(xreplica.xr0c2_q)=0 v(xreplica.xr0c2_qb)={vdd} v(xreplica.xr0c3_q)={vdd} v(xreplica.xr0c3_qb)=0

* column a periphery, Q into a kit flip-flop and 10 fF
xrda RBLa PCHN SAE SEN Qa vdd 0 t8_colrd
xwra WBLa WBLBa DLOW WREN PCHWN vdd 0 t8_colwr
xffa CLK Qa 0 0 vdd vdd qfa sky130_fd_sc_hd__dfxtp_1
xqba Qa 0 0 vdd vdd qba sky130_fd_sc_hd__buf_2
cqa Qa 0 10f

* column b periphery, Q into a kit flip-flop and 10 fF
xrdb RBLb PCHN SAE SEN Qb vdd 0 t8_colrd
xwrb WBLb WBLBb WDB WREN PCHWN vdd 0 t8_colwr
xffb CLK Qb 0 0 vdd vdd qfb sky130_fd_sc_hd__dfxtp_1
xqbb Qb 0 0 vdd vdd qbb sky130_fd_sc_hd__buf_2
cqb Qb 0 10f

.control
set num_threads=1
save RWL15 RWL16 WWL15 SAE xrdb.SN xrdb.MA Qa Qb vdd xtile_r3.xr3c2_q
tran 20p 76n 0 1n
let half = 0.5*v(vdd)[0]
let rwl_trip = -1
meas tran rwl_trip trig v(RWL15) val=$&half rise=1 td=25n targ v(xrdb.SN) val=$&half rise=1 td=25n
let rwl_trip16 = -1
meas tran rwl_trip16 trig v(RWL16) val=$&half rise=1 td=45n targ v(xrdb.SN) val=$&half rise=1 td=45n
let setup = -1
meas tran setup trig v(xrdb.SN) val=$&half rise=1 td=25n targ v(xrdb.MA) val=$&half fall=1 td=25n
let sae_qa = -1
meas tran sae_qa trig v(SAE) val=$&half rise=1 td=25n targ v(Qa) val=$&half rise=1 td=25n
let sae_qb = -1
meas tran sae_qb trig v(SAE) val=$&half rise=1 td=25n targ v(Qb) val=$&half fall=1 td=25n
let flip = -1
meas tran flip trig v(WWL15) val=$&half rise=1 td=65n targ v(xtile_r3.xr3c2_q) val=$&half rise=1 td=65n
let data_bitline_ns = rwl_trip*1e9
let replica_bitline_ns = rwl_trip16*1e9
let sae_to_q_rise_ns = sae_qa*1e9
let sae_to_q_fall_ns = sae_qb*1e9
let cell_write_ns = flip*1e9
let latch_setup_ns = setup*1e9
print data_bitline_ns replica_bitline_ns sae_to_q_rise_ns sae_to_q_fall_ns cell_write_ns latch_setup_ns
.endc

.end
