* margin: read bitline margin at the calibrated sense delay
* Typed out by scripts/gen_margin.py: edit the script, not this file.

* supply
vsup vsup 0 {vdd}
rsup vsup vdd 0.5
vforce force 0 pwl(0 {0.35*vdd} 400n {0.75*vdd})

* inputs, 200 ps edges
va0 a0_in 0 pwl(
+ 0n 0 25.3n 0 25.5n {vdd} 45.3n {vdd} 45.5n 0 65.3n 0
+ 65.5n {vdd} 85.3n {vdd} 85.5n 0 105.3n 0 105.5n {vdd} 125.3n {vdd}
+ 125.5n 0 145.3n 0 145.5n {vdd} 165.3n {vdd} 165.5n 0 185.3n 0
+ 185.5n {vdd} 205.3n {vdd} 205.5n 0 225.3n 0 225.5n {vdd} 245.3n {vdd}
+ 245.5n 0 265.3n 0 265.5n {vdd} 285.3n {vdd} 285.5n 0 305.3n 0
+ 305.5n {vdd} 325.3n {vdd} 325.5n 0)
va1 a1_in 0 pwl(
+ 0n 0 45.3n 0 45.5n {vdd} 85.3n {vdd} 85.5n 0 125.3n 0
+ 125.5n {vdd} 165.3n {vdd} 165.5n 0 205.3n 0 205.5n {vdd} 245.3n {vdd}
+ 245.5n 0 285.3n 0 285.5n {vdd} 325.3n {vdd} 325.5n 0)
va2 a2_in 0 pwl(
+ 0n 0 85.3n 0 85.5n {vdd} 165.3n {vdd} 165.5n 0 245.3n 0
+ 245.5n {vdd} 325.3n {vdd} 325.5n 0)
va3 a3_in 0 pwl(
+ 0n 0 165.3n 0 165.5n {vdd} 325.3n {vdd} 325.5n 0)
vselr selr_in 0 pwl(
+ 0n 0 325.3n 0 325.5n {vdd})
vrden rden_in 0 pwl(
+ 0n 0 347n 0 347.2n {vdd} 355n {vdd} 355.2n 0 367n 0
+ 367.2n {vdd} 375n {vdd} 375.2n 0 387n 0 387.2n {vdd} 395n {vdd}
+ 395.2n 0 407n 0 407.2n {vdd} 415n {vdd} 415.2n 0 427n 0
+ 427.2n {vdd} 435n {vdd} 435.2n 0 447n 0 447.2n {vdd} 455n {vdd}
+ 455.2n 0 467n 0 467.2n {vdd} 475n {vdd} 475.2n 0 487n 0
+ 487.2n {vdd} 495n {vdd} 495.2n 0 507n 0 507.2n {vdd} 515n {vdd}
+ 515.2n 0 527n 0 527.2n {vdd} 535n {vdd} 535.2n 0 547n 0
+ 547.2n {vdd} 555n {vdd} 555.2n 0 567n 0 567.2n {vdd} 575n {vdd}
+ 575.2n 0 587n 0 587.2n {vdd} 595n {vdd} 595.2n 0 607n 0
+ 607.2n {vdd} 615n {vdd} 615.2n 0 627n 0 627.2n {vdd} 635n {vdd}
+ 635.2n 0 647n 0 647.2n {vdd} 655n {vdd} 655.2n 0 667n 0
+ 667.2n {vdd} 675n {vdd} 675.2n 0 687n 0 687.2n {vdd} 695n {vdd}
+ 695.2n 0 707n 0 707.2n {vdd} 715n {vdd} 715.2n 0 727n 0
+ 727.2n {vdd} 735n {vdd} 735.2n 0 747n 0 747.2n {vdd} 755n {vdd}
+ 755.2n 0 767n 0 767.2n {vdd} 775n {vdd} 775.2n 0 787n 0
+ 787.2n {vdd} 795n {vdd} 795.2n 0 807n 0 807.2n {vdd} 815n {vdd}
+ 815.2n 0 827n 0 827.2n {vdd} 835n {vdd} 835.2n 0 847n 0
+ 847.2n {vdd} 855n {vdd} 855.2n 0 867n 0 867.2n {vdd} 875n {vdd}
+ 875.2n 0 887n 0 887.2n {vdd} 895n {vdd} 895.2n 0 907n 0
+ 907.2n {vdd} 915n {vdd} 915.2n 0 927n 0 927.2n {vdd} 935n {vdd}
+ 935.2n 0 947n 0 947.2n {vdd} 955n {vdd} 955.2n 0 967n 0
+ 967.2n {vdd} 975n {vdd} 975.2n 0 987n 0 987.2n {vdd} 995n {vdd}
+ 995.2n 0 1007n 0 1007.2n {vdd} 1015n {vdd} 1015.2n 0)
vwren wren_in 0 pwl(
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
+ 327.2n {vdd} 335n {vdd} 335.2n 0)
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
+ 655.6n 0 665n 0 665.2n {vdd} 675.4n {vdd} 675.6n 0 685n 0
+ 685.2n {vdd} 695.4n {vdd} 695.6n 0 705n 0 705.2n {vdd} 715.4n {vdd}
+ 715.6n 0 725n 0 725.2n {vdd} 735.4n {vdd} 735.6n 0 745n 0
+ 745.2n {vdd} 755.4n {vdd} 755.6n 0 765n 0 765.2n {vdd} 775.4n {vdd}
+ 775.6n 0 785n 0 785.2n {vdd} 795.4n {vdd} 795.6n 0 805n 0
+ 805.2n {vdd} 815.4n {vdd} 815.6n 0 825n 0 825.2n {vdd} 835.4n {vdd}
+ 835.6n 0 845n 0 845.2n {vdd} 855.4n {vdd} 855.6n 0 865n 0
+ 865.2n {vdd} 875.4n {vdd} 875.6n 0 885n 0 885.2n {vdd} 895.4n {vdd}
+ 895.6n 0 905n 0 905.2n {vdd} 915.4n {vdd} 915.6n 0 925n 0
+ 925.2n {vdd} 935.4n {vdd} 935.6n 0 945n 0 945.2n {vdd} 955.4n {vdd}
+ 955.6n 0 965n 0 965.2n {vdd} 975.4n {vdd} 975.6n 0 985n 0
+ 985.2n {vdd} 995.4n {vdd} 995.6n 0 1005n 0 1005.2n {vdd} 1015.4n {vdd}
+ 1015.6n 0)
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
+ 655.2n 0 665n 0 665.2n {vdd} 675n {vdd} 675.2n 0 685n 0
+ 685.2n {vdd} 695n {vdd} 695.2n 0 705n 0 705.2n {vdd} 715n {vdd}
+ 715.2n 0 725n 0 725.2n {vdd} 735n {vdd} 735.2n 0 745n 0
+ 745.2n {vdd} 755n {vdd} 755.2n 0 765n 0 765.2n {vdd} 775n {vdd}
+ 775.2n 0 785n 0 785.2n {vdd} 795n {vdd} 795.2n 0 805n 0
+ 805.2n {vdd} 815n {vdd} 815.2n 0 825n 0 825.2n {vdd} 835n {vdd}
+ 835.2n 0 845n 0 845.2n {vdd} 855n {vdd} 855.2n 0 865n 0
+ 865.2n {vdd} 875n {vdd} 875.2n 0 885n 0 885.2n {vdd} 895n {vdd}
+ 895.2n 0 905n 0 905.2n {vdd} 915n {vdd} 915.2n 0 925n 0
+ 925.2n {vdd} 935n {vdd} 935.2n 0 945n 0 945.2n {vdd} 955n {vdd}
+ 955.2n 0 965n 0 965.2n {vdd} 975n {vdd} 975.2n 0 985n 0
+ 985.2n {vdd} 995n {vdd} 995.2n 0 1005n 0 1005.2n {vdd} 1015n {vdd}
+ 1015.2n 0)
vwda wda_in 0 pwl(
+ 0n 0 305.3n 0 305.5n {vdd} 325.3n {vdd} 325.5n 0)
vwdb wdb_in 0 pwl(
+ 0n 0 5.3n 0 5.5n {vdd} 305.3n {vdd} 305.5n 0 325.3n 0
+ 325.5n {vdd})
vc0 c0_in 0 pwl(
+ 0n 0 385.3n 0 385.5n {vdd} 425.3n {vdd} 425.5n 0 465.3n 0
+ 465.5n {vdd} 505.3n {vdd} 505.5n 0 545.3n 0 545.5n {vdd} 585.3n {vdd}
+ 585.5n 0 625.3n 0 625.5n {vdd} 665.3n {vdd} 665.5n 0 705.3n 0
+ 705.5n {vdd} 745.3n {vdd} 745.5n 0 785.3n 0 785.5n {vdd} 825.3n {vdd}
+ 825.5n 0 865.3n 0 865.5n {vdd} 905.3n {vdd} 905.5n 0 945.3n 0
+ 945.5n {vdd})
vc1 c1_in 0 pwl(
+ 0n 0 425.3n 0 425.5n {vdd} 505.3n {vdd} 505.5n 0 585.3n 0
+ 585.5n {vdd} 665.3n {vdd} 665.5n 0 745.3n 0 745.5n {vdd} 825.3n {vdd}
+ 825.5n 0 905.3n 0 905.5n {vdd})
vc2 c2_in 0 pwl(
+ 0n 0 505.3n 0 505.5n {vdd} 665.3n {vdd} 665.5n 0 825.3n 0
+ 825.5n {vdd})
vc3 c3_in 0 pwl(
+ 0n 0 665.3n 0 665.5n {vdd})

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

* wordline loads of the other 14 columns (estimate)
crwl0 RWL0 0 31f
cwwl0 WWL0 0 38f
crwl1 RWL1 0 31f
cwwl1 WWL1 0 38f
crwl2 RWL2 0 31f
cwwl2 WWL2 0 38f
crwl3 RWL3 0 31f
cwwl3 WWL3 0 38f
crwl4 RWL4 0 31f
cwwl4 WWL4 0 38f
crwl5 RWL5 0 31f
cwwl5 WWL5 0 38f
crwl6 RWL6 0 31f
cwwl6 WWL6 0 38f
crwl7 RWL7 0 31f
cwwl7 WWL7 0 38f
crwl8 RWL8 0 31f
cwwl8 WWL8 0 38f
crwl9 RWL9 0 31f
cwwl9 WWL9 0 38f
crwl10 RWL10 0 31f
cwwl10 WWL10 0 38f
crwl11 RWL11 0 31f
cwwl11 WWL11 0 38f
crwl12 RWL12 0 31f
cwwl12 WWL12 0 38f
crwl13 RWL13 0 31f
cwwl13 WWL13 0 38f
crwl14 RWL14 0 31f
cwwl14 WWL14 0 38f
crwl15 RWL15 0 31f
cwwl15 WWL15 0 38f
crwl16 RWL16 0 31f
cwwl16 WWL16 0 38f

* column a
xa0 WWL0 RWL0 WBLa WBLBa rbla_0 vdd 0 t8_cell
xa1 WWL1 RWL1 WBLa WBLBa rbla_1 vdd 0 t8_cell
xa2 WWL2 RWL2 WBLa WBLBa rbla_2 vdd 0 t8_cell
xa3 WWL3 RWL3 WBLa WBLBa rbla_3 vdd 0 t8_cell
xa4 WWL4 RWL4 WBLa WBLBa rbla_4 vdd 0 t8_cell
xa5 WWL5 RWL5 WBLa WBLBa rbla_5 vdd 0 t8_cell
xa6 WWL6 RWL6 WBLa WBLBa rbla_6 vdd 0 t8_cell
xa7 WWL7 RWL7 WBLa WBLBa rbla_7 vdd 0 t8_cell
xa8 WWL8 RWL8 WBLa WBLBa rbla_8 vdd 0 t8_cell
xa9 WWL9 RWL9 WBLa WBLBa rbla_9 vdd 0 t8_cell
xa10 WWL10 RWL10 WBLa WBLBa rbla_10 vdd 0 t8_cell
xa11 WWL11 RWL11 WBLa WBLBa rbla_11 vdd 0 t8_cell
xa12 WWL12 RWL12 WBLa WBLBa rbla_12 vdd 0 t8_cell
xa13 WWL13 RWL13 WBLa WBLBa rbla_13 vdd 0 t8_cell
xa14 WWL14 RWL14 WBLa WBLBa rbla_14 vdd 0 t8_cell
xa15 WWL15 RWL15 WBLa WBLBa rbla_15 vdd 0 t8_cell
xa16 WWL16 RWL16 WBLa WBLBa rbla_16 vdd 0 t8_cell
rrbla_s RBLa rbla_0 2.4
crbla_0 rbla_0 0 0.55f
crbla_1 rbla_1 0 0.55f
rrbla_1 rbla_0 rbla_1 2.4
crbla_2 rbla_2 0 0.55f
rrbla_2 rbla_1 rbla_2 2.4
crbla_3 rbla_3 0 0.55f
rrbla_3 rbla_2 rbla_3 2.4
crbla_4 rbla_4 0 0.55f
rrbla_4 rbla_3 rbla_4 2.4
crbla_5 rbla_5 0 0.55f
rrbla_5 rbla_4 rbla_5 2.4
crbla_6 rbla_6 0 0.55f
rrbla_6 rbla_5 rbla_6 2.4
crbla_7 rbla_7 0 0.55f
rrbla_7 rbla_6 rbla_7 2.4
crbla_8 rbla_8 0 0.55f
rrbla_8 rbla_7 rbla_8 2.4
crbla_9 rbla_9 0 0.55f
rrbla_9 rbla_8 rbla_9 2.4
crbla_10 rbla_10 0 0.55f
rrbla_10 rbla_9 rbla_10 2.4
crbla_11 rbla_11 0 0.55f
rrbla_11 rbla_10 rbla_11 2.4
crbla_12 rbla_12 0 0.55f
rrbla_12 rbla_11 rbla_12 2.4
crbla_13 rbla_13 0 0.55f
rrbla_13 rbla_12 rbla_13 2.4
crbla_14 rbla_14 0 0.55f
rrbla_14 rbla_13 rbla_14 2.4
crbla_15 rbla_15 0 0.55f
rrbla_15 rbla_14 rbla_15 2.4
crbla_16 rbla_16 0 0.55f
rrbla_16 rbla_15 rbla_16 2.4
cwbla WBLa 0 {17*0.55e-15}
cwblba WBLBa 0 {17*0.55e-15}
xrda RBLa PCHN SAE Qa vdd 0 t8_colrd
xwra WBLa WBLBa WDA WREN PCHN vdd 0 t8_colwr
xffa CLK Qa 0 0 vdd vdd qfa sky130_fd_sc_hd__dfxtp_1
xqba Qa 0 0 vdd vdd qba sky130_fd_sc_hd__buf_2
cqa Qa 0 10f
* sense trip point: forced only in the last transient
rforcea force RBLa 1e12

* column b
xb0 WWL0 RWL0 WBLb WBLBb rblb_0 vdd 0 t8_cell
xb1 WWL1 RWL1 WBLb WBLBb rblb_1 vdd 0 t8_cell
xb2 WWL2 RWL2 WBLb WBLBb rblb_2 vdd 0 t8_cell
xb3 WWL3 RWL3 WBLb WBLBb rblb_3 vdd 0 t8_cell
xb4 WWL4 RWL4 WBLb WBLBb rblb_4 vdd 0 t8_cell
xb5 WWL5 RWL5 WBLb WBLBb rblb_5 vdd 0 t8_cell
xb6 WWL6 RWL6 WBLb WBLBb rblb_6 vdd 0 t8_cell
xb7 WWL7 RWL7 WBLb WBLBb rblb_7 vdd 0 t8_cell
xb8 WWL8 RWL8 WBLb WBLBb rblb_8 vdd 0 t8_cell
xb9 WWL9 RWL9 WBLb WBLBb rblb_9 vdd 0 t8_cell
xb10 WWL10 RWL10 WBLb WBLBb rblb_10 vdd 0 t8_cell
xb11 WWL11 RWL11 WBLb WBLBb rblb_11 vdd 0 t8_cell
xb12 WWL12 RWL12 WBLb WBLBb rblb_12 vdd 0 t8_cell
xb13 WWL13 RWL13 WBLb WBLBb rblb_13 vdd 0 t8_cell
xb14 WWL14 RWL14 WBLb WBLBb rblb_14 vdd 0 t8_cell
xb15 WWL15 RWL15 WBLb WBLBb rblb_15 vdd 0 t8_cell
xb16 WWL16 RWL16 WBLb WBLBb rblb_16 vdd 0 t8_cell
rrblb_s RBLb rblb_0 2.4
crblb_0 rblb_0 0 0.55f
crblb_1 rblb_1 0 0.55f
rrblb_1 rblb_0 rblb_1 2.4
crblb_2 rblb_2 0 0.55f
rrblb_2 rblb_1 rblb_2 2.4
crblb_3 rblb_3 0 0.55f
rrblb_3 rblb_2 rblb_3 2.4
crblb_4 rblb_4 0 0.55f
rrblb_4 rblb_3 rblb_4 2.4
crblb_5 rblb_5 0 0.55f
rrblb_5 rblb_4 rblb_5 2.4
crblb_6 rblb_6 0 0.55f
rrblb_6 rblb_5 rblb_6 2.4
crblb_7 rblb_7 0 0.55f
rrblb_7 rblb_6 rblb_7 2.4
crblb_8 rblb_8 0 0.55f
rrblb_8 rblb_7 rblb_8 2.4
crblb_9 rblb_9 0 0.55f
rrblb_9 rblb_8 rblb_9 2.4
crblb_10 rblb_10 0 0.55f
rrblb_10 rblb_9 rblb_10 2.4
crblb_11 rblb_11 0 0.55f
rrblb_11 rblb_10 rblb_11 2.4
crblb_12 rblb_12 0 0.55f
rrblb_12 rblb_11 rblb_12 2.4
crblb_13 rblb_13 0 0.55f
rrblb_13 rblb_12 rblb_13 2.4
crblb_14 rblb_14 0 0.55f
rrblb_14 rblb_13 rblb_14 2.4
crblb_15 rblb_15 0 0.55f
rrblb_15 rblb_14 rblb_15 2.4
crblb_16 rblb_16 0 0.55f
rrblb_16 rblb_15 rblb_16 2.4
cwblb WBLb 0 {17*0.55e-15}
cwblbb WBLBb 0 {17*0.55e-15}
xrdb RBLb PCHN SAE Qb vdd 0 t8_colrd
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
stop when time > 3.845e-07
tran 20p 1025n 0 1n
let vs = v(vdd)[0]
let half = vs/2
let pass = -1
let code = 0
let next = 0
while code < 16
  let tfirst = 5.0e-9 + 20.0e-9*(17 + 2*code) + 19.0e-9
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
let tword0 = 5.0e-9 + 20.0e-9*(17 + 2*next) + 0.3e-9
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
