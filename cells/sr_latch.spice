* ----------------------------------------------------------------------------
* sr_latch.spice  NAND set-reset latch holding the decision
* ----------------------------------------------------------------------------

.subckt sr_latch outm outr dec decb vdd vss

* input buffers
* The latch's own input capacitance depends on its state, which would give the
* comparator a memory of the last decision, so it is driven through buffers.
Xpim   im   outm vdd  vdd sg13_lv_pmos w=0.3u  l=0.13u ad=0.1p  as=0.1p  pd=1.28u ps=1.28u
Xnim   im   outm vss  vss sg13_lv_nmos w=0.3u  l=0.13u ad=0.1p  as=0.1p  pd=1.28u ps=1.28u
Xpir   ir   outr vdd  vdd sg13_lv_pmos w=0.3u  l=0.13u ad=0.1p  as=0.1p  pd=1.28u ps=1.28u
Xnir   ir   outr vss  vss sg13_lv_nmos w=0.3u  l=0.13u ad=0.1p  as=0.1p  pd=1.28u ps=1.28u
Xpbm   bm   im   vdd  vdd sg13_lv_pmos w=0.6u  l=0.13u ad=0.2p  as=0.2p  pd=1.88u ps=1.88u
Xnbm   bm   im   vss  vss sg13_lv_nmos w=0.4u  l=0.13u ad=0.14p as=0.14p pd=1.48u ps=1.48u
Xpbr   br   ir   vdd  vdd sg13_lv_pmos w=0.6u  l=0.13u ad=0.2p  as=0.2p  pd=1.88u ps=1.88u
Xnbr   br   ir   vss  vss sg13_lv_nmos w=0.4u  l=0.13u ad=0.14p as=0.14p pd=1.48u ps=1.48u

* dec = nand(br, decb)
Xpd1   dec  br   vdd  vdd sg13_lv_pmos w=0.6u  l=0.13u ad=0.2p  as=0.2p  pd=1.88u ps=1.88u
Xpd2   dec  decb vdd  vdd sg13_lv_pmos w=0.6u  l=0.13u ad=0.2p  as=0.2p  pd=1.88u ps=1.88u
Xnd1   dec  br   nd   vss sg13_lv_nmos w=0.6u  l=0.13u ad=0.2p  as=0.1p  pd=1.88u ps=0.8u
Xnd2   nd   decb vss  vss sg13_lv_nmos w=0.6u  l=0.13u ad=0.1p  as=0.2p  pd=0.8u  ps=1.88u

* decb = nand(bm, dec)
Xpb1   decb bm   vdd  vdd sg13_lv_pmos w=0.6u  l=0.13u ad=0.2p  as=0.2p  pd=1.88u ps=1.88u
Xpb2   decb dec  vdd  vdd sg13_lv_pmos w=0.6u  l=0.13u ad=0.2p  as=0.2p  pd=1.88u ps=1.88u
Xnb1   decb bm   nb   vss sg13_lv_nmos w=0.6u  l=0.13u ad=0.2p  as=0.1p  pd=1.88u ps=0.8u
Xnb2   nb   dec  vss  vss sg13_lv_nmos w=0.6u  l=0.13u ad=0.1p  as=0.2p  pd=0.8u  ps=1.88u

.ends sr_latch
