Design review
=============

The architecture of tonwell8 was reviewed before any circuit was designed, and its first cut again
after it was built. The table keeps each failing case that a review showed, how the design was
changed, and the run that now covers it. A second reading of the architecture added case R1.
Status says what the current runs show, not what the architecture intends. A status without a
run of its own gives figures from the clean-clone run that the README's results table names
(commit ca4b7c5, 2026-12-25), at all five corners.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 28 16 8

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - F1
     - At ss, 1.4 V, -40 C the first passing code can sit just past the trip point, and one guard
       step capped at a quarter of the fall time gives at most 158 mV, short of the 150 mV margin
       plus the replica-to-data spread.
     - breaks bitline margin
     - One step must lower the slowest data bitline by at least 200 mV at 1.4 V and stay below
       half the time to trip. Taps grow geometrically so that the guard is a fixed share of the
       delay at every corner.
     - margin bench (``guard_mv``, ``step_ps``), bitline_margin row
     - met (10 samples a corner, worst 592.1 mV at ss_1v40_m40)
   * - F2
     - A replica wordline driven straight from the calibration skips the flop clock-to-Q and
       predecode that a data wordline waits for, so the calibrated SAE is about 1 ns early for
       data rows at ss.
     - breaks function
     - Request muxes ahead of the input flops, row 16 decoded through a gate loaded like the
       others, delay line launched from the decode-ready edge.
     - margin bench (replica and word 15 through one decoder, address changing), function row
     - met; the margin bench passes at every corner
   * - F3
     - WREN rising before WDATA leaves the old word pulls both bitlines of a column, and the
       precharge turning on before the write wordline falls disturbs the written cell.
     - breaks function
     - RDEN and WREN start from a decode-ready edge (dummy toggling flop and XOR gate) and end at
       the falling clock edge. PCH_N falls only after RDEN, WREN and the decode-ready edge have
       fallen.
     - macro bench with D changing on every write
     - met at every corner (512 bits with D changing on every write)
   * - F4
     - RECAL sent with a write while READY is high: if the controls are handed over after the
       edge, the write is lost or half done.
     - breaks function
     - The request muxes sit ahead of the input flops, so an access captured at an edge always
       completes and the calibration takes over from the next edge.
     - recal bench (``write_with_recal_ok``)
     - met; the recal bench prints 1 at every corner (recal_handover row, judged at tt in
       that run)
   * - F5
     - With the checkerboard in every word, Q changes on one read only, a stuck latch still scores
       every bit, and power leaves out data switching.
     - breaks function, read access, power
     - Fill checkerboard and inverse alternately, read then write the inverse word by word, read
       every word. Reads are ordered so that each read returns the inverse of the one before,
       including the calibration's last read.
     - macro bench (``bits_ok``, ``t_access_ns``, ``power_uw``)
     - met at every corner (512 bits, every read toggling Q)
   * - F6
     - SAE firing in a write cycle latches a bitline that nobody discharged, so Q is not held.
     - breaks the port table
     - The delay line is launched from RDEN only.
     - macro bench (``q_hold_errors``), project row q_hold
     - met at every corner (q_hold row)
   * - F7
     - A code calibrated cold fails hot, because a kit inverter chain speeds up with temperature
       while the two-high read stack slows down.
     - breaks function
     - Delay stages pull down through two stacked nMOS sized like the read port.
     - drift bench (calibrate at -40 C, read at 125 C, and the reverse, at 1.4 V), project rows
       drift_errors and drift_margin
     - met; no error and 563.5 mV worst at the ff, fs and sf process from both ends of the
       temperature range, and at least 0.64 steps of sense slack (drift_slack)
   * - F8
     - The kit's fs is slow nMOS and fast pMOS, the reverse of the first architecture, so its write corner
       was the easiest one.
     - breaks coverage
     - Corners named by the kit's meaning before any run: fs_1v40_m40 for the write and the keeper
       slowing the fall, sf_1v40_125 for the keeper against leakage.
     - the locked corners
     - built
   * - F9
     - Clock to read wordline is 3.7 ns at ss, not 2.2 ns, and a kit latch or mux in the path
       takes the read past 8 ns.
     - risk to read access
     - Budget of 3.8 ns to the wordline, latch and tap mux built from transistors, muxes ahead of
       the flops.
     - read_access row, macro bench
     - met on the schematic periphery (6.17 ns at ss_1v40_m40, 2.32 ns at tt); not met with the
       drawn columns and delay line extracted, 8.841 ns at ss_1v40_m40 and 2.972 ns at tt in the
       clean-clone run of 930929d (2026-12-26), pending
   * - F10
     - Whole-macro benches of 30 to 48 CPU-minutes a corner would take CI near an hour.
     - risk to CI time
     - Delay line only on reads, the recal bench stops the clock during the supply ramp, each
       bench prints its CPU time.
     - ``cpu_s`` of the macro and recal benches
     - met; 884 to 1,018 (macro) and 845 to 1,011 (recal) CPU-seconds a corner, within the 20
       CPU-minutes of the budget, once the delay line stopped at its tap; with the drawn blocks
       extracted a macro run takes 1,000 to 1,200 CPU-seconds (run of 930929d)
   * - F11
     - Calibrating and measuring on one column cancels its sense inverter's offset, while an odd
       column of the macro never takes part in calibration.
     - risk to bitline margin
     - The margin slice has two columns with independent mismatch, calibrating on one and
       measuring on the other.
     - margin bench
     - built
   * - F12
     - L = 0.15 um devices leak about 19 uA for the array at ff, 1.95 V, 125 C.
     - risk to standby leakage
     - Longer gates on every cell device that is off in hold, sized from each device's off
       current measured first at that corner.
     - devleak bench, leak bench, standby_leakage row
     - met; 0.103 uA at ff_1v95_125 (0.102 uA in the run of 930929d). The drawn read column's
       local SAE buffer first had a 0.15 um pMOS that is off in standby and raised the macro's
       standby current to 2.59 uA; it now has L = 0.2 um (macro_standby 0.403 uA)
   * - R1
     - Calibration ends at edge m and READY rises after it. A mux select that samples READY again
       in a flop still selects the calibration at m+1, so the core's first access is lost, and
       after RECAL at edge n the core's request at n+1 is still taken.
     - breaks function
     - The mux select is the calibration's READY register itself. The bench core issues a write
       in the first cycle with READY high and holds CE high in the first cycle after RECAL.
     - macro bench (first write is read back), recal bench (``ignored_after_recal_ok``)
     - met; the recal bench prints 1 at every corner (recal_ignores_core row, judged at tt
       in that run) and the macro bench reads the first write back

Review of the first cut
-----------------------

A second review read the landed netlists and benches and ran the blocks' short benches off the
locked corners. Its cases are kept below with their present status. Figures name their run.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 28 16 8

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - C1
     - t8_sdelay alone at sf, 1.4 V, -40 C, code 5: SAE fires once and never again, because the
       DONE hold nMOS outfights the two series pMOS of the clear path.
     - serious
     - No ratioed fight may decide a state of the delay line.
     - sdelay_reads row (three reads at code 5, fs_1v40_m40 and sf_1v40_125 at -40 C and 125 C)
       and the planted fault sdelay_ratioed_hold
     - mended; each DONE_N hold device is in series with one that is off while DONE_N is set or
       cleared. sae_pulses = 3 at all four points, and 1 with the fault (``signoff sim``,
       2026-12-24, schematic)
   * - C2
     - At ff_1v95_125 in standby the periphery draws 48.7 uA against 0.104 uA for the array,
       because its pMOS are pfet_01v8 at L = 0.15 um.
     - serious
     - Devices that are off in standby take a longer gate or a stack.
     - macro_standby row (macro bench, last 50 ns with CLK stopped low), standby bench
     - mended; the periphery's own devices draw 0.119 uA at ff_1v95_125 (standby bench), and the
       whole macro 0.3574 uA there (macro bench, ``signoff sim``, 2026-12-24, schematic tile)
   * - C3
     - The margin bench drives RDEN from a PWL without t8_ctrl, reads one cell a sample and
       calibrates to code 5 where the macro bench calibrates to 6.
     - serious
     - The margin bench runs the macro's own control path and reads every word of the
       critical column.
     - margin bench, bitline_margin row
     - open; listed as review_c3. The margin bench now reads its column from four extracted
       tiles and a replica tile and prints trip_to_sae_ps. A deck on the macro's own control path
       took 8 to 10 CPU-minutes a sample, too much for 50 samples in CI. The same deck with the
       extracted tiles, data set by initial conditions and every word read (bench margin_path,
       no row) calibrated to 5 and read 16 words with 680.9 mV worst at ss_1v40_m40, at 527 to 595
       CPU-s a sample (2026-12-25). At ss_1v40_m40 the margin bench calibrates to 5 and the
       macro bench to 6
   * - C4
     - The tile schematic held 20 estimated wire capacitors, which LVS of the drawn tile would
       refuse.
     - serious
     - t8_tile holds devices only. The estimates are a t8_tile_load beside each tile in the
       array, which goes away once the extracted tile is simulated.
     - tile sign-off (LVS), leak bench
     - mended; the tile run of 2026-12-24 matches in LVS. t8_tile now has its layout key, so the
       macro-level benches simulate its extraction with no estimate beside it, and the leak bench
       gives 0.10236 uA at ff_1v95_125 on it (``signoff sim``, 2026-12-24)
   * - C5
     - At ff and 1.95 V the pass code is 4 at -40 C and 5 at 125 C in half the samples, so a
       macro calibrated cold reads hot with no guard step left.
     - moderate
     - The drift bench as project rows, and a design change if it fails.
     - drift bench, rows drift_errors and drift_margin at ff, fs and sf process, 1.4 V, each
       end of the temperature range
     - met; no read error at any of the six points, margin 563.5 mV worst (sf, calibrated at
       125 C and read at -40 C), and the drift bench now prints the sense slack too (P4)
   * - C6
     - Hold SNM at sf, 1.4 V, -40 C is 341 mV worst of 30 samples, below the worst locked corner.
     - moderate
     - A project row at the crossing temperatures.
     - hold_snm_crossings row
     - met; 341.45 mV at sf_1v40_125 and -40 C, 531.97 mV worst at fs_1v40_m40 (30 samples at
       each point, ``signoff sim`` of 2026-12-24, schematic)
   * - C7
     - The macro and recal benches change every input at the falling edge of CLK, so setup and
       hold are never exercised.
     - moderate
     - Requests leave kit flip-flops a clock-to-Q after the rising edge.
     - macro and recal benches
     - mended; the bench core loads kit flip-flops (dfrtp_1 for CE, WE and RECAL, dfxtp_1 for A
       and the even and odd data bits) at the falling edge, and they launch at the rising edge
       of CLK. The macro bench reads 512 bits at ss_1v40_m40, ff_1v95_125 and sf_1v40_125 and the
       recal bench passes at ss_1v40_m40 (``signoff sim``, 2026-12-24)
   * - C8
     - The pending list said that about 5 minutes of each macro run was model loading, where the
       run's own log showed about 25 CPU-seconds.
     - minor
     - The pending text says what was measured.
     - the bench_cpu_time row of the pending list
     - mended; ngspice's ``rusage all`` on a 200 ns copy of the present macro deck at tt, run
       alone, shows 43 s of subcircuit and parameter expansion and 19 s of parsing against 161 s
       of transient (2026-12-25), so loading is about 2% of a macro run. The 604 s measured
       before on an older deck is not confirmed. The pending list and the design notes give the
       new figures
   * - C9
     - RECAL held high for 20 cycles with no code passing: the logic restarts the calibration at
       every edge that it sees RECAL high, and READY rises 68 cycles after RECAL's rise, over the
       specification's 64.
     - serious
     - The logic acts on RECAL's rising edge, so a held RECAL restarts the calibration once. A
       one-cycle pulse behaves exactly as before.
     - cal_tb (held_recal_restarts_once), logic_bench row; pytest test_held_recal_restarts_once
     - mended; READY 49 cycles after the rise with no code passing and 19 with the first pass
       at code 5, during a calibration and after READY (cal_tb against the model, 2026-12-25)

C9 RECAL held high
~~~~~~~~~~~~~~~~~~

The port table defines RECAL as a one-cycle pulse, but a core that holds it high for longer,
for example while its supply settles, must still see the calibration end within 64 cycles. The
first cut tested RECAL at every edge, so a RECAL held for 20 cycles restarted the calibration 20
times and, with no code passing, ended 68 cycles after the rise. The logic now registers RECAL and
restarts only where it was low at the edge before. Note that two pulses on consecutive edges are
therefore one held RECAL and restart the calibration once. RECAL must be low for at least one
edge between two restarts.

Review of the drawn tile, model and logic
-----------------------------------------

A third review read every netlist, bench, measurement script and document of the macro with the
drawn tile, the model and the logic, and ran short probe decks of one column, the delay line and
t8_ctrl. A review of the changed plan (P1 to P5) followed, with nothing simulated. Status gives the
figures of the clean-clone run that the README's results table names, unless it names another
run.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 28 16 8

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - D1
     - At sf, 1.4 V, -40 C a forced code 4 misreads word 15 while the bitline margin reads
       569.7 mV, because the read bitline is near ground long before SAE and the figure is the
       trip voltage whatever SAE does. Keeper gates are 7 of SN's 10 fF.
     - serious
     - The keeper has its own inverter from RBL, so SN carries the skewed inverter's load and
       the latch's input inverter alone. The margin bench judges both columns' outputs and
       measures the sense slack directly on every sample.
     - margin bench (``misreads``, ``slack_steps``), rows read_misreads, sense_slack and
       sense_slack_crossings; keeper and sense_setup design benches
     - met; no misread in any of the 56 margin samples, worst sense slack 0.62 steps (fs_1v40_m40, sample 6) and 0.63 steps at sf, 1.4 V, -40 C, limit 0.5; the earliest SAE that still reads right came 259 ps after the trip crossing at ss_1v40_m40 against 340 ps before (sense_setup design bench, ``signoff sim``)
   * - D2
     - Every read runs all 30 stages of the delay line: 5.5 pJ a read at tt, 37% of the 374 uW.
       The sense headers toggle in every cycle, and the logic's share lies outside the figure.
     - serious
     - The delay line stops after the selected tap by the code, each later segment held by its
       own GO. The sense headers switch on SEN, which t8_ctrl raises in read cycles only. The
       macro bench prints the energy a cycle of each block, and the logic's power from its
       routed netlist is added to the macro's in a goal.
     - sdelay_power design bench, macro bench (``e_*_pj``), cal_flow (``logic_power_uw``),
       power row and power_with_logic_uw goal
     - met; 0.472 pJ a cycle for the delay line at tt against 2.708 before, power 270.4 uW, logic 0.59 uW, power_with_logic_uw 270.99 uW against 300; headers switch on SEN in reads only. The 16 data flip-flops of t8_ctrl still take every clock edge, because a gated data clock would let WDATA change after WREN rises (F3); t8_ctrl draws 2.025 pJ a cycle at tt
   * - D3
     - At ff, 1.95 V, -40 C the delay line's gated rail VR reaches 2.33 V, the keeper's mid-node
       KEEP 2.85 V and SH 0.32 V above the supply. The first read after a rest is 7 to 10%
       slower than the next.
     - serious
     - No gated rail in the delay line, one long keeper device with no mid-node, SH held at VSS
       while the header is off, transmission-gate latches whose every node is driven.
     - rails bench and row; sdelay_power (first read after a 1 us rest)
     - met; largest excursion 145.89 mV (DR, ff_1v95_125, -40 C) and 136.36 mV at 125 C, limit 200 mV; first read after a 1 us rest 771.3 ps against 770.2 ps for the next at code 5 and tt (sdelay_power, ``signoff sim``). t8_colwr's write stack nodes, printed beside the row and not judged, reach 258.4 mV
   * - D4
     - Column B of the margin slice has its bitline measured but its output neither saved nor
       checked.
     - moderate
     - Both columns' outputs are saved and judged in every read of every sample, and the slack
       is measured on each.
     - margin bench (``slack_a_ps``, ``slack_b_ps``, ``misreads``), read_misreads row
     - met; read_misreads 0 in every sample, both columns' slack printed
   * - D5
     - The project's ci_time row was held to 60 minutes, where the specification aims at 30.
     - moderate
     - ci_time is judged against 30 minutes with its analysis. The job count follows the
       machine's cores and memory, and CI prints the sum of every ngspice run's CPU time
       against a budget of 360 CPU-minutes.
     - ci_time and ci_cpu items of the pending list, ``scripts/cpu_sum.py``
     - open; 3,186 s against 30 minutes and 292.1 ngspice CPU-minutes against 360, listed as ci_time
   * - D6
     - Cells are mirrored in x, so the storage nodes of neighbouring bits of a word sit 0.98 um
       apart in one p-region, which gives the horizontal two-bit upsets that a single-error
       correcting word cannot mend.
     - moderate (for the 64-bit word)
     - The p-n-p-n cell order of the multiple-bit-upset tolerant 8T layout, with the 64-bit
       word.
     - not built; the 64-bit word is not started
     - open
   * - D7
     - The README and the datasheet quoted different runs, leakage rows named a view that the
       runs did not use, RECAL was called a one-cycle pulse where a held RECAL is accepted,
       design-review figures were older than the results table, t8_tile_load was included but
       unused, the array's wire estimates came from an old cell pitch, and no document said what
       to do with CLK through a supply change.
     - minor
     - One results table, in the README, from one named run, which the datasheet and this table
       cite. The port table describes RECAL as it is taken. The datasheet has a section on a
       supply change. The unused include is gone.
     - README, datasheet
     - mended in the README and datasheet of this run; the array's wire estimates still come from the old pitch and move with the drawing of the periphery
   * - P1
     - The margin bench held code 5 at ss_1v40_m40 where the macro holds 6, and the deck on the
       macro's own control path costs about 9 CPU-minutes a sample.
     - serious
     - The slice calibrates on a discharging replica column, its bench sources are timed from
       the model bench's control and decoder run, and its SAE carries the measured load of the
       14 columns that it leaves out (37 fF in place of 50 fF, which delayed SAE by a step).
     - margin bench (``code``), the datasheet's per-corner table beside the macro bench's code
     - open; with this run's circuits the margin and model benches hold one step below the macro bench at every corner (listed as review_c3), so their slack is the smaller one
   * - P2
     - Forced codes cannot resolve half a code step of slack.
     - serious
     - The decoder's and the delay line's RDEN come from two buffered sources, and the deck
       bisects the decoder's delay until a column misreads, to 1/64 of the SAE delay. A
       known-answer deck with a planted 40 ps offset checks the search.
     - margin and drift benches, ``tests/test_search.py``
     - met; ``tests/test_search.py`` finds the planted 40 ps within 8.8 ps
   * - P3
     - Clocked-inverter stack nodes float (SPD at -438 mV), SH floats through the precharge, and
       stopping the chain by DONE races it.
     - serious
     - Transmission-gate latches, the header off only after the bitline is precharged with SH
       held at VSS, the chain stopped by the code (static through a read), and the rails row
       judged at the 1.95 V corner at both temperatures.
     - rails row
     - met; rails row as in D3
   * - P4
     - The drift rows read the blind margin figure at 1.4 V only, and at ff, 1.95 V the pass code
       moves from 4 cold to 5 hot.
     - moderate
     - The drift bench prints the sense slack of both columns, calibrated at one end of the
       temperature range and read at the other, at 1.4 V and at ff, 1.95 V.
     - drift bench, rows drift_slack and drift_slack_fast
     - met; drift_slack worst 0.64 steps (ff process, 1.4 V, calibrated at -40 C), drift_slack_fast 1.34 steps, no misread
   * - P5
     - The CI bound cannot be decided, and new benches name no cuts.
     - moderate
     - The run is budgeted in ngspice CPU seconds, printed by CI. The energy by block comes from
       the macro bench's own run. The margin_fixed and margin_path benches were dropped.
     - ``scripts/cpu_sum.py`` in ``make test``
     - met; the sum is printed by ``make test`` and fails it above 360 CPU-minutes unless listed

Faults found in the macro with its drawn periphery
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 18 12

   * - Id
     - Failing case
     - Fix
     - Covered by
     - Status
   * - E1
     - RECAL held past READY's return: the clock gate closed before the logic saw RECAL fall, so
       later RECALs were ignored.
     - The logic's recal_seen also opens the gate.
     - cal_tb, row recal_after_held_recal
     - mended (cal_tb, 2026-12-26)
   * - E2
     - Kit cells extracted: 439.3 uW at tt, over 400 uW.
     - t8_ctrl gates its data and code flops' clock and precharges read and write columns
       apart.
     - power row
     - mended; 392.4 uW (``signoff sim``, 2026-12-26)
   * - E3
     - The code stepped with its read, so each code's first read fired SAE at the old code's
       tap.
     - The code steps as the second read is taken.
     - row cal_read_tap; cal_tb
     - mended; 0.138 steps at most, clean-clone run of 25ae2f7

Planted faults
~~~~~~~~~~~~~~

Each planted fault is a patch in ``tests/faults`` that the sign-off applies to a copy of the
project, and each must fail the check named beside it.

=====================  ========  ================================================  ======================
Fault                  Kind      Slip                                              Caught by
=====================  ========  ================================================  ======================
sdelay_ratioed_hold    circuit   the delay line's DONE_N hold nMOS goes straight   sdelay_reads row
                                 to VSS again, so the clear path fights it (C1)
sdelay_short_segment   circuit   segment 10 of the delay line has one stage pair   model_tap_step row on
                                 in place of two                                   the model bench
wwl_contact_missing    layout    the mcon from the right access gates to the WWL   LVS of t8_tile
                                 track is left out of t8_cell
cal_code_not_reset     logic     the delay code is left out of the calibration's   logic_reset row
                                 reset                                             (cal_reset)
=====================  ========  ================================================  ======================

The second circuit fault moves a figure of the model bench, the delay-line step from which the
model's taps are taken, and leaves model_access met, because the model takes its taps from the
same delay line. A run of the patched copy at tt and ss_1v40_m40 (``signoff sim``, 2026-12-25)
gave a step of 11.11% and 12.68% against the row's 15%. The logic fault gave 28 failures in
cal_reset on a patched copy (2026-12-25), and cal_tb failed on it as well.
