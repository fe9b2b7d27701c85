=====================
Algaro design review
=====================

1. Findings on the plan
=======================

The findings of the plan's review, R1 to R13, were worked as concrete cases
at the worst corner before any circuit existed. The table below keeps each
finding, its fix and the run or test that covers it. A finding whose run does
not exist yet is listed in signoff/pending with the step that brings it.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - serious
     - tt, K = 8, first calibration strobe. A read inverter fed from QB makes
       the stored 1 the state that never sinks current, so the replica
       bitline stays at vdd and every decision after done is 1.
     - The read inverter takes Q, wdata = 1 stores weight 1, the replica's
       wbl is tied to vdd.
     - function bench (first_strobe_gap_mv, first_strobe_drop_mv) and
       function_typical
   * - R2
     - serious
     - ss_cold K = 12 against ff_hot K = 4. The trim gain in counts moves
       about threefold, so six plain bits give neither the range nor the
       step.
     - Eleven-line offset-binary trim: a coarse cap_cmim segment on each
       drain node and a fine segment behind a series cap_cmim.
     - comparator bench (trim_step_mv at ff_hot, trim_range_neg_mv and
       trim_range_pos_mv at ss_cold), threshold_error
   * - R3
     - serious
     - Any corner. The smallest cap_cmim on a small drain node moves the
       threshold by counts, and a large node costs energy.
     - Drain nodes kept small; fine steps come from the bridged segment.
     - comparator bench, energy
   * - R4
     - serious
     - ss_cold K = 8, threshold measured on rows 8 to 15 after calibration
       on rows 0 to 7. One decision per bit leaves a one-sided residue of a
       whole step.
     - Half-step offset at done, rotated calibration rows, majority of three
       on the last three bits.
     - decide bench, which locates the threshold on rows K to 2K-1
   * - R5
     - serious
     - ss_cold, access device at full word-line swing. Matching needs a
       length beyond the model's range.
     - Word lines under-driven to a level that tracks the access device's
       threshold (rwl_bias).
     - cellread (read_current_sigma) at every corner
   * - R6
     - serious
     - tt, K = 12. A long device at full swing, or a long inverter device
       under a switched vvss, costs 1.2 to 3.7 pJ a decision.
     - The access device is the long device at the reduced level, the read
       inverter's NMOS is a short switch, vvss stays at ground.
     - energy at tt, drivers bench (wl_charge_fc)
   * - R7
     - serious
     - ff_hot, K = 8, read-back of a weight-1 row followed by a weight-0
       row. Inputs that pass through the logic's bridges leave the previous
       row enabled during evaluation.
     - x goes straight to the word-line drivers; the logic supplies only the
       static calibration mask; bridge delays are 20 ps.
     - function bench (counts K+1 and K alternating on overlapping rows)
   * - R8
     - serious
     - ff_hot, count 13. A model built on DC current misses the word-line
       turn-off after the trip.
     - The model takes its charge per cell from a transient block run.
     - model_bitline; the model is not built yet (pending)
   * - R9
     - serious
     - A planted half-device or trim fault cannot move model_bitline.
     - The model fault is the vvss driver at minimum width.
     - planted faults are not built yet (pending)
   * - R10
     - serious
     - ss_cold, untrimmed offset below -0.5 count. A one-way staircase never
       flips and a failed measure voids the run.
     - Bench-only coupling step after precharge, bisected both ways by the
       bench's d_cosim module; the untrimmed figure is in may_fail.
     - decide at every corner, threshold_error_untrimmed
   * - R11
     - serious
     - CI on 8 cores. The first decide plan needs 120 to 190 cycles a run.
     - decide cut to 45 cycles, decide50 at K = 12 only, read-back kept in
       function.
     - CI time in the run log
   * - R12
     - minor
     - Silicon. A double-length half device has four times the transit time
       of a cell.
     - The half device has the cell's length and half its access width.
     - datasheet note
   * - R13
     - minor
     - ff_hot. 20 to 40 fF drain nodes give up to 0.9 mV of comparator
       noise, above the 0.8 mV stretch.
     - None in the first cut.
     - readout_noise_stretch (printed)

2. Cases from a second reading of the plan
==========================================

A second reading of the plan and the specification gave five more cases,
S1 to S5. Each is kept below with what was run on it in the first cut. The
cases that are still open stand in signoff/pending under the key given.

.. list-table::
   :header-rows: 1
   :widths: 5 30 35 30

   * - Id
     - Case
     - What was run and what it showed
     - Status
   * - S1
     - K = 7, rows rotating by one. Each trim bit is settled by its own row
       set, so the trim nulls about one 7-row set rather than the column
       mean, and a disjoint set can sit 0.06 count sigma away.
     - Nothing simulated. The decide bench runs only K = 4, 8 and 12, where
       the sets are disjoint blocks of four rows.
     - The search runs one fine search for every row set of a partition in
       which each main row counts equally, at every K, and takes the mean
       (tests/test_search.py, gradient and random row offsets at K = 4, 7,
       8 and 12). The whole-circuit decide bench at tt, K = 7, both draws,
       on commit bb5014f (signoff sim): +0.036 and -0.007 count after
       calibration, +0.191 and -0.342 with the trim at mid-scale, done at
       72 cycles, 100 % right.
   * - S2
     - The read access device's channel transit time, L^2/(mu Vov), against
       Teval/3. A device large enough for 2% sigma may not reach its DC
       current within the pulse, which the DC cellread bench cannot show.
     - A hand calculation for the 8 um long access device gives 4.7 to
       7.9 ns over the corners, above Teval/3 (2.2 ns at tt). The step
       bench, read after the word lines are off, sees the charge actually
       delivered: 45 mV a count at tt, of which about 20 mV is channel
       charge released as the word line falls (design notes, note 15). The
       charge-per-pulse mismatch is not run yet.
     - open, review_read_transit. Overdrive, area, Cbl and energy to be
       solved together before layout.
   * - S3
     - Noise in the search. One decision per coarse bit, and later bits only
       add, so a noisy coarse decision just below a boundary stays wrong.
       ngspice transients are noiseless, so threshold_error cannot show it.
     - Nothing simulated. The .noise estimate (noise bench) gives 0.92 mV
       rms at tt, 0.045 count of a 20 mV step for one decision.
     - Closed in the logic. Each fine search walks back a wrong decision,
       and eight samples (sixteen at odd K) are averaged. tests/test_search.py
       injects 0.92 mV rms a decision and lands within 3 codes at K = 4, 7,
       8 and 12. The logic bench of the logic step repeats this against the
       model.
   * - S4
     - Calibrate at 1.32 V, decide at 1.08 V. The drain-capacitance trim
       scales with the input pair's overdrive, so a trim that nulled 8 mV
       leaves about 2 mV, 0.1 count.
     - Nothing simulated. Every bench calibrates and decides at one supply
       and temperature.
     - The bench is built (benches/decide_drift.sp, `make drift`, 1.32 V
       during calibration and 1.08 V after it). At K = 8 with nominal
       devices it records -0.054 count at tt and -0.016 at ff_hot
       (doc/drift.txt); the ss_cold run finds no operating point, and the
       temperature case is not built (review_trim_drift in signoff/pending).
   * - S5
     - Write 1 to row 3, then 0 to row 4 the next cycle. A decoder output
       that settles after the write pulse opens at 2 ns overwrites row 3,
       and ordinary constraints against the 40 ns period pass it.
     - Not built yet. The co-simulated logic has zero delay and 20 ps
       bridges.
     - not built yet. The logic flow's constraints keep the write outputs
       stable from before 2 ns to after 17 ns at both flow corners
       (flow_setup_slack in signoff/pending).

3. Review of the first circuit
==============================

The first circuit was reviewed by reading its netlists, benches and
waveforms and by short block runs. Findings F1 to F8 are kept below with
what closed them and the run that covers them.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - F1
     - serious
     - tt, K = 7 and 8: the calibration added up to 0.15 count. The trim's
       lower segments covered 0.82 to 0.85 of the step above in the periodic
       state, a 6.2 mV gap at code 1023/1024.
     - Trim re-sized to 1.22 to 1.27 coverage; the comparator bench decides
       every 40 ns at the column's own levels and sweeps every segment
       boundary; the search keeps its fine walks inside one fine segment.
     - comparator (trim_coverage, trim_coverage_coarse, trim_step_counts,
       trim_range_counts); tests/test_search.py against the measured code
       table; decide
   * - F2
     - serious
     - tt, K = 8: both bitlines 150 mV above vdd as the pulsed 8 um access
       gates formed their channels; about half the window and 20 mV a row of
       the step came from that charge.
     - The long device's gate sits on vrwl all the time and a short row
       switch selects the row; precharge is held 2 to 3 ns past the word
       lines' rise.
     - drivers (bitline_peak, timing_bitline_peak, precharge_hold),
       read_models (read_model_step_spread), step
   * - F3
     - serious
     - ss_cold, K = 12: the word-line level sagged 50 to 100 mV under the
       rows' load and read_current_sigma at the loaded level reached 0.020
       to 0.028.
     - The level drives only static gates; a regulated bias (OTA and pass
       device on a threshold-referenced current, 10 pF) holds it; cellread
       reads one cell over a driven window under a column's gate load.
     - drivers (wordline_level_movement), bias_stability, bias_startup,
       cellread
   * - F4
     - serious
     - tt, K = 12: 1.41 pJ a decision against 1.0 pJ.
     - Comparator and trim smaller (0.108 pJ), full-swing word lines on a
       0.3 um switch gate, two timing ports; then cells at 1.6 uA with the
       column capacitor and Ct scaled, a gated write pulse, a footer on the
       trip detector, a 2.0 ns hold and minimum word-line drivers (design
       notes, note 30): 0.96 pJ at K = 12 in CI's decide runs at tt.
     - decide (energy), doc/energy.rst
   * - F5
     - serious
     - ss_cold: the comparator bench's inputs were typed for 25 mV a count
       where the column gave 37 to 49 mV; a code set at 1.32 V kept 74 % of
       its correction at 1.08 V.
     - The comparator bench takes its levels from its own read-path stage. A
       code set at 1.32 V now keeps 88 % of its correction at 1.08 V
       (comparator bench, tt process). The drift bench records the whole
       circuit.
     - comparator; make drift
   * - F6
     - serious
     - CI took 64.7 minutes on 8 cores and about 520 CPU-minutes.
     - Fewer devices (kit inverters at the logic's outputs, no drivers on
       replica rows 12 to 15, gate-only drivers); looser tolerances were
       measured against the tight setting and kept out (design notes). Not
       met.
     - CI time in signoff/pending (bench_run_time)
   * - F7
     - serious
     - ss_cold: the function bench stopped on 'timestep too small' at the
       bias's triode current source.
     - The bias has a threshold-referenced current with its mirrors in
       saturation down to 1.08 V; the source is gone.
     - function at ss_cold
   * - F8
     - minor
     - Decks included the kit's cells by a fixed path; the noise bench used
       typed Cbl, count step and drain capacitance.
     - The decks leave the kit's cells to signoff. The noise bench takes
       Cbl, Ct, the trip swing and the drain-node capacitance from ac and dc
       runs of the circuit.
     - every deck; noise

4. Review of the changed plan
=============================

The changes of the corners step (static-gate read port, regulated level,
the new search, the re-sized trim, no drivers on replica rows 12 to 15)
were reviewed against the specification by a reviewer who had no part in
them, with small ngspice studies and a model of the search. The findings
are kept below.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - Id
     - Severity
     - Failing case
     - Fix or reason
     - Covered by
   * - V1
     - serious
     - A row switch closing onto a drain that the long device holds at 0 V
       takes 3.3 to 4.4 fC from the floating line in 0.5 ns; with eight
       timing ports on 38 fF the timing line trips 0.13 ns after the word
       line at sf_hot.
     - Precharge is held past the word lines' rise, so that charge comes
       from the supply. Two timing ports on a re-sized Ct give 3.3 to
       6.1 ns over the corners.
     - drivers (evaluation_time, precharge_hold)
   * - V2
     - serious
     - ff_hot: a row written to 0 late in the write pulse, enabled in the
       next evaluation, takes up to 3.8 fC from the bitline through its
       switch.
     - The same precharge hold charges the drain from the supply before the
       line floats.
     - decide and function (weight-0 rows enabled after their write)
   * - V3
     - serious
     - A coarse walk ending 32 codes or more from the mean, with fine walks
       of 31 codes, left 0.07 to 0.09 count at 99.7 %.
     - The coarse bits are set by successive approximation and each fine
       search covers its whole fine segment.
     - tests/test_search.py (rows and noise draws)
   * - V4
     - serious
     - With 1.15 overlap, code numbers step back at segment boundaries;
       averaging code numbers across code 1024 missed by up to 0.55 count
       at K = 8.
     - Fine searches and their mean stay inside one fine segment.
     - tests/test_search.py (overlapping and measured tables)
   * - V5
     - serious
     - decide at about 70 cycles and 6 to 18 s a cycle is 7 to 21
       CPU-minutes, 200 to 610 for its 30 runs.
     - Calibration cut to 22 to 28 cycles at K = 4, 8 and 12. Not met.
     - bench_run_time in signoff/pending
   * - V6
     - serious
     - A drain-capacitance trim set at one supply and temperature leaves up
       to 0.3 count at the other.
     - Measured on the comparator bench (88 % kept from 1.32 to 1.08 V) and
       recorded by the drift bench; recalibration at a supply or
       temperature change is left to the system.
     - make drift; review_trim_drift in signoff/pending
   * - V7
     - minor
     - Start-up of the level takes microseconds.
     - The bias settles in 4 to 6 us after a 1 us supply ramp; reset must
       be released after that.
     - bias_startup
   * - V8
     - minor
     - Done at odd K depends on writing all rows in one cycle.
     - The calibration writes all rows of both columns in one cycle; done
       comes 72 cycles after reset at odd K.
     - tests/test_search.py (done within 100 cycles)

5. Review of the read path at 1.6 uA
====================================

The energy changes (cells at 1.6 uA with the column capacitor and Ct
scaled, precharge dummies, the detector's footer, the write enable, the
2.0 ns hold, minimum word-line drivers, decks with the clock starting high
on the Sparse solver) were reviewed by a reviewer who had no part in them,
by reading the netlists and with about sixty small ngspice studies of one
to a few blocks. No whole-circuit bench was run for the review. Its findings
are kept below with their status.

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 27 25

   * - Id
     - Severity
     - Failing case
     - Status
     - Covered by
   * - W1
     - serious
     - cellread integrates the bitline charge from the word line's rise, so
       about 3 fC of switch-on charge, which the column's hold takes from
       vdd, is counted with the cell's current. The DC read current is 0.86
       to 1.04 uA over the corners, not 1.6 uA. Over 30 draws with the level
       redrawn in each, the DC current's sigma is 0.0246 of its mean at tt,
       0.0249 at ff_hot and 0.0266 at ss_cold, over the 0.02 row; with the
       level held it is 0.0130 to 0.0160. The level's mismatch is common to
       both columns and moves no threshold in counts.
     - cellread takes one cell's charge from the precharge's release to
       the strobe on a floating bitline, against the mean of 32 ports on
       the same level (design notes, note 43): 0.0104 to 0.0133 over the
       five corners. The level's own draw, 0.016 to 0.018 of the mean, is
       a reported row and a term of the threshold-error budget.
     - cellread (read_current_sigma, read_current_sigma_raw,
       read_level_sigma)
   * - W2
     - serious
     - The step follows the supply after calibration: on a small column,
       10.4 % lower at 1.08 V than at 1.32 V at tt and 13.3 % at ff_hot,
       because the detector trips at a near-fixed share of vdd while the
       cells' current barely moves. The calibrated mV correction of the
       comparator's own offset is then off by about 14 %, up to about
       0.1 count for a 3 sigma offset at ff_hot. Temperature moves the step
       by under 0.5 %.
     - Open. A trim in the charge domain or a trip level that does not
       follow vdd is the fix to try. make drift on commit bb5014f: -0.069,
       -0.101 and -0.064 count at tt, ss_cold and ff_hot, K = 8, nominal
       devices (doc/drift.txt).
     - review_trim_drift in signoff/pending
   * - W3
     - serious
     - Energy and the decide rows had come off the pending list on runs at
       a few corners only.
     - The pending list follows CI's run of all 30 decide runs.
     - decide; doc/energy.rst
   * - W4
     - minor
     - The timing line's half-size dummy leaves tbl 18 to 27 mV below vdd
       1 ns after the release, which shortens the window by 3 to 4.5 %, by
       an amount that follows the corner. A quarter-size dummy left it
       3.7 mV above at tt.
     - Open. The window stays inside 3 to 8 ns at every corner.
     - drivers
   * - W5
     - minor
     - The detector's narrower first stage has about 7 mV of trip-point
       sigma, so the step's sigma a die is about 1.6 %. A 3 sigma die would
       have a least step near 20.0 mV at sf_hot and count 16 near 0.696 V
       at fs_cold; both rows are nominal and pass.
     - Open.
     - step (nominal)
   * - W6
     - minor
     - The half device is off during calibration, so its own mismatch,
       about 0.008 to 0.010 count sigma, goes straight into the threshold
       error.
     - Added to the threshold-error budget.
     - doc/threshold_budget.rst
   * - W7
     - note
     - An idle weight-1 row leaks 0.53 nA at ff_hot against 0.88 uA of DC
       read current, 0.0006 count a row.
     - Added to the threshold-error budget.
     - doc/threshold_budget.rst
   * - W8
     - note
     - The step spread between the quasi-static, rfmode=1 and sectioned
       models is 1.7 to 2.5 % over the five corners (3 % row, run at tt
       only).
     - Within the row at every corner the reviewer ran.
     - read_models
   * - W9, W10
     - note
     - No floating node that can flip the detector was found, and the write
       pulse starts 2.4 to 3.0 ns after the clock in a write cycle and stays
       below 0.2 mV without one, at every corner.
     - None needed. The write-pulse stage changed after this review
       (design notes, note 36); the pulse now starts 2.60, 2.69 and
       3.18 ns after the clock at tt, ff_hot and ss_cold.
     - drivers
   * - W11
     - note
     - Kickback on the smaller line is estimated at about 30 mV common-mode
       and 1 mV differential; the decide bench's 20 fF coupling capacitor
       is now about 8 % of the line.
     - Open, estimate only.
     - none yet

6. Review of the corners step
============================

The circuit of the corners step was reviewed by one reviewer who had no
part in it, by reading its netlists, benches, notes and budget and with
three short block runs; its findings were then checked with runs of the
project, which gave G4 and G6. The table keeps each finding with what was
done and the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 27 25

   * - Id
     - Severity
     - Failing case
     - Fix or status
     - Covered by
   * - G1
     - serious
     - Each enabled row's switch couples its turn-off charge onto the
       floating bitline after the trip, about 0.04 count a row. Weight-0
       rows exist only in the main column, so eleven of them moved the
       threshold by 0.44 count at tt and 0.47 at ff_hot, and no trim or
       bench decision showed it.
     - A 0.15 um turn-off dummy on the complement word line in every row
       and in the half cell (design notes, note 42; section 7):
       -0.0004 to +0.0008 count a row over the five corners. The decide
       bench adds, at every K, count K with every other row enabled as
       weight 0 and count K+1 with no weight-0 row (note 45).
     - weight0 (weight0_shift); decide (decisions)
   * - G2
     - serious
     - The level needs 3.5 to 5.2 us after a supply ramp, and calibration
       counts decisions in cycles where the timing replica never tripped.
     - Open, with the calibration that holds from power-up.
     - review_power_up in signoff/pending
   * - G2a
     - serious
     - Reset released before the level has settled: no strobe fires, so
       the search ends on a code putting the threshold outside the count
       range.
     - rst_n held low 10 us after vdd is in range (README port table).
     - review_power_up
   * - G3
     - serious
     - The threshold-error budget omitted measured terms: supply drift
       after calibration, the trim's memory, the half device's mismatch.
     - The budget now lists every measured term (doc/threshold_budget.rst);
       drift and memory stay open with the calibration that holds from
       power-up.
     - doc/threshold_budget.rst; review_trim_drift, trim_memory
   * - G4
     - serious
     - Two decide runs stopped in calibration with the latch at its
       balance point and the trim's divider nodes 0.31 to 0.47 V below
       ground; the figures' dependence on the solver's tolerance was not
       shown.
     - NMOS diodes hold the divider nodes above ground, and the decide
       bench gives each calibration decision a seeded step of 6.5 codes
       rms, about 1.3 mV, the .noise estimate at ff_hot (note 46). reltol
       5e-5 moved every figure by 0.006 count or less at tt and ss_cold,
       K = 12 (note 48). The two stopped decks ran through. In CI's run of
       commit fd7a44f eight other decide runs stopped at the start of a
       write pulse (note 49), so the decide rows stay open.
     - decide (threshold_error, calibration_done, decisions), in
       signoff/pending
   * - G5
     - minor
     - The noise bench's stand-in input device was 4 by 0.5 um; cellread
       counted the switch-on charge and redrew the level in every sample;
       the energy at count 16 was not reported.
     - Stand-in at 3 by 0.5 um (note 44); cellread against 32 ports on one
       level, with the raw and level figures reported (note 43). The
       energy at count 16 is not reported yet.
     - noise; cellread; review_energy_count16 in signoff/pending
   * - G6
     - serious
     - The decide bench's own count step was 21.0 to 21.7 mV at tt and
       19.4 mV at ss_cold, where the step bench gave 23.34 and 21.25 mV.
     - The decide bench's 20 fF coupling capacitors were the whole gap;
       4 fF at five times the swing now (note 47), and the decide bench
       prints count_step_mv beside the step bench's figure. Ct at 1.87 um
       re-centres the step after the dummies. Open: in CI's run of commit
       fd7a44f the decide bench reads 19.83 mV at ss_cold, K = 12, against
       the step bench's least step of 21.11 mV there.
     - step (bitline_step); decide (count_step_mv);
       review_step_whole_circuit in signoff/pending

7. Review of the read port's turn-off dummy
===========================================

The turn-off dummy of finding G1 (a 0.15 um device on the bitline in every
row and in the half cell, gated by the row's complement word line, with the
half cell's switch at the row's width) was reviewed before it was built, by
a reviewer who had no part in it and had the specification and the changed
plan. The reviewer ran one block bench (four precharged bitlines, copies of
the word-line driver, current sinks for the weight-1 rows) at tt, ss_cold
and ff_hot. The charge bookkeeping held: 0.007 mV a row at tt and 0.045 mV
(0.0016 count) at ff_hot with the line 0.33 V low, against 0.79 and
0.84 mV without the dummy. The findings are kept below.

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 27 25

   * - Id
     - Severity
     - Failing case
     - Fix or reason
     - Covered by
   * - H1
     - serious
     - Energy at tt, K = 12. With the word line's 15 um wire estimate the
       complement line adds 3.8 fC a switching line, about 0.12 pJ over
       26 lines, and 0.96 pJ becomes about 1.08 pJ.
     - The drivers abut the column on its bitline side, where the switch
       and the dummy sit, and both lines are estimated at 5 um. drivers
       bench at tt: 10.12 fJ a line with the dummy, against 11.39 fJ
       before the change. The drawn column must keep the read port on that
       side.
     - decide at tt (energy); drivers (wl_fj)
   * - H2
     - minor
     - The NAND node carries more load, so the word line falls later and
       the strobe's margin after the word line's 10 % point shrinks (0.46 to
       about 0.37 ns with the 15 um estimate).
     - With 5 um lines the margin is 0.511 ns at tt and 0.509 ns at its
       least, at fs_cold (drivers bench, five corners).
     - drivers (strobe_after_rwl_off_ns)
   * - H3
     - minor
     - Re-centring the step with Ct lengthens the window by the same
       share, against 3 to 8 ns and 6 ns for the 50 MHz stretch row.
     - The window after re-centring is given with the step in the README.
     - drivers (evaluation_time)
