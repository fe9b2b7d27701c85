Algaro cellread testbench: read current of one cell at the driven word-line level
* ============================================================================
* cellread.sp  Read current of one cell over an evaluation window
* ============================================================================
* The cell's word line comes from rwl_driver on the bias, while 28 more
* drivers load the level as the column does at full activity: eleven main,
* twelve replica and the half row, and four on the timing line's eight
* gates. Every line rises at 21 ns of each 40 ns cycle for 6 ns. i_read_ua is
* the bitline charge of the third window over its 6 ns, taken to 1 ns past
* the window so that the channel charge moved at the edges nets out. In a
* 300 ns run at tt the level settled about 4 mV above its value in the third
* window, so the figure errs towards a larger sigma.

.option method=gear reltol=1e-4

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

xdrv   vdd 0 vdd eval rwl vrwl vdd 0 rwl_driver
xcell  wbl rbl rwl wwl wwlb fbl inc 0 vdd 0 st13t
.ic v(xcell.q)={vdd} v(xcell.qb)=0

* ============================================================================
* Load on the level
* ============================================================================
* Each loading line has a read port of the cell's size holding weight 1.

xl0  vdd eval ll0 vrwl vdd 0 rwl_gate
xa0  lbl ll0 0 0 sg13_lv_nmos w=0.5u l=8u ng=2 as=0.170p ad=0.095p ps=2.36u pd=1.26u
xl1  vdd eval ll1 vrwl vdd 0 rwl_gate
xa1  lbl ll1 0 0 sg13_lv_nmos w=0.5u l=8u ng=2 as=0.170p ad=0.095p ps=2.36u pd=1.26u
xl2  vdd eval ll2 vrwl vdd 0 rwl_gate
xa2  lbl ll2 0 0 sg13_lv_nmos w=0.5u l=8u ng=2 as=0.170p ad=0.095p ps=2.36u pd=1.26u
xl3  vdd eval ll3 vrwl vdd 0 rwl_gate
xa3  lbl ll3 0 0 sg13_lv_nmos w=0.5u l=8u ng=2 as=0.170p ad=0.095p ps=2.36u pd=1.26u
xl4  vdd eval ll4 vrwl vdd 0 rwl_gate
xa4  lbl ll4 0 0 sg13_lv_nmos w=0.5u l=8u ng=2 as=0.170p ad=0.095p ps=2.36u pd=1.26u
xl5  vdd eval ll5 vrwl vdd 0 rwl_gate
xa5  lbl ll5 0 0 sg13_lv_nmos w=0.5u l=8u ng=2 as=0.170p ad=0.095p ps=2.36u pd=1.26u
xl6  vdd eval ll6 vrwl vdd 0 rwl_gate
xa6  lbl ll6 0 0 sg13_lv_nmos w=0.5u l=8u ng=2 as=0.170p ad=0.095p ps=2.36u pd=1.26u
xl7  vdd eval ll7 vrwl vdd 0 rwl_gate
xa7  lbl ll7 0 0 sg13_lv_nmos w=0.5u l=8u ng=2 as=0.170p ad=0.095p ps=2.36u pd=1.26u
xl8  vdd eval ll8 vrwl vdd 0 rwl_gate
xa8  lbl ll8 0 0 sg13_lv_nmos w=0.5u l=8u ng=2 as=0.170p ad=0.095p ps=2.36u pd=1.26u
xl9  vdd eval ll9 vrwl vdd 0 rwl_gate
xa9  lbl ll9 0 0 sg13_lv_nmos w=0.5u l=8u ng=2 as=0.170p ad=0.095p ps=2.36u pd=1.26u
xl10 vdd eval ll10 vrwl vdd 0 rwl_gate
xa10 lbl ll10 0 0 sg13_lv_nmos w=0.5u l=8u ng=2 as=0.170p ad=0.095p ps=2.36u pd=1.26u
xl11 vdd eval ll11 vrwl vdd 0 rwl_gate
xa11 lbl ll11 0 0 sg13_lv_nmos w=0.5u l=8u ng=2 as=0.170p ad=0.095p ps=2.36u pd=1.26u
xl12 vdd eval ll12 vrwl vdd 0 rwl_gate
xa12 lbl ll12 0 0 sg13_lv_nmos w=0.5u l=8u ng=2 as=0.170p ad=0.095p ps=2.36u pd=1.26u
xl13 vdd eval ll13 vrwl vdd 0 rwl_gate
xa13 lbl ll13 0 0 sg13_lv_nmos w=0.5u l=8u ng=2 as=0.170p ad=0.095p ps=2.36u pd=1.26u
xl14 vdd eval ll14 vrwl vdd 0 rwl_gate
xa14 lbl ll14 0 0 sg13_lv_nmos w=0.5u l=8u ng=2 as=0.170p ad=0.095p ps=2.36u pd=1.26u
xl15 vdd eval ll15 vrwl vdd 0 rwl_gate
xa15 lbl ll15 0 0 sg13_lv_nmos w=0.5u l=8u ng=2 as=0.170p ad=0.095p ps=2.36u pd=1.26u
xl16 vdd eval ll16 vrwl vdd 0 rwl_gate
xa16 lbl ll16 0 0 sg13_lv_nmos w=0.5u l=8u ng=2 as=0.170p ad=0.095p ps=2.36u pd=1.26u
xl17 vdd eval ll17 vrwl vdd 0 rwl_gate
xa17 lbl ll17 0 0 sg13_lv_nmos w=0.5u l=8u ng=2 as=0.170p ad=0.095p ps=2.36u pd=1.26u
xl18 vdd eval ll18 vrwl vdd 0 rwl_gate
xa18 lbl ll18 0 0 sg13_lv_nmos w=0.5u l=8u ng=2 as=0.170p ad=0.095p ps=2.36u pd=1.26u
xl19 vdd eval ll19 vrwl vdd 0 rwl_gate
xa19 lbl ll19 0 0 sg13_lv_nmos w=0.5u l=8u ng=2 as=0.170p ad=0.095p ps=2.36u pd=1.26u
xl20 vdd eval ll20 vrwl vdd 0 rwl_gate
xa20 lbl ll20 0 0 sg13_lv_nmos w=0.5u l=8u ng=2 as=0.170p ad=0.095p ps=2.36u pd=1.26u
xl21 vdd eval ll21 vrwl vdd 0 rwl_gate
xa21 lbl ll21 0 0 sg13_lv_nmos w=0.5u l=8u ng=2 as=0.170p ad=0.095p ps=2.36u pd=1.26u
xl22 vdd eval ll22 vrwl vdd 0 rwl_gate
xa22 lbl ll22 0 0 sg13_lv_nmos w=0.5u l=8u ng=2 as=0.170p ad=0.095p ps=2.36u pd=1.26u
xl23 vdd eval ll23 vrwl vdd 0 rwl_gate
xa23 lbl ll23 0 0 sg13_lv_nmos w=0.5u l=8u ng=2 as=0.170p ad=0.095p ps=2.36u pd=1.26u

* timing line, eight gates on four drivers
xt0 vdd eval tl vrwl vdd 0 rwl_gate
xt1 vdd eval tl vrwl vdd 0 rwl_gate
xt2 vdd eval tl vrwl vdd 0 rwl_gate
xt3 vdd eval tl vrwl vdd 0 rwl_gate
xta0 lbl tl 0 0 sg13_lv_nmos w=0.5u l=8u ng=2 as=0.170p ad=0.095p ps=2.36u pd=1.26u
xta1 lbl tl 0 0 sg13_lv_nmos w=0.5u l=8u ng=2 as=0.170p ad=0.095p ps=2.36u pd=1.26u
xta2 lbl tl 0 0 sg13_lv_nmos w=0.5u l=8u ng=2 as=0.170p ad=0.095p ps=2.36u pd=1.26u
xta3 lbl tl 0 0 sg13_lv_nmos w=0.5u l=8u ng=2 as=0.170p ad=0.095p ps=2.36u pd=1.26u
xta4 lbl tl 0 0 sg13_lv_nmos w=0.5u l=8u ng=2 as=0.170p ad=0.095p ps=2.36u pd=1.26u
xta5 lbl tl 0 0 sg13_lv_nmos w=0.5u l=8u ng=2 as=0.170p ad=0.095p ps=2.36u pd=1.26u
xta6 lbl tl 0 0 sg13_lv_nmos w=0.5u l=8u ng=2 as=0.170p ad=0.095p ps=2.36u pd=1.26u
xta7 lbl tl 0 0 sg13_lv_nmos w=0.5u l=8u ng=2 as=0.170p ad=0.095p ps=2.36u pd=1.26u
cw_tl tl 0 6f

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
