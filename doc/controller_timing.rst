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

3. Timing check
===============

``make timing`` synthesises the controller with Yosys onto the kit's standard
cells (slow Liberty, 1.08 V, 125 C, ABC mapped for delay with a 1.2 ns
target and buffered at a fanout of six), repairs it with the OpenROAD resizer (``repair_design`` and
``repair_timing``, the flow's wire RC, no placement) and times it with OpenSTA
at the slow and fast Liberty corners (``flow/controller_timing.tcl``). The
constraints are listed below.

=====================  =======================================================
Constraint             Value
=====================  =======================================================
clk                    2.5 ns, ideal
hi, lo, lo1, lo2       0.9 ns after the rising edge at most (the decision
                       budget at slow_cold), 0 ns at least
input transition       0.1 ns
fdr_en, rst_n          false paths (static pin, and the reset synchroniser)
on[23:0] load          20 fF each
derate                 1.05 late, 0.95 early
=====================  =======================================================

The slacks below come from ``make timing`` on the present RTL.

=======  ===============  ==============  ===================================
Corner   Setup slack, ns  Hold slack, ns  Worst setup path
=======  ===============  ==============  ===================================
slow     +0.111           +0.155          a decision to an on[] flop, 6 cells
fast     +0.962           +0.072          a decision to an on[] flop
=======  ===============  ==============  ===================================

The setup slack at slow rests on the 0.9 ns decision budget. The schematic
comparator decides 1 mV in 0.71 ns at slow_cold (comparator bench,
``signoff run``), but the drawn one takes 1.48 ns
(doc/notes/extracted_comparator.rst), which this check does not cover. The
slack moved by up to 0.15 ns between equivalent forms of the same logic and
between ABC scripts, so a change of the rules needs this check again. The check has no
wires, clock tree or placement. The controller's own OpenROAD flow run, with
routing and the capture edge in its constraints, replaces it.

4. Loop latency
===============

A decision sampled at the rising edge t_k moves the register at
t_k + 2.5 ns + 0.35 ns (clock to output and the on[] wiring) + the switch
delay, 2.89 to 2.98 ns in all, against 1.64 to 1.73 ns with the falling-edge
capture. The P segment still follows lo within the clock, at about 0.8 ns.
In the d_cosim top level the bridges carry 0.149 ns in and 0.2 ns plus half of
a 0.151 ns ramp out, the typical standard-cell figures.
