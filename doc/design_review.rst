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
       DAC step units, both sized from the o1 capacitance estimate.
     - ``skew`` adds a minimum MIM on o1 and on x1 and prints the gain slope
       (``o1_gain_slope_pct_per_ff``, ``x1_gain_slope_pct_per_ff``); ``gain``. The o1 slope
       is first order (about -0.048 % per fF at every corner), because C1' is a MIM and
       does not follow an added capacitance. The residue gain reads +1.0 % at slow, so the
       cancellation does not yet hold to 1 fF at every corner; ``residue_error`` is pending.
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
     - ``trim`` (``steps_from_best``) and ``tests/test_trim_procedure.py``.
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
       real: with the production code the residue error is 0.32 % FS at slow (0.084 % FS at
       fast), and the row is pending.
   * - R2-2
     - DAC selects gated by pd turn off on the same edge that opens the gp/gn reset, so the
       order depends on gate delays.
     - serious
     - The logic gates the selects with pdd, and the phase generator raises p2 only after a
       delayed pdd has fallen.
     - ``ramp`` at every corner reads the edges of every conversion: rows
       ``reset_before_selects`` (at least 0.3 ns), ``selects_before_p2`` (at least 0.8 ns),
       ``phase_gaps`` (at least 0.8 ns) and the p1d and pdd delays (0.3 to 1 ns).
