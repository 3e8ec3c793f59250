#!/usr/bin/env python3
"""Trim testbench: every code over the ramp, the production procedure, and the residue at the corner.

Production trim runs at the corner's process with 27 C and 1.2 V. The code it picks is then
kept while the residue is measured at the corner's own supply and temperature. Each run is
the core testbench (sampler, core and amplifier with bench-made phases and forced digits).
"""

import concurrent.futures
import os
import subprocess
import sys

import numpy as np

import stage_decks
import trim_procedure as trim
from stage_wave import COLUMNS, MeasureError, conversions, corner_param, read_wrdata, stage_digit

WARM_UP = (0.1,)
PRODUCTION = {"temp": 27.0, "vdd": 1.2}


def simulate(folder, code, inputs, temp, vdd, tag):
    name = f"{tag}_code{code}"
    path = os.path.join(folder, name + ".sp")
    with open(path, "w") as handle:
        handle.write(stage_decks.trim_deck(inputs, code, name + ".dat", temp=temp, vdd=vdd,
                                          header=os.environ["SIGNOFF_HEADER"],
                                          netlist=os.environ["SIGNOFF_NETLIST"]))
    with open(os.path.join(folder, name + ".log"), "w") as log:
        result = subprocess.run(["ngspice", "-b", path], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise MeasureError(f"ngspice failed on {name} (exit {result.returncode}), see {name}.log")
    time, waves = read_wrdata(os.path.join(folder, name + ".dat"), COLUMNS)
    readings = conversions(time, waves, vdd)[len(WARM_UP):]
    if len(readings) != len(inputs) - len(WARM_UP):
        raise MeasureError(f"{name}: {len(readings)} conversions, expected {len(inputs) - len(WARM_UP)}")
    return [(r["vin"], stage_digit(r["code"]), r["res"]) for r in readings]


def dac_levels(readings, vdac):
    """DAC-level error for D = -1, 0, +1 and the largest part of it not linear in D, in volts.

    The readings share one input gain; each digit gets its own intercept.
    """
    digits = sorted({digit for _, digit, _ in readings})
    if digits != [-1, 0, 1]:
        raise MeasureError(f"the ramp covers digits {digits}, not -1, 0 and +1")
    rows, targets = [], []
    for vin, digit, res in readings:
        rows.append([vin] + [1.0 if digit == level else 0.0 for level in digits])
        targets.append(res)
    solution, *_ = np.linalg.lstsq(np.array(rows), np.array(targets), rcond=None)
    errors = {level: solution[1 + index] + level * vdac for index, level in enumerate(digits)}
    levels = np.array(digits, dtype=float)
    values = np.array([errors[level] for level in digits])
    slope, intercept = np.polyfit(levels, values, 1)
    nonlinear = float(np.max(np.abs(values - (slope * levels + intercept))))
    return errors, nonlinear


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    vdac = corner_param("vdac")
    vfs = corner_param("vfs")
    vdd = corner_param("vdd")
    temp = corner_param("temp")
    ramp = list(trim.RAMP)
    probes = list(trim.PROBE_INPUTS)
    inputs = list(WARM_UP) + ramp + probes
    workers = max(1, min(2, (os.cpu_count() or 2) // 4))

    with concurrent.futures.ThreadPoolExecutor(workers) as pool:
        jobs = {code: pool.submit(simulate, folder, code, inputs, PRODUCTION["temp"], PRODUCTION["vdd"], "production")
                for code in trim.CODES}
        runs = {code: job.result() for code, job in jobs.items()}

    ramp_errors = {code: trim.residue_error(runs[code][:len(ramp)], vdac) for code in trim.CODES}
    best = trim.best_code(ramp_errors)

    def read(code, wanted):
        readings = runs[code][len(ramp):]
        for (vin, _, _), target in zip(readings, wanted):
            if abs(vin - target) > 0.005:
                raise MeasureError(f"code {code}: probe input {vin:+.4f} V, wanted {target:+.4f} V")
        return readings

    chosen, _ = trim.choose(read, vdac)
    fitted = {code: trim.fit(runs[code][len(ramp):], vdac) for code in trim.CODES}
    gains = np.array([fitted[code][2] for code in trim.CODES])
    step = np.polyfit(np.array(list(trim.CODES), dtype=float), gains, 1)[0]
    errors, nonlinear = dac_levels(runs[0][:len(ramp)], vdac)

    if (vdd, temp) == (PRODUCTION["vdd"], PRODUCTION["temp"]):
        corner_readings = runs[chosen][:len(ramp)]
    else:
        corner_inputs = list(WARM_UP) + ramp
        corner_readings = simulate(folder, chosen, corner_inputs, temp, vdd, "corner")
    residue = trim.residue_error(corner_readings, vdac)

    for code in trim.CODES:
        print(f"# code {code}: ramp error {100 * ramp_errors[code] / vfs:.4f} % FS, dac gain {fitted[code][2]:.5f}")
    print(f"best_code = {best}")
    print(f"chosen_code = {chosen}")
    print(f"steps_from_best = {abs(chosen - best)}")
    print(f"production_err_pct_fs = {100 * ramp_errors[chosen] / vfs:.5f}")
    print(f"residue_err_pct_fs = {100 * residue / vfs:.5f}")
    print(f"step_pct = {100 * step:.5f}")
    print(f"range_pct = {100 * (gains[-1] - gains[0]):.5f}")
    for level, name in ((-1, "m1"), (0, "0"), (1, "p1")):
        print(f"dac_err_{name}_pct_fs = {100 * errors[level] / vfs:.5f}")
    print(f"dac_nonlinear_pct_fs = {100 * nonlinear / vfs:.5f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (MeasureError, trim.TrimError) as error:
        print(f"trim_bench: {error}", file=sys.stderr)
        sys.exit(1)
