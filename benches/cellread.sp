Algaro cellread testbench: read current of one cell at the driven word-line level
* ============================================================================
* cellread.sp  Read current of one cell over an evaluation window
* ============================================================================
* The cell's row switch is driven by rwl_driver and its long device's gate
* sits on the level from rwl_bias, which also holds the 35 more long-device
* gates of a column at full activity: 31 rows, the half cell and two timing
* ports, whose row switches toggle with the cell's. Every line rises at 21 ns
* of each 40 ns cycle for 6 ns. i_read_ua is the bitline charge of the third
* window over its 6 ns, taken to 1 ns past the window so that the switch's
* own charge at the edges nets out.

* 1 TOhm from every node to ground, as in the other benches that hold the
* bias: without it one sf_hot draw stopped on 'timestep too small' at a node
* of the level's resistor chain as the word lines rose (design notes)
.option method=gear reltol=1e-4 rshunt=1e12

* ============================================================================
* Supplies and inputs
* ============================================================================

vdd_a   vdd      0  {vdd}
vfb_a   vfb_src  0  {vfb}
rfb     vfb_src  fbl  10k

v_ev    ev_src   0  pulse(0 {vdd} 21n 0.2n 0.2n 6n 40n)
xbuf_ev eval     ev_src vdd 0 sg13g2_buf_8
* 34 word-line drivers, about 140 um
cw_eval eval 0 28f

xbuf_wwl  wwl  0   vdd 0 sg13g2_buf_1
xbuf_wwlb wwlb vdd vdd 0 sg13g2_buf_1
xbuf_inc  inc  vdd vdd 0 sg13g2_buf_1
xbuf_wbl  wbl  vdd vdd 0 sg13g2_buf_1

* bitlines held 0.2 V below vdd
v_rbl   rbl      0  {vdd-0.2}
v_lbl   lbl      0  {vdd-0.2}

* ============================================================================
* Bias, the cell and its row
* ============================================================================

xbias  vrwl vdd 0 rwl_bias

xdrv   vdd 0 vdd eval rwl rwlb vdd 0 rwl_driver
xcell  wbl rbl rwl rwlb vrwl wwl wwlb fbl inc 0 vdd 0 st13t
.ic v(xcell.q)={vdd} v(xcell.qb)=0

* ============================================================================
* Load on the level
* ============================================================================
* Long devices with their row switches on a second bitline, four drivers
* sharing their lines.

xl0 vdd eval ll0 llb0 vdd 0 rwl_gate
xl1 vdd eval ll1 llb1 vdd 0 rwl_gate
xl2 vdd eval ll2 llb2 vdd 0 rwl_gate
xl3 vdd eval ll3 llb3 vdd 0 rwl_gate
xla0  lm0  vrwl 0  0 sg13_lv_nmos w=0.5u l=8u   ng=2 as=0.170p ad=0.095p ps=2.36u pd=1.26u
xls0  lbl  ll0 lm0  0 sg13_lv_nmos w=0.3u l=0.13u      as=0.051p ad=0.102p ps=0.64u pd=1.28u
xla1  lm1  vrwl 0  0 sg13_lv_nmos w=0.5u l=8u   ng=2 as=0.170p ad=0.095p ps=2.36u pd=1.26u
xls1  lbl  ll1 lm1  0 sg13_lv_nmos w=0.3u l=0.13u      as=0.051p ad=0.102p ps=0.64u pd=1.28u
xla2  lm2  vrwl 0  0 sg13_lv_nmos w=0.5u l=8u   ng=2 as=0.170p ad=0.095p ps=2.36u pd=1.26u
xls2  lbl  ll2 lm2  0 sg13_lv_nmos w=0.3u l=0.13u      as=0.051p ad=0.102p ps=0.64u pd=1.28u
xla3  lm3  vrwl 0  0 sg13_lv_nmos w=0.5u l=8u   ng=2 as=0.170p ad=0.095p ps=2.36u pd=1.26u
xls3  lbl  ll3 lm3  0 sg13_lv_nmos w=0.3u l=0.13u      as=0.051p ad=0.102p ps=0.64u pd=1.28u
xla4  lm4  vrwl 0  0 sg13_lv_nmos w=0.5u l=8u   ng=2 as=0.170p ad=0.095p ps=2.36u pd=1.26u
xls4  lbl  ll0 lm4  0 sg13_lv_nmos w=0.3u l=0.13u      as=0.051p ad=0.102p ps=0.64u pd=1.28u
xla5  lm5  vrwl 0  0 sg13_lv_nmos w=0.5u l=8u   ng=2 as=0.170p ad=0.095p ps=2.36u pd=1.26u
xls5  lbl  ll1 lm5  0 sg13_lv_nmos w=0.3u l=0.13u      as=0.051p ad=0.102p ps=0.64u pd=1.28u
xla6  lm6  vrwl 0  0 sg13_lv_nmos w=0.5u l=8u   ng=2 as=0.170p ad=0.095p ps=2.36u pd=1.26u
xls6  lbl  ll2 lm6  0 sg13_lv_nmos w=0.3u l=0.13u      as=0.051p ad=0.102p ps=0.64u pd=1.28u
xla7  lm7  vrwl 0  0 sg13_lv_nmos w=0.5u l=8u   ng=2 as=0.170p ad=0.095p ps=2.36u pd=1.26u
xls7  lbl  ll3 lm7  0 sg13_lv_nmos w=0.3u l=0.13u      as=0.051p ad=0.102p ps=0.64u pd=1.28u
xla8  lm8  vrwl 0  0 sg13_lv_nmos w=0.5u l=8u   ng=2 as=0.170p ad=0.095p ps=2.36u pd=1.26u
xls8  lbl  ll0 lm8  0 sg13_lv_nmos w=0.3u l=0.13u      as=0.051p ad=0.102p ps=0.64u pd=1.28u
xla9  lm9  vrwl 0  0 sg13_lv_nmos w=0.5u l=8u   ng=2 as=0.170p ad=0.095p ps=2.36u pd=1.26u
xls9  lbl  ll1 lm9  0 sg13_lv_nmos w=0.3u l=0.13u      as=0.051p ad=0.102p ps=0.64u pd=1.28u
xla10 lm10 vrwl 0  0 sg13_lv_nmos w=0.5u l=8u   ng=2 as=0.170p ad=0.095p ps=2.36u pd=1.26u
xls10 lbl  ll2 lm10 0 sg13_lv_nmos w=0.3u l=0.13u      as=0.051p ad=0.102p ps=0.64u pd=1.28u
xla11 lm11 vrwl 0  0 sg13_lv_nmos w=0.5u l=8u   ng=2 as=0.170p ad=0.095p ps=2.36u pd=1.26u
xls11 lbl  ll3 lm11 0 sg13_lv_nmos w=0.3u l=0.13u      as=0.051p ad=0.102p ps=0.64u pd=1.28u
xla12 lm12 vrwl 0  0 sg13_lv_nmos w=0.5u l=8u   ng=2 as=0.170p ad=0.095p ps=2.36u pd=1.26u
xls12 lbl  ll0 lm12 0 sg13_lv_nmos w=0.3u l=0.13u      as=0.051p ad=0.102p ps=0.64u pd=1.28u
xla13 lm13 vrwl 0  0 sg13_lv_nmos w=0.5u l=8u   ng=2 as=0.170p ad=0.095p ps=2.36u pd=1.26u
xls13 lbl  ll1 lm13 0 sg13_lv_nmos w=0.3u l=0.13u      as=0.051p ad=0.102p ps=0.64u pd=1.28u
xla14 lm14 vrwl 0  0 sg13_lv_nmos w=0.5u l=8u   ng=2 as=0.170p ad=0.095p ps=2.36u pd=1.26u
xls14 lbl  ll2 lm14 0 sg13_lv_nmos w=0.3u l=0.13u      as=0.051p ad=0.102p ps=0.64u pd=1.28u
xla15 lm15 vrwl 0  0 sg13_lv_nmos w=0.5u l=8u   ng=2 as=0.170p ad=0.095p ps=2.36u pd=1.26u
xls15 lbl  ll3 lm15 0 sg13_lv_nmos w=0.3u l=0.13u      as=0.051p ad=0.102p ps=0.64u pd=1.28u
xla16 lm16 vrwl 0  0 sg13_lv_nmos w=0.5u l=8u   ng=2 as=0.170p ad=0.095p ps=2.36u pd=1.26u
xls16 lbl  ll0 lm16 0 sg13_lv_nmos w=0.3u l=0.13u      as=0.051p ad=0.102p ps=0.64u pd=1.28u
xla17 lm17 vrwl 0  0 sg13_lv_nmos w=0.5u l=8u   ng=2 as=0.170p ad=0.095p ps=2.36u pd=1.26u
xls17 lbl  ll1 lm17 0 sg13_lv_nmos w=0.3u l=0.13u      as=0.051p ad=0.102p ps=0.64u pd=1.28u
xla18 lm18 vrwl 0  0 sg13_lv_nmos w=0.5u l=8u   ng=2 as=0.170p ad=0.095p ps=2.36u pd=1.26u
xls18 lbl  ll2 lm18 0 sg13_lv_nmos w=0.3u l=0.13u      as=0.051p ad=0.102p ps=0.64u pd=1.28u
xla19 lm19 vrwl 0  0 sg13_lv_nmos w=0.5u l=8u   ng=2 as=0.170p ad=0.095p ps=2.36u pd=1.26u
xls19 lbl  ll3 lm19 0 sg13_lv_nmos w=0.3u l=0.13u      as=0.051p ad=0.102p ps=0.64u pd=1.28u
xla20 lm20 vrwl 0  0 sg13_lv_nmos w=0.5u l=8u   ng=2 as=0.170p ad=0.095p ps=2.36u pd=1.26u
xls20 lbl  ll0 lm20 0 sg13_lv_nmos w=0.3u l=0.13u      as=0.051p ad=0.102p ps=0.64u pd=1.28u
xla21 lm21 vrwl 0  0 sg13_lv_nmos w=0.5u l=8u   ng=2 as=0.170p ad=0.095p ps=2.36u pd=1.26u
xls21 lbl  ll1 lm21 0 sg13_lv_nmos w=0.3u l=0.13u      as=0.051p ad=0.102p ps=0.64u pd=1.28u
xla22 lm22 vrwl 0  0 sg13_lv_nmos w=0.5u l=8u   ng=2 as=0.170p ad=0.095p ps=2.36u pd=1.26u
xls22 lbl  ll2 lm22 0 sg13_lv_nmos w=0.3u l=0.13u      as=0.051p ad=0.102p ps=0.64u pd=1.28u
xla23 lm23 vrwl 0  0 sg13_lv_nmos w=0.5u l=8u   ng=2 as=0.170p ad=0.095p ps=2.36u pd=1.26u
xls23 lbl  ll3 lm23 0 sg13_lv_nmos w=0.3u l=0.13u      as=0.051p ad=0.102p ps=0.64u pd=1.28u
xla24 lm24 vrwl 0  0 sg13_lv_nmos w=0.5u l=8u   ng=2 as=0.170p ad=0.095p ps=2.36u pd=1.26u
xls24 lbl  ll0 lm24 0 sg13_lv_nmos w=0.3u l=0.13u      as=0.051p ad=0.102p ps=0.64u pd=1.28u
xla25 lm25 vrwl 0  0 sg13_lv_nmos w=0.5u l=8u   ng=2 as=0.170p ad=0.095p ps=2.36u pd=1.26u
xls25 lbl  ll1 lm25 0 sg13_lv_nmos w=0.3u l=0.13u      as=0.051p ad=0.102p ps=0.64u pd=1.28u
xla26 lm26 vrwl 0  0 sg13_lv_nmos w=0.5u l=8u   ng=2 as=0.170p ad=0.095p ps=2.36u pd=1.26u
xls26 lbl  ll2 lm26 0 sg13_lv_nmos w=0.3u l=0.13u      as=0.051p ad=0.102p ps=0.64u pd=1.28u
xla27 lm27 vrwl 0  0 sg13_lv_nmos w=0.5u l=8u   ng=2 as=0.170p ad=0.095p ps=2.36u pd=1.26u
xls27 lbl  ll3 lm27 0 sg13_lv_nmos w=0.3u l=0.13u      as=0.051p ad=0.102p ps=0.64u pd=1.28u
xla28 lm28 vrwl 0  0 sg13_lv_nmos w=0.5u l=8u   ng=2 as=0.170p ad=0.095p ps=2.36u pd=1.26u
xls28 lbl  ll0 lm28 0 sg13_lv_nmos w=0.3u l=0.13u      as=0.051p ad=0.102p ps=0.64u pd=1.28u
xla29 lm29 vrwl 0  0 sg13_lv_nmos w=0.5u l=8u   ng=2 as=0.170p ad=0.095p ps=2.36u pd=1.26u
xls29 lbl  ll1 lm29 0 sg13_lv_nmos w=0.3u l=0.13u      as=0.051p ad=0.102p ps=0.64u pd=1.28u
xla30 lm30 vrwl 0  0 sg13_lv_nmos w=0.5u l=8u   ng=2 as=0.170p ad=0.095p ps=2.36u pd=1.26u
xls30 lbl  ll2 lm30 0 sg13_lv_nmos w=0.3u l=0.13u      as=0.051p ad=0.102p ps=0.64u pd=1.28u
xla31 lm31 vrwl 0  0 sg13_lv_nmos w=0.5u l=8u   ng=2 as=0.170p ad=0.095p ps=2.36u pd=1.26u
xls31 lbl  ll3 lm31 0 sg13_lv_nmos w=0.3u l=0.13u      as=0.051p ad=0.102p ps=0.64u pd=1.28u
xla32 lm32 vrwl 0  0 sg13_lv_nmos w=0.5u l=8u   ng=2 as=0.170p ad=0.095p ps=2.36u pd=1.26u
xls32 lbl  ll0 lm32 0 sg13_lv_nmos w=0.3u l=0.13u      as=0.051p ad=0.102p ps=0.64u pd=1.28u
xla33 lm33 vrwl 0  0 sg13_lv_nmos w=0.5u l=8u   ng=2 as=0.170p ad=0.095p ps=2.36u pd=1.26u
xls33 lbl  ll1 lm33 0 sg13_lv_nmos w=0.3u l=0.13u      as=0.051p ad=0.102p ps=0.64u pd=1.28u
xla34 lm34 vrwl 0  0 sg13_lv_nmos w=0.5u l=8u   ng=2 as=0.170p ad=0.095p ps=2.36u pd=1.26u
xls34 lbl  ll2 lm34 0 sg13_lv_nmos w=0.3u l=0.13u      as=0.051p ad=0.102p ps=0.64u pd=1.28u

* ============================================================================
* Run and measures
* ============================================================================

.save i(v_rbl) v(xcell.q) v(rwl) v(vrwl)

.control
tran 0.5n 110n
meas tran q_read integ i(v_rbl) from=101n to=108n
meas tran q_held find v(xcell.q) at=108n
meas tran rwl_top max v(rwl) from=101n to=107n
meas tran vrwl_eval avg v(vrwl) from=102n to=107n
let i_read_ua = -1e6 * q_read / 6n
echo "i_read_ua = $&i_read_ua"
.endc

.end
