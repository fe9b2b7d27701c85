* ----------------------------------------------------------------------------
* rwl_bias.spice  Threshold-tracking read word-line level
* ----------------------------------------------------------------------------
* vrwl is the gate voltage at which four series copies of the read access
* device carry the stack current, buffered by a matched source follower.
* One access device at vrwl sinks about four times the stack current, 1.8 uA
* at tt. Fewer copies lower the current but the reference's own mismatch
* then shows in every cell: with three, read-current sigma reached 2.3% at
* ss_cold.

.subckt rwl_bias vrwl vdd vss

* ============================================================================
* Reference stack
* ============================================================================

* stack current source, about 0.5 uA at tt
* Two long PMOS with grounded gates stand in for a resistor. Their current
* falls with the supply and the corner much as vdd does, which keeps Teval
* inside its range better than rhigh (about +-33 % over corners).
XPS1 ns  vss vdd vdd sg13_lv_pmos w=0.3u  l=10u as=0.102p ad=0.051p ps=1.28u  pd=0.64u
XPS2 ng  vss ns  vdd sg13_lv_pmos w=0.3u  l=10u as=0.051p ad=0.102p ps=0.64u  pd=1.28u

* follower copy, deep subthreshold to save headroom at ss_cold
XFD  ng  ng  nref vss sg13_lv_nmos w=20u l=1u  as=6.8p   ad=6.8p   ps=40.68u pd=40.68u

* access device copies, same W and L as the cell's read access device
* They must follow the cell's device if it changes.
XRA1 nref nref nra1 vss sg13_lv_nmos w=0.5u l=8u ng=2 as=0.085p ad=0.17p  ps=0.84u pd=1.68u
XRA2 nra1 nref nra2 vss sg13_lv_nmos w=0.5u l=8u ng=2 as=0.085p ad=0.085p ps=0.84u pd=0.84u
XRA3 nra2 nref nra3 vss sg13_lv_nmos w=0.5u l=8u ng=2 as=0.085p ad=0.085p ps=0.84u pd=0.84u
XRA4 nra3 nref vss  vss sg13_lv_nmos w=0.5u l=8u ng=2 as=0.17p  ad=0.085p ps=1.68u pd=0.84u

* ============================================================================
* Output follower
* ============================================================================

XFO  vdd ng  vrwl vss sg13_lv_nmos w=20u l=1u  as=6.8p   ad=6.8p   ps=40.68u pd=40.68u

* static load, a copy of the reference pair so the follower sits at the
* stack's current density
XSA1 vrwl nref nsa1 vss sg13_lv_nmos w=0.5u l=8u ng=2 as=0.085p ad=0.17p  ps=0.84u pd=1.68u
XSA2 nsa1 nref nsa2 vss sg13_lv_nmos w=0.5u l=8u ng=2 as=0.085p ad=0.085p ps=0.84u pd=0.84u
XSA3 nsa2 nref nsa3 vss sg13_lv_nmos w=0.5u l=8u ng=2 as=0.085p ad=0.085p ps=0.84u pd=0.84u
XSA4 nsa3 nref vss  vss sg13_lv_nmos w=0.5u l=8u ng=2 as=0.17p  ad=0.085p ps=1.68u pd=0.84u

* decoupling, about 4.7 pF
* The word lines take their charge from this capacitor at the falling edge
* and the follower restores it during the rest of the cycle.
XCD  vrwl vss cap_cmim w=56u l=56u

.ends rwl_bias
