* ----------------------------------------------------------------------------
* rwl_driver.spice  Gated full-swing read word-line drivers
* ----------------------------------------------------------------------------
* The word line drives only the row switch of one cell (0.3 um), so
* minimum devices give a rise of about 0.2 ns, well under the precharge
* hold.

.subckt rwl_driver x mask sel eval rwl rwlb vdd vss

* ============================================================================
* Input select
* ============================================================================

XSIN selb sel vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XSIP selb sel vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* x when sel = 1
XTXN x sel  row vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.64u
XTXP x selb row vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.64u

* mask when sel = 0
XTMN mask selb row vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.64u
XTMP mask sel  row vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.64u

* ============================================================================
* Gate with eval and output
* ============================================================================

* small eval input, because eval fans out to every driver
XNAP rwlb row  vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.64u
XNBP rwlb eval vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.64u
XNAN rwlb eval nst vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.64u pd=0.98u
XNBN nst  row  vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.64u

XOP  rwl  rwlb vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XON  rwl  rwlb vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* driver to the row's switch and dummy, about 5 um each line
* The drivers abut the column on its bitline side, where each row's switch
* and dummy sit. At 15 um the complement line alone added 4.5 fJ a line
* and a decision at K = 12 passed 1 pJ.
Cw_rwl  rwl  vss 1f
Cw_rwlb rwlb vss 1f

.ends rwl_driver

* ============================================================================
* Gate-only driver
* ============================================================================
* Replica, half and timing lines need no input select. The output stage is
* the row driver's, so every word line has the same edge.

.subckt rwl_gate en eval rwl rwlb vdd vss

XNAP rwlb en   vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.64u
XNBP rwlb eval vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.64u
XNAN rwlb eval nst vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.64u pd=0.98u
XNBN nst  en   vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.64u

XOP  rwl  rwlb vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XON  rwl  rwlb vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

Cw_rwl  rwl  vss 1f
Cw_rwlb rwlb vss 1f

.ends rwl_gate
