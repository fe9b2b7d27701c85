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
     - open, review_rotation_average. A fine search per row set with the
       mean code stored, checked by decide at K = 7.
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
     - open, review_search_noise. A search that corrects in both directions
       with about 15 votes a fine bit, and injected noise in the logic
       bench.
   * - S4
     - Calibrate at 1.32 V, decide at 1.08 V. The drain-capacitance trim
       scales with the input pair's overdrive, so a trim that nulled 8 mV
       leaves about 2 mV, 0.1 count.
     - Nothing simulated. Every bench calibrates and decides at one supply
       and temperature.
     - open, review_trim_drift. A decide run that calibrates at one extreme
       and decides at the other.
   * - S5
     - Write 1 to row 3, then 0 to row 4 the next cycle. A decoder output
       that settles after the write pulse opens at 2 ns overwrites row 3,
       and ordinary constraints against the 40 ns period pass it.
     - Not built yet. The co-simulated logic has zero delay and 20 ps
       bridges.
     - not built yet. The logic flow's constraints keep the write outputs
       stable from before 2 ns to after 17 ns at both flow corners
       (flow_setup_slack in signoff/pending).
