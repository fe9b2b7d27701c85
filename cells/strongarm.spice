* ----------------------------------------------------------------------------
* strongarm.spice  NMOS-input StrongARM latch comparator
* ----------------------------------------------------------------------------

.subckt strongarm inm inr strobe outm outr dm dr vdd vss

* tail switch
Xtail  tail strobe vss  vss sg13_lv_nmos w=4u   l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u

* input pair
* 2 um2 a device for about 4 mV offset sigma from threshold mismatch
Xinm   dm   inm    tail vss sg13_lv_nmos w=4u   l=0.5u  ad=1.36p as=1.36p pd=8.68u ps=8.68u
Xinr   dr   inr    tail vss sg13_lv_nmos w=4u   l=0.5u  ad=1.36p as=1.36p pd=8.68u ps=8.68u

* cross-coupled pair
* The latch NMOS mismatch is only partly divided by the input pair's gain, so
* it is longer than minimum.
Xlnm   outm outr   dm   vss sg13_lv_nmos w=1.5u l=0.2u  ad=0.51p as=0.51p pd=3.68u ps=3.68u
Xlnr   outr outm   dr   vss sg13_lv_nmos w=1.5u l=0.2u  ad=0.51p as=0.51p pd=3.68u ps=3.68u
Xlpm   outm outr   vdd  vdd sg13_lv_pmos w=1u   l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
Xlpr   outr outm   vdd  vdd sg13_lv_pmos w=1u   l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* reset
Xrom   outm strobe vdd  vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
Xror   outr strobe vdd  vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
Xrdm   dm   strobe vdd  vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
Xrdr   dr   strobe vdd  vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u

.ends strongarm
