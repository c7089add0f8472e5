======================================
Trip points 4.5 to 7.2 mV high, fast_hot
======================================

The trip bench at fast_hot placed every trip point 4.5 to 6.5 mV above its
design value, and trip_hi missed its ±6 mV row at +6.5 mV
(``signoff sim signoff/maedro.toml trip --corner fast_hot``, schematic). With
the comparators' estimated wire loads taken out of the schematic, the same run
gave +4.7 to +7.2 mV. slow_hot gave +0.2 to +1.2 mV and typ +1.7 to +3.5 mV.

Cause
=====

The four errors moved together, with the kick charge of the comparator inputs
(17 fC at slow_cold to 27 fC at fast_hot, comparator bench). Every reference
input draws its kick from the replica ladder, whose two ends sit on the vref
node, while the taps draw theirs from vout and ground. With 2 pF on vref, the
kick of four inputs pulls the node away from 0.72 V at each evaluation, and
the whole replica follows it, so every reference stands off by the same amount
at the decision.

Fix
===

The vref node now carries 8 pF of cap_cmim (73 µm square). The same fast_hot
run then gave +2.5, 0.0, +0.2 and -0.5 mV for hi, lo, lo1 and lo2 (scratch
copy of the schematic with only XCREF changed).
