#!/usr/bin/env python3
"""Tracking of the whole stage: a sine fitted to the samples that the stage reconstructs."""

import argparse
import math
import os
import sys

import numpy as np

from stage_decks import TRACK_CYCLES, TRACK_POINTS, TRACK_SHARE
from stage_measure import analysis_seconds, print_cost
from stage_wave import COLUMNS, MeasureError, conversions, corner_param, read_wrdata, stage_digit


def fit(instants, samples, digits, frequency, vdac):
    """Sine at a known frequency, offset and DAC gain fitted to the reconstructed samples.

    Each sample is (res + D VDAC) / 2 with the stage's own digit. The DAC gain is the one
    thing that production trim sets, and this run keeps the default code, so its error is
    fitted as a term in D and left out of the residual. Returns the fitted amplitude, delay
    against the instants, offset, DAC-gain error and the residuals.
    """
    instants = np.asarray(instants, dtype=float)
    samples = np.asarray(samples, dtype=float)
    digits = np.asarray(digits, dtype=float)
    if not (len(instants) == len(samples) == len(digits)):
        raise MeasureError("instants, samples and digits differ in number")
    if len(samples) < 6:
        raise MeasureError(f"{len(samples)} samples are too few for the fit")
    if not np.all(np.isfinite(samples)):
        raise MeasureError("a sample is not a number")
    angle = 2 * math.pi * frequency * instants
    matrix = np.column_stack([np.cos(angle), np.sin(angle), np.ones_like(angle), -digits * vdac / 2])
    if np.linalg.matrix_rank(matrix) < matrix.shape[1]:
        raise MeasureError("the samples do not separate the sine, offset and DAC gain")
    solution, *_ = np.linalg.lstsq(matrix, samples, rcond=None)
    cosine, sine, offset, dac_error = solution
    amplitude = math.hypot(cosine, sine)
    delay = math.atan2(-cosine, sine) / (2 * math.pi * frequency)
    residuals = samples - matrix @ solution
    return amplitude, delay, offset, dac_error, residuals


def sine_residuals(instants, samples, frequency):
    """Residuals of a plain sine fit (amplitude, phase, offset)."""
    angle = 2 * math.pi * frequency * np.asarray(instants, dtype=float)
    matrix = np.column_stack([np.cos(angle), np.sin(angle), np.ones_like(angle)])
    solution, *_ = np.linalg.lstsq(matrix, np.asarray(samples, dtype=float), rcond=None)
    return np.asarray(samples, dtype=float) - matrix @ solution


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--skip", type=int, default=1, help="warm-up conversions")
    args = parser.parse_args(argv)
    try:
        vdd = corner_param("vdd")
        vdac = corner_param("vdac")
        vfs = corner_param("vfs")
        frequency = corner_param("fsample") * TRACK_CYCLES / TRACK_POINTS
        time, waves = read_wrdata(os.path.join(args.folder, "track_0"), COLUMNS)
        every = conversions(time, waves, vdd)
        readings = every[args.skip:]
        if len(readings) != TRACK_POINTS:
            raise MeasureError(f"track_0: {len(readings)} conversions after warm-up, expected {TRACK_POINTS}")
        instants = [reading["sample"] for reading in readings]
        digits = [stage_digit(reading["code"]) for reading in readings]
        samples = [(reading["res"] + digit * vdac) / 2 for reading, digit in zip(readings, digits)]
        amplitude, delay, offset, dac_error, residuals = fit(instants, samples, digits, frequency, vdac)
        plain = sine_residuals(instants, samples, frequency)
        seconds = analysis_seconds(os.path.join(args.folder, "run.log"), runs=1)
    except MeasureError as error:
        print(f"track_measure: {error}", file=sys.stderr)
        return 1
    for reading, digit, sample, residual in zip(readings, digits, samples, residuals):
        print(f"# at {1e9 * reading['sample']:9.3f} ns D {digit:+d} res {reading['res']:+.5f} "
              f"sample {sample:+.5f} residual {1e6 * residual:+8.1f} uV")
    print_cost(len(every), seconds)
    print(f"input_mhz = {frequency / 1e6:.4f}")
    print(f"delay_ns = {1e9 * delay:.4f}")
    print(f"droop_pct = {100 * (1 - 2 * amplitude / (TRACK_SHARE * vfs)):.4f}")
    print(f"offset_mv = {1e3 * offset:.4f}")
    print(f"dac_gain_error_pct = {100 * dac_error:.4f}")
    print(f"residual_pct_fs = {100 * float(np.max(np.abs(residuals))) / vfs:.5f}")
    print(f"sine_only_residual_pct_fs = {100 * float(np.max(np.abs(plain))) / vfs:.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
