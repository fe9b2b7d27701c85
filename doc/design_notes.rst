==================================
Algaro design notes: failures met
==================================

Each note gives a failure met while building the first cut, its cause and
its fix. Figures come from schematic runs of the named bench at the named
corner (``signoff sim signoff/algaro.toml BENCH --corner C``).

1. Feedback-line leakage through the inc device
===============================================

Seen: hold bench, tt. About 54 uA flowed from fbl into the cell in hold.

Cause: the inc device sat below the input device on the Q side of the
Schmitt inverter, so the feedback device drove a path to ground whenever
Q was high.

Fix: inc moved above the input device, so the path to ground needs the
input device on as well. The 54 uA path is gone from the hold bench, which
reads hold_margin 381 to 462 mV over 30 samples.

2. Word line too low through a PMOS pull-up
===========================================

Seen: drivers bench, tt. A PMOS pull-up from vrwl (about 0.5 V) left the
word line near its own threshold, well below vrwl.

Cause: a PMOS passing a level near 0.5 V has almost no overdrive.

Fix: rwl_driver pulls up with an NMOS from vrwl whose gate swings to vdd,
behind a transmission-gate mux for the calibration mask.

3. One driver too slow on the timing word line
==============================================

Seen: drivers bench, tt. trwl, loaded by eight timing ports and its wire,
rose several times slower than a row's word line, so the timing bitline
started late and Teval did not track the cells.

Fix: four rwl_driver copies in parallel on trwl, so its load per driver
matches a row's.

4. State-dependent comparator offset from latch loading
=======================================================

Seen: comparator bench, tt. The SR latch loaded the two StrongARM outputs
unequally depending on its state, giving about 6 mV of offset that moved
with the previous decision.

Fix: one kit-sized inverter pair buffers each output before the latch, so
both drain nodes see equal loads in either state.

5. Word-line level lost its tracking with two or three bias copies
==================================================================

Seen: cellread, mismatch, 30 samples. With two series access-device copies
in rwl_bias, read_current_sigma reached 0.22 count at fs_cold; with three,
0.0227 count at ss_cold (limit 0.02).

Cause: the bias level takes its own threshold from the copies; too few
copies put their own mismatch on every row's word line.

Fix: four series copies and four sink copies; read_current_sigma reads at
most 0.0150 count (ss_cold) and cell current 1.1 to 2.4 uA over corners.

6. Bitline step below 20 mV after the read-device change
========================================================

Seen: step bench, tt. After the read access device became 0.5 by 8 um in
two fingers, min_step_mv read 17.7 mV (limit 20).

Cause: Ct in the timing replica was sized for the earlier read device, so
the window closed before a cell moved the bitline a full count.

Fix: Ct raised, which gave 28.4 mV at tt but a Teval of 8.45 ns, above the
8 ns bound; Ct and the column capacitor were then lowered together (note 8).

7. Simulation time step and tolerances
======================================

Seen: function bench, tt. A ``.tran`` step of 50 ps made ngspice take about
three times as many points as the circuit needs.

Cause: with no maximum step given, ngspice bounds its step by the smaller of
the ``.tran`` step and a fiftieth of the run, so a small step is a small
maximum step.

Fix: ``.tran 1n``. The first 300 ns of the function bench, run by hand at
tt, read the bitlines at each strobe within 0.11 mV of a run with a 0.2 ns
step. reltol stays at 1e-4: the same 300 ns at reltol 1e-3 put the strobe
0.6 to 1.0 ns early and both bitlines about 70 mV low. A trtol of 20 saved
a quarter of the time but moved both bitlines by about 1 mV, and 50 stopped
with 'timestep too small', so trtol stays at ngspice's 7. d_cosim and its
bridges set trtol to 1 for the whole deck unless ``xtrtol`` is set, so the
benches with logic set ``xtrtol=7``.

8. Evaluation window above 8 ns
===============================

Seen: drivers bench, tt, with the larger Ct of note 6: teval_ns 8.45, and
13.5 ns at ss_cold.

Cause: the window is Ct times the trip swing over eight ports' current, so
a larger Ct lengthens it; a third of the timing bitline's capacitance is
the ports' own drains and the trip detector.

Fix: Ct lowered and the column capacitor lowered with it, which keeps the
charge per count while the window shortens (figures in the README's table).
The spread over corners follows the cell current, about 2.2 to 1; fitting
every corner inside 3 to 8 ns is open work for the corners step.

9. Co-simulation hung on a 63-bit output vector
===============================================

Seen: function and decide benches, tt. Both ran into signoff's 20-minute
limit at every time step tried. ``perf`` on the running ngspice put 99.96 %
of its time in the Icarus shim's ``step`` function, at 20 ns, before the
first clock edge.

Cause: the Icarus shim of ngspice 45 keeps each Verilog port in one 32-bit
word. On the 63-bit output vector its loop over changed bits never ends. A
small deck with one output port of 32 bits ran; with 33 or 40 bits it hung.

Fix: the d_cosim wrappers keep one input vector and put their outputs out as
vectors of at most 32 bits, in the order the nodes are listed: wsel and
wbit (17), mask and rep (32), sel, half_en, done and trim (14); the decide
bench's logic adds x (16) and its marks (13). Icarus keeps the declared port
order.

10. Reset never reached the logic in the function bench
=======================================================

Seen: function bench, tt, run by hand. mask and rep stayed low through
calibration and neither bitline moved.

Cause: the reset source drove node rst_s while the kit buffer in front of
rst_n read rst_n_s, which floated; rst_n sat at 1.2 V from the start, so the
logic's state stayed unknown.

Fix: the generator names the source's node rst_n_s.

11. Two clock edges for every rising edge of the logic's clock
==============================================================

Seen: function bench, tt, signoff sim. correct_pct was 32: done rose after
eight cycles instead of sixteen decisions, the write-all-ones pulse lasted
0.1 ns, no weight was written and neither bitline moved while evaluating.
The logic alone under d_cosim, with analog sources on its inputs, showed the
same.

Cause: an adc_bridge gives UNKNOWN while its input lies between in_low and
in_high (0.4 and 0.6 of vdd). The clock then goes 0, X, 1, and Icarus takes
both 0 -> X and X -> 1 as rising edges, so the sequencer stepped twice an
edge.

Fix: both bridges of the logic (the control logic and the decide bench's
search) have one threshold at vdd/2, in_low = in_high, as a CMOS input has.

12. Decide bench: logic outputs wired in reverse bit order
=========================================================

Seen: decide bench, tt, K = 8, signoff sim. Through calibration the main
bitline sat 78 mV below the replica whatever the trim, and the measurement
stopped with the bitline at K+1 above the one at K.

Cause: the generated decide_logic subcircuit listed its buses top bit first,
while the bench's instance lists them bit 0 first. The coupling step's code
256 (no step) arrived as code 1 (-0.6 V on 20 fF), and the trim, write
select and row masks arrived bit-reversed.

Fix: the generator lists the subcircuit's ports bit 0 first, as the
instance does; the d_cosim vectors inside keep top bit first.

13. Whole circuit stopped on "timestep too small"
================================================

Seen: function bench, tt, signoff sim, gear at a 1 ns step: stopped at
1025.4 ns ("cause unrecorded"). Decide bench, tt, K = 8, mismatch draw 2:
stopped at 1586 ns ("trouble with node xcore.vrwl"). Function bench at
sf_hot: stopped at 787.5 ns ("trouble with node xbclk.net1").
After the fix below, the function bench at ss_cold in CI still stopped at
1430.9 ns ("trouble with node xdut.xcore.xbias.ns"); the 30 decide runs
and the other four function runs ran through.

Tried, each run by hand on the stopped decks:

- trapezoidal integration at a 1 ns step: the function deck at tt ran to
  2200 ns (correct_pct 100, 10.5 minutes, 28 % fewer points than gear),
  but decide draws 1 and 2 at tt still stopped;
- trapezoidal with rshunt=1e12, and with gmin 1e-10, looser abstol and
  vntol, or chgtol 1e-15 added in turn: decide draw 2 at tt stopped at
  1425.8, 600.2 and 1025.9 ns, each 25.8 to 26 ns into a cycle, in the
  evaluation window, right after a full 1 ns step had been accepted;
- gear at a 0.5 ns step with rshunt=1e12: decide draw 2 at tt ran through
  (threshold_error_counts 0.098) and so did the function deck at sf_hot
  (correct_pct 100). Gear at 0.5 ns without rshunt had also run the
  function deck at tt, and decide draw 1 before the strobe change of
  note 15, through.

Cause: not found in the circuit. The stops follow the 1 ns steps that the
solver takes through the quiet part of the evaluation window.

Fix: the whole-circuit decks (function, decide, decide50) keep gear and
set a 0.5 ns step and rshunt=1e12 (1 TOhm from every node to ground, about
1 pA at 1 V). With eight runs sharing the machine, decide draw 2 at tt took
12.8 minutes and the function deck at sf_hot 14.4. The step bench, which
holds the whole core and had stopped with gear at fs_cold, uses
trapezoidal integration at 1 ns with rshunt=1e12, which ran at all five
corners.

14. Decide bench read count K+1 as count K
==========================================

Seen: decide bench, tt, K = 8, signoff sim: count_step_mv was 0.29 and
the threshold error 88 counts.

Cause: the bench writes weight 0 into rows 2K to 2K+2 modulo 16 and reads
count K+1 on rows K to 2K, so the row that makes K+1 held weight 0, at
every K.

Fix: the weight-0 rows are 2K+1 to 2K+3 modulo 16.

15. Strobe before the word lines were off
=========================================

Seen: decide bench, tt, K = 8, mismatch draw 2, signoff sim. After
calibration the comparator tripped with the main bitline about 10 mV below
the replica when the main line was moved by the bench's coupling step, yet
decided count K+1 (8.4 mV below the replica) as 1: threshold_error_counts
0.51, with the untrimmed trip at about -15 mV. Read at half the strobe's
swing, both bitlines were already 9 mV into the comparator's kickback,
which pulls them about 0.25 V down while it decides.

Cause: the strobe came 0.29 ns after trip, while the word lines were still
falling (they reach 10 % of their level 0.44 ns after trip) and the cells
still drew current. A line that reached a level through more rows kept
falling faster through the decision than one moved there by the step, so
the comparator did not decide on the levels that were read.

Fix: the strobe delay inverters in phase_gen have L = 0.8 um: the strobe
comes 0.90 ns after trip, 0.46 ns after the word line is down to 10 %
(drivers bench, tt, strobe_after_rwl_off_ns). decide_measure reads the
bitlines where the strobe passes 10 % of the supply, before the kickback.

16. Word-line rise not measured at ff_hot
=========================================

Seen: drivers bench, ff_hot, signoff sim: "the measure rwl_90, trwl_90
found nothing".

Cause: the rise was timed to 90 % of vrwl before the window, 0.58 V, but
vrwl droops by 76 mV as the lines draw their charge, so no line reached it.

Fix: the rise is timed to 10 and 90 % of the line's own highest level in
the window.

Effect on the count step: read after the word lines are off, the step
bench at tt gave min_step_mv 45.1 where it gave 21.2 when read at half the
strobe's swing 0.29 ns after trip. A word line falling by 0.53 V at the end
of the window releases part of the access device's channel charge onto the
bitline, about 20 mV a row at tt on top of the read current's 22 mV. The
replica's rows and half cell release it in the same proportion. What an
enabled weight-0 row, whose read stack has its middle node floating,
releases is not yet measured; the decide bench's decisions, which enable
weight-0 rows, were all right at tt (mismatch draw 1).

17. Calibration search stuck between disjoint row sets
=====================================================

Seen: tests/test_search.py, first cut of the new search, a sign-tracking
walk of one code a decision over sixteen rotating row sets. With rows 0 to
7 of the main column 4 mV apart from rows 8 to 15, the final code missed the
mean by 1.3 to 2.0 mV at K = 4, 7 and 8.

Cause: a one-bit decision at one code says only on which side of the code
each set's own trip lies. Where the sets' trips are spread wider than the
walk's step, every code between them gives the same pattern of decisions,
so the walk stays wherever it enters that band and its mean is not the
sets' mean.

Fix: one fine search for every row set of a partition in which each row
counts equally (sets of K rows every gcd(K, 16) rows), each a binary walk
with walk-back, and the mean of the sets' results. The gradient and random
row cases of tests/test_search.py land within 1.5 and 3 codes.

18. Calibration landed at mid-scale across the trim's gap
=========================================================

Seen: decide bench, tt, K = 8, nominal devices, signoff sim, first circuit's
trim with the new search: threshold_error_counts -0.130 against -0.129 at
mid-scale. Replaying the bench's decisions showed every fine walk dithering
between codes 1023 and 1024.

Cause: the trim's lower segments covered 0.82 to 0.85 of the step above in
the periodic state, so the trip lay in the 6 mV gap between 1023 and 1024,
and the mean of the two rounded to 1024.

Fix: the trim resized for a coverage of 1.22 to 1.26 (comparator bench). The
search keeps each fine walk inside one fine segment and picks the segment by
successive approximation with its trials at fine value 2, because across a
segment boundary of an overlapping trim the code number is no measure of
the offset: averaging code numbers across code 1024 lands up to 38 codes
away.

19. Loose tolerances moved the bitlines by millivolts
=====================================================

Seen: decide bench, tt, K = 8, nominal, signoff sim, first circuit's read
path. Against reltol 1e-4 and gear at a 0.5 ns step (count step 38.7 mV,
untrimmed error -0.129 count, 18.2 s a cycle), reltol 1e-3 with trapezoidal
integration ran 2.7 times faster but gave a count step of 56.4 mV, an
untrimmed error of -0.39 or +0.27 count, and main minus replica during
calibration of -2.9 to +0.2 mV where the tight run gives 0.0 mV. reltol
1e-3 with gear stopped on 'timestep too small' at 920 ns, and trapezoidal
with a 1 ns step at 357 ns.

Cause: the first circuit's count step rested on the long access device's
channel charge, which a pulsed word line moves in a fraction of a
nanosecond (design review, F2), so the step and the bitline levels follow
the integrator's error on those edges.

Fix: none in the tolerances. The settings stay at reltol 1e-4, gear and a
0.5 ns step until a read path without that charge is measured against them.

20. Trim memory of past decisions
=================================

Seen: comparator bench, fs_cold, K = 12 (input level 0.527 V): the flip
point of code 1024 moved between -2.0 and +1.3 mV with the number of
decisions made at each level, and 10 cycles at +-20 mV left a 0.4 mV
difference 23 cycles later. In the decide bench at tt the first decision of
each new fine search, right after a jump of the code, disagreed with the
decisions after it.

Cause: the divider nodes behind the trim's series capacitors and the bottom
plates of unselected bits float, held only by leakage, so their charge
follows the history of decisions and codes. The memory disappears with the
trim replaced by fixed capacitors.

Tried: each unselected plate and the four divider nodes tied to vdd through
strobe-gated PMOS devices during the comparator's reset, with a bench
section that bisects code 1024 after four histories (three decisions at
+20 mV, at -20 mV, at a code 32 away and at a code 256 away). The memory
fell to 0.009 to 0.028 mV at tt, ss_cold, sf_hot, fs_cold and ff_hot K = 4
(7.4 mV with the present bank at fs_cold in the same bench), but the
coverage of bit 10 fell to 0.96 to 1.00 and that of bit 5 to 0.96 at
fs_cold, a 2.3 mV gap at code 1023/1024 at tt, and ff_hot K = 12 still
stopped on 'timestep too small' at the input node after the strobe. The
reset devices turn off only after the tail turns on, so the divider nodes
are still held at the start of a decision. Not kept: the present bank stays,
and its memory is left in signoff/pending. In the whole circuit at tt the
calibration's walks settled cleanly on it (decide, code 987).

21. Pulsed long access gate: charge that no model agrees on
===========================================================

Seen: read-path study at tt, one 0.5 by 8 um access device pulsed to the
word-line level on a floating 130 fF line. The turn-off dump was 25 mV a row
with the quasi-static model, 15.5 mV with the non-quasi-static charge only
and 10.8 mV with the device in eight sections; the window was 9.0, 9.7 and
16.0 ns. Holding the precharge for 1 ns did not help, because the channel
kept filling for 5 ns or more.

Cause: the device's channel transit time, L^2/(mu Vov), is 5 to 15 ns, and it
forms and loses about 8 fC a cycle, close to a count's charge. A device short
enough to stay quasi-static at the same current sigma needs 1.2 to 2.4 pF
bitlines.

Fix: the long device's gate sits on vrwl all the time and a 0.3 um row
switch on its drain selects the row; the precharge is held 2 to 3 ns past the
word lines' rise, so the switch's charge and the drain's step come from the
supply. The count step then agrees within 1.5 % between the three models
(read_models bench); the window still differs by -27 % and +25 %, which
moves no decision because the replica and the column share it.

22. A weak precharge added a false count
========================================

Seen: drivers bench, tt: each enabled row left the bitline 8.2 mV lower at
the precharge's release with the 0.5 um precharge device, 27.0 mV a count
against 20.7 mV with an 8 um device on the same capacitors.

Cause: during the hold the enabled rows' current flows through the
precharge device, whose drop grows with the count.

Fix: 8 um on each bitline and 2 um on the timing line.

23. Decide bench's coupling step absorbed by the precharge hold
===============================================================

Seen: decide bench, tt, K = 8, nominal, signoff sim, after the read-path
change: "the trimmed search never brackets the trip level". The main
bitline sat at the same level at every step code.

Cause: the bench-only coupling step landed 1 ns after the falling edge,
while the precharge now holds the bitlines for 2 to 3.5 ns.

Fix: the step lands 4 ns after the falling edge, after the release at every
corner; coupled into the floating line during the window, it adds to the
cells' charge as before.

24. Comparator bench asked for a thirteenth replica row
=======================================================

Seen: comparator bench, tt, K = 12, after replica rows 12 to 15 lost their
drivers: count_step_mv 0.0038, "count step not found".

Cause: the read stage put count K+1 on the replica, rows 0 to K, and the
replica's row 12 has no driver.

Fix: the read stage puts count K+1 on the main column and count K on the
replica.

25. Timing line lifted by its precharge device's release
========================================================

Seen: drivers bench, ff_hot: the timing line peaked 10.4 mV above vdd
(timing_bitline_peak, 5 mV row); with a 4 um precharge device it peaked at
25.2 mV.

Cause: the precharge device's gate rises as it releases the line and
couples the line up through its gate-drain capacitance.

Fix: a half-size dummy PMOS with source and drain on the line, driven by a
local inverter of pre_b, takes the charge back at the release (note 31).

26. Read-current sigma over the limit at ff_hot
===============================================

Seen: cellread, 30 draws, after the regulated level and the static-gate port
were merged: read_current_sigma 0.0213 of a count at ff_hot (0.0170 to
0.0191 at the other corners).

Cause: every sample redraws the level's own mismatch, about 3.1 mV sigma at
tt in a 200-draw run of the bias alone with one group of devices mismatched
at a time: the reference device 2.05 mV (its gate sits only 0.12 V above
ground at ff_hot), the PMOS mirror 1.44 mV, the OTA's input pair 1.26 mV,
its load 1.09 mV, the stack 1.07 mV, the resistor 0.98 mV.

Fix: the reference device is a 3 by 3 grid of 2 by 4 um devices, the
resistor 80 sections, the OTA's input pair 24 by 4 um, and the start-up
pull-up two devices in series so the start-up branch stays off. The level's
sigma is about 2.2 mV, and read_current_sigma reads 0.0138 to 0.0154 over
the five corners; start-up takes up to 6.7 us (ff_hot). A larger OTA load
brought the loaded overshoot to 25 to 30 % and two parallel stacks to 27 %,
so both stay as they were.

27. No operating point in the decide bench at fs_cold
=====================================================

Seen: CI's signoff run, decide at fs_cold, all six runs: "Transient op
failed, timestep too small" after gmin and source stepping, with NaN on
the supplies. The function bench finds its operating point at fs_cold, and
ss_cold K = 4 draw 2 stopped on 'timestep too small' at 908 ns.

Cause: the bench clock starts low, so at t = 0 the precharge is off and
both bitlines, the timing line and the coupling capacitors float; the
drivers and step benches met the same and start their clocks high.

Fix: the decide decks start the clock high (same edges from 40 ns on). At
fs_cold, K = 8, both draws then ran through (signoff sim): threshold error
-0.008 and -0.005 count, 100 % right, done at 22 cycles.

28. Crossing corners: the window follows the bias's resistor
============================================================

Seen: ``make crossings`` (doc/crossings.txt), schematic. With the kit's
resistors and capacitors at the corner opposite the transistors the window
was 2.46 ns at ss_cold with fast passives and 11.7 ns at ff_hot with slow
passives (3 to 8 ns), and count 16 sat at 0.604 V at ss_cold with fast
passives (0.7 V). The timing line peaked 21.6 mV above vdd at ff_hot with
slow passives. The comparator bench found no operating point in its read
stage at ss_cold at 1.32 V and ran out of its 10 minutes at ss_cold with
fast passives; fast and hot at 1.08 V and slow and cold at 1.32 V otherwise
met their rows.

Cause: the level's reference current is set by a gate voltage across an
rhigh resistor, so the cells' current follows the resistor's corner as well
as the transistors', while the window's capacitors follow the capacitor
corner; the three move apart at the crossings.

Fix: none yet. A reference that follows the access device alone (the
stack's current from a transistor-only source) is the first thing to try;
the misses are listed in signoff/pending.

29. Open items found on the way
===============================

- Run time: a decide run takes 13 to 17 CPU-minutes and a function run about
  17, against 5 and 6. Looser tolerances are no way out on this circuit
  (note 19); 87 to 92 % of the run is device evaluation, about 7 ms an
  iteration for some 1350 kit devices.
- Convergence: the whole-circuit decks keep gear at a 0.5 ns step with
  rshunt (note 13).
- Trim memory (note 20).
- Idle rows leak about 1 nA each at ff_hot (0.0005 count a row over the
  window), not in the threshold-error budget table yet.

30. Energy a decision above 1 pJ
================================

Seen: decide bench, tt, K = 12, both draws: 1.30 and 1.32 pJ (1.0 pJ). A
copy of the drivers bench with one supply for each section of phase_gen and
timing_replica showed the write pulse firing in every cycle (50 fC) and the
trip detector's first stage drawing about 30 fC from the trip to the next
precharge, while tbl rested near mid-rail.

Cause: the cells ran at 2.6 to 2.8 uA, so the bitline and timing
capacitors, and the charge drawn through the precharge during the hold,
were sized for more current than the window needs. The rest came from
phases that ran whether they were needed or not.

Fix: the level's reference stack carries the reference current once
instead of twice, so the cells run at about 1.6 uA at tt on cellread's
average (about 1.0 uA of DC current in the window, design review, W1). The column's
capacitor (11 by 11 um) and Ct (1.75 by 1.75 um) shrank with the current,
which keeps the step (23.8 mV at tt in the drivers bench) and the window
(4.3 ns). The precharge devices follow the current, a write enable from the
row selects gates the write pulse and its delay chain, the detector's first
stage has a footer that is on only in evaluation and precharge, the hold is
2.0 ns at tt, and the word-line drivers use minimum devices.
read_current_sigma stays at
0.0150 to 0.0162 over the corners (cellread, 30 draws), because most of it
is the level's own mismatch (note 26), not the cells' overdrive. Energy
figures are in doc/energy.rst.

31. Count 16 below 0.7 V at fs_cold after the scaling
=====================================================

Seen: step bench at fs_cold after the first cut of note 30:
bitline_full_count 0.683 V (0.7 V), while bitline_step at ss_cold was
22.0 mV. In the drivers bench a half-size dummy on each bitline's precharge
device, added because the line started each window 5.0 mV above vdd at
ff_hot (bitline_peak, 5 mV), pulled the line 11 mV low at fs_cold.

Cause: count 16 and the least step sit at different corners, so they bound
the spread of the step over the corners. Ct had become mostly the
detector's gates and the ports' drains, which do not follow the kit's
capacitor corner, and the steps at fs_cold and ss_cold came 9 % apart. At
fs_cold the precharge device's own release charge mostly returns to vdd, so
the half-size dummy overcompensated there.

Fix: a quarter-size dummy on each bitline (1.6 mV above vdd at ff_hot), a
detector first stage half as wide, a 0.8 um timing precharge device and a
larger Ct, which brings the two corners to 7 % apart, and the column's
capacitor set for the step between them: count 16 at 0.714 V at fs_cold,
least step 21.25 mV at ss_cold and 21.07 mV at sf_hot (step bench).

32. Read-current bench stopped at a resistor node
=================================================

Seen: cellread at sf_hot, draw 29, after the stack current was halved:
'timestep too small' at 21.2 ns, 'trouble with node xbias.r69', as the word
lines rose. The same draw ran through with the stack device at 1.05 um,
with a 0.01 ns step and with rshunt=1e12, and the level moved by less than
10 uV at that time.

Cause: not found in the circuit. The stop moves with unrelated widths and
step sizes, so it is numerical.

Fix: the cellread deck sets rshunt=1e12, as the other decks that hold the
bias do: read_current_sigma 0.0150 at sf_hot.

33. Write-pulse delay node left floating, and a stop with KLU
=============================================================

Seen: decide bench, sf_hot, K = 12, draw 2: 'timestep too small' at
82.9 ns, cause unrecorded, in the first calibration cycle, which writes all
sixteen rows at once. The node wd1 of the write-pulse delay chain stood at
1.34 V on the 1.08 V supply.

Cause: with the write enable in the chain's pull-down, wd1 floated whenever
clk was high without a write, and the clock's rising edge coupled it 0.26 V
above vdd, forward-biasing the pull-up's drain. With wd1 held, the same draw
still stopped at 82.98 ns ('trouble with node vfb'), and it ran through with
ngspice's Sparse 1.3 solver in place of KLU.

Fix: a PMOS on the write enable holds wd1 high, so the first stage is a
NAND of clk and the enable. The decide and function decks use Sparse 1.3:
the stopped draw then gave -0.007 and +0.050 count over both draws at
sf_hot, K = 12. On one netlist at tt, K = 8, Sparse and KLU found the same
trim codes (1037 and 939) and energy, and threshold errors 0.013 and
0.001 count apart, within one step of the bench's bisection (about 0.015
count). Sparse costs about 10 % more time.

Still open: in CI's run with both changes, sf_hot, K = 8, draw 2 stopped at
82.98 ns on the same event, cause unrecorded. Its waveforms up to the stop
show the series nodes of the write enable's NOR4 stacks 0.13 to 0.17 V above
vdd and those of its NAND4 stack 0.21 to 0.26 V below ground, kicked there
when all sixteen row selects and then the four NOR outputs switched at once,
while the write pulse's NAND3 was switching. The forward-biased junctions
were the suspect. The tree of two-input gates tried next did not remove the
stop; note 36 has the cause that was found.

34. Comparator energy above its share
=====================================

Seen: comparator bench, tt, K = 12: 0.109 pJ a decision against the
project's 0.10 pJ row. A copy of the bench with split supplies put 74 fJ in
resetting the drain nodes, trim included, 17 fJ in the output reset and
18 fJ in the latch and SR latch.

Cause: both drain nodes fall to 0 V within 0.3 ns of the strobe in every
decision, so their whole capacitance swings every cycle, and most of it is
the trim bank.

Tried: the input pair in two fingers around one drain, the output reset
devices sharing their drain with the latch PMOS, 0.3 um reset devices,
smaller SR latch buffers and a trim bank at two thirds of its capacitance
gave 0.094 pJ with coverage 1.32 to 1.34 at every corner, on the read path
of that time. The readout noise rose to 1.42 mV at ff_hot (1.5 mV), because
the comparator's noise falls with the drain-node capacitance, and on the
present read path the periodic bench at tt, K = 12 no longer finished
within its 10 minutes with trtol=1, which that version needed against stops
at the input node. Halving the whole trim gave 0.0925 pJ but 1.11 mV of
noise and a coarse coverage of 1.02.

Fix: none kept. The comparator stays as it was, 0.108 pJ at tt on the
present read path, and the row stays in signoff/pending.

35. Comparator bench on the present read path
=============================================

Seen: comparator bench after the read path went to 1.6 uA a cell: at
ff_hot, K = 4 the read stage found no operating point, and at tt, K = 12
the periodic stage stopped on 'timestep too small' at the input node.

Cause: the read stage's clock started low, so the bitlines floated at
t = 0, as in the decide bench (note 27). The periodic stage's trapezoidal
integration rang on the input node at the new input level (0.907 V at tt,
K = 12).

Fix: the read stage starts the clock high, and the periodic stage uses gear.
All six runs then met their rows in about 2.5 minutes each. At tt, K = 12
and ff_hot, K = 4, coverage, step and energy came within 1 % of CI's run on
the earlier read path.

36. Whole circuit stopped as the first write pulse began
========================================================

Seen: decide bench, the first calibration write, which writes all sixteen
rows of both columns at once: 'timestep too small' at 82.6 to 83.1 ns. It
came in CI's sf_hot, K = 8, draw 2 (note 33), in draw 1 once the write
enable was redrawn as a tree of two-input gates, and at tt, K = 8 once the
bench logic moved after the core in the deck, which changes the draw. Both
solvers stopped at the same time point. In every case wd2, the write-pulse
delay's second stage, was rising through 0.32 to 0.35 V into the pulse's
NAND3, and wd1 had stood up to 0.44 V above vdd since the write enable
pulled the 6 um pull-down's source to ground.

Cause: the slow rise of wd2 into the NAND3's stack. wd1 falls over about
2 ns by design, and the 0.5 um inverter that restored it passed a slow edge
on. Copies of the stopped decks, each run to 90 or 120 ns: with that
inverter at 0.13 um, every stopped draw ran through (sf_hot draws 1 and 2,
the tt draw); with wd2 held low, or the NAND's wd2 input tied, the tt draw
ran through too; the tree of two-input gates did not help, and its own series
nodes were kicked as far as the NOR4's.

Also checked, because the kit's model is quasi-static: the 6 um pull-down
and the 3.5 um precharge-hold pull-up drawn as six 1 um and seven 0.5 um
sections (sf_hot, draw 1, to 120 ns). wd1 then stayed within 0.03 V of vdd,
so its 0.44 V kick is the quasi-static model's; the write pulse began
1.1 ns later (84.2 against 83.1 ns), part of it from the short sections'
own parameters; the hold, from the clock's fall to pre_b's rise, moved
from 3.32 to 3.40 ns. Nothing rests on the pulse's start beyond coming
after the row selects have settled. The sections were not kept: their
internal nodes, which have no junction, were kicked up to 0.8 V above vdd
when the devices turned off, and a tt draw with them stopped at 586.7 ns.

Fix: first the inverter after wd1 at the minimum length, 0.13 um. Its
lower delay and earlier trip moved the write pulse's start from 2.4 to
3.0 ns after the clock to 1.0 to 1.5 ns (make crossings, drivers bench),
inside the 2 ns that the logic has for its write outputs. Kept instead: the
0.5 um inverter as before, two minimum-length inverters after it, so the
NAND3 sees a fast edge, and the pull-down at 8 um in place of 6 um; the
pulse then starts 2.60 ns after the clock at tt, 2.69 ns at ff_hot and
3.18 ns at ss_cold (drivers bench). The three stopped decks, with the
buffered stage and the 6 um pull-down in them, ran through to 120 ns; the
added devices change the later devices' draws, so they are no longer the
same draws.

37. Every cell left at its metastable point by the operating point
==================================================================

Seen: decide bench, tt, K = 8, draw 2, with the KLU solver and trtol 20:
'timestep too small' at 20.8 ns, on the first falling clock edge. Its
waveforms show q = qb = 0.60 to 0.66 V in all 32 cells from t = 0 until
20.5 ns, and all 32 resolving at once, at 6.5 V/ns, as the word lines rose.

Cause: a cross-coupled cell has three operating points, and nothing in the
whole-circuit decks chose one; which one the solver found depended on the
solver and the draw. With Sparse 1.3 the draws read here had found q = 0.

Fix: the decide, function and step decks set a power-up state with .ic:
q = 0 and qb = vdd in every cell of both columns, so the calibration's first
write flips all 32 cells, the hardest case for the write.

38. Run cost, fourth attempt
============================

Seen: CI's run took 572 CPU-minutes (limit 200); a decide run takes about
14 to 18 CPU-minutes (limit 5) and a function run about 18 (limit 6).

Measured on one deck, tt, K = 8, draw 1, run to 300 ns, CPU seconds: 115.8
as it stood; 87.6 with the bench logic's 75 output inverters replaced by
the bridges' own edges, 93.7 with the 11 on the trim lines kept; 94.9 with
trtol 20 in place of 7; 102.8 with KLU in place of Sparse 1.3; 61.8 with
all three; a 1 ns largest step gained nothing; trtol 50 stopped at 82.7 ns.
Of the load, 80 % is device evaluation, at about 4 Newton iterations a time
point and 23 % of time points rejected.

Against the tight setting (full decide runs, same netlist, both draws
started together): trtol 20 with KLU moved main minus replica at the strobe
by at most 0.4 mV, but the evaluation window jittered by 0.1 to 0.2 ns from
cycle to cycle, so the frozen bitline levels moved by up to 6 mV at tt. The
decide bench compares levels of different cycles, and its count step at
tt, draw 1, read 16.7 mV against 21.6 mV, giving a threshold error of
+0.109 against +0.012 count; at ss_cold, K = 12, draw 1 the error moved from
-0.015 to -0.024 count and the mid-scale error from +0.110 to +0.043. Both
are over the 0.01 count allowed, so the tolerance stays. KLU alone gained
about 2 % once the inverters were gone, and is not used.

Fix kept: the logic's lines that drive only CMOS gates take the bridge's
50 ps edge, and the trim lines keep a kit inverter each, because their
edges inject charge into the trim bank's floating nodes (128 devices fewer
in every whole-circuit run, about 15 % of a decide run's CPU time under CI's
load); the decide run ends half a cycle after its last decision instead of
two cycles later. The bench logic sits after the core in the decide decks,
so that its device count no longer moves the core's mismatch draw. CI's run
of commit 78ca47e, which also has the 0.2 ns largest step of note 40, took
66.0 minutes on 8 cores and 501 CPU-minutes (572 before); a decide run took
11.6 minutes on average, a function run 13.4 and a 50 MHz decide run 8.7,
one thread each with eight sharing the machine. The row stays in
signoff/pending.

39. Crossing corners on the present circuit
===========================================

Seen: ``make crossings`` again, on commit bb5014f (doc/crossings.txt,
schematic, nominal devices), which has the minimum-length write-delay
inverter of note 36's first fix; its drivers lines show that stage's early
write pulse. Slow and cold at 1.32 V and fast and hot at
1.08 V met every row of hold, cellread, drivers, step, noise and the
comparator except the readout-noise stretch row, and the comparator's
energy at 1.32 V (0.143 pJ at ss_cold; the row is set at tt). With the
passives opposite the transistors the misses of note 28 remain: at ss_cold
with fast passives the window is 2.52 ns (3 to 8 ns), count 16 sits at
0.638 V (0.7 V) and the comparator bench at K = 4 stopped on 'timestep too
small' at its input node; at ff_hot with slow passives the window is
12.0 ns and the trim step 0.87 mV (0.8 mV). The timing line's peak, 21.6 mV
in note 28, is now 3.3 to 4.7 mV (5 mV) at every crossing, and the
comparator's read stage found its operating point at ss_cold at 1.32 V.

Cause: as in note 28, the level's reference current follows the rhigh
resistor and the window's capacitors follow the capacitor corner.

Fix: none yet; the misses stay listed in signoff/pending.

40. Stops at a 0.5 ns largest step
==================================

Seen: decide bench, sf_hot, K = 8, after the write-pulse stage of note 36
gained its two buffers (which changes every later device's draw): draw 1
stopped on 'timestep too small' at 147.8 ns and draw 2 at 83.7 ns, as the
first write pulse began. In draw 1 the simulator had taken 0.5 ns steps
while the timing bitline ramped down to the detector's threshold, and the
step that met the trip, where the detector, the evaluate gate and the
detector's footer close a regenerative loop, never converged. The
function bench at ss_cold stopped at 1243 ns ('trouble with node rbl_m').

Cause: in draw 1, a 0.5 ns step that met the trip. Copies of both stopped
decks ran through with a 0.2 ns or 0.1 ns largest step, to 170 ns and
100 ns. That it ends the first write's stop is not shown: in CI's run with
0.2 ns two ff_hot draws stopped there (note 41).

Fix: the decide and function decks take 0.2 ns as their largest step.

41. The 0.5 um write-delay inverter and the first write, once more
==================================================================

Seen: CI's run of commit 78ca47e: ff_hot, K = 4 and K = 12, draw 1 both
stopped on 'timestep too small' at 82.97 ns, as wd2 rose through 0.6 V just
before the first write pulse; K = 8, draw 1, whose run is shorter and so
steps on another time grid, ran through. A copy of the stopped K = 12 deck
stopped at the same time point; the same deck with only the 0.5 um inverter
after wd1 at 0.13 um ran through to 120 ns.

Cause: not found in the circuit. In every stop of notes 33, 36 and 40 that
came in the first write, the 0.5 um inverter after wd1 was switching, and
with that inverter at 0.13 um every deck tried ran through (twelve runs at
tt, sf_hot and ff_hot, four of them whole decide runs). wd1 also stands 0.45 V above vdd at ff_hot after the write
enable's rise, the quasi-static kick of note 36, larger with the 8 um
pull-down.

Tried: the inverter after wd1 at 0.13 um, as in note 36's first fix,
and the pulse's delay won back from the pull-down and the inverter's trip.
A study after CI's run, on copies only: the inverter at 0.6/0.15 um
(NMOS/PMOS) and 0.13 um, the buffers kept, and a 10 um pull-down. The
pulse then starts 2.07, 2.21, 2.81 and 2.70 ns after the clock at tt,
ff_hot, ss_cold and sf_hot (drivers bench), and CI's two stopped decks,
whose draws this leaves unchanged, ran through: +0.022 and +0.029 count
after calibration at K = 4 and 12, +0.35 and +0.12 at mid-scale, done at
28 cycles, 100 % right.

Fix: that stage, in the circuit from the commit after this study, with
junction areas that follow the new widths.

42. Enabled weight-0 rows moved the threshold
=============================================

Seen: a study with four read paths on the real phases, level, timing line
and word-line drivers at tt: eleven enabled weight-0 rows lowered the main
bitline at the strobe by 10.5 mV against four weight-1 rows alone, 0.44
count, and 0.47 count at ff_hot. The new weight0 bench, before the fix:
0.040 count a row at tt and 0.043 at ff_hot (signoff sim, schematic).

Cause: each enabled row's switch couples its overlap and its channel's
share onto the floating bitline as its word line falls after the trip,
before the strobe. Weight-1 rows have partners in the replica and in the
calibration, but weight-0 rows exist only in the main column, so no trim
can remove their share, and it grows with every enabled weight-0 row.

Fix: every row and the half cell have a 0.15 um dummy on the bitline, both
ends on rbl, gated by the row's complement word line (the driver's NAND
node). It takes back the switch's charge at the fall, and at the rise as
well. The half cell's switch is now the row's 0.3 um, because a half switch
would need a dummy below the kit's least width. weight0 bench: -0.0004 to
+0.0008 count a row over the five corners. The dummy's junctions cost about
6 % of the count step (drivers bench, tt: 23.85 to 22.53 mV).

The complement line first had the word line's 15 um wire estimate. That
added 4.5 fJ a switching line (drivers bench, tt: 11.39 to 15.85 fJ), about
0.12 pJ a decision at K = 12, past the 1 pJ limit. The drivers now abut the
column on its bitline side, where the switch and the dummy sit, so both
lines are estimated at 5 um: 10.12 fJ a line at tt with the dummy.

43. Cell sigma counted the switch-on charge and the level's draw
================================================================

Seen: cellread, tt, 30 samples, on commit 8be1375: i_read_ua 1.61 uA on
average with a sigma of 0.0155 of the mean, while the cells move about
1.05 uA in the window (design review, finding G5 and item W1).

Cause: the bench integrated the current of a bitline held 0.2 V below vdd
over 7 ns from the word line's rise. That counts the switch-on charge (the
switch's channel and the long device's drain node), which the precharge
supplies during its hold and no count carries, and being almost the same
in every draw it dilutes the spread. Each sample also redrew rwl_bias,
whose level moves every read port of both columns and the timing ports
alike, so the replica-timed window cancels it in counts.

Fix: cellread runs phase_gen, the timing replica and rwl_bias as in the
core. The cell sits on a floating bitline with the column's capacitor,
precharge and comparator input device, and its charge is taken through its
own bitline pin from the precharge's release to the strobe, as the
comparator sees it, over the window from the release to its word line's
fall. 32 read ports with their own drivers load the level beside the cell
and the two timing ports, on a line held at vdd. i_read_ua is the cell's
charge over the ports' mean, scaled by the ports' mean from a second run
of the deck with the kit's mismatch removed, so it keeps the cell's mean
current. The ports' mean still holds 1/32 of a cell's variance, which
raises the figure by 1.5 %. The second run sets the rhigh sections'
drawn deviations to 1, which is what the kit gives a section without
mismatch and the mean of its draws. The cell alone with the level drawn
(read_current_sigma_raw) and the ports' mean (read_level_sigma, the
budget's level term) are reported rows. The first window after the
operating point is read; the second gave the same three spreads at tt
within 0.3 %. A sample costs about 9 s on one thread, against about 2.6 s
before, and about 10 s with the fault below.

The table gives the three figures from ``signoff sim signoff/algaro.toml
cellread --corner C --samples 30`` on commit fdbdcd0, schematic.

.. list-table::
   :header-rows: 1
   :widths: 16 18 22 22 22

   * - Corner
     - Mean current
     - read_current_sigma
     - read_current_sigma_raw
     - read_level_sigma
   * - tt
     - 1.055 uA
     - 0.0117
     - 0.0207
     - 0.0167
   * - ss_cold
     - 0.984 uA
     - 0.0133
     - 0.0221
     - 0.0177
   * - ff_hot
     - 0.928 uA
     - 0.0104
     - 0.0210
     - 0.0177
   * - sf_hot
     - 1.022 uA
     - 0.0107
     - 0.0195
     - 0.0158
   * - fs_cold
     - 0.983 uA
     - 0.0129
     - 0.0221
     - 0.0182

The raw figure is above 0.02 at every corner but sf_hot. With the read
device at the kit's minimum length (tests/faults/read_length.patch, applied
to a copy) read_current_sigma is 0.167 at tt, so the fault is still caught;
it was not run on this deck at the other corners.

44. Noise bench's comparator input device
=========================================

Seen: the noise bench's stand-in for the comparator's input device was
4 by 0.5 um, while strongarm has 3 by 0.5 um (design review, finding G5).

Cause: the stand-in was not changed with the comparator's input pair.

Fix: the stand-in is 3 by 0.5 um with the comparator's junction areas.
readout_noise went from 0.988 to 0.995 mV at tt and from 1.272 to
1.258 mV at ff_hot (noise bench on commit c111553, schematic). The input pair's term barely
moves, because its integration time follows the device's current while its
gm over current stays (17.2 ps in place of 12.6 ps at tt).

45. Run cost of the whole-circuit benches
=========================================

Seen: CI's run of commit b685b41 took 75.4 minutes on 8 cores and 572
CPU-minutes, most of it in the 30 decide runs (11.6 CPU-minutes each), the
five function runs (13.4) and the five decide50 runs. In the decide bench
at tt, K = 8, every 40 ns cycle holds about 420 time points, calibration or
not: about 200 from the 0.2 ns largest step and the rest at the rising
edge, the evaluation and the strobe. The CPU time therefore follows the
cycle count. After done the bench spent 26 cycles: two searches of eight
bisections over -256 to +256 step codes (about 3 counts either way) where
the calibrated trip lies within about 0.1 count of half a count below K,
three writes in their own search cycles, and eight decisions. decide50 ran
the same sequence at 50 MHz, where the coupling step cannot land inside
the evaluation, and gave no figure (at tt its run ended with seven of the
eight decisions). Reset was released 10 ns after the first rising edge, so
calibration started one cycle late, and the function bench wrote its nine
rows and read them back in separate cycles.

Cause: search windows far wider than the trip's range, and cycles that
carried a write or a read alone.

Fix: the sequence after done below, with the reset released 10 ns before
the first rising edge in the decide decks and the function bench. The
trimmed search ends with a bracket of one step code (about 0.2 mV, 0.01
count at tt), where the old searches ended with two; the untrimmed search
keeps two.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Phase
     - Cycles after done (decide, K = 4 to 12)
   * - Read at count K
     - 1, rows K to 2K-1, no step; also a decision
   * - Trimmed search
     - 7, codes -136 to -8 (a trip outside is beyond 0.2 count for any count
       step from 19 to 29 mV at 0.18 to 0.23 mV a code, and the run fails)
   * - Decisions on mixed rows
     - 8, as before (rows 2K+1 to 2K+3 hold 0); energy is taken here
   * - Untrimmed search
     - 7, 128 codes either side of the trimmed trip in 2-code steps;
       outside it the figure is not printed and the log says which side
   * - Read at count K+1
     - 1, rows K to 2K, no step; also a decision
   * - Decision with every row enabled
     - 1, count K with the 16 - K other rows written to 0, at K = 4 one
       cycle later (25 cycles in all, 26 at K = 4, against 26)

The rows written to 0 for the last decision go one a cycle alongside the
untrimmed search and never beside the reads at K and K+1. With a write in
the same cycle, the bitline at count K read 0.26 to 0.34 mV lower (tt,
K = 12), which moved the error by about 0.01 count. decide50 runs the two
reads, the eight decisions and the decision with every row enabled, with
no search (11 cycles at K = 12). The function bench reads back each
written row on rows 8 to 15, in the cycle after its write.

The runs below were made at tt on the circuit of commit 76eaf76, one thread
each, two at a time, with other work on the machine. They had a six-cycle
trimmed search over -80 to -16 and an untrimmed one from 96 codes below to
32 above the trimmed trip, in 1-code steps. Both windows were widened
afterwards, because the runs showed 0.205 mV a code where 0.27 mV had been
assumed, and because a run on the circuit with the turn-off dummies of note
42 gave -0.44 count at mid-scale (tt, K = 12, draw 1). The seventh trimmed
cycle is in the cycle counts and adds about 2 % to the minutes shown.

.. list-table::
   :header-rows: 1
   :widths: 22 13 13 13 13 26

   * - Run
     - Cycles before
     - Cycles after
     - CPU-min before
     - CPU-min after
     - Figures before / after
   * - decide, K = 8
     - 50.5
     - 48.05
     - 11.5, 11.5
     - 9.7, 9.7
     - see the table below
   * - decide, K = 12
     - 56.5
     - 54.05
     - 11.7, 11.6
     - 11.4, 10.5
     - see the table below
   * - decide50, K = 12
     - 56.5
     - 40.1
     - 10.0
     - 7.0
     - no figure / 100 % (11 decisions)
   * - function
     - 52
     - 41.9
     - 12.2
     - 10.4
     - 100 % / 100 %

The CPU time per cycle moved by up to 10 % between runs with the load on
the machine, so the cycle counts give the saving more surely than the
minutes. The decide figures at tt, draw 1 / draw 2, before and after, are
given below. Calibration is unchanged: the trim codes and the bitline at
count K agree to 2 uV.

.. list-table::
   :header-rows: 1
   :widths: 28 36 36

   * - Figure
     - K = 8, before / after
     - K = 12, before / after
   * - threshold_error_counts
     - +0.015, +0.041 / +0.009, +0.043
     - +0.050, -0.018 / +0.054, -0.018
   * - untrimmed_error_counts
     - +0.230, +0.239 / +0.256, +0.244
     - +0.157, +0.120 / +0.171, +0.125
   * - count_step_mv
     - 21.52, 21.37 / 21.71, 21.66
     - 21.68, 21.01 / 21.59, 20.84
   * - done_cycles
     - 22, 22 / 22, 22
     - 28, 28 / 28, 28
   * - correct_pct
     - 100 (8), 100 (8) / 100 (11), 100 (11)
     - 100 (8), 100 (8) / 100 (11), 100 (11)
   * - energy_pj
     - 0.805, 0.806 / 0.803, 0.803
     - 0.961, 0.962 / 0.958, 0.958

The calibrated error moved by 0.006 count at most, within the old
search's half bracket of about 0.012 count. The bitline at count K+1, read
after the untrimmed search instead of before it, moved by 0.1 to 0.3 mV,
which changes the count step by up to 1.3 %. The mid-scale error rose by
0.005 to 0.027 count: that search now follows the eight decisions instead
of the trimmed search, and shares its cycles with writes (the trim's memory
of past decisions is listed in signoff/pending). The energy lost the trim's
switch from mid-scale back to the calibrated code, which fell inside the
old window.

On the circuit with the turn-off dummies of note 42 (commit 447db78 with
this sequence and the six-cycle trimmed search), tt, K = 4, draw 1 gave
+0.018 count after calibration, 100 % of eleven decisions (the one with
twelve weight-0 rows enabled among them), done at 28 cycles and 0.631 pJ in
12.1 CPU-minutes. Its mid-scale trip lay above the old untrimmed window
(error below -0.26 count), which the wider window now covers.

The sequence as committed (seven-cycle trimmed search, wider untrimmed
window) was run on the circuit of commit 0a88786 at tt, K = 12: draw 1
+0.053 count after calibration and -0.445 at mid-scale, draw 2 -0.005 and
-0.598, both 100 % of eleven decisions, done at 28 cycles, 0.923 pJ, a
count step of 19.87 and 19.82 mV, in 12.0 and 11.6 CPU-minutes. On commit
8be1375 with the old sequence the same draw 2 had stopped on 'timestep too
small' at 1282 ns (node vfb), in the cycle where the third row was
written to 0.

46. Decide runs stopped in calibration with the latch undecided
===============================================================

Seen: CI's run of commit b685b41. The decide deck at ss_cold, K = 8, draw 1
stopped on 'timestep too small' at 750.0 ns, and at fs_cold, K = 12, draw 2
at 548.9 ns, both in a fine-search cycle of the calibration. In a rerun that
saved the comparator's nodes, both latch outputs stayed at 0.49 V, within
7 mV of each other, from 0.35 ns after the strobe to the stop, while the
trim's divider nodes (f1m, f1r, f2m, f2r) fell to -0.31 to -0.47 V as the
drain nodes fell.

Cause: the fine search converges on the comparator's balance point by
design, and the transient has no noise to break the tie. The divider nodes
had no DC path but off NMOS keepers to vss, so each decision pushed them
below ground and forward-biased the keepers' junctions; the charge those
junctions passed also kept a memory of past decisions (note 20).

Fix: two changes, one in the circuit and one in the bench.

- Each divider node is clamped by a minimum diode-connected PMOS to vdd.
  The node rests near vdd and its swing ends about one threshold below vdd,
  where the clamp conducts, so it stays above ground. Tried first, off PMOS
  keepers left the level to leakage. In the transient the 1 TOhm shunts beat
  that leakage and the nodes still fell to -0.47 V, now with no junction.
- The decide bench gives every calibration decision its own step on the
  coupling source, from a fixed-seed LFSR in benches/tb_decide.sv. The code
  is a sum of four differences of 3-bit fields, zero mean and 6.5 codes rms,
  about 1.3 mV on the main bitline at the 0.2 mV a code measured in the
  searches (0.197 mV at ss_cold, 0.21 mV at tt). That is the .noise estimate
  at ff_hot (1.27 mV) and above the 0.99 mV at tt. The code steps at the
  falling edge. Stepped at the rising edge, its bridges switched as the first
  write pulse began, and ff_hot, K = 4, draw 1 stopped there at 82.4 ns, as
  in notes 40 and 41. Copies of that deck to 150 ns ran through with the
  clamps alone, with the bench's changes alone, and with both once the code
  stepped at the falling edge. The two searches after done keep their
  noiseless bisection.

The unselected plates of the mid and fine bits (mm7, fm4) still float. They
fall to -0.39 and -0.12 V in a decision, as before, so the memory row stays
open.

The comparator bench gave these figures with the off NMOS keepers and with
the diode clamps.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, K = 12, before
     - tt, K = 12, clamped
     - ff_hot, K = 4, before
     - ff_hot, K = 4, clamped
   * - trim_step_mv
     - 0.482
     - 0.482
     - 0.693
     - 0.693
   * - trim_step_counts
     - 0.0207
     - 0.0207
     - 0.0256
     - 0.0256
   * - trim_coverage_min
     - 1.264
     - 1.264
     - 1.257
     - 1.249
   * - trim_coverage_coarse_min
     - 1.059
     - 1.059
     - 1.060
     - 1.059
   * - offset_mv (code 1024)
     - -0.73
     - -0.73
     - -1.05
     - -0.89
   * - energy_pj
     - 0.1079
     - 0.1079
     - 0.1520
     - 0.1521

Copies of the two stopped decks, made by ``signoff sim signoff/algaro.toml
decide`` with the clamps and the bench noise, ran through, as did the other
ss_cold draw and the ff_hot deck of the first-write stop:

.. list-table::
   :header-rows: 1

   * - Run
     - Error, calibrated
     - Error, mid-scale
     - Count step
     - Trim code
     - Done
     - Decisions right
   * - ss_cold, K = 8, draw 1
     - +0.027
     - +0.203
     - 21.04 mV
     - 1039
     - 22
     - 100 %
   * - ss_cold, K = 8, draw 2
     - +0.050
     - +0.129
     - 20.87 mV
     - 1029
     - 22
     - 100 %
   * - fs_cold, K = 12, draw 2
     - +0.008
     - +0.063
     - 22.03 mV
     - 1030
     - 28
     - 100 %
   * - ff_hot, K = 4, draw 1
     - +0.023
     - +0.302
     - 26.22 mV
     - 1044
     - 28
     - 100 %

In those runs the divider nodes stayed between 0.37 V (at ss_cold, in the
first decision after the operating point) and 1.81 V (at ff_hot). The
clamp lets a node rest above vdd once the drain nodes return, by 0.1 V at
ss_cold and up to 0.49 V at ff_hot, where the clamp's own drain junction
to its n-well starts to conduct. The latch resolved within 0.84 ns of the
strobe in every decision.

The PMOS clamps were then replaced by NMOS diodes from vdd (gate and drain
on vdd, source on the node), whose junction stays reverse-biased at both
ends of the swing. Copies of the ss_cold, K = 8, draw 1 and ff_hot, K = 4,
draw 1 decks gave +0.025 and +0.005 count after calibration with the nodes
between 0.31 and 1.10 V and between 0.74 and 1.68 V, and the comparator
bench gave a coverage of 1.268 (coarse 1.059) at tt, K = 12 and a step of
0.693 mV with a coverage of 1.258 at ff_hot, K = 4, on the circuit with
the turn-off dummies (commit fd7a44f).

The searches after done measure what they measured before: tt, K = 12,
draw 1 gave a mid-scale offset of 3.32 mV (0.143 count of 23.28 mV) with
the clamps, the noise and the smaller coupling capacitor (note 47), against
3.40 mV (0.157 count of 21.68 mV) on the earlier circuit and bench at the
same tolerance, 0.003 count apart.

47. Count step of the decide bench below the step bench's
=========================================================

Seen: the decide bench's own count step (count K against K+1 at the
strobe) was 21.0 to 21.7 mV at tt, K = 12 and 19.4 mV at ss_cold, K = 11,
where the step bench gives 23.34 and 21.25 mV. At ss_cold that is under the
20 mV limit.

Cause: the decide bench's coupling capacitors, 20 fF on each bitline, a
load of the bench alone. Copies of the step bench at tt, draw 1 (600 ns
each, about 2.5 CPU-minutes) separate the causes:

.. list-table::
   :header-rows: 1

   * - Step bench variant
     - Least step (mV)
     - Mean step (mV)
   * - as generated: trapezoidal, KLU, reltol 1e-4
     - 23.20
     - 23.79
   * - gear, KLU
     - 23.13
     - 23.71
   * - trapezoidal, reltol 5e-5
     - 23.41
     - 23.78
   * - 20 fF on each bitline
     - 21.23
     - 21.83
   * - 20 fF on each bitline, gear, Sparse 1.3
     - 21.38
     - 21.78

Integration method, solver and tolerance move the step by 1 % at most; the
20 fF lowers it by 8.5 %, which is the whole gap.

Fix: the coupling step drives 4 fF with five times the swing, so its charge
a code is unchanged. The decide bench at tt, K = 12, draw 1 then reads a
count step of 23.29 mV, against the step bench's 23.20 mV on the same draw. The step bench is
unchanged, since it already measures what the column delivers.

The step is not re-centred here. With about 6 % more bitline capacitance
from the read port's dummy devices, the least step of CI's step bench
(21.09 mV at sf_hot) would fall to about 19.9 mV. Keeping 21 mV, 5 % over
the limit, needs about 5.5 % more window, which Ct gives at about 1.87 um a
side in place of 1.75 um (5.5 fF in place of 4.9 fF of the timing bitline's
12 fF). With the dummies in and Ct at 1.87 um (commit fd7a44f), the step
bench gives a least step of 20.67 mV at sf_hot, 21.11 mV at ss_cold and
22.76 mV at tt, count 16 at 0.717 V at fs_cold (0.7 V), and the window
4.13 to 5.62 ns (drivers bench, five corners). A larger Ct would take count
16 below 0.7 V at fs_cold, so the least step keeps the 3 % margin it had
before the dummies.

48. Whole-circuit figures at a tighter solver tolerance
=======================================================

Seen: with reltol 1e-3 the decide bench at tt, K = 12, draw 1 moved its
calibrated error from +0.050 to -0.023 count, its mid-scale error from
+0.157 to +0.043 and its count step from 21.7 to 23.4 mV, so no run showed
that reltol 1e-4 is converged.

Check: the same decks at reltol 5e-5 (a copy of signoff/algaro.toml with
only that option changed) against 1e-4, on the circuit of commit 76eaf76,
before notes 46 and 47. Every figure moved by less than 0.01 count:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, K = 12, draw 1, 1e-4
     - tt, 5e-5
     - ss_cold, K = 12, draw 1, 1e-4
     - ss_cold, 5e-5
   * - Error, calibrated (count)
     - +0.0495
     - +0.0447
     - +0.0548
     - +0.0491
   * - Error, mid-scale (count)
     - +0.1567
     - +0.1536
     - +0.1381
     - +0.1354
   * - Count step (mV)
     - 21.68
     - 21.65
     - 19.78
     - 19.75
   * - Trim code
     - 1033
     - 1032
     - 1032
     - 1032
   * - Done (cycles)
     - 28
     - 28
     - 28
     - 28
   * - CPU time (minutes)
     - 12.1
     - 15.1
     - 12.7
     - 15.1

No figure moved by 0.02 count, so the window timing, strobe and kickback
need no change for the tolerance, and reltol stays at 1e-4.

49. Decide runs stopped at the start of a write pulse
=====================================================

Seen: CI's run of commit fd7a44f (.ci/run on a clean clone). Decide runs
stopped on 'timestep too small' at the start of a write pulse, 2.0 to 3.5 ns
after a rising edge: ff_hot, draw 2, at K = 4, 8 and 12 at 42.48 ns, in the
calibration's first write (all ones into both columns); ff_hot, draw 1, at
K = 4 and 12 at 1202.6 ns, in the first write of a zero after done; ss_cold,
K = 8, draw 1 at 1563.5 ns and tt, K = 4, draw 2 at 2042.2 ns, both in zero
writes beside the untrimmed search; fs_cold, K = 12, draw 2 at 2123.0 ns, in
the last zero write. A copy of the ff_hot, K = 4, draw 2 deck cut to 50 ns,
with its write-delay nodes saved, stops at the same point with wd1 falling
through 0.54 V and the restoring inverter's output wd2 rising through
0.57 V, before wd4 and the write pulse move.

Cause: not found in the circuit. Copies of that 50 ns deck ran through with
a 0.1 ns largest step, and with the write delay's slow pull-down at 5 um
in place of 10 um, and stopped at 42.41 ns with reltol 5e-5, with the
10 um pull-down split into ten 1 um sections (at 44.3 ns, as its slower
ramp met the inverter), and with reset released after the first rising
edge (at 82.4 ns, in the same first write one cycle later). So the stop
rests on the slow ramp of wd1 meeting the restoring inverter on the 0.2 ns
time grid, as in notes 40 and 41. The turn-off dummies changed every later
device's mismatch draw, so other draws meet it now, and the decide bench's
zero writes for the decision with every row enabled (note 45) put up to
thirteen more write pulses into each run.

Tried on copies only: CI's decks of seven of the stopped runs (ff_hot,
K = 8, draw 2 stands for K = 4, draw 2, whose first 42 ns it repeats) with
the pull-down at 5 um, which keeps every device and so every draw, each run
20 ns past its stop point: all seven ran through. The write pulse then
starts 1.05 to 1.62 ns after the clock (drivers bench, five corners),
against 2.08 to 2.81 ns with 10 um, which is before the 2 ns that the
logic's write outputs are given to settle.

Fix: none yet. A write delay that does not rest on a slow ramp into a
high-gain inverter, and still starts the pulse 2 ns or more after the
clock, is the change to try, checked on these decks.
