Algaro read-port model check: quasi-static, rfmode=1 and sectioned
* ----------------------------------------------------------------------------
* read_models.sp  Read port under three device models
* ----------------------------------------------------------------------------
* Each model gets its own timing line (two ports) and two bitlines (8 and
* 9 ports), all held in precharge 2.0 ns past the word-line rise as in the
* column. The lines are read where each timing line crosses vdd/2.

.option method=gear reltol=1e-4 rshunt=1e12

* ============================================================================
* Read ports
* ============================================================================

* cell's read port, quasi-static kit model
.subckt port_qs bl rwl vrwl vdd
xrp  rn   vdd  vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xrn  rn   vdd  0   0   sg13_lv_nmos w=0.50u l=0.13u as=0.170p ad=0.085p ps=1.68u pd=0.84u
xrat rmid vrwl rn  0   sg13_lv_nmos w=0.50u l=8u    ng=2 as=0.170p ad=0.095p ps=2.36u pd=1.26u
xrsw bl   rwl  rmid 0  sg13_lv_nmos w=0.30u l=0.13u as=0.051p ad=0.102p ps=0.64u pd=1.28u
.ends port_qs

* the same with the long device's non-quasi-static charge (rfmode=1)
* Note that rfmode=1 also widens the charge model by about 0.48 um and adds
* gate, bulk and junction resistances meant for RF layouts.
.subckt port_rf bl rwl vrwl vdd
xrp  rn   vdd  vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xrn  rn   vdd  0   0   sg13_lv_nmos w=0.50u l=0.13u as=0.170p ad=0.085p ps=1.68u pd=0.84u
* junctions left to the kit, which sizes them for the RF layout
xrat rmid vrwl rn  0   sg13_lv_nmos w=0.50u l=8u    ng=2 rfmode=1
xrsw bl   rwl  rmid 0  sg13_lv_nmos w=0.30u l=0.13u as=0.051p ad=0.102p ps=0.64u pd=1.28u
.ends port_rf

* the same with the long device in eight 1 um sections
* The kit models each section as a 1 um device, whose own parameters give
* about 35 % less current than the 8 um device, so only the step compares.
.subckt port_sec bl rwl vrwl vdd
xrp  rn   vdd  vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xrn  rn   vdd  0   0   sg13_lv_nmos w=0.50u l=0.13u as=0.170p ad=0.085p ps=1.68u pd=0.84u
xs0  rmid vrwl s1   0   sg13_lv_nmos w=0.50u l=1u    ng=2 as=0.001p ad=0.095p ps=0.01u pd=1.26u
xs1  s1   vrwl s2   0   sg13_lv_nmos w=0.50u l=1u    ng=2 as=0.001p ad=0.001p ps=0.01u pd=0.01u
xs2  s2   vrwl s3   0   sg13_lv_nmos w=0.50u l=1u    ng=2 as=0.001p ad=0.001p ps=0.01u pd=0.01u
xs3  s3   vrwl s4   0   sg13_lv_nmos w=0.50u l=1u    ng=2 as=0.001p ad=0.001p ps=0.01u pd=0.01u
xs4  s4   vrwl s5   0   sg13_lv_nmos w=0.50u l=1u    ng=2 as=0.001p ad=0.001p ps=0.01u pd=0.01u
xs5  s5   vrwl s6   0   sg13_lv_nmos w=0.50u l=1u    ng=2 as=0.001p ad=0.001p ps=0.01u pd=0.01u
xs6  s6   vrwl s7   0   sg13_lv_nmos w=0.50u l=1u    ng=2 as=0.001p ad=0.001p ps=0.01u pd=0.01u
xs7  s7   vrwl rn   0   sg13_lv_nmos w=0.50u l=1u    ng=2 as=0.170p ad=0.001p ps=2.36u pd=0.01u
xrsw bl   rwl  rmid 0  sg13_lv_nmos w=0.30u l=0.13u as=0.051p ad=0.102p ps=0.64u pd=1.28u
.ends port_sec

* ============================================================================
* Supplies, level and phases
* ============================================================================

vdd_a  vdd    0 {vdd}
vbench vbench 0 {vdd}
xbias  vrwl vdd 0 rwl_bias

* Each model's gate line is fed through 1 kOhm, so the groups do not
* couple through vrwl. Tied straight to the bias, the rfmode=1 group
* stopped the run at its first time step (trouble with node tbl_rf).
rgate_qs  vrwl vrwl_qs  1k
rgate_rf  vrwl vrwl_rf  1k
rgate_sec vrwl vrwl_sec 1k

* word lines rise at 20 ns, precharge released 2.0 ns after they settle
vwl wl_s 0 pwl(0 0 20n 0 20.1n {vdd})
vpb pb_s 0 pwl(0 0 22.2n 0 22.3n {vdd})
xbwl rwl wl_s vbench 0 sg13g2_buf_4
xbpb pre_b pb_s vbench 0 sg13g2_buf_4

* ============================================================================
* Lines, quasi-static kit model
* ============================================================================

xpt_qs tbl_qs pre_b vdd vdd sg13_lv_pmos w=0.8u l=0.13u as=0.27p ad=0.27p ps=2.28u pd=2.28u
xct_qs tbl_qs 0 cap_cmim w=1.75u l=1.75u
cwt_qs tbl_qs 0 2f
* trip detector's first inverter as the timing line's load
xdn_qs td_qs tbl_qs 0   0   sg13_lv_nmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xdp_qs td_qs tbl_qs vdd vdd sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xt0_qs tbl_qs rwl vrwl_qs vdd port_qs
xt1_qs tbl_qs rwl vrwl_qs vdd port_qs

xpa_qs rbla_qs pre_b vdd vdd sg13_lv_pmos w=4.8u l=0.13u ng=4 as=0.61p ad=0.41p ps=4.21u pd=2.81u
xca_qs rbla_qs 0 cap_cmim w=11u l=11u
cwa_qs rbla_qs 0 18f
xa0_qs rbla_qs rwl vrwl_qs vdd port_qs
xa1_qs rbla_qs rwl vrwl_qs vdd port_qs
xa2_qs rbla_qs rwl vrwl_qs vdd port_qs
xa3_qs rbla_qs rwl vrwl_qs vdd port_qs
xa4_qs rbla_qs rwl vrwl_qs vdd port_qs
xa5_qs rbla_qs rwl vrwl_qs vdd port_qs
xa6_qs rbla_qs rwl vrwl_qs vdd port_qs
xa7_qs rbla_qs rwl vrwl_qs vdd port_qs

xpb_qs rblb_qs pre_b vdd vdd sg13_lv_pmos w=4.8u l=0.13u ng=4 as=0.61p ad=0.41p ps=4.21u pd=2.81u
xcb_qs rblb_qs 0 cap_cmim w=11u l=11u
cwb_qs rblb_qs 0 18f
xb0_qs rblb_qs rwl vrwl_qs vdd port_qs
xb1_qs rblb_qs rwl vrwl_qs vdd port_qs
xb2_qs rblb_qs rwl vrwl_qs vdd port_qs
xb3_qs rblb_qs rwl vrwl_qs vdd port_qs
xb4_qs rblb_qs rwl vrwl_qs vdd port_qs
xb5_qs rblb_qs rwl vrwl_qs vdd port_qs
xb6_qs rblb_qs rwl vrwl_qs vdd port_qs
xb7_qs rblb_qs rwl vrwl_qs vdd port_qs
xb8_qs rblb_qs rwl vrwl_qs vdd port_qs

* ============================================================================
* Lines, kit model with rfmode=1
* ============================================================================

xpt_rf tbl_rf pre_b vdd vdd sg13_lv_pmos w=0.8u l=0.13u as=0.27p ad=0.27p ps=2.28u pd=2.28u
xct_rf tbl_rf 0 cap_cmim w=1.75u l=1.75u
cwt_rf tbl_rf 0 2f
* trip detector's first inverter as the timing line's load
xdn_rf td_rf tbl_rf 0   0   sg13_lv_nmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xdp_rf td_rf tbl_rf vdd vdd sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xt0_rf tbl_rf rwl vrwl_rf vdd port_rf
xt1_rf tbl_rf rwl vrwl_rf vdd port_rf

xpa_rf rbla_rf pre_b vdd vdd sg13_lv_pmos w=4.8u l=0.13u ng=4 as=0.61p ad=0.41p ps=4.21u pd=2.81u
xca_rf rbla_rf 0 cap_cmim w=11u l=11u
cwa_rf rbla_rf 0 18f
xa0_rf rbla_rf rwl vrwl_rf vdd port_rf
xa1_rf rbla_rf rwl vrwl_rf vdd port_rf
xa2_rf rbla_rf rwl vrwl_rf vdd port_rf
xa3_rf rbla_rf rwl vrwl_rf vdd port_rf
xa4_rf rbla_rf rwl vrwl_rf vdd port_rf
xa5_rf rbla_rf rwl vrwl_rf vdd port_rf
xa6_rf rbla_rf rwl vrwl_rf vdd port_rf
xa7_rf rbla_rf rwl vrwl_rf vdd port_rf

xpb_rf rblb_rf pre_b vdd vdd sg13_lv_pmos w=4.8u l=0.13u ng=4 as=0.61p ad=0.41p ps=4.21u pd=2.81u
xcb_rf rblb_rf 0 cap_cmim w=11u l=11u
cwb_rf rblb_rf 0 18f
xb0_rf rblb_rf rwl vrwl_rf vdd port_rf
xb1_rf rblb_rf rwl vrwl_rf vdd port_rf
xb2_rf rblb_rf rwl vrwl_rf vdd port_rf
xb3_rf rblb_rf rwl vrwl_rf vdd port_rf
xb4_rf rblb_rf rwl vrwl_rf vdd port_rf
xb5_rf rblb_rf rwl vrwl_rf vdd port_rf
xb6_rf rblb_rf rwl vrwl_rf vdd port_rf
xb7_rf rblb_rf rwl vrwl_rf vdd port_rf
xb8_rf rblb_rf rwl vrwl_rf vdd port_rf

* ============================================================================
* Lines, long device in eight series sections
* ============================================================================

xpt_sec tbl_sec pre_b vdd vdd sg13_lv_pmos w=0.8u l=0.13u as=0.27p ad=0.27p ps=2.28u pd=2.28u
xct_sec tbl_sec 0 cap_cmim w=1.75u l=1.75u
cwt_sec tbl_sec 0 2f
* trip detector's first inverter as the timing line's load
xdn_sec td_sec tbl_sec 0   0   sg13_lv_nmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xdp_sec td_sec tbl_sec vdd vdd sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xt0_sec tbl_sec rwl vrwl_sec vdd port_sec
xt1_sec tbl_sec rwl vrwl_sec vdd port_sec

xpa_sec rbla_sec pre_b vdd vdd sg13_lv_pmos w=4.8u l=0.13u ng=4 as=0.61p ad=0.41p ps=4.21u pd=2.81u
xca_sec rbla_sec 0 cap_cmim w=11u l=11u
cwa_sec rbla_sec 0 18f
xa0_sec rbla_sec rwl vrwl_sec vdd port_sec
xa1_sec rbla_sec rwl vrwl_sec vdd port_sec
xa2_sec rbla_sec rwl vrwl_sec vdd port_sec
xa3_sec rbla_sec rwl vrwl_sec vdd port_sec
xa4_sec rbla_sec rwl vrwl_sec vdd port_sec
xa5_sec rbla_sec rwl vrwl_sec vdd port_sec
xa6_sec rbla_sec rwl vrwl_sec vdd port_sec
xa7_sec rbla_sec rwl vrwl_sec vdd port_sec

xpb_sec rblb_sec pre_b vdd vdd sg13_lv_pmos w=4.8u l=0.13u ng=4 as=0.61p ad=0.41p ps=4.21u pd=2.81u
xcb_sec rblb_sec 0 cap_cmim w=11u l=11u
cwb_sec rblb_sec 0 18f
xb0_sec rblb_sec rwl vrwl_sec vdd port_sec
xb1_sec rblb_sec rwl vrwl_sec vdd port_sec
xb2_sec rblb_sec rwl vrwl_sec vdd port_sec
xb3_sec rblb_sec rwl vrwl_sec vdd port_sec
xb4_sec rblb_sec rwl vrwl_sec vdd port_sec
xb5_sec rblb_sec rwl vrwl_sec vdd port_sec
xb6_sec rblb_sec rwl vrwl_sec vdd port_sec
xb7_sec rblb_sec rwl vrwl_sec vdd port_sec
xb8_sec rblb_sec rwl vrwl_sec vdd port_sec

* ============================================================================
* Run and measures
* ============================================================================

.tran 0.02n 45n

.control
run
let half = 0.5*v(vdd)[0]
meas tran trip_qs when v(tbl_qs)=$&half fall=1 td=22.6n
meas tran va_qs find v(rbla_qs) when v(tbl_qs)=$&half fall=1 td=22.6n
meas tran vb_qs find v(rblb_qs) when v(tbl_qs)=$&half fall=1 td=22.6n
let window_qs = (trip_qs - 22.6e-9)*1e9
let step_qs = (va_qs - vb_qs)*1e3
meas tran trip_rf when v(tbl_rf)=$&half fall=1 td=22.6n
meas tran va_rf find v(rbla_rf) when v(tbl_rf)=$&half fall=1 td=22.6n
meas tran vb_rf find v(rblb_rf) when v(tbl_rf)=$&half fall=1 td=22.6n
let window_rf = (trip_rf - 22.6e-9)*1e9
let step_rf = (va_rf - vb_rf)*1e3
meas tran trip_sec when v(tbl_sec)=$&half fall=1 td=22.6n
meas tran va_sec find v(rbla_sec) when v(tbl_sec)=$&half fall=1 td=22.6n
meas tran vb_sec find v(rblb_sec) when v(tbl_sec)=$&half fall=1 td=22.6n
let window_sec = (trip_sec - 22.6e-9)*1e9
let step_sec = (va_sec - vb_sec)*1e3
let spread = abs(step_rf - step_qs)
if abs(step_sec - step_qs) > spread
  let spread = abs(step_sec - step_qs)
end
let spread_pct = 100*spread/step_qs
let rf_window_pct = 100*(window_rf - window_qs)/window_qs
echo "window_qs_ns = $&window_qs"
echo "step_qs_mv = $&step_qs"
echo "window_rf_ns = $&window_rf"
echo "step_rf_mv = $&step_rf"
echo "window_sec_ns = $&window_sec"
echo "step_sec_mv = $&step_sec"
echo "step_spread_pct = $&spread_pct"
echo "rf_window_change_pct = $&rf_window_pct"
.endc

.end
