==========================
Algaro energy per decision
==========================

1. Breakdown at tt
==================

The supply energy of one decision at tt is split by block below. Each block's
figure comes from its own supply in the drivers bench
(``signoff sim signoff/algaro.toml drivers --corner tt --samples 0``, one
40 ns cycle with 8 and 9 rows on two bitlines) or, for the comparator, from
the comparator bench (``signoff sim signoff/algaro.toml comparator --corner
tt --at kcode=12 --samples 0``), all on the schematic. The K = 12 column
assumes 25 enabled read ports a decision (count 12.5 on average on the main
bitline, 12 replica rows and the half cell) and 26 word lines.

.. list-table::
   :header-rows: 1
   :widths: 30 20 20 30

   * - Block
     - Drivers bench, 17 ports (fJ)
     - Scaled to K = 12 (fJ)
     - Basis
   * - Bitlines, precharge restore
     - 351
     - 516
     - 20.6 fJ a port: the count's charge on 0.35 pF and the cells'
       current during the 2.3 ns precharge hold
   * - Word lines and their drivers
     - 194
     - 297
     - 11.4 fJ a line, full swing on one row switch
   * - Clock phases
     - 278
     - 278
     - every cycle
   * - Timing replica and its line
     - 106
     - 106
     - every cycle
   * - Word-line level (rwl_bias)
     - 59
     - 59
     - 1.33 uA static
   * - Comparator, trim and latch
     - 109
     - 109
     - comparator bench, mid-scale
   * - Total
     -
     - 1365
     - against 1.0 pJ (specification)

The decide bench measures the whole supply over its eight decisions in CI's
run: 0.84 pJ at K = 4, 1.07 to 1.09 pJ at K = 8 and 1.30 to 1.32 pJ at
K = 12, two mismatch draws each, so the estimate by block reads about 4 %
high at K = 12.

2. Where the energy can go
==========================

The cells run at 2.6 to 2.8 uA at tt on the present level (cellread, 30
draws), so the bitline capacitor and the timing capacitor are large for the
window. At about 1.2 uA a cell with both capacitors scaled by the same factor
the step and the window stay, and the bitlines and timing line fall by about
0.3 pJ. The precharge hold draws the cells' current from the supply for
2.3 ns and can shrink towards its 1.5 ns row. The clock phases drive the
8 um bitline precharge devices every cycle, and the write pulse runs even
when no write is pending. None of these is done yet; the energy row stays in
signoff/pending.
