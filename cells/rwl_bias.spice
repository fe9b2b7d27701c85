* ----------------------------------------------------------------------------
* rwl_bias.spice  Regulated read word-line level
* ----------------------------------------------------------------------------

.subckt rwl_bias vrwl vdd vss

* ============================================================================
* Current reference
* ============================================================================

* threshold-referenced, about 0.14 uA at tt
* The resistor carries the gate voltage of XN1, which sits in weak
* inversion. That voltage falls with temperature about as fast as the rhigh
* resistance does, so the current moves little: a cell reads 1.63 to 1.85 uA
* at the unloaded level over the five corners.
* The kit draws the resistor's mismatch once an instance, whatever its
* length, so XR is split into 20 sections. As one 500 um device it put
* about 3 mV of sigma on the level.
XN1 y   x   vss vss sg13_lv_nmos w=2u   l=4u as=0.68p  ad=0.68p  ps=4.68u pd=4.68u
XN2 p1  y   x   vss sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XR1  x   r1  vss rhigh w=0.5u l=25u
XR2  r1  r2  vss rhigh w=0.5u l=25u
XR3  r2  r3  vss rhigh w=0.5u l=25u
XR4  r3  r4  vss rhigh w=0.5u l=25u
XR5  r4  r5  vss rhigh w=0.5u l=25u
XR6  r5  r6  vss rhigh w=0.5u l=25u
XR7  r6  r7  vss rhigh w=0.5u l=25u
XR8  r7  r8  vss rhigh w=0.5u l=25u
XR9  r8  r9  vss rhigh w=0.5u l=25u
XR10 r9  r10 vss rhigh w=0.5u l=25u
XR11 r10 r11 vss rhigh w=0.5u l=25u
XR12 r11 r12 vss rhigh w=0.5u l=25u
XR13 r12 r13 vss rhigh w=0.5u l=25u
XR14 r13 r14 vss rhigh w=0.5u l=25u
XR15 r14 r15 vss rhigh w=0.5u l=25u
XR16 r15 r16 vss rhigh w=0.5u l=25u
XR17 r16 r17 vss rhigh w=0.5u l=25u
XR18 r17 r18 vss rhigh w=0.5u l=25u
XR19 r18 r19 vss rhigh w=0.5u l=25u
XR20 r19 vss vss rhigh w=0.5u l=25u
* long mirrors, since at L = 4 um they put about 6 mV of sigma on the level
XP1 p1  p1  vdd vdd sg13_lv_pmos w=1u   l=20u as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
XP2 y   p1  vdd vdd sg13_lv_pmos w=1u   l=20u as=0.34p  ad=0.34p  ps=2.68u pd=2.68u

* nmos bias, half the reference
XP3 na  p1  vdd vdd sg13_lv_pmos w=0.5u l=20u as=0.17p  ad=0.17p  ps=1.68u pd=1.68u
XNA na  na  vss vss sg13_lv_nmos w=0.5u  l=4u as=0.17p  ad=0.17p  ps=1.68u pd=1.68u

* start-up
* su stays high until the reference runs and XSN holds it low. XSK then
* lifts y, which turns on XN2 and the resistor branch.
XSP su  vss vdd vdd sg13_lv_pmos w=0.15u l=40u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XSN su  x   vss vss sg13_lv_nmos w=2u    l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSK vdd su  y   vss sg13_lv_nmos w=0.3u  l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* ============================================================================
* Reference stack
* ============================================================================

* stack current, twice the reference
XPS nref p1 vdd vdd sg13_lv_pmos w=2u l=20u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* eight series copies of the cell's read access device
* Together they carry an eighth of a cell's current at the cell's gate
* level, and their own mismatch puts about 0.8 mV of sigma on nref. They
* must follow the cell's device if it changes.
XRA1 nref nref nra1 vss sg13_lv_nmos w=0.5u l=8u ng=2 as=0.085p ad=0.17p  ps=0.84u pd=1.68u
XRA2 nra1 nref nra2 vss sg13_lv_nmos w=0.5u l=8u ng=2 as=0.085p ad=0.085p ps=0.84u pd=0.84u
XRA3 nra2 nref nra3 vss sg13_lv_nmos w=0.5u l=8u ng=2 as=0.085p ad=0.085p ps=0.84u pd=0.84u
XRA4 nra3 nref nra4 vss sg13_lv_nmos w=0.5u l=8u ng=2 as=0.085p ad=0.085p ps=0.84u pd=0.84u
XRA5 nra4 nref nra5 vss sg13_lv_nmos w=0.5u l=8u ng=2 as=0.085p ad=0.085p ps=0.84u pd=0.84u
XRA6 nra5 nref nra6 vss sg13_lv_nmos w=0.5u l=8u ng=2 as=0.085p ad=0.085p ps=0.84u pd=0.84u
XRA7 nra6 nref nra7 vss sg13_lv_nmos w=0.5u l=8u ng=2 as=0.085p ad=0.085p ps=0.84u pd=0.84u
XRA8 nra7 nref vss  vss sg13_lv_nmos w=0.5u l=8u ng=2 as=0.17p  ad=0.085p ps=1.68u pd=0.84u

* ============================================================================
* Regulator
* ============================================================================

* tail, five times the nmos bias
XMT nt na vss vss sg13_lv_nmos w=2.5u l=4u as=0.85p ad=0.85p ps=5.68u pd=5.68u

* input pair, large for a small offset
XMI1 nd   vrwl nt vss sg13_lv_nmos w=12u l=2u as=4.08p ad=4.08p ps=24.68u pd=24.68u
XMI2 ngp  nref nt vss sg13_lv_nmos w=12u l=2u as=4.08p ad=4.08p ps=24.68u pd=24.68u

* load, mirror with a small diode share at the output
* The diode share holds the gain near 25, which keeps the pole at ngp
* above the loop's crossing set by the decoupling on vrwl. Without it the
* load-step response overshot by 38 to 72 % at tt.
XML1 nd  nd  vdd vdd sg13_lv_pmos w=2u    l=2u as=0.68p  ad=0.68p  ps=4.68u pd=4.68u
XML2 ngp nd  vdd vdd sg13_lv_pmos w=2u    l=2u as=0.68p  ad=0.68p  ps=4.68u pd=4.68u
XML3 ngp ngp vdd vdd sg13_lv_pmos w=0.15u l=4u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* pass device
XMP  vrwl ngp vdd vdd sg13_lv_pmos w=3u l=0.35u as=1.02p ad=1.02p ps=6.68u pd=6.68u

* standing load, three times the nmos bias
XMK vrwl na vss vss sg13_lv_nmos w=1.5u l=4u as=0.51p ad=0.51p ps=3.68u pd=3.68u

* decoupling, about 10 pF
* It supplies the part of the lines' charge at each edge that the drivers'
* charge return does not cover, and sets the dominant pole of the loop.
XCD  vrwl vss cap_cmim w=82u l=82u

.ends rwl_bias
