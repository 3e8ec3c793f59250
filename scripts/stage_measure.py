#!/usr/bin/env python3
"""Figures of the decks that step the input once a conversion, read from the waveforms they write."""

import argparse
import math
import os
import re
import sys

import numpy as np

from stage_wave import (COLUMNS, RAMP_WARM_UP, MeasureError, conversions, corner_param, crossings, digit_fit,
                        ideal_digit, read_wrdata, stage_digit, value_at)

THRESHOLD = 0.25  # of VDAC: the sub-ADC decides at +-VDAC/4
CODE_MARGIN = 0.040  # a wrong code counts only this far from a threshold
RESIDUE_LIMIT = 0.01  # of full scale
MIN_MIM_FF = 2.13  # cap_cmim 1.14 um square, the probe capacitor of the skew deck


ANALYSIS_TIME = re.compile(r"^Total analysis time \(seconds\) = ([0-9.eE+-]+)\s*$", re.M)


def analysis_seconds(path, runs):
    """ngspice's own time for the transient runs of a log, each followed by `rusage time`."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise MeasureError(f"cannot read the simulator's log: {error}") from None
    found = [float(value) for value in ANALYSIS_TIME.findall(text)]
    if len(found) != runs:
        raise MeasureError(f"{os.path.basename(path)}: {len(found)} analysis times, expected {runs}")
    return sum(found)


def print_cost(count, seconds):
    if count < 1:
        raise MeasureError("no conversion to count")
    print(f"conversions = {count}")
    print(f"s_per_conversion = {seconds / count:.2f}")


def printed_count(path):
    """The conversions that a deck printed as its own figure."""
    with open(path) as handle:
        found = re.findall(r"^conversions = (\d+)\s*$", handle.read(), re.M)
    if len(found) != 1:
        raise MeasureError(f"{os.path.basename(path)}: {len(found)} conversion counts, expected one")
    return int(found[0])


def load(folder, name, vdd):
    time, waves = read_wrdata(os.path.join(folder, name), COLUMNS)
    return conversions(time, waves, vdd)


def bad_points(readings, vdac, vfs):
    """Points with a wrong code away from a threshold, or a residue off 2Vin - D VDAC."""
    bad = 0
    for reading in readings:
        digit = stage_digit(reading["code"]) if reading["code"] in (0, 1, 2) else None
        if digit is None:
            bad += 1
            continue
        vin = reading["vin"]
        near = min(abs(vin - THRESHOLD * vdac), abs(vin + THRESHOLD * vdac)) <= CODE_MARGIN
        if digit != ideal_digit(vin, vdac) and not near:
            bad += 1
            continue
        if abs(reading["res"] - (2 * vin - digit * vdac)) > RESIDUE_LIMIT * vfs:
            bad += 1
    return bad


def input_gain(readings):
    """Input-path gain of a ramp, with one intercept for each of the stage's own digits,
    and the gain within each digit that holds at least two points."""
    points = [(reading["vin"], stage_digit(reading["code"]), reading["res"]) for reading in readings]
    whole, _ = digit_fit(points)
    segments = {}
    for digit in sorted({digit for _, digit, _ in points}):
        inside = [point for point in points if point[1] == digit]
        if len({round(vin, 6) for vin, _, _ in inside}) >= 2:
            segments[digit], _ = digit_fit(inside)
    return whole, segments


def gain(readings, vdac):
    """Residue gain from two conversions that share one code."""
    if len(readings) != 2:
        raise MeasureError(f"gain needs two conversions, got {len(readings)}")
    first, second = readings
    if first["code"] != second["code"]:
        raise MeasureError(f"the two inputs gave codes {first['code']} and {second['code']}")
    step = second["vin"] - first["vin"]
    if abs(step) < 0.01 * vdac:
        raise MeasureError(f"inputs {first['vin']:.4f} and {second['vin']:.4f} V are too close")
    return (second["res"] - first["res"]) / step


def p2_start(time, waves, vdd, skip):
    """Largest differential output where p2 rises, in volts, after skip warm-up conversions."""
    rises = crossings(time, waves["p2"], vdd / 2, rising=True)[skip:]
    if len(rises) == 0:
        raise MeasureError(f"no p2 after {skip} warm-up conversions")
    return max(abs(value_at(time, waves["res"], instant)) for instant in rises)


def settle_error(fast, slow, vfs):
    """Largest difference, in % FS, between matching conversions of the two runs."""
    if len(fast) != len(slow):
        raise MeasureError(f"{len(fast)} conversions against {len(slow)} in the slow run")
    worst = 0.0
    for one, other in zip(fast, slow):
        if one["code"] != other["code"]:
            raise MeasureError(f"codes {one['code']} and {other['code']} differ between the runs")
        worst = max(worst, abs(one["res"] - other["res"]))
    return 100 * worst / vfs


def overshoot(time, waves, vdd, settle_after=0.5e-9, before_end=2e-9, skip=0):
    """Largest overshoot of the residue past its final value in any p2 after skip warm-up
    conversions, as a share of its step.

    The final value is taken before_end ahead of the p2 falling edge, clear of its kick,
    and the overshoot is looked for only after the residue first covers 90 % of its step,
    so the kick of the p2 rising edge and the slewing do not count.
    """
    half = vdd / 2
    rises = crossings(time, waves["p2"], half, rising=True)[skip:]
    falls = crossings(time, waves["p2"], half, rising=False)
    if len(rises) == 0:
        raise MeasureError(f"no p2 after {skip} warm-up conversions")
    worst = 0.0
    for start in rises:
        ends = falls[falls > start]
        if len(ends) == 0:
            continue
        window = (time >= start + settle_after) & (time <= ends[0] - before_end)
        if np.count_nonzero(window) < 3:
            raise MeasureError(f"too few samples in the p2 that starts at {start:.4g} s")
        trace = waves["res"][window]
        initial = value_at(time, waves["res"], start)
        step = trace[-1] - initial
        if abs(step) < 0.05:
            continue
        covered = np.nonzero((trace - initial) * np.sign(step) >= 0.9 * abs(step))[0]
        if len(covered) == 0:
            raise MeasureError(f"the residue never covered 90 % of its step in the p2 at {start:.4g} s")
        past = (trace[covered[0]:] - trace[-1]) * np.sign(step)
        worst = max(worst, float(past.max()) / abs(step))
    return worst


def phase_margin_from_overshoot(share, floor=1e-4):
    """Phase margin of a second-order loop with this step overshoot, in degrees."""
    share = max(share, floor)
    damping = -math.log(share) / math.sqrt(math.pi ** 2 + math.log(share) ** 2)
    return math.degrees(math.atan(2 * damping / math.sqrt(math.sqrt(1 + 4 * damping ** 4) - 2 * damping ** 2)))


def phase_timing(time, waves, vdd):
    """Edges of the phases and DAC selects in each conversion, reduced to their worst cases (ns).

    Every complete conversion is read: p1 falls, pd and pdd come and go, the select that
    was asserted falls, p2 comes and goes, and the next p1 rises.
    """
    half = vdd / 2
    select = np.maximum(np.maximum(waves["sp"], waves["sz"]), waves["sn"])

    def edges(wave, rising):
        return crossings(time, wave, half, rising)

    def first_after(candidates, instant):
        later = candidates[candidates > instant]
        return later[0] if len(later) else None

    p1_fall, p1_rise = edges(waves["p1"], False), edges(waves["p1"], True)
    p1d_fall = edges(waves["p1d"], False)
    pd_rise, pd_fall = edges(waves["pd"], True), edges(waves["pd"], False)
    pdd_fall = edges(waves["pdd"], False)
    select_fall = edges(select, False)
    p2_rise, p2_fall = edges(waves["p2"], True), edges(waves["p2"], False)
    found = {name: [] for name in ("gap", "p1d", "pdd", "lead", "p2_after_select", "pd", "p2")}
    for start in p1_fall:
        marks = {}
        marks["p1d"] = first_after(p1d_fall, start)
        marks["pd_rise"] = first_after(pd_rise, start)
        marks["pd_fall"] = first_after(pd_fall, start)
        if None in marks.values():
            continue
        marks["pdd"] = first_after(pdd_fall, marks["pd_fall"] - 0.5e-9)
        marks["select"] = first_after(select_fall, marks["pd_fall"] - 0.5e-9)
        marks["p2_rise"] = first_after(p2_rise, marks["pd_fall"])
        if None in marks.values():
            continue
        marks["p2_fall"] = first_after(p2_fall, marks["p2_rise"])
        marks["p1_rise"] = first_after(p1_rise, marks["p2_rise"])
        if None in marks.values():
            continue
        found["gap"] += [marks["pd_rise"] - start, marks["p2_rise"] - marks["pd_fall"],
                         marks["p1_rise"] - marks["p2_fall"]]
        found["p1d"].append(marks["p1d"] - start)
        found["pdd"].append(marks["pdd"] - marks["pd_fall"])
        found["lead"].append(marks["select"] - marks["pd_fall"])
        found["p2_after_select"].append(marks["p2_rise"] - marks["select"])
        found["pd"].append(marks["pd_fall"] - marks["pd_rise"])
        found["p2"].append(marks["p2_fall"] - marks["p2_rise"])
    if not found["gap"]:
        raise MeasureError("no complete conversion with all its phase edges")
    return {
        "min_gap_ns": 1e9 * min(found["gap"]),
        "p1d_delay_min_ns": 1e9 * min(found["p1d"]),
        "p1d_delay_max_ns": 1e9 * max(found["p1d"]),
        "pdd_delay_min_ns": 1e9 * min(found["pdd"]),
        "pdd_delay_max_ns": 1e9 * max(found["pdd"]),
        "reset_lead_ns": 1e9 * min(found["lead"]),
        "p2_after_select_ns": 1e9 * min(found["p2_after_select"]),
        "pd_width_min_ns": 1e9 * min(found["pd"]),
        "p2_width_min_ns": 1e9 * min(found["p2"]),
    }


def startup_cycles(readings, vfs, tolerance=0.001, cm_tolerance=0.005):
    """Conversions before the residue stays within tolerance (of FS) of its last value,
    and the output common mode within cm_tolerance (V) of its last value."""
    final = readings[-1]
    settled = len(readings)
    for index in range(len(readings) - 1, -1, -1):
        reading = readings[index]
        if abs(reading["res"] - final["res"]) > tolerance * vfs:
            break
        if "cm" in final and abs(reading["cm"] - final["cm"]) > cm_tolerance:
            break
        settled = index
    if settled >= len(readings) - 2:
        raise MeasureError("the stage had not settled before the run ended")
    return settled


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["ramp", "gain", "skew", "settle", "startup", "power"])
    parser.add_argument("--skip", type=int, default=1, help="warm-up conversions")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    args = parser.parse_args(argv)
    vdd = corner_param("vdd")
    vdac = corner_param("vdac")
    vfs = corner_param("vfs")

    log = os.path.join(args.folder, "run.log")
    simulated = []

    def run(name, count=None, skip=None):
        every = load(args.folder, name, vdd)
        simulated.append(len(every))
        readings = every[args.skip if skip is None else skip:]
        if count is not None and len(readings) != count:
            raise MeasureError(f"{name}: {len(readings)} conversions after warm-up, expected {count}")
        return readings

    try:
        if args.bench == "power":
            count = printed_count(log)
            print(f"s_per_conversion = {analysis_seconds(log, runs=1) / count:.2f}")
            return 0
        if args.bench == "ramp":
            readings = run("ramp_0", 17, skip=RAMP_WARM_UP)
            for reading in readings:
                print(f"# vin {reading['vin']:+.4f} code {reading['code']} res {reading['res']:+.5f}")
            print(f"bad_points = {bad_points(readings, vdac, vfs)}")
            whole, segments = input_gain(readings)
            for digit, value in segments.items():
                print(f"# gain within D = {digit:+d}: {value:.5f}")
            print(f"input_gain = {whole:.6f}")
            print(f"input_gain_error_pct = {100 * (whole / 2 - 1):.5f}")
            time, waves = read_wrdata(os.path.join(args.folder, "ramp_1"),
                                      ["p1", "p1d", "pd", "pdd", "p2", "sp", "sz", "sn"])
            for name, value in phase_timing(time, waves, vdd).items():
                print(f"{name} = {value:.4f}")
        elif args.bench == "gain":
            value = gain(run("gain_0", 2), vdac)
            print(f"gain = {value:.6f}")
            print(f"error_pct = {100 * (value / 2 - 1):.5f}")
        elif args.bench == "skew":
            plain = gain(run("skew_0", 2), vdac)
            skewed = gain(run("skew_1", 2), vdac)
            print(f"gain_plain = {plain:.6f}")
            print(f"input_gain_error_pct = {100 * (plain / 2 - 1):.5f}")
            loaded = {"o1": run("skew_2", 2), "x1": run("skew_3", 2)}
            start = 0.0
            for index in range(4):
                time, waves = read_wrdata(os.path.join(args.folder, f"skew_{index}"), COLUMNS)
                start = max(start, p2_start(time, waves, vdd, args.skip))
            print(f"p2_start_mv = {1e3 * start:.4f}")
            print(f"gain_skewed = {skewed:.6f}")
            print(f"gain_shift_pct = {abs(100 * (skewed / plain - 1)):.5f}")
            for node, readings in loaded.items():
                print(f"{node}_gain_slope_pct_per_ff = {100 * (gain(readings, vdac) / plain - 1) / MIN_MIM_FF:.5f}")
        elif args.bench == "settle":
            fast = run("settle_0", 6)
            slow = run("settle_1", 6)
            print(f"error_pct_fs = {settle_error(fast, slow, vfs):.5f}")
            time, waves = read_wrdata(os.path.join(args.folder, "settle_0"), COLUMNS)
            print(f"p2_start_mv = {1e3 * p2_start(time, waves, vdd, args.skip):.4f}")
            share = overshoot(time, waves, vdd, skip=args.skip)
            print(f"step_overshoot_pct = {100 * share:.4f}")
            print(f"pm_step_deg = {phase_margin_from_overshoot(share):.2f}")
        elif args.bench == "startup":
            time, waves = read_wrdata(os.path.join(args.folder, "startup_0"), COLUMNS + ["cm"])
            readings = conversions(time, waves, vdd)
            simulated.append(len(readings))
            print(f"cycles = {startup_cycles(readings, vfs)}")
        print_cost(sum(simulated), analysis_seconds(log, runs=len(simulated)))
    except MeasureError as error:
        print(f"stage_measure: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
