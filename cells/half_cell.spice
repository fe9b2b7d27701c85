* ============================================================================
* half_cell.spice  Half-strength read port for the replica threshold
* ============================================================================

.subckt half_cell rbl rwl vvss vdd vss

* read inverter with its input at vdd, copied from st13t
xrp     rn  vdd vdd  vdd sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xrn     rn  vdd vvss vss sg13_lv_nmos w=0.50u l=0.13u ad=0.085p as=0.170p pd=0.84u ps=1.68u

* read access device
* One finger of the cell's two-finger device, at the cell's length, so it
* carries half a count with the same narrow-width shift and channel transit.
xrat    rbl rwl rn  vss sg13_lv_nmos w=0.25u l=8u ad=0.085p as=0.085p pd=1.18u ps=1.18u

.ends half_cell
