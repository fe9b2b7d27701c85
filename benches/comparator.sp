Algaro comparator bench: offset, trim step and trim range
* ----------------------------------------------------------------------------
* comparator.sp  Comparator, trim and latch: offset and trim figures
* ----------------------------------------------------------------------------
* The flip point is the input difference V(inm) - V(inr) at which dec changes.
* Each point is found by bisection over single decisions, each a short
* transient from the reset state, so no decision leaves a memory in the next.

* input common mode at count K + 0.5, about 25 mV a count at 1.2 V
.param vcm = {vdd*(1-(kcode+0.5)*0.0208)}
.option gear reltol=1e-4

* ============================================================================
* Supplies
* ============================================================================
Vdut   vdd    0     {vdd}
Vbench vbench 0     {vdd}

* ============================================================================
* Inputs
* ============================================================================
* Each bitline is 150 fF. The 20 kOhm source lets a kick stay on the input
* through the decision and recovers it during reset.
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
Vst    st_src 0     pulse(0 {vdd} 2n 0.5n 0.5n 19.5n 40n)
Xbst   strobe st_src vbench 0 sg13g2_buf_4

Vt0    ts0    0     dc 0
Vt1    ts1    0     dc 0
Vt2    ts2    0     dc 0
Vt3    ts3    0     dc 0
Vt4    ts4    0     dc 0
Vt5    ts5    0     dc 0
Vt6    ts6    0     dc 0
Vt7    ts7    0     dc 0
Vt8    ts8    0     dc 0
Vt9    ts9    0     dc 0
Vt10   ts10   0     dc {vdd}
Xbt0   t0     ts0   vbench 0 sg13g2_buf_1
Xbt1   t1     ts1   vbench 0 sg13g2_buf_1
Xbt2   t2     ts2   vbench 0 sg13g2_buf_1
Xbt3   t3     ts3   vbench 0 sg13g2_buf_1
Xbt4   t4     ts4   vbench 0 sg13g2_buf_1
Xbt5   t5     ts5   vbench 0 sg13g2_buf_1
Xbt6   t6     ts6   vbench 0 sg13g2_buf_1
Xbt7   t7     ts7   vbench 0 sg13g2_buf_1
Xbt8   t8     ts8   vbench 0 sg13g2_buf_1
Xbt9   t9     ts9   vbench 0 sg13g2_buf_1
Xbt10  t10    ts10  vbench 0 sg13g2_buf_1

* ============================================================================
* Comparator, trim and latch
* ============================================================================
Xsa    inm inr strobe outm outr dm dr vdd 0 strongarm
Xtrim  dm dr t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 vdd 0 trim_bank
Xlatch outm outr dec decb vdd 0 sr_latch
Xload  decbuf dec vbench 0 sg13g2_buf_1

.ic v(dec)=0 v(decb)={vdd}
.save v(dec) v(strobe) v(outm) v(outr) i(vdut)

.control
set noaskquit

* Loop vectors live in the const plot; each transient's plot is dropped.
tran 20p 6n
let vtop = v(strobe)[length(v(strobe))-1]
set vddset = "$&vtop"
setplot const
destroy all
let vddv = $vddset

* ============================================================================
* Flip points
* ============================================================================
* Adjacent pairs: the LSB at mid-scale and inside the fine segment, and each
* segment boundary, where the overlap gives a step back. Then both ends.
compose codes values 1023 1024 1025 1026 1040 1041 1055 1056 1057 1279 1280 0 1 2046 2047
let ncode = length(codes)
let flips = vector(ncode)
let k = 0
repeat $&ncode
  let code = codes[k]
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
  let rest = floor(rest/2)

  let lo = -0.25
  let hi = 0.25
  repeat 15
    let mid = (lo + hi)/2
    let half = mid/2
    alter vm dc = $&half
    let half = -mid/2
    alter vr dc = $&half
    tran 20p 6n
    let dlast = v(dec)[length(v(dec))-1]
    set decset = "$&dlast"
    setplot const
    destroy all
    let d = $decset
    if d > vddv/2
      let lo = mid
    else
      let hi = mid
    end
  end
  let flips[k] = 1000*(lo + hi)/2
  let fk = flips[k]
  echo "code $&code flip_mv $&fk"
  let k = k + 1
end

* ============================================================================
* Figures
* ============================================================================
let steps = flips[1,ncode-1] - flips[0,ncode-2]
let adjacent = codes[1,ncode-1] - codes[0,ncode-2]
let stepmax = -1e3
let stepmin = 1e3
let k = 0
let nstep = ncode - 1
repeat $&nstep
  if adjacent[k] = 1
    if steps[k] > stepmax
      let stepmax = steps[k]
    end
    if steps[k] < stepmin
      let stepmin = steps[k]
    end
  end
  let k = k + 1
end
let offset = flips[1]
let rangeneg = flips[11] - flips[1]
let rangepos = flips[14] - flips[1]
echo "offset_mv = $&offset"
echo "trim_step_mv = $&stepmax"
echo "trim_backstep_mv = $&stepmin"
echo "trim_range_neg_mv = $&rangeneg"
echo "trim_range_pos_mv = $&rangepos"
let range = rangepos
if -rangeneg < range
  let range = -rangeneg
end
echo "trim_range_mv = $&range"

* ============================================================================
* Resolution and energy at code 1024
* ============================================================================
* 0.5 mV past the flip point each way; dec rises for the first, outm falls for
* the second.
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

let vd = offset/1000 - 0.5e-3
let half = vd/2
alter vm dc = $&half
let half = -vd/2
alter vr dc = $&half
tran 10p 6n
meas tran tone when v(dec) = $&vddv/2 rise = 1
meas tran tst when v(strobe) = $&vddv/2 rise = 1
let tres1 = (tone - tst)*1e9
set resset1 = "$&tres1"
setplot const
destroy all

let vd = offset/1000 + 0.5e-3
let half = vd/2
alter vm dc = $&half
let half = -vd/2
alter vr dc = $&half
tran 10p 82n
meas tran ttwo when v(outm) = $&vddv/2 fall = 1
meas tran tst when v(strobe) = $&vddv/2 rise = 1
let tres2 = (ttwo - tst)*1e9
meas tran qcycle integ i(vdut) from = 41n to = 81n
let ecycle = -qcycle*vddv*1e12
set resset2 = "$&tres2"
set energyset = "$&ecycle"
setplot const
destroy all
let tres1 = $resset1
let tres2 = $resset2
let energy = $energyset
let tres = tres1
if tres2 > tres
  let tres = tres2
end
echo "resolve_ns = $&tres"
echo "energy_pj = $&energy"
.endc

.end
