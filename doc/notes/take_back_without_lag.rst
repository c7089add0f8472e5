============================================
First take-back rules chosen without the lag
============================================

The first change of the rules after the full-step orbit was chosen on the
design-time loop model, before the taps' lag was in it: hi removed six
switches on every capture, rule t took three back on the first capture with
lo low, and rule d kept N_I = 2. On that model every row was met.

Two hand runs of the whole macro with that controller (extracted core, copies
of run folders with the decisions and the code saved) showed otherwise:

- typ, settled 1 to 16 mA step: after the take-back the code still stood one
  switch above the load, vout crept up to hi, and hi cut twice, from 8 to 2
  and to 0, on a decision sampled before the first cut had reached the tap.
  The orbit decayed within about 150 ns this time, with troughs of −64 mV.
- slow_cold, 2 to 16 mA step and then a 100 mV supply step up: lo2 fired
  three times in the droop, because each new sample still read below the
  lo2 trip point while vout was already rising, and the code reached 24
  against about 15. hi then cut on five captures in a row. The loop kept an
  orbit of −76 to +84 mV (build/hand/supply_sc).

Cause
=====

Each tap follows vout 1.2 to 2.0 ns late (doc/notes/model_tap_lag.rst). A
decision that ends a droop or an overshoot comes one sample later than the
design-time model expected, so every rule that acts on consecutive samples
acts once too often.

Fix
===

The rules were chosen again on the characterised model with the lag
(doc/loop_model.rst, section 3.5): hi holds for two captures after its cut,
the guard on lo2 lasts three captures, the take-back doubles after two fast
up-moves, and rule d acts every fourth capture. A hand run of the slow_cold
case with a hold of two alone still let lo2 fire three times (build/hand/
supply_sc_hh2), which the longer guard and the doubled take-back answer. The
regulation bench now carries both histories at every corner.
