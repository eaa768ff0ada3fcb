* t8_colslice: two column slices, the second mirrored

.subckt t8_colslice WBL0 WBLB0 RBL0 WDATA0 Q0 WBL1 WBLB1 RBL1 WDATA1 Q1 WREN PCH_WN PCH_N SEN SAE VDD VSS
xwr0 WBL0 WBLB0 WDATA0 WREN PCH_WN VDD VSS t8_colwr
xrd0 RBL0 PCH_N SAE SEN Q0 VDD VSS t8_colrd
xwr1 WBL1 WBLB1 WDATA1 WREN PCH_WN VDD VSS t8_colwr
xrd1 RBL1 PCH_N SAE SEN Q1 VDD VSS t8_colrd
.ends
