* drift: word 15 read at one end of the temperature range with the code from the other
* Typed out by scripts/gen_margin.py: edit the script, not this file.

* Most cells stand still in every read, so a device whose terminal voltages have not
* moved since the last iteration keeps its evaluation (bypass). The operating point
* goes to gmin stepping at once (noopiter): on a nominal ss_1v40_m40 sample plain
* Newton iteration gave up after its 100 iterations, and without them the operating
* point took 126 iterations in place of 227, 7.5 CPU-s less, with every printed
* figure as it was (scratch copies, 2026-12-27).
.options klu bypass=1 noopiter

* supply
vsup vsup 0 {vdd}
rsup vsup vdd 0.5
vforce force 0 pwl(0 {0.65*vdd} 310n {0.30125*vdd})

* inputs, edges at the macro's times after the clock edge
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
vc0 c0_in 0 pwl(
+ 0n 0 45.75n 0 45.95n {vdd} 85.75n {vdd} 85.95n 0 125.75n 0
+ 125.95n {vdd} 165.75n {vdd} 165.95n 0 205.75n 0 205.95n {vdd} 245.75n {vdd}
+ 245.95n 0 285.75n 0 285.95n {vdd} 325.75n {vdd} 325.95n 0 365.75n 0
+ 365.95n {vdd} 405.75n {vdd} 405.95n 0 445.75n 0 445.95n {vdd} 485.75n {vdd}
+ 485.95n 0 525.75n 0 525.95n {vdd} 565.75n {vdd} 565.95n 0 605.75n 0
+ 605.95n {vdd})
vc1 c1_in 0 pwl(
+ 0n 0 85.75n 0 85.95n {vdd} 165.75n {vdd} 165.95n 0 245.75n 0
+ 245.95n {vdd} 325.75n {vdd} 325.95n 0 405.75n 0 405.95n {vdd} 485.75n {vdd}
+ 485.95n 0 565.75n 0 565.95n {vdd})
vc2 c2_in 0 pwl(
+ 0n 0 165.75n 0 165.95n {vdd} 325.75n {vdd} 325.95n 0 485.75n 0
+ 485.95n {vdd})
vc3 c3_in 0 pwl(
+ 0n 0 325.75n 0 325.95n {vdd})
vrdend rdend_in 0 pwl(
+ 0n 0 7n 0 7.5n {vdd} 15.7n {vdd} 15.9n 0 27n 0
+ 27.5n {vdd} 35.7n {vdd} 35.9n 0 47n 0 47.5n {vdd} 55.7n {vdd}
+ 55.9n 0 67n 0 67.5n {vdd} 75.7n {vdd} 75.9n 0 87n 0
+ 87.5n {vdd} 95.7n {vdd} 95.9n 0 107n 0 107.5n {vdd} 115.7n {vdd}
+ 115.9n 0 127n 0 127.5n {vdd} 135.7n {vdd} 135.9n 0 147n 0
+ 147.5n {vdd} 155.7n {vdd} 155.9n 0 167n 0 167.5n {vdd} 175.7n {vdd}
+ 175.9n 0 187n 0 187.5n {vdd} 195.7n {vdd} 195.9n 0 207n 0
+ 207.5n {vdd} 215.7n {vdd} 215.9n 0 227n 0 227.5n {vdd} 235.7n {vdd}
+ 235.9n 0 247n 0 247.5n {vdd} 255.7n {vdd} 255.9n 0 267n 0
+ 267.5n {vdd} 275.7n {vdd} 275.9n 0 287n 0 287.5n {vdd} 295.7n {vdd}
+ 295.9n 0 307n 0 307.5n {vdd} 315.7n {vdd} 315.9n 0 327n 0
+ 327.5n {vdd} 335.7n {vdd} 335.9n 0 347n 0 347.5n {vdd} 355.7n {vdd}
+ 355.9n 0 367n 0 367.5n {vdd} 375.7n {vdd} 375.9n 0 387n 0
+ 387.5n {vdd} 395.7n {vdd} 395.9n 0 407n 0 407.5n {vdd} 415.7n {vdd}
+ 415.9n 0 427n 0 427.5n {vdd} 435.7n {vdd} 435.9n 0 447n 0
+ 447.5n {vdd} 455.7n {vdd} 455.9n 0 467n 0 467.5n {vdd} 475.7n {vdd}
+ 475.9n 0 487n 0 487.5n {vdd} 495.7n {vdd} 495.9n 0 507n 0
+ 507.5n {vdd} 515.7n {vdd} 515.9n 0 527n 0 527.5n {vdd} 535.7n {vdd}
+ 535.9n 0 547n 0 547.5n {vdd} 555.7n {vdd} 555.9n 0 567n 0
+ 567.5n {vdd} 575.7n {vdd} 575.9n 0 587n 0 587.5n {vdd} 595.7n {vdd}
+ 595.9n 0 607n 0 607.5n {vdd} 615.7n {vdd} 615.9n 0 627n 0
+ 627.5n {vdd} 635.7n {vdd} 635.9n 0 647n 0 647.5n {vdd} 655.7n {vdd}
+ 655.9n 0 667n 0 667.5n {vdd} 675.7n {vdd} 675.9n 0 687n 0
+ 687.5n {vdd} 695.7n {vdd} 695.9n 0 707n 0 707.5n {vdd} 715.7n {vdd}
+ 715.9n 0 727n 0 727.5n {vdd} 735.7n {vdd} 735.9n 0 747n 0
+ 747.5n {vdd} 755.7n {vdd} 755.9n 0 767n 0 767.5n {vdd} 775.7n {vdd}
+ 775.9n 0 787n 0 787.5n {vdd} 795.7n {vdd} 795.9n 0 807n 0
+ 807.5n {vdd} 815.7n {vdd} 815.9n 0 827n 0 827.5n {vdd} 835.7n {vdd}
+ 835.9n 0 847n 0 847.5n {vdd} 855.7n {vdd} 855.9n 0 867n 0
+ 867.5n {vdd} 875.7n {vdd} 875.9n 0 887n 0 887.5n {vdd} 895.7n {vdd}
+ 895.9n 0 907n 0 907.5n {vdd} 915.7n {vdd} 915.9n 0 927n 0
+ 927.5n {vdd} 935.7n {vdd} 935.9n 0 947n 0 947.5n {vdd} 955.7n {vdd}
+ 955.9n 0 967n 0 967.5n {vdd} 975.7n {vdd} 975.9n 0 987n 0
+ 987.5n {vdd} 995.7n {vdd} 995.9n 0 1007n 0 1007.5n {vdd} 1015.7n {vdd}
+ 1015.9n 0)
vrdens rdens_in 0 pwl(
+ 0n 0 7n 0 7.5n {vdd} 15.7n {vdd} 15.9n 0 27n 0
+ 27.5n {vdd} 35.7n {vdd} 35.9n 0 47n 0 47.5n {vdd} 55.7n {vdd}
+ 55.9n 0 67n 0 67.5n {vdd} 75.7n {vdd} 75.9n 0 87n 0
+ 87.5n {vdd} 95.7n {vdd} 95.9n 0 107n 0 107.5n {vdd} 115.7n {vdd}
+ 115.9n 0 127n 0 127.5n {vdd} 135.7n {vdd} 135.9n 0 147n 0
+ 147.5n {vdd} 155.7n {vdd} 155.9n 0 167n 0 167.5n {vdd} 175.7n {vdd}
+ 175.9n 0 187n 0 187.5n {vdd} 195.7n {vdd} 195.9n 0 207n 0
+ 207.5n {vdd} 215.7n {vdd} 215.9n 0 227n 0 227.5n {vdd} 235.7n {vdd}
+ 235.9n 0 247n 0 247.5n {vdd} 255.7n {vdd} 255.9n 0 267n 0
+ 267.5n {vdd} 275.7n {vdd} 275.9n 0 287n 0 287.5n {vdd} 295.7n {vdd}
+ 295.9n 0 307n 0 307.5n {vdd} 315.7n {vdd} 315.9n 0 327n 0
+ 327.5n {vdd} 335.7n {vdd} 335.9n 0 347n 0 347.5n {vdd} 355.7n {vdd}
+ 355.9n 0 367n 0 367.5n {vdd} 375.7n {vdd} 375.9n 0 387n 0
+ 387.5n {vdd} 395.7n {vdd} 395.9n 0 407n 0 407.5n {vdd} 415.7n {vdd}
+ 415.9n 0 427n 0 427.5n {vdd} 435.7n {vdd} 435.9n 0 447n 0
+ 447.5n {vdd} 455.7n {vdd} 455.9n 0 467n 0 467.5n {vdd} 475.7n {vdd}
+ 475.9n 0 487n 0 487.5n {vdd} 495.7n {vdd} 495.9n 0 507n 0
+ 507.5n {vdd} 515.7n {vdd} 515.9n 0 527n 0 527.5n {vdd} 535.7n {vdd}
+ 535.9n 0 547n 0 547.5n {vdd} 555.7n {vdd} 555.9n 0 567n 0
+ 567.5n {vdd} 575.7n {vdd} 575.9n 0 587n 0 587.5n {vdd} 595.7n {vdd}
+ 595.9n 0 607n 0 607.5n {vdd} 615.7n {vdd} 615.9n 0 627n 0
+ 627.5n {vdd} 635.7n {vdd} 635.9n 0 647n 0 647.5n {vdd} 655.7n {vdd}
+ 655.9n 0 667n 0 667.5n {vdd} 675.7n {vdd} 675.9n 0 687n 0
+ 687.5n {vdd} 695.7n {vdd} 695.9n 0 707n 0 707.5n {vdd} 715.7n {vdd}
+ 715.9n 0 727n 0 727.5n {vdd} 735.7n {vdd} 735.9n 0 747n 0
+ 747.5n {vdd} 755.7n {vdd} 755.9n 0 767n 0 767.5n {vdd} 775.7n {vdd}
+ 775.9n 0 787n 0 787.5n {vdd} 795.7n {vdd} 795.9n 0 807n 0
+ 807.5n {vdd} 815.7n {vdd} 815.9n 0 827n 0 827.5n {vdd} 835.7n {vdd}
+ 835.9n 0 847n 0 847.5n {vdd} 855.7n {vdd} 855.9n 0 867n 0
+ 867.5n {vdd} 875.7n {vdd} 875.9n 0 887n 0 887.5n {vdd} 895.7n {vdd}
+ 895.9n 0 907n 0 907.5n {vdd} 915.7n {vdd} 915.9n 0 927n 0
+ 927.5n {vdd} 935.7n {vdd} 935.9n 0 947n 0 947.5n {vdd} 955.7n {vdd}
+ 955.9n 0 967n 0 967.5n {vdd} 975.7n {vdd} 975.9n 0 987n 0
+ 987.5n {vdd} 995.7n {vdd} 995.9n 0 1007n 0 1007.5n {vdd} 1015.7n {vdd}
+ 1015.9n 0)
vpchn pchn_in 0 pwl(
+ 0n 0 5.75n 0 5.95n {vdd} 18.2n {vdd} 18.4n 0 25.75n 0
+ 25.95n {vdd} 38.2n {vdd} 38.4n 0 45.75n 0 45.95n {vdd} 58.2n {vdd}
+ 58.4n 0 65.75n 0 65.95n {vdd} 78.2n {vdd} 78.4n 0 85.75n 0
+ 85.95n {vdd} 98.2n {vdd} 98.4n 0 105.75n 0 105.95n {vdd} 118.2n {vdd}
+ 118.4n 0 125.75n 0 125.95n {vdd} 138.2n {vdd} 138.4n 0 145.75n 0
+ 145.95n {vdd} 158.2n {vdd} 158.4n 0 165.75n 0 165.95n {vdd} 178.2n {vdd}
+ 178.4n 0 185.75n 0 185.95n {vdd} 198.2n {vdd} 198.4n 0 205.75n 0
+ 205.95n {vdd} 218.2n {vdd} 218.4n 0 225.75n 0 225.95n {vdd} 238.2n {vdd}
+ 238.4n 0 245.75n 0 245.95n {vdd} 258.2n {vdd} 258.4n 0 265.75n 0
+ 265.95n {vdd} 278.2n {vdd} 278.4n 0 285.75n 0 285.95n {vdd} 298.2n {vdd}
+ 298.4n 0 305.75n 0 305.95n {vdd} 318.2n {vdd} 318.4n 0 325.75n 0
+ 325.95n {vdd} 338.2n {vdd} 338.4n 0 345.75n 0 345.95n {vdd} 358.2n {vdd}
+ 358.4n 0 365.75n 0 365.95n {vdd} 378.2n {vdd} 378.4n 0 385.75n 0
+ 385.95n {vdd} 398.2n {vdd} 398.4n 0 405.75n 0 405.95n {vdd} 418.2n {vdd}
+ 418.4n 0 425.75n 0 425.95n {vdd} 438.2n {vdd} 438.4n 0 445.75n 0
+ 445.95n {vdd} 458.2n {vdd} 458.4n 0 465.75n 0 465.95n {vdd} 478.2n {vdd}
+ 478.4n 0 485.75n 0 485.95n {vdd} 498.2n {vdd} 498.4n 0 505.75n 0
+ 505.95n {vdd} 518.2n {vdd} 518.4n 0 525.75n 0 525.95n {vdd} 538.2n {vdd}
+ 538.4n 0 545.75n 0 545.95n {vdd} 558.2n {vdd} 558.4n 0 565.75n 0
+ 565.95n {vdd} 578.2n {vdd} 578.4n 0 585.75n 0 585.95n {vdd} 598.2n {vdd}
+ 598.4n 0 605.75n 0 605.95n {vdd} 618.2n {vdd} 618.4n 0 625.75n 0
+ 625.95n {vdd} 638.2n {vdd} 638.4n 0 645.75n 0 645.95n {vdd} 658.2n {vdd}
+ 658.4n 0 665.75n 0 665.95n {vdd} 678.2n {vdd} 678.4n 0 685.75n 0
+ 685.95n {vdd} 698.2n {vdd} 698.4n 0 705.75n 0 705.95n {vdd} 718.2n {vdd}
+ 718.4n 0 725.75n 0 725.95n {vdd} 738.2n {vdd} 738.4n 0 745.75n 0
+ 745.95n {vdd} 758.2n {vdd} 758.4n 0 765.75n 0 765.95n {vdd} 778.2n {vdd}
+ 778.4n 0 785.75n 0 785.95n {vdd} 798.2n {vdd} 798.4n 0 805.75n 0
+ 805.95n {vdd} 818.2n {vdd} 818.4n 0 825.75n 0 825.95n {vdd} 838.2n {vdd}
+ 838.4n 0 845.75n 0 845.95n {vdd} 858.2n {vdd} 858.4n 0 865.75n 0
+ 865.95n {vdd} 878.2n {vdd} 878.4n 0 885.75n 0 885.95n {vdd} 898.2n {vdd}
+ 898.4n 0 905.75n 0 905.95n {vdd} 918.2n {vdd} 918.4n 0 925.75n 0
+ 925.95n {vdd} 938.2n {vdd} 938.4n 0 945.75n 0 945.95n {vdd} 958.2n {vdd}
+ 958.4n 0 965.75n 0 965.95n {vdd} 978.2n {vdd} 978.4n 0 985.75n 0
+ 985.95n {vdd} 998.2n {vdd} 998.4n 0 1005.75n 0 1005.95n {vdd} 1018.2n {vdd}
+ 1018.4n 0)
vsen sen_in 0 pwl(
+ 0n 0 7n 0 7.2n {vdd} 21.2n {vdd} 21.4n 0 27n 0
+ 27.2n {vdd} 41.2n {vdd} 41.4n 0 47n 0 47.2n {vdd} 61.2n {vdd}
+ 61.4n 0 67n 0 67.2n {vdd} 81.2n {vdd} 81.4n 0 87n 0
+ 87.2n {vdd} 101.2n {vdd} 101.4n 0 107n 0 107.2n {vdd} 121.2n {vdd}
+ 121.4n 0 127n 0 127.2n {vdd} 141.2n {vdd} 141.4n 0 147n 0
+ 147.2n {vdd} 161.2n {vdd} 161.4n 0 167n 0 167.2n {vdd} 181.2n {vdd}
+ 181.4n 0 187n 0 187.2n {vdd} 201.2n {vdd} 201.4n 0 207n 0
+ 207.2n {vdd} 221.2n {vdd} 221.4n 0 227n 0 227.2n {vdd} 241.2n {vdd}
+ 241.4n 0 247n 0 247.2n {vdd} 261.2n {vdd} 261.4n 0 267n 0
+ 267.2n {vdd} 281.2n {vdd} 281.4n 0 287n 0 287.2n {vdd} 301.2n {vdd}
+ 301.4n 0 307n 0 307.2n {vdd} 321.2n {vdd} 321.4n 0 327n 0
+ 327.2n {vdd} 341.2n {vdd} 341.4n 0 347n 0 347.2n {vdd} 361.2n {vdd}
+ 361.4n 0 367n 0 367.2n {vdd} 381.2n {vdd} 381.4n 0 387n 0
+ 387.2n {vdd} 401.2n {vdd} 401.4n 0 407n 0 407.2n {vdd} 421.2n {vdd}
+ 421.4n 0 427n 0 427.2n {vdd} 441.2n {vdd} 441.4n 0 447n 0
+ 447.2n {vdd} 461.2n {vdd} 461.4n 0 467n 0 467.2n {vdd} 481.2n {vdd}
+ 481.4n 0 487n 0 487.2n {vdd} 501.2n {vdd} 501.4n 0 507n 0
+ 507.2n {vdd} 521.2n {vdd} 521.4n 0 527n 0 527.2n {vdd} 541.2n {vdd}
+ 541.4n 0 547n 0 547.2n {vdd} 561.2n {vdd} 561.4n 0 567n 0
+ 567.2n {vdd} 581.2n {vdd} 581.4n 0 587n 0 587.2n {vdd} 601.2n {vdd}
+ 601.4n 0 607n 0 607.2n {vdd} 621.2n {vdd} 621.4n 0 627n 0
+ 627.2n {vdd} 641.2n {vdd} 641.4n 0 647n 0 647.2n {vdd} 661.2n {vdd}
+ 661.4n 0 667n 0 667.2n {vdd} 681.2n {vdd} 681.4n 0 687n 0
+ 687.2n {vdd} 701.2n {vdd} 701.4n 0 707n 0 707.2n {vdd} 721.2n {vdd}
+ 721.4n 0 727n 0 727.2n {vdd} 741.2n {vdd} 741.4n 0 747n 0
+ 747.2n {vdd} 761.2n {vdd} 761.4n 0 767n 0 767.2n {vdd} 781.2n {vdd}
+ 781.4n 0 787n 0 787.2n {vdd} 801.2n {vdd} 801.4n 0 807n 0
+ 807.2n {vdd} 821.2n {vdd} 821.4n 0 827n 0 827.2n {vdd} 841.2n {vdd}
+ 841.4n 0 847n 0 847.2n {vdd} 861.2n {vdd} 861.4n 0 867n 0
+ 867.2n {vdd} 881.2n {vdd} 881.4n 0 887n 0 887.2n {vdd} 901.2n {vdd}
+ 901.4n 0 907n 0 907.2n {vdd} 921.2n {vdd} 921.4n 0 927n 0
+ 927.2n {vdd} 941.2n {vdd} 941.4n 0 947n 0 947.2n {vdd} 961.2n {vdd}
+ 961.4n 0 967n 0 967.2n {vdd} 981.2n {vdd} 981.4n 0 987n 0
+ 987.2n {vdd} 1001.2n {vdd} 1001.4n 0 1007n 0 1007.2n {vdd} 1021.2n {vdd}
+ 1021.4n 0)
vlow low_in 0 0

* buffer every input
xba0 a0_in 0 0 vdd vdd A0 sky130_fd_sc_hd__buf_2
xba1 a1_in 0 0 vdd vdd A1 sky130_fd_sc_hd__buf_2
xba2 a2_in 0 0 vdd vdd A2 sky130_fd_sc_hd__buf_2
xba3 a3_in 0 0 vdd vdd A3 sky130_fd_sc_hd__buf_2
xbselr selr_in 0 0 vdd vdd SELR sky130_fd_sc_hd__buf_2
xbc0 c0_in 0 0 vdd vdd C0 sky130_fd_sc_hd__buf_2
xbc1 c1_in 0 0 vdd vdd C1 sky130_fd_sc_hd__buf_2
xbc2 c2_in 0 0 vdd vdd C2 sky130_fd_sc_hd__buf_2
xbc3 c3_in 0 0 vdd vdd C3 sky130_fd_sc_hd__buf_2
xbrdend rdend_in 0 0 vdd vdd RDEN_DEC sky130_fd_sc_hd__buf_2
xbrdens rdens_in 0 0 vdd vdd RDEN_SD sky130_fd_sc_hd__buf_2
xbpchn pchn_in 0 0 vdd vdd PCHN sky130_fd_sc_hd__buf_2
xbsen sen_in 0 0 vdd vdd SEN sky130_fd_sc_hd__buf_2
xblow low_in 0 0 vdd vdd LOW sky130_fd_sc_hd__buf_2

* row decoder and delay line, each with its own RDEN
xdec A0 A1 A2 A3 SELR RDEN_DEC LOW RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 RWL16 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 WWL16 vdd 0 t8_rowdec
xsd RDEN_SD C0 C1 C2 C3 SAE vdd 0 t8_sdelay
csae SAE 0 44f
* SAE forced from the bench only while the trip point is found
rsaeforce sae_force SAE 1e12
* The trip point's SAE clock rises at 5 ns and every 10 ns after, with edges of
* 0.44 ns from 10 to 90%. It is smooth, because every corner of a PWL source is a
* breakpoint after which ngspice restarts with a short step.
bsaeforce sae_force 0 v = v(vsup) * 0.5 * (1 + tanh(8 * sin(2 * 3.14159265 * (time - 5e-9) / 10e-9)))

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
* Bit columns 2 (A) and 3 (B) are read, the other two stand precharged.
xtile_r0 WWL0 WWL1 WWL2 WWL3 RWL0 RWL1 RWL2 RWL3 vdd vdd WBLa WBLb vdd vdd WBLBa WBLBb vdd vdd RBLa RBLb vdd 0 t8_tile
xtile_r1 WWL4 WWL5 WWL6 WWL7 RWL4 RWL5 RWL6 RWL7 vdd vdd WBLa WBLb vdd vdd WBLBa WBLBb vdd vdd rbla_1 rblb_1 vdd 0 t8_tile
xtile_r2 WWL8 WWL9 WWL10 WWL11 RWL8 RWL9 RWL10 RWL11 vdd vdd WBLa WBLb vdd vdd WBLBa WBLBb vdd vdd rbla_2 rblb_2 vdd 0 t8_tile
xtile_r3 WWL12 WWL13 WWL14 WWL15 RWL12 RWL13 RWL14 RWL15 vdd vdd WBLa WBLb vdd vdd WBLBa WBLBb vdd vdd rbla_3 rblb_3 vdd 0 t8_tile

* read bitline resistance between tiles, as in the array
rrbla_1 RBLa rbla_1 3.8
rrbla_2 rbla_1 rbla_2 3.8
rrbla_3 rbla_2 rbla_3 3.8
rrblb_1 RBLb rblb_1 3.8
rrblb_2 rblb_1 rblb_2 3.8
rrblb_3 rblb_2 rblb_3 3.8

* stored data, words 0 to 15
.ic v(xtile_r0.xr0c0_q)=0 v(xtile_r0.xr0c0_qb)={vdd} v(xtile_r0.xr0c1_q)=0 v(xtile_r0.xr0c1_qb)={vdd}
.ic v(xtile_r0.xr0c2_q)={vdd} v(xtile_r0.xr0c2_qb)=0 v(xtile_r0.xr0c3_q)={vdd} v(xtile_r0.xr0c3_qb)=0
.ic v(xtile_r0.xr1c0_q)=0 v(xtile_r0.xr1c0_qb)={vdd} v(xtile_r0.xr1c1_q)=0 v(xtile_r0.xr1c1_qb)={vdd}
.ic v(xtile_r0.xr1c2_q)=0 v(xtile_r0.xr1c2_qb)={vdd} v(xtile_r0.xr1c3_q)={vdd} v(xtile_r0.xr1c3_qb)=0
.ic v(xtile_r0.xr2c0_q)=0 v(xtile_r0.xr2c0_qb)={vdd} v(xtile_r0.xr2c1_q)=0 v(xtile_r0.xr2c1_qb)={vdd}
.ic v(xtile_r0.xr2c2_q)=0 v(xtile_r0.xr2c2_qb)={vdd} v(xtile_r0.xr2c3_q)={vdd} v(xtile_r0.xr2c3_qb)=0
.ic v(xtile_r0.xr3c0_q)=0 v(xtile_r0.xr3c0_qb)={vdd} v(xtile_r0.xr3c1_q)=0 v(xtile_r0.xr3c1_qb)={vdd}
.ic v(xtile_r0.xr3c2_q)=0 v(xtile_r0.xr3c2_qb)={vdd} v(xtile_r0.xr3c3_q)={vdd} v(xtile_r0.xr3c3_qb)=0
.ic v(xtile_r1.xr0c0_q)=0 v(xtile_r1.xr0c0_qb)={vdd} v(xtile_r1.xr0c1_q)=0 v(xtile_r1.xr0c1_qb)={vdd}
.ic v(xtile_r1.xr0c2_q)=0 v(xtile_r1.xr0c2_qb)={vdd} v(xtile_r1.xr0c3_q)={vdd} v(xtile_r1.xr0c3_qb)=0
.ic v(xtile_r1.xr1c0_q)=0 v(xtile_r1.xr1c0_qb)={vdd} v(xtile_r1.xr1c1_q)=0 v(xtile_r1.xr1c1_qb)={vdd}
.ic v(xtile_r1.xr1c2_q)=0 v(xtile_r1.xr1c2_qb)={vdd} v(xtile_r1.xr1c3_q)={vdd} v(xtile_r1.xr1c3_qb)=0
.ic v(xtile_r1.xr2c0_q)=0 v(xtile_r1.xr2c0_qb)={vdd} v(xtile_r1.xr2c1_q)=0 v(xtile_r1.xr2c1_qb)={vdd}
.ic v(xtile_r1.xr2c2_q)=0 v(xtile_r1.xr2c2_qb)={vdd} v(xtile_r1.xr2c3_q)={vdd} v(xtile_r1.xr2c3_qb)=0
.ic v(xtile_r1.xr3c0_q)=0 v(xtile_r1.xr3c0_qb)={vdd} v(xtile_r1.xr3c1_q)=0 v(xtile_r1.xr3c1_qb)={vdd}
.ic v(xtile_r1.xr3c2_q)=0 v(xtile_r1.xr3c2_qb)={vdd} v(xtile_r1.xr3c3_q)={vdd} v(xtile_r1.xr3c3_qb)=0
.ic v(xtile_r2.xr0c0_q)=0 v(xtile_r2.xr0c0_qb)={vdd} v(xtile_r2.xr0c1_q)=0 v(xtile_r2.xr0c1_qb)={vdd}
.ic v(xtile_r2.xr0c2_q)=0 v(xtile_r2.xr0c2_qb)={vdd} v(xtile_r2.xr0c3_q)={vdd} v(xtile_r2.xr0c3_qb)=0
.ic v(xtile_r2.xr1c0_q)=0 v(xtile_r2.xr1c0_qb)={vdd} v(xtile_r2.xr1c1_q)=0 v(xtile_r2.xr1c1_qb)={vdd}
.ic v(xtile_r2.xr1c2_q)=0 v(xtile_r2.xr1c2_qb)={vdd} v(xtile_r2.xr1c3_q)={vdd} v(xtile_r2.xr1c3_qb)=0
.ic v(xtile_r2.xr2c0_q)=0 v(xtile_r2.xr2c0_qb)={vdd} v(xtile_r2.xr2c1_q)=0 v(xtile_r2.xr2c1_qb)={vdd}
.ic v(xtile_r2.xr2c2_q)=0 v(xtile_r2.xr2c2_qb)={vdd} v(xtile_r2.xr2c3_q)={vdd} v(xtile_r2.xr2c3_qb)=0
.ic v(xtile_r2.xr3c0_q)=0 v(xtile_r2.xr3c0_qb)={vdd} v(xtile_r2.xr3c1_q)=0 v(xtile_r2.xr3c1_qb)={vdd}
.ic v(xtile_r2.xr3c2_q)=0 v(xtile_r2.xr3c2_qb)={vdd} v(xtile_r2.xr3c3_q)={vdd} v(xtile_r2.xr3c3_qb)=0
.ic v(xtile_r3.xr0c0_q)=0 v(xtile_r3.xr0c0_qb)={vdd} v(xtile_r3.xr0c1_q)=0 v(xtile_r3.xr0c1_qb)={vdd}
.ic v(xtile_r3.xr0c2_q)=0 v(xtile_r3.xr0c2_qb)={vdd} v(xtile_r3.xr0c3_q)={vdd} v(xtile_r3.xr0c3_qb)=0
.ic v(xtile_r3.xr1c0_q)=0 v(xtile_r3.xr1c0_qb)={vdd} v(xtile_r3.xr1c1_q)=0 v(xtile_r3.xr1c1_qb)={vdd}
.ic v(xtile_r3.xr1c2_q)=0 v(xtile_r3.xr1c2_qb)={vdd} v(xtile_r3.xr1c3_q)={vdd} v(xtile_r3.xr1c3_qb)=0
.ic v(xtile_r3.xr2c0_q)=0 v(xtile_r3.xr2c0_qb)={vdd} v(xtile_r3.xr2c1_q)=0 v(xtile_r3.xr2c1_qb)={vdd}
.ic v(xtile_r3.xr2c2_q)=0 v(xtile_r3.xr2c2_qb)={vdd} v(xtile_r3.xr2c3_q)={vdd} v(xtile_r3.xr2c3_qb)=0
.ic v(xtile_r3.xr3c0_q)=0 v(xtile_r3.xr3c0_qb)={vdd} v(xtile_r3.xr3c1_q)=0 v(xtile_r3.xr3c1_qb)={vdd}
.ic v(xtile_r3.xr3c2_q)=0 v(xtile_r3.xr3c2_qb)={vdd} v(xtile_r3.xr3c3_q)=0 v(xtile_r3.xr3c3_qb)={vdd}

* replica row 16, one extracted replica tile
rrbla_4 rbla_3 rbla_4 2.64
rrblb_4 rblb_3 rblb_4 2.64
xreplica WWL16 RWL16 vdd vdd WBLa WBLb vdd vdd WBLBa WBLBb vdd vdd rbla_4 rblb_4 vdd 0 t8_rtile
.ic v(xreplica.xr0c0_q)=0 v(xreplica.xr0c0_qb)={vdd} v(xreplica.xr0c1_q)={vdd} v(xreplica.xr0c1_qb)=0
.ic v(xreplica.xr0c2_q)=0 v(xreplica.xr0c2_qb)={vdd} v(xreplica.xr0c3_q)={vdd} v(xreplica.xr0c3_qb)=0

* column a periphery
xrda RBLa PCHN SAE SEN Qa vdd 0 t8_colrd
xwra WBLa WBLBa LOW LOW PCHN vdd 0 t8_colwr
xffa LOW Qa 0 0 vdd vdd qfa sky130_fd_sc_hd__dfxtp_1
cqa Qa 0 10f
rforcea force RBLa 1e12

* column b periphery
xrdb RBLb PCHN SAE SEN Qb vdd 0 t8_colrd
xwrb WBLb WBLBb LOW LOW PCHN vdd 0 t8_colwr
xffb LOW Qb 0 0 vdd vdd qfb sky130_fd_sc_hd__dfxtp_1
cqb Qb 0 10f
rforceb force RBLb 1e12

* temperature of the present analysis
btemp tsense 0 v=temper
rtemp tsense 0 1meg

.control
set num_threads=1
save RBLa RBLb SAE RDEN_SD RWL15 Qa Qb vdd force tsense

* sweep the code on the replica row
* The run halts after each code's second read and goes on only while no code has
* passed, so the longer codes are never simulated.
stop when time > 4.45e-08
tran 20p 1025n 0 1n
let vs = v(vdd)[0]
let half = vs/2
let pass = -1
let code = 0
while code < 16
  let first = 2*code
  let second = first + 1
  let tq = 5.0e-9 + 20.0e-9*(first + 1) - 0.6e-9
  meas tran first_a find v(Qa) at=$&tq
  meas tran first_b find v(Qb) at=$&tq
  let tq = 5.0e-9 + 20.0e-9*(second + 1) - 0.6e-9
  meas tran second_a find v(Qa) at=$&tq
  meas tran second_b find v(Qb) at=$&tq
  if first_a < half & second_a < half & first_b > half & second_b > half
    let pass = code
    break
  end
  if code = 15
    break
  end
  let code = code + 1
  delete all
  let tstop = 5.0e-9 + 20.0e-9*(2*code + 1 + 1) - 0.5e-9
  stop when time > $&tstop
  resume
end

* hold the first code read right twice, plus one
let cal = pass + 1
if pass < 0
  let cal = 15
end
if cal > 15
  let cal = 15
end
let last = code
let start = 2*code + 2

* move to the other end of the temperature range and hold the code
* The cells take their data from the initial conditions again at the new temperature.
let first_temp = v(tsense)[0]
let other = -40
if first_temp < 0
  let other = 125
end
echo "first_temp = $&first_temp"
set held = "$&cal"
set passed = "$&pass"
delete all
option temp = $&other
let new = vs*(floor(cal/1) - 2*floor(cal/2))
alter @vc0[pwl] = [ 0 $&new 1 $&new ]
let new = vs*(floor(cal/2) - 2*floor(cal/4))
alter @vc1[pwl] = [ 0 $&new 1 $&new ]
let new = vs*(floor(cal/4) - 2*floor(cal/8))
alter @vc2[pwl] = [ 0 $&new 1 $&new ]
let new = vs*(floor(cal/8) - 2*floor(cal/16))
alter @vc3[pwl] = [ 0 $&new 1 $&new ]
stop when time > 4.5e-09
tran 20p 385n 0 1n

* carry the code into the new analysis's plot
let vs = v(vdd)[0]
let half = vs/2
let cal = $held
let pass = $passed
let last = cal
let start = 0

* read word 0, then word 15, at the held code
let tsel = 5.0e-9 + 20.0e-9*start + 1.0e-9
let tsel2 = tsel + 0.2e-9
alter @vselr[pwl] = [ 0 $&vs $&tsel $&vs $&tsel2 0 ]
let taddr = 5.0e-9 + 20.0e-9*(start + 1) + 0.75e-9
let taddr2 = taddr + 0.2e-9
alter @va0[pwl] = [ 0 0 $&taddr 0 $&taddr2 $&vs ]
alter @va1[pwl] = [ 0 0 $&taddr 0 $&taddr2 $&vs ]
alter @va2[pwl] = [ 0 0 $&taddr 0 $&taddr2 $&vs ]
alter @va3[pwl] = [ 0 0 $&taddr 0 $&taddr2 $&vs ]
let tcode = 5.0e-9 + 20.0e-9*start + 0.75e-9
let tcode2 = tcode + 0.2e-9
let old = vs*(floor(last/1) - 2*floor(last/2))
let new = vs*(floor(cal/1) - 2*floor(cal/2))
alter @vc0[pwl] = [ 0 $&old $&tcode $&old $&tcode2 $&new ]
let old = vs*(floor(last/2) - 2*floor(last/4))
let new = vs*(floor(cal/2) - 2*floor(cal/4))
alter @vc1[pwl] = [ 0 $&old $&tcode $&old $&tcode2 $&new ]
let old = vs*(floor(last/4) - 2*floor(last/8))
let new = vs*(floor(cal/4) - 2*floor(cal/8))
alter @vc2[pwl] = [ 0 $&old $&tcode $&old $&tcode2 $&new ]
let old = vs*(floor(last/8) - 2*floor(last/16))
let new = vs*(floor(cal/8) - 2*floor(cal/16))
alter @vc3[pwl] = [ 0 $&old $&tcode $&old $&tcode2 $&new ]
delete all
let tstop = 5.0e-9 + 20.0e-9*(start + 1 + 1) - 0.5e-9
stop when time > $&tstop
resume
let tq = 5.0e-9 + 20.0e-9*(start + 1) - 0.6e-9
meas tran word0_a find v(Qa) at=$&tq
meas tran word0_b find v(Qb) at=$&tq
let tq = 5.0e-9 + 20.0e-9*(start + 1 + 1) - 0.6e-9
meas tran word15_a find v(Qa) at=$&tq
meas tran word15_b find v(Qb) at=$&tq
let misreads = 0
if word0_a < half
  let misreads = misreads + 1
end
if word0_b < half
  let misreads = misreads + 1
end
if word15_a > half
  let misreads = misreads + 1
end
if word15_b > half
  let misreads = misreads + 1
end
let tc = 5.0e-9 + 20.0e-9*(start + 1)
meas tran trden when v(RDEN_SD)=$&half rise=1 td=$&tc
meas tran tsae when v(SAE)=$&half rise=1 td=$&tc
meas tran trwl when v(RWL15)=$&half rise=1 td=$&tc
let sae_held = tsae - trden
let rwl_read = trwl - trden
let sae_read = tsae
let read_start = trden

* time one code up on the delay line alone, with no wordline
* At code 15 the step is taken from code 14 instead.
alter @vrdend[pwl] = [ 0 0 1 0 ]
let step_code = cal + 1 - 2*floor(cal/15)
let tcode = 5.0e-9 + 20.0e-9*(start + 2) + 0.75e-9
let tcode2 = tcode + 0.2e-9
let old = vs*(floor(cal/1) - 2*floor(cal/2))
let new = vs*(floor(step_code/1) - 2*floor(step_code/2))
alter @vc0[pwl] = [ 0 $&old $&tcode $&old $&tcode2 $&new ]
let old = vs*(floor(cal/2) - 2*floor(cal/4))
let new = vs*(floor(step_code/2) - 2*floor(step_code/4))
alter @vc1[pwl] = [ 0 $&old $&tcode $&old $&tcode2 $&new ]
let old = vs*(floor(cal/4) - 2*floor(cal/8))
let new = vs*(floor(step_code/4) - 2*floor(step_code/8))
alter @vc2[pwl] = [ 0 $&old $&tcode $&old $&tcode2 $&new ]
let old = vs*(floor(cal/8) - 2*floor(cal/16))
let new = vs*(floor(step_code/8) - 2*floor(step_code/16))
alter @vc3[pwl] = [ 0 $&old $&tcode $&old $&tcode2 $&new ]
delete all
let tstop = 5.0e-9 + 20.0e-9*(start + 2 + 1) - 0.5e-9
stop when time > $&tstop
resume
let tc = 5.0e-9 + 20.0e-9*(start + 2)
meas tran trden when v(RDEN_SD)=$&half rise=1 td=$&tc
meas tran tsae when v(SAE)=$&half rise=1 td=$&tc
let sae_step = tsae - trden

* find each column's slack on word 15
* Each read delays the decoder's RDEN by the middle of the wider of the two
* columns' bounds and narrows both, because every read judges both columns.
* No column can read right once the wordline rises after SAE.
let tcode = 5.0e-9 + 20.0e-9*(start + 3) + 0.75e-9
let tcode2 = tcode + 0.2e-9
let old = vs*(floor(step_code/1) - 2*floor(step_code/2))
let new = vs*(floor(cal/1) - 2*floor(cal/2))
alter @vc0[pwl] = [ 0 $&old $&tcode $&old $&tcode2 $&new ]
let old = vs*(floor(step_code/2) - 2*floor(step_code/4))
let new = vs*(floor(cal/2) - 2*floor(cal/4))
alter @vc1[pwl] = [ 0 $&old $&tcode $&old $&tcode2 $&new ]
let old = vs*(floor(step_code/4) - 2*floor(step_code/8))
let new = vs*(floor(cal/4) - 2*floor(cal/8))
alter @vc2[pwl] = [ 0 $&old $&tcode $&old $&tcode2 $&new ]
let old = vs*(floor(step_code/8) - 2*floor(step_code/16))
let new = vs*(floor(cal/8) - 2*floor(cal/16))
alter @vc3[pwl] = [ 0 $&old $&tcode $&old $&tcode2 $&new ]
let lo_a = 0
let lo_b = 0
let hi_a = sae_held
let hi_b = sae_held
let rwl_a = rwl_read
let rwl_b = rwl_read
let fine = sae_held/64
let cycle = start + 3
let reads = 0
let sae_sum = 0
while reads < 16
  let wide_a = hi_a - lo_a
  let wide_b = hi_b - lo_b
  if wide_a <= fine & wide_b <= fine
    break
  end
  let late = (lo_b + hi_b)/2
  if wide_a > wide_b
    let late = (lo_a + hi_a)/2
  end
  let trise = 5.0e-9 + 20.0e-9*cycle + 2.0e-9 + late
  let trise2 = trise + 0.5e-9
  let tfall = 5.0e-9 + 20.0e-9*cycle + 10.7e-9
  let tfall2 = tfall + 0.2e-9
  alter @vrdend[pwl] = [ 0 0 $&trise 0 $&trise2 $&vs $&tfall $&vs $&tfall2 0 ]
  delete all
  let tstop = 5.0e-9 + 20.0e-9*(cycle + 1) - 0.5e-9
  stop when time > $&tstop
  resume
  let tq = 5.0e-9 + 20.0e-9*(cycle + 1) - 0.6e-9
  meas tran read_a find v(Qa) at=$&tq
  meas tran read_b find v(Qb) at=$&tq
  let tc = 5.0e-9 + 20.0e-9*(cycle)
  meas tran trden when v(RDEN_SD)=$&half rise=1 td=$&tc
  meas tran tsae when v(SAE)=$&half rise=1 td=$&tc
  meas tran trwl when v(RWL15)=$&half rise=1 td=$&tc
  let rwl = trwl - trden
  let sae_sum = sae_sum + tsae - trden
  echo "slack read $&reads: RDEN late $&late s, RWL15 $&rwl s, Q $&read_a $&read_b"
  if read_a < half
    if late > lo_a
      let lo_a = late
      let rwl_a = rwl
    end
  else
    if late < hi_a
      let hi_a = late
    end
  end
  if read_b < half
    if late > lo_b
      let lo_b = late
      let rwl_b = rwl
    end
  else
    if late < hi_b
      let hi_b = late
    end
  end
  let cycle = cycle + 1
  let reads = reads + 1
end

* print the figures of the held code
* A column that misread at the held code has no slack.
let slack_a_ps = 1e12*(rwl_a - rwl_read)
if word15_a > half
  let slack_a_ps = 0
end
let slack_b_ps = 1e12*(rwl_b - rwl_read)
if word15_b > half
  let slack_b_ps = 0
end
if slack_b_ps < slack_a_ps
  let slack_ps = slack_b_ps
else
  let slack_ps = slack_a_ps
end
* Take the step against the mean SAE delay of the slack reads: against the word 15
* read alone it moved by a tenth with the sense headers' timing at ss_1v40_m40.
let step_ps = 1e12*abs(sae_step - sae_sum/reads)
let slack_steps = slack_ps/step_ps
let sae_ps = 1e12*sae_held
let slack_reads = reads
echo "code = $&cal"
echo "pass_code = $&pass"
echo "misreads = $&misreads"
print slack_a_ps slack_b_ps slack_ps step_ps slack_steps sae_ps slack_reads

wrdata drift_run.txt v(RBLa) v(RBLb) v(SAE) v(RDEN_SD)
let marks = vector(5)
let marks[0] = cal
let marks[1] = vs
let marks[2] = read_start
let marks[3] = sae_read
let marks[4] = misreads
wrdata drift_marks.txt marks

* find each column's sense trip point
* Both bitlines ramp down with every input held, the precharge off and the sense
* header on, while SAE is forced to a fast clock, so each latch reads its own sense
* inverter at every step of the ramp.
delete all
alter @va0[pwl] = [ 0 0 1 0 ]
alter @va1[pwl] = [ 0 0 1 0 ]
alter @va2[pwl] = [ 0 0 1 0 ]
alter @va3[pwl] = [ 0 0 1 0 ]
alter @vselr[pwl] = [ 0 0 1 0 ]
alter @vrdend[pwl] = [ 0 0 1 0 ]
alter @vrdens[pwl] = [ 0 0 1 0 ]
alter @vc0[pwl] = [ 0 0 1 0 ]
alter @vc1[pwl] = [ 0 0 1 0 ]
alter @vc2[pwl] = [ 0 0 1 0 ]
alter @vc3[pwl] = [ 0 0 1 0 ]
alter @vpchn[pwl] = [ 0 $&vs 1 $&vs ]
alter @vsen[pwl] = [ 0 $&vs 1 $&vs ]
alter rforcea = 1
alter rforceb = 1
alter rsaeforce = 1
stop when time > 25n when v(Qa) < $&half when v(Qb) < $&half
tran 20p 310n 0 0.4n
let turned = time[length(time) - 1]
if turned < 309e-9
  delete all
  let tend = turned + 35e-9
  stop when time > $&tend
  resume
end
wrdata drift_trip.txt v(force) v(SAE) v(Qa) v(Qb)
shell python3 $ROOT/measure/cpu.py
.endc
.end
