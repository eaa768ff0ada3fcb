* margin_fixed: read bitline margin of word 15 at a forced sense-delay code
* Typed out by scripts/gen_margin.py: edit the script, not this file.

* Most cells stand still in every read, so a device whose terminal voltages have not
* moved since the last iteration keeps its evaluation (bypass).
.options klu bypass=1

* supply
vsup vsup 0 {vdd}
rsup vsup vdd 0.5
vforce force 0 pwl(0 {0.35*vdd} 400n {0.75*vdd})

* inputs, 200 ps edges
va0 a0_in 0 pwl(
+ 0n 0 25.3n 0 25.5n {vdd})
va1 a1_in 0 pwl(
+ 0n 0 25.3n 0 25.5n {vdd})
va2 a2_in 0 pwl(
+ 0n 0 25.3n 0 25.5n {vdd})
va3 a3_in 0 pwl(
+ 0n 0 25.3n 0 25.5n {vdd})
vselr selr_in 0 pwl(
+ 0n 0)
vrden rden_in 0 pwl(
+ 0n 0 7n 0 7.2n {vdd} 15n {vdd} 15.2n 0 27n 0
+ 27.2n {vdd} 35n {vdd} 35.2n 0)
vwren wren_in 0 pwl(
+ 0n 0)
vpchn pchn_in 0 pwl(
+ 0n 0 5n 0 5.2n {vdd} 15.4n {vdd} 15.6n 0 25n 0
+ 25.2n {vdd} 35.4n {vdd} 35.6n 0)
vclk clk_in 0 pwl(
+ 0n 0 5n 0 5.2n {vdd} 15n {vdd} 15.2n 0 25n 0
+ 25.2n {vdd} 35n {vdd} 35.2n 0)
vwda wda_in 0 pwl(
+ 0n 0)
vwdb wdb_in 0 pwl(
+ 0n 0)

* forced code, bit by bit from {code}
vc0 c0_in 0 {vdd*(floor(code/1) - 2*floor(code/2))}
vc1 c1_in 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vc2 c2_in 0 {vdd*(floor(code/4) - 2*floor(code/8))}
vc3 c3_in 0 {vdd*(floor(code/8) - 2*floor(code/16))}
vcode coded 0 {code}
rcode coded 0 1meg

* buffer every input
xba0 a0_in 0 0 vdd vdd A0 sky130_fd_sc_hd__buf_2
xba1 a1_in 0 0 vdd vdd A1 sky130_fd_sc_hd__buf_2
xba2 a2_in 0 0 vdd vdd A2 sky130_fd_sc_hd__buf_2
xba3 a3_in 0 0 vdd vdd A3 sky130_fd_sc_hd__buf_2
xbselr selr_in 0 0 vdd vdd SELR sky130_fd_sc_hd__buf_2
xbrden rden_in 0 0 vdd vdd RDEN sky130_fd_sc_hd__buf_2
xbwren wren_in 0 0 vdd vdd WREN sky130_fd_sc_hd__buf_2
xbpchn pchn_in 0 0 vdd vdd PCHN sky130_fd_sc_hd__buf_2
xbclk clk_in 0 0 vdd vdd CLK sky130_fd_sc_hd__buf_2
xbwda wda_in 0 0 vdd vdd WDA sky130_fd_sc_hd__buf_2
xbwdb wdb_in 0 0 vdd vdd WDB sky130_fd_sc_hd__buf_2
xbc0 c0_in 0 0 vdd vdd C0 sky130_fd_sc_hd__buf_2
xbc1 c1_in 0 0 vdd vdd C1 sky130_fd_sc_hd__buf_2
xbc2 c2_in 0 0 vdd vdd C2 sky130_fd_sc_hd__buf_2
xbc3 c3_in 0 0 vdd vdd C3 sky130_fd_sc_hd__buf_2

* row decoder, delay line
xdec A0 A1 A2 A3 SELR RDEN WREN RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 RWL16 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 WWL16 vdd 0 t8_rowdec
xsd RDEN C0 C1 C2 C3 SAE vdd 0 t8_sdelay
csae SAE 0 50f

* wordline loads of the other 12 columns (estimate)
crwl0 RWL0 0 27f
cwwl0 WWL0 0 33f
crwl1 RWL1 0 27f
cwwl1 WWL1 0 33f
crwl2 RWL2 0 27f
cwwl2 WWL2 0 33f
crwl3 RWL3 0 27f
cwwl3 WWL3 0 33f
crwl4 RWL4 0 27f
cwwl4 WWL4 0 33f
crwl5 RWL5 0 27f
cwwl5 WWL5 0 33f
crwl6 RWL6 0 27f
cwwl6 WWL6 0 33f
crwl7 RWL7 0 27f
cwwl7 WWL7 0 33f
crwl8 RWL8 0 27f
cwwl8 WWL8 0 33f
crwl9 RWL9 0 27f
cwwl9 WWL9 0 33f
crwl10 RWL10 0 27f
cwwl10 WWL10 0 33f
crwl11 RWL11 0 27f
cwwl11 WWL11 0 33f
crwl12 RWL12 0 27f
cwwl12 WWL12 0 33f
crwl13 RWL13 0 27f
cwwl13 WWL13 0 33f
crwl14 RWL14 0 27f
cwwl14 WWL14 0 33f
crwl15 RWL15 0 27f
cwwl15 WWL15 0 33f
crwl16 RWL16 0 27f
cwwl16 WWL16 0 33f

* words 0 to 15, four extracted tiles
* Bit columns 1 (A) and 2 (B) are read, the other two stand precharged.
xtile_r0 WWL0 WWL1 WWL2 WWL3 RWL0 RWL1 RWL2 RWL3 vdd WBLa WBLb vdd vdd WBLBa WBLBb vdd vdd RBLa RBLb vdd vdd 0 t8_tile
xtile_r1 WWL4 WWL5 WWL6 WWL7 RWL4 RWL5 RWL6 RWL7 vdd WBLa WBLb vdd vdd WBLBa WBLBb vdd vdd rbla_1 rblb_1 vdd vdd 0 t8_tile
xtile_r2 WWL8 WWL9 WWL10 WWL11 RWL8 RWL9 RWL10 RWL11 vdd WBLa WBLb vdd vdd WBLBa WBLBb vdd vdd rbla_2 rblb_2 vdd vdd 0 t8_tile
xtile_r3 WWL12 WWL13 WWL14 WWL15 RWL12 RWL13 RWL14 RWL15 vdd WBLa WBLb vdd vdd WBLBa WBLBb vdd vdd rbla_3 rblb_3 vdd vdd 0 t8_tile

* read bitline resistance between tiles (estimate)
rrbla_1 RBLa rbla_1 9.6
rrbla_2 rbla_1 rbla_2 9.6
rrbla_3 rbla_2 rbla_3 9.6
rrblb_1 RBLb rblb_1 9.6
rrblb_2 rblb_1 rblb_2 9.6
rrblb_3 rblb_2 rblb_3 9.6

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
rrbla_4 rbla_3 rbla_4 2.4
rrblb_4 rblb_3 rblb_4 2.4
xreplica WWL16 RWL16 vdd WBLa WBLb vdd vdd WBLBa WBLBb vdd vdd rbla_4 rblb_4 vdd vdd 0 t8_rtile
.ic v(xreplica.xr0c0_q)=0 v(xreplica.xr0c0_qb)={vdd} v(xreplica.xr0c1_q)=0 v(xreplica.xr0c1_qb)={vdd}
.ic v(xreplica.xr0c2_q)={vdd} v(xreplica.xr0c2_qb)=0 v(xreplica.xr0c3_q)=0 v(xreplica.xr0c3_qb)={vdd}

* column a periphery
xrda RBLa PCHN SAE PCHN Qa vdd 0 t8_colrd
xwra WBLa WBLBa WDA WREN PCHN vdd 0 t8_colwr
xffa CLK Qa 0 0 vdd vdd qfa sky130_fd_sc_hd__dfxtp_1
xqba Qa 0 0 vdd vdd qba sky130_fd_sc_hd__buf_2
cqa Qa 0 10f
* sense trip point: forced only in the last transient
rforcea force RBLa 1e12

* column b periphery
xrdb RBLb PCHN SAE PCHN Qb vdd 0 t8_colrd
xwrb WBLb WBLBb WDB WREN PCHN vdd 0 t8_colwr
xffb CLK Qb 0 0 vdd vdd qfb sky130_fd_sc_hd__dfxtp_1
xqbb Qb 0 0 vdd vdd qbb sky130_fd_sc_hd__buf_2
cqb Qb 0 10f
* sense trip point: forced only in the last transient
rforceb force RBLb 1e12

.control
set num_threads=1
save RBLa RBLb SAE RDEN Qa Qb vdd coded xrda.SN xrdb.SN force

* read word 0, then word 15, with the forced code
tran 20p 44n 0 1n
let vs = v(vdd)[0]
wrdata margin_fixed_run.txt v(Qa) v(Qb) v(SAE) v(RDEN) v(RBLa) v(RBLb)
let forced = vector(1)
let forced[0] = v(coded)[0]
let supply = vector(1)
let supply[0] = vs
wrdata margin_fixed_code.txt forced supply

* find each column's sense trip point
* A slow ramp forced on both bitlines, with every input held, stands in for a dc
* sweep, which needs gmin stepping at every point with this many latches. The ramp
* takes 400 ns, because the output lags a fast ramp and moves the crossing up.
delete all
alter @va0[pwl] = [ 0 0 1 0 ]
alter @va1[pwl] = [ 0 0 1 0 ]
alter @va2[pwl] = [ 0 0 1 0 ]
alter @va3[pwl] = [ 0 0 1 0 ]
alter @vselr[pwl] = [ 0 0 1 0 ]
alter @vrden[pwl] = [ 0 0 1 0 ]
alter @vwren[pwl] = [ 0 0 1 0 ]
alter @vpchn[pwl] = [ 0 $&vs 1 $&vs ]
alter @vclk[pwl] = [ 0 0 1 0 ]
alter @vwda[pwl] = [ 0 0 1 0 ]
alter @vwdb[pwl] = [ 0 0 1 0 ]
alter rforcea = 1
alter rforceb = 1
tran 1n 400n 0 5n
wrdata margin_fixed_trip.txt v(force) v(xrda.SN) v(xrdb.SN)
.endc
.end
