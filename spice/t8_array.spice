* t8_array
* Typed out by scripts/gen_array.py: edit the script, not this file.
* Row 16 is the replica row, placed past row 15 at the far end of the read bitlines.
* The extraction of t8_tile and of the replica row's t8_rtile carries the capacitance inside
* each tile. Only the wire resistance between tiles is added here, from the drawn pitches
* (cell 5.95 um x 1.60 um, a 1.50 um tap row every four rows), metal-1 wordlines 0.23 um
* and metal-2 bitlines 0.26 um wide, at 0.125 ohm/sq.

.subckt t8_array WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14
+ WWL15 WWL16 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ RWL16 WBL0 WBL1 WBL2 WBL3 WBL4 WBL5 WBL6 WBL7 WBL8 WBL9 WBL10 WBL11 WBL12 WBL13 WBL14 WBL15 WBLB0
+ WBLB1 WBLB2 WBLB3 WBLB4 WBLB5 WBLB6 WBLB7 WBLB8 WBLB9 WBLB10 WBLB11 WBLB12 WBLB13 WBLB14 WBLB15
+ RBL0 RBL1 RBL2 RBL3 RBL4 RBL5 RBL6 RBL7 RBL8 RBL9 RBL10 RBL11 RBL12 RBL13 RBL14 RBL15 VDD VSS

* words 0 to 15
xtile_r0c0 WWL0 WWL1 WWL2 WWL3 RWL0 RWL1 RWL2 RWL3 WBL0 WBL1 WBL2 WBL3 WBLB0 WBLB1 WBLB2 WBLB3 RBL0
+ RBL1 RBL2 RBL3 VDD VSS t8_tile
xtile_r0c1 wwl0_1 wwl1_1 wwl2_1 wwl3_1 rwl0_1 rwl1_1 rwl2_1 rwl3_1 WBL4 WBL5 WBL6 WBL7 WBLB4 WBLB5
+ WBLB6 WBLB7 RBL4 RBL5 RBL6 RBL7 VDD VSS t8_tile
xtile_r0c2 wwl0_2 wwl1_2 wwl2_2 wwl3_2 rwl0_2 rwl1_2 rwl2_2 rwl3_2 WBL8 WBL9 WBL10 WBL11 WBLB8 WBLB9
+ WBLB10 WBLB11 RBL8 RBL9 RBL10 RBL11 VDD VSS t8_tile
xtile_r0c3 wwl0_3 wwl1_3 wwl2_3 wwl3_3 rwl0_3 rwl1_3 rwl2_3 rwl3_3 WBL12 WBL13 WBL14 WBL15 WBLB12
+ WBLB13 WBLB14 WBLB15 RBL12 RBL13 RBL14 RBL15 VDD VSS t8_tile
xtile_r1c0 WWL4 WWL5 WWL6 WWL7 RWL4 RWL5 RWL6 RWL7 WBL0 WBL1 WBL2 WBL3 WBLB0 WBLB1 WBLB2 WBLB3
+ rbl0_1 rbl1_1 rbl2_1 rbl3_1 VDD VSS t8_tile
xtile_r1c1 wwl4_1 wwl5_1 wwl6_1 wwl7_1 rwl4_1 rwl5_1 rwl6_1 rwl7_1 WBL4 WBL5 WBL6 WBL7 WBLB4 WBLB5
+ WBLB6 WBLB7 rbl4_1 rbl5_1 rbl6_1 rbl7_1 VDD VSS t8_tile
xtile_r1c2 wwl4_2 wwl5_2 wwl6_2 wwl7_2 rwl4_2 rwl5_2 rwl6_2 rwl7_2 WBL8 WBL9 WBL10 WBL11 WBLB8 WBLB9
+ WBLB10 WBLB11 rbl8_1 rbl9_1 rbl10_1 rbl11_1 VDD VSS t8_tile
xtile_r1c3 wwl4_3 wwl5_3 wwl6_3 wwl7_3 rwl4_3 rwl5_3 rwl6_3 rwl7_3 WBL12 WBL13 WBL14 WBL15 WBLB12
+ WBLB13 WBLB14 WBLB15 rbl12_1 rbl13_1 rbl14_1 rbl15_1 VDD VSS t8_tile
xtile_r2c0 WWL8 WWL9 WWL10 WWL11 RWL8 RWL9 RWL10 RWL11 WBL0 WBL1 WBL2 WBL3 WBLB0 WBLB1 WBLB2 WBLB3
+ rbl0_2 rbl1_2 rbl2_2 rbl3_2 VDD VSS t8_tile
xtile_r2c1 wwl8_1 wwl9_1 wwl10_1 wwl11_1 rwl8_1 rwl9_1 rwl10_1 rwl11_1 WBL4 WBL5 WBL6 WBL7 WBLB4
+ WBLB5 WBLB6 WBLB7 rbl4_2 rbl5_2 rbl6_2 rbl7_2 VDD VSS t8_tile
xtile_r2c2 wwl8_2 wwl9_2 wwl10_2 wwl11_2 rwl8_2 rwl9_2 rwl10_2 rwl11_2 WBL8 WBL9 WBL10 WBL11 WBLB8
+ WBLB9 WBLB10 WBLB11 rbl8_2 rbl9_2 rbl10_2 rbl11_2 VDD VSS t8_tile
xtile_r2c3 wwl8_3 wwl9_3 wwl10_3 wwl11_3 rwl8_3 rwl9_3 rwl10_3 rwl11_3 WBL12 WBL13 WBL14 WBL15
+ WBLB12 WBLB13 WBLB14 WBLB15 rbl12_2 rbl13_2 rbl14_2 rbl15_2 VDD VSS t8_tile
xtile_r3c0 WWL12 WWL13 WWL14 WWL15 RWL12 RWL13 RWL14 RWL15 WBL0 WBL1 WBL2 WBL3 WBLB0 WBLB1 WBLB2
+ WBLB3 rbl0_3 rbl1_3 rbl2_3 rbl3_3 VDD VSS t8_tile
xtile_r3c1 wwl12_1 wwl13_1 wwl14_1 wwl15_1 rwl12_1 rwl13_1 rwl14_1 rwl15_1 WBL4 WBL5 WBL6 WBL7 WBLB4
+ WBLB5 WBLB6 WBLB7 rbl4_3 rbl5_3 rbl6_3 rbl7_3 VDD VSS t8_tile
xtile_r3c2 wwl12_2 wwl13_2 wwl14_2 wwl15_2 rwl12_2 rwl13_2 rwl14_2 rwl15_2 WBL8 WBL9 WBL10 WBL11
+ WBLB8 WBLB9 WBLB10 WBLB11 rbl8_3 rbl9_3 rbl10_3 rbl11_3 VDD VSS t8_tile
xtile_r3c3 wwl12_3 wwl13_3 wwl14_3 wwl15_3 rwl12_3 rwl13_3 rwl14_3 rwl15_3 WBL12 WBL13 WBL14 WBL15
+ WBLB12 WBLB13 WBLB14 WBLB15 rbl12_3 rbl13_3 rbl14_3 rbl15_3 VDD VSS t8_tile

* replica row 16
xreplica_c0 WWL16 RWL16 WBL0 WBL1 WBL2 WBL3 WBLB0 WBLB1 WBLB2 WBLB3 rbl0_4 rbl1_4 rbl2_4 rbl3_4 VDD
+ VSS t8_rtile
xreplica_c1 wwl16_1 rwl16_1 WBL4 WBL5 WBL6 WBL7 WBLB4 WBLB5 WBLB6 WBLB7 rbl4_4 rbl5_4 rbl6_4 rbl7_4
+ VDD VSS t8_rtile
xreplica_c2 wwl16_2 rwl16_2 WBL8 WBL9 WBL10 WBL11 WBLB8 WBLB9 WBLB10 WBLB11 rbl8_4 rbl9_4 rbl10_4
+ rbl11_4 VDD VSS t8_rtile
xreplica_c3 wwl16_3 rwl16_3 WBL12 WBL13 WBL14 WBL15 WBLB12 WBLB13 WBLB14 WBLB15 rbl12_4 rbl13_4
+ rbl14_4 rbl15_4 VDD VSS t8_rtile

* wordline resistance, one tile a step
rwwl0_1 WWL0 wwl0_1 12.9
rwwl0_2 wwl0_1 wwl0_2 12.9
rwwl0_3 wwl0_2 wwl0_3 12.9
rrwl0_1 RWL0 rwl0_1 12.9
rrwl0_2 rwl0_1 rwl0_2 12.9
rrwl0_3 rwl0_2 rwl0_3 12.9
rwwl1_1 WWL1 wwl1_1 12.9
rwwl1_2 wwl1_1 wwl1_2 12.9
rwwl1_3 wwl1_2 wwl1_3 12.9
rrwl1_1 RWL1 rwl1_1 12.9
rrwl1_2 rwl1_1 rwl1_2 12.9
rrwl1_3 rwl1_2 rwl1_3 12.9
rwwl2_1 WWL2 wwl2_1 12.9
rwwl2_2 wwl2_1 wwl2_2 12.9
rwwl2_3 wwl2_2 wwl2_3 12.9
rrwl2_1 RWL2 rwl2_1 12.9
rrwl2_2 rwl2_1 rwl2_2 12.9
rrwl2_3 rwl2_2 rwl2_3 12.9
rwwl3_1 WWL3 wwl3_1 12.9
rwwl3_2 wwl3_1 wwl3_2 12.9
rwwl3_3 wwl3_2 wwl3_3 12.9
rrwl3_1 RWL3 rwl3_1 12.9
rrwl3_2 rwl3_1 rwl3_2 12.9
rrwl3_3 rwl3_2 rwl3_3 12.9
rwwl4_1 WWL4 wwl4_1 12.9
rwwl4_2 wwl4_1 wwl4_2 12.9
rwwl4_3 wwl4_2 wwl4_3 12.9
rrwl4_1 RWL4 rwl4_1 12.9
rrwl4_2 rwl4_1 rwl4_2 12.9
rrwl4_3 rwl4_2 rwl4_3 12.9
rwwl5_1 WWL5 wwl5_1 12.9
rwwl5_2 wwl5_1 wwl5_2 12.9
rwwl5_3 wwl5_2 wwl5_3 12.9
rrwl5_1 RWL5 rwl5_1 12.9
rrwl5_2 rwl5_1 rwl5_2 12.9
rrwl5_3 rwl5_2 rwl5_3 12.9
rwwl6_1 WWL6 wwl6_1 12.9
rwwl6_2 wwl6_1 wwl6_2 12.9
rwwl6_3 wwl6_2 wwl6_3 12.9
rrwl6_1 RWL6 rwl6_1 12.9
rrwl6_2 rwl6_1 rwl6_2 12.9
rrwl6_3 rwl6_2 rwl6_3 12.9
rwwl7_1 WWL7 wwl7_1 12.9
rwwl7_2 wwl7_1 wwl7_2 12.9
rwwl7_3 wwl7_2 wwl7_3 12.9
rrwl7_1 RWL7 rwl7_1 12.9
rrwl7_2 rwl7_1 rwl7_2 12.9
rrwl7_3 rwl7_2 rwl7_3 12.9
rwwl8_1 WWL8 wwl8_1 12.9
rwwl8_2 wwl8_1 wwl8_2 12.9
rwwl8_3 wwl8_2 wwl8_3 12.9
rrwl8_1 RWL8 rwl8_1 12.9
rrwl8_2 rwl8_1 rwl8_2 12.9
rrwl8_3 rwl8_2 rwl8_3 12.9
rwwl9_1 WWL9 wwl9_1 12.9
rwwl9_2 wwl9_1 wwl9_2 12.9
rwwl9_3 wwl9_2 wwl9_3 12.9
rrwl9_1 RWL9 rwl9_1 12.9
rrwl9_2 rwl9_1 rwl9_2 12.9
rrwl9_3 rwl9_2 rwl9_3 12.9
rwwl10_1 WWL10 wwl10_1 12.9
rwwl10_2 wwl10_1 wwl10_2 12.9
rwwl10_3 wwl10_2 wwl10_3 12.9
rrwl10_1 RWL10 rwl10_1 12.9
rrwl10_2 rwl10_1 rwl10_2 12.9
rrwl10_3 rwl10_2 rwl10_3 12.9
rwwl11_1 WWL11 wwl11_1 12.9
rwwl11_2 wwl11_1 wwl11_2 12.9
rwwl11_3 wwl11_2 wwl11_3 12.9
rrwl11_1 RWL11 rwl11_1 12.9
rrwl11_2 rwl11_1 rwl11_2 12.9
rrwl11_3 rwl11_2 rwl11_3 12.9
rwwl12_1 WWL12 wwl12_1 12.9
rwwl12_2 wwl12_1 wwl12_2 12.9
rwwl12_3 wwl12_2 wwl12_3 12.9
rrwl12_1 RWL12 rwl12_1 12.9
rrwl12_2 rwl12_1 rwl12_2 12.9
rrwl12_3 rwl12_2 rwl12_3 12.9
rwwl13_1 WWL13 wwl13_1 12.9
rwwl13_2 wwl13_1 wwl13_2 12.9
rwwl13_3 wwl13_2 wwl13_3 12.9
rrwl13_1 RWL13 rwl13_1 12.9
rrwl13_2 rwl13_1 rwl13_2 12.9
rrwl13_3 rwl13_2 rwl13_3 12.9
rwwl14_1 WWL14 wwl14_1 12.9
rwwl14_2 wwl14_1 wwl14_2 12.9
rwwl14_3 wwl14_2 wwl14_3 12.9
rrwl14_1 RWL14 rwl14_1 12.9
rrwl14_2 rwl14_1 rwl14_2 12.9
rrwl14_3 rwl14_2 rwl14_3 12.9
rwwl15_1 WWL15 wwl15_1 12.9
rwwl15_2 wwl15_1 wwl15_2 12.9
rwwl15_3 wwl15_2 wwl15_3 12.9
rrwl15_1 RWL15 rwl15_1 12.9
rrwl15_2 rwl15_1 rwl15_2 12.9
rrwl15_3 rwl15_2 rwl15_3 12.9
rwwl16_1 WWL16 wwl16_1 12.9
rwwl16_2 wwl16_1 wwl16_2 12.9
rwwl16_3 wwl16_2 wwl16_3 12.9
rrwl16_1 RWL16 rwl16_1 12.9
rrwl16_2 rwl16_1 rwl16_2 12.9
rrwl16_3 rwl16_2 rwl16_3 12.9

* read bitline resistance, one tile a step, then on to the replica row
rrbl0_1 RBL0 rbl0_1 3.8
rrbl0_2 rbl0_1 rbl0_2 3.8
rrbl0_3 rbl0_2 rbl0_3 3.8
rrbl0_4 rbl0_3 rbl0_4 2.64
rrbl1_1 RBL1 rbl1_1 3.8
rrbl1_2 rbl1_1 rbl1_2 3.8
rrbl1_3 rbl1_2 rbl1_3 3.8
rrbl1_4 rbl1_3 rbl1_4 2.64
rrbl2_1 RBL2 rbl2_1 3.8
rrbl2_2 rbl2_1 rbl2_2 3.8
rrbl2_3 rbl2_2 rbl2_3 3.8
rrbl2_4 rbl2_3 rbl2_4 2.64
rrbl3_1 RBL3 rbl3_1 3.8
rrbl3_2 rbl3_1 rbl3_2 3.8
rrbl3_3 rbl3_2 rbl3_3 3.8
rrbl3_4 rbl3_3 rbl3_4 2.64
rrbl4_1 RBL4 rbl4_1 3.8
rrbl4_2 rbl4_1 rbl4_2 3.8
rrbl4_3 rbl4_2 rbl4_3 3.8
rrbl4_4 rbl4_3 rbl4_4 2.64
rrbl5_1 RBL5 rbl5_1 3.8
rrbl5_2 rbl5_1 rbl5_2 3.8
rrbl5_3 rbl5_2 rbl5_3 3.8
rrbl5_4 rbl5_3 rbl5_4 2.64
rrbl6_1 RBL6 rbl6_1 3.8
rrbl6_2 rbl6_1 rbl6_2 3.8
rrbl6_3 rbl6_2 rbl6_3 3.8
rrbl6_4 rbl6_3 rbl6_4 2.64
rrbl7_1 RBL7 rbl7_1 3.8
rrbl7_2 rbl7_1 rbl7_2 3.8
rrbl7_3 rbl7_2 rbl7_3 3.8
rrbl7_4 rbl7_3 rbl7_4 2.64
rrbl8_1 RBL8 rbl8_1 3.8
rrbl8_2 rbl8_1 rbl8_2 3.8
rrbl8_3 rbl8_2 rbl8_3 3.8
rrbl8_4 rbl8_3 rbl8_4 2.64
rrbl9_1 RBL9 rbl9_1 3.8
rrbl9_2 rbl9_1 rbl9_2 3.8
rrbl9_3 rbl9_2 rbl9_3 3.8
rrbl9_4 rbl9_3 rbl9_4 2.64
rrbl10_1 RBL10 rbl10_1 3.8
rrbl10_2 rbl10_1 rbl10_2 3.8
rrbl10_3 rbl10_2 rbl10_3 3.8
rrbl10_4 rbl10_3 rbl10_4 2.64
rrbl11_1 RBL11 rbl11_1 3.8
rrbl11_2 rbl11_1 rbl11_2 3.8
rrbl11_3 rbl11_2 rbl11_3 3.8
rrbl11_4 rbl11_3 rbl11_4 2.64
rrbl12_1 RBL12 rbl12_1 3.8
rrbl12_2 rbl12_1 rbl12_2 3.8
rrbl12_3 rbl12_2 rbl12_3 3.8
rrbl12_4 rbl12_3 rbl12_4 2.64
rrbl13_1 RBL13 rbl13_1 3.8
rrbl13_2 rbl13_1 rbl13_2 3.8
rrbl13_3 rbl13_2 rbl13_3 3.8
rrbl13_4 rbl13_3 rbl13_4 2.64
rrbl14_1 RBL14 rbl14_1 3.8
rrbl14_2 rbl14_1 rbl14_2 3.8
rrbl14_3 rbl14_2 rbl14_3 3.8
rrbl14_4 rbl14_3 rbl14_4 2.64
rrbl15_1 RBL15 rbl15_1 3.8
rrbl15_2 rbl15_1 rbl15_2 3.8
rrbl15_3 rbl15_2 rbl15_3 3.8
rrbl15_4 rbl15_3 rbl15_4 2.64

.ends t8_array
