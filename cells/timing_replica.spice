* ----------------------------------------------------------------------------
* timing_replica.spice  Replica-timed end of evaluation
* ----------------------------------------------------------------------------

.subckt timing_replica trwl vrwl pre_b eval trip vdd vss

* ============================================================================
* Timing read ports
* ============================================================================
* Two copies of the cell's read port, storage input tied to vdd. The window
* sets the step of both columns alike, so the ports' mismatch never moves
* the threshold in counts, and two are enough.

XRP0 rn0 vdd vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XRN0 rn0 vdd vss vss sg13_lv_nmos w=0.50u l=0.13u as=0.170p ad=0.085p ps=1.68u pd=0.84u
XRA0 rm0 vrwl rn0 vss sg13_lv_nmos w=0.50u l=8u    ng=2 as=0.170p ad=0.095p ps=2.36u pd=1.26u
XRS0 tbl trwl rm0 vss sg13_lv_nmos w=0.30u l=0.13u      as=0.051p ad=0.102p ps=0.64u pd=1.28u

XRP1 rn1 vdd vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XRN1 rn1 vdd vss vss sg13_lv_nmos w=0.50u l=0.13u as=0.170p ad=0.085p ps=1.68u pd=0.84u
XRA1 rm1 vrwl rn1 vss sg13_lv_nmos w=0.50u l=8u    ng=2 as=0.170p ad=0.095p ps=2.36u pd=1.26u
XRS1 tbl trwl rm1 vss sg13_lv_nmos w=0.30u l=0.13u      as=0.051p ad=0.102p ps=0.64u pd=1.28u

* ============================================================================
* Timing bitline
* ============================================================================

* holds tbl within a few mV while both ports conduct
XPC tbl pre_b vdd vdd sg13_lv_pmos w=0.8u l=0.13u as=0.27p  ad=0.27p  ps=2.28u pd=2.28u

* half-size dummy on the inverted phase
* It takes back the charge that XPC's gate and channel put on tbl at the
* release. With a 1.2 um XPC and no dummy tbl started each window 9 mV above
* vdd at tt. At the present size it overcompensates, leaving tbl about 20 mV
* low 1 ns after the release, which shortens the window by a few percent.
XPIN pre  pre_b vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XPIP pre  pre_b vdd vdd sg13_lv_pmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XDM  tbl  pre   tbl vdd sg13_lv_pmos w=0.4u  l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u

* Ct sets the window, and so the step per count, with the two ports and
* the trip point. The detector's gates and the ports' drains carry more
* than half of tbl's 12 fF, so Ct follows the column's capacitor over the
* corners only in part. The steps at fs_cold and ss_cold, which bound count
* 16 and the least step, come 7 % apart.
XCT tbl vss cap_cmim w=1.87u l=1.87u

* two ports, about 10 um each line
Cw_tbl  tbl  vss 2f
Cw_trwl trwl vss 2f

* ============================================================================
* Trip detector
* ============================================================================

* long channel to limit crowbar current on the slow tbl ramp, narrow to
* keep its gates a small part of tbl
XDN1 td1 tbl nfoot vss sg13_lv_nmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XDP1 td1 tbl vdd vdd sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* footer, on in evaluation and in precharge
* After the trip tbl rests near mid-rail until the next precharge, and the
* first stage drew about 30 fC a cycle through both devices. With eval and
* pre both low the pull-down is cut, and XDP1 holds td1 high.
XDFE nfoot eval vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.102p ps=1.88u pd=0.64u
XDFP nfoot pre  vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.102p ps=1.88u pd=0.64u

XDN2 td2 td1 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XDP2 td2 td1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

XDN3 trip td2 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p  ad=0.17p  ps=1.68u pd=1.68u
XDP3 trip td2 vdd vdd sg13_lv_pmos w=1u   l=0.13u as=0.34p  ad=0.34p  ps=2.68u pd=2.68u

.ends timing_replica
