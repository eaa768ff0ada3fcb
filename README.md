# tonwell8

tonwell8 is a 16-word by 16-bit 8T SRAM macro on SKY130 for the register file of a low-voltage
processor core whose supply scales with load. It reads or writes one word a cycle at 50 MHz from
1.4 V to 1.95 V and from -40 C to 125 C. The read port of each cell (NRA over NRD) discharges a
single-ended read bitline that a skewed inverter senses and a latch captures at sense-enable (SAE).
SAE comes from a 16-tap delay line whose stages copy the read port's two-high nMOS stack. After
reset and after every supply change the macro writes a checkerboard into a replica row, placed
farthest from the sense inverters, and reads it back with the delay code rising from the shortest.
It holds the first code that reads correctly twice plus one guard step.

The read column's keeper has its own small inverter from the read bitline, so the skewed
inverter's output carries only its own load and the latch's input inverter, and the latches are
transmission-gate latches whose every node is driven. The sense headers switch on SEN, which
t8_ctrl raises in a read until three delay cells after the read precharge is back on, so they stay
off in writes, idle cycles and standby. t8_ctrl clocks its 16 data flops in write cycles only and
its 4 code flops only while the calibration runs, and it precharges the read columns (PCH_N) and
the write columns (PCH_WN) apart, each in a cycle of its own kind only. A read runs the delay line only up to the selected tap: each later segment is
held by its own enable, decoded from the code, which is static through a read. The calibration
logic's clock is gated while READY is high and RECAL is low, until the logic has seen RECAL low,
and its Q inputs are held still while READY is high.

## Block diagram

```
     CLK RST_N RECAL                         CE WE A[3:0] D[15:0]
        |                                         |
   +----v---------------+  cal_*   +--------------v------------------------------+
   | tonwell8_cal (SV)  |--------->| t8_ctrl: muxes (select READY) -> input flops |
   | FSM, code, flags   |  READY   | -> decode-ready edge, RDEN, WREN, PCH_N, _WN |
   +--^-----------------+          +---+-----------+-------------+---------------+
      | Q[15:0]                        | CODE, RDEN | A, SEL_R,   | WDATA, WREN, PCH_WN
      |                                v            v RDEN, WREN  v
      |                         +------------+ +-----------+ +-------------------------------+
      |                         | t8_sdelay  | | t8_rowdec | | t8_colwr x16: WBL/WBLB        |
      |                         | stacked-n  | | 16 rows + | |   precharge, nMOS pull-downs  |
      |                         | inverter   | | replica   | +-------------------------------+
      |                         | chain,     | | RWL, WWL  | | t8_array: 4 x 4 t8_tile for   |
      |                         | 16 taps    | +-----+-----+ |   words 0..15, replica row 16 |
      |                         +-----+------+       +------>|   farthest from the sense     |
      |                               | SAE                  +-------------------------------+
      |                         +-----v------------------------------------------------------+
      +-------------------------| t8_colrd x16: RBL precharge + keeper, skewed inverter,     |
                                |   latch at SAE, output driver -> Q[15:0]                  |
                                +------------------------------------------------------------+
   READY, CAL_FAIL and CAL_CODE[3:0] come from tonwell8_cal.
```

## Ports

| port | direction | function |
|---|---|---|
| VDD, VSS | supply | one supply, 1.4 V to 1.95 V |
| CLK | input | 50 MHz, 50% duty; the low phase precharges, standby is CLK stopped low |
| RST_N | input | asynchronous, active low; calibration starts after its synchronised release |
| RECAL | input | synchronous to CLK, sent once the supply has settled at a new level; the calibration restarts at its rising edge, so a RECAL held for several cycles restarts it once |
| CE, WE, A[3:0], D[15:0] | input | request captured at the rising edge of CLK; WE = 1 writes D to word A |
| Q[15:0] | output | read data, valid within the datasheet's access time after the rising edge (9.136 ns at ss_1v40_m40, which fails the specification's 8 ns), held until the next read |
| READY | output | 1 while calibration holds a code; requests are taken only then |
| CAL_FAIL | output | 1 when no code read the replica row correctly, or only the last one did |
| CAL_CODE[3:0] | output | the held sense-delay code |

The request muxes select the core while READY is 1, straight from the calibration's READY register.
The first request after READY rises is therefore taken, and after RECAL is sampled at an edge the
core's request at that edge is the last one taken.

## Results

The latest clean-clone `.ci/run` (2026-12-26, commit 930929d, empty HOME, 8 cores) simulated the
drawn t8_colrd, t8_colwr and t8_sdelay from their extraction in every macro-level bench for the
first time. It took 3,674 s and summed 349.6 ngspice CPU-minutes. The four drawn blocks'
configurations (tonwell8_tile, t8_colrd, t8_colwr, t8_sdelay) ended SIGNOFF PASS, and
`signoff run signoff/tonwell8.toml` ended SIGNOFF FAIL. Every macro, recal and drift run read
every bit right, but with the drawn delay line about twice as slow as its schematic these items
missed: read_access at ss_1v40_m40 (8.841 ns against 8 ns), sense_slack (0.344 steps against 0.5
at fs_1v40_m40, 6 of 50 samples below), the power target (374.7 uW with the logic against 300 uW),
model_access and model_tap_step (no value at three corners, where the model bench's tap deck waits
too briefly for the drawn line's SAE), and the two planted delay-line faults. All of
them are listed in `signoff/pending`, with the attempts made so far. The results-table script
refuses a report with unmeasured rows, so the table below is still the one of the earlier run on
the schematic periphery.

Since that run every kit cell of the macro is simulated from the kit's layout of the cell,
extracted with its capacitance (t8_ctrl through `scripts/gen_ctrl_view.py`, with a wire estimate),
the calibration steps its code a cycle ahead of the code's first read, t8_ctrl clocks its data
and code flops only when they may change and precharges the read and write columns apart, and a
RECAL held past READY's return no longer leaves later ones ignored. The macro bench takes time
steps of at most 1 ns, and at 1.4 V holds them to about 0.18 ns while READY is low, which resolves
the calibration's reads (design notes). `signoff sim` runs of the macro bench (2026-12-27,
extracted tiles, columns, delay line and kit cells; schematic t8_ctrl and t8_rowdec) read every
bit right at the three 1.4 V corners, held code 2 at ss_1v40_m40 and code 3 at fs_1v40_m40 and
sf_1v40_125, read in 9.279 ns at ss_1v40_m40 (against 8 ns), 6.600 ns at fs_1v40_m40 and
5.266 ns at sf_1v40_125, and fired each calibration read's SAE within 0.138 of a delay step of
the other read at its code. tt and ff_1v95_125 run as in the clean-clone run of eb125be
(2026-12-27, 1 ns steps), which read every bit right there, in 3.116 ns at tt and 2.374 ns at
ff_1v95_125, with 392.4 uW at tt (400 uW limit) and 0.047 and 0.092 of a step between a code's
reads. The clean-clone `.ci/run` of 25ae2f7 (2026-12-27, 8 cores, five jobs, empty HOME) gave the
same macro figures at all five corners (cal_read_tap at most 0.138 steps, at fs_1v40_m40), the
recal figures of the earlier runs (7 to 10 cycles, 256 bits, handover and ignore met), and
`signoff run signoff/tonwell8.toml` ended SIGNOFF OPEN with every miss on a pending row:
read_access, sense_slack, drift_errors, drift_slack, model_access, model_tap_step, the power
target and the two delay-line faults. The four drawn blocks' sign-offs ended SIGNOFF PASS.

Every figure below comes from one clean-clone `.ci/run` of 2026-12-25 (commit ca4b7c5, empty
HOME, 8 cores), whose `signoff run signoff/tonwell8.toml` judged each row at its corners (power at
tt alone) and ran the mismatch rows with fixed seeds. Both sign-offs ended SIGNOFF PASS, and the
whole run took 3,186 s. The table is typed out from the run's report by `doc/results_table.py`.
The macro, recal, leak, margin and drift benches simulate the extracted data and replica tiles with
the schematics of the other blocks, which are not drawn yet. The sign-off prints "met on the
schematic" for those rows for that reason. The SNM, delay-line read and rails benches simulate
schematics alone. The tile's own row, tile_hold_snm, was met in the tile's sign-off of the same
run with 495.71 mV, the worst of 30 samples at tt and 1.4 V on the extracted tile. A second clean-clone run
of the same day (commit 196d33d, which adds the model bench's command logs to the CPU sum) gave the
same table, both sign-offs passing, in 3,081 s with 282.1 ngspice CPU-minutes counted.

| row | deck | measurement | plot | view | limit | worst | at | range | status |
|---|---|---|---|---|---|---|---|---|---|
| function_typical | `benches/macro.sp` | `measure/access.py` |  | extracted tiles, schematic periphery | at least 512 | 512 bits | tt |  | met |
| function | `benches/macro.sp` | `measure/access.py` |  | extracted tiles, schematic periphery | at least 512 | 512 bits | tt | 5 values from 512 to 512 | met |
| read_access | `benches/macro.sp` | `measure/access.py` | doc/access_code.png | extracted tiles, schematic periphery | at most 8 | 6.17 ns | ss_1v40_m40 | 5 values from 1.8 to 6.17 | met |
| bitline_margin | `benches/margin.sp` | `measure/margin.py` | doc/read_ss.png | extracted tiles, schematic periphery | at least 150 | 592.069 mV | ss_1v40_m40 sample 1 | 50 values from 592.07 to 1137.7 | met |
| hold_snm | `benches/snm.sp` | `measure/snm.py` | doc/snm_butterfly.png | schematic | at least 180 | 376.14 mV | sf_1v40_125 vdd=1.4 sample 18 | 150 values from 376.14 to 643.6 | met |
| calibration_cycles | `benches/macro.sp` | `measure/access.py` |  | extracted tiles, schematic periphery | at most 64 | 22 cycles | tt | 5 values from 18 to 22 | met |
| recal_cycles | `benches/recal.sp` | `measure/access.py` |  | extracted tiles, schematic periphery | at most 64 | 19 cycles | tt | 5 values from 16 to 19 | met |
| recal_reads | `benches/recal.sp` | `measure/access.py` |  | extracted tiles, schematic periphery | at least 256 | 256 bits | tt | 5 values from 256 to 256 | met |
| standby_leakage | `benches/leak.sp` |  |  | extracted tiles, schematic periphery | at most 5 | 0.10302 uA | ff_1v95_125 | 5 values from 0.0022553 to 0.10302 | met |
| power | `benches/macro.sp` | `measure/access.py` |  | extracted tiles, schematic periphery | at most 400 | 270.4 uW | tt |  | met |
| model_access | `measure/model.py` |  | doc/access_code.png | model against extracted tiles | at most 15 | 7.40722 % | fs_1v40_m40 | 5 values from 3.73 to 7.4072 | met |
| logic_bench | `benches/cal_tb.py` |  |  | model with the RTL | at most 0 | 0 | tt |  | met |
| logic_reset | `benches/cal_reset.py` |  |  | RTL and routed netlist | at most 0 | 0 | tt |  | met |
| logic_routing | `flow/cal_flow.sh` |  |  | routed logic | at most 0 | 0 | tt |  | met |
| logic_setup_slack | `flow/cal_flow.sh` |  |  | routed logic | at least 0 | 4.137 ns | tt |  | met |
| logic_hold_slack | `flow/cal_flow.sh` |  |  | routed logic | at least 0 | 0.153 ns | tt |  | met |
| q_hold | `benches/macro.sp` | `measure/access.py` |  | extracted tiles, schematic periphery | at most 0 | 0 | tt | 5 values from 0 to 0 | met |
| recal_handover | `benches/recal.sp` | `measure/access.py` |  | extracted tiles, schematic periphery | at least 1 | 1 | tt | 5 values from 1 to 1 | met |
| recal_ignores_core | `benches/recal.sp` | `measure/access.py` |  | extracted tiles, schematic periphery | at least 1 | 1 | tt | 5 values from 1 to 1 | met |
| hold_snm_crossings | `benches/snm.sp` | `measure/snm.py` |  | schematic | at least 180 | 341.45 mV | sf_1v40_125 temp=-40 vdd=1.4 sample 18 | 120 values from 341.45 to 643.6 | met |
| sdelay_reads | `benches/sdelay_read.sp` |  |  | schematic | at least 3, at most 3 | 3 | fs_1v40_m40 temp=-40 | 4 values from 3 to 3 | met |
| drift_errors | `benches/drift.sp` | `measure/margin.py` |  | extracted tiles, schematic periphery | at most 0 | 0 bits | ff_1v95_125 temp=-40 vdd=1.4 | 6 values from 0 to 0 | met |
| drift_margin | `benches/drift.sp` | `measure/margin.py` |  | extracted tiles, schematic periphery | at least 150 | 563.478 mV | sf_1v40_125 temp=125 vdd=1.4 | 6 values from 563.48 to 852.31 | met |
| drift_slack | `benches/drift.sp` | `measure/margin.py` |  | extracted tiles, schematic periphery | at least 0.5 | 0.6382736 steps | ff_1v95_125 temp=-40 vdd=1.4 | 6 values from 0.63827 to 1.9493 | met |
| drift_slack_fast | `benches/drift.sp` | `measure/margin.py` |  | extracted tiles, schematic periphery | at least 0.5 | 1.338483 steps | ff_1v95_125 temp=-40 | 2 values from 1.3385 to 1.4469 | met |
| read_misreads | `benches/margin.sp` | `measure/margin.py` |  | extracted tiles, schematic periphery | at most 0 | 0 reads | tt sample 1 | 50 values from 0 to 0 | met |
| sense_slack | `benches/margin.sp` | `measure/margin.py` |  | extracted tiles, schematic periphery | at least 0.5 | 0.6198542 steps | fs_1v40_m40 sample 6 | 50 values from 0.61985 to 1.8544 | met |
| sense_slack_crossings | `benches/margin.sp` | `measure/margin.py` |  | extracted tiles, schematic periphery | at least 0.5 | 0.6268657 steps | sf_1v40_125 temp=-40 sample 3 | 6 values from 0.62687 to 1.406 | met |
| macro_standby | `benches/macro.sp` | `measure/access.py` |  | extracted tiles, schematic periphery | at most 5 | 0.3555 uA | ff_1v95_125 | 5 values from 0.0085 to 0.3555 | met |
| logic_power | `flow/cal_flow.sh` |  |  | routed logic | at most 300 | 0.59 uW | tt |  | met |
| model_tap_step | `measure/model.py` |  |  | model against extracted tiles | at least 15 | 21.7582 % | ss_1v40_m40 | 5 values from 21.758 to 23.972 | met |
| rails | `benches/rails.sp` | `measure/rails.py` |  | schematic | at most 200 | 145.89 mV | ff_1v95_125 temp=-40 | 2 values from 136.36 to 145.89 | met |

The power row and the logic's share are held together by the goal power_with_logic_uw, 270.99 uW
in the same run against the 300 uW target: the macro's 270.4 uW and the logic's 0.59 uW. The logic's
figure is the flow's vectorless power report on its routed netlist at the kit's typical Liberty
corner, with every pin still, because the macro gates the logic's clock and holds its Q inputs low
while READY is high.

### Energy a cycle by block

The macro bench takes each block's energy from its own rail of tonwell8_core over the phase that
alternates reads and writes at 50 MHz (same run, pJ a cycle):

| corner | delay line | control | row decoder and wordlines | read columns and Q | write columns | array | logic taps and clock gate | power (uW) |
|---|---|---|---|---|---|---|---|---|
| tt | 0.472 | 2.025 | 0.674 | 1.481 | 0.622 | 0.097 | 0.037 | 270.4 |
| ss_1v40_m40 | 0.237 | 1.085 | 0.384 | 0.840 | 0.382 | 0.056 | 0.020 | 150.2 |
| ff_1v95_125 | 0.606 | 2.854 | 1.002 | 2.014 | 0.785 | 0.139 | 0.051 | 372.7 |
| fs_1v40_m40 | 0.276 | 1.115 | 0.384 | 0.873 | 0.389 | 0.063 | 0.020 | 156.1 |
| sf_1v40_125 | 0.287 | 1.218 | 0.423 | 0.891 | 0.356 | 0.055 | 0.021 | 162.6 |

A read runs the delay line only to its held code, so its share at tt fell from 2.708 pJ a cycle
in a `signoff sim` macro run of the sources before this change (374.1 uW in all) to 0.472 pJ.

### Calibrated codes

The codes held by each bench in the same run:

| corner | macro bench | recal bench, 1.95 V then 1.4 V | margin bench, 10 samples | model bench |
|---|---|---|---|---|
| tt | 6 | 6, 6 | 5 in 8, 4 in 2 | 5 |
| ss_1v40_m40 | 5 | 6, 5 | 4 in all | 4 |
| ff_1v95_125 | 6 | 6, 6 | 5 in all | 5 |
| fs_1v40_m40 | 6 | 6, 6 | 5 in 4, 4 in 6 | 5 |
| sf_1v40_125 | 6 | 6, 6 | 5 in 7, 4 in 3 | 5 |

The margin bench and the model bench hold one step below the macro bench at every corner, so they
read one step earlier than the macro does and their slack is the smaller one. The difference is
listed in `signoff/pending` (review_c3).

The margin bench reads a slice of two columns on the macro's row decoder and delay line. Column A
sits on a discharging column of the replica's checkerboard and column B on a column that holds 1
there, and both read 0 in word 15. The deck runs the calibration's rule on the replica row, reads
words 0 and 15 at the held code and counts the wrong outputs of both columns (`misreads`). The
row decoder and the delay line take RDEN from two buffered sources, so the deck can then delay the
decoder's edge alone and bisect, read by read, for the latest read wordline with which each column
still reads word 15 right. That delay is the column's sense slack (`slack_a_ps`, `slack_b_ps`),
and `slack_steps` gives the worse of the two in steps of the delay line at the held code. The
bench's edges follow the model bench's control and decoder run at ss_1v40_m40. The drift bench
prints the same figures at the other end of the temperature range from the calibration, at 1.4 V
and, at the ff process, at 1.95 V.

The bitline margin takes each column's trip point from its own latch, with both bitlines ramped
down from 0.65 to 0.30 of the supply over 310 ns and SAE forced every 10 ns; the ramp halts 35 ns
after both latches have turned. The sense inverter
settles slowly near its trip point at 1.4 V, so the level found lies below the static trip point, and the margin reads lower
than the earlier deck's.

### Run time

The sign-off's job count follows the machine: one a core less one for the tile's sign-off, and at
most one a 4.5 GB of memory, five on this machine (8 cores, 24 GB). CI prints the sum of every
ngspice run's CPU time (`scripts/cpu_sum.py`). In the run of ca4b7c5, when a job was allowed
3.9 GB, that sum was 292.1 CPU-minutes once the model bench's command logs are counted (277.6 as
printed there, without them), of which margin 5,457 s, macro 4,855 s, recal 4,610 s and drift
957 s, against a budget of 360. A macro run took 884 to 1,018 CPU-seconds and a recal run 845 to
1,011, within the 20 CPU-minutes a corner of the simulation budget, and a margin sample 72 to 124.
Every kit cell extracted and the finer steps of the macro bench have since made the runs longer:
the clean-clone run of d405403 (2026-12-26) took 6,390 s and summed 471.5 CPU-minutes, and CI's
runs of 51ff480 and 780c2d2 were ended at CI's 120 minutes. A macro-level run holds 4.35 GB,
most of it set-up data, and five of them at once slow each other, so the present sources spend
simulated time only where a figure reads it (design notes): the macro bench's step is held short
at 1.4 V only while the calibration reads, the recal bench's words hold their data from the start
in place of 16 writes before the supply step, the model bench runs its four block decks side by
side, and the margin and drift decks' operating point starts with gmin stepping. The clean-clone
run of 25ae2f7 (2026-12-27) took 6,399 s, of which the macro's rows took 5,826 s and its planted
faults 459 s, and summed 491.3 ngspice CPU-minutes: macro 11,120 s (2,111 to 2,302 a run), margin
8,184 s (56 samples), recal 5,939 s (1,137 to 1,262 a run) and drift 1,112 s. That leaves about
13 minutes of CI's 120, and the same run has taken up to 1.37 times the CPU at other hours of this
machine. The clean-clone run of 6aff468 (2026-12-27), whose layout change left the extracted
t8_colrd and t8_colwr netlists byte for byte as they were, took 6,695 s and summed 513.4
CPU-minutes (macro 10,924 s, margin 8,415 s, recal 6,668 s, drift 1,386 s), about 8 minutes inside
CI's 120, with the same misses as the run of 25ae2f7. The specification aims at 30 minutes for CI; `signoff/pending` lists that item (ci_time)
and the CPU budget (ci_cpu) with their figures.

The datasheet gives these figures per corner for a user of the macro, with the setup and hold of
the inputs, the area estimate and the main curves.

## Tile

The bitcell is drawn in Magic (`layout/t8_cell.mag`, written by `layout/t8_cell.tcl`), and
`layout/t8_tile.py` (klayout.db) arrays the GDS that Magic writes into a 4 x 4 tile, with the cells
mirrored so that neighbours share contacts, wells and rails, and a tap row of its own. The same
script arrays four cells over the same tap row into t8_rtile, the one-row tile of the replica row.
The cell's two inverter halves are point-symmetric. `signoff run signoff/tonwell8_tile.toml` of
2026-12-25 passed DRC (KLayout and Magic) and LVS of both tiles, the capacitance-only extraction,
the planted layout fault and the locked row on the extracted tile.

| figure | value |
|---|---|
| tile area (t8_tile.area_um2) | 199.04 um2, 24.20 um x 8.225 um with the tap row |
| bit area | 12.44 um2 (cell pitch 5.95 um x 1.60 um, 9.52 um2, without the tap row) |
| replica tile area (t8_rtile.area_um2) | 82.89 um2 |
| wiring capacitance (t8_tile.wiring_fF) | 84.53 fF |
| tile_hold_snm, extracted, tt at 1.4 V | 495.71 mV worst of 30 samples (limit 180 mV) |

t8_tile has its layout in `signoff/tonwell8.toml` as well, so the macro, recal and leak benches
simulate the extracted tile, with no wire estimate beside it. The replica row is four copies of
t8_rtile, a one-row tile of the same drawn cell with its own tap row (82.89 um2, 32 devices), which
passes DRC and LVS in the tile's sign-off and is simulated from its extraction as well. The margin
and drift benches read a column of four extracted tiles and one replica tile. The SNM bench
simulates the cell's schematic.

![t8_tile](doc/t8_tile.png)

## Drawn periphery

The read column t8_colrd and the write column t8_colwr are drawn by `layout/t8_col.py`
(klayout.db) at the cell's 5.95 um column pitch, t8_colwr directly under the tile's tap row and
t8_colrd under t8_colwr, so that the tile's metal-2 bitlines and supply lines run on into them.
WBL and WBLB end in t8_colwr, RBL passes through it into t8_colrd. WREN, SEN, SAE and each
cell's own precharge enable (PCH_WN in t8_colwr, PCH_N in t8_colrd) are metal-1 straps from edge
to edge, so that the 16 slices join by abutment, every odd slice
mirrored as the tile's odd columns are. Q leaves each slice at its bottom edge on metal 2, and
WDATA enters there on a line of its own that passes down through t8_colrd, so that the data of a
column enter and leave at the same edge. Each column buffers SAE locally: the strap drives one
small inverter, and a second one drives the column's latches.

t8_sdelay is drawn by `layout/t8_sdelay.py` from its netlist as a strip as wide as the 16 columns,
to sit under them with SAE along its top edge. The read-port stacks of the chain are drawn as the
cell's read port (0.84 um wide, two 0.15 um gates on one vertical diffusion), each between two like
stacks, with a shorted dummy at each end of a row. The logic sits in rows above the chain, and a
row-and-channel router of the script's own joins them. The strip is wire-bound: its extraction is
about twice as slow as the schematic from RDEN to SAE at every code, which the calibration takes up
by holding a lower code (design notes).

Each block has a configuration of kind analog with one row on the block alone, and its layout key
in `signoff/tonwell8.toml`, so every macro-level bench simulates the extraction of the drawn
tiles, columns and delay line. The row decoder, the control and the calibration logic are still
schematics or netlists.

| configuration | cells | row on the block alone |
|---|---|---|
| `signoff/t8_colrd.toml` | t8_colrd, t8_colslice (two columns side by side, for the abutment) | colrd_keeper_hold: a precharged read bitline that a read leaves high stays above the sense inverter's trip point against 16 leaking cells, at ff_1v95_125 and sf_1v40_125 |
| `signoff/t8_colwr.toml` | t8_colwr | colwr_write_low: the low write bitline reaches 0.1 VDD within 3 ns of WREN at fs_1v40_m40 |
| `signoff/t8_sdelay.toml` | t8_sdelay, with 16 drawn t8_colrd on SAE | sdelay_reads_drawn: SAE fires once in each of three reads at code 5, at both skewed corners and both ends of the temperature range |

psdm ends on t8_colrd's top and bottom edges and on t8_colwr's bottom edge, so the ground taps on
those edges stop 0.135 um short of them: psdm encloses them by the 0.125 um of psd.5a, and the taps
of the two cells, which abut, stay the 0.27 um of difftap.3 apart. The kit's KLayout deck, which the
sign-off's DRC runs, has no rule on how far an implant encloses diffusion or tap (psd.5a, nsd.5a).
`scripts/implant_check.py` (klayout.db) checks both rules on every drawn layout in the pytest tests,
and a pending row with a `tool:` reason stays listed for the gap.

`tests/faults/colrd_sae_strap_short.patch` stops t8_colrd's SAE strap short of the slice's right
edge, a slip that leaves a lone t8_colrd whole. LVS of t8_colslice catches it, because the mirrored
column's SAE is cut off from the port.

The areas are the bounding boxes (`CELL.area_um2`) that the blocks' own sign-offs printed in the
clean-clone run of 930929d.

| block | width x height (um) | area (um2) |
|---|---|---|
| t8_colrd | 5.95 (pitch) x 15.89 | 97.09 (bounding box 6.11 um wide) |
| t8_colwr | 5.95 (pitch) x 4.79 | 29.27 (bounding box 6.11 um wide) |
| t8_colslice, two columns | 11.90 x 20.68 | 246.09 |
| t8_sdelay | 95.20 x 91.52 | 8,712.7 |

The macro's area estimate from the drawn blocks, typed out by `scripts/area.py`, is about
22,300 um2 before routing between the blocks: array 3,008, replica row 295, 16 column slices 1,969,
the delay-line strip 8,713, and estimates for the row decoder (1,407), the control and the macro's
kit cells (4,054) and the calibration logic's routed block (2,876). The delay line alone misses the
architecture's aim of 7,000 um2 for the whole macro.

![t8_tile over two column slices](doc/layout_slice.png)

![t8_sdelay beside t8_tile](doc/layout_sdelay.png)

## Using it

You need the `signoff` command, the project's sign-off tool, on the PATH. It judges every row of the
specification from the benches in this repository. Only its last line SIGNOFF PASS is a sign-off;
SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

The PDK is sky130A under `$PDK_ROOT` (default `/opt/pdk`). ngspice 45 with d_cosim and vlnggen,
Verilator, g++, Icarus Verilog (for the model and the logic's benches), OpenROAD-flow-scripts
under `$FLOW_HOME` (for the logic's flow), xschem, Magic, netgen, KLayout
(its Python module in `$PYTHON_EXE`, default /opt/eda/bin/python3) and Python 3 with numpy,
pytest and cocotb must be installed.

Note that plain `make` runs the whole macro bench at tt, which takes 25 to 40 CPU-minutes and about
4 GB of memory. To check a fresh checkout with one cheap bench, run `make snm` instead, which
netlists the schematics and prints the hold SNM of the nominal cell at tt and 1.4 V within seconds.

| command | what it does |
|---|---|
| `make` | netlists the schematics, builds the logic and the bench cores, runs the macro bench at tt (25 to 40 CPU-minutes) and prints its figures |
| `make snm` | runs the SNM bench at tt and 1.4 V with nominal devices (a few CPU-seconds) |
| `make generated` | types out every generated schematic, netlist, deck and the cell's Magic file again from its script (CI fails when this changes a committed file) |
| `make test` | the same build, the pytest tests, then `signoff run` on signoff/tonwell8.toml with the drawn blocks' configurations (tonwell8_tile, t8_colrd, t8_colwr, t8_sdelay) one after another beside it, and the sum of every ngspice run's CPU time (what CI runs) |
| `make layout` | writes the cell from its Magic layout, arrays it into build/layout/t8_tile.gds and t8_rtile.gds, and draws t8_colrd, t8_colwr, t8_colslice and t8_sdelay |
| `make crossings` | runs the block benches where the process, supply and temperature ranges cross (about 25 minutes, outside CI) |
| `signoff sim signoff/tonwell8.toml BENCH --corner CORNER` | one bench at one corner while designing |

`.ci/run` installs the packages, runs `make generated` and checks that no committed file changed, runs
`make test` and prints `signoff/pending`.

## Repository

| folder | contents |
|---|---|
| xschem/ | leaf cells as xschem schematics with their symbols |
| layout/ | the bit cell in Magic, the script that arrays it into t8_tile and t8_rtile, and the scripts that draw the column slice and the delay line |
| spice/ | the array (typed out by `scripts/gen_array.py`), the macro and the two-column slice |
| rtl/ | the calibration logic, its d_cosim wrapper and the real-number model |
| benches/ | ngspice benches, the SystemVerilog bench core, and the logic's testbench and reset test |
| measure/ | measurement code for access time and energy by block, SNM, bitline margin and sense slack, rails, and the model bench with its cocotb testbench |
| flow/ | the logic's OpenROAD flow script, its configuration and constraints, its timing and power reports |
| scripts/ | generators of the regular schematics, the array and the benches, the model sweep, the implant enclosure check of the drawn layouts, and the sign-off run's CPU sum |
| signoff/ | the configurations, the locked limits, the drawn periphery's corners and the pending list |
| doc/ | datasheet, design review table, design notes, the plots with the scripts that draw them, and the script that types out the results table |
| tests/ | pytest tests; tests/cases holds inputs written here |
