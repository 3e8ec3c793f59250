Design review
=============

Each row is a fault found by reading the plan against the specification, with the case that
shows it, how serious it is, what we changed, and the testbench or run that now covers it.
Bench names are those of ``signoff/basim.toml``. "Not yet" means the covering test does not
exist in this release, and the row says why.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR1
     - A transmission-gate switch inside the stack takes about 2.4 fC of DAC-level-dependent
       channel charge from a floating node in p2, near 1 % of VDAC.
     - serious
     - x1 and x3 are single nodes with no switch inside the stack. No switch changes state on
       a floating stack node in p2. The gp/gn reset opens with pd, before the DAC selects,
       which are gated with pdd.
     - ``trim`` prints the DAC-level error at D = -1, 0, +1 at code 0 and the part not linear
       in D (``dac_err_*_pct_fs``, ``dac_nonlinear_pct_fs``; budget 0.015 % FS).
   * - DR2
     - In p2 the stack nodes, gp/gn and the CMFB node are held by charge alone, so an
       operating point sets them by gmin, and a probe at one half reads (T/2)/(1 + T/2).
     - serious
     - Bench-only DC ties to the settled values: inductors rather than 10 Gohm, because
       0.2 nA of leakage into the CMFB node would pull it 2 V off through 10 Gohm, and a
       servo for the CMFB node. A Tian probe on both halves in opposite phase for the
       differential loop. The common-mode loop closes inside the amplifier, so it is opened
       at the kit resistor between the CMFB node and the load gates. The step response of
       the switched network is the cross-check.
     - ``stab`` prints ``pm_dm_deg`` and ``pm_cm_deg``; ``settle`` prints
       ``step_overshoot_pct`` and ``pm_step_deg``, the margin of a second-order loop with
       that overshoot; ``noise`` uses the same ties.
   * - DR3
     - At slow and 85 C the feedback factor is 0.37 to 0.42 and the load 1.45 pF, so a 60 MHz
       amplifier needs 58 ns to settle in a 47 ns p2.
     - serious
     - Load and feedback factor taken from the netlist, GBW of at least 100 MHz at slow and
       85 C, compensation capacitors kept off gp/gn, outputs shorted outside p2.
     - ``settle`` runs at -40 C and 85 C at every corner; ``stab`` at both temperatures.
   * - DR4
     - About 10 fF on the floating plate node o1 gives a 0.5 % input-path gain error that the
       DAC-path trim cannot reach.
     - serious
     - C1' and C3' cross-coupled from x1 to outn and x3 to outp, C2' and C4' as always-on
       DAC step units. C1'/C3' are now an NMOS overlap device beside a MIM, sized on the
       extracted core (see L1 and R3-1).
     - ``skew`` adds a minimum MIM on o1 and on x1 and prints the gain slope
       (``o1_gain_slope_pct_per_ff``, ``x1_gain_slope_pct_per_ff``) and the input-path gain
       (row ``input_gain``); ``gain``. The o1 slope stays first order (about -0.046 % per fF),
       because no compensation can follow a capacitance added after sizing.
   * - DR5
     - A 0.1 % trim step needs about 0.25 fF, below the smallest legal MIM (about 2.15 fF).
     - serious
     - Trim units of minimum MIMs whose free plates step by a small fraction of VDAC from
       the ladder taps vtrp and vtrn.
     - ``trim`` prints the DAC-gain step per code (``step_pct``) and the range
       (``range_pct``) at every corner.
   * - DR6
     - With one step of tolerance the procedure can settle on a neighbour that leaves
       0.14 % FS.
     - serious
     - The procedure estimates a code from three unevenly spaced inputs, then reads that code
       and both neighbours and keeps the best.
     - ``trim`` (``steps_from_best``) and ``tests/test_trim_procedure.py``, which also runs
       the procedure on the trim testbench's recorded readings at every corner.
   * - DR7
     - A 3 sigma statistic judged about the mean fails a part with a small systematic offset.
     - serious
     - The comparator and gain rows are sigma rows on signed figures.
     - ``cmp`` and ``gain`` print signed figures over 30 mismatch samples; sign-off prints
       their mean.
   * - DR8
     - At 20 MS/s a late decision carries the same DAC error into a reference run that only
       lengthens p2.
     - minor
     - The settling reference slows every phase fourfold.
     - ``settle`` (its second run scales the clock by four).
   * - DR9
     - Default reltol allows 0.6 to 0.85 mV of error on the settle and skew nodes.
     - minor
     - reltol 1e-4, vntol 1e-7 and a 50 ps step bound in every whole-stage deck.
     - Gain deck at typical run at reltol 5e-5: the figure moved by 0.0014 % against a row of
       0.05 % (design notes, reltol check). Settle, skew and ramp are not yet run that way.
   * - DR10
     - A 17-point ramp puts two points on the thresholds, where small offsets set the code.
     - minor
     - A code is wrong only more than 40 mV from a threshold, and the residue is always held
       to the stage's own code.
     - ``ramp`` (``scripts/stage_measure.py``) and its tests.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R2-1
     - Trimming afresh at every corner hides drift of the DAC gain with supply and
       temperature, which production trim at 27 C and 1.2 V cannot follow.
     - serious
     - The code is chosen at the corner's process with 27 C and 1.2 V, then kept while the
       residue is measured at the corner's own supply and temperature.
     - ``trim`` (``residue_err_pct_fs`` at the corner with the production code). The case is
       real: on the extracted core the production code left 0.012 % FS at ff, 27 C and
       1.2 V but 0.136 % FS at ff, 85 C and 1.32 V. With the DAC dummies resized and the
       fixed step group on the references it leaves 0.013 % FS and 0.063 % FS in the
       clean-clone sign-off run of 5177ad5 (design notes, residue error at the fast corner).
   * - R2-2
     - DAC selects gated by pd turn off on the same edge that opens the gp/gn reset, so the
       order depends on gate delays.
     - serious
     - The logic gates the selects with pdd, and the phase generator raises p2 only after a
       delayed pdd has fallen.
     - ``ramp`` at every corner reads the edges of every conversion: rows
       ``reset_before_selects`` (at least 0.3 ns), ``selects_before_p2`` (at least 0.8 ns),
       ``phase_gaps`` (at least 0.8 ns) and the p1d and pdd delays (0.3 to 1 ns).

Review of the first landing
---------------------------

The first whole-stage circuit was rerun block by block. The technique held (C2 skewed by 1 %
moved the gain by 0.0005 to 0.008 %), and these faults were measured.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - L1
     - The input-path gain drifted with process, supply and temperature (2.0006 at tt, 2.0203
       at ss, 1.08 V, -40 C), which the DAC-path trim cannot reach, so ``residue_error`` read
       0.32 % FS at slow.
     - serious
     - L2 fixed first. The rest was the MIM corner of an all-MIM C1'/C3' and the o1/o3
       dummies, whose channel sits near threshold. The dummies are gone, and C1'/C3' is the
       gate overlap of an NMOS beside a MIM, mixed so that the two corner effects cancel
       (design notes, input-path gain against the process corner). C1'/C3' were then
       re-sized on the extracted core. On the extracted core the gain still read -0.198 % at
       slow and -40 C, because C2 did not settle through the vcm DAC switch within pd at
       D = 0. That switch's NMOS is now three times wider (design notes, the vcm DAC switch).
     - ``skew`` prints ``input_gain_error_pct`` at -40 C and 85 C of every corner, held
       within 0.1 % by the project row ``input_gain``; the note gives the twelve process,
       supply and temperature points run on the schematic.
   * - L2
     - At slow the outputs held about half of the last residue when p2 began (0.106 V after
       a 0.2 V residue), because the first-stage equaliser (about 200 kohm at slow) and the
       output short (4.25 kohm) were too weak at their voltages.
     - serious
     - A 60 um NMOS equaliser with half-size dummies in the amplifier, and an output short
       of 8 um NMOS with 24 um PMOS whose well is on vcm (0.74 kohm at slow).
     - ``skew`` and ``settle`` print ``p2_start_mv``, held at 5 mV by the project rows
       ``p2_start`` and ``p2_start_settle`` at both temperatures of every corner; ``settling``.
   * - L3
     - 80 % of the output noise lay above 300 MHz with a peak near 450 MHz, the bench's next
       stage was a minimum TG, and the sampled noise was a 2kT/C assumption.
     - serious
     - The next stage is this macro's sampler at half size. The noise is read across its
       capacitors, its own switch noise apart. The sampled noise is derived from ``.noise``
       of the p1, pd and pdd networks (``doc/noise.rst``: kT/C, not 2kT/C). The peak came
       from the light old load and, at slow, the Miller-zero resistors (now 0.86 kohm); the
       first stage runs at three times the current with 1.37 pF Miller capacitors.
     - ``noise`` prints each part and ``in_uvrms``; the project row ``output_noise_1ghz``
       holds the output noise to 1 GHz.
   * - L4
     - Comparator sigma 9.3 mV against 10 mV, itself uncertain by about 13 % over 30 seeds.
     - minor
     - A 2.5 um tail and 4 um / 0.8 um latch NMOS: 6.7 and 5.9 mV over the same seeds, with
       the systematic part within 5 mV (design notes, comparator offset).
     - ``cmp`` at typical in CI; at slow and fast in ``make mismatch``.
   * - L5
     - CI took 168 core-minutes before any layout, model or flow.
     - serious
     - The phase generator is a Johnson counter of 178 transistors instead of 292, the
       settle reference stretches only the conversions it judges, and the trim runs bound
       their step at 500 ps.
     - ``.ci/run`` prints its wall and CPU time; ``scripts/run_shares.py`` gives each bench's
       share, listed in the README.
   * - L6
     - The gain, skew and settle decks reached their operating point through the transient
       fallback, so their first conversion started from an undefined state.
     - minor
     - They start from an operating point one clock period into p1, with the boost
       capacitors set by ``.ic``, and the first conversion is dropped from every figure.
     - No core deck's log shows the fallback (design notes, core testbench operating point).
   * - L7
     - The reltol check had covered the gain deck only.
     - minor
     - Settle, skew and ramp were run once at half the reltol.
     - Design notes, reltol check: every figure moved by under a tenth of its limit.

Review of the plan for the drawn core
-------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R3-1
     - Extracted coupling moves the input-path gain (gn or gp to an output 0.4 % a fF, x1 or
       x3 to an output 0.2 % a fF, o1 or o3 to a held node 0.1 % a fF), and mirror routing
       does not cancel it.
     - serious
     - outp and outn run as a pair, gn and gp leave over the grounded ring between grounded
       lines, x1 and x3 run under the ring's rows, and the wires to the undrawn blocks keep
       estimated loads (``basim_core_wires``). C1'/C3' were re-sized on the extracted core.
     - ``imbalance`` in ``signoff/basim_core.toml`` reads the couplings from the extracted
       netlist and its rows hold them; ``skew`` on the extracted core (``input_gain``).
   * - R3-2
     - 100 core-minutes was below what the rows need.
     - serious
     - The budget is 150 core-minutes with everything, no run over 30 minutes, a share per
       bench written down.
     - ``.ci/run`` prints its wall and CPU time.
   * - R3-3
     - A minimum-TG next stage held 17 % of the amplifier's high-frequency noise, where this
       macro's own sampler would hold 44 to 76 %.
     - serious
     - The noise, settle and whole-stage decks load the outputs with this macro's sampler at
       half size.
     - ``noise``; ``output_noise_1ghz``.
   * - R3-4
     - An ideal model agrees with the transistors at typical with the best code.
     - serious
     - Model rows at trim codes 0 and 7 at every corner, and the production code at every
       corner. Every model parameter comes from block runs that the model testbench makes at
       the corner, and the model-moving fault is aimed at the row at code 0.
     - ``model`` with ``model_agreement``, ``model_agreement_code0``,
       ``model_agreement_code7`` and ``model_agreement_all_corners``. These rows first read
       0.11 % FS at slow, where C2 did not settle in pd at D = 0 (design notes, the vcm DAC
       switch), and met every corner once that switch was widened.
       ``output_load_width`` (output loads 12 um instead of 128 um in basim_ota) moves the
       code-0 agreement to 1.87 % FS at tt, 30.7 % FS at slow and 0.80 % FS at fast
       (``signoff sim`` with the patch applied).
   * - R3-5
     - The input-path gain had three budgets.
     - serious
     - One budget: 0.1 % of gain, of which finite loop gain takes at most 0.03 % (70 dB at
       every corner) and uncancelled capacitance the rest.
     - ``input_gain`` row; ``stab`` prints the loop gain (``loop_dm_db``). In the
       clean-clone run of 16d6a64 it reads 68.8 dB at slow and 85 C, 69.6 dB at fast and
       85 C and 70.5 dB at typical and 85 C, so finite gain takes up to 0.036 % there, a
       little over its share; the input_gain row holds the total.
   * - R3-6
     - The logic's reset test fails while the selects ignore rst_n.
     - minor
     - Gate the selects with rst_n.
     - ``logic`` runs the self-checking testbench and the reset test on the RTL and on the
       kit-cell netlist (``logic_bench``); the logic as it was before the gating gave 14
       reset-test failures.
   * - R3-7
     - Noise in the model's agreement ramp moves it by 0.05 to 0.065 % FS.
     - minor
     - A noiseless agreement ramp, noise in the SNDR record only.
     - ``model``: the ramp runs without noise; the 4096-point SNDR record adds seeded samples
       of the input-referred noise from the model testbench's own noise run.
   * - R3-8
     - A wrong C3' in the layout script alone is caught by LVS, so it cannot be the circuit
       fault that moves the model.
     - minor
     - The model-moving fault goes in an undrawn block, or in the schematic and the layout
       together. The layout fault (C1' taken to outp) stands as the layout's own fault.
     - ``c1_comp_on_outp`` in ``signoff/basim_core.toml`` is caught by LVS;
       ``output_load_width`` in basim_ota, which is not drawn, is aimed at
       ``model_agreement``.

Review of the signed-off stage
------------------------------

The stage as it first signed off was rerun on a clean clone and its own whole-stage ramp was
fitted at every corner. The rows below are what that showed, and the review of the plan
change that followed (P rows).

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - S1
     - The accuracy rows were judged on the core testbench (bench phases and selects,
       forced digits). The whole stage's own ramp read an input-path gain 0.33, 0.64 and
       0.34 % low at tt, slow and fast, and a residue error of 0.40 to 0.48 % FS at code 4.
       The strobe came from p1's early edge, so the comparators' kick reached the pins
       while the boosted switches were still closing (13 mV, 0.23 ns after p1 fell), and
       at slow the DAC level did not settle on C2 and C4 in what the real selects left of
       pd.
     - serious
     - The strobe driver takes p1d's early edge, and pd has two slots (counts 2 and 3,
       p1 counts 0 and 1), so the DAC level settles on C2 and C4 at slow. The testbench's
       next stage now lets go after the residue is read. residue_error and trim_choice run
       on the whole stage: the production readings and the corner ramp come from
       basim_mdac with its own digits; the best-of-eight sweep stays on the core
       testbench, whose phases follow the stage's and are no longer than its own (design
       notes, whole-stage input-path gain and trim on the whole stage).
     - ``ramp`` prints the whole stage's input-path gain with one intercept per digit
       (``input_gain_stage``) and its shortest pd and p2 (``pd_width``, ``p2_width``);
       ``trim`` (``residue_error``, ``trim_choice``, ``core_stage_agreement``).
   * - S2
     - The model's agreement is fitted to the ramps that judge it: with Ct/C, Cb/C, eps
       set to zero and an infinite loop gain the agreement does not move.
     - serious
     - Not built in this release: the model takes its rest terms from the probe
       conversions of the core testbench as before. Listed in ``signoff/pending``.
     - none yet
   * - S3
     - The logic registered the comparators at p2, not the level loaded in pd, so a
       decision landing after pdd fell gave a code one VDAC away from the residue.
     - serious
     - The decision passes a latch that is transparent in pd and closes as pd falls; the
       selects and the code register read the latch (see P5).
     - ``logic`` (``logic_bench``): late decisions between pd's and pdd's falls and after
       pdd's fall, on the RTL and the kit cells.
   * - S4
     - The specification's dummy switch on the top plates had been removed without a word
       in the pending list or the datasheet.
     - serious
     - Three attempts to build the dummy back (half size with its own boost network
       referenced to the plate, half size referenced to the pin, quarter size referenced to
       the pin) each moved the whole stage's input-path gain away from 2 (design notes,
       top-plate dummy). The part stays unbuilt and is listed in ``signoff/pending``.
     - ``sampler_top_plate_dummy`` in ``signoff/pending``; ``input_gain_stage``.
   * - S5
     - No bench moved the input during p1, and the p1d gate on x1 was 1.8 kohm mid-rail at
       slow, so the sampling delay depended on the signal.
     - serious
     - The x1 and x3 switches are boosted NMOS (``basim_sampler_bottom``), whose delay is
       flat over the swing. A tracking testbench drives a 4.6 MHz full-scale sine.
     - ``track`` at slow and fast (``track_residual``).
   * - S6
     - The amplifier's first-stage common-mode loop is never opened, and the loop gain is
       read only with the outputs at vcm.
     - minor
     - Not built in this release. Listed in ``signoff/pending``.
     - none yet
   * - S7
     - The recorded trim cases are of an earlier core and all chose the best code.
     - minor
     - Not built in this release. Listed in ``signoff/pending``.
     - none yet
   * - S8
     - The datasheet mixed runs, and the reltol check left out trim and the model.
     - minor
     - Not built in this release. Listed in ``signoff/pending``.
     - none yet
   * - S9
     - The crossings lack sf and fs.
     - minor
     - Not built in this release. Listed in ``signoff/pending``.
     - none yet
   * - S10
     - CI's cost depends on the machine: 109 core-minutes on one 8-core machine were 362
       on another, about 180 minutes on 2 cores of that speed against 120.
     - serious
     - The counter flops lost their keepers (146 devices in the generator instead of
       178), startup stops after 14 conversions, the whole-stage power, startup, trim and
       tracking runs bound their step at 400 ps, the output-load fault is aimed at a
       stability row, and every bench prints its conversions and seconds per conversion
       (design notes, whole-stage conversion cost). See P1 for the budget.
     - ``.ci/run`` prints its wall and CPU time; the README gives each bench's share.
   * - S11
     - The documents gave the common-mode margin and loop gain as met, and left unsaid
       that reset needs ck running and the next stage must let go before p2 falls.
     - serious
     - Datasheet, README, pending say so.
     - pending: ``cm_inner_loop_stability``, ``phases_reset_stopped_clock``

Review of the plan change for the whole-stage rows
--------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - P1
     - A 100 core-minute target here is about 330 on the slower machine, and the changed
       plan asked for 420 to 480 whole-stage conversions.
     - serious
     - 75 core-minutes as printed here, no run over 10 minutes of one core, a budget of
       280 whole-stage conversions, and every bench prints its conversions.
     - ``.ci/run`` prints its wall and CPU time; README shares. This replaces the 150
       core-minute budget of R3-2.
   * - P2
     - A tracking bench that compares each residue with the same input held still counts
       the sampler's linear lag (43 mV at slow) and digit changes near the thresholds as
       error.
     - serious
     - Each sample is rebuilt as (res + D VDAC)/2 with the stage's own digit and fitted by
       a sine at the known frequency. The DAC gain, which production trim sets and this
       run does not, is fitted with it. The delay and droop are printed.
     - ``track`` (``track_residual``); ``tests/test_track_measure.py``.
   * - P3
     - Rest terms fitted at each corner's production conditions still let an ideal law
       pass.
     - serious
     - Not built in this release (with S2). Listed in ``signoff/pending``.
     - none yet
   * - P4
     - Two ramp points lie 5 mV from the thresholds, so a nominal-threshold digit can
       differ from the stage's own.
     - serious
     - The trim testbench replays the stage's own digit at each point into the core
       testbench's forced digits where the two are compared. The model's part is not built
       in this release (with S2).
     - ``trim`` (``core_stage_agreement``); the model's part is listed in
       ``signoff/pending``.
   * - P5
     - C2's charge is frozen as pd falls, 0.81 to 1.38 ns before the selects fall, so a
       decision landing between the two moves x1 while gn floats.
     - serious
     - The decision latch closes as pd falls; the model takes the level at pd's fall; the
       SDC times the latch from pd.
     - ``logic`` (``logic_bench``) with decisions between pd's and pdd's falls; ``flow``.
