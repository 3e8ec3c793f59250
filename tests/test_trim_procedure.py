import math
import os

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


# readings files

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")


def case(name):
    return os.path.join(CASES, f"trim_readings_{name}.csv")


# chosen_code, best_code and production_err_pct_fs as the trim testbench printed them in the
# clean-clone sign-off run of commit 16d6a64
RECORDED = {"tt": (6, 6, 0.01538), "slow": (5, 5, 0.02809), "fast": (7, 7, 0.01205)}


@pytest.mark.parametrize("corner", sorted(RECORDED))
def test_recorded_corner_choice(corner):
    path = case(corner)
    read = trim.file_reader(trim.load_readings(path, VDAC))
    code, _ = trim.choose_from_file(path, VDAC)
    best = trim.best_code(ramp_errors(read))
    error_pct = 100 * trim.residue_error(read(code, trim.RAMP), VDAC)
    print(f"{corner}: chosen {code}, best {best}, ramp error {error_pct:.5f} % FS")

    assert abs(code - best) <= 1
    chosen_run, best_run, error_run = RECORDED[corner]
    assert (code, best) == (chosen_run, best_run)
    assert error_pct == pytest.approx(error_run, abs=5e-6)


@pytest.mark.parametrize("name, message", [
    ("missing_code", "no code 6"),
    ("missing_input", r"code 4: no reading at \+0.330 V"),
    ("repeat", "code 4 repeats its reading at \\+0.0600 V"),
    ("not_a_number", "residue '0.11962o34847502527' is not a number"),
    ("nan", "residue reading nan is not a number"),
    ("bad_digit", "digit 2 is not"),
    ("columns", "3 columns, expected 4"),
])
def test_bad_readings_file_fails(name, message):
    with pytest.raises(trim.TrimError, match=message):
        trim.choose_from_file(case(name), VDAC)


@pytest.mark.parametrize("text, message", [
    ("vin,code,digit,residue\n3,0.06,0,0.12\n", "header"),
    ("# header only\ncode,vin,digit,residue\n", "no readings"),
    ("", "no header"),
    ("code,vin,digit,residue\n8,0.06,0,0.12\n", "'8' is not a trim code"),
    ("code,vin,digit,residue\n3,0.06,1.0,0.12\n", "digit '1.0'"),
])
def test_garbled_readings_file_fails(tmp_path, text, message):
    path = tmp_path / "readings.csv"
    path.write_text(text)
    with pytest.raises(trim.TrimError, match=message):
        trim.load_readings(str(path), VDAC)


def test_absent_readings_file_fails(tmp_path):
    with pytest.raises(trim.TrimError, match="cannot read"):
        trim.load_readings(str(tmp_path / "none.csv"), VDAC)


def test_reader_takes_the_wanted_input():
    table = {2: [(0.0, 0, 0.001), (0.06, 0, 0.122), (0.12, 0, 0.243)]}
    read = trim.file_reader(table)
    assert read(2, [0.12, 0.0604]) == [(0.12, 0, 0.243), (0.06, 0, 0.122)]
    with pytest.raises(trim.TrimError, match="no code 3"):
        read(3, [0.0])


def bench_runs(read):
    return {code: read(code, list(trim.RAMP) + list(trim.PROBE_INPUTS)) for code in trim.CODES}


def test_bench_readings_round_trip(tmp_path):
    import trim_bench

    read = stage(dac_gain_code0=0.9930)
    runs = bench_runs(read)
    path = trim_bench.write_readings(str(tmp_path), runs, "slow", "ss")
    lines = open(path).read().splitlines()
    assert lines[0].startswith("# Generated by scripts/trim_bench.py")
    assert "corner slow (ss)" in lines[1]
    assert lines[2] == "code,vin,digit,residue"
    assert len(lines) == 3 + 8 * 12

    table = trim.load_readings(path, VDAC)
    assert table == runs
    assert trim.choose_from_file(path, VDAC)[0] == trim.choose(read, VDAC)[0]


def test_cases_copy_a_bench_file(tmp_path):
    import trim_bench
    import trim_cases

    folder = tmp_path / trim_cases.TRIM_FOLDER / "fast"
    folder.mkdir(parents=True)
    runs = bench_runs(stage(dac_gain_code0=0.9970))
    trim_bench.write_readings(str(folder), runs, "fast", "ff")
    path = trim_cases.write_case(str(tmp_path), "sign-off run of commit 0000000", "fast", str(tmp_path))
    lines = open(path).read().splitlines()
    assert lines[0] == "# Generated by scripts/trim_cases.py from the sign-off run of commit 0000000:"
    assert "corner fast (ff process)" in lines[1]
    assert trim.load_readings(path, VDAC) == runs


def test_cases_refuse_a_run_without_a_code(tmp_path):
    import trim_bench
    import trim_cases

    folder = tmp_path / trim_cases.TRIM_FOLDER / "tt"
    folder.mkdir(parents=True)
    runs = bench_runs(stage())
    del runs[7]
    trim_bench.write_readings(str(folder), runs, "tt", "typical")
    with pytest.raises(trim.TrimError, match="no code 7"):
        trim_cases.write_case(str(tmp_path), "run", "tt", str(tmp_path))
    assert not (tmp_path / "trim_readings_tt.csv").exists()
