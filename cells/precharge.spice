* ----------------------------------------------------------------------------
* precharge.spice  Read bitline precharge device
* ----------------------------------------------------------------------------

.subckt precharge pre_b rbl vdd

* restores 150 fF from 0.7 V to vdd within 1 mV in a few ns at ss_cold
XPC rbl pre_b vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

.ends precharge
