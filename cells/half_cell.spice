* ============================================================================
* half_cell.spice  Half-strength read port for the replica threshold
* ============================================================================

.subckt half_cell rbl rwl rwlb vrwl vvss vdd vss

* read inverter with its input at vdd, copied from st13t
xrp     rn  vdd vdd  vdd sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xrn     rn  vdd vvss vss sg13_lv_nmos w=0.50u l=0.13u ad=0.085p as=0.170p pd=0.84u ps=1.68u

* read access device, row switch and turn-off dummy
* One finger of the cell's two-finger device at the cell's length sets the
* half current. The switch and its dummy are the row's own, because a half
* switch would need a dummy below the kit's least width, and the switch
* only cascodes the long device.
xrat    rmid vrwl rn  vss sg13_lv_nmos w=0.25u l=8u    ad=0.085p as=0.085p pd=1.18u ps=1.18u
xrsw    rbl  rwl rmid vss sg13_lv_nmos w=0.30u l=0.13u ad=0.102p as=0.051p pd=1.28u ps=0.64u
xrdm    rbl  rwlb rbl vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u

.ends half_cell
