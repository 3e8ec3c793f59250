#!/usr/bin/env python3
"""Figures of the whole-stage decks, read from the waveforms they write."""

import argparse
import os
import sys

from stage_wave import MeasureError, conversions, corner_param, read_wrdata, stage_digit

COLUMNS = ["vin", "res", "p1", "p2", "code0", "code1"]
THRESHOLD = 0.25  # of VDAC: the sub-ADC decides at +-VDAC/4
CODE_MARGIN = 0.040  # a wrong code counts only this far from a threshold
RESIDUE_LIMIT = 0.01  # of full scale
MIN_MIM_FF = 2.13  # cap_cmim 1.14 um square, the probe capacitor of the skew deck


def load(folder, name, vdd):
    time, waves = read_wrdata(os.path.join(folder, name), COLUMNS)
    return conversions(time, waves, vdd)


def ideal_digit(vin, vdac):
    if vin > THRESHOLD * vdac:
        return 1
    if vin < -THRESHOLD * vdac:
        return -1
    return 0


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
    parser.add_argument("bench", choices=["ramp", "gain", "skew", "settle", "startup"])
    parser.add_argument("--skip", type=int, default=1, help="warm-up conversions")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    args = parser.parse_args(argv)
    vdd = corner_param("vdd")
    vdac = corner_param("vdac")
    vfs = corner_param("vfs")

    def run(name, count=None):
        readings = load(args.folder, name, vdd)[args.skip:]
        if count is not None and len(readings) != count:
            raise MeasureError(f"{name}: {len(readings)} conversions after warm-up, expected {count}")
        return readings

    try:
        if args.bench == "ramp":
            readings = run("ramp_0", 17)
            for reading in readings:
                print(f"# vin {reading['vin']:+.4f} code {reading['code']} res {reading['res']:+.5f}")
            print(f"bad_points = {bad_points(readings, vdac, vfs)}")
        elif args.bench == "gain":
            value = gain(run("gain_0", 2), vdac)
            print(f"gain = {value:.6f}")
            print(f"error_pct = {100 * (value / 2 - 1):.5f}")
        elif args.bench == "skew":
            plain = gain(run("skew_0", 2), vdac)
            skewed = gain(run("skew_1", 2), vdac)
            print(f"gain_plain = {plain:.6f}")
            print(f"gain_skewed = {skewed:.6f}")
            print(f"gain_shift_pct = {abs(100 * (skewed / plain - 1)):.5f}")
            for index, node in ((2, "o1"), (3, "x1")):
                loaded = gain(run(f"skew_{index}", 2), vdac)
                print(f"{node}_gain_slope_pct_per_ff = {100 * (loaded / plain - 1) / MIN_MIM_FF:.5f}")
        elif args.bench == "settle":
            fast = run("settle_0")
            slow = run("settle_1")
            print(f"error_pct_fs = {settle_error(fast, slow, vfs):.5f}")
        elif args.bench == "startup":
            time, waves = read_wrdata(os.path.join(args.folder, "startup_0"), COLUMNS + ["cm"])
            readings = conversions(time, waves, vdd)
            print(f"cycles = {startup_cycles(readings, vfs)}")
    except MeasureError as error:
        print(f"stage_measure: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
