* ----------------------------------------------------------------------------
* trim_bank.spice  Segmented cap_cmim offset trim on the drain nodes
* ----------------------------------------------------------------------------
* Every bit switches the same capacitance onto dm (line high) or onto dr (line
* low), so the total load stays constant and code 1024 balances the nodes.
* An off plate floats at a level set by the preceding decisions, where it
* adds only its switch's junction. The segment weights are set for decisions
* every 40 ns, with about 1.25 coarse steps covered by the mid and fine
* segments together. The mid node's only shunt is on the dm side
* and cancels the imbalance that this overlap leaves at code 1024.

.subckt trim_bank dm dr t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 vdd vss

* ============================================================================
* Line inverters
* ============================================================================
Xpi0   b0  t0  vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.1p as=0.1p pd=1.28u ps=1.28u
Xni0   b0  t0  vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.1p as=0.1p pd=1.28u ps=1.28u
Xpi1   b1  t1  vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.1p as=0.1p pd=1.28u ps=1.28u
Xni1   b1  t1  vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.1p as=0.1p pd=1.28u ps=1.28u
Xpi2   b2  t2  vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.1p as=0.1p pd=1.28u ps=1.28u
Xni2   b2  t2  vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.1p as=0.1p pd=1.28u ps=1.28u
Xpi3   b3  t3  vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.1p as=0.1p pd=1.28u ps=1.28u
Xni3   b3  t3  vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.1p as=0.1p pd=1.28u ps=1.28u
Xpi4   b4  t4  vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.1p as=0.1p pd=1.28u ps=1.28u
Xni4   b4  t4  vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.1p as=0.1p pd=1.28u ps=1.28u
Xpi5   b5  t5  vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.1p as=0.1p pd=1.28u ps=1.28u
Xni5   b5  t5  vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.1p as=0.1p pd=1.28u ps=1.28u
Xpi6   b6  t6  vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.1p as=0.1p pd=1.28u ps=1.28u
Xni6   b6  t6  vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.1p as=0.1p pd=1.28u ps=1.28u
Xpi7   b7  t7  vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.1p as=0.1p pd=1.28u ps=1.28u
Xni7   b7  t7  vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.1p as=0.1p pd=1.28u ps=1.28u
Xpi8   b8  t8  vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.1p as=0.1p pd=1.28u ps=1.28u
Xni8   b8  t8  vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.1p as=0.1p pd=1.28u ps=1.28u
Xpi9   b9  t9  vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.1p as=0.1p pd=1.28u ps=1.28u
Xni9   b9  t9  vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.1p as=0.1p pd=1.28u ps=1.28u
Xpi10  b10 t10 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.1p as=0.1p pd=1.28u ps=1.28u
Xni10  b10 t10 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.1p as=0.1p pd=1.28u ps=1.28u

* ============================================================================
* Coarse segment, directly on the nodes (t8 to t10)
* ============================================================================
* Switches are 0.3 um per unit so every bit has the same switch time constant
* and the same off-state ratio.
XCcm8  dm  cm8   cap_cmim w=1.14u  l=1.14u
XCcm9  dm  cm9   cap_cmim w=1.635u l=1.635u
XCcm10 dm  cm10  cap_cmim w=2.33u  l=2.33u
Xsm8   cm8  t8   vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.1p  as=0.1p  pd=1.28u ps=1.28u
Xsm9   cm9  t9   vss vss sg13_lv_nmos w=0.6u l=0.13u ad=0.2p  as=0.2p  pd=1.88u ps=1.88u
Xsm10  cm10 t10  vss vss sg13_lv_nmos w=1.2u l=0.13u ad=0.41p as=0.41p pd=3.08u ps=3.08u

XCcr8  dr  cr8   cap_cmim w=1.14u  l=1.14u
XCcr9  dr  cr9   cap_cmim w=1.635u l=1.635u
XCcr10 dr  cr10  cap_cmim w=2.33u  l=2.33u
Xsr8   cr8  b8   vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.1p  as=0.1p  pd=1.28u ps=1.28u
Xsr9   cr9  b9   vss vss sg13_lv_nmos w=0.6u l=0.13u ad=0.2p  as=0.2p  pd=1.88u ps=1.88u
Xsr10  cr10 b10  vss vss sg13_lv_nmos w=1.2u l=0.13u ad=0.41p as=0.41p pd=3.08u ps=3.08u

* ============================================================================
* Mid segment, behind the first series capacitor (t5 to t7)
* ============================================================================
XCs1m  dm  f1m   cap_cmim w=2.7u   l=2.7u
XCf1m  f1m vss   cap_cmim w=1.14u  l=1.14u
XCmm5  f1m mm5   cap_cmim w=1.14u  l=1.14u
XCmm6  f1m mm6   cap_cmim w=1.635u l=1.635u
XCmm7  f1m mm7   cap_cmim w=2.33u  l=2.33u
Xsm5   mm5  t5   vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.1p  as=0.1p  pd=1.28u ps=1.28u
Xsm6   mm6  t6   vss vss sg13_lv_nmos w=0.6u l=0.13u ad=0.2p  as=0.2p  pd=1.88u ps=1.88u
Xsm7   mm7  t7   vss vss sg13_lv_nmos w=1.2u l=0.13u ad=0.41p as=0.41p pd=3.08u ps=3.08u

XCs1r  dr  f1r   cap_cmim w=2.7u   l=2.7u
XCmr5  f1r mr5   cap_cmim w=1.14u  l=1.14u
XCmr6  f1r mr6   cap_cmim w=1.635u l=1.635u
XCmr7  f1r mr7   cap_cmim w=2.33u  l=2.33u
Xsr5   mr5  b5   vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.1p  as=0.1p  pd=1.28u ps=1.28u
Xsr6   mr6  b6   vss vss sg13_lv_nmos w=0.6u l=0.13u ad=0.2p  as=0.2p  pd=1.88u ps=1.88u
Xsr7   mr7  b7   vss vss sg13_lv_nmos w=1.2u l=0.13u ad=0.41p as=0.41p pd=3.08u ps=3.08u

* ============================================================================
* Fine segment, behind the second series capacitor (t0 to t4)
* ============================================================================
* The fine capacitors are large against the divider node, so a bit's weight
* depends on how many others are on. The shunt holds the step at the ends of
* the segment (fine code 0 to 1 and 30 to 31) to about twice its mean.
XCs2m  f1m f2m   cap_cmim w=2.8u   l=2.8u
XCf2m  f2m vss   cap_cmim w=3.5u   l=3.5u
XCfm0  f2m fm0   cap_cmim w=1.14u  l=1.14u
XCfm1  f2m fm1   cap_cmim w=1.635u l=1.635u
XCfm2  f2m fm2   cap_cmim w=2.33u  l=2.33u
XCfm3  f2m fm3   cap_cmim w=3.315u l=3.315u
XCfm4  f2m fm4   cap_cmim w=4.715u l=4.715u
Xsm0   fm0  t0   vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.1p  as=0.1p  pd=1.28u ps=1.28u
Xsm1   fm1  t1   vss vss sg13_lv_nmos w=0.6u l=0.13u ad=0.2p  as=0.2p  pd=1.88u ps=1.88u
Xsm2   fm2  t2   vss vss sg13_lv_nmos w=1.2u l=0.13u ad=0.41p as=0.41p pd=3.08u ps=3.08u
Xsm3   fm3  t3   vss vss sg13_lv_nmos w=2.4u l=0.13u ad=0.82p as=0.82p pd=5.48u ps=5.48u
Xsm4   fm4  t4   vss vss sg13_lv_nmos w=4.8u l=0.13u ad=1.63p as=1.63p pd=10.3u ps=10.3u

XCs2r  f1r f2r   cap_cmim w=2.8u   l=2.8u
XCf2r  f2r vss   cap_cmim w=3.5u   l=3.5u
XCfr0  f2r fr0   cap_cmim w=1.14u  l=1.14u
XCfr1  f2r fr1   cap_cmim w=1.635u l=1.635u
XCfr2  f2r fr2   cap_cmim w=2.33u  l=2.33u
XCfr3  f2r fr3   cap_cmim w=3.315u l=3.315u
XCfr4  f2r fr4   cap_cmim w=4.715u l=4.715u
Xsr0   fr0  b0   vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.1p  as=0.1p  pd=1.28u ps=1.28u
Xsr1   fr1  b1   vss vss sg13_lv_nmos w=0.6u l=0.13u ad=0.2p  as=0.2p  pd=1.88u ps=1.88u
Xsr2   fr2  b2   vss vss sg13_lv_nmos w=1.2u l=0.13u ad=0.41p as=0.41p pd=3.08u ps=3.08u
Xsr3   fr3  b3   vss vss sg13_lv_nmos w=2.4u l=0.13u ad=0.82p as=0.82p pd=5.48u ps=5.48u
Xsr4   fr4  b4   vss vss sg13_lv_nmos w=4.8u l=0.13u ad=1.63p as=1.63p pd=10.3u ps=10.3u

* ============================================================================
* Keepers
* ============================================================================
* Each divider node is held by an NMOS diode from vdd, so it never falls
* below about a threshold under vdd. Kept at vss by off NMOS devices, the
* nodes fell to -0.47 V as the drain nodes fell and forward-biased the
* keepers' junctions. A diode-connected PMOS let them rest up to 0.49 V
* above vdd at ff_hot, where its drain junction to the well conducts; the
* NMOS diode's junction stays reverse-biased at both ends of the swing.
Xkm1   vdd vdd f1m vss sg13_lv_nmos w=0.15u l=0.13u ad=0.05p as=0.05p pd=0.98u ps=0.98u
Xkm2   vdd vdd f2m vss sg13_lv_nmos w=0.15u l=0.13u ad=0.05p as=0.05p pd=0.98u ps=0.98u
Xkr1   vdd vdd f1r vss sg13_lv_nmos w=0.15u l=0.13u ad=0.05p as=0.05p pd=0.98u ps=0.98u
Xkr2   vdd vdd f2r vss sg13_lv_nmos w=0.15u l=0.13u ad=0.05p as=0.05p pd=0.98u ps=0.98u

.ends trim_bank
