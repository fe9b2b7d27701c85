Algaro comparator bench: periodic flip points, trim step, range and coverage
* ----------------------------------------------------------------------------
* comparator.sp  Comparator, trim and latch deciding every 40 ns
* ----------------------------------------------------------------------------
* The deck holds two circuits, chosen by the parameter stage. Stage 0 is the
* read path as the step bench builds it (core, columns written with ones): it
* gives the bitlines at the strobe for counts K and K+1. Stage 1 is the
* comparator, trim and latch alone on bitline loads at the level and count
* step that stage 0 measured. The control section runs stage 0, then
* switches with alterparam and reset.

.include ../cells/algaro_column.spice
.include ../cells/algaro_core.spice

.param stage  = 0
.param vcm    = {vdd*0.7}
.param period = 40n
.csparam vddc = {vdd}

vdd_a  vdd    0     {vdd}
vbench vbench 0     {vdd}

.if (stage == 0)

* ============================================================================
* Read path: counts K and K+1
* ============================================================================
* Rows 0 to K of the main column and rows 0 to K-1 of the replica column are
* enabled together after both are written with ones, and both bitlines are
* read in the second cycle, when the word-line level has seen a cycle of its
* load. The replica rows stop at 12, so the main column holds count K+1.
vss_s  vss    0     0
vfb_s  vfbsrc 0     {vfb}
rfb    vfbsrc vfb   10k

* The clock starts high, so the operating point is found with the bitlines
* in precharge. Started low, the floating lines found none at ff_hot.
vclk   clk_s  0     pulse({vdd} 0 20n 0.5n 0.5n 19.5n 40n)
vt10   trim10_s 0   {vdd}
xbclk  clk    clk_s    vbench 0 sg13g2_buf_4
xbt10  trim10 trim10_s vbench 0 sg13g2_buf_1

vwr    wr_s   0     pwl(0n 0 30n 0 30.5n {vdd} 70n {vdd} 70.5n 0)
xbwsel0  wsel0  wr_s vbench 0 sg13g2_buf_1
xbwsel1  wsel1  wr_s vbench 0 sg13g2_buf_1
xbwsel2  wsel2  wr_s vbench 0 sg13g2_buf_1
xbwsel3  wsel3  wr_s vbench 0 sg13g2_buf_1
xbwsel4  wsel4  wr_s vbench 0 sg13g2_buf_1
xbwsel5  wsel5  wr_s vbench 0 sg13g2_buf_1
xbwsel6  wsel6  wr_s vbench 0 sg13g2_buf_1
xbwsel7  wsel7  wr_s vbench 0 sg13g2_buf_1
xbwsel8  wsel8  wr_s vbench 0 sg13g2_buf_1
xbwsel9  wsel9  wr_s vbench 0 sg13g2_buf_1
xbwsel10 wsel10 wr_s vbench 0 sg13g2_buf_1
xbwsel11 wsel11 wr_s vbench 0 sg13g2_buf_1
xbwsel12 wsel12 wr_s vbench 0 sg13g2_buf_1
xbwsel13 wsel13 wr_s vbench 0 sg13g2_buf_1
xbwsel14 wsel14 wr_s vbench 0 sg13g2_buf_1
xbwsel15 wsel15 wr_s vbench 0 sg13g2_buf_1
xbwbit   wbit   wr_s vbench 0 sg13g2_buf_1

* main row r rises at 85 ns below K, replica row r up to K, others never
.func trow(r) {r < kcode + 1 ? 85n : 1u}
.func trep(r) {r < kcode ? 85n : 1u}
vmask0  mask0_s  0 pwl(0 0 {trow(0)} 0 {trow(0)+0.5n} {vdd})
vmask1  mask1_s  0 pwl(0 0 {trow(1)} 0 {trow(1)+0.5n} {vdd})
vmask2  mask2_s  0 pwl(0 0 {trow(2)} 0 {trow(2)+0.5n} {vdd})
vmask3  mask3_s  0 pwl(0 0 {trow(3)} 0 {trow(3)+0.5n} {vdd})
vmask4  mask4_s  0 pwl(0 0 {trow(4)} 0 {trow(4)+0.5n} {vdd})
vmask5  mask5_s  0 pwl(0 0 {trow(5)} 0 {trow(5)+0.5n} {vdd})
vmask6  mask6_s  0 pwl(0 0 {trow(6)} 0 {trow(6)+0.5n} {vdd})
vmask7  mask7_s  0 pwl(0 0 {trow(7)} 0 {trow(7)+0.5n} {vdd})
vmask8  mask8_s  0 pwl(0 0 {trow(8)} 0 {trow(8)+0.5n} {vdd})
vmask9  mask9_s  0 pwl(0 0 {trow(9)} 0 {trow(9)+0.5n} {vdd})
vmask10 mask10_s 0 pwl(0 0 {trow(10)} 0 {trow(10)+0.5n} {vdd})
vmask11 mask11_s 0 pwl(0 0 {trow(11)} 0 {trow(11)+0.5n} {vdd})
vmask12 mask12_s 0 pwl(0 0 {trow(12)} 0 {trow(12)+0.5n} {vdd})
vmask13 mask13_s 0 pwl(0 0 {trow(13)} 0 {trow(13)+0.5n} {vdd})
vmask14 mask14_s 0 pwl(0 0 {trow(14)} 0 {trow(14)+0.5n} {vdd})
vmask15 mask15_s 0 pwl(0 0 {trow(15)} 0 {trow(15)+0.5n} {vdd})
vrep0   rep0_s   0 pwl(0 0 {trep(0)} 0 {trep(0)+0.5n} {vdd})
vrep1   rep1_s   0 pwl(0 0 {trep(1)} 0 {trep(1)+0.5n} {vdd})
vrep2   rep2_s   0 pwl(0 0 {trep(2)} 0 {trep(2)+0.5n} {vdd})
vrep3   rep3_s   0 pwl(0 0 {trep(3)} 0 {trep(3)+0.5n} {vdd})
vrep4   rep4_s   0 pwl(0 0 {trep(4)} 0 {trep(4)+0.5n} {vdd})
vrep5   rep5_s   0 pwl(0 0 {trep(5)} 0 {trep(5)+0.5n} {vdd})
vrep6   rep6_s   0 pwl(0 0 {trep(6)} 0 {trep(6)+0.5n} {vdd})
vrep7   rep7_s   0 pwl(0 0 {trep(7)} 0 {trep(7)+0.5n} {vdd})
vrep8   rep8_s   0 pwl(0 0 {trep(8)} 0 {trep(8)+0.5n} {vdd})
vrep9   rep9_s   0 pwl(0 0 {trep(9)} 0 {trep(9)+0.5n} {vdd})
vrep10  rep10_s  0 pwl(0 0 {trep(10)} 0 {trep(10)+0.5n} {vdd})
vrep11  rep11_s  0 pwl(0 0 {trep(11)} 0 {trep(11)+0.5n} {vdd})
xbmask0  mask0  mask0_s  vbench 0 sg13g2_buf_1
xbmask1  mask1  mask1_s  vbench 0 sg13g2_buf_1
xbmask2  mask2  mask2_s  vbench 0 sg13g2_buf_1
xbmask3  mask3  mask3_s  vbench 0 sg13g2_buf_1
xbmask4  mask4  mask4_s  vbench 0 sg13g2_buf_1
xbmask5  mask5  mask5_s  vbench 0 sg13g2_buf_1
xbmask6  mask6  mask6_s  vbench 0 sg13g2_buf_1
xbmask7  mask7  mask7_s  vbench 0 sg13g2_buf_1
xbmask8  mask8  mask8_s  vbench 0 sg13g2_buf_1
xbmask9  mask9  mask9_s  vbench 0 sg13g2_buf_1
xbmask10 mask10 mask10_s vbench 0 sg13g2_buf_1
xbmask11 mask11 mask11_s vbench 0 sg13g2_buf_1
xbmask12 mask12 mask12_s vbench 0 sg13g2_buf_1
xbmask13 mask13 mask13_s vbench 0 sg13g2_buf_1
xbmask14 mask14 mask14_s vbench 0 sg13g2_buf_1
xbmask15 mask15 mask15_s vbench 0 sg13g2_buf_1
xbrep0   rep0   rep0_s   vbench 0 sg13g2_buf_1
xbrep1   rep1   rep1_s   vbench 0 sg13g2_buf_1
xbrep2   rep2   rep2_s   vbench 0 sg13g2_buf_1
xbrep3   rep3   rep3_s   vbench 0 sg13g2_buf_1
xbrep4   rep4   rep4_s   vbench 0 sg13g2_buf_1
xbrep5   rep5   rep5_s   vbench 0 sg13g2_buf_1
xbrep6   rep6   rep6_s   vbench 0 sg13g2_buf_1
xbrep7   rep7   rep7_s   vbench 0 sg13g2_buf_1
xbrep8   rep8   rep8_s   vbench 0 sg13g2_buf_1
xbrep9   rep9   rep9_s   vbench 0 sg13g2_buf_1
xbrep10  rep10  rep10_s  vbench 0 sg13g2_buf_1
xbrep11  rep11  rep11_s  vbench 0 sg13g2_buf_1

xcore clk vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss wsel0 wsel1
+ wsel2 wsel3 wsel4 wsel5 wsel6 wsel7 wsel8 wsel9 wsel10 wsel11 wsel12 wsel13 wsel14
+ wsel15 wbit mask0 mask1 mask2 mask3 mask4 mask5 mask6 mask7 mask8 mask9 mask10 mask11
+ mask12 mask13 mask14 mask15 rep0 rep1 rep2 rep3 rep4 rep5 rep6 rep7 rep8 rep9 rep10
+ rep11 vss vss vss vss vss vss vss vss vss vss vss vss trim10
+ dec vfb vdd vss algaro_core
xbdec  dec_o  dec   vbench 0 sg13g2_buf_1

.save v(xcore.strobe) v(xcore.rbl_m) v(xcore.rbl_r)

.else

* ============================================================================
* Inputs
* ============================================================================
* Each bitline is 150 fF behind 20 kOhm, so a kick stays on the input through
* the decision and is recovered during reset, as on the floating bitlines.
Vcm    cm     0     {vcm}
Vm     srcm   cm    dc 0
Vr     srcr   cm    dc 0
Rm     srcm   inm   20k
Rr     srcr   inr   20k
Cbm    inm    0     150f
Cbr    inr    0     150f

* ============================================================================
* Strobe and trim lines
* ============================================================================
Vst    st_src 0     pulse(0 {vdd} 2n 0.5n 0.5n 19.5n {period})
Xbst   strobe st_src vbench 0 sg13g2_buf_4

* Each trim line steps through 10 kOhm and 20 fF, a 0.2 ns edge like a
* buffered line's. With ideal steps on all eleven lines the run stopped on
* 'timestep too small' at ss_cold.
Vt0   ts0    0     dc 0
Vt1   ts1    0     dc 0
Vt2   ts2    0     dc 0
Vt3   ts3    0     dc 0
Vt4   ts4    0     dc 0
Vt5   ts5    0     dc 0
Vt6   ts6    0     dc 0
Vt7   ts7    0     dc 0
Vt8   ts8    0     dc 0
Vt9   ts9    0     dc 0
Vt10  ts10   0     dc {vdd}
Rt0   ts0    t0    10k
Rt1   ts1    t1    10k
Rt2   ts2    t2    10k
Rt3   ts3    t3    10k
Rt4   ts4    t4    10k
Rt5   ts5    t5    10k
Rt6   ts6    t6    10k
Rt7   ts7    t7    10k
Rt8   ts8    t8    10k
Rt9   ts9    t9    10k
Rt10  ts10   t10   10k
Ct0   t0     0     20f
Ct1   t1     0     20f
Ct2   t2     0     20f
Ct3   t3     0     20f
Ct4   t4     0     20f
Ct5   t5     0     20f
Ct6   t6     0     20f
Ct7   t7     0     20f
Ct8   t8     0     20f
Ct9   t9     0     20f
Ct10  t10    0     20f

* ============================================================================
* Comparator, trim and latch
* ============================================================================
Xsa    inm inr strobe outm outr dm dr vdd 0 strongarm
Xtrim  dm dr t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 vdd 0 trim_bank
Xlatch outm outr dec decb vdd 0 sr_latch
Xload  decbuf dec vbench 0 sg13g2_buf_1

.ic v(dec)=0 v(decb)={vdd}
.save v(dec) i(vdd_a)

.endif

.control
set noaskquit

* ============================================================================
* Stage 0: count step and input level
* ============================================================================
* Trapezoidal integration and 1 TOhm from every node to ground, as in the
* step bench: with gear the core stopped on 'timestep too small' at fs_cold,
* and with a 1 ns step on node clk at ff_hot, K = 4.
option method=trap rshunt=1e12
tran 0.5n 160n
let vread = vddc/10
meas tran vlow find v(xcore.rbl_m) when v(xcore.strobe)=$&vread rise=1 td=140n
meas tran vhigh find v(xcore.rbl_r) when v(xcore.strobe)=$&vread rise=1 td=140n
let countmv = 1000*(vhigh - vlow)
let level = (vlow + vhigh)/2
let vddv = vddc
set countset = "$&countmv"
set levelset = "$&level"
set vddset = "$&vddv"
setplot const
destroy all
let countmv = $countset
let level = $levelset
let vddv = $vddset
echo "count_step_mv = $&countmv"
echo "input_level_v = $&level"
if countmv < 1
  echo "count step not found, no further figures"
  quit 1
end

* ============================================================================
* Stage 1: periodic decisions
* ============================================================================
* One transient for the whole run, paused every three decisions: each input
* level is held for three cycles and only the third decision is read, so the
* trim's floating plates and divider nodes are in their periodic state.
alterparam stage = 1
alterparam vcm = $&level
reset
* Gear integration and 1 TOhm shunts. The run stopped on 'timestep too
* small' after code changes at tt without the shunts, and with gear in a
* decision close to the flip point before the read path went to 1.6 uA a
* cell; since then trapezoidal stopped at the input node at tt, K = 12, and
* gear ran through. Coverage, step and energy at tt, K = 12 and ff_hot,
* K = 4 came within 1 % of CI's trapezoidal run on the earlier read path.
option method=gear rshunt=1e12

* codes, and the code whose flip point predicts each: at mid-scale, across
* the fine-to-mid boundary (1055, 1056), the mid-to-coarse one (1279, 1280)
* and coarse bit 10 (1023, 1024), then the ends
compose codes values 1024 1025 1023 1055 1056 1279 1280 0    2047
compose refs  values 1024 1024 1024 1024 1055 1024 1279 1024 1024

* resolution in mV: fine where an adjacent step is taken, coarser for the
* coverage of bit 8 and the ends of the range
compose resolution values 0.04 0.04 0.1 0.04 0.04 0.1 0.1 0.5 0.5
let ncode = length(codes)
let flips = vector(ncode)*0
let levels = vector(ncode)*0
let period = 40n
let tstop = 25n
let cycles = 0
let restarts = 0
let k = 0
let first = 1

while k < ncode
  let code = codes[k]

  * trim lines
  let rest = code
  let bit = rest - 2*floor(rest/2)
  let vb = bit*vddv
  alter vt0 dc = $&vb
  let rest = floor(rest/2)
  let bit = rest - 2*floor(rest/2)
  let vb = bit*vddv
  alter vt1 dc = $&vb
  let rest = floor(rest/2)
  let bit = rest - 2*floor(rest/2)
  let vb = bit*vddv
  alter vt2 dc = $&vb
  let rest = floor(rest/2)
  let bit = rest - 2*floor(rest/2)
  let vb = bit*vddv
  alter vt3 dc = $&vb
  let rest = floor(rest/2)
  let bit = rest - 2*floor(rest/2)
  let vb = bit*vddv
  alter vt4 dc = $&vb
  let rest = floor(rest/2)
  let bit = rest - 2*floor(rest/2)
  let vb = bit*vddv
  alter vt5 dc = $&vb
  let rest = floor(rest/2)
  let bit = rest - 2*floor(rest/2)
  let vb = bit*vddv
  alter vt6 dc = $&vb
  let rest = floor(rest/2)
  let bit = rest - 2*floor(rest/2)
  let vb = bit*vddv
  alter vt7 dc = $&vb
  let rest = floor(rest/2)
  let bit = rest - 2*floor(rest/2)
  let vb = bit*vddv
  alter vt8 dc = $&vb
  let rest = floor(rest/2)
  let bit = rest - 2*floor(rest/2)
  let vb = bit*vddv
  alter vt9 dc = $&vb
  let rest = floor(rest/2)
  let bit = rest - 2*floor(rest/2)
  let vb = bit*vddv
  alter vt10 dc = $&vb

  * predicted flip point and half window, in mV
  let resmv = resolution[k]
  let pred = 0
  let half = 8
  if k > 0
    let j = 0
    while codes[j] <> refs[k]
      let j = j + 1
    end
    let slope = 0.5
    if k > 1
      let slope = flips[1] - flips[0]
    end
    if abs(code - refs[k]) > 300
      let slope = (flips[6] - flips[0])/256
    end
    let pred = flips[j] + (code - refs[k])*slope
    let half = 1 + 0.25*abs(pred - flips[j])
  end
  let lo = pred - half
  let hi = pred + half
  let phase = 0
  let nlevel = 0

  * phase 0 tests lo, phase 1 tests hi, each widening outwards until the
  * decision is the expected one, phase 2 bisects
  while phase < 3
    if phase = 0
      let x = lo
    end
    if phase = 1
      let x = hi
    end
    if phase = 2
      let x = (lo + hi)/2
    end
    let vhalf = x/2000
    alter vm dc = $&vhalf
    let vhalf = -x/2000
    alter vr dc = $&vhalf
    let tstart = tstop
    let tstop = tstop + 3*period
    stop when time = $&tstop
    if first = 1
      let first = 0
      tran 0.5n 100u
    else
      resume
    end

    * Should the transient stop on 'timestep too small', it is started again
    * at this level, with six cycles to reach the periodic state.
    let tnow = time[length(time)-1]
    if tnow < tstop - period
      echo "transient stopped at $&tnow, started again"
      let restarts = restarts + 1
      delete all
      let tstop = 25n + 6*period
      stop when time = $&tstop
      tran 0.5n 100u
    end
    let cycles = cycles + 3
    let nlevel = nlevel + 1
    * dec is low when inm is above inr by more than the flip point
    let above = v(dec)[length(v(dec))-1] lt vddv/2
    if phase = 2
      if above
        let hi = x
      else
        let lo = x
      end
      if hi - lo < resmv
        let phase = 3
      end
    end
    if phase = 1
      if above
        let phase = 2
      else
        let lo = hi
        let hi = hi + 2*half
        let half = 2*half
      end
    end
    if phase = 0
      if above
        let hi = lo
        let lo = lo - 2*half
        let half = 2*half
      else
        let phase = 1
      end
    end
    if nlevel > 40
      echo "code $&code: no flip point within 40 levels"
      quit 1
    end
  end
  let flips[k] = (lo + hi)/2
  let levels[k] = nlevel
  let fk = flips[k]
  echo "code $&code flip_mv $&fk levels $&nlevel"
  let k = k + 1
end

* ============================================================================
* Energy at mid-scale, 1 mV below the flip point
* ============================================================================
alter vt0 dc = 0
alter vt1 dc = 0
alter vt2 dc = 0
alter vt3 dc = 0
alter vt4 dc = 0
alter vt5 dc = 0
alter vt6 dc = 0
alter vt7 dc = 0
alter vt8 dc = 0
alter vt9 dc = 0
alter vt10 dc = $&vddv
let x = flips[0] - 1
let vhalf = x/2000
alter vm dc = $&vhalf
let vhalf = -x/2000
alter vr dc = $&vhalf
let tfrom = tstop + 2*period
let tstop = tstop + 4*period
stop when time = $&tstop
resume
meas tran qdecide integ i(vdd_a) from=$&tfrom to=$&tstop
let energy = -qdecide*vddv*1e12/2
echo "energy_pj = $&energy"

* ============================================================================
* Figures
* ============================================================================
let offset = flips[0]
let lsb = flips[1] - flips[0]
echo "offset_mv = $&offset"

* adjacent pairs: 1024/1025, 1023/1024, 1055/1056, 1279/1280
compose lower values 0 2 3 5
compose upper values 1 0 4 6
let stepmax = -1e3
let stepmin = 1e3
let k = 0
while k < length(lower)
  let i = lower[k]
  let j = upper[k]
  let step = flips[j] - flips[i]
  if step > stepmax
    let stepmax = step
  end
  if step < stepmin
    let stepmin = step
  end
  let k = k + 1
end
echo "trim_step_mv = $&stepmax"
echo "trim_backstep_mv = $&stepmin"

* coverage: (span of the lower group + one fine step) / step of the bit above
* boundary     base  all-ones below  bit set
* 5 (fine)     1024  1055            1056
* 8 (mid)      1024  1279            1280
* 10 (coarse)  0     1023            1024
* The coarse bits are binary on the node itself, so bit 10 is covered by
* (3 + c)/4 of its step for a coverage c of bit 8, less than bit 9's
* (1 + c)/2. It is printed apart.
compose cbase values 0 0 7
compose cones values 3 5 2
compose cbit  values 4 6 0
let covmin = 1e3
let covcoarse = 1e3
let k = 0
while k < length(cbase)
  let b = cbase[k]
  let o = cones[k]
  let s = cbit[k]
  let cover = (flips[o] - flips[b] + lsb)/(flips[s] - flips[b])
  echo "boundary $&k coverage $&cover"
  if k < 2
    if cover < covmin
      let covmin = cover
    end
  else
    if cover < covcoarse
      let covcoarse = cover
    end
  end
  let k = k + 1
end
echo "trim_coverage_min = $&covmin"
echo "trim_coverage_coarse_min = $&covcoarse"

let rangeneg = flips[0] - flips[7]
let rangepos = flips[8] - flips[0]
let range = rangepos
if rangeneg < range
  let range = rangeneg
end
echo "trim_range_neg_mv = $&rangeneg"
echo "trim_range_pos_mv = $&rangepos"
echo "trim_range_mv = $&range"
let stepcounts = stepmax/countmv
let rangecounts = range/countmv
echo "trim_step_counts = $&stepcounts"
echo "trim_range_counts = $&rangecounts"
echo "decisions = $&cycles"
echo "restarts = $&restarts"
quit 0
.endc

.end
