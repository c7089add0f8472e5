===============================
Transient step held at 20 ps
===============================

The first trip bench ran for more than 10 minutes on 3.2 us of the sense core
and was stopped by the sign-off time-out.

Cause
=====

ngspice takes the maximum time step from the print step when none is given, so
``.tran 20p`` held every step at 20 ps, about 125 steps a clock, where the
circuit is quiet for most of each cycle. With reltol = 1e-4 each step also
needed about four Newton iterations of some 250 PSP devices.

Fix
===

Every bench now prints at 250 ps, which leaves the step to the truncation
error, and the configuration sets reltol = 1e-3 with the Gear method. On a
hand run of the first 40 ns of benches/regulation.sp at typ (schematic) the
step count fell from 2376 to 1170 and the CPU time from 24 s to 16 s. Looser vntol, abstol and chgtol
were tried as well and dropped (see the note on time steps too small).
