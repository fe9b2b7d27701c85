Algaro decide50 bench: calibration and decisions at 50 MHz
* ============================================================================
* decide50.sp  Whole circuit at 50 MHz, decisions only
* ============================================================================
* No threshold search: at 50 MHz the coupling step cannot land inside the
* evaluation, and this bench judges the decisions alone.

.param period   = 20n
.param vcal     = {vdd}
.param vop      = {vdd}
.param tdrift   = {period}
.param searches = 0
.include decide_body.spice

.end
