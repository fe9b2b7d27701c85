Algaro supply drift bench: calibration at 1.32 V, threshold and decisions at 1.08 V
* ============================================================================
* decide_drift.sp  Whole circuit calibrated at one supply, deciding at the other
* ============================================================================
* The supply steps from vcal to vop in the high half after done rises, 17 ns
* after the clock edge, once the first write pulse has closed.

.param period = 40n
.param vcal   = 1.32
.param vop    = 1.08
.param searches = 1
* done comes 8 + 16/g * (s + 3) cycles after reset, g = gcd(K, 16), s = g/2 or 1
.param drift_g = {kcode - 2*floor(kcode/2) > 0.5 ? 1 : floor(kcode/2) - 2*floor(kcode/4) > 0.5 ? 2 : floor(kcode/4) - 2*floor(kcode/8) > 0.5 ? 4 : 8}
.param drift_s = {drift_g > 1.5 ? drift_g / 2 : 1}
.param tdrift  = {(8 + 16 / drift_g * (drift_s + 3)) * period + 17n}
.include decide_body.spice

.end
