===================================
Trip bench stopped on a tiny step
===================================

The trip bench stopped at random points of its ramp with "Timestep too small
... trouble with node vin", later "vref" or "clk", each about 0.27 ns after a
rising clock edge, while the comparators regenerate.

Cause
=====

Two things were found. The comparator outputs were first loaded with small
cap_cmim devices, whose 55 mohm series resistor puts a femtosecond time
constant into the netlist. The run still stopped with those loads replaced by
the kit's cparasitic wire loads, and with ideal vin, reference capacitor, tap
capacitors or branch resistors in turn. It stopped only with vntol = 100 uV and
chgtol = 0.1 fC (taken to speed the runs up), and with the trapezoidal method.
The nodes named are the stiffest ones (a 200 ohm clock feed, a cap_cmim node),
not the cause.

Fix
===

The configuration keeps ngspice's default vntol, abstol and chgtol, with the
Gear method and reltol = 1e-3, and the trip bench loads the comparator outputs
with cparasitic. A hand run of the first 600 ns of benches/trip.sp at typ
(schematic, ideal vin) that had stopped at 18 ns then ran through, and the
whole trip bench ran in ``signoff sim signoff/maedro.toml trip --corner typ``
and in the full ``signoff run``.
