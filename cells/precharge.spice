* ----------------------------------------------------------------------------
* precharge.spice  Read bitline precharge device
* ----------------------------------------------------------------------------

.subckt precharge pre_b rbl vdd vss

* The precharge holds the bitline while the enabled rows already conduct
* (up to 19 uA at tt) and while their switches settle. At 0.5 um the line
* sat 8 mV lower for every enabled row at the release, a false part of the
* count step. The width follows the cells' current.
XPC rbl pre_b vdd vdd sg13_lv_pmos w=4.8u l=0.13u ng=4 as=0.61p ad=0.41p ps=4.21u pd=2.81u

* quarter-size dummy on the inverted phase
* It takes back part of the charge that XPC's gate and channel put on the
* line at the release. Without it the line started each window 5.0 mV above
* vdd at ff_hot. A half-size dummy pulled the line 11 mV low at fs_cold,
* where XPC's own charge mostly returns to vdd, and took count 16 below
* 0.7 V.
XPIN pre pre_b vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPIP pre pre_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XDM  rbl pre   rbl vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.41p ad=0.41p ps=3.08u pd=3.08u

.ends precharge
