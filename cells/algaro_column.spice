* ============================================================================
* algaro_column.spice  Sixteen-row 13T cell column with bitline capacitor
* ============================================================================

.subckt algaro_column wbl rbl vvss vrwl rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9
+ rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 rwlb0 rwlb1 rwlb2 rwlb3 rwlb4 rwlb5 rwlb6 rwlb7
+ rwlb8 rwlb9 rwlb10 rwlb11 rwlb12 rwlb13 rwlb14 rwlb15 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6
+ wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 wwlb0 wwlb1 wwlb2 wwlb3 wwlb4 wwlb5
+ wwlb6 wwlb7 wwlb8 wwlb9 wwlb10 wwlb11 wwlb12 wwlb13 wwlb14 wwlb15 fbl0 fbl1 fbl2 fbl3
+ fbl4 fbl5 fbl6 fbl7 fbl8 fbl9 fbl10 fbl11 fbl12 fbl13 fbl14 fbl15 inc0 inc1 inc2 inc3
+ inc4 inc5 inc6 inc7 inc8 inc9 inc10 inc11 inc12 inc13 inc14 inc15 vdd vss

* cells
xrow0  wbl rbl rwl0  rwlb0  vrwl wwl0  wwlb0  fbl0  inc0  vvss vdd vss st13t
xrow1  wbl rbl rwl1  rwlb1  vrwl wwl1  wwlb1  fbl1  inc1  vvss vdd vss st13t
xrow2  wbl rbl rwl2  rwlb2  vrwl wwl2  wwlb2  fbl2  inc2  vvss vdd vss st13t
xrow3  wbl rbl rwl3  rwlb3  vrwl wwl3  wwlb3  fbl3  inc3  vvss vdd vss st13t
xrow4  wbl rbl rwl4  rwlb4  vrwl wwl4  wwlb4  fbl4  inc4  vvss vdd vss st13t
xrow5  wbl rbl rwl5  rwlb5  vrwl wwl5  wwlb5  fbl5  inc5  vvss vdd vss st13t
xrow6  wbl rbl rwl6  rwlb6  vrwl wwl6  wwlb6  fbl6  inc6  vvss vdd vss st13t
xrow7  wbl rbl rwl7  rwlb7  vrwl wwl7  wwlb7  fbl7  inc7  vvss vdd vss st13t
xrow8  wbl rbl rwl8  rwlb8  vrwl wwl8  wwlb8  fbl8  inc8  vvss vdd vss st13t
xrow9  wbl rbl rwl9  rwlb9  vrwl wwl9  wwlb9  fbl9  inc9  vvss vdd vss st13t
xrow10 wbl rbl rwl10 rwlb10 vrwl wwl10 wwlb10 fbl10 inc10 vvss vdd vss st13t
xrow11 wbl rbl rwl11 rwlb11 vrwl wwl11 wwlb11 fbl11 inc11 vvss vdd vss st13t
xrow12 wbl rbl rwl12 rwlb12 vrwl wwl12 wwlb12 fbl12 inc12 vvss vdd vss st13t
xrow13 wbl rbl rwl13 rwlb13 vrwl wwl13 wwlb13 fbl13 inc13 vvss vdd vss st13t
xrow14 wbl rbl rwl14 rwlb14 vrwl wwl14 wwlb14 fbl14 inc14 vvss vdd vss st13t
xrow15 wbl rbl rwl15 rwlb15 vrwl wwl15 wwlb15 fbl15 inc15 vvss vdd vss st13t

* read bitline capacitor
* About 0.18 pF of cap_cmim, about 0.28 pF on rbl with the wire, the
* drains, the dummies, the precharge devices and the comparator input.
* With the timing replica's Ct it sets the count step, with cells at about
* 1.0 uA in the window. The step follows the ratio of the two capacitors,
* the window their ratio to the cell current.
xcbl    rbl vss cap_cmim w=11u l=11u

* wire estimates, 16 rows at a 5 um pitch plus 10 um to the capacitor
Cw_rbl  rbl vss 18f
Cw_wbl  wbl vss 18f
Cw_vrwl vrwl vss 18f

* vvss driver
* Sixteen cells at up to 1.8 uA each must lift vvss by no more than a few
* millivolts, because the lift lowers every access device's gate drive and
* bends the count step. Five 2 um fingers give about 65 Ohm.
xvvss   vvss vdd vss vss sg13_lv_nmos w=10u l=0.13u ng=5 ad=1.02p as=1.36p pd=8.04u ps=10.72u

.ends algaro_column
