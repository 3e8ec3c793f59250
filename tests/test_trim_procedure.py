import math

import pytest

import trim_procedure as trim

VDAC = 0.5


def stage(offset=0.002, input_gain=1.999, dac_gain_code0=0.9962, step=0.00107):
    """Readings of an ideal-law stage whose DAC gain grows by step a code."""

    def read(code, inputs):
        dac_gain = dac_gain_code0 + step * code
        readings = []
        for vin in inputs:
            digit = 1 if vin > VDAC / 4 else -1 if vin < -VDAC / 4 else 0
            readings.append((vin, digit, offset + input_gain * vin - dac_gain * digit * VDAC))
        return readings

    return read


def ramp_errors(read):
    return {code: trim.residue_error(read(code, trim.RAMP), VDAC) for code in trim.CODES}


def test_fit_recovers_terms():
    terms = trim.fit(stage()(2, trim.PROBE_INPUTS), VDAC)
    assert terms == pytest.approx((0.002, 1.999, 0.9962 + 2 * 0.00107), abs=1e-9)


def test_known_stage_gets_its_best_code():
    read = stage()
    code, _ = trim.choose(read, VDAC)
    # dac gain 0.9962 + 0.00107 k is nearest 1 - (1 - 1.999/2) at k = 3 or 4; the ramp decides
    assert code == trim.best_code(ramp_errors(read))
    assert code == 3


@pytest.mark.parametrize("dac_gain_code0", [0.9930, 0.9970, 0.9990, 1.0010])
def test_code_matches_best_of_eight(dac_gain_code0):
    read = stage(dac_gain_code0=dac_gain_code0)
    code, _ = trim.choose(read, VDAC)
    assert code == trim.best_code(ramp_errors(read))


@pytest.mark.parametrize("input_gain", [2.0024, 1.9976])
def test_input_gain_error_moves_the_best_code(input_gain):
    # an input-gain error of 0.12 % puts the best code two steps from the one with DAC gain 1
    read = stage(input_gain=input_gain, dac_gain_code0=0.9962)
    code, _ = trim.choose(read, VDAC)
    assert code == trim.best_code(ramp_errors(read))


def test_neighbour_read_beats_estimate():
    # a step that reads 30 % high makes the estimate land one code short; the neighbour read fixes it
    truth = stage(dac_gain_code0=0.9930, step=0.00107)

    def read(code, inputs):
        if code == trim.START_CODES[1]:
            return stage(dac_gain_code0=0.9930 + 0.0003, step=0.00107)(code, inputs)
        return truth(code, inputs)

    code, _ = trim.choose(read, VDAC)
    assert code == trim.best_code(ramp_errors(truth))


def test_best_code_unequal_values_both_orders():
    base = {code: 1.0 + code for code in trim.CODES}
    first = {**base, 2: 0.10, 5: 0.20}
    second = {**base, 2: 0.20, 5: 0.10}
    assert trim.best_code(first) == 2
    assert trim.best_code(second) == 5


def test_predicted_error_unequal_gains_both_orders():
    low = trim.predicted_error((0, 2.0, 0.999), VDAC)
    high = trim.predicted_error((0, 2.0, 0.997), VDAC)
    assert low < high
    assert trim.predicted_error((0, 2.0, 1.001), VDAC) < trim.predicted_error((0, 2.0, 1.003), VDAC)


def test_residue_error_known_answer():
    readings = [(0.1, 0, 0.2 + 0.003), (-0.1, 0, -0.2 + 0.001), (0.3, 1, 0.1 + 0.002)]
    assert trim.residue_error(readings, VDAC) == pytest.approx(0.001)


def test_missing_code_fails():
    errors = {code: 0.001 for code in trim.CODES if code != 6}
    with pytest.raises(trim.TrimError, match="code 6"):
        trim.best_code(errors)


def test_missing_reading_fails():
    read = stage()

    def short(code, inputs):
        return read(code, inputs)[:2]

    with pytest.raises(trim.TrimError):
        trim.choose(short, VDAC)


@pytest.mark.parametrize("garble", [math.nan, 5.0, "0.1"])
def test_garbled_residue_fails(garble):
    read = stage()

    def bad(code, inputs):
        readings = read(code, inputs)
        vin, digit, _ = readings[1]
        readings[1] = (vin, digit, garble)
        return readings

    with pytest.raises(trim.TrimError):
        trim.choose(bad, VDAC)


def test_garbled_digit_fails():
    read = stage()

    def bad(code, inputs):
        readings = read(code, inputs)
        vin, _, res = readings[0]
        readings[0] = (vin, 2, res)
        return readings

    with pytest.raises(trim.TrimError):
        trim.choose(bad, VDAC)


def test_flat_trim_fails():
    with pytest.raises(trim.TrimError, match="moves"):
        trim.choose(stage(step=0.0), VDAC)


def test_dac_levels_known_answer():
    import trim_bench

    errors = {-1: 0.0010, 0: -0.0002, 1: 0.0004}
    readings = []
    for vin in trim.RAMP:
        digit = 1 if vin > VDAC / 4 else -1 if vin < -VDAC / 4 else 0
        readings.append((vin, digit, 1.998 * vin - digit * VDAC + errors[digit]))
    found, nonlinear = trim_bench.dac_levels(readings, VDAC)
    assert found == pytest.approx(errors, abs=1e-9)
    # line through the three levels: residual at D = 0 carries 2/3 of the bow
    bow = (errors[1] + errors[-1]) / 2 - errors[0]
    assert nonlinear == pytest.approx(2 * abs(bow) / 3, abs=1e-9)


def test_dac_levels_needs_three_digits():
    import trim_bench

    with pytest.raises(trim_bench.MeasureError):
        trim_bench.dac_levels([(0.0, 0, 0.0), (0.3, 1, 0.1)], VDAC)
