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
* Cbl, the count step and the drain-node capacitance are design values.

.param cbl      = 152f
.param count    = 25m
.param cdrain   = 25f
.param vcm      = {vdd - 13*count}
.csparam cbl    = {cbl}
.csparam count  = {count}
.csparam cdrain = {cdrain}
.csparam vcm    = {vcm}

* ----------------------------------------------------------------------------
* One enabled cell at the tracking word-line level
* ----------------------------------------------------------------------------

vdd_a   vdd    0 {vdd}
vfb_s   vfbsrc 0 {vfb}
rfb     vfbsrc fbl 10k
xbias   vrwl vdd 0 rwl_bias
* The write port is held open with wbl at vdd, so the operating point
* holds weight 1 without a write.
xcell   vdd rcell vrwl vdd 0 fbl vdd 0 vdd 0 st13t
vrbl    rbl    0 {vdd - 0.2}
vsense  rbl    rcell 0
hcell   ncell  0 vsense 1

* noise input reference, not connected to the circuit
vnoise  nref   0 dc 0 ac 1
rnoise  nref   0 1k

* ----------------------------------------------------------------------------
* Comparator input device, sized as in strongarm, at the count-13 level
* ----------------------------------------------------------------------------

vgate   gate   0 {vcm}
vdrain  drain  0 {vdd - 0.3}
vdsense drain  dd 0
xin     dd gate 0 0 sg13_lv_nmos w=4u l=0.5u ad=1.36p as=1.36p pd=8.68u ps=8.68u
hin     nin    0 vdsense 1

* ----------------------------------------------------------------------------
* kT/C of one bitline, from a noisy resistor on Cbl
* ----------------------------------------------------------------------------

rkt     nkt    0 1k
ckt     nkt    0 {cbl}

.control
* operating points: cell current, input device current and gm
op
let value = i(vsense)
set icell = "$&value"
let value = i(vdsense)
set iin = "$&value"
let value = vcm + 1e-3
alter vgate dc = $&value
op
let value = i(vdsense)
set ihigh = "$&value"
let value = vcm - 1e-3
alter vgate dc = $&value
op
let value = ($ihigh - i(vdsense)) / 2e-3
set gm = "$&value"
alter vgate dc = $&vcm

* cells: window |sin(pi f T)/(pi f)|^2 over Teval = count * Cbl / I
let teval = count * cbl / $icell
set teval = "$&teval"
noise v(ncell) vnoise dec 20 1k 100g
setplot previous
let f = frequency
let window = (sin(pi * f * $teval) / (pi * f))^2
let q2 = integ(onoise_spectrum^2 * window)
let value = 25.5 * q2[length(q2) - 1] / $&const.cbl^2
set cell_v2 = "$&value"

* comparator: drain noise over the integration time, in which the drain
* node falls by about 0.4 V; noise below 1 kHz counts as offset
let tint = const.cdrain * 0.4 / $iin
set tint = "$&tint"
noise v(nin) vnoise dec 20 1k 100g
setplot previous
let f = frequency
let window = (sin(pi * f * $tint) / (pi * f))^2
let q2 = integ(onoise_spectrum^2 * window)
let value = 2 * q2[length(q2) - 1] / ($gm * $tint)^2
set comparator_v2 = "$&value"

* precharge: kT/C of both bitlines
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
echo "vn_rms_mv = $&vn_rms_mv"
echo "cells_mv = $&cells_mv"
echo "precharge_mv = $&precharge_mv"
echo "comparator_mv = $&comparator_mv"
echo "teval_ns = $&teval_ns"
echo "i_cell_ua = $&i_cell_ua"
echo "tint_ps = $&tint_ps"
.endc

.end
