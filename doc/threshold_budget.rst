=====================================
Algaro threshold-error budget
=====================================

1. Contributors
===============

The threshold error after calibration is the distance, in counts, of the
decision threshold from K + 0.5 on the main rows that decide. The table
below takes each contributor from its own short run at tt and at the worst
corner met so far, all on the schematic. The systematic terms add linearly
and the random ones as a root sum of squares at 3 sigma, as the plan's
budget does.

.. list-table::
   :header-rows: 1
   :widths: 26 22 22 30

   * - Contributor
     - tt
     - Worst corner
     - Run
   * - Trim quantisation, half a step
     - +-0.010 count (0.48 mV step on 23.4 mV, K = 12)
     - +-0.013 count (ff_hot, K = 4, 0.69 mV step)
     - comparator bench, trim_step_counts
   * - Trim gaps at segment boundaries
     - none: coverage 1.27 and 1.06
     - none: coverage 1.25 and 1.06 or more at every corner run
     - comparator bench, trim_coverage and trim_coverage_coarse
   * - The search against the measured code table, targets at every
       segment boundary
     - 0.25 mV, 0.005 count
     - not run at other corners
     - tests/test_search.py, test_measured_table_every_boundary
   * - Row sets of the calibration against the deciding rows, cell sigma
       1.6 % of a count, with noise
     - within 0.06 count in the 45 draws on the measured table and in the
       synthetic draws at K = 8 and 12; the worst synthetic draw at K = 4 is
       0.073 count (a listed miss of the test)
     - not run at other corners
     - tests/test_search.py, rows and noise draws
   * - Noise in the search, 0.99 mV rms a decision
     - within 0.05 count of a 24 mV count over 12 seeds at K = 4, 7, 8 and
       12
     - noise bench: 1.27 mV at ff_hot
     - tests/test_search.py, test_noise_is_averaged; noise bench
   * - Half device against a mean cell
     - 0.505 to 0.513 of a full port's charge over the five corners, up to
       0.013 count
     - same
     - a single-port study run for the plan's review
   * - Half device's own mismatch, off during calibration
     - about 0.008 to 0.010 count sigma, 0.03 count at 3 sigma
     - same
     - single-port study of the review of the read path at 1.6 uA
   * - Leakage of idle rows
     - 0.0006 count a weight-1 row over the window at ff_hot, 1.32 V
     - same
     - single-port study of the review of the read path at 1.6 uA
   * - Calibration against operation, nominal devices (half device on, x
       in place of the mask, weight-0 rows written)
     - +0.025 count (K = 8) on an earlier circuit; -0.011 count (K = 12)
       with the turn-off dummies, before the trim clamps and the new Ct
       (commit 3740458)
     - +0.015 count (ss_cold, K = 12) on an earlier circuit
     - decide bench, --samples 0
   * - Enabled weight-0 rows, with the turn-off dummies
     - -0.0003 count a row, -0.004 count for twelve rows (K = 4)
     - +0.0008 count a row at ff_hot, +0.010 count for twelve rows
     - weight0 bench, five corners
   * - Cell against cell over the window, one level
     - 0.0117 of a count sigma
     - 0.0133 at ss_cold
     - cellread, 30 samples (read_current_sigma)
   * - The level's own draw
     - 0.0167 of the mean sigma, common to the main, replica and timing
       ports, so the replica-timed window takes it out in counts
     - 0.0182 at fs_cold
     - cellread, 30 samples (read_level_sigma)
   * - Solver tolerance, reltol 5e-5 against 1e-4
     - 0.005 count (K = 12, draw 1)
     - 0.006 count (ss_cold, K = 12, draw 1)
     - decide bench, design notes, note 48
   * - Trim's memory of past decisions
     - not measured on the present trim
     - up to 3 mV (about 0.13 count) at fs_cold, K = 12, before the
       divider clamps
     - trim_memory in signoff/pending
   * - Supply moved after calibration, 1.32 V to 1.08 V
     - comparator alone: 88 % of the correction kept, tt process
     - -0.101 count at ss_cold, K = 8, nominal devices, on an earlier
       circuit (commit bb5014f)
     - comparator bench at three supplies; make drift (doc/drift.txt)

2. Reading the table
====================

With the nominal decide figures as the systematic part (0.015 to 0.025
count), the weight-0 residue (0.010 count at twelve rows) and the solver's
tolerance (0.006 count), and the row-set and noise cases of the search
tests as the random part (0.073 count worst of 105 draws), the budget
leaves about a third of the 0.2 count limit for the terms still open. Those
are the supply and temperature moved after calibration (-0.101 count at
ss_cold on an earlier circuit) and the trim's memory of past decisions, and
together they can take the rest. Both stay in signoff/pending until the
calibration that holds from power-up, through history and drift, is
built.
