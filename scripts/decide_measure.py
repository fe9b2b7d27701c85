#!/usr/bin/env python3
# ============================================================================
# decide_measure.py  Figures of the decide bench from its waveforms
# ============================================================================
"""Reads decide_wave.txt (ngspice wrdata, one time column, named vectors) and
prints the decide bench's figures as "name = number"."""

import os
import sys

import numpy as np

PHASE_CALIBRATE, PHASE_TRIMMED, PHASE_UNTRIMMED, PHASE_DECIDE = 0, 1, 2, 3
STROBE_READ = 0.1
SEARCH_CYCLES = 8
DECISION_CYCLES = 8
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


def measure(waves):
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

    trimmed = phase_records(PHASE_TRIMMED)
    untrimmed = phase_records(PHASE_UNTRIMMED)
    decisions = phase_records(PHASE_DECIDE)
    for name, group, count in (("trimmed search", trimmed, SEARCH_CYCLES + 1),
                               ("untrimmed search", untrimmed, SEARCH_CYCLES + 1),
                               ("decision", decisions, DECISION_CYCLES)):
        if len(group) != count:
            raise MeasureError(f"{name}: {len(group)} strobes, expected {count}")

    v_k = trimmed[0]["main"]
    v_k1 = untrimmed[0]["main"]
    count_step = v_k - v_k1
    if count_step <= 0:
        raise MeasureError(f"bitline at K+1 ({v_k1:.4f} V) is not below K ({v_k:.4f} V)")

    code = code_at(waves, trimmed[0]["strobe"], half)
    figures = {
        "done_cycles": done_cycles,
        "trim_code": code,
        "trim_offset_codes": code - MID_SCALE,
        "count_step_mv": 1e3 * count_step,
        "bitline_k_v": v_k,
        "replica_k_v": trimmed[0]["replica"],
    }
    trip = bracket_trip([(r["main"], r["dec"]) for r in trimmed[1:]])
    if trip is None:
        raise MeasureError("the trimmed search never brackets the trip level")
    figures["threshold_error_counts"] = (v_k - trip) / count_step - 0.5
    trip = bracket_trip([(r["main"], r["dec"]) for r in untrimmed[1:]])
    if trip is not None:
        figures["untrimmed_error_counts"] = (v_k - trip) / count_step - 0.5

    right = sum(1 for r in decisions if r["dec"] == r["expect"])
    figures["correct_pct"] = 100.0 * right / len(decisions)

    start = max(clock_edges[clock_edges < decisions[0]["strobe"]])
    stop = decisions[-1]["next_edge"]
    window = (time >= start) & (time <= stop)
    power = -(waves["vdd"] * waves["vdd_a#branch"] + waves["vfbsrc"] * waves["vfb_s#branch"])
    energy = np.trapezoid(power[window], time[window]) if hasattr(np, "trapezoid") \
        else np.trapz(power[window], time[window])
    figures["energy_pj"] = 1e12 * energy / len(decisions)
    return figures


def main(argv):
    folder = os.environ.get("SIGNOFF_DIR", ".")
    path = argv[1] if len(argv) > 1 else os.path.join(folder, "decide_wave.txt")
    try:
        figures = measure(read_waves(path))
    except MeasureError as error:
        print(f"decide_measure: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    if "untrimmed_error_counts" not in figures:
        print("note: the untrimmed search did not bracket the trip level")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
