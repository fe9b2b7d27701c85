Algaro decide50 bench: calibration, threshold search and decisions at 50 MHz
* ============================================================================
* decide50.sp  Whole circuit at 50 MHz, one mismatch draw a run
* ============================================================================

.param period = 20n
.param vcal   = {vdd}
.param vop    = {vdd}
.param tdrift = {period}
.include decide_body.spice

.end
