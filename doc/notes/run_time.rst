================================
Run time of the macro benches
================================

A regulation run at typ (benches/regulation.sp, 870 ns on the extracted sense
core) took 780 s of CPU in ``signoff sim signoff/maedro.toml regulation
--corner typ`` (run folder build/signoff/reg_base), about 0.9 s a simulated
nanosecond. The load-step, dc_error, glitch and quiescent benches run the same
netlist, so what is found here holds for them as well.

CPU times are the user time of the ngspice process (/usr/bin/time). They were
taken beside other simulations on the 8-core machine (a load of 5 to 10),
which moved the CPU time of one and the same deck by up to a quarter from
hour to hour. The counts of ngspice's own accounting (``.options acct``) do
not depend on the load and are given with them, and the gain of the settings
kept was measured on two runs made side by side.

1. Profile
==========

The profile was taken on a copy of that run folder in build/prof (run.sp,
cells.spice and the .spiceinit of the run), with ``.options acct`` added and
run by hand with ``SPICE_USERINIT_DIR=. ngspice -b``. The table gives
ngspice's accounting of the whole 870 ns (build/prof/full_base.log).

==============================  ===========================================
Item                            Value
==============================  ===========================================
CPU time                        755 s
Analysis time                   786 s
Timepoints                      50594, of which 13928 rejected (27.5 %)
Accepted timepoints             36666, 105 a clock on average
Newton iterations               172495, 3.4 a timepoint
Device load                     649 s (82.5 %), 3.8 ms an iteration
Matrix factor (Sparse)          75.5 s (9.6 %)
Matrix solve                    18.2 s (2.3 %)
Truncation error                25.2 s (3.2 %)
Rest, event-driven part in it   19 s (2.4 %)
==============================  ===========================================

A sampling profile (``perf record`` of the first 60 ns) splits the time by
library as follows.

==============================  ========
Library                         Share
==============================  ========
psp103.osdi (MOS model)         43.6 %
libm (mostly called by PSP)     8.8 %
r3_cmc.osdi (rppd resistors)    6.8 %
ngspice                         36.8 %
libc and OpenMP runtime         3.6 %
digital.cm and d_cosim library  0.08 %
==============================  ========

The time goes into the evaluation of the transistor models, once for every
Newton iteration. The bridges and the controller cost nothing measurable by
themselves. Their effect is indirect: ngspice cuts trtol from 7 to 1 in any
deck that holds an XSPICE device (the run log prints "Reducing trtol to 1 for
xspice 'A' devices"), so the truncation error limits the step 7 times more
tightly than in a deck of transistors alone. The steps gather around the
clock edges and the comparators' regeneration, with a median of 17 ps in the
first 60 ns. Every rejected timepoint is rejected on truncation error. With
itl4 = 20 instead of 10 the first 200 ns gave exactly the same counts, so no
step was cut for want of Newton convergence.

2. Changes tried
================

Each change was added to the ``.option`` line of a copy of the run folder and
run over the full 870 ns at typ. The table gives the CPU time, the Newton
iterations and the largest move of a printed figure against the unchanged
copy. The resolutions are 0.1 mV for the dc errors and ripples, 1 ns for the
wake time and 1 mV for the wake peak.

============================  ===========  ===========  ==========================  ==========
Options added                 CPU          Iterations   Largest figure move         Verdict
============================  ===========  ===========  ==========================  ==========
none (full_base)              755 s        172495
klu                           683 s        172480       +0.0007 mV (dc_error_8ma)   kept
xtrtol=7                      378 s        93369        ripple_16ma 9.1 to 110.2    rejected
                                                        mV, 19 fast moves
xtrtol=3                      593 s        124814       -0.129 mV (dc_error_16ma)   rejected
xtrtol=2                      635 s        138566       +0.057 mV (dc_error_16ma)   kept
xtrtol=2 klu                  562 s        138565       as xtrtol=2                 kept
method=trap                   587 s        129773       +0.028 mV (dc_error_8ma)    rejected
method=trap klu               456 s        129773       as method=trap              rejected
method=trap xtrtol=2 klu      462 s        110578       ripple_16ma 9.1 to 109.5    rejected
                                                        mV, 19 fast moves
itl4=20 (first 200 ns)        163 s        35936        none, same counts           no effect
============================  ===========  ===========  ==========================  ==========

The rows were run in groups of two or three at different hours, so their CPU
times compare only roughly. The iteration counts compare exactly.

KLU gives the same timepoints as Sparse, factors the matrix in 43 s instead
of 76 s and solves it in 10 s instead of 18 s. Its figures differ only in the
round-off. With KLU the operating point prints a warning that V(i1,c) and
V(i2,c) exceed vmax once for each rppd instance, on the first Newton
iterations. The operating point it reaches is the same as with Sparse to
within 1e-14.

xtrtol = 7, the SPICE default, halves the iterations, but the 8 to 16 mA step
then leaves the loop in the hi and lo2 orbit of about 110 mV, the orbit of
doc/notes/lock_in_after_full_step.rst, and the 8 mA window already differs
(ripple 33.9 instead of 24.3 mV). The trapezoidal method with xtrtol = 2 does
the same. The loop holds more than one orbit at 16 mA, and the step into the
window picks one from a state that any change of the time step shifts. These
settings were rejected for that reason, and because the orbit they found is a
design problem that the time step must not decide. xtrtol = 3 moved the 16 mA
dc error by 0.13 mV and was rejected.

The trapezoidal method alone kept every figure, but a copy of the trip bench
run at typ with ``method=trap klu`` stopped at 73 ns with "Timestep too
small ... trouble with node vin" (build/prof/trip), as in
doc/notes/timestep_too_small.rst. It would have to be kept out of the
sense-core decks and of the model bench's trip and decision decks, which take
the same header, so it was rejected.

Left unchanged:

- The bridges. Their breakpoints come from the real transitions of clk_g, of
  the decisions and of the code, and the event-driven part takes 0.1 % of the
  time. Their delays and edges are the Liberty figures of
  spice/maedro.spice.
- The .save lists and interp. A signoff run writes no raw file and keeps four
  vectors in memory, which costs nothing measurable.
- The print step and the maximum step (250 ps). The median step is 17 ps, so
  the maximum step rarely limits it.
- vntol, abstol and chgtol, which doc/notes/timestep_too_small.rst found to
  stop the trip bench when loosened.

3. Result
=========

The configuration now runs ``method=gear reltol=1e-3 rshunt=1e12 klu
xtrtol=2`` (signoff/maedro.toml), and signoff/sense_core.toml adds klu only,
because its decks hold no XSPICE device. The table compares every printed
figure of the regulation bench at typ from signoff before and after
(``signoff sim signoff/maedro.toml regulation --corner typ``, run folders
build/signoff/reg_base and build/signoff/reg_new).

====================  ===========  ===========  ===========
Figure                Before       After        Move
====================  ===========  ===========  ===========
wake_time_ns          135.205      135.220      +0.015 ns
wake_peak_v           0.916152     0.916088     -0.06 mV
dc_error_2ma_mv       0.506        0.537        +0.031
dc_error_1ma_mv       3.249        3.280        +0.031
dc_error_8ma_mv       0.681        0.719        +0.038
dc_error_16ma_mv      0.807        0.864        +0.057
ripple_1ma_mv         11.243       11.212       -0.031
ripple_8ma_mv         24.311       24.264       -0.047
ripple_16ma_mv        9.139        9.083        -0.056
fast_shifts           0            0            0
CPU time              780 s        383 s
====================  ===========  ===========  ===========

The two signoff runs ran at different loads of the machine, so their CPU
times overstate the gain. Run side by side by hand, the same two decks took
604 s and 452 s of CPU (build/prof/pair_base and pair_new), 25 % less, with
20 % fewer Newton iterations (172495 and 138565) and each iteration 7 %
cheaper.

The settings were checked on the load-step bench at fast_cold
(``signoff sim signoff/maedro.toml loadstep --corner fast_cold``, run folders
build/signoff/load_fc_base and build/signoff/load_fc_new).

============================  ===========  ===========  ===========
Figure                        Before       After        Move
============================  ===========  ===========  ===========
undershoot_mv                 56.757       56.694       -0.063
overshoot_mv                  113.774      113.770      -0.004
undershoot_without_fdr_mv     57.791       57.800       +0.009
overshoot_without_fdr_mv      79.960       79.995       +0.035
CPU time                      752 s        367 s
============================  ===========  ===========  ===========

The trip bench at typ, which only KLU changes, gave the same figures to the
last printed digit and took 231 s of CPU instead of 278 s (build/prof/trip
against build/signoff/trip_base).

Four more benches ran once with the new settings, as a check that they run
through, and gave the README's figures to within one unit of their last digit:
powerdown at fast_hot 12.87 uA, glitch_1ma at typ 0.9095 V and +3.64 mV,
quiescent at typ 415.5 uA, and the drawn comparator of
signoff/sense_core.toml at slow_cold 0.885 ns (build/signoff/pd_new, gl1_new,
q_new and cmp_core_new).
dc_error, glitch_16ma, the other corners of the regulation and load-step
benches and the whole of make check were not run with the new settings.

The model bench at typ (``signoff sim signoff/maedro.toml model --corner
typ``, build/signoff/model_new) ran through with the new header and met its
row: 6.88 mV of model error, the transistors' undershoot 64.03 mV against 63.4
mV in the make check of the README. Its step deck, run by hand with the old
and the new header (build/prof/model_step), gave 63.42 and 64.03 mV. The
deepest trough is the first one after the step with the new header and the
second one with the old, and the first trough moved from 61.28 to 64.03 mV,
because the step meets the 1 mA orbit (11 mV peak to peak) at another phase:
vout at the step is 0.9077 V with the old header and 0.9034 V with the new.

4. Time limits
==============

Every ``minutes`` of signoff/maedro.toml and signoff/sense_core.toml is about
three times a run's CPU time with these settings. Most benches were not run
again, so the time is estimated from the worst run of each bench in README
section 5 (a clean-clone make check with every core busy), times 0.75 for the
macro benches and the model bench (the side-by-side regulation runs above) and
times 0.85 for the trip and comparator benches, which gain from KLU only. The
flow and the controller's benches do not run ngspice and keep three times
their own time.

=================  ===============  ==============  =========
Bench              README, worst    Estimate        minutes
=================  ===============  ==============  =========
regulation         16.4 min         12.3 min        37 (60)
loadstep           16.2 min         12.2 min        37 (45)
dc_error           8.0 min          6.0 min         18
glitch_1ma         7.2 min          5.4 min         16
glitch_16ma        12.3 min         9.2 min         28
quiescent          7.2 min          5.4 min         16
powerdown          1.0 min          0.8 min         3
trip               8.1 min          6.9 min         21 (15)
trip, sense_core   8.3 min          7.1 min         21 (15)
comparator         0.1 to 0.3 min   0.3 min         1
model              7.7 min          5.8 min         18 (30)
model_step         1.1 min          0.8 min         3
flow               5.4 min          5.4 min         16
controller, reset  0.3 min          0.3 min         1
=================  ===============  ==============  =========

The runs of this note give the check: regulation at typ took 6.4 min of CPU
in signoff, load-step at fast_cold 6.1 min and the model bench at typ 5.5 min
of wall time, all within a third of their limits.

The regulation bench then grew from 870 to 1590 ns to hold the windows after
a release, a full step and a supply step, the load-step bench from 800 to
860 ns, and the model bench took up to 9.5 min of wall time with its new
sense-core decks, so their limits were raised to the figures in brackets. The
glitch_8ma bench (420 ns) has 20 min.

5. Trip bench
=============

The trip bench ramps vout through each threshold up and down and takes the
mean of the two crossings. Its ramp went from 0.2 to 0.4 mV/ns, in 50 ns
windows, which cut the run from 880 to 480 ns. The table compares the
figures at typ and slow_cold of ``signoff sim signoff/maedro.toml trip``
(extracted core, build/signoff/trip_new) with those of the earlier make check
at typ (README of that landing). One clock now moves vout by 1 mV, so each
crossing is resolved to ±0.5 mV where it was ±0.25 mV, and the mean of the
two crossings moved by at most that much.

==========  =============  ==========  ==============
Figure      Before, typ    After, typ  After, slow_cold
==========  =============  ==========  ==============
lo, mV      +0.5           +0.0        −0.0
hi, mV      −1.5           −1.0        −1.0
lo1, mV     +0.5           +1.0        −0.0
lo2, mV     +0.2           +0.5        −0.5
CPU, min    6.6 to 8.1     3.0         2.9
==========  =============  ==========  ==============
