Algaro cellread testbench: one cell's read charge over the evaluation window
* ============================================================================
* cellread.sp  Read charge of one cell against 32 others
* ============================================================================
* The cell sits on a floating bitline with the column's capacitor and
* precharge, and the real phases, timing replica and word-line level run at
* 25 MHz. 32 read ports on a held line load the level with the cell and the
* two timing ports, as a column does at full activity. The charge is taken
* from the precharge's release to the strobe, as the comparator sees it:
* the switch-on charge that the precharge supplies is left out, the
* turn-off charge of the switch and its dummy is in.
*
* i_read_ua is the cell's charge over the window (release to the word
* line's fall) as a current, divided by the loads' mean and scaled by the
* loads' mean with the kit's mismatch removed. The level's draw cancels in
* the ratio, so the spread over samples is that of one cell against cells
* on one level; the loads' mean adds 1/32 of a cell's variance, 1.5 % of
* its sigma. i_raw_ua is the cell alone with the level drawn, and the
* spread of i_loads_ua is the level's own term.

* 1 TOhm from every node to ground, as in the other benches that hold the
* bias: without it one sf_hot draw stopped on 'timestep too small' at a node
* of the level's resistor chain as the word lines rose (design notes)
.option method=gear reltol=1e-4 rshunt=1e12

* ============================================================================
* Supplies and inputs
* ============================================================================

vdd_a   vdd      0  {vdd}
vbench  vbench   0  {vdd}
vfb_a   vfb_src  0  {vfb}
rfb     vfb_src  fbl  10k

* The clock starts high, so the operating point is found in precharge.
vclk    clk_src  0  pulse({vdd} 0 21n 0.5n 0.5n 19.5n 40n)
xbuf_ck clk      clk_src vbench 0 sg13g2_buf_4

xbuf_wen  wen  0   vbench 0 sg13g2_buf_1
xbuf_wwl  wwl  0   vbench 0 sg13g2_buf_1
xbuf_wwlb wwlb vdd vbench 0 sg13g2_buf_1
xbuf_inc  inc  vdd vbench 0 sg13g2_buf_1
xbuf_wbl  wbl  vdd vbench 0 sg13g2_buf_1

* ============================================================================
* Phases, level and timing
* ============================================================================

xphase  clk wen trip pre_b eval strobe wp vdd 0 phase_gen
xbias   vrwl vdd 0 rwl_bias
xtwl    vdd eval trwl trwlb vdd 0 rwl_gate
xtiming trwl vrwl pre_b eval trip vdd 0 timing_replica

* ============================================================================
* Cell under test on a column's bitline
* ============================================================================

xpre    pre_b rbl vdd 0 precharge
xcbl    rbl 0 cap_cmim w=11u l=11u
cw_rbl  rbl 0 18f
* comparator input device
xcin    0 rbl 0 0 sg13_lv_nmos w=3u l=0.5u ad=1.02p as=1.02p pd=6.68u ps=6.68u

xdrv    vdd 0 vdd eval rwl rwlb vdd 0 rwl_driver
v_cell  rbl rcell 0
xcell   wbl rcell rwl rwlb vrwl wwl wwlb fbl inc 0 vdd 0 st13t
.ic v(xcell.q)={vdd} v(xcell.qb)=0

* ============================================================================
* Load on the level
* ============================================================================
* The cell's read port with its storage node at vdd, each with its own
* driver. The line is held at vdd, where the cell's line starts.

v_lbl   lbl 0 {vdd}

xlw0  vdd   eval  lw0   lwb0  vdd 0 rwl_gate
xlp0  ln0   vdd   vdd   vdd sg13_lv_pmos w=0.15u l=0.13u      ad=0.051p as=0.051p pd=0.98u ps=0.98u
xln0  ln0   vdd   0     0   sg13_lv_nmos w=0.50u l=0.13u      ad=0.085p as=0.170p pd=0.84u ps=1.68u
xla0  lm0   vrwl  ln0   0   sg13_lv_nmos w=0.50u l=8u    ng=2 ad=0.095p as=0.170p pd=1.26u ps=2.36u
xls0  lbl   lw0   lm0   0   sg13_lv_nmos w=0.30u l=0.13u      ad=0.102p as=0.051p pd=1.28u ps=0.64u
xld0  lbl   lwb0  lbl   0   sg13_lv_nmos w=0.15u l=0.13u      ad=0.051p as=0.051p pd=0.98u ps=0.98u

xlw1  vdd   eval  lw1   lwb1  vdd 0 rwl_gate
xlp1  ln1   vdd   vdd   vdd sg13_lv_pmos w=0.15u l=0.13u      ad=0.051p as=0.051p pd=0.98u ps=0.98u
xln1  ln1   vdd   0     0   sg13_lv_nmos w=0.50u l=0.13u      ad=0.085p as=0.170p pd=0.84u ps=1.68u
xla1  lm1   vrwl  ln1   0   sg13_lv_nmos w=0.50u l=8u    ng=2 ad=0.095p as=0.170p pd=1.26u ps=2.36u
xls1  lbl   lw1   lm1   0   sg13_lv_nmos w=0.30u l=0.13u      ad=0.102p as=0.051p pd=1.28u ps=0.64u
xld1  lbl   lwb1  lbl   0   sg13_lv_nmos w=0.15u l=0.13u      ad=0.051p as=0.051p pd=0.98u ps=0.98u

xlw2  vdd   eval  lw2   lwb2  vdd 0 rwl_gate
xlp2  ln2   vdd   vdd   vdd sg13_lv_pmos w=0.15u l=0.13u      ad=0.051p as=0.051p pd=0.98u ps=0.98u
xln2  ln2   vdd   0     0   sg13_lv_nmos w=0.50u l=0.13u      ad=0.085p as=0.170p pd=0.84u ps=1.68u
xla2  lm2   vrwl  ln2   0   sg13_lv_nmos w=0.50u l=8u    ng=2 ad=0.095p as=0.170p pd=1.26u ps=2.36u
xls2  lbl   lw2   lm2   0   sg13_lv_nmos w=0.30u l=0.13u      ad=0.102p as=0.051p pd=1.28u ps=0.64u
xld2  lbl   lwb2  lbl   0   sg13_lv_nmos w=0.15u l=0.13u      ad=0.051p as=0.051p pd=0.98u ps=0.98u

xlw3  vdd   eval  lw3   lwb3  vdd 0 rwl_gate
xlp3  ln3   vdd   vdd   vdd sg13_lv_pmos w=0.15u l=0.13u      ad=0.051p as=0.051p pd=0.98u ps=0.98u
xln3  ln3   vdd   0     0   sg13_lv_nmos w=0.50u l=0.13u      ad=0.085p as=0.170p pd=0.84u ps=1.68u
xla3  lm3   vrwl  ln3   0   sg13_lv_nmos w=0.50u l=8u    ng=2 ad=0.095p as=0.170p pd=1.26u ps=2.36u
xls3  lbl   lw3   lm3   0   sg13_lv_nmos w=0.30u l=0.13u      ad=0.102p as=0.051p pd=1.28u ps=0.64u
xld3  lbl   lwb3  lbl   0   sg13_lv_nmos w=0.15u l=0.13u      ad=0.051p as=0.051p pd=0.98u ps=0.98u

xlw4  vdd   eval  lw4   lwb4  vdd 0 rwl_gate
xlp4  ln4   vdd   vdd   vdd sg13_lv_pmos w=0.15u l=0.13u      ad=0.051p as=0.051p pd=0.98u ps=0.98u
xln4  ln4   vdd   0     0   sg13_lv_nmos w=0.50u l=0.13u      ad=0.085p as=0.170p pd=0.84u ps=1.68u
xla4  lm4   vrwl  ln4   0   sg13_lv_nmos w=0.50u l=8u    ng=2 ad=0.095p as=0.170p pd=1.26u ps=2.36u
xls4  lbl   lw4   lm4   0   sg13_lv_nmos w=0.30u l=0.13u      ad=0.102p as=0.051p pd=1.28u ps=0.64u
xld4  lbl   lwb4  lbl   0   sg13_lv_nmos w=0.15u l=0.13u      ad=0.051p as=0.051p pd=0.98u ps=0.98u

xlw5  vdd   eval  lw5   lwb5  vdd 0 rwl_gate
xlp5  ln5   vdd   vdd   vdd sg13_lv_pmos w=0.15u l=0.13u      ad=0.051p as=0.051p pd=0.98u ps=0.98u
xln5  ln5   vdd   0     0   sg13_lv_nmos w=0.50u l=0.13u      ad=0.085p as=0.170p pd=0.84u ps=1.68u
xla5  lm5   vrwl  ln5   0   sg13_lv_nmos w=0.50u l=8u    ng=2 ad=0.095p as=0.170p pd=1.26u ps=2.36u
xls5  lbl   lw5   lm5   0   sg13_lv_nmos w=0.30u l=0.13u      ad=0.102p as=0.051p pd=1.28u ps=0.64u
xld5  lbl   lwb5  lbl   0   sg13_lv_nmos w=0.15u l=0.13u      ad=0.051p as=0.051p pd=0.98u ps=0.98u

xlw6  vdd   eval  lw6   lwb6  vdd 0 rwl_gate
xlp6  ln6   vdd   vdd   vdd sg13_lv_pmos w=0.15u l=0.13u      ad=0.051p as=0.051p pd=0.98u ps=0.98u
xln6  ln6   vdd   0     0   sg13_lv_nmos w=0.50u l=0.13u      ad=0.085p as=0.170p pd=0.84u ps=1.68u
xla6  lm6   vrwl  ln6   0   sg13_lv_nmos w=0.50u l=8u    ng=2 ad=0.095p as=0.170p pd=1.26u ps=2.36u
xls6  lbl   lw6   lm6   0   sg13_lv_nmos w=0.30u l=0.13u      ad=0.102p as=0.051p pd=1.28u ps=0.64u
xld6  lbl   lwb6  lbl   0   sg13_lv_nmos w=0.15u l=0.13u      ad=0.051p as=0.051p pd=0.98u ps=0.98u

xlw7  vdd   eval  lw7   lwb7  vdd 0 rwl_gate
xlp7  ln7   vdd   vdd   vdd sg13_lv_pmos w=0.15u l=0.13u      ad=0.051p as=0.051p pd=0.98u ps=0.98u
xln7  ln7   vdd   0     0   sg13_lv_nmos w=0.50u l=0.13u      ad=0.085p as=0.170p pd=0.84u ps=1.68u
xla7  lm7   vrwl  ln7   0   sg13_lv_nmos w=0.50u l=8u    ng=2 ad=0.095p as=0.170p pd=1.26u ps=2.36u
xls7  lbl   lw7   lm7   0   sg13_lv_nmos w=0.30u l=0.13u      ad=0.102p as=0.051p pd=1.28u ps=0.64u
xld7  lbl   lwb7  lbl   0   sg13_lv_nmos w=0.15u l=0.13u      ad=0.051p as=0.051p pd=0.98u ps=0.98u

xlw8  vdd   eval  lw8   lwb8  vdd 0 rwl_gate
xlp8  ln8   vdd   vdd   vdd sg13_lv_pmos w=0.15u l=0.13u      ad=0.051p as=0.051p pd=0.98u ps=0.98u
xln8  ln8   vdd   0     0   sg13_lv_nmos w=0.50u l=0.13u      ad=0.085p as=0.170p pd=0.84u ps=1.68u
xla8  lm8   vrwl  ln8   0   sg13_lv_nmos w=0.50u l=8u    ng=2 ad=0.095p as=0.170p pd=1.26u ps=2.36u
xls8  lbl   lw8   lm8   0   sg13_lv_nmos w=0.30u l=0.13u      ad=0.102p as=0.051p pd=1.28u ps=0.64u
xld8  lbl   lwb8  lbl   0   sg13_lv_nmos w=0.15u l=0.13u      ad=0.051p as=0.051p pd=0.98u ps=0.98u

xlw9  vdd   eval  lw9   lwb9  vdd 0 rwl_gate
xlp9  ln9   vdd   vdd   vdd sg13_lv_pmos w=0.15u l=0.13u      ad=0.051p as=0.051p pd=0.98u ps=0.98u
xln9  ln9   vdd   0     0   sg13_lv_nmos w=0.50u l=0.13u      ad=0.085p as=0.170p pd=0.84u ps=1.68u
xla9  lm9   vrwl  ln9   0   sg13_lv_nmos w=0.50u l=8u    ng=2 ad=0.095p as=0.170p pd=1.26u ps=2.36u
xls9  lbl   lw9   lm9   0   sg13_lv_nmos w=0.30u l=0.13u      ad=0.102p as=0.051p pd=1.28u ps=0.64u
xld9  lbl   lwb9  lbl   0   sg13_lv_nmos w=0.15u l=0.13u      ad=0.051p as=0.051p pd=0.98u ps=0.98u

xlw10 vdd   eval  lw10  lwb10 vdd 0 rwl_gate
xlp10 ln10  vdd   vdd   vdd sg13_lv_pmos w=0.15u l=0.13u      ad=0.051p as=0.051p pd=0.98u ps=0.98u
xln10 ln10  vdd   0     0   sg13_lv_nmos w=0.50u l=0.13u      ad=0.085p as=0.170p pd=0.84u ps=1.68u
xla10 lm10  vrwl  ln10  0   sg13_lv_nmos w=0.50u l=8u    ng=2 ad=0.095p as=0.170p pd=1.26u ps=2.36u
xls10 lbl   lw10  lm10  0   sg13_lv_nmos w=0.30u l=0.13u      ad=0.102p as=0.051p pd=1.28u ps=0.64u
xld10 lbl   lwb10 lbl   0   sg13_lv_nmos w=0.15u l=0.13u      ad=0.051p as=0.051p pd=0.98u ps=0.98u

xlw11 vdd   eval  lw11  lwb11 vdd 0 rwl_gate
xlp11 ln11  vdd   vdd   vdd sg13_lv_pmos w=0.15u l=0.13u      ad=0.051p as=0.051p pd=0.98u ps=0.98u
xln11 ln11  vdd   0     0   sg13_lv_nmos w=0.50u l=0.13u      ad=0.085p as=0.170p pd=0.84u ps=1.68u
xla11 lm11  vrwl  ln11  0   sg13_lv_nmos w=0.50u l=8u    ng=2 ad=0.095p as=0.170p pd=1.26u ps=2.36u
xls11 lbl   lw11  lm11  0   sg13_lv_nmos w=0.30u l=0.13u      ad=0.102p as=0.051p pd=1.28u ps=0.64u
xld11 lbl   lwb11 lbl   0   sg13_lv_nmos w=0.15u l=0.13u      ad=0.051p as=0.051p pd=0.98u ps=0.98u

xlw12 vdd   eval  lw12  lwb12 vdd 0 rwl_gate
xlp12 ln12  vdd   vdd   vdd sg13_lv_pmos w=0.15u l=0.13u      ad=0.051p as=0.051p pd=0.98u ps=0.98u
xln12 ln12  vdd   0     0   sg13_lv_nmos w=0.50u l=0.13u      ad=0.085p as=0.170p pd=0.84u ps=1.68u
xla12 lm12  vrwl  ln12  0   sg13_lv_nmos w=0.50u l=8u    ng=2 ad=0.095p as=0.170p pd=1.26u ps=2.36u
xls12 lbl   lw12  lm12  0   sg13_lv_nmos w=0.30u l=0.13u      ad=0.102p as=0.051p pd=1.28u ps=0.64u
xld12 lbl   lwb12 lbl   0   sg13_lv_nmos w=0.15u l=0.13u      ad=0.051p as=0.051p pd=0.98u ps=0.98u

xlw13 vdd   eval  lw13  lwb13 vdd 0 rwl_gate
xlp13 ln13  vdd   vdd   vdd sg13_lv_pmos w=0.15u l=0.13u      ad=0.051p as=0.051p pd=0.98u ps=0.98u
xln13 ln13  vdd   0     0   sg13_lv_nmos w=0.50u l=0.13u      ad=0.085p as=0.170p pd=0.84u ps=1.68u
xla13 lm13  vrwl  ln13  0   sg13_lv_nmos w=0.50u l=8u    ng=2 ad=0.095p as=0.170p pd=1.26u ps=2.36u
xls13 lbl   lw13  lm13  0   sg13_lv_nmos w=0.30u l=0.13u      ad=0.102p as=0.051p pd=1.28u ps=0.64u
xld13 lbl   lwb13 lbl   0   sg13_lv_nmos w=0.15u l=0.13u      ad=0.051p as=0.051p pd=0.98u ps=0.98u

xlw14 vdd   eval  lw14  lwb14 vdd 0 rwl_gate
xlp14 ln14  vdd   vdd   vdd sg13_lv_pmos w=0.15u l=0.13u      ad=0.051p as=0.051p pd=0.98u ps=0.98u
xln14 ln14  vdd   0     0   sg13_lv_nmos w=0.50u l=0.13u      ad=0.085p as=0.170p pd=0.84u ps=1.68u
xla14 lm14  vrwl  ln14  0   sg13_lv_nmos w=0.50u l=8u    ng=2 ad=0.095p as=0.170p pd=1.26u ps=2.36u
xls14 lbl   lw14  lm14  0   sg13_lv_nmos w=0.30u l=0.13u      ad=0.102p as=0.051p pd=1.28u ps=0.64u
xld14 lbl   lwb14 lbl   0   sg13_lv_nmos w=0.15u l=0.13u      ad=0.051p as=0.051p pd=0.98u ps=0.98u

xlw15 vdd   eval  lw15  lwb15 vdd 0 rwl_gate
xlp15 ln15  vdd   vdd   vdd sg13_lv_pmos w=0.15u l=0.13u      ad=0.051p as=0.051p pd=0.98u ps=0.98u
xln15 ln15  vdd   0     0   sg13_lv_nmos w=0.50u l=0.13u      ad=0.085p as=0.170p pd=0.84u ps=1.68u
xla15 lm15  vrwl  ln15  0   sg13_lv_nmos w=0.50u l=8u    ng=2 ad=0.095p as=0.170p pd=1.26u ps=2.36u
xls15 lbl   lw15  lm15  0   sg13_lv_nmos w=0.30u l=0.13u      ad=0.102p as=0.051p pd=1.28u ps=0.64u
xld15 lbl   lwb15 lbl   0   sg13_lv_nmos w=0.15u l=0.13u      ad=0.051p as=0.051p pd=0.98u ps=0.98u

xlw16 vdd   eval  lw16  lwb16 vdd 0 rwl_gate
xlp16 ln16  vdd   vdd   vdd sg13_lv_pmos w=0.15u l=0.13u      ad=0.051p as=0.051p pd=0.98u ps=0.98u
xln16 ln16  vdd   0     0   sg13_lv_nmos w=0.50u l=0.13u      ad=0.085p as=0.170p pd=0.84u ps=1.68u
xla16 lm16  vrwl  ln16  0   sg13_lv_nmos w=0.50u l=8u    ng=2 ad=0.095p as=0.170p pd=1.26u ps=2.36u
xls16 lbl   lw16  lm16  0   sg13_lv_nmos w=0.30u l=0.13u      ad=0.102p as=0.051p pd=1.28u ps=0.64u
xld16 lbl   lwb16 lbl   0   sg13_lv_nmos w=0.15u l=0.13u      ad=0.051p as=0.051p pd=0.98u ps=0.98u

xlw17 vdd   eval  lw17  lwb17 vdd 0 rwl_gate
xlp17 ln17  vdd   vdd   vdd sg13_lv_pmos w=0.15u l=0.13u      ad=0.051p as=0.051p pd=0.98u ps=0.98u
xln17 ln17  vdd   0     0   sg13_lv_nmos w=0.50u l=0.13u      ad=0.085p as=0.170p pd=0.84u ps=1.68u
xla17 lm17  vrwl  ln17  0   sg13_lv_nmos w=0.50u l=8u    ng=2 ad=0.095p as=0.170p pd=1.26u ps=2.36u
xls17 lbl   lw17  lm17  0   sg13_lv_nmos w=0.30u l=0.13u      ad=0.102p as=0.051p pd=1.28u ps=0.64u
xld17 lbl   lwb17 lbl   0   sg13_lv_nmos w=0.15u l=0.13u      ad=0.051p as=0.051p pd=0.98u ps=0.98u

xlw18 vdd   eval  lw18  lwb18 vdd 0 rwl_gate
xlp18 ln18  vdd   vdd   vdd sg13_lv_pmos w=0.15u l=0.13u      ad=0.051p as=0.051p pd=0.98u ps=0.98u
xln18 ln18  vdd   0     0   sg13_lv_nmos w=0.50u l=0.13u      ad=0.085p as=0.170p pd=0.84u ps=1.68u
xla18 lm18  vrwl  ln18  0   sg13_lv_nmos w=0.50u l=8u    ng=2 ad=0.095p as=0.170p pd=1.26u ps=2.36u
xls18 lbl   lw18  lm18  0   sg13_lv_nmos w=0.30u l=0.13u      ad=0.102p as=0.051p pd=1.28u ps=0.64u
xld18 lbl   lwb18 lbl   0   sg13_lv_nmos w=0.15u l=0.13u      ad=0.051p as=0.051p pd=0.98u ps=0.98u

xlw19 vdd   eval  lw19  lwb19 vdd 0 rwl_gate
xlp19 ln19  vdd   vdd   vdd sg13_lv_pmos w=0.15u l=0.13u      ad=0.051p as=0.051p pd=0.98u ps=0.98u
xln19 ln19  vdd   0     0   sg13_lv_nmos w=0.50u l=0.13u      ad=0.085p as=0.170p pd=0.84u ps=1.68u
xla19 lm19  vrwl  ln19  0   sg13_lv_nmos w=0.50u l=8u    ng=2 ad=0.095p as=0.170p pd=1.26u ps=2.36u
xls19 lbl   lw19  lm19  0   sg13_lv_nmos w=0.30u l=0.13u      ad=0.102p as=0.051p pd=1.28u ps=0.64u
xld19 lbl   lwb19 lbl   0   sg13_lv_nmos w=0.15u l=0.13u      ad=0.051p as=0.051p pd=0.98u ps=0.98u

xlw20 vdd   eval  lw20  lwb20 vdd 0 rwl_gate
xlp20 ln20  vdd   vdd   vdd sg13_lv_pmos w=0.15u l=0.13u      ad=0.051p as=0.051p pd=0.98u ps=0.98u
xln20 ln20  vdd   0     0   sg13_lv_nmos w=0.50u l=0.13u      ad=0.085p as=0.170p pd=0.84u ps=1.68u
xla20 lm20  vrwl  ln20  0   sg13_lv_nmos w=0.50u l=8u    ng=2 ad=0.095p as=0.170p pd=1.26u ps=2.36u
xls20 lbl   lw20  lm20  0   sg13_lv_nmos w=0.30u l=0.13u      ad=0.102p as=0.051p pd=1.28u ps=0.64u
xld20 lbl   lwb20 lbl   0   sg13_lv_nmos w=0.15u l=0.13u      ad=0.051p as=0.051p pd=0.98u ps=0.98u

xlw21 vdd   eval  lw21  lwb21 vdd 0 rwl_gate
xlp21 ln21  vdd   vdd   vdd sg13_lv_pmos w=0.15u l=0.13u      ad=0.051p as=0.051p pd=0.98u ps=0.98u
xln21 ln21  vdd   0     0   sg13_lv_nmos w=0.50u l=0.13u      ad=0.085p as=0.170p pd=0.84u ps=1.68u
xla21 lm21  vrwl  ln21  0   sg13_lv_nmos w=0.50u l=8u    ng=2 ad=0.095p as=0.170p pd=1.26u ps=2.36u
xls21 lbl   lw21  lm21  0   sg13_lv_nmos w=0.30u l=0.13u      ad=0.102p as=0.051p pd=1.28u ps=0.64u
xld21 lbl   lwb21 lbl   0   sg13_lv_nmos w=0.15u l=0.13u      ad=0.051p as=0.051p pd=0.98u ps=0.98u

xlw22 vdd   eval  lw22  lwb22 vdd 0 rwl_gate
xlp22 ln22  vdd   vdd   vdd sg13_lv_pmos w=0.15u l=0.13u      ad=0.051p as=0.051p pd=0.98u ps=0.98u
xln22 ln22  vdd   0     0   sg13_lv_nmos w=0.50u l=0.13u      ad=0.085p as=0.170p pd=0.84u ps=1.68u
xla22 lm22  vrwl  ln22  0   sg13_lv_nmos w=0.50u l=8u    ng=2 ad=0.095p as=0.170p pd=1.26u ps=2.36u
xls22 lbl   lw22  lm22  0   sg13_lv_nmos w=0.30u l=0.13u      ad=0.102p as=0.051p pd=1.28u ps=0.64u
xld22 lbl   lwb22 lbl   0   sg13_lv_nmos w=0.15u l=0.13u      ad=0.051p as=0.051p pd=0.98u ps=0.98u

xlw23 vdd   eval  lw23  lwb23 vdd 0 rwl_gate
xlp23 ln23  vdd   vdd   vdd sg13_lv_pmos w=0.15u l=0.13u      ad=0.051p as=0.051p pd=0.98u ps=0.98u
xln23 ln23  vdd   0     0   sg13_lv_nmos w=0.50u l=0.13u      ad=0.085p as=0.170p pd=0.84u ps=1.68u
xla23 lm23  vrwl  ln23  0   sg13_lv_nmos w=0.50u l=8u    ng=2 ad=0.095p as=0.170p pd=1.26u ps=2.36u
xls23 lbl   lw23  lm23  0   sg13_lv_nmos w=0.30u l=0.13u      ad=0.102p as=0.051p pd=1.28u ps=0.64u
xld23 lbl   lwb23 lbl   0   sg13_lv_nmos w=0.15u l=0.13u      ad=0.051p as=0.051p pd=0.98u ps=0.98u

xlw24 vdd   eval  lw24  lwb24 vdd 0 rwl_gate
xlp24 ln24  vdd   vdd   vdd sg13_lv_pmos w=0.15u l=0.13u      ad=0.051p as=0.051p pd=0.98u ps=0.98u
xln24 ln24  vdd   0     0   sg13_lv_nmos w=0.50u l=0.13u      ad=0.085p as=0.170p pd=0.84u ps=1.68u
xla24 lm24  vrwl  ln24  0   sg13_lv_nmos w=0.50u l=8u    ng=2 ad=0.095p as=0.170p pd=1.26u ps=2.36u
xls24 lbl   lw24  lm24  0   sg13_lv_nmos w=0.30u l=0.13u      ad=0.102p as=0.051p pd=1.28u ps=0.64u
xld24 lbl   lwb24 lbl   0   sg13_lv_nmos w=0.15u l=0.13u      ad=0.051p as=0.051p pd=0.98u ps=0.98u

xlw25 vdd   eval  lw25  lwb25 vdd 0 rwl_gate
xlp25 ln25  vdd   vdd   vdd sg13_lv_pmos w=0.15u l=0.13u      ad=0.051p as=0.051p pd=0.98u ps=0.98u
xln25 ln25  vdd   0     0   sg13_lv_nmos w=0.50u l=0.13u      ad=0.085p as=0.170p pd=0.84u ps=1.68u
xla25 lm25  vrwl  ln25  0   sg13_lv_nmos w=0.50u l=8u    ng=2 ad=0.095p as=0.170p pd=1.26u ps=2.36u
xls25 lbl   lw25  lm25  0   sg13_lv_nmos w=0.30u l=0.13u      ad=0.102p as=0.051p pd=1.28u ps=0.64u
xld25 lbl   lwb25 lbl   0   sg13_lv_nmos w=0.15u l=0.13u      ad=0.051p as=0.051p pd=0.98u ps=0.98u

xlw26 vdd   eval  lw26  lwb26 vdd 0 rwl_gate
xlp26 ln26  vdd   vdd   vdd sg13_lv_pmos w=0.15u l=0.13u      ad=0.051p as=0.051p pd=0.98u ps=0.98u
xln26 ln26  vdd   0     0   sg13_lv_nmos w=0.50u l=0.13u      ad=0.085p as=0.170p pd=0.84u ps=1.68u
xla26 lm26  vrwl  ln26  0   sg13_lv_nmos w=0.50u l=8u    ng=2 ad=0.095p as=0.170p pd=1.26u ps=2.36u
xls26 lbl   lw26  lm26  0   sg13_lv_nmos w=0.30u l=0.13u      ad=0.102p as=0.051p pd=1.28u ps=0.64u
xld26 lbl   lwb26 lbl   0   sg13_lv_nmos w=0.15u l=0.13u      ad=0.051p as=0.051p pd=0.98u ps=0.98u

xlw27 vdd   eval  lw27  lwb27 vdd 0 rwl_gate
xlp27 ln27  vdd   vdd   vdd sg13_lv_pmos w=0.15u l=0.13u      ad=0.051p as=0.051p pd=0.98u ps=0.98u
xln27 ln27  vdd   0     0   sg13_lv_nmos w=0.50u l=0.13u      ad=0.085p as=0.170p pd=0.84u ps=1.68u
xla27 lm27  vrwl  ln27  0   sg13_lv_nmos w=0.50u l=8u    ng=2 ad=0.095p as=0.170p pd=1.26u ps=2.36u
xls27 lbl   lw27  lm27  0   sg13_lv_nmos w=0.30u l=0.13u      ad=0.102p as=0.051p pd=1.28u ps=0.64u
xld27 lbl   lwb27 lbl   0   sg13_lv_nmos w=0.15u l=0.13u      ad=0.051p as=0.051p pd=0.98u ps=0.98u

xlw28 vdd   eval  lw28  lwb28 vdd 0 rwl_gate
xlp28 ln28  vdd   vdd   vdd sg13_lv_pmos w=0.15u l=0.13u      ad=0.051p as=0.051p pd=0.98u ps=0.98u
xln28 ln28  vdd   0     0   sg13_lv_nmos w=0.50u l=0.13u      ad=0.085p as=0.170p pd=0.84u ps=1.68u
xla28 lm28  vrwl  ln28  0   sg13_lv_nmos w=0.50u l=8u    ng=2 ad=0.095p as=0.170p pd=1.26u ps=2.36u
xls28 lbl   lw28  lm28  0   sg13_lv_nmos w=0.30u l=0.13u      ad=0.102p as=0.051p pd=1.28u ps=0.64u
xld28 lbl   lwb28 lbl   0   sg13_lv_nmos w=0.15u l=0.13u      ad=0.051p as=0.051p pd=0.98u ps=0.98u

xlw29 vdd   eval  lw29  lwb29 vdd 0 rwl_gate
xlp29 ln29  vdd   vdd   vdd sg13_lv_pmos w=0.15u l=0.13u      ad=0.051p as=0.051p pd=0.98u ps=0.98u
xln29 ln29  vdd   0     0   sg13_lv_nmos w=0.50u l=0.13u      ad=0.085p as=0.170p pd=0.84u ps=1.68u
xla29 lm29  vrwl  ln29  0   sg13_lv_nmos w=0.50u l=8u    ng=2 ad=0.095p as=0.170p pd=1.26u ps=2.36u
xls29 lbl   lw29  lm29  0   sg13_lv_nmos w=0.30u l=0.13u      ad=0.102p as=0.051p pd=1.28u ps=0.64u
xld29 lbl   lwb29 lbl   0   sg13_lv_nmos w=0.15u l=0.13u      ad=0.051p as=0.051p pd=0.98u ps=0.98u

xlw30 vdd   eval  lw30  lwb30 vdd 0 rwl_gate
xlp30 ln30  vdd   vdd   vdd sg13_lv_pmos w=0.15u l=0.13u      ad=0.051p as=0.051p pd=0.98u ps=0.98u
xln30 ln30  vdd   0     0   sg13_lv_nmos w=0.50u l=0.13u      ad=0.085p as=0.170p pd=0.84u ps=1.68u
xla30 lm30  vrwl  ln30  0   sg13_lv_nmos w=0.50u l=8u    ng=2 ad=0.095p as=0.170p pd=1.26u ps=2.36u
xls30 lbl   lw30  lm30  0   sg13_lv_nmos w=0.30u l=0.13u      ad=0.102p as=0.051p pd=1.28u ps=0.64u
xld30 lbl   lwb30 lbl   0   sg13_lv_nmos w=0.15u l=0.13u      ad=0.051p as=0.051p pd=0.98u ps=0.98u

xlw31 vdd   eval  lw31  lwb31 vdd 0 rwl_gate
xlp31 ln31  vdd   vdd   vdd sg13_lv_pmos w=0.15u l=0.13u      ad=0.051p as=0.051p pd=0.98u ps=0.98u
xln31 ln31  vdd   0     0   sg13_lv_nmos w=0.50u l=0.13u      ad=0.085p as=0.170p pd=0.84u ps=1.68u
xla31 lm31  vrwl  ln31  0   sg13_lv_nmos w=0.50u l=8u    ng=2 ad=0.095p as=0.170p pd=1.26u ps=2.36u
xls31 lbl   lw31  lm31  0   sg13_lv_nmos w=0.30u l=0.13u      ad=0.102p as=0.051p pd=1.28u ps=0.64u
xld31 lbl   lwb31 lbl   0   sg13_lv_nmos w=0.15u l=0.13u      ad=0.051p as=0.051p pd=0.98u ps=0.98u

* ============================================================================
* Run and measures
* ============================================================================

.save i(v_cell) i(v_lbl) v(pre_b) v(rwl) v(strobe) v(vrwl) v(xcell.q) v(vbench)

.control

* first window, release to the strobe at 10 % of vdd
* The second window gave the same three spreads at tt within 0.3 %, for
* half again the run time.
tran 0.5n 38n
let vsup = v(vbench)[0]
let half = 0.5 * vsup
let tenth = 0.1 * vsup
meas tran t_rel when v(pre_b)=$&half rise=1 td=20n
meas tran t_off when v(rwl)=$&half fall=1 td=20n
meas tran t_end when v(strobe)=$&tenth rise=1 td=20n
meas tran q_cell integ i(v_cell) from=$&t_rel to=$&t_end
meas tran q_lbl integ i(v_lbl) from=$&t_rel to=$&t_end
meas tran q_held find v(xcell.q) at=$&t_end
meas tran vrwl_eval avg v(vrwl) from=$&t_rel to=$&t_off
let window = t_off - t_rel
let ratio = 32 * q_cell / (-q_lbl)
set ratio = "$&ratio"
let window_ns = 1e9 * window
let i_raw_ua = 1e6 * q_cell / window
let i_loads_ua = -1e6 * q_lbl / (32 * window)
echo "window_ns = $&window_ns"
echo "q_held = $&q_held"
echo "vrwl_eval = $&vrwl_eval"
echo "i_raw_ua = $&i_raw_ua"
echo "i_loads_ua = $&i_loads_ua"

* loads with the kit's mismatch removed
* MOS mismatch follows global parameters, which a reset applies. The level's
* rhigh sections keep their draw through a reset, so each one's three
* deviations are set to 1, the value that the kit gives a section without
* mismatch (mm_ok = 0) and the mean of its draws. Capacitor mismatch stays:
* it moves only Ct and the bitline capacitor, so the window, which every
* port shares.
alterparam sg13g2_lv_nmos_delvto_mm = 0
alterparam sg13g2_lv_nmos_factuo_mm = 0
alterparam sg13g2_lv_nmos_dw_mm = 0
alterparam sg13g2_lv_nmos_dl_mm = 0
alterparam sg13g2_lv_pmos_delvto_mm = 0
alterparam sg13g2_lv_pmos_factuo_mm = 0
alterparam sg13g2_lv_pmos_dw_mm = 0
alterparam sg13g2_lv_pmos_dl_mm = 0
reset
set suffix = .nr1
let k = 1
while k <= 80
  set section = "n.xbias.xr$&k"
  alter $section$suffix nsmm_rsh = 1
  alter $section$suffix nsmm_w = 1
  alter $section$suffix nsmm_l = 1
  let k = k + 1
end

tran 0.5n 38n
let vsup = v(vbench)[0]
let half = 0.5 * vsup
let tenth = 0.1 * vsup
meas tran t_rel_nominal when v(pre_b)=$&half rise=1 td=20n
meas tran t_off_nominal when v(rwl)=$&half fall=1 td=20n
meas tran t_end_nominal when v(strobe)=$&tenth rise=1 td=20n
meas tran q_lbl_nominal integ i(v_lbl) from=$&t_rel_nominal to=$&t_end_nominal
let i_nominal_ua = -1e6 * q_lbl_nominal / (32 * (t_off_nominal - t_rel_nominal))
let i_read_ua = $ratio * i_nominal_ua
echo "i_nominal_ua = $&i_nominal_ua"
echo "i_read_ua = $&i_read_ua"
.endc

.end
