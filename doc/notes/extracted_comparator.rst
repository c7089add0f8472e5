==========================================
Drawn comparators too slow for the loop
==========================================

The drawn sense core passes DRC and LVS, but on its extracted netlist the lo
comparator took 1.48 ns at slow_cold to decide 1.25 mV at vout (1 mV at the
tap), against 0.76 to 0.78 ns for the schematic core and the 0.9 ns budget.
After one falling decision it no longer followed rising ones, even at 2.5 mV.
The check was a separate deck made from the trip bench's run folder, with vout
stepped around the measured lo trip point in the order + + + − − − + − + − +
(``signoff sim signoff/sense_core.toml trip --corner slow_cold`` for the
folder and the trip point, then ngspice on the edited deck). With the extracted
core in the loop, the regulation bench at slow_hot gave 58.7 mV of ripple and
23 fast shifts at 8 mA, where the schematic core gives 29.8 mV and none.

Cause
=====

Magic's extraction puts about 30 fF of wiring on sp and sn and about 35 fF on
lp and ln of each comparator, where the schematic had estimated 1.5 to 2 fF.
Removing the 80 wiring capacitors of the lo comparator's internal nets from the
extracted netlist brought its decision back to 0.67 to 0.78 ns, so the whole
difference is wiring.

A second drawing with compact rows and mirrored routing cut the wiring to 12,
10 and 12 fF on sp and sn, lp and ln, and the tail. It followed every
decision, but still took 1.08 to 1.17 ns at slow_cold, and its routing
imbalance moved the trip points by up to 8.7 mV at typ and 7.0 mV at
fast_hot, past the ±6 mV rows. It was not kept.

Status
======

The first drawing stays, signed off for DRC, LVS and its trip point in
signoff/sense_core.toml, and the loop benches run the schematic of the sense
core. A drawing that reaches the 0.9 ns budget needs about 4 fF or less on
each of these nets, by estimate, which the row-and-channel style of the
script does not reach. The item is listed in signoff/pending.
