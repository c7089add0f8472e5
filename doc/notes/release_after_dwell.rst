=========================================
Release overshoot after a short dwell
=========================================

With the capture moved to the next rising edge, the load-step bench with the
load released 20 and 27.5 ns after a rise to 16 mA gave an overshoot of
127 mV at typ, above the 120 mV limit, with hi already acting on every
capture (``signoff sim signoff/maedro.toml loadstep --corner typ``,
schematic). On the extracted core it gave 134 mV.

Cause
=====

A per-capture trace of the extracted run (decisions at each clk_g edge and
the code from on[], separate run of the same deck to 130 ns) showed three things.
lo1 added three and lo2 six, as intended. The lo2 tap, which lags a vout
rising at 6 mV/ns, still read below lo2 at the sample after the six-move had
landed, and the one-capture guard let lo2 add six more. The one-switch rule
then added while vout recovered. The code reached 15 against about 8 for
16 mA, and the release 20 ns after the rise found 31 mA of switches on a
1 mA load. The loop model, with ideal thresholds, showed the windup but not
the second six-move.

Fix
===

The controller rules changed as doc/controller_timing.rst (section 2) lists:
hi halves the code on every capture, and the guard holds lo2 for two
captures. A hold of the one-switch rule's +1 after a fast up-move was also
tried, ended first when lo fell and then when lo1 fell, and was dropped,
because either form let vout settle below the target where no rule acts
(slow_hot at 16 mA, and sample 3 of the mismatch run, 45.8 mV low). The
release then overshot at most 105.3 mV at typ on the schematic
(``signoff sim signoff/maedro.toml loadstep --corner typ --schematic``, with
the +1 hold ended on lo1 it was 97.0 mV), against the 120 mV limit.
