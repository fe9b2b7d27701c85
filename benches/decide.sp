Algaro decide bench: calibration, threshold search and decisions at 25 MHz
* ============================================================================
* decide.sp  Whole circuit at 25 MHz, one mismatch draw a run
* ============================================================================

.param period   = 40n
.param vcal     = {vdd}
.param vop      = {vdd}
.param tdrift   = {period}
.param searches = 1
.include decide_body.spice

.end
