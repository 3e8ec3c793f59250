import pytest

import trim_bench
import trim_procedure as trim
from stage_wave import MeasureError

VDAC = 0.5


def law(offset=0.001, input_gain=1.998, dac_gain=1.0, errors=None):
    """(vin, digit, residue) over the ramp for a stage with the given terms."""
    readings = []
    for vin in trim.RAMP:
        digit = 1 if vin > VDAC / 4 else -1 if vin < -VDAC / 4 else 0
        res = offset + input_gain * vin - dac_gain * digit * VDAC
        readings.append((vin, digit, res + (errors or {}).get(digit, 0.0)))
    return readings


def test_ramp_terms_known_answer():
    assert trim_bench.ramp_terms(law(0.002, 1.997, 1.003), VDAC) == pytest.approx((0.002, 1.997, 1.003), abs=1e-9)


def test_input_gain_ignores_dac_levels():
    # a level error of its own for each digit moves no input gain
    readings = law(input_gain=2.004, errors={-1: 0.003, 0: -0.001, 1: 0.0005})
    assert trim_bench.input_gain(readings) == pytest.approx(2.004, abs=1e-9)


def test_difference_known_answer_in_both_orders():
    stage = law(input_gain=1.996)
    core = law(input_gain=2.0)
    # the gain gap of 0.004 over +-0.48 V, less its offset, is 0.00192 V either way round
    assert trim_bench.difference(stage, core, VDAC) == pytest.approx(0.004 * 0.48, abs=1e-9)
    assert trim_bench.difference(core, stage, VDAC) == pytest.approx(0.004 * 0.48, abs=1e-9)


def test_difference_removes_offset():
    assert trim_bench.difference(law(offset=0.01), law(offset=-0.02), VDAC) == pytest.approx(0.0, abs=1e-12)


def test_difference_needs_the_same_digits():
    stage = law()
    core = list(stage)
    vin, digit, res = core[2]
    core[2] = (vin, digit + 1, res)
    with pytest.raises(MeasureError, match="digit"):
        trim_bench.difference(stage, core, VDAC)


def test_difference_needs_equal_ramps():
    with pytest.raises(MeasureError, match="readings"):
        trim_bench.difference(law(), law()[:-1], VDAC)


def test_probe_run_steps_codes():
    inputs, steps = trim_bench.probe_run([3, 4])
    assert inputs == list(trim_bench.STAGE_WARM_UP) + list(trim.PROBE_INPUTS) * 2
    assert steps == [3] * len(trim_bench.STAGE_WARM_UP) + [3, 3, 3, 4, 4, 4]


def fake_stage(step=0.00107, dac_gain_code0=0.9962):
    """stage_simulate for an ideal-law stage; it records the codes of every run."""
    runs = []

    def simulate(folder, codes, inputs, temp, vdd, tag):
        runs.append((tag, list(codes), temp, vdd))
        readings = []
        for code, vin in list(zip(codes, inputs))[len(trim_bench.STAGE_WARM_UP):]:
            digit = 1 if vin > VDAC / 4 else -1 if vin < -VDAC / 4 else 0
            readings.append((vin, digit, 0.002 + 1.999 * vin - (dac_gain_code0 + step * code) * digit * VDAC))
        return readings

    return simulate, runs


@pytest.mark.parametrize("dac_gain_code0", [0.9930, 0.9962, 0.9990])
def test_production_trim_takes_two_runs(monkeypatch, dac_gain_code0):
    simulate, runs = fake_stage(dac_gain_code0=dac_gain_code0)
    monkeypatch.setattr(trim_bench, "stage_simulate", simulate)
    chosen, table = trim_bench.production_trim("unused", VDAC)

    # the same choice as the procedure reading the stage directly
    def read(code, inputs):
        warm_up = list(trim_bench.STAGE_WARM_UP)
        return simulate("unused", [code] * (len(inputs) + len(warm_up)), warm_up + list(inputs), 27, 1.2, "direct")

    expected, _ = trim.choose(read, VDAC)
    assert chosen == expected
    production = [run for run in runs if run[0].startswith("production")]
    assert len(production) <= 2
    assert all(run[2:] == (27.0, 1.2) for run in production)
    assert production[0][1] == [3] * len(trim_bench.STAGE_WARM_UP) + [3, 3, 3, 4, 4, 4]
    read_codes = sorted(table)
    assert chosen in read_codes and {3, 4} <= set(read_codes)
    # every code is read once, and only the codes the procedure asks for
    stepped = [code for run in production for code in run[1][len(trim_bench.STAGE_WARM_UP):]]
    assert sorted(set(stepped)) == read_codes
    assert len(stepped) == 3 * len(read_codes)


def test_production_trim_fails_on_a_flat_trim(monkeypatch):
    simulate, _ = fake_stage(step=0.0)
    monkeypatch.setattr(trim_bench, "stage_simulate", simulate)
    with pytest.raises(trim.TrimError, match="moves"):
        trim_bench.production_trim("unused", VDAC)
