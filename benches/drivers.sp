Algaro drivers testbench
* ----------------------------------------------------------------------------
* drivers.sp  Phases, timing replica, word-line bias and drivers
* ----------------------------------------------------------------------------
* Two 150 fF bitlines with 8 and 9 enabled ports give the step per count.
* Each block has its own supply source so that its charge can be read.

.option method=gear reltol=1e-4

* ============================================================================
* Supplies and inputs
* ============================================================================

Vbench vbench 0 {vdd}
Vpg    vdd_pg   0 {vdd}
Vtr    vdd_tr   0 {vdd}
Vbias  vdd_bias 0 {vdd}
Vdrv   vdd_drv  0 {vdd}
Vwr    vdd_wr   0 {vdd}
Vpc    vdd_pc   0 {vdd}
Vone   vdd_one  0 {vdd}
Vfbs   vfb_src  0 {vfb}
Rfb    vfb_src  vfb 10k

* clk rises at 1 ns of every 40 ns cycle
Vclk clk_src 0 pulse(0 {vdd} 1n 0.5n 0.5n 19.5n 40n)
XBCK clk clk_src vbench 0 sg13g2_buf_4

* write row 0 in cycles 3 and 4, data 1 then 0
Vwsel wsel_src 0 pwl(0 0 80n 0 80.5n {vdd} 160n {vdd} 160.5n 0)
Vwbit wbit_src 0 pwl(0 0 80n 0 80.5n {vdd} 120n {vdd} 120.5n 0)
XBWS wsel0 wsel_src vbench 0 sg13g2_buf_1
XBWB wbit  wbit_src vbench 0 sg13g2_buf_1

* ============================================================================
* Phases, bias, timing
* ============================================================================

XPG clk trip pre_b eval strobe wp vdd_pg 0 phase_gen
XBI vrwl vdd_bias 0 rwl_bias
* four drivers in parallel, two timing gates each as for a cell row
XTD0 vdd_tr 0 vdd_tr eval trwl vrwl vdd_tr 0 rwl_driver
XTD1 vdd_tr 0 vdd_tr eval trwl vrwl vdd_tr 0 rwl_driver
XTD2 vdd_tr 0 vdd_tr eval trwl vrwl vdd_tr 0 rwl_driver
XTD3 vdd_tr 0 vdd_tr eval trwl vrwl vdd_tr 0 rwl_driver
XTR trwl pre_b trip vdd_tr 0 timing_replica

* ============================================================================
* Bitlines with 8 and 9 enabled ports
* ============================================================================
* Every port holds weight 1. Row enables are static x inputs, sel = 1.

XPCA pre_b rbla vdd_pc precharge
XPCB pre_b rblb vdd_pc precharge
XCBA rbla 0 cap_cmim w=9.1u l=9.1u
XCBB rblb 0 cap_cmim w=9.1u l=9.1u
* 16 cells, about 80 um
Cw_rbla rbla 0 16f
Cw_rblb rblb 0 16f
* comparator input device
XLDA 0 rbla 0 0 sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XLDB 0 rblb 0 0 sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

XDa0 vdd_drv 0 vdd_drv eval rwla0 vrwl vdd_drv 0 rwl_driver
XPa0 rna0 vdd_drv vdd_drv vdd_drv sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNa0 rna0 vdd_drv 0 0 sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XAa0 rbla rwla0 rna0 0 sg13_lv_nmos w=0.5u l=8u ng=2 as=0.170p ad=0.095p ps=2.36u pd=1.26u
XDa1 vdd_drv 0 vdd_drv eval rwla1 vrwl vdd_drv 0 rwl_driver
XPa1 rna1 vdd_drv vdd_drv vdd_drv sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNa1 rna1 vdd_drv 0 0 sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XAa1 rbla rwla1 rna1 0 sg13_lv_nmos w=0.5u l=8u ng=2 as=0.170p ad=0.095p ps=2.36u pd=1.26u
XDa2 vdd_drv 0 vdd_drv eval rwla2 vrwl vdd_drv 0 rwl_driver
XPa2 rna2 vdd_drv vdd_drv vdd_drv sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNa2 rna2 vdd_drv 0 0 sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XAa2 rbla rwla2 rna2 0 sg13_lv_nmos w=0.5u l=8u ng=2 as=0.170p ad=0.095p ps=2.36u pd=1.26u
XDa3 vdd_drv 0 vdd_drv eval rwla3 vrwl vdd_drv 0 rwl_driver
XPa3 rna3 vdd_drv vdd_drv vdd_drv sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNa3 rna3 vdd_drv 0 0 sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XAa3 rbla rwla3 rna3 0 sg13_lv_nmos w=0.5u l=8u ng=2 as=0.170p ad=0.095p ps=2.36u pd=1.26u
XDa4 vdd_drv 0 vdd_drv eval rwla4 vrwl vdd_drv 0 rwl_driver
XPa4 rna4 vdd_drv vdd_drv vdd_drv sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNa4 rna4 vdd_drv 0 0 sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XAa4 rbla rwla4 rna4 0 sg13_lv_nmos w=0.5u l=8u ng=2 as=0.170p ad=0.095p ps=2.36u pd=1.26u
XDa5 vdd_drv 0 vdd_drv eval rwla5 vrwl vdd_drv 0 rwl_driver
XPa5 rna5 vdd_drv vdd_drv vdd_drv sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNa5 rna5 vdd_drv 0 0 sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XAa5 rbla rwla5 rna5 0 sg13_lv_nmos w=0.5u l=8u ng=2 as=0.170p ad=0.095p ps=2.36u pd=1.26u
XDa6 vdd_drv 0 vdd_drv eval rwla6 vrwl vdd_drv 0 rwl_driver
XPa6 rna6 vdd_drv vdd_drv vdd_drv sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNa6 rna6 vdd_drv 0 0 sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XAa6 rbla rwla6 rna6 0 sg13_lv_nmos w=0.5u l=8u ng=2 as=0.170p ad=0.095p ps=2.36u pd=1.26u
XDa7 vdd_drv 0 vdd_drv eval rwla7 vrwl vdd_drv 0 rwl_driver
XPa7 rna7 vdd_drv vdd_drv vdd_drv sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNa7 rna7 vdd_drv 0 0 sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XAa7 rbla rwla7 rna7 0 sg13_lv_nmos w=0.5u l=8u ng=2 as=0.170p ad=0.095p ps=2.36u pd=1.26u
XDa8 0 0 vdd_drv eval rwla8 vrwl vdd_drv 0 rwl_driver
XPa8 rna8 vdd_drv vdd_drv vdd_drv sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNa8 rna8 vdd_drv 0 0 sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XAa8 rbla rwla8 rna8 0 sg13_lv_nmos w=0.5u l=8u ng=2 as=0.170p ad=0.095p ps=2.36u pd=1.26u
XDa9 0 0 vdd_drv eval rwla9 vrwl vdd_drv 0 rwl_driver
XPa9 rna9 vdd_drv vdd_drv vdd_drv sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNa9 rna9 vdd_drv 0 0 sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XAa9 rbla rwla9 rna9 0 sg13_lv_nmos w=0.5u l=8u ng=2 as=0.170p ad=0.095p ps=2.36u pd=1.26u
XDa10 0 0 vdd_drv eval rwla10 vrwl vdd_drv 0 rwl_driver
XPa10 rna10 vdd_drv vdd_drv vdd_drv sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNa10 rna10 vdd_drv 0 0 sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XAa10 rbla rwla10 rna10 0 sg13_lv_nmos w=0.5u l=8u ng=2 as=0.170p ad=0.095p ps=2.36u pd=1.26u
XDa11 0 0 vdd_drv eval rwla11 vrwl vdd_drv 0 rwl_driver
XPa11 rna11 vdd_drv vdd_drv vdd_drv sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNa11 rna11 vdd_drv 0 0 sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XAa11 rbla rwla11 rna11 0 sg13_lv_nmos w=0.5u l=8u ng=2 as=0.170p ad=0.095p ps=2.36u pd=1.26u
XDa12 0 0 vdd_drv eval rwla12 vrwl vdd_drv 0 rwl_driver
XPa12 rna12 vdd_drv vdd_drv vdd_drv sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNa12 rna12 vdd_drv 0 0 sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XAa12 rbla rwla12 rna12 0 sg13_lv_nmos w=0.5u l=8u ng=2 as=0.170p ad=0.095p ps=2.36u pd=1.26u
XDa13 0 0 vdd_drv eval rwla13 vrwl vdd_drv 0 rwl_driver
XPa13 rna13 vdd_drv vdd_drv vdd_drv sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNa13 rna13 vdd_drv 0 0 sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XAa13 rbla rwla13 rna13 0 sg13_lv_nmos w=0.5u l=8u ng=2 as=0.170p ad=0.095p ps=2.36u pd=1.26u
XDa14 0 0 vdd_drv eval rwla14 vrwl vdd_drv 0 rwl_driver
XPa14 rna14 vdd_drv vdd_drv vdd_drv sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNa14 rna14 vdd_drv 0 0 sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XAa14 rbla rwla14 rna14 0 sg13_lv_nmos w=0.5u l=8u ng=2 as=0.170p ad=0.095p ps=2.36u pd=1.26u
XDa15 0 0 vdd_drv eval rwla15 vrwl vdd_drv 0 rwl_driver
XPa15 rna15 vdd_drv vdd_drv vdd_drv sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNa15 rna15 vdd_drv 0 0 sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XAa15 rbla rwla15 rna15 0 sg13_lv_nmos w=0.5u l=8u ng=2 as=0.170p ad=0.095p ps=2.36u pd=1.26u

XDb0 vdd_drv 0 vdd_drv eval rwlb0 vrwl vdd_drv 0 rwl_driver
XPb0 rnb0 vdd_drv vdd_drv vdd_drv sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNb0 rnb0 vdd_drv 0 0 sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XAb0 rblb rwlb0 rnb0 0 sg13_lv_nmos w=0.5u l=8u ng=2 as=0.170p ad=0.095p ps=2.36u pd=1.26u
XDb1 vdd_drv 0 vdd_drv eval rwlb1 vrwl vdd_drv 0 rwl_driver
XPb1 rnb1 vdd_drv vdd_drv vdd_drv sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNb1 rnb1 vdd_drv 0 0 sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XAb1 rblb rwlb1 rnb1 0 sg13_lv_nmos w=0.5u l=8u ng=2 as=0.170p ad=0.095p ps=2.36u pd=1.26u
XDb2 vdd_drv 0 vdd_drv eval rwlb2 vrwl vdd_drv 0 rwl_driver
XPb2 rnb2 vdd_drv vdd_drv vdd_drv sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNb2 rnb2 vdd_drv 0 0 sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XAb2 rblb rwlb2 rnb2 0 sg13_lv_nmos w=0.5u l=8u ng=2 as=0.170p ad=0.095p ps=2.36u pd=1.26u
XDb3 vdd_drv 0 vdd_drv eval rwlb3 vrwl vdd_drv 0 rwl_driver
XPb3 rnb3 vdd_drv vdd_drv vdd_drv sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNb3 rnb3 vdd_drv 0 0 sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XAb3 rblb rwlb3 rnb3 0 sg13_lv_nmos w=0.5u l=8u ng=2 as=0.170p ad=0.095p ps=2.36u pd=1.26u
XDb4 vdd_drv 0 vdd_drv eval rwlb4 vrwl vdd_drv 0 rwl_driver
XPb4 rnb4 vdd_drv vdd_drv vdd_drv sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNb4 rnb4 vdd_drv 0 0 sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XAb4 rblb rwlb4 rnb4 0 sg13_lv_nmos w=0.5u l=8u ng=2 as=0.170p ad=0.095p ps=2.36u pd=1.26u
XDb5 vdd_drv 0 vdd_drv eval rwlb5 vrwl vdd_drv 0 rwl_driver
XPb5 rnb5 vdd_drv vdd_drv vdd_drv sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNb5 rnb5 vdd_drv 0 0 sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XAb5 rblb rwlb5 rnb5 0 sg13_lv_nmos w=0.5u l=8u ng=2 as=0.170p ad=0.095p ps=2.36u pd=1.26u
XDb6 vdd_drv 0 vdd_drv eval rwlb6 vrwl vdd_drv 0 rwl_driver
XPb6 rnb6 vdd_drv vdd_drv vdd_drv sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNb6 rnb6 vdd_drv 0 0 sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XAb6 rblb rwlb6 rnb6 0 sg13_lv_nmos w=0.5u l=8u ng=2 as=0.170p ad=0.095p ps=2.36u pd=1.26u
XDb7 vdd_drv 0 vdd_drv eval rwlb7 vrwl vdd_drv 0 rwl_driver
XPb7 rnb7 vdd_drv vdd_drv vdd_drv sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNb7 rnb7 vdd_drv 0 0 sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XAb7 rblb rwlb7 rnb7 0 sg13_lv_nmos w=0.5u l=8u ng=2 as=0.170p ad=0.095p ps=2.36u pd=1.26u
XDb8 vdd_drv 0 vdd_drv eval rwlb8 vrwl_one vdd_one 0 rwl_driver
XPb8 rnb8 vdd_drv vdd_drv vdd_drv sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNb8 rnb8 vdd_drv 0 0 sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XAb8 rblb rwlb8 rnb8 0 sg13_lv_nmos w=0.5u l=8u ng=2 as=0.170p ad=0.095p ps=2.36u pd=1.26u
XDb9 0 0 vdd_drv eval rwlb9 vrwl vdd_drv 0 rwl_driver
XPb9 rnb9 vdd_drv vdd_drv vdd_drv sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNb9 rnb9 vdd_drv 0 0 sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XAb9 rblb rwlb9 rnb9 0 sg13_lv_nmos w=0.5u l=8u ng=2 as=0.170p ad=0.095p ps=2.36u pd=1.26u
XDb10 0 0 vdd_drv eval rwlb10 vrwl vdd_drv 0 rwl_driver
XPb10 rnb10 vdd_drv vdd_drv vdd_drv sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNb10 rnb10 vdd_drv 0 0 sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XAb10 rblb rwlb10 rnb10 0 sg13_lv_nmos w=0.5u l=8u ng=2 as=0.170p ad=0.095p ps=2.36u pd=1.26u
XDb11 0 0 vdd_drv eval rwlb11 vrwl vdd_drv 0 rwl_driver
XPb11 rnb11 vdd_drv vdd_drv vdd_drv sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNb11 rnb11 vdd_drv 0 0 sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XAb11 rblb rwlb11 rnb11 0 sg13_lv_nmos w=0.5u l=8u ng=2 as=0.170p ad=0.095p ps=2.36u pd=1.26u
XDb12 0 0 vdd_drv eval rwlb12 vrwl vdd_drv 0 rwl_driver
XPb12 rnb12 vdd_drv vdd_drv vdd_drv sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNb12 rnb12 vdd_drv 0 0 sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XAb12 rblb rwlb12 rnb12 0 sg13_lv_nmos w=0.5u l=8u ng=2 as=0.170p ad=0.095p ps=2.36u pd=1.26u
XDb13 0 0 vdd_drv eval rwlb13 vrwl vdd_drv 0 rwl_driver
XPb13 rnb13 vdd_drv vdd_drv vdd_drv sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNb13 rnb13 vdd_drv 0 0 sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XAb13 rblb rwlb13 rnb13 0 sg13_lv_nmos w=0.5u l=8u ng=2 as=0.170p ad=0.095p ps=2.36u pd=1.26u
XDb14 0 0 vdd_drv eval rwlb14 vrwl vdd_drv 0 rwl_driver
XPb14 rnb14 vdd_drv vdd_drv vdd_drv sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNb14 rnb14 vdd_drv 0 0 sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XAb14 rblb rwlb14 rnb14 0 sg13_lv_nmos w=0.5u l=8u ng=2 as=0.170p ad=0.095p ps=2.36u pd=1.26u
XDb15 0 0 vdd_drv eval rwlb15 vrwl vdd_drv 0 rwl_driver
XPb15 rnb15 vdd_drv vdd_drv vdd_drv sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNb15 rnb15 vdd_drv 0 0 sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XAb15 rblb rwlb15 rnb15 0 sg13_lv_nmos w=0.5u l=8u ng=2 as=0.170p ad=0.095p ps=2.36u pd=1.26u

* the ninth row of bitline b draws its word-line charge through these
Vmr vrwl vrwl_one 0

* ============================================================================
* Write driver, row 0 active
* ============================================================================

XWD wsel0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ wbit wp vfb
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
+ i(Vpg) i(Vtr) i(Vbias) i(Vdrv) i(Vwr) i(Vpc) i(Vone) i(Vmr)

.tran 0.1n 240n

.control
run

* settled cycle: clk rises at 201 ns, falls at 221 ns
let half = 0.5*v(vbench)[0]
meas tran t_clkr when v(clk)=$&half rise=6
meas tran t_evr  when v(eval)=$&half rise=6
meas tran t_evf  when v(eval)=$&half fall=6
meas tran t_trip when v(trip)=$&half rise=6
meas tran t_str  when v(strobe)=$&half rise=6
meas tran t_wpr  when v(wp)=$&half rise=6
meas tran t_wpf  when v(wp)=$&half fall=6
meas tran t_strf when v(strobe)=$&half fall=6
meas tran t_prer when v(pre_b)=$&half rise=6
meas tran vrwl_v   find v(vrwl) at=220n
meas tran vrwl_min min v(vrwl) from=221n to=235n
meas tran va find v(rbla) at=$&t_str
meas tran vb find v(rblb) at=$&t_str
meas tran vpre find v(rbla) at=220n
let teval = (t_evf-t_evr)*1e9
let sdel = (t_str-t_trip)*1e9
let wps = (t_wpr-t_clkr)*1e9
let wpe = (t_wpf-t_clkr)*1e9
let strend = (t_strf-t_clkr)*1e9
let prelead = (t_evr-t_prer)*1e9
let droop = (vrwl_v-vrwl_min)*1e3
let step = (va-vb)*1e3
let preerr = (v(vbench)[0]-vpre)*1e3

* word-line rise, 10 to 90 % of the line's own level in the window; vrwl
* droops as the lines draw their charge, so its level before the window
* is not reached at ff_hot
meas tran rwl_top max v(rwlb8) from=$&t_evr to=$&t_evf
meas tran trwl_top max v(trwl) from=$&t_evr to=$&t_evf
let lo = 0.1*rwl_top
let hi = 0.9*rwl_top
let tlo = 0.1*trwl_top
let thi = 0.9*trwl_top
meas tran rwl_10 when v(rwlb8)=$&lo rise=6
meas tran rwl_90 when v(rwlb8)=$&hi rise=6
meas tran trwl_10 when v(trwl)=$&tlo rise=6
meas tran trwl_90 when v(trwl)=$&thi rise=6
* strobe after the word line has fallen to 10 % of its level
meas tran rwl_off when v(rwlb8)=$&lo fall=6
let strobe_after_rwl = (t_str-rwl_off)*1e9
let rwlr = (rwl_90-rwl_10)*1e9
let trwlr = (trwl_90-trwl_10)*1e9

* charge per cycle
meas tran q_one  integ i(Vmr)   from=200n to=240n
meas tran q_oned integ i(Vone)  from=200n to=240n
meas tran q_pg   integ i(Vpg)   from=200n to=240n
meas tran q_tr   integ i(Vtr)   from=200n to=240n
meas tran q_bias integ i(Vbias) from=200n to=240n
meas tran q_pc   integ i(Vpc)   from=200n to=240n
let qwl = (q_one-q_oned)*1e15
let qwlr = q_one*1e15
let epg = -q_pg*v(vbench)[0]*1e15
let etr = -q_tr*v(vbench)[0]*1e15
let ebias = -q_bias*v(vbench)[0]*1e15
let epc = -q_pc*v(vbench)[0]*1e15

* write row and vfb
meas tran vfb_min min v(vfb) from=80n to=200n
meas tran vfb_end find v(vfb) at=79n
meas tran wwl0_max max v(wwl0) from=80n to=120n
meas tran fbl0_min min v(fbl0) from=80n to=120n
let vfbdip = (vfb_end-vfb_min)*1e3

echo "teval_ns = $&teval"
echo "vrwl_v = $&vrwl_v"
echo "vrwl_droop_mv = $&droop"
echo "step_mv = $&step"
echo "rbl_count9_v = $&vb"
echo "strobe_delay_ns = $&sdel"
echo "strobe_after_rwl_off_ns = $&strobe_after_rwl"
echo "wp_start_ns = $&wps"
echo "strobe_end_ns = $&strend"
echo "precharge_off_lead_ns = $&prelead"
echo "wp_end_ns = $&wpe"
echo "precharge_err_mv = $&preerr"
echo "rwl_rise_ns = $&rwlr"
echo "trwl_rise_ns = $&trwlr"
echo "wl_charge_fc = $&qwl"
echo "wl_charge_vrwl_fc = $&qwlr"
echo "phase_gen_fj = $&epg"
echo "timing_fj = $&etr"
echo "bias_fj = $&ebias"
echo "precharge_fj = $&epc"
echo "vfb_dip_mv = $&vfbdip"
echo "wwl0_max_v = $&wwl0_max"
echo "fbl0_min_v = $&fbl0_min"
.endc

.end
