==========================================
Drawn comparators too slow for the loop
==========================================

The first drawing of the sense core passed DRC and LVS, but on its extracted
netlist the lo comparator took 1.48 ns at slow_cold to decide 1.25 mV at vout
(1 mV at the tap), against 0.76 to 0.78 ns for the schematic and the 0.9 ns
budget, and after one falling decision it no longer followed rising ones. With
that core in the loop, the regulation bench at slow_hot gave 58.7 mV of ripple
and 23 fast shifts at 8 mA.

Cause
=====

That drawing placed every device in one NMOS and one PMOS row and joined the
rows through metal3 links at the east edge of the cell, so most nets ran the
whole 40 µm width in three channels. The extraction put 22 to 36 fF on each
internal net of the comparator.

The comparator was then drawn alone and extracted into the comparator bench
(``benches/comparator.sp`` at slow_cold, with the drawn comparator in place of
the schematic). Capacitors were stripped from the extracted netlist in groups
to find the sensitive nets (edited copies of the run folder's netlist, run by
hand with ngspice):

==========================================  ============  ==============
Capacitors removed                           decision, ns  follow errors
==========================================  ============  ==============
none                                         1.41          6
all on lp and ln                             no value      5
all on sp, sn and tail                       no value      5
all on lpb, lnb, q, qbi and the SR nodes     0.92          0
all on lpb and lnb                           0.95          0
all wiring                                   0.59          0
==========================================  ============  ==============

The isolation inverters and the SR latch had to drive about 25 fF of wire
each. Lumped capacitance on sp, sn, lp and ln costs far less. On the
schematic, 10 fF on each of the four nets added 0.11 ns and 20 fF added
0.22 ns at slow_cold.

Two further faults appeared as the wiring was shortened. Both come from
coupling, not from the amount of wire:

- An offset of 3 to 4 mV in favour of q high. sn had 3.8 fF more than sp
  (its channel track lay next to the tail track), and lp's gate track ran
  beside the NMOS row while ln's ran beside the PMOS row, so the two saw
  different shares of the moving nets. A coupling difference of 0.15 fF
  between sp and sn moves the trip point by about 0.4 mV.
- Hysteresis of 0.6 to 0.9 mV. lp and ln ran next to inp and inn with
  1.9 fF between each pair. Removing only those two capacitors from the
  netlist removed the hysteresis.

Fix
===

The comparator is drawn again in layout/sense_core.tcl. The StrongARM half
is mirror symmetric about the tail, with the ABBA input pair outside, the
cross-coupled pair and the isolation inverters beside the tail. The SR latch
stands to the east, with each NMOS under the PMOS that shares its gate and the
two joined by one vertical gate line. lpb and lnb reach the latch on metal4.
sp and sn run as straps over the NMOS row and swap heights over the tail. The
track order in each channel is the same read upwards with p and n swapped.
Grounded shields close both ends of the gate and PMOS channels and separate
lp and ln from the inputs. Risers and links of a pair run on to the same
height. The precharge and equaliser fingers share one strip whose two end
fingers form the sp-sn equaliser, so XME2 became 1 µm in two fingers.

The comparator cell alone, extracted and run in the comparator bench
(``signoff sim signoff/sense_core.toml comparator``, which layout/sense_core.tcl
makes possible by writing the comparator with its ports labelled):

=========================  ==============  ==============
Figure                     first drawing   this drawing
=========================  ==============  ==============
Cell                       40.3 × 32.3 µm  35.0 × 18.5 µm
Wiring on lp, ln           34 to 36 fF     10.9, 11.0 fF
Wiring on sp, sn           30, 31 fF       12.0, 12.1 fF
Wiring on lpb, lnb         23, 26 fF       4.8, 5.2 fF
Wiring on q, qbi           32, 22 fF       5.9, 4.7 fF
Decision, slow_cold        1.41 ns         0.885 ns
Decision, typ                              0.543 ns
Offset, slow_cold                          −0.27 mV
Hysteresis, slow_cold                      none
Follow errors              6               0
=========================  ==============  ==============

The offset and hysteresis come from a copy of the bench's deck with the input
ramped ±4 mV over 60 periods each way, run by hand with ngspice. At fast_hot the drawn comparator misses the first −1 mV
decision after three +1 mV ones. Its offset there is −0.47 mV with no
hysteresis, and the schematic comparator in the same ramp reads +1.4 mV and
misses two decisions, so the bench's source networks set most of that miss.
The comparator rows stay on the schematic comparator. The rows of the whole
macro run on the extracted core.

In the sense core, two more differences between the input networks showed in
the trip points. Each input drop ran to its own pin, so the inp drop crossed
clk and the shields and the inn drop did not, and each tap track ran 12.4 µm
further west than its reference track to reach its capacitor, which put 1.4 to
2.2 fF more on every tap net. The kick of the input pair puts about 100 mV on
each pin, so 1% between the two networks reads as 1 mV. Both drops now run
down to the lower pin, and each tap track spans the same length as its
reference, which leaves the pairs within 0.4 fF. The hi and lo trip points of
the drawn core still read 1.5 to 2.0 mV lower and 0.5 to 1.0 mV higher than
the target at typ and fast_hot, which doc/comparator.rst, section 7, traces
mostly to the comparator's own offset.
