===================
Clocked comparator
===================

1. Design
=========

The comparator (``spice/comparator.spice``) is an NMOS-input StrongARM latch
followed by a pair of isolation inverters and a NOR SR latch, all in sg13_lv
MOS. clk high evaluates and clk low precharges. q goes high when inp is above
inn and holds its value through the precharge phase until the next evaluation.

While clk is low, XM7 to XM10 pull lp, ln, sp and sn to vin, XME1 and XME2
short the two pairs together, and the tail XMT is off. No path from vin to vss
conducts, so a comparator held with clk low draws leakage only. A 20 ns
transient with clk tied low gave 0.9 nA at typ, 190 nA at fast_hot and 0.06 nA
at slow_cold (schematic).

On the rising edge of clk the tail turns on and the input pair discharges sp and
sn at rates set by inp and inn. XM3 and XM4 start to conduct once sp and sn have
fallen by a threshold, and XM5 and XM6 join when lp and ln have fallen by a PMOS
threshold. The latch then drives one of lp and ln to vss and returns the other
to vin. XM11 to XM14 give lp and ln the same load whatever the SR latch holds.
A falling lp sets the latch and a falling ln resets it. q is the output of the
NOR gate sized for the load, so a reset reaches q one stage after lnb and a set
two stages after lpb.

1.1 Ports
---------

The subcircuit has the following ports.

======  =========  ==========================================================
Port    Direction  Description
======  =========  ==========================================================
clk     input      clk_g from the clock gate, high to evaluate
inp     input      positive input, about 0.72 V
inn     input      negative input, about 0.72 V
q       output     high when inp > inn at the last rising clk edge
vin     supply     1.08 to 1.32 V
vss     ground     ground and NMOS body
======  =========  ==========================================================

The input capacitance is 17 fF with clk low and 47 fF with clk high after a
decision, from an AC run at 100 MHz at typ (schematic). q is designed for about
35 fF, which is a controller input with its wire and, for lo, the two P-segment
drivers.

1.2 Devices
-----------

The devices and the reason for each size are listed below. Junction areas are
left to the model. The schematic carries no estimated wire loads, because the
LVS of the drawn sense core refuses them. The figures of section 3 were made
with 1 to 3 fF of cparasitic on each internal net, and the drawn comparator's
extraction gives 5 to 12 fF there (section 7).

=========================  ======  ===========  =======  =======  ===================================
Devices                    Type    W, µm        L, µm    Fingers  Reason
=========================  ======  ===========  =======  =======  ===================================
XMT (tail)                 NMOS    4            0.13     2        speed at slow_cold (section 3)
XM1, XM2 (input pair)      NMOS    20           0.2      10       4 µm² for offset, low Vov
XM3, XM4 (latch)           NMOS    3            0.3      1        lower Vt, regenerates at 1.08 V
XM5, XM6 (latch)           PMOS    1.5          0.13     1        restores the losing side
XM7, XM8 (precharge)       PMOS    0.5          0.13     1        recharge lp and ln in 1.25 ns
XM9, XM10 (precharge)      PMOS    0.5          0.13     1        recharge sp and sn in 1.25 ns
XME1 (equaliser)           PMOS    0.5          0.13     1        clear the last decision (6.5)
XME2 (equaliser)           PMOS    1            0.13     2        one finger at each end of the
                                                                  drawn precharge strip (7)
XM11 to XM14 (inverters)   P, N    1, 1.5       0.13     1        trip point near 0.46 vin
XM15 to XM18 (NOR to q)    P, N    7, 3         0.13     2        drive the 35 fF load
XM19 to XM22 (NOR to qbi)  P, N    1.5, 2.5     0.13     1        drive XM16 and XM18 only
=========================  ======  ===========  =======  =======  ===================================

2. Sizing
=========

2.1 Offset
----------

The input pair was sized from the kit's mismatch data
(``sg13g2_moslv_mismatch.lib``). The NMOS threshold sigma is 3.9 mV·µm over the
square root of the gate area, the PMOS figure is 2.2 mV·µm, and every device
also draws a 2 nm sigma of length that is not scaled by area. A pair's share of
the input-referred offset is the threshold sigma of one device times its
sensitivity times the square root of 2. The sensitivities are the input offsets
per volt of threshold shift on one device, read from slow-ramp runs at typ with
a 10 mV shift (schematic). The shares are listed below.

==============  =========  =============  ===========  ==========================
Pair            Area, µm²  Sigma, device  Sensitivity  Share of the pair, sigma
==============  =========  =============  ===========  ==========================
XM1, XM2        4.0        2.1 mV         1.0          3.0 mV
XM3, XM4        0.9        4.2 mV         0.30         1.8 mV
XM5, XM6        0.2        5.1 mV         0.075        0.5 mV
==============  =========  =============  ===========  ==========================

The shares add in quadrature to 3.5 mV at the tap. A Monte Carlo run of 32 samples at typ
(mos_tt_mismatch, seeds 1 to 32, one run a sample, schematic) gave a sigma of
3.7 mV and a mean of 0.5 mV. Each sample there was a ramp of the differential
input in 0.25 mV steps, one step a clock, on ideal inputs. The ramp testbench is
kept outside the repository. The 2 nm length term is why the input pair uses a
length of 0.2 µm and not less. A 2 nm change on XM1 alone moved the trip point
by 0.75 mV at 0.2 µm and by 0.5 mV at 0.4 µm.

The systematic offset on ideal inputs is 0.1 to 0.45 mV over the five corners,
with the same trip point for a rising and a falling ramp to within the 0.125 mV
step (schematic).

2.2 Latch at 1.08 V and -40 C
-----------------------------

At slow_cold the sum of the NMOS and PMOS thresholds is close to vin, so the
cross-coupled pair regenerates in subthreshold once lp and ln have fallen to
about 0.45 vin. The time constant there was 0.1 to 0.15 ns in the first sizings.
The lv NMOS threshold falls steeply with length (reverse short-channel effect),
as the table below shows for a DC sweep at ss and -40 C, 0.5 V drain, taken at
100 nA per square.

===========  =====================  =====================
Length, µm   NMOS threshold, V      PMOS threshold, V
===========  =====================  =====================
0.13         0.50                   0.53
0.2          0.43                   0.49
0.3          0.38                   0.47
0.5          0.34                   0.45
===========  =====================  =====================

XM3 and XM4 therefore use 0.3 µm, and XM5 and XM6 keep the minimum length,
where the PMOS gate capacitance per unit current is lowest. The 4 µm tail and
the wide input pair bring the decision forward, and each costs supply current.

2.3 Output stage
----------------

Before the latch resolves, the losing side of lp and ln dips to 0.42 to 0.46 vin
at every corner, close to the inverter trip point. The inverters therefore
switch part of the way on both sides for a short time. The NOR inputs absorb
this partial swing. With inputs of 0.1 mV and 0.3 mV the largest excursion of q
in a cycle without a toggle was 10 mV at typ, slow_cold, slow_hot and fast_hot
(schematic, benches/comparator.sp with dm changed).

3. Results
==========

The testbench (``benches/comparator.sp``) drives clk through two inverters of
kit transistors from a 400 MHz pulse with 50 ps edges. vin comes from {vdd}
through 0.1 Ω. The tap side is a 1.6 kΩ rppd from the signal source with
150 fF of cap_cmim at the pin. The reference side is 0.72 V through 1 kΩ to a
node decoupled by cref, then its own 1.6 kΩ branch with 150 fF at the pin. q
drives 15 fF for the controller input and wire, and two P-segment drivers, each
loaded by an 18 µm switch gate. The tap moves by ±1 mV at the falling edge
before each evaluation, in the order + + + − − − + − + − + over eleven edges.

The testbench prints the figures below.

==================  ==============================================================
Figure              Definition
==================  ==============================================================
decision_pos_ns     clk at half supply to q at half supply, rising, worst of the
                    three edges where q must rise
decision_neg_ns     the same for the three edges where q must fall
decision_ns         worst of the two
follow_errors       edges after which q is wrong 1.2 ns into the evaluation
supply_ua           mean vin current over four periods, q toggling each period
supply_hold_ua      mean vin current over two periods, q held
kick_p_fc           charge into inp over one evaluation phase
kick_n_fc           charge into inn over one evaluation phase
kick_mv             largest error of inp − inn from the source value, from
                    100 ps before to 50 ps after two rising edges
==================  ==============================================================

The results with cref = 20 pF are listed below (schematic, one run a corner).

==========  ========  ========  =======  =======  ======  ======  ======  ===
Corner      pos, ns   neg, ns   toggle   held     kick    kick    follow  CPU
                                µA       µA       fC      mV              s
==========  ========  ========  =======  =======  ======  ======  ======  ===
typ         0.452     0.429     77.9     55.0     21.9    0.19    0       6
slow_cold   0.745     0.751     63.0     42.2     17.4    0.44    0       6
slow_hot    0.733     0.708     71.1     50.9     19.7    0.49    0       8
fast_cold   0.307     0.281     88.3     62.5     24.7    0.42    0       7
fast_hot    0.443     0.337     106      78.9     27.2    0.47    0       5
==========  ========  ========  =======  =======  ======  ======  ======  ===

These figures were made with XME2 at 0.5 µm. With the 1 µm of the drawn
precharge strip (section 7) the decision at slow_cold is 0.806 ns and at typ
0.436 ns (row comparator_decision, make check of this landing, schematic).

q follows the alternating ±1 mV input at every corner, so no decision carries
into the next. The decision at slow_cold is 0.75 ns against the 0.9 ns of the
architecture plan (section 5). ``signoff sim signoff/maedro.toml comparator``
gave the same decision figures at typ and slow_cold.

4. Kickback and the reference node
==================================

Each input draws 17 to 27 fC at the start of an evaluation and returns it at the
precharge. Matched networks on the two inputs make this kick common mode, so
what reaches the decision is the difference between the two networks. In the
testbench the tap source is a resistor, which has no memory, while the
reference node is a capacitor fed through 1 kΩ. The kick pulls that node down
through the evaluation and lets it back up through the precharge. Its mean
stays at 0.72 V, so it stands about Q / (2 cref) above 0.72 V at each rising
edge, where Q is the kick charge. Equal branch resistances do not cancel this.

The table below gives kick_mv and the decisions for three values of cref
(schematic).

=======  ================  ================  ========================
cref     kick_mv, typ      kick_mv, slow     follow_errors, typ / slow
=======  ================  ================  ========================
5 pF     1.63              0.77              4 / 2
20 pF    0.19              0.44              0 / 0
80 pF    0.16              0.34              0 / 0
=======  ================  ================  ========================

At 5 pF the reference stands 1.6 mV high and the +1 mV decisions fail. The
testbench keeps 20 pF so that it measures the comparator rather than its
reference network. In the sense core the reference inputs hang on a replica of
the ladder (``spice/sense_core.spice``), which gives each of them the same
network as its tap, and the residue there is set by that match. The kick charge
above is the figure to carry into it.

A pair of half-size NMOS dummies on the inputs, with source and drain on clk,
cancels part of the kick. In one run at typ (schematic) it cut the kick to
7.1 fC and kick_mv at 5 pF to 0.30 mV, and raised the clock driver's current
from 17.7 to 34.3 µA per comparator. It is not in this netlist.

5. Budgets
==========

The first cut had two targets from the architecture plan (section 5), 30 µA of
supply and an offset sigma of 2.4 mV at the tap. Neither is met, and both
have been derived again from what the loop needs.

5.1 Supply
----------

The supply current at typ is 55 µA with q held and 78 µA with q toggling every
clock. Separate supplies for each device group in one run at typ
(schematic) gave the split below.

=============================  =========  ============
Group                          Held, µA   Toggling, µA
=============================  =========  ============
sp and sn precharge            24.5       24.5
lp and ln precharge            9.6        9.6
latch PMOS                     13.9       13.7
isolation inverters            6.9        9.7
NOR latch and q load           0          20.5
=============================  =========  ============

By estimate, most of the sp and sn share is the input pair's channel charge,
which is built at each evaluation and removed at each precharge. Both it and
the kick scale with the gate area of the pair, which the offset sets.

The 30 µA figure was a share of the plan's 400 µA design target, not a limit
of its own. The quiescent row allows 600 µA for the analog blocks at typ. With
the plan's shares for the clock (80 µA), the drivers (100 µA) and the ladder
(90 µA), four comparators may draw 330 µA, so the budget is now 80 µA a
comparator, toggling at typ. The schematic comparator meets it with 78 µA
(74.0 µA with the 1 µm XME2, make check of this landing). The drawn comparator
misses it with 88.8 µA, because its wiring adds to the charge moved each clock
(comparator bench in signoff/sense_core.toml, extracted, make check of this
landing), and this is listed in signoff/pending. The macro still draws well
inside the row (README, quiescent).

5.2 Offset
----------

The offset sigma is 3.5 to 3.7 mV at the tap, 4.6 mV referred to vout. The
input pair alone gives 3.0 mV, so the plan's 2.4 mV would need more than twice
its gate area, with twice its kick and channel charge.

The budget that the loop needs comes from the loop model at the worst corner
(doc/loop_model.rst, the offset margins). hi must clear the steady orbit's
peak, and lo1 its trough, by 3√2 σ plus 2 mV of kickback residue. The smallest
clearance with taps 77 and 83 is hi's at fast_cold and 1 mA, 17.1 mV, so σ
may be at most (17.1 − 2) / (3√2) = 3.56 mV at vout, or 2.85 mV at the tap.
The comparator misses this budget as well. At 4.6 mV the hi clearance is
2.3 σ of the difference of two comparators, and an orbit run with 3 σ offsets
in the worst direction makes fast moves at fast_cold and fast_hot. Meeting it
needs about 1.7 times the gate area of the input pair and of the latch NMOS
pair, or the hi and lo1 taps moved out to units 76 and 84. The miss is listed
in signoff/pending, and the DC-error rows of the mismatch run are met.

6. Failures met in design
=========================

6.1 NAND latch on the StrongARM outputs
---------------------------------------

A NAND SR latch driven straight from lp and ln gave a hysteresis above 10 mV.
A +10 mV input at typ did not move q from 0 (schematic). The input capacitance
of each NAND depended on the latch state, because the lp gate sat on top of the
NMOS stack, whose middle node floats high when the other input is low. The
isolation inverters now give lp and ln a load that does not depend on the state.

6.2 Drain-switched input pair
-----------------------------

A variant with the input sources on vss and clocked switches between the pair
and the latch kept the channel charge through the precharge. It drew 24 to 30 µA
and left under 0.1 mV of kick at the edge with 2 pF at the reference node. The
switches, however, limited the current while clk rose, the pair ran in triode,
and the gain before the latch fell below 1. A 1 mV decision took 1.2 to 1.55 ns
at slow_cold (schematic). The variant was dropped.

6.3 Latch stall at slow_cold
----------------------------

With minimum-length latch devices and a 2 µm tail, lp and ln stalled near
0.55 vin for about 0.4 ns at slow_cold, and the 1 mV decision took 1.15 to
1.3 ns (schematic). Section 2.2 gives the fix.

6.4 Kick through the reference decoupling
-----------------------------------------

With 2 pF at the reference node of the testbench, the first netlists (8 µm by
1 µm input pair) saw the reference stand 1 to 6 mV high at each edge and q
stuck at one value under ±1 mV inputs (schematic, typ). Section 4 gives the
cause.

6.5 Precharge residue at slow_hot
---------------------------------

Without XME1 and XME2, the 0.5 µm precharge devices left sp and sn up to 8 mV
short of vin, and lp and ln 4 mV apart, at the next edge at slow_hot, in a
direction set by the last decision. A rising ramp tripped at +0.6 mV and a
falling one at −0.6 mV, and one +1 mV decision in the alternating sequence
failed (schematic).
The equalisers bring both trip points within the 0.125 mV ramp step.

6.6 Wiring of the first drawing
-------------------------------

The first drawing of the sense core joined its two device rows at the east
edge of each comparator, which put 22 to 36 fF on every internal net. The 1 mV
decision took 1.41 to 1.48 ns at slow_cold on the extracted netlist, and q
lagged the input by one edge. Shorter wiring first brought an offset of 3 to
4 mV from unequal coupling of the pairs, then 0.6 to 0.9 mV of hysteresis from
lp and ln running beside the inputs (doc/notes/extracted_comparator.rst).

7. Layout
=========

The comparator is drawn by layout/sense_core.tcl, four copies abutted in the
sense core, 35.0 µm by 18.5 µm each. The StrongARM half is mirror symmetric
about the tail. Each input device is two four-finger devices in ABBA order, and
the cross-coupled pair and the isolation inverters sit beside the tail, with
1.5 µm between the pair and the inner input devices. The SR
latch follows to the east, with each NMOS under the PMOS that shares its gate.
The precharge and equaliser fingers share one strip, ordered sn, sp, vin, lp,
ln, vin, sn, sp, so that its two end fingers form XME2 and sp and sn see the
same diffusion.

The rules below set the wiring. Each one answers a fault that an earlier
drawing showed (section 6.6).

- lpb, lnb, q and qbi stay within the east block, and lpb and lnb cross to it
  on metal4, so the output stage drives about 6 fF of wire.
- lpb and lnb each run on metal4 over the whole StrongARM, so that lp and ln
  carry the same capacitance within 0.02 fF. Each 0.1 fF between them read as
  0.7 mV of offset at ff, 1.08 V and 125 C
  (doc/notes/crossed_comparator_memory.rst).
- sp and sn are straps over the NMOS row that swap heights over the tail.
- Each channel's track order is the same read upwards with p and n swapped,
  and grounded shields close its ends, so lp and ln, and sp and sn, see the
  same neighbours.
- Shields separate lp and ln from inp and inn.
- Risers and links of a pair run on to the same height.
- In the sense core, both input drops run down to the lower input pin, and
  each tap track spans the same length as its reference track.

The extracted figures below come from the comparator cell alone in the
comparator testbench (``signoff sim signoff/sense_core.toml comparator``,
Magic, capacitance only, one run a corner).

==============  ===========  ===========  ===========  ===========  ===========
Corner          decision,    lp, ln       sp, sn       lpb, lnb     q, qbi
                ns           fF           fF           fF           fF
==============  ===========  ===========  ===========  ===========  ===========
typ             0.496        11.0, 11.0   12.0, 12.1   5.7, 6.4     5.9, 4.7
slow_cold       0.835        11.0, 11.0   12.0, 12.1   5.7, 6.4     5.9, 4.7
fast_hot_low    0.524        11.0, 11.0   12.0, 12.1   5.7, 6.4     5.9, 4.7
==============  ===========  ===========  ===========  ===========  ===========

The wiring figures are the extracted capacitance on each net, couplings
included, from the extracted netlist of those runs. The decisions are those of
the bench with the P segment's buffer on q. The row
decision_drawn of signoff/sense_core.toml holds the drawn
comparator to the 0.9 ns budget at typ and slow_cold. The comparator rows of
the macro stay on the schematic comparator, and the trip rows of the drawn
core and every row of the whole macro run on the extracted sense core.

In the sense core the drawn comparators trip 1.5 to 2.0 mV below the target
on hi and 0.5 to 1.0 mV above it on lo (typ and fast_hot, trip bench in make
check of this landing), where
the schematic core read +1.7 to +2.5 mV and −0.3 to 0 mV. The difference has a
part that follows the input polarity, about 2.5 mV at vout at fast_hot. Most
of it is the comparator's own: in a copy of the comparator testbench whose
input was ramped ±4 mV over 60 periods each way (run by hand at fast_hot), the
schematic comparator reads +1.4 mV and the drawn one −0.5 mV. The cause of
the schematic's +1.4 mV was not traced. The hi trip point then sits closer to the load-step overshoot at
fast_hot (doc/notes/step_sets_off_hi.rst).

With lpb and lnb drawn over the whole StrongARM, the drawn core reads
−1.01 mV on hi and −0.01 mV on lo at typ, and −1.03 and −0.02 mV at
fast_hot_low (``signoff sim signoff/sense_core.toml trip``, extracted). The
trip bench was not run again at fast_hot.
