================
Crossed corners
================

1. Crossings
============

The five locked corners move supply, temperature and passives together with
the process. The specification's ranges also allow the crossings below, which
were run once, outside CI, with each block's shortest bench
(``make -j2 crossed``, configuration benches/crossed/crossed.toml).

==============  =======  ======  =====  =========  ==================================
Crossing        Process  Supply  Temp   Passives   Why
==============  =======  ======  =====  =========  ==================================
slow_cold_high  ss       1.32 V  -40 C  wcs        slow and cold at the high supply
fast_hot_low    ff       1.08 V  125 C  bcs        fast and hot at the low supply
slow_hot_bcs    ss       1.08 V  125 C  bcs        passives against the transistors
fast_cold_wcs   ff       1.32 V  -40 C  wcs        passives against the transistors
==============  =======  ======  =====  =========  ==================================

2. Results
==========

The table gives the figures of each bench at each crossing (schematic of the
sense core and of every block, with the 8 pF reference decoupling and the
controller of doc/controller_timing.rst). The limits are those of the locked
rows and of the project's rows: decision at most 0.9 ns, trip errors within
±6 mV, power-down current at most 30 µA and DC error within ±25 mV.

==============  ===========  =========================  ============  ==============
Crossing        Decision,    Trip error hi / lo / lo1   Power-down    DC error at 2
                ns           / lo2, mV                  current, µA   / 16 mA, mV
==============  ===========  =========================  ============  ==============
slow_cold_high  0.409        +1.7 / −0.3 / −0.3 / −1.3  6.0           +3.3 / −0.5
fast_hot_low    no value     +2.2 / −0.8 / −0.5 / −1.0  10.7          −0.3 / −2.4
slow_hot_bcs    0.757        +2.2 / −0.3 / −0.8 / −1.8  5.0           −0.7 / +3.4
fast_cold_wcs   0.281        +0.5 / −0.5 / 0.0 / −0.5   6.2           −0.7 / −0.6
==============  ===========  =========================  ============  ==============

The power-down figures come from the first round of these runs, made before
the comparator's estimated wire loads were taken out and the reference
decoupling went to 8 pF. Neither is in the power-down path, since the clock
gate holds the comparators in precharge.

3. Failure
==========

At fast_hot_low the comparator bench gets three of its eleven ±1 mV decisions
wrong: after the three decisions for −1 mV, q stays low for every later
+1 mV input, so the decision times have no value. The differential input at
those edges is 0.59 to 0.67 mV after the bench's own kickback residue, so the
comparator holds a memory of the last decision of about 0.6 mV or more at
1.08 V and 125 C on ff devices. The trip bench at the same crossing gives trip
errors within 2.2 mV and a lo hysteresis of 0.8 mV, so the loop's thresholds
hold there. Every other bench meets its limits at every crossing.

The miss was a systematic offset, not a memory, and so was a later miss of
the drawn comparator at this crossing (doc/notes/crossed_comparator_memory.rst).
The schematic of this run, with the 0.5 µm XME2, trips at +0.88 mV at this
crossing in both directions of a slow ramp with an ideal reference. The
crossing is now a corner of ``signoff/sense_core.toml``, where the drawn
comparator of the present sizes decides within 0.530 ns with no follow error
(row decision_drawn) and reads −0.52 mV without mismatch in the offset bench,
and the trip bench holds trip_lo there. ``make crossed`` was not run again for
the present sizes, so the table above is that of the earlier comparator.
