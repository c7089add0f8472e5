==================================
Wake peak above 0.95 V in the model
==================================

With the wake ramp ended by the first sample with lo low or hi high, the loop
model peaked at 0.951 V at typical and 0.958 V at fast_cold, for every M from
1 to 8 (doc/loop_model.rst, section 5.1).

Cause
=====

At the fast corners the ramp reaches 0.9 V with about five units and the P
segment on, so vout rises at about 15 mV/ns as it crosses lo. hi then removes
switches only after the next sample and the controller latency of 1.7 ns.

Fix
===

The ramp now ends on the first sample with lo1 low or hi high, and that edge
removes six switches and sets the guard. The wake finishes on the one-switch
rules and the P segment from dV1 below the target. The model's worst wake over
1, 2 and 16 mA, starts from 0 and 0.3 V and eight clock phases then peaked at
0.926 V, and the regulation bench at typical peaked at 0.905 V (schematic).
