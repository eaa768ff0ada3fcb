* t8_tile wire estimates

* Stand-in for the wiring inside one 4 x 4 tile while the tile is a schematic. It sits beside
* each t8_tile instance in the level above and goes away once the drawn tile is extracted.
* Wordlines 3 fF (four cells of metal-1), bitlines 2.2 fF (four cells of metal-2).
.subckt t8_tile_load WWL0 WWL1 WWL2 WWL3 RWL0 RWL1 RWL2 RWL3 WBL0 WBL1 WBL2 WBL3 WBLB0 WBLB1
+ WBLB2 WBLB3 RBL0 RBL1 RBL2 RBL3 VDD VSS
cwwl0 WWL0 VSS 3f
cwwl1 WWL1 VSS 3f
cwwl2 WWL2 VSS 3f
cwwl3 WWL3 VSS 3f
crwl0 RWL0 VSS 3f
crwl1 RWL1 VSS 3f
crwl2 RWL2 VSS 3f
crwl3 RWL3 VSS 3f
cwbl0 WBL0 VSS 2.2f
cwbl1 WBL1 VSS 2.2f
cwbl2 WBL2 VSS 2.2f
cwbl3 WBL3 VSS 2.2f
cwblb0 WBLB0 VSS 2.2f
cwblb1 WBLB1 VSS 2.2f
cwblb2 WBLB2 VSS 2.2f
cwblb3 WBLB3 VSS 2.2f
crbl0 RBL0 VSS 2.2f
crbl1 RBL1 VSS 2.2f
crbl2 RBL2 VSS 2.2f
crbl3 RBL3 VSS 2.2f
.ends t8_tile_load
