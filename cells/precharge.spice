* ----------------------------------------------------------------------------
* precharge.spice  Read bitline precharge device
* ----------------------------------------------------------------------------

.subckt precharge pre_b rbl vdd

* The precharge holds the bitline while the enabled rows already conduct
* (up to 29 uA at tt) and while their switches settle. At 0.5 um the line
* sat 8 mV lower for every enabled row at the release, a false part of the
* count step: the step at tt read 27.0 mV there and 20.7 mV at 8 um with
* the same capacitors (drivers bench).
XPC rbl pre_b vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 as=1.02p ad=0.68p ps=7.02u pd=4.68u

.ends precharge
