#!/usr/bin/env python3
"""Writes the testbench decks that step the input once a conversion, and the trim testbench's runs.

Whole-stage decks (ramp, power, startup, and the trim testbench's production and corner
runs) run basim_mdac with its own phase generator and logic. Core decks (gain, skew, settle,
and the trim testbench's sweep and replayed ramp) drive the sampler, core and amplifier
with bench-made phases whose edges follow the phase generator's timing at the typical
corner, and force the digit D of each conversion. Run it after a change here; the decks
say that they are generated.
"""

import os
import re
import sys

from stage_wave import RAMP_WARM_UP, ideal_digit

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
EDGE = "100p"
VDAC = 0.5  # the forced digits follow the nominal thresholds

# Phase edges in clock periods (tck) from the start of a conversion, as the whole stage
# has them at typical. The rising edges of pd (with pdd and the selects) and of p2 are
# taken later, so that neither phase is longer than the stage's shortest at any corner
# (pd 23.05 ns and p2 47.31 ns at slow). The ramp's pd_width and p2_width rows hold it.
P1_FALL = 1.877
P1D_RISE, P1D_FALL = 0.043, 1.924
PD_RISE, PD_FALL = 2.048, 3.88
PDD_RISE, PDD_FALL = 2.091, 3.925
SELECT_RISE, SELECT_FALL = 2.186, 3.962
P2_RISE, P2_FALL = 4.104, 7.88
PERIOD = 8
INPUT_CHANGE = -1.5  # mid p2 of the conversion before
TRIM_CHANGE = 1.5  # in p1, where every trim plate sits at vcm whatever its bit

CORE_START = 1.0  # the core decks begin this far into p1, where every sampling switch is on
SLOW = 4  # phase stretch of the settling reference
PHASES = (("p1", 0, P1_FALL), ("p1d", P1D_RISE, P1D_FALL), ("pd", PD_RISE, PD_FALL),
          ("pdd", PDD_RISE, PDD_FALL), ("p2", P2_RISE, P2_FALL))


def at(index, offset):
    """Time expression, offset tck (at the conversion's own rate) into conversion index.

    The first conversion runs at the nominal rate and every later one is stretched by the
    parameter slow (1 except in the settling reference)."""
    if index == 0:
        return f"{offset - CORE_START:g}*tck"
    first = PERIOD - CORE_START
    start = f"{first:g}" if index == 1 else f"{first:g}+{PERIOD * (index - 1)}*slow"
    return f"({start}+{offset:g}*slow)*tck"


def phase_source(name, rise, fall, count, inverted=False):
    """PWL of one phase over count conversions; a phase on at t = 0 starts high."""
    low, high = ("{vdd}", "0") if inverted else ("0", "{vdd}")
    points = []
    for index in range(count):
        if index == 0 and rise - CORE_START < 0 < fall - CORE_START:
            points.append(f"0 {high}")
        else:
            if index == 0:
                points.append(f"0 {low}")
            points.append(f"{{{at(index, rise)}}} {low} {{{at(index, rise)}+{EDGE}}} {high}")
        points.append(f"{{{at(index, fall)}}} {high} {{{at(index, fall)}+{EDGE}}} {low}")
    return f"v{name} {name}_s 0 pwl(" + "\n+ ".join(points) + ")"


def phases(count):
    lines = ["* phases, one set a conversion"]
    for name, rise, fall in PHASES:
        lines.append(phase_source(name, rise, fall, count))
        lines.append(phase_source(f"{name}_b", rise, fall, count, inverted=True))
    return "\n".join(lines)


def core_staircase(name, levels, offset):
    """PWL that holds levels[k] from offset tck into conversion k until the next change.
    A negative offset falls in the conversion before, at that conversion's rate."""
    points = [f"0 {levels[0]}"]
    for index in range(1, len(levels)):
        if offset < 0:
            instant = at(index - 1, PERIOD + offset)
        else:
            instant = at(index, offset)
        points.append(f"{{{instant}}} {levels[index - 1]} {{{instant}+{EDGE}}} {levels[index]}")
    return f"v{name} {name}_s 0 pwl(" + "\n+ ".join(points) + ")"


def selects(digits):
    """One select line for each digit value, high in pd of the conversions that use it."""
    lines = ["* DAC selects, gated with pdd as the logic does"]
    for line, value in (("sp", 1), ("sz", 0), ("sn", -1)):
        points = ["0 0"]
        for index, each in enumerate(digits):
            if each != value:
                continue
            rise, fall = at(index, SELECT_RISE), at(index, SELECT_FALL)
            points.append(f"{{{rise}}} 0 {{{rise}+{EDGE}}} {{vdd}} {{{fall}}} {{vdd}} {{{fall}+{EDGE}}} 0")
        lines.append(f"v{line} {line}_s 0 pwl(" + "\n+ ".join(points) + ")")
    return "\n".join(lines)


def code_record(digits):
    """Bench-only record of the forced code (D + 1) for the measurements, valid in p2."""
    bits = {0: [], 1: []}
    for each in digits:
        code = each + 1
        bits[0].append("{vdd}" if code & 1 else "0")
        bits[1].append("{vdd}" if code & 2 else "0")
    return "\n".join([
        "* record of the forced code, read by the measurements only",
        core_staircase("code0", bits[0], P2_RISE).replace("vcode0 code0_s", "vcode0 code0"),
        core_staircase("code1", bits[1], P2_RISE).replace("vcode1 code1_s", "vcode1 code1"),
        "rcode0 code0 0 1meg",
        "rcode1 code1 0 1meg",
    ])


def staircase(name, levels, change, shift=""):
    """PWL that holds levels[k] from conversion k's change time until the next one (whole stage)."""
    points = [f"0 {levels[0]}"]
    for index in range(1, len(levels)):
        start = round(PERIOD * index + change, 6)
        points.append(f"{{{start}*tck{shift}}} {levels[index - 1]} {{{start}*tck{shift}+{EDGE}}} {levels[index]}")
    return f"v{name} {name}_s 0 pwl(" + "\n+ ".join(points) + ")"


def core_inputs(values):
    return "\n".join([
        "* inputs, one value a conversion, changed in the p2 before",
        core_staircase("inp", [f"{{vc+({value:g})/2}}" for value in values], INPUT_CHANGE),
        core_staircase("inn", [f"{{vc-({value:g})/2}}" for value in values], INPUT_CHANGE),
    ])


def inputs(values, shift=""):
    return "\n".join([
        "* inputs, one value a conversion, changed in the p2 before",
        staircase("inp", [f"{{vc+({value:g})/2}}" for value in values], INPUT_CHANGE, shift),
        staircase("inn", [f"{{vc-({value:g})/2}}" for value in values], INPUT_CHANGE, shift),
    ])


def control_head(phases="", options=""):
    """Start of the control section; phases is the path to the phase nets (xdut. in the stage)."""
    return f""".options reltol=1e-4 vntol=1e-7 method=gear{options}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(inp) v(inn) v(outp) v(outn) v({phases}p1) v({phases}p2) v(code0) v(code1)"""


def record(phases=""):
    return f"""let vin = v(inp) - v(inn)
let res = v(outp) - v(outn)
let p1 = v({phases}p1)
let p2 = v({phases}p2)
let code0 = v(code0)
let code1 = v(code1)"""


# The core decks start from an operating point in p1. The charge-only nodes (the CMFB,
# the boost capacitors, the stack outside its own phases) leave it near singular, and
# ngspice fell back to a transient start. rshunt gives every node 100 Gohm to ground,
# which moves a floating node by under a microvolt within a conversion.
CONTROL_HEAD = control_head(options=" rshunt=1e11")
RECORD = record()
STAGE_CONTROL_HEAD = control_head("xdut.")
STAGE_RECORD = record("xdut.")


def tstop(count, slow):
    """End of a core run: half a clock period into the conversion after the last."""
    return f"{{{PERIOD - CORE_START + slow * (PERIOD * (count - 1) + 0.5):g}*tck}}"


def code_list(trim_code, count):
    """One trim code a conversion from a single code or a list."""
    codes = [trim_code] * count if isinstance(trim_code, int) else list(trim_code)
    if len(codes) != count or any(code not in range(8) for code in codes):
        raise ValueError(f"trim codes {codes} for {count} conversions")
    return codes


def trim_pins(codes, instant_of):
    """Trim pin sources for a code a conversion; instant_of(k) is the time expression where
    conversion k takes its code. A bit that does not change has no edge."""
    lines = []
    for bit in range(3):
        levels = ["{vdd}" if (code >> bit) & 1 else "0" for code in codes]
        points = [f"0 {levels[0]}"]
        for index in range(1, len(levels)):
            if levels[index] != levels[index - 1]:
                instant = instant_of(index)
                points.append(f"{{{instant}}} {levels[index - 1]} {{{instant}+{EDGE}}} {levels[index]}")
        if len(points) == 1:
            lines.append(f"vtrim{bit} trim{bit} 0 {levels[0]}")
        else:
            lines.append(f"vtrim{bit} trim{bit} 0 pwl(" + "\n+ ".join(points) + ")")
    return "\n".join(lines)


def fixture_text(path, codes, instant_of):
    """A fixture with its fixed trim sources swapped for the stepped ones, inlined."""
    with open(path) as handle:
        text = handle.read()
    for bit in range(3):
        line = f"vtrim{bit} trim{bit} 0 {{trim{bit}*vdd}}\n"
        if text.count(line) != 1:
            raise ValueError(f"{path} has no single line {line.strip()!r}")
        text = text.replace(line, "" if bit else trim_pins(codes, instant_of) + "\n")
    folder = os.path.dirname(path)
    return re.sub(r"^\.include (\S+)$", lambda match: f".include {os.path.join(folder, match.group(1))}", text,
                  flags=re.M)


def body(values, trim_code=4, extra_params="", fixture="core_fixture.sp", digits=None):
    """Core testbench around the inputs; digits default to the nominal thresholds' and a list
    of trim codes steps the code in p1 of each conversion."""
    if digits is None:
        digits = [ideal_digit(value, VDAC) for value in values]
    if len(digits) != len(values):
        raise ValueError(f"{len(digits)} digits for {len(values)} inputs")
    if isinstance(trim_code, int):
        bits = [(trim_code >> bit) & 1 for bit in range(3)]
        surroundings = f".include {fixture}"
    else:
        bits = [0, 0, 0]
        codes = code_list(trim_code, len(values))
        surroundings = fixture_text(fixture, codes, lambda index: at(index, TRIM_CHANGE))
    return f""".param tck={{1/(8*fsample)}} slow=1 vc=0.6 trim0={bits[0]} trim1={bits[1]} trim2={bits[2]}{extra_params}
.csparam tstop={tstop(len(values), 1)} tstop_slow={tstop(len(values), SLOW)}
{surroundings}

{core_inputs(values)}

{phases(len(values))}

{selects(digits)}

{code_record(digits)}
"""


def indent(text):
    return "\n".join("  " + line for line in text.splitlines())


GENERATED = "* Generated by scripts/stage_decks.py; edit that script, not this file."

STAGE_INCLUDES = """.include ../circuits/basim_mdac.sp
.include ../build/logic/basim_logic.sp"""

# The whole stage starts from every node at zero (uic), because the operating point of the
# phase generator does not converge at slow and -40 C. The supply rises in 10 ns, reset is
# held for three more clock periods, and the CMFB servo lets go before reset is released.
START = """.param tck={1/(8*fsample)} supply_start=0 supply_ramp=10n reset_periods=3
.param trst={(0.8+reset_periods)*tck} tshift={reset_periods*tck} servo_end={trst-5n} servo_fade=5n"""


# Power, startup and the trim runs on the whole stage bound their step at 400 ps. Against
# 200 ps it moved no figure by more than a tenth of its limit (design notes, whole-stage
# conversion cost) and saved a sixth of the time points.
STAGE_STEP = "400p"


def stage_params(extra=""):
    return f"""{START}
.param trim2=1 trim1=0 trim0=0 vc=0.6{extra}"""


def ramp_deck():
    values = [0.1] * RAMP_WARM_UP + [round(-0.5 + index / 16, 6) for index in range(17)]
    return f"""* BASIM ramp: 17 points over the full scale after {RAMP_WARM_UP} warm-up conversions
{GENERATED}
{STAGE_INCLUDES}

{stage_params()}
.csparam tstop={{{PERIOD * len(values) + 1}*tck+tshift}}
.include stage_fixture.sp

{inputs(values, "+tshift")}

{STAGE_CONTROL_HEAD}
save v(xdut.p1d) v(xdut.pd) v(xdut.pdd) v(xdut.sp) v(xdut.sz) v(xdut.sn)
tran 20p $&tstop 0 200p uic
rusage time
{STAGE_RECORD}
wrdata ramp_0 vin res p1 p2 code0 code1
let p1d = v(xdut.p1d)
let pd = v(xdut.pd)
let pdd = v(xdut.pdd)
let sp = v(xdut.sp)
let sz = v(xdut.sz)
let sn = v(xdut.sn)
wrdata ramp_1 p1 p1d pd pdd p2 sp sz sn
.endc
.end
"""


def power_deck():
    values = [0.1, -0.45, -0.3, -0.15, -0.05, 0.0, 0.05, 0.15, 0.3, 0.45, 0.2]
    start, stop = PERIOD + 0.5, PERIOD * len(values) + 0.5
    return f"""* BASIM power: supply, references and bias over ten conversions at the corner's rate
{GENERATED}
{STAGE_INCLUDES}

{stage_params()}
.csparam tstop={{{PERIOD * len(values) + 1}*tck+tshift}} t_from={{{start}*tck+tshift}} t_to={{{stop}*tck+tshift}}
.include stage_fixture.sp

{inputs(values, "+tshift")}

.options reltol=1e-4 vntol=1e-7 method=gear
.control
set num_threads=1
save v(vdd) i(vvdd) v(vrefp_s) v(vcm_s) v(vrefn_s) i(vrefp_src) i(vcm_src) i(vrefn_src)
tran 20p $&tstop 0 {STAGE_STEP} uic
rusage time

* delivered power; ibias is drawn from vdd, so it is in the supply term
let supply = -v(vdd) * i(vvdd)
let refs = -v(vrefp_s) * i(vrefp_src) - v(vcm_s) * i(vcm_src) - v(vrefn_s) * i(vrefn_src)
let total = supply + refs
meas tran supply_avg avg supply from=$&t_from to=$&t_to
meas tran refs_avg avg refs from=$&t_from to=$&t_to
meas tran total_avg avg total from=$&t_from to=$&t_to
let supply_mw = supply_avg * 1e3
let refs_mw = refs_avg * 1e3
let total_mw = total_avg * 1e3
echo "supply_mw = $&supply_mw"
echo "refs_mw = $&refs_mw"
echo "total_mw = $&total_mw"
echo "conversions = {len(values)}"
.endc
.end
"""


# The slowest corner settles in 11 conversions, and the measurement asks for two more
# that stay settled, so 14 decide the figure. A stage that needs more fails the row.
STARTUP_CONVERSIONS = 14


def startup_deck(count=STARTUP_CONVERSIONS):
    return f"""* BASIM startup: supply ramp from every node at zero, then conversions until the stage has settled
{GENERATED}
{STAGE_INCLUDES}

.param tck={{1/(8*fsample)}} supply_start=0 supply_ramp=200n trst=300n tshift=0 servo_end=0 servo_fade=1n
.param trim2=1 trim1=0 trim0=0 vc=0.6 vstart=0.2
.csparam tstop={{300n+{PERIOD * count + 1}*tck}}
.include stage_fixture.sp

* input held at 0.2 V, rising with the supply
vinp inp_s 0 pwl(0 0 {{supply_ramp}} {{vc+vstart/2}})
vinn inn_s 0 pwl(0 0 {{supply_ramp}} {{vc-vstart/2}})

{STAGE_CONTROL_HEAD}
tran 20p $&tstop 0 {STAGE_STEP} uic
rusage time
{STAGE_RECORD}
let cm = (v(outp) + v(outn)) / 2
wrdata startup_0 vin res p1 p2 code0 code1 cm
.endc
.end
"""


def gain_deck():
    values = [0.1, -0.08, 0.08]
    return f"""* BASIM gain: residue gain from two inputs within code 0, before trim
{GENERATED}
{body(values)}
{CONTROL_HEAD}
tran 20p $&tstop 0 200p
rusage time
{RECORD}
wrdata gain_0 vin res p1 p2 code0 code1
.endc
.end
"""


def skew_deck():
    values = [0.1, -0.08, 0.08]
    return f"""* BASIM skew: residue gain with C2 skewed by a 5 fF kit MIM, and with a minimum MIM on o1 or x1
{GENERATED}
{body(values, extra_params=" skew=0 load_o1=0 load_x1=0")}
* Probe capacitors. Each one's free plate goes through 1 ohm either to its own other
* plate (shorted, no effect) or to its target; the runs below swap the two resistors.
xskew x1 skew_n cap_cmim w=1.8u l=1.8u
rskew_on skew_n gn {{1 + (1 - skew) * 1e12}}
rskew_off skew_n x1 {{1 + skew * 1e12}}
xload_o1 o1 load_o1_n cap_cmim w=1.14u l=1.14u
rload_o1_on load_o1_n 0 {{1 + (1 - load_o1) * 1e12}}
rload_o1_off load_o1_n o1 {{1 + load_o1 * 1e12}}
xload_x1 x1 load_x1_n cap_cmim w=1.14u l=1.14u
rload_x1_on load_x1_n 0 {{1 + (1 - load_x1) * 1e12}}
rload_x1_off load_x1_n x1 {{1 + load_x1 * 1e12}}

{CONTROL_HEAD}

* runs: plain, C2 skewed, o1 loaded, x1 loaded
foreach run 0 1 2 3
  alterparam skew=0
  alterparam load_o1=0
  alterparam load_x1=0
  if $run = 1
    alterparam skew=1
  end
  if $run = 2
    alterparam load_o1=1
  end
  if $run = 3
    alterparam load_x1=1
  end
  reset
  tran 20p $&tstop 0 200p
  rusage time
{indent(RECORD)}
  wrdata skew_$run vin res p1 p2 code0 code1
end
.endc
.end
"""


# DAC-path nodes, written beside the judged record to see what has not settled in pd
SETTLE_PROBE_NODES = ("x1", "x3", "gn", "gp", "o1", "o3", "vtrp", "vtrn", "vrefp", "vrefn", "vcm", "pd", "pdd",
                      "xcore.fp_fixed", "xcore.fn_fixed", "xcore.fp_trim2", "xcore.fn_trim2")
SETTLE_PROBES = "save " + " ".join(f"v({node})" for node in SETTLE_PROBE_NODES)
SETTLE_PROBE_RECORD = "wrdata dac_path " + " ".join(f"v({node})" for node in SETTLE_PROBE_NODES)


def settle_deck():
    # largest residues of both signs in every code, after one warm-up conversion
    values = [0.1, 0.49, -0.49, 0.245, -0.245, 0.126, -0.126]
    return f"""* BASIM settle: end of p2 against the same conversions with every phase four times longer
{GENERATED}
{body(values)}
{CONTROL_HEAD}
{SETTLE_PROBES}
tran 20p $&tstop 0 200p
rusage time
{RECORD}
wrdata settle_0 vin res p1 p2 code0 code1
{SETTLE_PROBE_RECORD.replace("dac_path", "dac_path_0")}

* reference: the warm-up conversion at the nominal rate, the judged ones {SLOW} times slower
alterparam slow={SLOW}
reset
tran 20p $&tstop_slow 0 {200 * SLOW}p
rusage time
{RECORD}
wrdata settle_1 vin res p1 p2 code0 code1
{SETTLE_PROBE_RECORD.replace("dac_path", "dac_path_1")}
.endc
.end
"""


# The trim runs take a step of up to 500 ps. Against 200 ps it moved no residue of a
# 13-conversion run at typical by more than 8 uV (0.0008 % FS) and saved a quarter of the time.
TRIM_STEP = "500p"


def run_head(title, header, netlist, temp, vdd):
    """Title, sign-off's header and netlist, and the run's own temperature and supply."""
    lines = [title]
    if header:
        lines.append(f".include {header}")
    if netlist:
        lines.append(f".include {netlist}")
    if temp is not None:
        lines.append(f".temp {temp}")
    if vdd is not None:
        lines.append(f".param vdd={vdd}")
    return lines


def trim_deck(values, trim_code, name, temp=None, vdd=None, header=None, netlist=None, digits=None):
    """One core-testbench run of the trim testbench, including the kit and cells through
    sign-off's files. trim_code is one code or a code a conversion, and digits, where given,
    are forced in place of the nominal thresholds' (the whole stage's own, replayed)."""
    title = trim_code if isinstance(trim_code, int) else " ".join(str(code) for code in trim_code)
    lines = run_head(f"* BASIM trim run, code {title}", header, netlist, temp, vdd)
    fixture = os.path.join(ROOT, "benches", "core_fixture.sp")
    return "\n".join(lines) + f"""
{body(values, trim_code=trim_code, fixture=fixture, digits=digits)}
{CONTROL_HEAD}
tran 20p $&tstop 0 {TRIM_STEP}
rusage time
{RECORD}
wrdata {name} vin res p1 p2 code0 code1
.endc
.end
"""


# tracking: a coherent sine near fs/2, one warm-up conversion and then one of every phase
TRACK_CYCLES = 6
TRACK_POINTS = 13
TRACK_SHARE = 0.98  # of the full scale, peak to peak


def track_deck():
    return f"""* BASIM track: a full-scale sine near fs/2 sampled by the stage itself
{GENERATED}
{STAGE_INCLUDES}

{stage_params()}
.param amp={{{TRACK_SHARE}*vfs}} fin={{{TRACK_CYCLES}/{TRACK_POINTS}*fsample}}
.csparam tstop={{{PERIOD * (TRACK_POINTS + 1) + 1}*tck+tshift}}
.include stage_fixture.sp

* {TRACK_CYCLES} cycles in {TRACK_POINTS} conversions, amp peak to peak and differential
vinp inp_s 0 sin({{vc}} {{amp/4}} {{fin}})
vinn inn_s 0 sin({{vc}} {{-amp/4}} {{fin}})

{STAGE_CONTROL_HEAD}
tran 20p $&tstop 0 {STAGE_STEP} uic
rusage time
{STAGE_RECORD}
wrdata track_0 vin res p1 p2 code0 code1
.endc
.end
"""


# The stage's own p1 of conversion k opens near 8k + 1.5 clock periods after tshift.
STAGE_TRIM_CHANGE = 2.5


def stage_trim_deck(values, trim_code, name, temp=None, vdd=None, header=None, netlist=None):
    """One whole-stage run of the trim testbench: basim_mdac with its own phases, sub-ADC and
    logic, one input and one trim code a conversion, through sign-off's files."""
    codes = code_list(trim_code, len(values))
    lines = run_head(f"* BASIM trim on the whole stage, codes {' '.join(str(code) for code in codes)}",
                     header, netlist, temp, vdd)
    lines.append(f".include {os.path.join(ROOT, 'circuits', 'basim_mdac.sp')}")
    lines.append(f".include {os.path.join(ROOT, 'build', 'logic', 'basim_logic.sp')}")
    fixture = fixture_text(os.path.join(ROOT, "benches", "stage_fixture.sp"), codes,
                           lambda index: f"{PERIOD * index + STAGE_TRIM_CHANGE:g}*tck+tshift")
    return "\n".join(lines) + f"""

{stage_params()}
.csparam tstop={{{PERIOD * len(values) + 1}*tck+tshift}}
{fixture}
{inputs(values, "+tshift")}

{STAGE_CONTROL_HEAD}
tran 20p $&tstop 0 {STAGE_STEP} uic
rusage time
{STAGE_RECORD}
wrdata {name} vin res p1 p2 code0 code1
.endc
.end
"""


def main():
    decks = (("ramp", ramp_deck()), ("power", power_deck()), ("startup", startup_deck()),
             ("gain", gain_deck()), ("skew", skew_deck()), ("settle", settle_deck()),
             ("track", track_deck()))
    for name, text in decks:
        with open(os.path.join(ROOT, "benches", f"{name}.sp"), "w") as handle:
            handle.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
