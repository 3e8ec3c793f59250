import math

import numpy as np
import pytest

import track_measure as track
from stage_wave import MeasureError

VDD = 1.2
VDAC = 0.5
VFS = 1.0
FSAMPLE = 10e6
FREQUENCY = FSAMPLE * track.TRACK_CYCLES / track.TRACK_POINTS
PERIOD = 1 / FSAMPLE
SAMPLE_AT = 0.3  # share of a conversion where p1 falls


def stage(delay=1.5e-9, gain=1.0, offset=0.0, dac_error=0.0, kick=None, count=track.TRACK_POINTS + 1):
    """Instants, reconstructed samples and digits of a stage with a known lag, gain and DAC error."""
    amplitude = track.TRACK_SHARE * VFS / 2
    instants = (np.arange(count) + SAMPLE_AT) * PERIOD
    vin = gain * amplitude * np.sin(2 * math.pi * FREQUENCY * (instants - delay))
    digits = np.where(vin > VDAC / 4, 1, np.where(vin < -VDAC / 4, -1, 0))
    res = 2 * vin + offset - (1 + dac_error) * digits * VDAC
    if kick:
        res[kick[0]] += kick[1]
    return instants, vin, digits, res


def fitted(**kwargs):
    instants, _, digits, res = stage(**kwargs)
    samples = (res + digits * VDAC) / 2
    return track.fit(instants, samples, digits, FREQUENCY, VDAC)


def test_known_lag_gain_and_dac_error():
    amplitude, delay, offset, dac_error, residuals = fitted(delay=1.5e-9, gain=0.995, offset=0.004,
                                                            dac_error=0.003)
    assert delay == pytest.approx(1.5e-9, abs=1e-12)
    assert 2 * amplitude / (track.TRACK_SHARE * VFS) == pytest.approx(0.995, abs=1e-9)
    assert offset == pytest.approx(0.002, abs=1e-9)
    assert dac_error == pytest.approx(0.003, abs=1e-9)
    assert np.max(np.abs(residuals)) < 1e-9


def test_a_lead_is_a_negative_delay():
    assert fitted(delay=-2e-9)[1] == pytest.approx(-2e-9, abs=1e-12)


def test_one_wrong_sample_shows_in_the_residual_either_sign():
    for kick, other in ((0.002, -0.0008), (-0.002, 0.0008)):
        instants, _, digits, res = stage(kick=(4, kick))
        res[9] += other
        samples = (res + digits * VDAC) / 2
        residuals = track.fit(instants, samples, digits, FREQUENCY, VDAC)[4]
        worst = int(np.argmax(np.abs(residuals)))
        assert worst == 4
        assert np.sign(residuals[4]) == np.sign(kick)


def test_plain_sine_fit_keeps_the_dac_error():
    instants, _, digits, res = stage(dac_error=0.004)
    samples = (res + digits * VDAC) / 2
    assert np.max(np.abs(track.fit(instants, samples, digits, FREQUENCY, VDAC)[4])) < 1e-9
    assert np.max(np.abs(track.sine_residuals(instants, samples, FREQUENCY))) > 2e-4


def test_too_few_or_garbled_samples_fail():
    instants, vin, digits, _ = stage(count=5)
    with pytest.raises(MeasureError):
        track.fit(instants, vin, digits, FREQUENCY, VDAC)
    instants, vin, digits, _ = stage()
    vin[3] = float("nan")
    with pytest.raises(MeasureError):
        track.fit(instants, vin, digits, FREQUENCY, VDAC)
    with pytest.raises(MeasureError):
        track.fit(instants[:-1], vin, digits, FREQUENCY, VDAC)


def write_run(path, count, garble=False, seconds=28.0):
    """Whole-stage waveforms in the deck's wrdata form, one conversion a period, and the log."""
    with open(path.parent / "run.log", "w") as handle:
        handle.write(f"Total analysis time (seconds) = {seconds}\n")
    instants, vin, digits, res = stage(count=count)
    time = np.arange(0, PERIOD * count, 0.2e-9)
    phase = (time % PERIOD) / PERIOD
    index = np.minimum((time // PERIOD).astype(int), count - 1)
    columns = {
        "time": time,
        "vin": np.interp(time, instants, vin),
        "res": np.where(phase > 0.5, res[index], 0.0),
        "p1": VDD * np.clip(0.5 + (SAMPLE_AT - phase) * PERIOD / 0.2e-9, 0, 1),  # crosses VDD/2 at the instant
        "p2": np.where((phase > 0.5) & (phase < 0.99), VDD, 0.0),
        "code0": np.where(digits[index] == 0, VDD, 0.0),
        "code1": np.where(digits[index] == 1, VDD, 0.0),
    }
    with open(path, "w") as handle:
        handle.write(" ".join(columns) + "\n")
        for row in zip(*columns.values()):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")
        if garble:
            handle.write("1e-6 0.1 oops 0 0 0 0\n")


@pytest.fixture
def corner(monkeypatch):
    for name, value in (("VDD", VDD), ("VDAC", VDAC), ("VFS", VFS), ("FSAMPLE", FSAMPLE)):
        monkeypatch.setenv(f"SIGNOFF_{name}", str(value))


def test_main_prints_the_figures(tmp_path, corner, capsys):
    write_run(tmp_path / "track_0", track.TRACK_POINTS + 1)
    assert track.main(["--folder", str(tmp_path)]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert int(figures["conversions"]) == track.TRACK_POINTS + 1
    assert float(figures["s_per_conversion"]) == pytest.approx(2.0)
    assert float(figures["delay_ns"]) == pytest.approx(1.5, abs=0.01)
    assert float(figures["residual_pct_fs"]) < 0.001


def test_main_fails_without_the_simulator_time(tmp_path, corner):
    write_run(tmp_path / "track_0", track.TRACK_POINTS + 1)
    (tmp_path / "run.log").write_text("no time here\n")
    assert track.main(["--folder", str(tmp_path)]) == 1


def test_main_fails_on_a_short_or_garbled_run(tmp_path, corner):
    write_run(tmp_path / "track_0", track.TRACK_POINTS)
    assert track.main(["--folder", str(tmp_path)]) == 1
    write_run(tmp_path / "track_0", track.TRACK_POINTS + 1, garble=True)
    assert track.main(["--folder", str(tmp_path)]) == 1
    assert track.main(["--folder", str(tmp_path / "missing")]) == 1
