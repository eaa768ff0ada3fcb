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
t8_ctrl raises from RDEN until the bitlines are precharged again, so they stay off in writes, idle
cycles and standby. A read runs the delay line only up to the selected tap: each later segment is
held by its own enable, decoded from the code, which is static through a read. The calibration
logic's clock is gated while READY is high, and its Q inputs are held still then.

## Block diagram

```
     CLK RST_N RECAL                         CE WE A[3:0] D[15:0]
        |                                         |
   +----v---------------+  cal_*   +--------------v------------------------------+
   | tonwell8_cal (SV)  |--------->| t8_ctrl: muxes (select READY) -> input flops |
   | FSM, code, flags   |  READY   | -> decode-ready edge, RDEN, WREN, PCH_N      |
   +--^-----------------+          +---+-----------+-------------+---------------+
      | Q[15:0]                        | CODE, RDEN | A, SEL_R,   | WDATA, WREN, PCH_N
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
| Q[15:0] | output | read data, valid at most 8 ns after the rising edge, held until the next read |
| READY | output | 1 while calibration holds a code; requests are taken only then |
| CAL_FAIL | output | 1 when no code read the replica row correctly, or only the last one did |
| CAL_CODE[3:0] | output | the held sense-delay code |

The request muxes select the core while READY is 1, straight from the calibration's READY register.
The first request after READY rises is therefore taken, and after RECAL is sampled at an edge the
core's request at that edge is the last one taken.

## Results

Every figure below comes from the clean-clone `.ci/run` of 2026-12-25 (commit 31ade46, empty
HOME), whose `signoff run signoff/tonwell8.toml` judged each row at its corners (power at tt alone)
and ran the mismatch rows with fixed seeds. Both sign-offs ended SIGNOFF PASS. The rows that the
earlier clean-clone run of the same day (commit fb6ffd6) also judged gave the same figures, and the two later clean-clone runs of the day (commits f1c09a7 and ba27145, with the model bench's start-up file and the leak and delay-line read benches on KLU) gave the same results table. The macro, recal, leak, margin and drift benches simulate the
extracted data and replica tiles with the other blocks' schematics. The SNM bench simulates the
cell's schematic.

| row | bench | view | limit | worst | at | range over corners | status |
|---|---|---|---|---|---|---|---|
| function_typical | macro | extracted tiles | at least 512 bits | 512 | tt | | met |
| function | macro | extracted tiles | at least 512 bits | 512 | every corner | 512 | met |
| read_access | macro | extracted tiles | at most 8 ns | 5.669 ns | ss_1v40_m40 | 1.495 to 5.669 ns | met |
| bitline_margin | margin | extracted tiles | at least 150 mV | 644.8 mV | ss_1v40_m40, sample 9 | 644.8 to 1122.7 mV, 10 samples a corner | met |
| hold_snm | snm | schematic | at least 180 mV | 376.1 mV | sf_1v40_125 at 1.4 V, sample 18 | 376.1 to 643.6 mV, 30 samples a corner | met |
| calibration_cycles | macro | extracted tiles | at most 64 | 21 | ss_1v40_m40 | 18 to 21 (code 6 at ss_1v40_m40, 5 elsewhere), no fail | met |
| recal_cycles | recal | extracted tiles | at most 64 | 19 | tt | 16 to 19 | met |
| recal_reads | recal | extracted tiles | at least 256 bits | 256 | every corner | 256 | met |
| standby_leakage | leak | extracted tiles | at most 5 uA | 0.1024 uA | ff_1v95_125 | 0.0021 to 0.1024 uA | met |
| power | macro | extracted tiles | at most 400 uW | 374.1 uW | tt | | met |
| macro_standby (project) | macro | extracted tiles | at most 5 uA | 0.3571 uA | ff_1v95_125 | 0.0398 to 0.3571 uA | met |
| q_hold (project) | macro | extracted tiles | 0 | 0 | every corner | 0 | met |
| recal_handover (project) | recal | extracted tiles | 1 | 1 | every corner | 1 | met |
| recal_ignores_core (project) | recal | extracted tiles | 1 | 1 | every corner | 1 | met |
| hold_snm_crossings (project) | snm | schematic | at least 180 mV | 341.45 mV | sf_1v40_125 at -40 C and 1.4 V, sample 18 | 341.45 to 643.6 mV, 30 samples at each point | met |
| sdelay_reads (project) | sdelay_read | schematic | exactly 3 pulses | 3 | fs_1v40_m40 and sf_1v40_125 at -40 C and 125 C | 3 | met |
| drift_errors (project) | drift | extracted tiles | 0 bits | 0 | ff, fs and sf process at 1.4 V, from each end of the temperature range | 0 | met |
| drift_margin (project) | drift | extracted tiles | at least 150 mV | 585.9 mV | sf process, 1.4 V, calibrated at 125 C, read at -40 C | 585.9 to 843.1 mV | met |
| model_access | model | extracted tiles and the model | at most 15% | 6.45% | fs_1v40_m40 | 0.45 to 6.45% | met |
| model_tap_step (project) | model | schematic delay line | at least 15% | 20.8% | ff_1v95_125 | 20.8 to 24.4% | met |
| logic_bench | cal_tb | model with the RTL | 0 failures | 0 | | 325 checks in 8 tests | met |
| logic_reset | cal_reset | RTL and routed netlist | 0 failures | 0 | | 9 cases on each view | met |
| logic_routing | cal_flow | routed logic | 0 violations | 0 | | | met |
| logic_setup_slack | cal_flow | routed logic, 5% derate | at least 0 ns | 4.137 ns | ss_n40C_1v40 Liberty | | met |
| logic_hold_slack | cal_flow | routed logic, 5% derate | at least 0 ns | 0.153 ns | ff_n40C_1v95 Liberty | | met |

The model bench's figures below are those of the same run, and `signoff sim` runs of the
merged sources at each corner gave the same numbers. The model bench's transistor figure is a short read-path deck of the
same circuit with the extracted tiles, reading word 15 at the code that the model calibrates:

| corner | model access | transistor access | error | model's code | macro bench's code |
|---|---|---|---|---|---|
| tt | 1.778 ns | 1.820 ns | 2.33% | 5 | 5 |
| ss_1v40_m40 | 4.800 ns | 4.926 ns | 2.55% | 5 | 6 |
| ff_1v95_125 | 1.435 ns | 1.429 ns | 0.45% | 5 | 5 |
| fs_1v40_m40 | 3.565 ns | 3.811 ns | 6.45% | 6 | 5 |
| sf_1v40_125 | 2.974 ns | 2.996 ns | 0.74% | 5 | 5 |

The model's code differs from the macro bench's by one step at ss_1v40_m40 and fs_1v40_m40, so
the read-path deck reads 0.74 ns earlier than the macro bench at ss_1v40_m40 (4.926 against
5.669 ns). The model's parameters come from block runs at one point, and its equations were shaped
from seven tt runs; away from that point it is a guide, not a sign-off figure.

Four planted faults run in every sign-off, each a patch applied to a copy: two in circuits
(sdelay_ratioed_hold, caught by sdelay_reads, and sdelay_short_segment, caught by the model
bench's model_tap_step row), one in the layout (wwl_contact_missing, caught by the tile's LVS) and
one in the logic (cal_code_not_reset, caught by cal_reset). The design review lists them under
Planted faults.

The calibrated code of the macro bench and of the margin bench (nominal devices in the macro
bench, mismatch samples in the margin bench) in the same run:

| corner | macro bench | margin bench, 10 samples |
|---|---|---|
| tt | 5 | 5 in all |
| ss_1v40_m40 | 6 | 5 in 9, 6 in 1 |
| ff_1v95_125 | 5 | 5 in all |
| fs_1v40_m40 | 5 | 5 in 8, 6 in 2 |
| sf_1v40_125 | 5 | 5 in all |

Those margin runs came from the earlier margin deck, whose SAE carried a 50 fF estimate for the
columns left out. One t8_colrd's SAE input takes 2.5 to 2.8 fF at ss_1v40_m40, so the present
deck carries 37 fF, and with nominal devices it then calibrates to code 6 at ss_1v40_m40, as the
macro bench does.

The margin bench reads a slice of two columns on the macro's row decoder and delay line. Column A
sits on a discharging column of the replica's checkerboard and column B on a column that holds 1
there, and both read 0 in word 15. The deck runs the calibration's rule on the replica row, reads
words 0 and 15 at the held code and counts the wrong outputs of both columns (`misreads`). The
row decoder and the delay line take RDEN from two buffered sources, so the deck can then delay the
decoder's edge alone and bisect, read by read, for the latest read wordline with which each column
still reads word 15 right. That delay is the column's sense slack (`slack_a_ps`, `slack_b_ps`),
and `slack_steps` gives the worse of the two in steps of the delay line at the held code. The
bench's edges follow the model bench's control and decoder run at ss_1v40_m40. The drift bench
prints the same figures at the other end of the temperature range from the calibration.

The bitline margin takes each column's trip point from its own latch, with both bitlines ramped
down over 400 ns and SAE forced every 10 ns. The sense inverter settles slowly near its trip
point at 1.4 V, so the level found lies below the static trip point (595 mV at ss_1v40_m40 with
nominal devices) and the margin reads lower than the earlier deck's.

The whole `.ci/run` of 31ade46 took 5,600 s on 8 cores, against the 60-minute aim and within CI's
120 minutes. A macro run took 1,810 to 2,063 CPU-seconds there, a recal run 1,764 to 2,142 and a
model bench run 217 to 284. On another machine the clean-clone runs of f1c09a7 and ba27145 took
3,648 s and 4,016 s, with macro runs of 1,152 to 1,385 and 1,326 to 1,568 CPU-seconds and recal
runs of 1,207 to 1,448 and 1,350 to 1,618 for the same decks, so the figures move with the machine
by more than the last changes saved. The model bench took 105 to 147 CPU-seconds a corner in those
two runs. The macro and recal runs are above the 20 CPU-minutes a corner of the simulation budget
at most corners, and the wall time above the 60-minute aim. `signoff/pending` lists every row and
part that is not met or not built, with its reason.

The datasheet gives these figures per corner for a user of the macro, with the setup and hold of the
inputs, the calibration's effect, the area estimate and the main curves.

The sign-off tool prints "met on the schematic" for these rows, because the periphery blocks
have no layout. The tile's own sign-off passed in the same run.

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
| `make test` | the same build, the pytest tests, then `signoff run` on signoff/tonwell8_tile.toml and signoff/tonwell8.toml at once (what CI runs, about 90 minutes on 8 cores) |
| `make layout` | writes the cell from its Magic layout and arrays it into build/layout/t8_tile.gds and t8_rtile.gds |
| `make crossings` | runs the block benches where the process, supply and temperature ranges cross (about 25 minutes, outside CI) |
| `signoff sim signoff/tonwell8.toml BENCH --corner CORNER` | one bench at one corner while designing |

`.ci/run` installs the packages, runs `make generated` and checks that no committed file changed, runs
`make test` and prints `signoff/pending`.

## Repository

| folder | contents |
|---|---|
| xschem/ | leaf cells as xschem schematics with their symbols |
| layout/ | the bit cell in Magic and the script that arrays it into t8_tile and t8_rtile |
| spice/ | the array (typed out by `scripts/gen_array.py`) and the macro |
| rtl/ | the calibration logic, its d_cosim wrapper and the real-number model |
| benches/ | ngspice benches, the SystemVerilog bench core, and the logic's testbench and reset test |
| measure/ | measurement code for access time, SNM and bitline margin, and the model bench with its cocotb testbench |
| flow/ | the logic's OpenROAD flow script, its configuration and constraints |
| scripts/ | generators of the regular schematics, the array and the benches, and the model sweep |
| signoff/ | the configuration, the locked limits and the pending list |
| doc/ | datasheet, design review table, design notes, and the plots with the scripts that draw them |
| tests/ | pytest tests; tests/cases holds inputs written here |
