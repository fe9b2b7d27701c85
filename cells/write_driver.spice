* ----------------------------------------------------------------------------
* write_driver.spice  Row write drivers with write assist
* ----------------------------------------------------------------------------

* ============================================================================
* One row
* ============================================================================

.subckt write_row wsel wp vfb wwl wwlb fbl inc vdd vss

XNAP wrn wp   vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.64u
XNBP wrn wsel vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.051p ps=1.28u pd=0.64u
XNAN wrn wp   nst vss sg13_lv_nmos w=0.3u l=0.13u as=0.051p ad=0.102p ps=0.64u pd=1.28u
XNBN nst wsel vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p  ad=0.085p ps=1.68u pd=0.84u

XWLN wwl wrn vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XWLP wwl wrn vdd vdd sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

XWBN wwlb wwl vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XWBP wwlb wwl vdd vdd sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* feedback line, pulled up from vfb
XFBN fbl wwl vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XFBP fbl wwl vfb vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

XICN inc wwl vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XICP inc wwl vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* main and replica cells, about 30 um each line
Cw_wwl  wwl  vss 6f
Cw_wwlb wwlb vss 6f
Cw_fbl  fbl  vss 6f
Cw_inc  inc  vss 6f

.ends write_row

* ============================================================================
* Sixteen rows, write data, vfb decoupling
* ============================================================================

.subckt write_driver
+ wsel0 wsel1 wsel2 wsel3 wsel4 wsel5 wsel6 wsel7 wsel8 wsel9 wsel10 wsel11 wsel12 wsel13 wsel14 wsel15
+ wbit wp vfb
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ wwlb0 wwlb1 wwlb2 wwlb3 wwlb4 wwlb5 wwlb6 wwlb7 wwlb8 wwlb9 wwlb10 wwlb11 wwlb12 wwlb13 wwlb14 wwlb15
+ fbl0 fbl1 fbl2 fbl3 fbl4 fbl5 fbl6 fbl7 fbl8 fbl9 fbl10 fbl11 fbl12 fbl13 fbl14 fbl15
+ inc0 inc1 inc2 inc3 inc4 inc5 inc6 inc7 inc8 inc9 inc10 inc11 inc12 inc13 inc14 inc15
+ wbl vdd vss

XROW0  wsel0  wp vfb wwl0  wwlb0  fbl0  inc0  vdd vss write_row
XROW1  wsel1  wp vfb wwl1  wwlb1  fbl1  inc1  vdd vss write_row
XROW2  wsel2  wp vfb wwl2  wwlb2  fbl2  inc2  vdd vss write_row
XROW3  wsel3  wp vfb wwl3  wwlb3  fbl3  inc3  vdd vss write_row
XROW4  wsel4  wp vfb wwl4  wwlb4  fbl4  inc4  vdd vss write_row
XROW5  wsel5  wp vfb wwl5  wwlb5  fbl5  inc5  vdd vss write_row
XROW6  wsel6  wp vfb wwl6  wwlb6  fbl6  inc6  vdd vss write_row
XROW7  wsel7  wp vfb wwl7  wwlb7  fbl7  inc7  vdd vss write_row
XROW8  wsel8  wp vfb wwl8  wwlb8  fbl8  inc8  vdd vss write_row
XROW9  wsel9  wp vfb wwl9  wwlb9  fbl9  inc9  vdd vss write_row
XROW10 wsel10 wp vfb wwl10 wwlb10 fbl10 inc10 vdd vss write_row
XROW11 wsel11 wp vfb wwl11 wwlb11 fbl11 inc11 vdd vss write_row
XROW12 wsel12 wp vfb wwl12 wwlb12 fbl12 inc12 vdd vss write_row
XROW13 wsel13 wp vfb wwl13 wwlb13 fbl13 inc13 vdd vss write_row
XROW14 wsel14 wp vfb wwl14 wwlb14 fbl14 inc14 vdd vss write_row
XROW15 wsel15 wp vfb wwl15 wwlb15 fbl15 inc15 vdd vss write_row

* write data
XDAN wdb wbit vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XDAP wdb wbit vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XDBN wbl wdb  vss vss sg13_lv_nmos w=1u   l=0.13u as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
XDBP wbl wdb  vdd vdd sg13_lv_pmos w=2u   l=0.13u as=0.68p  ad=0.68p  ps=4.68u pd=4.68u

* vfb decoupling, about 4 pF
* vfb arrives through 10 kOhm, so each fbl recharge comes from this capacitor.
XCF vfb vss cap_cmim w=50u l=50u

.ends write_driver
