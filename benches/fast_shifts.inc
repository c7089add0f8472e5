* ---------------------------------------------------------------------------
* fast_shifts.inc            fast-shift decisions at the capture edges
* ---------------------------------------------------------------------------
* The controller captures on the rising edge of clk_g the decisions that the
* SR latches have held through the low phase. A capture with hi, lo1 or lo2
* high is a 3- or 6-switch move whatever the code then does, even at code 0
* or 24 where the move saturates. Integrated over a window, fast_low over
* clock_low is the share of captures with a fast decision, so the count does
* not depend on the duty cycle of clk_g.
.subckt fast_shift_probe clk_g hi lo1 lo2 fast_low clock_low vdd=1.2
Bclock clock_low 0 V = 0.5*(1 - tanh(40*(v(clk_g) - {vdd/2})))
Bany   any       0 V = 0.5*(1 + tanh(40*(max(v(hi), max(v(lo1), v(lo2))) - {vdd/2})))
Bfast  fast_low  0 V = v(any)*v(clock_low)
.ends fast_shift_probe

* captures with a fast decision among the clocks of a window
.func fast_count(fast, low, clocks) {floor(clocks*fast/low + 0.5)}
