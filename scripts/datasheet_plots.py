#!/usr/bin/env python3
"""Plots of the datasheet, read from the run folders of one sign-off build."""

import argparse
import csv
import math
import os
import re
import sys

import numpy as np

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from stage_wave import COLUMNS, RAMP_WARM_UP, MeasureError, conversions, read_wrdata  # noqa: E402

CORNERS = ("tt", "slow", "fast")
CORNER_COLOURS = {"tt": "tab:blue", "slow": "tab:green", "fast": "tab:red"}
WARM_UP = 1
DPI = 90
SIZE = (600 / DPI, 400 / DPI)
SETTLING_LIMIT = 0.05  # % FS
MODEL_HEADER = ["frequency_hz", "power_dbfs"]


def run_params(folder):
    """Corner parameters and temperature from the deck that sign-off wrote into a run folder."""
    path = os.path.join(folder, "run.sp")
    if not os.path.isfile(path):
        raise MeasureError(f"no deck {path}")
    params = {}
    with open(path) as handle:
        for line in handle:
            match = re.match(r"\.param (\w+)=(\S+)\s*$", line)
            if match and match.group(1) not in params:
                params[match.group(1)] = match.group(2)
            match = re.match(r"\.temp (\S+)", line)
            if match and "temp" not in params:
                params["temp"] = match.group(1)
    found = {}
    for name in ("vdd", "vdac", "vfs", "temp"):
        if name not in params:
            raise MeasureError(f"{path}: no {name}")
        try:
            found[name] = float(params[name])
        except ValueError:
            raise MeasureError(f"{path}: {name} is {params[name]}") from None
    return found


def where_label(where):
    """A sign-off place such as 'slow temp=85' as 'slow at 85 C'."""
    corner, *conditions = where.split()
    words = []
    for condition in conditions:
        name, _, value = condition.partition("=")
        if name == "temp":
            words.append(f"{float(value):.0f} C")
        elif name == "fsample":
            words.append(f"{float(value) / 1e6:.0f} MS/s")
        else:
            words.append(condition)
    return " at ".join([corner] + [", ".join(words)] if words else [corner])


def corner_label(corner, params):
    return f"{corner} ({params['vdd']:.2f} V, {params['temp']:.0f} C)"


def save(figure, png):
    figure.tight_layout()
    figure.savefig(png, dpi=DPI)
    plt.close(figure)


# residue against input

def ramp_readings(build):
    """Sampled input, digit and residue of each judged conversion of the ramp at every corner."""
    found = {}
    for corner in CORNERS:
        folder = os.path.join(build, "spec", "ramp", corner)
        params = run_params(folder)
        time, waves = read_wrdata(os.path.join(folder, "ramp_0"), COLUMNS)
        readings = conversions(time, waves, params["vdd"])[RAMP_WARM_UP:]
        rows = []
        for reading in readings:
            if reading["code"] not in (0, 1, 2):
                raise MeasureError(f"{folder}: code {reading['code']} is not a 1.5-bit code")
            digit = reading["code"] - 1
            ideal = 2 * reading["vin"] - digit * params["vdac"]
            rows.append((reading["vin"], digit, reading["res"], 100 * (reading["res"] - ideal) / params["vfs"]))
        found[corner] = (params, rows)
    return found


def plot_ramp(build, png):
    found = ramp_readings(build)
    figure, (top, bottom) = plt.subplots(2, 1, figsize=SIZE, sharex=True, height_ratios=[3, 2])
    for corner, marker in zip(CORNERS, ("o", "s", "^")):
        params, rows = found[corner]
        vin, _, res, error = zip(*rows)
        colour = CORNER_COLOURS[corner]
        top.plot(vin, res, marker, color=colour, markersize=4, fillstyle="none", label=corner_label(corner, params))
        bottom.plot(vin, error, marker + "-", color=colour, markersize=4, fillstyle="none", linewidth=0.8)
    top.set_ylabel("residue (V)")
    top.set_title("Residue of the ramp testbench")
    top.legend(fontsize=8, loc="upper left")
    top.grid(alpha=0.3)
    bottom.set_xlabel("sampled input Vin (V, differential)")
    bottom.set_ylabel("error (% FS)")
    bottom.grid(alpha=0.3)
    save(figure, png)
    return found


# settling of the worst step

def worst_settle_folder(build):
    """Run folder of the settling row's worst figure, from the build's values.csv."""
    path = os.path.join(build, "spec", "values.csv")
    if not os.path.isfile(path):
        raise MeasureError(f"no {path}")
    worst = None
    with open(path, newline="") as handle:
        for row in csv.DictReader(handle):
            if row.get("row") != "settling":
                continue
            try:
                value = float(row["value"])
            except (TypeError, ValueError):
                raise MeasureError(f"{path}: settling at {row.get('where')} reads {row.get('value')}") from None
            if worst is None or value > worst[0]:
                worst = (value, row["where"])
    if worst is None:
        raise MeasureError(f"{path}: no settling row")
    folder = re.sub(r"[ =]", "_", worst[1])
    return os.path.join(build, "spec", "settle", folder), worst[0], worst[1]


def settle_trace(folder):
    """The p2 of the conversion that settles worst, against the same conversion run four times slower.

    Returns the time from the p2 rising edge (s), the residue trace (V), the slow run's residue
    (V), the error at the reading instant (% FS) and the run's parameters.
    """
    params = run_params(folder)
    time, waves = read_wrdata(os.path.join(folder, "settle_0"), COLUMNS)
    fast = conversions(time, waves, params["vdd"])[WARM_UP:]
    slow_time, slow_waves = read_wrdata(os.path.join(folder, "settle_1"), COLUMNS)
    slow = conversions(slow_time, slow_waves, params["vdd"])[WARM_UP:]
    if len(fast) != len(slow) or not fast:
        raise MeasureError(f"{folder}: {len(fast)} conversions against {len(slow)} in the slow run")
    errors = []
    for one, other in zip(fast, slow):
        if one["code"] != other["code"]:
            raise MeasureError(f"{folder}: codes {one['code']} and {other['code']} differ between the runs")
        errors.append(abs(one["res"] - other["res"]))
    index = int(np.argmax(errors))
    end = fast[index]["end"]
    start = end - fast[index]["width"]
    # stop short of the kick of the p2 falling edge
    window = (time >= start) & (time <= end - 0.3e-9)
    return (time[window] - start, waves["res"][window], slow[index]["res"],
            100 * errors[index] / params["vfs"], params)


def plot_settle(build, png):
    folder, figure_value, where = worst_settle_folder(build)
    elapsed, trace, final, error, params = settle_trace(folder)
    figure, (top, bottom) = plt.subplots(2, 1, figsize=SIZE, sharex=True)
    top.plot(1e9 * elapsed, trace, color="tab:blue", label="residue")
    top.axhline(final, color="0.5", linestyle="--", linewidth=0.8, label="four times slower")
    top.set_ylabel("residue (V)")
    top.set_title(f"Worst settling step, {where_label(where)}, {params['vdd']:.2f} V")
    top.legend(fontsize=8, loc="lower right")
    top.grid(alpha=0.3)
    deviation = np.maximum(100 * np.abs(trace - final) / params["vfs"], 1e-4)
    bottom.semilogy(1e9 * elapsed, deviation, color="tab:blue")
    bottom.axhline(SETTLING_LIMIT, color="tab:red", linestyle="--", linewidth=0.8, label="limit 0.05 % FS")
    bottom.plot(1e9 * (elapsed[-1] - 0.2e-9), error, "o", color="tab:red", fillstyle="none",
                label=f"at the reading, {error:.4f} % FS")
    bottom.set_xlabel("time from the start of p2 (ns)")
    bottom.set_ylabel("|error| (% FS)")
    bottom.legend(fontsize=8, loc="upper right")
    bottom.grid(alpha=0.3, which="both")
    save(figure, png)
    return folder, error, figure_value


# noise density at the next stage's capacitor

def noise_spectrum(folder):
    """Frequency (Hz) and held noise density (V/rtHz) of the noise testbench."""
    path = os.path.join(folder, "held_spectrum")
    frequency, waves = read_wrdata(path, ["onoise_spectrum"])
    density = waves["onoise_spectrum"]
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise MeasureError(f"{path}: frequencies must rise from above zero")
    if np.any(density < 0):
        raise MeasureError(f"{path}: a negative density")
    return frequency, density


def cumulative_rms(frequency, density):
    """Noise integrated from the lowest frequency, in Vrms, at each frequency."""
    power = density ** 2
    steps = 0.5 * (power[1:] + power[:-1]) * np.diff(frequency)
    return np.sqrt(np.concatenate([[0.0], np.cumsum(steps)]))


def plot_noise(build, png):
    folder = os.path.join(build, "spec", "noise", "tt")
    params = run_params(folder)
    frequency, density = noise_spectrum(folder)
    total = cumulative_rms(frequency, density)
    figure, axis = plt.subplots(figsize=SIZE)
    axis.loglog(frequency, 1e9 * density, color="tab:blue")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("density (nV/rtHz)", color="tab:blue")
    axis.grid(alpha=0.3, which="both")
    integrated = axis.twinx()
    integrated.semilogx(frequency, 1e6 * total, color="tab:orange")
    integrated.set_ylabel("integrated (uVrms)", color="tab:orange")
    integrated.set_ylim(bottom=0)
    axis.set_title(f"Noise held by the next stage, tt ({params['vdd']:.2f} V, {params['temp']:.0f} C)")
    save(figure, png)
    return float(total[-1])


# comparator offsets over the seeds

def comparator_offsets(build):
    """Offsets of both comparators (mV) from every sample of the cmp testbench, by seed."""
    bench = os.path.join(build, "spec", "cmp")
    if not os.path.isdir(bench):
        raise MeasureError(f"no cmp runs in {bench}")
    samples = []
    for name in os.listdir(bench):
        match = re.fullmatch(r"tt_sample_(\d+)", name)
        if match:
            samples.append((int(match.group(1)), os.path.join(bench, name)))
    if not samples:
        raise MeasureError(f"no samples in {bench}")
    offsets = {"hi": [], "lo": []}
    for _, folder in sorted(samples):
        path = os.path.join(folder, "run.log")
        if not os.path.isfile(path):
            raise MeasureError(f"no log {path}")
        text = open(path).read()
        for side in offsets:
            values = re.findall(rf"^offset_{side}_mv = (\S+)\s*$", text, re.M)
            if len(values) != 1:
                raise MeasureError(f"{path}: {len(values)} readings of offset_{side}_mv")
            try:
                value = float(values[0])
            except ValueError:
                raise MeasureError(f"{path}: offset_{side}_mv reads {values[0]}") from None
            if not math.isfinite(value):
                raise MeasureError(f"{path}: offset_{side}_mv reads {values[0]}")
            offsets[side].append(value)
    return offsets


def plot_offsets(build, png):
    offsets = comparator_offsets(build)
    count = len(offsets["hi"])
    figure, axis = plt.subplots(figsize=SIZE)
    every = offsets["hi"] + offsets["lo"]
    low = min(-30.0, 2.5 * math.floor(min(every) / 2.5))
    high = max(30.0, 2.5 * math.ceil(max(every) / 2.5))
    edges = np.arange(low, high + 1.25, 2.5)
    labels = {"hi": "upper (+VDAC/4)", "lo": "lower (-VDAC/4)"}
    colours = {"hi": "tab:blue", "lo": "tab:orange"}
    for side in ("hi", "lo"):
        values = np.array(offsets[side])
        mean, sigma = values.mean(), values.std(ddof=1)
        axis.hist(values, bins=edges, histtype="step", linewidth=1.5, color=colours[side],
                  label=f"{labels[side]}: mean {mean:+.1f} mV, sigma {sigma:.1f} mV")
    for edge in (-30, 30):
        axis.axvline(edge, color="tab:red", linestyle="--", linewidth=0.8,
                     label="3 sigma of the 10 mV limit" if edge > 0 else None)
    axis.set_xlabel("offset (mV)")
    axis.set_ylabel("seeds")
    axis.set_title(f"Comparator offsets, {count} mismatch seeds at tt")
    axis.legend(fontsize=8, loc="upper left")
    axis.grid(alpha=0.3)
    save(figure, png)
    return offsets


# spectrum of the model testbench

def model_spectrum(path):
    """Frequency (Hz) and power (dBFS) of each FFT bin from the model testbench's CSV."""
    if not os.path.isfile(path):
        raise MeasureError(f"no model spectrum {path}: the model testbench did not write it")
    frequency, power = [], []
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header is None or [field.strip() for field in header] != MODEL_HEADER:
            raise MeasureError(f"{path}: header {header} is not {','.join(MODEL_HEADER)}")
        for number, fields in enumerate(reader, start=2):
            if not fields:
                continue
            if len(fields) != 2:
                raise MeasureError(f"{path}:{number}: {len(fields)} fields, expected 2")
            try:
                values = [float(field) for field in fields]
            except ValueError:
                raise MeasureError(f"{path}:{number}: {','.join(fields)} is not two numbers") from None
            if not all(math.isfinite(value) for value in values):
                raise MeasureError(f"{path}:{number}: {','.join(fields)} is not finite")
            frequency.append(values[0])
            power.append(values[1])
    if len(frequency) < 2:
        raise MeasureError(f"{path}: fewer than two bins")
    frequency = np.array(frequency)
    if np.any(frequency < 0) or np.any(np.diff(frequency) <= 0):
        raise MeasureError(f"{path}: frequencies must rise from zero")
    return frequency, np.array(power)


def plot_model(build, png):
    path = os.path.join(build, "spec", "model", "tt", "model_spectrum.csv")
    frequency, power = model_spectrum(path)
    figure, axis = plt.subplots(figsize=SIZE)
    axis.plot(1e-6 * frequency, power, color="tab:blue", linewidth=0.8)
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("power (dBFS)")
    axis.set_title("Spectrum of the model testbench, tt")
    axis.grid(alpha=0.3)
    save(figure, png)
    return frequency, power


PLOTS = {
    "ramp": plot_ramp,
    "settle": plot_settle,
    "noise": plot_noise,
    "offsets": plot_offsets,
    "model": plot_model,
}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("plot", choices=sorted(PLOTS))
    parser.add_argument("build", help="build folder of the basim configuration, such as build/signoff/basim")
    parser.add_argument("png")
    args = parser.parse_args(argv)
    try:
        PLOTS[args.plot](args.build, args.png)
    except MeasureError as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
