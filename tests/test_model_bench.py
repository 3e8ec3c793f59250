import os

import numpy as np
import pytest

import model_bench as bench

CASES = os.path.join(os.path.dirname(__file__), "cases")

KNOWN = {"vdac": 0.5, "offset": -0.0004, "e_in_rest": 0.0024, "e_dac_rest": 0.0028, "trim_step": 0.00117,
         "ct_c": 0.041, "cb_c": 0.39, "eps": -0.0073, "loop_gain": 4133.0, "tau_ns": 2.5,
         "slew_v_per_ns": 0.032, "threshold_hi": 0.12, "threshold_lo": -0.12}


def fitted(params, code):
    """(offset, input gain, DAC gain) of the law at one code, as the probe fit gives them."""
    offset = bench.model_law(params, 0.0, 0, code)
    gain = bench.model_law(params, 1.0, 0, code) - offset
    dac = (offset - bench.model_law(params, 0.0, 1, code)) / params["vdac"]
    return offset, gain, dac


def test_law_terms_read_back():
    capacitor = {name: KNOWN[name] for name in ("ct_c", "cb_c", "eps")}
    fits = {code: fitted(KNOWN, code) for code in bench.EDGE_CODES}
    terms = bench.law_terms(fits, capacitor, KNOWN["loop_gain"])
    assert terms["offset"] == pytest.approx(KNOWN["offset"], abs=1e-9)
    assert terms["e_in_rest"] == pytest.approx(KNOWN["e_in_rest"], abs=1e-9)
    assert terms["e_dac_rest"] == pytest.approx(KNOWN["e_dac_rest"], abs=1e-9)
    assert terms["trim_step"] == pytest.approx(KNOWN["trim_step"], abs=1e-9)


def test_law_known_point():
    # eps = ct = 0, infinite-like loop gain: 2 vin - (1 + e_dac + step code) D vdac + offset
    params = dict(KNOWN, ct_c=0.0, cb_c=0.0, eps=0.0, e_in_rest=0.0, loop_gain=1e12)
    res = bench.model_law(params, 0.3, 1, 4)
    assert res == pytest.approx(-0.0004 + 0.6 - (1 + 0.0028 + 4 * 0.00117) * 0.5, abs=1e-9)


def test_capacitor_terms():
    terms = bench.capacitor_terms({"c_o1_ff": 520.0, "c_o1_x1_ff": 500.0, "c_gn_x1_ff": 505.0,
                                   "c_x1_ff": 1200.0, "c_x1_outn_ff": 10.0})
    assert terms["ct_c"] == pytest.approx(0.04)
    assert terms["eps"] == pytest.approx(0.01)
    assert terms["cb_c"] == pytest.approx(185.0 / 500.0)


def test_capacitor_terms_refuse_nonsense():
    with pytest.raises(bench.ModelError):
        bench.capacitor_terms({"c_o1_ff": 490.0, "c_o1_x1_ff": 500.0, "c_gn_x1_ff": 505.0,
                               "c_x1_ff": 1200.0, "c_x1_outn_ff": 10.0})


def test_read_figures():
    text = "noise\nin_uvrms = 155.6\nother = 3\n"
    assert bench.read_figures(text, ("in_uvrms",), "deck") == {"in_uvrms": 155.6}
    with pytest.raises(bench.ModelError):
        bench.read_figures(text, ("in_uvrms", "amp_uvrms"), "deck")
    with pytest.raises(bench.ModelError):
        bench.read_figures("in_uvrms = nan\n", ("in_uvrms",), "deck")
    with pytest.raises(bench.ModelError):
        bench.read_figures("in_uvrms = 1\nin_uvrms = 2\n", ("in_uvrms",), "deck")


def ramp(params, code, shift=0.0):
    readings = []
    for vin in (-0.48, -0.24, 0.0, 0.24, 0.48):
        digit = 1 if vin > 0.125 else -1 if vin < -0.125 else 0
        readings.append((vin, digit, bench.model_law(params, vin, digit, code) + (shift if vin > 0.4 else 0.0)))
    return readings


def test_agreement_both_orders():
    same = ramp(KNOWN, 3)
    moved = ramp(KNOWN, 3, shift=0.001)
    # one point moved by 1 mV; offset removal splits it into 0.5 mV on either side
    assert bench.agreement(same, moved, 0.5) == pytest.approx(0.0005, rel=1e-6)
    assert bench.agreement(moved, same, 0.5) == pytest.approx(0.0005, rel=1e-6)
    assert bench.agreement(same, same, 0.5) == pytest.approx(0.0, abs=1e-12)


def test_agreement_refuses_other_digits():
    model = [(vin, 0, res) for vin, _, res in ramp(KNOWN, 3)]
    with pytest.raises(bench.ModelError):
        bench.agreement(ramp(KNOWN, 3), model, 0.5)


def test_ideal_stage_sndr():
    # an ideal stage and 9-bit backend quantise the input in 1 mV steps: about 61.5 dB at -0.5 dBFS
    vin = bench.tone(1.0, 0.0, 1)
    readings = []
    for value in vin:
        digit = 1 if value > 0.125 else -1 if value < -0.125 else 0
        readings.append((value, digit, 2 * value - digit * 0.5))
    sndr, power = bench.spectrum(bench.backend(readings, 0.5), 1.0)
    assert 60.5 < sndr < 62.5
    assert power[bench.CYCLES] == pytest.approx(-0.5, abs=0.05)


def model_run(tmp_path, params_text, stimulus):
    params = tmp_path / "params.txt"
    params.write_text(params_text)
    binary = bench.compile_model(str(tmp_path))
    return bench.run_model(str(tmp_path), binary, "case", str(params), stimulus)


def params_text(params):
    return "".join(f"{name} {params[name]!r}\n" for name in bench.PARAMETERS)


def test_model_runs_its_law(tmp_path):
    stimulus = [(-0.4, 0), (-0.1, 0), (0.05, 5), (0.3, 7)]
    readings = model_run(tmp_path, params_text(KNOWN), stimulus)
    for (vin, code), (vin_out, digit, res) in zip(stimulus, readings):
        expected = 1 if vin > KNOWN["threshold_hi"] else -1 if vin < KNOWN["threshold_lo"] else 0
        assert vin_out == pytest.approx(vin)
        assert digit == expected
        # slewing from zero at 0.032 V/ns then 2.5 ns pole: settled within 1 uV in 47 ns
        assert res == pytest.approx(bench.model_law(KNOWN, vin, digit, code), abs=1e-6)


def test_model_leaves_settling_error(tmp_path):
    # a 20 ns pole leaves exp(-47.4 / 20) = 9 % of the step
    slow = dict(KNOWN, tau_ns=20.0, slew_v_per_ns=100.0)
    (_, digit, res), = model_run(tmp_path, params_text(slow), [(0.1, 0)])
    target = bench.model_law(slow, 0.1, 0, 0)
    assert res == pytest.approx(target * (1 - np.exp(-47.4 / 20.0)), rel=1e-3)


def test_model_refuses_missing_parameter(tmp_path):
    text = "".join(line for line in params_text(KNOWN).splitlines(True) if not line.startswith("eps "))
    with pytest.raises(bench.ModelError):
        model_run(tmp_path, text, [(0.1, 0)])


def test_model_refuses_garbled_parameter(tmp_path):
    text = params_text(KNOWN).replace("tau_ns 2.5", "tau_ns two")
    with pytest.raises(bench.ModelError):
        model_run(tmp_path, text, [(0.1, 0)])


def test_model_refuses_missing_file(tmp_path):
    binary = bench.compile_model(str(tmp_path))
    with pytest.raises(bench.ModelError):
        bench.run_model(str(tmp_path), binary, "case", str(tmp_path / "none.txt"), [(0.1, 0)])


def test_write_params_needs_every_name(tmp_path):
    with pytest.raises(bench.ModelError):
        bench.write_params(str(tmp_path / "p.txt"), {"vdac": 0.5}, "test")
