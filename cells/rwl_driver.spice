* ----------------------------------------------------------------------------
* rwl_driver.spice  Gated read word-line driver with input select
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
XENP on off vdd vdd sg13_lv_pmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u

* ============================================================================
* Output stage
* ============================================================================

* The pull-up is an NMOS with its gate at vdd level. A PMOS sourced from
* vrwl (about 0.45 to 0.55 V) passes only a few uA, far too slow for the
* 0.3 ns rise.
XPU vrwl on  rwl vss sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XPD rwl  off vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* driver to row, about 15 um
Cw_rwl rwl vss 3f

.ends rwl_driver
