Algaro bias_startup testbench: word-line level from power-up
* ----------------------------------------------------------------------------
* bias_startup.sp  Supply ramps of 0.1, 1 and 20 us
* ----------------------------------------------------------------------------
* Each copy of the bias starts from zero charge on its own ramp. The levels
* they reach must agree. Settling to 1 % of the final level is timed from
* the end of the 0.1 and 1 us ramps and from the start of the 20 us one,
* which the level follows.

.option method=gear reltol=1e-4

Vf vf 0 pwl(0 0 0.1u {vdd})
Vm vm 0 pwl(0 0 1u {vdd})
Vs vs 0 pwl(0 0 20u {vdd})

XBF lf vf 0 rwl_bias
XBM lm vm 0 rwl_bias
XBS ls vs 0 rwl_bias

.save v(lf) v(lm) v(ls) i(Vm)

.control
tran 20n 80u uic
meas tran f_end avg v(lf) from=75u to=80u
meas tran m_end avg v(lm) from=75u to=80u
meas tran s_end avg v(ls) from=75u to=80u
meas tran i_end avg i(Vm) from=75u to=80u
let f_lo = 0.99*f_end
let m_lo = 0.99*m_end
let s_lo = 0.99*s_end
meas tran f_t when v(lf)=$&f_lo rise=last
meas tran m_t when v(lm)=$&m_lo rise=last
meas tran s_t when v(ls)=$&s_lo rise=last
let settle_fast_us = (f_t-0.1u)*1e6
let settle_us      = (m_t-1u)*1e6
let settle_slow_us = s_t*1e6
let spread_mv = (max(max(f_end,m_end),s_end)-min(min(f_end,m_end),s_end))*1e3
let vrwl_v  = m_end
let bias_ua = -i_end*1e6
echo "settle_fast_us = $&settle_fast_us"
echo "settle_us = $&settle_us"
echo "settle_slow_us = $&settle_slow_us"
echo "spread_mv = $&spread_mv"
echo "level_fast_v = $&f_end"
echo "level_slow_v = $&s_end"
echo "vrwl_v = $&vrwl_v"
echo "bias_ua = $&bias_ua"
.endc

.end
