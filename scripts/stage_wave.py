"""Conversion-by-conversion readings from a whole-stage transient."""

import math
import os

import numpy as np


COLUMNS = ["vin", "res", "p1", "p2", "code0", "code1"]

# The whole-stage ramp drops two conversions after reset. After one, the first judged point
# still carried 0.9 mV of the start at fast.
RAMP_WARM_UP = 2


class MeasureError(RuntimeError):
    pass


def ideal_digit(vin, vdac):
    """The digit of an ideal sub-ADC with thresholds at +-VDAC/4."""
    if vin > vdac / 4:
        return 1
    if vin < -vdac / 4:
        return -1
    return 0


def read_wrdata(path, names):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    if not os.path.exists(path):
        raise MeasureError(f"no waveform file {path}")
    with open(path) as handle:
        header = handle.readline().split()
        rows = []
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != len(header):
                raise MeasureError(f"{path}:{number}: {len(fields)} columns, header has {len(header)}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError as error:
                raise MeasureError(f"{path}:{number}: {error}") from None
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two samples")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a sample is not a number")
    columns = {name.lower(): data[:, index] for index, name in enumerate(header)}
    missing = [name for name in names if name.lower() not in columns]
    if missing:
        raise MeasureError(f"{path}: no column {', '.join(missing)} (have {', '.join(header)})")
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return time, {name: columns[name.lower()] for name in names}


def crossings(time, wave, level, rising):
    """Times where wave crosses level, linearly interpolated."""
    above = wave > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = wave[index], wave[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def value_at(time, wave, instant):
    if instant < time[0] or instant > time[-1]:
        raise MeasureError(f"instant {instant:.4g} s lies outside the run")
    return float(np.interp(instant, time, wave))


def conversions(time, waves, vdd, before_end=0.5e-9):
    """One reading per complete p2: sampled input, code and residue at the end of p2.

    waves holds vin (v(inp)-v(inn)), res (v(outp)-v(outn)), p1, p2, code0 and code1.
    """
    half = vdd / 2
    p1_fall = crossings(time, waves["p1"], half, rising=False)
    p2_rise = crossings(time, waves["p2"], half, rising=True)
    p2_fall = crossings(time, waves["p2"], half, rising=False)
    readings = []
    for start in p2_rise:
        ends = p2_fall[p2_fall > start]
        samples = p1_fall[p1_fall < start]
        if len(ends) == 0 or len(samples) == 0:
            continue
        end = ends[0]
        instant = end - before_end
        bits = [value_at(time, waves[name], instant) for name in ("code0", "code1")]
        for bit in bits:
            if abs(bit - half) < 0.3 * vdd:
                raise MeasureError(f"code bit at {bit:.3f} V at {instant:.4g} s is no logic level")
        code = int(bits[0] > half) + 2 * int(bits[1] > half)
        readings.append({
            "vin": value_at(time, waves["vin"], samples[-1]),
            "sample": samples[-1],
            "code": code,
            "res": value_at(time, waves["res"], instant),
            "end": end,
            "width": end - start,
        })
        if "cm" in waves:
            readings[-1]["cm"] = value_at(time, waves["cm"], instant)
    if not readings:
        raise MeasureError("no complete conversion in the run")
    return readings


def digit_fit(readings):
    """Least-squares fit of res = gain * vin + intercept[D] to (vin, digit, res) readings.

    Every digit gets its own intercept, so a DAC-level error does not bend the gain.
    Returns the gain and a dict of intercepts by digit.
    """
    if not readings:
        raise MeasureError("no readings to fit")
    digits = sorted({digit for _, digit, _ in readings})
    rows, targets = [], []
    for vin, digit, res in readings:
        rows.append([vin] + [1.0 if digit == level else 0.0 for level in digits])
        targets.append(res)
    matrix = np.array(rows)
    if len(rows) <= len(digits) or np.linalg.matrix_rank(matrix) < matrix.shape[1]:
        raise MeasureError(f"{len(rows)} readings over digits {digits} leave the gain undetermined")
    solution, *_ = np.linalg.lstsq(matrix, np.array(targets), rcond=None)
    return float(solution[0]), {level: float(solution[1 + index]) for index, level in enumerate(digits)}


def stage_digit(code):
    if code not in (0, 1, 2):
        raise MeasureError(f"code {code} is not a 1.5-bit code")
    return code - 1


def corner_param(name, default=None):
    value = os.environ.get(f"SIGNOFF_{name.upper()}")
    if value is None:
        if default is None:
            raise MeasureError(f"SIGNOFF_{name.upper()} is not set")
        return default
    number = float(value)
    if not math.isfinite(number):
        raise MeasureError(f"SIGNOFF_{name.upper()} is {value}")
    return number
