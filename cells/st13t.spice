* ============================================================================
* st13t.spice  13T Schmitt-trigger cell with decoupled read port
* ============================================================================
* Topology after "A 13T Single-Ended Low Power SRAM Using Schmitt-Trigger and
* Write-Assist", chapter 4, sections 4.2 and 4.3. The read inverter is driven
* from Q, so Q = 1 (weight 1) is the state that sinks read current.

.subckt st13t wbl rbl rwl rwlb vrwl wwl wwlb fbl inc vvss vdd vss

* Schmitt-trigger inverter driving q
* The inc switch sits above the input device, so the feedback path from fbl
* finds no way to vss while q is high. Below it, each cell would draw about
* 50 uA from fbl in hold.
xpu_q   q   qb  vdd vdd sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xen_q   q   inc vl  vss sg13_lv_nmos w=0.30u l=0.13u ad=0.102p as=0.051p pd=1.28u ps=0.64u
xpd_q   vl  qb  vss vss sg13_lv_nmos w=0.30u l=0.13u ad=0.051p as=0.102p pd=0.64u ps=1.28u
xfb_q   fbl q   vl  vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.026p pd=0.98u ps=0.49u

* Schmitt-trigger inverter driving qb
* Both stack devices take q, so qb can fall while inc is low. With fbl at 0
* the feedback device helps pull qb down during a write.
xpu_qb  qb  q   vdd vdd sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xpd_qb  qb  q   vr  vss sg13_lv_nmos w=0.30u l=0.13u ad=0.102p as=0.051p pd=1.28u ps=0.64u
xpl_qb  vr  q   vss vss sg13_lv_nmos w=0.30u l=0.13u ad=0.051p as=0.102p pd=0.64u ps=1.28u
xfb_qb  fbl qb  vr  vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.026p pd=0.98u ps=0.49u

* write transmission gate
xwn     wbl wwl  q  vss sg13_lv_nmos w=0.30u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xwp     wbl wwlb q  vdd sg13_lv_pmos w=0.30u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u

* read inverter, nmos is a short switch onto vvss
xrp     rn  q   vdd  vdd sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xrn     rn  q   vvss vss sg13_lv_nmos w=0.50u l=0.13u ad=0.085p as=0.170p pd=0.84u ps=1.68u

* read access device and row switch
* The long device's gate sits at the tracking level all the time and the
* row is selected by a short switch on its drain. A pulsed 8 um gate forms
* and loses about 8 fC of channel each cycle, near a count's charge, over a
* transit time longer than the window, so the bitline would carry charge
* that no model agrees on. The switch's own charge is under 0.5 fC.
* Two 0.25 um fingers with the drain shared between them; the half cell is
* one such finger, so both see the same narrow-width shift.
xrat    rmid vrwl rn  vss sg13_lv_nmos w=0.50u l=8u    ng=2 ad=0.095p as=0.170p pd=1.26u ps=2.36u
xrsw    rbl  rwl rmid vss sg13_lv_nmos w=0.30u l=0.13u      ad=0.102p as=0.051p pd=1.28u ps=0.64u

* turn-off dummy on the complement word line
* As rwl falls after the trip, the switch couples its overlap and half its
* channel charge onto the floating bitline, about 0.04 count a row. Weight-0
* rows have no partner in the replica, so the dummy takes the charge back at
* its source. Half the switch's width with both ends on rbl matches the
* overlap and the channel's half share.
xrdm    rbl  rwlb rbl  vss sg13_lv_nmos w=0.15u l=0.13u      ad=0.051p as=0.051p pd=0.98u ps=0.98u

.ends st13t
