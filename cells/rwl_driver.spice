* ----------------------------------------------------------------------------
* rwl_driver.spice  Gated read word-line drivers, with and without select
* ----------------------------------------------------------------------------

.subckt rwl_driver x mask sel eval rwl vrwl vdd vss

* ============================================================================
* Input select
* ============================================================================

XSIN selb sel vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XSIP selb sel vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* x when sel = 1
XTXN x sel  row vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.051p ps=1.28u pd=0.64u
XTXP x selb row vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.051p ps=1.28u pd=0.64u

* mask when sel = 0
XTMN mask selb row vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.051p ps=1.28u pd=0.64u
XTMP mask sel  row vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.051p ps=1.28u pd=0.64u

* ============================================================================
* Gate with eval
* ============================================================================

* small eval input, because eval fans out to every driver
XNAP off  row  vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.051p ps=1.28u pd=0.64u
XNBP off  eval vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.64u
XNAN off  eval nst vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.64u pd=0.98u
XNBN nst  row  vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.051p ps=1.28u pd=0.64u

XENN on off vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XENP on off vdd vdd sg13_lv_pmos w=0.6u  l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* ============================================================================
* Output stage
* ============================================================================

* The NMOS pull-up, its gate at vdd level, gives the fast start of the rise.
* Near the top its overdrive is only vdd - vrwl, about 0.4 V at ss_cold and
* sf_hot, and XPP finishes the line there.
XPU vrwl on  rwl vss sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XPP vrwl off rwl vdd sg13_lv_pmos w=1u   l=0.13u as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
XPD rwl  off vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* driver to row, about 15 um
Cw_rwl rwl vss 3f

* charge return to vrwl
* XCK is charged to vdd while the line is low and is switched onto vrwl as
* the line rises, so each line brings back most of the charge it takes from
* vrwl (at tt a row takes 4.9 fC net a cycle). A larger XCK returns more
* than the lines take at the cold corners and lifts vrwl, which the bias
* can't pull down.
XKP kick on  vdd  vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XKQ kick off vrwl vdd sg13_lv_pmos w=0.8u  l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
XCK kick vss cap_cmim w=3.5u l=3.5u

.ends rwl_driver

.subckt rwl_gate en eval rwl vrwl vdd vss

* ============================================================================
* Gate with eval
* ============================================================================

XNAP off  en   vdd vdd sg13_lv_pmos w=0.3u  l=0.13u as=0.102p ad=0.051p ps=1.28u pd=0.64u
XNBP off  eval vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.64u
XNAN off  eval nst vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.64u pd=0.98u
XNBN nst  en   vss vss sg13_lv_nmos w=0.3u  l=0.13u as=0.102p ad=0.051p ps=1.28u pd=0.64u

XENN on off vss vss sg13_lv_nmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XENP on off vdd vdd sg13_lv_pmos w=0.6u  l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* ============================================================================
* Output stage
* ============================================================================

XPU vrwl on  rwl vss sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XPP vrwl off rwl vdd sg13_lv_pmos w=1u   l=0.13u as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
XPD rwl  off vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* driver to row, about 15 um
Cw_rwl rwl vss 3f

* charge return to vrwl
XKP kick on  vdd  vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XKQ kick off vrwl vdd sg13_lv_pmos w=0.8u  l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
XCK kick vss cap_cmim w=3.5u l=3.5u

.ends rwl_gate
