* ----------------------------------------------------------------------------
* phase_gen.spice  Precharge, evaluate, strobe and write phases
* ----------------------------------------------------------------------------

.subckt phase_gen clk wen trip pre_b eval strobe wp vdd vss

* ============================================================================
* Precharge
* ============================================================================

* clk with its falling edge delayed
* The weak long pull-up holds the bitlines in precharge for about 2 ns
* after the word lines rise. The rows' switches and the long devices'
* drains settle on the supply, not on the floating bitlines.
XHD1N hd1 clk vss vss sg13_lv_nmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XHD1P hd1 clk vdd vdd sg13_lv_pmos w=0.15u l=3.5u   as=0.051p ad=0.051p ps=0.98u pd=0.98u
XHD2N hd2 hd1 vss vss sg13_lv_nmos w=0.3u  l=0.5u  as=0.102p ad=0.102p ps=1.28u pd=1.28u
XHD2P hd2 hd1 vdd vdd sg13_lv_pmos w=0.3u  l=0.5u  as=0.102p ad=0.102p ps=1.28u pd=1.28u

* nor of clk and delayed clk
XPRP1 prn1  clk vdd  vdd sg13_lv_pmos w=2u   l=0.13u as=0.68p  ad=0.34p  ps=4.68u pd=2.34u
XPRP2 pre_b hd2 prn1 vdd sg13_lv_pmos w=2u   l=0.13u as=0.34p  ad=0.68p  ps=2.34u pd=4.68u
XPRN1 pre_b clk vss  vss sg13_lv_nmos w=1u   l=0.13u as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
XPRN2 pre_b hd2 vss  vss sg13_lv_nmos w=1u   l=0.13u as=0.34p  ad=0.34p  ps=2.68u pd=2.68u

* three precharge gates, about 50 um
Cw_pre_b pre_b vss 10f

* ============================================================================
* Evaluate
* ============================================================================

* nor of clk and trip
XEP1 en1  clk  vdd vdd sg13_lv_pmos w=1u   l=0.13u as=0.34p  ad=0.17p  ps=2.68u pd=1.34u
XEP2 evn  trip en1 vdd sg13_lv_pmos w=1u   l=0.13u as=0.17p  ad=0.34p  ps=1.34u pd=2.68u
XEN1 evn  clk  vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XEN2 evn  trip vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

XEB1N evb evn vss vss sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
XEB1P evb evn vdd vdd sg13_lv_pmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
XEB2N eval evb vss vss sg13_lv_nmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XEB2P eval evb vdd vdd sg13_lv_pmos w=2u   l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* 34 word-line drivers, about 140 um
Cw_eval eval vss 28f

* ============================================================================
* Strobe
* ============================================================================

* three long-channel inverters delay the strobe (0.9 ns after trip at tt,
* 0.46 ns after the word line is down to 10 %) until the word lines are
* off, so the comparator decides on frozen bitlines. With L = 0.25 um the
* strobe came 0.29 ns after trip, while the word lines were still falling
* and the cells still drew current (design notes, strobe before the word
* lines were off).
XSD1N sd1 trip vss vss sg13_lv_nmos w=0.15u l=0.8u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XSD1P sd1 trip vdd vdd sg13_lv_pmos w=0.3u  l=0.8u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XSD2N sd2 sd1  vss vss sg13_lv_nmos w=0.15u l=0.8u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XSD2P sd2 sd1  vdd vdd sg13_lv_pmos w=0.3u  l=0.8u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XSD3N sd3 sd2  vss vss sg13_lv_nmos w=0.15u l=0.8u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XSD3P sd3 sd2  vdd vdd sg13_lv_pmos w=0.3u  l=0.8u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* nor of clk and inverted trip
XSP1 sn1 clk vdd vdd sg13_lv_pmos w=1u   l=0.13u as=0.34p  ad=0.17p  ps=2.68u pd=1.34u
XSP2 stn sd3 sn1 vdd sg13_lv_pmos w=1u   l=0.13u as=0.17p  ad=0.34p  ps=1.34u pd=2.68u
XSN1 stn clk vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XSN2 stn sd3 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

XSB1N stb stn vss vss sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
XSB1P stb stn vdd vdd sg13_lv_pmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
XSB2N strobe stb vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSB2P strobe stb vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* comparator, about 20 um
Cw_strobe strobe vss 4f

* ============================================================================
* Write pulse
* ============================================================================

* delayed clk and write enable, slow falling edge only
* A 10 um NMOS pulls wd1 down slowly after clk rises, which sets the write
* pulse start 2.1 to 2.8 ns late (drivers bench, four corners), after the
* logic's write outputs have settled. Its rising edge is fast. Without a write
* XWD1Q holds wd1 high. Left floating there, wd1 was kicked 0.26 V above vdd
* by the clock's edge.
XWD1N wd1  clk wd1f vss sg13_lv_nmos w=0.15u l=10u   as=0.051p ad=0.051p ps=0.98u pd=0.98u
XWD1E wd1f wen vss  vss sg13_lv_nmos w=0.3u  l=0.13u as=0.102p ad=0.051p ps=1.28u pd=0.64u
XWD1P wd1  clk vdd  vdd sg13_lv_pmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XWD1Q wd1  wen vdd  vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
* A minimum-length inverter with its trip lowered (wide NMOS, narrow PMOS)
* restores wd1, and two minimum-length inverters square wd2 up for the
* NAND below. A 0.5 um inverter here was switching in every draw that
* stopped on 'timestep too small' before the first write pulse; the same
* decks with this stage ran through (design notes, notes 36 and 41).
XWD2N wd2 wd1 vss vss sg13_lv_nmos w=0.6u  l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XWD2P wd2 wd1 vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

XWD3N wd3 wd2 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XWD3P wd3 wd2 vdd vdd sg13_lv_pmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XWD4N wd4 wd3 vss vss sg13_lv_nmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XWD4P wd4 wd3 vdd vdd sg13_lv_pmos w=0.6u  l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* and of clk, delayed clk and the write enable
XWP1 wpb clk vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XWP2 wpb wd4 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XWP3 wpb wen vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XWN1 wpb clk wn1 vss sg13_lv_nmos w=0.5u l=0.13u as=0.085p ad=0.17p  ps=0.84u pd=1.68u
XWN2 wn1 wd4 wn2 vss sg13_lv_nmos w=0.5u l=0.13u as=0.085p ad=0.085p ps=0.84u pd=0.84u
XWN3 wn2 wen vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p  ad=0.085p ps=1.68u pd=0.84u

XWBN wp wpb vss vss sg13_lv_nmos w=0.75u l=0.13u as=0.255p ad=0.255p ps=2.18u pd=2.18u
XWBP wp wpb vdd vdd sg13_lv_pmos w=1.5u  l=0.13u as=0.51p  ad=0.51p  ps=3.68u pd=3.68u

* 16 row drivers, about 70 um
Cw_wp wp vss 14f

.ends phase_gen
