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

Bench core running its own clock voided the runs
------------------------------------------------

The first bench core generated the clock inside Icarus with delays. ngspice then rejected time
steps that Icarus had already passed, reported time-reversal errors, and signoff voided the runs
(macro at tt, ss_1v40_m40 and ff_1v95_125, whose waveforms still read back 512 bits). A pulse
source now makes the clock, and the core only gates it through a kit and2_4, changing the gate
while the source clock is low. The tt and fs macro runs and the tt recal run were then free of the
error, but the recal run at ss_1v40_m40 still reported it after the clock restart.

Icarus still kept a time of its own, and its shim reports an error whenever ngspice hands it an
earlier time than the last one it reached. The bench core is now built by Verilator with no
timing, like the calibration logic. It counts the source clock's edges for the recal bench's stop
and restart (falling edges 90 and 150, at 1820 ns and 3020 ns) and has no notion of time, so a
rejected analog step cannot put it ahead. A deck of the core and the calibration logic alone shows
the gate closing at 1821.7 ns, opening at 3021.7 ns and RECAL rising at 3081.7 ns, as before.
At ss_1v40_m40 d_cosim still prints "XSPICE time is behind vtime" for the bench core 15 to 18
times a run, when an accepted step ends before the time of an event already handed over. The core
has no time of its own and acts only on edges, so the message is a notice there, and signoff did
not void those runs.

Two Verilator libraries ran one model
-------------------------------------

With the bench core built by vlnggen as well, the first macro runs never calibrated at any corner:
READY stayed low and the bench core gave up after 100 cycles. d_cosim opens each library with
RTLD_GLOBAL, and every vlnggen library defines the same Verilator class names, so the second
library's calls bound to the first library's model. The Makefile now links each library again from
vlnggen's objects with a version script that exports Cosim_setup alone. A deck of the two
libraries alone then shows the calibration stepping its select, read and code outputs while the
bench core gates the clock.

vlnggen names its library after a .v file
-----------------------------------------

With SystemVerilog sources only, vlnggen writes its library as .so in the working folder. The
Makefile takes no file from it by name, and links build/cosim/tonwell8_cal.so and the bench cores
itself from vlnggen's objects (see the note on two Verilator libraries below).

Macro bench took an hour of CPU a corner
----------------------------------------

The first macro bench ran for 50 CPU-minutes at tt. Two causes added up. ngspice caps the time step
at the print step when no maximum is given, so 2.7 us at a 50 ps print step forced 54,000 steps
even through quiet stretches, and XSPICE lowers trtol to 1 whenever a deck holds code models. The
deck now gives a maximum step of 1 ns and sets xtrtol=7. The supplies ramp up from zero under
``uic``, because the operating point of about 5,400 devices with gmin stepping took several
minutes and left the cell latches near their metastable point.

Loading the netlist alone grows with the square of the device count, because the kit's models
sit inside each device's subcircuit and are copied for every instance: 500 devices load in 3.4 s,
1,000 in 14.5 s and 2,000 in 58.6 s, at about 1 MB each. A macro-level run therefore holds about
5 GB and needs about 5 minutes before its first time step. Sign-off runs at most five simulations
at a time for that reason.
The section "Loading measured again" below gives later figures, which do not confirm this growth
for the present deck.

SAE pulse too short
-------------------

The first SAE pulse came from three minimum inverters and peaked at 0.75 V into its load. A latch
(DONE) that sets once SAE has risen and clears when IN falls now ends the pulse, so its width
follows the driver and load.

DONE latch came up set
----------------------

SAE never fired, because the DONE latch settled set at the operating point, where its weak nMOS
hold overpowered the two-high clear path. The hold devices were lengthened to L = 1 um and the clear
path widened to 1.68 um.

Tap mux too slow
----------------

A 16-to-1 transmission-gate tree added about 70 ps a level, so code 0 sat at 614 ps at tt, beyond
the bitline's whole trip time, and the first passing code could not reach 3. It was replaced by a
decoded, precharged select. Launching the chain straight from IN, with the reset gates on a buffer
of their own, removed another 161 ps. Code 0 is now 179 ps at tt and the first passing code is 4 or
5 at every corner (margin bench, schematic).

Pulsed latch sampled at the wrong edge
--------------------------------------

The first column latch was transparent while SAE was high, so it kept following the bitline and
calibration could pass before the bitline reached the trip point at SAE's rising edge, where the
margin is measured. t8_colrd now captures in a master-slave latch at the rising edge of SAE.

Trip point read 100 mV high
---------------------------

The margin bench first read each sample's trip point on a 30 ns ramp, where the lagging inverter
output moved the crossing up by about 100 mV at fs and ss. A DC sweep needed gmin stepping at every
point with this many latches. A 400 ns ramp from 0.35 to 0.75 VDD with every other input held
matches a DC sweep within 9 mV.

Margin bench limited by its print step
--------------------------------------

A 5 ps print step capped the internal step and the margin bench took over 10 CPU-minutes a
sample. A 20 ps print step and a 1 ns maximum step brought it to 108 to 157 s a sample, still over
the 60 s budget, because about 1,200 transistors are evaluated at every step.

Margin column from the extracted tile
-------------------------------------

Words 0 to 15 of the margin bench's critical column are four t8_tile instances stacked as in the
array, so the bench simulates the tile's capacitance-only extraction. Columns A and B are the
tile's bit columns 1 and 2, whose read bitlines face each other in the drawn tile. Bit columns 0
and 3 hold 0 in every cell, with their write and read bitlines tied to the supply as if
precharged, so they load the wordlines as real neighbours do. The read bitline resistance between
tiles (9.6 ohm, and 2.4 ohm on to the replica row) and the wordline loads of the 12 columns left
out (27 fF on a read wordline, 33 fF on a write wordline) are still estimates. The replica row
was first two t8_cell schematics. It is now one extracted t8_rtile, with columns A and B on the
same bit columns as in the data tiles and the other two holding 0. Sign-off still reports the row
as met on the schematic, because the periphery blocks have no layout.

The 17 write cycles that set up the data took about half of the main transient. Each cell now
starts from initial conditions on its q and qb, the write drivers stay in the deck with WREN low,
and the code sweep starts at the first clock. The data pattern and the calibration rule are
unchanged. The extracted tiles add about 250 transistors and 2,200 capacitors to every time step,
and a sample at ss_1v40_m40 still took 210 CPU-s without the writes. The deck therefore also uses
KLU and bypass, which moved the margin of that sample by 0.02 mV and its step by 6 ps.

The initial conditions name the tiles' storage nodes as the extraction does
(``xtile_r0.xr0c1_q``, ``xreplica.xr0c1_q``). The schematic
tile calls the same node ``xtile_r0.xr0c1.q``, and ngspice stops at an ``.ic`` on a node it cannot
find, so the bench cannot run with ``--schematic``. If you rename the tile's storage nets, change
``scripts/gen_margin.py`` to match.

The old and new decks were run on 2026-12-25 with ``signoff sim signoff/tonwell8.toml margin
--corner CORNER --samples 2 -j 1``, while other runs shared the machine. The new figures come from
the extracted tile, with the replica row from the cell's schematic. CPU time is half of each
two-sample run, signoff's own share included, and an earlier run of the new deck took 114 CPU-s
a sample at ss_1v40_m40 and 116 at ff_1v95_125. Both decks calibrated to code 5 (pass code 4) in
every sample.

===========  ======  ===========  ===========  ===========  ===========
corner       sample  margin old   margin new   CPU-s old    CPU-s new
===========  ======  ===========  ===========  ===========  ===========
ss_1v40_m40  1       683.2 mV     673.5 mV     188          129
ss_1v40_m40  2       678.9 mV     669.7 mV     188          129
ff_1v95_125  1       1065.7 mV    1095.1 mV    193          119
ff_1v95_125  2       1079.1 mV    1095.0 mV    193          119
===========  ======  ===========  ===========  ===========  ===========

At ff_1v95_125 the keeper figure of column A fell from 789 mV to 721 mV in sample 1. Column A's
read bitline now carries about 7.4 fF against 9.4 fF before, and 1.3 fF of it couples to column
B's read bitline, which falls in the same read.

With the replica tile in place of the two replica cells, the same two samples at ss_1v40_m40 gave
652.3 mV and 666.9 mV at code 5 (pass code 4), with a guard of 25.1 mV to 32.1 mV (``signoff sim
... --samples 2 -j 1``, extracted tiles, 2026-12-25).

The bench also prints trip_to_sae_ps, the time from the read bitline's crossing of the sense
inverter's trip point to the rising edge of SAE.

Drift across the temperature range
----------------------------------

A macro is calibrated at one temperature and may then run at the other end of the range until the
next RECAL. The drift bench (``benches/drift.sp``, typed out by ``scripts/gen_margin.py`` with the
margin bench) is the margin deck with nominal devices. It sweeps the code on the replica row at the
run's temperature, applies the calibration rule, then changes the temperature with ``option temp``
and reads word 0 and word 15 with that code held, and finds the sense trip point at the new
temperature. ngspice applies a temperature only at a new analysis, so the cells take their data
from the initial conditions again at the second temperature. The rows drift_errors (word 15 read
correctly in both columns) and drift_margin (at least 150 mV, as the bitline margin) are judged at
1.4 V at the ff, fs and sf corners' process, starting at -40 C and at 125 C.

Runs of 2026-12-25 (``signoff sim signoff/tonwell8.toml drift``, extracted tiles, nominal):

===========  =============  =========  ====  ======  ===========  ========
process      calibrated at  read at    pass  code    margin (mV)  errors
===========  =============  =========  ====  ======  ===========  ========
ff, 1.4 V    -40 C          125 C      4     5       796.3        0
ff, 1.4 V    125 C          -40 C      4     5       662.3        0
fs, 1.4 V    -40 C          125 C      4     5       843.1        0
fs, 1.4 V    125 C          -40 C      4     5       727.5        0
sf, 1.4 V    -40 C          125 C      4     5       712.5        0
sf, 1.4 V    125 C          -40 C      4     5       585.9        0
===========  =============  =========  ====  ======  ===========  ========

The first drift run at ff, 1.4 V, -40 C failed with ``RHS "cal" invalid``. A new ``tran`` makes a
new plot current, and the code and supply vectors of the sweep stayed in the old one. The deck now
saves the sweep's plot name (``$curplot``) and returns to it with ``setplot`` before it writes the
code file and alters the sources for the trip ramp.

At 1.4 V the pass code is 4 at both ends of the range at all three corners, so the held code keeps
its guard step. The review's case was ff at 1.95 V, which the rows do not judge. The same bench at
ff process and 1.95 V (``--at vdd=1.95``, nominal, 2026-12-25) also found pass code 4 at both ends,
with no error and 1102.4 mV (calibrated cold, read hot) and 959.6 mV (calibrated hot, read cold).
The review saw pass code 4 cold and 5 hot in half of its mismatch samples, on the schematic cell
with the old delay line. The drift bench runs nominal devices only. Each run took about 3.5 minutes of wall time with eight runs sharing the machine.

Margin bench on the macro's control path
----------------------------------------

The margin_path bench (``benches/margin_path.sp``, typed out by ``scripts/gen_margin.py`` with the
margin and drift decks) runs the margin measurement through the macro's own timing. It contains
t8_ctrl, t8_rowdec and t8_sdelay wired as in ``spice/tonwell8.spice``, the four extracted t8_tile
instances of the critical tile column and the extracted t8_rtile, with the same bitline resistance
and wordline load estimates as the margin bench. PCH_N and WREN carry 77 fF and 110 fF for the
columns left out. Columns A and B are data bits 1 and 2 (bit columns 1 and 2 of the tile). Every
data word holds 1 in A and 0 in B and is set by ``.ic``, so no data word is written. Because B
reads 0 in every word, the 15 unselected cells of B leak towards the fall, which helps the read
at hot corners. Like the margin bench, the deck names the extraction's storage nodes and cannot
run with ``--schematic``.

The calibration follows its rule in the deck's control loop. CAL_SEL, CAL_WE and CAL_PAT write the
checkerboard into the replica row in cycle 2, which gives 1 in A and 0 in B. The replica cells
also start from that pattern by ``.ic``, so the write only has to hold it. CAL_RE then reads the
replica row twice at each code from 0 up. The calibration logic spends a third cycle on each code
to judge it, and the deck judges in its control loop instead, so the bench reads two cycles a
code. At the first code that reads the checkerboard twice, the deck holds the code one step up,
raises READY and reads the 16 words in the order 0, 15, 1, 14 and so on, so each address differs
from the one before. The cycle at the handover still reads the replica row once. Finally the trip
point of each sense inverter is taken from a 400 ns ramp, as in the margin bench, with the clock
stopped high. PCH_N is low while CLK is low, and the sense inverter's header is then off, so a
ramp with the clock stopped low gives no transfer curve. The first run failed that way.

``python3 -m measure.margin_path`` prints these figures. The bench has no specification row.

====================  ==================================================================
figure                meaning
====================  ==================================================================
rbl_margin_mv         trip point less column B's read bitline at SAE, worst of the 16 words
worst_word            the word that gave rbl_margin_mv
trip_to_sae_ps        time from B's trip crossing to SAE in the worst word
min_trip_to_sae_ps    the shortest such time over the 16 words
code, pass_code       held code and first passing code
read_errors           wrong bits in the 16 word reads (A and B)
keeper_mv             lowest read bitline of A less its trip point, over the word reads
step_ps, guard_mv     SAE delay of the held code less that of the code below, and the bitline drop in that time
====================  ==================================================================

Runs of 2026-12-25 (``signoff sim signoff/tonwell8.toml margin_path --corner ss_1v40_m40
--samples 2 -j 1``, extracted tiles, mismatch samples, other runs sharing the machine):

======  ====  =========  =============  ==============  ==========  ======  ======  ======
sample  pass  held code  rbl_margin_mv  trip_to_sae_ps  worst word  errors  guard   CPU-s
======  ====  =========  =============  ==============  ==========  ======  ======  ======
1       4     5          685.7          662.1           8           0       12.4    595
2       4     5          680.9          604.1           4           0       28.9    527
======  ====  =========  =============  ==============  ==========  ======  ======  ======

The guard column is guard_mv. CPU-s is ngspice's own time for the sample, and the two-sample
command took 1,133 CPU-s in all (``/usr/bin/time``), 566 s a sample. An earlier run of sample 1,
whose trip ramp failed as described above, took 750 CPU-s for the same netlist, so the figure
moves by about a quarter with the load on the machine.

Every word read correctly in both samples, and in every read column B's bitline was within 3 mV
of ground at SAE. rbl_margin_mv is therefore close to the trip point in every word (685.7 mV to
686.5 mV over the 16 words of sample 1), and trip_to_sae_ps is the figure that shows how much of
the read is left. Over the 16 words it ran from 662 ps to 778 ps in sample 1 and from 604 ps to
785 ps in sample 2. Both samples calibrated to code 5 (pass code 4), as the margin bench does,
while the macro bench calibrates to code 6 at ss_1v40_m40 with nominal devices. The difference
was not traced. Note that the macro judges all 16 columns of the replica row and this bench
judges two.

At 566 CPU-s the bench costs about 4.5 times a margin sample (115 to 130 CPU-s). The 50 samples
of the bitline_margin row would take about 7.9 CPU-hours, close to an hour of the CI's 120
minutes on 8 cores, so the bench cannot replace the margin deck in that row as it stands. Of the
750 CPU-s run of sample 1, about 205 s went to loading the deck and finding the operating point
(dynamic gmin stepping with t8_ctrl's flip-flops in place, measured on a copy of the deck stopped
there), about 54 s to the trip ramp, and the rest to the 605 ns of transient.

Bench core saw two clock edges a cycle at sf_1v40_125
-----------------------------------------------------

At sf_1v40_125 the macro bench stopped after 11 reads (176 bits, none wrong). The bench core
presented a request every 10 ns instead of every 20 ns. The input bridge had thresholds of 0.6 V
and 0.8 V, and on the slower clock edge there the bridge passed through its unknown state, which
Verilog counts as a second negative edge (1 to x, then x to 0). The bridge now has one threshold at
0.7 V, and a bench of the core alone with 2 ns edges shows one request every 20 ns.

Delay line reset fought its own pull-downs
------------------------------------------

The macro bench at tt drew 622.6 uW against the 400 uW limit. A read cycle took 12.2 pC from the
supply and a write cycle 2.0 pC, and about 10 pC of a read flowed in the 8 ns after the falling
clock edge. Each block was then simulated alone on its own supply at tt with read-like and
write-like inputs (decks outside the repository). The delay line drew 9.07 pC in the low phase of
a read at code 6, the sixteen read columns 0.5 pC, the row decoder 0.07 pC and the control 0.28 pC.

When RDEN falls, GO turns on every stage's reset pMOS at once, but a stage's lower stack device
was tied to VDD and its upper one stays on until the stage before has reset. Each reset pMOS then
fought a stack, holding its node near 0.15 V for a time that grows along the chain.

From stage 4 on, the lower stack device is now driven by GO. It is on for the whole read, as
before, and off during reset, so the stages reset in parallel with no fight. Stages 1 to 3 keep
their lower device on VDD, because GO can still be rising when they fall and their reset pMOS is
weak. The sdelay_power bench (``signoff sim``, schematic, code 6) gives these figures before and
after the change:

.. list-table::
   :header-rows: 1

   * - Figure
     - Before, tt
     - After, tt
     - Before, ss_1v40_m40
     - After, ss_1v40_m40
   * - Read charge, low phase (pC)
     - 9.07
     - 1.97
     - not measured
     - 1.15
   * - RDEN to SAE (ps)
     - 742
     - 744
     - not measured
     - 1761
   * - RDEN falling to stage 20 reset (ps)
     - 4136
     - 559
     - not within the low phase
     - 1625

At ss_1v40_m40 the old chain had not reset stage 20 by the end of the low phase, so a read right
after a read started from a partly reset chain. The whole sign-off run after the change measured
304.2 uW at tt.

Recal at ff_1v95_125 lost one word
----------------------------------

The recal bench at ff_1v95_125 read 240 of 256 bits after the supply step, one word wrong. At
ss_1v40_m40 ngspice reported time-reversal errors of the Icarus bench core after the clock restart,
which void the run. Both runs used the two-threshold bridge and the Icarus bench core. With the
one-threshold bridge, the Verilator bench core and the delay line whose feet follow GO, the whole
sign-off run read 256 of 256 bits at every corner, ff_1v95_125 and ss_1v40_m40 included. The
wrong word was not traced to a cause before these changes, so which of them removed it is not
known.

Recal rows at every corner raised an error
------------------------------------------

Judged at every corner, the project rows recal_handover and recal_ignores_core raised an error in
sign-off, because the recal bench never reads the corner's supply: it steps its own supply from
1.95 V to 1.4 V at each corner's process and temperature. Both rows now give that reason, as the
recal rows of the specification do.

Drawn tile
----------

t8_cell is drawn in Magic, and its source is ``layout/t8_cell.mag``. Magic writes it to
``build/layout/t8_cell.gds``, generating the cuts from its own contact types, and
``layout/t8_tile.py`` reads that cell with klayout.db, draws the tap row and arrays both into the
4 x 4 t8_tile in ``build/layout/t8_tile.gds`` (``make layout``). The .mag is written by
``layout/t8_cell.tcl`` from box and paint commands. To change the cell, edit the script and run it
from the project's root with the command at its top, then commit both files. Magic grows the
implants only 0.125 um round the diffusion, which would leave gaps under the 0.38 um nsdm spacing
between mirrored cells, so the cell carries both implants to its edges as mask hints
(``MASKHINTS_NSDM`` and ``MASKHINTS_PSDM``).

The cell keeps the signed-off sizes and uses logic design rules only. Diffusion runs in vertical columns: the read port, then the left
nMOS (NA0 over ND0), both pMOS inside a central n-well, and the right nMOS (ND1 over NA1). The two
inverter halves are drawn point-symmetric about the cell centre, so PL0, ND0 and NA0 have exactly the
shapes and surroundings of PL1, ND1 and NA1. The gate of ND0 and PL0 continues to the read port as
the gate of NRD. The storage nodes are cross-coupled in local interconnect. Wordlines run in
metal 1, and bitlines and supplies in metal 2.

The cells are mirrored in both directions, so each boundary contact, poly contact and ground strap
is shared by two cells. A tap row at the bottom of the tile holds the substrate and well taps and
the metal-1 VSS and VDD rails that join the tile's metal-2 supply lines. Tiles abut on every side.
The picture in ``doc/t8_tile.png`` is drawn by ``doc/t8_tile_png.py``.

The tile run of 2026-12-24 (``signoff run signoff/tonwell8_tile.toml``, extracted, capacitance only)
gave these results.

==========================  =========================================================
item                        result
==========================  =========================================================
DRC, KLayout and Magic      no violation
LVS                         128 devices and 22 ports match
tile area                   199.04 um2 (24.20 um x 8.225 um with the tap row)
bit area                    12.44 um2
wiring capacitance          84.53 fF
tile_hold_snm               495.71 mV worst of 30 samples, tt at 1.4 V (range 495.71 to 606.42 mV)
==========================  =========================================================

Implant corners in the tap row
------------------------------

The first tap row placed its p-type and n-type implants directly below the opposite implants of
the cell rows, so four implant pieces met at single points. KLayout reported nsdm.1, nsdm.2,
psdm.1 and psdm.2 at every such corner (``signoff run --only drc``). The well tap's implant now
stops 0.38 um short of the cells' n-type implant on either side, and the well tap is narrowed to
match. In the same run Magic reported met2.5 and KLayout m2.4_a at the top of the tile, because
the metal-2 lines ended at the tile edge while the vias of the top boundary contacts extend past
it. The lines now run past every boundary via.

Tile wire estimates beside the tile
-----------------------------------

The estimated wire capacitors of the tile schematic would have failed LVS of the drawn tile,
because the kit's netgen setup ignores no capacitor. They now form t8_tile_load
(``spice/t8_tile_load.spice``), which ``scripts/gen_array.py`` places beside each tile on the
tile's own port nets, so the array's netlist is electrically the same as before. The leak bench
at ff_1v95_125 (``signoff sim``, schematic, 2026-12-24) gives array_ua = 0.10392 uA, as in the
whole sign-off run before the change. The macro-level benches still simulate the tile's schematic.

Leak bench probes of the extracted tile
---------------------------------------

With the drawn tile's layout key in the configuration, the leak bench at ff_1v95_125 simulated
the extracted netlist but gave no figure (2026-12-24). The bench checks the written state by
hierarchical names such as ``xarray.xtile_r0c0.xr0c0.q``, and the extracted tile is flat, so the
node is ``xarray.xtile_r0c0.xr0c0_q`` inside the array. The leak bench now probes the flat names,
and t8_tile has its layout key in signoff/tonwell8.toml. The leak bench at ff_1v95_125 on the
extracted tile then gave 0.10236 uA (``signoff sim``, 2026-12-24), against 0.10392 uA with the
schematic tile and its estimates. A ``--schematic`` run of the leak bench finds no such nodes.

Replica row tile
----------------

The replica row is drawn as well. ``layout/t8_tile.py`` also draws t8_rtile, one row of four
t8_cell over the same tap row as t8_tile, and writes it to ``build/layout/t8_rtile.gds``
(``make layout``). Its schematic (``xschem/t8_rtile.sch``) holds the four cells and no wire
capacitors. ``scripts/gen_array.py`` places four t8_rtile in row 16, one for each group of four
columns, on the nets that the 16 single replica cells had.

A row of 4 x 4 tiles in place of the replica row would have added 384 devices to every
macro-level deck. The four 1-row tiles hold the same 128 devices as the 16 single cells, and
their extraction replaces the estimated replica wire capacitors, which are no longer written
when the tiles are drawn. The read bitline resistance to the replica row is still an estimate.
You probe a replica cell by its flat name in the extraction, for example
``xarray.xreplica_c3.xr0c3_q`` for bit 15.

The tile run of 2026-12-25 (``signoff run signoff/tonwell8_tile.toml``, extracted, capacitance
only) and the leak bench at ff_1v95_125 (``signoff sim``, extracted data and replica tiles)
gave these results.

==========================  ==============================================================
item                        result
==========================  ==============================================================
DRC, KLayout and Magic      no violation on t8_tile and t8_rtile
LVS of t8_rtile             32 devices and 16 ports match
LVS of t8_tile              128 devices and 22 ports match, as before
t8_rtile area               82.89 um2 (bounding box, with the tap row)
t8_rtile wiring             30.57 fF, 122.3 fF for the row against 50.4 fF estimated
tile_hold_snm               495.71 mV worst of 30 samples, tt at 1.4 V, as before
planted layout fault        caught by LVS
leak array_ua               0.10239 uA, against 0.10236 uA with the estimated replica row
==========================  ==============================================================

The macro bench at ss_1v40_m40 with the drawn replica row (``signoff sim``, extracted tiles,
2026-12-25) read 512 bits with no error, and the calibration now holds code 6 where it held 5
with the estimated replica wiring. Calibration took 21 cycles, read access is 5.669 ns against
5.226 ns, and the run took 2,005 CPU-s. The extraction puts 122.3 fF on the replica row's wires
against the 50.4 fF estimated, and the replica row sits on every column's read bitline, so the
replica read and the data reads both slowed. The margin bench, whose RDEN comes from a source
rather than t8_ctrl, still calibrates to code 5 at ss_1v40_m40, so its margin is read one
step earlier than the macro reads.

Stopped run padded by linearize
-------------------------------

A macro bench that ends its transient with ``stop when`` at the end of a standby window was tried
in a scratch deck of the bench core alone. ``linearize`` then filled the waveforms with zeros from
the stop up to the nominal end of the transient, so the last 100 ns read back as a supply current
of zero. Such a bench must write the raw time points. In the first whole run at tt the condition
named v(DONE_L), which the deck's ``save`` list left out, so ngspice reported "no such node" at
every time step (11,515 errors, 2,685 CPU-seconds) and never stopped. The macro and recal decks
now save v(DONE_L) beside the waveforms and write the raw time points.

Larger maximum time step was slower
-----------------------------------

The macro bench at tt was run with a maximum step of 2.5 ns beside one of 1 ns (scratch copies
of the same deck, 2026-12-24). After 27 CPU-minutes the 2.5 ns run had reached falling edge 57 and
the 1 ns run falling edge 78, because longer steps are rejected at the many bridge and clock
breakpoints. The 1 ns maximum stays.

Delay line fired only once at sf, 1.4 V, -40 C
-----------------------------------------------

At sf, 1.4 V, -40 C the delay line alone at code 5 raised SAE in the first of three reads and
never again (sdelay_read bench, schematic, 2026-12-24: sae_pulses = 1). DONE_N was cleared by two
series pMOS against a weak hold nMOS, and with slow pMOS at -40 C the hold won, leaving DONE_N at
about 0.5 V. Each hold device of DONE_N is now in series with a device that is off while the set
or clear path acts (SAEDD for the hold high, IN or SEL for the hold low), so no ratio decides the
latch. The keeper of the tap-select nodes is likewise switched off on the selected node, so a tap
never fights it. The sdelay_reads row judges three reads at both skewed corners at -40 C and
125 C. All four points print sae_pulses = 3 (schematic, 2026-12-24), and the planted fault that
restores the ratioed hold prints 1 at sf, 1.4 V, -40 C.

Periphery standby current
-------------------------

In standby (CLK low, precharge on) the periphery drew 43.9 uA at ff_1v95_125 in the standby bench
(schematic, 2026-12-24), almost all of it through minimum-length pMOS that are off. Every such
device now has a longer gate or sits under an off header:

* The delay line's rising stages and its SAE driver draw from a rail that a long header opens only
  while IN is high, and its decoder and latch pMOS take L = 0.25 um.
* Each wordline driver's pMOS draws from its enable line, which is low in standby, so it has no
  drain-source voltage there. The enable inverters carry that current at L = 0.2 um.
* The read column's sense pMOS sits under a header that is off while precharging, and its latch
  and output pMOS take L = 0.25 um or 0.2 um.
* The write column's data inverter takes L = 0.25 um.

L = 0.2 um is used where speed needs it. At ff_1v95_125 a pfet_01v8 leaks 1.1 nA/um there
against 195 nA/um at 0.15 um, and at ss_1v40_m40 it drives 32 uA/um against 57 uA/um (a scratch
deck of single devices, 2026-12-24). t8_ctrl has no own devices, so its current is all kit cells.

Standby bench at ff_1v95_125, schematic, 2026-12-24 (uA):

==========================  =======  =======
block                       before   after
==========================  =======  =======
t8_rowdec                   23.91    0.028
t8_sdelay                   12.65    0.029
16 t8_colrd                 6.19     0.050
16 t8_colwr                 1.11     0.012
own devices together        43.87    0.119
t8_ctrl (kit cells only)    0.133    0.133
==========================  =======  =======

Stage delays, schematic, 2026-12-24 (ps; periph_timing and sdelay_codes benches):

============================  =========  =========  =========  =========
stage                         ss before  ss after   tt before  tt after
============================  =========  =========  =========  =========
A1 to predecode, select       299        352        122        134
A1 to predecode, deselect     414        556        184        236
RDEN to read wordline         502        524        210        203
WREN to write wordline        519        556        215        211
SAE to Q falling              594        665        213        237
SAE to Q rising               343        422        128        160
WREN to WBL at half supply    101        125        41         45
RDEN to SAE, code 3           918        963
RDEN to SAE, code 6           1835       1942
RDEN to SAE, code 9           3814       3994
============================  =========  =========  =========  =========

The wordline and delay-line stages stay within 10% at ss_1v40_m40. The read column's SAE to Q
(up to 23% slower) and the address path's deselect (34% slower) are over that. In the macro
bench the read access at ss_1v40_m40 came out at 5.232 ns against 5.68 ns before, because the
delay line's taps also moved and the calibration now holds code 5 where it held 6. The macro
bench's own standby figure, the whole macro with CLK stopped low, is 0.3574 uA at ff_1v95_125,
0.1608 uA at sf_1v40_125 and 0.0401 uA at ss_1v40_m40 (``signoff sim``, schematic tile,
2026-12-24).

Sign-off run past CI's two hours
--------------------------------

The whole ``.ci/run`` of the drawn-tile state did not finish within CI's 120 minutes. A scratch
copy of the macro deck at tt, run for 400 ns three at a time with ``rusage all`` (2026-12-24),
spent 604 s in subcircuit and parameter expansion and 151 s in parsing against 301 s of
transient, and grew to 5.4 GB. Expansion grows with the square of the device count: a deck of
nothing but kit nMOS took 6.6 s for 500 devices, 21.2 s for 1,000 and 79.5 s for 2,000. A
macro-level run therefore spends about a third of its CPU time before the first time step, and
every device taken out of a macro-level deck saves more than its own share.

The following were changed:

* The output loads are 11.68 fF each, the D input of sky130_fd_sc_hd__dfxtp_1 from the kit's
  Liberty plus 10 fF of wire, in place of 16 kit flip-flops (384 devices).
* ``.options bypass=1`` keeps a device's evaluation while its terminal voltages stand still. The
  transient of the same 400 ns fell from 301 s to 259 s with 2,115 time points against 2,102. A
  looser reltol (2e-3) saved about as much, but it changes the accuracy of every figure the
  bench reads, so the default stays.
* The macro and recal benches end when the bench core raises DONE, instead of idling to a fixed
  end.
* The recal bench stops its clock as soon as the fill is done and steps the supply from 1.0 us
  to 1.5 us, instead of clocking idle cycles until 1.9 us and stepping to 2.9 us.
* Sign-off runs six simulations at once, and the tile's sign-off runs beside it. The rows are
  queued in the order of the specification, so the five macro runs start first and the margin
  samples take the sixth slot, and the recal runs cannot start before every margin and SNM
  sample has. A macro-level run holds about 3.9 GB, a margin sample 1.0 GB and a leak run 2.4 GB.
  A first clean-clone run with seven slots held 21.4 GB in its macro round, and its recal round
  would have held five recal runs and two leak runs, about 24 GB, so it was stopped and six
  slots kept.

With the delay-line and standby repairs and the bench core that launches from flip-flops, the
macro bench took 2,208 CPU-s at ss_1v40_m40, 2,283 at ff_1v95_125 and 2,034 at sf_1v40_125
(schematic tile), and 2,437 at tt and 2,304 at ss_1v40_m40 on the extracted tile. The recal bench
took 2,479 CPU-s at ss_1v40_m40 with the old supply step, and 2,139 at ff_1v95_125 and 2,332 at
fs_1v40_m40 with the new one on the extracted tile (``signoff sim``, four runs at once,
2026-12-24). That is still above the 20 CPU-minutes of the simulation budget.

On the extracted tile the macro bench at tt drew 373.1 uW, against 304.2 uW in the last whole
sign-off run on the schematic tile with the old periphery and bench core. That run has not been
split into its causes, and the row holds at most 400 uW.

The clean-clone ``.ci/run`` of 2026-12-24 with all of the above took 6,416 s on 8 cores. Its
macro runs took 2,077 to 2,569 CPU-s and its recal runs 2,171 to 2,343, and the margin samples
between the two rounds took about 4.5 minutes each while five macro runs shared the machine.

Loading measured again
----------------------

The loading figures above do not hold for the present deck. The macro deck of that clean-clone run
at tt, copied to a scratch folder and run alone for 200 ns with ``rusage all`` (2026-12-25), spent
43.1 s in subcircuit and parameter expansion, 19.1 s in parsing and 1.1 s in loading, against
161 s of transient, at 3.8 GB. The same deck stopped after 0.2 ns took 45 CPU-s in all. Loading is
therefore about 2% of a 2,500 CPU-s macro run, not a third. The 604 s was measured on the older
deck of 5.4 GB with three copies at once, and the cause of the difference was not found. A deck of
2,000 identical kit nMOS loaded faster than one of 1,000 in the same session, so the growth with
the square of the device count is not confirmed either.

The transient is the cost. In those 200 ns the solver made 5,405 iterations for 762 accepted and
141 rejected time points, and 110 s of the 161 s went to evaluating the devices (about 20 ms an
iteration for 5,229 devices). Three solver settings were tried on the same 200 ns, each alone:

==========================  ==============  ==========  ==========
setting                     analysis (s)    iterations  rejected
==========================  ==============  ==========  ==========
as signed off               161.3           5,405       141
method=gear                 202.1           6,482       238
reltol=2e-3                 133.1           4,169       62
maximum step 2 ns           151.3           5,198       129
==========================  ==============  ==========  ==========

Gear integration is slower. The looser reltol and the longer maximum step were not adopted, because
they trade the accuracy of every figure for 6 to 17% of the time. ``set skywaterpdk`` in the
ngspice start-up file cut the 0.2 ns run from 45 to 34 CPU-s, which is too little to matter.

Input register bound on the macro deck's cost
---------------------------------------------

The input register of t8_ctrl holds 28 kit flip-flops (672 of the deck's 5,229 devices), which
toggle their clock nodes every cycle. To bound what any smaller register could save, the tt macro
deck of main (commit b3e38d0) was run alone for 200 ns twice on 2026-12-25 with ``rusage all``:
once as signed off, and once with every sky130_fd_sc_hd__dfxtp_1 replaced by an event-driven
flip-flop behind bridges, which costs almost nothing to simulate. The second deck is a bound, not
a design, and was never a candidate for the product.

=======================  =============  =============  ===========  ==========
deck                     expansion (s)  analysis (s)   CPU-s total  memory
=======================  =============  =============  ===========  ==========
as signed off            40.3           172.6          209.3        3.86 GB
flip-flops as events     33.7           143.3          172.8        3.43 GB
=======================  =============  =============  ===========  ==========

Removing the register's transistors altogether takes 17% off the transient and 16% off the run.
Applied to the clean-clone macro runs (2,005 to 2,600 CPU-s), that leaves about 1,700 to 2,200
CPU-s, still above the 20 CPU-minutes of the simulation budget. A register of own transistors
would save less than the bound, so it was not drawn.

The same deck run first without the sign-off's ngspice start-up file (``ngbehavior=hsa``,
``ng_nomodcheck``) spent 541.6 s in expansion and 138.0 s in parsing, against 40.3 s and 20.0 s
with it. That may explain the 604 s of loading measured earlier on the older deck, if that run was made
without the start-up file, which was not checked.

Clean-clone run with the drawn replica row and the cheaper margin samples
-------------------------------------------------------------------------

The clean-clone ``.ci/run`` of 2026-12-25 (commit fb6ffd6, empty HOME) ended with exit 0 in
5,430 s, against 6,416 s the day before. The tile's sign-off passed, and the macro's ended SIGNOFF
OPEN with only the model and logic rows open. The macro round took 2,617 s, the 50 margin samples
finished 546 s after it, and the recal round started about 3,200 s into the sign-off, about 700 s
earlier than before. The drift runs started only when the recal runs ended. The macro runs took
2,165 to 2,600 CPU-s and the recal runs 1,657 to 2,122. The calibrated code is 6 at ss_1v40_m40 and
5 at the other corners, and read access at ss_1v40_m40 is 5.669 ns.

Real-number model
-----------------

``rtl/tonwell8_model.sv`` is a real-number SystemVerilog model of the macro for Icarus
(``-g2012``). It has the macro's ports plus ``input real vdd`` and ``input real temp`` (C), which
Icarus 13 takes as real ports, so no fallback was needed. It holds the 16 words and the replica
row, and it contains the calibration logic itself as instance ``cal``. Requests pass the muxes as
in t8_ctrl: the core's while READY stood high before the edge, the calibration's otherwise, with
the calibration's write data the checkerboard (0xAAAA) and its reads on row 16. The code is taken
from the calibration at every edge, as the code flops do.

A read changes Q at its access time after the rising edge and Q holds until the next read. A read
misses when SAE comes before its bitline has reached the sense trip point and the latch has
followed. The keeper then holds every bitline high, so a missed read returns 0xFFFF, as t8_colrd
does (a high bitline reads 1). A read whose SAE would come after RDEN has fallen never fires, and
Q holds. A write takes effect at its write time. The replica read at each code is the vector
``replica_pass`` (bit k is 1 when code k reads the checkerboard), computed in an always block of
its own so that a cocotb testbench can force it.

Each delay scales with supply and temperature by an alpha-power law, one for kit logic (L) and one
for the two-high nMOS stacks of the bitline and delay line (S):

.. math::

   V_t(T) = V_{t0} + k_T (T - 27),\quad
   \mu(T) = \left(\frac{T + 273.15}{300.15}\right)^{-m},\quad
   g(V, T) = \frac{V}{\mu(T)\,(V - V_t(T))^{\alpha}},\quad
   s(V, T) = \frac{g(V, T)}{g(V_\mathrm{ref}, T_\mathrm{ref})}

.. math::

   t_\mathrm{SAE}(k) &= t_{\mathrm{tap},k}\, s_S \\
   t_\mathrm{trip} &= (t_\mathrm{RWL} + t_\mathrm{setup})\, s_L + t_\mathrm{BL}\, s_S \\
   \mathrm{pass}(k) &= t_\mathrm{SAE}(k) > t_\mathrm{trip} \\
   t_\mathrm{access}(k) &= (t_\mathrm{CLK \to RDEN} + t_\mathrm{SAE \to Q})\, s_L + t_\mathrm{SAE}(k) \\
   t_\mathrm{write} &= (t_\mathrm{CLK \to WREN} + t_\mathrm{WREN \to WWL})\, s_L + t_\mathrm{flip}\, s_S \\
   I_\mathrm{standby} &= I_\mathrm{ref}\, e^{(T - T_\mathrm{ref})/T_\mathrm{leak}}\, e^{(V - V_\mathrm{ref})/V_\mathrm{leak}}

The trip time of a data read uses the farthest data row, and that of a replica read the replica
row with its own wordline delay. The calibrated code is the first passing code plus one, as the
logic holds it, and the model also keeps it as ``calibrated_code`` for plots.

The model reads its parameters from the file named by ``+model_params=FILE``, one name and value
a line. An unknown name, a line with anything after the value, or a file that does not set every
one of the 40 parameters stops the simulation with ``$fatal``. Without the plusarg the model runs
on placeholder values and says so.

Model bench
~~~~~~~~~~~

The model bench (``python3 -m measure.model``, a command bench) runs five short decks at the
corner, writes the model's parameter file from their figures, runs the model in Icarus under
cocotb (``measure/model_tb.py``), and then runs a transistor deck of the same read path with the
code that the model calibrated. ``scripts/gen_model.py`` types out four of the decks from the same
column, periphery and load estimates as the margin_path deck. ``benches/model_leak.sp`` is written
by hand. The tiles are the extracted t8_tile and t8_rtile in every deck.

=====================  ==============================================  =============================================
deck                   circuit                                         model parameters
=====================  ==============================================  =============================================
model_taps             t8_sdelay into two t8_colrd and 50 fF, one      tap_0_ns to tap_15_ns (RDEN to SAE), and 16
                       read a code, RDEN 20 ns high                    SAE pulses in 16 reads
model_wordline         t8_ctrl, t8_rowdec and t8_sdelay as in the      clk_to_rden_ns and rden_fall_ns (later of two
                       macro, wordline loads of 16 columns             edges), rden_to_rwl_ns, replica_wordline_ns,
                                                                       clk_to_wren_ns, wren_to_wwl_ns
model_bitline          t8_rowdec, four extracted tiles and the         data_bitline_ns (RWL15 to the sense inverter
                       replica tile, two columns with t8_colrd and     output at half supply), replica_bitline_ns,
                       t8_colwr, SAE from a kit buffer 6 ns after      latch_setup_ns, sae_to_q_ns (slower edge),
                       RDEN, Q into a flip-flop and 10 fF              cell_write_ns (WWL15 to the cell's node)
model_leak             one extracted t8_tile and one t8_rtile, word-   standby_ref_ua = 16 tiles and 4 replica tiles
                       lines low, bitlines held at VDD, checkerboard
model_access           the periphery of model_wordline with the        transistor_access_ns, the later of Q rising
                       column of model_bitline, word 14 then word 15   (column A) and Q falling (column B), CLK to
                       read at the model's code                        half supply
=====================  ==============================================  =============================================

The cocotb testbench resets the model, waits for READY, writes 0x0F0F to word 14 and 0xF0F0 to
word 15, reads word 14 and then word 15, and times CLK to the change of Q in the second read
(model_access_ns). access_err_pct is the difference from transistor_access_ns relative to the
transistors. Every block is run at the corner's own supply and temperature, where the shape of
the laws cancels, so the shape does not enter access_err_pct. Curves away from the corner point
rest on it, and it is fitted once at tt (see below).

The bench fails when ngspice stops or prints an error, when any measure that a parameter uses
fails, when the delay line does not fire exactly 16 SAE pulses, when the leakage deck's cells lose
their data, when the model does not report reading all its parameters or Icarus prints an error,
and when a model read or the transistor deck's first read returns the wrong word.

The project row model_tap_step holds tap_step_min_pct, the smallest rise of one code's SAE delay
over the code below from code 3 to 15, to at least 15%. Taps 1 and 2 are single unloaded stage
pairs and the mux adds its own delay to every code, so the architecture's 25% step is not
expected below code 3. The planted fault sdelay_short_segment types segment 10 of the delay line
with one stage pair in place of two.

Results
~~~~~~~

Runs of 2026-12-25, ``signoff sim signoff/tonwell8.toml model --corner C``, one at a time or two
together, extracted tiles with the other blocks' schematics. CPU-s is the bench's own figure
cpu_s (ngspice and Icarus together).

===========  ============  =================  ==============  ==========  ==========  ================  ==============  =====
corner       model access  transistor access  access_err_pct  model code  macro code  tap_step_min_pct  array standby   CPU-s
===========  ============  =================  ==============  ==========  ==========  ================  ==============  =====
tt           1.778 ns      1.820 ns           2.33            5           5           22.7              0.0034 uA       194
ss_1v40_m40  4.800 ns      4.926 ns           2.55            5           6           22.3              0.0023 uA       220
ff_1v95_125  1.435 ns      1.429 ns           0.45            5           5           20.8              0.0849 uA       180
fs_1v40_m40  3.565 ns      3.811 ns           6.45            6           5           24.4              0.0023 uA       223
sf_1v40_125  2.974 ns      2.996 ns           0.74            5           5           23.0              0.0701 uA       179
===========  ============  =================  ==============  ==========  ==========  ================  ==============  =====

Model access is model_access_ns (the model, from the block runs), transistor access is
transistor_access_ns (extracted tiles in the read path deck), and the macro code is the macro
bench's in the clean-clone run of 2026-12-25, which was not run again here. Array standby is
standby_ref_ua, 16 data tiles and 4 replica tiles each measured alone. At ff_1v95_125 it is 17%
below the leak bench's 0.1024 uA for the whole array with its precharge in the same clean-clone
run. At -40 C the figure is the simulator's gmin floor. model_access was met at all five corners
and model_tap_step at all five. The bench took 180 to 223 CPU-s a corner, 3.0 to 3.8 minutes of
wall time with one other run on the machine.

The change of the planted fault sdelay_short_segment was made in a copy of the project, which
was then built with ``python3 scripts/gen_sdelay.py`` and ``make netlists layout`` and run with
``signoff sim`` at tt on 2026-12-25, before the wordline deck was timed at two edges. Code 10 then came 11.1% after
code 9, so tap_step_min_pct was 11.11 and model_tap_step failed, while access_err_pct stayed at
1.24. The same was done again from the final sources at ss_1v40_m40, where tap_step_min_pct was
12.68 (model_tap_step missed, model_access met at 2.65%). The fault entry itself was not run
through ``signoff run``.

The model calibrates to code 5 at ss_1v40_m40, as the margin_path deck does on the macro's own
control path, where the macro bench of 2026-12-25 holds code 6. At fs_1v40_m40 the model holds 6
where the macro holds 5. The model decides a code on one column, and the macro on the 8
discharging columns of the replica row, so a spread between columns that the model does not see
can move the macro's code by one step. This was not traced further, and the macro bench was not
run here.

The model reads early at most corners. The stages that the access deck prints beside the model's
show where. CLK to RDEN is longer in the read path than in the wordline deck (75 ps at
ss_1v40_m40), where the same periphery also carries the columns and CLK also clocks the two
output flip-flops; which of these accounts for it was not traced. SAE to Q is longer in the read
path (0.763 ns against 0.725 ns at ss_1v40_m40), where SAE comes a guard step after the trip
point, than in the bitline deck, where the bitline has settled when SAE rises.

Shape of the laws
~~~~~~~~~~~~~~~~~

The shape (V\ :sub:`t0`, k\ :sub:`T`, alpha and m of each law, T\ :sub:`leak` and
V\ :sub:`leak`) is typed into ``measure/model.py`` from ``scripts/fit_model_shape.py``, a grid
least-squares fit on the logarithm of each delay. The fit used the model bench's block figures at
tt from seven runs of 2026-12-25: 1.8 V at 27 C, 1.4 V and 1.95 V at 27 C, and -40 C and 125 C at
1.8 V and at 1.4 V (``--at vdd=... --at temp=...``). The logic law is fitted on CLK to RDEN and the
stack law on the SAE delay of code 8.

==============  =====  =====  ===========  ====  ==========================================
law             Vt0    alpha  kT (mV/C)    m     worst error on the seven runs
==============  =====  =====  ===========  ====  ==========================================
logic           0.868  1.52   -1.36        0.72  2.7% on CLK to RDEN, 7.1% on SAE to Q
stack           0.876  1.47   -0.84        0.64  2.3% on the code 8 delay, 11.3% on the data
                                                 bitline
==============  =====  =====  ===========  ====  ==========================================

Threshold and alpha trade off over 1.4 V to 1.95 V, so the fitted values are those of a law that
fits, not device thresholds. The data bitline follows the stack law to within 11.3%, so the
delay line tracks the bitline less closely than its single-point figures suggest. The leakage fit
(T\ :sub:`leak` 68.9 C, V\ :sub:`leak` 2.7 V) comes from tile currents that sit near the gmin floor
at tt, and it gives half the measured standby at 1.4 V and 125 C. It should be fitted again from
runs at ff before the datasheet uses it.

The model with the tt parameters and this shape was then run in Icarus at each of the seven
points and compared with the transistor read path at the same point. The code comes from the
model's own equations there, and the bench's code is the one the model held with that point's own
block figures, with which the transistor deck read.

===============  ==========  ==========  =============  =================  =============
point            tt model    bench code  tt model at    transistor access  difference
                 code                    bench code
===============  ==========  ==========  =============  =================  =============
1.8 V, 27 C      5           5           1.778 ns       1.820 ns           -2.3%
1.4 V, 27 C      5           6           3.528 ns       3.554 ns           -0.7%
1.95 V, 27 C     5           5           1.538 ns       1.578 ns           -2.5%
1.8 V, -40 C     5           5           1.704 ns       1.751 ns           -2.7%
1.8 V, 125 C     5           5           1.817 ns       1.909 ns           -4.8%
1.4 V, -40 C     6           5           3.443 ns       3.788 ns           -9.1%
1.4 V, 125 C     5           5           2.925 ns       3.131 ns           -6.6%
===============  ==========  ==========  =============  =================  =============

The code is one step off at two of the seven points. At tt the replica row passes code 4 by only
21 ps (0.535 ns against a trip of 0.514 ns), so a few percent of error in either law moves the
code, and the latch setup term, which runs from 28 ps at 27 C to -2 ps at -40 C, follows neither
law. These runs took 168 to 277 CPU-s each.

Model parameters not set
~~~~~~~~~~~~~~~~~~~~~~~~

In the first run of the bench (ss_1v40_m40, 2026-12-25) the model took its parameters by a
``case`` statement on a string. Icarus 13 printed "VVP ERROR: %cmp/u operand width mismatch" for
every line of the file and went on, so the parameters did not reach their variables. The model's
CLK to Q came out 0.57 ns against 6.01 ns on the transistors (access_err_pct 90.5). The names are
now compared with ``==`` in an if chain, an unknown name stops the model, the model prints how
many parameters it read, and the bench fails on any VVP error or a missing count.

Leakage deck judged its data without the supply
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The second run at ss_1v40_m40 failed at the leakage deck, which compares the stored nodes with
the cell supply but had not saved that node, so the check could not pass. The deck now saves it.

Negative latch setup at tt, -40 C
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A run at tt and -40 C (``--at temp=-40``, 2026-12-25) stopped at the bitline deck, because the
master latch's output crossed half the supply 1.6 ps before the sense inverter's output did and
the bench took every figure at or below zero for a failed measure. The latch setup figure may now
be negative by up to 0.1 ns, while a failed measure leaves -1 s and still stops the bench.

First delay-line and wordline figures taken at one edge only
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first full runs timed CLK to RDEN at one clock edge, and the model read 3.6% to 8.3% early
(ss_1v40_m40 5.7%, fs_1v40_m40 8.3%). The dummy toggle flop that gives the decode-ready edge moves
the other way at every edge, and the access deck reads at the second edge. The wordline deck now
times RDEN, its fall and the read wordline at two successive edges and keeps the later, and
access_err_pct at ss_1v40_m40 fell to 2.6%.

Clean-clone run with the model and the logic's sign-off
-------------------------------------------------------

The clean-clone ``.ci/run`` of 2026-12-25 at commit 31ade46 (empty HOME) ended with exit 0 in
5,600 s, 170 s more than at fb6ffd6. ``make generated`` changed no committed file. Both sign-offs
ended SIGNOFF PASS: 25 of 25 rows of tonwell8 in 4,960 s and its three planted faults in 576 s, and
the tile's five checks. Every row that the fb6ffd6 run judged gave the same figure. The model
bench took 217 to 284 CPU-s a corner, and its worst access_err_pct is 6.45% at fs_1v40_m40. The
macro runs took 1,810 to 2,063 CPU-s and the recal runs 1,764 to 2,142. The model bench's runs
started beside the recal round, and the fault checks ran after the rows.

Crossings of process, supply and temperature
--------------------------------------------

The locked corners place each skewed process at one end of the temperature range only, and ff at
the high supply only. The block benches were therefore also run at the five points where the
specification's process, supply and temperature ranges cross. Every figure below comes from the
schematics, simulated with ``signoff sim`` on 2026-12-24, with one run for each bench and point
and no mismatch.

You can repeat the set with ``make crossings``, which runs ``scripts/crossings.sh``. The target is
not part of ``make test`` or ``make all``, and CI does not run it. The script runs at most two
simulations at a time and waits for 4 GB of free memory before each start. It writes each run's
figures to ``build/crossings/summary.txt`` and exits non-zero when any run fails. The whole set
took about 25 minutes. In the run of 2026-12-24 the summary step was changed while the runs were
going, so ``summary.txt`` was written afterwards by that step alone from the finished runs.

Each point is reached from a locked corner of ``signoff/tonwell8.toml`` by setting its supply and
temperature with ``--at``, for example::

   signoff sim signoff/tonwell8.toml snm --corner ss_1v40_m40 --at vdd=1.4 --at temp=125 \
     --samples 0 --out build/crossings/snm_ss_1v40_125 -j 1

Both settings are given at every point, because the sdelay_reads row sweeps the temperature
itself and would otherwise add a second run. ``--samples 0`` leaves out the mismatch rows, so the
snm bench gives the hold SNM of the nominal cell. No bench needed a sample to print its figures.
The deck and log of every run (``build/crossings/BENCH_POINT/spec``) show the process, supply and
temperature that were simulated.

===========  =======  ======  ===========  ===========  ===================
point        process  supply  temperature  from corner  resistors and caps
===========  =======  ======  ===========  ===========  ===================
ss_1v40_125  ss       1.4 V   125 C        ss_1v40_m40  high
ff_1v95_m40  ff       1.95 V  -40 C        ff_1v95_125  low
fs_1v40_125  fs       1.4 V   125 C        fs_1v40_m40  nominal
sf_1v40_m40  sf       1.4 V   -40 C        sf_1v40_125  nominal
ff_1v40_125  ff       1.4 V   125 C        ff_1v95_125  low
===========  =======  ======  ===========  ===========  ===================

Results
~~~~~~~

All 30 runs completed, and no block stopped working at any point. The delay line fired SAE
exactly once in each of three reads everywhere, and the sdelay_reads row was met at all five
points. The lowest hold SNM is 457 mV at sf_1v40_m40, against a limit of 180 mV. Note that this
is the nominal cell. The sampled hold SNM at the skewed corners is judged by the
hold_snm_crossings row in sign-off.

Cell and delay line (snm and sdelay_read benches, code 5):

============================  ===========  ===========  ===========  ===========  ===========
figure                        ss_1v40_125  ff_1v95_m40  fs_1v40_125  sf_1v40_m40  ff_1v40_125
============================  ===========  ===========  ===========  ===========  ===========
hold SNM (mV)                 601          719          598          457          547
SAE pulses in three reads     3            3            3            3            3
RDEN to SAE, first read (ps)  1421         466          1174         1416         924
RDEN to SAE, third read (ps)  1384         453          1149         1322         897
============================  ===========  ===========  ===========  ===========  ===========

Delay line codes and taps (sdelay_codes bench):

========================  ============  ============  ============  ============  ============
figure                    ss_1v40_125   ff_1v95_m40   fs_1v40_125   sf_1v40_m40   ff_1v40_125
========================  ============  ============  ============  ============  ============
RDEN to SAE, code 3 (ps)  856           299           734           859           598
RDEN to SAE, code 6 (ps)  1762          554           1444          1614          1101
RDEN to SAE, code 9 (ps)  3717          1052          2944          3042          2116
RDEN to tap 1 (ps)        180           64.1          169           141           143
RDEN to tap 2 (ps)        342           125           308           290           257
RDEN to tap 3 (ps)        553           189           477           486           384
RDEN to tap 4 (ps)        764           255           646           692           510
RDEN to tap 5 (ps)        1078          343           891           949           684
RDEN to tap 6 (ps)        1452          444           1181          1241          886
RDEN to tap 7 (ps)        1975          578           1580          1632          1158
RDEN to tap 8 (ps)        2585          732           2043          2075          1471
RDEN to tap 9 (ps)        3408          941           2683          2672          1903
RDEN to tap 10 (ps)       4360          1181          3410          3361          2394
RDEN to tap 11 (ps)       5622          1493          4358          4261          3029
RDEN to tap 12 (ps)       7174          1878          5541          5363          3821
RDEN to tap 13 (ps)       9143          2366          7039          6761          4825
tap over the one before   1.27 to 1.90  1.25 to 1.94  1.27 to 1.83  1.26 to 2.06  1.26 to 1.80
========================  ============  ============  ============  ============  ============

The delay line is slowest at ss_1v40_125. There tap 13 is reached 9.14 ns after RDEN rises,
while RDEN stays high for about 9.3 ns in this bench, so no later tap can be measured at that
point.

Periphery stage delays (periph_timing bench):

============================  ===========  ===========  ===========  ===========  ===========
stage (ps)                    ss_1v40_125  ff_1v95_m40  fs_1v40_125  sf_1v40_m40  ff_1v40_125
============================  ===========  ===========  ===========  ===========  ===========
A1 to predecode, select       275          98.2         234          339          196
A1 to predecode, deselect     461          169          397          522          320
RDEN to read wordline         415          143          348          502          298
WREN to write wordline        439          148          368          532          311
SAE to Q falling              485          168          407          615          325
SAE to Q rising               366          109          310          330          216
WREN to WBL, half supply      104          31.6         92.9         101          70.4
WREN to WBL, tenth of supply  175          56.5         161          149          121
============================  ===========  ===========  ===========  ===========  ===========

The row decoder and the read column's SAE to Q falling are slowest at sf_1v40_m40, not at
ss_1v40_125.

Periphery standby current (standby bench, CLK low, precharge on):

========================  ===========  ===========  ===========  ===========  ===========
block (uA)                ss_1v40_125  ff_1v95_m40  fs_1v40_125  sf_1v40_m40  ff_1v40_125
========================  ===========  ===========  ===========  ===========  ===========
t8_rowdec                 0.00635      0.000553     0.0192       0.000224     0.0201
t8_sdelay                 0.0176       0.0082       0.0253       0.00597      0.026
16 t8_colrd               0.0288       0.0202       0.0516       0.00692      0.0433
16 t8_colwr               0.00195      9.58e-05     0.00292      8.19e-05     0.0085
own devices together      0.0547       0.0291       0.099        0.0132       0.098
t8_ctrl (kit cells only)  0.00318      0.00238      0.0608       0.00169      0.0711
========================  ===========  ===========  ===========  ===========  ===========

The read in the standby bench left Q at 0 on the even columns and at 1 on the odd ones at every
point. At fs_1v40_125 ngspice reported "Dynamic gmin stepping failed" while finding the operating
point, then found it by true gmin stepping, and the transient ran to its end.

Off current per micrometre of width (devleak bench, Vds = VDD, Vgs = 0):

======================  ===========  ===========  ===========  ===========  ===========
device (nA/um)          ss_1v40_125  ff_1v95_m40  fs_1v40_125  sf_1v40_m40  ff_1v40_125
======================  ===========  ===========  ===========  ===========  ===========
nfet_01v8, L = 0.15 um  0.0201       0.00196      0.0228       0.0014       0.143
nfet_01v8, L = 0.25 um  0.019        0.00195      0.0172       0.0014       0.028
nfet_01v8, L = 0.35 um  0.024        0.00195      0.021        0.0014       0.0407
nfet_01v8, L = 0.5 um   0.0244       0.00195      0.022        0.0014       0.0415
pfet_01v8, L = 0.15 um  4.08         0.0602       52.9         0.00145      72.3
pfet_01v8, L = 0.25 um  0.017        0.00204      0.073        0.0014       0.04
pfet_01v8, L = 0.35 um  0.0135       0.00236      0.0173       0.0014       0.0146
pfet_01v8, L = 0.5 um   0.0131       0.00335      0.0138       0.00142      0.0133
======================  ===========  ===========  ===========  ===========  ===========

At -40 C most of these currents equal the supply times 1e-12 S, the default gmin of ngspice
(0.0014 nA/um at 1.4 V, 0.00195 nA/um at 1.95 V). They show the simulator's floor, so read them as
an upper bound of the device's off current.

Benches not run
~~~~~~~~~~~~~~~

The macro, recal, margin and leak benches simulate the whole macro or its array. Each of their
ngspice runs holds about 5 GB, so they are not part of ``make crossings`` and were not run at
these points. The cosim and sdelay_power benches and the tile configuration's snm_tile bench are
not part of the set either. Read access, bitline margin, array standby leakage and function at
the five points are therefore still unknown.

RECAL held high restarted the calibration every cycle
-----------------------------------------------------

The first cut of the calibration logic restarted whenever it saw RECAL high at an edge outside
IDLE. A RECAL held high for 20 cycles with no code passing therefore wrote the replica row 21
times, and READY rose 68 cycles after RECAL's rise, over the specification's 64 (cal_tb, test
held_recal_restarts_once, run of 2026-12-25 against the model with the first-cut RTL). The logic
now registers RECAL in recal_seen, which RST_N clears, and restarts only on a rise. The same test
gives 49 cycles with no code passing and 19 with the first pass at code 5, with one restart, and
every one-cycle pulse ends on the same edge as before (cal_tb and the pytest bench, 2026-12-25).

Two RECAL pulses on consecutive edges are one held RECAL for the new logic, so they restart the
calibration once. RECAL must be low for at least one edge between two restarts.

Reset held from time zero reached the RTL only at the first clock edge
----------------------------------------------------------------------

The first run of the reset test held RST_N low from time zero and started checking at 15 ns,
with the first rising edge of CLK at 20 ns. Every output of the RTL was unknown at 15 ns in every
case, while the routed netlist was already cleared (cal_reset, RTL and netlist, 2026-12-25). An
``always_ff @(posedge clk or negedge rst_n)`` block is woken only by an edge, and a reset that
is low from time zero has none, so the RTL took the reset at its first clock edge. The kit's
flip-flop models are level-sensitive primitives and clear at once. The test now starts CLK so
that it rises at 10 ns, before the check begins, which is how the macro runs (its clock runs
from time zero). No change to the logic was needed.

Calibration logic sign-off
--------------------------

The calibration logic (tonwell8_cal) is judged by three command benches with no corners. Each
was run alone on 2026-12-25 with ``signoff sim signoff/tonwell8.toml BENCH`` and on its own
command line.

=========  ==============================  =================================  ====================
bench      view                            figures                            time
=========  ==============================  =================================  ====================
cal_tb     the real-number model with the  failures = 0, in 8 tests and 325   2 s wall, 2 CPU-s
           logic's RTL, cocotb 2.1 and     checks
           Icarus
cal_reset  the RTL and the routed          failures = 0, in 9 cases on each   3.5 CPU-s once the
           netlist, Icarus                 view                               flow has run
cal_flow   the routed layout, extracted    route_violations = 0,              125 to 134 s wall,
           with the platform's RCX rules,  setup_slack_ns = 4.137 (slow),     166 CPU-s, 2 cores
           OpenSTA at the slow and fast    hold_slack_ns = 0.153 (fast)
           Liberty corners
=========  ==============================  =================================  ====================

cal_tb drives the model with the replica read forced by cocotb (the model's ``replica_pass``). It
checks the held code, READY and CAL_FAIL, the number of reads at each code and the cycle count for
a first pass at every code from 0 to 14, for only code 15 passing and for no code passing, and for
a code whose first read passes and whose second fails (codes 0, 5 and 14). It sends RECAL at every
edge of a calibration after reset release, and at every edge of one that RECAL started from its
second edge on, asserts RST_N at every other edge of a calibration, holds RECAL high for 20 cycles
in and after a calibration, and writes and reads back every word through the model at 1.4 V and
-40 C, 1.8 V and 27 C, and 1.95 V and 125 C. Q is read 2 ns before the edge after the one that
takes the read. A first version read it 8 ns after that edge and failed 15 of 16 words at 1.95 V
and 125 C once the model's placeholder parameters put its read access there above 8 ns (cal_tb,
2026-12-25, model). Read access is judged by the model's own row and by the transistor benches,
so the logic's bench no longer depends on it. The worst calibration takes 52 cycles from reset
release and 49 from RECAL. The runs of 2026-12-25 used the model with its placeholder parameters,
because its parameter file from the block runs did not exist yet. The command stops with an error
when rtl/tonwell8_model.sv is missing.

cal_reset holds RST_N low from time zero and fails on any unknown or floating output from 15 ns on,
through the reset, its release and a whole calibration. It also checks that the reset gives 0 on
every output and that each case ends with READY, and that the netlist ends every case with the
same code, flags and read count as the RTL. The cases leave RECAL unknown while RST_N is low and q
unknown in every cycle except from the falling edge before each read's sampling edge to 8 ns
after it, with RST_N and RECAL also asserted in a calibration. Two further cases drive an input
unknown where the logic does read it (RECAL after READY, and the first read at the passing code).
The RTL's ``if`` takes its else branch on an unknown condition, so the RTL shows no unknown output
there, while the netlist shows six in each. The test requires these unknowns on the netlist, so
it fails if the gate-level simulation stops propagating them.

The flow runs once for both cal_reset and cal_flow. The first one to start takes a lock in
build/flow, runs the flow if the RTL or a file of the flow folder other than timing.tcl changed
since its last clean run, and the other one waits and reuses the result. A missing netlist or a
failed flow fails both benches. The flow repairs at both corners (CORNERS = slow fast) and then
repairs timing again after the clock tree, with the SDC read again so that port budgets count from
the tree's mean arrival. The sign-off timing reads the routed block, extracts it with the platform's
RCX rules and times both corners with a derate of 5%, early and late, on cells and nets. The figure
route_violations adds the antenna violations of check_antennas to the larger of the detailed
router's count after its last iteration and the number of entries in its report.

Port budgets are 8 ns for q (the specification's read access), 4 ns for RECAL, and 6 ns for the
outputs, which pass the request muxes before the macro's input flops. The worst setup path is the
release of RST_N into the flip-flops' recovery check, bound by a 5 ns set_max_delay with no hold
check. The worst q path has 4.165 ns of slack at the slow corner. The worst hold path is the
reset synchroniser at the fast corner. The routed block has 110 logic cells, among them 27
clkdlybuf4s18_1 delay cells that the flow's port buffering placed on the ports, no antenna
violation and no detailed-routing violation.

The planted fault cal_code_not_reset removes the delay code from the reset. Its patched copy gave
failures = 28 in cal_reset, with CAL_CODE unknown after reset on both views (run on a copy in
/tmp, 2026-12-25, 139 s wall with the flow). cal_tb catches it as well, because CAL_CODE keeps the
last code with RST_N low.
Comparisons in a let redirected the setup and hold deck
-------------------------------------------------------

The first setup_hold runs at ss_1v40_m40 and ff_1v95_125 (``signoff sim``, schematic of t8_ctrl,
2026-12-25) reported that every search passed at the low end of its bracket, where each input
changes 3 ns on the wrong side of the clock edge, and the run folder held an empty file named
``half``. In the control language a ``let`` is a command, so in ``let setup_pass = q1 > half & q2 <
half`` ngspice took ``> half`` and ``< half`` as redirections to and from that file. The vector
became ``q1 & q2``, which is true for any two voltages that are not exactly zero. The deck now
compares with ``gt`` and ``lt`` in every ``let``. Both runs were stopped and run again.

The first run at tt failed before that, on its own check of the measures. A flop output read
-0.97 mV, below the -1 that marked a measure as failed. Every voltage measure now starts from
-100 V and is counted as failed below -10 V, and every time measure from -1 s.

Magic wrote a new timestamp on every save
-----------------------------------------

``make generated`` types out every generated file again from its script. After it,
``layout/t8_cell.mag`` differed from the committed file in its ``timestamp`` line only, because
Magic stamps the time of the save. The check in CI would therefore fail on every run.
``layout/t8_cell.tcl`` now writes ``timestamp 0`` when it marks the file as typed out, so the file
changes only when the drawing does. The netlists, the cell's GDS and both planted fault patches
were checked against the new file and are unchanged.

Bitline margin at the crossings, and a misread with 570 mV of margin
--------------------------------------------------------------------

The margin bench was run at the five crossings on 2026-12-25 (``signoff sim``, extracted tiles,
nominal devices), with the margin_fixed bench beside it at codes 3, 4 and 6. The calibration held
code 5 (pass code 4) at every crossing, with margins from 585.8 mV (sf, 1.4 V, -40 C) to 959.6 mV
(ff, 1.95 V, -40 C).

At sf, 1.4 V, -40 C the forced code 4 misreads word 15 of column B, although the bitline is
569.7 mV below the sense trip point when SAE rises. SAE comes 228 ps after the bitline's crossing
of the trip point, and the skewed inverter, whose output rises through its pMOS, has not switched
by then. Code 3 misreads in the same way at every point, with margins of 94 to 662 mV. The
bitline_margin figure is a voltage at SAE, so it does not show the time that the inverter and the
latch still need after the crossing. The held code 5 reads correctly at every point, and at sf,
1.4 V, -40 C it fires SAE 496 ps after the crossing, so the guard step is what covers the inverter
there. No change was made. A figure for the time from the crossing to a settled inverter output
would show how much of the guard step is left, and no bench prints it yet.

The model bench's decks loaded the kit without the start-up file
-----------------------------------------------------------------

The model bench runs its four decks itself, in the sign-off's folder of the corner, and ngspice
there found no ``.spiceinit``. Without ``ngbehavior=hsa`` and ``ng_nomodcheck`` ngspice loaded the
kit's models in its default mode, about three times slower: ``model_access.sp`` at tt took 197
CPU-s and 2.45 GB, and 62 CPU-s and 1.87 GB with the file (2026-12-25, one deck run by hand, clock
to Q 1.2 ps apart, 0.07%). The bench now writes the same start-up file as the sign-off's own deck
runs before each deck. ``signoff sim`` of the model bench at tt, schematic periphery and extracted
tile, then took 85 CPU-s in all, against 217 to 284 CPU-s a corner in the clean-clone run of
31ade46, and printed access_err_pct 2.33% and tap_step_min_pct 22.7%.

The leak and delay-line read benches on the default solver
----------------------------------------------------------

The clean-clone run of f1c09a7 (2026-12-25) took 3,648 s, 48 s over the 60-minute aim. The five
recal runs could start only when the margin samples had all started, and the sixth simulation slot
then carried the leak bench (154 to 182 s a corner), the model bench, the logic benches, the delay
line's reads and the drift runs. The leak and sdelay_read decks were the only macro-level decks
still on ngspice's default sparse solver. With KLU, the leak deck at tt took 95 CPU-s in place of
223 and gave the same currents to six digits, and at ff_1v95_125 (``signoff sim``) the same
array_ua (0.102389 uA) and column_ua (0.138519 uA) as the clean-clone run. The sdelay_read deck at
fs_1v40_m40, -40 C took 29 CPU-s in place of 35 with the same SAE times (1,223.02 ps), and at
sf_1v40_125, -40 C (``signoff sim``) the same 1,415.58 ps. Both decks now use KLU.

A copy of the leak deck at tt with an operating point in place of the transient (every cell held
at 0 by a nodeset) gave 0.003415 uA for the array and 0.0021 uA for the columns, against 0.003927
and 0.0290 uA averaged from 150 to 250 ns of the transient. The transient's window still holds
some settling of the bitlines and the read stacks' inner nodes, so its figures lie above the
steady state, on the side that a maximum limit can take. The bench keeps the transient, because it
writes the 0 that it then checks.

The clean-clone run of ba27145 (2026-12-25, same machine) then took 4,016 s, not less. Its leak
runs took 79 to 104 s each, and the sixth slot's queue ended before the last recal run, as
intended, but every macro and recal run of the same decks took 9 to 16% more CPU time than in the
run of f1c09a7 (macro 1,326 to 1,568 CPU-s against 1,152 to 1,385), and the faults took 400 s
against 322. The results table was the same in both runs. The saving is real but smaller than
the machine's own spread, so the 60-minute aim stays open.

A transmission-gate latch fed straight from SN lost sense setup
---------------------------------------------------------------

The first transmission-gate master of t8_colrd took SN straight into its input gate. At capture,
the feedback gate's nMOS (gated by SAE) joined the lagging feedback node to MA, so the setup ran
from SN to the feedback node rather than to MA, and SAE had to come 538 ps after the read bitline
crossed 0.55 VDD at ss_1v40_m40, against 340 ps for the clocked-inverter latch it replaced
(sense_setup bench). An inverter ahead of the master gate fixed it. Its low trip point switches
MA before SN reaches mid-rail, and the earliest SAE that still reads right is now 259 ps after the
crossing at ss_1v40_m40 and 213 ps at sf, 1.4 V, -40 C (286.6 ps before).

The sense header's node above the supply
----------------------------------------

Holding the header enable SEN until the read bitline had been precharged did not keep SH within
the rails: it still went 348 mV above VDD at ff, 1.95 V, -40 C (rails bench). The charge came
through the 4 um header's own gate overlap as it turned off, not from the bitline. A small nMOS
(MSD) now holds SH at VSS while the header is off. A fast PCH edge then pushed SH 205 mV below
VSS as the header turned on, which a long MNQ (L = 0.5 um) cures.

Delay line nodes beyond the rails
---------------------------------

Three nets of t8_sdelay went more than 200 mV beyond a rail at ff, 1.95 V, -40 C (rails bench).
DR, between the two pMOS of the DONE_N clear, floated from the moment SEL turned MPN2 off until IN
fell, and MPN2's channel charge lifted it 311 mV above VDD. A small long pMOS (MPN3) now holds DR at
VDD while SEL is high, gated by SELB from an inverter on SEL. SELB falls at mid-rail, before MPN2
turns off, so DR is never left floating, and with MPN2 off the clear path is not changed. The stack
node SKn of an unpicked tap floated in the same way and the tap's falling gate pushed it 224 mV
below VSS. Two minimum nMOS per tap, gated by the same LOB and HIB signals as the pick's NOR
pull-downs, now hold SKn at VSS whenever PICKn is low. They sit below the pick device, so they add
nothing to DN0 to DN3.

With those two nets fixed, SAEDD of the pulse stages was the worst net, 263 mV below VSS. Each
pulse stage had both devices at L = 0.5, and the reset-side device dumped its channel charge onto
the lightly loaded output as it turned off. Only the device that sets each stage's delay is now
long (MND1 at L = 0.6, MPD2 at L = 0.35, which is still long enough for standby), the reset devices
are at L = 0.15, and a 1.2 um MIM on SAED takes MND1's charge when SAE falls. The pulse from DN
low to DONE high is 0.37 ns at that corner, against 0.38 ns before. A first attempt that set the
width with MIM loads on both stages and short gates met the rails but raised the read energy at
code 6 to 1.04 pJ at tt (sdelay_power bench), so it was dropped. The present change still raises
that energy from 0.996 pJ to 1.009 pJ (0.875 pJ to 0.886 pJ at code 5), about half of it from the
SELB inverter, so the delay line's read energy is above its 1 pJ limit and must be cut elsewhere.

SEN from Liberty delays was too short
-------------------------------------

PCH_N falls only after the decode-ready edge, up to 2.5 ns after RDEN at ss_1v40_m40. Two
dlygate4sd3_1 cells with a light load gave 2.0 ns there rather than the 3.6 ns that the Liberty
tables suggested, so SEN fell before the precharge began. Seven cells give 5.05 ns after RDEN at
ss_1v40_m40 and 2.39 ns at ff_1v95_125, and SEN then falls 2.6 ns and 1.9 ns after PCH_N, well
after the read bitline is back above 0.95 VDD (0.95 ns and 0.31 ns).

The rails bench's step size
---------------------------

A 5 ps print step sets ngspice's largest time step to 5 ps, which cost 70 CPU-s and a 343 MB
waveform file with every device node saved. Saving only the labelled nets of the schematics, with
a 10 ps largest step, gives 30 CPU-s and 38 MB and the same excursions within about 10 mV. A 50
ps largest step missed peaks by up to 85 mV. Note also that a driven latch output can still pass
a rail: the edge of MAB pushed the feedback node 188 mV above VDD through the feedback inverter's
gate overlap, and a wider feedback gate and pull-down brought it to 127 mV without costing setup.

The margin slice's SAE load
---------------------------

The margin slice calibrated one code below the macro at ss_1v40_m40 (5 against 6) because its SAE
carried 50 fF for the 14 columns that it leaves out. The charge on one t8_colrd SAE input at that
corner is 2.5 to 2.8 fF, so the real load is about 37 fF, and the heavier estimate delayed SAE.
The column wiring and the replica column's data were traced as well and move the code by less
than that. With 37 fF the nominal code is 6 at ss_1v40_m40, as in the macro bench, but it also
rose to 6 at fs_1v40_m40, where the macro bench holds 5 (``signoff sim`` with nominal devices).

The sense inverter's trip point depends on its history
------------------------------------------------------

Near its trip point at 1.4 V and ss_1v40_m40 both devices of the skewed inverter are below
threshold, and its output settles over microseconds. A forced bitline level held for 4 ns or 50 ns
gave 0.55 V when searched from above and 0.79 V on a rising ramp. The margin bench now finds the
trip point on a 400 ns falling ramp, as in a read, with each column's own latch sampling every
10 ns. That gives 595 mV at ss_1v40_m40, below the static point, so the margin is read on the
conservative side.

ngspice control language in the margin deck
-------------------------------------------

Three traps met while the code sweep and the slack search moved into the margin deck's control
loop: in ``let``, a ``<`` is taken as input redirection, so comparisons go into ``if`` blocks; a
``meas`` result named after a node (``qa`` for ``v(Qa)``) clashes with the node's vector; and a
bench source whose edges are not needed in an analysis still puts them into every analysis as
time points, which doubled the deck's CPU time until the source was kept flat outside its own
analysis. XSPICE bridges also act only at analog time points, so the known-answer deck of the
search needs a 2 ps largest step for its edges to land to the picosecond.

Stopping the delay line moved its energy into a fight
-----------------------------------------------------

With the chain stopped after tap 6, a read at tt still took 1.8 pJ (sdelay_power bench). Splitting
the supplies by block showed 0.97 pJ on the SAE driver. Its header gate (20/0.25 um) was driven by
a 0.42/0.84 NAND, so it turned off about 300 ps after DONE had turned the pull-down on, and the
two fought. The enable NAND now has 1.0/1.68 um devices and the header is 8 um wide, which brought
the SAE driver to 0.26 pJ. The precharge of the tap nodes fought the selected tap in the same way
after every read, because it turns on with RDEN's fall while the tap stays high until the chain has
reset, so it is now 0.42 um wide in place of 1.26 um. A read now costs 0.813 pJ at code 5 and
0.928 pJ at code 6 at tt, against about 5.5 pJ before.

The first stages of a stopped chain
-----------------------------------

When the first three stages were fed from their segment's GO, the first tap came 70 ps late,
because their reset pMOS stayed on until GO rose and fought the first falling edge. These stages
now take the static segment enable for their reset and lower devices, reset one after another
behind IN, and draw their pull-up from VDD through L = 0.2 um pMOS. From segment 4 on, GO is high
long before the wave arrives, so it feeds the rising stages, and no gated rail is left to float.
The first read after a 1 us rest now matches the next read within 0.25% at tt and at ff, 1.95 V,
-40 C (771.3 against 770.2 ps at code 5 and tt).

Stack nodes gated by the same net
---------------------------------

The rising stage's pull-down was two nMOS in series, both gated by the falling node. Their middle
node floated at ground once both were off and was pulled 434 mV below VSS at ff, 1.95 V, -40 C.
One 0.42/0.3 um device has the same gate area and strength and no middle node.

Long pMOS in the delay path at 1.4 V
------------------------------------

With the GO drivers and the first rising pMOS at L = 0.25 um, tap 15 at ss_1v40_m40 came after the
model bench's 20 ns RDEN window and the model bench failed. At L = 0.2 um these devices leak 1.1
nA/um at ff_1v95_125 and the line's standby current is 0.035 uA, and tap 15 comes at 19.5 ns. Note
that the stopped line is 15 to 30% slower a stage than the first cut, so the model holds code 4 at
ss_1v40_m40 where it held 5, and the model bench's transistor access there rose from 4.93 to 5.37
ns.

The calibration logic's share of the power
------------------------------------------

The design review put the logic's share at about 11 uW from its 17 flip-flops. The flow's power
report on the routed netlist at the kit's typical Liberty corner gave 103 uW with OpenSTA's
default activities, 55 uW with the logic idle (registers holding, every q input toggling once in
two cycles) and 42 uW once the macro's taps held q low while READY is high. Of those 42 uW, 32
uW are the flip-flops' clock pins and 10 uW the clock tree, which toggle whether or not the logic
has anything to do. With the macro at 270 uW (macro bench at tt, stopped delay line), the sum
came to about 312 uW, over the 300 uW target. The macro now gates the logic's clock with a kit
clock gate (dlclkp_1) enabled by RECAL or READY low, so the logic sees every edge that it acts on
(reset drops READY, and RECAL opens the gate in the cycle before the edge that samples it), and
the flow reports 0.59 uW for it idle. The clock gate and the taps draw 0.036 pJ a cycle from the
macro's logic rail (macro bench at tt), and the recal bench still passes at tt with the gate in
place.

The data registers still take every clock edge
----------------------------------------------

The 16 data flip-flops of t8_ctrl are clocked in every cycle, reads too. A kit clock gate enabled
by the muxed WE and CE would save their clock pins' energy in read cycles, about 0.24 pJ a cycle
at tt by the kit's Liberty figures, but it delays their clock by the gate's own delay, so WDATA
would change up to that delay after WREN, which rises one clock-to-Q and one gate after the edge.
The write driver would then pull the old word's bitline first, the hazard that the decode-ready
edge was built to avoid. The gate was therefore not added. The macro and the logic came to 270.99
uW at tt without it (clean-clone run of ca4b7c5), within the 300 uW target.

Crossings after the read column and delay line changes
------------------------------------------------------

``make crossings`` (``CROSSINGS_JOBS=5``, 2026-12-25, schematics with nominal devices, sources of
commit 8509878) ran the short benches at the five crossings again. The delay line fired SAE
exactly once in each of three reads at all five, and the hold SNM was 457.27 mV at worst
(sf_1v40_m40). sdelay_codes failed at ss_1v40_125, because tap 13 is reached about 10 ns after
RDEN there (tap 12 at 8.25 ns), after RDEN has fallen in the bench, so the measure found nothing.
In the macro RDEN is high for about 8 ns, so codes of 13 and above cannot fire SAE within a read at
that point, as before the change. The calibration held 5 or 6 in every run, far from that end.
The standby bench gave 1.26 uA for the kit cells of t8_ctrl at ss_1v40_125, against 0.0032 uA
before t8_ctrl gained SEN's seven delay cells and 0.076 uA at ff_1v40_125. The figure lies within
the macro's 5 uA, whose row is met at every locked corner (0.356 uA worst, at ff_1v95_125), but the
cause was not traced. Two margin runs with nominal devices at the crossings ss_1v40_125 and
ff_1v40_125 held code 5 with no misread and 1.46 and 1.36 steps of sense slack.

The drawn read columns left SAE a runt
--------------------------------------

With the first drawing of t8_colrd and t8_colwr in the macro bench (schematic delay line,
``signoff sim`` at ss_1v40_m40), every bit still read right, but the access time rose from 6.17 ns
to 8.77 ns and the calibration held code 1 where it had held 5. SAE rose over about 3 ns and
peaked at 1.25 V of 1.4 V before the delay line ended its pulse, so the latches switched slowly and
Q settled 4 ns after SAE. Each extracted t8_colrd carried 6.9 fF of wiring on SAE beside its 2.6 fF
of latch gates, about 150 fF over 16 columns, against about 42 fF on the schematic, because the SAE
inverter sat two latch rows away from the strap.

Moving the SAE inverter beside the strap took SAE's wiring to 4.63 fF a column, and a delay line
with a driver three times as wide brought SAE to the full supply, but the edge still took about
1.1 ns at ss_1v40_m40 and the access time stayed at 8.83 ns. Each column now has a local SAE
buffer: the strap drives only the SAE inverter (MEP, MEN), and a second small inverter (MLSP, MLSN)
drives the column's own SAEL to the latches' transmission gates, so the strap carries 2.13 fF of
wiring and about 1.0 fF of gate a column. SAEB now leads SAEL by one inverter where it lagged SAE
before, so both latches see the same short overlap of their two gates as before, in the other
order. The buffer's pMOS first had L = 0.15 um, which raised the macro's standby current at
ff_1v95_125 from 0.40 uA to 2.59 uA, and now has L = 0.2 um.

With the buffers, the driver's width set the code that the calibration held at ss_1v40_m40
(macro bench, ``signoff sim``): with the first widths it held code 1, and word 4 then read 0xFFFF
for 0x5555, 8 bit errors; three times as wide it held code 4 and read in 9.20 ns; twice as wide it
held code 3 and read in 8.33 ns, every bit right. The delay line keeps twice its first widths. The
read access row is not met at ss_1v40_m40 (design review and pending list). At tt the access time
is about 3.0 ns.

The drawn delay line is about twice as slow as its schematic
------------------------------------------------------------

Drawn as a row-and-channel strip (95.2 um x 90.3 um), t8_sdelay's extraction took about 2.1 to 2.3
times the schematic's time from RDEN to SAE (fs_1v40_m40, -40 C, code 5: 3.50 ns against 1.54 ns).
The wiring is the cause: with every wire capacitor removed the extraction came within 12% of the
schematic. IN carried 146 fF of wire, most of it running along the chain to the twelve GO
starters. Segments 8 to 15 now start from a buffered copy of IN (START), which took IN's wire to
49 fF and cut 5% to 18% of the delay, most at the low codes, and START's pull-down is as wide as its
pull-up, so the late segments reset about 0.1 ns later than from IN while the read-to-read clear
ends earlier than before. Each stage pair still carries about 190 ps more than on the schematic at
tt. The calibration takes up the slower ladder by holding a lower code, so the macro's codes are
lower than the schematic's. Placing the chain and the tap select more compactly was not done.

A finger width that the placer could not space
----------------------------------------------

Devices wider than 8 um are drawn as equal parallel fingers. With the SAE driver three times as
wide and 4 um fingers the delay line's placer put two columns closer than nsdm.1 allows (0.38 um)
in one row (KLayout, at 47.6 um, 47.975 um), while 3, 5 and 6 um fingers gave a clean strip. With
the driver twice as wide, 5.33 um fingers failed DRC and 8 um fingers passed. The placer does not check
implant spacing between columns itself, so the DRC run after each change of the delay line stays
the check.

A static enable coupled below ground in the drawn delay line
------------------------------------------------------------

The rails bench on the drawn delay line (``signoff sim`` at ff_1v95_125) found EN15, the enable of
the last segment, 241.7 mV below VSS at -40 C and 266.9 mV at 125 C, against the 200 mV of the
rails row, when START fell at the end of a read. The router had run EN15 beside START, which
couples 9.5 fF into EN15's 25 fF, and EN15 was held low by one 0.42 um nMOS. Every segment
enable is now driven by gates twice as wide (0.84 um in the NAND stacks and the inverters'
nMOS, 1.68 um in the inverters' pMOS), which took the delay line's worst net to 168.9 mV above VDD
(DN1, at 125 C) in the same bench. The strip grew from 88.63 um to 93.20 um tall.

What the drawn blocks broke in the first whole run
--------------------------------------------------

The clean-clone run of 930929d (2026-12-26) was the first whole run with the drawn read and
write columns and delay line extracted in every macro-level bench. Every macro, recal and drift
run read every bit right, and the drawn blocks' own configurations passed, but four rows and two
planted faults of the macro's sign-off failed. The read access time at ss_1v40_m40 was 8.841 ns,
the power with the logic 374.7 uW at tt, and six of the 50 margin samples held less than half a
step of sense slack (0.344 steps worst, fs_1v40_m40). The model bench's tap deck measures each
code's SAE in a 25 ns window, and at ss_1v40_m40, fs_1v40_m40 and sf_1v40_125 the drawn line's SAE
for some code fell outside it, so the bench stopped with an error and model_access and
model_tap_step gave no value there. The short-segment fault is judged by model_tap_step, so it
could catch nothing. The ratioed-hold fault is judged by sdelay_reads, and its build regenerated
the schematic but not the drawn strip, which every bench now simulates, so the patched circuit was
never simulated. Its build now draws the strip again, but the drawing script refuses the patched
netlist (a column with a rail at both ends), so the fault cannot be planted yet. The cause of the
other failures is the drawn delay line's speed and wiring (see the notes above). They are open.

A RECAL held past READY's return left every later RECAL ignored
--------------------------------------------------------------

The macro clocks the calibration logic through a kit clock gate (dlclkp_1) enabled by RECAL or
READY low. A core that holds RECAL until READY returns, a request and its acknowledge, drops
RECAL while READY is high, and the gate closed on the edge after, before the logic had sampled
RECAL low. Its register of RECAL (recal_seen) stayed high, so the logic took no later RECAL as a
rise and never recalibrated until RST_N. The logic's own bench clocked it without the gate and
the recal bench sends a one-cycle RECAL, so neither saw it. The model now gates the logic's clock
as the macro does, and cal_tb's test recal_after_held_recal (row recal_after_held_recal) holds
RECAL eight edges past READY's return twice and then pulses it twice: on the old logic the first
held RECAL restarted the calibration and the three after it did nothing (27 failed checks). The
logic now gives recal_seen as a port and the gate's enable is RECAL, recal_seen or READY low
(or3b_1 in place of or2b_1), so the gate stays open for the edge that sees RECAL fall: cal_tb
gives 0 failed checks and cal_reset still matches the routed netlist to the RTL.

The calibration's first read at each new code fired SAE at the previous code's tap
----------------------------------------------------------------------------------

The logic raised the code and its read request on the same edge, so t8_ctrl's code flops and its
read flops changed together, and the delay line decoded its segment enables and tap select from
the new code while RDEN was already running the chain. The first read of each new code therefore
fired SAE at the previous code's tap, and only the second at its own. The macro bench checked the
held code and the data, not the tap of each calibration read, so nothing failed: the calibration
only erred towards a longer code. The macro bench now prints cal_tap_error_steps, the largest
difference between a code's first and second read in steps of the delay line (row cal_read_tap,
at most a quarter step). On the old logic it gave 1.159 steps at tt and 1.07 at ss_1v40_m40
(``signoff sim``, 2026-12-26): at ss_1v40_m40 code 2's first read fired 1.605 ns after RDEN, at code
1's tap (1.634 ns), and read 0xFFFF, its second fired at 2.049 ns, so code 2 was rejected and the
macro held 4 where the rule gives 3. The logic now steps the code as it leaves READ_SECOND, on the
edge that hands the second read to t8_ctrl, which still takes the old code. The new code reaches
the code flops at the edge after, which takes no read, so the delay line has decoded it a whole
cycle before the next read, and the stepped code is the guard step that a pass holds. Each code
still takes three cycles. cal_tb now fails any calibration read requested in the cycle in which
its code changed (1,790 such checks failed on the old logic). With the kit cells' plain netlists
(``signoff sim`` macro, 2026-12-26) the macro now holds code 3 at ss_1v40_m40, where it read in
8.221 ns in place of 8.841 ns, and code 3 at tt, and cal_tap_error_steps is 0.231 and 0.156. What
is left is not the code: at ss_1v40_m40 a read right after another read fires SAE about 50 to 60
ps from one after a write or an idle cycle (1.339 against 1.292 ns at code 0, 1.590 against 1.648
ns at code 1), which at code 1, whose step there is 251 ps, is 0.23 of a step. With every kit cell
extracted and t8_ctrl's clock gated (see the next note) the difference grew to 79 to 124 ps at
ss_1v40_m40, where RDEN rises over about 1.4 ns, and cal_tap_error_steps there is 0.335, over the
row's quarter step, while tt, fs_1v40_m40 and sf_1v40_125 give 0.048, 0.111 and 0.139; the macro
then holds code 2 at ss_1v40_m40, code 1 having read right twice.

Power with the kit cells simulated from their layouts
-----------------------------------------------------

The kit's plain netlists give each device w and l only, and its device subcircuits default ad, as,
pd and ps to 0, so every kit cell of the macro (t8_ctrl's flip-flops, clock buffer, phase gates and
SEN delay cells, the logic's taps and clock gate, the macro's buffers) was simulated with no junction
and no wiring, and t8_ctrl had no wire estimate either. The configuration now gives every kit cell
that a bench or block uses its layout from the kit, and t8_ctrl reaches the benches as
scripts/gen_ctrl_view.py's netlist: its kit cells from ``signoff extract``, with a wire estimate of 1
fF for each driven cell input (the routed calibration logic's SPEF holds 0.9 fF at fanout 1 and 11 to
17 fF at fanouts 8 to 16). The macro bench at tt then gave 439.3 uW against the 400 uW limit (373.8 uW
with the plain netlists), t8_ctrl 3.861 pJ a cycle in place of 2.461 (``signoff sim``, 2026-12-26).

A scratch deck of t8_ctrl alone at tt, with the macro's loads as capacitors and each group of cells
on a supply of its own, put 4.17 pJ a cycle on it with reads and writes alternating and 3.30 pJ with
no request at all: the clock alone cost most of it. Each extracted dfxtp_1 draws about 45 fJ a
cycle from its clock (the 16 data flops 1.18 pJ with their WDATA loads, the 11 other flops 0.57 pJ),
the clock buffer 0.42 pJ, the precharge enable, which went off and on in every cycle, 0.75 pJ, and the
seven SEN delay cells about 0.5 pJ a read. The changes, each measured in that deck:

* The 16 data flops take a clock gated by the muxed write request (dlclkp_2 on CLK), and the 4 code
  flops one gated by CAL_SEL (dlclkp_1), so they are clocked only when their value may change; the
  clock buffer drives the 8 flops left and is a clkbuf_4. Both gates take CLK itself, like the clock
  buffer, so those flops are clocked at about the same time as the others; WDATA's settling against
  WREN was not measured apart. 4.17 to 3.61 pJ.
* The precharge enable's OR is an or4_1 in place of an or4_4. 3.54 pJ.
* The read columns (PCH_N) and the write columns (PCH_WN) are precharged apart, each from the rising
  edge of a cycle of its own kind (a read clock gate, and the data flops' gated clock) until its
  enable and the decode-ready edge have fallen, each through a buf_4. The drawn t8_colwr and t8_colrd
  no longer join their precharge straps. 3.26 pJ with the split loads (3.45 pJ for the same loads
  on one enable).
* SEN is RDEN or the read precharge enable delayed by three delay cells, in place of RDEN or RDEN
  delayed by seven, so it still falls three cells after PCH_N has turned the precharge on again and
  its cells switch in reads alone. 3.14 pJ.

With all four, the macro bench at tt gave 392.4 uW, t8_ctrl 2.889 pJ a cycle, and every bit read
right at tt, ss_1v40_m40, fs_1v40_m40 and sf_1v40_125 (``signoff sim``, 2026-12-26). The first two
changes alone gave 407.5 uW at tt. In the same view CLK to RDEN takes 4.69 to 4.82 ns at
ss_1v40_m40 over the run's 36 reads, and RDEN rises over 1.35 to 1.44 ns (10 to 90%) from the
and4b_4 into the row decoder and the delay line, so the read access time there is 9.279 ns at code 2 (10.15 ns at code 3 with
the first two changes alone). The macro bench now writes PCH_N, SEN and RBL0 with its waveforms:
at ss_1v40_m40 PCH_N falls 2.92 ns after RDEN, RBL0 is back at 95% of VDD 1.75 ns later, and SEN
falls 7.24 ns after RDEN with RBL0 at 99.7% of VDD (worst of the run's reads), so the headers stay
on until the bitline is precharged.

The recal bench took an instant of the supply's ramp for its RECAL
------------------------------------------------------------------

With every kit cell extracted, the recal bench at ss_1v40_m40 printed code_before 15 and counted
recal_cycles and bits_ok from 0.11 ns into the run (``signoff sim``, 2026-12-26). While the supply
first ramps up every node follows it, and the clock, READY and RECAL stood a few microvolts above
half the supply there, so the measurement took that instant for a clock edge carrying a RECAL
request. Edges now count from the time the supply first reaches 90% of its highest level, with a
known-answer test; the same run then gives code_before 2, recal_cycles 7 and 256 bits right.

Six macro-level runs at once outgrew the machine's memory
---------------------------------------------------------

In the clean-clone run of 288a3c1 (2026-12-26), the first with every kit cell extracted, the
kernel ended the tt macro run and the ss_1v40_m40 recal run, each holding 4.34 GB, because the
job count allowed six runs of 3.9 GB on 24 GB. Their rows gave no value. The job count now allows
4.5 GB a run, five on this machine; no whole run has been made with it yet.


Calibration reads timed with 1 ns steps
---------------------------------------

With every kit cell extracted the macro bench gave cal_tap_error_steps 0.335 at ss_1v40_m40: the
calibration's reads fired SAE 1.294 and 1.418 ns after RDEN at code 0 and 1.734 and 1.655 ns at
code 1 (``signoff sim`` at commit 96ecccb). The delay line alone, with 16 t8_colrd on SAE and
driven by those four RDEN waveforms copied from the run, fired at 1.351, 1.437, 1.632 and 1.616 ns
with 20 ps steps, and neither the columns' SEN and PCH_N edges nor their data moved that (scratch
decks at ss_1v40_m40). The waveforms gave the cause: the bench's maximum step was 1 ns, and ngspice
took steps of 0.2 to 0.6 ns through RDEN's rise and SAE's. Each event of the logic and the bench
core is a breakpoint after which the integration restarts at first order, so the error of a read's
timing depended on what else happened around it. The same deck, stopped at 250 ns:

==============================  =======================================  =========  ======
Steps                           RDEN to SAE, code 0 twice, code 1 twice  error      CPU-s
                                (ns)                                     (steps)
==============================  =======================================  =========  ======
at most 1 ns                    1.294  1.418  1.734  1.655               0.335      314
at most 1 ns, no bypass         1.294  1.462  1.741  1.581               1.355      415
at most 1 ns, trtol = 1         1.382  1.431  1.598  1.598               0.002      611
at most 0.3 ns                  1.382  1.434  1.594  1.585               0.055      276
at most 0.2 ns                  1.384  1.436  1.607  1.621               0.078      371
at most 0.1 ns                  1.383  1.434  1.605  1.602               0.015      531
at most 40 ps                   1.380  1.431  1.598  1.596               0.008      1090
==============================  =======================================  =========  ======

CLK to RDEN moved as well: 4.66, 4.54, 4.47 and 4.68 ns with 40 ps steps, up to 0.25 ns later with
1 ns, up to 0.21 ns with 0.3 ns and up to 75 ps with 0.2 ns. The CPU figures come from runs beside
other runs and compare only roughly. With at most 0.2 ns the macro bench gave
cal_tap_error_steps 0.093 at tt, 0.078 at ss_1v40_m40, 0.126 at fs_1v40_m40, 0.162 at sf_1v40_125
and 0.100 at ff_1v95_125, and read in 9.136 ns at ss_1v40_m40 (``signoff sim`` at commit fe57602).
A whole run then took 1.3 to 1.5 times the CPU it took with 1 ns, which would take CI past its 120
minutes with the margin and drift decks as they are (see the next note), so the bench now takes
at most 0.3 ns: within 11 ps of the 40 ps run on RDEN to SAE in the table, but
up to 0.21 ns off on CLK to RDEN. No whole run of the bench has been made with 0.3 ns.

The recal bench keeps 1 ns, because its figures count cycles and bits, and so do the margin and
drift decks, for the run time of CI. One margin run at ss_1v40_m40 with nominal devices gave 1,261
ps of sense slack with 0.2 ns steps against 967 ps with 1 ns, SAE 1.811 against 1.946 ns after
RDEN and 610.7 against 620.7 mV of bitline margin, its read phase at 1.24 times the CPU (scratch
copies of the run's deck, 2026-12-26). Their figures carry that error.

Run time given back
-------------------

The macro bench's finer step would have taken the whole CI run past its 120 minutes (the run of
7e0e2ca took 7,075 s), so two benches spend less simulated time where no figure reads it:

* The margin and drift decks' trip ramp ends at 0.30 of the supply after 310 ns in place of 0.2
  after 400 ns, with the same slope. Every trip point of the clean-clone run of 288a3c1 lay between
  0.38 and 0.63 of the supply, and a latch that does not turn on the ramp fails the run.
* The recal bench steps the supply from 1.95 V to 1.4 V in 0.2 us from 0.84 us, and restarts the
  clock at 1.1 us, in place of 0.5 us from 1.0 us and a restart at 1.56 us. The clock stopped at
  falling edges 27 to 34 in every recal run read so far, and the bench fails a fill that has not
  ended by edge 40. A run takes 84 cycles in place of 110.

A smooth SAE clock for the trip point, from a B-source in place of a PWL source, failed. Each PWL
corner is a breakpoint after which ngspice restarts with a short step, and without them the trip
phase took 409 time points in place of 1,600 and gave the same trip point at ss_1v40_m40 with
nominal devices. In the clean-clone run of d405403 two of the ten ff_1v95_125 samples failed: the
solver stepped across SAE's edges in single steps of up to 1.4 ns, a latch took the wrong value
and rang, and it turned three times on the ramp. The few points were cheap because they were
wrong, so the PWL clock is back. A PWL clock with 0.5 ns edges in place of 50 ps took only 7% off
the trip phase.

CI past its 120 minutes with the 0.3 ns macro step
---------------------------------------------------

CI's run of 51ff480 was ended at its 120 minutes inside the macro's sign-off. Its ngspice work was
never summed, but the parts add up: macro runs with steps of at most 0.3 ns (about 1.2 times the
CPU of 1 ns in the first 400 ns of the tt deck), margin and drift decks with the PWL SAE clock on
the whole 310 ns ramp (a tt sample's trip phase took about 1,600 time points), and the recal
runs: an estimate of about 490 CPU-minutes against 471.5 in the clean-clone run of d405403, which
took 6,390 s here. Four changes spend simulated time only where a figure reads it:

* The trip ramp halts once both latches read 0 and runs on for 35 ns, three more rises of SAE,
  which the trip point's reading needs to see each latch hold 0. On a tt sample the trip points
  stayed 926.9 and 906.7 mV, with 894 time points in place of about 1,600.
* SAE's clock on the ramp is the smooth B-source again, with steps of at most 0.4 ns, shorter than
  its 0.44 ns edge; the failure of the smooth clock came from steps of up to 1.4 ns across its
  edges. ff_1v95_125 samples 5 and 10, the two that failed then, read the PWL clock's trip points
  within 0.2 mV with 0.5 ns steps (scratch copies). With 0.4 ns (``signoff sim`` of the margin and
  drift benches, 2026-12-27) 17 of the 20 column trip points of the ten ff_1v95_125 samples lay
  within 0.2 mV of the PWL clock's and three one sample (22 mV) lower. That run met
  bitline_margin (worst 583.5 mV), read_misreads, drift_margin, drift_slack_fast and
  sense_slack_crossings; the eight samples short of sense slack were those of the clean-clone run
  of d405403, and drift_errors and drift_slack missed at sf_1v40_125 calibrated at 125 C, as
  listed. On the tt sample the halted ramp took 499 time points and 41.7 CPU-s against 894 and
  63.3 with the PWL clock; its column b read one sample (20 mV) higher, as it did on the smooth
  clock before.
* The macro bench's standby window is five cycles, with the current averaged over the last 50 ns;
  it had settled within 20 ns of the clock's last edge at every corner of the fe57602 runs.
* The macro bench's step is 1 ns at 1.8 V and 1.95 V, where the calibration's reads erred by
  0.048 steps at tt and 0.086 at ff_1v95_125 with 1 ns (``signoff sim`` at 96ecccb) and read
  access moved by at most 3 ps against 0.2 ns. At 1.4 V it is 0.2 ns again (next note).

Tried on scratch copies and not adopted, 2026-12-27:

* reltol = 2e-3 took 23 to 32% off a margin sample but moved its sense slack from 175 to 247 ps
  at tt, and a recal run at tt stopped its clock for the supply step at edge 34 in place of 30.
* minbreak = 0.25 ns left every figure of a tt and an ss_1v40_m40 margin sample as it was to the
  last digit, so it merged none of the deck's breakpoints.
* a sine on a capacitor, gated by CLK, to hold the steps short while CLK is high and 1 ns
  otherwise: with a 2 ns period it took 1,544 time points where 0.3 ns steps took 1,279 on the
  first 250 ns at ss_1v40_m40, and with 4 ns the calibration's reads erred by 0.465 steps.
* a maximum step of 0.5 ns and 0.7 ns on that window gave cal_tap_error_steps 0.248 and 0.477.

The macro bench's 0.3 ns step failed the calibration's reads at fs_1v40_m40
--------------------------------------------------------------------------------

The clean-clone run of eb125be (2026-12-27, the same extracted view), the first run with the macro
bench's step at 0.3 ns at 1.4 V and 1 ns at 1.8 V and 1.95 V, gave cal_tap_error_steps 0.459 at
fs_1v40_m40: code 1's two reads fired SAE 1.176 and 1.121 ns after RDEN, and that corner's first
delay step is only 120 ps (code 0 read at 1.000 ns). The other corners gave 0.047 (tt, 1 ns), 0.055
(ss_1v40_m40), 0.035 (sf_1v40_125) and 0.092 (ff_1v95_125, 1 ns), with 512 bits right everywhere.
The 0.3 ns step had been tried only on the first 250 ns at ss_1v40_m40, whose first step is about
160 ps. With 0.2 ns the same corner gave 0.126 in the ``signoff sim`` runs at fe57602 and again in
the clean-clone run of d405403, so the step at 1.4 V is 0.2 ns again and 1 ns stays at 1.8 V and
1.95 V. The error moves with the step, and not steadily (0.111 with 1 ns, 0.459 with 0.3 ns and
0.126 with 0.2 ns at fs_1v40_m40), so it comes from the solver; no run with finer steps was made at
that corner. ``signoff sim`` of the macro bench at the three 1.4 V corners with the mended step
(commit ffa29cf, 2026-12-27; extracted tiles, columns, delay line and kit cells, schematic t8_ctrl
and t8_rowdec) gave the fe57602 figures again: cal_tap_error_steps 0.078 at ss_1v40_m40, 0.126 at
fs_1v40_m40 and 0.162 at sf_1v40_125, 512 bits right, read access 9.136, 6.489 and 5.196 ns, and
standby 0.016 to 0.160 uA over the five-cycle window, in 2,570 to 2,707 CPU-s a run. No whole run
has been made with the mended step.

That run's macro runs took 2,583 CPU-s (ff_1v95_125, 1 ns, 7,247 time points) to 3,082
(fs_1v40_m40), and tt with 1 ns 2,812 for 7,518 time points, against 2,351 for 12,560 points
with 0.2 ns in the run of d405403. Its tt margin samples took 160 to 199 CPU-s against 108 to
142 in that run, whose read phase was the same and whose trip phase took fewer points, and the
first 250 ns of the ss_1v40_m40 macro deck took 317 CPU-s alone on 2026-12-27 against 276 beside
other runs on 2026-12-26: this machine ran slower that day, so the run's times say little about
CI's.

CI past its 120 minutes again with the 0.2 ns macro step
--------------------------------------------------------------------------------

CI's run of 780c2d2 was ended at its 120 minutes inside the macro's sign-off, as the run of
51ff480 had been. Its parts had been estimated at 100 to 105 minutes from the CPU of the runs of
2026-12-26, but the same run takes different CPU from hour to hour (the first 400 ns of the tt
macro deck took 557 CPU-s at 01:47 on 2026-12-27, 408 beside three other macro-level runs at
07:50 and 509 beside four at 08:50), and macro-level runs slow each other: the tt macro
run of the clean-clone run of eb125be took 2,812 CPU-s beside four others, against 1,587 for the
same deck in a ``signoff sim`` run of 2026-12-26.
A macro-level deck holds 4.35 GB, of which about 0.2 GB was touched in 30 s of its transient
(``/proc`` clear_refs and smaps on the tt deck), so most of it is set-up data; eight such decks on
a 24 GB swap file still spent minutes swapping in their set-up and were stopped, so five jobs
stay the most that the machine holds. The work itself must shrink. Each change spends simulated
time only where a figure reads it:

* The macro bench's step at 1.4 V is bounded only while READY is low. A 600 MHz sine on a
  capacitor of its own, gated off by READY, holds ngspice's step to about 0.18 ns through its
  truncation error while the calibration reads, and after that the step may grow to 1 ns, which
  the macro bench used at every corner before the calibration's reads were timed. On the first 450
  ns of the ss_1v40_m40 deck (scratch copies, 2026-12-27) 400 MHz gave 0.170 steps between a
  code's two reads, 600 MHz 0.113 and 900 MHz 0.015, against 0.078 with the 0.2 ns bound, in 212,
  270 and 365 time points a 50 ns against 300. ``signoff sim`` of the macro bench with it
  (2026-12-27; extracted tiles, columns, delay line and kit cells, schematic t8_ctrl and
  t8_rowdec) gave cal_tap_error_steps 0.113 at ss_1v40_m40, 0.138 at fs_1v40_m40 and 0.042 at
  sf_1v40_125, 512 bits right, read access 9.279, 6.600 and 5.266 ns (9.279, 6.559 and 5.266 ns
  with 1 ns steps throughout at commit 96ecccb), in 6,856 time points at ss_1v40_m40 against
  10,273 and 2,102 to 2,344 CPU-s a run against 2,570 to 2,707.
* The recal bench's words hold their checkerboard from the deck's initial conditions, so its 16
  fill writes at 1.95 V are gone; the write at 1.95 V is the macro bench's at ff_1v95_125. The
  bench core stops the clock once READY first rises, and the supply steps from 0.44 to 0.64 us in
  place of 0.84 to 1.04 us, with the clock back at 0.70 us. After the calibration at 1.95 V the
  clock stopped at edge 12 to 16 at the five corners (``signoff sim``, 2026-12-27); a calibration
  that is not done by edge 20 ends the run with its figures missing. ``signoff sim`` of the recal
  bench at the five corners (2026-12-27, the same view) gave the figures of the runs of 2026-12-26: codes 3 then
  3 at tt, sf_1v40_125 and ff_1v95_125, 2 then 2 at ss_1v40_m40 and 3 then 2 at fs_1v40_m40, 10,
  7 and 7 recal cycles, 256 bits, handover and ignore met everywhere, in 4,377 (ss_1v40_m40) to
  4,833 (tt) time points against 5,836 to 6,233, and 1,242 to 1,527 CPU-s a run.
* The model bench runs its four block decks side by side, each ngspice on one thread in the
  corner's folder, which took its tt run from about 4.5 to 3.5 minutes with the same figures
  (``signoff sim``, 2026-12-27). The sign-off's planted delay-line fault runs this bench at five
  corners after everything else.
* The margin and drift decks' operating point goes to gmin stepping at once (noopiter); on a
  nominal ss_1v40_m40 sample it took 126 iterations in place of 227 and every printed figure
  stayed.

The clean-clone ``.ci/run`` of 25ae2f7 (2026-12-27, 8 cores, five jobs, empty HOME) took
6,399 s: the macro round about 39 minutes (2,111 to 2,302 CPU-s a run), the 50 margin samples about
26, the recal round about 21 (1,137 to 1,262 CPU-s a run), the other rows 12 and the planted
faults 8, with 491.3 ngspice CPU-minutes in all. Every figure of the ``signoff sim`` runs above came
again; cal_read_tap was at most 0.138 steps (fs_1v40_m40), and the margin samples gave the worst
bitline margin (583.5 mV), sense slack (0.279 steps) and crossings slack (0.592 steps) of the run
of 2026-12-27 before these changes. The run ends about 13 minutes inside CI's 120, which the
machine's changes of speed from hour to hour can take up.

Tried on scratch copies and not adopted, 2026-12-27:

* a smooth clock source (tanh of a sine) in place of the PWL clock: half the time points on the
  first 400 ns of the tt macro deck, but with steps of up to 1 ns its edges were stepped across
  and the calibration's reads came out of order.
* abstol = 1e-10 and vntol = 1e-5, alone and together, on the same deck: within 1% of the
  iterations, so the iterations a time point (about 5.6) are the circuit's own.
* a faster trip ramp with a faster SAE clock: not run, because the level that the ramp finds
  lags the static trip point by an amount that depends on the ramp's speed, so it would move the
  bitline margin.

Ground taps on the column cells' edges
--------------------------------------

psdm ends on t8_colrd's top and bottom edges and on t8_colwr's bottom edge, so a ground tap on such
an edge must stop at least 0.125 um short of it (psd.5a), and t8_colrd's top tap and t8_colwr's
bottom tap, which meet across the abutment, must stay 0.27 um apart (difftap.3). Each of the three
taps stops 0.135 um short of its edge. The kit's KLayout deck, which the sign-off's DRC runs, has no
rule on how far an implant encloses diffusion or tap. ``scripts/implant_check.py`` checks psd.5a and
nsd.5a on every drawn layout in the pytest tests; it finds no place under 0.125 um in build/layout
at the current sources.
