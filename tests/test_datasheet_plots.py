"""Datasheet plots from small run folders made here."""

import os
import shutil

import numpy as np
import pytest

import datasheet_plots as plots
from stage_wave import MeasureError

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")
PERIOD = 100e-9
STEP = 0.1e-9


def write_deck(folder, vdd=1.2, temp=27):
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "run.sp"), "w") as handle:
        handle.write(f"* run\n.temp {temp}\n.param vdd={vdd}\n.param fsample=10000000.0\n"
                     ".param vfs=1.0\n.param vdac=0.5\n.include cells.spice\n.param vdd=9\n")


def write_wave(path, readings, vdd=1.2):
    """Conversions of 100 ns, p1 for the first 37 ns and p2 from 50 to 99 ns; each reading is
    (vin, code, residue), and the residue settles with a 1 ns time constant in p2."""
    time = np.arange(0, len(readings) * PERIOD, STEP)
    columns = {name: np.zeros_like(time) for name in ("vin", "res", "p1", "p2", "code0", "code1")}
    for index, (vin, code, res) in enumerate(readings):
        start = index * PERIOD
        inside = (time >= start) & (time < start + PERIOD)
        phase = time - start
        columns["vin"][inside] = vin
        columns["p1"][inside & (phase < 37e-9)] = vdd
        in_p2 = inside & (phase >= 50e-9) & (phase < 99e-9)
        columns["p2"][in_p2] = vdd
        columns["res"][in_p2] = res * (1 - np.exp(-(phase[in_p2] - 50e-9) / 1e-9))
        columns["code0"][inside & (phase >= 45e-9)] = vdd * (code & 1)
        columns["code1"][inside & (phase >= 45e-9)] = vdd * (code >> 1)
    names = ["time", "vin", "res", "p1", "p2", "code0", "code1"]
    data = np.column_stack([time] + [columns[name] for name in names[1:]])
    np.savetxt(path, data, header=" ".join(names), comments="", fmt="%.10e")


def png_size(path):
    with open(path, "rb") as handle:
        head = handle.read(24)
    assert head[:8] == b"\x89PNG\r\n\x1a\n"
    return int.from_bytes(head[16:20], "big"), int.from_bytes(head[20:24], "big")


def check_png(path):
    width, height = png_size(path)
    assert (width, height) == (600, 400)
    assert os.path.getsize(path) < 100_000


# corner parameters

def test_run_params_take_the_first_value(tmp_path):
    write_deck(tmp_path, vdd=1.08, temp=-40)
    assert plots.run_params(str(tmp_path)) == {"vdd": 1.08, "vdac": 0.5, "vfs": 1.0, "temp": -40.0}


def test_run_params_missing_fails(tmp_path):
    with pytest.raises(MeasureError):
        plots.run_params(str(tmp_path))
    (tmp_path / "run.sp").write_text("* run\n.temp 27\n.param vdac=0.5\n.param vfs=1.0\n")
    with pytest.raises(MeasureError):
        plots.run_params(str(tmp_path))


def test_where_label():
    assert plots.where_label("slow temp=85") == "slow at 85 C"
    assert plots.where_label("tt fsample=20000000.0 temp=-40") == "tt at 20 MS/s, -40 C"
    assert plots.where_label("fast") == "fast"


# ramp

def make_ramp(build):
    for corner, vdd in (("tt", 1.2), ("slow", 1.08), ("fast", 1.32)):
        folder = os.path.join(build, "spec", "ramp", corner)
        write_deck(folder, vdd=vdd)
        # two warm-ups, then D = +1 with 1 mV too much and D = -1 with 2 mV too little
        write_wave(os.path.join(folder, "ramp_0"),
                   [(0.0, 1, 0.0), (0.0, 1, 0.0), (0.3, 2, 0.101), (-0.3, 0, -0.102)], vdd)


def test_ramp_errors(tmp_path):
    make_ramp(str(tmp_path))
    found = plots.ramp_readings(str(tmp_path))
    assert sorted(found) == ["fast", "slow", "tt"]
    params, rows = found["slow"]
    assert params["vdd"] == 1.08
    assert [(vin, digit) for vin, digit, _, _ in rows] == [(0.3, 1), (-0.3, -1)]
    assert rows[0][3] == pytest.approx(0.1, abs=1e-3)
    assert rows[1][3] == pytest.approx(-0.2, abs=1e-3)


def test_ramp_plot(tmp_path):
    make_ramp(str(tmp_path))
    png = str(tmp_path / "ramp.png")
    plots.plot_ramp(str(tmp_path), png)
    check_png(png)


def test_ramp_missing_corner_fails(tmp_path):
    make_ramp(str(tmp_path))
    shutil.rmtree(tmp_path / "spec" / "ramp" / "fast")
    with pytest.raises(MeasureError):
        plots.ramp_readings(str(tmp_path))


# settling

def make_settle(build, fast, slow, values):
    spec = os.path.join(build, "spec")
    os.makedirs(spec, exist_ok=True)
    with open(os.path.join(spec, "values.csv"), "w") as handle:
        handle.write("row,where,value,unit,netlist\n")
        for where, value in values:
            handle.write(f"settling,{where},{value},% FS,schematic\n")
    folder = os.path.join(spec, "settle", "slow_temp_85")
    write_deck(folder, vdd=1.08, temp=85)
    write_wave(os.path.join(folder, "settle_0"), fast, 1.08)
    write_wave(os.path.join(folder, "settle_1"), slow, 1.08)
    return folder


@pytest.mark.parametrize("values", [
    [("tt temp=85", "0.01"), ("slow temp=85", "0.05")],
    [("slow temp=85", "0.05"), ("tt temp=85", "0.01")],
])
def test_worst_settle_folder(tmp_path, values):
    folder = make_settle(str(tmp_path), [(0, 1, 0)], [(0, 1, 0)], values)
    assert plots.worst_settle_folder(str(tmp_path)) == (folder, 0.05, "slow temp=85")


def test_worst_settle_garbled_fails(tmp_path):
    make_settle(str(tmp_path), [(0, 1, 0)], [(0, 1, 0)], [("slow temp=85", "0.0x5")])
    with pytest.raises(MeasureError):
        plots.worst_settle_folder(str(tmp_path))


@pytest.mark.parametrize("order", [1, -1])
def test_settle_picks_the_worst_step(tmp_path, order):
    fast = [(0.0, 1, 0.0), (0.2, 2, 0.1), (-0.2, 0, -0.1)]
    slow = [(0.0, 1, 0.0), (0.2, 2, 0.1002), (-0.2, 0, -0.1005)]
    fast = fast[:1] + fast[1:][::order]
    slow = slow[:1] + slow[1:][::order]
    folder = make_settle(str(tmp_path), fast, slow, [("slow temp=85", "0.05")])
    elapsed, trace, final, error, params = plots.settle_trace(folder)
    assert error == pytest.approx(0.05, abs=1e-3)
    assert final == pytest.approx(-0.1005)
    assert trace[-1] == pytest.approx(-0.1, abs=1e-4)
    assert 48e-9 < elapsed[-1] < 49e-9
    png = str(tmp_path / "settle.png")
    plots.plot_settle(str(tmp_path), png)
    check_png(png)


def test_settle_code_mismatch_fails(tmp_path):
    folder = make_settle(str(tmp_path), [(0, 1, 0), (0.2, 2, 0.1)], [(0, 1, 0), (0.2, 1, 0.1)],
                         [("slow temp=85", "0.05")])
    with pytest.raises(MeasureError):
        plots.settle_trace(folder)


# noise

def write_spectrum(folder, rows):
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "held_spectrum"), "w") as handle:
        handle.write(" frequency         onoise_spectrum  \n")
        for frequency, density in rows:
            handle.write(f" {frequency:.10e}  {density:.10e} \n")


def test_cumulative_rms_of_white_noise():
    frequency = np.array([1e3, 5e5, 1.001e6])
    total = plots.cumulative_rms(frequency, np.full(3, 10e-9))
    assert total[0] == 0
    assert total[-1] == pytest.approx(10e-6, rel=1e-9)


def test_noise_plot(tmp_path):
    folder = tmp_path / "spec" / "noise" / "tt"
    write_spectrum(str(folder), [(1e4, 200e-9), (1e6, 20e-9), (1e8, 15e-9), (1e10, 0.1e-9)])
    write_deck(str(folder))
    png = str(tmp_path / "noise.png")
    total = plots.plot_noise(str(tmp_path), png)
    assert total == pytest.approx(plots.cumulative_rms(*plots.noise_spectrum(str(folder)))[-1])
    check_png(png)


def test_noise_missing_or_garbled_fails(tmp_path):
    folder = str(tmp_path)
    with pytest.raises(MeasureError):
        plots.noise_spectrum(folder)
    write_spectrum(folder, [(1e4, 1e-9), (1e3, 1e-9)])
    with pytest.raises(MeasureError):
        plots.noise_spectrum(folder)
    with open(os.path.join(folder, "held_spectrum"), "w") as handle:
        handle.write(" frequency onoise_spectrum\n 1e4 1e-9\n 1e5 x\n")
    with pytest.raises(MeasureError):
        plots.noise_spectrum(folder)


# comparator offsets

def write_samples(build, offsets):
    for seed, (high, low) in enumerate(offsets, start=1):
        folder = os.path.join(build, "spec", "cmp", f"tt_sample_{seed}")
        os.makedirs(folder)
        with open(os.path.join(folder, "run.log"), "w") as handle:
            handle.write(f"Doing analysis\noffset_hi_mv = {high}\noffset_lo_mv = {low}\n")


def test_offsets_by_seed(tmp_path):
    # sample 10 sorts after 2 by number, not by name
    offsets = [(-6.4, 5.2), (3.1, -1.5)] + [(0.0, 0.0)] * 7 + [(41.0, -12.5)]
    write_samples(str(tmp_path), offsets)
    found = plots.comparator_offsets(str(tmp_path))
    assert found["hi"] == [high for high, _ in offsets]
    assert found["lo"] == [low for _, low in offsets]
    png = str(tmp_path / "offsets.png")
    plots.plot_offsets(str(tmp_path), png)
    check_png(png)


@pytest.mark.parametrize("log", [
    "offset_hi_mv = -6.4\n",
    "offset_hi_mv = -6.4\noffset_lo_mv = 5,2\n",
    "offset_hi_mv = -6.4\noffset_lo_mv = 5.2\noffset_lo_mv = 5.3\n",
    "offset_hi_mv = nan\noffset_lo_mv = 5.2\n",
])
def test_offsets_missing_or_garbled_fail(tmp_path, log):
    write_samples(str(tmp_path), [(1.0, 2.0)])
    with open(tmp_path / "spec" / "cmp" / "tt_sample_1" / "run.log", "w") as handle:
        handle.write(log)
    with pytest.raises(MeasureError):
        plots.comparator_offsets(str(tmp_path))


def test_offsets_without_samples_fail(tmp_path):
    with pytest.raises(MeasureError):
        plots.comparator_offsets(str(tmp_path))


# model spectrum

def model_build(tmp_path):
    folder = tmp_path / "spec" / "model" / "tt"
    folder.mkdir(parents=True)
    shutil.copy(os.path.join(CASES, "model_spectrum_small.csv"), folder / "model_spectrum.csv")
    return folder / "model_spectrum.csv"


def test_model_spectrum(tmp_path):
    path = model_build(tmp_path)
    frequency, power = plots.model_spectrum(str(path))
    assert len(frequency) == 9
    assert frequency[3] == 1.875e6
    assert power[3] == -1.2
    png = str(tmp_path / "model.png")
    plots.plot_model(str(tmp_path), png)
    check_png(png)


def test_model_spectrum_missing_fails(tmp_path, capsys):
    assert plots.main(["model", str(tmp_path), str(tmp_path / "model.png")]) == 1
    assert "no model spectrum" in capsys.readouterr().err
    assert not (tmp_path / "model.png").exists()


@pytest.mark.parametrize("old, new", [
    ("frequency_hz,power_dbfs", "frequency,power"),
    ("1875000,-1.2", "1875000,-1.2x"),
    ("1875000,-1.2", "1875000,-1.2,0"),
    ("1875000,-1.2", "1875000"),
    ("1875000,-1.2", "1875000,inf"),
    ("1875000,-1.2", "1000000,-1.2"),
])
def test_model_spectrum_garbled_fails(tmp_path, old, new):
    path = model_build(tmp_path)
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))
    with pytest.raises(MeasureError):
        plots.model_spectrum(str(path))


def test_model_spectrum_header_only_fails(tmp_path):
    path = tmp_path / "model_spectrum.csv"
    path.write_text("frequency_hz,power_dbfs\n")
    with pytest.raises(MeasureError):
        plots.model_spectrum(str(path))
