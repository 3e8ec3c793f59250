import numpy as np
import pytest

import stage_measure as measure
from stage_wave import MeasureError, conversions, crossings, read_wrdata

VDD = 1.2
VDAC = 0.5
VFS = 1.0
PERIOD = 100e-9


def write_run(path, points, glitch=None):
    """A stage's waveforms: each conversion samples vin as p1 falls and shows res and code in p2."""
    time = np.arange(0, PERIOD * len(points), 0.1e-9)
    phase = (time % PERIOD) / PERIOD
    index = np.minimum((time // PERIOD).astype(int), len(points) - 1)
    vin = np.array([points[k][0] for k in index])
    res = np.where(phase > 0.5, [points[k][2] for k in index], 0.0)
    code = np.array([points[k][1] for k in index])
    columns = {
        "time": time,
        "vin": vin,
        "res": res,
        "p1": np.where(phase < 0.375, VDD, 0.0),
        "p2": np.where((phase > 0.5) & (phase < 0.99), VDD, 0.0),
        "code0": np.where(code % 2 == 1, VDD, 0.0),
        "code1": np.where(code >= 2, VDD, 0.0),
    }
    with open(path, "w") as handle:
        handle.write(" ".join(columns) + "\n")
        for row in zip(*columns.values()):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")
        if glitch:
            handle.write(glitch + "\n")


def ideal(vin):
    digit = 1 if vin > 0.125 else -1 if vin < -0.125 else 0
    return (vin, digit + 1, 2 * vin - digit * VDAC)


def readings_of(tmp_path, points, **kwargs):
    path = tmp_path / "run.dat"
    write_run(path, points, **kwargs)
    time, waves = read_wrdata(str(path), measure.COLUMNS)
    return conversions(time, waves, VDD)


def test_conversions_read_back(tmp_path):
    points = [ideal(v) for v in (-0.4, 0.0, 0.3)]
    readings = readings_of(tmp_path, points)
    assert [r["code"] for r in readings] == [0, 1, 2]
    assert [r["res"] for r in readings] == pytest.approx([p[2] for p in points])
    assert [r["vin"] for r in readings] == pytest.approx([-0.4, 0.0, 0.3])


def test_crossings_edge_direction():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    wave = np.array([0.0, 1.0, 1.0, 0.0])
    assert crossings(time, wave, 0.5, rising=True) == pytest.approx([0.5])
    assert crossings(time, wave, 0.5, rising=False) == pytest.approx([2.5])


def test_bad_points_clean_ramp():
    readings = [dict(vin=v, code=ideal(v)[1], res=ideal(v)[2]) for v in np.linspace(-0.5, 0.5, 17)]
    assert measure.bad_points(readings, VDAC, VFS) == 0


def test_bad_points_residue_limit():
    near = [dict(vin=0.0, code=1, res=0.009)]
    far = [dict(vin=0.0, code=1, res=-0.011)]
    assert measure.bad_points(near, VDAC, VFS) == 0
    assert measure.bad_points(far, VDAC, VFS) == 1


def test_bad_points_wrong_code_only_away_from_threshold():
    close = dict(vin=0.150, code=1, res=0.300)  # 25 mV above the threshold, held to its own code
    away = dict(vin=0.200, code=1, res=0.400)
    swapped = dict(vin=-0.300, code=2, res=-1.100)  # sign swapped digit
    assert measure.bad_points([close], VDAC, VFS) == 0
    assert measure.bad_points([away], VDAC, VFS) == 1
    assert measure.bad_points([swapped], VDAC, VFS) == 1
    assert measure.bad_points([dict(vin=0.0, code=3, res=0.0)], VDAC, VFS) == 1


def test_gain_known_answer_and_sign():
    first = dict(vin=-0.05, code=1, res=-0.0999)
    second = dict(vin=0.05, code=1, res=0.0999)
    assert measure.gain([first, second], VDAC) == pytest.approx(1.998)
    assert measure.gain([second, first], VDAC) == pytest.approx(1.998)


def test_gain_refuses_two_codes():
    with pytest.raises(MeasureError):
        measure.gain([dict(vin=0.0, code=1, res=0.0), dict(vin=0.2, code=2, res=-0.1)], VDAC)


def test_settle_worst_in_both_orders():
    fast = [dict(code=1, res=0.1000), dict(code=2, res=0.4000)]
    slow = [dict(code=1, res=0.1003), dict(code=2, res=0.4001)]
    assert measure.settle_error(fast, slow, VFS) == pytest.approx(0.03)
    assert measure.settle_error(fast[::-1], slow[::-1], VFS) == pytest.approx(0.03)


def test_startup_counts_conversions():
    values = [0.0, 0.2, 0.39, 0.3999, 0.4, 0.4, 0.4, 0.4]
    readings = [dict(res=value) for value in values]
    assert measure.startup_cycles(readings, VFS) == 3


def test_startup_waits_for_common_mode():
    readings = [dict(res=0.4, cm=cm) for cm in (0.3, 0.5, 0.59, 0.6, 0.6, 0.6, 0.6)]
    assert measure.startup_cycles(readings, VFS) == 3


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="no waveform"):
        read_wrdata(str(tmp_path / "absent.dat"), measure.COLUMNS)


def test_garbled_line_fails(tmp_path):
    with pytest.raises(MeasureError):
        readings_of(tmp_path, [ideal(0.1)], glitch="1e-9 0.1 nan")


def test_missing_column_fails(tmp_path):
    path = tmp_path / "run.dat"
    path.write_text("time vin\n0 0\n1e-9 0\n")
    with pytest.raises(MeasureError, match="no column"):
        read_wrdata(str(path), measure.COLUMNS)


def test_overshoot_known_answer_both_signs():
    time = np.linspace(0, 100e-9, 2001)
    p2 = np.where((time > 50e-9) & (time < 99e-9), VDD, 0.0)
    settled = np.clip((time - 50e-9) / 10e-9, 0, 1)
    ring = 0.04 * np.exp(-(time - 60e-9) / 5e-9) * (time > 60e-9)
    for sign in (1, -1):
        res = sign * (0.4 * settled + ring)
        share = measure.overshoot(time, {"p2": p2, "res": res}, VDD)
        assert share == pytest.approx(0.04 / 0.4, rel=0.02)


def test_overshoot_ignores_the_opening_kick():
    time = np.linspace(0, 100e-9, 4001)
    p2 = np.where((time > 50e-9) & (time < 99e-9), VDD, 0.0)
    kick = -0.1 * np.exp(-(time - 50e-9) / 0.5e-9) * (time > 50e-9)
    res = 0.3 * np.clip((time - 50e-9) / 8e-9, 0, 1) + kick
    assert measure.overshoot(time, {"p2": p2, "res": res}, VDD) == pytest.approx(0.0, abs=1e-3)


def test_overshoot_skips_the_warm_up():
    time = np.linspace(0, 200e-9, 8001)
    p2 = np.where(((time > 50e-9) & (time < 99e-9)) | ((time > 150e-9) & (time < 199e-9)), VDD, 0.0)
    first = 0.4 * np.clip((time - 50e-9) / 10e-9, 0, 1) + 0.1 * np.exp(-(time - 60e-9) / 5e-9) * (time > 60e-9)
    second = 0.4 * np.clip((time - 150e-9) / 10e-9, 0, 1)
    res = np.where(time < 100e-9, first, second)
    assert measure.overshoot(time, {"p2": p2, "res": res}, VDD) == pytest.approx(0.25, rel=0.02)
    assert measure.overshoot(time, {"p2": p2, "res": res}, VDD, skip=1) == pytest.approx(0.0, abs=1e-3)
    with pytest.raises(MeasureError, match="no p2"):
        measure.overshoot(time, {"p2": p2, "res": res}, VDD, skip=2)


def p2_run(before):
    """p2 in the second half of every 100 ns conversion; res holds before[k] until p2 rises."""
    time = np.linspace(0, 100e-9 * len(before), 1000 * len(before) + 1)
    index = np.minimum((time // 100e-9).astype(int), len(before) - 1)
    p2 = np.where((time % 100e-9) > 50e-9, VDD, 0.0)
    return time, {"p2": p2, "res": np.array(before)[index]}


def test_p2_start_largest_of_either_sign_after_warm_up():
    time, waves = p2_run([0.2, -0.0012, 0.0007])
    assert measure.p2_start(time, waves, VDD, skip=1) == pytest.approx(0.0012)
    assert measure.p2_start(time, waves, VDD, skip=0) == pytest.approx(0.2)
    time, waves = p2_run([0.2, 0.0007, -0.0012])
    assert measure.p2_start(time, waves, VDD, skip=1) == pytest.approx(0.0012)
    with pytest.raises(MeasureError, match="no p2"):
        measure.p2_start(time, waves, VDD, skip=3)


def test_phase_margin_from_overshoot():
    # a 4.3 % overshoot is the textbook 65 degree second-order loop
    assert measure.phase_margin_from_overshoot(0.043) == pytest.approx(65.5, abs=1.0)
    assert measure.phase_margin_from_overshoot(0.0) > 74
    assert measure.phase_margin_from_overshoot(0.30) < measure.phase_margin_from_overshoot(0.05)


def phase_waves(lead=0.6e-9, p2_gap=1.2e-9, p1d_delay=0.5e-9):
    """Three conversions of ideal phases with the given select lead and p2 delay."""
    time = np.arange(0, 300e-9, 0.01e-9)
    local = time % PERIOD

    def high(start, stop):
        return np.where((local >= start) & (local < stop), VDD, 0.0)

    pd_fall = 48.8e-9
    waves = {
        "p1": high(0, 36.3e-9),
        "p1d": high(0.5e-9, 36.3e-9 + p1d_delay),
        "pd": high(37.8e-9, pd_fall),
        "pdd": high(38.3e-9, pd_fall + 0.5e-9),
        "sp": high(38.6e-9, pd_fall + lead),
        "sz": np.zeros_like(time),
        "sn": np.zeros_like(time),
        "p2": high(pd_fall + lead + p2_gap, 98.5e-9),
    }
    return time, waves


def test_phase_timing_known_answer():
    time, waves = phase_waves()
    found = measure.phase_timing(time, waves, VDD)
    assert found["reset_lead_ns"] == pytest.approx(0.6, abs=0.02)
    assert found["p2_after_select_ns"] == pytest.approx(1.2, abs=0.02)
    assert found["p1d_delay_min_ns"] == pytest.approx(0.5, abs=0.02)
    assert found["min_gap_ns"] == pytest.approx(1.5, abs=0.02)


def test_phase_timing_catches_a_select_after_p2():
    time, waves = phase_waves(lead=0.2e-9, p2_gap=-0.1e-9)
    found = measure.phase_timing(time, waves, VDD)
    assert found["p2_after_select_ns"] < 0
    assert found["reset_lead_ns"] == pytest.approx(0.2, abs=0.02)


def ramp_readings(gain, levels, spread=None):
    """A 17-point ramp with the given gain, the residue at D off by levels[D] (V)."""
    readings = []
    for vin in np.linspace(-0.5, 0.5, 17):
        digit = ideal(vin)[1] - 1
        slope = spread[digit] if spread else gain
        readings.append(dict(vin=vin, code=digit + 1, res=slope * vin - digit * VDAC + levels[digit]))
    return readings


def test_input_gain_known_answer_with_digit_offsets():
    levels = {-1: -0.006, 0: 0.0015, 1: 0.004}
    whole, segments = measure.input_gain(ramp_readings(1.9934, levels))
    assert whole == pytest.approx(1.9934, abs=1e-9)
    assert 100 * (whole / 2 - 1) == pytest.approx(-0.33, abs=1e-6)
    assert all(value == pytest.approx(1.9934, abs=1e-9) for value in segments.values())


def test_input_gain_segments_each_digit():
    spread = {-1: 1.9852, 0: 1.9948, 1: 1.9966}
    readings = ramp_readings(None, {-1: 0.0, 0: 0.0, 1: 0.0}, spread)
    for order in (readings, readings[::-1]):
        _, segments = measure.input_gain(order)
        assert segments == pytest.approx(spread, abs=1e-9)


def test_input_gain_needs_two_points_in_a_digit():
    one_each = [dict(vin=-0.3, code=0, res=-0.1), dict(vin=0.0, code=1, res=0.0), dict(vin=0.3, code=2, res=0.1)]
    with pytest.raises(MeasureError, match="undetermined"):
        measure.input_gain(one_each)
    with pytest.raises(MeasureError):
        measure.input_gain([dict(vin=0.0, code=3, res=0.0), dict(vin=0.1, code=3, res=0.2)])
    with pytest.raises(MeasureError):
        measure.input_gain([])


def widths_waves(pd_falls, p2_falls):
    """Ideal phases, one conversion a period, with pd and p2 ending where given (s into the period)."""
    time = np.arange(0, PERIOD * len(pd_falls), 0.01e-9)
    local = time % PERIOD
    index = np.minimum((time // PERIOD).astype(int), len(pd_falls) - 1)
    pd_fall = np.array(pd_falls)[index]
    p2_fall = np.array(p2_falls)[index]

    def high(start, stop):
        return np.where((local >= start) & (local < stop), VDD, 0.0)

    return time, {
        "p1": high(0, 36.3e-9),
        "p1d": high(0.5e-9, 36.8e-9),
        "pd": high(37.8e-9, pd_fall),
        "pdd": high(38.3e-9, pd_fall + 0.5e-9),
        "sp": high(38.6e-9, pd_fall + 0.8e-9),
        "sz": np.zeros_like(time),
        "sn": np.zeros_like(time),
        "p2": high(pd_fall + 2.0e-9, p2_fall),
    }


def test_phase_widths_known_answer():
    time, waves = widths_waves([48.8e-9] * 3, [98.5e-9] * 3)
    found = measure.phase_timing(time, waves, VDD)
    assert found["pd_width_min_ns"] == pytest.approx(11.0, abs=0.02)
    assert found["p2_width_min_ns"] == pytest.approx(47.7, abs=0.02)


def test_phase_widths_shortest_in_either_order():
    # the last conversion has no next p1 and is not read
    for pd_falls, p2_falls in (([48.8e-9, 47.9e-9, 48.8e-9, 48.8e-9], [98.5e-9, 98.5e-9, 97.0e-9, 98.5e-9]),
                               ([48.8e-9, 48.8e-9, 47.9e-9, 48.8e-9], [98.5e-9, 97.0e-9, 98.5e-9, 98.5e-9])):
        time, waves = widths_waves(pd_falls, p2_falls)
        found = measure.phase_timing(time, waves, VDD)
        assert found["pd_width_min_ns"] == pytest.approx(10.1, abs=0.02)
        assert found["p2_width_min_ns"] == pytest.approx(46.2, abs=0.02)

def write_log(path, times, extra=""):
    lines = ["Circuit: * test"] + [f"Total analysis time (seconds) = {value}" for value in times]
    path.write_text("\n".join(lines) + "\n" + extra)
    return str(path)


def test_analysis_seconds_add_up(tmp_path):
    assert measure.analysis_seconds(write_log(tmp_path / "run.log", [12.5, 30.25]), runs=2) == pytest.approx(42.75)


def test_analysis_seconds_need_every_run(tmp_path):
    with pytest.raises(MeasureError, match="1 analysis times, expected 2"):
        measure.analysis_seconds(write_log(tmp_path / "run.log", [12.5]), runs=2)


def test_analysis_seconds_need_a_log(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        measure.analysis_seconds(str(tmp_path / "absent.log"), runs=1)


def test_printed_count(tmp_path):
    path = write_log(tmp_path / "run.log", [1.0], "total_mw = 1.3\nconversions = 11\n")
    assert measure.printed_count(path) == 11
    path = write_log(tmp_path / "other.log", [1.0], "total_mw = 1.3\n")
    with pytest.raises(MeasureError, match="0 conversion counts"):
        measure.printed_count(path)


def test_cost_per_conversion(capsys):
    measure.print_cost(18, 180.0)
    assert capsys.readouterr().out.splitlines() == ["conversions = 18", "s_per_conversion = 10.00"]
    with pytest.raises(MeasureError):
        measure.print_cost(0, 1.0)
