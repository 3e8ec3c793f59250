# Core testbench run time

The settle and trim testbenches were the most expensive rows after the whole-stage decks
(about 23 and 28 core-minutes over the three corners).

**Settle.** The reference run stretches every phase four times, and it used to stretch the
warm-up conversion as well, which is never judged. The deck now writes its phases as PWL
sources with the stretch as a parameter of every conversion after the first, so the
reference runs the warm-up at the nominal rate and only the six judged conversions slowly.
Both runs also start from a converged operating point now instead of the transient
fallback. At tt the four settle runs (two temperatures, 10 and 20 MS/s) took 1 min 55 s of
one core together.

**Trim.** Each of the eight production runs and the corner run bounds its time step at
500 ps instead of 200 ps. On a 13-conversion run at tt no residue moved by more than 8 uV
(0.0008 % FS), and the run took a quarter less time. Every figure the testbench printed
before is still printed, from the same runs. With two runs at a time it took 3.1, 3.5 and
3.5 core-minutes at tt, slow and fast.
