=====================================
What the loop model had left out
=====================================

The loop model read the first trough of a settled 1 to 16 mA step at typ
within 6.3 mV of the transistors, but its recovery peaked at 0.929 V where the
transistors' reached 0.946 V, past the hi trip point. It showed none of the
hi and lo2 orbits that the transistors keep after that step (typ), after a
100 mV supply step at 16 mA (slow_cold) or after the regulation bench's 8 to
16 mA step (fast_hot). The runs and the comparison are in doc/loop_model.rst,
section 12.

Cause
=====

Hand runs of the extracted core that saved the decisions, the code and every
tap were compared with the model edge by edge. The switch currents agreed
within 0.5 % at every code and vout of the fast_hot orbit, and the
controller's rules, replayed on the transistors' own decisions, gave every
code of the runs. The difference was in what the comparators see.

- Each tap follows vout 1.35 to 1.75 ns late at typ (1.19 to 1.53 ns at
  fast_hot, 1.53 to 1.98 ns at slow_cold), not the 0.3 ns of one tap with its
  150 fF. The four taps share the top 15 units of the ladder, so their four
  input capacitors and comparator inputs charge through it together. On a
  recovery at 5 mV/ns lo reads vout about 8 mV low, stays high one sample
  longer, and rule d adds one switch where it would have removed one. That
  switch carries the recovery past hi.
- The ladder and the sense core draw 83 to 99 µA from vout (about 10 kΩ),
  which the model did not count. It sets the slope of vout at light load and
  so the phase of the 1 and 2 mA orbits.
- While en is low the ladder switch is open and every tap sits at vout. When
  en rises the taps fall to their share, and the comparators' kickback charges
  the reference branches, which leaves each tap 15 to 24 mV high at vout's
  scale, decaying in 8.5 to 11.3 ns. The transistors' first lo after a
  precharged start came 6 mV below the trip point for this reason.
- The decision time falls with the overdrive (0.493 ns at 1 mV and 0.399 ns at
  10 mV at the lo tap, typ), which sets when the P segment switches. The
  model bench had measured 0.549 ns, because the lag left only about 0.2 mV at
  the tap in its decision deck.
- The clock gate puts clk_g 0.21 to 0.42 ns after the clk source, which moves
  every sample against the load and supply steps.
- The transistor benches start with every SR latch high, so the P segment
  conducts from the moment en rises. The model had started with lo low.

A held input showed no error at the tap that depends on the last decision
(under 0.1 mV at typ), so the comparators' memory was not a cause.

Fix
===

Each of these is now a term of the model (doc/loop_model.rst, section 1),
measured by the model bench at its corner from one new deck of the sense core
and a decision deck that holds 1 and 10 mV at the tap, and carried in the
characterisation file. With them the model tracks the transistors from the
bench start through the wake and the 1 mA orbit at typ and shows the same
orbit after the step (109.8 against 109.9 mV). At fast_hot and slow_cold it
shows the transistors' orbits when started from their state before the step
(68.9 against 68.7 mV, 135.4 against 138.5 mV). From the bench start it
reaches those steps in another phase of the light-load orbit and stays quiet,
because a decision a fraction of a millivolt from its trip point goes the
other way. The orbit itself is a design failure, listed in signoff/pending
(lock_in_after_full_step, supply_step_lock_in), and is not fixed here.
