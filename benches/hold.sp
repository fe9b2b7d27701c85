Algaro hold bench: butterfly hold margin of one st13t
* ============================================================================
* hold.sp  Butterfly hold margin of one idle cell
* ============================================================================

* supplies and feedback bias
vdd_a   vdd      0  {vdd}
vss_a   vss      0  0
vfb_a   vfb_src  0  {vfb}
rfb     vfb_src  fbl  10k

* idle row and column lines through kit buffers
xbuf_wwl   wwl   vss vdd vss sg13g2_buf_1
xbuf_wwlb  wwlb  vdd vdd vss sg13g2_buf_1
xbuf_rwl   rwl   vss vdd vss sg13g2_buf_1
xbuf_rwlb  rwlb  vdd vdd vss sg13g2_buf_1
xbuf_vrwl  vrwl  vss vdd vss sg13g2_buf_1
xbuf_inc   inc   vdd vdd vss sg13g2_buf_1
xbuf_wbl   wbl   vss vdd vss sg13g2_buf_1
xbuf_rbl   rbl   vdd vdd vss sg13g2_buf_1

xcell  wbl rbl rwl rwlb vrwl wwl wwlb fbl inc vss vdd vss st13t

* Each curve is traced along a 45 degree diagonal. Sweep A forces
* q = qb + c and sweep B forces qb = q - c, so at equal c the side of the
* square between the curves is q(A) - q(B). The series resistors switch
* one forcing path on at a time.
e_qb   qb_copy   0         xcell.qb  0  1
v_ca   force_q   qb_copy   dc 0
r_sa   force_q   xcell.q   1e-3
e_q    q_copy    0         xcell.q   0  1
v_cb   q_copy    force_qb  dc 0
r_sb   force_qb  xcell.qb  1e12

.save v(xcell.q) v(xcell.qb) v(vdd)

.control
op
let span = v(vdd)
let low  = -span
set high_v = $&span
set low_v  = $&low

dc v_ca $low_v $high_v 2m
let q_a = v(xcell.q)
set plot_a = $curplot

alter r_sa = 1e12
alter r_sb = 1e-3
dc v_cb $low_v $high_v 2m
let q_b = v(xcell.q)
let side = {$plot_a}.q_a - q_b

* smaller of the two lobes
let lobe_1 = vecmax(side)
let lobe_2 = vecmax(-side)
let margin = lobe_1
if lobe_2 < lobe_1
  let margin = lobe_2
end
let margin_mv = 1000 * margin
echo "margin_mv = $&margin_mv"
.endc

.end
