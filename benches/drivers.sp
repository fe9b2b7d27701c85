Algaro drivers testbench
* ----------------------------------------------------------------------------
* drivers.sp  Phases, timing replica, word lines and bitlines
* ----------------------------------------------------------------------------
* Two bitlines with 8 and 9 enabled read ports give the step per count.
* Each block has its own supply source so that its charge can be read.

* 1 TOhm from every node to ground: at ss_cold the operating point failed
* on 'timestep too small' without it
.option method=gear reltol=1e-4 rshunt=1e12

* ============================================================================
* Supplies and inputs
* ============================================================================

Vbench vbench   0 {vdd}
Vpg    vdd_pg   0 {vdd}
Vtr    vdd_tr   0 {vdd}
Vbias  vdd_bias 0 {vdd}
Vdrv   vdd_drv  0 {vdd}
Vwr    vdd_wr   0 {vdd}
Vpc    vdd_pc   0 {vdd}
Vone   vdd_one  0 {vdd}
Vfbs   vfb_src  0 {vfb}
Rfb    vfb_src  vfb 10k

* clk rises at 1 ns of every 40 ns cycle. It starts high, so the operating
* point is found with the bitlines in precharge; started low, the floating
* lines made it fail at tt.
Vclk clk_src 0 pulse({vdd} 0 21n 0.5n 0.5n 19.5n 40n)
XBCK clk clk_src vbench 0 sg13g2_buf_4

* write row 0 in cycles 3 and 4, data 1 then 0
Vwsel wsel_src 0 pwl(0 0 80n 0 80.5n {vdd} 160n {vdd} 160.5n 0)
Vwbit wbit_src 0 pwl(0 0 80n 0 80.5n {vdd} 120n {vdd} 120.5n 0)
XBWS wsel0 wsel_src vbench 0 sg13g2_buf_1
XBWB wbit  wbit_src vbench 0 sg13g2_buf_1

* row inputs, all selected
Vsel vsel_src 0 {vdd}
XBSL vsel vsel_src vbench 0 sg13g2_buf_1

* ============================================================================
* Phases, bias, timing
* ============================================================================
* The word lines are full-swing and gate only the rows' short switches. The
* long devices' gates all sit on vrwl.

XPG clk wen trip pre_b eval strobe wp vdd_pg 0 phase_gen
XBI vrwl vdd_bias 0 rwl_bias
XTD vdd_tr eval trwl trwlb vdd_tr 0 rwl_gate
XTR trwl vrwl pre_b eval trip vdd_tr 0 timing_replica

* ============================================================================
* Bitlines with 8 and 9 enabled ports
* ============================================================================
* Every port holds weight 1. The ninth row of bitline b has its driver on
* its own supply so that one word line's charge can be read.

XPCA pre_b rbla vdd_pc 0 precharge
XPCB pre_b rblb vdd_pc 0 precharge
XCBA rbla 0 cap_cmim w=11u l=11u
XCBB rblb 0 cap_cmim w=11u l=11u
* 16 cells, about 80 um
Cw_rbla rbla 0 18f
Cw_rblb rblb 0 18f
Cw_vrwl vrwl 0 36f
* comparator input device
XLDA 0 rbla 0 0 sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XLDB 0 rblb 0 0 sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* bitline a, 8 rows enabled
XDa0 vsel eval rwla0 rwlba0 vdd_drv 0 rwl_gate
XPa0 rna0 vdd_drv vdd_drv vdd_drv sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XNa0 rna0 vdd_drv 0 0 sg13_lv_nmos w=0.50u l=0.13u as=0.170p ad=0.085p ps=1.68u pd=0.84u
XAa0 rma0 vrwl rna0 0 sg13_lv_nmos w=0.50u l=8u ng=2 as=0.170p ad=0.095p ps=2.36u pd=1.26u
XSa0 rbla rwla0 rma0 0 sg13_lv_nmos w=0.30u l=0.13u as=0.051p ad=0.102p ps=0.64u pd=1.28u
XMa0 rbla rwlba0 rbla 0 sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
Cw_rwla0 rwla0 0 3f
XDa1 vsel eval rwla1 rwlba1 vdd_drv 0 rwl_gate
XPa1 rna1 vdd_drv vdd_drv vdd_drv sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XNa1 rna1 vdd_drv 0 0 sg13_lv_nmos w=0.50u l=0.13u as=0.170p ad=0.085p ps=1.68u pd=0.84u
XAa1 rma1 vrwl rna1 0 sg13_lv_nmos w=0.50u l=8u ng=2 as=0.170p ad=0.095p ps=2.36u pd=1.26u
XSa1 rbla rwla1 rma1 0 sg13_lv_nmos w=0.30u l=0.13u as=0.051p ad=0.102p ps=0.64u pd=1.28u
XMa1 rbla rwlba1 rbla 0 sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
Cw_rwla1 rwla1 0 3f
XDa2 vsel eval rwla2 rwlba2 vdd_drv 0 rwl_gate
XPa2 rna2 vdd_drv vdd_drv vdd_drv sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XNa2 rna2 vdd_drv 0 0 sg13_lv_nmos w=0.50u l=0.13u as=0.170p ad=0.085p ps=1.68u pd=0.84u
XAa2 rma2 vrwl rna2 0 sg13_lv_nmos w=0.50u l=8u ng=2 as=0.170p ad=0.095p ps=2.36u pd=1.26u
XSa2 rbla rwla2 rma2 0 sg13_lv_nmos w=0.30u l=0.13u as=0.051p ad=0.102p ps=0.64u pd=1.28u
XMa2 rbla rwlba2 rbla 0 sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
Cw_rwla2 rwla2 0 3f
XDa3 vsel eval rwla3 rwlba3 vdd_drv 0 rwl_gate
XPa3 rna3 vdd_drv vdd_drv vdd_drv sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XNa3 rna3 vdd_drv 0 0 sg13_lv_nmos w=0.50u l=0.13u as=0.170p ad=0.085p ps=1.68u pd=0.84u
XAa3 rma3 vrwl rna3 0 sg13_lv_nmos w=0.50u l=8u ng=2 as=0.170p ad=0.095p ps=2.36u pd=1.26u
XSa3 rbla rwla3 rma3 0 sg13_lv_nmos w=0.30u l=0.13u as=0.051p ad=0.102p ps=0.64u pd=1.28u
XMa3 rbla rwlba3 rbla 0 sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
Cw_rwla3 rwla3 0 3f
XDa4 vsel eval rwla4 rwlba4 vdd_drv 0 rwl_gate
XPa4 rna4 vdd_drv vdd_drv vdd_drv sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XNa4 rna4 vdd_drv 0 0 sg13_lv_nmos w=0.50u l=0.13u as=0.170p ad=0.085p ps=1.68u pd=0.84u
XAa4 rma4 vrwl rna4 0 sg13_lv_nmos w=0.50u l=8u ng=2 as=0.170p ad=0.095p ps=2.36u pd=1.26u
XSa4 rbla rwla4 rma4 0 sg13_lv_nmos w=0.30u l=0.13u as=0.051p ad=0.102p ps=0.64u pd=1.28u
XMa4 rbla rwlba4 rbla 0 sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
Cw_rwla4 rwla4 0 3f
XDa5 vsel eval rwla5 rwlba5 vdd_drv 0 rwl_gate
XPa5 rna5 vdd_drv vdd_drv vdd_drv sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XNa5 rna5 vdd_drv 0 0 sg13_lv_nmos w=0.50u l=0.13u as=0.170p ad=0.085p ps=1.68u pd=0.84u
XAa5 rma5 vrwl rna5 0 sg13_lv_nmos w=0.50u l=8u ng=2 as=0.170p ad=0.095p ps=2.36u pd=1.26u
XSa5 rbla rwla5 rma5 0 sg13_lv_nmos w=0.30u l=0.13u as=0.051p ad=0.102p ps=0.64u pd=1.28u
XMa5 rbla rwlba5 rbla 0 sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
Cw_rwla5 rwla5 0 3f
XDa6 vsel eval rwla6 rwlba6 vdd_drv 0 rwl_gate
XPa6 rna6 vdd_drv vdd_drv vdd_drv sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XNa6 rna6 vdd_drv 0 0 sg13_lv_nmos w=0.50u l=0.13u as=0.170p ad=0.085p ps=1.68u pd=0.84u
XAa6 rma6 vrwl rna6 0 sg13_lv_nmos w=0.50u l=8u ng=2 as=0.170p ad=0.095p ps=2.36u pd=1.26u
XSa6 rbla rwla6 rma6 0 sg13_lv_nmos w=0.30u l=0.13u as=0.051p ad=0.102p ps=0.64u pd=1.28u
XMa6 rbla rwlba6 rbla 0 sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
Cw_rwla6 rwla6 0 3f
XDa7 vsel eval rwla7 rwlba7 vdd_drv 0 rwl_gate
XPa7 rna7 vdd_drv vdd_drv vdd_drv sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XNa7 rna7 vdd_drv 0 0 sg13_lv_nmos w=0.50u l=0.13u as=0.170p ad=0.085p ps=1.68u pd=0.84u
XAa7 rma7 vrwl rna7 0 sg13_lv_nmos w=0.50u l=8u ng=2 as=0.170p ad=0.095p ps=2.36u pd=1.26u
XSa7 rbla rwla7 rma7 0 sg13_lv_nmos w=0.30u l=0.13u as=0.051p ad=0.102p ps=0.64u pd=1.28u
XMa7 rbla rwlba7 rbla 0 sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
Cw_rwla7 rwla7 0 3f
XDa8 0 eval rwla8 rwlba8 vdd_drv 0 rwl_gate
XPa8 rna8 vdd_drv vdd_drv vdd_drv sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XNa8 rna8 vdd_drv 0 0 sg13_lv_nmos w=0.50u l=0.13u as=0.170p ad=0.085p ps=1.68u pd=0.84u
XAa8 rma8 vrwl rna8 0 sg13_lv_nmos w=0.50u l=8u ng=2 as=0.170p ad=0.095p ps=2.36u pd=1.26u
XSa8 rbla rwla8 rma8 0 sg13_lv_nmos w=0.30u l=0.13u as=0.051p ad=0.102p ps=0.64u pd=1.28u
XMa8 rbla rwlba8 rbla 0 sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
Cw_rwla8 rwla8 0 3f
XDa9 0 eval rwla9 rwlba9 vdd_drv 0 rwl_gate
XPa9 rna9 vdd_drv vdd_drv vdd_drv sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XNa9 rna9 vdd_drv 0 0 sg13_lv_nmos w=0.50u l=0.13u as=0.170p ad=0.085p ps=1.68u pd=0.84u
XAa9 rma9 vrwl rna9 0 sg13_lv_nmos w=0.50u l=8u ng=2 as=0.170p ad=0.095p ps=2.36u pd=1.26u
XSa9 rbla rwla9 rma9 0 sg13_lv_nmos w=0.30u l=0.13u as=0.051p ad=0.102p ps=0.64u pd=1.28u
XMa9 rbla rwlba9 rbla 0 sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
Cw_rwla9 rwla9 0 3f
XDa10 0 eval rwla10 rwlba10 vdd_drv 0 rwl_gate
XPa10 rna10 vdd_drv vdd_drv vdd_drv sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XNa10 rna10 vdd_drv 0 0 sg13_lv_nmos w=0.50u l=0.13u as=0.170p ad=0.085p ps=1.68u pd=0.84u
XAa10 rma10 vrwl rna10 0 sg13_lv_nmos w=0.50u l=8u ng=2 as=0.170p ad=0.095p ps=2.36u pd=1.26u
XSa10 rbla rwla10 rma10 0 sg13_lv_nmos w=0.30u l=0.13u as=0.051p ad=0.102p ps=0.64u pd=1.28u
XMa10 rbla rwlba10 rbla 0 sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
Cw_rwla10 rwla10 0 3f
XDa11 0 eval rwla11 rwlba11 vdd_drv 0 rwl_gate
XPa11 rna11 vdd_drv vdd_drv vdd_drv sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XNa11 rna11 vdd_drv 0 0 sg13_lv_nmos w=0.50u l=0.13u as=0.170p ad=0.085p ps=1.68u pd=0.84u
XAa11 rma11 vrwl rna11 0 sg13_lv_nmos w=0.50u l=8u ng=2 as=0.170p ad=0.095p ps=2.36u pd=1.26u
XSa11 rbla rwla11 rma11 0 sg13_lv_nmos w=0.30u l=0.13u as=0.051p ad=0.102p ps=0.64u pd=1.28u
XMa11 rbla rwlba11 rbla 0 sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
Cw_rwla11 rwla11 0 3f
XDa12 0 eval rwla12 rwlba12 vdd_drv 0 rwl_gate
XPa12 rna12 vdd_drv vdd_drv vdd_drv sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XNa12 rna12 vdd_drv 0 0 sg13_lv_nmos w=0.50u l=0.13u as=0.170p ad=0.085p ps=1.68u pd=0.84u
XAa12 rma12 vrwl rna12 0 sg13_lv_nmos w=0.50u l=8u ng=2 as=0.170p ad=0.095p ps=2.36u pd=1.26u
XSa12 rbla rwla12 rma12 0 sg13_lv_nmos w=0.30u l=0.13u as=0.051p ad=0.102p ps=0.64u pd=1.28u
XMa12 rbla rwlba12 rbla 0 sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
Cw_rwla12 rwla12 0 3f
XDa13 0 eval rwla13 rwlba13 vdd_drv 0 rwl_gate
XPa13 rna13 vdd_drv vdd_drv vdd_drv sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XNa13 rna13 vdd_drv 0 0 sg13_lv_nmos w=0.50u l=0.13u as=0.170p ad=0.085p ps=1.68u pd=0.84u
XAa13 rma13 vrwl rna13 0 sg13_lv_nmos w=0.50u l=8u ng=2 as=0.170p ad=0.095p ps=2.36u pd=1.26u
XSa13 rbla rwla13 rma13 0 sg13_lv_nmos w=0.30u l=0.13u as=0.051p ad=0.102p ps=0.64u pd=1.28u
XMa13 rbla rwlba13 rbla 0 sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
Cw_rwla13 rwla13 0 3f
XDa14 0 eval rwla14 rwlba14 vdd_drv 0 rwl_gate
XPa14 rna14 vdd_drv vdd_drv vdd_drv sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XNa14 rna14 vdd_drv 0 0 sg13_lv_nmos w=0.50u l=0.13u as=0.170p ad=0.085p ps=1.68u pd=0.84u
XAa14 rma14 vrwl rna14 0 sg13_lv_nmos w=0.50u l=8u ng=2 as=0.170p ad=0.095p ps=2.36u pd=1.26u
XSa14 rbla rwla14 rma14 0 sg13_lv_nmos w=0.30u l=0.13u as=0.051p ad=0.102p ps=0.64u pd=1.28u
XMa14 rbla rwlba14 rbla 0 sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
Cw_rwla14 rwla14 0 3f
XDa15 0 eval rwla15 rwlba15 vdd_drv 0 rwl_gate
XPa15 rna15 vdd_drv vdd_drv vdd_drv sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XNa15 rna15 vdd_drv 0 0 sg13_lv_nmos w=0.50u l=0.13u as=0.170p ad=0.085p ps=1.68u pd=0.84u
XAa15 rma15 vrwl rna15 0 sg13_lv_nmos w=0.50u l=8u ng=2 as=0.170p ad=0.095p ps=2.36u pd=1.26u
XSa15 rbla rwla15 rma15 0 sg13_lv_nmos w=0.30u l=0.13u as=0.051p ad=0.102p ps=0.64u pd=1.28u
XMa15 rbla rwlba15 rbla 0 sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
Cw_rwla15 rwla15 0 3f

* bitline b, 9 rows enabled
XDb0 vsel eval rwlb0 rwlbb0 vdd_drv 0 rwl_gate
XPb0 rnb0 vdd_drv vdd_drv vdd_drv sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XNb0 rnb0 vdd_drv 0 0 sg13_lv_nmos w=0.50u l=0.13u as=0.170p ad=0.085p ps=1.68u pd=0.84u
XAb0 rmb0 vrwl rnb0 0 sg13_lv_nmos w=0.50u l=8u ng=2 as=0.170p ad=0.095p ps=2.36u pd=1.26u
XSb0 rblb rwlb0 rmb0 0 sg13_lv_nmos w=0.30u l=0.13u as=0.051p ad=0.102p ps=0.64u pd=1.28u
XMb0 rblb rwlbb0 rblb 0 sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
Cw_rwlb0 rwlb0 0 3f
XDb1 vsel eval rwlb1 rwlbb1 vdd_drv 0 rwl_gate
XPb1 rnb1 vdd_drv vdd_drv vdd_drv sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XNb1 rnb1 vdd_drv 0 0 sg13_lv_nmos w=0.50u l=0.13u as=0.170p ad=0.085p ps=1.68u pd=0.84u
XAb1 rmb1 vrwl rnb1 0 sg13_lv_nmos w=0.50u l=8u ng=2 as=0.170p ad=0.095p ps=2.36u pd=1.26u
XSb1 rblb rwlb1 rmb1 0 sg13_lv_nmos w=0.30u l=0.13u as=0.051p ad=0.102p ps=0.64u pd=1.28u
XMb1 rblb rwlbb1 rblb 0 sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
Cw_rwlb1 rwlb1 0 3f
XDb2 vsel eval rwlb2 rwlbb2 vdd_drv 0 rwl_gate
XPb2 rnb2 vdd_drv vdd_drv vdd_drv sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XNb2 rnb2 vdd_drv 0 0 sg13_lv_nmos w=0.50u l=0.13u as=0.170p ad=0.085p ps=1.68u pd=0.84u
XAb2 rmb2 vrwl rnb2 0 sg13_lv_nmos w=0.50u l=8u ng=2 as=0.170p ad=0.095p ps=2.36u pd=1.26u
XSb2 rblb rwlb2 rmb2 0 sg13_lv_nmos w=0.30u l=0.13u as=0.051p ad=0.102p ps=0.64u pd=1.28u
XMb2 rblb rwlbb2 rblb 0 sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
Cw_rwlb2 rwlb2 0 3f
XDb3 vsel eval rwlb3 rwlbb3 vdd_drv 0 rwl_gate
XPb3 rnb3 vdd_drv vdd_drv vdd_drv sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XNb3 rnb3 vdd_drv 0 0 sg13_lv_nmos w=0.50u l=0.13u as=0.170p ad=0.085p ps=1.68u pd=0.84u
XAb3 rmb3 vrwl rnb3 0 sg13_lv_nmos w=0.50u l=8u ng=2 as=0.170p ad=0.095p ps=2.36u pd=1.26u
XSb3 rblb rwlb3 rmb3 0 sg13_lv_nmos w=0.30u l=0.13u as=0.051p ad=0.102p ps=0.64u pd=1.28u
XMb3 rblb rwlbb3 rblb 0 sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
Cw_rwlb3 rwlb3 0 3f
XDb4 vsel eval rwlb4 rwlbb4 vdd_drv 0 rwl_gate
XPb4 rnb4 vdd_drv vdd_drv vdd_drv sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XNb4 rnb4 vdd_drv 0 0 sg13_lv_nmos w=0.50u l=0.13u as=0.170p ad=0.085p ps=1.68u pd=0.84u
XAb4 rmb4 vrwl rnb4 0 sg13_lv_nmos w=0.50u l=8u ng=2 as=0.170p ad=0.095p ps=2.36u pd=1.26u
XSb4 rblb rwlb4 rmb4 0 sg13_lv_nmos w=0.30u l=0.13u as=0.051p ad=0.102p ps=0.64u pd=1.28u
XMb4 rblb rwlbb4 rblb 0 sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
Cw_rwlb4 rwlb4 0 3f
XDb5 vsel eval rwlb5 rwlbb5 vdd_drv 0 rwl_gate
XPb5 rnb5 vdd_drv vdd_drv vdd_drv sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XNb5 rnb5 vdd_drv 0 0 sg13_lv_nmos w=0.50u l=0.13u as=0.170p ad=0.085p ps=1.68u pd=0.84u
XAb5 rmb5 vrwl rnb5 0 sg13_lv_nmos w=0.50u l=8u ng=2 as=0.170p ad=0.095p ps=2.36u pd=1.26u
XSb5 rblb rwlb5 rmb5 0 sg13_lv_nmos w=0.30u l=0.13u as=0.051p ad=0.102p ps=0.64u pd=1.28u
XMb5 rblb rwlbb5 rblb 0 sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
Cw_rwlb5 rwlb5 0 3f
XDb6 vsel eval rwlb6 rwlbb6 vdd_drv 0 rwl_gate
XPb6 rnb6 vdd_drv vdd_drv vdd_drv sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XNb6 rnb6 vdd_drv 0 0 sg13_lv_nmos w=0.50u l=0.13u as=0.170p ad=0.085p ps=1.68u pd=0.84u
XAb6 rmb6 vrwl rnb6 0 sg13_lv_nmos w=0.50u l=8u ng=2 as=0.170p ad=0.095p ps=2.36u pd=1.26u
XSb6 rblb rwlb6 rmb6 0 sg13_lv_nmos w=0.30u l=0.13u as=0.051p ad=0.102p ps=0.64u pd=1.28u
XMb6 rblb rwlbb6 rblb 0 sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
Cw_rwlb6 rwlb6 0 3f
XDb7 vsel eval rwlb7 rwlbb7 vdd_drv 0 rwl_gate
XPb7 rnb7 vdd_drv vdd_drv vdd_drv sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XNb7 rnb7 vdd_drv 0 0 sg13_lv_nmos w=0.50u l=0.13u as=0.170p ad=0.085p ps=1.68u pd=0.84u
XAb7 rmb7 vrwl rnb7 0 sg13_lv_nmos w=0.50u l=8u ng=2 as=0.170p ad=0.095p ps=2.36u pd=1.26u
XSb7 rblb rwlb7 rmb7 0 sg13_lv_nmos w=0.30u l=0.13u as=0.051p ad=0.102p ps=0.64u pd=1.28u
XMb7 rblb rwlbb7 rblb 0 sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
Cw_rwlb7 rwlb7 0 3f
XDb8 vsel eval rwlb8 rwlbb8 vdd_one 0 rwl_gate
XPb8 rnb8 vdd_drv vdd_drv vdd_drv sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XNb8 rnb8 vdd_drv 0 0 sg13_lv_nmos w=0.50u l=0.13u as=0.170p ad=0.085p ps=1.68u pd=0.84u
XAb8 rmb8 vrwl rnb8 0 sg13_lv_nmos w=0.50u l=8u ng=2 as=0.170p ad=0.095p ps=2.36u pd=1.26u
XSb8 rblb rwlb8 rmb8 0 sg13_lv_nmos w=0.30u l=0.13u as=0.051p ad=0.102p ps=0.64u pd=1.28u
XMb8 rblb rwlbb8 rblb 0 sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
Cw_rwlb8 rwlb8 0 3f
XDb9 0 eval rwlb9 rwlbb9 vdd_drv 0 rwl_gate
XPb9 rnb9 vdd_drv vdd_drv vdd_drv sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XNb9 rnb9 vdd_drv 0 0 sg13_lv_nmos w=0.50u l=0.13u as=0.170p ad=0.085p ps=1.68u pd=0.84u
XAb9 rmb9 vrwl rnb9 0 sg13_lv_nmos w=0.50u l=8u ng=2 as=0.170p ad=0.095p ps=2.36u pd=1.26u
XSb9 rblb rwlb9 rmb9 0 sg13_lv_nmos w=0.30u l=0.13u as=0.051p ad=0.102p ps=0.64u pd=1.28u
XMb9 rblb rwlbb9 rblb 0 sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
Cw_rwlb9 rwlb9 0 3f
XDb10 0 eval rwlb10 rwlbb10 vdd_drv 0 rwl_gate
XPb10 rnb10 vdd_drv vdd_drv vdd_drv sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XNb10 rnb10 vdd_drv 0 0 sg13_lv_nmos w=0.50u l=0.13u as=0.170p ad=0.085p ps=1.68u pd=0.84u
XAb10 rmb10 vrwl rnb10 0 sg13_lv_nmos w=0.50u l=8u ng=2 as=0.170p ad=0.095p ps=2.36u pd=1.26u
XSb10 rblb rwlb10 rmb10 0 sg13_lv_nmos w=0.30u l=0.13u as=0.051p ad=0.102p ps=0.64u pd=1.28u
XMb10 rblb rwlbb10 rblb 0 sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
Cw_rwlb10 rwlb10 0 3f
XDb11 0 eval rwlb11 rwlbb11 vdd_drv 0 rwl_gate
XPb11 rnb11 vdd_drv vdd_drv vdd_drv sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XNb11 rnb11 vdd_drv 0 0 sg13_lv_nmos w=0.50u l=0.13u as=0.170p ad=0.085p ps=1.68u pd=0.84u
XAb11 rmb11 vrwl rnb11 0 sg13_lv_nmos w=0.50u l=8u ng=2 as=0.170p ad=0.095p ps=2.36u pd=1.26u
XSb11 rblb rwlb11 rmb11 0 sg13_lv_nmos w=0.30u l=0.13u as=0.051p ad=0.102p ps=0.64u pd=1.28u
XMb11 rblb rwlbb11 rblb 0 sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
Cw_rwlb11 rwlb11 0 3f
XDb12 0 eval rwlb12 rwlbb12 vdd_drv 0 rwl_gate
XPb12 rnb12 vdd_drv vdd_drv vdd_drv sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XNb12 rnb12 vdd_drv 0 0 sg13_lv_nmos w=0.50u l=0.13u as=0.170p ad=0.085p ps=1.68u pd=0.84u
XAb12 rmb12 vrwl rnb12 0 sg13_lv_nmos w=0.50u l=8u ng=2 as=0.170p ad=0.095p ps=2.36u pd=1.26u
XSb12 rblb rwlb12 rmb12 0 sg13_lv_nmos w=0.30u l=0.13u as=0.051p ad=0.102p ps=0.64u pd=1.28u
XMb12 rblb rwlbb12 rblb 0 sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
Cw_rwlb12 rwlb12 0 3f
XDb13 0 eval rwlb13 rwlbb13 vdd_drv 0 rwl_gate
XPb13 rnb13 vdd_drv vdd_drv vdd_drv sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XNb13 rnb13 vdd_drv 0 0 sg13_lv_nmos w=0.50u l=0.13u as=0.170p ad=0.085p ps=1.68u pd=0.84u
XAb13 rmb13 vrwl rnb13 0 sg13_lv_nmos w=0.50u l=8u ng=2 as=0.170p ad=0.095p ps=2.36u pd=1.26u
XSb13 rblb rwlb13 rmb13 0 sg13_lv_nmos w=0.30u l=0.13u as=0.051p ad=0.102p ps=0.64u pd=1.28u
XMb13 rblb rwlbb13 rblb 0 sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
Cw_rwlb13 rwlb13 0 3f
XDb14 0 eval rwlb14 rwlbb14 vdd_drv 0 rwl_gate
XPb14 rnb14 vdd_drv vdd_drv vdd_drv sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XNb14 rnb14 vdd_drv 0 0 sg13_lv_nmos w=0.50u l=0.13u as=0.170p ad=0.085p ps=1.68u pd=0.84u
XAb14 rmb14 vrwl rnb14 0 sg13_lv_nmos w=0.50u l=8u ng=2 as=0.170p ad=0.095p ps=2.36u pd=1.26u
XSb14 rblb rwlb14 rmb14 0 sg13_lv_nmos w=0.30u l=0.13u as=0.051p ad=0.102p ps=0.64u pd=1.28u
XMb14 rblb rwlbb14 rblb 0 sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
Cw_rwlb14 rwlb14 0 3f
XDb15 0 eval rwlb15 rwlbb15 vdd_drv 0 rwl_gate
XPb15 rnb15 vdd_drv vdd_drv vdd_drv sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XNb15 rnb15 vdd_drv 0 0 sg13_lv_nmos w=0.50u l=0.13u as=0.170p ad=0.085p ps=1.68u pd=0.84u
XAb15 rmb15 vrwl rnb15 0 sg13_lv_nmos w=0.50u l=8u ng=2 as=0.170p ad=0.095p ps=2.36u pd=1.26u
XSb15 rblb rwlb15 rmb15 0 sg13_lv_nmos w=0.30u l=0.13u as=0.051p ad=0.102p ps=0.64u pd=1.28u
XMb15 rblb rwlbb15 rblb 0 sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
Cw_rwlb15 rwlb15 0 3f

* ============================================================================
* Write driver, row 0 active
* ============================================================================

XWD wsel0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ wbit wp wen vfb
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ wwlb0 wwlb1 wwlb2 wwlb3 wwlb4 wwlb5 wwlb6 wwlb7 wwlb8 wwlb9 wwlb10 wwlb11 wwlb12 wwlb13 wwlb14 wwlb15
+ fbl0 fbl1 fbl2 fbl3 fbl4 fbl5 fbl6 fbl7 fbl8 fbl9 fbl10 fbl11 fbl12 fbl13 fbl14 fbl15
+ inc0 inc1 inc2 inc3 inc4 inc5 inc6 inc7 inc8 inc9 inc10 inc11 inc12 inc13 inc14 inc15
+ wbl vdd_wr 0 write_driver

* estimated loads of two cells on each row line, sixteen on wbl
Cl_wwl0 wwl0 0 2f
Cl_wwlb0 wwlb0 0 2f
Cl_fbl0 fbl0 0 3f
Cl_inc0 inc0 0 3f
Cl_wwl1 wwl1 0 2f
Cl_wwlb1 wwlb1 0 2f
Cl_fbl1 fbl1 0 3f
Cl_inc1 inc1 0 3f
Cl_wwl2 wwl2 0 2f
Cl_wwlb2 wwlb2 0 2f
Cl_fbl2 fbl2 0 3f
Cl_inc2 inc2 0 3f
Cl_wwl3 wwl3 0 2f
Cl_wwlb3 wwlb3 0 2f
Cl_fbl3 fbl3 0 3f
Cl_inc3 inc3 0 3f
Cl_wwl4 wwl4 0 2f
Cl_wwlb4 wwlb4 0 2f
Cl_fbl4 fbl4 0 3f
Cl_inc4 inc4 0 3f
Cl_wwl5 wwl5 0 2f
Cl_wwlb5 wwlb5 0 2f
Cl_fbl5 fbl5 0 3f
Cl_inc5 inc5 0 3f
Cl_wwl6 wwl6 0 2f
Cl_wwlb6 wwlb6 0 2f
Cl_fbl6 fbl6 0 3f
Cl_inc6 inc6 0 3f
Cl_wwl7 wwl7 0 2f
Cl_wwlb7 wwlb7 0 2f
Cl_fbl7 fbl7 0 3f
Cl_inc7 inc7 0 3f
Cl_wwl8 wwl8 0 2f
Cl_wwlb8 wwlb8 0 2f
Cl_fbl8 fbl8 0 3f
Cl_inc8 inc8 0 3f
Cl_wwl9 wwl9 0 2f
Cl_wwlb9 wwlb9 0 2f
Cl_fbl9 fbl9 0 3f
Cl_inc9 inc9 0 3f
Cl_wwl10 wwl10 0 2f
Cl_wwlb10 wwlb10 0 2f
Cl_fbl10 fbl10 0 3f
Cl_inc10 inc10 0 3f
Cl_wwl11 wwl11 0 2f
Cl_wwlb11 wwlb11 0 2f
Cl_fbl11 fbl11 0 3f
Cl_inc11 inc11 0 3f
Cl_wwl12 wwl12 0 2f
Cl_wwlb12 wwlb12 0 2f
Cl_fbl12 fbl12 0 3f
Cl_inc12 inc12 0 3f
Cl_wwl13 wwl13 0 2f
Cl_wwlb13 wwlb13 0 2f
Cl_fbl13 fbl13 0 3f
Cl_inc13 inc13 0 3f
Cl_wwl14 wwl14 0 2f
Cl_wwlb14 wwlb14 0 2f
Cl_fbl14 fbl14 0 3f
Cl_inc14 inc14 0 3f
Cl_wwl15 wwl15 0 2f
Cl_wwlb15 wwlb15 0 2f
Cl_fbl15 fbl15 0 3f
Cl_inc15 inc15 0 3f
Cl_wbl wbl 0 8f
Cw_wbl wbl 0 16f

* ============================================================================
* Run and measures
* ============================================================================

.save v(vbench) v(clk) v(pre_b) v(eval) v(strobe) v(wp) v(trip) v(vrwl) v(rbla) v(rblb)
+ v(trwl) v(xtr.tbl) v(rwlb8) v(wwl0) v(vfb) v(fbl0)
+ i(Vpg) i(Vtr) i(Vbias) i(Vdrv) i(Vwr) i(Vpc) i(Vone)

.tran 0.1n 240n

.control
run

* settled cycle: clk rises at 201 ns, falls at 221 ns
let vsup = v(vbench)[0]
let half = 0.5*vsup
meas tran t_clkr when v(clk)=$&half rise=1 td=200n
meas tran t_clkf when v(clk)=$&half fall=1 td=200n
meas tran t_evr  when v(eval)=$&half rise=1 td=200n
meas tran t_evf  when v(eval)=$&half fall=1 td=200n
meas tran t_rel  when v(pre_b)=$&half rise=1 td=200n
meas tran t_trip when v(trip)=$&half rise=1 td=200n
meas tran t_str  when v(strobe)=$&half rise=1 td=200n
meas tran t_wpr  when v(wp)=$&half rise=1 td=120n
meas tran t_wpf  when v(wp)=$&half fall=1 td=120n
meas tran t_wclkr when v(clk)=$&half rise=1 td=120n
meas tran t_wclkf when v(clk)=$&half fall=1 td=120n
meas tran wp_idle max v(wp) from=200n to=240n
meas tran t_strf when v(strobe)=$&half fall=1 td=200n
meas tran vrwl_v   find v(vrwl) at=220n
meas tran vrwl_min min v(vrwl) from=221n to=235n
meas tran vrwl_max max v(vrwl) from=221n to=235n
meas tran va find v(rbla) at=$&t_str
meas tran vb find v(rblb) at=$&t_str
meas tran vpre find v(rbla) at=220n

* the bitlines float from the precharge release to the trip
let teval = (t_trip-t_rel)*1e9
let wlon = (t_evf-t_evr)*1e9
let sdel = (t_str-t_trip)*1e9
* the write pulse in the write cycle at 120 ns; none in the settled cycle
let wps = (t_wpr-t_wclkr)*1e9
let wpe = (t_wpf-t_wclkr)*1e9
let wplead = (t_wclkf-t_wpf)*1e9
let strend = (t_strf-t_clkr)*1e9
let droop = (vrwl_v-vrwl_min)*1e3
let vrwlpp = (vrwl_max-vrwl_min)*1e3
let step = (va-vb)*1e3
let preerr = (vsup-vpre)*1e3

* word-line rise, 10 to 90 %, and the hold from 90 % to the release
meas tran rwl_top  max v(rwlb8) from=$&t_evr to=$&t_evf
meas tran trwl_top max v(trwl)  from=$&t_evr to=$&t_evf
let lo  = 0.1*rwl_top
let hi  = 0.9*rwl_top
let tlo = 0.1*trwl_top
let thi = 0.9*trwl_top
meas tran rwl_10  when v(rwlb8)=$&lo rise=1 td=200n
meas tran rwl_90  when v(rwlb8)=$&hi rise=1 td=200n
meas tran trwl_10 when v(trwl)=$&tlo rise=1 td=200n
meas tran trwl_90 when v(trwl)=$&thi rise=1 td=200n
meas tran rwl_off when v(rwlb8)=$&lo fall=1 td=200n
let strobe_after_rwl = (t_str-rwl_off)*1e9
let rwlr  = (rwl_90-rwl_10)*1e9
let trwlr = (trwl_90-trwl_10)*1e9
let hold  = (t_rel-rwl_90)*1e9

* highest bitline levels from the falling edge to the strobe
meas tran pka max v(rbla)    from=$&t_clkf to=$&t_str
meas tran pkb max v(rblb)    from=$&t_clkf to=$&t_str
meas tran pkt max v(xtr.tbl) from=$&t_clkf to=$&t_trip
let rblpk = (pka-vsup)*1e3
if pkb > pka
  let rblpk = (pkb-vsup)*1e3
end
let tblpk = (pkt-vsup)*1e3

* charge and energy per cycle
meas tran q_one  integ i(Vone)  from=200n to=240n
meas tran q_drv  integ i(Vdrv)  from=200n to=240n
meas tran q_pg   integ i(Vpg)   from=200n to=240n
meas tran q_tr   integ i(Vtr)   from=200n to=240n
meas tran q_bias integ i(Vbias) from=200n to=240n
meas tran q_pc   integ i(Vpc)   from=200n to=240n
let qwl   = -q_one*1e15
let ewl   = -q_one*vsup*1e15
let edrv  = -q_drv*vsup*1e15
let epg   = -q_pg*vsup*1e15
let etr   = -q_tr*vsup*1e15
let ebias = -q_bias*vsup*1e15
let epc   = -q_pc*vsup*1e15

* write row and vfb
meas tran vfb_min  min v(vfb)  from=80n to=200n
meas tran vfb_end  find v(vfb) at=79n
meas tran wwl0_max max v(wwl0) from=80n to=120n
meas tran fbl0_min min v(fbl0) from=80n to=120n
let vfbdip = (vfb_end-vfb_min)*1e3

echo "teval_ns = $&teval"
echo "wl_on_ns = $&wlon"
echo "hold_ns = $&hold"
echo "rbl_peak_mv = $&rblpk"
echo "tbl_peak_mv = $&tblpk"
echo "vrwl_v = $&vrwl_v"
echo "vrwl_droop_mv = $&droop"
echo "vrwl_ripple_mv = $&vrwlpp"
echo "step_mv = $&step"
echo "rbl_count9_v = $&vb"
echo "strobe_delay_ns = $&sdel"
echo "strobe_after_rwl_off_ns = $&strobe_after_rwl"
echo "wp_start_ns = $&wps"
echo "wp_end_ns = $&wpe"
echo "wp_end_lead_ns = $&wplead"
echo "wp_idle_max_v = $&wp_idle"
echo "strobe_end_ns = $&strend"
echo "precharge_err_mv = $&preerr"
echo "rwl_rise_ns = $&rwlr"
echo "trwl_rise_ns = $&trwlr"
echo "wl_charge_fc = $&qwl"
echo "wl_fj = $&ewl"
echo "ports_fj = $&edrv"
echo "phase_gen_fj = $&epg"
echo "timing_fj = $&etr"
echo "bias_fj = $&ebias"
echo "precharge_fj = $&epc"
echo "vfb_dip_mv = $&vfbdip"
echo "wwl0_max_v = $&wwl0_max"
echo "fbl0_min_v = $&fbl0_min"
.endc

.end
