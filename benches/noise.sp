* BASIM noise: input-referred estimate from .noise of the p2 network plus the sampled kT/C
.include p2_network.sp
vjoin_p outp_a outp 0
vjoin_n outn_a outn 0

* thermometer for kT/C, a resistor reports the run's temperature
rthermo thermo 0 1k noisy=0
vthermo thermo 0 0

* .noise wants an input source with an AC value; only the output noise is used
vnoise_ref noise_ref 0 dc 0 ac 1
rnoise_ref noise_ref 0 1k noisy=0

.options reltol=1e-4 vntol=1e-7
.control
set num_threads=1
op
let kelvin = @rthermo[temp] + 273.15

* The amplifier and p2 switch noise of a settled sample is the output noise integrated
* over the closed-loop band. We start at 10 kHz, a thousandth of the sample rate,
* because the reset of every conversion removes slower drift.
noise v(outp, outn) vnoise_ref dec 20 10k 10g
setplot noise2
let ota_in = onoise_total / 2

* sampled noise of the stack, 2kT/C with C = 500 fF
let ktc_in = sqrt(2 * 1.380649e-23 * op1.kelvin / 500e-15)
let total = sqrt(ota_in^2 + ktc_in^2)
let ota_uv = 1e6 * ota_in
let ktc_uv = 1e6 * ktc_in
let in_uv = 1e6 * total
echo "ota_uvrms = $&ota_uv"
echo "ktc_uvrms = $&ktc_uv"
echo "in_uvrms = $&in_uv"
.endc
.end
