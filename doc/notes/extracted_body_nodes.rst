=================================================
Extracted sense core thirteen times slower
=================================================

The trip bench on the first extraction of the drawn sense core stopped at its
25-minute limit (``signoff sim signoff/sense_core.toml trip --corner typ``).

Cause
=====

Magic leaves the body of each of the 204 rppd units as a node of its own that
only coupling capacitors reach (1218 of them, 42.6 fF in all), and the
extraction ties each such node off with 1e15 ohm. A 40 ns slice of the bench
took 170 s with those capacitors and 12.7 s without them (separate run of the
extracted netlist at typ).

Fix
===

``make layout`` merges each body node into the device net it couples to most
strongly, which is a terminal of its own resistor, and keeps 99.4% of Magic's
capacitance (``layout/merge_bodies.py``). Both configurations simulate that
netlist through the ``extracted`` key of the sense core. The trip bench at
typ then ran in 324 s, against about 230 s on the schematic, and gave the same
trip errors as the hand-edited netlist (lo +1.5 mV).
