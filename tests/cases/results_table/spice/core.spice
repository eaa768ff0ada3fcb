* demo core: one tile, one read column, the control
.subckt demo_core A B VDD VSS
xtile A B VDD VSS t8_tile
xcol A
+ B VDD VSS t8_colrd
xctrl A B VDD VSS t8_ctrl params: size=2
xbuf A VSS VSS VDD VDD B sky130_fd_sc_hd__buf_2
.ends demo_core
