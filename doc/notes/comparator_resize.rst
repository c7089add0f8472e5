==========================================
Comparator resized for offset and supply
==========================================

A first resize of the comparator aimed at an offset sigma of 2.5 mV at the tap
on the schematic and a toggling supply under 68 µA, so that the drawn
comparator would meet the 2.85 mV and 80 µA budgets, with the 1 mV decision
within 0.78 ns at slow_cold on the schematic. It reached neither offset aim,
and its larger latch was later taken back (section 4). All figures below are
from the schematic, with q loaded by 15 fF and the P segment's buffer as in
``benches/comparator.sp``, and with the reference of the comparator bench fed
through 1 kΩ from 20 pF, as the bench then was.

1. Result
=========

The sizes of ``spice/comparator.spice`` give the figures below.

===============================  ===========  ===========
Figure                           Before       After
===============================  ===========  ===========
offset sigma, 32 samples, typ    3.99 mV      2.79 mV
offset mean, 32 samples, typ     not run      0.64 mV
supply, toggling, typ            70.7 µA      67.8 µA
supply, held, typ                50.3 µA      55.9 µA
decision, slow_cold              0.796 ns     0.770 ns
kick into inp, typ               21.9 fC      30.3 fC
===============================  ===========  ===========

The sigma and mean come from ``signoff sim signoff/sense_core.toml offset
--corner typ --samples 32 --schematic``. The other rows come from the
comparator bench of ``signoff/sense_core.toml`` with ``--schematic``. The
sigma before is that of the earlier sampled run at the old sizes, which was
not repeated. The drawn comparator has not been redrawn or extracted with
these sizes.

The offset shares were computed as in section 2.1 of Clocked comparator,
from one-device shifts of 10 mV in threshold and 10 nm in length on copies of
the offset bench at typ, scaled to the 2 nm length sigma. They are listed
below.

==============  =========  ===========  ===========  ============  ==========
Pair            Area, µm²  Vt sigma     Sensitivity  Length term   Share
==============  =========  ===========  ===========  ============  ==========
XM1, XM2        6.0        1.59 mV      1.00         0.21 mV       2.27 mV
XM3, XM4        1.05       3.81 mV      0.34         0.17 mV       1.86 mV
XM5, XM6        0.2        4.98 mV      0.095        0.42 mV       0.89 mV
XM12, XM14      0.12       11.4 mV      0.01         0.25 mV       0.38 mV
XM7, XM8        0.04       11.1 mV      0.01         0.09 mV       0.20 mV
XM11, XM13      0.08       7.9 mV       0.01         0.06 mV       0.14 mV
XM9, XM10       0.07       8.6 mV       0.00         0.02 mV       0.03 mV
==============  =========  ===========  ===========  ============  ==========

The shares add in quadrature to 3.1 mV, against the 2.79 mV of the sampled
run. At the old sizes the same method gave 3.5 mV against 3.99 mV sampled.
With 32 samples the sampled sigma carries about 12 % of its own uncertainty.

2. Trade between offset, supply and kick
========================================

Each µm² added to the input pair costs about 5 µA of toggling supply at typ
and 5 fC of kick, because its channel charge is built at every evaluation and
removed at every precharge. The pair share falls only as the square root of
its area. Bringing the computed sum to 2.2 mV, which a sampled run would be
expected to read as about 2.5 mV, needs the pair at about 12 µm², the latch
NMOS at about 2.5 µm² and the XM5, XM6 share down to 0.6 mV. The latch NMOS
cost about 7 µA per µm² in these trials, so that set would draw about 40 µA
more than the present one and kick near 60 fC. The kick also lifts the reference of the comparator bench
by about Q / (2 cref), 0.95 mV at fast_hot with 38 fC, which already uses
almost all of the 1 mV input there.

3. Systematic offsets found
===========================

With ng=2, the model gives XME2 both outer source ends on sp and the shared
drain on sn, so sp and sn carry unequal junctions. The drawn precharge strip
gives each node one end finger and one shared diffusion, so this asymmetry
belongs to the schematic only. It moved the trip point by −0.6 mV at
slow_cold, −0.9 mV at typ and −1.1 to −1.4 mV at fast_hot (offset bench,
nominal), and it made the
falling decision at slow_cold 0.15 ns slower than the rising one. XME2 is now
one finger.

Without that shift, two further offsets appeared. The NOR latch loads lnb
more than lpb (10 µm of gate against 4 µm at the old sizes). A reduced NOR
with 3 µm against 1.6 µm still put +0.5 mV on the trip point at fast_hot with
cref raised to 200 pF, and one with equal sides put 0.05 mV. The NOR is now
sized so that lpb and lnb each carry 4 µm of gate, and its trip point at
fast_hot with 200 pF is +0.14 mV. With the 20 pF of the bench, the trip points
at typ, slow_cold and fast_hot are +0.62, +0.26 and +1.00 mV, most of it the
lifted reference.

4. Failed trials
================

The trials below did not meet the budgets (comparator bench at typ,
slow_cold and fast_hot, schematic).

==============================================  ==========================================
Change                                          Result
==============================================  ==========================================
pair 20 µm at 0.4 or 0.5 µm length              78 to 85 µA, 38 to 46 fC, follow errors
                                                at typ and slow_cold
pair 30 µm at 0.3 µm or 40 µm at 0.2 µm         2.7 mV computed, but 81.5 to 81.8 µA,
                                                43 to 44 fC and a follow error at
                                                slow_cold
XM3, XM4 at 4 µm by 0.4 or 0.45 µm              sensitivity 0.40, XM5 share up to 2.2 mV,
                                                decision 0.86 to 0.91 ns at slow_cold
XM5, XM6 at 1 µm                                XM3 sensitivity 0.38 to 0.40 for 0.9 µA
XM9, XM10 at 1 µm, XME1 at 1 µm, XME2 at 2 µm   2 to 3 follow errors
XM9, XM10 at 0.3 or 0.4 µm                      0.75 to 1.3 mV input error at the edge
                                                at slow_cold (kick_mv)
tail at 5 µm                                    14 ps faster, offset sum 0.16 mV higher
NOR with the qbi side sized as the q side       balanced, but a set took 0.89 ns at
                                                slow_cold through its two stages
==============================================  ==========================================

4. Outcome
==========

The drawn comparator of doc/comparator.rst kept the NOR with equal loads on
lpb and lnb and the single-finger XME2 from this resize. The 3.5 µm, two-finger
latch NMOS raised its own sensitivity (0.34 against 0.31) and left its share
where it was, and was taken back to 3 µm in one finger. The 6 µm² input pair
was drawn and then taken back to 4 µm², because its shares gave only 8 % less
offset at typ and none at fast_hot for about 10 µA more a comparator
(doc/comparator.rst, section 5.3).

