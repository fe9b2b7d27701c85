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
+ wbit wp wen vfb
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

* ============================================================================
* Write enable
* ============================================================================
* wen is high while any row is selected, so the phase generator fires the
* write pulse only in a write cycle. It settles within 1 ns of the clock's
* rise, well before the pulse starts.

* rows 0 to 3
XON0   wn0 wsel0 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XON1   wn0 wsel1 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XON2   wn0 wsel2 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XON3   wn0 wsel3 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XOP0   wp0a wsel0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XOP1   wp0b wsel1 wp0a vdd sg13_lv_pmos w=0.3u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XOP2   wp0c wsel2 wp0b vdd sg13_lv_pmos w=0.3u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XOP3   wn0 wsel3 wp0c vdd sg13_lv_pmos w=0.3u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* rows 4 to 7
XON4   wn1 wsel4 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XON5   wn1 wsel5 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XON6   wn1 wsel6 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XON7   wn1 wsel7 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XOP4   wp1a wsel4 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XOP5   wp1b wsel5 wp1a vdd sg13_lv_pmos w=0.3u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XOP6   wp1c wsel6 wp1b vdd sg13_lv_pmos w=0.3u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XOP7   wn1 wsel7 wp1c vdd sg13_lv_pmos w=0.3u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* rows 8 to 11
XON8   wn2 wsel8 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XON9   wn2 wsel9 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XON10  wn2 wsel10 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XON11  wn2 wsel11 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XOP8   wp2a wsel8 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XOP9   wp2b wsel9 wp2a vdd sg13_lv_pmos w=0.3u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XOP10  wp2c wsel10 wp2b vdd sg13_lv_pmos w=0.3u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XOP11  wn2 wsel11 wp2c vdd sg13_lv_pmos w=0.3u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* rows 12 to 15
XON12  wn3 wsel12 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XON13  wn3 wsel13 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XON14  wn3 wsel14 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XON15  wn3 wsel15 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XOP12  wp3a wsel12 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XOP13  wp3b wsel13 wp3a vdd sg13_lv_pmos w=0.3u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XOP14  wp3c wsel14 wp3b vdd sg13_lv_pmos w=0.3u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XOP15  wn3 wsel15 wp3c vdd sg13_lv_pmos w=0.3u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* nand of the four groups
XEN0   wen wn0 we1 vss sg13_lv_nmos w=0.3u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XEN1   we1 wn1 we2 vss sg13_lv_nmos w=0.3u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XEN2   we2 wn2 we3 vss sg13_lv_nmos w=0.3u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XEN3   we3 wn3 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XEP0   wen wn0 vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XEP1   wen wn1 vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XEP2   wen wn2 vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XEP3   wen wn3 vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* to the phase generator, about 60 um
Cw_wen wen vss 10f

* write data
XDAN wdb wbit vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XDAP wdb wbit vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XDBN wbl wdb  vss vss sg13_lv_nmos w=1u   l=0.13u as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
XDBP wbl wdb  vdd vdd sg13_lv_pmos w=2u   l=0.13u as=0.68p  ad=0.68p  ps=4.68u pd=4.68u

* vfb decoupling, about 4 pF
* vfb arrives through 10 kOhm, so each fbl recharge comes from this capacitor.
XCF vfb vss cap_cmim w=50u l=50u

.ends write_driver
