Algaro bias_load testbench: word-line level under the rows' load
* ----------------------------------------------------------------------------
* bias_load.sp  Word-line level with up to 26 lines rising at once
* ----------------------------------------------------------------------------

.option method=gear reltol=1e-4

* ============================================================================
* Supplies and inputs
* ============================================================================

Vdd   vdd    0 {vdd}
Vbias vdd_b  0 {vdd}
Vdrv  vdd_d  0 {vdd}
Vfbs  vfb_src 0 {vfb}
Rfb   vfb_src fbl 10k

* eval high 6 ns from 21 ns of every 40 ns cycle
Vev ev_src 0 pulse(0 {vdd} 21n 0.2n 0.2n 6n 40n)
XBEV eval ev_src vdd 0 sg13g2_buf_8
* 34 word-line drivers, about 140 um
Cw_eval eval 0 28f

* every row enabled in cycles 4 to 8, the timing line alone in the others
Vhv hv_src 0 pwl(0 0 160n 0 160.5n {vdd} 360n {vdd} 360.5n 0)
XBHV heavy hv_src vdd 0 sg13g2_buf_4

* precharge of the timing bitline, low during eval
Vpre pre_src 0 pulse({vdd} 0 21n 0.2n 0.2n 6n 40n)
XBPR pre_b pre_src vdd 0 sg13g2_buf_1

* ============================================================================
* Bias and timing line
* ============================================================================

XBI vrwl vdd_b 0 rwl_bias

XTD0 vdd eval trwl vrwl vdd 0 rwl_gate
XTD1 vdd eval trwl vrwl vdd 0 rwl_gate
XTD2 vdd eval trwl vrwl vdd 0 rwl_gate
XTD3 vdd eval trwl vrwl vdd 0 rwl_gate
XTR trwl pre_b trip vdd 0 timing_replica

* ============================================================================
* Rows
* ============================================================================
* Twelve main rows through the input select, twelve replica rows and the
* half row through gate-only drivers. Every cell holds weight 1 and reads
* onto a bitline held 0.2 V below vdd.

Vrbl rbl 0 {vdd-0.2}

* row 0 draws its supply and its level through sources of its own
Vmr vrwl vrwl_m0 0
XDM0 heavy 0 vdd_d eval rwlm0 vrwl_m0 vdd_d 0 rwl_driver
XCM0 vdd rbl rwlm0 0 vdd fbl vdd 0 vdd 0 st13t
XDM1 heavy 0 vdd eval rwlm1 vrwl vdd 0 rwl_driver
XCM1 vdd rbl rwlm1 0 vdd fbl vdd 0 vdd 0 st13t
XDM2 heavy 0 vdd eval rwlm2 vrwl vdd 0 rwl_driver
XCM2 vdd rbl rwlm2 0 vdd fbl vdd 0 vdd 0 st13t
XDM3 heavy 0 vdd eval rwlm3 vrwl vdd 0 rwl_driver
XCM3 vdd rbl rwlm3 0 vdd fbl vdd 0 vdd 0 st13t
XDM4 heavy 0 vdd eval rwlm4 vrwl vdd 0 rwl_driver
XCM4 vdd rbl rwlm4 0 vdd fbl vdd 0 vdd 0 st13t
XDM5 heavy 0 vdd eval rwlm5 vrwl vdd 0 rwl_driver
XCM5 vdd rbl rwlm5 0 vdd fbl vdd 0 vdd 0 st13t
XDM6 heavy 0 vdd eval rwlm6 vrwl vdd 0 rwl_driver
XCM6 vdd rbl rwlm6 0 vdd fbl vdd 0 vdd 0 st13t
XDM7 heavy 0 vdd eval rwlm7 vrwl vdd 0 rwl_driver
XCM7 vdd rbl rwlm7 0 vdd fbl vdd 0 vdd 0 st13t
XDM8 heavy 0 vdd eval rwlm8 vrwl vdd 0 rwl_driver
XCM8 vdd rbl rwlm8 0 vdd fbl vdd 0 vdd 0 st13t
XDM9 heavy 0 vdd eval rwlm9 vrwl vdd 0 rwl_driver
XCM9 vdd rbl rwlm9 0 vdd fbl vdd 0 vdd 0 st13t
XDM10 heavy 0 vdd eval rwlm10 vrwl vdd 0 rwl_driver
XCM10 vdd rbl rwlm10 0 vdd fbl vdd 0 vdd 0 st13t
XDM11 heavy 0 vdd eval rwlm11 vrwl vdd 0 rwl_driver
XCM11 vdd rbl rwlm11 0 vdd fbl vdd 0 vdd 0 st13t

XDR0 heavy eval rwlr0 vrwl vdd 0 rwl_gate
XCR0 vdd rbl rwlr0 0 vdd fbl vdd 0 vdd 0 st13t
XDR1 heavy eval rwlr1 vrwl vdd 0 rwl_gate
XCR1 vdd rbl rwlr1 0 vdd fbl vdd 0 vdd 0 st13t
XDR2 heavy eval rwlr2 vrwl vdd 0 rwl_gate
XCR2 vdd rbl rwlr2 0 vdd fbl vdd 0 vdd 0 st13t
XDR3 heavy eval rwlr3 vrwl vdd 0 rwl_gate
XCR3 vdd rbl rwlr3 0 vdd fbl vdd 0 vdd 0 st13t
XDR4 heavy eval rwlr4 vrwl vdd 0 rwl_gate
XCR4 vdd rbl rwlr4 0 vdd fbl vdd 0 vdd 0 st13t
XDR5 heavy eval rwlr5 vrwl vdd 0 rwl_gate
XCR5 vdd rbl rwlr5 0 vdd fbl vdd 0 vdd 0 st13t
XDR6 heavy eval rwlr6 vrwl vdd 0 rwl_gate
XCR6 vdd rbl rwlr6 0 vdd fbl vdd 0 vdd 0 st13t
XDR7 heavy eval rwlr7 vrwl vdd 0 rwl_gate
XCR7 vdd rbl rwlr7 0 vdd fbl vdd 0 vdd 0 st13t
XDR8 heavy eval rwlr8 vrwl vdd 0 rwl_gate
XCR8 vdd rbl rwlr8 0 vdd fbl vdd 0 vdd 0 st13t
XDR9 heavy eval rwlr9 vrwl vdd 0 rwl_gate
XCR9 vdd rbl rwlr9 0 vdd fbl vdd 0 vdd 0 st13t
XDR10 heavy eval rwlr10 vrwl vdd 0 rwl_gate
XCR10 vdd rbl rwlr10 0 vdd fbl vdd 0 vdd 0 st13t
XDR11 heavy eval rwlr11 vrwl vdd 0 rwl_gate
XCR11 vdd rbl rwlr11 0 vdd fbl vdd 0 vdd 0 st13t

XDH heavy eval rwlh vrwl vdd 0 rwl_gate
XHC rbl rwlh 0 vdd 0 half_cell

.ic v(xcm0.q)={vdd} v(xcm0.qb)=0 v(xcm1.q)={vdd} v(xcm1.qb)=0 v(xcm2.q)={vdd} v(xcm2.qb)=0 v(xcm3.q)={vdd} v(xcm3.qb)=0 v(xcm4.q)={vdd} v(xcm4.qb)=0 v(xcm5.q)={vdd} v(xcm5.qb)=0 v(xcm6.q)={vdd} v(xcm6.qb)=0 v(xcm7.q)={vdd} v(xcm7.qb)=0 v(xcm8.q)={vdd} v(xcm8.qb)=0 v(xcm9.q)={vdd} v(xcm9.qb)=0 v(xcm10.q)={vdd} v(xcm10.qb)=0 v(xcm11.q)={vdd} v(xcm11.qb)=0
.ic v(xcr0.q)={vdd} v(xcr0.qb)=0 v(xcr1.q)={vdd} v(xcr1.qb)=0 v(xcr2.q)={vdd} v(xcr2.qb)=0 v(xcr3.q)={vdd} v(xcr3.qb)=0 v(xcr4.q)={vdd} v(xcr4.qb)=0 v(xcr5.q)={vdd} v(xcr5.qb)=0 v(xcr6.q)={vdd} v(xcr6.qb)=0 v(xcr7.q)={vdd} v(xcr7.qb)=0 v(xcr8.q)={vdd} v(xcr8.qb)=0 v(xcr9.q)={vdd} v(xcr9.qb)=0 v(xcr10.q)={vdd} v(xcr10.qb)=0 v(xcr11.q)={vdd} v(xcr11.qb)=0

* ============================================================================
* Run and measures
* ============================================================================
* The level at 20 ns, before the first edge, is the unloaded one. Cycles 0
* to 3 and 9 load the level with the timing line alone, cycles 4 to 8 with
* all 26 lines; cycle n has its window from 40n+21 to 40n+27 ns, read from
* 1 ns after the edge, once the lines are up.

.save v(vrwl) v(rwlm0) v(trwl) v(eval) i(Vbias) i(Vdrv) i(Vmr)

.control
tran 0.1n 400n
meas tran v_dc      find v(vrwl) at=20n
meas tran v_light1  avg v(vrwl) from=142n to=147n
meas tran v_heavy1  avg v(vrwl) from=182n to=187n
meas tran v_heavy5  avg v(vrwl) from=342n to=347n
meas tran v_min     min v(vrwl) from=341n to=347n
meas tran v_light2  avg v(vrwl) from=382n to=387n
meas tran i_idle    avg i(Vbias) from=0n to=20n
meas tran q_vdd     integ i(Vdrv) from=320n to=360n
meas tran q_lvl     integ i(Vmr)  from=320n to=360n
meas tran top_m     max v(rwlm0) from=341n to=347n
meas tran top_t     max v(trwl)  from=341n to=347n
meas tran w_row     avg v(rwlm0) from=341n to=347n
meas tran w_tim     avg v(trwl)  from=341n to=347n
let lo_m = 0.1*top_m
let hi_m = 0.9*top_m
let lo_t = 0.1*top_t
let hi_t = 0.9*top_t
meas tran m10 when v(rwlm0)=$&lo_m rise=5
meas tran m90 when v(rwlm0)=$&hi_m rise=5
meas tran t10 when v(trwl)=$&lo_t rise=9
meas tran t90 when v(trwl)=$&hi_t rise=9
let vrwl_v          = v_dc
let vrwl_droop_mv   = (v_dc - v_heavy5)*1e3
let vrwl_dip_mv     = (v_dc - v_min)*1e3
let vrwl_light_mv   = (v_dc - v_light1)*1e3
let history_heavy_mv = (v_heavy1 - v_heavy5)*1e3
let history_light_mv = (v_light2 - v_light1)*1e3
let bias_ua         = -i_idle*1e6
let q_vdd_fc        = -q_vdd*1e15
let q_vrwl_fc       = q_lvl*1e15
let rise_row_ns     = (m90-m10)*1e9
let rise_timing_ns  = (t90-t10)*1e9
let row_lag_mv      = (v_heavy5 - w_row)*1e3
let timing_lag_mv   = (v_heavy5 - w_tim)*1e3
echo "vrwl_v = $&vrwl_v"
echo "vrwl_droop_mv = $&vrwl_droop_mv"
echo "vrwl_dip_mv = $&vrwl_dip_mv"
echo "vrwl_light_mv = $&vrwl_light_mv"
echo "history_heavy_mv = $&history_heavy_mv"
echo "history_light_mv = $&history_light_mv"
echo "bias_ua = $&bias_ua"
echo "q_vdd_fc = $&q_vdd_fc"
echo "q_vrwl_fc = $&q_vrwl_fc"
echo "rise_row_ns = $&rise_row_ns"
echo "rise_timing_ns = $&rise_timing_ns"
echo "row_lag_mv = $&row_lag_mv"
echo "timing_lag_mv = $&timing_lag_mv"
.endc

.end
