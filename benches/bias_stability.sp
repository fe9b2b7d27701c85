Algaro bias_stability testbench: load-step response of the word-line level
* ----------------------------------------------------------------------------
* bias_stability.sp  Small load steps on vrwl, unloaded and loaded
* ----------------------------------------------------------------------------
* Two copies of the bias, one idle and one with a standing load of 2 uA,
* near the 3 uA mean that 26 rising lines take from it at tt. Each gets a
* 0.2 uA load step at 20 us and loses it at 60 us. A second-order loop with
* a phase margin of 45 degrees overshoots by about 23 %.

.option method=gear reltol=1e-4

Vdd vdd 0 {vdd}

* idle
XBU vu vdd 0 rwl_bias
Isu vu 0 pwl(0 0 20u 0 20.01u 0.2u 60u 0.2u 60.01u 0)

* loaded
XBL vl vdd 0 rwl_bias
Ill vl 0 2u
Isl vl 0 pwl(0 0 20u 0 20.01u 0.2u 60u 0.2u 60.01u 0)

.save v(vu) v(vl)

.control
tran 10n 100u
meas tran u0    avg v(vu) from=18u to=20u
meas tran u_min min v(vu) from=20u to=60u
meas tran u_end avg v(vu) from=58u to=60u
let u_near = u_min + 0.02*(u0-u_min)
meas tran u_tmin when v(vu)=$&u_near rise=1 td=20u
meas tran u_max max v(vu) from=$&u_tmin to=60u
meas tran l0    avg v(vl) from=18u to=20u
meas tran l_min min v(vl) from=20u to=60u
meas tran l_end avg v(vl) from=58u to=60u
let l_near = l_min + 0.02*(l0-l_min)
meas tran l_tmin when v(vl)=$&l_near rise=1 td=20u
meas tran l_max max v(vl) from=$&l_tmin to=60u
meas tran u_t   when v(vu)=u_end rise=1 td=20u
meas tran l_t   when v(vl)=l_end rise=1 td=20u
let overshoot_unloaded_pct = 100*(u_max-u_end)/(u_end-u_min)
let overshoot_loaded_pct   = 100*(l_max-l_end)/(l_end-l_min)
let step_unloaded_mv = (u0-u_min)*1e3
let step_loaded_mv   = (l0-l_min)*1e3
let recovery_unloaded_us = (u_t-20u)*1e6
let recovery_loaded_us   = (l_t-20u)*1e6
echo "overshoot_unloaded_pct = $&overshoot_unloaded_pct"
echo "overshoot_loaded_pct = $&overshoot_loaded_pct"
echo "step_unloaded_mv = $&step_unloaded_mv"
echo "step_loaded_mv = $&step_loaded_mv"
echo "recovery_unloaded_us = $&recovery_unloaded_us"
echo "recovery_loaded_us = $&recovery_loaded_us"
.endc

.end
