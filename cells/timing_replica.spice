* ----------------------------------------------------------------------------
* timing_replica.spice  Replica-timed end of evaluation
* ----------------------------------------------------------------------------

.subckt timing_replica trwl pre_b trip vdd vss

* ============================================================================
* Timing read ports
* ============================================================================
* Eight copies of the cell's read port, storage input tied to vdd, so every
* port sinks whenever trwl is high. Eight average the ports' mismatch.

XRP0 rn0 vdd vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XRN0 rn0 vdd vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p  ad=0.17p  ps=1.68u pd=1.68u
XRA0 tbl  trwl rn0 vss sg13_lv_nmos w=0.5u l=8u ng=2 as=0.170p ad=0.095p ps=2.36u pd=1.26u

XRP1 rn1 vdd vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XRN1 rn1 vdd vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p  ad=0.17p  ps=1.68u pd=1.68u
XRA1 tbl  trwl rn1 vss sg13_lv_nmos w=0.5u l=8u ng=2 as=0.170p ad=0.095p ps=2.36u pd=1.26u

XRP2 rn2 vdd vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XRN2 rn2 vdd vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p  ad=0.17p  ps=1.68u pd=1.68u
XRA2 tbl  trwl rn2 vss sg13_lv_nmos w=0.5u l=8u ng=2 as=0.170p ad=0.095p ps=2.36u pd=1.26u

XRP3 rn3 vdd vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XRN3 rn3 vdd vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p  ad=0.17p  ps=1.68u pd=1.68u
XRA3 tbl  trwl rn3 vss sg13_lv_nmos w=0.5u l=8u ng=2 as=0.170p ad=0.095p ps=2.36u pd=1.26u

XRP4 rn4 vdd vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XRN4 rn4 vdd vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p  ad=0.17p  ps=1.68u pd=1.68u
XRA4 tbl  trwl rn4 vss sg13_lv_nmos w=0.5u l=8u ng=2 as=0.170p ad=0.095p ps=2.36u pd=1.26u

XRP5 rn5 vdd vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XRN5 rn5 vdd vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p  ad=0.17p  ps=1.68u pd=1.68u
XRA5 tbl  trwl rn5 vss sg13_lv_nmos w=0.5u l=8u ng=2 as=0.170p ad=0.095p ps=2.36u pd=1.26u

XRP6 rn6 vdd vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XRN6 rn6 vdd vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p  ad=0.17p  ps=1.68u pd=1.68u
XRA6 tbl  trwl rn6 vss sg13_lv_nmos w=0.5u l=8u ng=2 as=0.170p ad=0.095p ps=2.36u pd=1.26u

XRP7 rn7 vdd vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XRN7 rn7 vdd vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p  ad=0.17p  ps=1.68u pd=1.68u
XRA7 tbl  trwl rn7 vss sg13_lv_nmos w=0.5u l=8u ng=2 as=0.170p ad=0.095p ps=2.36u pd=1.26u

* ============================================================================
* Timing bitline
* ============================================================================

XPC tbl pre_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* Ct sets the window, and so the step per count, with Nt and the trip
* point; the ports' drains and the detector add about as much again.
* 3.5 um square gives Teval 6.5 ns and a 21 mV step at tt.
XCT tbl vss cap_cmim w=3.5u l=3.5u

* eight ports, about 30 um each line
Cw_tbl  tbl  vss 6f
Cw_trwl trwl vss 6f

* ============================================================================
* Trip detector
* ============================================================================

* long channel to limit crowbar current on the slow tbl ramp
XDN1 td1 tbl vss vss sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XDP1 td1 tbl vdd vdd sg13_lv_pmos w=0.6u l=0.5u as=0.204p ad=0.204p ps=1.88u pd=1.88u

XDN2 td2 td1 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XDP2 td2 td1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

XDN3 trip td2 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p  ad=0.17p  ps=1.68u pd=1.68u
XDP3 trip td2 vdd vdd sg13_lv_pmos w=1u   l=0.13u as=0.34p  ad=0.34p  ps=2.68u pd=2.68u

.ends timing_replica
