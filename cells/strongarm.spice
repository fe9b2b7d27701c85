* ----------------------------------------------------------------------------
* strongarm.spice  NMOS-input StrongARM latch comparator
* ----------------------------------------------------------------------------

.subckt strongarm inm inr strobe outm outr dm dr vdd vss

* tail switch
* Half the input width is enough: a wider tail only charged its own drain.
Xtail  tail strobe vss  vss sg13_lv_nmos w=2u   l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u

* input pair
* 1.5 um2 a device, about 4.5 mV offset sigma from threshold mismatch
* (3.9 mV um over sqrt(WL), two devices). Smaller drains for less energy.
Xinm   dm   inm    tail vss sg13_lv_nmos w=3u   l=0.5u  ad=1.02p as=1.02p pd=6.68u ps=6.68u
Xinr   dr   inr    tail vss sg13_lv_nmos w=3u   l=0.5u  ad=1.02p as=1.02p pd=6.68u ps=6.68u

* cross-coupled pair
* The latch NMOS mismatch is only partly divided by the input pair's gain, so
* it is longer than minimum.
Xlnm   outm outr   dm   vss sg13_lv_nmos w=1.2u l=0.2u  ad=0.41p as=0.41p pd=3.08u ps=3.08u
Xlnr   outr outm   dr   vss sg13_lv_nmos w=1.2u l=0.2u  ad=0.41p as=0.41p pd=3.08u ps=3.08u
Xlpm   outm outr   vdd  vdd sg13_lv_pmos w=1u   l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
Xlpr   outr outm   vdd  vdd sg13_lv_pmos w=1u   l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* reset
Xrom   outm strobe vdd  vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
Xror   outr strobe vdd  vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
Xrdm   dm   strobe vdd  vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
Xrdr   dr   strobe vdd  vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u

.ends strongarm
