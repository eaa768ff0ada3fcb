* margin: read bitline margin at the calibrated sense delay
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
+ 0n 0)
va1 a1_in 0 pwl(
+ 0n 0)
va2 a2_in 0 pwl(
+ 0n 0)
va3 a3_in 0 pwl(
+ 0n 0)
vselr selr_in 0 pwl(
+ 0n {vdd})
vrden rden_in 0 pwl(
+ 0n 0 7n 0 7.2n {vdd} 15n {vdd} 15.2n 0 27n 0
+ 27.2n {vdd} 35n {vdd} 35.2n 0 47n 0 47.2n {vdd} 55n {vdd}
+ 55.2n 0 67n 0 67.2n {vdd} 75n {vdd} 75.2n 0 87n 0
+ 87.2n {vdd} 95n {vdd} 95.2n 0 107n 0 107.2n {vdd} 115n {vdd}
+ 115.2n 0 127n 0 127.2n {vdd} 135n {vdd} 135.2n 0 147n 0
+ 147.2n {vdd} 155n {vdd} 155.2n 0 167n 0 167.2n {vdd} 175n {vdd}
+ 175.2n 0 187n 0 187.2n {vdd} 195n {vdd} 195.2n 0 207n 0
+ 207.2n {vdd} 215n {vdd} 215.2n 0 227n 0 227.2n {vdd} 235n {vdd}
+ 235.2n 0 247n 0 247.2n {vdd} 255n {vdd} 255.2n 0 267n 0
+ 267.2n {vdd} 275n {vdd} 275.2n 0 287n 0 287.2n {vdd} 295n {vdd}
+ 295.2n 0 307n 0 307.2n {vdd} 315n {vdd} 315.2n 0 327n 0
+ 327.2n {vdd} 335n {vdd} 335.2n 0 347n 0 347.2n {vdd} 355n {vdd}
+ 355.2n 0 367n 0 367.2n {vdd} 375n {vdd} 375.2n 0 387n 0
+ 387.2n {vdd} 395n {vdd} 395.2n 0 407n 0 407.2n {vdd} 415n {vdd}
+ 415.2n 0 427n 0 427.2n {vdd} 435n {vdd} 435.2n 0 447n 0
+ 447.2n {vdd} 455n {vdd} 455.2n 0 467n 0 467.2n {vdd} 475n {vdd}
+ 475.2n 0 487n 0 487.2n {vdd} 495n {vdd} 495.2n 0 507n 0
+ 507.2n {vdd} 515n {vdd} 515.2n 0 527n 0 527.2n {vdd} 535n {vdd}
+ 535.2n 0 547n 0 547.2n {vdd} 555n {vdd} 555.2n 0 567n 0
+ 567.2n {vdd} 575n {vdd} 575.2n 0 587n 0 587.2n {vdd} 595n {vdd}
+ 595.2n 0 607n 0 607.2n {vdd} 615n {vdd} 615.2n 0 627n 0
+ 627.2n {vdd} 635n {vdd} 635.2n 0 647n 0 647.2n {vdd} 655n {vdd}
+ 655.2n 0 667n 0 667.2n {vdd} 675n {vdd} 675.2n 0)
vwren wren_in 0 pwl(
+ 0n 0)
vpchn pchn_in 0 pwl(
+ 0n 0 5n 0 5.2n {vdd} 15.4n {vdd} 15.6n 0 25n 0
+ 25.2n {vdd} 35.4n {vdd} 35.6n 0 45n 0 45.2n {vdd} 55.4n {vdd}
+ 55.6n 0 65n 0 65.2n {vdd} 75.4n {vdd} 75.6n 0 85n 0
+ 85.2n {vdd} 95.4n {vdd} 95.6n 0 105n 0 105.2n {vdd} 115.4n {vdd}
+ 115.6n 0 125n 0 125.2n {vdd} 135.4n {vdd} 135.6n 0 145n 0
+ 145.2n {vdd} 155.4n {vdd} 155.6n 0 165n 0 165.2n {vdd} 175.4n {vdd}
+ 175.6n 0 185n 0 185.2n {vdd} 195.4n {vdd} 195.6n 0 205n 0
+ 205.2n {vdd} 215.4n {vdd} 215.6n 0 225n 0 225.2n {vdd} 235.4n {vdd}
+ 235.6n 0 245n 0 245.2n {vdd} 255.4n {vdd} 255.6n 0 265n 0
+ 265.2n {vdd} 275.4n {vdd} 275.6n 0 285n 0 285.2n {vdd} 295.4n {vdd}
+ 295.6n 0 305n 0 305.2n {vdd} 315.4n {vdd} 315.6n 0 325n 0
+ 325.2n {vdd} 335.4n {vdd} 335.6n 0 345n 0 345.2n {vdd} 355.4n {vdd}
+ 355.6n 0 365n 0 365.2n {vdd} 375.4n {vdd} 375.6n 0 385n 0
+ 385.2n {vdd} 395.4n {vdd} 395.6n 0 405n 0 405.2n {vdd} 415.4n {vdd}
+ 415.6n 0 425n 0 425.2n {vdd} 435.4n {vdd} 435.6n 0 445n 0
+ 445.2n {vdd} 455.4n {vdd} 455.6n 0 465n 0 465.2n {vdd} 475.4n {vdd}
+ 475.6n 0 485n 0 485.2n {vdd} 495.4n {vdd} 495.6n 0 505n 0
+ 505.2n {vdd} 515.4n {vdd} 515.6n 0 525n 0 525.2n {vdd} 535.4n {vdd}
+ 535.6n 0 545n 0 545.2n {vdd} 555.4n {vdd} 555.6n 0 565n 0
+ 565.2n {vdd} 575.4n {vdd} 575.6n 0 585n 0 585.2n {vdd} 595.4n {vdd}
+ 595.6n 0 605n 0 605.2n {vdd} 615.4n {vdd} 615.6n 0 625n 0
+ 625.2n {vdd} 635.4n {vdd} 635.6n 0 645n 0 645.2n {vdd} 655.4n {vdd}
+ 655.6n 0 665n 0 665.2n {vdd} 675.4n {vdd} 675.6n 0)
vclk clk_in 0 pwl(
+ 0n 0 5n 0 5.2n {vdd} 15n {vdd} 15.2n 0 25n 0
+ 25.2n {vdd} 35n {vdd} 35.2n 0 45n 0 45.2n {vdd} 55n {vdd}
+ 55.2n 0 65n 0 65.2n {vdd} 75n {vdd} 75.2n 0 85n 0
+ 85.2n {vdd} 95n {vdd} 95.2n 0 105n 0 105.2n {vdd} 115n {vdd}
+ 115.2n 0 125n 0 125.2n {vdd} 135n {vdd} 135.2n 0 145n 0
+ 145.2n {vdd} 155n {vdd} 155.2n 0 165n 0 165.2n {vdd} 175n {vdd}
+ 175.2n 0 185n 0 185.2n {vdd} 195n {vdd} 195.2n 0 205n 0
+ 205.2n {vdd} 215n {vdd} 215.2n 0 225n 0 225.2n {vdd} 235n {vdd}
+ 235.2n 0 245n 0 245.2n {vdd} 255n {vdd} 255.2n 0 265n 0
+ 265.2n {vdd} 275n {vdd} 275.2n 0 285n 0 285.2n {vdd} 295n {vdd}
+ 295.2n 0 305n 0 305.2n {vdd} 315n {vdd} 315.2n 0 325n 0
+ 325.2n {vdd} 335n {vdd} 335.2n 0 345n 0 345.2n {vdd} 355n {vdd}
+ 355.2n 0 365n 0 365.2n {vdd} 375n {vdd} 375.2n 0 385n 0
+ 385.2n {vdd} 395n {vdd} 395.2n 0 405n 0 405.2n {vdd} 415n {vdd}
+ 415.2n 0 425n 0 425.2n {vdd} 435n {vdd} 435.2n 0 445n 0
+ 445.2n {vdd} 455n {vdd} 455.2n 0 465n 0 465.2n {vdd} 475n {vdd}
+ 475.2n 0 485n 0 485.2n {vdd} 495n {vdd} 495.2n 0 505n 0
+ 505.2n {vdd} 515n {vdd} 515.2n 0 525n 0 525.2n {vdd} 535n {vdd}
+ 535.2n 0 545n 0 545.2n {vdd} 555n {vdd} 555.2n 0 565n 0
+ 565.2n {vdd} 575n {vdd} 575.2n 0 585n 0 585.2n {vdd} 595n {vdd}
+ 595.2n 0 605n 0 605.2n {vdd} 615n {vdd} 615.2n 0 625n 0
+ 625.2n {vdd} 635n {vdd} 635.2n 0 645n 0 645.2n {vdd} 655n {vdd}
+ 655.2n 0 665n 0 665.2n {vdd} 675n {vdd} 675.2n 0)
vwda wda_in 0 pwl(
+ 0n 0)
vwdb wdb_in 0 pwl(
+ 0n 0)
vc0 c0_in 0 pwl(
+ 0n 0 45.3n 0 45.5n {vdd} 85.3n {vdd} 85.5n 0 125.3n 0
+ 125.5n {vdd} 165.3n {vdd} 165.5n 0 205.3n 0 205.5n {vdd} 245.3n {vdd}
+ 245.5n 0 285.3n 0 285.5n {vdd} 325.3n {vdd} 325.5n 0 365.3n 0
+ 365.5n {vdd} 405.3n {vdd} 405.5n 0 445.3n 0 445.5n {vdd} 485.3n {vdd}
+ 485.5n 0 525.3n 0 525.5n {vdd} 565.3n {vdd} 565.5n 0 605.3n 0
+ 605.5n {vdd})
vc1 c1_in 0 pwl(
+ 0n 0 85.3n 0 85.5n {vdd} 165.3n {vdd} 165.5n 0 245.3n 0
+ 245.5n {vdd} 325.3n {vdd} 325.5n 0 405.3n 0 405.5n {vdd} 485.3n {vdd}
+ 485.5n 0 565.3n 0 565.5n {vdd})
vc2 c2_in 0 pwl(
+ 0n 0 165.3n 0 165.5n {vdd} 325.3n {vdd} 325.5n 0 485.3n 0
+ 485.5n {vdd})
vc3 c3_in 0 pwl(
+ 0n 0 325.3n 0 325.5n {vdd})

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
save RBLa RBLb SAE RDEN Qa vdd xrda.SN xrdb.SN force

* sweep the code on the replica row
* The run halts after each code's second read. At the first code read as 0 twice it
* turns the address and code sources to word 0 and then word 15 with one code more,
* so the longer codes are never simulated.
stop when time > 4.45e-08
tran 20p 685n 0 1n
let vs = v(vdd)[0]
let half = vs/2
let pass = -1
let code = 0
let next = 0
while code < 16
  let tfirst = 5.0e-9 + 20.0e-9*2*code + 19.0e-9
  let tsecond = tfirst + 20.0e-9
  meas tran qfirst find v(Qa) at=$&tfirst
  meas tran qsecond find v(Qa) at=$&tsecond
  let next = code + 1
  if qfirst < half
    if qsecond < half
      let pass = code
      break
    end
  end
  let code = code + 1
  if code < 16
    delete all
    let tnext = tsecond + 40.5e-9
    stop when time > $&tnext
    resume
  end
end

* apply the calibration rule: first code read as 0 twice, plus one
let cal = pass + 1
if pass < 0
  let cal = 15
end
if cal > 15
  let cal = 15
end
echo "pass_code = $&pass"

* read word 0, then word 15, with the calibrated code
let tword0 = 5.0e-9 + 20.0e-9*2*next + 0.3e-9
let tword15 = tword0 + 20.0e-9
let tedge = 0.2e-9
let tend = tword15 + 19e-9
let tword0ramp = tword0 + tedge
let tword15ramp = tword15 + tedge
let old = vs*(next - 2*floor(next/2))
let new = vs*(cal - 2*floor(cal/2))
alter @vc0[pwl] = [ 0 $&old $&tword0 $&old $&tword0ramp $&new ]
let old = vs*(floor(next/2) - 2*floor(next/4))
let new = vs*(floor(cal/2) - 2*floor(cal/4))
alter @vc1[pwl] = [ 0 $&old $&tword0 $&old $&tword0ramp $&new ]
let old = vs*(floor(next/4) - 2*floor(next/8))
let new = vs*(floor(cal/4) - 2*floor(cal/8))
alter @vc2[pwl] = [ 0 $&old $&tword0 $&old $&tword0ramp $&new ]
let old = vs*floor(next/8)
let new = vs*floor(cal/8)
alter @vc3[pwl] = [ 0 $&old $&tword0 $&old $&tword0ramp $&new ]
alter @vselr[pwl] = [ 0 $&vs $&tword0 $&vs $&tword0ramp 0 ]
alter @va0[pwl] = [ 0 0 $&tword15 0 $&tword15ramp $&vs ]
alter @va1[pwl] = [ 0 0 $&tword15 0 $&tword15ramp $&vs ]
alter @va2[pwl] = [ 0 0 $&tword15 0 $&tword15ramp $&vs ]
alter @va3[pwl] = [ 0 0 $&tword15 0 $&tword15ramp $&vs ]
delete all
stop when time > $&tend
resume
wrdata margin_run.txt v(Qa) v(SAE) v(RDEN) v(RBLa) v(RBLb)
let coded = vector(1)
let coded[0] = cal
let supply = vector(1)
let supply[0] = vs
wrdata margin_code.txt coded supply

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
alter @vc0[pwl] = [ 0 0 1 0 ]
alter @vc1[pwl] = [ 0 0 1 0 ]
alter @vc2[pwl] = [ 0 0 1 0 ]
alter @vc3[pwl] = [ 0 0 1 0 ]
alter rforcea = 1
alter rforceb = 1
tran 1n 400n 0 5n
wrdata margin_trip.txt v(force) v(xrda.SN) v(xrdb.SN)
.endc
.end
