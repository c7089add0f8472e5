====================================================
Drawn comparator late on −1 mV at ff, 1.08 V, 125 C
====================================================

At fast_hot_low (ff, 1.08 V, 125 C) the drawn comparator, extracted, gave one
follow error in the comparator testbench. The first −1 mV decision after three
+1 mV ones came one clock late, with neg3 at 3.14 ns
(``signoff sim signoff/sense_core.toml comparator --corner fast_hot_low``).
The same deck with the same extraction gave neg3 = 2.98 ns at fast_hot (hand
run). The miss looked like a memory that builds up over several equal decisions,
since the offset testbench, whose decisions alternate, showed no hysteresis.

Cause
=====

The comparator shows no memory. The drawn comparator has a systematic offset
at this corner, and the testbench's reference node makes that offset look like a
memory.

The runs below are copies of the signoff run folders, run by hand with
ngspice. The reference feed (1 kΩ to 20 pF) is replaced by an ideal 0.72 V
source, and the tap is ramped up over the trip point and back down, one step
a clock, so each trip point follows a long run of equal decisions.

=============================  =========  ======================  ======================
Comparator, fast_hot_low       Step, mV   Trip rising, mV         Trip falling, mV
=============================  =========  ======================  ======================
schematic                      0.05       −0.20 to −0.15          −0.15 to −0.20
drawn, extracted               0.05       −1.20 to −1.15          −1.10 to −1.15
=============================  =========  ======================  ======================

The trip points are given at the tap source. Both directions agree within one
step, so a run of equal decisions leaves no memory. The drawn comparator needs
inp 1.15 mV below inn, and with the ideal reference it got every −1 mV decision
of the sequence wrong.

The testbench's reference node starts at 0.72 V. The kick (25.8 fC) then lifts
it, over about eight clocks, to Q / (2 cref) = 0.64 mV at each rising edge,
which helps the −1 mV decisions. At the first −1 mV edge the node had risen by
only 0.18 mV and the input was −1.125 mV, just short of the trip point. At the
−1 mV edges after single +1 mV ones it had risen by 0.41 and 0.49 mV and the
input was −1.37 and −1.45 mV. The offset testbench, which runs long enough
for the node to settle, read −0.52 mV, close to −1.15 + 0.64 mV.

The offset comes from the wiring of lpb and lnb. Capacitors were removed from
the extracted netlist in groups, or added, and the ramp run again (ideal
reference, fast_hot_low, 0.1 mV steps).

==============================================  ==================
Change to the extracted comparator               Trip point, mV
==============================================  ==================
none                                             −1.15
lp, ln to lpb, lnb removed (four capacitors)     −0.45
sp, sn to lpb, lnb removed                       −1.15
inp, inn, tail to lpb, lnb removed               −1.15
0.1 fF added from lp to vss                      −0.45
0.2 fF added from lp to vss                      +0.2
==============================================  ==================

lpb crosses to the SR latch on metal4 over the ln half of the StrongARM, and
lnb starts east of the tail, so it crosses neither half. The extraction gave
0.104 fF from ln to lpb against 0.039 fF from lp to lnb, and 0.543 fF from ln
to lnb against 0.506 fF from lp to lpb. ln carried 11.00 fF in all and lp
10.85 fF.

At this corner a difference between lp and ln costs about 7 mV per fF. The
tail and the input pair pull sp and sn down to 0.2 V about 130 ps after clk
crosses half supply, while lp and ln are still at 0.74 V. The pair then works
in triode and carries little of the input, and lp and ln discharge through
XM3 and XM4 at rates set by their capacitance. The latch then holds both at
about 0.47 V for some 200 ps before it resolves. The same difference costs
less at the other corners (offset testbench, table below).

The schematic's own −0.17 mV at this corner comes from two errors that
cancel. The 1 µm two-finger XME2 of the schematic puts its shared middle
diffusion on sp and both outer ones on sn, but the drawn XME2 is two mirrored
fingers. Written as two mirrored fingers, the schematic reads +0.85 mV in the
same ramp. The earlier 0.5 µm XME2 gave +0.88 mV, which is the first finding
of doc/crossed_corners.rst, section 3 (three of eleven decisions wrong with the
earlier q load, reproduced by hand). With a dummy gate on lpb that matches the
gate load of lnb (10 µm against 4 µm), it reads −0.05 mV. The lighter lpb rises
faster while lp and ln sit at 0.47 V, below the 0.49 V trip point of the
isolation inverters. A 3 µm inverter NMOS, which brings that trip point to
0.44 V, cut it to +0.35 mV.

Fix
===

In layout/sense_core.tcl, lpb and lnb now both start their metal4 run at the
mirror image of the point where lpb leaves the StrongARM, so both cross the
whole StrongARM on their way to the SR latch. spice/comparator.spice is
unchanged. The rule that carries over to other sizes is that lp and ln carry
the same extracted capacitance within 0.02 fF, couplings included, and that
every wire that crosses one half of the StrongARM crosses the other half too.

The extraction now gives 10.99 fF on lp and 11.04 fF on ln, with 0.568 and
0.571 fF from lp to lpb and from ln to lnb, and 0.116 and 0.113 fF from lp to
lnb and from ln to lpb. The wiring on lpb and lnb grows from 4.8 and 5.1 fF to
5.7 and 6.4 fF. DRC and LVS pass for both cells
(``signoff run signoff/sense_core.toml --only drc,lvs``). The same ramp at
fast_hot_low, in steps of 0.05 mV, now trips at −0.45 to −0.40 mV rising and
−0.30 to −0.35 mV falling.

The comparator testbench gives the figures below before and after the change
(``signoff sim signoff/sense_core.toml comparator``, one run a corner,
extracted). The fast_hot figures before the change come from the hand run
named above.

==============  ===========================  ===========================
Corner          decision_ns, follow_errors,  decision_ns, follow_errors,
                supply_ua, before            supply_ua, after
==============  ===========================  ===========================
typ             0.536, 0, 85.5               0.496, 0, 85.7
slow_cold       0.875, 0, 70.1               0.835, 0, 70.6
fast_hot        2.983, 1, 113.4              0.397, 0, 111.7
fast_hot_low    3.142, 1, 92.4               0.524, 0, 91.2
==============  ===========================  ===========================

The offset testbench gives the figures below (``signoff sim
signoff/sense_core.toml offset`` after the change, hand runs of the same decks
with the earlier extraction before it, except fast_hot_low, which is a signoff
run). They include the lift of the testbench's reference node, 0.64 mV at
fast_hot_low.

==============  ================  ================
Corner          Offset before,    Offset after,
                mV                mV
==============  ================  ================
typ             −0.24             +0.05
slow_cold       −0.14             −0.05
fast_hot        −0.52             +0.24
fast_hot_low    −0.52             +0.24
==============  ================  ================

In the drawn sense core the trip errors at vout moved as listed below
(``signoff sim signoff/sense_core.toml trip``, extracted core).

==============  ================================  ================================
Corner          hi / lo / lo1 / lo2, before, mV   hi / lo / lo1 / lo2, after, mV
==============  ================================  ================================
typ             −1.03 / 0.00 / +0.98 / +0.47      −1.01 / −0.01 / −0.01 / −0.50
fast_hot_low    −2.52 / +0.98 / +0.99 / +0.99     −1.03 / −0.02 / −0.01 / −0.01
==============  ================================  ================================

The schematic comparator is unchanged. It gives 0.442 ns and no follow errors
at fast_hot_low, 0.429 ns at typ and 0.796 ns at slow_cold (``signoff sim
signoff/sense_core.toml comparator --schematic``).

The extra wire costs 1.3 µA per comparator with q held at typ (supply_hold_ua
63.9 to 65.2 µA) and 0.2 µA with q toggling. Of the benches of the whole
macro, which run the extracted core, only quiescent and dc_error were run
again, at typ (``signoff sim signoff/maedro.toml``, before the change by hand
with the earlier extraction in the same decks). The quiescent current went
from 421.3 to 424.2 µA. Mismatch sample 1 went from +9.66 to +9.80 mV at 2 mA
and from +7.32 to +7.87 mV at 16 mA, and sample 4, the worst at 16 mA, from
−9.74 to −10.76 mV. The other benches of the macro were not run again.
