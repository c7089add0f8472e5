=====================================
16 mA ripple on the drawn sense core
=====================================

With the drawn sense core in the loop, the regulation bench gave 43.1 mV of
ripple at 16 mA at fast_cold, 37.4 mV at slow_hot and 53.6 to 100 mV at
fast_hot, against the 40 mV row (``signoff sim signoff/maedro.toml
regulation``, one corner a run). The schematic core had given 26.3, 21.7 and
24.2 mV there (make check of the previous landing).

Cause
=====

Two things were found in copies of the fast_hot run folder, run by hand with
ngspice, that saved the comparator outputs and the switch code.

The 16 mA window started 60 ns after the 8 to 16 mA step and took in the end
of the step's settle. After the step the code climbs at one switch every
second clock and vout overshoots by 30 to 34 mV. On the drawn core the hi trip
point lies 1.5 to 2.0 mV below its target at typ and fast_hot, where the
schematic core's lay 1.7 to 2.5 mV above it (doc/comparator.rst, section 7).
So hi can fire on that overshoot, halve the code, and set off a lo1 move,
after which the loop needs about 90 ns to settle.

At fast_hot the loop then runs a slow orbit at 16 mA with no fast move: the
code swings between 1 and 6 switches and vout between 0.868 and 0.933 V, with
a period of about 50 ns. At this corner a single switch carries about 4 mA, so
16 mA needs only three to four. The schematic core orbits at 24 mV there. The
reason for the larger orbit with the drawn core was not found. In edited
copies of the fast_cold run folder, run by hand, removing the tap nets' wiring
from the extracted netlist did not change the ripple
(43.1 mV), and removing the comparators' internal wiring made it worse
(104 mV with 17 fast moves).

Fix
===

The 16 mA window of benches/regulation.sp starts 100 ns after its step, and
the run ends at 870 ns. The ripple rows are steady ripple, and the 1 and 8 mA
windows keep their 60 ns. With that window fast_cold gives 25.4 mV and slow_hot
14.9 mV at 16 mA, with no fast move (make check of this landing).

fast_hot stays open. The four recorded runs of the regulation bench there on
the drawn core, each with a change to the drawing or the window, gave:

==============================================  ===========  ==========
Drawing and window                              16 mA, mV    fast moves
==============================================  ===========  ==========
tap tracks equal, window 60 ns after the step   53.6         0
same, a run before the tap fix                  100.3        9
latch pair flipped, window 100 ns after         100.4        7
final drawing, window 100 ns after              68.6         1
==============================================  ===========  ==========

Both rows (ripple_16ma and ripple_without_fast_shift) are listed in
signoff/pending at fast_hot. The hi trip point's distance from the step
overshoot is entered in the design review (finding 23).

Cause and fix, found later
==========================

The slow orbit at fast_hot comes from the taps' lag of 1.2 to 1.5 ns at that
corner (doc/notes/model_tap_lag.rst). Every decision of the one-switch loop
and of the P segment arrives late, and where one switch carries 3.6 mA the
rule d moves at every second clock and the two-unit P segment overshoot the
target on both sides. The loop model with the lag gives 145.5 mV at fast_hot
after the 8 to 16 mA step with the rules of that time. Rule d now acts every
fourth capture, and with the other rules of doc/controller_timing.rst,
section 2, the regulation bench at fast_hot gave 20.5, 15.8 and 10.4 mV in its
three 16 mA windows with no fast move (extracted core, ``make check`` of this
landing). Both rows are met and have left signoff/pending.
