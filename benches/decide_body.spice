* ============================================================================
* decide_body.spice  Circuit, stimulus and run shared by decide and decide50
* ============================================================================
* The deck that includes this sets period and kcode (signoff's at key).
* Figures are printed by scripts/decide_measure.py from decide_wave.txt.
.include ../cells/algaro_column.spice
.include ../cells/algaro_core.spice
.include decide_logic.spice

.param kb0 = {kcode - 2*floor(kcode/2)}
.param kb1 = {floor(kcode/2) - 2*floor(kcode/4)}
.param kb2 = {floor(kcode/4) - 2*floor(kcode/8)}
.param kb3 = {floor(kcode/8) - 2*floor(kcode/16)}

* calibration length: row sets every g = gcd(K, 16) rows, g/2 samples a set
.param spacing = {kb0 > 0.5 ? 1 : kb1 > 0.5 ? 2 : kb2 > 0.5 ? 4 : 8}
.param samples = {spacing > 1.5 ? spacing / 2 : 1}
.param done_cycles = {8 + 16 / spacing * (samples + 3)}

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
* The analog supply vdd and the feedback bias carry the energy figure. Bench
* buffers and the logic's output buffers sit on vbench.

* The including deck sets the supply during calibration (vcal) and after it
* (vop), and the time of the step between them (tdrift).
vdd_a   vdd    0 pwl(0 {vcal} {tdrift} {vcal} {tdrift + 2n} {vop})
vbench  vbench 0 {vdd}
vfb_s   vfbsrc 0 pwl(0 {vcal * vfb / vdd} {tdrift} {vcal * vfb / vdd} {tdrift + 2n} {vop * vfb / vdd})
rfb     vfbsrc vfb 10k

* ----------------------------------------------------------------------------
* Bench inputs through kit buffers
* ----------------------------------------------------------------------------

* The clock starts high, so the operating point is found with the bitlines in
* precharge. Started low, the floating lines found no operating point at
* fs_cold. The first rising edge is still at one period, and reset is
* released 10 ns before it, so calibration starts there.
vclk  clk_s   0 pulse({vdd} 0 {period/2} 0.5n 0.5n {period/2-0.5n} {period})
vrst  rst_s   0 pwl(0 0 {period - 10n} 0 {period - 9.5n} {vdd})
vk0   k0_s    0 {vdd*kb0}
vk1   k1_s    0 {vdd*kb1}
vk2   k2_s    0 {vdd*kb2}
vk3   k3_s    0 {vdd*kb3}
xbclk clk     clk_s vbench 0 sg13g2_buf_4
xbrst rst_n   rst_s vbench 0 sg13g2_buf_1
xbk0  k0      k0_s  vbench 0 sg13g2_buf_1
xbk1  k1      k1_s  vbench 0 sg13g2_buf_1
xbk2  k2      k2_s  vbench 0 sg13g2_buf_1
xbk3  k3      k3_s  vbench 0 sg13g2_buf_1

* ----------------------------------------------------------------------------
* Circuit under test
* ----------------------------------------------------------------------------

xcore clk x0 x1 x2 x3 x4 x5 x6 x7 x8 x9 x10 x11 x12 x13 x14 x15
+ wsel0_i wsel1_i wsel2_i wsel3_i wsel4_i wsel5_i wsel6_i wsel7_i
+ wsel8_i wsel9_i wsel10_i wsel11_i wsel12_i wsel13_i wsel14_i wsel15_i wbit_i
+ mask0_i mask1_i mask2_i mask3_i mask4_i mask5_i mask6_i mask7_i
+ mask8_i mask9_i mask10_i mask11_i mask12_i mask13_i mask14_i mask15_i
+ rep0_i rep1_i rep2_i rep3_i rep4_i rep5_i rep6_i rep7_i
+ rep8_i rep9_i rep10_i rep11_i
+ sel_i half_en_i
+ trim0_i trim1_i trim2_i trim3_i trim4_i trim5_i trim6_i trim7_i trim8_i trim9_i trim10_i
+ dec vfb vdd 0 algaro_core

* dec loads: one kit buffer and the logic's bridge
xbdec dec_o dec vbench 0 sg13g2_buf_1

* The bench logic comes after the core, so that the core's mismatch draw
* does not depend on how many devices the bench logic holds.
xlogic clk rst_n k0 k1 k2 k3 dec
+ wsel0_i wsel1_i wsel2_i wsel3_i wsel4_i wsel5_i wsel6_i wsel7_i
+ wsel8_i wsel9_i wsel10_i wsel11_i wsel12_i wsel13_i wsel14_i wsel15_i wbit_i
+ mask0_i mask1_i mask2_i mask3_i mask4_i mask5_i mask6_i mask7_i
+ mask8_i mask9_i mask10_i mask11_i mask12_i mask13_i mask14_i mask15_i
+ rep0_i rep1_i rep2_i rep3_i rep4_i rep5_i rep6_i rep7_i
+ rep8_i rep9_i rep10_i rep11_i
+ sel_i half_en_i done
+ trim0_i trim1_i trim2_i trim3_i trim4_i trim5_i trim6_i trim7_i trim8_i trim9_i trim10_i
+ x0 x1 x2 x3 x4 x5 x6 x7 x8 x9 x10 x11 x12 x13 x14 x15
+ expect_a phase2_a phase1_a phase0_a
+ step0_a step1_a step2_a step3_a step4_a step5_a step6_a step7_a step8_a
+ vbench 0 decide_logic

* ----------------------------------------------------------------------------
* Coupling step on the main bitline
* ----------------------------------------------------------------------------
* Lands 4 ns after the falling edge, once the precharge has released the
* bitlines (2 to 3.5 ns over the corners), and returns 3 ns before the next
* rising edge. Coupled into the floating line during evaluation, it adds to
* the cells' charge as it would before. Code 256 is no step; full code range is
* +/-3 V through 4 fF, about +/-70 mV on the bitline. During calibration the
* code carries the comparator's noise (benches/tb_decide.sv).

* 4 fF adds about 2 % to each bitline. The 20 fF driven by 0.6 V used before
* cut the count step by 9 % against the read path alone (design notes).
vwin   win 0 pulse(0 1 {1.5*period+4n} 0.5n 0.5n {period/2-7.5n} {period})
bstep  stepdrv 0 v = v(win) * 3.0 * ((v(step8_a)*256 + v(step7_a)*128 + v(step6_a)*64
+ + v(step5_a)*32 + v(step4_a)*16 + v(step3_a)*8 + v(step2_a)*4 + v(step1_a)*2
+ + v(step0_a)) / {vdd} - 256) / 256
cstepm stepdrv xcore.rbl_m 4f
cstepr 0       xcore.rbl_r 4f

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------

* Power-up state: every cell of both columns holds 0, so the calibration's
* first write flips all 32. Without it the operating point sometimes put
* every cell at its metastable point (q = qb = 0.62 V at tt), and all 32
* resolved at once on the first clock edge, where the run stopped on
* 'timestep too small' (design notes).
.ic v(xcore.xmain.xrow0.q)=0 v(xcore.xmain.xrow0.qb)={vcal} v(xcore.xmain.xrow1.q)=0 v(xcore.xmain.xrow1.qb)={vcal}
.ic v(xcore.xmain.xrow2.q)=0 v(xcore.xmain.xrow2.qb)={vcal} v(xcore.xmain.xrow3.q)=0 v(xcore.xmain.xrow3.qb)={vcal}
.ic v(xcore.xmain.xrow4.q)=0 v(xcore.xmain.xrow4.qb)={vcal} v(xcore.xmain.xrow5.q)=0 v(xcore.xmain.xrow5.qb)={vcal}
.ic v(xcore.xmain.xrow6.q)=0 v(xcore.xmain.xrow6.qb)={vcal} v(xcore.xmain.xrow7.q)=0 v(xcore.xmain.xrow7.qb)={vcal}
.ic v(xcore.xmain.xrow8.q)=0 v(xcore.xmain.xrow8.qb)={vcal} v(xcore.xmain.xrow9.q)=0 v(xcore.xmain.xrow9.qb)={vcal}
.ic v(xcore.xmain.xrow10.q)=0 v(xcore.xmain.xrow10.qb)={vcal} v(xcore.xmain.xrow11.q)=0 v(xcore.xmain.xrow11.qb)={vcal}
.ic v(xcore.xmain.xrow12.q)=0 v(xcore.xmain.xrow12.qb)={vcal} v(xcore.xmain.xrow13.q)=0 v(xcore.xmain.xrow13.qb)={vcal}
.ic v(xcore.xmain.xrow14.q)=0 v(xcore.xmain.xrow14.qb)={vcal} v(xcore.xmain.xrow15.q)=0 v(xcore.xmain.xrow15.qb)={vcal}
.ic v(xcore.xrep.xrow0.q)=0 v(xcore.xrep.xrow0.qb)={vcal} v(xcore.xrep.xrow1.q)=0 v(xcore.xrep.xrow1.qb)={vcal}
.ic v(xcore.xrep.xrow2.q)=0 v(xcore.xrep.xrow2.qb)={vcal} v(xcore.xrep.xrow3.q)=0 v(xcore.xrep.xrow3.qb)={vcal}
.ic v(xcore.xrep.xrow4.q)=0 v(xcore.xrep.xrow4.qb)={vcal} v(xcore.xrep.xrow5.q)=0 v(xcore.xrep.xrow5.qb)={vcal}
.ic v(xcore.xrep.xrow6.q)=0 v(xcore.xrep.xrow6.qb)={vcal} v(xcore.xrep.xrow7.q)=0 v(xcore.xrep.xrow7.qb)={vcal}
.ic v(xcore.xrep.xrow8.q)=0 v(xcore.xrep.xrow8.qb)={vcal} v(xcore.xrep.xrow9.q)=0 v(xcore.xrep.xrow9.qb)={vcal}
.ic v(xcore.xrep.xrow10.q)=0 v(xcore.xrep.xrow10.qb)={vcal} v(xcore.xrep.xrow11.q)=0 v(xcore.xrep.xrow11.qb)={vcal}
.ic v(xcore.xrep.xrow12.q)=0 v(xcore.xrep.xrow12.qb)={vcal} v(xcore.xrep.xrow13.q)=0 v(xcore.xrep.xrow13.qb)={vcal}
.ic v(xcore.xrep.xrow14.q)=0 v(xcore.xrep.xrow14.qb)={vcal} v(xcore.xrep.xrow15.q)=0 v(xcore.xrep.xrow15.qb)={vcal}

.save v(clk) v(rst_n) v(done) v(dec) v(xcore.strobe) v(xcore.rbl_m) v(xcore.rbl_r)
+ v(expect_a) v(phase2_a) v(phase1_a) v(phase0_a) v(vdd) v(vfbsrc) i(vdd_a) i(vfb_s)
+ v(trim0_i) v(trim1_i) v(trim2_i) v(trim3_i) v(trim4_i) v(trim5_i) v(trim6_i) v(trim7_i)
+ v(trim8_i) v(trim9_i) v(trim10_i)

* After done, with searches: a read at count K, seven trimmed search cycles,
* eight decisions, seven untrimmed search cycles, a read at count K+1, one
* cycle for the writes still due at K = 4 and the decision with every row
* enabled. Without: the two reads, the eight decisions, the writes still due
* (12 - K cycles below K = 12) and the last decision. The run ends 2 ns after the rising edge that latches the last
* one, where decide_measure.py reads it.
* ngspice's own Sparse 1.3 solver: KLU gained about 2 % here, and with it
* the operating point once left every cell metastable (see the power-up
* state above)
.param after_done = {searches > 0.5 ? (kcode < 4.5 ? 26 : 25) : kcode < 12 ? 23 - kcode : 11}
.tran 0.2n {(done_cycles + after_done + 1) * period + 2n}

.control
* d_cosim and its bridges cut trtol to 1 for the whole deck; 7 is ngspice's
* default. At 20 the evaluation window jittered by 0.1 to 0.2 ns from cycle
* to cycle, which moved the bitlines by up to 6 mV and the decide bench's
* count step by 22 % (design notes, note 38).
set xtrtol=7
* 1 TOhm from every node to ground and a 0.2 ns largest step: with 1 ns the
* whole circuit stopped on 'timestep too small' (design notes, note 13), and
* with 0.5 ns two sf_hot draws stopped, one where a 0.5 ns step met the
* timing detector's trip and one in the first write (note 40)
option rshunt=1e12
set wr_singlescale
set wr_vecnames
run
wrdata decide_wave.txt v(clk) v(rst_n) v(done) v(dec) v(xcore.strobe) v(xcore.rbl_m) v(xcore.rbl_r) v(expect_a) v(phase2_a) v(phase1_a) v(phase0_a) v(vdd) v(vfbsrc) i(vdd_a) i(vfb_s) v(trim0_i) v(trim1_i) v(trim2_i) v(trim3_i) v(trim4_i) v(trim5_i) v(trim6_i) v(trim7_i) v(trim8_i) v(trim9_i) v(trim10_i)
.endc

