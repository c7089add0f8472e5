fast-shift count at the capture edges
* ---------------------------------------------------------------------------
* fast_shift_count.sp        known-answer case for the fast-shift probe
* ---------------------------------------------------------------------------
* Runs from the repository root. The decisions change 0.8 ns after a rising
* clk_g edge, as from the SR latches, and are captured on the next rising
* edge. clk_g is high for 1.4 ns of its 2.5 ns period, so a count that
* assumed an even duty cycle would be off.
.include benches/fast_shifts.inc
.param vdd = 1.2

* rising edge k at 0.5 + 2.5 k ns
Vclk clk_g 0 PULSE(0 {vdd} 0.5n 50p 50p 1.35n 2.5n)

* hi held from edge 10 to edge 13: captured at edges 11, 12 and 13, where the
* code would stay at 0 under a remove-6 (three captures)
Vhi  hi  0 PWL(0 0 26.3n 0 26.35n {vdd} 33.8n {vdd} 33.85n 0)

* lo1 and lo2 together from edge 20 to edge 22: captured at 21 and 22
Vlo1 lo1 0 PWL(0 0 51.3n 0 51.35n {vdd} 56.3n {vdd} 56.35n 0)
Vlo2 lo2 0 PWL(0 0 51.3n 0 51.35n {vdd} 56.3n {vdd} 56.35n 0)

Xfast clk_g hi lo1 lo2 fast_low clock_low fast_shift_probe vdd={vdd}

.tran 10p 120n
.meas tran fast_window  integ v(fast_low)  from=10n to=110n
.meas tran low_window   integ v(clock_low) from=10n to=110n
.meas tran fast_shifts  param='fast_count(fast_window, low_window, 40)'

* the same window with the decisions only, no clock low phase
.meas tran low_none     integ v(clock_low) from=10.6n to=11.8n
.meas tran fast_none    param='fast_count(fast_window, low_none, 40)'

.control
set num_threads=1
run
quit
.endc

.end
