Algaro cellread bench: read current of one cell holding weight 1
* ============================================================================
* cellread.sp  Read current of one cell at the word-line level
* ============================================================================

.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* supplies and feedback bias
vdd_a   vdd      0  {vdd}
vss_a   vss      0  0
vfb_a   vfb_src  0  {vfb}
rfb     vfb_src  fbl  10k

* tracking word-line level
xbias   vrwl  vdd  vss  rwl_bias

* row and column lines through kit buffers
v_en    enable   0  pwl(0 0 2n 0 2.5n {vdd})
xbuf_rwl   rwl   enable vrwl vss sg13g2_buf_1
xbuf_wwl   wwl   vss    vdd  vss sg13g2_buf_1
xbuf_wwlb  wwlb  vdd    vdd  vss sg13g2_buf_1
xbuf_inc   inc   vdd    vdd  vss sg13g2_buf_1
xbuf_wbl   wbl   vdd    vdd  vss sg13g2_buf_1

* bitline held 0.2 V below vdd
v_rbl   rbl      0  {vdd - 0.2}

xcell  wbl rbl rwl wwl wwlb fbl inc vss vdd vss st13t
.ic v(xcell.q)={vdd} v(xcell.qb)=0

.option method=gear
.save i(v_rbl) v(xcell.q) v(rwl)

.control
tran 20p 30n
meas tran i_read avg i(v_rbl) from=25n to=30n
meas tran q_held find v(xcell.q) at=30n
let i_read_ua = -1e6 * i_read
echo "i_read_ua = $&i_read_ua"
.endc

.end
