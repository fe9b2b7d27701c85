#!/usr/bin/env python3
# ============================================================================
# gen_benches.py  Types out the function, step and weight-0 testbenches
# ============================================================================
"""Writes benches/function.sp (reset, calibration at K = 8, a weight pattern
written and read back row by row through the decision, then decisions at
counts K+1 and K on overlapping rows), benches/step.sp (the main bitline
at the strobe for counts 3 to 13) and benches/weight0.sp (the bitline's
shift per enabled weight-0 row). Run from the project root."""

import math
from pathlib import Path

K = 8
PERIOD = 40.0            # ns
EDGE = 0.5               # ns, bench source edges
RELEASE = 30.0           # ns, reset release, 10 ns before the first rising edge
DONE_EDGE = 23           # first rising edge (t = 40 ns * n) after done at K = 8
WRITES = [(0, 1), (1, 0), (2, 1), (3, 0), (4, 0), (5, 1), (6, 1), (7, 0), (3, 1)]
# read back the eight written rows and row 8, which still holds the
# calibration's 1
READ_BACK = range(9)
DECISIONS = 8

# where both decks read the bitlines: before the comparator's kickback
READ_POINT = ["* bitlines read where the strobe passes 10 % of vdd, before the",
              "* comparator's kickback pulls them down",
              ".csparam vread = {vdd/10}"]


def final_weights():
    weights = [1] * 16
    for row, value in WRITES:
        weights[row] = value
    return weights


def schedule():
    """Cycles after done: (we, waddr, wdata, x rows, expected dec or None).
    A cycle writes in its high half and reads in its low half. A written row
    is read back on K rows that are never written, in the cycle after its
    last write, so the reads overlap the later writes; any other row on the
    first K weight-1 rows once every write is made."""
    weights = final_weights()
    ones = [r for r in range(16) if weights[r]]
    last_write = {}
    for n, (row, _) in enumerate(WRITES):
        last_write[row] = n
    unwritten = [r for r in ones if r not in last_write]
    ready = {}
    bases = {}
    for row in READ_BACK:
        if row in last_write:
            bases[row] = unwritten[:K]
        else:
            bases[row] = [r for r in ones if r != row][:K]
        ready[row] = 1 + max(last_write.get(r, -1) for r in bases[row] + [row])
    plan = [[1, row, value, [], None] for row, value in WRITES]
    n = 0
    for row in sorted(READ_BACK, key=lambda r: (ready[r], r)):
        n = max(n + 1, ready[row])
        while len(plan) <= n:
            plan.append([0, 0, 0, [], None])
        plan[n][3:] = [sorted(bases[row] + [row]), weights[row]]
    for i in range(DECISIONS):
        count = K + 1 - (i % 2)
        rows = [ones[(i + j) % len(ones)] for j in range(count)]
        plan.append([0, 0, 0, sorted(rows), 1 if count > K else 0])
    return [tuple(entry) for entry in plan]


def power_up_state(core, supply):
    """.ic lines that start every cell of both columns at q = 0."""
    lines = []
    for column in ("xmain", "xrep"):
        for row in range(0, 16, 2):
            path = f"{core}.{column}" if core else column
            lines.append(".ic " + " ".join(f"v({path}.xrow{r}.q)=0 v({path}.xrow{r}.qb)={supply}"
                                           for r in (row, row + 1)))
    return lines


class Pwl:
    def __init__(self, start=0):
        self.points = [(0.0, start)]

    def set(self, t, level):
        if self.points[-1][1] != level:
            self.points.append((t, self.points[-1][1]))
            self.points.append((t + EDGE, level))

    def line(self, name, node):
        body = " ".join(f"{t:g}n {'{vdd}' if v else 0}" for t, v in self.points)
        words, out, line = body.split(" "), [], f"v{name} {node} 0 pwl("
        for i in range(0, len(words), 2):
            pair = f"{words[i]} {words[i + 1]}"
            if len(line) + len(pair) > 90:
                out.append(line.rstrip())
                line = "+ "
            line += pair + " "
        out.append(line.rstrip() + ")")
        return "\n".join(out)


def deck():
    plan = schedule()
    # the last check is 35 ns after the last cycle's rising edge
    stop = (DONE_EDGE + len(plan) - 1) * PERIOD + 37.5
    # the first calibration decision is read two edges after reset's release
    first_read = (math.ceil(RELEASE / PERIOD) + 1) * PERIOD + PERIOD / 2
    sources = {name: Pwl() for name in ["we", "wdata"] + [f"waddr{b}" for b in range(4)]
               + [f"x{r}" for r in range(16)]}
    checks = []
    for n, (we, waddr, wdata, rows, expect) in enumerate(plan):
        edge = (DONE_EDGE + n) * PERIOD
        # write inputs registered at the next rising edge
        t_write = edge - PERIOD + 10.0
        sources["we"].set(t_write, we)
        sources["wdata"].set(t_write, wdata)
        for b in range(4):
            sources[f"waddr{b}"].set(t_write, (waddr >> b) & 1)
        # x set 15 ns before the falling edge, held past the next rising edge
        t_x = edge + 5.0
        for r in range(16):
            sources[f"x{r}"].set(t_x, 1 if r in rows else 0)
        if expect is not None:
            checks.append((edge + 35.0, expect))

    out = [f"Algaro function bench: K = {K}, calibration, write, read-back, decisions",
           "* " + "=" * 76,
           "* function.sp  Whole circuit at K = 8 with nominal devices",
           "* " + "=" * 76,
           "* Generated by scripts/gen_benches.py; edit the script, not this file.",
           "",
           ".include ../cells/algaro_column.spice",
           ".include ../cells/algaro_core.spice",
           ".include ../cells/algaro.spice",
           "",
           "* ngspice's own Sparse 1.3 solver, as in the decide decks",
           "",
           "* supplies: analog vdd, bench and logic rail vbench, vfb through 10 kOhm",
           "vdd_a  vdd    0 {vdd}",
           "vbench vbench 0 {vdd}",
           "vfb_s  vfbsrc 0 {vfb}",
           "rfb    vfbsrc vfb 10k",
           "",
           "* bench inputs, through kit buffers",
           "* The clock starts high, so the operating point is found with the bitlines in",
           "* precharge, as in the decide decks. The rising edges stay at 40 ns and on.",
           f"vclk clk_s 0 pulse({{vdd}} 0 {PERIOD / 2:g}n {EDGE:g}n {EDGE:g}n {PERIOD / 2 - EDGE:g}n {PERIOD:g}n)",
           f"vrst rst_n_s 0 pwl(0 0 {RELEASE:g}n 0 {RELEASE + EDGE:g}n {{vdd}})"]
    for b in range(4):
        out.append(f"vk{b} k{b}_s 0 {'{vdd}' if (K >> b) & 1 else 0}")
    for name, source in sources.items():
        out.append(source.line(name, f"{name}_s"))
    out.append("xbclk clk clk_s vbench 0 sg13g2_buf_4")
    pins = ["rst_n"] + [f"k{b}" for b in range(4)] + list(sources)
    for pin in pins:
        out.append(f"xb{pin} {pin} {pin}_s vbench 0 sg13g2_buf_1")
    out += ["",
            "* circuit under test; dec and done each load one kit buffer",
            "xdut vdd 0 vfb vbench clk rst_n k0 k1 k2 k3 we waddr0 waddr1 waddr2 waddr3 wdata",
            "+ x0 x1 x2 x3 x4 x5 x6 x7 x8 x9 x10 x11 x12 x13 x14 x15 dec done algaro",
            "xbdec dec_o dec vbench 0 sg13g2_buf_1",
            "xbdone done_o done vbench 0 sg13g2_buf_1",
            "",
            "* power-up state: every cell holds 0, as in the decide decks, so the",
            "* operating point never leaves the cells at their metastable point",
            *power_up_state("xdut.xcore", "{vdd}"),
            "",
            ".save v(vdd) v(dec) v(done) v(clk) v(xdut.xcore.strobe) v(xdut.xcore.rbl_m) v(xdut.xcore.rbl_r)",
            "",
            *READ_POINT,
            ".control",
            "* d_cosim and its bridges cut trtol to 1 for the whole deck; 7 is",
            "* ngspice's default, as in the decide decks",
            "set xtrtol=7",
            "* 1 TOhm from every node to ground and a 0.2 ns largest step, as in",
            "* the decide decks (design notes, notes 13 and 40)",
            "option rshunt=1e12",
            f"tran 0.2n {stop:g}n",
            "* bitlines at the first calibration strobe",
            f"meas tran bl_main_v find v(xdut.xcore.rbl_m) when v(xdut.xcore.strobe)=$&vread rise=1 td={first_read:g}n",
            f"meas tran bl_replica_v find v(xdut.xcore.rbl_r) when v(xdut.xcore.strobe)=$&vread rise=1 td={first_read:g}n",
            f"meas tran done_v find v(done) at={DONE_EDGE * PERIOD - 5:g}n",
            "let right = (done_v gt 0.5*v(vdd)[0])"]
    for i, (t, expect) in enumerate(checks):
        out.append(f"meas tran dec{i} find v(dec) at={t:g}n")
        relation = "gt" if expect else "lt"
        out.append(f"let right = right + (dec{i} {relation} 0.5*v(vdd)[0])")
    out += [f"let correct_pct = 100 * right / {len(checks) + 1}",
            "let bl_gap_mv = 1000 * (bl_main_v - bl_replica_v)",
            "let bl_drop_mv = 1000 * (v(vdd)[0] - bl_replica_v)",
            "echo \"correct_pct = $&correct_pct\"",
            "echo \"first_strobe_gap_mv = $&bl_gap_mv\"",
            "echo \"first_strobe_drop_mv = $&bl_drop_mv\"",
            ".endc",
            "",
            ".end",
            ""]
    return "\n".join(out)


STEP_COUNTS = range(3, 14)
FULL_COUNT = 16


def wrap(words, width=88):
    line, lines = "", []
    for word in words:
        if len(line) + len(word) > width:
            lines.append(line.rstrip())
            line = "+ "
        line += word + " "
    lines.append(line.rstrip())
    return lines


def step_deck():
    """Read path and both columns without the logic: one cycle writes ones
    into every row, then one cycle per count with rows 0 to count-1 enabled."""
    counts = list(STEP_COUNTS) + [FULL_COUNT]
    pins = {f"wsel{r}": Pwl() for r in range(16)}
    pins["wbit"] = Pwl()
    pins.update({f"mask{r}": Pwl() for r in range(16)})
    for name in list(pins)[:17]:
        pins[name].set(PERIOD - 10.0, 1)
        pins[name].set(2 * PERIOD - 10.0, 0)
    checks = []
    for n, count in enumerate(counts):
        edge = (2 + n) * PERIOD
        for r in range(16):
            pins[f"mask{r}"].set(edge + 5.0, 1 if r < count else 0)
        checks.append((count, edge + PERIOD / 2))
    stop = (3 + len(counts)) * PERIOD
    rows = range(16)
    row_lines = ([f"wwl{r}" for r in rows] + [f"wwlb{r}" for r in rows]
                 + [f"fbl{r}" for r in rows] + [f"inc{r}" for r in rows])
    out = ["Algaro step bench: main bitline at the strobe for counts 3 to 13 and 16",
           "* " + "=" * 76,
           "* step.sp  Read-bitline step per count, all-ones main column",
           "* " + "=" * 76,
           "* Generated by scripts/gen_benches.py; edit the script, not this file.",
           "",
           ".include ../cells/algaro_column.spice",
           "",
           "* KLU and 1 TOhm from every node to ground (the whole-circuit decks use",
           "* Sparse 1.3): with Sparse 1.3 this deck stopped on 'timestep too small'",
           "* at ss_cold",
           ".option klu rshunt=1e12",
           "",
           "vdd_a  vdd    0 {vdd}",
           "vbench vbench 0 {vdd}",
           "vfb_s  vfbsrc 0 {vfb}",
           "rfb    vfbsrc vfb 10k",
           "",
           "* bench inputs through kit buffers; trim at mid-scale",
           "* The clock starts high, so the operating point is found with every",
           "* bitline in precharge. Started low, the floating bitlines left it to",
           "* the solver, which failed at tt with Sparse and at ss_cold with KLU.",
           f"vclk clk_s 0 pulse({{vdd}} 0 {PERIOD / 2:g}n {EDGE:g}n {EDGE:g}n {PERIOD / 2 - EDGE:g}n {PERIOD:g}n)",
           "vt10 trim10_s 0 {vdd}",
           "xbclk clk clk_s vbench 0 sg13g2_buf_4",
           "xbt10 trim10 trim10_s vbench 0 sg13g2_buf_1"]
    for name, source in pins.items():
        out.append(source.line(name, f"{name}_s"))
        out.append(f"xb{name} {name} {name}_s vbench 0 sg13g2_buf_1")
    out += ["",
            "* phases, word-line level, timing",
            "xphase  clk wen trip pre_b eval strobe wp vdd 0 phase_gen",
            "xbias   vrwl vdd 0 rwl_bias",
            "xtiming trwl vrwl pre_b eval trip vdd 0 timing_replica",
            "xprem   pre_b rbl_m vdd 0 precharge",
            "xprer   pre_b rbl_r vdd 0 precharge",
            "",
            "* full-swing word lines, the calibration mask gated by eval",
            "xwlt vdd eval trwl trwlb vdd 0 rwl_gate"]
    for r in rows:
        out.append(f"xwl{r} mask{r} eval rwlm{r} rwlbm{r} vdd 0 rwl_gate")
    out += ["",
            "* columns, the replica idle with its wbl at 1; idle half cells on both",
            "xhalfm rbl_m 0 vdd vrwl vvss_m vdd 0 half_cell",
            "xhalfr rbl_r 0 vdd vrwl vvss_r vdd 0 half_cell"]
    out += wrap(["xmain", "wbl_m", "rbl_m", "vvss_m", "vrwl"] + [f"rwlm{r}" for r in rows] + [f"rwlbm{r}" for r in rows]
                + row_lines + ["vdd", "0", "algaro_column"])
    out += wrap(["xrep", "vdd", "rbl_r", "vvss_r", "vrwl"] + ["0"] * 16 + ["vdd"] * 16
                + row_lines + ["vdd", "0", "algaro_column"])
    out += wrap(["xwrite"] + [f"wsel{r}" for r in rows] + ["wbit", "wp", "wen", "vfb"]
                + row_lines + ["wbl_m", "vdd", "0", "write_driver"])
    out += ["",
            "* comparator, trim and latch as the bitlines' load",
            "xcomp  rbl_m rbl_r strobe outm outr dm dr vdd 0 strongarm"]
    out += wrap(["xtrim", "dm", "dr"] + ["0"] * 10 + ["trim10", "vdd", "0", "trim_bank"])
    out += ["xlatch outm outr dec decb vdd 0 sr_latch",
            "xbdec dec_o dec vbench 0 sg13g2_buf_1", "",
            "* power-up state: every cell holds 0 until the first cycle's write,",
            "* as in the whole-circuit decks",
            *power_up_state("", "{vdd}"), "",
            ".save v(vdd) v(strobe) v(rbl_m)", "",
            *READ_POINT,
            ".control",
            "* trapezoidal integration: with gear the core stopped on 'timestep too",
            "* small' at fs_cold. The 0.2 ns largest",
            "* step keeps the strobe's crossing from being read across the kickback.",
            "option method=trap",
            f"tran 1n {stop:g}n 0 0.2n"]
    for count, t in checks:
        out.append(f"meas tran v{count} find v(rbl_m) when v(strobe)=$&vread rise=1 td={t:g}n")
    first = STEP_COUNTS[0]
    out.append(f"let min_step = v{first} - v{first + 1}")
    for count in list(STEP_COUNTS)[1:-1]:
        out.append(f"let step = v{count} - v{count + 1}")
        out.append("if step < min_step")
        out.append("  let min_step = step")
        out.append("end")
    last = STEP_COUNTS[-1]
    out += ["let min_step_mv = 1000 * min_step",
            f"let mean_step_mv = 1000 * (v{first} - v{last}) / {last - first}",
            f"let bitline_13_v = v{last}",
            f"let bitline_16_v = v{FULL_COUNT}",
            "echo \"min_step_mv = $&min_step_mv\"",
            "echo \"mean_step_mv = $&mean_step_mv\"",
            "echo \"bitline_13_v = $&bitline_13_v\"",
            "echo \"bitline_16_v = $&bitline_16_v\"",
            ".endc", "", ".end", ""]
    return "\n".join(out)


WEIGHT1_ROWS = 4         # weight-1 rows enabled on every weight-0 bitline
WEIGHT0_ROWS = 12        # weight-0 rows enabled beside them on bitline b


def weight0_deck():
    """Three bitlines on the real phases, level and timing: a with four
    weight-1 rows, b with the same four and twelve enabled weight-0 rows, c
    with five weight-1 rows. The shift of b against a, in counts of a
    against c, is divided by the weight-0 rows."""
    rows = range(16)
    lines = {"a": WEIGHT1_ROWS, "b": 16, "c": WEIGHT1_ROWS + 1}
    ones = {"a": WEIGHT1_ROWS, "b": WEIGHT1_ROWS, "c": WEIGHT1_ROWS + 1}
    idle = (["0"] * 16 + ["vdd"] * 16 + ["vfb"] * 16 + ["vdd"] * 16)
    out = ["Algaro weight-0 bench: main-bitline shift per enabled weight-0 row",
           "* " + "=" * 76,
           "* weight0.sp  Bitline shift at the strobe per enabled weight-0 row",
           "* " + "=" * 76,
           "* Generated by scripts/gen_benches.py; edit the script, not this file.",
           "",
           ".include ../cells/algaro_column.spice",
           "",
           "* solver and largest step of the whole-circuit decks",
           ".option rshunt=1e12",
           "",
           "vdd_a  vdd    0 {vdd}",
           "vbench vbench 0 {vdd}",
           "vfb_s  vfbsrc 0 {vfb}",
           "rfb    vfbsrc vfb 10k",
           "vcmref cmref  0 {vdd - 0.1}",
           "",
           "* The clock starts high, so the operating point is found in precharge.",
           f"vclk clk_s 0 pulse({{vdd}} 0 {PERIOD / 2:g}n {EDGE:g}n {EDGE:g}n {PERIOD / 2 - EDGE:g}n {PERIOD:g}n)",
           "vsel sel_s 0 {vdd}",
           "xbclk clk clk_s vbench 0 sg13g2_buf_4",
           "xbsel sel sel_s vbench 0 sg13g2_buf_1",
           "",
           "* phases, word-line level, timing; no write pending",
           "xphase  clk 0 trip pre_b eval strobe wp vdd 0 phase_gen",
           "xbias   vrwl vdd 0 rwl_bias",
           "xwlt    vdd eval trwl trwlb vdd 0 rwl_gate",
           "xtiming trwl vrwl pre_b eval trip vdd 0 timing_replica"]
    for line in lines:
        out += ["", f"* bitline {line}: {lines[line]} rows enabled, {ones[line]} of weight 1"]
        for r in rows:
            enable = "sel" if r < lines[line] else "0"
            out.append(f"xwl{line}{r} {enable} eval rwl{line}{r} rwlb{line}{r} vdd 0 rwl_gate")
        out += wrap([f"xcol{line}", "vdd", f"rbl_{line}", f"vvss_{line}", "vrwl"]
                    + [f"rwl{line}{r}" for r in rows] + [f"rwlb{line}{r}" for r in rows]
                    + idle + ["vdd", "0", "algaro_column"])
        out += [f"xpre{line}  pre_b rbl_{line} vdd 0 precharge",
                f"xhalf{line} rbl_{line} 0 vdd vrwl vvss_{line} vdd 0 half_cell",
                f"xcmp{line}  rbl_{line} cmref strobe outm{line} outr{line} dm{line} dr{line} vdd 0 strongarm"]
        for r in range(0, 16, 2):
            out.append(".ic " + " ".join(
                f"v(xcol{line}.xrow{i}.q)={'{vdd}' if i < ones[line] else 0} "
                f"v(xcol{line}.xrow{i}.qb)={0 if i < ones[line] else '{vdd}'}" for i in (r, r + 1)))
    out += ["",
            ".save v(clk) v(strobe) v(rbl_a) v(rbl_b) v(rbl_c)",
            "",
            *READ_POINT,
            ".control",
            f"tran 0.2n {2 * PERIOD:g}n",
            f"meas tran va find v(rbl_a) when v(strobe)=$&vread rise=1 td={1.5 * PERIOD:g}n",
            f"meas tran vb find v(rbl_b) when v(strobe)=$&vread rise=1 td={1.5 * PERIOD:g}n",
            f"meas tran vc find v(rbl_c) when v(strobe)=$&vread rise=1 td={1.5 * PERIOD:g}n",
            "let step_mv = 1000 * (va - vc)",
            "let shift_mv = 1000 * (va - vb)",
            f"let shift_per_row_counts = (va - vb) / ({WEIGHT0_ROWS} * (va - vc))",
            "echo \"step_mv = $&step_mv\"",
            "echo \"shift_mv = $&shift_mv\"",
            "echo \"shift_per_row_counts = $&shift_per_row_counts\"",
            ".endc", "", ".end", ""]
    return "\n".join(out)


if __name__ == "__main__":
    Path("benches/function.sp").write_text(deck())
    Path("benches/step.sp").write_text(step_deck())
    Path("benches/weight0.sp").write_text(weight0_deck())
