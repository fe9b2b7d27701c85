#!/usr/bin/env python3
# ============================================================================
# decide_measure.py  Figures of the decide bench from its waveforms
# ============================================================================
"""Reads decide_wave.txt (ngspice wrdata, one time column, named vectors) and
prints the decide bench's figures as "name = number".

    python3 scripts/decide_measure.py [WAVE_FILE] [--decisions-only]

--decisions-only is for the decide50 run, which has no threshold searches."""

import os
import sys

import numpy as np

PHASE_CALIBRATE, PHASE_TRIMMED, PHASE_UNTRIMMED, PHASE_DECIDE = 0, 1, 2, 3
PHASE_IDLE, PHASE_READ_K, PHASE_READ_K1, PHASE_ZEROS = 4, 5, 6, 7
STROBE_READ = 0.1
TRIMMED_CYCLES = 7
UNTRIMMED_CYCLES = 7
DECISION_CYCLES = 8
PHASE_NAMES = {PHASE_TRIMMED: "trimmed search", PHASE_UNTRIMMED: "untrimmed search",
               PHASE_DECIDE: "decisions on mixed rows", PHASE_READ_K: "read at count K",
               PHASE_READ_K1: "read at count K+1", PHASE_ZEROS: "decision with every row enabled"}
SEARCHES = {PHASE_TRIMMED: TRIMMED_CYCLES, PHASE_UNTRIMMED: UNTRIMMED_CYCLES}
# every strobe of these phases is a decision with an expected answer
DECIDED = {PHASE_READ_K: 1, PHASE_READ_K1: 1, PHASE_DECIDE: DECISION_CYCLES, PHASE_ZEROS: 1}
REQUIRED = ["clk", "rst_n", "done", "dec", "xcore.strobe", "xcore.rbl_m", "xcore.rbl_r",
            "expect_a", "phase2_a", "phase1_a", "phase0_a", "vdd", "vfbsrc", "vdd_a#branch",
            "vfb_s#branch"] + [f"trim{b}_i" for b in range(11)]
MID_SCALE = 1024


class MeasureError(Exception):
    pass


def clean_name(token):
    token = token.strip().lower()
    if token.startswith(("v(", "i(")) and token.endswith(")"):
        inner = token[2:-1]
        return inner + "#branch" if token.startswith("i(") else inner
    return token


def read_waves(path):
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if not header or not rows:
        raise MeasureError(f"{path} holds no data")
    names = [clean_name(token) for token in header]
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise MeasureError(f"{path}: unparsed line ({error})") from error
    if data.ndim != 2 or data.shape[1] != len(names):
        raise MeasureError(f"{path}: {data.shape[1] if data.ndim == 2 else 0} columns, header has {len(names)}")
    waves = {name: data[:, i] for i, name in enumerate(names)}
    if "time" not in waves:
        raise MeasureError(f"{path}: no time column")
    missing = [name for name in REQUIRED if name not in waves]
    if missing:
        raise MeasureError(f"{path}: missing vectors {', '.join(missing)}")
    if np.any(np.diff(waves["time"]) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return waves


def rising_crossings(time, signal, level):
    above = signal >= level
    index = np.nonzero(~above[:-1] & above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    s0, s1 = signal[index], signal[index + 1]
    return t0 + (level - s0) * (t1 - t0) / (s1 - s0)


def strobe_times(time, strobe, supply):
    """The bitlines are read where the strobe passes STROBE_READ of the
    supply: the evaluation has just ended and the comparator's kickback,
    which pulls both lines down by about 0.25 V while it decides, has not
    begun. At half the supply the kickback is already under way."""
    return rising_crossings(time, strobe, STROBE_READ * supply)


def value_at(waves, name, t):
    return float(np.interp(t, waves["time"], waves[name]))


def bit_at(waves, name, t, half):
    return 1 if value_at(waves, name, t) > half else 0


def code_at(waves, t, half):
    return sum(bit_at(waves, f"trim{b}_i", t, half) << b for b in range(11))


def bracket_trip(points):
    """points: (bitline voltage, decision). A decision of 1 means the main
    bitline was below the trip level. Returns the trip level or None."""
    ones = [v for v, d in points if d == 1]
    zeros = [v for v, d in points if d == 0]
    if not ones or not zeros:
        return None
    return 0.5 * (max(ones) + min(zeros))


def outside(search, v_k, count_step):
    """Where the search's levels lie, in counts below the bitline at K, and
    which side of them the trip is on."""
    depths = [(v_k - r["main"]) / count_step for r in search]
    if not depths:
        return "no search strobes"
    side = "above" if all(r["dec"] == 1 for r in search) else "below"
    return (f"levels {min(depths):.3f} to {max(depths):.3f} count below K, "
            f"trip {side} them")


def measure(waves, searches=True, notes=None):
    """Figures of one run. With searches False (decisions only) the run must
    hold no search strobes and gives no threshold figures. Lines for the log
    are appended to notes."""
    notes = [] if notes is None else notes
    time = waves["time"]
    supply = float(np.max(waves["vdd"]))
    half = 0.5 * supply
    if supply <= 0.5:
        raise MeasureError("analog supply missing")

    clock_edges = rising_crossings(time, waves["clk"], half)
    strobes = strobe_times(time, waves["xcore.strobe"], supply)
    release = rising_crossings(time, waves["rst_n"], half)
    done_rise = rising_crossings(time, waves["done"], half)
    if len(release) == 0:
        raise MeasureError("reset is never released")
    if len(done_rise) == 0:
        raise MeasureError("done never rises")
    if len(strobes) == 0:
        raise MeasureError("no strobe")

    done_cycles = int(np.sum((clock_edges > release[0]) & (clock_edges < done_rise[0])))

    records = []
    for t in strobes:
        later = clock_edges[clock_edges > t]
        if len(later) == 0:
            continue
        phase = (4 * bit_at(waves, "phase2_a", t, half) + 2 * bit_at(waves, "phase1_a", t, half)
                 + bit_at(waves, "phase0_a", t, half))
        records.append({
            "strobe": t,
            "next_edge": later[0],
            "phase": phase,
            "expect": bit_at(waves, "expect_a", t, half),
            "dec": bit_at(waves, "dec", later[0] - 0.5e-9, half),
            "main": value_at(waves, "xcore.rbl_m", t),
            "replica": value_at(waves, "xcore.rbl_r", t),
        })

    def phase_records(phase):
        return [r for r in records if r["phase"] == phase]

    searched = SEARCHES if searches else {PHASE_TRIMMED: 0, PHASE_UNTRIMMED: 0}
    for phase, count in {**searched, **DECIDED}.items():
        found = len(phase_records(phase))
        if found != count:
            raise MeasureError(f"{PHASE_NAMES[phase]}: {found} strobes, expected {count}")

    read_k = phase_records(PHASE_READ_K)[0]
    read_k1 = phase_records(PHASE_READ_K1)[0]
    v_k = read_k["main"]
    v_k1 = read_k1["main"]
    count_step = v_k - v_k1
    if count_step <= 0:
        raise MeasureError(f"bitline at K+1 ({v_k1:.4f} V) is not below K ({v_k:.4f} V)")

    code = code_at(waves, read_k["strobe"], half)
    figures = {
        "done_cycles": done_cycles,
        "trim_code": code,
        "trim_offset_codes": code - MID_SCALE,
        "count_step_mv": 1e3 * count_step,
        "bitline_k_v": v_k,
        "replica_k_v": read_k["replica"],
    }
    if searches:
        trimmed = phase_records(PHASE_TRIMMED)
        untrimmed = phase_records(PHASE_UNTRIMMED)
        trip = bracket_trip([(r["main"], r["dec"]) for r in trimmed])
        if trip is None:
            raise MeasureError("the trimmed search never brackets the trip level: "
                               + outside(trimmed, v_k, count_step))
        figures["threshold_error_counts"] = (v_k - trip) / count_step - 0.5
        trip = bracket_trip([(r["main"], r["dec"]) for r in untrimmed])
        if trip is not None:
            figures["untrimmed_error_counts"] = (v_k - trip) / count_step - 0.5
        else:
            notes.append("the untrimmed search never brackets the trip level: "
                         + outside(untrimmed, v_k, count_step))

    judged = [r for r in records if r["phase"] in DECIDED]
    right = sum(1 for r in judged if r["dec"] == r["expect"])
    figures["correct_pct"] = 100.0 * right / len(judged)

    # energy over the decisions on mixed rows alone, which run back to back
    decisions = phase_records(PHASE_DECIDE)
    start = max(clock_edges[clock_edges < decisions[0]["strobe"]])
    stop = decisions[-1]["next_edge"]
    window = (time >= start) & (time <= stop)
    power = -(waves["vdd"] * waves["vdd_a#branch"] + waves["vfbsrc"] * waves["vfb_s#branch"])
    energy = np.trapezoid(power[window], time[window]) if hasattr(np, "trapezoid") \
        else np.trapz(power[window], time[window])
    figures["energy_pj"] = 1e12 * energy / len(decisions)
    return figures


def main(argv):
    searches = "--decisions-only" not in argv[1:]
    paths = [word for word in argv[1:] if word != "--decisions-only"]
    if len(paths) > 1 or any(word.startswith("-") for word in paths):
        print(f"decide_measure: unknown arguments {' '.join(argv[1:])}", file=sys.stderr)
        return 1
    folder = os.environ.get("SIGNOFF_DIR", ".")
    path = paths[0] if paths else os.path.join(folder, "decide_wave.txt")
    notes = []
    try:
        figures = measure(read_waves(path), searches, notes)
    except MeasureError as error:
        print(f"decide_measure: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    for note in notes:
        print(f"note: {note}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
