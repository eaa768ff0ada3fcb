tonwell8 datasheet
==================

tonwell8 is a 16-word by 16-bit SRAM macro on SKY130 (sky130A) for the register file of a
low-voltage processor core. It reads or writes one word in each cycle of a 50 MHz clock, from
1.4 V to 1.95 V and from -40 C to 125 C, on one supply. Every cell is an 8T cell whose read port
discharges a single-ended read bitline, so a read never disturbs the stored data.

The macro times its own reads. A 16-tap delay line sets the sense-enable (SAE), and its stages pull
down through the same two-high nMOS stack as the cell's read port, so SAE follows the read bitline
over process, supply and temperature. After reset, and after every RECAL pulse, the calibration
logic writes a checkerboard into a replica row placed farthest from the sense inverters and reads it
back with the delay code rising from the shortest. It holds the first code that reads the replica
row correctly twice, plus one guard step.

Every figure below names its bench, its run and the view that was simulated. "Extracted tiles"
means the drawn and extracted 4 x 4 tile (t8_tile) and replica tile (t8_rtile) with the other
blocks as schematics. The clean-clone run is the ``.ci/run`` of 2026-12-25 at commit ca4b7c5,
named in the README, whose ``signoff run`` judged every row of the specification and the project's
own rows, and whose two sign-offs ended SIGNOFF PASS. The datasheet runs are single ``signoff sim``
runs with nominal devices (``--samples 0``), each named with its date and circuit where it is
quoted. The read and write columns and the delay line are drawn as well, and every kit cell is now
simulated from its extracted layout. With their extraction (``signoff sim`` runs of the macro bench
of 2026-12-27 at the 1.4 V corners, with time steps held to about 0.18 ns while calibrating and
of at most 1 ns after, and the clean-clone run of eb125be at tt and ff_1v95_125, 1 ns steps) the
macro holds code 2 at ss_1v40_m40 and code 3 at the other corners, reads in 9.279 ns at
ss_1v40_m40, which fails the specification's 8 ns, and draws 392.4 uW at tt. The tables below have
not been remade with them.

Block diagram
-------------

::

        CLK RST_N RECAL                       CE WE A[3:0] D[15:0]
           |                                       |
      +----v-------------+   requests   +----------v-----------------------------+
      | tonwell8_cal     |------------->| t8_ctrl: request muxes, input flops,   |
      | calibration FSM  |   READY      | decode-ready edge, RDEN, WREN, PCH_N/WN|
      +----^-------------+              +---+-----------+------------+-----------+
           | Q[15:0]                        | CODE      | A, RDEN,   | WDATA, WREN
           |                                v           v WREN       v
           |                        +------------+ +-----------+ +--------------------------+
           |                        | t8_sdelay  | | t8_rowdec | | t8_colwr x16             |
           |                        | 16 taps    | | 16 rows + | +--------------------------+
           |                        |            | | replica   | | t8_array: 16 x t8_tile,  |
           |                        +-----+------+ +-----+-----+ | 4 x t8_rtile (replica)   |
           |                              | SAE          +------>+--------------------------+
           |                        +-----v--------------------------------------------+
           +------------------------| t8_colrd x16: precharge, keeper, skewed inverter,|
                                    | latch at SAE, output driver -> Q[15:0]           |
                                    +--------------------------------------------------+

Ports
-----

=================  =========  ==========================================================================
Port               Direction  Function
=================  =========  ==========================================================================
VDD, VSS           supply     one supply, 1.4 V to 1.95 V
CLK                input      50 MHz, 50% duty. The low phase precharges the bitlines. Stop CLK low
                              for standby.
RST_N              input      asynchronous reset, active low. Calibration starts after its release,
                              which is synchronised inside the macro.
RECAL              input      synchronous to CLK. Send it once the supply has settled at a new level.
                              The calibration restarts at its rising edge, so a RECAL held for
                              several cycles restarts it once.
CE                 input      request enable, captured at the rising edge of CLK
WE                 input      1 writes D to word A, 0 reads word A
A[3:0]             input      word address
D[15:0]            input      write data
Q[15:0]            output     read data. Q changes only on a read and holds through writes and idle
                              cycles.
READY              output     1 while a calibrated code is held. Requests are taken only then.
CAL_FAIL           output     1 when no code read the replica row correctly, or only the last one did
CAL_CODE[3:0]      output     the held sense-delay code
=================  =========  ==========================================================================

Every input passes a request mux and a kit flip-flop in t8_ctrl, clocked by the rising edge of
CLK. Drive the inputs from flip-flops of the core that are clocked by the same edge, as the
testbenches do.

Operation
---------

Read and write cycle
~~~~~~~~~~~~~~~~~~~~

A request (CE = 1) is captured at the rising edge of CLK. The wordline of the addressed word rises
after the flop clock-to-Q and the decoder, and stays high until the falling edge of CLK. In a read,
the delay line fires SAE at the held code, the latch of each column captures its sense inverter and
Q changes within the access time. In a write, the write drivers pull one bitline of each column low
and the cell flips before the falling edge. The low phase precharges every bitline with every
wordline off. A word written in one cycle can be read in the next, which the calibration does on
the replica row.

::

                          setup  hold
                          |<-->|<----->|
    CLK        ________________/~~~~~~~~~~~~~~~~~~~~~~~~~~~\_______________________/~~~
    CE WE A D  XXXXXXXXXXX=============XXXXXXXXXXXXXXXXXXXXXXXXXXXXXXXXXXXXXXXXXXXXXXXX
    Q, read    == old data ===================X== new data, held to next read =
                               |<-- access -->|
    Q, write   == last read data, unchanged ===========================================

The setup and hold of the inputs and the access time are given in the tables below. The macro was
verified at 50 MHz with a 50% duty cycle only.

Read access time
~~~~~~~~~~~~~~~~

Read access is the time from the rising edge of CLK to Q valid, worst over every bit and edge of
the macro bench, each Q loaded with 11.68 fF (a kit flip-flop's D input and 10 fF of wire). Figures
from the macro bench in the clean-clone run named in the README (commit ca4b7c5), extracted tiles
with the schematics of the other blocks, with the calibrated code.

================  ============  ==============  ===============================
Corner            Access (ns)   Held code       Margin bench code, 10 samples
================  ============  ==============  ===============================
tt                2.324         6               5 in 8, 4 in 2
ss_1v40_m40       6.170         5               4 in all
ff_1v95_125       1.800         6               5 in all
fs_1v40_m40       4.791         6               5 in 4, 4 in 6
sf_1v40_125       4.081         6               5 in 7, 4 in 3
================  ============  ==============  ===============================

The margin bench reads a two-column slice with its control edges from bench sources, and in this
run it held one step below the macro bench at every corner, so its sense slack is measured one
step earlier than the macro reads.

The specification's limit is 8 ns at every corner. The macro as drawn fails it at ss_1v40_m40
(9.136 ns, macro bench, ``signoff sim`` at commit fe57602, 2026-12-26, every drawn block and kit
cell extracted). The same runs read in 3.116 ns at tt, 6.489 ns at fs_1v40_m40, 5.196 ns at
sf_1v40_125 and 2.372 ns at ff_1v95_125.

Setup and hold
~~~~~~~~~~~~~~

Setup is the time from an input's edge at the macro's pin to the rising edge of CLK at its pin
that the input flop in t8_ctrl still needs to capture the new value, and hold is the time after the
edge that the old value must stay. Both are taken at the 50% points. The setup_hold bench drives
CLK through a kit clkbuf_2 and and2_4 and each input through a kit buf_2, as the macro bench does,
and bisects the arrival of each input against CLK until its flop captures the right value. Each
figure is the larger of the rising and the falling edge, to 12 ps. Figures from the setup_hold
bench, datasheet runs of 2026-12-24, schematic of t8_ctrl with estimated loads on its outputs. Since
then t8_ctrl has gained the SEN output, and a `signoff sim` run of the bench at tt on the present
t8_ctrl gave the same tt figures. The other corners were not run again.

================  ==================  ===========  ==================  ===========
Corner            Setup CE, WE (ns)   Setup A      Setup D (ns)        Hold, every
                                      (ns)                             input (ns)
================  ==================  ===========  ==================  ===========
tt                0.154               0.154        0.182               0.066
ss_1v40_m40       0.618               0.618        0.834               0.172
ff_1v95_125       0.086               0.086        0.086               0.045
fs_1v40_m40       0.205               0.205        0.228               0.054
sf_1v40_125       0.386               0.363        0.429               0.115
================  ==================  ===========  ==================  ===========

A and D were measured on A[0] and D[0], whose flops and muxes are the same kit cells as those of
the other bits. D needs up to 0.22 ns more setup than A at the 1.4 V corners. The two paths
differ only in what the mux's unselected input holds (the calibration's pattern for D, VSS for A),
and the cause was not traced further. The figures leave no margin for skew between the core's
clock and the macro's CLK. A core flip-flop clocked by the same edge meets the hold through its
own clock-to-Q, as in the macro bench, as long as the skew stays below it.

Standby
~~~~~~~

For standby, stop CLK low. The precharge then stays on and every wordline is off. The
array figure is the current into the array through its supply and its precharged bitlines (leak
bench). The macro figure is the supply current of the whole macro with CLK stopped low (macro
bench). Both are from the clean-clone run named in the README, extracted tiles with the schematics
of the other blocks. The calibration logic runs as a d_cosim model in these benches and is not in
either figure. Its routed netlist leaks 0.0005 uW at typical by the flow's report.

================  ================  ================
Corner            Array (uA)        Macro (uA)
================  ================  ================
tt                0.0044            0.0124
ss_1v40_m40       0.0023            0.0149
ff_1v95_125       0.1030            0.3555
fs_1v40_m40       0.0032            0.0085
sf_1v40_125       0.0784            0.1282
================  ================  ================

The specification limits the array to 5 uA at ff, 1.95 V, 125 C, and a project row holds the whole
macro to the same 5 uA.

Power
~~~~~

Power is the macro's own supply current times its supply over the phase of the macro bench that
alternates reads and writes at 50 MHz with data changing on every write and every read. Figures
from the macro bench in the clean-clone run named in the README, extracted tiles with the
schematics of the other blocks. The README gives the same energy split by block.

================  ===========  ============  =======================================
Corner            Supply (V)   Power (uW)    Note
================  ===========  ============  =======================================
tt                1.8          270.4         the specification's limit: 400 uW at tt
ss_1v40_m40       1.4          150.2
ff_1v95_125       1.95         372.7         not limited by the specification
fs_1v40_m40       1.4          156.1
sf_1v40_125       1.4          162.6
================  ===========  ============  =======================================

At 50 MHz 270.4 uW is 5.4 pJ a cycle. The calibration logic adds 0.59 uW at tt, because the macro
gates its clock while READY is high (the flow's power report on its routed netlist). With the
drawn columns and delay line and every kit cell extracted, the macro draws 392.4 uW at tt (7.85 pJ
a cycle; macro bench, ``signoff sim`` at commit fe57602, 2026-12-26), of which t8_ctrl takes
2.892 pJ a cycle.

Results
-------

The results table, with every row of the specification and the project's own rows, the deck and
measurement code of each and the run that judged it, is kept once, in the README. The tables of
this datasheet cite the same run.

Calibration
-----------

Sequence
~~~~~~~~

The calibration logic (tonwell8_cal) runs from CLK. While READY is low the request muxes in t8_ctrl
take its requests in place of the core's, through the same input flops, decoder and delay line.

1. RST_N is released and synchronised (two cycles), or a RECAL pulse is sampled at a rising edge.
2. The checkerboard (bit i = i mod 2) is written to the replica row (one cycle).
3. Starting at code 0, the replica row is read twice at each code. The second read's data are
   judged one cycle later, so each code takes three cycles. The code steps on the edge that hands
   the second read to t8_ctrl, which takes the new code at the edge after, where no read is
   taken, so the delay line has decoded a code a whole cycle before its first read, and both
   reads of each code fire SAE at that code's tap.
4. The first code that reads the checkerboard twice, plus one guard step, is held and READY rises.
   The guard step is the code that was stepped to after the second read. If no code passes, code
   15 is held and CAL_FAIL rises with READY. If only code 15 passes, code 15 is held with no guard
   step and CAL_FAIL rises too.

The calibration never writes a data word. A request that was captured while READY was high
completes, and the muxes hand over to the calibration from the next edge. Send requests only while
READY is high. After READY rises the first request is taken at the next rising edge. Reset during
calibration clears it, and a RECAL during calibration restarts it.

Cycle counts
~~~~~~~~~~~~

The cycle counts below come from the clean-clone run named in the README, extracted tiles with the
logic in d_cosim.
Calibration is counted from reset release (macro bench) and recalibration from the RECAL pulse
after the supply has stepped from 1.95 V to 1.4 V (recal bench).

================  ======================  ==========================================
Corner            After reset (cycles)    After RECAL, 1.95 V to 1.4 V (cycles)
================  ======================  ==========================================
tt                22                      19 (code 6 at 1.95 V, 6 at 1.4 V)
ss_1v40_m40       18                      16 (code 6, then 5)
ff_1v95_125       22                      19 (code 6, then 6)
fs_1v40_m40       21                      19 (code 6, then 6)
sf_1v40_125       21                      19 (code 6, then 6)
================  ======================  ==========================================

The specification's limit is 64 cycles. With every code failing the sequence takes 54 cycles
(synchroniser 2, handover 1, replica write 2, 16 codes of 3 cycles, hold 1). Every run held
CAL_FAIL at 0.

Through a supply change
~~~~~~~~~~~~~~~~~~~~~~~

The held code is right only for the supply at which it was found, so every change of supply takes
these steps:

1. Finish the last access and stop CLK low. The macro is then in standby with every bitline
   precharged and every wordline off.
2. Change the supply and wait until it has settled at its new level.
3. Restart CLK and send RECAL (a pulse of one or more cycles; a RECAL held high restarts the
   calibration once, at its rising edge).
4. Wait for READY, which falls after the edge that samples RECAL and rises again within 64
   cycles. Requests sent while READY is low are not taken.

The recal bench simulates exactly this sequence at every corner's process and temperature. Its
words hold a checkerboard from the start (initial conditions of the deck; the macro bench writes
and reads both patterns at every corner). Once the calibration after reset is done it stops CLK,
lowers the supply from 1.95 V to 1.4 V in 0.2 us through the bench's source resistance, restarts
CLK, reads two words with the code held at 1.95 V, sends RECAL together with a write and then
reads every word. Running CLK through the change, a rising supply and steps of
other sizes were not simulated, and the two reads with the old code are printed but not judged,
so do not rely on them.

A change of temperature alone was simulated in the drift bench, which calibrates at one end of
the temperature range and reads word 15 at the other, with nominal devices. In the run named in
the README it ran the ff, fs and sf process at 1.4 V and the ff process at 1.95 V, each from both
ends of the range: no read failed, and the sense slack was at least 0.64 code steps. The tt and ss
process were not run, nor supplies between 1.4 V and 1.95 V. Send RECAL after a large temperature
change wherever those runs do not cover your case.

What the calibration buys
~~~~~~~~~~~~~~~~~~~~~~~~~

The held code is the first code that reads the replica row right twice, plus one guard step, so
the sense slack at the held code is at least the guard step less whatever the data columns lose
against the replica. The margin bench measures that slack directly on every mismatch sample, by
delaying the read wordline until a column misreads, and the README's results table gives the
worst sample at each corner in code steps. A comparison of fixed codes against the held code was
made on the first cut of the read column and the delay line, whose delay line ran all 30 stages
in every read. It no longer describes the macro and was dropped with its bench. The codes that the
macro bench, the recal bench and the margin bench hold at each corner are given in the README.

Area
----

The bitcell, both tiles, the read and write columns and the delay line are drawn. Their areas are
the sign-off's bounding boxes (``CELL.area_um2``), each tile with its tap row; the columns' boxes
are 6.11 um wide because the shared VSS line at the column edge and its via pads reach 0.16 um past
the 5.95 um pitch.

===========================  ==============================================================
Item                         Area
===========================  ==============================================================
t8_tile, 4 x 4 cells         199.04 um2 (24.20 um x 8.225 um)
bit, inside t8_tile          12.44 um2 (9.52 um2 at the cell pitch of 5.95 um x 1.60 um)
t8_rtile, one replica row    82.89 um2
t8_colrd, one read column    97.09 um2 (5.95 um pitch x 15.89 um)
t8_colwr, one write column   29.27 um2 (5.95 um pitch x 4.79 um)
t8_sdelay, delay-line strip  8,712.7 um2 (95.20 um x 91.52 um)
===========================  ==============================================================

The row decoder, the control and the calibration logic are not drawn yet, so the macro's area is
an estimate (``scripts/area.py`` on the drawn GDS files), before routing between the blocks.

=====================================  ===============  ================================================
Part                                   Area (um2)       Basis
=====================================  ===============  ================================================
array, 16 t8_tile                      3,008            31.60 um at the tile pitch x 95.20 um
replica row, 4 t8_rtile                295              3.10 um x 95.20 um
column slices, 16 columns              1,969            drawn t8_colwr over t8_colrd, 20.68 um x 95.20 um
delay-line strip                       8,713            drawn t8_sdelay
row decoder (estimate)                 1,407            703.3 um of device width in t8_rowdec at 2.0 um2
                                                        a micrometre of width
control and kit cells (estimate)       4,054            105 kit cells, 1,216 um2 at the kit's Liberty
                                                        areas, placed at the flow's 30% utilisation
calibration logic                      2,876            the routed block of the stock flow
total                                  about 22,300     about 87 um2 a data bit
=====================================  ===============  ================================================

The delay line is drawn as a wire-bound strip of rows and routing channels, and it alone is larger
than the 7,000 um2 that the floorplan aims at for the whole macro.

.. image:: layout_slice.png
   :alt: t8_tile over two column slices

The drawn t8_tile over two column slices, t8_colwr over t8_colrd, the second one mirrored
(``doc/layout_png.py`` on the GDS files that ``make layout`` writes).

.. image:: layout_sdelay.png
   :alt: t8_sdelay beside t8_tile

The delay-line strip beside the tile, at the same scale.

.. image:: t8_tile.png
   :alt: t8_tile layout, 4 x 4 cells with the tap row

The drawn t8_tile (``build/layout/t8_tile.gds`` from ``make layout``, drawn by
``doc/t8_tile_png.py``): four rows of four mirrored cells and the tile's own tap row.

Curves
------

Read bitline and SAE
~~~~~~~~~~~~~~~~~~~~

.. image:: read_ss.png
   :alt: word 15 read at ss_1v40_m40

Margin bench at ss_1v40_m40, datasheet run on the first cut of the read column, the delay line and
the margin deck, extracted tiles, nominal devices, drawn by ``doc/plot_read.py`` and not drawn again
since. Word 15 is read with the calibrated code 5 after a read of word 0. The
discharging bitline crosses the sense trip point (681 mV) 1.16 ns after RDEN and SAE rises 0.64 ns
later, with the bitline 680.5 mV below the trip point. The column reading 1 stays 639 mV above its
trip point on the keeper. The figure's row, bitline_margin, is judged on 10 mismatch samples a
corner, and the README gives its present figures.

Hold butterfly
~~~~~~~~~~~~~~

.. image:: snm_butterfly.png
   :alt: hold butterfly of t8_cell at 1.4 V

SNM bench at 1.4 V, datasheet runs at ss_1v40_m40 (hold SNM 593.8 mV) and sf_1v40_125 (493.6 mV),
schematic of t8_cell, nominal devices, drawn by ``doc/plot_snm.py``. With mismatch, the worst of 30
samples a corner in the clean-clone run is 376.1 mV (sf_1v40_125), and 341.45 mV at sf, 1.4 V,
-40 C (limit 180 mV).

Access time and code over supply and temperature
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. image:: access_code.png
   :alt: read access time and calibrated code against supply

Drawn by ``doc/plot_corners.py`` from the runs of 2026-12-25 on the first cut of the read column
and the delay line, before the delay line stopped at its tap, and not drawn again since. The filled
points are the read access time of the macro bench at the five corners and the circles its held
code. The crosses are the held code of the margin bench. The curves come from the real-number
model (``rtl/tonwell8_model.sv``), run in Icarus with the calibration logic inside it by
``scripts/model_sweep.py``, each from the parameter file that the model bench wrote at one corner.

The table gives the model bench's figures from the clean-clone run named in the README. The model
takes its parameters from that run's block runs at each corner and reads in the times below,
against the macro bench's access time of the same run.

================  ================  ================  ===========  ==============
Corner            Model (ns)        Macro bench (ns)  Difference   Model's code
================  ================  ================  ===========  ==============
tt                1.914             2.324             -17.6%       5
ss_1v40_m40       5.062             6.170             -18.0%       4
ff_1v95_125       1.494             1.800             -17.0%       5
fs_1v40_m40       3.690             4.791             -23.0%       5
sf_1v40_125       3.275             4.081             -19.8%       5
================  ================  ================  ===========  ==============

The model bench, whose figure the model_access row judges, compares the model with a transistor
read-path deck of its own at each corner (5.436 ns at ss_1v40_m40, 6.88% from the model), not
with the macro bench. The model holds one step below the macro bench at every corner, as the
margin bench does, and one step of the delay line is about a quarter of SAE's delay, which is
most of the difference between the model and the macro bench. The curves are drawn over supply alone, at each corner's own temperature, because the model's shape
was fitted from seven runs at the tt process only, and it is a guide away from the corners.
