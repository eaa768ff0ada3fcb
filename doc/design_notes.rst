Design notes
============

Each entry is a failure met while designing, with its cause and the fix that was made. Figures
name the bench and corner that gave them, and all of them come from schematics.

Off currents at ff_1v95_125
---------------------------

The devleak bench measures each device's off current per micrometre of width at Vds = VDD and
Vgs = 0. These figures sized the cell before any other run.

=========  ============  ============  ============  ============
device     L = 0.15 um   L = 0.25 um   L = 0.35 um   L = 0.5 um
=========  ============  ============  ============  ============
nfet_01v8  0.21 nA/um    0.032 nA/um   0.046 nA/um   0.044 nA/um
pfet_01v8  195 nA/um     0.048 nA/um   0.016 nA/um   0.015 nA/um
=========  ============  ============  ============  ============

The pMOS at the minimum length is three orders of magnitude leakier than at 0.25 um, so the cell's
pull-ups PL0 and PL1 take L = 0.35 um. The nMOS leaks little at any length, so the access devices,
pull-downs and read port keep L = 0.15 um.

Row decoder built from kit cells was too slow
---------------------------------------------

The first row decoder used kit NOR predecoders and and2_4 drivers. At ss_1v40_m40 predecode took up
to 2.2 ns and RDEN to read wordline 0.88 ns, about 5 ns from CLK to the wordline against a 3.8 ns
budget. The cause is the kit cells' high-threshold pMOS stacks at 1.4 V and -40 C. The decoder was
rebuilt from standard-threshold NAND gates, with SEL_R moved onto the enables. RDEN to read
wordline is now 0.56 ns at ss_1v40_m40 and 0.23 ns at tt (a bench of the decoder alone).

Replica wordline slower than a data wordline
--------------------------------------------

With dummy loads equal to 15 row-gate inputs, the replica wordline rose 25 ps after a data
wordline at ss. A dummy device with source and drain tied to a rail loads its driver more than
a stacked gate input. Twelve dummy gate widths bring row 16 within 3 ps of row 0 at ss and tt.

Leak bench lost its write at ff_1v95_125
----------------------------------------

Writing 0 into all 17 rows at once left every cell at 1 at ff_1v95_125. The operating point left
the cells near their metastable point, they settled to 1 before the wordlines rose, and 17 cells
together then discharged the floating WBLB of each column, so both bitlines ended low. The bench
now writes one row a cycle, as the macro does, and reports array_ua only after it has read back
one cell of every row and column.

Port order of the d_cosim vectors
---------------------------------

ngspice's d_cosim puts the first node of an instance's list on the top bit of the module's vector,
for Verilator and Icarus alike. The first macro netlist listed the clock first, which put it on
q[15]. Every instance now lists its nodes from the top bit down.

Two co-simulations in one deck crashed ngspice
----------------------------------------------

The macro bench holds the calibration logic (Verilator) and the bench core (Icarus). ngspice
warned of a duplicate value in cm_irreversible() and stopped with a segmentation fault at the
first time step. Giving the bench core's model irreversible=2 keeps the two apart.

vlnggen names its library after a .v file
-----------------------------------------

With SystemVerilog sources only, vlnggen writes its library as .so in the working folder. The
Makefile moves that file to build/cosim/tonwell8_cal.so.
