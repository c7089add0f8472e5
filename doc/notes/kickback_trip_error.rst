=======================================
Trip points 13 to 18 mV low from kick
=======================================

The first regulation runs (``signoff sim signoff/maedro.toml regulation
--corner typ``, schematic) held vout 16 to 28 mV below 0.9 V, and the trip
bench at typical placed every comparator's trip point 13 to 18 mV low, with the same
sign for hi (tap on inp) as for lo (tap on inn). An offset of the comparator
itself would change sign between the two.

Cause
=====

Each reference input had its own rppd branch equal to its tap's Thevenin
resistance, from one 2 pF reference node. The four taps, though, sit on one
ladder and are kicked together, so their common charge leaves only through the
long sections to vout and ground, about 0.75 ns against 0.24 ns on a
reference branch. At the next decision the taps kept more of the precharge
kick than the references. A 20 pF reference node made it worse (30 mV), since
its own slow bump had been cancelling part of the error.

Fix
===

The reference inputs now hang on a replica of the ladder whose two ends are
tied to the reference node (spice/sense_core.spice, reference_ladder). It
carries no DC current, so every reference input sits at vref, and each sees
the same network as its tap. A shortened copy of benches/trip.sp (ramp from
0.85 to 0.91 V and back over 1.2 us, typ, schematic) moved the lo and lo1 trip
errors from -16.3 and -13.4 mV to +0.6 and +0.9 mV. The whole trip bench then
gave +1.7, +3.5, +2.1 and +1.8 mV for lo, hi, lo1 and lo2
(``signoff sim signoff/maedro.toml trip --corner typ``, schematic), and the
regulation bench's mean error at 8 mA went from -16.4 to +2.2 mV.
