=============================================
Comparator latch drawn in common centroid
=============================================

A drawing of the resized comparator split the latch NMOS XM3 and XM4, and the
latch PMOS XM5 and XM6, into halves placed in ABBA order about the tail, with
the input pair in ABBA around them. It passed DRC and LVS but missed the
decision and supply budgets and first read several mV of offset, and it was
not kept.

Offset
======

With the halves in ABBA, the drains of each latch device stand at different
places on each side. The first drawing put each lp and ln link over its own
drain stripe, which left ln's links beside lpb's and lnb's, and the offset
bench read −2.52 mV at typ and −3.75 mV at fast_hot_low (extracted). Links
made mirror images of each other left three smaller differences, each found
from the extracted netlist: lp coupled 0.24 fF more to sp and sn, XM4's sn
stripes faced the vss risers of XM12 and XM14 at 0.34 µm, and the ABBA order
put lp's gate columns nearer the tail and clk than ln's, so lp carried
0.34 fF more than ln and the offset was +2.8 mV at typ. Metal2 plates of
1.12 µm on ln brought it to +0.05 mV at typ and −0.43 mV at fast_hot_low, but
only by making the totals unequal, since part of lp's surplus couples to nets
that move during the evaluation.

Speed and supply
================

Each of lp and ln had three gate columns and two links to the PMOS row, and the
first drawings that matched put 16 to 20 fF on each, with 5.7 to 7.6 fF
between them. After shortening, lp and ln carried 11.8 and 12.1 fF with 3.5 fF
between them, against 1.2 fF in the mirror-symmetric drawing. The comparator
bench gave 1.04 ns at slow_cold with follow errors (budget 0.9 ns, schematic
0.76 ns) and 85.0 µA at typ (budget 80 µA). Putting the schematic comparator
and the drawing's extracted capacitors together in a copy of the run folder
gave 1.11 ns, and taking only the lp–ln coupling down to the 1.2 fF of the
mirror-symmetric drawing gave 1.01 ns, so the whole wiring of lp and ln, and
not one capacitor, set the delay.

Fix
===

The latch stays mirror symmetric about the tail, as in the drawing before,
with the input pair in ABBA around it and the sizes of doc/comparator.rst
entered in the same tables of layout/sense_core.tcl. There lp and ln carry
10.97 and 11.02 fF with 1.2 fF between them, and the 1 mV decision takes
0.822 ns at slow_cold (comparator bench, extracted). Common centroid for the
latch pair would need a drawing whose lp and ln wiring stays near that of the
mirror-symmetric one.
