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

13. Whole circuit stopped on "timestep too small" with gear
==========================================================

Seen: function bench, tt, signoff sim: the run stopped at 1025.4 ns, in
the evaluation window of a write cycle, with "timestep too small, cause
unrecorded"; decide bench, tt, K = 8, mismatch draw 2: stopped at 1586 ns
with "trouble with node xcore.vrwl". Both with method=gear and reltol 1e-4.

Runs made by hand on the function deck to 1060 ns: gear with a 0.5 ns step
and trapezoidal integration with a 1 ns step both passed 1025 ns; gear took
8083 time points, trapezoidal 5416. At the 25 strobes to 1060 ns the two
bitlines agreed between the runs within the 6 mV spread that the choice of
sample point around the strobe gives within each run. The whole function
deck then ran to 2200 ns with trapezoidal integration (correct_pct 100,
10.5 minutes) and with gear at a 0.5 ns step (correct_pct 100, 13.3
minutes).

Cause: not found. The step collapses to 1e-21 s within one cycle, which
points at the integration method rather than at a circuit node being
undefined.

Fix: the whole-circuit decks (function, decide, decide50) set
method=trap in their control block; the block benches keep gear.

14. Decide bench read count K+1 as count K
==========================================

Seen: decide bench, tt, K = 8, signoff sim: count_step_mv was 0.29 and
the threshold error 88 counts.

Cause: the bench writes weight 0 into rows 2K to 2K+2 modulo 16 and reads
count K+1 on rows K to 2K, so the row that makes K+1 held weight 0, at
every K.

Fix: the weight-0 rows are 2K+1 to 2K+3 modulo 16.

15. Open items found on the way
===============================

- The comparator (0.143 pJ a decision at tt) and phase_gen (0.21 pJ a
  cycle) are above their shares of the energy budget; the energy row is
  measured whole by the decide bench.
- The read access device's channel transit time, L^2/(mu Vov), comes to
  4.7 to 7.9 ns by hand calculation, above Teval/3 (design review, second table, case 2).
- Idle rows leak about 3 nA each at ff_hot, small against a count over the
  window but not yet budgeted.
