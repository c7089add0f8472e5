=============================================
hi and lo2 orbit after a full 1 to 16 mA step
=============================================

The model bench's transistor run at typ (extracted sense core, a settled 1 to
16 mA step from a start precharged at 0.9 V) showed that vout does not settle
after the step. After the first trough of 0.839 V it overshoots to 0.946 V,
above the hi trip point, falls back to 0.836 V and keeps that orbit of about
110 mV peak to peak with a period of about 50 ns. A copy of that deck run by
hand to 700 ns kept the orbit for the whole 600 ns after the step (0.836 to
0.946 V in every 25 ns window). A second copy with the controller's d_cosim
delay at the earlier 0.2 ns gave the same orbit, so the routed controller delay
of this landing did not cause it.

Cause
=====

The recovery from the first trough overshoots past hi, so hi halves the code
from about 16 to 8 switches, the undershoot that follows reaches lo2, and lo2
and lo1 add nine switches again before the first additions have reached vout.
The transistors overshoot further than the first loop model did because each
tap lags vout by about 1.7 ns, so lo stays high one sample longer on the
recovery and rule d adds a switch where it would have removed one. With the
taps' lag and the other terms of doc/notes/model_tap_lag.rst the model shows
the same orbit, 0.837 to 0.947 V against 0.836 to 0.946 V (doc/loop_model.rst,
section 12).

The rows of the specification do not catch it. The regulation bench reaches
16 mA from 8 mA, whose overshoot at typ stays below hi (9.3 mV of ripple at
16 mA), and the load-step bench measures the deepest trough, which the orbit
repeats at the same depth as the first (63.4 mV).

The regulation bench at typ can fall into the same orbit. Copies of its run
folder run by hand with xtrtol = 7, or with the trapezoidal method and xtrtol =
2, in place of the configuration's time-step settings, left the 8 mA window in
another state and kept the orbit after the 8 to 16 mA step: 109.5 to 110.2 mV
of ripple and 19 fast moves in the 16 mA window, where the configuration's
settings give 9.1 mV (doc/notes/run_time.rst, section 2). Reaching 16 mA from
8 mA therefore does not keep the loop out of the orbit at typ either, and which
orbit the bench shows depends on the loop's state at the step.

Fix
===

The rules were chosen again on the loop model with the taps' lag
(doc/controller_timing.rst, section 2, and doc/loop_model.rst, section 3.5).
hi removes six switches and then ignores hi for two captures, as long as its
cut takes to reach the tap, rule t takes back three switches, or six after two
or more fast up-moves, on the first capture with lo low, the guard on lo2 lasts
three captures and rule d acts every fourth capture. The model with the lag
shows the orbit with the first rules (137.6 mV at typ after the step) and
none with these (doc/records/rule_search.rst, doc/records/histories.rst).

The regulation bench now reaches 16 mA by a settled 1 to 16 mA step as well
as from 8 mA and after a supply step, and its ripple rows take the worst of
the windows. On the transistors (extracted core, ``make check`` of this
landing) the window after the full step gave 8.9 mV of ripple at typ with no
fast move.
