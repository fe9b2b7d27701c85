==========================
Algaro energy per decision
==========================

1. Breakdown at tt
==================

The supply energy of one decision at tt is split by block below. Each block's
figure comes from its own supply in the drivers bench
(``signoff sim signoff/algaro.toml drivers --corner tt``, one 40 ns cycle
with 8 and 9 rows on two bitlines, commit fd7a44f) or, for the comparator,
from the comparator bench (``signoff sim signoff/algaro.toml comparator
--corner tt --at kcode=12``, the same commit), all on the schematic. The
K = 12 column assumes 25 enabled read ports a decision (count 12.5 on
average on the main bitline, 12 replica rows and the half cell) and 26 word
lines.

.. list-table::
   :header-rows: 1
   :widths: 30 20 20 30

   * - Block
     - Drivers bench, 17 ports (fJ)
     - Scaled to K = 12 (fJ)
     - Basis
   * - Bitlines, precharge restore
     - 218
     - 321
     - 12.9 fJ a port: the count's charge on 0.28 pF and the cells'
       current during the 2.0 ns precharge hold
   * - Word lines and their drivers
     - 172
     - 263
     - 10.1 fJ a line: full swing on one row switch, one turn-off dummy
       and 1 fF of wire on each of the word line and its complement
   * - Clock phases
     - 209
     - 209
     - every cycle, the write pulse only in a write cycle
   * - Timing replica and its line
     - 63
     - 63
     - every cycle
   * - Word-line level (rwl_bias)
     - 51
     - 51
     - 1.07 uA static
   * - Comparator, trim and latch
     - 108
     - 108
     - comparator bench, mid-scale
   * - Total
     -
     - 1015
     - against 1.0 pJ (specification)

The decide bench measures the whole supply over its eight decisions on
mixed rows. Its figures at tt, two mismatch draws each, are given in
section 2.

2. Measured in the decide bench
===============================

The table gives CI's run of the decide bench at tt (``signoff run
signoff/algaro.toml``, schematic, commit fd7a44f), over its eight decisions
on mixed rows. Draw 2 at K = 4 stopped on 'timestep too small' in a write
of a zero after done and gave no figure (design notes, note 49).

.. list-table::
   :header-rows: 1
   :widths: 20 20 20

   * - K
     - Draw 1 (pJ)
     - Draw 2 (pJ)
   * - 4
     - 0.635
     - no figure
   * - 8
     - 0.784
     - 0.785
   * - 12
     - 0.928
     - 0.929

The block estimate of section 1 reads about 9 % high at K = 12.

3. What changed since the first circuit
=======================================

The first circuit drew 1.30 to 1.32 pJ at K = 12 (decide, CI's run). The
cells now run at about 1.6 uA instead of 2.7 uA, because the level's
reference stack carries the reference current once rather than twice, and
both the column's capacitor and Ct shrank with it, which keeps the step and
the window. The precharge devices follow the current (4.8 um and 0.8 um).
A write enable, the OR of the row selects, keeps the write pulse and its
delay chain still in every cycle without a write. The trip detector's first
stage has a footer that is on only in evaluation and precharge, so it no
longer draws current from the trip to the next precharge. The hold is 2.0 ns
at tt and the word-line drivers use minimum devices. Design note 30 gives
the runs.

Each row now carries a turn-off dummy on its complement word line (design
notes, note 42). With the word line's earlier 15 um wire estimate on the
complement as well, a switching line cost 15.85 fJ against 11.39 fJ
(drivers bench, tt), which would have put K = 12 at about 1.08 pJ. The
drivers abut the column on its bitline side, where the switch and the
dummy sit, and both lines are estimated at 5 um, so a line costs 10.1 fJ.
The drawn column must keep the read port on that side.
