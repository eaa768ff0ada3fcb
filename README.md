# tonwell8

tonwell8 is a 16-word by 16-bit 8T SRAM macro on SKY130 for the register file of a low-voltage
processor core whose supply scales with load. It reads or writes one word a cycle at 50 MHz from
1.4 V to 1.95 V and from -40 C to 125 C. The read port of each cell (NRA over NRD) discharges a
single-ended read bitline that a skewed inverter senses and a latch captures at sense-enable (SAE).
SAE comes from a 16-tap delay line whose stages copy the read port's two-high nMOS stack. After
reset and after every supply change the macro writes a checkerboard into a replica row, placed
farthest from the sense inverters, and reads it back with the delay code rising from the shortest.
It holds the first code that reads correctly twice plus one guard step.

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
| RECAL | input | one-cycle pulse, synchronous to CLK, sent once the supply has settled at a new level |
| CE, WE, A[3:0], D[15:0] | input | request captured at the rising edge of CLK; WE = 1 writes D to word A |
| Q[15:0] | output | read data, valid at most 8 ns after the rising edge, held until the next read |
| READY | output | 1 while calibration holds a code; requests are taken only then |
| CAL_FAIL | output | 1 when no code read the replica row correctly, or only the last one did |
| CAL_CODE[3:0] | output | the held sense-delay code |

The request muxes select the core while READY is 1, straight from the calibration's READY register.
The first request after READY rises is therefore taken, and after RECAL is sampled at an edge the
core's request at that edge is the last one taken.

## Results

Every figure below comes from a schematic simulation (no layout is drawn yet) with `signoff sim`
of the named bench. The tt and fs macro runs used the gated-clock bench core with the earlier two-threshold input bridge. The ss and ff macro figures come from an earlier bench core that ran its own
clock, whose runs ngspice flagged with an Icarus time-reversal error, so signoff voided them and
the figures were read from their waveforms by `measure.access`. The sf run used the gated-clock core and stopped early, as the table says. The sign-off run of CI repeats
every row at every corner and is the record.

| row | limit | figure | corner | bench | status |
|---|---|---|---|---|---|
| function_typical | 512 bits | 512 bits, no error | tt | macro | met |
| function | 512 bits | 512 at tt, ss_1v40_m40, ff_1v95_125 and fs_1v40_m40; at sf_1v40_125 a bench fault (since mended) stopped the run after 176 bits, none wrong | all five | macro | sf in CI |
| read_access | at most 8 ns | 2.0 ns tt, 6.2 ns ss_1v40_m40, 1.6 ns ff_1v95_125, 4.7 ns fs_1v40_m40, 3.5 ns sf_1v40_125 | all five | macro | met on these runs |
| calibration_cycles | at most 64 | 22 tt (code 6), 25 ss (code 7), 22 ff (code 6), 28 fs (code 8), 25 sf (code 7), no fail | all five | macro | met on these runs |
| power | at most 400 uW | 622.6 uW | tt | macro | not met |
| bitline_margin | at least 150 mV | 679 mV worst, codes 5 and 6 | five corners, 1 sample | margin | 10 samples in CI |
| hold_snm | at least 180 mV | 376 mV worst | five corners, 30 samples | snm | met |
| recal_cycles | at most 64 | 22 (code 7 before and after the step) | tt process and temperature | recal | other corners in CI |
| recal_reads | 256 bits | 256 bits at tt, 240 at ff_1v95_125 (one word wrong, cause open) | tt, ff_1v95_125 | recal | not met |
| standby_leakage | at most 5 uA | 0.104 uA (0.0037 uA at tt) | ff_1v95_125 | leak | met |
| q_hold (project) | 0 | 0 | tt | macro | met |
| recal_handover (project) | 1 | 1 | tt | recal | met |
| recal_ignores_core (project) | 1 | 1 | tt | recal | met |
| model_access | at most 15% | not built | | | pending |
| logic rows | | not built | | | pending |

The macro bench took 27 to 29 CPU-minutes at tt and the recal bench 31 to 35 (each prints
`cpu_s`), above the 20-minute budget. `signoff/pending` lists every row and part that is not met or not
built, with its reason.

## Using it

You need the `signoff` command, the project's sign-off tool, on the PATH. It judges every row of the
specification from the benches in this repository. Only its last line SIGNOFF PASS is a sign-off;
SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

The PDK is sky130A under `$PDK_ROOT` (default `/opt/pdk`). ngspice 45 with d_cosim, Verilator,
Icarus Verilog, xschem and Python 3 with numpy and pytest must be installed.

| command | what it does |
|---|---|
| `make` | netlists the schematics, builds the logic and the bench cores, runs the macro bench at tt and prints its figures |
| `make test` | the same build, the pytest tests, then `signoff run signoff/tonwell8.toml` (what CI runs) |
| `signoff sim signoff/tonwell8.toml BENCH --corner CORNER` | one bench at one corner while designing |

`.ci/run` installs the packages, runs `make test` and prints `signoff/pending`.

## Repository

| folder | contents |
|---|---|
| xschem/ | leaf cells as xschem schematics with their symbols |
| spice/ | the array (typed out by `scripts/gen_array.py`) and the macro |
| rtl/ | the calibration logic and its d_cosim wrapper |
| benches/ | ngspice benches and the SystemVerilog bench core |
| measure/ | measurement code for access time, SNM and bitline margin |
| scripts/ | generators of the regular schematics, the array and the macro benches |
| signoff/ | the configuration, the locked limits and the pending list |
| doc/ | design review table and design notes |
| tests/ | pytest tests; tests/cases holds inputs written here |
