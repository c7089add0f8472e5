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

The input capacitance was 17 fF with clk low and 47 fF with clk high after a
decision at the earlier sizes, with the same 4 µm² input pair (AC run at
100 MHz at typ, schematic). It was not measured again after the latch and
output stage changed. q drives about
15 fF of controller input and wire and, for lo, the input of the P segment's
buffer in ``spice/power_stage.spice``, a 1 µm by 0.5 µm inverter, so that the
switch drivers of the P segment are no load on the latch.

1.2 Devices
-----------

The devices and the reason for each size are listed below. Junction areas are
left to the model. Every row that names the comparator runs on the drawn,
extracted comparator (section 7), so the schematic carries no estimated wire
loads.

=========================  ======  ===========  =======  =======  ======================================
Devices                    Type    W, µm        L, µm    Fingers  Reason
=========================  ======  ===========  =======  =======  ======================================
XMT (tail)                 NMOS    4            0.13     2        lo decides 1 mV in the core within
                                                                  0.9 ns at the slow corners (3)
XM1, XM2 (input pair)      NMOS    20           0.2      8        4 µm² for offset, low Vov and
                                                                  channel charge (2.1, 5.3)
XM3, XM4 (latch)           NMOS    3            0.3      1        lower Vt, regenerates at 1.08 V
XM5, XM6 (latch)           PMOS    1.5          0.13     1        restores the losing side
XM7, XM8 (precharge)       PMOS    0.5          0.13     1        recharge lp and ln in 1.25 ns
XM9, XM10 (precharge)      PMOS    0.5          0.13     1        recharge sp and sn in 1.25 ns
XME1 (equaliser)           PMOS    0.5          0.13     1        clear the last decision (6.5)
XME2 (equaliser)           PMOS    1            0.13     1        one finger at each end of the
                                                                  drawn precharge strip (7)
XM11, XM13 (inverters)     PMOS    0.8          0.13     1        lift lpb, lnb and their metal4
                                                                  runs in time at slow_cold
XM12, XM14 (inverters)     NMOS    0.9          0.13     1        pull lpb and lnb down in the
                                                                  precharge
XM15 (NOR to q)            PMOS    3            0.13     2        gate at the rail end, so lnb sees
                                                                  no stack state
XM16 (NOR to q)            PMOS    4            0.13     2        q rises 25 ps sooner, and lnb keeps
                                                                  its load
XM17, XM18 (NOR to q)      NMOS    1.5          0.13     2        reset q and hold it low
XM19, XM20 (NOR to qbi)    PMOS    1.5          0.13     1        lpb carries 4.5 µm of gate like
                                                                  lnb
XM21, XM22 (NOR to qbi)    NMOS    3            0.13     1        pull qbi down fast on a set
=========================  ======  ===========  =======  =======  ======================================

2. Sizing
=========

2.1 Offset
----------

The sizes were set from the kit's mismatch data
(``sg13g2_moslv_mismatch.lib``). The threshold sigma is 3.9 mV·µm for NMOS and
2.2 mV·µm for PMOS over the square root of the gate area, and every device also
draws a 2 nm sigma of length and a 4 nm sigma of width that do not scale with
its area. A pair's share of the input-referred offset is the sigma of one
device's parameter times the sensitivity of the trip point to it, times √2.
The sensitivities were read from the offset bench (``benches/offset.sp``, see
below) with one device shifted by 10 mV of threshold or 10 nm of length, on
copies of the bench's run folder at typ and fast_hot (schematic). The shares
are listed below. The width and mobility terms are under 0.3 mV and are left
out.

==============  =========  ============  ============  ============  ============
Pair            Area, µm²  Threshold,    Length,       Threshold,    Length,
                           typ, mV       typ, mV       fast_hot, mV  fast_hot, mV
==============  =========  ============  ============  ============  ============
XM1, XM2        4.0        2.75          0.83          2.76          0.07
XM3, XM4        0.9        1.82          0.24          2.17          0.93
XM5, XM6        0.2        0.67          0.51          1.44          2.03
XM12, XM14      0.12       0             0.32          0             0.46
XM7, XM8        0.07       not run       0.16          not run       0.28
==============  =========  ============  ============  ============  ============

The shares add in quadrature to 3.53 mV at typ and 4.44 mV at fast_hot. At
fast_hot the input pair integrates for a shorter time before the latch takes
over, so the latch devices' sensitivities grow (XM3 from 0.31 to 0.37, XM5 from
0.10 to 0.20), and the minimum-length XM5 and XM6 carry the largest length
term. A pair of 20 µm by 0.3 µm cuts the pair's length term at typ to
0.35 mV and gave 3.23 mV at typ, but 4.46 mV at fast_hot, at about 8 µA more
supply (section 5.3).

The offset bench measures the trip point with the comparator's own loop. After
each decision an ideal integrator steps the tap source away from the side that
q chose, by 1 mV for 24 clocks and by 0.1 mV for 40 more, so the source walks
to the trip point and then dithers about it. The offset is the mean of the
source over the last 24 clocks. The tap and the reference are fed from stiff
sources through the same 1.6 kΩ and 150 fF, as the replica ladder feeds them
in the sense core, so the kick is common mode. Without mismatch the drawn
comparator reads −0.33, −0.09, −0.62 and −0.52 mV at typ, slow_cold, fast_hot
and fast_hot_low (``signoff sim signoff/sense_core.toml offset --samples 0``,
extracted), where the schematic reads −0.05 mV.

The table below gives the 32-sample mismatch runs of the drawn comparator at
each corner (``make offset-sigma``, extracted, fixed seeds, one run a sample).

==========  ===========  =============================
Corner      Sigma, mV    Smallest and largest, mV
==========  ===========  =============================
typ         2.93         −6.51, +3.94
slow_cold   2.76         −5.65, +4.13
slow_hot    3.21         −5.75, +4.04
fast_cold   2.83         −7.55, +4.04
fast_hot    3.55         −10.40, +5.27
==========  ===========  =============================

The mean at typ is −1.05 mV. A 32-sample sigma carries about 12 % of
uncertainty of its own, and its draws change with any change of the netlist.
Three drawn netlists with this input pair and output stages a few devices
apart gave 3.73, 2.92 and 2.93 mV at typ, and four with the pair at 0.3 µm
gave 3.09, 3.23, 2.67 and 3.54 mV, around the 3.5 and 3.2 mV of their shares.
The sampled figure at typ is therefore about 0.6 mV below what the shares
give. The rows offset_drawn and offset_sigma_drawn of
``signoff/sense_core.toml`` run the typ samples: every sample lies within
±8.55 mV, and the sigma misses its 2.85 mV budget (section 5.2).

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
(schematic, earlier sizes, benches/comparator.sp with dm changed).

The NOR latch is sized for q's 15 fF and the P segment's buffer. lpb and lnb
each carry 4.5 µm of gate, because a difference reads as offset: 10 µm on lnb
against 4 µm on lpb at the earlier sizes put about +0.9 mV on the trip point at
ff, 1.08 V and 125 C (doc/notes/crossed_comparator_memory.rst). XM16, whose
gate is qbi, is wider than XM15 to bring the rising q forward without loading
lnb.

3. Results
==========

The testbench (``benches/comparator.sp``) drives clk through two inverters of
kit transistors from a 400 MHz pulse with 50 ps edges. vin comes from {vdd}
through 0.1 Ω. The tap and the reference each come from a stiff source through
a 1.6 kΩ rppd with 150 fF of cap_cmim at the pin, the network that the ladder
and its replica give each input in the sense core. q drives 15 fF for the
controller input and wire, and the P segment's buffer with its two switch
drivers, each loaded by an 18 µm switch gate. The tap moves by ±1 mV at the
falling edge before each evaluation, in the order + + + − − − + − + − + over
eleven edges.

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

The schematic gives the figures below (``signoff sim signoff/maedro.toml
comparator --schematic``, and ``signoff/sense_core.toml`` for fast_hot_low, one
run a corner). Section 7 gives the drawn comparator, which the rows judge.

=============  ========  ========  =======  =======  ======  ======  ======
Corner         pos, ns   neg, ns   toggle   held     kick    kick    follow
                                   µA       µA       fC      mV
=============  ========  ========  =======  =======  ======  ======  ======
typ            0.417     0.374     63.6     49.9     22.1    0.10    0
slow_cold      0.730     0.654     51.1     38.6     17.7    0.23    0
slow_hot       0.686     0.617     58.4     46.0     20.0    0.25    0
fast_cold      0.271     0.245     71.7     56.5     24.9    0.04    0
fast_hot       0.319     0.297     84.2     68.3     27.5    0.04    0
fast_hot_low   0.431     0.398     69.4     56.7     25.4    0.05    0
=============  ========  ========  =======  =======  ======  ======  ======

q follows the alternating ±1 mV input at every corner, so no decision carries
into the next.

4. Kickback and the reference node
==================================

Each input draws 18 to 28 fC at the start of an evaluation and returns it at
the precharge (drawn, section 7). Matched networks
on the two inputs make this kick common mode, so what reaches the decision is
the difference between the two networks. A reference fed from a capacitor
through a resistor does not match a tap fed from a source. The kick pulls such
a node down through the evaluation and lets it back up through the precharge,
so it stands about Q / (2 cref) above its source at each rising edge, where Q
is the kick charge. Equal branch resistances do not cancel this.

An earlier testbench fed the reference that way, with cref = 20 pF through
1 kΩ. The table below gives its kick_mv and decisions at the earlier sizes for
three values of cref (schematic).

=======  ================  ================  ========================
cref     kick_mv, typ      kick_mv, slow     follow_errors, typ / slow
=======  ================  ================  ========================
5 pF     1.63              0.77              4 / 2
20 pF    0.19              0.44              0 / 0
80 pF    0.16              0.34              0 / 0
=======  ================  ================  ========================

With the 18 to 28 fC of the present pair, and the 30 to 39 fC of a 6 µm² pair
that was tried, 20 pF lifts the reference by 0.45 to 1 mV, which uses much of
the 1 mV input, and it made a −1.15 mV offset
of an early drawing look like a memory of the last decision
(doc/notes/crossed_comparator_memory.rst). The testbenches therefore feed the
reference as the sense core does, through the tap's own network. In the sense
core the reference inputs hang on a replica of the ladder
(``spice/sense_core.spice``), which gives each of them the same network as its
tap, and the residue there is set by that match.

A pair of half-size NMOS dummies on the inputs, with source and drain on clk,
cancels part of the kick. In one run at typ (schematic, earlier sizes) it cut
the kick to 7.1 fC and kick_mv at 5 pF to 0.30 mV, and raised the clock
driver's current from 17.7 to 34.3 µA per comparator. It is not in this
netlist.

5. Budgets
==========

The first cut had two targets from the architecture plan (section 5), 30 µA of
supply and an offset sigma of 2.4 mV at the tap. Both were derived again from
what the loop needs, and neither is met by the drawn comparator. The two pull
against each other, because the pair's gate area sets both its offset share and
the charge that it moves every clock.

5.1 Supply
----------

The 30 µA figure was a share of the plan's 400 µA design target, not a limit
of its own. The quiescent row allows 600 µA for the analog blocks at typ. With
the plan's shares for the clock (80 µA), the drivers (100 µA) and the ladder
(90 µA), four comparators may draw 330 µA, so the budget is 80 µA a comparator,
toggling at typ.

The drawn comparator draws 79.5 µA toggling and 63.8 µA held at typ, and the
schematic 63.6 and 49.9 µA. Row supply_drawn of ``signoff/sense_core.toml``
holds the drawn figure to the budget. The difference is the drawn wiring.
Removing the extracted capacitors of one group of nets at a time from a copy
of the typ run folder gave the shares below (toggling, typ).

=========================  ============  ============
Capacitors removed         Supply, µA    Decision, ns
=========================  ============  ============
none                       79.5          0.491
lp, ln                     69.2          0.412
sp, sn                     73.2          0.472
lpb, lnb                   74.6          0.437
q, qbi, m1, m2             76.5          0.480
clk                        77.0          0.488
tail                       77.5          0.488
all                        57.0          0.351
=========================  ============  ============

lp and ln swing the full supply every clock and couple to clk, so their wire
costs the most. The charge of the input pair's channel is built at each
evaluation and removed at each precharge, and costs about 4 µA per µm² of the
pair at typ on the drawn comparator. With four comparators the macro's
quiescent current is 411 µA at typ (quiescent bench, extracted core). Section
5.3 gives the choice.

5.2 Offset
----------

The budget that the loop needs comes from the loop model at the worst corner
(doc/loop_model.rst, the offset margins). hi must clear the steady orbit's
peak, and lo1 its trough, by 3√2 σ plus 2 mV of kickback residue. The smallest
clearance with taps 77 and 83 is hi's at fast_cold and 1 mA, 17.1 mV, so σ
may be at most (17.1 − 2) / (3√2) = 3.56 mV at vout, or 2.85 mV at the tap.

The drawn comparator's 32-sample runs give 2.83 mV at fast_cold and 2.93 mV at
typ (section 2.1), 3.54 mV at vout at fast_cold, just inside the 3.56 mV that
the hi clearance allows there. The shares, which do not depend on one draw,
give 3.5 mV at typ and 4.4 mV at fast_hot, where the latch's shares grow. The
budget is therefore not met with any confidence, and the sigma row at typ
misses it with 2.93 mV. The miss is listed in signoff/pending. With each
corner's sampled sigma, the loop model's limit-cycle record makes fast moves
in 3 of 20 offset draws at fast_hot and none at the other corners
(doc/records/limit_cycles.rst).

5.3 The choice
--------------

Meeting the clearance has two ways, a comparator with less offset or the hi
and lo1 taps one unit further out, at units 76 and 84. The loop model with the
characterised corners (doc/records/rows_taps_76_84.rst, against
doc/records/rows.rst) moves the worst overshoot of the load-step bench from
85.6 mV (slow_hot) to 144.5 mV at fast_cold and 122.7 mV at fast_hot, past the
120 mV row, so the taps stay at 77 and 83.

A smaller offset costs supply. Two input pairs were drawn and extracted with
output stages close to this one, the chosen pair at 0.2 µm and a 20 µm by
0.3 µm pair (6 µm²). The table below compares them. The 0.3 µm figures were
taken with a slightly stronger output stage (inverter PMOS 1 µm, XM17 to XM20
2 µm), which the 0.2 µm pair also had before its last trim.

================================  ==============  ==============
Figure, drawn, extracted          Pair 20/0.2 µm  Pair 20/0.3 µm
================================  ==============  ==============
offset sigma by the shares, typ   3.5 mV          3.2 mV
offset sigma by the shares,       4.4 mV          4.5 mV
fast_hot
offset sigma, typ, 32 samples     2.93 mV         3.54 mV
supply, toggling, typ             79.5 µA         89.1 µA
quiescent current, typ            411 µA          444 µA
decision, slow_cold               0.822 ns        0.817 ns
================================  ==============  ==============

The pair at 0.2 µm was chosen. By the shares the 0.3 µm pair lowers the offset
by 8 % at typ and not at all at fast_hot, where the latch devices dominate,
for 10 µA more a comparator. The remaining offset sits as much in the latch
as in the pair. A pair of 12 µm² with latch NMOS of 2.5 µm² would reach about
2.5 mV at about 40 µA more (doc/notes/comparator_resize.rst), and the 0.9 ns
decision at slow_cold leaves no room for a slower latch. The supply budget is
met, and the offset budget stays listed in signoff/pending.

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

6.7 Offset from the lpb wire at ff, 1.08 V and 125 C
----------------------------------------------------

At ff, 1.08 V and 125 C the drawn comparator got −1 mV decisions wrong after
runs of +1 mV ones, which looked like a memory of about 0.6 mV. It was a fixed
offset of −1.15 mV: lpb's metal4 run to the SR latch crossed the ln half of the
StrongARM, which put 0.1 fF more on ln than on lp. At that corner sp and sn
fall early and lp and ln then sit together for about 200 ps, discharged at a
rate set by their capacitance, about 7 mV of offset per fF. The testbench's
decoupled reference made the offset look like a memory. lpb and lnb now run on
metal4 over both halves (doc/notes/crossed_comparator_memory.rst).

6.8 Latch pair in common centroid
---------------------------------

A drawing with XM3, XM4, XM5 and XM6 split into halves in ABBA order about the
tail passed DRC and LVS but decided 1 mV in 1.04 ns at slow_cold, against
0.76 ns for its schematic, and drew 85 µA at typ. The halves gave lp and ln
three gate columns and two links each, and 3.5 fF between lp and ln, against
1.2 fF in the mirror-symmetric drawing. The ABBA order also put lp's gate
columns nearer the tail and clk than ln's, which read as +2.8 mV of offset
until plates evened the two out. The latch stays mirror symmetric about the
tail, with the input pair in ABBA around it
(doc/notes/comparator_common_centroid_latch.rst).

6.9 Output stage too weak for its wire
--------------------------------------

The first resized output stage (inverter PMOS 0.6 µm, XM17 1 µm, XM19 and XM20
1 µm) met 0.77 ns at slow_cold on the schematic, but the drawn comparator, whose
lpb and lnb carry about 6 fF of metal4, took 0.907 ns. Widening the inverter
PMOS and the NOR's XM17 to XM20 brought it to 0.842 ns (copies of the
extracted run folder, then the drawing). The lo comparator in the core then
took 0.897 ns at slow_cold and 0.901 ns at slow_hot in the model bench, and a
4 µm tail and a 4 µm XM16 brought the drawn comparator to 0.817 ns. The
inverter PMOS at 0.8 µm and XM17 to XM20 at 1.5 µm then took back 1.4 µA for
15 ps.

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
drawing showed (sections 6.6 to 6.8).

- lpb, lnb, q and qbi stay within the east block, and lpb and lnb cross to it
  on metal4.
- lpb and lnb each run on metal4 over the whole StrongARM, so that each
  crosses both halves.
- sp and sn are straps over the NMOS row that swap heights over the tail.
- Each channel's track order is the same read upwards with p and n swapped,
  and grounded shields close its ends, so lp and ln, and sp and sn, see the
  same neighbours.
- Shields separate lp and ln from inp and inn.
- Risers and links of a pair run on to the same height.
- A strap that lies past the diffusion of a short device is reached by its
  stripe, drawn on to it.
- In the sense core, both input drops run down to the lower input pin, and
  each tap track spans the same length as its reference track.

The extracted figures below come from the comparator cell alone in the
comparator testbench (``signoff sim signoff/maedro.toml comparator``, and
``signoff/sense_core.toml`` for fast_hot_low, Magic, capacitance only, one run
a corner). Rows comparator_decision and decision_drawn hold them at typ,
slow_cold and fast_hot_low.

=============  ========  ========  =======  =======  ======  ======  ======
Corner         pos, ns   neg, ns   toggle   held     kick    kick    follow
                                   µA       µA       fC      mV
=============  ========  ========  =======  =======  ======  ======  ======
typ            0.490     0.491     79.5     63.8     23.2    0.19    0
slow_cold      0.822     0.811     65.5     51.8     18.6    0.52    0
slow_hot       0.807     0.809     73.4     59.5     20.7    0.51    0
fast_cold      0.320     0.323     88.4     70.8     26.0    0.07    0
fast_hot       0.371     0.399     103.0    82.9     28.5    0.08    0
fast_hot_low   0.500     0.530     84.5     69.0     25.8    0.10    0
=============  ========  ========  =======  =======  ======  ======  ======

The extracted capacitance on each internal net, couplings included, is listed
below (typ run above).

==========  ==============
Nets        fF
==========  ==============
lp, ln      10.97, 11.02
sp, sn      12.02, 12.11
lpb, lnb    5.60, 6.23
q, qbi      4.84, 4.80
inp, inn    12.50, 12.55
==========  ==============

lp and ln differ by 0.05 fF. lnb carries 0.6 fF more than lpb, from the wider
XM15 and its strap, and the offset bench reads −0.09 to −0.62 mV without
mismatch (section 2.1).

In the sense core the drawn comparators trip between −1.51 and +0.73 mV of
their targets at the five corners (model bench, ``make characterise``,
extracted core). The trip rows of ``signoff/sense_core.toml`` and
``signoff/maedro.toml`` hold them within ±6 mV, and the lo comparator decides
1 mV at its tap in the core in 0.868 ns at slow_cold and 0.853 ns at slow_hot
(model bench).
