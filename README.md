# Algaro

Algaro is a binary dot-product column for the always-on arrhythmia classifier
of a wearable ECG patch, on IHP SG13G2 (sg13_lv devices). Sixteen 13T
Schmitt-trigger cells hold the weights and sixteen input bits drive their read
word lines. Every 25 MHz cycle a StrongARM comparator decides whether the
count of rows with weight and input both 1 exceeds K+0.5, against an
identical replica column whose K enabled rows and one half-strength read port
form the threshold. A power-up calibration trims the comparator against the
replica, so the threshold follows the column's own read current.

Each cell's read port is a long access device (0.5 by 8 um) whose gate sits
on the regulated level vrwl all the time, selected by a short row switch on
a full-swing word line. A half-width dummy beside each switch, gated by the
word line's complement, takes back the switch's charge as the line falls,
so an enabled row that holds 0 leaves the bitline where it was. The
bitlines are released 2 to 3 ns after the word lines rise and integrate the
cells' current until a replica timing line of two such ports trips. The calibration sets the trim's coarse bits by
successive approximation and averages one fine search per row set of a
partition that weighs every main row equally.

## 1. Block diagram

The blocks below are one SPICE subcircuit a file in cells/, and the logic is
rtl/algaro_ctrl.sv.

```
            x[15:0]        k, we, waddr, wdata, clk, rst_n
               |                      |
               |            +-------------------+
               |            |   algaro_ctrl     |  calibration, K clamp,
               |            |   (SystemVerilog) |  write decode, trim
               |            +-------------------+
               |              | mask  | rep  | wsel,wbit | trim[10:0]
               v              v       |      v           |
         +--------------------------+ |  write_driver    |
         | 16 rwl_driver (x / mask) | |  (wwl, fbl, inc) |
         | rwl and its complement   | |                  |
rwl_bias +--------------------------+ |      |           |
   |                |                 v      v           |
   |     +---------------------+  +----------------------+
   |     | algaro_column, main |  | algaro_column,       |
   |     | 16 st13t, Cbl       |  | replica (wbl = 1)    |
   |     +---------------------+  | + half_cell          |
   |                | rbl_m       +----------------------+
   |                |                    | rbl_r
   |                v                    v
   |          +---------------------------------+
   |          | strongarm + trim_bank + sr_latch| <-- trim
   |          +---------------------------------+
   |                          | dec
   +--> vrwl to every long device; timing_replica (two ports) --> trip
        phase_gen: precharge held past the word lines' rise, strobe
```

## 2. Ports

The top level, `algaro` in cells/algaro.spice, has these ports.

| Port | Dir | Function |
|---|---|---|
| vdd, vss | supply | 1.2 V (1.08 to 1.32 V) |
| vfb | bias | Schmitt-trigger feedback bias, equal to vdd, fed through 10 kOhm |
| clk | in | 25 MHz, 50% duty |
| rst_n | in | active low; hold low for at least 10 us after vdd is within range, so that the word-line level has settled; its release starts calibration |
| k[3:0] | in | threshold code K, latched at reset release, clamped to 4..12 |
| we, waddr[3:0], wdata | in | row write, registered at the rising edge, ignored until done |
| x[15:0] | in | input bits, set up 5 ns before the falling edge and held until the next rising edge |
| dec | out | 1 when the count is K+1 or more |
| done | out | calibration complete |

## 3. Results

The table gives each row of the specification at the typical corner (tt,
1.2 V, 27 C) and at its worst corner, from schematic netlists with ngspice in
one run of CI on a clean clone (`signoff run signoff/algaro.toml`, the run
of commit fd7a44f). No part is drawn yet, so no figure comes from an
extracted layout. Rows that are not met, and the parts not built yet, are
listed in signoff/pending. Eight of the thirty decide runs stopped on
'timestep too small' at the start of a write pulse (design notes, note 49),
so the decide rows stay on that list.

| Row | Limit | tt | Worst corner |
|---|---|---|---|
| function_typical, function | 100 % | 100 % | 100 % at all five corners |
| threshold_error | within +-0.2 count at K = 4, 8, 12 | +0.020 to +0.056 count | -0.033 (ss_cold, K = 12) to +0.096 (fs_cold, K = 12) over the 22 runs that ran; 8 stopped (pending) |
| threshold_error_untrimmed | reported | -0.61 to -0.37 count | -0.68 to -0.35 count; calibration brought every run nearer K + 0.5 |
| calibration_done | at most 100 cycles | 22 (K = 8), 28 (K = 4, 12) | the same in every run that ran |
| decisions | 100 % | 100 % of 11 | 100 % in every run that ran, the decision with 16 - K weight-0 rows enabled among them |
| energy | at most 1.0 pJ at tt | 0.635 pJ (K = 4), 0.784 and 0.785 pJ (K = 8), 0.928 and 0.929 pJ (K = 12) | tt only; K = 4, draw 2 stopped (pending) |
| read_current_sigma | at most 0.02 of a count | 0.0117 | 0.0133 at ss_cold (30 draws a corner, one cell against 32 on one level) |
| bitline_step | at least 20 mV | 22.76 mV | 20.67 mV at sf_hot on the step bench; the decide bench reads 19.83 mV at ss_cold, K = 12 (pending) |
| readout_noise | at most 1.5 mV | 0.99 mV | 1.25 mV at ff_hot (.noise estimate); see below |
| readout_noise_stretch | at most 0.8 mV (stretch) | 0.99 mV, missed | 1.25 mV at ff_hot |
| hold_margin | at least 150 mV at 1.08 V | 433 mV (least of 30 draws) | 381 mV at ff_hot (least of 30 draws) |
| decisions_50mhz | 100 % at K = 12 (stretch) | 100 % | 100 % at ff_hot, sf_hot and fs_cold; ss_cold stopped (pending) |
| bias_stability_idle, _loaded | at most 20 % overshoot | 0 %, 6.4 % | 13.0 % at ff_hot |
| bias_startup_time | at most 10 us | 3.54 us | 5.21 us at ff_hot |
| bias_startup_unique | at most 1 mV | 0 mV | 0.0001 mV at ff_hot |
| model_bitline, logic_bench, logic_bench_checks, reset_test, flow_*, column_area | see the specification | not built yet | signoff/pending |

In that run the noise bench's operating point failed at tt, ss_cold and
sf_hot. The bench now has the transient benches' 1 TOhm shunts and starts
the column's idle cells at weight 0; `signoff sim signoff/algaro.toml noise`
on the same circuit then gives 0.81 to 1.25 mV over the five corners, the
figures above.

The threshold error of every decide run, in counts, after calibration and
(in brackets) with the trim at mid-scale, draw 1 / draw 2, from the same
run:

| Corner | K = 4 | K = 8 | K = 12 |
|---|---|---|---|
| tt | +0.020 (-0.61) / stopped | +0.028 (-0.45) / +0.045 (-0.50) | +0.056 (-0.37) / +0.034 (-0.51) |
| ss_cold | +0.014 (-0.65) / -0.015 (-0.66) | stopped / +0.047 (-0.54) | +0.037 (-0.38) / -0.033 (-0.54) |
| ff_hot | stopped / stopped | +0.004 (-0.41) / stopped | stopped / stopped |
| sf_hot | +0.022 (-0.68) / +0.007 (-0.62) | +0.055 (-0.52) / +0.095 (-0.51) | +0.057 (-0.44) / +0.063 (-0.52) |
| fs_cold | +0.010 (-0.63) / -0.020 (-0.64) | -0.001 (-0.46) / +0.041 (-0.51) | +0.096 (-0.35) / stopped |

The project's own rows from the same run are given below.

| Row | Limit | tt | Worst corner |
|---|---|---|---|
| weight0_shift | within +-0.01 count a row | -0.0003 count | +0.0008 count at ff_hot |
| evaluation_time | 3 to 8 ns | 4.55 ns | 4.13 (sf_hot) to 5.62 ns (ff_hot) |
| precharge_hold | at least 1.5 ns | 2.01 ns | 1.77 ns at ff_hot |
| bitline_peak | at most 5 mV above vdd | 0.13 mV | 1.37 mV at ff_hot |
| timing_bitline_peak | at most 5 mV above vdd | 4.45 mV | 4.45 mV at tt |
| wordline_level_movement | at most 25 mV | 7.5 mV | 9.0 mV at ff_hot |
| bitline_full_count | at least 0.7 V at 1.08 V | | 0.717 V at fs_cold |
| bias_current | at most 2 uA | 1.15 uA | 1.21 uA at ss_cold |
| trim_step, trim_step_counts | at most 0.8 mV, 0.04 count, ff_hot K = 4 | | 0.69 mV, 0.026 count |
| trim_range, trim_range_counts | at least 58 mV, 2 counts, ss_cold K = 12 | | 135.8 mV, 6.36 counts |
| trim_coverage, trim_coverage_coarse | at least 1.15 and 1.0 | 1.268, 1.059 | 1.255 (ff_hot) and 1.057 (sf_hot) |
| comparator_energy | at most 0.10 pJ at tt | 0.108 pJ, missed | tt only |
| read_model_step_spread | at most 3 % | 1.71 % | tt only |
| read_current_sigma_raw, read_level_sigma | reported | 0.0208, 0.0166 | tt only in CI; 0.0221 and 0.0182 at most over the corners (design notes, note 43) |

The planted fault read_length (read access device at the kit's minimum
length) fails read_current_sigma (0.136 to 0.218 over the corners), as it
must.

CI (.ci/run on a clean clone with an empty HOME) took 66.7 minutes on 8
cores and 522 CPU-minutes, against 45 minutes and 200 CPU-minutes
(signoff/pending, bench_run_time). `make typical` in a fresh clone with an
empty HOME took 11.5 minutes and 11.0 CPU-minutes, with other runs sharing
the machine.

## 4. Set-up

Two commands set the project up on a fresh machine, from its root. The first
runs the whole circuit at typical (the main job), the second runs the tests.

```
make typical
make test
```

CI (.ci/run) installs what it uses, builds the d_cosim models, runs the tests,
checks the generated netlists and runs `signoff run signoff/algaro.toml` whole.

Two longer records run outside CI and write their results, misses included,
into doc/ with the command that made them.

| Target | Record |
|---|---|
| `make crossings` | each block's shortest bench at the crossing corners of benches/records.toml (slow and cold at 1.32 V, fast and hot at 1.08 V, passives opposite the transistors), in doc/crossings.txt |
| `make drift` | the whole circuit calibrated at 1.32 V and deciding at 1.08 V (benches/decide_drift.sp), in doc/drift.txt |

## 5. Tools

The project needs these tools on the machine.

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off command; only its last line SIGNOFF PASS is signed off |
| ngspice 45 with d_cosim | transistor benches with the logic co-simulated |
| Icarus Verilog | d_cosim models of the logic and of the decide bench's search |
| IHP SG13G2 kit under PDK_ROOT | sg13_lv devices, cap_cmim, sg13g2 standard cells |
| Python 3 with numpy and pytest | netlist generators, the decide measurement, the trim table and their tests |

Two limits of ngspice 45's d_cosim shape the logic's wrappers: its Icarus
shim keeps a port in one 32-bit word and never returns on a wider one, so
outputs leave in vectors of at most 32 bits; and an adc_bridge reads X
between in_low and in_high, which Icarus takes as a second clock edge, so
the bridges have one threshold at vdd/2 (design notes 9 and 11).

## 6. Files

The repository holds these folders.

| Folder | Contents |
|---|---|
| cells/ | one subcircuit a file; algaro_core.spice and algaro.spice are generated by scripts/gen_netlists.py |
| rtl/ | algaro_ctrl.sv and its d_cosim wrapper |
| benches/ | ngspice decks; function.sp, step.sp and weight0.sp are generated by scripts/gen_benches.py; records.toml adds the crossing corners and the drift bench for the records outside CI |
| scripts/ | generators, the decide bench's measurement and the trim code table |
| signoff/ | the locked limits, the configuration and the pending list |
| tests/ | pytest tests, the calibration search's bench in tests/logic/, planted faults in tests/faults/, inputs in tests/cases/ |
| doc/ | the design review table, the design notes, the energy breakdown, the threshold-error budget and the records |
