* ============================================================================
* half_cell.spice  Half-strength read port for the replica threshold
* ============================================================================

.subckt half_cell rbl rwl vrwl vvss vdd vss

* read inverter with its input at vdd, copied from st13t
xrp     rn  vdd vdd  vdd sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xrn     rn  vdd vvss vss sg13_lv_nmos w=0.50u l=0.13u ad=0.085p as=0.170p pd=0.84u ps=1.68u

* read access device and row switch
* One finger of the cell's two-finger device at the cell's length. The
* switch is half the cell's too, so its charge at turn-off is half a row's.
xrat    rmid vrwl rn  vss sg13_lv_nmos w=0.25u l=8u    ad=0.085p as=0.085p pd=1.18u ps=1.18u
xrsw    rbl  rwl rmid vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.026p pd=0.98u ps=0.49u

.ends half_cell
