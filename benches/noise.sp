Algaro noise bench: read-out noise referred to the bitline, .noise estimate
* ============================================================================
* noise.sp  Read-out noise at K = 12, count 13
* ============================================================================
* ngspice has no periodic noise analysis and its devices are silent in a
* transient, so the clocked read-out is estimated from three .noise and
* operating-point runs:
*   cells       current noise of one enabled cell, windowed over Teval,
*               times 25.5 cells (13 on the main bitline, 12.5 on the replica)
*   precharge   kT/C of both bitlines
*   comparator  input pair's drain noise windowed over its integration
*               time, both sides
* Cbl, the timing line's capacitance and the drain-node capacitance come
* from an ac run of the blocks on those nodes, and the trip swing from a dc
* sweep of the timing line's detector. The count step is then
* Ct * (vdd - vtrip) / (2 * Cbl), two timing ports standing for two cells.
* It leaves out the charge that the cells move between the trip and the word
* lines' fall, so it reads about a quarter below the step bench (18.0 mV
* against 24.7 mV at tt); it sets only the window and the input level here.

.include ../cells/algaro_column.spice
.csparam supply = {vdd}

* 1 TOhm from every node to ground, as in the transient benches: without it
* the operating point and the detector's dc sweep lost a column cell's
* storage node at tt and ss_cold (CI's run of commit fd7a44f). Its current
* noise density is about 1e-7 of one cell's shot noise.
.option rshunt=1e12

* ----------------------------------------------------------------------------
* Capacitance of the read bitline, the timing line and a drain node
* ----------------------------------------------------------------------------
* Everything that sits on rbl_m in the core: the column with every row off,
* its precharge device off, the idle half cell and the comparator's input.
* 10 GOhm give the floating nodes an operating point; the ac source then
* sees their capacitance.

xcol    vdd blc vvssc vrwl
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ fbl fbl fbl fbl fbl fbl fbl fbl fbl fbl fbl fbl fbl fbl fbl fbl
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd 0 algaro_column
* every idle cell of the column starts at weight 0
.nodeset v(xcol.xrow0.q)=0 v(xcol.xrow1.q)=0 v(xcol.xrow2.q)=0 v(xcol.xrow3.q)=0
.nodeset v(xcol.xrow4.q)=0 v(xcol.xrow5.q)=0 v(xcol.xrow6.q)=0 v(xcol.xrow7.q)=0
.nodeset v(xcol.xrow8.q)=0 v(xcol.xrow9.q)=0 v(xcol.xrow10.q)=0 v(xcol.xrow11.q)=0
.nodeset v(xcol.xrow12.q)=0 v(xcol.xrow13.q)=0 v(xcol.xrow14.q)=0 v(xcol.xrow15.q)=0
.nodeset v(xcol.xrow0.qb)={vdd} v(xcol.xrow1.qb)={vdd} v(xcol.xrow2.qb)={vdd} v(xcol.xrow3.qb)={vdd}
.nodeset v(xcol.xrow4.qb)={vdd} v(xcol.xrow5.qb)={vdd} v(xcol.xrow6.qb)={vdd} v(xcol.xrow7.qb)={vdd}
.nodeset v(xcol.xrow8.qb)={vdd} v(xcol.xrow9.qb)={vdd} v(xcol.xrow10.qb)={vdd} v(xcol.xrow11.qb)={vdd}
.nodeset v(xcol.xrow12.qb)={vdd} v(xcol.xrow13.qb)={vdd} v(xcol.xrow14.qb)={vdd} v(xcol.xrow15.qb)={vdd}
xpre    vdd blc vdd 0 precharge
xhalf   blc 0 vdd vrwl vvssc vdd 0 half_cell
xcmp    blc cmref 0 outm outr dm dr vdd 0 strongarm
xtrim   dm dr 0 0 0 0 0 0 0 0 0 0 vdd vdd 0 trim_bank
vcmref  cmref  0 {vdd - 0.3}
rbl_dc  blc    vdd 10g
iac_bl  0      blc dc 0 ac 1

* a second comparator for its drain node, so the sources do not meet
xcmpd   cmref cmref 0 outmd outrd dmd drd vdd 0 strongarm
xtrimd  dmd drd 0 0 0 0 0 0 0 0 0 0 vdd vdd 0 trim_bank
iac_dm  0      dmd dc 0 ac 1

* The timing ports conduct, so their own nodes count in Ct; 100 kOhm hold
* the line near its trip point against their current.
xtime   vdd vrwl vdd vdd trip vdd 0 timing_replica
rtl_dc  xtime.tbl vdd 100k
iac_tl  0      xtime.tbl dc 0 ac 1

* detector alone, for its trip swing
xdet    0 vrwl vdd vdd tripd vdd 0 timing_replica
vtbl    xdet.tbl 0 dc {vdd}

* ----------------------------------------------------------------------------
* One enabled cell at the tracking word-line level
* ----------------------------------------------------------------------------

vdd_a   vdd    0 {vdd}
vfb_s   vfbsrc 0 {vfb}
rfb     vfbsrc fbl 10k
xbias   vrwl vdd 0 rwl_bias
* The write port is held open with wbl at vdd, so the operating point
* holds weight 1 without a write; the row switch is on.
xcell   vdd rcell vdd 0 vrwl vdd 0 fbl vdd 0 vdd 0 st13t
vrbl    rbl    0 {vdd - 0.2}
vsense  rbl    rcell 0
hcell   ncell  0 vsense 1

* noise input reference, not connected to the circuit
vnoise  nref   0 dc 0 ac 1
rnoise  nref   0 1k

* ----------------------------------------------------------------------------
* Comparator input device, sized as in strongarm, at the count-13 level
* ----------------------------------------------------------------------------

vgate   gate   0 {vdd - 0.3}
vdrain  drain  0 {vdd - 0.3}
vdsense drain  dd 0
xin     dd gate 0 0 sg13_lv_nmos w=3u l=0.5u ad=1.02p as=1.02p pd=6.68u ps=6.68u
hin     nin    0 vdsense 1

* ----------------------------------------------------------------------------
* kT/C of one bitline, from a noisy resistor on Cbl
* ----------------------------------------------------------------------------

rkt     nkt    0 1k
ckt     nkt    0 400f

.control
* capacitances at 10 MHz, each node on its own circuit
ac lin 1 10meg 10meg
let value = imag(1 / v(blc)) / (2 * pi * 10e6)
set cbl = "$&value"
let value = imag(1 / v(xtime.tbl)) / (2 * pi * 10e6)
set ctim = "$&value"
let value = imag(1 / v(dmd)) / (2 * pi * 10e6)
set cdrain = "$&value"

* trip swing of the timing line's detector
let value = const.supply / 2
set half = "$&value"
let value = const.supply
set top = "$&value"
dc vtbl $top 0 -1m
meas dc vtrip find v(xdet.tbl) when v(tripd) = $half
set vtrip = "$&vtrip"

* count step and the comparator's input level at count 13
let value = $ctim * ($top - $vtrip) / (2 * $cbl)
set count = "$&value"
let value = $top - 13 * $count
set vcm = "$&value"

* operating points: cell current, input device current and gm
alter vgate dc = $vcm
op
let value = i(vsense)
set icell = "$&value"
let value = i(vdsense)
set iin = "$&value"
let value = $vcm + 1e-3
alter vgate dc = $&value
op
let value = i(vdsense)
set ihigh = "$&value"
let value = $vcm - 1e-3
alter vgate dc = $&value
op
let value = ($ihigh - i(vdsense)) / 2e-3
set gm = "$&value"
alter vgate dc = $vcm

* cells: window |sin(pi f T)/(pi f)|^2 over Teval = count * Cbl / I
let teval = $count * $cbl / $icell
set teval = "$&teval"
noise v(ncell) vnoise dec 20 1k 100g
setplot previous
let f = frequency
let window = (sin(pi * f * $teval) / (pi * f))^2
let q2 = integ(onoise_spectrum^2 * window)
let value = 25.5 * q2[length(q2) - 1] / $cbl^2
set cell_v2 = "$&value"

* comparator: drain noise over the integration time, in which the drain
* node falls by about 0.4 V; noise below 1 kHz counts as offset
let tint = $cdrain * 0.4 / $iin
set tint = "$&tint"
noise v(nin) vnoise dec 20 1k 100g
setplot previous
let f = frequency
let window = (sin(pi * f * $tint) / (pi * f))^2
let q2 = integ(onoise_spectrum^2 * window)
let value = 2 * q2[length(q2) - 1] / ($gm * $tint)^2
set comparator_v2 = "$&value"

* precharge: kT/C of both bitlines
alter ckt = $cbl
noise v(nkt) vnoise dec 20 1k 1t
setplot previous
let kt2 = integ(onoise_spectrum^2)
let value = 2 * kt2[length(kt2) - 1]
set precharge_v2 = "$&value"

let vn_rms_mv = 1000 * sqrt($cell_v2 + $precharge_v2 + $comparator_v2)
let cells_mv = 1000 * sqrt($cell_v2)
let precharge_mv = 1000 * sqrt($precharge_v2)
let comparator_mv = 1000 * sqrt($comparator_v2)
let teval_ns = 1e9 * $teval
let tint_ps = 1e12 * $tint
let i_cell_ua = 1e6 * $icell
let cbl_ff = 1e15 * $cbl
let ct_ff = 1e15 * $ctim
let cdrain_ff = 1e15 * $cdrain
let count_mv = 1e3 * $count
echo "vn_rms_mv = $&vn_rms_mv"
echo "cells_mv = $&cells_mv"
echo "precharge_mv = $&precharge_mv"
echo "comparator_mv = $&comparator_mv"
echo "teval_ns = $&teval_ns"
echo "i_cell_ua = $&i_cell_ua"
echo "tint_ps = $&tint_ps"
echo "cbl_ff = $&cbl_ff"
echo "ct_ff = $&ct_ff"
echo "cdrain_ff = $&cdrain_ff"
echo "count_mv = $&count_mv"
.endc

.end
