#!/usr/bin/env python3
# ============================================================================
# make_decide_cases.py  Synthetic decide waveforms with known figures
# ============================================================================
"""Writes the decide cases beside this script.

decide_known.txt: done after 19 cycles, bitline step 25 mV, trimmed threshold
error -0.2 count, untrimmed +0.3 count, 9 of 11 decisions right (one of the
eight on mixed rows and the one with every row enabled are wrong), 0.48 pJ a
cycle, trim code 1100 found, held at 1024 in the untrimmed search.
decide_decisions_only.txt: the same run without the searches, as decide50
makes it. decide_untrimmed_outside.txt: the untrimmed trip 1.5 counts below
count K, outside its search. decide_trimmed_outside.txt: the trimmed trip
0.05 count below count K, outside its search. decide_garbled.txt and
decide_no_strobe.txt: broken copies of the known case."""

from pathlib import Path

VDD = 1.2
PERIOD = 40e-9
V_K, V_K1 = 0.900, 0.875
STEP = V_K - V_K1
CODE_V = 0.205e-3
NAMES = ["time", "v(clk)", "v(rst_n)", "v(done)", "v(dec)", "v(xcore.strobe)", "v(xcore.rbl_m)",
         "v(xcore.rbl_r)", "v(expect_a)", "v(phase2_a)", "v(phase1_a)", "v(phase0_a)", "v(vdd)",
         "v(vfbsrc)", "i(vdd_a)", "i(vfb_s)"] + [f"v(trim{b}_i)" for b in range(11)]
TRIM_FOUND, TRIM_MID = 1100, 1024
CALIBRATE, TRIMMED, UNTRIMMED, DECIDE, IDLE, READ_K, READ_K1, ZEROS = range(8)


def search(phase, trip, low, high, cycles):
    """Bisection of the step code as the bench logic makes it; returns the
    cycles and the last code at which the bitline was below the trip."""
    out = []
    for _ in range(cycles):
        middle = (low + high) // 2
        level = V_K + middle * CODE_V
        dec = 1 if level < trip else 0
        out.append({"phase": phase, "main": level, "dec": dec, "expect": 0})
        if dec:
            low = middle
        else:
            high = middle
    return out, low


def cycles(searches=True, trimmed=-0.2, untrimmed=0.3):
    """One dict a cycle from the first rising edge: phase, bitline, decision.
    trimmed and untrimmed are the threshold errors in counts."""
    out = [{"phase": CALIBRATE, "main": 1.0, "dec": 0, "expect": 0} for _ in range(20)]
    out.append({"phase": READ_K, "main": V_K, "dec": 0, "expect": 0})
    if searches:
        found, trip_code = search(TRIMMED, V_K - (0.5 + trimmed) * STEP, -136, -8, 7)
        out += found
    else:
        out.append({"phase": READ_K1, "main": V_K1, "dec": 1, "expect": 1})
    for i in range(8):
        expect = i % 2
        dec = expect if i != 5 else 1 - expect
        out.append({"phase": DECIDE, "main": V_K - STEP * expect, "dec": dec, "expect": expect})
    if searches:
        out.append({"phase": READ_K1, "main": V_K1, "dec": 1, "expect": 1})
        found, _ = search(UNTRIMMED, V_K - (0.5 + untrimmed) * STEP, max(trip_code - 128, -256),
                          trip_code + 128, 7)
        out += found
    out.append({"phase": ZEROS, "main": V_K - 0.6 * STEP, "dec": 1, "expect": 0})
    out.append({"phase": IDLE, "main": 1.0, "dec": 0, "expect": 0})
    return out


def trim_bits(code):
    return [VDD * ((code >> b) & 1) for b in range(11)]


def rows(strobe=True, **options):
    table = []
    dec_level = 0.0
    start = PERIOD
    released = 50e-9
    plan = cycles(**options)
    done_cycle = 19
    table.append([0.0] + [0.0] * 11 + [VDD, VDD, -10e-6, 0.0] + trim_bits(TRIM_MID))
    for n, cycle in enumerate(plan):
        t0 = start + n * PERIOD
        phase = cycle["phase"]
        bits = [VDD * ((phase >> b) & 1) for b in (2, 1, 0)]
        for offset, clk, stb in ((-0.2e-9, 0, 0), (0.2e-9, 1, 0), (19.8e-9, 1, 0), (20.2e-9, 0, 0),
                                 (24.8e-9, 0, 0), (25.2e-9, 0, VDD if strobe else 0),
                                 (26.0e-9, 0, VDD if strobe else 0), (39.0e-9, 0, VDD if strobe else 0)):
            t = t0 + offset
            if offset >= 26.0e-9:
                dec_level = VDD * cycle["dec"]
            main = cycle["main"] if 20e-9 < offset < 39.5e-9 else VDD
            rst = VDD if t > released else 0.0
            done = VDD if n > done_cycle or (n == done_cycle and offset > 1e-8) else 0.0
            code = TRIM_MID if phase == UNTRIMMED else TRIM_FOUND
            table.append([t, VDD * clk, rst, done, dec_level, stb, main, V_K - 0.0125] +
                         [VDD * cycle["expect"]] + bits + [VDD, VDD, -10e-6, 0.0] + trim_bits(code))
    return table


def write(path, table, header=NAMES, garble=False):
    lines = [" ".join(header)]
    for i, row in enumerate(table):
        text = " ".join(f"{value:.7e}" for value in row)
        if garble and i == len(table) // 2:
            text = text.replace("e", "x", 3)
        lines.append(text)
    Path(path).write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    here = Path(__file__).parent
    write(here / "decide_known.txt", rows())
    write(here / "decide_garbled.txt", rows(), garble=True)
    write(here / "decide_no_strobe.txt", rows(strobe=False))
    write(here / "decide_decisions_only.txt", rows(searches=False))
    write(here / "decide_untrimmed_outside.txt", rows(untrimmed=1.0))
    write(here / "decide_trimmed_outside.txt", rows(trimmed=-0.45))
