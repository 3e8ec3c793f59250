# Decision latched as pd falls

**Seen.** In the design review ("Review of the signed-off stage", S3, and the review of the plan
change after it, P5). The logic registered the comparators at p2, and the selects followed the
comparators until pdd fell. Given two conversions whose decision lands after pdd falls, the logic
testbench reported a residue of 0.600 V at vin 0.300 V with D = +1 (0.100 V expected), on the RTL
and the kit cells alike.

**Cause.** C2's charge is frozen when the gp/gn reset opens as pd falls, 0.81 to 1.38 ns before
the selects fall. A decision that lands after pd's fall either moves x1 while gn floats (before
pdd falls) or reaches only the code register (after pdd falls). Either way the code is one VDAC
away from the level on C2. The stage model had no pd input and took the last select raised, so
the testbench could not see the first case.

**Fix.** The comparator outputs pass a latch (two sg13g2_dlhq_1) that is transparent while pd is
high and closes as pd falls. The selects are decoded from the latch and gated by pdd and rst_n as
before, and the code register takes the same latched levels when p2 rises. The stage model now
has a pd input and takes the select that is on as pd falls.

| decision lands | selects while pdd is high | code | level on C2 |
|---|---|---|---|
| before pd rises | the decision | D + 1 | D |
| while pd is high | sz, then the decision | D + 1 | D |
| after pd falls | sz | 1 | 0 |

A late decision therefore costs nothing as long as residue and code agree. Only an input close to
a threshold is slow to decide, and there D = 0 leaves a residue near +-0.25 V, which the
redundancy covers.

The latch has no reset. The phase generator holds p2 low in reset and runs p1 and pd before the
first p2, so the code register never takes an unloaded latch, and rst_n forces the selects and
the code on its own. The reset test drives pd unknown in reset and still sees no unknown output.

## Timing

pd is a clock in `logic/flow/basim_logic.sdc`, with its edges taken from the slot plan. With the
SDC's decision allowance the comparator outputs arrive after pd has opened the latch, so OpenSTA
reports the latch's data pins as borrowing, with a slack of exactly zero. The flow script prints
the borrow against its limit at each corner, and that margin is what we watch.

The numbers that follow the slot plan are the first counts of p1, pd and p2 (0, 3 and 4 now) at
the head of the SDC. From them come the edges of p1 and pd, p2's width, the window of the
comparator outputs (from p1's fall plus the p1d lag and the 6 ns decision allowance, until p1
rises again), pdd's rising edge, the time at which the code is read and the latest release of
rst_n (p2's first slot after count 0, 50 ns now). The period (eight slots), the edge lags of the
phase generator, the 1.5 ns from pdd's fall to p2, the 0.8 ns by which the selects must lead p2
and the 1 ns that a reset pulse outlasts p2 do not depend on the slots. If pd moves to counts 2
and 3, pd_first becomes 2, p1 ends a slot earlier and the latch is open 23.6 ns instead of
11.1 ns.

| flow run (`signoff sim`, tt) | slow Liberty | fast Liberty |
|---|---|---|
| latch borrow, of its limit | 5.58 of 11.03 ns | 5.65 of 11.07 ns |
| worst setup slack outside the latch (pdd to sp) | 0.12 ns | 0.40 ns |
| worst hold slack | 0.50 ns | 0.15 ns (code outputs) |

The router left no violation and the kit deck no marker outside the chip-level density rules.

Note that the latch takes the new decision only when pd rises, so until its output settles it
still shows the last conversion's level, and pdd's lag is what keeps a stale select off. In the
routed block the latch output settles 0.58 ns after pd at the slow Liberty corner (0.25 ns of it
the clock buffer) and 0.25 ns at fast. The whole-stage ramps with this change read pdd lags of
0.76 ns at slow and 0.46 ns at fast, so there is margin, but at the 0.3 ns floor of the
pdd_delay row a stale select could show for a few tenths of a nanosecond at slow. The gp/gn
reset is still closed then, so it would cost settling time in pd rather than accuracy. In those
ramps (`signoff sim` at tt, slow and fast, extracted core) no select other than the right one
rose above 5 mV during pdd in any of the 18 conversions of each corner.

## Testbench

The logic testbench now lands decisions between the falls of pd and pdd, after pdd's fall and
after p2 rises, 36 conversions at the nine levels, and 200 random conversions spread their
decisions from 0.1 to 15.1 ns after p1 falls. It checks the selects, the code and the model's
digit against the comparator levels held as pd falls, requires sz and code 1 after a late decision,
and holds the residue to the code as well as to the held levels. With this testbench the decode
as it was before the change fails 185 checks, and a latch that closes on pdd instead of pd fails
110 (RTL, run here once each on a copy). The planted fault that drops the upper comparator's
priority fails 24.

## Whole stage

The same ramps still convert with this change: 0 bad points at tt, slow and fast, with the gp/gn
reset opening 1.01, 1.38 and 0.80 ns ahead of the selects' fall and p2 rising 1.15, 1.19 and
1.07 ns after it (rows reset_before_selects and selects_before_p2, at least 0.3 and 0.8 ns).
