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
blocks as schematics. The clean-clone run is the ``.ci/run`` of 2026-12-25 at commit fb6ffd6,
whose ``signoff run`` judged every row of the specification. A second clean-clone run of the same
day (commit 31ade46, with the model and the logic's benches) gave the same figures for those rows
and met the model and logic rows with the figures below; both sign-offs ended SIGNOFF PASS. The datasheet runs are single
``signoff sim`` runs of 2026-12-25 with nominal devices (``--samples 0``).

Block diagram
-------------

::

        CLK RST_N RECAL                       CE WE A[3:0] D[15:0]
           |                                       |
      +----v-------------+   requests   +----------v-----------------------------+
      | tonwell8_cal     |------------->| t8_ctrl: request muxes, input flops,   |
      | calibration FSM  |   READY      | decode-ready edge, RDEN, WREN, PCH_N   |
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
from the macro bench in the clean-clone run, extracted tiles, with the calibrated code.

================  ============  ==============
Corner            Access (ns)   Held code
================  ============  ==============
tt                1.902         5
ss_1v40_m40       5.669         6
ff_1v95_125       1.495         5
fs_1v40_m40       3.748         5
sf_1v40_125       3.242         5
================  ============  ==============

The specification's limit is 8 ns at every corner.

Setup and hold
~~~~~~~~~~~~~~

Setup is the time from an input's edge at the macro's pin to the rising edge of CLK at its pin
that the input flop in t8_ctrl still needs to capture the new value, and hold is the time after the
edge that the old value must stay. Both are taken at the 50% points. The setup_hold bench drives
CLK through a kit clkbuf_2 and and2_4 and each input through a kit buf_2, as the macro bench does,
and bisects the arrival of each input against CLK until its flop captures the right value. Each
figure is the larger of the rising and the falling edge, to 12 ps. Figures from the setup_hold
bench, datasheet runs, schematic of t8_ctrl with estimated loads on its outputs.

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
bench). Both are from the clean-clone run with extracted tiles. The calibration logic runs as a
d_cosim model in these benches and is not in either figure.

================  ================  ================
Corner            Array (uA)        Macro (uA)
================  ================  ================
tt                0.0039            0.0455
ss_1v40_m40       0.0021            0.0398
ff_1v95_125       0.1024            0.3571
fs_1v40_m40       0.0028            0.0406
sf_1v40_125       0.0797            0.1615
================  ================  ================

The specification limits the array to 5 uA at ff, 1.95 V, 125 C, and a project row holds the whole
macro to the same 5 uA.

Power
~~~~~

Power is the macro's own supply current times its supply over the phase of the macro bench that
alternates reads and writes at 50 MHz with data changing on every write and every read. Figures
from the macro bench in the clean-clone run, extracted tiles.

================  ===========  ============  =======================================
Corner            Supply (V)   Power (uW)    Note
================  ===========  ============  =======================================
tt                1.8          374.1         the specification's limit: 400 uW at tt
ss_1v40_m40       1.4          182.8
ff_1v95_125       1.95         489.8         not limited by the specification
fs_1v40_m40       1.4          195.6
sf_1v40_125       1.4          217.0
================  ===========  ============  =======================================

At 50 MHz 374.1 uW is 7.5 pJ a cycle.

Results
-------

The table gives every row of the specification and the project's own rows as the clean-clone run
judged them, at its five corners (power at tt alone) and with fixed-seed mismatch samples where a
row asks for them. The tile's own row, tile_hold_snm, was met in the tile's sign-off of the same
run with 495.71 mV, the worst of 30 samples at tt and 1.4 V on the extracted tile.

.. list-table::
   :header-rows: 1
   :widths: 20 12 12 14 32 10

   * - Row
     - Bench
     - View
     - Limit
     - Worst
     - Status
   * - function_typical
     - macro
     - extracted tiles
     - at least 512 bits
     - 512 at tt
     - met
   * - function
     - macro
     - extracted tiles
     - at least 512 bits
     - 512 at every corner
     - met
   * - read_access
     - macro
     - extracted tiles
     - at most 8 ns
     - 5.669 ns at ss_1v40_m40 (1.495 to 5.669 ns)
     - met
   * - bitline_margin
     - margin
     - extracted tiles
     - at least 150 mV
     - 644.8 mV at ss_1v40_m40, sample 9 (10 samples a corner)
     - met
   * - hold_snm
     - snm
     - schematic
     - at least 180 mV
     - 376.1 mV at sf_1v40_125, 1.4 V, sample 18 (30 samples a corner)
     - met
   * - calibration_cycles
     - macro
     - extracted tiles
     - at most 64
     - 21 at ss_1v40_m40 (18 to 21), no fail
     - met
   * - recal_cycles
     - recal
     - extracted tiles
     - at most 64
     - 19 (16 to 19)
     - met
   * - recal_reads
     - recal
     - extracted tiles
     - at least 256 bits
     - 256 at every corner
     - met
   * - standby_leakage
     - leak
     - extracted tiles
     - at most 5 uA
     - 0.1024 uA at ff_1v95_125
     - met
   * - power
     - macro
     - extracted tiles
     - at most 400 uW
     - 374.1 uW at tt
     - met
   * - macro_standby (project)
     - macro
     - extracted tiles
     - at most 5 uA
     - 0.3571 uA at ff_1v95_125
     - met
   * - q_hold (project)
     - macro
     - extracted tiles
     - 0
     - 0 at every corner
     - met
   * - recal_handover (project)
     - recal
     - extracted tiles
     - 1
     - 1 at every corner
     - met
   * - recal_ignores_core (project)
     - recal
     - extracted tiles
     - 1
     - 1 at every corner
     - met
   * - hold_snm_crossings (project)
     - snm
     - schematic
     - at least 180 mV
     - 341.45 mV at sf, 1.4 V, -40 C, sample 18
     - met
   * - sdelay_reads (project)
     - sdelay_read
     - schematic
     - exactly 3 pulses
     - 3 at fs and sf, -40 C and 125 C
     - met
   * - drift_errors (project)
     - drift
     - extracted tiles
     - 0 bits
     - 0 at ff, fs and sf process, 1.4 V
     - met
   * - drift_margin (project)
     - drift
     - extracted tiles
     - at least 150 mV
     - 585.9 mV, sf process, 1.4 V, calibrated at 125 C, read at -40 C
     - met
   * - model_access
     - model
     - model against extracted tiles
     - at most 15%
     - 6.45% at fs_1v40_m40, 0.45% to 6.45% over the corners
     - met
   * - model_tap_step (project)
     - model
     - schematic delay line
     - at least 15%
     - 20.8% at ff_1v95_125
     - met
   * - logic_bench
     - cal_tb
     - model with the RTL
     - 0 failures
     - 0 of 325 checks
     - met
   * - logic_reset
     - cal_reset
     - RTL and routed netlist
     - 0 failures
     - 0
     - met
   * - logic_routing, logic_setup_slack, logic_hold_slack
     - cal_flow
     - routed logic, 5% derate
     - 0 violations, slack at least 0 ns
     - 0 violations, setup 4.137 ns (ss_n40C_1v40), hold 0.153 ns (ff_n40C_1v95)
     - met

The model and logic rows come from the clean-clone run of commit 31ade46, and ``signoff sim`` runs
of the merged sources on 2026-12-25 gave the same figures. The later clean-clone runs of commits
f1c09a7 and ba27145 gave the same figures for every row.

Calibration
-----------

Sequence
~~~~~~~~

The calibration logic (tonwell8_cal) runs from CLK. While READY is low the request muxes in t8_ctrl
take its requests in place of the core's, through the same input flops, decoder and delay line.

1. RST_N is released and synchronised (two cycles), or a RECAL pulse is sampled at a rising edge.
2. The checkerboard (bit i = i mod 2) is written to the replica row (one cycle).
3. Starting at code 0, the replica row is read twice at each code. The second read's data are
   judged one cycle later, so each code takes three cycles.
4. The first code that reads the checkerboard twice, plus one guard step, is held and READY rises.
   If no code passes, code 15 is held and CAL_FAIL rises with READY. If only code 15 passes, code
   15 is held with no guard step and CAL_FAIL rises too.

The calibration never writes a data word. A request that was captured while READY was high
completes, and the muxes hand over to the calibration from the next edge. Send requests only while
READY is high. After READY rises the first request is taken at the next rising edge. Reset during
calibration clears it, and a RECAL during calibration restarts it.

Cycle counts
~~~~~~~~~~~~

The cycle counts below come from the clean-clone run, extracted tiles with the logic in d_cosim.
Calibration is counted from reset release (macro bench) and recalibration from the RECAL pulse
after the supply has stepped from 1.95 V to 1.4 V (recal bench).

================  ======================  ==========================================
Corner            After reset (cycles)    After RECAL, 1.95 V to 1.4 V (cycles)
================  ======================  ==========================================
tt                19                      19 (code 5 at 1.95 V, 6 at 1.4 V)
ss_1v40_m40       21                      19 (code 5, then 6)
ff_1v95_125       19                      16 (code 5, then 5)
fs_1v40_m40       18                      19 (code 6, then 6)
sf_1v40_125       19                      16 (code 5, then 5)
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

The recal bench simulates exactly this sequence at every corner's process and temperature. It
stops CLK, lowers the supply from 1.95 V to 1.4 V in 0.5 us through the bench's source
resistance, restarts CLK, reads two words with the code held at 1.95 V, sends RECAL together with
a write and then reads every word. Running CLK through the change, a rising supply and steps of
other sizes were not simulated, and the two reads with the old code are printed but not judged,
so do not rely on them.

A change of temperature alone was simulated in the drift bench, which calibrates at one end of
the temperature range and reads word 15 at the other. The Results section of the README gives
the corners and supplies that it ran and the sense slack that it found. Send RECAL after a large
temperature change wherever those runs do not cover your case.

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

The bitcell and both tiles are drawn. Their areas come from the tile's sign-off of 2026-12-25
(bounding boxes, with each tile's tap row).

===========================  ==============================================================
Item                         Area
===========================  ==============================================================
t8_tile, 4 x 4 cells         199.04 um2 (24.20 um x 8.225 um)
bit, inside t8_tile          12.44 um2 (9.52 um2 at the cell pitch of 5.95 um x 1.60 um)
t8_rtile, one replica row    82.89 um2
===========================  ==============================================================

The periphery has no layout yet, so the macro's area is an estimate with this basis:

=====================================  ===============  ================================================
Part                                   Area (um2)       Basis
=====================================  ===============  ================================================
array, 16 t8_tile                      3,185            drawn tile area
replica row, 4 t8_rtile                332              drawn tile area
kit cells (t8_ctrl, taps, drivers)     1,077            62 cells in t8_ctrl and 34 buffers in the macro,
                                                        at the areas of the kit's Liberty
custom periphery                       3,382            1,691 um of device width in t8_rowdec,
                                                        t8_sdelay, 16 t8_colrd and 16 t8_colwr, at
                                                        2.0 um2 a micrometre of width (kit cells:
                                                        dfxtp_1 1.6, mux2_1 1.9, inv_1 2.3)
routing allowance                      1,338            30% of the periphery
total, without the calibration logic   about 9,300      about 36 um2 a data bit
=====================================  ===============  ================================================

The calibration logic is synthesised from tonwell8_cal and is not in the total.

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

Margin bench at ss_1v40_m40, datasheet run, extracted tiles, nominal devices, drawn by
``doc/plot_read.py``. Word 15 is read with the calibrated code 5 after a read of word 0. The
discharging bitline crosses the sense trip point (681 mV) 1.16 ns after RDEN and SAE rises 0.64 ns
later, with the bitline 680.5 mV below the trip point. The column reading 1 stays 639 mV above its
trip point on the keeper. The figure's row, bitline_margin, is judged on 10 mismatch samples a
corner in the clean-clone run (worst 644.8 mV at ss_1v40_m40, limit 150 mV).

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

Drawn by ``doc/plot_corners.py``. The filled points are the read access time of the macro bench
at the five corners and the circles its held code (clean-clone run, extracted tiles). The crosses
are the held code of the margin bench at the corners and the crossings (datasheet runs, extracted
tiles, nominal devices). The held code stays at 5 or 6 over the whole range of supply and
temperature, while the access time changes by a factor of 3.8.

The curves come from the real-number model (``rtl/tonwell8_model.sv`` as merged on 2026-12-25), run
in Icarus with the calibration logic inside it by ``scripts/model_sweep.py``. Each curve takes the
parameter file that the model bench wrote from its block runs at one corner (``signoff sim`` of
2026-12-25 on the merged sources, extracted tiles with the other blocks' schematics) and sweeps
the supply from 1.4 V to 1.95 V at that corner's temperature. At each corner's own supply the
model reads in the times below, against the macro bench's access time.

================  ================  ================  ===========  ==============
Corner            Model (ns)        Macro bench (ns)  Difference   Model's code
================  ================  ================  ===========  ==============
tt                1.778             1.902             -6.5%        5
ss_1v40_m40       4.800             5.669             -15.3%       5
ff_1v95_125       1.435             1.495             -4.0%        5
fs_1v40_m40       3.565             3.748             -4.9%        6
sf_1v40_125       2.974             3.242             -8.3%        5
================  ================  ================  ===========  ==============

The model bench, whose figure the model_access row judges, compares the model with a transistor
read-path deck of its own at each corner (4.926 ns at ss_1v40_m40, 2.55% from the model), not
with the macro bench. At ss_1v40_m40 the model holds code 5 where the macro bench holds 6. One
step there moves SAE by 425 ps in the margin bench, which is about half of the 0.87 ns between the
model and the macro bench. At fs_1v40_m40 the model holds 6 where the macro bench holds 5. The
curves are drawn over supply alone, at each corner's own temperature, because the model's shape
was fitted from seven runs at the tt process only, and it is a guide away from the corners.
