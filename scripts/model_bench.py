#!/usr/bin/env python3
"""Model testbench: parameters from block runs, the model against the transistors, and the model's SNDR.

Each parameter of model/basim_stage.sv comes from a block simulation at this corner:
capacitances of the stack from an AC run of the sampler and core in pd, loop gain and
crossover from the stability deck, slew rate from the amplifier alone, comparator
thresholds from the comparator deck, the stage law's rest terms from the core testbench
at three probe inputs at codes 0 and 7, and the input-referred noise from the noise deck.
The transistor ramp is the trim testbench's 9-point ramp at the code that the production
procedure picks here, and at codes 0 and 7.
"""

import concurrent.futures
import math
import os
import re
import subprocess
import sys

import numpy as np

import trim_procedure as trim
from stage_wave import MeasureError, corner_param
from trim_bench import PRODUCTION, WARM_UP, simulate

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
MODEL_SOURCES = ("model/basim_stage.sv", "model/basim_stage_tb.sv", "logic/basim_logic.sv")
EDGE_CODES = (0, 7)
PARAMETERS = ("vdac", "offset", "e_in_rest", "e_dac_rest", "trim_step", "ct_c", "cb_c", "eps",
              "loop_gain", "tau_ns", "slew_v_per_ns", "threshold_hi", "threshold_lo")

# SNDR record: a prime number of cycles in 4096 conversions, 0.5 dB below full scale
SAMPLES = 4096
CYCLES = 127
LEVEL_DBFS = -0.5
BACKEND_BITS = 9


class ModelError(RuntimeError):
    pass


# block runs

def read_figures(text, names, source):
    """Figures printed as 'name = number'; every name must appear once with a number."""
    figures = {}
    for line in text.splitlines():
        match = re.match(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$", line)
        if match and match.group(1) in names:
            name, value = match.groups()
            if name in figures:
                raise ModelError(f"{source}: {name} printed twice")
            try:
                number = float(value)
            except ValueError:
                raise ModelError(f"{source}: {name} = {value} is not a number") from None
            if not math.isfinite(number):
                raise ModelError(f"{source}: {name} = {value} is not a finite number")
            figures[name] = number
    missing = [name for name in names if name not in figures]
    if missing:
        raise ModelError(f"{source}: {', '.join(missing)} not printed")
    return figures


def bench_body(name):
    """A plain bench deck of benches/, its includes made absolute, without its title line."""
    path = os.path.join(ROOT, "benches", f"{name}.sp")
    with open(path) as handle:
        lines = handle.read().splitlines()[1:]
    folder = os.path.dirname(path)
    body = []
    for line in lines:
        match = re.match(r"^\.include\s+(\S+)\s*$", line, re.IGNORECASE)
        if match and not os.path.isabs(match.group(1)):
            line = f".include {os.path.join(folder, match.group(1))}"
        body.append(line)
    return "\n".join(body)


def run_deck(folder, name, text):
    deck = os.path.join(folder, f"model_{name}.sp")
    header = (f"* BASIM model testbench, block run {name}\n"
              f".include {os.environ['SIGNOFF_HEADER']}\n.include {os.environ['SIGNOFF_NETLIST']}\n")
    with open(deck, "w") as handle:
        handle.write(header + text + "\n")
    log_path = os.path.join(folder, f"model_{name}.log")
    with open(log_path, "w") as log:
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    with open(log_path) as handle:
        text = handle.read()
    if result.returncode != 0 or re.search(r"^\s*error", text, re.IGNORECASE | re.MULTILINE):
        raise ModelError(f"ngspice failed on model_{name}.sp, see model_{name}.log")
    return text


CAPACITANCE_DECK = """* sampler, core and wires frozen in pd with D = 0 and code 0; every port held by a source
.param a_o1=0 a_gn=0 a_x1=0
vo1 o1 0 dc 0.6 ac {a_o1}
vx1 x1 0 dc 0.6 ac {a_x1}
vgn gn 0 dc 0.6 ac {a_gn}
vo3 o3 0 0.6
vx3 x3 0 0.6
vgp gp 0 0.6
voutp outp 0 0.6
voutn outn 0 0.6
vinp inp 0 0.6
vinn inn 0 0.6
vrefp vrefp 0 {0.6 + vdac/2}
vcm vcm 0 0.6
vrefn vrefn 0 {0.6 - vdac/2}
vtrp vtrp 0 {0.6 + vdac/16}
vtrn vtrn 0 {0.6 - vdac/16}
vvdd vdd 0 {vdd}
vp1 p1 0 0
vp1_b p1_b 0 {vdd}
vp1d p1d 0 0
vp1d_b p1d_b 0 {vdd}
vpd pd 0 {vdd}
vpd_b pd_b 0 0
vpdd pdd 0 {vdd}
vpdd_b pdd_b 0 0
vp2 p2 0 0
vp2_b p2_b 0 {vdd}
vsz sz 0 {vdd}
voff off 0 0
xsampler inp inn o1 x1 o3 x3 p1 p1_b p1d p1d_b vdd 0 basim_sampler
xcore o1 x1 o3 x3 gp gn outp outn vrefp vcm vrefn vtrp vtrn off sz off off off off
+ p1 p1_b pd pd_b pdd pdd_b p2 p2_b vdd 0 basim_core
xwires o1 x1 o3 x3 gp gn outp outn 0 basim_core_wires
.control
set num_threads=1
let w = 2 * pi * 1e6
alterparam a_o1=1
reset
ac lin 1 1meg 1meg
let c_o1 = -imag(i(vo1)) / w * 1e15
let c_o1_x1 = imag(i(vx1)) / w * 1e15
echo "c_o1_ff = $&c_o1"
echo "c_o1_x1_ff = $&c_o1_x1"
alterparam a_o1=0
alterparam a_gn=1
reset
ac lin 1 1meg 1meg
let c_gn_x1 = imag(i(vx1)) / w * 1e15
echo "c_gn_x1_ff = $&c_gn_x1"
alterparam a_gn=0
alterparam a_x1=1
reset
ac lin 1 1meg 1meg
let c_x1 = -imag(i(vx1)) / w * 1e15
let c_x1_outn = imag(i(voutn)) / w * 1e15
echo "c_x1_ff = $&c_x1"
echo "c_x1_outn_ff = $&c_x1_outn"
.endc
.end"""

# The amplifier alone, open loop in p2, with a 0.2 V differential input step and 0.8 pF on
# each output (about the next stage's sampler, the wires and the stack seen from the outputs).
# The outputs start balanced because the step comes 3 ns after p2 rises. The slew rate is
# the slope between 0.05 and 0.25 V of differential output.
SLEW_DECK = """vvdd vdd 0 {vdd}
ibias vdd ibias 10u
vcm vcm 0 0.6
vgp gp 0 pulse(0.6 0.7 5n 100p 100p 1 2)
vgn gn 0 pulse(0.6 0.5 5n 100p 100p 1 2)
vp2 p2 0 pulse(0 {vdd} 2n 100p 100p 1 2)
vp2_b p2_b 0 pulse({vdd} 0 2n 100p 100p 1 2)
xota gp gn outp outn vcm ibias p2 p2_b vdd 0 basim_ota
cload_p outp 0 0.8p
cload_n outn 0 0.8p
.options reltol=1e-4 vntol=1e-7
.control
set num_threads=1
option method=gear
save v(outp) v(outn)
tran 10p 80n 0 20p
let vd = v(outp) - v(outn)
meas tran t_low when vd=0.05 cross=1
meas tran t_high when vd=0.25 cross=1
let slew = 0.2 / (t_high - t_low) / 1e9
echo "slew_v_per_ns = $&slew"
.endc
.end"""


def capacitances(folder):
    text = run_deck(folder, "caps", CAPACITANCE_DECK)
    figures = read_figures(text, ("c_o1_ff", "c_o1_x1_ff", "c_gn_x1_ff", "c_x1_ff", "c_x1_outn_ff"), "model_caps")
    return capacitor_terms(figures)


def capacitor_terms(figures):
    """Ct/C, Cb/C and the C2/C1 mismatch after Ashraf and Yavari, Section 4.

    Ct is all that o1 sees besides C1 (top-plate, switch and wire load), Cb all that x1 sees
    besides C1, C2 and C1' (bottom plate, DAC switches and the trim bank).
    """
    c1 = figures["c_o1_x1_ff"]
    c2 = figures["c_gn_x1_ff"]
    if not 100 < c1 < 2000 or not 100 < c2 < 2000:
        raise ModelError(f"stack capacitors C1 {c1:.1f} fF, C2 {c2:.1f} fF are not plausible")
    top = figures["c_o1_ff"] - c1
    bottom = figures["c_x1_ff"] - c1 - c2 - figures["c_x1_outn_ff"]
    if top < 0 or bottom < 0:
        raise ModelError(f"negative parasitic: top {top:.2f} fF, bottom {bottom:.2f} fF")
    return {"ct_c": top / c1, "cb_c": bottom / c1, "eps": c2 / c1 - 1, "c1_ff": c1}


def loop(folder):
    text = run_deck(folder, "stab", bench_body("stab"))
    figures = read_figures(text, ("loop_dm_db", "ugf_dm_mhz"), "model_stab")
    return {"loop_gain": 10 ** (figures["loop_dm_db"] / 20),
            "tau_ns": 1e3 / (2 * math.pi * figures["ugf_dm_mhz"]),
            "loop_dm_db": figures["loop_dm_db"]}


def slew(folder):
    text = run_deck(folder, "slew", SLEW_DECK)
    return read_figures(text, ("slew_v_per_ns",), "model_slew")["slew_v_per_ns"]


def thresholds(folder, vdac):
    text = run_deck(folder, "cmp", bench_body("cmp"))
    figures = read_figures(text, ("offset_hi_mv", "offset_lo_mv"), "model_cmp")
    return vdac / 4 + figures["offset_hi_mv"] * 1e-3, -vdac / 4 + figures["offset_lo_mv"] * 1e-3


def input_noise(folder):
    text = run_deck(folder, "noise", bench_body("noise"))
    return read_figures(text, ("in_uvrms",), "model_noise")["in_uvrms"] * 1e-6


# stage law

def law_terms(fits, capacitor, loop_gain):
    """Rest terms of the model's law from fitted (offset, input gain, DAC gain) at codes 0 and 7."""
    g = loop_gain / (1 + loop_gain)
    ct, alpha, eps = capacitor["ct_c"], capacitor["cb_c"], capacitor["eps"]
    in_cap = 2 * (1 + eps * ct / 4 - ct * ct / 2)
    dac_cap = 1 + 2 * alpha * eps + eps * ct - 2 * ct * ct
    low, high = EDGE_CODES
    offsets = [fits[code][0] for code in EDGE_CODES]
    input_gains = [fits[code][1] for code in EDGE_CODES]
    return {
        "offset": sum(offsets) / 2,
        "e_in_rest": sum(input_gains) / 2 / g - in_cap,
        "e_dac_rest": fits[low][2] / g - dac_cap,
        "trim_step": (fits[high][2] - fits[low][2]) / g / (high - low),
    }


def model_law(params, vin, digit, code):
    """The law of model/basim_stage.sv without settling, for tests and checks."""
    g = params["loop_gain"] / (1 + params["loop_gain"])
    ct, alpha, eps = params["ct_c"], params["cb_c"], params["eps"]
    input_gain = g * (2 * (1 + eps * ct / 4 - ct * ct / 2) + params["e_in_rest"])
    dac_gain = g * (1 + 2 * alpha * eps + eps * ct - 2 * ct * ct + params["e_dac_rest"]
                    + params["trim_step"] * code)
    return params["offset"] + input_gain * vin - dac_gain * digit * params["vdac"]


def write_params(path, params, note):
    missing = [name for name in PARAMETERS if name not in params]
    if missing:
        raise ModelError(f"no value for {', '.join(missing)}")
    with open(path, "w") as handle:
        handle.write(f"# BASIM model parameters, written by scripts/model_bench.py; {note}\n")
        for name in PARAMETERS:
            handle.write(f"{name} {params[name]:.9e}\n")


# model runs

def compile_model(folder):
    binary = os.path.join(folder, "model.vvp")
    sources = [os.path.join(ROOT, source) for source in MODEL_SOURCES]
    result = subprocess.run(["iverilog", "-g2012", "-o", binary, "-s", "basim_stage_tb", *sources],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise ModelError(f"iverilog failed:\n{result.stdout}{result.stderr}")
    return binary


def run_model(folder, binary, tag, params_path, stimulus):
    stimulus_path = os.path.join(folder, f"model_{tag}_stimulus.txt")
    out_path = os.path.join(folder, f"model_{tag}_out.txt")
    with open(stimulus_path, "w") as handle:
        for vin, code in stimulus:
            handle.write(f"{vin:.9e} {code}\n")
    result = subprocess.run(["vvp", "-n", binary, f"+params={params_path}", f"+stimulus={stimulus_path}",
                             f"+out={out_path}"], capture_output=True, text=True, cwd=folder)
    with open(os.path.join(folder, f"model_{tag}.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
        raise ModelError(f"model run {tag} failed, see model_{tag}.log")
    readings = []
    with open(out_path) as handle:
        for line in handle:
            vin, digit, res = line.split()
            readings.append((float(vin), int(digit), float(res)))
    if len(readings) != len(stimulus):
        raise ModelError(f"model run {tag}: {len(readings)} conversions for {len(stimulus)} inputs")
    return readings


def agreement(transistor, model, vdac):
    """Largest difference of residue error, model against transistors, each after offset removal."""
    if len(transistor) != len(model) or not transistor:
        raise ModelError("the model and transistor ramps differ in length")
    errors = []
    for (vin_t, digit_t, res_t), (vin_m, digit_m, res_m) in zip(transistor, model):
        if abs(vin_t - vin_m) > 1e-3:
            raise ModelError(f"ramp inputs differ: {vin_t:+.4f} V against {vin_m:+.4f} V")
        if digit_t != digit_m:
            raise ModelError(f"digits differ at {vin_t:+.4f} V: {digit_t} against {digit_m}")
        errors.append((res_t - (2 * vin_t - digit_t * vdac), res_m - (2 * vin_m - digit_m * vdac)))
    errors = np.array(errors)
    centred = errors - (errors.max(axis=0) + errors.min(axis=0)) / 2
    return float(np.max(np.abs(centred[:, 1] - centred[:, 0])))


def tone(vfs, noise_rms, seed):
    amplitude = vfs / 2 * 10 ** (LEVEL_DBFS / 20)
    index = np.arange(SAMPLES)
    rng = np.random.default_rng(seed)
    return amplitude * np.sin(2 * np.pi * CYCLES * index / SAMPLES) + rng.normal(0, noise_rms, SAMPLES)


def backend(readings, vdac, bits=BACKEND_BITS):
    """Input estimate from the stage digit and an ideal backend over +-vdac."""
    lsb = 2 * vdac / 2 ** bits
    estimates = []
    for _, digit, res in readings:
        code = min(max(math.floor((res + vdac) / lsb), 0), 2 ** bits - 1)
        estimates.append((digit * vdac + (code + 0.5) * lsb - vdac) / 2)
    return np.array(estimates)


def spectrum(samples, vfs):
    """Power of each bin in dB against a full-scale sine, DC left out of the SNDR."""
    power = np.abs(np.fft.rfft(samples)) ** 2
    power[1:-1] *= 2
    power /= len(samples) ** 2
    full_scale = (vfs / 2) ** 2 / 2
    signal = power[CYCLES]
    noise = power[1:].sum() - signal
    if noise <= 0:
        raise ModelError("the record holds no noise or distortion")
    return 10 * np.log10(signal / noise), 10 * np.log10(np.maximum(power, 1e-30) / full_scale)


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    vdac = corner_param("vdac")
    vfs = corner_param("vfs")
    vdd = corner_param("vdd")
    temp = corner_param("temp")
    fsample = corner_param("fsample")
    seed = int(os.environ.get("SIGNOFF_SEED") or 1)
    ramp = list(trim.RAMP)
    probes = list(trim.PROBE_INPUTS)

    # block runs; the production procedure runs alongside on its own thread
    def production_read(code, inputs):
        return simulate(folder, code, list(WARM_UP) + list(inputs), PRODUCTION["temp"], PRODUCTION["vdd"],
                        "production")

    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        chosen_job = pool.submit(trim.choose, production_read, vdac)
        edge_runs = {code: simulate(folder, code, list(WARM_UP) + ramp + probes, temp, vdd, "corner")
                     for code in EDGE_CODES}
        capacitor = capacitances(folder)
        loop_figures = loop(folder)
        slew_rate = slew(folder)
        threshold_hi, threshold_lo = thresholds(folder, vdac)
        noise_rms = input_noise(folder)
        chosen, _ = chosen_job.result()
        chosen_run = edge_runs[chosen][:len(ramp)] if chosen in EDGE_CODES else \
            simulate(folder, chosen, list(WARM_UP) + ramp, temp, vdd, "corner")

    fits = {code: trim.fit(edge_runs[code][len(ramp):], vdac) for code in EDGE_CODES}
    params = {"vdac": vdac, **capacitor, "loop_gain": loop_figures["loop_gain"], "tau_ns": loop_figures["tau_ns"],
              "slew_v_per_ns": slew_rate, "threshold_hi": threshold_hi, "threshold_lo": threshold_lo}
    params.update(law_terms(fits, capacitor, params["loop_gain"]))

    # The core testbench forces the digit at the nominal thresholds, so the agreement ramp
    # does too. The SNDR record uses the comparators' own thresholds.
    ramp_params = dict(params, threshold_hi=vdac / 4, threshold_lo=-vdac / 4)
    ramp_path = os.path.join(folder, "model_params_ramp.txt")
    record_path = os.path.join(folder, "model_params.txt")
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    write_params(ramp_path, ramp_params, f"corner {corner}, nominal thresholds for the agreement ramp")
    write_params(record_path, params, f"corner {corner}")

    binary = compile_model(folder)
    transistor = {chosen: chosen_run, **{code: edge_runs[code][:len(ramp)] for code in EDGE_CODES}}
    figures = {}
    for code in sorted(set(transistor)):
        model = run_model(folder, binary, f"ramp_code{code}", ramp_path, [(vin, code) for vin in ramp])
        figures[code] = agreement(transistor[code], model, vdac)
        for (vin, digit, res_t), (_, _, res_m) in zip(transistor[code], model):
            print(f"# code {code}: vin {vin:+.4f} D {digit:+d} transistors {res_t:+.6f} model {res_m:+.6f}")

    record = run_model(folder, binary, "tone", record_path, [(vin, chosen) for vin in tone(vfs, noise_rms, seed)])
    sndr, power = spectrum(backend(record, vdac), vfs)
    with open(os.path.join(folder, "model_spectrum.csv"), "w") as handle:
        handle.write("frequency_hz,power_dbfs\n")
        for index, value in enumerate(power):
            handle.write(f"{index * fsample / SAMPLES:.6e},{value:.4f}\n")

    model_gain = model_law(params, 1.0, 0, 0) - model_law(params, 0.0, 0, 0)
    for name in PARAMETERS:
        print(f"# {name} {params[name]:.6e}")
    print(f"chosen_code = {chosen}")
    print(f"agree_pct_fs = {100 * figures[chosen] / vfs:.5f}")
    print(f"agree_code0_pct_fs = {100 * figures[0] / vfs:.5f}")
    print(f"agree_code7_pct_fs = {100 * figures[7] / vfs:.5f}")
    print(f"loop_gain_db = {loop_figures['loop_dm_db']:.3f}")
    print(f"input_gain_error_pct = {100 * (model_gain / 2 - 1):.5f}")
    print(f"ct_c_pct = {100 * params['ct_c']:.4f}")
    print(f"trim_step_pct = {100 * params['trim_step']:.5f}")
    print(f"slew_v_per_ns = {slew_rate:.4f}")
    print(f"noise_in_uvrms = {noise_rms * 1e6:.2f}")
    print(f"sndr_db = {sndr:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ModelError, MeasureError, trim.TrimError, OSError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        sys.exit(1)
