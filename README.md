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
a full-swing word line. The bitlines are released 2 to 3 ns after the word
lines rise and integrate the cells' current until a replica timing line of
two such ports trips. The calibration sets the trim's coarse bits by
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
| rst_n | in | active low, its release starts calibration |
| k[3:0] | in | threshold code K, latched at reset release, clamped to 4..12 |
| we, waddr[3:0], wdata | in | row write, registered at the rising edge, ignored until done |
| x[15:0] | in | input bits, set up 5 ns before the falling edge |
| dec | out | 1 when the count is K+1 or more |
| done | out | calibration complete |

## 3. Results

The table gives each row of the specification at the typical corner (tt,
1.2 V, 27 C), from schematic netlists with ngspice. No part is drawn yet, so
no figure comes from an extracted layout. Each figure names the run that made
it, `signoff sim signoff/algaro.toml BENCH --corner tt`. Rows that are not
met, and the parts not built yet, are listed in signoff/pending.

| Row | Limit | tt figure | Run |
|---|---|---|---|
| function_typical | 100 % | 100 % (CI): done high by 835 ns, 24 decisions right; at the first calibration strobe both bitlines 394 mV down, 0.001 mV apart | `function` |
| function | 100 % at every corner | 100 % at tt, ff_hot, sf_hot, fs_cold; the ss_cold run stops on 'timestep too small' | `function`, in CI's `signoff run` |
| threshold_error | within +-0.2 count at K = 4, 8, 12 | K = 4: 0.132, 0.019; K = 8: -0.025, 0.098; K = 12: 0.137, 0.126 count (two mismatch draws each; worst over all corners 0.172 at ff_hot, K = 4) | `decide`, in CI's `signoff run` |
| calibration_done | at most 100 cycles | 18 cycles in every run | `decide`, in CI's `signoff run` |
| threshold_error_untrimmed | reported | -0.121 to 0.102 count over all runs | `decide`, in CI's `signoff run` |
| decisions | 100 % | 100 % in every run | `decide`, in CI's `signoff run` |
| energy | at most 1.0 pJ | 0.95 pJ at K = 4, 1.19 pJ at K = 8, 1.41 pJ at K = 12, missed | `decide`, in CI's `signoff run` |
| read_current_sigma | at most 0.02 of a count | 0.0120, 30 draws | `cellread` |
| bitline_step | at least 20 mV | 45.1 mV | `step` |
| readout_noise | at most 1.5 mV | 0.91 mV | `noise` |
| readout_noise_stretch | at most 0.8 mV (stretch) | 0.91 mV, missed | `noise` |
| hold_margin | at least 150 mV at 1.08 V | 430 mV, least of 30 draws | `hold` |
| decisions_50mhz | 100 % at K = 12 (stretch) | no figure at tt: the trimmed search never brackets the trip; only ff_hot gives 100 % | `decide50`, in CI's `signoff run` |
| evaluation_time | 3 to 8 ns | 6.50 ns | `drivers` |
| trim_step | at most 0.8 mV, ff_hot, K = 4 | 0.46 mV at ff_hot (0.38 mV at tt, K = 8) | `comparator --corner ff_hot --at kcode=4` |
| trim_range | at least 58 mV, ss_cold, K = 12 | 86.1 mV at ss_cold (116 mV at tt, K = 8) | `comparator --corner ss_cold --at kcode=12` |
| model_bitline, logic_bench, logic_bench_checks, reset_test, flow_* , column_area | see the specification | not built yet | signoff/pending |

Run times on one thread at tt (this machine), with the 1 ns step that
the whole-circuit decks had before design note 13: function 10.0 minutes,
decide 8.9 minutes a mismatch draw; step 2.3 minutes, drivers 1 minute,
cellread and hold under 20 s for 30 draws. With the 0.5 ns step the decide
deck took 12.8 minutes for draw 2 and the function deck 14.4 minutes at
sf_hot, eight runs sharing the machine. Both whole-circuit benches are over
their budgets of 6 and 4.5 minutes (design notes, open items). The whole of
CI (.ci/run on a clean clone) took 72.6 minutes on 8 cores and 521
CPU-minutes.

## 4. Set-up

Two commands set the project up on a fresh machine, from its root. The first
runs the whole circuit at typical (the main job), the second runs the tests.

```
make typical
make test
```

CI (.ci/run) installs what it uses, builds the d_cosim models, runs the tests,
checks the generated netlists and runs `signoff run signoff/algaro.toml` whole.

## 5. Tools

The project needs these tools on the machine.

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off command; only its last line SIGNOFF PASS is signed off |
| ngspice 45 with d_cosim | transistor benches with the logic co-simulated |
| Icarus Verilog | d_cosim models of the logic and of the decide bench's search |
| IHP SG13G2 kit under PDK_ROOT | sg13_lv devices, cap_cmim, sg13g2 standard cells |
| Python 3 with numpy and pytest | netlist generators, the decide measurement and its tests |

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
| benches/ | ngspice decks; function.sp and step.sp are generated by scripts/gen_benches.py |
| scripts/ | generators and the decide bench's measurement |
| signoff/ | the locked limits, the configuration and the pending list |
| tests/ | pytest tests, with their inputs in tests/cases/ |
| doc/ | the design review table and the design notes |
