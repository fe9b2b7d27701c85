* ----------------------------------------------------------------------------
* rwl_bias.spice  Regulated read word-line level
* ----------------------------------------------------------------------------

.subckt rwl_bias vrwl vdd vss

* ============================================================================
* Current reference
* ============================================================================

* threshold-referenced, about 0.12 uA at tt
* The resistor carries the gate voltage of XN1, which sits in weak
* inversion. That voltage falls with temperature about as fast as the rhigh
* resistance does, so the current moves little over the corners.
* XN1 is a 3 by 3 grid of 2 by 4 um devices, the W/L of one and nine times
* its area. Its gate voltage is only 0.12 to 0.2 V, so one 2 by 4 um device
* put about 2 mV of sigma on the level. A single 4 by 8 um device lowers
* the level by 30 to 60 mV over the corners, so the grid keeps L = 4 um.
XN1A1 y     x    n1a1  vss sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XN1A2 n1a1  x    n1a2  vss sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XN1A3 n1a2  x    vss   vss sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XN1B1 y     x    n1b1  vss sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XN1B2 n1b1  x    n1b2  vss sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XN1B3 n1b2  x    vss   vss sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XN1C1 y     x    n1c1  vss sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XN1C2 n1c1  x    n1c2  vss sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XN1C3 n1c2  x    vss   vss sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XN2 p1  y   x   vss sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* resistor, 80 sections
* The kit draws an absolute width error once an instance, whatever its
* length, so the sections average it out. At 20 sections of 25 um the
* resistor put about 1 mV of sigma on the level. Wider sections move the
* level differently over the corners.
XR1   x    r1   vss rhigh w=0.5u l=6.25u
XR2   r1   r2   vss rhigh w=0.5u l=6.25u
XR3   r2   r3   vss rhigh w=0.5u l=6.25u
XR4   r3   r4   vss rhigh w=0.5u l=6.25u
XR5   r4   r5   vss rhigh w=0.5u l=6.25u
XR6   r5   r6   vss rhigh w=0.5u l=6.25u
XR7   r6   r7   vss rhigh w=0.5u l=6.25u
XR8   r7   r8   vss rhigh w=0.5u l=6.25u
XR9   r8   r9   vss rhigh w=0.5u l=6.25u
XR10  r9   r10  vss rhigh w=0.5u l=6.25u
XR11  r10  r11  vss rhigh w=0.5u l=6.25u
XR12  r11  r12  vss rhigh w=0.5u l=6.25u
XR13  r12  r13  vss rhigh w=0.5u l=6.25u
XR14  r13  r14  vss rhigh w=0.5u l=6.25u
XR15  r14  r15  vss rhigh w=0.5u l=6.25u
XR16  r15  r16  vss rhigh w=0.5u l=6.25u
XR17  r16  r17  vss rhigh w=0.5u l=6.25u
XR18  r17  r18  vss rhigh w=0.5u l=6.25u
XR19  r18  r19  vss rhigh w=0.5u l=6.25u
XR20  r19  r20  vss rhigh w=0.5u l=6.25u
XR21  r20  r21  vss rhigh w=0.5u l=6.25u
XR22  r21  r22  vss rhigh w=0.5u l=6.25u
XR23  r22  r23  vss rhigh w=0.5u l=6.25u
XR24  r23  r24  vss rhigh w=0.5u l=6.25u
XR25  r24  r25  vss rhigh w=0.5u l=6.25u
XR26  r25  r26  vss rhigh w=0.5u l=6.25u
XR27  r26  r27  vss rhigh w=0.5u l=6.25u
XR28  r27  r28  vss rhigh w=0.5u l=6.25u
XR29  r28  r29  vss rhigh w=0.5u l=6.25u
XR30  r29  r30  vss rhigh w=0.5u l=6.25u
XR31  r30  r31  vss rhigh w=0.5u l=6.25u
XR32  r31  r32  vss rhigh w=0.5u l=6.25u
XR33  r32  r33  vss rhigh w=0.5u l=6.25u
XR34  r33  r34  vss rhigh w=0.5u l=6.25u
XR35  r34  r35  vss rhigh w=0.5u l=6.25u
XR36  r35  r36  vss rhigh w=0.5u l=6.25u
XR37  r36  r37  vss rhigh w=0.5u l=6.25u
XR38  r37  r38  vss rhigh w=0.5u l=6.25u
XR39  r38  r39  vss rhigh w=0.5u l=6.25u
XR40  r39  r40  vss rhigh w=0.5u l=6.25u
XR41  r40  r41  vss rhigh w=0.5u l=6.25u
XR42  r41  r42  vss rhigh w=0.5u l=6.25u
XR43  r42  r43  vss rhigh w=0.5u l=6.25u
XR44  r43  r44  vss rhigh w=0.5u l=6.25u
XR45  r44  r45  vss rhigh w=0.5u l=6.25u
XR46  r45  r46  vss rhigh w=0.5u l=6.25u
XR47  r46  r47  vss rhigh w=0.5u l=6.25u
XR48  r47  r48  vss rhigh w=0.5u l=6.25u
XR49  r48  r49  vss rhigh w=0.5u l=6.25u
XR50  r49  r50  vss rhigh w=0.5u l=6.25u
XR51  r50  r51  vss rhigh w=0.5u l=6.25u
XR52  r51  r52  vss rhigh w=0.5u l=6.25u
XR53  r52  r53  vss rhigh w=0.5u l=6.25u
XR54  r53  r54  vss rhigh w=0.5u l=6.25u
XR55  r54  r55  vss rhigh w=0.5u l=6.25u
XR56  r55  r56  vss rhigh w=0.5u l=6.25u
XR57  r56  r57  vss rhigh w=0.5u l=6.25u
XR58  r57  r58  vss rhigh w=0.5u l=6.25u
XR59  r58  r59  vss rhigh w=0.5u l=6.25u
XR60  r59  r60  vss rhigh w=0.5u l=6.25u
XR61  r60  r61  vss rhigh w=0.5u l=6.25u
XR62  r61  r62  vss rhigh w=0.5u l=6.25u
XR63  r62  r63  vss rhigh w=0.5u l=6.25u
XR64  r63  r64  vss rhigh w=0.5u l=6.25u
XR65  r64  r65  vss rhigh w=0.5u l=6.25u
XR66  r65  r66  vss rhigh w=0.5u l=6.25u
XR67  r66  r67  vss rhigh w=0.5u l=6.25u
XR68  r67  r68  vss rhigh w=0.5u l=6.25u
XR69  r68  r69  vss rhigh w=0.5u l=6.25u
XR70  r69  r70  vss rhigh w=0.5u l=6.25u
XR71  r70  r71  vss rhigh w=0.5u l=6.25u
XR72  r71  r72  vss rhigh w=0.5u l=6.25u
XR73  r72  r73  vss rhigh w=0.5u l=6.25u
XR74  r73  r74  vss rhigh w=0.5u l=6.25u
XR75  r74  r75  vss rhigh w=0.5u l=6.25u
XR76  r75  r76  vss rhigh w=0.5u l=6.25u
XR77  r76  r77  vss rhigh w=0.5u l=6.25u
XR78  r77  r78  vss rhigh w=0.5u l=6.25u
XR79  r78  r79  vss rhigh w=0.5u l=6.25u
XR80  r79  vss  vss rhigh w=0.5u l=6.25u

* long mirrors, since at L = 4 um they put about 6 mV of sigma on the level
XP1 p1  p1  vdd vdd sg13_lv_pmos w=1u   l=20u as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
XP2 y   p1  vdd vdd sg13_lv_pmos w=1u   l=20u as=0.34p  ad=0.34p  ps=2.68u pd=2.68u

* nmos bias, half the reference
XP3 na  p1  vdd vdd sg13_lv_pmos w=0.5u l=20u as=0.17p  ad=0.17p  ps=1.68u pd=1.68u
XNA na  na  vss vss sg13_lv_nmos w=0.5u  l=4u as=0.17p  ad=0.17p  ps=1.68u pd=1.68u

* start-up
* su stays high until the reference runs and XSN holds it low. XSK then
* lifts y, which turns on XN2 and the resistor branch.
* XSP is two devices in series because XSN's gate sits at only 0.12 to
* 0.26 V. With one, su settled 0.15 V above y at ss_cold, so XSK stayed on
* and fed y beside the reference.
XSP1 sp  vss vdd vdd sg13_lv_pmos w=0.15u l=40u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XSP2 su  vss sp  vdd sg13_lv_pmos w=0.15u l=40u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XSN su  x   vss vss sg13_lv_nmos w=2u    l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSK vdd su  y   vss sg13_lv_nmos w=0.3u  l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* ============================================================================
* Reference stack
* ============================================================================

* stack current, equal to the reference
XPS nref p1 vdd vdd sg13_lv_pmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* eight series copies of the cell's read access device
* Together they carry an eighth of a cell's current at the cell's gate
* level, and their own mismatch puts about 1 mV of sigma on nref. They
* must follow the cell's device if it changes. Two parallel strings of
* sixteen cut that to 0.4 mV, but the gate load on nref raised the loaded
* step's overshoot to 27 % at tt.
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
XMI1 nd   vrwl nt vss sg13_lv_nmos w=24u l=4u as=8.16p ad=8.16p ps=48.68u pd=48.68u
XMI2 ngp  nref nt vss sg13_lv_nmos w=24u l=4u as=8.16p ad=8.16p ps=48.68u pd=48.68u

* load, mirror with a small diode share at the output
* The diode share holds the gain near 25, which keeps the pole at ngp
* above the loop's crossing set by the decoupling on vrwl. Without it the
* load-step response overshot by 38 to 72 % at tt. Do not enlarge it for
* offset: at 3 by 3 um the loaded step overshot by about 40 %.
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
