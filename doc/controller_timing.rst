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
applies sets the move. N_I is 2 and M is 8.

=========  ============================================  ======================================
Rule       Condition                                     Move
=========  ============================================  ======================================
reset      rst_n low (asynchronous)                      code 0, wake, lo1 armed, every
                                                         counter and flag cleared
sync       first two capture edges after rst_n rises     none
ramp       wake, lo1 high, hi low                        +1 every M captures
wake end   wake, lo1 low or hi high                      −6, guard, quiet 2, wake over
a          hi, fdr_en                                    code to min(code / 2, code − 3),
                                                         guard, quiet 2
b          lo2, fdr_en, no guard                         +6, guard, quiet 2
c          lo1, fdr_en, lo1 armed                        +3, lo1 spent, quiet 2
d          div = N_I − 1, quiet 0                        +1 if lo, −1 if lo low
=========  ============================================  ======================================

The guard and quiet each last two captures, and lo1 spent clears whenever lo
is low. The code saturates at 0 and 24.

A move reaches vout about 2.9 ns after its sample (section 4), so the next
sample still sees the error that the move is correcting. The rules differ
from the first cut for that reason, as the loop model and the load-step bench
showed (doc/loop_model.rst).

- Removing six switches on hi at this latency locked the loop into a hi and
  lo2 orbit of 83 to 111 mV after some load steps. hi now halves the code,
  with at least three switches removed.
- The one-switch rule kept adding while vout recovered from a fast up-move,
  and a release soon after a rise then started from a code well above the
  load. quiet holds rule d for two captures after a fast move. A longer hold
  of its +1 after a fast up-move was tried twice and dropped, because it let
  vout settle below the target where no other rule acts. Held until lo fell,
  it left the loop cycling through lo2 and hi at slow_hot and 16 mA (54 mV
  of ripple, regulation bench, schematic). Held until lo1 fell, it left one
  mismatch sample 45.8 mV low at 16 mA, between lo2 and lo1 (dc_error
  bench, sample 3).
- A release 20 to 30 ns after a rise needs a second cut before the first has
  reached vout. The guard therefore holds only lo2, and hi acts on every
  capture.
- On the extracted core the lo2 tap lags a fast-rising vout, and lo2 still
  read low one sample after a six-switch move had landed, which added six
  more. The guard holds lo2 for two captures.

3. Flow run
===========

``flow/run_flow.py`` (``make flow``, and the flow bench of signoff) takes the
controller through the kit's stock OpenROAD flow, from synthesis (slang, N_I =
2, M = 8, mapped at the slow Liberty) to routing and the final report, with
CORNERS = slow fast. The settings are in ``flow/config.mk`` and the
constraints in ``flow/controller.sdc``. After the flow the routed design is
timed once more at the typical Liberty. The constraints are listed below.

=====================  =======================================================
Constraint             Value
=====================  =======================================================
clk_g                  2.5 ns on the clk port, propagated after the tree
hi, lo1, lo2           0.9 ns after the rising edge at most (the decision
                       budget at slow_cold), 0 ns at least
lo                     0.95 ns at most (1 mV decided in 0.938 ns at slow_cold
                       in the extracted core with the P segment's drivers on
                       lo, model bench), 0 ns at least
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
repeats exactly, on the RTL of this landing (die 118 by 123 µm, 377 cells).

=======  ===============  ==============  ================================
Corner   Setup slack, ns  Hold slack, ns  clk to on[], slowest and fastest
                                          bit, ns
=======  ===============  ==============  ================================
slow     +0.030           +0.181          0.770, 0.709
typ      +0.280           +0.109          0.520, 0.472
fast     +0.445           +0.065          0.355, 0.322
=======  ===============  ==============  ================================

The worst setup path at slow is on[20], the flop's clock through two buf_16
stages (0.35 ns) and its clock to output (0.42 ns). The worst hold path at
fast is the reset synchroniser. Detailed routing gave no violation, and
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
