===============================
Controller capture and rules
===============================

1. Design
=========

The controller (``rtl/controller.sv``) captures the four comparator decisions
on the rising edge of clk_g, the same edge that starts the next comparison.
The SR latches of the comparators hold the previous decision through the low
phase and change only when the new decision resolves, at least 0.28 ns after
the edge (comparator bench, fast_cold, schematic). The capture therefore sees
the decisions of the evaluation that started one period earlier, with the
whole period for the move logic.

The rules are folded into flags of the registered state (wake, ramp, guard,
quiet, div, lo1 spent and fdr_en), so that each late decision enters
only the last gates of the six move selects. A thermometer bit can only rise
on an up-move and only fall on a down-move, so a bit keeps its value unless a
move of its own sense is selected. The next state of every register is the
function ``next_state`` of the loop model, which the d_cosim test compares
edge by edge (``tests/test_controller_cosim.py``).

The first cut captured on the falling edge of clk_g. Timed as in section 3
with the decisions at 0.9 ns, it left 0.14 ns for the move logic after the
flop's setup, and its worst setup slack was -6.2 ns on the unbuffered Yosys
netlist.

2. Rules
========

On each capture edge out of reset the first rule of the table below that
applies sets the move. N_I is 4, M is 8, the guard G is 3 captures and the hi
hold H is 2 captures (parameters N_I, M, GUARD, HI_HOLD and BACK_TWICE of
``rtl/controller.sv``, which ``rtl/build.mk`` takes from the loop model's
design).

=========  ============================================  ======================================
Rule       Condition                                     Move
=========  ============================================  ======================================
reset      rst_n low (asynchronous)                      code 0, wake, lo1 armed, every
                                                         counter and flag cleared
sync       first three capture edges after rst_n rises   none
ramp       wake, lo1 high, hi low                        +1 every M captures
wake end   wake, lo1 low or hi high                      −6, guard, quiet 2, wake over
                                                         (−1 and wake over with fdr_en low)
a          hi, fdr_en, no hi hold                        −6, guard, hold, quiet 2, debt
                                                         cleared
b          lo2, fdr_en, no guard                         +6, guard, quiet 2, debt
c          lo1, fdr_en, lo1 armed                        +3, lo1 spent, quiet 2, debt
t          lo low, fdr_en, debt                          −3, or −6 after two or more fast
                                                         up-moves, quiet 2, debt cleared
d          div = N_I − 1, quiet 0                        +1 if lo, −1 if lo low
=========  ============================================  ======================================

The guard lasts G captures, the hold H and quiet two. lo1 spent clears
whenever lo is low. The debt counts the lo1 and lo2 moves since it was last
cleared, up to two. The code saturates at 0 and 24.

A move reaches vout about 2.9 ns after its sample (section 4), and each tap
of the ladder follows vout another 1.2 to 2.0 ns late (doc/loop_model.rst,
section 12), so the next two samples still see the error that the move is
correcting. The rules were chosen on the loop model with that lag
(doc/loop_model.rst, section 3.4) for these reasons.

- hi removes six switches, as the specification's technique has it, and then
  ignores hi for two captures, which is as long as its cut takes to reach the
  tap. Acting on every capture, it cut the code to zero from a small
  overshoot and set off lo2, and the two locked into an orbit of 110 to
  140 mV after a full load step and after a supply step.
- A fast up-move is sized for the droop it sees, and rule d keeps adding
  while vout recovers, so vout crosses the target with the code several
  switches above the load. Rule t takes three back on the first capture
  with lo low, or six after two or more fast up-moves, so the recovery does
  not carry vout up to hi.
- The one-switch rule acts every fourth capture. With the tap lag, the
  one-switch loop with the P segment ran an orbit of 50 to 65 mV at the fast
  corners with every second capture, where one switch carries 3.6 to 4.2 mA.
- The guard holds lo2 for three captures after a six-switch move, because
  the lo2 tap still reads low two samples after the move has landed on a
  fast-rising vout.
- The wake ends on the first sample with lo1 low or hi high. The reset
  synchroniser has three stages, because the ladder taps float up to vout
  while en is low and read vout high for several ns after en rises
  (doc/notes/en_glitch_tap_recovery.rst).

3. Flow run
===========

``flow/run_flow.py`` (``make flow``, and the flow bench of signoff) takes the
controller through the kit's stock OpenROAD flow, from synthesis (slang, N_I =
4, M = 8, mapped at the slow Liberty) to routing and the final report, with
CORNERS = slow fast. The settings are in ``flow/config.mk`` and the
constraints in ``flow/controller.sdc``. After the flow the routed design is
timed once more at the typical Liberty. The constraints are listed below.

=====================  =======================================================
Constraint             Value
=====================  =======================================================
clk_g                  2.5 ns on the clk port, propagated after the tree
hi, lo, lo1, lo2       0.9 ns after the rising edge at most (the decision
                       budget at slow_cold), 0 ns at least
input transition       0.1 ns
fdr_en, rst_n          one period at most, no hold check (static pin, and the
                       reset synchroniser)
on[23:0]               0.80 ns from the rising edge at the clk port at most,
                       20 fF each, pins in bit order on one edge
derate                 1.05 late, 0.95 early
=====================  =======================================================

The comparators take clk_g from the net that feeds the clk port, so their
decisions count from the edge at the port. The controller's own clock tree
(0.35 ns at slow) therefore adds to the setup margin of the decisions and takes
from the on[] budget. The on[] budget is the loop's latency, so it was made as
tight as the flow would close, in a few runs of the flow: 0.75 ns closed with
+0.0005 ns, and 0.80 ns is taken for a margin of 30 ps. Without it the slowest
bit took 1.45 ns at slow.

The figures below come from one run of ``python3 flow/run_flow.py``, which
repeats exactly, on the RTL of this landing (die of 14580 µm², 347 cells
without fill). The slowest on[] bit at slow comes out at the 0.771 ns that the
top level takes (row controller_on_delay_slow), with no margin left, and the
flow of the landing before gave 0.770 ns.

=======  ===============  ==============  ================================
Corner   Setup slack, ns  Hold slack, ns  clk to on[], slowest and fastest
                                          bit, ns
=======  ===============  ==============  ================================
slow     +0.029           +0.262          0.771, 0.710
typ      +0.288           +0.158          0.512, 0.473
fast     +0.454           +0.095          0.346, 0.323
=======  ===============  ==============  ================================

The worst hold path at fast is the reset synchroniser. Detailed routing gave no violation, and
no net breaks the antenna, slew, capacitance or fanout limits. The flow's LVS
(``make lvs``) fails as installed and was not run. Its DRC was run once by
hand outside the flow bench and reported 15 density and fill errors, which
chip-level fill covers, so metal fill is off.

``make timing`` keeps the earlier quick check without placement or wires
(``flow/controller_timing.tcl``: +0.111 ns setup at slow, +0.072 ns hold at
fast, on an earlier landing). It has no output budget and is no longer part of
``make check``.

4. Loop latency
===============

A decision sampled at the rising edge t_k moves the register at
t_k + 2.5 ns + the controller's clk to on[] + the switch delay. The top level
takes clk to on[] from the flow run above, for the slowest bit at each timing
corner: the d_cosim delay (``spice/maedro.spice``) is the routed figure less
the bridges' 0.149 ns input delay and half of their 0.151 ns output ramp, so
that clk_g to on[] is 0.771 ns at the slow corners, 0.521 ns at typ and
0.356 ns at the fast corners. The loop model takes the same figure as t_logic from the
model bench. The P segment still follows lo within the clock, at about
0.8 ns. Rows controller_on_delay_slow, _typ and _fast fail when the flow gives
a slower bit than the top level takes.

Before this figure was taken from the flow the top level assumed 0.43 ns at
every corner. With 1.45 ns, the unconstrained routed figure at slow, the
load-step and regulation benches at slow_hot gave 94.1 mV of undershoot and
29.6 mV of ripple at 8 mA (one run each on a copy of the tree, extracted
core), against 95.7 and 35.0 mV with 0.43 ns.
