=====================================
Ladder taps after a short en glitch
=====================================

A short en glitch at 8 mA peaked at 0.963 V at typ in an earlier check of the
landed design, with a held-out sequence of en toggles at irregular phases. The
first capture that acted after en returned read hi high while vout stood
46 mV below the target. The wake then ended at code 0, and lo1 and lo2 added
nine switches from a deep droop, which the loop carried past the target.

Cause
=====

The ladder's power-down switch opens while en is low, so no current flows in
the ladder and every tap floats up towards vout. When en returns, the taps
take several nanoseconds to come back. A copy of the glitch bench at typ with
8 mA and en low from 130.9 to 133.7 ns, run by hand with the taps saved
(extracted core, before the fix), gave these errors of the t_0 tap at the
sampling edges, referred to vout:

==============================  ===========================
Edge after en rises             t_0 error at the sample, mV
==============================  ===========================
before the glitch               +5 to +7 (lag of a falling vout)
first, 1.5 ns after en          +60
second, 4.0 ns after en         +17
third, 6.5 ns after en          +7
==============================  ===========================

The first edge after en can come at any time after en rises, because the
clock gate opens on the next low phase of clk. With a two-stage reset
synchroniser the first capture that acts reads the evaluation of the second
edge, which can start only 2.5 ns after en, while the taps still read vout
high by more than 15 mV. A wake exit on hi, or on lo1 read low, then acts on
a decision that does not describe vout.

Fix
===

The reset synchroniser has three stages (``rtl/controller.sv``), so the first
capture that acts reads the evaluation of the third edge after en, which
starts at least 5 ns after en. The loop model follows the same count. The
bench ``benches/glitch_8ma.sp`` drops en for 3.3 ns across an edge and for
1.1 ns within a low phase at 8 mA, and holds the peak and the recovery to
the rows glitch_peak_8ma and glitch_recovery_8ma at typ, fast_cold and
fast_hot.
